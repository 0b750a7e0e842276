* light-step detector
* window comparator on rc averages of tia and vref: each direction compares one plain average
* with one shifted down by a small sink through its averaging resistor, on an nfet pair folded
* onto an nfet mirror with a common-source second stage

.subckt stepdet tia vref step nb en vdd vss

* averaging
* each path is 120 kohm into 3 pF, about 0.4 us with its pair's gate and still above 0.3 us with
* the low passives. A longer average would shrink the margin in mV to the data's 72-digit runs,
* because the present loop nulls a light step within about 0.2 us. The short narrow strip at
* the input keeps the long strip's capacitance off tia and vref
XRT1 tia tmid vss sky130_fd_pr__res_high_po W=0.35 L=19.56 $ 20 kohm, under 2 fF at tia
XRT2 tmid tavg vss sky130_fd_pr__res_high_po W=0.69 L=215.9 $ 100 kohm
XCT tavg vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF
XRS1 tia smid vss sky130_fd_pr__res_high_po W=0.35 L=19.56
XRS2 smid tshift vss sky130_fd_pr__res_high_po W=0.69 L=215.9
XCS tshift vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XRV1 vref vmid vss sky130_fd_pr__res_high_po W=0.35 L=19.56
XRV2 vmid vavg vss sky130_fd_pr__res_high_po W=0.69 L=215.9
XCV vavg vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XRW1 vref wmid vss sky130_fd_pr__res_high_po W=0.35 L=19.56
XRW2 wmid vshift vss sky130_fd_pr__res_high_po W=0.69 L=215.9
XCW vshift vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* threshold
* each shifted path moves down by this current times its 120 kohm. The 6.3 mV sits between the
* 4 to 5 mV of averaged error from 100 uApp data with its runs and the 7 to 9 mV of a dark to
* 50 uA step, at every corner with the present loop
XIT1 tshift nb tsink1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ three in series, 53 na
XIT2 tsink1 nb tsink2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XIT3 tsink2 nb vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XIV1 vshift nb vsink1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XIV2 vsink1 nb vsink2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XIV3 vsink2 nb vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pfet bias
XNP pl nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, about 1.7 ua
XPL pl pl vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rising error, tia less the threshold above vref
* folded onto an nfet mirror, because a pfet diode load leaves the pair no headroom at ss_cold
XMA1 fa tshift sa vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion, large for matching
XMA2 ga vavg sa vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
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

* falling error, tia below vref less the threshold
XMB1 fb vshift sb vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMB2 gb tavg sb vss sky130_fd_pr__nfet_01v8 L=4 W=48 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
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
XOB b2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1P1 nor1 a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1P2 nor b2 nor1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1NA nor a2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1NB nor b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2P1 nor2 nor vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2P2 step enb nor2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2NA step nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2NB step enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends stepdet
