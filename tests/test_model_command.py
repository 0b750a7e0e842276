from pathlib import Path

import numpy as np
import pytest

from model import command, decks
from model.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_of_a_log():
    figures = command.parse_figures((CASES / "model_log.txt").read_text())
    assert figures == {"tia_v": 0.95607, "vref_v": 0.956126, "zt_core_ohm": 756.509, "hold_v": 1.14294}
    assert command.require(figures, ("vref_v", "tia_v"), "core") == [0.956126, 0.95607]


def test_a_figure_printed_twice_is_refused():
    with pytest.raises(RecordError, match="twice"):
        command.parse_figures((CASES / "model_log_twice.txt").read_text())


def test_a_missing_figure_is_refused():
    figures = command.parse_figures((CASES / "model_log.txt").read_text())
    with pytest.raises(RecordError, match="s2dp_v"):
        command.require(figures, ("tia_v", "s2dp_v"), "converter")


def test_response_is_read_as_complex():
    frequency, response = command.read_response(CASES / "model_response.txt")
    assert len(frequency) == 41
    assert frequency[0] == pytest.approx(1e6)
    expected = 1000 / (1 + 1j * frequency / 1e9)
    assert np.allclose(response, expected, rtol=1e-8)


@pytest.mark.parametrize("name", ["model_response_garbled.txt", "model_response_truncated.txt", "absent.txt"])
def test_a_garbled_or_missing_response_is_refused(name):
    with pytest.raises(RecordError):
        command.read_response(CASES / name)


def test_a_sweep_with_the_wrong_columns_is_refused():
    with pytest.raises(RecordError):
        command.read_sweep(CASES / "model_response.txt", 3)
    sweep, real, imaginary = command.read_sweep(CASES / "model_response.txt", 2)
    assert real[0] == pytest.approx(999.999)


def test_decks_sweep_the_blocks_alike_and_visit_every_code():
    root = Path("/project")
    texts = [decks.circuit(root), decks.core(root), decks.converter(root, 0.95, 0.95), decks.buffer(root, 1.5, 1.5)]
    assert all(decks.SWEEP in text for text in texts)
    codes = decks.converter(root, 0.95, 0.95).split("foreach c ")[1].splitlines()[0].split()
    assert codes == [str(code) for code in range(64)]
    assert all("set num_threads=1" in text for text in texts)
    assert f"noise v(outp,outn) ipd {decks.DECISION_BAND}" in texts[0]
    assert texts[1].count(decks.LOW_SWEEP) == 2


FREQUENCY = np.logspace(6, np.log10(20e9), 214)
NOISE_SWEEP = np.logspace(6, 10, 81)
LOW = np.logspace(3, np.log10(40e6), 180)


def highpass(corner):
    s = 1j * LOW / corner
    return 700 * s / (1 + s)


