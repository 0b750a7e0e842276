Search logic
============

The offset calibration is run by ``cal_sar``, a SystemVerilog state machine on the 25 MHz calibration clock.
Reset and en are combined and synchronised in two stages, so a low on either pin clears the search at once
and releases it on a clock edge. The logic then waits for the bias and the cancellation loop to settle and
decides the six trim bits from the most significant down by the comparator's latched decision q. A high q
means the output still sits above zero, so the trial bit is cleared.

The same logic drives acquire, which switches the cancellation loop to its fast acquisition corner. It is
high through most of the start-up wait and low through the search, so the comparator decides on the loop at
its tracking corner. After done, each rising edge of step, the output of the step detector, opens a timed
window with acquire high.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 25 MHz calibration clock
   * - rst_n
     - in
     - reset, active low, asynchronous assertion
   * - en
     - in
     - enable, a low holds the logic in reset
   * - q
     - in
     - comparator decision, high while the output sits above zero
   * - step
     - in
     - step detector, a rising edge after done opens an acquisition window
   * - trim[5:0]
     - out
     - trim code, 32 in reset and while en is low
   * - done
     - out
     - asserted when the code is final
   * - strobe
     - out
     - comparator clock, one pulse a bit
   * - acquire
     - out
     - fast corner of the cancellation loop, low in reset and while en is low

Timing
------

Edges are the rising clock edges counted from the release of rst_n or en. Every bit takes ten cycles: the
trial code is set on the decision edge of the bit above, held for a dwell of 8 cycles, strobe is high for one
cycle, and the bit is kept or cleared on the next edge.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Step
     - Trial code set
     - Strobe high
     - Decision
   * - synchroniser
     - edges 1 and 2
     -
     -
   * - settling, code 32
     - edges 3 to 130
     -
     -
   * - trim5
     - edge 130
     - edges 139 to 140
     - edge 140
   * - trim4
     - edge 140
     - edges 149 to 150
     - edge 150
   * - trim3
     - edge 150
     - edges 159 to 160
     - edge 160
   * - trim2
     - edge 160
     - edges 169 to 170
     - edge 170
   * - trim1
     - edge 170
     - edges 179 to 180
     - edge 180
   * - trim0
     - edge 180
     - edges 189 to 190
     - edge 190
   * - done asserted
     - edge 191 (7.64 us)
     -
     -

The code is held while done is high and changes again only after a new start by rst_n or en.

Acquisition
-----------

acquire rises on edge 3, one edge after the synchroniser releases the logic. It falls on edge 99, 31 edges
(LeadCycles plus one) before the first trial code is set and 40 before the first strobe, so the loop tracks
at its slow corner for 1.6 us before the comparator is first clocked. It stays low through the search. The
fall comes 3.96 us after the release, so that the small swing of the loop's control node at the change of
state has passed before the 5 us in which the start-up must settle.

After done, step is synchronised in two stages and its rising edge opens a window of WindowCycles (12 cycles,
0.48 us). acquire rises on the third edge after step rises at the pin and falls 12 edges later, whatever step
does in the meantime. A step held high opens one window only, because each window needs a new rising edge.
An edge inside an open window neither stretches it nor opens another one after it. A step that is already high
when done rises, because its rising edge came during the search, opens a window with done: acquire rises on
edge 191, with done, if the synchronised step is high then.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Event
     - acquire rises
     - acquire falls
   * - release of rst_n or en
     - edge 3
     - edge 99
   * - rising edge of step at the pin after done, between edges n - 1 and n
     - edge n + 2
     - edge n + 14
   * - step high at the pin on edge 189, whenever it rose
     - edge 191, with done
     - edge 203

Step edges during the search open nothing by themselves: a step that is still high on edge 189 opens the
window at done, and one that fell by then opens none. Because of the synchroniser, a step edge that reaches
the pin after edge 189 is seen after done and opens a window as in the table. A low on rst_n or en clears acquire at
once, also inside a window. In the top level, step is the output of the step detector (``stepdet``).

Testbench
---------

``python3 -m model.logic`` compiles ``rtl/cal_sar.sv`` with each of two testbenches in Icarus Verilog
(``iverilog -g2012``), runs them and prints ``failures`` and ``reset_unknowns``. It exits non-zero when a
compile or a simulation fails or a count is missing. In ``signoff/estia.toml`` it is the command bench
``logic``, which no analog corner bears on, and the rows logic_bench and logic_reset hold both counts to zero.

