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

Figures of the whole circuit on transistors, from `signoff run signoff/estia.toml` on commit b080623, whose
verdict was SIGNOFF PASS. The core is simulated from its drawn layout, extracted by Magic with capacitance
only, and every other block from its schematic with the estimated wire loads of `wires_top` (the routing to
the photodiode pad, the cancellation source, the converter and the OTA). Note that signoff prints "on the
schematic" on each row even then; its notes list the blocks that are simulated from their schematics, and the
core is not among them. Figures marked model come from the Python model, whose parameters the same run
simulated at each corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and
ff_cold (1.98 V, -40 C), with 12 mismatch samples at each corner for the calibration rows. The datasheet,
`doc/datasheet.rst`, gives the minimum, typical and maximum of every row from the same run.

| Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Midband differential transimpedance | at least 54 dBohm | 58.2 dBohm | ff_cold | core extracted | met |
| Bandwidth at -3 dB | at least 700 MHz (900 MHz stretch) | 1467 MHz | ss_hot, 200 uA | core extracted | met |
| Gain peaking | at most 1 dB | 0.20 dB | ss_hot | core extracted | met |
| Input-referred noise, 1 MHz to 1 GHz | at most 1.5 uA | 0.985 uA | ss_hot, 200 uA | core extracted | met |
| Output offset after calibration | at most 12 mV | 1.95 mV | ss_hot, sample 4 | core extracted | met |
| Output offset before trim | printed | 0.59 to 12.3 mV | | core extracted | |
| Calibration time | at most 10 us | 7.62 us | | core extracted | met |
| Bit errors, one settling and two judged PRBS7 periods | 0 | 0 | every corner | core extracted | met |
| Vertical eye, 100 uA peak-to-peak at 50 uA | at least 30 mV | 79.6 mV | ff_cold | core extracted | met |
| The same eye from the model | printed | 82.1 mV | ff_cold | model | |
| Supply power | at most 12 mW at tt | 8.94 mW | tt | core extracted | met |
| Phase margin, booster loop | at least 45 deg | 98.3 deg | ff_cold | core extracted | met |
| Phase margin, gain stage | at least 45 deg | 79.1 deg | tt | core extracted | met |
| Phase margin, replica's booster loop and gain stage | at least 45 deg | 100.5 and 79.4 deg | ff_cold, tt | core extracted | met |
| Phase margin, cancellation loop | at least 60 deg | 77.4 deg | ff_cold, 200 uA | core extracted | met |
| Start-up settling | at most 5 us | 4.00 us | ss_hot, dark | core extracted | met |
| Cancellation loop's own start-up | at most 5 us | 3.96 us | ss_hot, dark | core extracted | met |
| Offset at 200 uA after a 2 ns step | at most 12 mV | 1.87 mV | ss_hot, sample 4 | core extracted | met |
| Offset in the dark after the step back | at most 12 mV | 1.95 mV | ss_hot, sample 4 | core extracted | met |
| Dark cancellation current | at least 10 uA | 16.8 uA | ff_cold, sample 8 | core extracted | met |
| Its spread, sigma of 12 samples | printed | 6.3 to 8.8 uA | ff_cold highest | core extracted | |
| M1 drain-source voltage | at least 0.2 V | 0.280 V | ss_cold | core extracted | met |
| Booster load headroom | at least 0.3 V | 0.381 V | ss_cold | core extracted | met |
| Input node above the input sink | at least 0.3 V | 0.361 V | ss_hot | core extracted | met |
| Gain stage output tia | at least 0.95 V at ss_cold | 1.10 V | ss_cold | core extracted | met |
| Output common mode | at least 1.0 V | 1.030 V | ss_hot, 200 uA | core extracted | met |
| Core alone, bandwidth | at least 700 MHz | 1651 MHz | ss_hot | core extracted | met |
| Ground return, bias block to core, at 10 MHz | at most 500 nA/mV | 239 nA/mV | ff_cold | core extracted | met |
| Cancellation OTA gain | at least 54 dB | 71.2 dB | ss_hot | schematic | met |
| Cancellation OTA slew, rising and falling | at least 2 V/us | 3.04 and 2.87 V/us | ss_cold | schematic | met |
| Comparator offset, sigma | at most 2 mV at tt | 1.01 mV | tt | schematic | met |
| Model against transistors, midband transimpedance | at most 0.5 dB | 0.050 dB | ss_hot | model | met |
| Sensitivity at 1e-12, noise and interference (stretch) | at most 15 uA | 13.6 uA | ss_hot | model | met |
| The same with the worst calibration residual as an offset | printed | 31.2 uA | ss_hot | model | |
| Logic testbench failures | 0 | 0 | | RTL, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| Violations after the OpenROAD flow | 0 | 0 | | routed layout | met |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 29.98 and 0.178 ns | slow, fast | routed layout | met |
| Planted faults: OTA inputs exchanged, Rf at half length, search inverted | caught | by loop_startup, transimpedance and logic_bench | | | met |
| Core bandwidth in `core.toml` | at least 700 MHz | 1651 MHz | ss_hot, 200 uA | core extracted | met |
| Core DRC (Magic and KLayout) and LVS | clean, match | no violation; 19 devices and 7 ports match | | layout | met |
| Core area | printed | 13561 um2 | | layout | |
| Planted fault, Rf contact missing | fails LVS | caught by LVS | | layout | met |

The four rows of the drawn core alone are from `signoff run signoff/core.toml` on commit b080623, which
gave SIGNOFF PASS with 749 fF of extracted wiring capacitance.

Every open case of the design reviews is listed with its reason in `signoff/pending`. The design review is in
`doc/design_review.rst`, the design failures met so far are in `doc/failures.rst`, and the crossings of the
ranges in `doc/crossings.rst`.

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
`.ci/run` with an empty HOME on a clean clone of commit a5f92c8 took 24 minutes on 8 cores, most of it in the
sign-off run of `estia.toml`, and both configurations gave SIGNOFF PASS.

The sign-off run of `estia.toml` includes three command testbenches besides the decks. `model` simulates the
blocks at each corner and fits the model, `logic` runs the search logic's self-checking testbench and its reset
test in Icarus Verilog, and `flow` runs the stock OpenROAD flow on the search logic (about 3 minutes).

| Target | Runs |
|---|---|
| `make` | the link testbench at tt: eye, bit errors, supply power and calibrated code |
| `make layout` | draws the core into `build/gds/core.gds` and writes `doc/core_layout.png` |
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
