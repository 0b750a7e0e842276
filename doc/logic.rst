Search logic
============

The offset calibration is run by ``cal_sar``, a SystemVerilog state machine on the 25 MHz calibration clock.
Reset and en are combined and synchronised in two stages, so a low on either pin clears the search at once
and releases it on a clock edge. The logic then waits for the bias and the cancellation loop to settle and
decides the six trim bits from the most significant down by the comparator's latched decision q. A high q
means the output still sits above zero, so the trial bit is cleared.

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
   * - trim[5:0]
     - out
     - trim code, 32 in reset and while en is low
   * - done
     - out
     - asserted when the code is final
   * - strobe
     - out
     - comparator clock, one pulse a bit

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
     - trim 32, done and strobe low
   * - rst_n or en taken low 1, 2, 60, 129, 130, 135, 139, 140, 165, 189, 190, 191 and 200 edges into a
       search, with a new offset
     - the next search meets every check above

The reset test ``benches/logic/cal_sar_reset_tb.sv`` starts with every input unknown, clock included, and
later drives the inputs to values from a fixed seed. Each time it then asserts reset with en and q unknown or
random, samples the outputs at once and on both clock edges while reset is held, and follows the search after
release with a random q. ``reset_unknowns`` is the number of output bits (trim, done and strobe) that were
unknown or high impedance at any sample.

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

From ``signoff sim signoff/estia.toml logic`` and ``signoff sim signoff/estia.toml flow`` on commit b1f267e.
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
     - 29.98 ns (slow)
     - met
   * - hold slack, worst of slow and fast
     - at least 0 ns
     - 0.178 ns (fast)
     - met
   * - flow run time, 2 threads
     -
     - 2 min 9 s (2 min 56 s in an earlier run)
     -

The worst hold path is the removal check of the state registers' reset, which is driven by the second
synchroniser stage. The placed cells take 1559 um2, 38 % of the core.
