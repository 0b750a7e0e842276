link segments testbench: calibration in the dark, 2.9 us at 50 uA, one settling and two judged PRBS7 periods at 100 uA peak-to-peak, then 72-digit runs, a step to 200 uA, the same runs and 400 uA peak-to-peak there
.include ../cells/estia.spice
.include frame.spice
.include link_segments_stimulus.spice
.param t_release=1.5u t_disable=1 t_enable=2
xlight pd 0 link_segments_photocurrent

* time grid: the pulse corners hold the step under 15 ps through the data, and the node loads nothing
vgrid grid 0 pulse(0 1 12.19u 10p 10p 15p 50p)
rgrid grid 0 1k

.control
save v(outp) v(outn) v(supply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsupply)
tran 1n 14.59u
meas tran supply_current avg i(vsupply) from=12.3u to=12.5u
let power_mw = -supply_current*v(supply)[length(v(supply))-1]*1e3
echo "power_mw = $&power_mw"
let half = v(supply)/2
let code = (v(trim0) gt half) + 2*(v(trim1) gt half) + 4*(v(trim2) gt half) + 8*(v(trim3) gt half) + 16*(v(trim4) gt half) + 32*(v(trim5) gt half)
meas tran final_code find code at=12.5u

let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata link.txt vdiff
.endc
.end
