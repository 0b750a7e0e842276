import pytest

from model import logic
from model.logic import LogicError


def test_count_of_a_clean_run():
    output = "FAIL at 20 ns: code 5, nearest 9\nfailures = 3\ncal_sar_tb.sv:139: $finish called\n"
    assert logic.count(output, "failures") == 3
    assert logic.count("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_repeated_and_garbled_counts_fail():
    with pytest.raises(LogicError, match="0 times"):
        logic.count("FAIL: the bench did not finish\n", "failures")
    with pytest.raises(LogicError, match="2 times"):
        logic.count("failures = 0\nfailures = 4\n", "failures")
    with pytest.raises(LogicError, match="not a count"):
        logic.count("failures = -1\n", "failures")
    with pytest.raises(LogicError, match="not a count"):
        logic.count("reset_unknowns = x\n", "reset_unknowns")


def test_bench_and_reset_test_on_the_design(tmp_path, capsys):
    assert logic.main(["--work", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"failures": "0", "reset_unknowns": "0"}


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial $display(\"failures = 0\") endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "failures", broken)
    assert logic.main(["--work", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    fatal = tmp_path / "fatal_tb.sv"
    fatal.write_text("module fatal_tb; initial begin $display(\"failures = 0\"); $fatal(1); end endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "failures", fatal)
    assert logic.main(["--work", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("original, changed", [
    ("count < WaitLast", "count <= WaitLast"),
    ("window <= WindowBits'(WindowCycles)", "window <= WindowBits'(WindowCycles - 1)"),
    ("assign trigger = done ? ", "assign trigger = 1'b1 ? "),
    ("state == Finish && step_sync[1]", "1'b0"),
    ("state == Finish && step_sync[1]", "state == Finish"),
    ("done ? step_sync[1] && !step_sync[2]", "done ? step_sync[1]"),
])
def test_bench_catches_acquire_faults(tmp_path, monkeypatch, original, changed):
    text = logic.RTL.read_text()
    assert text.count(original) == 1
    changed_rtl = tmp_path / "cal_sar.sv"
    changed_rtl.write_text(text.replace(original, changed))
    monkeypatch.setattr(logic, "RTL", changed_rtl)
    assert logic.simulate("failures", logic.BENCHES["failures"], tmp_path) > 0
