import numpy as np
import pytest

from model import prbs


def test_prbs7_starts_as_the_standard_sequence():
    assert "".join(map(str, prbs.prbs7(21))) == "111111100000010000011"


def test_prbs7_has_period_127_and_64_ones():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert len({tuple(bits[index:index + 7]) for index in range(127)}) == 127


@pytest.mark.parametrize("stimulus, currents", [(prbs.LinkStimulus(), {0, 50, 100}),
                                                (prbs.DROOP, {150, 200, 250}),
                                                (prbs.LINK_400, {0, 200, 400})])
def test_photocurrent_levels_and_edges(stimulus, currents):
    points = stimulus.breakpoints()
    assert {round(current * 1e6, 6) for _, current in points} == currents
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("path", prbs.STIMULI)
def test_committed_stimulus_is_current(path):
    assert path.read_text() == prbs.stimulus_text(prbs.STIMULI[path])


def written_points(text):
    body = text[text.index("pwl(") + 4:text.index("+ )")]
    pairs = [line.split() for line in body.splitlines() if line.startswith("+")]
    return [(float(time), float(current)) for _, time, current in pairs]


def shortest_edge(points):
    return min(later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1])


@pytest.mark.parametrize("path", prbs.STIMULI)
def test_written_stimulus_keeps_every_edge_at_80_ps(path):
    points = written_points(path.read_text())
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert shortest_edge(points) >= 80e-12 * (1 - 1e-6)
    assert len(points) == len(prbs.STIMULI[path].breakpoints())


def test_judged_stimulus_ends_at_the_average_after_its_periods():
    stimulus = prbs.LinkStimulus()
    points = stimulus.breakpoints()
    assert [segment.name for segment in stimulus.segments()] == ["settling", "judged"]
    assert points[-1][1] == stimulus.average_a
    assert points[-1][0] == pytest.approx(stimulus.data_end_s + stimulus.edge_s / 2, abs=1e-15)


def test_edge_check_sees_a_rounded_edge():
    rounded = "ipd pd vss pwl(\n+ 1.23000e-05 5.00000e-05\n+ 1.23000e-05 1.00000e-04\n+ 1.23056e-05 1.00000e-04\n+ )\n"
    assert shortest_edge(written_points(rounded)) == 0


def test_settling_period_comes_before_the_judged_data():
    settled = prbs.LinkStimulus()
    bare = prbs.LinkStimulus(settling_periods=0)
    first_change = min(time for time, current in settled.breakpoints() if time > settled.light_on_s + 1e-9)
    assert abs(first_change - (settled.data_start_s - 127 * settled.unit_interval_s - settled.edge_s / 2)) < 1e-15
    bare_change = min(time for time, current in bare.breakpoints() if time > bare.light_on_s + 1e-9)
    assert bare_change > bare.data_start_s - bare.edge_s
    centres = settled.data_start_s + (np.arange(len(settled.bits)) + 0.5) * settled.unit_interval_s
    levels = [np.interp(centres, *zip(*stimulus.breakpoints())) for stimulus in (settled, bare)]
    assert np.array_equal(levels[0], levels[1])
    assert np.array_equal(levels[0], [settled.current(bit) for bit in settled.bits])


def bit_levels(stimulus):
    """The current at the middle of every bit of every segment, read back from the breakpoints."""
    segments = stimulus.segments()
    centres = np.concatenate([segment.start_s + (np.arange(len(segment.bits)) + 0.5) * segment.unit_interval_s
                              for segment in segments])
    return np.interp(centres, *zip(*stimulus.breakpoints())), np.concatenate([segment.bits for segment in segments])


def longest_runs(bits):
    """Length of the longest run of ones and of zeros."""
    longest, count = {0: 0, 1: 0}, 0
    for index, bit in enumerate(bits):
        count = count + 1 if index and bits[index - 1] == bit else 1
        longest[bit] = max(longest[bit], count)
    return longest[1], longest[0]


def test_longest_runs_known_answer():
    assert longest_runs([1, 1, 0, 0, 0, 1]) == (2, 3)
    assert longest_runs([0, 1, 1, 1, 0]) == (3, 1)


@pytest.mark.parametrize("stimulus", [prbs.DROOP, prbs.LINK_400])
def test_run_stimulus_holds_a_period_and_one_run_of_72_of_each_digit(stimulus):
    segments = {segment.name: segment for segment in stimulus.segments()}
    assert list(segments) == ["prbs", "ones", "zeros"]
    reference = np.array(segments["prbs"].bits)
    assert len(reference) == 127 and reference.sum() == 64
    assert len({tuple(np.roll(reference, -index)[:7]) for index in range(127)}) == 127
    levels, bits = bit_levels(stimulus)
    assert longest_runs(bits) == (72, 72)
    assert segments["ones"].bits[:73] == (1,) * 72 + (0,)
    assert segments["zeros"].bits[:73] == (0,) * 72 + (1,)
    assert bits[126] == 0 and bits[127 + 72 + stimulus.after_bits - 1] == 1
    assert levels == pytest.approx([stimulus.average_a + (bit - 0.5) * stimulus.peak_to_peak_a for bit in bits])
    assert all(segment.reference == "prbs" for segment in (segments["ones"], segments["zeros"]))


def test_droop_stimulus_starts_at_200_ua_and_stays_under_0_3_us():
    points = prbs.DROOP.breakpoints()
    assert points[0] == (0.0, 200e-6)
    first_change = next(time for time, current in points if current != 200e-6)
    assert first_change > 25e-9
    assert prbs.DROOP.end_s - prbs.DROOP.data_start_s < 0.3e-6
    assert points[-1][1] == 200e-6


def test_link_400_steps_from_the_dark_and_sends_under_0_4_us():
    stimulus = prbs.LINK_400
    points = stimulus.breakpoints()
    assert points[:3] == [(0.0, 0.0), (9.5e-6, 0.0), (9.502e-6, 200e-6)]
    assert stimulus.data_start_s - stimulus.light_on_s == pytest.approx(1.5e-6)
    assert stimulus.end_s - stimulus.data_start_s < 0.4e-6
    assert {round(current * 1e6) for _, current in points[3:]} == {0, 200, 400}


def test_data_before_the_step_fails():
    early = prbs.RunStimulus("early", data_start_s=9.501e-6, average_a=200e-6, peak_to_peak_a=400e-6,
                             after_bits=100, light_on_s=9.5e-6)
    with pytest.raises(ValueError):
        early.breakpoints()
