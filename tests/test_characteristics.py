import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characteristics"
specification = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(specification)
specification.loader.exec_module(characteristics)


def test_values_grouped_by_row():
    values = characteristics.read_values(CASES / "run" / "spec" / "values.csv")
    assert sorted(values) == ["pedestal_sigma", "transimpedance"]
    assert len(values["transimpedance"]) == 5


def test_summary_takes_extremes_and_typical():
    values = characteristics.read_values(CASES / "run" / "spec" / "values.csv")
    assert characteristics.summary(values["transimpedance"]) == ("57.9", "59.5 to 59.6", "60")
    assert characteristics.summary(values["pedestal_sigma"]) == ("7.30", "7.30", "8.90")
    assert characteristics.summary([("tt", 106.2, "deg"), ("tt", 106.4, "deg")]) == ("106", "106", "106")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_either_order(order):
    measured = [("ss_hot", 2.0, "V"), ("tt", 3.0, "V"), ("ff_cold", 5.0, "V")][::order]
    assert characteristics.summary(measured) == ("2", "3", "5")


def test_statuses_from_report():
    statuses, verdict = characteristics.read_statuses(CASES / "run" / "report.json")
    assert verdict == "OPEN"
    assert statuses["transimpedance"] == "pass"
    assert statuses["model_agreement"] == "fail"
    assert characteristics.status_text("pedestal_sigma", statuses["pedestal_sigma"], set()) == "printed"
    assert characteristics.status_text("sensitivity", statuses["sensitivity"], set()) == "stretch, not measured"
    assert characteristics.status_text("bandwidth_stretch", statuses["bandwidth_stretch"], set()) == \
        "stretch, missed"
    assert characteristics.status_text("model_agreement", "fail", {"model_agreement"}) == "missed, pending"
    assert characteristics.status_text("model_agreement", "fail", set()) == "missed"


def test_limit_text():
    assert characteristics.limit_text({"min": 54}) == "at least 54"
    assert characteristics.limit_text({"max": 0.5}) == "at most 0.5"
    assert characteristics.limit_text({}) == "printed"


def test_garbled_value_rejected():
    with pytest.raises(ValueError):
        characteristics.read_values(CASES / "garbled" / "spec" / "values.csv")


def test_missing_run_rejected(tmp_path):
    with pytest.raises(FileNotFoundError):
        characteristics.read_values(tmp_path / "spec" / "values.csv")


def test_model_table_by_corner():
    text = characteristics.model_table(CASES / "run", ["tt"])
    lines = text.splitlines()
    first = lines.index("   * - midband transimpedance, model")
    assert lines[first + 1:first + 3] == ["     - dBohm", "     - 1.00"]
    assert "     - 23.0" in lines


def test_model_table_refuses_a_missing_figure_or_corner():
    with pytest.raises(KeyError):
        characteristics.model_table(CASES / "run", ["tt", "ss_hot"])
    with pytest.raises(FileNotFoundError):
        characteristics.model_table(CASES / "run", ["ff_cold"])
