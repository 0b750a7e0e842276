dcloop_split closed loop around the core: phase margin, high-pass corner and operating point, tracking and acquiring
.include ../cells/bias.spice
.include ../cells/wires.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop_split.spice
.param iavg=50u

* supplies, enable and bias
vsupply vdd 0 {vdd}
vsupply_loop vdd_loop 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k
vacquire acquire_source 0 0
racquire acquire_source acquire 1k
iref vdd ibias 20u
xbias ibias en nb pb nbf pbf vdd 0 bias

* photodiode, core and replica
cpd pd 0 0.3p
ipd pd 0 dc {iavg} ac 0
rpd pd iin 20
xcore iin tia nbf pbf en vdd 0 core
xreplica vref vref_level nb pb en vdd 0 replica
xwtop iin tia vref 0 0 0 0 0 0 nb pb 0 wires_top

* loop broken at the ota's inverting input, a gate, so one voltage injection gives
* the loop gain; the ota output and the pfet gate are one node inside the cell
vinject sense tia dc 0 ac 1
vcancel iin iin_loop 0
xloop sense vref iin_loop acquire nb pb en vdd_loop 0 dcloop_split

.control
* tracking
op
let icancel_ua = -1e6*i(vcancel)
let supply_ua = -1e6*i(vsupply_loop)
let ota_supply_ua = supply_ua - icancel_ua
let source_vsd_v = v(xloop.srcs) - v(iin)
let tia_minus_vref_mv = 1000*(v(tia) - v(vref))
set tia_tracking = $&v(tia)
set supply_level = $&v(vdd)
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

* acquiring, the same loop with acquire at the supply
alter @vacquire[dc] = $supply_level
alter @vinject[acmag]=1
alter @ipd[acmag]=0
op
let tia_acquiring = v(tia)
let state_step_mv = 1000*(tia_acquiring - $tia_tracking)
echo "ota_out_fast_v = $&v(xloop.out)"
echo "state_step_mv = $&state_step_mv"

ac dec 40 10 1g
let loop_fast = -v(tia)/v(sense)
let loopmag_fast = mag(loop_fast)
let loopphase_fast = 180/pi*cph(loop_fast)
if loopphase_fast[0] > 90
  let loopphase_fast = loopphase_fast - 360
end
meas ac crossover_fast when loopmag_fast=1 fall=1
meas ac phase_at_crossover_fast find loopphase_fast at=crossover_fast
let cancel_fast_pm_deg = 180 + phase_at_crossover_fast
let cancel_fast_crossover_khz = crossover_fast/1000
echo "cancel_fast_crossover_khz = $&cancel_fast_crossover_khz"
echo "cancel_fast_pm_deg = $&cancel_fast_pm_deg"

alter @vinject[acmag]=0
alter @ipd[acmag]=1
ac dec 40 1k 1g
let zt_fast = mag(v(tia))
meas ac zt_fast_20mhz find zt_fast at=20e6
meas ac zt_fast_200mhz find zt_fast at=200e6
let zt_fast_level = zt_fast_200mhz/sqrt(2)
meas ac corner_fast when zt_fast=zt_fast_level rise=1
let cancel_fast_corner_khz = corner_fast/1000
echo "cancel_fast_corner_khz = $&cancel_fast_corner_khz"
.endc
.end
