import numpy as np
import pytest

from model import adapt
from model.records import RecordError

SUPPLY = 1.8


def record(pulses, step_s=2e-9, end=None):
    """A step output high over each (start, stop) pulse, with 1 ns edges."""
    stimulus = adapt.AdaptStimulus()
    time = np.arange(0, end or stimulus.end_s, step_s)
    step = np.zeros_like(time)
    for start, stop in pulses:
        step[(time >= start) & (time < stop)] = SUPPLY
    return {"time": time, "supply": np.full_like(time, SUPPLY), "step": step,
            "average": np.full_like(time, 1e-3)}


def case_pulses(delay=0.1e-6, width=0.5e-6):
    return [(start + delay, start + delay + width) for start, _ in adapt.AdaptStimulus().steps]


def test_every_step_caught_with_its_delay():
    figures = adapt.measure(record(case_pulses()))
    assert figures["step_triggers"] == 3 == figures["step_cases"]
    assert figures["data_triggers"] == 0
    assert figures["delay_0_to_50ua_us"] == pytest.approx(0.1, abs=0.005)
    assert figures["delay_200_to_0ua_us"] == pytest.approx(0.1, abs=0.005)
    assert figures["high_0_to_200ua_us"] == pytest.approx(0.5, abs=0.005)


def test_trip_level_is_the_average_at_the_rise():
    stimulus = adapt.AdaptStimulus()
    table = record(case_pulses())
    time = table["time"]
    for (start, level), sign in zip(stimulus.steps, (1, 1, -1)):
        inside = (time >= start) & (time < start + stimulus.window_s)
        table["average"][inside] = sign * 20e-3 * (time[inside] - start) / 1e-6
    figures = adapt.measure(table)
    assert figures["trip_0_to_50ua_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["trip_200_to_0ua_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["peak_0_to_200ua_mv"] == pytest.approx(20.0, abs=0.05)


def test_rise_during_data_is_counted_and_a_missed_step_is_not():
    stimulus = adapt.AdaptStimulus()
    data_start = stimulus.data[1][0]
    pulses = case_pulses()[:2] + [(data_start + 0.3e-6, data_start + 0.4e-6)]
    figures = adapt.measure(record(pulses))
    assert figures["data_triggers"] == 1
    assert figures["step_triggers"] == 2
    assert figures["delay_200_to_0ua_us"] == pytest.approx(1.0)


def test_step_already_high_does_not_count():
    start = adapt.AdaptStimulus().steps[0][0]
    pulses = [(start - 0.2e-6, start + 0.3e-6)] + case_pulses()[1:]
    assert adapt.measure(record(pulses))["step_triggers"] == 2


def test_rise_while_acquiring_is_ignored():
    start, stop = adapt.AdaptStimulus().acquire[1]
    figures = adapt.measure(record(case_pulses() + [(start + 0.5e-6, start + 0.6e-6)]))
    assert figures["data_triggers"] == 0 and figures["idle_triggers"] == 0


def test_short_record_fails():
    with pytest.raises(RecordError):
        adapt.measure(record(case_pulses(), end=20e-6))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "adapt.txt"
    path.write_text("time supply\n0 1.8\n1e-9 1.8\n2e-9 1.8\n")
    assert adapt.main([str(path)]) == 1


def test_light_levels_and_order():
    stimulus = adapt.AdaptStimulus()
    points = stimulus.light()
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    currents = {round(current * 1e6, 6) for _, current in points}
    assert currents == {0.0, 50.0, 100.0, 150.0, 200.0, 250.0}
    assert stimulus.bits.sum() == 8 * 64 + 72


def test_committed_stimulus_is_current():
    assert adapt.STIMULUS_FILE.read_text() == adapt.stimulus_text()
