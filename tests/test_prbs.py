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


def test_photocurrent_levels_and_edges():
    stimulus = prbs.LinkStimulus()
    points = stimulus.breakpoints()
    currents = {round(current * 1e6, 6) for _, current in points}
    assert currents == {0.0, 50.0, 100.0, 150.0, 200.0, 250.0, 400.0}
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("path, extended", [(prbs.STIMULUS_FILE, False), (prbs.SEGMENTS_FILE, True)])
def test_committed_stimulus_is_current(path, extended):
    assert path.read_text() == prbs.stimulus_text(prbs.LinkStimulus(extended=extended))


def written_points(text):
    body = text[text.index("pwl(") + 4:text.index("+ )")]
    pairs = [line.split() for line in body.splitlines() if line.startswith("+")]
    return [(float(time), float(current)) for _, time, current in pairs]


def shortest_edge(points):
    return min(later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1])


@pytest.mark.parametrize("path, extended", [(prbs.STIMULUS_FILE, False), (prbs.SEGMENTS_FILE, True)])
def test_written_stimulus_keeps_every_edge_at_80_ps(path, extended):
    points = written_points(path.read_text())
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert shortest_edge(points) >= 80e-12 * (1 - 1e-6)
    assert len(points) == len(prbs.LinkStimulus(extended=extended).breakpoints())


def test_judged_stimulus_ends_at_the_average_after_its_periods():
    stimulus = prbs.LinkStimulus(extended=False)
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


def test_segments_follow_each_other_and_carry_their_runs():
    stimulus = prbs.LinkStimulus()
    segments = {segment.name: segment for segment in stimulus.segments()}
    assert segments["judged"].start_s == stimulus.data_start_s
    assert segments["ones_50"].start_s == pytest.approx(stimulus.data_end_s, abs=1e-15)
    assert segments["prbs_200"].start_s == pytest.approx(stimulus.step_s + 2e-9 + 1.2e-6, abs=1e-15)
    for average in (50, 200):
        ones, zeros = ("".join(map(str, segments[f"{kind}_{average}"].bits)) for kind in ("ones", "zeros"))
        assert ones.startswith("1" * 72) and ones[72] == "0" and "0" * 72 not in ones
        assert zeros.startswith("0" * 72) and zeros[72] == "1" and "1" * 72 not in zeros
        assert ones.endswith("1") and "1" * 73 not in ones + zeros
    assert segments["large_400"].peak_to_peak_a == 400e-6
    assert {segments[name].average_a for name in ("prbs_200", "ones_200", "zeros_200", "large_400")} == {200e-6}


def test_step_is_a_2_ns_ramp_to_200_ua_held_without_data():
    stimulus = prbs.LinkStimulus()
    times, currents = map(np.array, zip(*stimulus.breakpoints()))
    inside = (times > stimulus.step_s - 1e-12) & (times < stimulus.hold_end_s - stimulus.edge_s)
    assert list(currents[inside]) == [50e-6, 200e-6]
    assert np.diff(times[inside])[0] == pytest.approx(2e-9, rel=1e-6)
