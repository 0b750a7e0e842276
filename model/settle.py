"""Settling of the self-biased nodes after the supply ramp and after en is toggled.

Columns of the record: time, supply, en, tia, vref and control (the cancellation loop's control node). A node
has settled once it stays within 2 mV of its final value, the mean of the window's last 100 ns. A window whose
nodes still move at its end, or whose control node ends near a rail, counts as never settled and reports its
whole length.
"""

import argparse
import sys

import numpy as np

from model.records import RecordError, crossings, read_table, report

BAND_V = 2e-3
FINAL_S = 100e-9
STILL_S = 300e-9
RAIL_V = 0.1
NODES = ("tia", "vref", "control")


def settle_time(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.sum(time[inside] >= stop - STILL_S) < 3:
        raise RecordError(f"too few samples at the end of the window {start:.3g} to {stop:.3g} s")
    final = np.mean(voltage[inside & (time >= stop - FINAL_S)])
    tail = inside & (time >= stop - STILL_S)
    if np.max(np.abs(voltage[tail] - final)) > BAND_V / 2:
        return stop - start, final, False
    outside = np.flatnonzero(inside & (np.abs(voltage - final) > BAND_V))
    return (max(time[outside[-1]] - start, 0.0) if len(outside) else 0.0), final, True


def measure(table):
    time, supply = table["time"], table["supply"]
    level = np.max(supply)
    ramp_end = time[np.argmax(supply >= 0.999 * level)]
    falls = crossings(time, table["en"], level / 2, rising=False)
    rises = crossings(time, table["en"], level / 2, rising=True)
    rises = rises[rises > ramp_end]
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise RecordError("en must fall once and rise once after the supply ramp")
    # the power window ends as en leaves its high level, because the disable edge itself moves the nodes
    high = np.flatnonzero((time < falls[0]) & (table["en"] >= 0.99 * level))
    if len(high) == 0 or time[high[-1]] <= ramp_end:
        raise RecordError("en is never high between the supply ramp and its fall")
    windows = {"power": (ramp_end, time[high[-1]]), "enable": (rises[0], time[-1])}
    figures, worst = {}, 0.0
    for event, (start, stop) in windows.items():
        longest = 0.0
        for node in NODES:
            delay, final, still = settle_time(time, table[node], start, stop)
            if node == "control" and min(final, level - final) < RAIL_V:
                delay, still = stop - start, False
            figures[f"final_{node}_{event}_v"] = final
            if not still:
                figures[f"unsettled_{node}_{event}"] = 1
            longest = max(longest, delay)
        figures[f"settle_{event}_us"] = longest * 1e6
        worst = max(worst, longest)
    figures["settle_us"] = worst * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of a start-up record")
    parser.add_argument("record")
    arguments = parser.parse_args(argv)
    return report(lambda: measure(read_table(arguments.record, ("time", "supply", "en", *NODES))))


if __name__ == "__main__":
    sys.exit(main())
