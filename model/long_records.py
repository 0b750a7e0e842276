"""Records too long for the sign-off run, from the parameters that the model's command wrote at one corner."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from model import ber, frontend
from model.records import RecordError

SAMPLES_PER_BIT = 16
SPECTRUM_BITS = 2 ** 16
SEARCH_DRAWS = 200
KEYS = ("transimpedance_ohm", "poles_hz", "noise_decision_a", "highpass_hz", "residual_offset_v",
        "comparator_offset_sigma_v", "comparator_noise_v", "trim_outputs_v", "dc_transfer")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no parameters at {path}; run the model bench at tt first")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return parameters


def link_of(parameters, offset=True):
    poles = tuple(complex(real, imaginary) for real, imaginary in parameters["poles_hz"])
    return ber.Link(parameters["transimpedance_ohm"], poles, parameters["noise_decision_a"],
                    parameters["residual_offset_v"] if offset else 0.0, highpass_hz=parameters["highpass_hz"])


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def ber_curve(parameters, folder):
    link, bits = link_of(parameters, offset=False), ber.record_bits()
    amplitudes = np.arange(4, 61, 1.0)
    ratios = [ber.link_ber(link, amplitude * 1e-6, bits) for amplitude in amplitudes]
    write(folder / "ber_curve.csv", ["amplitude_uapp", "ber"], [[f"{a:g}", f"{r:.4e}"] for a, r in zip(amplitudes, ratios)])
    found = ber.sensitivity(lambda amplitude: ber.link_ber(link, amplitude, bits))

    # the same curve with the worst calibration residual as a threshold offset
    shifted = link_of(parameters)
    shifted_ratios = [ber.link_ber(shifted, amplitude * 1e-6, bits) for amplitude in amplitudes]
    write(folder / "ber_curve_offset.csv", ["amplitude_uapp", "ber"],
          [[f"{a:g}", f"{r:.4e}"] for a, r in zip(amplitudes, shifted_ratios)])
    found_offset = ber.sensitivity(lambda amplitude: ber.link_ber(shifted, amplitude, bits))
    return {"sensitivity_uapp": found * 1e6, "sensitivity_offset_uapp": found_offset * 1e6,
            "ber_at_15uapp": ratios[int(np.flatnonzero(amplitudes == 15)[0])],
            "residual_offset_mv": shifted.offset_v * 1e3, "noise_decision_ua": link.noise_a * 1e6}


def linearity(parameters, folder):
    transfer = parameters["dc_transfer"]
    current, output = np.array(transfer["photocurrent_a"]), np.array(transfer["output_v"])
    average = transfer["average_a"]
    if len(current) < 10 or np.any(np.diff(current) <= 0):
        raise RecordError("the dc transfer must rise in photocurrent")
    if current[0] > average - 100e-6 + 1e-12 or current[-1] < average + 100e-6 - 1e-12:
        raise RecordError("the dc transfer does not span 200 uA peak-to-peak about its average")
    slope = (np.interp(average + 5e-6, current, output) - np.interp(average - 5e-6, current, output)) / 10e-6
    phase = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
    rows, worst = [], 0.0
    for amplitude in np.arange(20e-6, 200e-6 + 1e-12, 20e-6):
        swing = np.interp(average + amplitude / 2, current, output) - np.interp(average - amplitude / 2, current, output)
        compression = 20 * math.log10(swing / (slope * amplitude))
        sine = np.interp(average + amplitude / 2 * np.sin(phase), current, output)
        spectrum = np.abs(np.fft.rfft(sine))
        distortion = math.sqrt(np.sum(spectrum[2:6] ** 2)) / spectrum[1]
        rows.append([f"{amplitude * 1e6:g}", f"{swing * 1e3:.3f}", f"{compression:.4f}", f"{distortion * 100:.4f}"])
        worst = max(worst, distortion)
    write(folder / "linearity.csv", ["amplitude_uapp", "output_mvpp", "compression_db", "thd_pct"], rows)
    return {"dc_transimpedance_ohm": abs(slope), "output_200uapp_mvpp": float(rows[-1][1]),
            "compression_200uapp_db": float(rows[-1][2]), "thd_200uapp_pct": float(rows[-1][3])}


def spectrum(parameters, folder, amplitude=100e-6):
    link = link_of(parameters)
    bits = ber.record_bits(SPECTRUM_BITS)
    step = link.unit_interval_s / SAMPLES_PER_BIT
    taps = np.arange(ber.SPAN_BITS * SAMPLES_PER_BIT) * step
    response = np.diff(frontend.step_response(np.append(taps, taps[-1] + step), link.poles_hz))
    data = np.repeat((bits - 0.5) * amplitude, SAMPLES_PER_BIT)
    wave = link.transimpedance_ohm * np.convolve(data, response)[:len(data)]
    white = np.random.default_rng(ber.NOISE_SEED).normal(0.0, 1.0, len(data))
    shaped = np.convolve(white, response)[:len(data)]
    wave += shaped / np.std(shaped) * link.noise_a * link.transimpedance_ohm
    frequency, density = signal.welch(wave, fs=1 / step, nperseg=127 * SAMPLES_PER_BIT * 8, window="hann")
    keep = frequency > 0
    write(folder / "spectrum.csv", ["frequency_mhz", "psd_dbv_per_hz"],
          [[f"{f / 1e6:.4f}", f"{10 * math.log10(d):.3f}"] for f, d in zip(frequency[keep], density[keep])])
    total = np.sum(density[keep])
    return {"output_rms_mv": float(np.std(wave)) * 1e3,
            "power_above_700mhz_pct": 100 * float(np.sum(density[frequency > 700e6]) / total),
            "power_above_1250mhz_pct": 100 * float(np.sum(density[frequency > 1250e6]) / total),
            "line_spacing_mhz": 1 / (127 * link.unit_interval_s) / 1e6}


def calibration_sweep(parameters, folder):
    outputs = np.array(parameters["trim_outputs_v"])
    sigma_offset, sigma_noise = parameters["comparator_offset_sigma_v"], parameters["comparator_noise_v"]
    low, high = frontend.trim_range(outputs)
    generator = np.random.default_rng(ber.NOISE_SEED)
    rows, inside = [], []
    for offset in np.arange(math.floor(low * 1e3) - 5, math.ceil(high * 1e3) + 5.01, 0.25) * 1e-3:
        code, left = frontend.residual(outputs, offset)
        drawn = []
        for _ in range(SEARCH_DRAWS):
            error = generator.normal(0.0, sigma_offset)
            drawn.append(frontend.residual(outputs, offset, error, generator.normal(0.0, sigma_noise, 6))[1])
        drawn = np.abs(drawn)
        rows.append([f"{offset * 1e3:.2f}", code, f"{left * 1e3:.4f}", f"{math.sqrt(np.mean(drawn ** 2)) * 1e3:.4f}",
                     f"{np.max(drawn) * 1e3:.4f}"])
        if low <= offset <= high:
            inside.append((abs(left), math.sqrt(np.mean(drawn ** 2)), np.max(drawn)))
    write(folder / "calibration_sweep.csv",
          ["offset_untrimmed_mv", "code", "residual_mv", "residual_rms_mv", "residual_max_mv"], rows)
    inside = np.array(inside)
    return {"trim_range_low_mv": low * 1e3, "trim_range_high_mv": high * 1e3,
            "residual_ideal_max_mv": float(inside[:, 0].max()) * 1e3,
            "residual_rms_mv": float(math.sqrt(np.mean(inside[:, 1] ** 2))) * 1e3,
            "residual_max_mv": float(inside[:, 2].max()) * 1e3}


RECORDS = {"ber_curve": ber_curve, "linearity": linearity, "spectrum": spectrum,
           "calibration_sweep": calibration_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records from the model's parameters")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/records"))
    arguments = parser.parse_args(argv)
    try:
        figures = RECORDS[arguments.record](load(arguments.parameters), arguments.folder)
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
