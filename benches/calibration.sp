calibration testbench: offset search in the dark, then the offset at 200 uA and in the dark again
.include ../cells/estia.spice
.include frame.spice
.param t_release=1.5u t_disable=1 t_enable=2

* 2 ns steps to 200 uA and back, each followed by 4 us of settling; light carries the same steps in mA
ipd pd 0 dc 0 pwl(0 0 9.5u 0 9.502u 200u 13.5u 200u 13.502u 0)
vlight light 0 dc 0 pwl(0 0 9.5u 0 9.502u 0.2 13.5u 0.2 13.502u 0)
rlight light 0 1k

.control
save v(outp) v(outn) v(rst_n) v(xdut.strobe) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(light)
save v(xdut.tia) v(xdut.vref) v(xdut.xdcloop.out) v(xdut.acquire) @r.xdut.xdcloop.xrs.rbody[i]
.options reltol=1e-4
tran 2n 17.5u
let icancel = @r.xdut.xdcloop.xrs.rbody[i]*1e6
meas tran icancel_dark_ua find icancel at=9.3u
meas tran icancel_light_ua find icancel at=13.4u
meas tran icancel_return_ua find icancel at=17.4u
meas tran ota_out_dark_v find v(xdut.xdcloop.out) at=9.3u

let vdiff = v(outp) - v(outn)
let rst_n = v(rst_n)
let strobe = v(xdut.strobe)
let done = v(done)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let light = v(light)
let tia = v(xdut.tia)
let vref = v(xdut.vref)
let control = v(xdut.xdcloop.out)
let acquire = v(xdut.acquire)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt vdiff rst_n strobe done trim0 trim1 trim2 trim3 trim4 trim5 light tia vref control acquire
.endc
.end
