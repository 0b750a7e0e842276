import math

import numpy as np
import pytest

from model import noise
from model.records import RecordError

PARTS = """inoise_total = 1.000000e-02
onoise_total = {total:.6e}
onoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt = {core:.6e}
onoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.id = {core:.6e}
onoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 0.000000e+00
onoise_total_r.xdut.xreplica.xrlp.rbody = {replica:.6e}
onoise_total_r.xdut.xreplica.xrlp.rbody_thermal = {replica:.6e}
onoise_total_r.xdut.xbias.xrnf.rbody = {filter:.6e}
onoise_total_r.xdut.xbias.xrnf.rbody_thermal = {filter:.6e}
onoise_total_rbias = {bench:.6e}
onoise_total_rbias_thermal = {bench:.6e}
"""


def write(tmp_path, core=3e-4, replica=1e-4, filter=2e-4, bench=0.0, total=None, transimpedance=950.0):
    if total is None:
        total = math.sqrt(core ** 2 + replica ** 2 + filter ** 2 + bench ** 2)
    parts = tmp_path / "noise_parts.txt"
    parts.write_text(PARTS.format(total=total, core=core, replica=replica, filter=filter, bench=bench))
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: noise\nzt_mid_ohm = {transimpedance}\nNo. of Data Rows : 1\n")
    return log, parts


def test_input_referred_noise_and_shares(tmp_path):
    log, parts = write(tmp_path)
    figures = noise.measure(*noise.read_parts(parts), noise.read_transimpedance(log))
    total = math.sqrt(3e-4 ** 2 + 1e-4 ** 2 + 2e-4 ** 2)
    assert figures["in_ua"] == pytest.approx(total / 950 * 1e6, rel=1e-5)
    assert figures["share_replica_pct"] == pytest.approx(100 * 1e-8 / total ** 2, rel=1e-4)
    assert figures["share_bias_pct"] == pytest.approx(100 * 4e-8 / total ** 2, rel=1e-4)
    assert figures["share_core_pct"] == pytest.approx(100 * 9e-8 / total ** 2, rel=1e-4)


@pytest.mark.parametrize("core, replica", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_shares_follow_the_larger_source_in_either_order(tmp_path, core, replica):
    log, parts = write(tmp_path, core=core, replica=replica, filter=0.0)
    figures = noise.measure(*noise.read_parts(parts), noise.read_transimpedance(log))
    assert figures["share_replica_pct"] == pytest.approx(100 * replica ** 2 / (core ** 2 + replica ** 2), rel=1e-4)


def test_devices_that_do_not_add_to_the_total_fail(tmp_path):
    log, parts = write(tmp_path, total=1e-3)
    with pytest.raises(RecordError, match="add to"):
        noise.read_parts(parts)


def test_missing_files_fail(tmp_path):
    assert noise.main([str(tmp_path / "run.log"), str(tmp_path / "noise_parts.txt")]) == 1


def test_garbled_parts_fail(tmp_path):
    log, parts = write(tmp_path)
    parts.write_text(parts.read_text() + "onoise_total_r.xdut.x = lots\n")
    assert noise.main([str(log), str(parts)]) == 1


def test_log_without_transimpedance_fails(tmp_path):
    log, parts = write(tmp_path)
    log.write_text("Circuit: noise\n")
    assert noise.main([str(log), str(parts)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    log, parts = write(tmp_path)
    assert noise.main([str(log), str(parts)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in_ua"]) == pytest.approx(math.sqrt(14e-8) / 950 * 1e6, rel=1e-3)


SWEEP = np.logspace(6, 10, 81)


def one_pole(level, pole):
    return level / np.sqrt(1 + (SWEEP / pole) ** 2)


@pytest.mark.parametrize("low, high", [(1e6, 1e10), (1e6, 1e9), (3.3e6, 7.7e9)])
def test_white_noise_through_one_pole(low, high):
    # the power of 1e-8 V/sqrt(Hz) through a 1 GHz pole is 1e-16 times 1e9 times the arc tangent's span
    expected = math.sqrt(1e-16 * 1e9 * (math.atan(high / 1e9) - math.atan(low / 1e9)))
    assert noise.integrated(SWEEP, one_pole(1e-8, 1e9), low, high) == pytest.approx(expected, rel=1e-3)


def test_band_past_the_pole_holds_most_of_the_noise():
    density = one_pole(1e-8, 1e9)
    ratio = noise.integrated(SWEEP, density, 1e6, 1e10) / noise.integrated(SWEEP, density, 1e6, 1e9)
    assert ratio == pytest.approx(math.sqrt(math.atan(10) / math.atan(1)), rel=1e-3)


def test_sweep_that_stops_a_hair_short_is_taken_to_its_end():
    sweep = SWEEP.copy()
    sweep[-1] *= 1 - 1e-7
    density = one_pole(1e-8, 1e9)
    assert noise.integrated(sweep, density, 1e6, 1e10) == pytest.approx(noise.integrated(SWEEP, density, 1e6, 1e10),
                                                                        rel=1e-6)


@pytest.mark.parametrize("frequency, density, low, high", [
    (SWEEP, one_pole(1e-8, 1e9), 1e6, 2e10),
    (SWEEP, one_pole(1e-8, 1e9), 1e5, 1e9),
    (SWEEP[::-1], one_pole(1e-8, 1e9), 1e6, 1e9),
    (SWEEP, np.where(SWEEP > 1e8, np.nan, 1e-8), 1e6, 1e9),
    (SWEEP, -one_pole(1e-8, 1e9), 1e6, 1e9),
    (SWEEP[:-1], one_pole(1e-8, 1e9), 1e6, 1e9),
    (SWEEP[:1], one_pole(1e-8, 1e9)[:1], 1e6, 1e6),
])
def test_garbled_density_or_band_outside_the_sweep_fails(frequency, density, low, high):
    with pytest.raises(RecordError):
        noise.integrated(frequency, density, low, high)
