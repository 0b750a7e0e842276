Design failure notes
====================

Each note gives what was seen, its cause and the fix now in the design.

Regulated-cascode stage and core
--------------------------------

R1 near 750 ohm could not hold the operating point
    At x1 near 0.8 V such an R1 carries about 1.3 mA against M1's 0.6 mA, which would need a negative
    current in Rf. R1 is 2.3 kohm, and Rf was raised to 1.4 kohm to bring the core back to 0.74 kohm.

M1 had 0.14 V of drain-source voltage at tt
    The booster's and the gain device's lvt VGS were too close. A narrower gain device at a higher current
    density and a smaller R1 raised x1 to 0.83 V.

The replica sat 30 mV above the core
    Narrow-width effects differed between the one-eighth devices and the core's. Core and replica now use
    equal finger widths, and the replica sits within 3 mV of the core at tt.

Floating ports of the wire-load cell gave a wrong operating point
    Unused ports of ``wires_top`` floated in a block bench, ngspice fell back to gmin stepping and M1 ran at
    615 uA. Unused ports are tied to ground in every block bench.

The core peaked 1.6 to 2 dB
    The 0.3 pF photodiode resonated with the inductive input of the regulated cascode. More capacitance at
    M1's gate only traded bandwidth for peaking. An RC branch (0.47 pF and 0.53 kohm) across the booster load
    lowers the booster gain above about 0.6 GHz and brings the core's peaking to 0.4 dB.

M1 and the booster had no headroom at the slow corners
    At ss_cold M1 had 0.131 V of drain-source voltage and the booster load 0.163 V, against floors of 0.2 and
    0.3 V. iin sat at the booster's lvt VGS (0.63 V) and M1's gate one more lvt VGS above it, raised by body
    effect, which left too little of a 1.62 V supply. The booster now senses iin through a 0.2 V level shift
    (a 19 uA pfet source into 11 kohm, bypassed by 0.84 pF), so iin sits near 0.44 V. At ss_cold M1 has
    0.27 V and the booster load 0.39 V.

The first level shift left the input sink 64 mV above its saturation voltage
    A 15 kohm shift put iin at 0.28 V at ss_hot, where the sink's saturation voltage is 0.22 V. 11 kohm holds
    iin at 0.36 V there, and the row headroom_sink keeps iin above 0.3 V.

A fast step to 200 uA latched the cancellation loop
    In the calibration testbench at ss_cold and ss_hot, the six mismatch samples with the lowest dark pedestal
    settled with the source off after a 2 ns step to 200 uA (34.2 mV of offset at ss_cold, sample 1). The
    booster drove M1's gate to the supply, M1 fell into triode and the gain device turned off, which left tia
    on the divider of R2 and Rf just below vref, where the OTA holds the source off. A larger pedestal from a
    wider sink (130 um) was tried, and five of 24 runs still missed 12 mV under light. The level shift above
    cured it by keeping M1 out of triode through the step.

The dark pedestal spread 14.8 uA sigma at ss_cold
    It ranged from 2.4 to 50.7 uA over 12 samples. The replica's gain device (W=1.5, L=0.15, lvt) has about
    11 mV of threshold sigma, and each mV at x1 moves the pedestal by about 1.2 uA. A one-quarter replica
    alone brought the spread to 11 uA in the ac testbench. The gain device is now four times wider in core
    and replica (48 and 12 um), which gave 6.1 uA sigma and a lowest pedestal of 29 uA at ss_cold. With Rf at
    1.03 kohm (below) and the present cancellation loop, the calibration testbench gives 5.7 to 6.7 uA sigma
    over 12 samples at each corner, and 23.2 uA at the least (ss_hot).

The wider gain device dropped tia to 0.68 V at ff_cold
    A gain device four times wider runs at a lower VGS, so x1 fell and R1 took more of M1's current from Rf.
    tia fell from 0.92 to 0.68 V at ff_cold and from 1.21 to 1.10 V at ss_cold. R1 at 2.9 kohm returned tia
    to 0.80 V at ff_cold and 1.17 V at ss_cold.

The wider gain device moved the baseline in the link testbench
    Its higher gain raised the core's transimpedance from 0.74 to 1.01 kohm at tt, and the cancellation loop's
    crossover with it from 0.23 to 0.32 MHz in the dark. The mean output of the two PRBS7 periods then
    differed by 1.16 mV at tt, above the 1 mV that the eye measurement allows. Rf is now 1.03 kohm and R1
    3.4 kohm, which bring the core back to 0.74 kohm and, with the OTA of that time, the loop's crossover to
    0.23 MHz. tia is then 0.96 V at tt, 1.10 V at ss_cold and 0.83 V at ff_cold. With the present
    cancellation loop the two periods differ by 0.89 mV at tt.

A longer gain device lowered x1
    The gain device at L=0.5 (W=40) was tried for matching. x1 fell by 0.15 V at ss_cold, which left M1
    0.15 V and the whole path 53.6 dBohm. The device stays at L=0.15 and is made wider instead.

A longer input sink upset the operating point
    The sink at L=2 (W=244, and 57.6 in the replica), tried for matching, raised the nominal pedestal from 33
    to 88 uA and dropped the whole path to 44.9 dBohm at ss_cold. The cause was not traced, and the sink stays
    at L=1.

