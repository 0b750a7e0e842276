import numpy as np
import pytest

from model import calibration
from model.records import RecordError

SUPPLY = 1.8
CYCLE = 40e-9
RELEASE = 1.5e-6


def record(untrimmed, trimmed, lit, returned=0.002, code=37, strobes=6, done=True, step=2e-9,
           steps=(9.5e-6, 13.5e-6)):
    """A calibration run with the search's timing: strobe after 139 + 10 k cycles, done after 191."""
    time = np.arange(0, 17.5e-6, step)
    table = {"time": time}
    table["rst_n"] = np.where(time > RELEASE, SUPPLY, 0.0)
    strobe = np.zeros_like(time)
    starts = [RELEASE + (138.5 + 10 * bit) * CYCLE for bit in range(strobes)]
    for start in starts:
        strobe[(time > start) & (time < start + CYCLE)] = SUPPLY
    table["strobe"] = strobe
    finish = RELEASE + 190.5 * CYCLE
    table["done"] = np.where((time > finish) & done, SUPPLY, 0.0)
    for bit in range(6):
        table[f"trim{bit}"] = np.where(time > finish, SUPPLY * ((code >> bit) & 1), SUPPLY * (bit == 5))
    up, down = steps
    table["light"] = np.where((time > up) & (time < down), 0.2, 0.0)
    table["vdiff"] = np.select([time < starts[0], time < up, time < down], [untrimmed, trimmed, lit], returned)
    table["vdiff"][(time >= starts[0] + CYCLE) & (time < finish)] = 0.1
    return table, finish


def test_figures_of_a_clean_run():
    table, finish = record(0.030, 0.004, 0.005, 0.007)
    figures = calibration.measure(table, SUPPLY)
    assert figures["offset_untrimmed_mv"] == pytest.approx(30, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(4, abs=0.01)
    assert figures["offset_light_mv"] == pytest.approx(5, abs=0.01)
    assert figures["offset_dark_return_mv"] == pytest.approx(7, abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(190.5 * CYCLE * 1e6, abs=0.01)
    assert figures["code"] == 37
    assert figures["code_headroom"] == 26


def test_large_negative_offsets_are_magnitudes():
    table, _ = record(-0.040, -0.020, -0.018, -0.025)
    figures = calibration.measure(table, SUPPLY)
    assert figures["offset_mv"] == pytest.approx(20, abs=0.01)
    assert figures["offset_signed_mv"] == pytest.approx(-20, abs=0.01)
    assert figures["offset_untrimmed_mv"] == pytest.approx(40, abs=0.01)
    assert figures["offset_light_mv"] == pytest.approx(18, abs=0.01)
    assert figures["offset_dark_return_mv"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("lit, returned", [(0.034, 0.001), (0.001, 0.034)])
def test_light_and_return_windows_are_not_exchanged(lit, returned):
    figures = calibration.measure(record(0.01, 0.001, lit, returned)[0], SUPPLY)
    assert figures["offset_light_mv"] == pytest.approx(lit * 1e3, abs=0.01)
    assert figures["offset_dark_return_mv"] == pytest.approx(returned * 1e3, abs=0.01)


@pytest.mark.parametrize("steps", [(6e-6, 13.5e-6), (9.5e-6, 18e-6), (13.5e-6, 9.5e-6)])
def test_light_steps_out_of_place_fail(steps):
    table, _ = record(0.01, 0.001, 0.001, steps=steps)
    with pytest.raises(RecordError, match="light"):
        calibration.measure(table, SUPPLY)


@pytest.mark.parametrize("code, headroom", [(0, 0), (63, 0), (1, 1), (62, 1), (32, 31)])
def test_code_at_either_end_has_no_headroom(code, headroom):
    table, _ = record(0.01, 0.001, 0.001, code=code)
    assert calibration.measure(table, SUPPLY)["code_headroom"] == headroom


def test_run_without_done_fails():
    table, _ = record(0.01, 0.001, 0.001, done=False)
    with pytest.raises(RecordError, match="done"):
        calibration.measure(table, SUPPLY)


def test_run_with_missing_strobes_fails():
    table, _ = record(0.01, 0.001, 0.001, strobes=5)
    with pytest.raises(RecordError, match="strobes"):
        calibration.measure(table, SUPPLY)


def test_command_on_missing_and_garbled_records(tmp_path, capsys):
    assert calibration.main([str(tmp_path / "absent.txt"), "--supply", "1.8"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vdiff\n0 0\n1 x\n")
    assert calibration.main([str(garbled), "--supply", "1.8"]) == 1


def test_command_prints_every_figure(tmp_path, capsys):
    table, _ = record(-0.030, 0.004, 0.005)
    names = list(calibration.COLUMNS)
    path = tmp_path / "calibration.txt"
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    assert calibration.main([str(path), "--supply", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(4, abs=0.01)
    assert float(printed["offset_untrimmed_mv"]) == pytest.approx(30, abs=0.01)
