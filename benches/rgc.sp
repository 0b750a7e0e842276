regulated-cascode stage in the core: input resistance, bandwidth at x1 into the gain stage, booster loop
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
echo "m1_vds_v = $&vds_m1"
echo "booster_headroom_v = $&booster_headroom"
echo "iin_v = $&v(iin)"
echo "x1_v = $&v(xcore.x1)"

ac dec 40 1meg 100g
let rin = mag(v(iin)/((v(pd) - v(iin))/20))
let zx1 = mag(v(xcore.x1))
meas ac rin_ohm find rin at=20meg
meas ac zx1_ohm find zx1 at=20meg
let corner = zx1_ohm/sqrt(2)
meas ac bw_hz when zx1=corner fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
