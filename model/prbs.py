"""PRBS7 photocurrents of the testbenches with data, and the include files that carry them.

Running this module rewrites benches/link_stimulus.spice, benches/droop_stimulus.spice and
benches/link_400_stimulus.spice, which are committed.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"
STIMULUS_FILE = BENCHES / "link_stimulus.spice"
RUN_DIGITS = 72


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, first bit first."""
    state, bits = seed & 0x7F, []
    if state == 0:
        raise ValueError("a PRBS7 register never leaves the all-zero state")
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | feedback) & 0x7F
    return np.array(bits, dtype=int)


@dataclasses.dataclass(frozen=True)
class Segment:
    """Data bits sent from start_s at one average and swing. A run segment is judged against reference."""
    name: str
    start_s: float
    bits: tuple
    average_a: float
    peak_to_peak_a: float
    unit_interval_s: float
    reference: str = ""

    @property
    def end_s(self):
        return self.start_s + len(self.bits) * self.unit_interval_s

    def current(self, bit):
        return self.average_a + (bit - 0.5) * self.peak_to_peak_a


def data_breakpoints(segments, before_a, after_a, edge_s):
    """Corners of contiguous segments of data, each transition centred on a bit's start, from before_a and back
    to after_a after the last bit."""
    for earlier, later in zip(segments, segments[1:]):
        if abs(later.start_s - earlier.end_s) > 1e-15:
            raise ValueError(f"segment {later.name} does not follow {earlier.name}")
    points, level = [], before_a

    def move(centre, target):
        nonlocal level
        if target != level:
            points.extend([(centre - edge_s / 2, level), (centre + edge_s / 2, target)])
            level = target

    for segment in segments:
        for number, bit in enumerate(segment.bits):
            move(segment.start_s + number * segment.unit_interval_s, segment.current(bit))
    move(segments[-1].end_s, after_a)
    return points


@dataclasses.dataclass(frozen=True)
class LinkStimulus:
    light_on_s: float = 9.3e-6        # after calibration ends near 9.14 us
    data_start_s: float = 12.3e-6     # first judged bit, after 2.9 us of 50 uA and the settling period
    unit_interval_s: float = 0.8e-9   # 1.25 Gb/s
    periods: int = 2
    # one unjudged period first, because the cancellation loop's response to the pattern takes a few of its
    # time constants to become periodic, and two judged periods from a standing start would differ
    settling_periods: int = 1
    average_a: float = 50e-6
    peak_to_peak_a: float = 100e-6
    edge_s: float = 80e-12            # 0 to 100 % ramp of each transition

    @property
    def bits(self):
        return prbs7(127 * self.periods)

    @property
    def settling_start_s(self):
        return self.data_start_s - 127 * self.settling_periods * self.unit_interval_s

    @property
    def data_end_s(self):
        return self.data_start_s + len(self.bits) * self.unit_interval_s

    @property
    def end_s(self):
        return self.data_end_s

    def current(self, bit):
        return self.average_a + (bit - 0.5) * self.peak_to_peak_a

    def segments(self):
        """The settling period and the judged periods, in time order."""
        unit = self.unit_interval_s
        settling = Segment("settling", self.settling_start_s, tuple(int(bit) for bit in prbs7(127 * self.settling_periods)),
                           self.average_a, self.peak_to_peak_a, unit)
        judged = Segment("judged", self.data_start_s, tuple(int(bit) for bit in self.bits), self.average_a,
                         self.peak_to_peak_a, unit)
        return [settling, judged]

    def breakpoints(self):
        """(time, current) corners of the photocurrent, dark from time zero."""
        start = [(0.0, 0.0), (self.light_on_s, 0.0), (self.light_on_s + 1e-9, self.average_a)]
        return start + data_breakpoints(self.segments(), self.average_a, self.average_a, self.edge_s)


