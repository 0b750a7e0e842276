"""Eye and bit error ratio of a PRBS record through the model's response, with Gaussian noise and an offset."""

import dataclasses
import math

import numpy as np
from scipy import optimize, signal, special

from model.frontend import step_response
from model.prbs import prbs7
from model.records import RecordError

UNIT_INTERVAL_S = 0.8e-9
RECORD_BITS = 2 ** 15
SPAN_BITS = 24
PHASES = 32
NOISE_SEED = 1
TARGET_BER = 1e-12
RUN_BITS = 72


@dataclasses.dataclass(frozen=True)
class Link:
    transimpedance_ohm: float
    poles_hz: tuple
    noise_a: float
    offset_v: float = 0.0
    unit_interval_s: float = UNIT_INTERVAL_S
    highpass_hz: float = 0.0


def tail(q):
    """Probability that a unit Gaussian exceeds q."""
    return 0.5 * special.erfc(np.asarray(q, float) / math.sqrt(2))


def pulse_samples(link, phases=PHASES, span=SPAN_BITS):
    """Response to one bit of unit current, in volts, at span bits for each sampling phase (rows)."""
    unit = link.unit_interval_s
    delays = (np.arange(span)[None, :] + (np.arange(phases)[:, None] + 0.5) / phases) * unit
    step = lambda time: step_response(time, link.poles_hz)
    return link.transimpedance_ohm * (step(delays) - step(delays - unit))


def wander(link, symbols, phases=PHASES):
    """The cancellation loop's share of the output at each bit and phase, for a record that repeats.

    The loop is a first-order high-pass, so its share is the input current through a first-order low-pass at
    the corner, taken off the signal. Its tail spans thousands of bits, so it is run as a recursion on the
    symbols and not folded into the pulse. Leaving the two poles out of it errs by about the corner over the
    poles, under 1e-3.
    """
    symbols = np.asarray(symbols, float)
    rate = 2 * np.pi * link.highpass_hz
    decay = math.exp(-rate * link.unit_interval_s)

    # state at the start of each bit, with the start chosen so that the record repeats
    state = signal.lfilter([0.0, 1 - decay], [1.0, -decay], symbols)
    last = decay * state[-1] + (1 - decay) * symbols[-1]
    state = state + decay ** np.arange(len(symbols)) * last / (1 - decay ** len(symbols))

    into_bit = np.exp(-rate * (np.arange(phases) + 0.5) / phases * link.unit_interval_s)[:, None]
    return link.transimpedance_ohm * (into_bit * state[None, :] + (1 - into_bit) * symbols[None, :])


def sampled(link, amplitude_a, bits, phases=PHASES, span=SPAN_BITS):
    """Output at each bit for each phase. The cancellation loop holds the average at zero, so each bit is
    plus or minus half the peak-to-peak current."""
    bits = np.asarray(bits, int)
    if len(bits) <= span:
        raise RecordError(f"a record needs more than {span} bits")
    if not link.highpass_hz >= 0:
        raise RecordError("the cancellation corner must be zero or positive")
    symbols = (bits - 0.5) * amplitude_a
    padded = np.concatenate([symbols[-span:], symbols])
    pulses = pulse_samples(link, phases, span)
    output = np.array([np.convolve(padded, row)[span:span + len(bits)] for row in pulses])
    if link.highpass_hz > 0:
        output = output - wander(link, symbols, phases)
    return output


def eye_opening(samples, bits):
    """Vertical opening at the best phase and that phase's index; negative when the eye is shut."""
    bits = np.asarray(bits, int)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise RecordError("the record needs both ones and zeros")
    openings = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    best = int(np.argmax(openings))
    return float(openings[best]), best


def bit_error_ratio(samples, bits, sigma_v, offset_v=0.0):
    """Bit error ratio at the best phase, for the worse sign of the offset, and that phase's index."""
    if not sigma_v > 0:
        raise RecordError("the noise must be positive")
    bits = np.asarray(bits, int)
    sign = np.where(bits == 1, 1.0, -1.0)
    worst = None
    for offset in (offset_v, -offset_v):
        margins = sign * (samples + offset) / sigma_v
        ratios = np.mean(tail(margins), axis=1)
        if worst is None or np.min(ratios) > np.min(worst):
            worst = ratios
    best = int(np.argmin(worst))
    return float(worst[best]), best


def record_bits(count=RECORD_BITS):
    return prbs7(count)


def run_bits(count=RECORD_BITS, run=RUN_BITS):
    """PRBS7 with one run of identical ones in its middle, between two whole periods."""
    bits = prbs7(count)
    half = count // 2 // 127 * 127
    return np.concatenate([bits[:half], np.ones(run, int), bits[half:]])


def droop(link, amplitude_a, count=RECORD_BITS, run=RUN_BITS):
    """Loss of eye in percent over a run of identical digits, against the PRBS7 eye at the same average."""
    plain = record_bits(count)
    reference, _ = eye_opening(sampled(link, amplitude_a, plain), plain)
    if reference <= 0:
        raise RecordError("the PRBS7 eye is shut, so no droop can be taken against it")
    runs = run_bits(count, run)
    opening, _ = eye_opening(sampled(link, amplitude_a, runs), runs)
    return 100 * (1 - opening / reference)


def link_ber(link, amplitude_a, bits):
    return bit_error_ratio(sampled(link, amplitude_a, bits), bits, link.noise_a * link.transimpedance_ohm,
                           link.offset_v)[0]


def sensitivity(ber_of_amplitude, target=TARGET_BER, low=1e-7, high=1e-3):
    """Peak-to-peak current at which the bit error ratio falls to target, by a search over amplitude."""
    distance = lambda amplitude: math.log10(max(ber_of_amplitude(amplitude), 1e-300)) - math.log10(target)
    if distance(low) <= 0:
        raise RecordError(f"the ratio is already below {target:g} at {low * 1e6:g} uA")
    if distance(high) >= 0:
        raise RecordError(f"the ratio is still above {target:g} at {high * 1e6:g} uA")
    return optimize.brentq(lambda amplitude: distance(amplitude), low, high, xtol=1e-10, rtol=1e-6)


def noisy_record(link, amplitude_a, bits, seed=NOISE_SEED):
    """Decisions at the noiseless best phase with seeded Gaussian noise: errors and the noisy eye."""
    samples = sampled(link, amplitude_a, bits)
    _, phase = eye_opening(samples, bits)
    noise = np.random.default_rng(seed).normal(0.0, link.noise_a * link.transimpedance_ohm, len(bits))
    received = samples[phase] + noise + link.offset_v
    errors = int(np.sum((received > 0) != (np.asarray(bits) == 1)))
    opening = float(received[bits == 1].min() - received[bits == 0].max())
    return errors, opening
