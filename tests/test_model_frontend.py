import math

import numpy as np
import pytest

from model import frontend, noise
from model.records import RecordError

FREQUENCY = np.logspace(6, 11, 201)


def real_poles(midband, first, second):
    s = 2j * np.pi * FREQUENCY
    return midband / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def resonant(midband, natural, quality):
    s = 1j * FREQUENCY / natural
    return midband / (1 + s / quality + s ** 2)


# transimpedance

def test_midband_is_interpolated():
    response = real_poles(1000, 1e9, 5e9)
    value = frontend.at_frequency(FREQUENCY, response, 20e6)
    assert abs(value) == pytest.approx(1000, rel=1e-3)
    assert frontend.decibels(value) == pytest.approx(60, abs=0.01)


def test_midband_outside_the_sweep_fails():
    with pytest.raises(RecordError, match="outside"):
        frontend.at_frequency(FREQUENCY, real_poles(1000, 1e9, 5e9), 1e5)


def test_chain_multiplies_block_gains():
    product = frontend.chain(np.full(4, 700.0), np.full(4, 1.2), np.full(4, -1.1))
    assert np.allclose(product, -924.0)


def test_chain_of_different_sweeps_fails():
    with pytest.raises(RecordError, match="different"):
        frontend.chain(np.ones(4), np.ones(5))


# poles

@pytest.mark.parametrize("first, second", [(1e9, 4e9), (4e9, 1e9)])
def test_two_real_poles_are_recovered(first, second):
    midband, poles, error = frontend.fit_poles(FREQUENCY, real_poles(800, first, second))
    assert midband == pytest.approx(800, rel=1e-3)
    assert np.allclose(poles.imag, 0)
    assert sorted(np.abs(poles)) == pytest.approx([1e9, 4e9], rel=0.02)
    assert abs(poles[0]) < abs(poles[1])
    assert error < 0.01


def test_a_complex_pair_is_recovered():
    _, poles, _ = frontend.fit_poles(FREQUENCY, resonant(900, 2e9, 0.8))
    assert np.abs(poles) == pytest.approx([2e9, 2e9], rel=0.02)
    assert frontend.quality(poles) == pytest.approx(0.8, rel=0.02)
    assert np.all(poles.real < 0)


def test_pole_bandwidth_of_one_dominant_pole():
    poles = frontend.poles_of(math.sqrt(1e9 * 1e12), math.sqrt(1e9 * 1e12) / (1e9 + 1e12))
    assert frontend.pole_bandwidth(poles) == pytest.approx(1e9, rel=0.01)


def test_pole_bandwidth_of_two_equal_poles():
    poles = frontend.poles_of(1e9, 0.5)
    assert frontend.pole_bandwidth(poles) == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-3)


def test_measured_bandwidth_of_one_pole():
    assert frontend.bandwidth(FREQUENCY, real_poles(1, 1e9, 1e13)) == pytest.approx(1e9, rel=0.01)


def test_response_without_a_corner_fails():
    with pytest.raises(RecordError, match="3 dB"):
        frontend.bandwidth(FREQUENCY, np.full(len(FREQUENCY), 5.0 + 0j))


LOW = np.logspace(3, np.log10(40e6), 180)


def highpass(corner, second=2e9):
    s = 1j * LOW
    return 900 * (s / corner) / (1 + s / corner) / (1 + s / second)


@pytest.mark.parametrize("corner", [50e3, 200e3, 1.3e6])
def test_highpass_corner_of_one_zero_and_pole(corner):
    response = highpass(corner)
    # midband at 20 MHz sits a little below the flat level when the corner is high
    assert frontend.highpass_corner(LOW, response) == pytest.approx(corner, rel=0.01)
    assert frontend.highpass_error(LOW, response, corner) < 0.05
    assert frontend.highpass_error(LOW, response, 2 * corner) > 1.0


def test_highpass_without_a_corner_or_with_few_points_fails():
    with pytest.raises(RecordError, match="3 dB below"):
        frontend.highpass_corner(LOW, np.full(len(LOW), 5.0 + 0j))
    with pytest.raises(RecordError, match="outside the sweep"):
        frontend.highpass_corner(LOW[:100], highpass(200e3)[:100])
    coarse = np.logspace(3, np.log10(40e6), 12)
    response = 900 * (1j * coarse / 200e3) / (1 + 1j * coarse / 200e3)
    with pytest.raises(RecordError, match="too few points"):
        frontend.highpass_error(coarse, response, 200e3)


def test_step_response_of_one_dominant_pole():
    time = np.array([-1e-9, 0.0, 1 / (2 * np.pi * 1e9), 10e-9])
    step = frontend.step_response(time, (-1e9 + 0j, -1e13 + 0j))
    assert step == pytest.approx([0, 0, 1 - math.exp(-1), 1], abs=2e-3)


