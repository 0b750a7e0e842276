.subckt buffer s2dp s2dn outp outn nb vdd vss
* degenerated lvt cml pair with split tail sinks and poly loads

* loads
* two 800 ohm strips a side make each 400 ohm load, 11.5 um of width for matching
xrloadp1 vdd outp vss sky130_fd_pr__res_high_po W=5.73 L=12.82
xrloadp2 vdd outp vss sky130_fd_pr__res_high_po W=5.73 L=12.82
xrloadn1 vdd outn vss sky130_fd_pr__res_high_po W=5.73 L=12.82
xrloadn2 vdd outn vss sky130_fd_pr__res_high_po W=5.73 L=12.82

* pair
* the pair is kept narrow because its gate capacitance loads the converter's 1.5 kohm outputs
xmp outp s2dn sourcep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 18 ff input, vgs 0.9 v
xmn outn s2dp sourcen vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration
* a cml pair of this width has a gain near 5 on 400 ohm, so a resistor between the split tails brings it to 1.07
xrdegen sourcep sourcen vss sky130_fd_pr__res_high_po W=5.73 L=5.41 $ 380 ohm

* tail sinks
xmtailp sourcep nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=240 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 1.25 ma, w trimmed for clm at 0.5 v
xmtailn sourcen nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=240 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58
.ends buffer
