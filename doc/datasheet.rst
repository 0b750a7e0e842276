Estia photodiode front end
==========================

Estia is an inductor-less transimpedance front end for a 1.25 Gb/s optical receiver on SKY130. It turns the
current of a 0.3 pF photodiode into a differential data signal of at least 54 dBohm over at least 700 MHz
from a single 1.8 V supply, and nulls its own output offset each time it starts up. It is delivered as
hand-written SPICE subcircuits on nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, a
SystemVerilog search logic, and a drawn core.

A regulated-cascode stage holds the photodiode node at a low impedance, so the photodiode pole is not the
dominant one. Its common-gate device (M1, lvt) is held by a local booster amplifier that senses the input
through a 0.2 V level shift, so M1 keeps its drain-source voltage at the slow corners. A shunt-feedback
common-source stage with Rf of 1.03 kohm follows, and the two together form the core, which is drawn and
simulated from its extracted layout. A single-ended-to-differential converter compares the core's output
tia with vref, the output of a dark one-quarter replica of the core behind a 1 MHz low-pass, and a CML
buffer drives outp and outn. A cancellation loop (an OTA integrating on an on-chip capacitor, driving a
pfet source) returns the average photocurrent to the input, so the core's operating point does not move
between dark and 200 uA. The loop tracks at a high-pass corner of 50 to 200 kHz, low enough that long runs of
identical digits keep their eye, and a step detector with the search logic switches it to a corner of a few
MHz for the start-up and for a short window after each step of the average light.

At start-up a SAR search sets a 6-bit binary current trim DAC on the converter's loads, deciding with a
StrongARM comparator on the outputs.

Block diagram
-------------

::

   photodiode                   core (drawn)
   iin --+--> common gate, booster on a level shift --x1--> common source, Rf --tia--+--> s2d --> buffer --> outp, outn
         ^                                                                           |     ^          |
         |                                                                           v     |          v
         +---------------- dcloop (OTA on Cint, pfet source) <------------- vref ----+   trimdac   comparator
                             ^       ^                                                 ^          |
                             |    replica (1/4 core, dark, 1 MHz low-pass)             |          v
                             +-- acquire ---------------------------- trim0..trim5 ---+--- cal_logic (SAR)
                                  stepdet (tia against vref, averaged) --- step ------------^   done
   ibias --> bias --> nb, pb and the filtered nbf, pbf, off while en is low           clk, rst_n, en

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Pin
     - Direction
     - Function
   * - iin
     - input
     - photodiode cathode, photocurrent is drawn out of the pin
   * - ibias
     - input
     - 20 uA reference current into the pin
   * - clk
     - input
     - 25 MHz calibration clock
   * - rst_n
     - input
     - reset, active low, synchronised in two stages
   * - en
     - input
     - enable, low turns the bias off and holds the search in reset
   * - outp, outn
     - output
     - differential data, rated for 100 fF per side
   * - done
     - output
     - asserted when the trim code is final
   * - trim0 .. trim5
     - output
     - trim code, trim5 the most significant
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 10

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Average photocurrent
     - 0
     -
     - 200
     - uA
   * - Photodiode capacitance (20 ohm series resistance)
     -
     - 0.3
     -
     - pF
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - Calibration clock
     -
     - 25
     -
     - MHz
   * - Load on outp and outn, each
     -
     - 100
     -
     - fF
   * - Data rate, PRBS7
     -
     - 1.25
     -
     - Gb/s

The corners of the characteristics below are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss,
1.62 V, 85 C) and ff_cold (ff, 1.98 V, -40 C).

Electrical characteristics
--------------------------

The table is written by ``make characteristics`` from the values of a sign-off run, and names that run in its
first line. Minimum and maximum are taken over the four corners and, where a row asks for them, over 12
mismatch samples a corner and over the average photocurrents of 0 and 200 uA. Typical is the value at tt.
A source of "extracted" means the whole circuit simulated with the drawn core extracted (capacitance only)
and every other block from its schematic with estimated wire loads. Rows printed with no limit are figures
that the specification asks to be shown beside a row.

.. include:: characteristics.rst

The run of the table, ``signoff run signoff/estia.toml`` inside a clean-clone ``.ci/run`` on commit 17cdeec,
gave SIGNOFF OPEN. Every row of the specification was met in it. The one row of the project that it missed,
the supply rejection, is listed with its reason in ``signoff/pending``, and all four planted faults were
caught. The transistor eye of 81.1 mV at ff_cold compares with the model's 81.3 mV at the same corner (Model,
below).