def test_step_response_of_equal_poles_and_of_a_complex_pair_ends_at_one():
    time = np.linspace(0, 20e-9, 2001)
    equal = frontend.step_response(time, (-1e9 + 0j, -1e9 + 0j))
    assert equal[100] == pytest.approx(1 - (1 + 2 * np.pi) * math.exp(-2 * np.pi), rel=1e-6)
    ringing = frontend.step_response(time, frontend.poles_of(1e9, 2.0))
    assert ringing[-1] == pytest.approx(1, abs=1e-4)
    assert ringing.max() > 1.4


# noise

def test_noise_terms_group_devices_and_refer_them_to_the_input():
    devices = {"m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-4,
               "r.xdut.xs2d.xrloadp.rbody": 2e-4,
               "m.xdut.xbuffer.xmp.msky130_fd_pr__nfet_01v8_lvt": 2e-4,
               "r.xdut.xreplica.xrlp.rbody": 1e-4,
               "rpd": 1e-4}
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    terms = frontend.noise_terms(total, devices, 1000.0, noise.GROUPS)
    assert terms["core"] == pytest.approx(3e-7)
    assert terms["converter_buffer"] == pytest.approx(math.sqrt(8e-8) / 1000)
    assert terms["replica"] == pytest.approx(1e-7)
    assert terms["other"] == pytest.approx(1e-7)
    assert terms["cancellation"] == 0
    assert terms["total"] == pytest.approx(total / 1000)


def test_noise_terms_refuse_a_zero_transimpedance():
    with pytest.raises(RecordError):
        frontend.noise_terms(1e-3, {}, 0.0, noise.GROUPS)


# trim dac

def ideal_dac(lsb=1.6e-3, offset=0.0):
    return offset + lsb * (np.arange(64) - 32)


def test_trim_steps_of_an_ideal_dac():
    trim = frontend.trim_steps(ideal_dac())
    assert trim["lsb"] == pytest.approx(1.6e-3)
    assert trim["step_min"] == pytest.approx(1.6e-3)
    assert trim["step_max"] == pytest.approx(1.6e-3)
    assert trim["dnl"] == pytest.approx(0, abs=1e-9)
    assert trim["monotonic"]


@pytest.mark.parametrize("small, large", [(31, 15), (15, 31)])
def test_trim_steps_find_the_smallest_and_largest_step_wherever_they_are(small, large):
    outputs = ideal_dac()
    outputs[small + 1:] -= 0.6e-3
    outputs[large + 1:] += 0.6e-3
    trim = frontend.trim_steps(outputs)
    assert trim["step_min"] == pytest.approx(1.0e-3)
    assert trim["step_max"] == pytest.approx(2.2e-3)
    assert trim["dnl"] == pytest.approx(0.375, rel=1e-6)


def test_trim_steps_see_a_falling_code():
    outputs = ideal_dac()
    outputs[40] = outputs[38]
    assert not frontend.trim_steps(outputs)["monotonic"]


@pytest.mark.parametrize("outputs", [np.zeros(63), np.full(64, np.nan), np.zeros(64)])
def test_trim_steps_refuse_a_wrong_table(outputs):
    with pytest.raises(RecordError):
        frontend.trim_steps(outputs)


# offset search

def test_search_ends_on_the_last_code_at_or_below_zero():
    outputs = ideal_dac(offset=-10.3e-3)
    code = frontend.sar_search(lambda index: outputs[index])
    assert code == 38
    assert outputs[code] <= 0 < outputs[code + 1]


def test_search_with_zero_offset_keeps_the_middle_code():
    outputs = ideal_dac(offset=-0.1e-3)
    assert frontend.sar_search(lambda index: outputs[index]) == 32


@pytest.mark.parametrize("error, code", [(3.3e-3, 36), (-3.3e-3, 40)])
def test_comparator_error_moves_the_code_by_its_sign(error, code):
    outputs = ideal_dac(offset=-10.3e-3)
    assert frontend.sar_search(lambda index: outputs[index], error) == code


def test_search_needs_one_noise_value_a_decision():
    with pytest.raises(ValueError):
        frontend.sar_search(lambda index: 0.0, 0.0, [0.0, 0.0])


def test_residual_of_a_shifted_dac():
    code, left = frontend.residual(ideal_dac(offset=5e-3), -10.3e-3)
    assert code == 38
    assert left == pytest.approx(-10.3e-3 + 6 * 1.6e-3)


def test_worst_residual_is_one_step_and_the_error():
    worst, _, _ = frontend.worst_residual(ideal_dac(), 3e-3, count=801)
    assert abs(worst) == pytest.approx(1.6e-3 + 3e-3, rel=0.02)
    assert abs(worst) <= 1.6e-3 + 3e-3 + 1e-12


def test_worst_residual_needs_a_range_wider_than_the_error():
    with pytest.raises(RecordError, match="narrower"):
        frontend.worst_residual(ideal_dac(lsb=0.1e-3), 5e-3)
