* core: regulated-cascode input stage into a shunt-feedback common-source gain stage, the drawn unit
* m1 is an lvt common gate on iin; the lvt booster mb drives its gate against iin, which lowers the input
* resistance by the booster gain, so the 0.3 pF photodiode pole is not the dominant one.
* the bias lines arrive through the bias block's filter resistors, and their capacitors are here.
.subckt core iin tia nbf pbf en vdd vss

* common gate and load
xm1 x1 gate iin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=24 ad={0.29*100} as={0.29*100} pd={2*100+0.58} ps={2*100+0.58} $ 0.6 mA near weak inversion for gm
xr1 vdd x1 vss sky130_fd_pr__res_high_po W=2.85 L=28.55 $ 3.4 kohm, sets the dc share of rf and so tia

* booster input level shift
* the booster senses iin about 0.2 V higher, which holds iin near 0.44 V and m1's gate 0.39 V below the
* supply at ss_cold. the capacitor carries the signal past the shift resistor
xmshift sense pbf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6 nf=4 ad={0.29*6} as={0.29*6} pd={2*6+0.58} ps={2*6+0.58} $ 19 uA
xrshift sense iin vss sky130_fd_pr__res_high_po W=0.69 L=22.21 $ 11 kohm
xcshift sense iin sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.84 pF against about 0.1 pF at sense

* booster
xmb gate sense vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad={0.29*40} as={0.29*40} pd={2*40+0.58} ps={2*40+0.58} $ 0.14 mA
xmbs gate pbf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=8 ad={0.29*24} as={0.29*24} pd={2*24+0.58} ps={2*24+0.58} $ 60 uA from pb
xrb boost gate vss sky130_fd_pr__res_high_po W=1.41 L=22.16 $ 5.4 kohm, booster gain about 7
* the rc across the booster load lowers its gain above about 0.6 GHz, which damps the
* resonance of the photodiode with the inductive input and holds the core's peaking near 0.4 dB
xcb gate damp sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.47 pF
xrz damp vss vss sky130_fd_pr__res_high_po W=2.85 L=3.35 $ 0.53 kohm
xmbh boost enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens rb while en is low

* input sink
xms iin nbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=122 nf=16 ad={0.29*122} as={0.29*122} pd={2*122+0.58} ps={2*122+0.58} $ 0.64 mA

* bias line filters
* each line's 2 pF returns to the core's own rail, so a difference between the bias block's rails and the
* core's above 1 MHz is filtered like the line's own noise
xcnf nbf vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, 0.8 MHz with the 100 kohm in bias
xcpf pbf vdd sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF

* gain stage
xm3 tia x1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=32 ad={0.29*48} as={0.29*48} pd={2*48+0.58} ps={2*48+0.58} $ wide for matching, 2 mV sigma against the replica's 4 mV
xr2 vdd tia vss sky130_fd_pr__res_high_po W=5.73 L=13.43 $ 0.83 kohm
xrf tia x1 vss sky130_fd_pr__res_high_po W=2.85 L=7.77 $ 1.03 kohm, core transimpedance 0.74 kohm

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