@dataclasses.dataclass(frozen=True)
class RunStimulus:
    """A whole PRBS7 period, 72 ones, a stretch of PRBS7, 72 zeros and another stretch, at one average and swing.

    The period is the reference eye of both runs. The two stretches follow each other in the sequence, and the
    period starts where the digits either side of each run differ from it, so that every run is exactly 72 long.
    """
    name: str
    data_start_s: float
    average_a: float
    peak_to_peak_a: float
    after_bits: int
    # a 2 ns step from the dark at light_on_s, or the average from time zero when it is None
    light_on_s: float | None = None
    unit_interval_s: float = 0.8e-9
    edge_s: float = 80e-12
    step_edge_s: float = 2e-9

    @property
    def phase(self):
        """Index in the PRBS7 period of the reference period's first digit."""
        period, after = prbs7(127), self.after_bits
        for first in range(127):
            if (period[first - 1] == 0 and period[first] == 0
                    and period[(first + after - 1) % 127] == 1 and period[(first + after) % 127] == 1):
                return first
        raise ValueError(f"no phase of PRBS7 keeps both runs at {RUN_DIGITS} with {after} digits after each")

    def segments(self):
        period, unit, after = tuple(int(bit) for bit in prbs7(127)), self.unit_interval_s, self.after_bits
        sequence = (period * 3)[self.phase:]

        def following(previous, name, bits):
            return Segment(name, previous.end_s, bits, self.average_a, self.peak_to_peak_a, unit, "prbs")

        reference = Segment("prbs", self.data_start_s, sequence[:127], self.average_a, self.peak_to_peak_a, unit)
        ones = following(reference, "ones", (1,) * RUN_DIGITS + sequence[:after])
        zeros = following(ones, "zeros", (0,) * RUN_DIGITS + sequence[after:2 * after])
        return [reference, ones, zeros]

    @property
    def end_s(self):
        return self.segments()[-1].end_s

    def breakpoints(self):
        """(time, current) corners of the photocurrent from time zero."""
        if self.light_on_s is None:
            start = [(0.0, self.average_a)]
        elif self.light_on_s + self.step_edge_s < self.data_start_s:
            start = [(0.0, 0.0), (self.light_on_s, 0.0), (self.light_on_s + self.step_edge_s, self.average_a)]
        else:
            raise ValueError("the data must start after the light step")
        return start + data_breakpoints(self.segments(), self.average_a, self.average_a, self.edge_s)


# 30 ns without data after the operating point, to check it against the transient
DROOP = RunStimulus("droop_photocurrent", data_start_s=30e-9, average_a=200e-6, peak_to_peak_a=100e-6,
                    after_bits=48)
# the step comes after done (near 9.14 us), and the data once the step's acquisition has settled
LINK_400 = RunStimulus("link_400_photocurrent", data_start_s=11.0e-6, average_a=200e-6, peak_to_peak_a=400e-6,
                       after_bits=100, light_on_s=9.5e-6)
STIMULI = {STIMULUS_FILE: LinkStimulus(), BENCHES / "droop_stimulus.spice": DROOP,
           BENCHES / "link_400_stimulus.spice": LINK_400}


def stimulus_text(stimulus):
    unit = f"{stimulus.unit_interval_s * 1e9:g} ns a bit"
    if isinstance(stimulus, RunStimulus):
        name = stimulus.name
        summary = (f"* PRBS7 from {stimulus.data_start_s * 1e6:.4f} us at {unit}, {stimulus.peak_to_peak_a * 1e6:g} uA "
                   f"peak to peak around {stimulus.average_a * 1e6:g} uA, with runs of {RUN_DIGITS} ones and zeros, "
                   f"data until {stimulus.end_s * 1e6:.4f} us")
    else:
        name = "link_photocurrent"
        summary = (f"* PRBS7 from {stimulus.settling_start_s * 1e6:.4f} us at {unit}, judged from "
                   f"{stimulus.data_start_s * 1e6:g} us, data until {stimulus.end_s * 1e6:.4f} us")
    lines = [f"* generated by model/prbs.py from {type(stimulus).__name__}; do not edit", summary,
             f".subckt {name} pd vss",
             "ipd pd vss pwl("]
    # ten significant digits resolve 0.01 ps at 12 us, so every 80 ps edge keeps its length
    lines += [f"+ {time:.9e} {current:.5e}" for time, current in stimulus.breakpoints()]
    lines += ["+ )", f".ends {name}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for path, stimulus in STIMULI.items():
        path.write_text(stimulus_text(stimulus))
    sys.exit(0)
