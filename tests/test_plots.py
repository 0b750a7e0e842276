import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.eye import Eye
from model.prbs import LinkStimulus
from model.records import RecordError

SOURCE = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
specification = importlib.util.spec_from_file_location("plots", SOURCE)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def make_run(tmp_path, bench, name):
    path = tmp_path / bench / name
    path.mkdir(parents=True)
    return plots.Run(path, *plots.parse_run_name(name))


# run folder names

@pytest.mark.parametrize("name, corner, parameters, sample", [
    ("tt", "tt", (), None),
    ("ss_cold", "ss_cold", (), None),
    ("ss_hot_iavg_0.0002", "ss_hot", (("iavg", 2e-4),), None),
    ("ff_cold_iavg_0.0", "ff_cold", (("iavg", 0.0),), None),
    ("tt_sample_12", "tt", (), 12),
    ("ss_cold_iavg_2e-04_sample_3", "ss_cold", (("iavg", 2e-4),), 3),
])
def test_run_names(name, corner, parameters, sample):
    assert plots.parse_run_name(name) == (corner, parameters, sample)


@pytest.mark.parametrize("name", ["nokit", "tt_", "ss", "tt_sample_x", "iavg_0.0"])
def test_unknown_run_names_raise(name):
    with pytest.raises(RecordError):
        plots.parse_run_name(name)


def test_bench_runs_in_corner_order(tmp_path):
    for name in ("tt_iavg_0.0", "ff_cold_iavg_0.0", "ss_cold_iavg_0.0002", "ss_cold_iavg_0.0"):
        (tmp_path / "ac" / name).mkdir(parents=True)
    runs = plots.bench_runs([tmp_path], "ac")
    assert [run.path.name for run in runs] == ["tt_iavg_0.0", "ss_cold_iavg_0.0", "ss_cold_iavg_0.0002",
                                               "ff_cold_iavg_0.0"]


