"""The model's command bench: simulates the blocks at one corner, fits the model and prints its figures."""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import ber, decks, frontend, netlist, noise
from model.loopgain import FAILURE
from model.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
# ngspice only warns when it drops a malformed device line, so that counts as a failure too
DROPPED = re.compile(r"(?im)^\s*warning:.*\bignored\b")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EYE_AMPLITUDE_A = 100e-6
# one run has no mismatch to draw the comparator's offset from, so its sigma is taken at the specification's limit
COMPARATOR_OFFSET_SIGMA_V = 2e-3
ERROR_SIGMAS = 3
DECISION_LOW_HZ, DECISION_HIGH_HZ = 1e6, 10e9
# ngspice and the model integrate the same points as power laws, so they agree far closer than this
DECISION_AGREEMENT = 0.02
LIGHT_A = (50e-6, 200e-6)


def parse_figures(text):
    """name = number lines of an ngspice log; a name printed twice is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match[1] in figures:
            raise RecordError(f"{match[1]} is printed twice")
        figures[match[1]] = float(match[2])
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)} in the log")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{where}: a non-finite value among {', '.join(names)}")
    return values


def read_wrdata(path, columns):
    """The finite table of a wrdata file written with wr_singlescale and wr_vecnames, at least ten rows."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: not a table of numbers") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: expected {columns} finite columns on ten rows or more")
    return table


def read_response(path):
    """Frequency and one complex vector, whose real and imaginary parts share a column name."""
    table = read_wrdata(path, 3)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: frequencies that do not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_sweep(path, count):
    """The sweep and count real columns of a dc wrdata file."""
    return read_wrdata(path, count + 1).T


class Simulator:
    def __init__(self, folder, header, cells_text):
        self.folder, self.header = Path(folder), header
        self.cells = self.folder / "model_cells.spice"
        self.cells.write_text(cells_text)
        self.drop = netlist.subcircuit_names(cells_text)

    def run(self, name, template):
        source = self.folder / f"{name}_template.sp"
        source.write_text(template)
        lines = netlist.expand(source, drop=self.drop, root=ROOT)
        body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([f"* {lines[0]}", f'.include "{self.header}"', f'.include "{self.cells}"',
                                   *body, ".end"]) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or FAILURE.search(log) or DROPPED.search(log):
            raise RecordError(f"ngspice failed on {deck}, see {name}.log")
        return parse_figures(done.stdout)


def simulate(simulator):
    """Every deck of the model at this corner, and what the model needs from each."""
    folder = simulator.folder
    results = {}

    figures = simulator.run("circuit", decks.circuit(ROOT))
    results["circuit"] = read_response(folder / "circuit_ac.txt")
    results["noise"] = noise.read_parts(folder / "noise_parts.txt")
    results["decision_noise"] = tuple(read_wrdata(folder / "decision_noise.txt", 2).T)
    (results["decision_onoise_v"],) = require(figures, ("decision_onoise_v",), "circuit")

    figures = simulator.run("core", decks.core(ROOT))
    tia, vref, hold = require(figures, ("tia_v", "vref_v", "hold_v"), "core")
    results["core"] = read_response(folder / "core_ac.txt")
    results["loop"] = {light: read_response(folder / f"core_low_{light * 1e6:.0f}u.txt") for light in LIGHT_A}

    figures = simulator.run("converter", decks.converter(ROOT, tia, vref))
    s2dp, s2dn = require(figures, ("s2dp_v", "s2dn_v"), "converter")
    codes = require(figures, [f"trim_out_mv_{code}" for code in range(frontend.TRIM_CODES)], "converter")
    results["trim_outputs_v"] = np.array(codes) * 1e-3
    results["converter"] = read_response(folder / "converter_ac.txt")

    figures = simulator.run("buffer", decks.buffer(ROOT, s2dp, s2dn))
    (common,) = require(figures, ("output_common_v",), "buffer")
    results["buffer"] = read_response(folder / "buffer_ac.txt")

    figures = simulator.run("comparator", decks.comparator(ROOT, common))
    (results["comparator_noise_v"],) = require(figures, ("comparator_noise_v",), "comparator")

    simulator.run("linearity", decks.linearity(ROOT, hold))
    results["linearity"] = read_sweep(folder / "linearity_dc.txt", 2)
    results["levels"] = {"tia_v": tia, "vref_v": vref, "hold_v": hold, "s2dp_v": s2dp, "s2dn_v": s2dn,
                         "output_common_v": common}
    return results