def synthetic(circuit_scale=1.0):
    s = 1j * FREQUENCY / 2e9
    core = 700 / (1 + s / 0.75 + s ** 2)
    converter = np.full(len(FREQUENCY), 1.2 + 0j)
    buffer = np.full(len(FREQUENCY), 1.1 + 0j)
    current = np.linspace(0, 200e-6, 41)
    devices = {"m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.4e-3, "r.xdut.xs2d.xrloadp.rbody": 0.3e-3}
    # 2e-8 V/sqrt(Hz) through a 1 GHz pole gives 0.5 mV in the window and 0.77 mV to 10 GHz
    density = 2e-8 / np.sqrt(1 + (NOISE_SWEEP / 1e9) ** 2)
    return {
        "decision_noise": (NOISE_SWEEP, density),
        "decision_onoise_v": np.sqrt(4e-16 * 1e9 * (np.arctan(10) - np.arctan(1e-3))),
        "loop": {50e-6: (LOW, highpass(100e3)), 200e-6: (LOW, highpass(400e3))},
        "circuit": (FREQUENCY, circuit_scale * core * converter * buffer),
        "core": (FREQUENCY, core), "converter": (FREQUENCY, converter), "buffer": (FREQUENCY, buffer),
        "noise": (0.5e-3, devices),
        "trim_outputs_v": 1.6e-3 * (np.arange(64) - 32) + 0.5e-3,
        "comparator_noise_v": 0.2e-3,
        "linearity": (current, 0.9 + 700 * current, 924 * (current - 100e-6)),
        "levels": {},
    }


def test_model_of_a_known_cascade():
    figures, parameters = command.evaluate(synthetic())
    assert figures["zt_model_db"] == pytest.approx(20 * np.log10(924), abs=1e-3)
    assert figures["zt_error_db"] == pytest.approx(0, abs=1e-6)
    assert figures["pole1_mhz"] == pytest.approx(2000, rel=0.01)
    assert figures["pole_q"] == pytest.approx(0.75, rel=0.01)
    assert figures["noise_total_ua"] == pytest.approx(0.5e-3 / 924 * 1e6, rel=1e-3)
    assert figures["noise_core_ua"] == pytest.approx(0.4e-3 / 924 * 1e6, rel=1e-3)
    assert figures["offset_untrimmed_mv"] == pytest.approx(0.5)
    assert figures["calibration_code"] == 31
    assert figures["model_eye_mv"] == pytest.approx(92.4, rel=0.05)
    assert parameters["transimpedance_ohm"] == pytest.approx(924, rel=1e-4)


def test_bit_errors_take_the_decision_noise_and_the_loop_corner():
    figures, parameters = command.evaluate(synthetic())
    decision = np.sqrt(4e-16 * 1e9 * (np.arctan(10) - np.arctan(1e-3))) / 924
    assert figures["noise_decision_ua"] == pytest.approx(decision * 1e6, rel=1e-3)
    assert parameters["noise_decision_a"] == pytest.approx(decision, rel=1e-3)
    assert figures["loop_corner_50ua_khz"] == pytest.approx(100, rel=0.01)
    assert figures["loop_corner_200ua_khz"] == pytest.approx(400, rel=0.01)
    assert parameters["highpass_hz"] == pytest.approx(100e3, rel=0.01)
    # noise alone needs about 2 Q sigma, less where the pulse overshoots
    assert 0.8 * 2 * 7.03 * decision < figures["sensitivity_uapp"] * 1e-6 < 1.2 * 2 * 7.03 * decision
    # a run of 72 ones at the corner loses about half of 1 - exp(-x) of the eye
    for name, corner in (("model_droop_50ua_pct", 100e3), ("model_droop_pct", 400e3)):
        decay = 1 - np.exp(-2 * np.pi * corner * 72 * 0.8e-9)
        assert figures[name] == pytest.approx(100 * decay / 2, rel=0.25)


def test_decision_noise_that_disagrees_with_ngspice_is_refused():
    results = synthetic()
    results["decision_onoise_v"] *= 1.1
    with pytest.raises(RecordError, match="ngspice gave"):
        command.evaluate(results)


def test_loop_response_without_a_corner_is_refused():
    results = synthetic()
    results["loop"][200e-6] = (LOW, np.full(len(LOW), 700.0 + 0j))
    with pytest.raises(RecordError, match="3 dB below"):
        command.evaluate(results)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_agreement_is_a_magnitude_either_way(scale):
    figures, _ = command.evaluate(synthetic(scale))
    assert figures["zt_error_db"] == pytest.approx(abs(20 * np.log10(scale)), abs=1e-6)


def test_a_block_on_other_frequencies_is_refused():
    results = synthetic()
    results["buffer"] = (FREQUENCY * 1.01, results["buffer"][1])
    with pytest.raises(RecordError, match="buffer"):
        command.evaluate(results)


def test_simulator_reports_figures_and_refuses_a_failed_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    simulator = command.Simulator(tmp_path, header, "")
    figures = simulator.run("divider", "divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n"
                                       ".control\nop\necho \"half_v = $&v(b)\"\n.endc\n.end\n")
    assert figures["half_v"] == pytest.approx(1.0)
    with pytest.raises(RecordError, match="ngspice failed"):
        simulator.run("dropped", "dropped\nv1 a 0 dc 2\nr1 a b\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RecordError, match="ngspice failed"):
        simulator.run("unknown", "unknown\nv1 a 0 dc 2\nx1 a 0 nocell\n.control\nop\n.endc\n.end\n")