Calibration
-----------

A low rst_n or a low en holds the search logic in reset with the trim code at 32, the middle of the range.
After both are high, the logic waits 128 cycles of clk for the bias and the cancellation loop to settle, then
decides the six bits from trim5 down, ten cycles a bit, with one comparator strobe each. done is asserted
191 cycles after the release (7.64 us at 25 MHz), and the code then stays fixed until rst_n or en falls.
Every start-up, by reset or by en, repeats the search. The input must be dark while the search runs. The
cycle-by-cycle timing, the logic's testbenches and its OpenROAD flow are in the reference page of the search
logic (Search logic, Timing).

The trim DAC steers binary currents of a 0.5 uA unit into the converter's loads, so codes 31 and 32 sit one
unit either side of zero and the range is about +-50 mV at the output. Its step at every code, the offset
before trim and the residual after the search are given by the model below.

In the same run, the 48 calibration runs (12 mismatch samples at each corner) started from 0.39 to 14.3 mV
of offset and ended within 3.42 mV, with the final code at least 23 codes from either rail. The search took
7.62 us from the release of rst_n in the testbench to done. After a step to 200 uA and back the offset
stayed within 3.35 and 3.28 mV, because both states of the loop share one equilibrium (Cancellation loop).
tia - vref moved by at most 0.673 mV when acquire fell at the end of the start-up wait, the outputs were
within 2 mV of their final level at most 0.608 us after the step to 200 uA, and each step opened exactly one
window.

Cancellation loop
-----------------

The loop's OTA integrates vref - tia on Cint, returned to vdd, the rail of the pfet source that it drives, so
supply ripple leaves the source's gate-source voltage alone. It has two states, set by the search logic's
output acquire, and both share one equilibrium.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - State
     - acquire
     - Use
   * - tracking
     - low
     - normal operation, a high-pass corner of 50 to 200 kHz at every corner and average light, so a run of
       72 identical digits loses little of the eye
   * - acquisition
     - high
     - start-up and light steps, a corner of 2 to 10 MHz
   * - off
     - en low
     - control node and both parts of Cint pulled to vss, so every start approaches from the full-on side

The OTA is a folded cascode with an undegenerated lvt pair in weak inversion on a constant-gm tail, at one
bias in both states, so its offset does not change with the state. Cint is split instead. The acquisition
part is what the control node carries itself, about 1.3 pF with the source's gate, and 0.3 pF behind 15 kohm
with the follower's gates, whose resistor gives the fast state its phase margin. The 46 pF tracking part joins
the control node through a switch while acquire is low. While acquire is high it is held at the control
node's voltage by a rail-to-rail follower, so no charge moves when it joins again: the follower's offset is
the only error of the change of state, and the tracking loop removes it towards the same equilibrium. The
join switch closes on ramps of about 0.25 us, so its gates' edges reach the control node as a few nA that
the OTA absorbs. The follower carries about 0.6 mA while acquire is high, enough to move the tracking part
by 0.5 V within a window, and a quarter of that while tracking.

acquire is high from the release of rst_n or en for 96 cycles of clk (3.84 us), which covers the start-up of
the bias, the replica and the loop, and falls 40 cycles before the search's first decision, so the search
decides on the loop in its tracking state. After done, the step detector (``stepdet``) compares a 0.4 us
average of tia with the replica's output, taken ahead of vref's low-pass and filtered by the detector's own
resistor into its gates, so that the detector draws no charge through vref. Its thresholds are about 10.7 mV
in each direction. Each rising edge of its output
opens a window of 12 cycles (0.48 us) in which acquire is high again, and the loop then returns to tracking
whatever the light does. Data of 100 uA peak-to-peak with 72-digit runs stays under the thresholds, while a
step of 50 uA or more from or to the dark crosses them within 1 us. Data of 400 uA peak-to-peak may open a
window. The window's timing is in the reference page of the search logic (Search logic, Acquisition).

The 72-digit runs and the large data are judged on two short testbenches, because data at 1.25 Gb/s costs 20
to 30 minutes of simulation a microsecond on transistors. ``droop`` starts the core, the replica, the loop,
the converter and the buffer from their operating point in tracking at 200 uA, with the trim code at 32, and
sends PRBS7 of 100 uA peak-to-peak with a run of 72 ones and one of 72 zeros. ``link_400`` calibrates the
whole circuit in the dark, steps the light to 200 uA and sends PRBS7 of 400 uA peak-to-peak with the same
runs, with the detector and the window live. The acquisition after a light step, the change of state when
acquire falls and the windows opened by each step are read from ``calibration``.