A difference between the bias block's ground and the core's reached the input
    The filtered lines nbf and pbf held their 2 pF against the rails of ``bias``, so a difference between
    that block's ground and the core's moved the input sink's gate with it. ``ground_return`` (``signoff sim``
    at the four corners, on commit fe672fc with the testbench added) gave 4.1 to 5.5 uA of input-referred
    current for each mV of difference at 10 MHz. The capacitors now sit in the drawn core against its own
    rails, so the line's 100 kohm filters the difference above 0.8 MHz, and the row bias_return holds the
    figure at 10 MHz under 500 nA per mV. The drawn core grew from 8718 to 13561 um2.

Converter, buffer and comparator
--------------------------------

A plain CML pair could not give a gain of 1.07
    At 1.25 mA a side on 400 ohm the pair's gates would have to sit above 1.2 V. The buffer has split tails
    with 380 ohm between the sources.

The converter's output pole was far below 3.1 GHz
    Each output carries about 63 fF against 1.5 kohm. A 56 fF MIM across the degeneration resistor adds a zero
    that cancels the pole, and the converter's gain is flat to 4 GHz at tt.

The buffer's tails collapsed at the slow corners
    With 0.4 mA converter tails the converter outputs sat at 0.90 V at ss. The converter runs at 0.15 mA a
    side with 1.2 kohm of degeneration, which keeps the gain near 1.2 and its outputs above 1.3 V.

The comparator gave q high for both signs
    The SR latch's input capacitance depends on its state, which put more than 2 mV of offset on the
    StrongARM latch. Two inverters on each side now separate the two latches.

Comparator decisions moved with the solver's accuracy
    ngspice's default reltol of 1e-3 allows about 1.3 mV of error on 1.3 V nodes. The comparator benches and
    the calibration testbench run with reltol 1e-4 or tighter.

The comparator's offset was about 3 mV sigma
    A strong tail left too little integration time and the minimum-length latch devices mismatched. A W=2
    L=0.5 tail and W=4 L=0.5 latch devices bring it to 1.0 mV sigma.

The untrimmed offset was 17.6 mV sigma
    Head resistance of W=1 poly loads and L=0.15 lvt pairs mismatched badly. The converter has 4 um loads
    and an L=0.3 pair, and the buffer 12 um loads.

The trim unit carried 0.60 uA at W=0.42 L=4.2
    Narrow devices carry more current than the width ratio predicts. L=5 gives 0.50 uA at tt.

Cancellation loop
-----------------

A five-transistor OTA could not meet its gain and swing
    A gm of 20 uS held by device length at 5 uA a side needs a VGS near 0.94 V, which leaves no tail
    headroom, and its intrinsic gain was only 100 to 160. The OTA is a folded cascode with resistive
    degeneration between split tail sinks.

The OTA had 41 dB of gain
    The folding pfets were in triode. 0.37 V across them and longer devices restore 69 dB at tt.

Start-up from the cut-off side took 9 to 13 us
    With Cint to vdd and the source's gate pulled up, the OTA saw only about 30 mV of error. Cint now goes to
    vss and is discharged while en is low, with a series pfet switching the source off.

The loop overshot on restart
    The OTA wound Cint up while the core's filtered sink was still waking. The OTA tail is filtered twice as
    slowly as the sink, and the series pfet caps the source near 0.5 mA.

The OTA offset was 6.7 mV sigma
    The degenerated pair refers the load mismatch to the input three to four times over. Larger load and tail
    devices bring it to 2.2 mV sigma.

A 100 kohm input resistor loaded tia with 16 fF
    The resistor keeps the pair's gate capacitance off tia, but its own poly capacitance was large. 20 kohm
    leaves 4 fF.

The OTA slewed 1.96 V/us at ss_hot
    The 7 uA tails were sized at tt, and Cint is 11% high at the slow corners. The tails carry 12 uA, and
    the folding sources and the mirror were lengthened to keep the gain. The slew is 3.2 V/us rising at
    ss_hot in the dcloop_ota testbench.

Start-up took 6.7 us at ss_hot in the dark
    With a 25 uA pedestal the source has only 0.26 mS, and the loop crossed over at 101 kHz (dcloop_loop,
    ss_hot, dark). The pair's degeneration was cut from 40 to 10 kohm, which raises the OTA's gm from 24 to
    55 uS there and the crossover to 237 kHz. The pair also refers less of the load mismatch to its input,
    and the OTA's offset is 1.3 mV sigma.

The faster loop followed a slow tail on vref
    The control node moves about 7 mV for each millivolt of tia at the dark pedestal, so it settles only once
    vref is within 0.3 mV. The RC filter that delayed the OTA's tails drew its charge from nb, together with
    the tails' own 1.5 pF of gate, and the replica's vref kept a 1 us tail after en rose. Three cures were
    tried at ss_hot in the dark (startup testbench, no mismatch). A 1 pF filter behind 400 kohm gave 4.95 us,
    since the tails' gate capacitance still hung on the filter. Tails driven from nb directly, with Cint held
    discharged for about 0.5 us after en rose, gave 6.14 us, because the OTA then wound Cint 200 mV past its
    final value while the core was still waking. The tails now mirror a local diode fed from pb, whose 6 uA
    charging 4 pF wakes them over about 0.7 us without loading nb, and start-up takes 3.75 us.

