Design review
=============

The architecture was checked against the specification before design work began, and a second set of cases was
read from the architecture and the specification later. Each case below is one that held for the architecture. The fix is
the one now in the design, and the result is that of ``signoff run signoff/estia.toml`` on commit 0dd9efe,
on the schematic with estimated wire loads, at the four corners tt, ss_cold, ss_hot and ff_cold. Where a
case is still open, its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - Shunt feedback gives at most 960 ohm with Rf of 1.2 kohm, and R1 takes part of the signal, so a
       1 kohm core leaves no margin at ff_cold
     - serious
     - core budgeted at 0.74 kohm, buffer gain 1.07; R1 of 2.3 kohm and Rf of 1.4 kohm hold the
       operating point
     - ``ac`` prints zt_db and the core's own zt_core_ohm; ``core_ac``
     - core 733 ohm at tt, 557 to 628 ohm elsewhere; zt_db at least 57.4 dBohm (ss_hot), met
   * - A one-eighth replica has about three times the core's output noise and drives vref unfiltered
     - serious
     - 100 kohm and 1.6 pF low-pass inside the replica, in front of every user of vref
     - ``noise`` prints share_replica_pct
     - replica 0.5 to 1.5 % of the output noise power; in_ua at most 1.08 uA (ss_hot), met
   * - A replica sink scaled from the core's sink leaves no pedestal, so the cancellation source is cut off
       in the dark and the search trims a false offset
     - serious
     - replica sink at one eighth of M1's current (75 uA), so the core needs its 40 uA pedestal
     - ``calibration`` prints icancel_dark_ua and ota_out_dark_v in all 48 runs; row pedestal
     - open on commit 0dd9efe: 2.4 to 72.9 uA, four samples at ss_cold and ss_hot below 10 uA, because
       core-to-replica mismatch moves the pedestal by 13 to 15 uA sigma; met since (R2 below)
   * - An eye taken straight after calibration sees the cancellation loop recover from the step to 50 uA
     - serious
     - 3 us at 50 uA before two PRBS7 periods; the eye code rejects periods whose means differ by more
       than 1 mV
     - ``link``; pytest case with a decaying baseline
     - period means within 0.85 mV at every corner, eye at least 71.7 mV (ss_hot), no errors, met
   * - Five poles at 2.5 GHz and a sixth at the converter's loads, with 45 degree loops, peak and fall short
     - moderate
     - poles budgeted at 3.1 GHz; a MIM across the converter's degeneration cancels its 1.7 GHz load pole;
       an RC branch across the booster load damps the input resonance
     - ``ac`` and ``loops`` at every corner
     - bandwidth at least 1095 MHz, peaking at most 0.08 dB, margins at least 100, 110 and 87 degrees, met
   * - With a resistor load alone the booster's current spreads 7 to 1 over corners
     - moderate
     - pfet source from the filtered pb line beside RB
     - ``ac`` and ``rgc`` print rin_ohm
     - input resistance 10.7 to 31.1 ohm, met
   * - The integrator slews 0.4 V/us, so start-up at 200 uA takes about 5 us
     - moderate
     - OTA tail of 14 uA; Cint discharged while en is low so every start slews from the full-on side
     - ``startup`` at both currents and after en toggles; ``dcloop_ota`` slew rows
     - open on commit 0dd9efe: start-up 6.9 us at ss_hot in the dark, slew 1.96 V/us at ss_hot; met since
       (R4 below)
   * - A 40 dB OTA moves the calibrated offset by about 4 mV from dark to 200 uA
     - moderate
     - folded-cascode OTA of at least 58 dB at every corner
     - ``dcloop_ota`` row ota_gain; ``calibration`` prints offset_light_mv
     - OTA gain at least 58.5 dB, met; open on commit 0dd9efe: the step to 200 uA latched the loop in six
       low-pedestal samples; met since (R1 below)
   * - done rises in the same cycle as the last decision
     - moderate
     - done is asserted the cycle after the decision on trim0, 191 cycles after reset is released
     - ``calibration`` prints cal_time_us; the logic's own bench checks done at exactly 191 cycles and a
       code that never changes while done is high
     - 7.62 us in every run (release falls mid-cycle); logic failures 0 (``signoff run`` on commit
       01152a4), met
   * - A pfet gain stage puts tia below the lvt pairs' input range at ss_cold
     - serious
     - nfet lvt common source with R2 from vdd
     - ``ac`` headroom rows at every corner
     - tia 1.21 V at ss_cold, met; open on commit 0dd9efe: M1's drain-source voltage 0.13 V and the booster
       load 0.16 V at ss_cold; met since (R3 below)
   * - With the OTA computing tia less vref the loop is positive feedback
     - serious
     - tia on the OTA's inverting input; loop gain taken as minus the return over the injection
     - ``startup`` fails a control node that settles near a rail; ``loops``; pytest cases for positive
       feedback
     - control node settles at 0.34 to 1.26 V at every corner; cancellation margin at least 87 degrees, met
   * - The rgc sink's gate on a 32-to-1 mirror puts the bias diode's noise on the input
     - serious
     - 100 kohm and 2 pF at every bias gate that feeds iin or x1
     - ``noise`` prints share_bias_pct
     - bias lines 1.4 to 5.0 % of the output noise power, met
   * - An undegenerated converter has 4 to 8 times its gain, so the trim range covers about one sigma
     - serious
     - degenerated lvt pair with a gain near 1.2
     - ``ac`` prints s2d_gain; row trim_range over 48 runs
     - s2d gain 1.16 to 1.32; final code at least 18 from either end, met
   * - An offset of -20 mV, or a model 3 dB low, passes a row with only a maximum, and a signed worst case
       hides it behind any positive sample
     - serious
     - offset figures are magnitudes taken for each run before the worst is picked, and so is the model's
       zt_error_db
     - pytest cases with large negative offsets; the model's command takes the magnitude at each corner
     - offsets met; zt_error_db at most 0.050 dB (``signoff run`` on commit 01152a4), met

