"""Bit decisions, error count and vertical eye opening of the link testbench.

The record is the differential output written by the deck with wrdata, columns time and vdiff. Samples are
taken once a bit at a common delay after each bit's start, and that delay is swept over five unit intervals,
because the latency of the front end is not known beforehand. A segment with a reference is sampled at the
delay of its reference's best eye, as a receiver with a settled sampling phase would.
"""

import argparse
import dataclasses
import sys

import numpy as np

from model.prbs import LinkStimulus
from model.records import RecordError, read_table, report

WANDER_LIMIT_V = 1e-3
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
class SegmentSamples:
    segment: object
    samples: np.ndarray
    delay_s: float

    @property
    def bits(self):
        return np.asarray(self.segment.bits)


def best_delay(time, voltage, segment):
    delays = np.arange(LATENCY_BITS * PHASES_PER_BIT) * segment.unit_interval_s / PHASES_PER_BIT
    return max(delays, key=lambda delay: opening(sample(time, voltage, segment, delay), segment.bits))


def measure_segments(time, voltage, segments):
    """Samples of every segment by name, each at the best delay of its reference, or at its own best delay when
    it has none."""
    by_name = {segment.name: segment for segment in segments}
    last = segments[-1]
    if time[0] > segments[0].start_s or time[-1] < last.end_s + LATENCY_BITS * last.unit_interval_s:
        raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, not the data and its latency")
    delays, results = {}, {}
    for segment in segments:
        key = segment.reference or segment.name
        if key not in by_name:
            raise RecordError(f"segment {segment.name} refers to {key}, which is not in the record")
        if key not in delays:
            delays[key] = float(best_delay(time, voltage, by_name[key]))
        results[segment.name] = SegmentSamples(segment, sample(time, voltage, segment, delays[key]), delays[key])
    return results


def pooled(results):
    """Opening and errors over the samples of several segments together."""
    samples = np.concatenate([result.samples for result in results])
    bits = np.concatenate([result.bits for result in results])
    return opening(samples, bits), wrong(samples, bits)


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
    arguments = parser.parse_args(argv)
    return report(lambda: figures(*read_record(arguments.record)))


def figures(time, voltage, stimulus=LinkStimulus()):
    eye = measure(time, voltage, stimulus)
    values = {
        "eye_mv": eye.opening_v * 1e3,
        "errors": eye.errors,
        "eye_delay_ns": eye.delay_s * 1e9,
        "wander_mv": (max(eye.period_means_v) - min(eye.period_means_v)) * 1e3,
    }
    return values


if __name__ == "__main__":
    sys.exit(main())
