# Estia

Estia is an inductor-less photodiode transimpedance front end for a 1.25 Gb/s optical receiver on SKY130. It
turns the current of a 0.3 pF photodiode into a differential data signal of at least 54 dBohm over at least
700 MHz, from a single 1.8 V supply (1.62 to 1.98 V, -40 to 85 C), and nulls its own output offset each time
it starts up.

A regulated-cascode stage holds the photodiode node at a low impedance, so the photodiode pole is not the
dominant one, and a shunt-feedback common-source stage turns the current into a voltage. Both are one drawn
cell, the core, whose booster senses the input through a small level shift so the common-gate device keeps its
headroom at the slow corners. A converter and a CML buffer drive the differential outputs. A cancellation loop
returns the average photocurrent to the input through a pfet source, comparing the core's output with a dark
one-quarter replica. The loop tracks at a corner of 50 to 200 kHz, so long runs of identical digits keep
their eye, and runs at a few MHz while the search logic holds its pin acquire high: through the start-up, and
for a timed window after a step detector finds a step of the average light. At start-up a SAR search sets a
6-bit trim DAC on the converter's loads by the decisions of a StrongARM comparator on the outputs.

```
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
```

## Results

Figures of the whole circuit on transistors, from the sign-off run of `signoff/estia.toml` inside a clean-clone
`.ci/run` on commit 17cdeec. The core is simulated from its drawn layout, extracted by Magic with capacitance
only, and every other block from its schematic with the estimated wire loads of `wires_top`. Note that
signoff prints "on the schematic" on each row even then; its notes list the blocks that are simulated from
their schematics, and the core is not among them. Figures marked model come from the Python model, whose
parameters the same run simulated at each corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with 12 mismatch samples at each corner for the
calibration rows. Every locked row was met. The verdict was SIGNOFF OPEN, not SIGNOFF PASS: the row marked
open below failed, and it stands in `signoff/pending` with its reason.

| Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Midband differential transimpedance | at least 54 dBohm | 58.25 dBohm | ff_cold | core extracted | met |
| Bandwidth at -3 dB | at least 700 MHz (900 MHz stretch) | 1427 MHz | ss_hot, 200 uA | core extracted | met |
| Input-referred noise, 1 MHz to 1 GHz | at most 1.5 uA | 0.948 uA | ss_hot, dark | core extracted | met |
| Output offset after calibration | at most 12 mV | 3.42 mV | ss_hot, sample 11 | core extracted | met |
| Output offset before trim | printed | 0.39 to 14.3 mV | | core extracted | |
| Calibration time | at most 10 us | 7.62 us | | core extracted | met |
| Bit errors, one settling and two judged PRBS7 periods | 0 | 0 | every corner | core extracted | met |
| Vertical eye, 100 uA peak-to-peak at 50 uA | at least 30 mV | 81.1 mV | ff_cold | core extracted | met |
| Supply power | at most 12 mW at tt | 9.43 mW | tt | core extracted | met |
| Phase margin, cancellation loop, tracking | at least 60 deg | 89.9 deg | ss_hot, 200 uA | core extracted | met |
| Phase margin, cancellation loop, acquire high | at least 60 deg | 74.7 deg | ff_cold, 200 uA | core extracted | met |
| Start-up settling | at most 5 us | 3.49 us | ss_hot, dark | core extracted | met |
| Droop over 72 identical digits, 100 uA peak-to-peak at 200 uA | at most 10 % | 2.44 % | ff_cold | core extracted | met |
| Bit errors of the droop testbench | 0 | 0 | every corner | core extracted | met |
| Bit errors, 400 uA peak-to-peak at 200 uA after a light step | 0 | 0 | every corner | core extracted | met |
| Eye at 400 uA peak-to-peak | printed | 276 to 332 mV | | core extracted | |
| Cancellation corner, tracking | 50 to 200 kHz | 65.3 to 165 kHz | ss_hot dark, ff_cold 200 uA | schematic | met |
| Cancellation corner, acquire high | 2 to 10 MHz | 2.87 to 6.25 MHz | ss_hot dark, ff_cold 200 uA | schematic | met |
| Change of state, tia - vref as acquire falls | at most 2 mV | 0.673 mV | ss_cold, sample 10 | core extracted | met |
| Acquisition after a step to 200 uA | at most 1 us | 0.608 us | ss_hot, sample 11 | core extracted | met |
| Windows opened by each light step | exactly 1 | 1 | every sample | core extracted | met |
| Offset at 200 uA after a 2 ns step | at most 12 mV | 3.35 mV | ss_hot, sample 11 | core extracted | met |
| Offset in the dark after the step back | at most 12 mV | 3.28 mV | tt, sample 11 | core extracted | met |
| Dark cancellation current, mean less three sigma | at least 10 uA | 22.2 uA | ff_cold | core extracted | met |
| Supply ripple at the input, per 10 mV, 1 MHz to 1 GHz | at most 1.5 uA | 4.75 uA | ff_cold, 200 uA | core extracted | open |
| Cancellation loop's own start-up | at most 5 us | 3.40 us | ss_hot, dark | schematic | met |
| OTA slew, falling, acquire high | at least 2 V/us | 7.00 V/us | ss_cold | schematic | met |
| Step detector, edges during data with 72-digit runs | 0 | 0 | every corner and sample | schematic | met |
| Step detector, light steps caught | 3 of 3 | 3 | every corner and sample | schematic | met |
| Model against transistors, midband transimpedance | at most 0.5 dB | 0.068 dB | ss_hot | model | met |
| Noise at the decision, output noise to 10 GHz | printed | 1.21 to 1.47 uA | | model | |
| Sensitivity at 1e-12 (stretch) | at most 15 uA | 20.4 uA | ss_hot | model | unmet, gates nothing |
| Eye lost over 72 identical digits | printed | 1.5 to 2.7 % | | model | |