Review of the first circuit
---------------------------

The first circuit on transistors was read as netlists and waveforms, and the calibration testbench was run again
at ss_cold, sample 1, with the core's nodes saved. The cases below came from that reading. The result of each is
that of ``signoff run signoff/estia.toml`` on commit e4db031, with the core extracted, unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - R1. After a 2 ns step to 200 uA, M1's gate reaches 1.61 V of a 1.62 V supply, M1 goes into triode, M3
       turns off and the R2-Rf divider holds tia below vref, so the OTA turns the source off and keeps it off
     - serious
     - the booster senses iin through a level shift of about 0.2 V (pfet source, 11 kohm and 0.84 pF), which
       lowers iin and leaves M1 in saturation through the step
     - ``calibration`` rows offset_light and offset_dark_return, 12 samples at each corner
     - offset_light at most 1.87 mV and offset_dark_return at most 1.95 mV in 48 runs (ss_hot, sample 4), met
       on b080623; 13.7 and 18.8 mV in the clean-clone run on dd937a9, open with the first adaptive corner
       (R22); 3.35 and 3.28 mV in the clean-clone run on 17cdeec, met again
   * - R2. Core-to-replica mismatch spreads the dark pedestal by 14.8 uA sigma at ss_cold, so some samples
       leave regulation in the dark
     - serious
     - replica at one quarter instead of one eighth, and M3 four times wider in core and replica
     - ``calibration`` rows pedestal, pedestal_sigma and pedestal_margin
     - dark cancellation current at least 17.4 uA (ff_cold, sample 8), sigma 6.9 to 8.9 uA, met; the lowest corner mean (30.5 uA at ff_cold) is 2.3 sigma above the 10 uA floor (run on commit b080623); the row pedestal_margin now holds each corner's mean less three sigma to that floor: -8.8 uA at ff_cold against 10 uA in the clean-clone run on dd937a9, open; with the replica's sink at 146 uA, 22.2 uA at ff_cold (mean 46.8 uA, sigma 8.2 uA) in the clean-clone run on 17cdeec, met
   * - R3. M1 has 0.131 V of drain-source voltage and the booster load 0.163 V at ss_cold
     - serious
     - the level shift of R1; iin kept above the input sink's saturation by a new row
     - ``ac`` rows headroom_m1, headroom_booster and headroom_sink
     - M1 0.280 V and booster load 0.381 V at ss_cold, iin at least 0.361 V (ss_hot), met
   * - R4. Start-up takes 6.92 us at ss_hot in the dark and the OTA slews 1.96 V/us there
     - moderate
     - OTA degeneration cut from 40 to 10 kohm (gm 24 to 55 uS), tails at 12 uA woken from a local diode; row
       loop_startup on the loop's own start-up
     - ``startup``, ``dcloop_startup``, ``dcloop_ota`` slew rows
     - start-up at most 3.78 us and the loop's own at most 3.76 us (ss_hot, dark); slew at least 2.87 V/us (ss_cold), met; the exchanged-input fault is caught by loop_startup
   * - R5. Six significant digits in the link stimulus round its 80 ps edges to zero near 12 us
     - moderate
     - times written to ten digits; the eye is judged after one unjudged PRBS7 period
     - ``link``; pytest on the written stimulus
     - no edge shorter than 80 ps in the written file (pytest); eye at least 79.5 mV with no errors, judged periods within 0.93 mV (tt), met
   * - R6. Poly resistors at 1, 2, 3, 4 and 12 um, widths that the kit does not characterise
     - moderate
     - every res_high_po at 0.69, 1.41, 2.85 or 5.73 um, in parallel strips where wider
     - the netlists, read before the layout
     - done in every cell, labelled by reading each netlist
   * - R7. The extracted core is flat and renumbered, so loop cuts by instance name break
     - serious
     - the core is one leaf cell and the loop cut finds every device by the nets on its terminals
     - ``loops``, ``rgc`` and ``core_ac`` on the extracted core
     - margins at least 98, 79 and 77 degrees with the core extracted; every finger of the cut device is found by its nets, met
   * - R8. ``core_ac`` fed the core from an ideal source and loaded it with ideal resistors
     - serious
     - the core sits in the real bias, replica, cancellation loop, converter, buffer and trim DAC
     - ``core_bandwidth`` in ``signoff/core.toml``
     - 1677 MHz at ss_hot with the core extracted (``signoff run signoff/core.toml`` on commit f6b6991), met
   * - R9. Dropping the ``iin`` and ``tia`` wire estimates with the core's own would leave the routing
       outside the core unmodelled
     - moderate
     - only the core's own estimate is dropped
     - whole-circuit rows
     - ``wires_top`` keeps iin and tia, read in ``cells/wires.spice``
   * - R10. A schematic-only Rf fault moves no figure once the core is extracted
     - serious
     - the fault halves Rf's length in ``cells/core.spice``, from which the layout script reads its size, and
       its build is ``make layout``, so both views change
     - the fault ``rf_half_length`` on the row transimpedance
     - caught in ``signoff run`` on commit 01152a4: 6 of 8 runs below 54 dBohm, 52.9 to 53.1 dBohm at
       ff_cold, tt and ss_hot, and 18.8 and 35.2 dBohm at 200 uA at ss_cold and ss_hot, met

