link_400 testbench: calibration in the dark, a 2 ns step to 200 uA, then PRBS7 at 400 uA peak-to-peak with runs of 72 ones and 72 zeros
.include ../cells/estia.spice
.include frame.spice
.include link_400_stimulus.spice
.param t_release=1.5u t_disable=1 t_enable=2
xlight pd 0 link_400_photocurrent

* time grid: the pulse corners hold the step under 15 ps through the data, and the node loads nothing
vgrid grid 0 pulse(0 1 10.99u 10p 10p 15p 50p)
rgrid grid 0 1k

.control
save v(outp) v(outn) v(done) v(xdut.acquire)
tran 1n 11.39u
let vdiff = v(outp) - v(outn)
let done = v(done)
let acquire = v(xdut.acquire)
set wr_singlescale
set wr_vecnames
wrdata link_400.txt vdiff done acquire
.endc
.end