The OTA's gain range stopped at 286 uA of source current at ss_cold
    The source must carry the largest photocurrent with the pedestal and its spread, about 320 uA. Wider
    output cascodes and a 22 kohm mirror resistor lowered the bottom of the 54 dB range from 0.24 to 0.23 V,
    which gave only 314 uA, because the series pfet that caps the source is near its limit there. The
    source's degeneration is 400 ohm instead of 500, and the source carries 334 uA at the bottom of the range
    at ss_cold. The cancellation loop's margin at 200 uA and ff_cold falls from 77.4 to 76.8 degrees.

Drawn core
----------

The core's bandwidth row was judged on the schematic
    The core's own configuration listed bias, replica, dcloop, s2d, buffer and trimdac as cells of its
    testbench, and sign-off will not judge a row on a layout while any listed cell has none. The testbench
    there holds only the core, and the blocks around it come from the testbench's includes as schematics.

A second MIM capacitor broke the plate spacing
    With the booster's level-shift capacitor added, KLayout reported capm.2b (1.2 um between bottom plates)
    and Magic capm.11 (1.34 um from a capacitor to unrelated met3). The second capacitor had been placed over
    the end of the first one's bottom-plate trunk. The capacitors are now stacked left of every trunk with
    1.5 um of clearance, the lowest first in trunk order, so no bottom-plate strap crosses another plate's trunk.

The extracted common-gate device carries less current than its schematic
    In the ac testbench at ss_cold in the dark the extracted core gives M1 0.280 V of drain-source voltage
    against 0.272 V on the schematic, and the cancellation current rises from 36.4 to 46.5 uA. Magic extracts
    M1 as 24 single-finger devices of 4.165 um, and the kit's lvt model in ngspice gives a single finger less
    current than each finger of a device with nf above 1. At a gate voltage of 0.6 V and 0.14 V of
    drain-source voltage, the 24 single fingers carry 9% less current than W=100 nf=24 at tt and 20% less at
    ss_cold. The 1 um long sink shows no such difference. The layout was not changed, because the extracted
    netlist is the one that is judged, but a schematic replica no longer tracks the extracted core exactly.

Testbenches and logic
---------------------

The OTA's offset was printed in volts
    The dcloop_ota testbench labelled v(tia) - v(vref) as millivolts. It now scales the figure by 1000.

Every loop gain read close to -1
    The loop testbench kept the photodiode's 1 A AC source, so each injection ran on top of a large signal
    and the probe's two sides moved together. Signal sources of a loop template take their AC magnitude from
    the parameter ac_input, which the loop command sets to zero, and the whole-circuit template has none.

The probe's driving side had no voltage vector
    Where the cut net is a port of the cell, ngspice names it after the parent's net. The command reads only
    the cut side, since the probe holds the other side exactly 1 V away during the voltage injection.

The loop command ran without the search logic
    The command wrote its deck without replacing $ROOT, so d_cosim could not load the library, and the first
    check for failures looked only for lines starting with Error. The command now replaces $ROOT as the
    sign-off runner does, and fails on any load, convergence or measure failure in the log.

The search logic saw its pins in the wrong order
    vlnggen maps the first node of a d_cosim list to the most significant bit of the vector, so the clock
    reached q and every output stayed low. The wrapper lists its nodes from the most significant bit down.

vlnggen wrote a file named .so
    It names its output after the first .v file and the sources are .sv, so the Makefile renames the result.

A control-section comparison wrote a file
    In ngspice's control language ``let x = (a > b)`` redirects output. The decks use gt and lt.

The calibration plot found no supply voltage in its deck
    The plot script takes the logic threshold from the ``.param vdd`` line of the run's deck and accepted
    exactly one such line. With mismatch samples, signoff writes the line twice, so the plot refused every
    calibration run. Repeated lines are now accepted when they give the same voltage.

Icarus flagged every known output as unknown
    A check of trim, done and strobe by ``$isunknown({trim, done, strobe})`` failed on every cycle of a clean
    search, because Icarus Verilog 13 returns 1 for that concatenation even when every bit is known. The
    testbench tests a reduction xor of the outputs against x instead, which still fails when the reset of
    trim is removed.

The flow's report crashed on the fanout count
    ``sta::max_fanout_violation_count`` ended OpenROAD with a segmentation fault on the final database of
    ``cal_sar``. The sky130_fd_sc_hd Liberty files give no max_fanout, so there is no fanout limit to count, and
    the report counts slew and capacitance violations only.

check_placement printed an empty figure
    It returns nothing, and stops the script with DPL-0033 when a cell overlaps another (seen with a cell
    moved onto its neighbour). The report prints ``placement = 0`` only after the call returns.

A short planted as a special wire was not counted
    A met2 rectangle added across the routing as a special wire of a signal net gave no marker from the
    router's DRC check on the final database. The same shape drawn as an ordinary wire of a new net gave 31
    shorts, which confirmed that final_drc counts markers of every rule.

The start-up measurement counted the disable edge
    With the filter capacitors in the drawn core, the en trunk runs beside nbf for the height of the cell and
    couples 1.95 fF into it, so tia had moved 1.6 mV at the first sample of en's falling edge. The power window
    of the start-up measurement ended at en's mid-crossing, so that sample fell inside it, and the row startup
    read the whole window, 7.0 us, at tt and ff_cold (``signoff run`` on commit 6b0a2e7). The window now ends
    at the last sample where en is still at its high level. The same records then give 1.7 to 4.0 us.