Start-up
--------

After the supply ramp, and after en rises, the bias, the core and the cancellation loop settle within the
start-up figure of the table, with the loop in its acquisition state until 3.96 us after the release of rst_n
or en. The search waits 128 cycles before its first decision.
While en is low the bias lines are pulled off and the search is held in reset. The supply current with en
low is not characterised.

Model
-----

The model in ``model/`` describes the signal path as a cascade of the core, the converter and the buffer,
each simulated on transistors in its own testbench at the corner of the run (the core extracted), and fits two
poles to the product. Its noise terms are each block's devices' shares of the whole circuit's output noise,
integrated from 1 MHz to 1 GHz and referred to the input. The trim DAC's output is taken at every one of the
64 codes, and a model of the search gives the calibration residual for the worst untrimmed offset, with the
comparator's error taken as three times its 2 mV sigma limit and its noise. The eye and the bit error ratio
come from a PRBS7 record of 2^15 bits through the two poles with Gaussian noise. The method and the long
records (the bit error ratio curve, the linearity up to 200 uA, the output spectrum and a calibration sweep)
are described in the reference page of the model (Model and long records).

The figures below are from the command bench ``model`` of the same sign-off run. The offset before trim is
the systematic part only, because the model runs without mismatch. The comparator's noise is an estimate from
``.noise`` with the strobe low, because ngspice has no periodic noise analysis, and it holds only the input
filters' noise, not that of the latch while it decides.

.. include:: model_figures.rst

The sensitivity at a bit error ratio of 1e-12 from noise and interference is 16.8 to 20.4 uA peak-to-peak,
so the 15 uA stretch goal is not met. Taken with the worst calibration residual as a threshold offset it is
31.3 to 37.6 uA. That residual is a bound from the comparator's offset limit, while the whole circuit on
transistors calibrated to within 3.42 mV in every mismatch run.

Layout
------

The core (the regulated-cascode stage, the gain stage and their resistors) is drawn by ``layout/core.py``
with klayout.db from the sizes in ``cells/core.spice``. M1, the booster and the input sink are placed as
common-centroid groups with dummies, and the poly resistors as matched strips. The drawn core is clean in
Magic's and KLayout's DRC and matches its schematic in netgen, and every whole-circuit figure of the table
above is simulated with its extracted capacitance (749 fF of wiring). Its bounding box is 13561 um2, from
``signoff run signoff/core.toml`` on commit b080623. The two 2 pF capacitors of the filtered bias lines nbf
and pbf are drawn in the core against its own vss and vdd, so a difference between the bias block's rails
and the core's is filtered like the lines' own noise above 0.8 MHz (row bias_return).

.. image:: core_layout.png
   :alt: layout of the drawn core

Plots
-----

Each plot is written by ``make plots`` (``doc/plots.py``) from the records of the sign-off run on commit
b080623 and, for the bit error ratio, from ``make ber_curve`` on the model's parameters at tt of that run.
Each names its source in its footnote.

.. figure:: transimpedance.png
   :alt: differential transimpedance against frequency at four corners

   Differential transimpedance at tt, ss_cold, ss_hot and ff_cold, dark and at 200 uA, core extracted.

.. figure:: eye.png
   :alt: eye diagrams at tt and at the worst corner

   Eye for 100 uA peak-to-peak PRBS7 at 50 uA average and 1.25 Gb/s, after calibration, core extracted.

.. figure:: droop.png
   :alt: output during runs of 72 ones and 72 zeros, and the eye of the whole record

   Runs of 72 identical digits in PRBS7 of 100 uA peak-to-peak at 200 uA, ff_cold, core extracted
   (``droop``, clean-clone run on commit 17cdeec).

.. figure:: noise.png
   :alt: input-referred noise density against frequency

   Input-referred noise density, output noise over the midband transimpedance, core extracted.

.. figure:: calibration.png
   :alt: output offset and trim code during the search

   Output offset and trim code during the search, tt, mismatch sample 1, core extracted.

.. figure:: ber.png
   :alt: bit error ratio against input amplitude from the model

   Bit error ratio against peak-to-peak input at 50 uA average, from the model at tt.
