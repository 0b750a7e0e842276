.subckt comparator inp inn strobe q vdd vss
* strongarm latch behind rc input filters, nand sr latch holding the decision

* input filters, 20 kohm and 0.2 pf
xrfiltp inp inpf vss sky130_fd_pr__res_high_po W=0.69 L=41.35
xrfiltn inn innf vss sky130_fd_pr__res_high_po W=0.69 L=41.35
xcfiltp inpf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcfiltn innf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* input pair
xminp nodep inpf tail vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2, 1.25 mv sigma at avt 5 mv um
xminn noden innf tail vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtail tail strobe vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow integration so the pair's gain covers the latch

* cross-coupled pair
xmlatchnp latchp latchn nodep vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 keeps the latch share small
xmlatchnn latchn latchp noden vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xmprelp latchp strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpreln latchn strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprenp nodep strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprenn noden strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* two inverters a side keep the sr latch's state-dependent input capacitance off the latch nodes
xmbufp1p setbar1 latchp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufp1n setbar1 latchp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbufp2p setbar setbar1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufp2n setbar setbar1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbufn1p resetbar1 latchn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufn1n resetbar1 latchn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbufn2p resetbar resetbar1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufn2n resetbar resetbar1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* nand sr latch, set when latchp falls
xmsetp1 q setbar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn1 q setbar setmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetn2 setmid qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp1 qb resetbar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn1 qb resetbar resetmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetn2 resetmid q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
