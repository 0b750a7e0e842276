core alone: bandwidth and transimpedance, fed by the photodiode model and loaded by the converter
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.include ../cells/s2d.spice
.include ../cells/trimdac.spice
.include ../cells/buffer.spice
.include ../cells/wires.spice
.param iavg=50u ac_input=1
.include block_frame.spice

xcore iin tia nbf pbf en vdd 0 core

.control
op
let vds_m1 = v(xcore.x1) - v(iin)
let booster_headroom = v(vdd) - v(xcore.gate)
let replica_offset = 1000*(v(tia) - v(vref))
let icancel = @r.xdcloop.xrs.rbody[i]*1e6
echo "m1_vds_v = $&vds_m1"
echo "booster_headroom_v = $&booster_headroom"
echo "tia_v = $&v(tia)"
echo "vref_v = $&v(vref)"
echo "tia_minus_vref_mv = $&replica_offset"
echo "icancel_ua = $&icancel"

ac dec 40 1meg 100g
let zt = mag(v(tia))
meas ac zt_core_ohm find zt at=20meg
meas ac zt_peak max zt from=20meg to=100g
let corner = zt_core_ohm/sqrt(2)
meas ac bw_hz when zt=corner fall=1 from=20meg
let bw_mhz = bw_hz/1e6
let peaking_db = 20*log10(zt_peak/zt_core_ohm)
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
