startup testbench: settling after the supply ramp and after en is low for 1 us, with the logic released so it drives acquire
.include ../cells/estia.spice
.include frame.spice
.param iavg=50u t_release=1.1u t_disable=8u t_enable=9u
ipd pd 0 dc {iavg}

.control
save v(supply) v(en) v(xdut.tia) v(xdut.vref) v(xdut.xdcloop.out)
tran 5n 17u
let supply = v(supply)
let en = v(en)
let tia = v(xdut.tia)
let vref = v(xdut.vref)
let control = v(xdut.xdcloop.out)
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply en tia vref control
.endc
.end
