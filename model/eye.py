"""Bit decisions, error count and vertical eye opening of the link testbench.

The record is the differential output written by the deck with wrdata, columns time and vdiff. Samples are
taken once a bit at a common delay after each bit's start, and that delay is swept over five unit intervals,
because the latency of the front end is not known beforehand. The segments after the judged periods are
sampled at the delay of the PRBS7 eye at their average, as a receiver with a settled sampling phase would.
Droop is the loss of the eye of a run of 72 identical digits and the PRBS7 period after it, against that
PRBS7 eye. Acquisition is the time from the light step
until the output stays within 2 mV of the level that it holds over the last 0.2 us before data resumes.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from model.prbs import LinkStimulus
from model.records import RecordError, read_table, report

WANDER_LIMIT_V = 1e-3
ACQUIRED_V = 2e-3
LEVEL_WINDOW_S = 0.2e-6
PHASES_PER_BIT = 40
LATENCY_BITS = 5


@dataclasses.dataclass(frozen=True)
class Eye:
    opening_v: float
    errors: int
    delay_s: float
    period_means_v: tuple


def read_record(path):
    table = read_table(path, ("time", "vdiff"))
    return table["time"], table["vdiff"]


def sample(time, voltage, segment, delay):
    starts = segment.start_s + np.arange(len(segment.bits)) * segment.unit_interval_s
    return np.interp(starts + delay, time, voltage)


def opening(samples, bits):
    bits = np.asarray(bits)
    return float(samples[bits == 1].min() - samples[bits == 0].max())


def wrong(samples, bits):
    return int(np.sum((samples > 0) != (np.asarray(bits) == 1)))


@dataclasses.dataclass(frozen=True)
class SegmentEye:
    name: str
    opening_v: float
    errors: int
    delay_s: float
    droop_pct: float = math.nan


def best_delay(time, voltage, segment):
    delays = np.arange(LATENCY_BITS * PHASES_PER_BIT) * segment.unit_interval_s / PHASES_PER_BIT
    return max(delays, key=lambda delay: opening(sample(time, voltage, segment, delay), segment.bits))


def measure_segments(time, voltage, stimulus=LinkStimulus()):
    """Eye, errors and droop of every segment after the judged periods, by name, the judged ones included."""
    segments = stimulus.segments()
    last = segments[-1]
    if time[-1] < last.end_s + LATENCY_BITS * last.unit_interval_s:
        raise RecordError(f"the record ends at {time[-1]:.4g} s, before the last segment and its latency")
    delays, results = {}, {}
    for segment in segments:
        if segment.name == "settling":
            continue
        # a run segment takes its reference's phase
        key = segment.reference or segment.name
        if key not in delays:
            delays[key] = best_delay(time, voltage, next(item for item in segments if item.name == key))
        samples = sample(time, voltage, segment, delays[key])
        results[segment.name] = SegmentEye(segment.name, opening(samples, segment.bits), wrong(samples, segment.bits),
                                           float(delays[key]))
    for segment in segments:
        if segment.reference:
            reference = results[segment.reference].opening_v
            if reference <= 0:
                raise RecordError(f"the reference eye of {segment.name} is closed, so no droop can be taken")
            result = results[segment.name]
            results[segment.name] = dataclasses.replace(result, droop_pct=100 * (1 - result.opening_v / reference))
    return results


def acquisition(time, voltage, stimulus=LinkStimulus()):
    """Seconds from the light step until the output stays within ACQUIRED_V of its held level, and the level's
    own movement over its window; a level still moving by more than ACQUIRED_V gives the whole hold."""
    end = stimulus.hold_end_s
    if time[0] > stimulus.step_s or time[-1] < end:
        raise RecordError("the record does not span the light step and its hold")
    grid = np.linspace(stimulus.step_s, end, int(round((end - stimulus.step_s) / 1e-9)) + 1)
    held = np.interp(grid, time, voltage)
    window = grid >= end - LEVEL_WINDOW_S
    level, movement = float(np.mean(held[window])), float(np.ptp(held[window]))
    if movement > ACQUIRED_V:
        return end - stimulus.step_s, movement
    outside = np.flatnonzero(np.abs(held - level) > ACQUIRED_V)
    settled = grid[outside[-1] + 1] if len(outside) else grid[0]
    return float(settled - stimulus.step_s), movement


def measure(time, voltage, stimulus=LinkStimulus()):
    bits = stimulus.bits
    unit = stimulus.unit_interval_s
    last_sample = stimulus.data_start_s + (len(bits) - 1 + LATENCY_BITS) * unit
    if time[0] > stimulus.data_start_s or time[-1] < last_sample:
        raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, not the data and its latency")

    period = 127 * unit
    means = []
    for index in range(stimulus.periods):
        start = stimulus.data_start_s + index * period + LATENCY_BITS * unit / 2
        grid = np.linspace(start, start + period, 2000, endpoint=False)
        means.append(float(np.mean(np.interp(grid, time, voltage))))
    if max(means) - min(means) > WANDER_LIMIT_V:
        raise RecordError(f"period means {', '.join(f'{mean * 1e3:.2f}' for mean in means)} mV differ by more than "
                          f"{WANDER_LIMIT_V * 1e3:g} mV: the baseline is still moving")

    best = None
    starts = stimulus.data_start_s + np.arange(len(bits)) * unit
    for delay in np.arange(LATENCY_BITS * PHASES_PER_BIT) * unit / PHASES_PER_BIT:
        samples = np.interp(starts + delay, time, voltage)
        ones, zeros = samples[bits == 1], samples[bits == 0]
        opening = float(ones.min() - zeros.max())
        if best is None or opening > best.opening_v:
            errors = int(np.sum((samples > 0) != (bits == 1)))
            best = Eye(opening, errors, float(delay), tuple(means))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye opening and bit errors of a link record")
    parser.add_argument("record", help="wrdata file with columns time and vdiff")
    parser.add_argument("--segments", action="store_true",
                        help="the record goes on past the judged periods, as link_segments writes it")
    arguments = parser.parse_args(argv)
    stimulus = LinkStimulus(extended=arguments.segments)
    return report(lambda: figures(*read_record(arguments.record), stimulus))


def figures(time, voltage, stimulus=LinkStimulus()):
    eye = measure(time, voltage, stimulus)
    values = {
        "eye_mv": eye.opening_v * 1e3,
        "errors": eye.errors,
        "eye_delay_ns": eye.delay_s * 1e9,
        "wander_mv": (max(eye.period_means_v) - min(eye.period_means_v)) * 1e3,
    }
    if not stimulus.extended:
        return values
    segments = measure_segments(time, voltage, stimulus)
    acquired_s, movement_v = acquisition(time, voltage, stimulus)
    values |= {
        "droop_pct": max(result.droop_pct for result in segments.values() if not math.isnan(result.droop_pct)),
        "acquisition_us": acquired_s * 1e6,
        "acquisition_level_movement_mv": movement_v * 1e3,
        "errors_all": sum(result.errors for result in segments.values()),
    }
    for name, result in segments.items():
        if name != "judged":
            values[f"eye_{name}_mv"] = result.opening_v * 1e3
            values[f"errors_{name}"] = result.errors
    for name, result in segments.items():
        if not math.isnan(result.droop_pct):
            values[f"droop_{name}_pct"] = result.droop_pct
    return values


if __name__ == "__main__":
    sys.exit(main())
