Model and long records
======================

The model describes the signal path as a cascade of three blocks, each simulated on transistors in its own
testbench at the corner of the run. The core is fed by the photodiode model and loaded by the real converter and
buffer, with the replica and the cancellation loop setting its operating point. Its output is taken as
tia - vref, because vref follows tia by about 4% at 20 MHz through the cancellation loop and the replica's
low-pass. The converter is driven at the core's levels by ideal sources and loaded by the buffer and the
comparator, and the buffer is driven at the converter's levels and loaded by 100 fF and the comparator. The
product of the three responses is the model's transimpedance. Its midband value is taken at 20 MHz, and two
poles are fitted to its magnitude from 20 MHz down to 10 dB below midband, as a natural frequency and a Q. The
whole circuit's ac at 50 uA, the same test as ``benches/ac.sp``, is simulated only for the comparison.

The command bench ``model`` (``python3 -m model.command``) writes and runs these testbenches one after another
in the run folder and writes the fitted parameters to ``parameters.json`` there. One corner takes about 45 s of
CPU.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Testbench
     - Contents and results
   * - circuit
     - the whole circuit at 50 uA: ac from 1 MHz to 20 GHz, the output noise from 1 MHz to 1 GHz with each
       device's share, and the output noise density at outp and outn from 1 MHz to 10 GHz
   * - core
     - the core in the block frame at 50 uA: operating point and (tia - vref)/iin, the same response from
       1 kHz to 40 MHz at 50 and 200 uA, and the cancellation source's control voltage at 100 uA
   * - converter
     - the converter's differential gain, and the output at each of the 64 trim codes (alterparam and reset)
   * - buffer
     - the buffer's differential gain
   * - comparator
     - ``.noise`` at the filtered inputs of the comparator with the strobe low
   * - linearity
     - the dc transfer from 0 to 200 uA with the cancellation source's control held at its 100 uA level

Noise terms are the integrated output noise of each block's devices over the whole circuit's midband
transimpedance. The converter and buffer form one term, and the bench's own sources form the term ``other``.
The offset before trim is the output at code 32 with the converter at the core's levels, so at zero mismatch it
holds only the systematic offsets. The calibration residual is the worst output left by a model of the search
in ``rtl/cal_sar.sv`` (bits from the MSB down, q high clears the trial bit) over every offset that the trim
range can null. The comparator's error in that search is three times the root sum of squares of its offset
sigma and its noise. One run has no mismatch to draw the offset from, so its sigma is taken at the
specification's limit of 2 mV. The comparator's noise is an estimate from ``.noise`` in the tracking phase,
because ngspice has no periodic noise analysis. It is close to the kT/C of the 0.2 pF input filters.

The decision behind the outputs sees their whole band (1.5 to 2.5 GHz at 50 uA), so every bit error figure
takes the decision noise (``noise_decision_ua``). That is the output noise density at outp and outn,
integrated from 1 MHz to 10 GHz, over the whole circuit's midband transimpedance. ngspice's ``.noise`` integrates only over its own
sweep, so the circuit testbench runs it a second time to 10 GHz. The model integrates the density as a power
law between the swept points and refuses a result that differs from ngspice's own total by more than 2%. The
noise terms and ``noise_total_ua`` keep the specification's window of 1 MHz to 1 GHz, as the ``noise`` row does.

The cancellation loop is a first-order high-pass in the pulse response. Its corner is the -3 dB point below
the 20 MHz midband of the core's (tia - vref)/iin, with the loop tracking (acquire tied low), at 50 uA
(``loop_corner_50ua_khz``) and at 200 uA (``loop_corner_200ua_khz``). The measured response is close to first
order but peaks by about 0.5 dB near four times the corner, and ``loop_highpass_error_db`` gives its rms
distance from the first-order response within a factor of four of the corner. The loop's share of the output is
the input current through a first-order low-pass at the corner, taken off the signal. It is run as a recursion
over the bits of the repeating record, because its tail spans thousands of bits.

