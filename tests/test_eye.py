import numpy as np
import pytest

from model import eye
from model.records import RecordError
from model.prbs import LinkStimulus

STIMULUS = LinkStimulus()


def waveform(levels, delay=1.3e-9, offset=0.0, drift=None, step=10e-12):
    """Differential output for given per-bit levels, with linear 100 ps transitions after a delay."""
    unit = STIMULUS.unit_interval_s
    time = np.arange(STIMULUS.data_start_s - 20e-9, STIMULUS.data_end_s + 20e-9, step)
    edges = STIMULUS.data_start_s + delay + np.arange(len(levels)) * unit
    voltage = np.zeros_like(time)
    for index, level in enumerate(levels):
        previous = levels[index - 1] if index else 0.0
        ramp = np.clip((time - edges[index]) / 100e-12, 0, 1)
        inside = time >= edges[index]
        voltage[inside] = (previous + (level - previous) * ramp)[inside]
    voltage += offset
    if drift is not None:
        voltage += drift(time)
    return time, voltage


def nrz(amplitude):
    return np.where(STIMULUS.bits == 1, amplitude, -amplitude).astype(float)


def write(path, time, voltage):
    np.savetxt(path, np.column_stack([time, voltage]), header="time vdiff", comments="")
    return path


def test_clean_eye_is_twice_the_amplitude():
    result = eye.measure(*waveform(nrz(0.040)))
    assert result.opening_v == pytest.approx(0.080, abs=0.5e-3)
    assert result.errors == 0


def test_latency_is_found():
    result = eye.measure(*waveform(nrz(0.040), delay=2.1e-9))
    assert 2.1e-9 < result.delay_s < 2.1e-9 + 0.8e-9
    assert result.opening_v == pytest.approx(0.080, abs=0.5e-3)


def test_inverted_output_fails_every_bit():
    result = eye.measure(*waveform(-nrz(0.040)))
    assert result.opening_v == pytest.approx(-0.080, abs=0.5e-3)
    assert result.errors > len(STIMULUS.bits) // 3


def test_offset_keeps_the_opening_and_costs_bits_past_half_the_eye():
    small = eye.measure(*waveform(nrz(0.040), offset=0.010))
    assert small.opening_v == pytest.approx(0.080, abs=0.5e-3)
    assert small.errors == 0
    large = eye.measure(*waveform(nrz(0.040), offset=0.050))
    assert large.errors == int(np.sum(STIMULUS.bits == 0))


@pytest.mark.parametrize("weak_one, weak_zero", [(10, 200), (200, 10)])
def test_worst_bits_set_the_opening_in_either_period(weak_one, weak_zero):
    levels = nrz(0.050)
    ones = np.flatnonzero(STIMULUS.bits == 1)
    zeros = np.flatnonzero(STIMULUS.bits == 0)
    one = ones[np.argmin(np.abs(ones - weak_one))]
    zero = zeros[np.argmin(np.abs(zeros - weak_zero))]
    levels[one], levels[zero] = 0.030, -0.025
    result = eye.measure(*waveform(levels))
    assert result.opening_v == pytest.approx(0.055, abs=1e-3)


def test_unequal_openings_pick_the_smaller_side():
    levels = np.where(STIMULUS.bits == 1, 0.060, -0.020)
    result = eye.measure(*waveform(levels))
    assert result.opening_v == pytest.approx(0.080, abs=0.5e-3)
    assert result.errors == 0


def test_decaying_baseline_is_rejected():
    def decay(time):
        return 0.008 * np.exp(-(time - STIMULUS.data_start_s) / 0.1e-6)

    with pytest.raises(RecordError, match="baseline"):
        eye.measure(*waveform(nrz(0.040), drift=decay))


def test_short_record_is_rejected():
    time, voltage = waveform(nrz(0.040))
    keep = time < STIMULUS.data_end_s - 50e-9
    with pytest.raises(RecordError):
        eye.measure(time[keep], voltage[keep])


def test_command_prints_the_judged_figures_alone(tmp_path, capsys):
    path = write(tmp_path / "link.txt", *waveform(nrz(0.040)))
    assert eye.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_mv"]) == pytest.approx(80, abs=0.5)
    assert printed["errors"] == "0"


def test_missing_record_fails(tmp_path):
    assert eye.main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("text", [
    "time vdiff\n1.0e-9 0.01\n2.0e-9 oops\n",
    "time vdiff\n1.0e-9 0.01 0.02\n2.0e-9 0.01 0.02\n",
    "",
    "time vdiff\n1e-9 nan\n2e-9 0\n",
    "time other\n1e-9 0\n2e-9 0\n",
    "1e-9 0\n2e-9 0\n3e-9 0\n",
    "time vdiff\n2e-9 0\n1e-9 0\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "link.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        eye.read_record(path)
    assert eye.main([str(path)]) == 1


def square_segments(time, segments, levels, delay=0.5e-9):
    voltage = np.zeros_like(time)
    for segment in segments:
        for index, bit in enumerate(segment.bits):
            start = segment.start_s + delay + index * segment.unit_interval_s
            voltage[(time >= start) & (time < start + segment.unit_interval_s)] = levels[segment.name][bit]
    return voltage


def test_segments_take_their_reference_phase_and_pool():
    from model.prbs import DROOP
    segments = DROOP.segments()
    time = np.arange(0, DROOP.end_s + 10e-9, 10e-12)
    levels = {"prbs": (-0.04, 0.04), "ones": (-0.04, 0.03), "zeros": (-0.02, 0.04)}
    results = eye.measure_segments(time, square_segments(time, segments, levels), segments)
    assert {result.delay_s for result in results.values()} == {results["prbs"].delay_s}
    assert 0.5e-9 < results["prbs"].delay_s < 1.3e-9
    assert eye.pooled([results["prbs"]]) == (pytest.approx(0.08), 0)
    assert eye.pooled([results["prbs"], results["ones"]])[0] == pytest.approx(0.07)
    assert eye.pooled([results["zeros"], results["ones"]])[0] == pytest.approx(0.05)


def test_segments_with_a_missing_reference_or_record_fail():
    from model.prbs import DROOP
    segments = DROOP.segments()
    time = np.arange(0, DROOP.end_s + 10e-9, 10e-12)
    voltage = square_segments(time, segments, {name: (-0.04, 0.04) for name in ("prbs", "ones", "zeros")})
    with pytest.raises(RecordError, match="refers"):
        eye.measure_segments(time, voltage, segments[1:])
    keep = time < DROOP.end_s
    with pytest.raises(RecordError):
        eye.measure_segments(time[keep], voltage[keep], segments)
