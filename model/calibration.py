"""Offsets, search time, final code, change of state, windows and acquisition of the calibration testbench.

Columns of the record: time, vdiff (v(outp) - v(outn)), rst_n, strobe, done, trim0 to trim5, light (the
average photocurrent in mA, as a voltage), tia, vref, control (the cancellation source's gate) and acquire.
The light steps from dark to 200 uA once after done and back to dark once. Offsets are magnitudes of the mean
differential output in 200 ns windows, taken for each run before any worst case: just before the first strobe
(code 32, untrimmed), just after done (dark, trimmed), just before the light falls (trimmed, at 200 uA after
the step up) and at the end of the record (dark again after the step down).

A state step is the largest move of tia - vref (or of the control node) within 2 us after acquire falls,
against its mean over the 100 ns before the fall. A window is a rising edge of acquire after done, counted
within each light level's dwell. Acquisition runs from the middle of the step up until the outputs stay
within 2 mV of the offset window before the light falls.
"""

import argparse
import sys

import numpy as np

from model.records import RecordError, crossings, read_table, report

WINDOW_S = 200e-9
AFTER_DONE_S = 40e-9
GUARD_S = 5e-9
STATE_BEFORE_S = 100e-9
STATE_AFTER_S = 2e-6
ACQUIRED_V = 2e-3
COLUMNS = ("time", "vdiff", "rst_n", "strobe", "done", *(f"trim{bit}" for bit in range(6)), "light",
           "tia", "vref", "control", "acquire")


def window_mean(time, voltage, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, 400)
    return float(np.mean(np.interp(grid, time, voltage)))


def state_step(time, voltage, fall, stop=None):
    """Largest move of voltage from fall until STATE_AFTER_S later (or stop), against its mean just before."""
    stop = fall + STATE_AFTER_S if stop is None else min(stop, fall + STATE_AFTER_S)
    before = window_mean(time, voltage, fall - GUARD_S - STATE_BEFORE_S, fall - GUARD_S)
    if not fall < stop <= time[-1]:
        raise RecordError(f"the record does not span {fall:.4g} to {stop:.4g} s after acquire falls")
    inside = (time >= fall) & (time <= stop)
    moved = np.concatenate((np.interp([fall, stop], time, voltage), voltage[inside])) - before
    return float(np.max(np.abs(moved)))


def count_windows(time, acquire, threshold, start, stop):
    """Rising edges of acquire from start until stop."""
    rises = crossings(time, acquire, threshold)
    return int(np.sum((rises >= start) & (rises < stop)))


def farthest_from_one(counts):
    """The count farthest from exactly one, the larger on a tie."""
    if not counts:
        raise RecordError("no window counts")
    return max(counts, key=lambda count: (abs(count - 1), count))


def acquisition(time, voltage, start, level_stop):
    """Seconds from start until voltage stays within ACQUIRED_V of its mean over the WINDOW_S before level_stop."""
    level = window_mean(time, voltage, level_stop - WINDOW_S, level_stop)
    grid = np.arange(start, level_stop, 1e-9)
    outside = np.flatnonzero(np.abs(np.interp(grid, time, voltage) - level) > ACQUIRED_V)
    if not len(outside):
        return 0.0
    if outside[-1] + 1 == len(grid):
        return float(level_stop - start)
    return float(grid[outside[-1] + 1] - start)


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

    acquire = table["acquire"]
    falls = crossings(time, acquire, threshold, rising=False)
    rises = crossings(time, acquire, threshold)
    first_rises = rises[(rises > releases[0]) & (rises < strobes[0])]
    first_falls = falls[(falls > releases[0]) & (falls < strobes[0])]
    if len(first_rises) != 1 or len(first_falls) != 1 or first_falls[0] < first_rises[0]:
        raise RecordError(f"acquire rises {len(first_rises)} and falls {len(first_falls)} times between reset "
                          "release and the first strobe, not once each in that order")
    difference = table["tia"] - table["vref"]
    start_up = {
        "state_step_mv": state_step(time, difference, first_falls[0]) * 1e3,
        "control_step_mv": state_step(time, table["control"], first_falls[0]) * 1e3,
    }

    dwells = {"light": (ups[0], downs[0]), "dark": (downs[0], time[-1])}
    windows, after_windows = {}, {}
    for name, (start, stop) in dwells.items():
        windows[name] = count_windows(time, acquire, threshold, max(start, done), stop)
        inside = falls[(falls > start) & (falls < stop)]
        # after the last window of each light level, informative
        if len(inside):
            after_windows[f"state_step_{name}_mv"] = state_step(time, difference, inside[-1], stop) * 1e3
            after_windows[f"control_step_{name}_mv"] = state_step(time, table["control"], inside[-1], stop) * 1e3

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
        **start_up,
        **after_windows,
        "windows_up": windows["light"],
        "windows_down": windows["dark"],
        "windows_per_step": farthest_from_one([windows["light"], windows["dark"]]),
        "acquisition_us": acquisition(time, table["vdiff"], ups[0], downs[0] - GUARD_S) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="offsets and search time of a calibration record")
    parser.add_argument("record")
    parser.add_argument("--supply", type=float, required=True, help="supply voltage, for logic thresholds")
    arguments = parser.parse_args(argv)
    return report(lambda: measure(read_table(arguments.record, COLUMNS), arguments.supply))


if __name__ == "__main__":
    sys.exit(main())
