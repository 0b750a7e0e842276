"""Equations of the front end's model: transimpedance, poles, noise terms, trim steps and the offset search."""

import math
import re

import numpy as np
from scipy import optimize

from model.records import RecordError

MIDBAND_HZ = 20e6
FIT_FLOOR_DB = -10.0
TRIM_BITS = 6
TRIM_CODES = 2 ** TRIM_BITS
MID_CODE = TRIM_CODES // 2


# transimpedance

def at_frequency(frequency, response, where):
    """Complex response at one frequency, interpolated in log frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise RecordError("frequencies must rise")
    if not frequency[0] <= where <= frequency[-1]:
        raise RecordError(f"{where:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if not np.all(np.isfinite(response)):
        raise RecordError("the response has non-finite points")
    position = np.log(where)
    real = np.interp(position, np.log(frequency), response.real)
    imaginary = np.interp(position, np.log(frequency), response.imag)
    return complex(real, imaginary)


def chain(*responses):
    """The transfer of blocks in cascade, each simulated with its own load and driven ideally."""
    product = np.ones_like(np.asarray(responses[0], complex))
    for response in responses:
        response = np.asarray(response, complex)
        if response.shape != product.shape:
            raise RecordError("the blocks were swept on different frequencies")
        product = product * response
    return product


def decibels(value):
    return 20 * math.log10(abs(value))


# poles

def poles_of(natural_hz, quality):
    """The two poles in Hz (negative real parts) of 1 + s/(w Q) + (s/w)^2."""
    root = np.sqrt(complex(1 / (4 * quality ** 2) - 1))
    poles = natural_hz * np.array([-1 / (2 * quality) + root, -1 / (2 * quality) - root])
    return poles[np.argsort(np.abs(poles))]


def second_order(frequency, midband, poles_hz):
    s = 1j * np.asarray(frequency, float)
    first, second = poles_hz
    return midband * first * second / ((s - first) * (s - second))


def fit_poles(frequency, response, midband_hz=MIDBAND_HZ, floor_db=FIT_FLOOR_DB):
    """Two poles fitted to the magnitude from midband down to floor_db, as a natural frequency and a Q.

    A Q below 0.5 gives two real poles, a higher one a complex pair. Returns the midband magnitude, the poles
    in Hz (the one nearer the origin first) and the fit's rms error in dB.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    midband = abs(at_frequency(frequency, response, midband_hz))
    relative = 20 * np.log10(np.abs(response) / midband)
    above = frequency >= midband_hz
    below = np.flatnonzero(above & (relative < floor_db))
    if len(below) == 0:
        raise RecordError(f"the response never falls {-floor_db:g} dB below midband")
    band = above & (frequency <= frequency[below[0]])
    if np.sum(band) < 6:
        raise RecordError("too few points between midband and the fit floor")
    corner = bandwidth(frequency, response, midband_hz)

    def error(logs):
        model = second_order(frequency[band], 1.0, poles_of(*np.exp(logs)))
        return 20 * np.log10(np.abs(model)) - relative[band]

    found = optimize.least_squares(error, np.log([corner, 0.6]))
    if not found.success:
        raise RecordError(f"the pole fit did not converge: {found.message}")
    return midband, poles_of(*np.exp(found.x)), float(np.sqrt(np.mean(found.fun ** 2)))


def quality(poles_hz):
    first, second = poles_hz
    return float(np.sqrt(abs(first * second)) / abs(first + second))


def pole_bandwidth(poles_hz):
    """-3 dB frequency of the two poles."""
    level = lambda f: abs(second_order([f], 1.0, poles_hz)[0]) - 1 / math.sqrt(2)
    top = 100 * max(abs(pole) for pole in poles_hz)
    return optimize.brentq(level, 1e-6 * top, top, xtol=1e-3)


def bandwidth(frequency, response, midband_hz=MIDBAND_HZ):
    """First fall through -3 dB above midband, interpolated in log frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    level = abs(at_frequency(frequency, response, midband_hz)) / math.sqrt(2)
    magnitude = np.abs(response)
    above = np.flatnonzero(frequency >= midband_hz)
    for index in above[:-1]:
        if magnitude[index] >= level > magnitude[index + 1]:
            share = math.log(magnitude[index] / level) / math.log(magnitude[index] / magnitude[index + 1])
            return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    raise RecordError("the response does not fall 3 dB within the sweep")


def highpass_corner(frequency, response, midband_hz=MIDBAND_HZ):
    """The cancellation loop's corner: the first fall through -3 dB below midband, interpolated in log frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    level = abs(at_frequency(frequency, response, midband_hz)) / math.sqrt(2)
    magnitude = np.abs(response)
    below = np.flatnonzero(frequency <= midband_hz)
    for index in below[::-1][:-1]:
        if magnitude[index] >= level > magnitude[index - 1]:
            share = math.log(magnitude[index] / level) / math.log(magnitude[index] / magnitude[index - 1])
            return math.exp(math.log(frequency[index]) - share * math.log(frequency[index] / frequency[index - 1]))
    raise RecordError("the response does not fall 3 dB below midband within the sweep")