def test_bench_missing_or_in_two_folders_raises(tmp_path):
    with pytest.raises(RecordError, match="no ac runs"):
        plots.bench_runs([tmp_path], "ac")
    for folder in ("one", "two"):
        (tmp_path / folder / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(RecordError, match="more than one"):
        plots.bench_runs([tmp_path / "one", tmp_path / "two"], "ac")


def test_sim_folder_descends_into_spec(tmp_path):
    (tmp_path / "estia.sim.ac" / "spec" / "ac").mkdir(parents=True)
    assert plots.spec_folder(tmp_path / "estia.sim.ac") == tmp_path / "estia.sim.ac" / "spec"
    with pytest.raises(RecordError):
        plots.spec_folder(tmp_path / "absent")


# decks and cells of a run

def test_supply_from_the_deck(tmp_path):
    run = make_run(tmp_path, "calibration", "tt_sample_1")
    write(run.path / "run.sp", "* run at tt\n.param vdd=1.8\n.param iavg=0.0\n.param vdd=1.8\n")
    assert plots.read_supply(run) == 1.8


@pytest.mark.parametrize("text", [None, "* no supply\n", ".param vdd=high\n", ".param vdd=1.8\n.param vdd=1.62\n"])
def test_missing_or_garbled_supply_raises(tmp_path, text):
    run = make_run(tmp_path, "calibration", "tt_sample_1")
    if text is not None:
        write(run.path / "run.sp", text)
    with pytest.raises(RecordError):
        plots.read_supply(run)


def test_netlist_source(tmp_path):
    extracted = make_run(tmp_path, "ac", "tt_iavg_0.0")
    write(extracted.path / "cells.spice", "* The cells of bench ac\n* core, extracted by Magic\n* bias\n")
    schematic = make_run(tmp_path, "ac", "tt_iavg_0.0002")
    write(schematic.path / "cells.spice", "* The cells of bench ac\n* core\n")
    assert plots.netlist_source([extracted]) == "core extracted"
    assert plots.netlist_source([schematic]) == "schematic"
    with pytest.raises(RecordError):
        plots.netlist_source([extracted, schematic])
    with pytest.raises(RecordError):
        plots.netlist_source([make_run(tmp_path, "ac", "ss_hot_iavg_0.0")])


# records

def test_transimpedance_in_dbohm(tmp_path):
    run = make_run(tmp_path, "ac", "tt_iavg_0.0")
    write(run.path / "ac.txt", " frequency zt_ohm\n 1e6 1000\n 1e7 100\n 1e8 10\n")
    frequency, transimpedance = plots.read_transimpedance(run)
    assert frequency.tolist() == [1e6, 1e7, 1e8]
    assert transimpedance == pytest.approx([60, 40, 20])


@pytest.mark.parametrize("text", [
    None,
    " frequency zt_ohm\n 1e6 1000\n 1e7 1oo\n",
    " frequency zt_db\n 1e6 60\n 1e7 60\n",
    " frequency zt_ohm\n 1e6 1000\n 1e7 0\n",
    " frequency zt_ohm\n 1e6 1000\n",
])
def test_missing_or_garbled_transimpedance_raises(tmp_path, text):
    run = make_run(tmp_path, "ac", "tt_iavg_0.0")
    if text is not None:
        write(run.path / "ac.txt", text)
    with pytest.raises(RecordError):
        plots.read_transimpedance(run)


def test_noise_density(tmp_path):
    run = make_run(tmp_path, "noise", "tt_iavg_0.0")
    write(run.path / "noise.txt", " frequency in_density\n 1e6 3e-11\n 1e9 2.5e-11\n")
    frequency, density = plots.read_noise_density(run)
    assert density.tolist() == [3e-11, 2.5e-11]
    write(run.path / "noise.txt", " frequency in_density\n 1e6 3e-11\n 1e9 nan\n")
    with pytest.raises(RecordError):
        plots.read_noise_density(run)


def test_ber_curve(tmp_path):
    path = write(tmp_path / "ber_curve.csv", "amplitude_uapp,ber\n10,1e-3\n15,1e-12\n20,0\n")
    amplitudes, ratios = plots.read_ber_curve(path)
    assert amplitudes.tolist() == [10, 15, 20]
    assert ratios.tolist() == [1e-3, 1e-12, 0]


@pytest.mark.parametrize("text", [
    None,
    "",
    "amplitude,ber\n10,1e-3\n15,1e-12\n",
    "amplitude_uapp,ber\n10,1e-3\n",
    "amplitude_uapp,ber\n10,1e-3\n15\n",
    "amplitude_uapp,ber\n10,1e-3\n15,1e-12,3\n",
    "amplitude_uapp,ber\n10,1e-3\n15,low\n",
    "amplitude_uapp,ber\n10,1e-3\n15,-1e-12\n",
    "amplitude_uapp,ber\n10,1e-3\n15,2\n",
    "amplitude_uapp,ber\n15,1e-3\n10,1e-12\n",
    "amplitude_uapp,ber\n10,1e-3\n15,nan\n",
])
def test_missing_or_garbled_ber_curve_raises(tmp_path, text):
    path = tmp_path / "ber_curve.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(RecordError):
        plots.read_ber_curve(path)


def test_trim_code():
    supply = 1.8
    table = {f"trim{bit}": np.array([0.0, supply * ((37 >> bit) & 1), supply * (bit == 5)]) for bit in range(6)}
    assert plots.trim_code(table, supply).tolist() == [0, 37, 32]


def search_record(strobes=6, dones=1, supply=1.8):
    time = np.arange(0, 10e-6, 5e-9)
    table = {"time": time, "strobe": np.zeros_like(time), "done": np.zeros_like(time)}
    for index in range(strobes):
        start = 7e-6 + index * 0.4e-6
        table["strobe"][(time > start) & (time < start + 40e-9)] = supply
    for index in range(dones):
        start = 9.1e-6 + index * 0.3e-6
        table["done"][(time > start) & (time < start + 0.2e-6)] = supply
    return table


def test_search_events_known_answer():
    strobes, done = plots.search_events(search_record(), 1.8)
    assert strobes == pytest.approx(7e-6 + np.arange(6) * 0.4e-6, abs=5e-9)
    assert done == pytest.approx(9.1e-6, abs=5e-9)


@pytest.mark.parametrize("strobes, dones", [(5, 1), (7, 1), (6, 0), (6, 2)])
def test_search_without_six_strobes_and_one_done_raises(strobes, dones):
    with pytest.raises(RecordError):
        plots.search_events(search_record(strobes, dones), 1.8)


# eye

def nrz(stimulus, latency_s, high, low):
    """A square link record: each bit's level from its start plus the latency, on a 10 ps grid from 2 ns before
    the first judged bit."""
    grid = np.arange(stimulus.data_start_s - 2e-9, stimulus.data_end_s + 5e-9, 10e-12)
    time = np.concatenate(([0.0], grid))
    levels = np.where(stimulus.bits == 1, high, low)
    index = np.floor((time - stimulus.data_start_s - latency_s) / stimulus.unit_interval_s).astype(int)
    inside = (index >= 0) & (index < len(levels))
    return time, np.where(inside, levels[np.clip(index, 0, len(levels) - 1)], 0.0)


def test_fold_eye_known_answer():
    stimulus = LinkStimulus()
    unit = stimulus.unit_interval_s
    time, voltage = nrz(stimulus, 0.3e-9, 0.05, -0.04)
    offsets, traces = plots.fold_eye(time, voltage, 0.3e-9 + unit / 2, stimulus, steps=8)
    assert offsets[0] == pytest.approx(-unit) and offsets[-1] == pytest.approx(unit)
    assert traces.shape == (len(stimulus.bits), 17)
    centre = traces[:, 8]
    assert np.all(centre[stimulus.bits == 1] == pytest.approx(0.05))
    assert np.all(centre[stimulus.bits == 0] == pytest.approx(-0.04))
    # a quarter interval either side still lies within the same bit
    assert traces[:, 6] == pytest.approx(centre)
    assert traces[:, 10] == pytest.approx(centre)
    # outside the judged bits
    assert np.isnan(traces[0, :4]).all() and np.isfinite(traces[0, 4:]).all()
    assert np.isnan(traces[-1, 13:]).all() and np.isfinite(traces[-1, :13]).all()
    assert np.isfinite(traces[1:-1]).all()


def test_fold_eye_short_record_raises():
    stimulus = LinkStimulus()
    time, voltage = nrz(stimulus, 0.3e-9, 0.05, -0.04)
    keep = time < stimulus.data_end_s
    with pytest.raises(RecordError):
        plots.fold_eye(time[keep], voltage[keep], 0.7e-9, stimulus)


@pytest.mark.parametrize("openings", [{"tt": 0.09, "ff_cold": 0.06, "ss_hot": 0.08},
                                      {"tt": 0.07, "ff_cold": 0.09, "ss_hot": 0.06}])
def test_eye_plot_shows_tt_and_the_worst_corner(tmp_path, openings):
    stimulus = LinkStimulus()
    for corner, opening in openings.items():
        run = make_run(tmp_path, "link", corner)
        time, voltage = nrz(stimulus, 0.3e-9, opening / 2, -opening / 2)
        rows = "".join(f" {moment:.10e} {value:.6e}\n" for moment, value in zip(time, voltage))
        write(run.path / "link.txt", " time vdiff\n" + rows)
        write(run.path / "cells.spice", "* core, extracted by Magic\n")
    figure = plots.plot_eye([tmp_path], "0000000")
    worst = min(openings, key=openings.get)
    assert [axis.get_title() for axis in figure.axes] == ["tt", f"{worst} (worst)"]
    assert f"{openings[worst] * 1e3:.1f} mV\n0 errors" in [text.get_text() for text in figure.axes[1].texts]
    plots.plt.close(figure)


def test_worst_eye_in_both_orders():
    small, large = Eye(0.05, 0, 0.3e-9, (0.0,)), Eye(0.09, 0, 0.3e-9, (0.0,))
    assert plots.worst_eye({"tt": large, "ff_cold": small}) == "ff_cold"
    assert plots.worst_eye({"ff_cold": small, "tt": large}) == "ff_cold"
    assert plots.worst_eye({"tt": small, "ff_cold": large}) == "tt"
    with pytest.raises(RecordError):
        plots.worst_eye({})


def test_first_calibration_run(tmp_path):
    names = ["ss_cold_sample_1", "tt_sample_6", "tt_sample_1", "ff_cold_sample_2"]
    runs = [plots.Run(tmp_path / name, *plots.parse_run_name(name)) for name in names]
    assert plots.first_calibration_run(runs).path.name == "tt_sample_1"
    assert plots.first_calibration_run(runs[::-1]).path.name == "tt_sample_1"
    without_typical = [run for run in runs if run.corner != "tt"]
    assert plots.first_calibration_run(without_typical).path.name == "ss_cold_sample_1"
    assert plots.first_calibration_run(without_typical[::-1]).path.name == "ss_cold_sample_1"


# whole plots

def test_a_missing_corner_fails_the_transimpedance_plot(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot"):
        run = make_run(tmp_path, "ac", f"{corner}_iavg_0.0")
        write(run.path / "ac.txt", " frequency zt_ohm\n 1e6 1000\n 1e7 1000\n")
        write(run.path / "cells.spice", "* core, extracted by Magic\n")
    with pytest.raises(RecordError, match="ff_cold"):
        plots.plot_transimpedance([tmp_path], "0000000")


def test_the_model_plot_says_model(tmp_path):
    path = write(tmp_path / "ber_curve.csv", "amplitude_uapp,ber\n10,1e-3\n15,1e-12\n20,0\n")
    write(tmp_path / "ber_curve_offset.csv", "amplitude_uapp,ber\n10,0.4\n15,1e-3\n20,1e-12\n")
    figure = plots.plot_ber([tmp_path], "0000000", ber_curve=path)
    footnote = " ".join(text.get_text() for text in figure.texts)
    assert footnote.startswith("model") and "below 1e-16 not drawn" in footnote
    assert [len(line.get_xdata()) for line in figure.axes[0].get_lines()[:2]] == [2, 3]
    plots.plt.close(figure)


def test_the_model_plot_needs_the_offset_curve(tmp_path):
    path = write(tmp_path / "ber_curve.csv", "amplitude_uapp,ber\n10,1e-3\n15,1e-12\n")
    with pytest.raises(RecordError):
        plots.plot_ber([tmp_path], "0000000", ber_curve=path)


def test_dirty_tree_is_named(tmp_path):
    import subprocess
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    write(tmp_path / "a.txt", "a\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "a.txt"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    "commit", "-q", "-m", "first"], check=True)
    clean = plots.revision(tmp_path)
    assert len(clean) >= 7 and "dirty" not in clean
    write(tmp_path / "a.txt", "b\n")
    assert plots.revision(tmp_path) == f"{clean} (dirty)"
    with pytest.raises(RecordError):
        plots.revision(tmp_path / "absent")


def test_main_fails_on_an_empty_run_and_writes_nothing(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    (tmp_path / "out").mkdir()
    code = plots.main([str(tmp_path / "run"), "--ber", str(tmp_path / "absent.csv"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert list((tmp_path / "out").iterdir()) == []
    errors = capsys.readouterr().err
    assert all(f"Error: {name}:" in errors for name in plots.PLOTS)


# droop

def droop_record(share):
    """A square record of the droop stimulus, 40 mV a side, whose last one of the run of ones reaches share of
    its level."""
    stimulus = plots.DROOP
    time = np.concatenate((np.arange(0, stimulus.data_start_s, 1e-9),
                           np.arange(stimulus.data_start_s, stimulus.end_s + 10e-9, 20e-12)))
    voltage = np.zeros_like(time)
    for segment in stimulus.segments():
        for index, bit in enumerate(segment.bits):
            level = (0.04 if bit else -0.04) * (share if (segment.name, index) == ("ones", 71) else 1.0)
            start = segment.start_s + 0.3e-9 + index * segment.unit_interval_s
            voltage[(time >= start) & (time < start + segment.unit_interval_s)] = level
    return time, voltage


@pytest.mark.parametrize("shares", [{"tt": 1.0, "ss_hot": 0.5, "ff_cold": 0.8},
                                    {"tt": 0.6, "ss_hot": 0.9, "ff_cold": 1.0}])
def test_droop_plot_shows_the_worst_corner(tmp_path, shares):
    for corner, share in shares.items():
        run = make_run(tmp_path, "droop", corner)
        time, voltage = droop_record(share)
        rows = "".join(f" {moment:.10e} {value:.6e}\n" for moment, value in zip(time, voltage))
        write(run.path / "droop.txt", " time vdiff\n" + rows)
        write(run.path / "cells.spice", "* core, extracted by Magic\n")
    figure = plots.plot_droop([tmp_path], "0000000")
    worst = min(shares, key=shares.get)
    droop = 50 * (1 - shares[worst])
    footnote = " ".join(text.get_text() for text in figure.texts)
    assert footnote.startswith(f"droop bench, droop {droop:.1f} % at {worst},")
    assert figure.axes[1].get_title().endswith(f"all {80 - 40 * (1 - shares[worst]):.1f} mV")
    plots.plt.close(figure)


def test_worst_droop_in_both_orders():
    assert plots.worst_droop({"tt": 2.0, "ff_cold": 5.0}) == "ff_cold"
    assert plots.worst_droop({"ff_cold": 5.0, "tt": 2.0}) == "ff_cold"
    assert plots.worst_droop({"tt": 5.0, "ff_cold": 2.0}) == "tt"
    with pytest.raises(RecordError):
        plots.worst_droop({})


def test_droop_plot_without_droop_runs_fails(tmp_path):
    run = make_run(tmp_path, "link", "tt")
    write(run.path / "link.txt", " time vdiff\n 0 0\n 1e-9 0\n")
    with pytest.raises(RecordError, match="no droop runs"):
        plots.plot_droop([tmp_path], "0000000")
