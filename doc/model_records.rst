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
threshold offset of the worse sign is printed beside it as ``sensitivity_offset_uapp``. The seeded noise (seed 1) gives the noisy eye and the
error count.

Figures at the corners
----------------------

From ``signoff sim signoff/estia.toml model --corner CORNER --samples 0`` on commit cf0227d, with the core
extracted and the other blocks from their schematics. The first runs, on commit f4b5600 with another noise
seed, gave the same figures except the noisy eye, which differed by at most 1 mV. ``zt_error_db`` is the row
``model_agreement`` (at most 0.5 dB), and ``sensitivity_uapp`` is the stretch row ``sensitivity`` (at most
15 uA).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Model transimpedance (dBohm)
     - 59.55
     - 60.01
     - 58.74
     - 58.28
   * - Whole circuit (dBohm)
     - 59.52
     - 59.97
     - 58.69
     - 58.25
   * - zt_error_db
     - 0.025
     - 0.048
     - 0.050
     - 0.033
   * - Core (ohm), converter and buffer gain
     - 725, 1.228, 1.065
     - 653, 1.335, 1.149
     - 638, 1.252, 1.083
     - 636, 1.223, 1.056
   * - Poles, natural frequency (MHz) and Q
     - 1934, 0.74
     - 1636, 0.77
     - 1348, 0.77
     - 2487, 0.70
   * - Fit error, rms (dB)
     - 0.20
     - 0.17
     - 0.15
     - 0.18
   * - Bandwidth of the poles, of the cascade, of the whole circuit (MHz)
     - 2031, 2122, 2117
     - 1772, 1838, 1827
     - 1462, 1503, 1495
     - 2466, 2558, 2565
   * - Noise, total (uA rms)
     - 0.805
     - 0.795
     - 0.985
     - 0.738
   * - Noise, core and converter with buffer (uA rms)
     - 0.532, 0.551
     - 0.504, 0.568
     - 0.586, 0.743
     - 0.488, 0.489
   * - Noise, cancellation, bias lines, replica, trim dac, other (uA rms)
     - 0.131, 0.139, 0.060, 0.147, 0.025
     - 0.122, 0.130, 0.053, 0.142, 0.022
     - 0.134, 0.123, 0.060, 0.194, 0.029
     - 0.129, 0.161, 0.071, 0.140, 0.022
   * - Offset before trim, no mismatch (mV)
     - 0.65
     - 0.75
     - 0.72
     - 0.57
   * - Trim step, mean, least and largest (mV)
     - 1.60, 1.45, 1.60
     - 1.58, 1.41, 1.59
     - 1.66, 1.48, 1.67
     - 1.53, 1.40, 1.54
   * - Trim DNL and INL (LSB)
     - 0.093, 0.047
     - 0.110, 0.055
     - 0.107, 0.053
     - 0.086, 0.043
   * - Comparator noise, estimate from .noise (uV rms)
     - 186
     - 154
     - 191
     - 173
   * - Calibration residual, worst (mV)
     - 7.63
     - 7.61
     - 7.70
     - 7.56
   * - Calibration residual at the corner's own offset, no comparator error (mV)
     - 0.80
     - 0.66
     - 0.77
     - 0.83
   * - Model eye, 100 uA peak-to-peak at 50 uA (mV)
     - 94.9
     - 100.2
     - 86.5
     - 82.1
   * - Model eye with the seeded noise (mV), and its errors
     - 88.8, 0
     - 93.8, 0
     - 79.6, 0
     - 77.2, 0
   * - Sensitivity at 1e-12, noise and interference (uA peak-to-peak)
     - 11.2
     - 11.0
     - 13.7
     - 10.2
   * - Sensitivity with the worst calibration residual as an offset (uA peak-to-peak)
     - 27.1
     - 26.1
     - 31.3
     - 28.5

The transistor link testbench gave an eye of 79.5 mV at ff_cold on its last sign-off run, against 82.1 mV from
the model. The total noise at ss_hot agrees with the 0.99 uA of the ``noise`` row there. The sensitivity
from noise and interference is 10 to 14 uA, within the stretch row's 15 uA. The
worst calibration residual of about 7.6 mV, taken as an offset ahead of the decision, is worth about 8 uA more
and would miss that row. It comes almost wholly from the comparator's offset at three times the 2 mV sigma
limit, while the calibrated offset of the whole circuit on transistors stays within 1.95 mV over 48 mismatch
runs. The row ``model_agreement`` was judged only by these four ``signoff sim``
runs, because ``signoff run --only`` takes groups of checks and not a single row.

Long records
------------

The make targets ``ber_curve``, ``linearity``, ``spectrum`` and ``calibration_sweep`` read the parameters of a
``signoff sim signoff/estia.toml model --corner tt --samples 0`` run, copied to
``build/records/parameters_tt.json``, and write ``build/records/NAME.csv`` with their figures in
``build/records/NAME.txt``. Each was run on commit cf0227d, and once before on commit 97270c9 with another
noise seed. Every figure below is from the model at tt on commit cf0227d.

Bit error ratio
~~~~~~~~~~~~~~~

The ratio over the PRBS7 record of 2^15 bits at 50 uA average, from 4 to 60 uA peak-to-peak in 1 uA steps, with
0.805 uA rms of noise and the 7.63 mV residual offset. The file's header is ``amplitude_uapp,ber``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Peak-to-peak input (uA)
     - Bit error ratio
   * - 15
     - 0.275
   * - 20
     - 1.9e-3
   * - 25
     - 3.7e-9
   * - 27
     - 1.4e-12
   * - 30
     - 6.4e-19

The search gives 27.08 uA at 1e-12. Below about 16 uA the residual offset alone shuts the eye for the worse
sign, and the ratio stays near 0.5 down to 4 uA.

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
   * - Floor between the lines
     - -155 to -161 dBV/Hz
   * - Power above 700 MHz
     - 12.6%
   * - Power above 1250 MHz
     - 3.5%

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
