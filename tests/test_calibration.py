import numpy as np
import pytest

from model import calibration
from model.records import RecordError, read_table

SUPPLY = 1.8
CYCLE = 40e-9
RELEASE = 1.5e-6


ACQUIRE_FALL = RELEASE + 98.5 * CYCLE
WINDOW = 12 * CYCLE
WINDOW_DELAY = 0.3e-6
VREF = 1.2
CONTROL = 0.9


def record(untrimmed, trimmed, lit, returned=0.002, code=37, strobes=6, done=True, step=2e-9,
           steps=(9.5e-6, 13.5e-6), moves=(0.0, 0.0), control_move=0.0, windows=(1, 1), tau=0.1e-6,
           acquire_rise=RELEASE + 2.5 * CYCLE, acquire_fall=ACQUIRE_FALL):
    """A calibration run with the search's timing: strobe after 139 + 10 k cycles, done after 191. tia - vref
    moves by moves[0] when acquire falls and by moves[1] 1 us later, the control node by control_move; each light
    step opens its count of windows 0.3 us apart, and the outputs settle at 200 uA from 50 mV with tau."""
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
    lit_dwell = (time >= up) & (time < down)
    table["vdiff"][lit_dwell] += 0.050 * np.exp(-(time[lit_dwell] - up) / tau)

    acquire = np.where((time > acquire_rise) & (time < acquire_fall), SUPPLY, 0.0)
    for light_step, count in zip(steps, windows):
        for index in range(count):
            opens = light_step + WINDOW_DELAY * (index + 1) + WINDOW * index
            acquire[(time > opens) & (time < opens + WINDOW)] = SUPPLY
    table["acquire"] = acquire
    table["vref"] = np.full_like(time, VREF)
    table["tia"] = (VREF + 0.0003 + np.where(time > acquire_fall, moves[0], 0.0)
                    + np.where(time > acquire_fall + 1e-6, moves[1], 0.0))
    table["control"] = CONTROL + np.where(time > acquire_fall, control_move, 0.0)
    return table, finish


