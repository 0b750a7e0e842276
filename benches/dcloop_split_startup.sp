dcloop_split start-up around the core: settling after the supply ramp and after en is low for 1 us
.include ../cells/bias.spice
.include ../cells/wires.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop_split.spice
.param iavg=200u

* supply ramp over 1 us with en following it, then en low from 16 us to 17 us
vsupply vdd 0 pwl(0 0 1u {vdd})
venable en_source 0 pwl(0 0 1u {vdd} 16u {vdd} 16.02u 0 17u 0 17.02u {vdd})
renable en_source en 1k

* acquire as the search logic drives it, high 0.1 us after each release of en for 96 cycles of 40 ns
vacquire acquire_source 0 pwl(0 0 1.1u 0 1.102u {vdd} 4.94u {vdd} 4.942u 0 17.12u 0 17.122u {vdd} 20.96u {vdd} 20.962u 0)
racquire acquire_source acquire 1k
iref vdd ibias 20u
xbias ibias en nb pb nbf pbf vdd 0 bias

* photodiode, core, replica and loop
cpd pd 0 0.3p
ipd pd 0 dc {iavg}
rpd pd iin 20
xcore iin tia nbf pbf en vdd 0 core
xreplica vref vref_level nb pb en vdd 0 replica
xwtop iin tia vref 0 0 0 0 0 0 nb pb 0 wires_top
xloop tia vref iin acquire nb pb en vdd 0 dcloop_split

.control
save v(tia) v(vref) v(xloop.out)
tran 5n 32u

* each window ends 0.1 us before en falls or the run ends; a node that still moves
* by 1 mV over the last 0.3 us has not settled and gets the whole window
meas tran tia_end find v(tia) at=15.9u
meas tran out_end find v(xloop.out) at=15.9u
meas tran vref_end find v(vref) at=15.9u
meas tran tia_before find v(tia) at=15.6u
meas tran out_before find v(xloop.out) at=15.6u
let tia_error = abs(v(tia) - tia_end)
let out_error = abs(v(xloop.out) - out_end)
meas tran tia_settled when tia_error=2m cross=last from=1u to=15.9u
meas tran out_settled when out_error=2m cross=last from=1u to=15.9u
let settle_ramp_us = 1e6*(max(tia_settled, out_settled) - 1e-6)
let drift_ramp_mv = 1000*max(abs(tia_end - tia_before), abs(out_end - out_before))
let regulation_ramp_mv = 1000*abs(tia_end - vref_end)

meas tran tia_end_en find v(tia) at=31.9u
meas tran out_end_en find v(xloop.out) at=31.9u
meas tran vref_end_en find v(vref) at=31.9u
meas tran tia_before_en find v(tia) at=31.6u
meas tran out_before_en find v(xloop.out) at=31.6u
let tia_error_en = abs(v(tia) - tia_end_en)
let out_error_en = abs(v(xloop.out) - out_end_en)
meas tran tia_settled_en when tia_error_en=2m cross=last from=17u to=31.9u
meas tran out_settled_en when out_error_en=2m cross=last from=17u to=31.9u
let settle_en_us = 1e6*(max(tia_settled_en, out_settled_en) - 17e-6)
let drift_en_mv = 1000*max(abs(tia_end_en - tia_before_en), abs(out_end_en - out_before_en))
let regulation_en_mv = 1000*abs(tia_end_en - vref_end_en)

* a loop that rests against a rail leaves tia off vref, so it never counts as settled
if drift_ramp_mv gt 1 or regulation_ramp_mv gt 5
  let settle_ramp_us = 15
end
if drift_en_mv gt 1 or regulation_en_mv gt 5
  let settle_en_us = 15
end
let settle_us = max(settle_ramp_us, settle_en_us)
echo "settle_us = $&settle_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_en_us = $&settle_en_us"
echo "regulation_ramp_mv = $&regulation_ramp_mv"
echo "regulation_en_mv = $&regulation_en_mv"
echo "tia_final_v = $&tia_end_en"
echo "ota_out_final_v = $&out_end_en"
.endc
.end
