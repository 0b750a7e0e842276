* estimated wire loads, the only place where they are set
* iin and tia estimate the routing outside the core, to the photodiode pad, the cancellation source,
* the converter and the ota

.subckt wires_top iin tia vref s2dp s2dn trimp trimn outp outn nb pb vss
ciin iin vss 20f
ctia tia vss 15f
cvref vref vss 10f
cs2dp s2dp vss 15f
cs2dn s2dn vss 15f
ctrimp trimp vss 10f
ctrimn trimn vss 10f
coutp outp vss 10f
coutn outn vss 10f
cnb nb vss 20f
cpb pb vss 20f
.ends wires_top