def write_record(path, table, names=calibration.COLUMNS):
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    return path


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
    table, _ = record(-0.030, 0.004, 0.005, moves=(0.0012, 0.0), control_move=0.003)
    path = write_record(tmp_path / "calibration.txt", table)
    assert calibration.main([str(path), "--supply", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(4, abs=0.01)
    assert float(printed["offset_untrimmed_mv"]) == pytest.approx(30, abs=0.01)
    assert float(printed["state_step_mv"]) == pytest.approx(1.2, abs=0.01)
    assert float(printed["control_step_mv"]) == pytest.approx(3, abs=0.01)
    assert printed["windows_per_step"] == "1"
    assert float(printed["acquisition_us"]) == pytest.approx(0.1 * np.log(25), abs=0.003)


@pytest.mark.parametrize("missing", ["tia", "vref", "control", "acquire"])
def test_record_without_a_new_column_fails(tmp_path, missing):
    table, _ = record(0.01, 0.001, 0.001)
    names = [name for name in calibration.COLUMNS if name != missing]
    path = write_record(tmp_path / "calibration.txt", table, names)
    assert calibration.main([str(path), "--supply", "1.8"]) == 1
    with pytest.raises(RecordError, match=missing):
        read_table(path, calibration.COLUMNS)


# change of state

@pytest.mark.parametrize("move, control", [(0.0015, 0.004), (-0.0015, -0.004), (0.0005, 0.0)])
def test_state_step_at_the_fall_of_acquire(move, control):
    figures = calibration.measure(record(0.01, 0.001, 0.001, moves=(move, 0.0), control_move=control)[0], SUPPLY)
    assert figures["state_step_mv"] == pytest.approx(abs(move) * 1e3, abs=0.01)
    assert figures["control_step_mv"] == pytest.approx(abs(control) * 1e3, abs=0.01)


@pytest.mark.parametrize("moves, largest", [((0.001, -0.003), 0.002), ((-0.002, 0.0025), 0.002),
                                            ((0.0005, 0.002), 0.0025)])
def test_state_step_is_the_largest_move_in_either_order(moves, largest):
    figures = calibration.measure(record(0.01, 0.001, 0.001, moves=moves)[0], SUPPLY)
    assert figures["state_step_mv"] == pytest.approx(largest * 1e3, abs=0.01)


def test_move_more_than_2_us_after_the_fall_is_not_counted():
    table, _ = record(0.01, 0.001, 0.001, moves=(0.0004, 0.0))
    table["tia"][table["time"] > ACQUIRE_FALL + 2.2e-6] += 0.005
    assert calibration.measure(table, SUPPLY)["state_step_mv"] == pytest.approx(0.4, abs=0.01)


def test_acquire_with_swapped_edges_fails():
    table, _ = record(0.01, 0.001, 0.001)
    # low from its rise until its fall and high around them, as an inverted pin would be
    inside = (table["time"] > RELEASE + 2.5 * CYCLE) & (table["time"] < ACQUIRE_FALL)
    table["acquire"] = np.where(inside | (table["time"] <= RELEASE + 2.5 * CYCLE) & (table["time"] > RELEASE),
                                0.0, SUPPLY)
    with pytest.raises(RecordError, match="acquire"):
        calibration.measure(table, SUPPLY)


def test_acquire_falling_after_the_first_strobe_fails():
    table, _ = record(0.01, 0.001, 0.001, acquire_fall=RELEASE + 145 * CYCLE)
    with pytest.raises(RecordError, match="acquire"):
        calibration.measure(table, SUPPLY)


@pytest.mark.parametrize("moved, still", [("light", "dark"), ("dark", "light")])
def test_state_after_each_light_window_is_printed(moved, still):
    table, _ = record(0.01, 0.001, 0.001)
    closes = (9.5e-6 if moved == "light" else 13.5e-6) + WINDOW_DELAY + WINDOW
    table["tia"][table["time"] > closes + 0.1e-6] += 0.0013
    table["control"][table["time"] > closes + 0.1e-6] -= 0.004
    figures = calibration.measure(table, SUPPLY)
    assert figures[f"state_step_{moved}_mv"] == pytest.approx(1.3, abs=0.01)
    assert figures[f"control_step_{moved}_mv"] == pytest.approx(4, abs=0.01)
    assert figures[f"state_step_{still}_mv"] == pytest.approx(0, abs=0.01)
    assert figures[f"control_step_{still}_mv"] == pytest.approx(0, abs=0.01)


def test_no_window_prints_no_state_after_it():
    figures = calibration.measure(record(0.01, 0.001, 0.001, windows=(0, 1))[0], SUPPLY)
    assert "state_step_light_mv" not in figures
    assert "state_step_dark_mv" in figures


# windows

@pytest.mark.parametrize("windows, worst", [((1, 1), 1), ((0, 1), 0), ((1, 0), 0), ((2, 1), 2), ((1, 2), 2),
                                            ((0, 2), 2), ((2, 0), 2), ((0, 0), 0)])
def test_windows_counted_for_each_step(windows, worst):
    figures = calibration.measure(record(0.01, 0.001, 0.001, windows=windows)[0], SUPPLY)
    assert (figures["windows_up"], figures["windows_down"]) == windows
    assert figures["windows_per_step"] == worst


@pytest.mark.parametrize("counts, worst", [([1, 1], 1), ([0, 2], 2), ([2, 0], 2), ([3, 0], 3), ([0, 3], 3),
                                           ([1, 0], 0), ([0, 1], 0)])
def test_farthest_from_one(counts, worst):
    assert calibration.farthest_from_one(counts) == worst


def test_no_window_counts_fail():
    with pytest.raises(RecordError):
        calibration.farthest_from_one([])


# acquisition

@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_acquisition_is_where_the_decay_falls_under_2_mv(tau):
    figures = calibration.measure(record(0.01, 0.001, 0.001, tau=tau)[0], SUPPLY)
    assert figures["acquisition_us"] == pytest.approx(tau * 1e6 * np.log(25), abs=0.003)


def test_acquisition_measures_from_the_step_up_and_not_the_step_down():
    table, _ = record(0.01, 0.001, 0.001, tau=0.1e-6)
    after_down = table["time"] > 13.5e-6
    table["vdiff"][after_down] += 0.050 * np.exp(-(table["time"][after_down] - 13.5e-6) / 0.3e-6)
    assert calibration.measure(table, SUPPLY)["acquisition_us"] == pytest.approx(0.1 * np.log(25), abs=0.003)


def test_output_that_never_settles_takes_the_whole_dwell():
    table, _ = record(0.01, 0.001, 0.001)
    lit = (table["time"] > 9.5e-6) & (table["time"] < 13.5e-6)
    table["vdiff"][lit] = 0.001 + 0.004 * np.sin(2 * np.pi * table["time"][lit] / 0.3e-6)
    assert 3.9 < calibration.measure(table, SUPPLY)["acquisition_us"] <= 4.0