Review of the changed plan
--------------------------

The changes above alter the plan (the bias-line filters in ``bias``, one core cell, the booster's level shift,
the quarter replica, the wider gain device and the faster cancellation OTA). One reviewer read only the
specification, the plan and a description of these changes, ran nothing, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - A dark start-up is driven only by the pedestal's error at tia (about 30 mV), so the OTA works in its
       linear range and the first decisions of the search may see a moving offset
     - serious
     - none needed in the design: the calibration testbench starts from a supply ramp with en low for 1 us,
       and the search's first decision comes about 5 us after en rises
     - ``calibration`` offset row in 48 runs; ``startup`` in the dark at every corner
     - offset at most 1.95 mV in 48 runs; dark start-up at most 3.78 us (ss_hot), met
   * - The pedestal covers about 30 mV of core-to-replica difference in one direction only, and 12 samples
       cannot show a 3.5 sigma case
     - moderate
     - the pedestal's sigma is printed at every corner, and its mean less three sigma is held to the floor
     - ``calibration`` rows pedestal, pedestal_sigma and pedestal_margin
     - as R2: row pedestal_margin -8.8 uA at ff_cold in the clean-clone run on dd937a9, open; 22.2 uA at ff_cold, the worst corner, in the clean-clone run on 17cdeec, met
   * - iin and tia fall at the fast and hot corners, which the plan checks only at ss_cold
     - moderate
     - the input node has its own row at every corner; the crossings were run
     - ``ac`` row headroom_sink; ``make crossings``
     - iin at least 0.361 V at the corners and 0.331 V at the fast hot crossing, met; tia falls to 0.83 V at that crossing, open in ``signoff/pending`` as crossing_headroom_tia (``doc/crossings.rst``)
   * - A wider M3 adds capacitance at x1 and tia, and the level shift adds some at iin
     - moderate
     - none beyond the runs
     - ``ac``, ``core_ac`` and ``loops`` on the extracted core
     - bandwidth at least 1486 MHz, peaking at most 0.20 dB, gain stage margin at least 79 degrees, met
   * - The merged core's internal nets may lose their names in extraction, and a cut by nets may catch one
       finger or a dummy
     - moderate
     - internal nets are labelled in the drawn core; the cut moves every device whose terminals match, and
       dummies have their gates off the cut net
     - ``loops`` on the extracted core
     - x1, gate and sense keep their names in the extracted core; margins as R7, met
   * - The bias-line capacitors now hold nbf and pbf against the rails of ``bias``, away from the devices
       they bias, so a difference between the two grounds reaches iin
     - moderate
     - both capacitors sit in the drawn core against its own rails, so the lines' 100 kohm filters a
       difference between the grounds above 0.8 MHz
     - ``ground_return``, which puts the bias block on rails of its own; row bias_return, at most 500 nA of
       input-referred current for each mV at 10 MHz
     - 4.1 to 5.5 uA per mV before the fix; 117 to 239 nA per mV after it (``signoff run`` on commit b080623),
       met
   * - The cancellation loop crosses over above the plan's 300 kHz
     - minor
     - the link's eye is judged after one unjudged PRBS7 period
     - ``dcloop_loop``; ``link`` wander
     - crossover 0.68 to 1.0 MHz at the crossings; judged periods within 0.93 mV (tt), met
   * - The plan's OTA description and budgets are out of date
     - minor
     - the README and this table describe the present OTA
     - none
     - the plan itself is not the project's to change
   * - The planted Rf fault names a cell that no longer exists and would change one view only
     - minor
     - as R10
     - the fault ``rf_half_length`` on the row transimpedance
     - caught, as R10
   * - The replica's own loops are never checked for stability
     - minor
     - the replica's booster and gain loops are cut like the core's
     - ``loops`` rows stability_replica_rgc and stability_replica_gain
     - at least 100.5 degrees (booster, ff_cold) and 79.4 degrees (gain stage, tt) in the sign-off run of
       ``.ci/run`` on commit 83d7bd3, met