def evaluate(results):
    """The model's figures and parameters from the simulated blocks."""
    frequency, circuit = results["circuit"]
    for block in ("core", "converter", "buffer"):
        if not np.allclose(results[block][0], frequency, rtol=1e-9):
            raise RecordError(f"the {block} deck was swept on other frequencies than the whole circuit")
    response = frontend.chain(results["core"][1], results["converter"][1], results["buffer"][1])
    midband, poles, fit_error = frontend.fit_poles(frequency, response)
    circuit_midband = abs(frontend.at_frequency(frequency, circuit, frontend.MIDBAND_HZ))
    gains = {block: abs(frontend.at_frequency(frequency, results[block][1], frontend.MIDBAND_HZ))
             for block in ("core", "converter", "buffer")}

    total, devices = results["noise"]
    terms = frontend.noise_terms(total, devices, circuit_midband, noise.GROUPS)
    decision_v = noise.integrated(*results["decision_noise"], DECISION_LOW_HZ, DECISION_HIGH_HZ)
    if abs(decision_v / results["decision_onoise_v"] - 1) > DECISION_AGREEMENT:
        raise RecordError(f"the decision noise integrates to {decision_v:.4g} V, but ngspice gave "
                          f"{results['decision_onoise_v']:.4g} V")
    decision_a = decision_v / circuit_midband

    corners, corner_errors = {}, []
    for light, (loop_frequency, loop_response) in results["loop"].items():
        corners[light] = frontend.highpass_corner(loop_frequency, loop_response)
        corner_errors.append(frontend.highpass_error(loop_frequency, loop_response, corners[light]))

    outputs = results["trim_outputs_v"]
    trim = frontend.trim_steps(outputs)
    comparator_error = ERROR_SIGMAS * math.hypot(COMPARATOR_OFFSET_SIGMA_V, results["comparator_noise_v"])
    worst, worst_offset, _ = frontend.worst_residual(outputs, comparator_error)
    code, nominal = frontend.residual(outputs, outputs[frontend.MID_CODE])

    # the eye and the bit errors are at 50 uA, the average of the circuit's own testbenches
    link = ber.Link(midband, tuple(poles), decision_a, abs(worst), highpass_hz=corners[LIGHT_A[0]])
    bits = ber.record_bits()
    eye, _ = ber.eye_opening(ber.sampled(link, EYE_AMPLITUDE_A, bits), bits)
    errors, noisy_eye = ber.noisy_record(link, EYE_AMPLITUDE_A, bits)
    eye_ber = ber.link_ber(link, EYE_AMPLITUDE_A, bits)
    clean = dataclasses.replace(link, offset_v=0.0)
    droops = {light: ber.droop(dataclasses.replace(link, highpass_hz=corner), EYE_AMPLITUDE_A)
              for light, corner in corners.items()}
    sensitivity = ber.sensitivity(lambda amplitude: ber.link_ber(clean, amplitude, bits))
    sensitivity_offset = ber.sensitivity(lambda amplitude: ber.link_ber(link, amplitude, bits))

    figures = {
        "zt_model_db": frontend.decibels(midband),
        "zt_circuit_db": frontend.decibels(circuit_midband),
        "zt_error_db": abs(frontend.decibels(midband) - frontend.decibels(circuit_midband)),
        "zt_core_ohm": gains["core"],
        "converter_gain": gains["converter"],
        "buffer_gain": gains["buffer"],
        "pole1_mhz": abs(poles[0]) / 1e6,
        "pole2_mhz": abs(poles[1]) / 1e6,
        "pole_q": frontend.quality(poles),
        "pole_fit_rms_db": fit_error,
        "model_bw_mhz": frontend.pole_bandwidth(poles) / 1e6,
        "chain_bw_mhz": frontend.bandwidth(frequency, response) / 1e6,
        "circuit_bw_mhz": frontend.bandwidth(frequency, circuit) / 1e6,
        **{f"noise_{term}_ua": value * 1e6 for term, value in terms.items()},
        "noise_decision_ua": decision_a * 1e6,
        "loop_corner_50ua_khz": corners[50e-6] / 1e3,
        "loop_corner_200ua_khz": corners[200e-6] / 1e3,
        "loop_highpass_error_db": max(corner_errors),
        "offset_untrimmed_mv": abs(outputs[frontend.MID_CODE]) * 1e3,
        "trim_lsb_mv": abs(trim["lsb"]) * 1e3,
        "trim_step_min_mv": trim["step_min"] * 1e3,
        "trim_step_max_mv": trim["step_max"] * 1e3,
        "trim_dnl_lsb": trim["dnl"],
        "trim_inl_lsb": trim["inl"],
        "trim_monotonic": int(trim["monotonic"]),
        "comparator_noise_uv": results["comparator_noise_v"] * 1e6,
        "comparator_error_mv": comparator_error * 1e3,
        "calibration_code": code,
        "calibration_nominal_mv": abs(nominal) * 1e3,
        "calibration_residual_mv": abs(worst) * 1e3,
        "model_eye_mv": eye * 1e3,
        "model_eye_noisy_mv": noisy_eye * 1e3,
        "model_errors": errors,
        "model_ber_100uapp": eye_ber,
        "sensitivity_uapp": sensitivity * 1e6,
        "sensitivity_offset_uapp": sensitivity_offset * 1e6,
        "model_droop_pct": droops[200e-6],
        "model_droop_50ua_pct": droops[50e-6],
    }
    sweep, tia_levels, output_levels = results["linearity"]
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "transimpedance_ohm": midband,
        "poles_hz": [[pole.real, pole.imag] for pole in poles],
        "noise_a": terms["total"],
        "noise_terms_a": terms,
        "noise_decision_a": decision_a,
        "highpass_hz": corners[50e-6],
        "highpass_200ua_hz": corners[200e-6],
        "comparator_noise_v": results["comparator_noise_v"],
        "comparator_offset_sigma_v": COMPARATOR_OFFSET_SIGMA_V,
        "comparator_error_v": comparator_error,
        "residual_offset_v": abs(worst),
        "residual_worst_untrimmed_v": worst_offset,
        "trim_outputs_v": [float(value) for value in outputs],
        "levels": results["levels"],
        "dc_transfer": {"photocurrent_a": sweep.tolist(), "tia_v": tia_levels.tolist(),
                        "output_v": output_levels.tolist(), "average_a": 100e-6},
        "figures": figures,
    }
    return figures, parameters


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], cells_text)
        figures, parameters = evaluate(simulate(simulator))
    except (RecordError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: comparator_noise_uv is an estimate from .noise in the comparator's tracking phase, "
          "because ngspice has no periodic noise analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