A window at done broke the calibrated offset (taken out, then back)
    The logic was changed to open an acquisition window as done rises whenever the step detector's output
    is already high. With the degenerated OTA the change of state at the end of the start-up wait moves
    tia - vref by up to 11.9 mV with mismatch, which holds the detector's output high through the search in
    some samples, so the window opened at done and the loop settled on its acquisition offset just as the
    offset row is read. The clean-clone run on commit 81451d6 gave an offset of 18.5 mV at ss_cold, sample
    10, against 12 mV. The change was taken out of the logic until the loop had one equilibrium for both
    states, and is back with the split Cint, whose change of state moves tia - vref by under 1 mV.

Model
-----

The model's transimpedance was 0.34 dB above the whole circuit's
    At tt the converter gave 1.228 in its own testbench and 1.184 as (s2dp - s2dn)/tia in the whole circuit.
    There vref follows tia by 3.9% at 20 MHz, mostly through the cancellation loop (0.5% with the replica
    alone), while the converter's testbench held vref on an ideal source. The core's output is now taken as
    tia - vref in the core's testbench, which holds the replica and the cancellation loop, and the error is
    0.025 dB at tt.

Two real poles could not follow the response
    The fit put both poles at 2659 MHz with 0.59 dB rms error, and their bandwidth of 1712 MHz fell far short of
    the 2051 MHz of the cascade at tt, because the response peaks slightly. The poles are fitted as a natural
    frequency and a Q, which gives a pair at 1934 MHz with a Q of 0.74, 0.20 dB rms and 2031 MHz.

The dc transfer took 23 s
    With the cancellation source's control held, ngspice fell back to gmin stepping at each of the 101 points of
    the 2 uA sweep. The sweep takes 5 uA steps.

A malformed device line ran as a clean simulation
    A test deck with a resistor that lacked its value ran to the end, and ngspice only warned that it ignored
    the line. The model's command fails on such a warning as on an error.

Open
----

The model's sensitivity with the calibration residual as an offset is 26 to 31 uA
    The stretch row takes the sensitivity from noise and inter-symbol interference, 10.2 to 13.6 uA
    peak-to-peak at a bit error ratio of 1e-12 (``model`` in ``signoff run`` on commit b080623). Taken with
    the worst calibration residual of about 7.6 mV as a threshold offset, the model gives 26.0 to 31.2 uA. That
    residual takes the comparator's offset at three times its 2 mV sigma limit, so the figure is a bound and not
    a measured yield.

The OTA's gain range ends above the dark pedestal at ff, 85 C and 1.62 V
    At this crossing of the ranges the OTA keeps 54 dB only from 52 uA of source current up, because a low
    supply and a low pfet threshold leave the source on until its gate is within 0.45 V of vdd. The dark
    pedestal there is 25 uA with the drawn core (``ac`` in ``make crossings`` on commit e4db031), so the loop
    regulates on less gain in the dark and ``core_ac`` finds tia 1.6 mV below vref, against 0.07 mV at
    200 uA. The output offset moves by about 1.6 mV from dark to 200 uA there. The crossing is not a corner of
    the sign-off run.

The link's two judged periods differ in mean by up to 0.93 mV
    The eye measurement refuses a record whose two PRBS7 periods differ in mean by more than 1 mV. With the
    faster OTA and the core at 0.65 kohm, the periods differed by 1.02 mV at ff_cold on the schematic and by
    0.985 mV with the core extracted, because the first period started from a standing 50 uA and the loop's
    response to the pattern had not yet become periodic. One unjudged PRBS7 period now comes before the two
    judged ones, which brought ff_cold to 0.915 mV. In ``signoff run`` on commit e4db031 the periods differ by
    0.93 mV at tt, 0.92 mV at ff_cold and under 0.18 mV at the slow corners, so the margin to the refusal is
    small at tt and ff_cold.

Adaptive cancellation corner
----------------------------

The degenerated OTA moves tia by up to 12.8 mV at the change of state with mismatch
    The tracking state shorts a 117 kohm degeneration between split tails while acquire is high. Every current
    mismatch of the tails, the folding sources and the mirror is then referred to the input through the
    tracking gm of about 17 uS, so with 12 mismatch samples at ss_hot tia moved by -5.3 to 12.8 mV when acquire
    fell (``dcloop_loop`` on commit 38793cb). This is the design in use, and its mismatch rows of the step
    detector stay open. Two later attempts, recorded below, removed the step but failed the start-up rows, so
    they were not taken.

A current-scaled OTA kicked the control node at the change of state (second attempt, not taken)
    Scaling every OTA current about 58 times between the states through the same devices, with the pair in
    weak inversion in both, brought the step with mismatch to -0.11 to 0.51 mV. But when the currents fall
    the mirror's gate charge drains and the output copies it, which moved the control node by several mV and
    left the slow loop to bring it back, so ``dcloop_startup`` gave 5.17 to 7.58 us against 5 us (commit
    4ad6bfe). An RC on the reference switch only delayed the step (+7 mV at ss_hot). The same cell's OTA gain
    fell to 47.4 dB at ss_hot while tracking, because the pfet cascodes' gate bias stayed fixed while their
    source-gate voltage fell with the current.

