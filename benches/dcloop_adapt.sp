step detector on the cancellation loop: data with long runs at 50 and 200 uA, then light steps from and to the dark
.include ../cells/bias.spice
.include ../cells/wires.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.include ../cells/stepdet.spice
.include dcloop_adapt_stimulus.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
venable en_source 0 pwl(0 0 1u {vdd})
renable en_source en 1k
iref vdd ibias 20u
xbias ibias en nb pb nbf pbf vdd 0 bias

* photodiode, core, replica, loop and detector
* acquire is driven by the bench rather than by step, so the loop tracks through every case
cpd pd 0 0.3p
rpd pd iin 20
xlight pd 0 adapt_photocurrent
xacquire acquire 0 adapt_acquire
xcore iin tia nbf pbf en vdd 0 core
xreplica vref vref_level nb pb en vdd 0 replica
xwtop iin tia vref 0 0 0 0 0 0 nb pb 0 wires_top
xloop tia vref iin acquire nb pb en vdd 0 dcloop
vdetector vdd detector_supply 0
xdetector tia vref_level step nb en detector_supply 0 stepdet
cstep step 0 10f

.control
save v(vdd) v(step) v(tia) v(vref) v(acquire) v(xdetector.tlow) v(xdetector.thigh) v(xdetector.vgate) i(vdetector)
tran 2n 31.6u
meas tran detector_current avg i(vdetector) from=21u to=21.9u
let detector_current_ua = 1e6*detector_current
echo "detector_current_ua = $&detector_current_ua"

* thresholds from the shifts of the two tia paths, while the light is dark and steady
let low = v(tia) - v(xdetector.tlow)
let high = v(xdetector.thigh) - v(tia)
meas tran shift_low avg low from=21u to=21.9u
meas tran shift_high avg high from=21u to=21.9u
let threshold_rising_mv = 1e3*shift_low
let threshold_falling_mv = 1e3*shift_high
echo "threshold_rising_mv = $&threshold_rising_mv"
echo "threshold_falling_mv = $&threshold_falling_mv"

let supply = v(vdd)
let step = v(step)
let error = v(tia) - v(vref)
let average = (v(xdetector.tlow) + v(xdetector.thigh))/2 - v(xdetector.vgate)
let acquire = v(acquire)
set wr_singlescale
set wr_vecnames
wrdata adapt.txt supply step error average acquire
.endc
.end
