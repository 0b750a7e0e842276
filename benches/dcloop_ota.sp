dcloop ota open loop: dc gain, gm and output range
.include ../cells/dcloop.spice

.param vcm=1.05 vsrc=0.45 vtarget=1.0 cint=47p
.csparam cint={cint}

* bias lines as made by the bias block
vdd vdd 0 {vdd}
ibias vdd nb 20u
xnd nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm pb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven enin 0 {vdd}
ren enin en 1k

* gain and gm: a servo with a 1e6 s time constant sets the output to vtarget
* and is open above a few microhertz, so the ac analysis sees the open loop
vref vref 0 {vcm}
viin iin 0 {vsrc}
eservo servoin 0 xgain.out 0 1
vset servoin servoerr {vtarget}
rservo servoerr servo 1meg
cservo servo 0 1
eoffset tiadc vref servo 0 1
vac tia tiadc dc 0 ac 1
xgain tia vref iin 0 nb pb en vdd 0 dcloop

* output range: the same ota open loop, its inverting input swept
vref2 vref2 0 {vcm}
viin2 iin2 0 {vsrc}
vdiff tia2 vref2 dc 0 pwl(0 0.5 2u 0.5 2.01u -0.5 8u -0.5 8.01u 0.5)
vacquire acquire_source 0 0
racquire acquire_source acquire 1k
xrange tia2 vref2 iin2 acquire nb pb en vdd 0 dcloop

.control
op
set supply_level = $&v(vdd)
let vos = 1000*(v(tia) - v(vref))
echo "ota_out_v = $&v(xgain.out)"
echo "ota_vos_mv = $&vos"

ac dec 20 0.1 10meg
let a = mag(v(xgain.out))
meas ac dc_gain_db find vdb(xgain.out) at=1

* gm from the integrator's gain at 100 khz on the nominal cint
meas ac a100k find a at=100k
let gm = a100k * 2 * pi * 100k * cint * 1e6
echo "gm_us = $&gm"
meas ac ugf when a=1
let ugf_khz = ugf / 1000
echo "ugf_khz = $&ugf_khz"

* output swing, source current at the low rail, and the range that keeps 54 dB of gain
dc vdiff -30m 30m 0.1m
let gain = -deriv(v(xrange.out))
meas dc out_min_v min v(xrange.out)
meas dc out_max_v max v(xrange.out)
let source_ua = 1e6*i(viin2)
meas dc source_limit_ua find source_ua at=25m
meas dc range_top_v find v(xrange.out) when gain=500 cross=1
meas dc range_bottom_v find v(xrange.out) when gain=500 cross=last
meas dc source_top_ua find source_ua when gain=500 cross=1
meas dc source_bottom_ua find source_ua when gain=500 cross=last

* slew on cint for a 1 v step of the differential input, timed from 0.5 v to 0.9 v, first tracking
* the tracking part makes the slew slow, so each level lasts 6 us
tran 5n 14u
meas tran rise_time_tracking trig v(xrange.out) val=0.5 rise=1 td=2u targ v(xrange.out) val=0.9 rise=1 td=2u
meas tran fall_time_tracking trig v(xrange.out) val=0.9 fall=1 td=8u targ v(xrange.out) val=0.5 fall=1 td=8u
let slew_tracking_up_v_us = 0.4e-6/rise_time_tracking
let slew_tracking_down_v_us = 0.4e-6/fall_time_tracking
echo "slew_tracking_up_v_us = $&slew_tracking_up_v_us"
echo "slew_tracking_down_v_us = $&slew_tracking_down_v_us"

* then acquiring, the state in which the loop starts up and takes light steps, with
* only the acquisition part on out
alter @vacquire[dc] = $supply_level
tran 5n 14u
meas tran rise_time trig v(xrange.out) val=0.5 rise=1 td=2u targ v(xrange.out) val=0.9 rise=1 td=2u
meas tran fall_time trig v(xrange.out) val=0.9 fall=1 td=8u targ v(xrange.out) val=0.5 fall=1 td=8u
let slew_up_v_us = 0.4e-6/rise_time
let slew_down_v_us = 0.4e-6/fall_time
echo "slew_up_v_us = $&slew_up_v_us"
echo "slew_down_v_us = $&slew_down_v_us"
.endc
.end