A charge-balanced current-scaled OTA still missed the start-up (third attempt, not taken)
    A 0.4 pF capacitor from the OTA's output to the folding sources' gate returns about the mirror's charge,
    because both move by the log of the same current ratio, and left no net charge at tt and ss_hot in the
    block testbench (commit bd67087). In the whole circuit at ss_hot the control node still moved 6 to 9 mV
    when acquire fell, and ``startup`` gave 5.8 and 6.3 us. A cascode bias that follows the state brought the
    gain to 88 dB but put its own charge on Cint (settling 4.5 to 6.2 us in a trial, not committed).

The degenerated OTA slews down at 1.96 V/us at ss_cold
    With acquire high, the self-biased cascode mirror's 22 kohm resistor drops too much at the full folding
    current, which pushes the mirror's input cascode into triode and limits the current that pulls the output
    down.

Supply ripple entered the input through the cancellation source
    The source's pfet had its source on vdd and its gate on Cint to vss, so 10 mV of ripple moved its
    gate-source voltage by 10 mV and gave 8.8 uA at the input at tt and 50 uA (``psrr``). Cint now returns to
    vdd, and the source's well sits on its own source, which gave 3.4 to 4.5 uA at tt and ff_cold (``psrr`` on
    commit 38793cb). The rest comes mostly through tia near 1 GHz (see Gain stage level and supply ripple).

The step detector dragged vref at start-up
    The first detector hung 6 pF behind 120 kohm on vref and sank 53 nA from it, so vref settled more than
    1 us late after a start, the slow loop, in tracking once acquire fell, lagged it, and the search ended
    21 mV off at ss_hot. A later detector hung its pairs' gates on vref behind 250 kohm, and after en was low
    for 1 us vref still settled 5 us late, so ``startup`` gave 7.2 us at ss_cold in the dark. The detector now
    takes its reference from the replica's output ahead of vref's low-pass, a node of low impedance, through
    its own 250 kohm, and the replica's low-pass is 25 kohm on 6.4 pF in place of 100 kohm on 1.6 pF, so the
    OTA's gate on vref draws its charge through a quarter of the resistance.

A level threshold on the detector's pair came out at 17 mV
    Unequal tails on a degenerated pair turn percent-level current errors into mV. The thresholds are now small
    currents, a sink on one tia average and a source on the other, through the 120 kohm averaging resistors in
    front of undegenerated pairs.

The detector's comparators woke 6 to 8 us after the supply
    One 1.25 uA unit drove the gates of 18 large loads, and when the comparators woke their tail nodes kicked
    the high-value vref gate node through the pairs' gate capacitance. The pfet bias now runs on four units,
    and both vref-side devices sit on the low-swing side of their pairs.

The detector's threshold sat inside the spread of the loop's offset
    Tuned against the old loop, which nulled a light step within about 0.2 us, a dark-to-50 uA step gave only
    7 to 9 mV of averaged error against 4 to 6 mV from data. Against the tracking loop the same step holds
    20 mV, so the thresholds moved to about 10.7 mV.

The planted detector fault went uncaught
    Removing only the 3 pF averaging capacitors still left the tia paths filtered by 120 kohm and the pairs'
    gates, so data stayed under the higher threshold. The fault now leaves out the whole averaging.

acquire fell one edge late
    acquire compared the count before the edge, which trails the edge number by three, so it fell one edge
    later than its lead. The threshold is now SettleCycles - LeadCycles - 2, and the logic's testbench checks
    the falling edge in every search.

The model counted the droop twice
    A first droop record held runs of both signs, so the eye lost on both sides. The model and the link now
    take each run of 72 identical digits with the PRBS7 period after it on its own, against the PRBS7 eye.

The first run of ones was 79 digits long
    PRBS7 from the all-ones seed begins with seven ones, so 72 ones followed by a period made a run of 79. The
    period after the ones is rotated to begin after its own seven ones.

The extended link testbench ran past its time-out
    Data at 1.25 Gb/s costs about 20 to 30 minutes of simulation for each microsecond on transistors, because
    every 80 ps edge shrinks the time step. With a settling period at 200 uA and two periods at 400 uA peak to
    peak the testbench had not finished at tt after 30 minutes. The settling period at 200 uA was dropped,
    because PRBS7 holds almost no energy near the tracking corner, the 400 uA data was cut to one period, and
    the testbench may run for 100 minutes.