The cancellation loop has one OTA at one bias in both states and a split Cint, so its two states share one
equilibrium: the rows that the first adaptive corner had lost are met again, with the new rows of the change
of state, the acquisition and the windows. The supply rejection (4.75 uA, against 4.44 uA with the first
adaptive corner) stays open with its recorded attempts. The crossings of the ranges (`make crossings`) were
not run again with the present loop. Every open case of the design reviews is listed with its reason in
`signoff/pending`. The design review is in `doc/design_review.rst`, the design failures met so far are in
`doc/failures.rst`, and the crossings of the ranges in `doc/crossings.rst`.

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and judges what the project
builds. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list. It also needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, the SKY130 PDK under `$PDK_ROOT`, Python 3
with the packages of `requirements.txt`, a Python with the klayout module (`$PYTHON_EXE`), make and g++.

## Testing

The test command is `make test`: pytest on the measurement code, the model and the datasheet's scripts, then
`signoff run` on each configuration in `signoff/`. `.ci/run` installs what the project uses, builds the search
logic's Verilator library (`make cosim`), draws the core (`make layout`) and runs `make test`. A whole
`.ci/run` with an empty HOME on a clean clone of commit 17cdeec took 27 minutes on 8 cores and exited 0, with
SIGNOFF PASS on `core.toml` and SIGNOFF OPEN on `estia.toml` (56 of 57 rows and 4 of 4 faults, the one
failure pending). The sign-off run of `estia.toml` took 26 minutes of it (24 for the rows, 1.6 for the
faults). Its slowest testbenches, by the longest single run read from the run folders' file times, were
`link_400` (7.4 minutes), `link` (5.7), `dcloop_ota` (3.0), `droop` (2.8) and `flow` (1.7); `calibration`
took 1.5 minutes a run, with 48 runs.

The sign-off run of `estia.toml` includes three command testbenches besides the decks. `model` simulates the
blocks at each corner and fits the model, `logic` runs the search logic's self-checking testbench and its reset
test in Icarus Verilog, and `flow` runs the stock OpenROAD flow on the search logic (about 2 minutes).

| Target | Runs |
|---|---|
| `make` | the link testbench at tt: eye, bit errors, supply power and calibrated code |
| `make layout` | draws the core into `build/gds/core.gds` and writes `doc/core_layout.png` |
| `make droop`, `make link_400` | the 72-digit runs from the tracking operating point, and the 400 uA data after a light step, at `CORNER` (default tt) |
| `make crossings` | each block's shortest testbench at the crossings of the ranges (`doc/crossings.rst`) |
| `make ber_curve`, `linearity`, `spectrum`, `calibration_sweep` | the model's long records at tt, into `build/records/` (`doc/model_records.rst`) |
| `make characteristics` | the datasheet's tables from the last sign-off run of `estia.toml` (`RUN_COMMIT` names its commit) |
| `make plots` | the datasheet's plots from the same run and from `make ber_curve` |

`signoff sim signoff/estia.toml BENCH --corner CORNER` runs one testbench while designing.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file (the core is one leaf cell, `core.spice`), the top level `estia.spice`, the logic's wrapper `cal_logic.spice` and the estimated wire loads outside the core, `wires.spice` |
| `layout/` | `core.py`, which draws the core with klayout.db from the sizes in `cells/core.spice`, and the netlist reader that it uses |
| `rtl/` | the search logic `cal_sar.sv` and its one-vector wrapper for d_cosim |
| `benches/` | ngspice testbenches of the whole circuit and of each block, and the logic's testbenches in `logic/` |
| `model/` | the model (`frontend.py`, `ber.py`, the block testbenches of `decks.py`, the command `command.py` and the long records), the measurement code that reads what the testbenches write (eye, bit errors, offsets, settling, noise shares and loop gains), the logic's runner, and `prbs.py`, which writes the link stimulus |
| `flow/` | the OpenROAD flow's configuration for the search logic and its run script |
| `signoff/` | the locked limits, the configurations `estia.toml` (whole circuit, core extracted) and `core.toml` (the drawn core alone), the crossings' configuration and the pending list |
| `tests/` | pytest tests, their inputs in `cases/`, and the planted faults in `faults/` |
| `doc/` | the datasheet with its plots and generated tables, the model's page and long records, the search logic's page, the design review table, the design failure notes and the crossings of the ranges, with the scripts that write the plots and tables |