Review of the built specification and of the adaptive cancellation corner
--------------------------------------------------------------------------

The built circuit was measured again with decks outside the sign-off run (ac with the passives at their
corners, ac on the supply, output noise to 10 GHz, and links with PRBS7 at 200 uA, 400 uA peak-to-peak and
72 identical digits), and one reviewer read the specification's later work against the whole design. R13,
R14, R16 and R17 concern the limiting amplifier and the blocks still to be drawn, and wait for them. The result
of each case is that of ``signoff run signoff/estia.toml`` on the commit named in the README's results, unless
the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - R11. The outputs have 1.47 to 2.57 GHz of bandwidth, so a decision behind them sees 1.54 to 1.86 times
       the noise of the 1 MHz to 1 GHz window, and the model's sensitivity was taken from the window
     - serious
     - every bit error figure of the model takes the output noise integrated to 10 GHz, printed as
       noise_decision_ua; the noise row keeps the specification's window
     - ``model`` figures noise_decision_ua and sensitivity_uapp
     - noise_decision_ua 1.22 to 1.47 uA and sensitivity 17.0 to 20.5 uA (``.ci/run`` on commit 3d9a948), so the stretch sensitivity is unmet and printed
   * - R12. The cancellation corner rises with the light to about 1.3 MHz at ff_cold and 200 uA, and 72
       identical digits close the eye from 78 to 55 mV there
     - serious
     - the loop tracks at 50 to 200 kHz, and while acquire is high it charges only the acquisition part of a
       split Cint for a corner of a few MHz (R22); the first cut degenerated the OTA's pair instead
     - ``dcloop_loop`` rows tracking_corner and acquisition_corner; ``droop`` rows droop and droop_errors
     - tracking 65.3 to 165 kHz and acquisition 2.87 to 6.25 MHz, met; droop at most 2.44 % (ff_cold) with no bit error, met (``.ci/run`` on commit 17cdeec)
   * - R13. The output common mode is 1.030 V at ss_hot and 200 uA against its 1.0 V floor
     - moderate
     - waits for the limiting amplifier, whose input must keep it
     - ``ac`` row headroom_output
     - 1.030 V at ss_hot and 200 uA (``.ci/run`` on commit 3d9a948), met, and still waiting for the amplifier
   * - R14. The drawn core runs every net to a bus column, which puts 120 fF of wiring on iin
     - moderate
     - waits for the next blocks to be drawn, with short signal nets
     - extracted rows
     - open
   * - R15. The two judged PRBS7 periods differ by 0.93 mV at tt against the eye code's 1 mV refusal, and a
       slower tracking corner would make it worse
     - moderate
     - the light that arrives after calibration opens an acquisition window, which settles it before the
       judged periods
     - ``link`` figure wander_mv; ``calibration`` row acquisition
     - judged periods within 0.86 mV at tt; acquisition at most 0.608 us with mismatch (ss_hot, sample 11), met (``.ci/run`` on commit 17cdeec)
   * - R16. An offset loop of a limiting amplifier closed through a 100 kHz low-pass acts as a 3 to 10 MHz
       high-pass
     - serious
     - waits for the limiting amplifier
     - none yet
     - open
   * - R17. An offset loop closed on the limiting amplifier's input would fight the search on outp and outn
     - serious
     - waits for the limiting amplifier
     - none yet
     - open
   * - R18. Data of 400 uA peak-to-peak swings tia by about 148 mV, as much as a dark-to-200 uA step, so a level
       threshold on the raw error cannot tell a light step from data
     - serious
     - the step detector compares a 0.4 us average of tia with the replica's level in both directions, and the logic opens
       a timed window of 12 cycles on each rising edge of its output after done
     - ``dcloop_adapt`` rows adapt_data_quiet and adapt_steps; ``droop``, ``link_400`` and ``calibration``
       row acquisition
     - no edge during data and every step caught at the four corners; one edge during data at ss_cold sample 7, open (``.ci/run`` on commit 3d9a948)
   * - R19. A loop slowed to 200 kHz at its fastest case leaves about 36 kHz at ss_hot in the dark, so start-up
       would take about 10 us
     - serious
     - acquire is held by the logic's timer from the release through most of the start-up wait and falls
       without moving charge on Cint; the tracking corner spread is held to 4 to 1
     - ``startup``, ``loop_startup``, ``calibration`` with 12 samples at each corner
     - startup at most 4.76 us and calibration_time 7.62 us, met; loop_startup 5.27 us at ff_cold in the dark and offset_light and offset_dark_return up to 13.7 and 18.8 mV with mismatch, open (``.ci/run`` on commit 3d9a948)
   * - R20. Repeating the locked rows in two modes and adding whole-circuit transients would take CI to about
       50 minutes
     - moderate
     - the locked rows are judged once and the step detector's mismatch runs are held to two corners; the
       72-digit runs and the 400 uA data are the short testbenches ``droop`` and ``link_400``, and the
       acquisition is read from ``calibration`` (R23), after an extended link record ran past an hour a corner
     - ``.ci/run`` time in the README
     - see the README's CI time
   * - R21. Ripple on the supply enters iin through the cancellation source, whose gate sat on Cint to vss,
       and 10 mV equals 4.6 to 7.6 uA at the input
     - serious
     - Cint returns to vdd, the source's own rail; the rest, mostly through tia near 1 GHz, is open
     - ``psrr`` row supply_rejection
     - 8.8 uA before the change; 1.79 to 4.44 uA after it (``.ci/run`` on commit 3d9a948), open