The split Cint first missed in the whole circuit (fourth attempt)
    One OTA at one bias in both states, with Cint split into the control node's own capacitance (about 1 pF)
    and a 46 pF tracking part that a rail-to-rail follower holds at the control node's voltage while acquire
    is high, is the cell ``dcloop_split``. Its own testbenches give a tracking corner of 54.7 to 155 kHz, an
    acquisition corner of 2.89 to 6.76 MHz and a loop start-up of 3.96 us at 0 and 200 uA at the four
    corners (``signoff sim`` of ``dcloop_split_loop`` and ``dcloop_split_startup`` on the cell of commit
    a03bd07). In the whole circuit with 4 mismatch samples, on commit ee358df, whose follower carried about
    2.5 times the current, it missed the 2 mV change of state (3.8 to 4.7 mV at ss_cold, within a
    nanosecond of the fall, from the join switch's edge) and offset_light at ss_cold (10.5 to 21.0 mV), the
    start-up at 200 uA (5.30 to 6.98 us at tt, ss_cold and ss_hot, met again on a03bd07 at ss_cold), and the
    loop-gain testbench did not converge at ss_cold. Supply rejection rose to 4.88 uA at ff_cold. The cell
    was held beside the top level until the whole circuit met every row with it. The notes below are the steps
    of this attempt, and the last eight those that brought it into the top level as ``dcloop``.

A pfet follower could not reach the control node's range
    The control node sits at 0.26 V at ss_cold and 200 uA and at 1.37 V at ff_cold in the dark, and a long
    pfet_01v8 needs about 1.07 to 1.19 V of source-gate voltage at 20 uA, so the first follower (a pfet pair)
    was off at tt in the dark (``dcloop_loop`` on a working copy before commit b77f1e3), and an nfet pair
    alone is off below about 0.5 V. The follower is now rail to rail: an lvt pair, its body tied to its tail,
    folded into pfet sources, and a pfet pair in its own well folded into the sinks of one mirror.

A small join switch split the tracking capacitance from the loop
    With the join switch at W=1 its resistance of tens of kohm cut the tracking part off above about 1 MHz,
    so the transimpedance dipped again and ``dcloop_loop`` read a tracking corner of 5.5 MHz at ss_hot and
    50 uA (working copy before commit b77f1e3). At W=20 the dip was gone, but the gate's edge reaches out
    before the tracking part does and moved tia by up to 10 mV when acquire fell (next note). W=4 is the
    compromise.

A trickle start-up left the tail reference 6 us late
    The constant-gm reference started from a trickle of about 0.1 uA from nb and reached its level 6 us after
    en rose, so ``dcloop_startup`` gave 13 to 15 us at tt (working copy after commit b77f1e3). An lvt
    detector on the reference's diode now pulls the pfet diode on until the reference is up, which takes
    under 1 us.

The pfet half of the follower had a simple mirror and a 14 mV offset
    Its mirror's diode sat at 0.7 V and its output at 0.27 V at ss_cold and 200 uA, so the follower held the
    tracking part 14 mV above out, and ``dcloop_startup`` gave 7.75 us there (working copy after commit
    b77f1e3). Folding the pfet pair into the nfet mirror's sinks brought it to 3.7 mV, and a wide-swing
    mirror in weak inversion, whose cascode gate is fixed, to under 0.7 mV (commit 989ff54).

The follower slewed at 0.5 V/us and lagged the start at ff_cold
    With 30 uA folding sources the tracking part reached out only at the end of the acquire window in the
    dark at ff_cold, and ``dcloop_startup`` gave 6.18 us (working copy after commit b77f1e3). The folding
    sources now carry 150 uA and the lvt tail about 125 uA at tt.

The follower's gates cost the acquisition state its phase margin
    The follower's bandwidth on the tracking part is about 1 to 3 MHz, so near the fast crossover its gates
    stop being bootstrapped and out sees their capacitance grow with frequency. ``loops`` gave 59.3 degrees at
    ss_hot and 200 uA (commit 989ff54 with an 8.6 kohm reference resistor). 20 kohm in series with the
    follower's gates gave at least 81 degrees, but moved the acquisition corner at ff_cold and 200 uA to
    18 MHz (``dcloop_loop`` on commit 24ef778 with larger follower currents), and 10 kohm gave 73.8 degrees
    at ss_hot and 6.5 MHz at ff_cold. No capacitor is added on out, because out's own 1 pF already sets the
    acquisition corner at 46 times the tracking corner.

The join switch's edge moved tia when acquire fell
    In ``calibration`` with 4 mismatch samples at ss_hot (a working copy that saves tia, vref, out, hold and
    the tracking part), W=20 join switches moved tia by 3.7 to 4.3 mV in the dark and 8.4 to 10.3 mV at
    200 uA within a nanosecond of the fall, although tia was back within 0.4 mV of its earlier level 2 us
    later. At W=6 the moves were 1.35 to 2.16 mV in the dark and 3.6 to 4.5 mV at 200 uA, and at W=4 1.22 to 1.86 mV at ss_hot but 3.83 to 4.66 mV at ss_cold in the dark, which still misses the 2 mV of the change of state.

Larger follower currents slowed the start at 200 uA
    With the follower's folding sources at 150 uA and its lvt tail near 125 uA, out stayed near 0 V for about
    2.5 us after en rose at 200 uA, and ``dcloop_startup`` gave 5.11 us at tt, 6.41 us at ss_hot and 8.27 us
    at ss_cold, and ``startup`` 6.98 us at ss_cold (commit ee358df). The cause was not isolated. The currents
    of commit 989ff54 (60 uA sources, 80 uA tail) gave 3.96 us at tt, ss_hot and ss_cold and ``startup``
    4.04 us at ss_cold, so they were restored, although the larger follower had followed out more closely in
    the window after the step back to the dark.

The whole circuit's operating point at ss_cold needs gmin stepping
    ``loops`` at ss_cold stops on "Dynamic gmin stepping failed" (true gmin stepping then converges), which
    the loop-gain command treats as a failed run, so the stability rows were not measured at ss_cold with the
    new loop. The cause was not found: removing the reference's start-up or the follower alone did not help.

The tracking corner fell to 48 kHz at ss_hot
    With a 9.6 kohm tail reference, ``dcloop_loop`` gave a tracking corner of 48.0 kHz at ss_hot in the dark
    against the 50 kHz floor (commit 989ff54). The constant-gm reference holds the pair's gm near a multiple
    of 1/rs, and the slow corner also takes the high poly resistance and the high MIM capacitance, so the
    corner is lowest there. With 8.6 kohm it gave 52.4 kHz at ss_hot and 80.4 kHz at ff_cold in the dark.

A tail larger than the folding sources slowed the follower
    ``calibration`` with 4 mismatch samples at ss_hot gave offset_dark_return of 12.5 to 15.0 mV against
    12 mV (commit 24ef778). The follower's 80 uA tail exceeded its 60 uA folding sources, so while slewing the
    pair could not take the whole tail and the rest flowed through the side that charges hold. Hold rose at
    about 0.65 V/us on 56 pF and was 175 to 205 mV below out when acquire fell after the return to the dark,
    and the tracking part then pulled out back. With a 120 uA tail under 150 uA sources and cascodes wide
    enough to pass them, hold ended that window within 3.5 mV of out and the same rows gave 0.30 to 1.84 mV.

The follower's pfet half is slow near 0.26 V
    On commit ee358df the loop's start-up at 200 uA missed: ``dcloop_startup`` gave 5.11 us at tt, 6.41 us
    at ss_hot and 8.27 us at ss_cold, and ``startup`` 5.30, 6.05 and 6.98 us. At ss_cold the control node
    reaches 0.26 V about 1 us before acquire falls, but only the pfet pair drives hold there. In a trial with
    wider mirror sinks (8.32 us) hold was still 23 mV above out at the fall, which moved tia by 7.6 mV for
    the tracking loop to remove. The same
    slow pfet half gave offset_light of 10.5 to 21.0 mV at ss_cold (``calibration``, 4 samples). Twice the
    pfet pair's tail brought ``dcloop_startup`` at ss_cold to 6.0 us, four times to 7.0 us, and mirror sinks
    2.5 times as wide changed nothing (trials, not committed).

Slow ramps on the join switch's gates removed its edge
    The join switch's gates now rise and fall over about 0.25 us, each driven by 0.6 uA into 80 fF after
    acquire falls, and open on fast edges when it rises. The edges reach out as a few nA that the OTA absorbs,
    and the channel forms while the tracking part already holds out. In ``calibration`` at ss_cold with 4
    samples (``signoff sim`` on a working copy of a03bd07 with the cell in the top level) the change of state
    fell from 3.85 to 4.66 mV to 0.37 to 0.41 mV, and the join switch went back to W=20, which keeps the
    tracking part joined to out well above the tracking corner.

The follower could not move the tracking part within a window
    After a light step out moves by 0.37 to 0.5 V. The follower of a03bd07, with 60 uA folding sources, moved
    the tracking part and hold (56 pF) at about 0.6 V/us, and when a 0.5 us window ended hold was still 101 mV
    from out at ss_cold and 119 mV at tt after the step back to the dark (plain ngspice runs of a working
    copy with acquire driven for 0.5 us). The same runs of ``calibration`` gave offset_light of 11.6 to
    17.5 mV and an acquisition of 3.6 us at ss_cold. The follower now carries about 0.6 mA while acquire is
    high (150 uA folding sources, a 120 uA lvt nfet tail and a 240 uA lvt pfet tail) and a quarter of that
    while tracking. In the same window test hold then ended within 2.2 mV of out at the four corners, and the
    lvt pfet pair still carries the control node's bottom at ss_cold, where a standard pfet pair left a gap
    near 0.5 V between the two halves.

A follower switched off while tracking left out without its zero
    A first cut turned the follower off while tracking and cut its gates off out with a switch. Between
    acquire's fall and the join, out then rang at about 8 MHz by up to 170 mV at tt (window test on a working
    copy), because the follower's gates behind the series resistor had been the zero that gives the fast
    state its margin. The follower now idles at a quarter of its current with its gates on out, and hold
    keeps 10 pF, which holds the follower's bandwidth below the fast crossover while the tracking part is
    apart from it.

