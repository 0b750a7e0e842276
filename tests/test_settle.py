import numpy as np
import pytest

from model import settle
from model.records import RecordError

SUPPLY = 1.8


def record(tau_power=0.3e-6, tau_enable=0.5e-6, control_final=0.9, toggle=True, step=5e-9):
    time = np.arange(0, 17e-6, step)
    supply = np.clip(time / 1e-6, 0, 1) * SUPPLY
    en = supply.copy()
    if toggle:
        en[(time >= 8e-6) & (time < 9e-6)] = 0.0
    table = {"time": time, "supply": supply, "en": en}

    def node(final, start_value):
        value = np.full_like(time, start_value)
        first = time >= 1e-6
        value[first] = final + (start_value - final) * np.exp(-(time[first] - 1e-6) / tau_power)
        second = time >= 9e-6
        value[second] = final + (start_value - final) * np.exp(-(time[second] - 9e-6) / tau_enable)
        return value

    table["tia"] = node(1.05, 0.3)
    table["vref"] = node(1.06, 0.2)
    table["control"] = node(control_final, 1.7)
    return table


def expected(tau, swing=0.86, start=0.0):
    return (tau * np.log(swing / settle.BAND_V) + start) * 1e6


def test_exponential_settling_times():
    figures = settle.measure(record())
    assert figures["settle_power_us"] == pytest.approx(expected(0.3e-6, start=1e-9), abs=0.02)
    assert figures["settle_enable_us"] == pytest.approx(expected(0.5e-6), abs=0.02)
    assert figures["settle_us"] == pytest.approx(expected(0.5e-6), abs=0.02)


@pytest.mark.parametrize("tau_power, tau_enable", [(0.6e-6, 0.2e-6), (0.2e-6, 0.6e-6)])
def test_worst_window_is_taken_in_either_order(tau_power, tau_enable):
    figures = settle.measure(record(tau_power, tau_enable))
    assert figures["settle_us"] == pytest.approx(expected(0.6e-6, start=1e-9 * (tau_power > tau_enable)), abs=0.02)


def test_node_still_moving_counts_as_the_whole_window():
    figures = settle.measure(record(tau_enable=3e-6))
    assert figures["settle_enable_us"] == pytest.approx(17e-6 * 1e6 - 9, abs=0.02)
    assert figures["unsettled_tia_enable"] == 1


def test_railed_control_node_is_not_settled():
    figures = settle.measure(record(control_final=1.78))
    assert figures["settle_power_us"] == pytest.approx(7.001, abs=0.02)
    assert figures["unsettled_control_power"] == 1


def test_record_without_the_enable_toggle_fails():
    with pytest.raises(RecordError, match="en"):
        settle.measure(record(toggle=False))


def test_missing_and_garbled_records_fail(tmp_path):
    assert settle.main([str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "startup.txt"
    path.write_text("time supply en tia vref\n0 0 0 0 0\n1 1 1 1 1\n")
    assert settle.main([str(path)]) == 1


def test_disable_edge_is_outside_the_power_window():
    table = record()
    time = table["time"]
    edge = (time >= 8e-6 - 20e-9) & (time < 8e-6)
    table["en"][edge] = SUPPLY * (8e-6 - time[edge]) / 20e-9
    table["tia"][edge & (table["en"] < 0.99 * SUPPLY)] -= 5e-3
    figures = settle.measure(table)
    assert "unsettled_tia_power" not in figures
    assert figures["settle_power_us"] == pytest.approx(expected(0.3e-6, start=1e-9), abs=0.02)


def test_movement_before_the_disable_edge_still_counts():
    table = record()
    time = table["time"]
    table["tia"][(time >= 7.9e-6) & (time < 8e-6)] -= 5e-3
    figures = settle.measure(table)
    assert figures["unsettled_tia_power"] == 1
