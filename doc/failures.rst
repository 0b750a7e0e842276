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

Open
----

A fast step to 200 uA can latch the cancellation loop
    In the calibration testbench the light steps from dark to 200 uA in 2 ns. In the six mismatch samples with
    the lowest dark pedestal (ss_cold and ss_hot) the common-gate device is driven into triode, the gain
    stage's device turns off, and tia settles on the divider of R2 and Rf below vref. The OTA then drives the
    source off and the loop holds there. A larger pedestal was tried by widening the core's sink from 122 to
    130 um: the dark pedestal stayed above 42 uA in 24 runs at the slow corners and the ss_hot start-up fell
    from 6.9 to 5.1 us, but the cancellation source then ran its OTA to the bottom of its range at ss_cold and
    200 uA, and the offset under light still missed 12 mV in five of the 24 runs. The change was not kept. The cure belongs to the core's large-signal
    range and the OTA's output range together.

The OTA's gain range ends near the dark pedestal at ff, 85 C and 1.62 V
    At this crossing of the ranges the OTA keeps 54 dB only down to 52 uA of source current, because a low
    supply and a low pfet threshold leave the source on until its gate is within 0.45 V of vdd. The dark
    pedestal there is 47 uA, with the OTA's output 2 mV above the top of its 54 dB range and tia 0.27 mV
    below vref (dcloop_loop, no mismatch). A sample with a lower pedestal will regulate on less gain. The
    crossing is not a corner of the sign-off run.