The eye and the bit error ratio come from a PRBS7 record of 2^15 bits through the two poles and the loop's
corner at 50 uA, sampled at 32 phases a bit with the best phase kept. The loop holds the average at zero, so
each bit is plus or minus half the peak-to-peak current. The ratio is the mean Gaussian tail over the bits with
the decision noise. The sensitivity is the peak-to-peak current at a ratio of 1e-12, found by a search over amplitude, from the
noise and the inter-symbol interference alone. The same search with the worst calibration residual as a
threshold offset of the worse sign is printed beside it as ``sensitivity_offset_uapp``. The seeded noise
(seed 1) gives the noisy eye and the error count.

``model_droop_pct`` is the loss of eye over a run of 72 identical digits at 200 uA. The same PRBS7 record gets
a run of 72 ones between two whole periods in its middle, and its eye is compared with the eye of the plain
record, both with the loop's corner at 200 uA. A run of zeros loses the same. ``model_droop_50ua_pct`` is the
same figure at the corner at 50 uA. The model's poles and transimpedance are those at 50 uA in both.

Figures at the corners
----------------------

The model's figures at the four corners, from the command bench ``model`` of ``signoff run
signoff/estia.toml`` on commit b080623, are tabled in the datasheet (Model). ``zt_error_db`` is held by the
row ``model_agreement`` (at most 0.5 dB), and was at most 0.050 dB (ss_hot). ``sensitivity_uapp`` is the
stretch row ``sensitivity`` (at most 15 uA), which gates nothing. That run took the bit errors from the noise
of the 1 MHz to 1 GHz window and had no loop corner in the pulse response.

The figures below come from ``signoff sim signoff/estia.toml model --corner CORNER --samples 0`` on commit
cb5c70f, one run a corner, with the core extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - noise, 1 MHz to 1 GHz (uA)
     - 0.804
     - 0.794
     - 0.984
     - 0.737
   * - noise at the decision, 1 MHz to 10 GHz (uA)
     - 1.39
     - 1.25
     - 1.51
     - 1.37
   * - loop corner at 50 uA (kHz)
     - 777
     - 730
     - 499
     - 1002
   * - loop corner at 200 uA (kHz)
     - 976
     - 823
     - 618
     - 1277
   * - distance from a first-order high-pass (dB rms)
     - 0.89
     - 0.81
     - 0.69
     - 0.92
   * - eye at 100 uA peak-to-peak (mV)
     - 92.2
     - 97.5
     - 84.8
     - 79.1
   * - sensitivity at 1e-12, noise and interference (uA)
     - 19.5
     - 17.5
     - 21.1
     - 19.3
   * - the same with the worst calibration residual (uA)
     - 35.8
     - 32.9
     - 39.1
     - 38.2
   * - droop over 72 identical digits at 200 uA (%)
     - 14.2
     - 12.3
     - 9.6
     - 17.6
   * - the same at 50 uA (%)
     - 11.7
     - 11.1
     - 7.9
     - 14.5

``zt_error_db`` was again at most 0.050 dB (ss_hot). The noise at the decision is 1.54 to 1.86 times the
window's figure. The sensitivity from noise and interference is 17.5 to 21.1 uA, so the stretch row is missed
at every corner. The model's eye at ff_cold (79.1 mV) is now close to the 79.6 mV of the transistor link
testbench on commit b080623, against 82.1 mV before the loop's corner was in the pulse response. No error was
counted in the seeded records. The droop testbench on transistors gives 2.08, 1.31, 1.46 and 2.44 % at tt,
ss_cold, ss_hot and ff_cold against the model's 2.28, 1.60, 1.53 and 2.72 % (clean-clone run on 17cdeec).

The worst calibration residual of about 7.6 mV, taken as an offset ahead of the decision, is worth 15 to
19 uA more. It comes almost wholly from the comparator's offset at three times the 2 mV sigma limit, while the
calibrated offset of the whole circuit on transistors stays within 1.95 mV over 48 mismatch runs (commit
b080623).

Long records
------------

