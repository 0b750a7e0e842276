"""Input-referred noise of the noise testbench, and the shares of its sources.

The testbench's log gives the midband transimpedance (zt_mid_ohm). Its parts file is ngspice's print of the
integrated noise plot: onoise_total for the whole circuit and onoise_total followed by a device's name for each
device and each of its mechanisms. Devices add as powers, so a group's share is the sum of its devices' squares
over the total's square. The bias lines' sources are the bias block, with the filters of its lines.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from model.records import RecordError, report

GROUPS = {
    "replica": r"\.xdut\.xreplica\.",
    "bias": r"\.xdut\.xbias\.",
    "core": r"\.xdut\.xcore\.",
    "dcloop": r"\.xdut\.xdcloop\.",
    "stepdet": r"\.xdut\.xstepdet\.",
    "s2d": r"\.xdut\.xs2d\.",
    "buffer": r"\.xdut\.xbuffer\.",
    "trimdac": r"\.xdut\.xtrimdac\.",
}
PART = re.compile(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
TRANSIMPEDANCE = re.compile(r"^zt_mid_ohm\s*=\s*(\S+)\s*$")
SUM_TOLERANCE = 0.01


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: unreadable value {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise RecordError(f"{where}: {text!r} is not a noise or transimpedance figure")
    return value


def read_transimpedance(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no log at {path}")
    found = [TRANSIMPEDANCE.match(line.strip()) for line in path.read_text(errors="replace").splitlines()]
    values = [number(match[1], path) for match in found if match]
    if len(values) != 1 or values[0] == 0:
        raise RecordError(f"{path}: expected one non-zero zt_mid_ohm line, found {len(values)}")
    return values[0]


def read_parts(path):
    """The total and each device's own total, leaving out the mechanisms listed under a device."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no noise parts at {path}")
    total, named = None, {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.lstrip().startswith("inoise"):
            continue
        match = PART.match(line.strip())
        if not match:
            raise RecordError(f"{path}: unexpected line {line.strip()[:80]!r}")
        value = number(match[2], path)
        if match[1] is None:
            total = value
        else:
            named[match[1]] = value
    if total is None or total == 0:
        raise RecordError(f"{path}: no non-zero onoise_total line")
    devices = {name: value for name, value in named.items()
               if not any(name[:cut] in named for cut in range(1, len(name)) if name[cut] in "._")}
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > SUM_TOLERANCE:
        raise RecordError(f"{path}: the devices add to {math.sqrt(power):.4g} V, not the total {total:.4g} V")
    return total, devices


def integrated(frequency, density, low, high):
    """Rms of a noise density in V/sqrt(Hz) from low to high, as a power law between the swept points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise RecordError("a noise density needs two or more points, one for each frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("the noise frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RecordError("the noise density has points that are not finite and positive")

    # ngspice may stop a hair short of the last decade
    top = frequency[-1] * (1 + 1e-6)
    if not frequency[0] <= low < high <= top:
        raise RecordError(f"{low:.4g} to {high:.4g} Hz is not within the sweep "
                          f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    high = min(high, frequency[-1])

    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(edges), np.log(frequency), 2 * np.log(density)))
    ratio = edges[1:] / edges[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 0.0, slope + 1)
    segments = np.where(flat, power[:-1] * edges[:-1] * np.log(ratio),
                        power[:-1] * edges[:-1] * np.expm1(exponent * np.log(ratio)) / np.where(flat, 1.0, exponent))
    return math.sqrt(float(np.sum(segments)))


def measure(total, devices, transimpedance):
    figures = {"in_ua": total / transimpedance * 1e6, "onoise_uv": total * 1e6}
    for group, pattern in GROUPS.items():
        power = sum(value ** 2 for name, value in devices.items() if re.search(pattern, "." + name))
        figures[f"share_{group}_pct"] = 100 * power / total ** 2
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred noise and its shares")
    parser.add_argument("log", help="the testbench's log, with zt_mid_ohm")
    parser.add_argument("parts", help="ngspice's print of the integrated noise plot")
    arguments = parser.parse_args(argv)
    return report(lambda: measure(*read_parts(arguments.parts), read_transimpedance(arguments.log)))


if __name__ == "__main__":
    sys.exit(main())
