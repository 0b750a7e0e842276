import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import long_records
from model.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def parameters(gain=1000.0, curvature=0.0, lsb=1.6e-3):
    current = np.linspace(0, 200e-6, 401)
    output = gain * (current - 100e-6) + curvature * (current - 100e-6) ** 2
    return {
        "transimpedance_ohm": 950.0,
        "poles_hz": [[-1.5e9, 1.2e9], [-1.5e9, -1.2e9]],
        "noise_decision_a": 0.8e-6,
        "highpass_hz": 200e3,
        "residual_offset_v": 2e-3,
        "comparator_offset_sigma_v": 1e-3,
        "comparator_noise_v": 0.2e-3,
        "trim_outputs_v": list(lsb * (np.arange(64) - 32)),
        "dc_transfer": {"photocurrent_a": list(current), "output_v": list(output), "average_a": 100e-6},
    }


def rows(path):
    with path.open() as handle:
        return list(csv.reader(handle))


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "model_parameters_short.json", "absent.json"])
def test_garbled_short_or_missing_parameters_are_refused(name):
    with pytest.raises(RecordError):
        long_records.load(CASES / name)


def test_parameters_are_read_back(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    link = long_records.link_of(long_records.load(path))
    assert link.poles_hz == (complex(-1.5e9, 1.2e9), complex(-1.5e9, -1.2e9))
    assert link.offset_v == 2e-3
    assert link.noise_a == 0.8e-6
    assert link.highpass_hz == 200e3


def test_linear_transfer_has_no_compression_or_distortion(tmp_path):
    figures = long_records.linearity(parameters(), tmp_path)
    assert figures["dc_transimpedance_ohm"] == pytest.approx(1000)
    assert figures["output_200uapp_mvpp"] == pytest.approx(200, rel=1e-4)
    assert figures["compression_200uapp_db"] == pytest.approx(0, abs=1e-3)
    assert figures["thd_200uapp_pct"] < 1e-3
    assert rows(tmp_path / "linearity.csv")[0] == ["amplitude_uapp", "output_mvpp", "compression_db", "thd_pct"]


@pytest.mark.parametrize("curvature", [2e5, -2e5])
def test_second_order_term_gives_its_known_distortion(tmp_path, curvature):
    figures = long_records.linearity(parameters(curvature=curvature), tmp_path)
    # y = a x + b x^2 with x = (A/2) sin gives a second harmonic of b A^2/8 against a A/2
    assert figures["thd_200uapp_pct"] == pytest.approx(100 * abs(curvature) * 200e-6 / 4 / 1000, rel=0.02)
    assert figures["compression_200uapp_db"] == pytest.approx(0, abs=1e-3)


def test_transfer_that_misses_the_swing_is_refused(tmp_path):
    short = parameters()
    short["dc_transfer"]["photocurrent_a"] = list(np.linspace(50e-6, 150e-6, 401))
    with pytest.raises(RecordError):
        long_records.linearity(short, tmp_path)


def test_ber_curve_header_and_falling_ratio(tmp_path):
    figures = long_records.ber_curve(parameters(), tmp_path)
    table = rows(tmp_path / "ber_curve.csv")
    assert table[0] == ["amplitude_uapp", "ber"]
    ratios = [float(row[1]) for row in table[1:]]
    assert all(later <= earlier for earlier, later in zip(ratios, ratios[1:]))
    # noise alone needs about 2 Q sigma, 2 x 7.03 x 0.8 uA, less where the pulse overshoots (Q of 0.64 here)
    assert 0.9 * 2 * 7.03 * 0.8 < figures["sensitivity_uapp"] < 1.5 * 2 * 7.03 * 0.8
    assert figures["sensitivity_offset_uapp"] > figures["sensitivity_uapp"] + 2e-3 / 950 * 1e6
    assert rows(tmp_path / "ber_curve_offset.csv")[0] == ["amplitude_uapp", "ber"]


def test_calibration_sweep_of_an_ideal_dac(tmp_path):
    figures = long_records.calibration_sweep(parameters(), tmp_path)
    assert figures["trim_range_low_mv"] == pytest.approx(-1.6 * 31)
    assert figures["trim_range_high_mv"] == pytest.approx(1.6 * 32)
    # the sweep steps by 0.25 mV, so it comes within a step of the full lsb and never passes it
    assert 1.6 - 0.25 <= figures["residual_ideal_max_mv"] <= 1.6
    assert figures["residual_ideal_max_mv"] < figures["residual_max_mv"]
    table = rows(tmp_path / "calibration_sweep.csv")
    # beyond the range the code stays at a rail
    assert table[1][1] == "63" and table[-1][1] == "0"


def test_spectrum_lines_are_spaced_by_the_prbs7_period(tmp_path):
    figures = long_records.spectrum(parameters(), tmp_path)
    assert figures["line_spacing_mhz"] == pytest.approx(1250 / 127, rel=1e-6)
    assert 0 < figures["power_above_1250mhz_pct"] < figures["power_above_700mhz_pct"] < 50
    assert figures["output_rms_mv"] == pytest.approx(math.hypot(47.5, 0.76), rel=0.05)