The self-checking testbench ``benches/logic/cal_sar_tb.sv`` models the comparator as the StrongARM with its SR
latch. On each rising edge of strobe it latches q high when the offset plus 1.6 mV for every code above 32 sits
above zero. Each search is started by a release of rst_n or en between clock edges, and every failed check
adds one to ``failures``.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Cases
     - Checks
   * - 64 offsets that fall exactly on a code
     - final code within one of the nearest code
   * - 189 offsets a quarter, a half and three quarters of the way between codes
     - final code within one of the nearest code
   * - four offsets outside the trim range (-100, -60, 60 and 100 mV)
     - final code within one of 0 or 63
   * - every search
     - done rises exactly 191 edges after the release, six strobes, trim known throughout
   * - every search, 40 cycles after done with q toggled each cycle
     - done stays high, trim does not change, strobe stays low
   * - every reset and every low en, each cycle while held
     - trim 32, done, strobe and acquire low
   * - every search
     - acquire rises on edge 3 and falls on edge 99, once, with step toggled every four cycles until edge 187
   * - every search, after done
     - with step settled low before done, acquire low while step holds its level and after a falling edge of
       step; with step settled high, one window of 12 cycles from done
   * - every search, step high for 1, 3 and 60 cycles after done
     - one window of exactly 12 cycles that starts on the third edge after the step
   * - every search, a second rising edge of step inside a window
     - the window still closes on time and no window follows
   * - step high at the pin from edge 100, 150, 185 or 188 to edge 120, 187, 188, 189 or 195, or from edge 189,
       190, 191 or 195 on, 13 cases
     - one window of exactly 12 cycles, from edge 191 when step is high on edge 189 and from the third edge
       after step otherwise, or none when step fell by edge 188
   * - rst_n or en taken low 1, 2, 60, 129, 130, 135, 139, 140, 165, 189, 190, 191 and 200 edges into a
       search, with a new offset
     - the next search meets every check above
   * - rst_n or en taken low while a window is open
     - the next search meets every check above

The reset test ``benches/logic/cal_sar_reset_tb.sv`` starts with every input unknown, clock included, and
later drives the inputs to values from a fixed seed. Each time it then asserts reset with en, q and step unknown
or random, samples the outputs at once and on both clock edges while reset is held, and follows the search
after release with random q and step, so windows also open after done. ``reset_unknowns`` is the number of
output bits (trim, done, strobe and acquire) that were unknown or high impedance at any sample.

The planted fault ``tests/faults/sar_inverted.patch`` makes the search keep the opposite of each decision and
must fail the row logic_bench.

OpenROAD flow
-------------

``python3 flow/run.py`` runs the stock OpenROAD flow in ``$FLOW_HOME`` on ``cal_sar``, with ``flow/config.mk``
and ``flow/constraint.sdc``, in the run folder (``WORK_HOME``), then the platform's KLayout DRC deck on the
final GDS. It then loads the final database with ``flow/report.tcl``, which reads the extracted parasitics at
both Liberty corners, applies the derate and prints the figures. The script empties the flow's folders first,
so no stale result is reused, and it fails on any failed step, missing report or unparsed figure. The flow's
``make lvs`` fails as installed and is not run. In ``signoff/estia.toml`` it is the command bench ``flow``.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Setting
     - Value
   * - platform
     - sky130hd (sky130_fd_sc_hd)
   * - front end
     - Yosys read_slang
   * - clock
     - 40 ns (25 MHz) on clk, 8 ns input and output delays
   * - slow corner
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast corner
     - sky130_fd_sc_hd__ff_n40C_1v95
   * - hold repair margin
     - 0.1 ns (HOLD_SLACK_MARGIN)
   * - derate for the figures
     - 0.95 early, 1.05 late, cells and nets
   * - core utilisation and placement density
     - 30 % and 0.6
   * - threads
     - 2 (NUM_CORES)

``violations`` is the sum of the counts below. An open net that the detailed router leaves stops the flow at
that step, because the router checks every net's connectivity when it finishes.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Count
     - Source
   * - route_drc
     - entries of the detailed router's DRC report
   * - final_drc
     - the router's DRC checker on the final database, shorts included
   * - antenna_nets
     - check_antennas on the final database
   * - max_slew, max_capacitance
     - OpenSTA's limit violations at both corners
   * - placement
     - check_placement, which stops the script on any violation
   * - unrouted_nets
     - nets of two or more pins with no wire
   * - klayout_drc
     - items of the KLayout DRC report on the final GDS

Results
-------

From ``signoff sim signoff/estia.toml logic`` and ``signoff sim signoff/estia.toml flow`` on commit da46ce3.
Both benches have no corners, so no sample count applies.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15

   * - Figure
     - Limit
     - Result
     - Status
   * - failures
     - 0
     - 0
     - met
   * - reset_unknowns
     - 0
     - 0
     - met
   * - violations
     - 0
     - 0
     - met
   * - setup slack, worst of slow and fast
     - at least 0 ns
     - 29.93 ns (slow)
     - met
   * - hold slack, worst of slow and fast
     - at least 0 ns
     - 0.069 ns (fast)
     - met
   * - flow run time, 2 threads
     -
     - 3 min 6 s and 3 min 10 s in two runs
     -

The worst hold path is the removal check of the state registers' reset, which is driven by the second
synchroniser stage. That stage now also resets the acquisition registers, and the added load took the hold
slack from 0.178 ns (commit b1f267e) to 0.069 ns. The placed design takes 1974 um2, 38 % of the core.
