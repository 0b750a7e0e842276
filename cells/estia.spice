* estia photodiode front end, top level
* regulated-cascode input, shunt-feedback gain, dc cancellation around a replica, converter and cml buffer,
* with a start-up offset search through a 6-bit trim dac, and a cancellation loop that the logic holds fast
* through the start-up wait and for a timed window after each light step

.include bias.spice
.include core.spice
.include replica.spice
.include dcloop.spice
.include stepdet.spice
.include s2d.spice
.include trimdac.spice
.include buffer.spice
.include comparator.spice
.include cal_logic.spice
.include wires.spice

.subckt estia iin ibias clk rst_n en outp outn done trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xbias ibias en nb pb nbf pbf vdd vss bias

* signal path
xcore iin tia nbf pbf en vdd vss core
xs2d tia vref s2dp s2dn trimp trimn nb vdd vss s2d
xbuffer s2dp s2dn outp outn nb vdd vss buffer

* dc cancellation, fast while acquire is high
xreplica vref vref_level nb pb en vdd vss replica
xdcloop tia vref iin acquire nb pb en vdd vss dcloop
xstepdet tia vref_level step nb en vdd vss stepdet

* offset calibration
xtrimdac trim0 trim1 trim2 trim3 trim4 trim5 trimp trimn nb vdd vss trimdac
xcomparator outp outn strobe q vdd vss comparator
xlogic clk rst_n en q step trim0 trim1 trim2 trim3 trim4 trim5 done strobe acquire vdd vss cal_logic

xwires iin tia vref s2dp s2dn trimp trimn outp outn nb pb vss wires_top
.ends estia