The follower's bias fell before the join closed
    The follower's extra current is cut when the join switch's pfet ramp passes about 0.4 V. At ff_cold that
    came about 20 ns before the join conducted and moved out by 10 mV (window test on a working copy). A
    0.1 pF capacitor on the cut's gate delays it by about 0.1 us, and out then stayed within 0.8 mV.

The operating point at ss_cold failed on nodes that float
    ``loops`` at ss_cold still stopped on "Dynamic gmin stepping failed". Two things made it fragile: series
    nodes between a switch and a current source, which float when the switch is off (the follower's bias
    switch and the ramps' sources), and the tail reference's pfet diodes, which needed 1.43 V of source-gate
    voltage at 1.62 V and left its nfet near the edge of saturation. Without either the follower or the
    reference the deck converged (plain ngspice runs of the loop-gain deck at ss_cold). The switches now sit
    on the output side of their sources, and the reference's pfet diodes are lvt. All twelve operating points
    of the deck then converge with dynamic gmin stepping, and ``loops`` measures every corner.

The undegenerated OTA's offset was up to 7 mV at ss_cold
    ``dcloop_adapt`` missed one case at ss_cold sample 3 (2 of 3 steps seen), because tia sat 8.7 mV above vref
    at 200 uA and the detector's average fell under its 11 mV threshold only 1 us after the window
    (``signoff sim`` with 4 samples on a working copy). Most of the OTA's offset came from its mirror: 11 uA
    on W=4 L=2 sinks, referred to the input through the pair's 100 uS. The folding sources now carry 11 uA,
    so the mirror carries 6 uA, on W=8 L=4 sinks. In the same testbench this halved the offsets of the
    samples (sample 1 from -6.6 to -3.1 mV) and brought the change from the dark to 200 uA at ss_cold from 3.3
    to 1.0 mV, since the sinks now keep their gain near out's bottom.

The fast state's margin fell to 57.6 degrees at ff_cold and 200 uA
    With the smaller follower gates the series network on out lost part of its zero, and ``loops`` gave
    57.6 degrees with acquire high at ff_cold and 200 uA (``signoff sim`` on a working copy). 15 kohm in
    place of 10 kohm before the follower's gates and 5 kohm in place of 10 kohm before the pair raised it to
    66.5 degrees, but the corner with acquire high then reached 9.9 MHz at ff_cold and 11.6 MHz at tt, at
    200 uA. 0.3 pF on out and 0.3 pF behind the follower's resistor, with a 9.5 kohm tail reference in place
    of 8.6 kohm, gave 74.1 degrees, corners of 2.82 to 5.95 MHz with acquire high and 62.6 to 155 kHz while
    tracking (``loops`` and ``dcloop_loop`` at the four corners, on a working copy).

The pedestal's margin was 1.9 uA at ff_cold
    With the new loop the pedestal's mean less three sigma over 4 samples was 1.9 uA at ff_cold against the
    10 uA floor (``calibration``, working copy). The replica's input sink carries 146 uA in place of 150 uA,
    which raises the pedestal by about 15 uA at every corner, and the same samples gave 17.5 uA.

The control node fell to 0.21 V at ss_cold after the pedestal rose
    With the replica's sink at 146 uA the source carried about 270 uA at 200 uA and ss_cold, and the control
    node sat at 0.205 V, where the follower's output cascode and sinks had too little voltage. Hold ended the
    window 5.5 mV above the control node, the tracking loop then took about 3 us to return, and the
    acquisition reached 1.22 us at ss_cold sample 3 (``calibration`` with 4 samples, ``signoff sim`` on a
    working copy). The source is now W=120 on 0.9 kohm in place of W=96 on 1 kohm, which keeps the node near
    0.25 V there (1.09 us), and the follower's sinks are twice as wide (W=400, cascodes W=200), which lowered
    its error at 0.25 V from 1.74 to 1.07 mV in a plain ngspice test of the follower alone. With 12 samples at
    ss_cold the acquisition was then at most 0.56 us, and 0.608 us at worst over the four corners in the
    clean-clone run on 17cdeec.

Gain stage level and supply ripple
----------------------------------

These trials were made on working copies with ``signoff sim`` and ``--samples 0``, and with Cint returned to
vdd. The ripple figures come from a copy of the ``ac`` testbench that drives the supply source, each being the
ripple at the outputs over the transimpedance at the same frequency, for 10 mV, worst from 1 MHz to 1 GHz at 0
and 200 uA. None of them is in the design yet.

tia followed the replica and not the core
    R1 raised to 5.6 kohm with the input sink at W=100 in the core alone left tia within 0.1 mV of its old
    level (0.833 V at ff_cold) and spread the dark pedestal from 9.5 to 75 uA, because the loop holds tia at
    vref, which the replica sets. A dc change of the core must be made in the replica too, at a quarter of the
    current and four times the resistance.

A filter on R2 lowered the bandwidth and raised the ripple
    R2 split into two 0.42 kohm halves with 2 pF to ground between them (tt, 200 uA) lowered the bandwidth
    from 2062 to 1618 MHz and raised the ripple at 1 GHz from 3.9 to 5.2 uA, because above the filter's
    corner tia sees only half of R2.

R1 sets both the supply dependence of tia and the largest ripple path
    R1 takes (vdd - x1)/R1 out of M1's current in Rf, so tia falls by about 0.3 V for each volt of supply,
    and it turns 10 mV of ripple into 2.5 to 3.5 uA at x1. With R1 removed from the core and the replica,
    the input sink at W=91 (W=21.12 in the replica) and R2 at 0.6 kohm (2.4 kohm), tia was at least 0.964 V
    at the four crossings and 1.037 V at the corners, the transimpedance at least 58.34 dBohm, the bandwidth
    at least 1335 MHz, the noise 0.879 uA, and ``core.toml`` gave SIGNOFF PASS with the core at 1478 MHz.
    The ripple was 1.25 uA at tt, 1.93 uA at ff_cold, 2.47 uA at ss_cold and 3.03 uA at ss_hot, the rest
    coming mostly through the cancellation pfet's well at iin and through R2. R1 at 10 kohm instead raised
    the ripple at ss_hot to 5.0 uA. The R1-free core was not taken into the design in this round, because the
    link and the mismatch runs were not made with it.
