import math

import numpy as np
import pytest

from model import ber
from model.records import RecordError

# poles far above the bit rate leave no intersymbol interference
FAST = (-1e13 + 0j, -2e13 + 0j)


def test_gaussian_tail_at_known_points():
    assert ber.tail(7.034) == pytest.approx(1e-12, rel=0.01)
    assert ber.tail(6.0) == pytest.approx(9.87e-10, rel=0.001)
    assert ber.tail(0.0) == pytest.approx(0.5)


def test_record_is_long_prbs7():
    bits = ber.record_bits()
    assert len(bits) >= 2 ** 15
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.sum(bits[:127]) == 64


def test_eye_without_interference_is_the_full_swing():
    link = ber.Link(1000.0, FAST, 1e-6)
    bits = ber.record_bits(1270)
    opening, _ = ber.eye_opening(ber.sampled(link, 100e-6, bits), bits)
    assert opening == pytest.approx(0.1, rel=1e-4)


def test_eye_of_one_slow_pole_loses_what_a_bit_cannot_reach():
    pole = 1 / (2 * np.pi * 0.4e-9)
    link = ber.Link(1000.0, (-pole + 0j, -1e14 + 0j), 1e-6)
    bits = ber.record_bits(1270)
    opening, phase = ber.eye_opening(ber.sampled(link, 100e-6, bits), bits)
    # the worst one follows a long run of zeros and is sampled at the end of its bit
    reach = 1 - math.exp(-2 * (ber.PHASES - 0.5) / ber.PHASES)
    assert phase == ber.PHASES - 1
    assert opening == pytest.approx(0.1 * (2 * reach - 1), rel=0.02)


def test_ratio_without_interference_is_the_tail_of_half_the_swing():
    link = ber.Link(1000.0, FAST, 1e-6)
    bits = ber.record_bits(1270)
    ratio = ber.link_ber(link, 12e-6, bits)
    assert ratio == pytest.approx(ber.tail(6.0), rel=1e-3)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_ratio_takes_the_worse_sign_of_the_offset(offset):
    link = ber.Link(1000.0, FAST, 1e-6, offset)
    bits = ber.record_bits(1270)
    ratio = ber.link_ber(link, 12e-6, bits)
    # PRBS7 has 64 ones and 63 zeros, so an offset that lowers the ones is the worse sign
    assert ratio == pytest.approx((64 * ber.tail(4.0) + 63 * ber.tail(8.0)) / 127, rel=1e-6)


def test_ratio_picks_the_best_phase():
    samples = np.array([[0.01, -0.01, 0.01, -0.01], [0.05, -0.05, 0.05, -0.05], [0.02, -0.02, 0.02, -0.02]])
    bits = np.array([1, 0, 1, 0])
    ratio, phase = ber.bit_error_ratio(samples, bits, 0.01)
    assert phase == 1
    assert ratio == pytest.approx(ber.tail(5.0))
    ratio, phase = ber.bit_error_ratio(samples[::-1], bits, 0.01)
    assert phase == 1


def test_sensitivity_without_interference_or_offset():
    link = ber.Link(1000.0, FAST, 1e-6)
    bits = ber.record_bits(1270)
    found = ber.sensitivity(lambda amplitude: ber.link_ber(link, amplitude, bits))
    assert found == pytest.approx(2 * 7.034e-6, rel=0.002)


def test_sensitivity_grows_by_twice_the_offset_in_current():
    link = ber.Link(1000.0, FAST, 1e-6, 5e-3)
    bits = ber.record_bits(1270)
    found = ber.sensitivity(lambda amplitude: ber.link_ber(link, amplitude, bits))
    # the worse sign leaves half the bits at (A/2 - 5 uA)/sigma, so Q is a little below 7.034 there
    assert 2 * (5e-6 + 6.9e-6) < found < 2 * (5e-6 + 7.034e-6)


def test_sensitivity_search_needs_a_bracket():
    with pytest.raises(RecordError):
        ber.sensitivity(lambda amplitude: 0.5)
    with pytest.raises(RecordError):
        ber.sensitivity(lambda amplitude: 0.0)


