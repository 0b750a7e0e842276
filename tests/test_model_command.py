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
