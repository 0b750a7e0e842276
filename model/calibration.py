"""Offsets, search time and final code of the calibration testbench.

Columns of the record: time, vdiff (v(outp) - v(outn)), rst_n, strobe, done, trim0 to trim5 and light (the
average photocurrent in mA, as a voltage). The light steps from dark to 200 uA once after done and back to dark
once. Offsets are magnitudes of the mean differential output in 200 ns windows, taken for each run before any
worst case: just before the first strobe (code 32, untrimmed), just after done (dark, trimmed), just before
the light falls (trimmed, at 200 uA after the step up) and at the end of the record (dark again after the
step down).
"""

import argparse
import sys

import numpy as np

from model.records import RecordError, crossings, read_table, report

WINDOW_S = 200e-9
AFTER_DONE_S = 40e-9
GUARD_S = 5e-9
COLUMNS = ("time", "vdiff", "rst_n", "strobe", "done", *(f"trim{bit}" for bit in range(6)), "light")


def window_mean(time, voltage, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, 400)
    return float(np.mean(np.interp(grid, time, voltage)))


def measure(table, supply):
    time, threshold = table["time"], supply / 2
    releases = crossings(time, table["rst_n"], threshold)
    strobes = crossings(time, table["strobe"], threshold)
    dones = crossings(time, table["done"], threshold)
    if len(releases) != 1:
        raise RecordError(f"reset is released {len(releases)} times, not once")
    if len(dones) != 1:
        raise RecordError(f"done rises {len(dones)} times, not once")
    if len(strobes) != 6 or strobes[0] < releases[0] or strobes[-1] > dones[0]:
        raise RecordError(f"{len(strobes)} strobes between reset release and done, not 6")
    done = dones[0]
    if table["done"][-1] < threshold:
        raise RecordError("done falls before the end of the record")

    light = table["light"]
    level = np.max(light) / 2
    ups, downs = crossings(time, light, level), crossings(time, light, level, rising=False)
    if np.max(light) <= 0 or len(ups) != 1 or len(downs) != 1:
        raise RecordError("the light must step up once and down once")
    if not done + AFTER_DONE_S + WINDOW_S < ups[0] < downs[0] - WINDOW_S - GUARD_S:
        raise RecordError("the light must step up after the dark window that follows done, and down after that")

    code = sum(int(table[f"trim{bit}"][-1] > threshold) << bit for bit in range(6))
    untrimmed = window_mean(time, table["vdiff"], strobes[0] - GUARD_S - WINDOW_S, strobes[0] - GUARD_S)
    trimmed = window_mean(time, table["vdiff"], done + AFTER_DONE_S, done + AFTER_DONE_S + WINDOW_S)
    lit = window_mean(time, table["vdiff"], downs[0] - GUARD_S - WINDOW_S, downs[0] - GUARD_S)
    returned = window_mean(time, table["vdiff"], time[-1] - WINDOW_S, time[-1])
    return {
        "offset_untrimmed_mv": abs(untrimmed) * 1e3,
        "offset_mv": abs(trimmed) * 1e3,
        "offset_light_mv": abs(lit) * 1e3,
        "offset_dark_return_mv": abs(returned) * 1e3,
        "offset_signed_mv": trimmed * 1e3,
        "cal_time_us": (done - releases[0]) * 1e6,
        "code": code,
        "code_headroom": min(code, 63 - code),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="offsets and search time of a calibration record")
    parser.add_argument("record")
    parser.add_argument("--supply", type=float, required=True, help="supply voltage, for logic thresholds")
    arguments = parser.parse_args(argv)
    return report(lambda: measure(read_table(arguments.record, COLUMNS), arguments.supply))


if __name__ == "__main__":
    sys.exit(main())