Review of the first adaptive corner and its repair
--------------------------------------------------

The circuit with the first adaptive cancellation corner was read as netlists and waveforms and run again with
links outside the sign-off run, and one reviewer then read the repaired plan against the whole design. The
figures of the failing cases come from the run on commit 3d9a948 and from trials of the rejected fixes. The
fixes are those of the section "Adaptive cancellation corner" of the Estia architecture. The result of each case
is that of ``signoff run signoff/estia.toml`` on the commit named in the README's results, unless the entry
names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covering run
     - Result
   * - R22. The degeneration that sets the tracking corner leaves the OTA's pair at about 17 uS, and every
       current mismatch on its output side is referred to the input through it, so each state has its own
       equilibrium. With 12 samples at ss_hot tia moved by -5.3 to 12.8 mV when acquire fell. After the window
       of a light step the loop settled on the other state's offset (13.7 mV at 200 uA at tt, sample 10, and
       18.8 mV back in the dark at ss_cold, sample 10), the step detector saw one false edge during data
       (ss_cold, sample 7), and the loop's own start-up took 5.27 us at ff_cold. Scaling all the OTA's
       currents between the states put the mirror's gate charge on Cint instead (6 to 9 mV on the control
       node).
     - serious
     - one OTA at one bias in both states, and the state changes only the capacitance that it charges. Cint
       is split: the acquisition part stays on the control node, and the tracking part joins it through a
       switch while tracking and is held at the control node's voltage by a follower while acquiring. The
       follower's offset is the only state error, and the tracking loop removes it. The join switch closes on
       ramps of about 0.25 us, and the follower runs at full current only from acquire's rise until the join
       has closed
     - ``calibration`` rows state_step, offset_light and offset_dark_return, 12 samples at each corner;
       ``dcloop_startup`` row loop_startup; ``dcloop_adapt`` rows adapt_data_quiet_mismatch and adapt_steps
     - with the degenerated OTA, state_step up to 11.9 mV, offset_light 13.7 mV, offset_dark_return 18.8 mV, loop_startup 5.27 us and one detector edge during data in the clean-clone run on dd937a9, open; with the split Cint in the top level, state_step at most 0.673 mV (ss_cold, sample 10), offset_light at most 3.35 mV, offset_dark_return at most 3.28 mV, loop_startup at most 3.40 us, no detector edge during data and every step caught with 12 samples at ss_cold and ff_cold, in the clean-clone run on 17cdeec, met
   * - R23. Data at 1.25 Gb/s costs 20 to 30 minutes of simulation for each microsecond on the developers'
       machines. The link record extended by the 72-digit runs, the light step and the 400 uA peak-to-peak data
       did not finish at tt within an hour, so droop, acquisition and their bit errors were never judged
     - serious
     - short benches: ``droop`` from the operating point in tracking at 200 uA, ``link_400`` with the 400 uA
       peak-to-peak data on the whole circuit and the detector live, and acquisition read from the light
       step that ``calibration`` already applies
     - ``droop`` rows droop and droop_errors; ``link_400`` row link_400_errors; ``calibration`` row acquisition
     - droop at most 2.44 % (ff_cold) and no bit error in ``droop``, no bit error in ``link_400`` at the four corners, and acquisition at most 0.608 us (ss_hot, sample 11), in the clean-clone run on 17cdeec, met
   * - R24. The rows loop_startup, ota_slew_down, offset_light and offset_dark_return were met before the
       adaptive corner and were moved to ``signoff/pending`` by it, and the exchanged-inputs fault could no
       longer count a catch because its row failed without the fault
     - serious
     - a change that fails a met row is not finished, so each of the four rows is met again and its pending
       row dropped
     - rows loop_startup, ota_slew_down, offset_light and offset_dark_return; the fault
       ``ota_inputs_exchanged`` on loop_startup
     - open in the clean-clone run on dd937a9; restored in the clean-clone run on 17cdeec: loop_startup at most 3.40 us, ota_slew_down at least 7.00 V/us, offset_light at most 3.35 mV and offset_dark_return at most 3.28 mV, and the fault ``ota_inputs_exchanged`` is caught, met
   * - R25. With one gm in both states the acquisition corner is a fixed multiple of the tracking corner.
       Raising the slowest acquisition case to 2 MHz takes the fastest from 4.1 to 5.6 and then 7.8 MHz,
       where the pole of the OTA's mirror near 15 MHz leaves 46 to 52 degrees of margin against 60
     - serious
     - a resistor in series with the acquisition part of Cint places a zero near the fast crossover, and the
       ratio of the two parts is chosen from the measured slowest case
     - ``loops`` row stability_cancel_fast; ``dcloop_loop`` row acquisition_corner
     - 1.46 MHz at ss_hot in the dark with the degenerated OTA in the clean-clone run on dd937a9, open; with the split Cint, 0.3 pF on out and 0.3 pF with the follower's gates behind 15 kohm, 2.87 to 6.25 MHz and at least 74.7 degrees (ff_cold, 200 uA) in the clean-clone run on 17cdeec, met
   * - R26. An output cascode of 7.5 uA split into 40 to 50 units carries about 0.17 uA a unit. In weak
       inversion each unit's share errs by about 20 % (2.5 mV sigma at tia), and units sized to match in
       strong inversion have a transit frequency near 7 MHz, a pole inside the acquisition band
     - serious
     - not used. The split Cint of R22 is taken instead. Its follower's offset is judged by its effect on tia
       in the whole circuit with mismatch, since the control node moves by several mV for each mV of tia
     - ``calibration`` row state_step
     - state_step up to 11.9 mV with the degenerated OTA in the clean-clone run on dd937a9; with the split Cint and slow ramps on the join switch, at most 0.673 mV, and tia - vref moved by at most 1.43 mV after the window of the step to 200 uA (the follower's offset and its error near the control node's 0.25 V bottom at ss_cold), in the clean-clone run on 17cdeec, met
   * - R27. Two operating points show neither a switch's charge nor a follower's offset. An earlier attempt
       passed its block bench on operating points and then took 5.8 and 6.3 us to start up
     - serious
     - the change of state is judged on the whole circuit's transient with mismatch, as the largest move of
       tia - vref and of the control node after acquire falls, against the level before
     - ``calibration`` with 12 samples at each of tt, ss_cold, ss_hot and ff_cold
     - the change of state is judged so: 11.9 mV at worst in the clean-clone run on dd937a9, open; 0.673 mV at worst in the clean-clone run on 17cdeec, met
   * - R28. done comes 7.62 us after the release, so the link's 50 uA step 1.8 us later and the calibration's
       200 uA step fall inside a 2 us la_fast window. The outputs carry 47 to 190 mV until acquisition
       settles them, the fast correction follows part of it, and the 8 kHz tracking rate then holds 1 to 5 mV
       at the amplifier's input through the judged periods, against about 7 mV of signal at 15 uA
       peak-to-peak
     - serious
     - the limiting amplifier's correction is held while acquire is high, and la_fast ends no earlier than
       2 us after acquire last falls
     - ``calibration`` offsets at lap and lan after the steps, and la_settle_us
     - open: waits for the limiting amplifier, which is not yet designed, and nothing covers it until then
   * - R29. Averaged over 0.4 us, a 72-digit run of 400 uA peak-to-peak data reaches about 26 mV and a step
       from the dark to 50 uA against the tracking loop 18.5 to 20 mV, so no threshold tells them apart, and a
       window that data opens droops long runs by up to 66 %
     - serious
     - the threshold stays below the 50 uA step, and a window opened by 400 uA peak-to-peak data is allowed
       where the whole circuit, with the detector and the window live, makes no bit error over that data and
       its 72-digit runs
     - ``link_400`` row link_400_errors
     - no bit error at the four corners; eye 276 to 332 mV; the data opened one window at tt, in the clean-clone run on 17cdeec, met
   * - R30. A window opened only on a rising edge of the detector seen while done was high, so a light step in
       the last 0.2 to 0.3 us of the search never opened one and was left to the tracking loop
     - moderate
     - a step that is high at the pin on edge 189 opens a window on edge 191, as done rises; later rising
       edges open windows as before. Taken out while the degenerated OTA's change of state could hold the
       detector's output high through the search, and put back with the split Cint
     - the logic's self-checking testbench, ``logic`` row logic_bench, and the ``calibration`` row offset
     - with the change, failures 0 in ``signoff sim signoff/estia.toml logic`` on commit a6870d2 (151 with
       the logic before it), but an offset of 18.5 mV at ss_cold sample 10 in the clean-clone run on 81451d6
       with the degenerated OTA; with the split Cint, logic failures 0 and an offset of at most 3.42 mV in the
       clean-clone run on 17cdeec, met
   * - R31. In 5 of the 48 samples of ``calibration`` in the run on 3d9a948 (tt 10 and 11, ss_cold 10, ff_cold 10
       and 11), the outputs jumped by about 16 mV some 3 us after each light step while the light stayed
       constant. The loop's slow return from the acquisition equilibrium to the tracking one carried the
       averaged error across the detector's threshold, which opened another window and started the return
       again
     - serious
     - one equilibrium for both states (R22), and the windows opened after each light step are counted
     - ``calibration`` row windows_per_step, exactly one window after each step, 12 samples at every corner
     - exactly one window after each step in 42 of 48 samples in the clean-clone run on dd937a9, open; in all 48 samples in the clean-clone run on 17cdeec, met
