"""PRBS7 photocurrent of the link testbench, and the include file that carries it.

Running this module rewrites benches/link_stimulus.spice, the judged periods alone for the sign-off
testbench link, and benches/link_segments_stimulus.spice, which goes on with the runs, the light step and the
400 uA data for the longer testbench link_segments. Both are committed.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

STIMULUS_FILE = Path(__file__).resolve().parent.parent / "benches" / "link_stimulus.spice"
SEGMENTS_FILE = STIMULUS_FILE.with_name("link_segments_stimulus.spice")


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


RUN_DIGITS = 72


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


def run_patterns():
    """72 ones and a PRBS7 period, then 72 zeros and another period. The period after the ones is rotated to
    begin after its own seven ones, so that it opens with a zero and closes with ones, and each run is 72 long."""
    period = tuple(int(bit) for bit in prbs7(127))
    return (1,) * RUN_DIGITS + period[7:] + period[:7], (0,) * RUN_DIGITS + period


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
    # after the judged periods: the runs at 50 uA, a step to 200 uA held without data, then the same at 200 uA
    step_s: float = 12.85e-6
    step_edge_s: float = 2e-9
    step_average_a: float = 200e-6
    hold_s: float = 1.2e-6
    large_peak_to_peak_a: float = 400e-6
    # with extended false the record ends after the judged periods, as the sign-off testbench link runs it
    extended: bool = True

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
    def hold_end_s(self):
        return self.step_s + self.step_edge_s + self.hold_s

    def current(self, bit):
        return self.average_a + (bit - 0.5) * self.peak_to_peak_a

    def segments(self):
        """Every stretch of data in time order, the settling and judged periods first."""
        unit, period = self.unit_interval_s, tuple(int(bit) for bit in prbs7(127))

        def after(previous, name, bits, average, swing, reference=""):
            return Segment(name, previous.end_s, bits, average, swing, unit, reference)

        settling = Segment("settling", self.settling_start_s, tuple(int(bit) for bit in prbs7(127 * self.settling_periods)),
                           self.average_a, self.peak_to_peak_a, unit)
        judged = after(settling, "judged", tuple(int(bit) for bit in self.bits), self.average_a, self.peak_to_peak_a)
        if not self.extended:
            return [settling, judged]
        ones, zeros = run_patterns()
        ones_low = after(judged, "ones_50", ones, self.average_a, self.peak_to_peak_a, "judged")
        zeros_low = after(ones_low, "zeros_50", zeros, self.average_a, self.peak_to_peak_a, "judged")
        if zeros_low.end_s + self.edge_s >= self.step_s:
            raise ValueError("the light step must come after the runs at the first average")
        # no settling period here, because PRBS7 holds almost no energy near the tracking corner, and after the
        # 1.2 us hold only the judged periods at 50 uA are held to the wander limit
        prbs_high = Segment("prbs_200", self.hold_end_s, period, self.step_average_a, self.peak_to_peak_a, unit)
        ones_high = after(prbs_high, "ones_200", ones, self.step_average_a, self.peak_to_peak_a, "prbs_200")
        zeros_high = after(ones_high, "zeros_200", zeros, self.step_average_a, self.peak_to_peak_a, "prbs_200")
        large = after(zeros_high, "large_400", period, self.step_average_a, self.large_peak_to_peak_a)
        return [settling, judged, ones_low, zeros_low, prbs_high, ones_high, zeros_high, large]

    @property
    def end_s(self):
        return self.segments()[-1].end_s

    def breakpoints(self):
        """(time, current) corners of the photocurrent, dark from time zero."""
        points = [(0.0, 0.0), (self.light_on_s, 0.0), (self.light_on_s + 1e-9, self.average_a)]
        level = self.average_a

        def move(centre, target, edge):
            nonlocal level
            if target != level:
                points.extend([(centre - edge / 2, level), (centre + edge / 2, target)])
                level = target

        segments = self.segments()
        for index, segment in enumerate(segments):
            for number, bit in enumerate(segment.bits):
                move(segment.start_s + number * self.unit_interval_s, segment.current(bit), self.edge_s)
            following = segments[index + 1].start_s if index + 1 < len(segments) else None
            if following is None or following > segment.end_s + 1e-15:
                move(segment.end_s, segment.average_a, self.edge_s)
            if segment.name == "zeros_50":
                move(self.step_s + self.step_edge_s / 2, self.step_average_a, self.step_edge_s)
        return points


def stimulus_text(stimulus=LinkStimulus(extended=False)):
    name = "link_segments_photocurrent" if stimulus.extended else "link_photocurrent"
    lines = ["* generated by model/prbs.py from LinkStimulus; do not edit",
             f"* PRBS7 from {stimulus.settling_start_s * 1e6:.4f} us at {stimulus.unit_interval_s * 1e9:g} ns a bit, "
             f"judged from {stimulus.data_start_s * 1e6:g} us, data until {stimulus.end_s * 1e6:.4f} us",
             f".subckt {name} pd vss",
             "ipd pd vss pwl("]
    # ten significant digits resolve 0.01 ps at 12 us, so every 80 ps edge keeps its length
    lines += [f"+ {time:.9e} {current:.5e}" for time, current in stimulus.breakpoints()]
    lines += ["+ )", f".ends {name}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    STIMULUS_FILE.write_text(stimulus_text(LinkStimulus(extended=False)))
    SEGMENTS_FILE.write_text(stimulus_text(LinkStimulus(extended=True)))
    sys.exit(0)
