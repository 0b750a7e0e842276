ground return testbench: the core's output for a difference between the bias block's rails and the core's
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.include ../cells/s2d.spice
.include ../cells/trimdac.spice
.include ../cells/buffer.spice
.include ../cells/wires.spice
.param iavg=50u ac_input=1 ground_ac=0 supply_ac=0

* the bias block sits on rails of its own, each one small-signal source away from the core's
vsupply vdd 0 {vdd}
vgroundbias vssbias 0 dc 0 ac {ground_ac}
vsupplybias vddbias vdd dc 0 ac {supply_ac}
venable enable 0 {vdd}
renable enable en 1k
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias ibias en nb pb nbf pbf vddbias vssbias bias

cpd pd 0 0.3p
ipd pd 0 dc {iavg} ac {ac_input}
rpd pd iin 20

xcore iin tia nbf pbf en vdd 0 core
xreplica vref vref_level nb pb en vdd 0 replica
xdcloop tia vref iin 0 nb pb en vdd 0 dcloop

vcode high 0 {vdd}
xtrimdac 0 0 0 0 0 high trimp trimn nb vdd 0 trimdac
xconverter tia vref s2dp s2dn trimp trimn nb vdd 0 s2d
xbuffer s2dp s2dn outp outn nb vdd 0 buffer
coutp outp 0 100f
coutn outn 0 100f
xwires iin tia vref s2dp s2dn trimp trimn outp outn nb pb 0 wires_top

.control
op
ac dec 20 1meg 1g
let zt = mag(v(outp) - v(outn))
meas ac zt_ohm find zt at=20meg

* input-referred current per mV of difference, in nA
alterparam ac_input=0
alterparam ground_ac=1
reset
ac dec 20 1meg 1g
let from_ground = mag(v(outp) - v(outn))/ac1.zt_ohm*1e6
meas ac ground_na_per_mv max from_ground
meas ac ground_10mhz_na_per_mv find from_ground at=10meg
meas ac ground_100mhz_na_per_mv find from_ground at=100meg

alterparam ground_ac=0
alterparam supply_ac=1
reset
ac dec 20 1meg 1g
let from_supply = mag(v(outp) - v(outn))/ac1.zt_ohm*1e6
meas ac supply_na_per_mv max from_supply
meas ac supply_10mhz_na_per_mv find from_supply at=10meg
meas ac supply_100mhz_na_per_mv find from_supply at=100meg
.endc
.end
