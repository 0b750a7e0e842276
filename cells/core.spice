* core: regulated-cascode input stage into a shunt-feedback common-source gain stage, the drawn unit
* m1 is an lvt common gate on iin; the lvt booster mb drives its gate against iin, which lowers the input
* resistance by the booster gain, so the 0.3 pF photodiode pole is not the dominant one.
* the bias lines arrive filtered from the bias block.
.subckt core iin tia nbf pbf en vdd vss

* common gate and load
xm1 x1 gate iin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=24 ad={0.29*100} as={0.29*100} pd={2*100+0.58} ps={2*100+0.58} $ 0.6 mA near weak inversion for gm
xr1 vdd x1 vss sky130_fd_pr__res_high_po W=2 L=12.86 $ 2.3 kohm, sets the dc share of rf

* booster
xmb gate iin vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad={0.29*40} as={0.29*40} pd={2*40+0.58} ps={2*40+0.58} $ 0.14 mA, keeps iin low for m1's vds
xmbs gate pbf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=8 ad={0.29*24} as={0.29*24} pd={2*24+0.58} ps={2*24+0.58} $ 60 uA from pb
xrb boost gate vss sky130_fd_pr__res_high_po W=1 L=15.4 $ 5.4 kohm, booster gain about 7
* the rc across the booster load lowers its gain above about 0.6 GHz, which damps the
* resonance of the photodiode with the inductive input and holds the core's peaking near 0.4 dB
xcb gate damp sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF
xrz damp vss vss sky130_fd_pr__res_high_po W=2 L=2 $ 0.53 kohm
xmbh boost enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens rb while en is low

* input sink
xms iin nbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=122 nf=16 ad={0.29*122} as={0.29*122} pd={2*122+0.58} ps={2*122+0.58} $ 0.64 mA at the low vds of iin

* gain stage
xm3 tia x1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad={0.29*12} as={0.29*12} pd={2*12+0.58} ps={2*12+0.58} $ 0.7 mA, vgs holds m1's vds
xr2 vdd tia vss sky130_fd_pr__res_high_po W=4 L=9 $ 0.83 kohm
xrf tia x1 vss sky130_fd_pr__res_high_po W=3 L=11.66 $ 1.4 kohm, core transimpedance 0.74 kohm

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
