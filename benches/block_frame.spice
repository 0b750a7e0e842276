* supply, bias, photodiode and the real blocks around the core, shared by the core's block testbenches
* the replica and the cancellation loop set the operating point, and the converter, with the trim dac
* at code 32 and the buffer behind it, loads tia and vref

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias ibias en nb pb nbf pbf vdd 0 bias

cpd pd 0 0.3p
ipd pd 0 dc {iavg} ac {ac_input}
rpd pd iin 20

xreplica vref vref_level nb pb en vdd 0 replica
xdcloop tia vref iin 0 nb pb en vdd 0 dcloop

vcode high 0 {vdd}
xtrimdac 0 0 0 0 0 high trimp trimn nb vdd 0 trimdac
xconverter tia vref s2dp s2dn trimp trimn nb vdd 0 s2d
xbuffer s2dp s2dn outp outn nb vdd 0 buffer
coutp outp 0 100f
coutn outn 0 100f
xwires iin tia vref s2dp s2dn trimp trimn outp outn nb pb 0 wires_top
