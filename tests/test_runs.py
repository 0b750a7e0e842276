import numpy as np
import pytest

from model import runs
from model.prbs import DROOP, LINK_400
from model.records import RecordError

SUPPLY = 1.8
GAIN_OHM = 800


def waveform(stimulus, weak=None, flips=(), delay=1.3e-9, sign=1.0, step=20e-12):
    """Differential output of a linear receiver: GAIN_OHM times the swing around the average, 100 ps transitions
    after a delay, zero outside the data. weak maps (segment, bit index) to the share of its level that the bit
    reaches, and flips lists bits sent inverted."""
    weak = weak or {}
    corners_t, corners_v = [0.0], [0.0]
    for segment in stimulus.segments():
        for index, bit in enumerate(segment.bits):
            level = sign * (bit - 0.5) * segment.peak_to_peak_a * GAIN_OHM * weak.get((segment.name, index), 1.0)
            if (segment.name, index) in flips:
                level = -level
            edge = segment.start_s + index * segment.unit_interval_s + delay
            corners_t += [edge, edge + 100e-12]
            corners_v += [corners_v[-1], level]
    end = stimulus.end_s + delay
    corners_t += [end, end + 100e-12]
    corners_v += [corners_v[-1], 0.0]
    quiet = np.arange(0, stimulus.data_start_s - 10e-9, 1e-9)
    time = np.concatenate((quiet, np.arange(stimulus.data_start_s - 10e-9, stimulus.end_s + 20e-9, step)))
    return time, np.interp(time, corners_t, corners_v)


def droop_table(drift=0.0, **options):
    time, vdiff = waveform(DROOP, **options)
    tia = 1.05 + drift * np.clip(time / 20e-9, 0, 1)
    return {"time": time, "vdiff": vdiff, "tia": tia, "outp": 1.2 + vdiff / 2, "outn": 1.2 - vdiff / 2}


def link_400_table(windows=(10e-6,), done_at=9.14e-6, **options):
    time, vdiff = waveform(LINK_400, **options)
    acquire = np.where((time > 1.6e-6) & (time < 5.44e-6), SUPPLY, 0.0)
    for opens in windows:
        acquire[(time > opens) & (time < opens + 0.48e-6)] = SUPPLY
    return {"time": time, "vdiff": vdiff, "done": np.where(time > done_at, SUPPLY, 0.0), "acquire": acquire}


def write(path, table, names):
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    return path


# droop

def test_clean_record_has_no_droop():
    figures = runs.droop_figures(droop_table())
    assert figures["droop_pct"] == pytest.approx(0, abs=0.1)
    assert figures["droop_errors"] == 0
    assert figures["droop_eye_mv"] == pytest.approx(80, abs=0.5)
    assert figures["droop_eye_prbs_mv"] == pytest.approx(80, abs=0.5)
    assert 1.3 < figures["droop_delay_ns"] < 2.1


@pytest.mark.parametrize("run, other", [("ones", "zeros"), ("zeros", "ones")])
def test_droop_is_taken_in_either_run(run, other):
    figures = runs.droop_figures(droop_table(weak={(run, 71): 0.5}))
    assert figures[f"droop_{run}_pct"] == pytest.approx(25, abs=0.5)
    assert figures[f"droop_{other}_pct"] == pytest.approx(0, abs=0.5)
    assert figures["droop_pct"] == pytest.approx(25, abs=0.5)


@pytest.mark.parametrize("shares", [(0.5, 0.75), (0.75, 0.5)])
def test_droop_pools_both_runs(shares):
    figures = runs.droop_figures(droop_table(weak={("ones", 71): shares[0], ("zeros", 71): shares[1]}))
    assert figures["droop_ones_pct"] == pytest.approx(50 * (1 - shares[0]), abs=0.5)
    assert figures["droop_zeros_pct"] == pytest.approx(50 * (1 - shares[1]), abs=0.5)
    # the weakest one and the weakest zero close the pooled eye from both sides
    assert figures["droop_pct"] == pytest.approx(50 * (2 - sum(shares)), abs=0.5)


def test_a_weak_bit_in_the_reference_is_no_droop():
    figures = runs.droop_figures(droop_table(weak={("prbs", 40): 0.5}))
    assert figures["droop_eye_prbs_mv"] == pytest.approx(60, abs=0.5)
    assert figures["droop_pct"] == pytest.approx(0, abs=0.5)


