* offset calibration logic: rtl/cal_sar.sv compiled by verilator, run through d_cosim
* the shared library is built by `make cosim`; vlnggen maps each vector msb first onto the listed nodes

.subckt cal_logic clk rst_n en q step trim0 trim1 trim2 trim3 trim4 trim5 done strobe acquire vdd vss

* input bridges at mid supply
asense [step q en rst_n clk] [dstep dq den drst dclk] cal_sense
.model cal_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)

asearch [dstep dq den drst dclk] [dacquire dstrobe ddone dt5 dt4 dt3 dt2 dt1 dt0] cal_sar
.model cal_sar d_cosim simulation="$ROOT/build/cosim/cal_sar.so"

* output bridges with 0.2 ns edges
adrive [dt0 dt1 dt2 dt3 dt4 dt5 ddone dstrobe dacquire] [bt0 bt1 bt2 bt3 bt4 bt5 bdone bstrobe bacquire] cal_drive
.model cal_drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* output buffers on the supply, so every pin is driven by kit devices
xbuf0 bt0 trim0 vdd vss cal_buffer
xbuf1 bt1 trim1 vdd vss cal_buffer
xbuf2 bt2 trim2 vdd vss cal_buffer
xbuf3 bt3 trim3 vdd vss cal_buffer
xbuf4 bt4 trim4 vdd vss cal_buffer
xbuf5 bt5 trim5 vdd vss cal_buffer
xbufdone bdone done vdd vss cal_buffer
xbufstrobe bstrobe strobe vdd vss cal_buffer
xbufacquire bacquire acquire vdd vss cal_buffer

.ends cal_logic

.subckt cal_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cal_buffer
