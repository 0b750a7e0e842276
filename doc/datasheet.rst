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
between dark and 200 uA.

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
                                     ^                                                 ^          |
                        replica (1/4 core, dark, 1 MHz low-pass)                       |          v
                                                                       trim0..trim5 ---+--- cal_logic (SAR)
   ibias --> bias --> nb, pb and the filtered nbf, pbf, off while en is low   clk, rst_n, en --^    done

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

CHARACTERISTICS

Calibration
-----------

The search logic runs on clk. A low rst_n or a low en holds it in reset with the trim code at 32, the middle
of the range. After both are high, reset is released through a two-stage synchroniser, and the logic waits
128 cycles for the bias and the cancellation loop to settle. It then decides the six bits from trim5 down.
For each bit it sets the trial code, waits a dwell of 8 cycles, pulses the comparator's strobe for one cycle
and keeps or clears the bit on the next cycle, which is also the next bit's trial cycle. A high decision
means that the output still sits above zero, so the trial bit is cleared.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15

   * - Event, counted from the release of reset
     - Cycles
     - Time at 25 MHz
   * - settling ends, trial code 32 held
     - 130
     - 5.20 us
   * - first strobe, for trim5
     - 139
     - 5.56 us
   * - decision on trim5, trial of trim4
     - 140
     - 5.60 us
   * - each further decision
     - 10 more
     - 0.40 us more
   * - decision on trim0
     - 190
     - 7.60 us
   * - done asserted
     - 191
     - 7.64 us

The input must be dark while the search runs. done stays high and the code stays fixed until rst_n or en
falls. Every start-up, by reset or by en, repeats the search. The trim DAC steers binary currents of a
0.5 uA unit into the converter's loads, so codes 31 and 32 sit one unit either side of zero. The step of
every code is in the model section below.

Start-up
--------

After the supply ramp, and after en rises, the bias, the core and the cancellation loop settle within the
start-up figure of the table, well inside the 128 cycles that the search waits before its first decision.
While en is low the bias lines are pulled off, so the front end draws only leakage.

Model
-----

MODEL

Layout
------

The core (the regulated-cascode stage, the gain stage and their resistors) is drawn by ``layout/core.py``
with klayout.db from the sizes in ``cells/core.spice``. M1, the booster and the input sink are placed as
common-centroid groups with dummies, and the poly resistors as matched strips. The drawn core is clean in
Magic's and KLayout's DRC and matches its schematic in netgen, and every whole-circuit figure of the table
above is simulated with its extracted capacitance.

.. image:: core_layout.png
   :alt: layout of the drawn core

Plots
-----

PLOTS
