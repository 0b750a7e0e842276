dcloop closed loop around the core: phase margin, high-pass corner and operating point
.include ../cells/bias.spice
.include ../cells/wires.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.param iavg=50u

* supplies, enable and bias
vsupply vdd 0 {vdd}
vsupply_loop vdd_loop 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k
iref vdd ibias 20u
xbias ibias en nb pb nbf pbf vdd 0 bias

* photodiode, core and replica
cpd pd 0 0.3p
ipd pd 0 dc {iavg} ac 0
rpd pd iin 20
xcore iin tia nbf pbf en vdd 0 core
xreplica vref nb pb en vdd 0 replica
xwtop iin tia vref 0 0 0 0 0 0 nb pb 0 wires_top

* loop broken at the ota's inverting input, a gate, so one voltage injection gives
* the loop gain; the ota output and the pfet gate are one node inside the cell
vinject sense tia dc 0 ac 1
vcancel iin iin_loop 0
xloop sense vref iin_loop 0 nb pb en vdd_loop 0 dcloop

.control
op
let icancel_ua = -1e6*i(vcancel)
let supply_ua = -1e6*i(vsupply_loop)
let ota_supply_ua = supply_ua - icancel_ua
let source_vsd_v = v(xloop.srcs) - v(iin)
let tia_minus_vref_mv = 1000*(v(tia) - v(vref))
echo "icancel_ua = $&icancel_ua"
echo "ota_out_v = $&v(xloop.out)"
echo "tia_v = $&v(tia)"
echo "vref_v = $&v(vref)"
echo "tia_minus_vref_mv = $&tia_minus_vref_mv"
echo "iin_v = $&v(iin)"
echo "source_vsd_v = $&source_vsd_v"
echo "dcloop_supply_ua = $&supply_ua"
echo "ota_supply_ua = $&ota_supply_ua"

* loop gain, taken as minus the return over the injection, so that positive feedback reads near 0 degrees
ac dec 40 10 100meg
let loop = -v(tia)/v(sense)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
if loopphase[0] > 90
  let loopphase = loopphase - 360
end
meas ac crossover when loopmag=1 fall=1
meas ac phase_at_crossover find loopphase at=crossover
let cancel_pm_deg = 180 + phase_at_crossover
let cancel_crossover_khz = crossover/1000
echo "cancel_crossover_khz = $&cancel_crossover_khz"
echo "cancel_pm_deg = $&cancel_pm_deg"

* high-pass corner of the transimpedance
alter @vinject[acmag]=0
alter @ipd[acmag]=1
ac dec 40 1k 100meg
let zt = mag(v(tia))
meas ac zt_20mhz find zt at=20e6
let zt_corner = zt_20mhz/sqrt(2)
meas ac corner when zt=zt_corner rise=1
let cancel_corner_khz = corner/1000
echo "zt_ohm = $&zt_20mhz"
echo "cancel_corner_khz = $&cancel_corner_khz"
.endc
.end
