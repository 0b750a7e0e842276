dcloop start-up around the core: settling after the supply ramp and after en is low for 1 us
.include ../cells/bias.spice
.include ../cells/wires.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.param iavg=200u

* supply ramp over 1 us with en following it, then en low from 16 us to 17 us
vsupply vdd 0 pwl(0 0 1u {vdd})
venable en_source 0 pwl(0 0 1u {vdd} 16u {vdd} 16.02u 0 17u 0 17.02u {vdd})
renable en_source en 1k
iref vdd ibias 20u
xbias ibias en nb pb nbf pbf vdd 0 bias

* photodiode, core, replica and loop
cpd pd 0 0.3p
ipd pd 0 dc {iavg}
rpd pd iin 20
xcore iin tia nbf pbf en vdd 0 core
xreplica vref nb pb en vdd 0 replica
xwtop iin tia vref 0 0 0 0 0 0 nb pb 0 wires_top
xloop tia vref iin nb pb en vdd 0 dcloop

.control
save v(tia) v(vref) v(xloop.out)
tran 5n 32u

* final values are taken 0.1 us before the end of each window
meas tran tia_end find v(tia) at=15.9u
meas tran out_end find v(xloop.out) at=15.9u
let tia_error = abs(v(tia) - tia_end)
let out_error = abs(v(xloop.out) - out_end)
meas tran tia_settled when tia_error=2m cross=last from=0 to=15.9u
meas tran out_settled when out_error=2m cross=last from=0 to=15.9u
let settle_us = 1e6*(max(tia_settled, out_settled) - 1e-6)

meas tran tia_end_en find v(tia) at=31.9u
meas tran out_end_en find v(xloop.out) at=31.9u
let tia_error_en = abs(v(tia) - tia_end_en)
let out_error_en = abs(v(xloop.out) - out_end_en)
meas tran tia_settled_en when tia_error_en=2m cross=last from=17u to=31.9u
meas tran out_settled_en when out_error_en=2m cross=last from=17u to=31.9u
let settle_en_us = 1e6*(max(tia_settled_en, out_settled_en) - 17e-6)

* a loop that settles against a rail is out of regulation, so its settling time
* is reported as the whole 15 us window
meas tran vref_end find v(vref) at=31.9u
let regulation_error_mv = 1000*abs(tia_end_en - vref_end)
if regulation_error_mv > 5
  let settle_us = 15
  let settle_en_us = 15
end
echo "settle_us = $&settle_us"
echo "settle_en_us = $&settle_en_us"
echo "regulation_error_mv = $&regulation_error_mv"
echo "tia_final_v = $&tia_end"
echo "ota_out_final_v = $&out_end"
.endc
.end
