"""Loop gain and phase margin of the local loops, by double injection at a cut gate.

The template's own signal sources must take their AC magnitude from the parameter ac_input, which is set to
zero for the injections. Each loop is cut at the gate of one device inside its cell, found by the nets on its
terminals, between the gate net x and the gate's side y. A voltage
injection gives Tv = -v(x)/v(y) and a
current injection gives Ti = (1 - i)/i, with i the current through the cut towards the devices. The loop gain
T = (Tv Ti - 1)/(Tv + Ti + 2) is minus the return over the injection, so negative feedback reads positive at
low frequency. The phase is unwrapped from the lowest frequency, taken there within -270 to 90 degrees, so
positive feedback reads a margin near or below 0 degrees.
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import netlist

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|failed to|cannot open|timestep too small|gmin stepping failed|"
                     r"simulation\(s\) aborted|no such vector|could not find a valid modelname|failed!")


@dataclasses.dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    nets: tuple
    path: str = ""
    # a loop in another state of its cell shares the cut of its base loop and lifts the mode pin to the supply
    base: str = ""
    mode: str = ""

    @property
    def cut(self):
        return self.base or self.name


# where each loop is cut, by drain, gate and source: the common-gate device, the gain stage's device, the same
# two in the replica, and the ota's input device on tia, in tracking and with acquire lifted to the supply
LOOPS = {
    "rgc": Loop("rgc", "core", ("x1", "gate", "iin")),
    "gain": Loop("gain", "core", ("tia", "x1", "vss")),
    "replica_rgc": Loop("replica_rgc", "replica", ("x1", "gate", "iin")),
    "replica_gain": Loop("replica_gain", "replica", ("level", "x1", "vss")),
    "cancel": Loop("cancel", "dcloop", ("foldr", "tiagate", "tail")),
    "cancel_fast": Loop("cancel_fast", "dcloop", ("foldr", "tiagate", "tail"), base="cancel", mode="acquire"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency; 180 degrees where |T| never reaches 1."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain has non-finite points")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    if magnitude[-1] >= 1:
        raise ValueError(f"|T| is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, so the sweep ends before the crossover")
    crossings = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(crossings) == 0:
        return 180.0, math.nan
    margins = []
    for index in crossings:
        share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        where = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        margins.append((180 + angle, where))
    return min(margins)


def build_deck(cells_text, header, folder, template, loops):
    probed, nets = cells_text, {}
    for loop in loops:
        if loop.base:
            if loop.base not in {other.name for other in loops}:
                raise ValueError(f"loop {loop.name} needs its base loop {loop.base} in the same run")
            continue
        probed, nets[loop.name] = netlist.insert_probe(probed, loop.cell, loop.nets, loop.name)
    modes = sorted({(loop.cell, loop.mode) for loop in loops if loop.mode})
    for cell, pin in modes:
        probed = netlist.lift_pin(probed, cell, pin, f"mode_{pin}*vdd")
    (folder / "cells_probed.spice").write_text(probed)
    bench = netlist.expand(template, drop=netlist.subcircuit_names(cells_text), root=ROOT)
    body = [line for line in bench[1:] if line.strip().lower() != ".end"]
    params = " ".join([f"vinj_{loop.name}=0 iinj_{loop.name}=0" for loop in loops if not loop.base] +
                      [f"mode_{pin}=0" for _, pin in modes])
    # the template's own defaults must not outlast the corner's parameters, so those come again last
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    if any("ac_input" in line for line in body):
        control.append("alterparam ac_input=0")
    for loop in loops:
        cut = f"{loop.path}.{nets[loop.cut]}_probe_{loop.cut}"
        control += [f"* {loop.name} loop"]
        if loop.mode:
            control.append(f"alterparam mode_{loop.mode}=1")
        for kind in ("vinj", "iinj"):
            control += [f"alterparam {kind}_{loop.cut}=1", "reset", "ac dec 20 100 100g",
                        f"wrdata {loop.name}_{kind}.txt v({cut}) i(v.{loop.path}.vprobe_{loop.cut})",
                        f"alterparam {kind}_{loop.cut}=0"]
        if loop.mode:
            control.append(f"alterparam mode_{loop.mode}=0")
    control += [".endc"]
    return "\n".join([f"* loop gains at {os.environ.get('SIGNOFF_CORNER', 'a corner')}", f'.include "{header}"',
                      f'.include "{folder / "cells_probed.spice"}"', *body, *corner, f".param {params}", *control, ".end"]) + "\n"


def read_complex(path):
    """frequency and the complex columns of a wrdata file written with wr_singlescale."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 5:
        raise ValueError(f"{path}: expected frequency and two complex columns, got {table.shape[1]} columns")
    return table[:, 0], [table[:, column] + 1j * table[:, column + 1] for column in (1, 3)]


def loop_gain(folder, name):
    """The probe holds v(x) = v(y) + 1 under the voltage injection, so only the cut side y is read."""
    frequency, (y, _) = read_complex(folder / f"{name}_vinj.txt")
    tv = -(y + 1) / y
    frequency_i, (_, current_i) = read_complex(folder / f"{name}_iinj.txt")
    if not np.allclose(frequency, frequency_i):
        raise ValueError("the two injections were swept differently")
    ti = (1 - current_i) / current_i
    return frequency, combine(tv, ti)


def parse_loops(words):
    loops = []
    for word in words:
        name, _, path = word.partition(":")
        if name not in LOOPS or not path:
            raise SystemExit(f"Error: a loop is NAME:INSTANCE_PATH with NAME one of {', '.join(LOOPS)}, not {word!r}")
        loops.append(dataclasses.replace(LOOPS[name], path=path))
    return loops


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins by double injection, run by the sign-off runner")
    parser.add_argument("template", type=Path, help="testbench deck; its own .control runs first")
    parser.add_argument("loops", nargs="+", help="NAME:INSTANCE_PATH, for example rgc:xdut.xcore")
    arguments = parser.parse_args(argv)
    loops = parse_loops(arguments.loops)
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = folder / "loops.sp"
    deck.write_text(build_deck(cells_text, os.environ["SIGNOFF_HEADER"], folder, arguments.template, loops))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "loops.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        print(f"Error: ngspice failed on {deck}, see loops.log", file=sys.stderr)
        return 1
    for line in done.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    for loop in loops:
        frequency, gain = loop_gain(folder, loop.name)
        phase_margin, crossover = margin(frequency, gain)
        print(f"{loop.name}_pm_deg = {phase_margin:.2f}")
        if math.isfinite(crossover):
            print(f"{loop.name}_crossover_mhz = {crossover / 1e6:.4g}")
        print(f"{loop.name}_dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
