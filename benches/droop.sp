droop testbench: PRBS7 at 100 uA peak-to-peak around 200 uA with runs of 72 ones and 72 zeros, from the operating point in tracking
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/replica.spice
.include ../cells/dcloop.spice
.include ../cells/s2d.spice
.include ../cells/trimdac.spice
.include ../cells/buffer.spice
.include ../cells/wires.spice
.include droop_stimulus.spice

* the frame's own photocurrent stays at zero, and the stimulus carries the 200 uA from the operating point on
.param iavg=0 ac_input=0
.include block_frame.spice
xcore iin tia nbf pbf en vdd 0 core
xlight pd 0 droop_photocurrent

* time grid: the pulse corners hold the step under 15 ps through the data, and the node loads nothing
vgrid grid 0 pulse(0 1 29n 10p 10p 15p 50p)
rgrid grid 0 1k

.control
save v(outp) v(outn) v(tia)
tran 1n 0.335u
let vdiff = v(outp) - v(outn)
let tia = v(tia)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata droop.txt vdiff tia outp outn
.endc
.end
