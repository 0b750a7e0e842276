.subckt s2d tia vref s2dp s2dn trimp trimn nb vdd vss
* degenerated lvt differential pair with split tail sinks and poly loads

* loads
xrloadp vdd s2dp vss sky130_fd_pr__res_high_po W=2.85 L=11.9 $ 1.5 kohm, mismatch near 1.4 mv at the output, and less poly capacitance than a 5.73 um strip
xrloadn vdd s2dn vss sky130_fd_pr__res_high_po W=2.85 L=11.9

* trim feeds
* the trim current only has to reach the load, so a series resistor keeps the dac's switches off the output node
xrtrimp s2dn trimp vss sky130_fd_pr__res_high_po W=1.41 L=3.4 $ 1 kohm
xrtrimn s2dp trimn vss sky130_fd_pr__res_high_po W=1.41 L=3.4

* input pair
xmin s2dn tia sourcen vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l 0.3 halves the l 0.15 mismatch, tails keep 0.2 v with tia at 0.95 v at ss_cold
xmref s2dp vref sourcep vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration
* the mim across the resistor puts a zero on the output pole, which the buffer and the wires hold near 1.7 ghz
xrdegen sourcen sourcep vss sky130_fd_pr__res_high_po W=1.41 L=4.39 $ 1.3 kohm for a gain of 1.2
xcdegen sourcen sourcep sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3 $ 56 ff, flat to 4 ghz with no peaking

* tail sinks
* 0.15 ma each, not 0.4 ma. the split tails' noise reaches the input as i*rs/2, and the lower current also keeps
* the outputs 1.33 v or more at ss so the buffer's tails keep their headroom
xmtailn sourcen nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 7.5 x the 20 ua diode
xmtailp sourcep nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends s2d