def test_errors_over_the_whole_record():
    figures = runs.droop_figures(droop_table(flips=[("zeros", 100), ("ones", 10)]))
    assert figures["droop_errors"] == 2
    assert figures["droop_pct"] >= 100


def test_inverted_output_fails():
    with pytest.raises(RecordError, match="shut"):
        runs.droop_figures(droop_table(sign=-1.0))


@pytest.mark.parametrize("drift, passes", [(0.0005, True), (-0.0005, True), (0.0015, False), (-0.0015, False)])
def test_drift_before_the_data(drift, passes):
    table = droop_table(drift=drift)
    if passes:
        assert runs.droop_figures(table)["droop_quiet_drift_mv"] == pytest.approx(abs(drift) * 1e3, abs=0.01)
    else:
        with pytest.raises(RecordError, match="operating point"):
            runs.droop_figures(table)


def test_output_drift_before_the_data_fails():
    table = droop_table()
    table["outn"] = table["outn"] - 0.002 * np.clip(table["time"] / 20e-9, 0, 1)
    with pytest.raises(RecordError, match="operating point"):
        runs.droop_figures(table)


def test_record_that_ends_in_the_data_fails():
    table = droop_table()
    keep = table["time"] < DROOP.end_s - 20e-9
    with pytest.raises(RecordError):
        runs.droop_figures({name: column[keep] for name, column in table.items()})


def test_droop_command(tmp_path, capsys):
    path = write(tmp_path / "droop.txt", droop_table(weak={("ones", 71): 0.5}), ("time", "vdiff", "tia", "outp", "outn"))
    assert runs.main(["droop", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["droop_pct"]) == pytest.approx(25, abs=0.5)
    assert printed["droop_errors"] == "0"


@pytest.mark.parametrize("names", [("time", "vdiff", "outp", "outn"), ("time", "vdiff", "tia", "outp")])
def test_droop_record_without_a_column_fails(tmp_path, names):
    path = write(tmp_path / "droop.txt", droop_table(), names)
    assert runs.main(["droop", str(path)]) == 1


def test_missing_and_garbled_records_fail(tmp_path):
    assert runs.main(["droop", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vdiff tia outp outn\n0 0 1 1 1\n1e-9 0 1 x 1\n")
    assert runs.main(["droop", str(garbled)]) == 1
    assert runs.main(["link_400", str(garbled), "--supply", "1.8"]) == 1


# link_400

def test_link_400_known_answer():
    figures = runs.link_400_figures(link_400_table(), SUPPLY)
    assert figures["link_400_errors"] == 0
    assert figures["link_400_eye_mv"] == pytest.approx(320, abs=2)
    assert figures["link_400_windows"] == 1
    assert figures["link_400_data_windows"] == 0


@pytest.mark.parametrize("windows, after_step, in_data", [((), 0, 0), ((10e-6,), 1, 0), ((10e-6, 11.1e-6), 2, 1),
                                                           ((11.1e-6, 10e-6), 2, 1)])
def test_link_400_counts_windows_after_the_step(windows, after_step, in_data):
    figures = runs.link_400_figures(link_400_table(windows=windows), SUPPLY)
    assert figures["link_400_windows"] == after_step
    assert figures["link_400_data_windows"] == in_data


def test_link_400_errors_and_weak_bits():
    figures = runs.link_400_figures(link_400_table(flips=[("ones", 120)], weak={("zeros", 71): 0.5}), SUPPLY)
    assert figures["link_400_errors"] == 1
    assert figures["link_400_eye_prbs_mv"] == pytest.approx(320, abs=2)


@pytest.mark.parametrize("done_at", [9.6e-6, 20e-6])
def test_link_400_without_done_before_the_step_fails(done_at):
    with pytest.raises(RecordError, match="done"):
        runs.link_400_figures(link_400_table(done_at=done_at), SUPPLY)


def test_link_400_command(tmp_path, capsys):
    path = write(tmp_path / "link_400.txt", link_400_table(), ("time", "vdiff", "done", "acquire"))
    assert runs.main(["link_400", str(path), "--supply", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["link_400_errors"] == "0"
    assert printed["link_400_windows"] == "1"
    no_acquire = write(tmp_path / "short.txt", link_400_table(), ("time", "vdiff", "done"))
    assert runs.main(["link_400", str(no_acquire), "--supply", "1.8"]) == 1
