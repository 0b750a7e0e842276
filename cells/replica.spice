* replica: dark one-quarter copy of the core (regulated cascode into shunt-feedback gain stage)
* every width, current and capacitor is one quarter of the core's and every resistor four times, at the
* core's finger and strip widths. The sink carries one quarter of m1's current, not of the core's sink,
* so the core matches it with a pedestal near 52 uA at tt (41 to 63 uA over the corners), which keeps the
* pedestal above 10 uA by three sigma of mismatch.
* The bias gates are left unfiltered here because vref passes the 1 MHz low-pass.
.subckt replica vref level nb pb en vdd vss

* photodiode stand-in
xcpd iin vss sky130_fd_pr__cap_mim_m3_1 W=5.92 L=5.92 $ 75 fF

* common gate and load
xm1 x1 gate iin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 nf=6 ad={0.29*25} as={0.29*25} pd={2*25+0.58} ps={2*25+0.58}
xr1 vdd x1 vss sky130_fd_pr__res_high_po W=2.85 L=117.96

* booster input level shift
xmshift sense pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.5 nf=1 ad={0.29*1.5} as={0.29*1.5} pd={2*1.5+0.58} ps={2*1.5+0.58}
xrshift sense iin vss sky130_fd_pr__res_high_po W=0.69 L=92.17
xcshift sense iin sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* booster
xmb gate sense vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad={0.29*10} as={0.29*10} pd={2*10+0.58} ps={2*10+0.58}
xmbs gate pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6 nf=2 ad={0.29*6} as={0.29*6} pd={2*6+0.58} ps={2*6+0.58}
xrb boost gate vss sky130_fd_pr__res_high_po W=1.41 L=92.26
xcb gate damp sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
xrz damp vss vss sky130_fd_pr__res_high_po W=2.85 L=17.18
xmbh boost enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sink
xms iin nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=28 nf=4 ad={0.29*28} as={0.29*28} pd={2*28+0.58} ps={2*28+0.58} $ 146 uA

* gain stage
xm3 level x1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad={0.29*12} as={0.29*12} pd={2*12+0.58} ps={2*12+0.58}
xr2 vdd level vss sky130_fd_pr__res_high_po W=5.73 L=57.57
xrf level x1 vss sky130_fd_pr__res_high_po W=2.85 L=34.86

* output low-pass
* level, ahead of it, feeds the step detector, which filters it through its own resistor into its gates.
* a low resistance on a large capacitor, because the ota's pair and the step detector hang their gates on vref
* and draw their charge through it at start-up and at each change of the loop's state
xrlp level vref vss sky130_fd_pr__res_high_po W=0.69 L=52.69 $ 25 kohm
xclp vref vss sky130_fd_pr__cap_mim_m3_1 W=56.57 L=56.57 $ 6.4 pF, near 1 MHz

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends replica