The make targets ``ber_curve``, ``linearity``, ``spectrum`` and ``calibration_sweep`` read the parameters of a
``signoff sim signoff/estia.toml model --corner tt --samples 0`` run, copied to
``build/records/parameters_tt.json``, and write ``build/records/NAME.csv`` with their figures in
``build/records/NAME.txt``. ``make`` runs that simulation itself when the file is missing or older than the
model. The bit error ratio and the spectrum were made by ``make ber_curve spectrum`` on commit cb5c70f, which
ran the model at tt first. The linearity and the calibration sweep are from the parameters of the sign-off run
on commit b080623, copied into that file, and were run on that commit. They gave the same figures on commits
cf0227d and 01152a4, and they use neither the noise nor the loop's corner.

Bit error ratio
~~~~~~~~~~~~~~~

The ratio over the PRBS7 record of 2^15 bits at 50 uA average, from 4 to 60 uA peak-to-peak in 1 uA steps, with
1.39 uA rms of decision noise and the loop's corner of 777 kHz, written to ``ber_curve.csv`` (header
``amplitude_uapp,ber``). The same curve with the worst calibration residual of 7.63 mV as a threshold offset of
the worse sign is written to ``ber_curve_offset.csv``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Peak-to-peak input (uA)
     - Noise and interference
     - With the residual offset
   * - 10
     - 1.0e-4
     - 0.49
   * - 15
     - 2.2e-8
     - 0.27
   * - 18
     - 3.6e-11
     - 0.088
   * - 19
     - 3.4e-12
     - 0.051
   * - 20
     - 2.8e-13
     - 0.027
   * - 25
     - 2.0e-19
     - 2.7e-4
   * - 30
     - 8.8e-27
     - 1.8e-7
   * - 35
     - 2.4e-35
     - 7.3e-12
   * - 36
     - 3.3e-37
     - 6.9e-13
   * - 40
     - 3.9e-45
     - 1.8e-17

The search gives 19.50 uA at 1e-12 from noise and interference, and 35.84 uA with the residual offset. Below
about 16 uA the residual offset alone shuts the eye for the worse sign, and that ratio stays near 0.5 down to
4 uA.

Linearity
~~~~~~~~~

The differential output of the core, converter and buffer against a sine input about 100 uA, from the dc
transfer. The dc transimpedance about 100 uA is 970 ohm. Compression is the peak-to-peak output against the
slope at 100 uA times the input, and the distortion is that of the 2nd to 5th harmonics.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input (uA peak-to-peak)
     - Output (mV peak-to-peak)
     - Compression (dB)
     - Distortion (%)
   * - 40
     - 38.8
     - -0.002
     - 0.20
   * - 100
     - 96.9
     - -0.011
     - 0.52
   * - 200
     - 192.9
     - -0.047
     - 1.06

The distortion grows in proportion to the input, so it is a second-order term. The half of the transfer
below 100 uA spans 98.5 mV and the half above it 94.4 mV.

Spectrum
~~~~~~~~

The output for 100 uA peak-to-peak over 2^16 PRBS7 bits at 16 samples a bit, with the seeded decision noise
shaped by the two poles. The loop's corner is not in this record. The power density is a Welch estimate with a
1.23 MHz resolution.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Output, rms
     - 46.0 mV
   * - Line spacing
     - 9.84 MHz
   * - Lines at 9.8 and 984 MHz
     - -107 and -119 dBV/Hz
   * - Density midway between the lines, up to 1 GHz
     - -152 to -150 dBV/Hz
   * - Power above 700 MHz
     - 12.6%
   * - Power above 1250 MHz
     - 3.4%

Calibration sweep
~~~~~~~~~~~~~~~~~

The residual of the search over offsets before trim from -55 to 56 mV in 0.25 mV steps, with the trim dac's
outputs at tt. Each offset is searched once with no comparator error, then 200 times with a comparator offset
of 2 mV sigma and decision noise of 186 uV rms, drawn with seed 1.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Offsets that the trim range can null
     - -49.5 to 51.0 mV
   * - Worst residual with no comparator error
     - 1.60 mV
   * - Residual rms with the comparator's errors
     - 2.18 mV
   * - Largest residual of the draws
     - 9.16 mV

Beyond the range the code stays at 0 or 63 and the residual grows with the offset.
