ac testbench: transimpedance, bandwidth, peaking and operating point of the whole signal path
.include ../cells/estia.spice
.include frame.spice
.param iavg=50u t_release=1 t_disable=1 t_enable=2
ipd pd 0 dc {iavg} ac 1

.control
op

* headroom
let vds_m1 = v(xdut.xcore.x1) - v(iin)
let booster_headroom = v(vdd) - v(xdut.xcore.gate)
let output_common = (v(outp) + v(outn))/2
let icancel = @r.xdut.xdcloop.xrs.rbody[i]*1e6
echo "m1_vds_v = $&vds_m1"
echo "booster_headroom_v = $&booster_headroom"
echo "iin_v = $&v(iin)"
echo "tia_v = $&v(xdut.tia)"
echo "vref_v = $&v(xdut.vref)"
echo "s2dp_v = $&v(xdut.s2dp)"
echo "s2dn_v = $&v(xdut.s2dn)"
echo "output_common_v = $&output_common"
echo "cancel_control_v = $&v(xdut.xdcloop.out)"
echo "icancel_ua = $&icancel"

ac dec 40 1meg 20g
let zt_ohm = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt_ohm

let zt = db(v(outp) - v(outn))
let zt_core = mag(v(xdut.tia))
let rin = mag(v(iin)/((v(pd) - v(iin))/20))
let s2d_gain = mag((v(xdut.s2dp) - v(xdut.s2dn))/v(xdut.tia))
meas ac zt_db find zt at=20meg
meas ac zt_core_ohm find zt_core at=20meg
meas ac rin_ohm find rin at=20meg
meas ac s2d_gain find s2d_gain at=20meg
meas ac zt_peak max zt from=20meg to=20g
let corner = zt_db - 3
meas ac bw_hz when zt=corner fall=1 from=20meg
let bw_mhz = bw_hz/1e6
let peaking_db = zt_peak - zt_db
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