def highpass_error(frequency, response, corner_hz, midband_hz=MIDBAND_HZ, span=4.0):
    """Rms distance in dB of the magnitude from a first-order high-pass at the corner, within span of it."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    midband = abs(at_frequency(frequency, response, midband_hz))
    band = (frequency >= corner_hz / span) & (frequency <= corner_hz * span)
    if np.sum(band) < 6:
        raise RecordError("too few points about the high-pass corner")
    ratio = frequency[band] / corner_hz
    model = 20 * np.log10(ratio / np.sqrt(1 + ratio ** 2))
    measured = 20 * np.log10(np.abs(response[band]) / midband)
    return float(np.sqrt(np.mean((measured - model) ** 2)))


def step_response(time, poles_hz):
    """Unit step through the two poles; zero before time zero."""
    time = np.asarray(time, float)
    first, second = 2 * np.pi * np.asarray(poles_hz, complex)
    t = np.maximum(time, 0.0)
    if abs(first - second) < 1e-6 * abs(first):
        result = 1 - (1 - first * t) * np.exp(first * t)
    else:
        result = 1 + (second * np.exp(first * t) - first * np.exp(second * t)) / (first - second)
    return np.where(time > 0, result.real, 0.0)


# noise

NOISE_TERMS = {
    "core": ("core",),
    "converter_buffer": ("s2d", "buffer"),
    "cancellation": ("dcloop", "stepdet"),
    "bias": ("bias",),
    "replica": ("replica",),
    "trimdac": ("trimdac",),
}


def noise_terms(total_v, devices, transimpedance_ohm, groups):
    """Input-referred rms current of each term, from each device's integrated output noise.

    groups maps a block to the pattern of its devices' names; devices outside every block (the bench's
    photodiode resistance and bias source, the comparator) are the term "other".
    """
    if transimpedance_ohm <= 0 or total_v <= 0:
        raise RecordError("noise needs a positive total and transimpedance")
    powers = {term: 0.0 for term in NOISE_TERMS}
    powers["other"] = 0.0
    for name, value in devices.items():
        blocks = [block for block, pattern in groups.items() if re.search(pattern, "." + name)]
        terms = [term for term, members in NOISE_TERMS.items() if any(block in members for block in blocks)]
        powers[terms[0] if terms else "other"] += value ** 2
    terms = {term: math.sqrt(power) / transimpedance_ohm for term, power in powers.items()}
    terms["total"] = total_v / transimpedance_ohm
    return terms


# trim dac

def trim_steps(outputs):
    """Step, DNL and INL of the trim dac from the output at each of the 64 codes, in code order."""
    outputs = np.asarray(outputs, float)
    if outputs.shape != (TRIM_CODES,) or not np.all(np.isfinite(outputs)):
        raise RecordError(f"expected {TRIM_CODES} finite outputs, one a code")
    steps = np.diff(outputs)
    mean = (outputs[-1] - outputs[0]) / (TRIM_CODES - 1)
    if mean == 0:
        raise RecordError("the trim dac does not move the output")
    line = outputs[0] + mean * np.arange(TRIM_CODES)
    return {
        "steps": steps,
        "lsb": mean,
        "step_min": float(np.min(np.abs(steps))),
        "step_max": float(np.max(np.abs(steps))),
        "dnl": float(np.max(np.abs(steps / mean - 1))),
        "inl": float(np.max(np.abs((outputs - line) / mean))),
        "monotonic": bool(np.all(steps * np.sign(mean) > 0)),
    }


# offset search

def sar_search(output_of_code, comparator_error=0.0, decision_noise=()):
    """Code that the search of the calibration logic ends on.

    Bits are tried from the most significant down, starting from the middle code; a decision of q high
    (the output plus the comparator's error above zero) clears the trial bit. decision_noise, if given,
    holds one extra error for each of the six decisions.
    """
    noise = list(decision_noise) or [0.0] * TRIM_BITS
    if len(noise) != TRIM_BITS:
        raise ValueError(f"one noise value for each of the {TRIM_BITS} decisions")
    code = MID_CODE
    for position, extra in zip(range(TRIM_BITS - 1, -1, -1), noise):
        if output_of_code(code) + comparator_error + extra > 0:
            code &= ~(1 << position)
        if position > 0:
            code |= 1 << (position - 1)
    return code


def shifted(outputs, offset):
    """Output at each code for an untrimmed offset (the output at the middle code) of the given value."""
    outputs = np.asarray(outputs, float)
    return outputs - outputs[MID_CODE] + offset


def trim_range(outputs):
    """Untrimmed offsets that some code can null: from minus the rise above mid code to the fall below it."""
    outputs = np.asarray(outputs, float)
    low, high = sorted((outputs[MID_CODE] - outputs[-1], outputs[MID_CODE] - outputs[0]))
    return low, high


def residual(outputs, offset, comparator_error=0.0, decision_noise=()):
    table = shifted(outputs, offset)
    code = sar_search(lambda index: table[index], comparator_error, decision_noise)
    return code, float(table[code])


def worst_residual(outputs, comparator_error, count=401):
    """Largest residual magnitude over untrimmed offsets across the trim range, for either sign of the error.

    The range is narrowed by the error and one step at each end, so that no offset needs a code beyond the rails.
    """
    low, high = trim_range(outputs)
    margin = abs(comparator_error) + np.max(np.abs(np.diff(outputs)))
    if high - low <= 2 * margin:
        raise RecordError("the trim range is narrower than the comparator's error")
    worst = (0.0, 0.0, 0.0)
    for offset in np.linspace(low + margin, high - margin, count):
        for error in (comparator_error, -comparator_error):
            _, left = residual(outputs, offset, error)
            if abs(left) > abs(worst[0]):
                worst = (left, float(offset), error)
    return worst