def test_noisy_record_is_seeded_and_counts_errors():
    link = ber.Link(1000.0, FAST, 10e-6)
    bits = ber.record_bits(12700)
    first = ber.noisy_record(link, 20e-6, bits)
    assert first == ber.noisy_record(link, 20e-6, bits)
    assert first[0] == pytest.approx(len(bits) * ber.tail(1.0), rel=0.1)
    assert ber.noisy_record(link, 20e-6, bits, seed=ber.NOISE_SEED + 1) != first


def test_record_of_one_level_fails():
    link = ber.Link(1000.0, FAST, 1e-6)
    bits = np.ones(200, dtype=int)
    with pytest.raises(RecordError):
        ber.eye_opening(ber.sampled(link, 100e-6, bits), bits)


def test_short_record_and_zero_noise_fail():
    link = ber.Link(1000.0, FAST, 0.0)
    with pytest.raises(RecordError):
        ber.sampled(link, 1e-5, np.array([0, 1, 0]))
    bits = ber.record_bits(254)
    with pytest.raises(RecordError):
        ber.link_ber(link, 1e-5, bits)


def test_loop_takes_a_square_wave_down_by_its_known_wander():
    # half periods of 500 bits, corner such that the corner's rate times half a period is 1
    bits = np.concatenate([np.ones(500, int), np.zeros(500, int)])
    corner = 1 / (2 * np.pi * 500 * ber.UNIT_INTERVAL_S)
    link = ber.Link(1000.0, FAST, 1e-6, highpass_hz=corner)
    samples = ber.sampled(link, 100e-6, bits)
    opening, _ = ber.eye_opening(samples, bits)
    assert opening == pytest.approx(0.1 * (1 - math.tanh(0.5)), rel=0.005)
    # the ones fall and the zeros rise through each half period, and the record repeats
    assert samples[0, 0] > samples[0, 499] > 0 > samples[0, 999] > samples[0, 500]
    assert np.mean(samples) == pytest.approx(0, abs=1e-6)


def test_loop_without_a_corner_leaves_the_samples_alone():
    bits = ber.record_bits(1270)
    plain = ber.sampled(ber.Link(1000.0, FAST, 1e-6), 100e-6, bits)
    assert np.array_equal(ber.sampled(ber.Link(1000.0, FAST, 1e-6, highpass_hz=0.0), 100e-6, bits), plain)
    with pytest.raises(RecordError):
        ber.sampled(ber.Link(1000.0, FAST, 1e-6, highpass_hz=-1e5), 100e-6, bits)
    with pytest.raises(RecordError):
        ber.sampled(ber.Link(1000.0, FAST, 1e-6, highpass_hz=math.nan), 100e-6, bits)


def test_run_record_holds_one_run_between_whole_periods():
    bits = ber.run_bits(1270, 72)
    assert len(bits) == 1270 + 72
    assert np.array_equal(bits[:635], ber.record_bits(1270)[:635])
    longest = max(len(run) for run in "".join(map(str, bits)).split("0"))
    assert longest >= 72


@pytest.mark.parametrize("corner", [50e3, 200e3])
def test_droop_of_a_run_is_half_the_decay_of_its_last_one(corner):
    # the last one of the run falls by 1 - exp(-x) of half the swing, the zeros stay near their level
    link = ber.Link(1000.0, FAST, 1e-6, highpass_hz=corner)
    decay = 1 - math.exp(-2 * np.pi * corner * 72 * ber.UNIT_INTERVAL_S)
    assert ber.droop(link, 100e-6) == pytest.approx(100 * decay / 2, rel=0.06)
    assert ber.droop(ber.Link(1000.0, FAST, 1e-6), 100e-6) == pytest.approx(0, abs=1e-9)


def test_droop_of_a_shut_eye_fails():
    pole = 1 / (2 * np.pi * 3e-9)
    link = ber.Link(1000.0, (-pole + 0j, -1e14 + 0j), 1e-6, highpass_hz=1e5)
    with pytest.raises(RecordError, match="shut"):
        ber.droop(link, 100e-6, count=1270)
