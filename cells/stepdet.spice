* light-step detector
* window comparator on rc averages of tia: one average shifted down by a sink and one shifted up
* by a source, each against the reference port (the replica's level ahead of vref's low-pass) through a resistor into the gates only, on nfet pairs folded onto
* nfet mirrors with a common-source second stage

.subckt stepdet tia vref step nb en vdd vss

* averaging of tia
* each path is 120 kohm into 3 pF, about 0.4 us with its pair's gate. The short narrow strip at
* the input keeps the long strip's capacitance off tia
XRT1 tia tmid vss sky130_fd_pr__res_high_po W=0.35 L=19.56 $ 20 kohm, under 2 fF at tia
XRT2 tmid tlow vss sky130_fd_pr__res_high_po W=0.69 L=215.9 $ 100 kohm
XCT tlow vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF
XRS1 tia smid vss sky130_fd_pr__res_high_po W=0.35 L=19.56
XRS2 smid thigh vss sky130_fd_pr__res_high_po W=0.69 L=215.9
XCS thigh vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* vref to the gates
* no current flows here, so vref carries no dc load. Both vgate devices sit on the diode sides of
* their pairs, because a drain that swings would kick this node through its overlap capacitance
XRV vref vgate vss sky130_fd_pr__res_high_po W=0.35 L=256 $ 250 kohm, with the two gates a low-pass of its own on the replica's level

* pfet bias
* four units, because the comparators' 18 load gates on pl took about 8 us to wake on one
XNP1 pl nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 pl nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP3 pl nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP4 pl nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2 pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL3 pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL4 pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* thresholds
* each tia path moves by its current times its 120 kohm, the sink down and the source up
XIT1 tlow nb tsink vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ two in series, about 88 na
XIT2 tsink nb vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XIS1 tsource1 pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series, about 88 na
XIS2 tsource2 pl tsource1 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIS3 thigh pl tsource2 vdd sky130_fd_pr__pfet_01v8 L=16 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* rising error, tia less the threshold above vref
* folded onto an nfet mirror, because a pfet diode load leaves the pair no headroom at ss_cold
XMA1 fa tlow sa vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion, large for matching
XMA2 ga vgate sa vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTA1 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six units
XTA2 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA3 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA4 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA5 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA6 sa nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFA1 fa pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units a side, one left for the mirror at balance
XFA2 fa pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA3 fa pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA4 fa pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA5 ga pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA6 ga pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA7 ga pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFA8 ga pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA1 fa ga vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because its mismatch is divided by the pair's gain
XNA2 ga ga vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA fa ga vss sky130_fd_pr__res_high_po W=0.35 L=564 $ 550 kohm, limits the swing at fa so a small overdrive trips it quickly
XQA a2 fa vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a copy of the mirror on one unit, so it trips at balance
XLA a2 pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* falling error, tia plus the threshold below vref
* fb rises and b2 falls on a step, so b2 is inverted before the sum
XMB1 fb thigh sb vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMB2 gb vgate sb vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XTB1 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB3 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB4 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB5 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB6 sb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFB1 fb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB2 fb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB3 fb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB4 fb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB5 gb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB6 gb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB7 gb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB8 gb pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 fb gb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 gb gb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB fb gb vss sky130_fd_pr__res_high_po W=0.35 L=564 $ 550 kohm
XQB b2 fb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB b2 pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* either direction, low while en is low
XIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOA a2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3P1 b3p b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3P2 b3 enb b3p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3NA b3 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3NB b3 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1P1 nor1 a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1P2 nor b3 nor1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1NA nor a2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1NB nor b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2P1 nor2 nor vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2P2 step enb nor2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2NA step nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2NB step enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stepdet
