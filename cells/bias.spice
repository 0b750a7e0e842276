* bias: nfet reference diode on ibias, pfet diode line from an nfet mirror, both clamped off while en is low
* nbf and pbf are the same lines behind 100 kohm for the devices that feed the core's input, because a
* 32-to-1 mirror would otherwise put the diode's noise on iin. their 2 pF capacitors sit in the core
.subckt bias ibias en nb pb nbf pbf vdd vss

* reference diodes
xrin ibias nb vss sky130_fd_pr__res_high_po W=1.41 L=7.49 $ 2 kohm, keeps the pin apart from nb
xmn nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm pb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter resistors of the core's lines
xrnf nb nbf vss sky130_fd_pr__res_high_po W=0.69 L=210.74 $ 100 kohm
xrpf pb pbf vss sky130_fd_pr__res_high_po W=0.69 L=210.74

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
