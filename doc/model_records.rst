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
in the run folder and writes the fitted parameters to ``parameters.json`` there. One corner takes about 55 s of
CPU.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Testbench
     - Contents and results
   * - circuit
     - the whole circuit at 50 uA: ac from 1 MHz to 20 GHz, and the output noise from 1 MHz to 1 GHz with each
       device's share
   * - core
     - the core in the block frame at 50 uA: operating point and (tia - vref)/iin, and the cancellation
       source's control voltage at 100 uA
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

The eye and the bit error ratio come from a PRBS7 record of 2^15 bits through the two poles, sampled at 32
phases a bit with the best phase kept. The cancellation loop holds the average at zero, so each bit is plus or
minus half the peak-to-peak current. The ratio is the mean Gaussian tail over the bits with the total noise.
The sensitivity is the peak-to-peak current at a ratio of 1e-12, found by a search over amplitude, from the
noise and the inter-symbol interference alone. The same search with the worst calibration residual as a
threshold offset of the worse sign is printed beside it as ``sensitivity_offset_uapp``. The seeded noise
(seed 1) gives the noisy eye and the error count.

Figures at the corners
----------------------

The model's figures at the four corners, from the command bench ``model`` of ``signoff run
signoff/estia.toml`` on commit b080623, are tabled in the datasheet (Model). ``zt_error_db`` is held by the
row ``model_agreement`` (at most 0.5 dB), and was at most 0.050 dB (ss_hot). ``sensitivity_uapp`` is the
stretch row ``sensitivity`` (at most 15 uA).

In the same run the transistor link testbench gave an eye of 79.6 mV at ff_cold, against 82.1 mV from the
model. The total noise at ss_hot agrees with the 0.99 uA of the ``noise`` row there. The sensitivity
from noise and interference is 10.2 to 13.6 uA, within the stretch row's 15 uA. The
worst calibration residual of about 7.6 mV, taken as an offset ahead of the decision, is worth about 8 uA more
and would miss that row. It comes almost wholly from the comparator's offset at three times the 2 mV sigma
limit, while the calibrated offset of the whole circuit on transistors stays within 1.95 mV over 48 mismatch
runs.

Long records
------------

The make targets ``ber_curve``, ``linearity``, ``spectrum`` and ``calibration_sweep`` read the parameters of a
``signoff sim signoff/estia.toml model --corner tt --samples 0`` run, copied to
``build/records/parameters_tt.json``, and write ``build/records/NAME.csv`` with their figures in
``build/records/NAME.txt``. ``make`` runs that simulation itself when the file is missing or older than the
model. Every figure below is from the model at tt with the parameters of the sign-off run on commit b080623,
copied into that file, and each record was run on that commit. The linearity and the calibration sweep gave
the same figures on commits cf0227d and 01152a4.

Bit error ratio
~~~~~~~~~~~~~~~

The ratio over the PRBS7 record of 2^15 bits at 50 uA average, from 4 to 60 uA peak-to-peak in 1 uA steps, with
0.804 uA rms of noise, written to ``ber_curve.csv`` (header ``amplitude_uapp,ber``). The same curve with the
worst calibration residual of 7.63 mV as a threshold offset of the worse sign is written to
``ber_curve_offset.csv``. Both were made by ``make ber_curve`` on commit b080623, from the parameters of the
model at tt in the sign-off run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Peak-to-peak input (uA)
     - Noise and interference
     - With the residual offset
   * - 8
     - 1.7e-7
     - 0.50
   * - 10
     - 1.2e-10
     - 0.50
   * - 11
     - 1.9e-12
     - 0.50
   * - 12
     - 2.1e-14
     - 0.49
   * - 15
     - 2.6e-21
     - 0.27
   * - 20
     - 3.9e-36
     - 1.8e-3
   * - 25
     - 3.9e-55
     - 3.5e-9
   * - 27
     - 6.6e-64
     - 1.3e-12
   * - 30
     - 2.5e-78
     - 5.6e-19

The search gives 11.15 uA at 1e-12 from noise and interference, and 27.06 uA with the residual offset. Below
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

The output for 100 uA peak-to-peak over 2^16 PRBS7 bits at 16 samples a bit, with the seeded noise shaped by the
two poles. The power density is a Welch estimate with a 1.23 MHz resolution.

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
     - -157 to -155 dBV/Hz
   * - Power above 700 MHz
     - 12.5%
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
