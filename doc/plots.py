#!/usr/bin/env python3
"""Datasheet plots from the records of a signoff run and from the model's bit error ratio curve."""

import argparse
import dataclasses
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.lines import Line2D
from matplotlib.ticker import EngFormatter, FormatStrFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, eye  # noqa: E402
from model.prbs import DROOP, LinkStimulus  # noqa: E402
from model.runs import run_eyes  # noqa: E402
from model.records import RecordError, crossings, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
STYLES = ("-", "--", ":", "-.")
SIZE_IN = (6, 3.5)
DPI = 100
CAPTION_WIDTH = 110
EYE_STEPS = 80
SEARCH_BEFORE_S = 0.5e-6
SEARCH_AFTER_S = 0.3e-6
LAYOUT = ROOT / "doc" / "core_layout.png"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

SAMPLE = re.compile(r"_sample_(\d+)$")
PARAMETER = re.compile(r"_([a-z][a-z0-9]*)_([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE)
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted", re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Run:
    path: Path
    corner: str
    parameters: tuple
    sample: int | None

    @property
    def order(self):
        return CORNERS.index(self.corner), self.parameters, self.sample or 0


# run folders

def parse_run_name(name):
    """Corner, parameters and sample of a folder such as tt, ss_hot_iavg_0.0002 or tt_sample_3."""
    rest, sample = name, None
    match = SAMPLE.search(rest)
    if match:
        rest, sample = rest[:match.start()], int(match[1])
    parameters = []
    while match := PARAMETER.search(rest):
        parameters.insert(0, (match[1], float(match[2])))
        rest = rest[:match.start()]
    if rest not in CORNERS:
        raise RecordError(f"run folder {name!r} names none of the corners {', '.join(CORNERS)}")
    return rest, tuple(parameters), sample


def spec_folder(path):
    """The folder that holds one folder per bench: a signoff run's spec folder, or a sim folder above it."""
    path = Path(path)
    if (path / "spec").is_dir():
        path = path / "spec"
    if not path.is_dir():
        raise RecordError(f"no run folder at {path}")
    return path


def bench_runs(folders, bench):
    found = [folder / bench for folder in folders if (folder / bench).is_dir()]
    if not found:
        raise RecordError(f"no {bench} runs under {', '.join(str(folder) for folder in folders)}")
    if len(found) > 1:
        raise RecordError(f"{bench} runs in more than one folder: {', '.join(str(path) for path in found)}")
    runs = [Run(path, *parse_run_name(path.name)) for path in found[0].iterdir() if path.is_dir()]
    if not runs:
        raise RecordError(f"{found[0]} holds no runs")
    return sorted(runs, key=lambda run: run.order)


def read_supply(run):
    path = run.path / "run.sp"
    if not path.is_file():
        raise RecordError(f"no deck at {path}")
    # signoff can set vdd twice in a deck with mismatch, so repeats are fine where they agree
    try:
        values = {float(value) for value in SUPPLY.findall(path.read_text(errors="replace"))}
    except ValueError:
        values = set()
    if len(values) != 1 or not 0 < min(values) < 5:
        raise RecordError(f"{path}: expected one supply voltage in its .param vdd lines")
    return values.pop()


def netlist_source(runs):
    """'core extracted' when signoff put an extracted block into every run's cells, else 'schematic'."""
    kinds = set()
    for run in runs:
        path = run.path / "cells.spice"
        if not path.is_file():
            raise RecordError(f"no cells at {path}")
        kinds.add(tuple(sorted(EXTRACTED.findall(path.read_text(errors="replace")))))
    if len(kinds) != 1:
        raise RecordError(f"the runs of {runs[0].path.parent} differ in their extracted blocks")
    extracted = kinds.pop()
    return f"{' and '.join(extracted)} extracted" if extracted else "schematic"


def samples_text(runs):
    samples = sorted({run.sample for run in runs if run.sample is not None})
    if not samples:
        return "no mismatch"
    return f"sample {samples[0]}" if len(samples) == 1 else f"{len(samples)} mismatch samples"


def corners_text(runs):
    return " ".join(corner for corner in CORNERS if any(run.corner == corner for run in runs))


def current_label(run):
    values = dict(run.parameters)
    if "iavg" not in values:
        return ""
    return "dark" if values["iavg"] == 0 else f"{values['iavg'] * 1e6:g} uA"


# commit

def revision(root=ROOT):
    def git(*arguments):
        try:
            result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        except OSError as error:
            raise RecordError(f"git can't run: {error}") from None
        if result.returncode:
            raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    return f"{head} (dirty)" if git("status", "--porcelain").strip() else head


# records

def read_transimpedance(run):
    table = read_table(run.path / "ac.txt", ("frequency", "zt_ohm"))
    if np.any(table["frequency"] <= 0) or np.any(table["zt_ohm"] <= 0):
        raise RecordError(f"{run.path / 'ac.txt'}: frequency and transimpedance must be positive")
    return table["frequency"], 20 * np.log10(table["zt_ohm"])


def read_noise_density(run):
    table = read_table(run.path / "noise.txt", ("frequency", "in_density"))
    if np.any(table["frequency"] <= 0) or np.any(table["in_density"] <= 0):
        raise RecordError(f"{run.path / 'noise.txt'}: frequency and noise density must be positive")
    return table["frequency"], table["in_density"]


def read_ber_curve(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no bit error ratio curve at {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "amplitude_uapp,ber":
        raise RecordError(f"{path}: the first line must be amplitude_uapp,ber")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            amplitude, ratio = (float(field) for field in line.split(","))
        except ValueError:
            raise RecordError(f"{path}:{number}: expected two numbers, got {line[:60]!r}") from None
        if not (np.isfinite(amplitude) and amplitude > 0 and np.isfinite(ratio) and 0 <= ratio <= 1):
            raise RecordError(f"{path}:{number}: amplitude must be positive and the ratio within 0 to 1")
        rows.append((amplitude, ratio))
    if len(rows) < 2:
        raise RecordError(f"{path}: at least two points are needed")
    amplitudes, ratios = np.array(rows).T
    if np.any(np.diff(amplitudes) <= 0):
        raise RecordError(f"{path}: amplitudes must rise from line to line")
    return amplitudes, ratios


def trim_code(table, supply):
    return sum((table[f"trim{bit}"] > supply / 2).astype(int) << bit for bit in range(6))


def fold_eye(time, voltage, delay_s, stimulus=LinkStimulus(), steps=EYE_STEPS):
    """Each judged bit's trace from one unit interval before its sampling instant to one after.

    Returns the offsets from the sampling instant and one row of voltages for each judged bit. Points more
    than half a unit interval outside the judged bits are NaN, which matplotlib leaves out.
    """
    judged = next(segment for segment in stimulus.segments() if segment.name == "judged")
    return fold_segment(time, voltage, delay_s, judged, steps)


def fold_segment(time, voltage, delay_s, segment, steps=EYE_STEPS):
    unit = segment.unit_interval_s
    offsets = np.linspace(-unit, unit, 2 * steps + 1)
    instants = segment.start_s + delay_s + np.arange(len(segment.bits)) * unit
    if instants[0] - unit < time[0] or instants[-1] + unit > time[-1]:
        raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, not the bits of {segment.name} "
                          f"and a unit interval either side")
    window = instants[:, None] + offsets[None, :]
    traces = np.interp(window, time, voltage)
    traces[(window < instants[0] - unit / 2) | (window > instants[-1] + unit / 2)] = np.nan
    return offsets, traces


def search_events(table, supply):
    """The six strobes of the offset search and the rise of done, in seconds."""
    time, threshold = table["time"], supply / 2
    strobes = crossings(time, table["strobe"], threshold)
    dones = crossings(time, table["done"], threshold)
    if len(dones) != 1:
        raise RecordError(f"done rises {len(dones)} times, not once")
    if len(strobes) != 6 or strobes[-1] > dones[0]:
        raise RecordError(f"{len(strobes)} strobes before done, not 6")
    return strobes, dones[0]


def worst_eye(eyes):
    """The run with the smallest opening, from a mapping of runs to eyes."""
    if not eyes:
        raise RecordError("no eyes to compare")
    return min(eyes, key=lambda run: eyes[run].opening_v)


def first_calibration_run(runs):
    """tt sample 1 where it was run, otherwise the lowest sample at the first corner present."""
    return min(runs, key=lambda run: (run.corner != "tt", run.order))


# plots

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    return figure, axes


def finish(figure, caption):
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04 * len(lines), 1, 1))
    return figure


def style_legend(runs):
    labels = sorted({current_label(run) for run in runs} - {""}, key=lambda label: (label != "dark", label))
    return {label: STYLES[index % len(STYLES)] for index, label in enumerate(labels)}


def corner_and_style_legend(axis, runs, styles):
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS
               if any(run.corner == corner for run in runs)]
    if len(styles) > 1:
        handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for label, style in styles.items()]
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")


def plot_transimpedance(folders, commit, **_):
    runs = bench_runs(folders, "ac")
    missing = [corner for corner in CORNERS if not any(run.corner == corner for run in runs)]
    if missing:
        raise RecordError(f"ac has no run at {', '.join(missing)}")
    styles = style_legend(runs)
    figure, axis = new_figure()
    peak = -np.inf
    for run in runs:
        frequency, transimpedance = read_transimpedance(run)
        axis.semilogx(frequency, transimpedance, color=COLORS[run.corner],
                      linestyle=styles.get(current_label(run), "-"), linewidth=1)
        peak = max(peak, transimpedance.max())
    axis.set_ylim(np.floor(peak / 5) * 5 - 30, np.ceil(peak / 5) * 5 + 2)
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.set_xlabel("frequency")
    axis.set_ylabel("differential transimpedance (dBΩ)")
    axis.grid(True, which="both", linewidth=0.3)
    corner_and_style_legend(axis, runs, styles)
    return finish(figure, f"ac bench, {corners_text(runs)}, {samples_text(runs)}, {netlist_source(runs)}, "
                          f"commit {commit}")


def plot_eye(folders, commit, stimulus=LinkStimulus(), **_):
    runs = bench_runs(folders, "link")
    records = {run: eye.read_record(run.path / "link.txt") for run in runs}
    eyes = {run: eye.measure(*record, stimulus) for run, record in records.items()}
    typical = [run for run in runs if run.corner == "tt"]
    if not typical:
        raise RecordError("link has no run at tt")
    shown = [typical[0]]
    worst = worst_eye(eyes)
    if worst != typical[0]:
        shown.append(worst)

    figure, axes = new_figure(1, len(shown), sharey=True, squeeze=False)
    bits = stimulus.bits
    for axis, run in zip(axes[0], shown):
        offsets, traces = fold_eye(*records[run], eyes[run].delay_s, stimulus)
        picoseconds = offsets * 1e12
        lines = [np.column_stack((picoseconds, trace * 1e3)) for trace in traces]
        axis.add_collection(LineCollection(lines, colors=COLORS[run.corner], linewidths=0.4, alpha=0.35))
        centre = traces[:, len(offsets) // 2]
        low, high = centre[bits == 0].max() * 1e3, centre[bits == 1].min() * 1e3
        axis.annotate("", xy=(0, high), xytext=(0, low), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        errors = f"{eyes[run].errors} error{'' if eyes[run].errors == 1 else 's'}"
        axis.text(15, (low + high) / 2, f"{eyes[run].opening_v * 1e3:.1f} mV\n{errors}", fontsize=7, va="center")
        axis.set_xlim(picoseconds[0], picoseconds[-1])
        axis.autoscale(axis="y")
        axis.set_title(f"{run.corner}{' (worst)' if run == worst else ''}", fontsize=9)
        axis.set_xlabel("time from sampling instant (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("vdiff (mV)")
    return finish(figure, f"link bench, {len(bits)} judged bits, worst of {corners_text(runs)}, "
                          f"{samples_text(runs)}, {netlist_source(runs)}, commit {commit}")


def read_droop(run):
    return read_table(run.path / "droop.txt", ("time", "vdiff"))


def worst_droop(droops):
    """The run with the largest droop, from a mapping of runs to droops in %."""
    if not droops:
        raise RecordError("no droop runs")
    return max(droops, key=droops.get)


def plot_droop(folders, commit, stimulus=DROOP, **_):
    """The data of the droop testbench against time at the corner of the worst droop, and beside it the eyes of
    the PRBS7 period and of the runs with the PRBS7 after them, at the sampling phase of the period's eye."""
    runs = bench_runs(folders, "droop")
    records = {run: read_droop(run) for run in runs}
    results = {run: run_eyes(table["time"], table["vdiff"], stimulus) for run, table in records.items()}
    worst = worst_droop({run: result["droop_pct"] for run, result in results.items()})
    result, table = results[worst], records[worst]
    time, voltage = table["time"], table["vdiff"]
    segments = stimulus.segments()
    first, last = segments[0], segments[-1]

    figure, (trace, folded) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True,
                                           gridspec_kw={"width_ratios": (2, 1)})
    inside = (time >= first.start_s) & (time <= last.end_s + 2e-9)
    trace.plot((time[inside] - first.start_s) * 1e9, voltage[inside] * 1e3, color=COLORS[worst.corner],
               linewidth=0.5)
    for segment in segments:
        instants = segment.start_s + result["delay_s"] + np.arange(len(segment.bits)) * segment.unit_interval_s
        trace.plot((instants - first.start_s) * 1e9, np.interp(instants, time, voltage) * 1e3, ".",
                   markersize=1.5, color="0.2")
    trace.set_xlabel(f"time from {first.start_s * 1e9:.4g} ns (ns)")
    trace.set_ylabel("vdiff (mV)")
    trace.set_title(f"PRBS7 with 72 ones and 72 zeros at 200 uA, {worst.corner}", fontsize=9)
    trace.grid(True, linewidth=0.3)

    for segment in segments:
        offsets, traces = fold_segment(time, voltage, result["delay_s"], segment)
        lines = [np.column_stack((offsets * 1e12, row * 1e3)) for row in traces]
        color = COLORS[worst.corner] if segment.reference else "0.55"
        folded.add_collection(LineCollection(lines, colors=color, linewidths=0.4, alpha=0.35))
    folded.set_xlim(-stimulus.unit_interval_s * 1e12, stimulus.unit_interval_s * 1e12)
    folded.set_title(f"PRBS7 {result['reference_v'] * 1e3:.1f} mV (grey)\nall {result['opening_v'] * 1e3:.1f} mV",
                     fontsize=8)
    folded.set_xlabel("from sampling instant (ps)")
    folded.grid(True, linewidth=0.3)
    return finish(figure, f"droop bench, droop {result['droop_pct']:.1f} % at {worst.corner}, the worst of "
                          f"{corners_text(runs)}, {samples_text(runs)}, {netlist_source(runs)}, commit {commit}")


def plot_noise(folders, commit, **_):
    runs = bench_runs(folders, "noise")
    styles = style_legend(runs)
    figure, axis = new_figure()
    for run in runs:
        frequency, density = read_noise_density(run)
        axis.loglog(frequency, density * 1e12, color=COLORS[run.corner],
                    linestyle=styles.get(current_label(run), "-"), linewidth=1)
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.set_xlabel("frequency")
    axis.set_ylabel("input-referred noise (pA/√Hz)")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.tick_params(axis="y", which="minor", labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    corner_and_style_legend(axis, runs, styles)
    return finish(figure, f"noise bench, output over midband Zt, {corners_text(runs)}, {samples_text(runs)}, "
                          f"{netlist_source(runs)}, commit {commit}")


def plot_calibration(folders, commit, **_):
    run = first_calibration_run(bench_runs(folders, "calibration"))
    supply = read_supply(run)
    table = read_table(run.path / "calibration.txt", calibration.COLUMNS)
    time = table["time"]
    strobes, done = search_events(table, supply)
    start, stop = max(time[0], strobes[0] - SEARCH_BEFORE_S), min(time[-1], done + SEARCH_AFTER_S)
    shown = (time >= start) & (time <= stop)
    vdiff = table["vdiff"][shown] * 1e3

    figure, (top, bottom) = new_figure(2, 1, sharex=True, height_ratios=(3, 2))
    top.plot(time[shown] * 1e6, vdiff, color=COLORS[run.corner], linewidth=0.8)
    margin = 0.1 * (vdiff.max() - vdiff.min()) + 0.1
    top.set_ylim(vdiff.min() - margin, vdiff.max() + margin)
    top.set_ylabel("vdiff (mV)")
    code = trim_code(table, supply)[shown]
    bottom.step(time[shown] * 1e6, code, where="post", color="0.2", linewidth=0.8)
    bottom.set_ylim(-4, 67)
    bottom.set_yticks((0, 16, 32, 48, 63))
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (µs)")
    bottom.set_xlim(start * 1e6, stop * 1e6)
    for axis in (top, bottom):
        for strobe in strobes:
            axis.axvline(strobe * 1e6, color="0.75", linewidth=0.6)
        axis.axvline(done * 1e6, color="0.3", linestyle="--", linewidth=0.8)
        axis.grid(True, axis="y", linewidth=0.3)
    bottom.text(done * 1e6, 50, f" done, code {code[-1]}", fontsize=7, va="center")
    bottom.text(strobes[0] * 1e6, 56, "strobes ", fontsize=7, va="center", ha="right")
    return finish(figure, f"calibration bench, {run.corner}, {samples_text([run])}, "
                          f"{netlist_source([run])}, commit {commit}")


BER_FLOOR = 1e-16
TARGET_BER = 1e-12


def offset_curve(ber_curve):
    """The curve with the worst calibration residual as an offset, written beside the first one."""
    path = Path(ber_curve)
    return path.with_name(f"{path.stem}_offset{path.suffix}")


def plot_ber(folders, commit, ber_curve, **_):
    figure, axis = new_figure()
    curves = ((ber_curve, "noise and interference", "-"),
              (offset_curve(ber_curve), "with the worst calibration residual", "--"))
    for path, label, style in curves:
        amplitudes, ratios = read_ber_curve(path)
        shown = ratios >= BER_FLOOR
        axis.semilogy(amplitudes[shown], ratios[shown], color="tab:blue", linestyle=style, marker=".",
                      linewidth=1, label=label)
    axis.axhline(TARGET_BER, color="black", linewidth=0.6, linestyle=":")
    axis.set_ylim(BER_FLOOR, 1)
    axis.set_xlabel("input amplitude (µA peak-to-peak)")
    axis.set_ylabel("bit error ratio")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    return finish(figure, f"model at tt, {Path(ber_curve).name} and {offset_curve(ber_curve).name}, "
                          f"ratios below {BER_FLOOR:g} not drawn, commit {commit}")


def check_layout(path=LAYOUT):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no layout picture at {path}, made by make layout")
    with path.open("rb") as picture:
        if picture.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise RecordError(f"{path} is not a PNG")


PLOTS = {
    "transimpedance": plot_transimpedance,
    "eye": plot_eye,
    "droop": plot_droop,
    "noise": plot_noise,
    "calibration": plot_calibration,
    "ber": plot_ber,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a recorded signoff run")
    parser.add_argument("runs", nargs="*", default=["build/signoff/estia/spec"], metavar="RUN",
                        help="spec folder of a signoff run, or signoff sim folders (default %(default)s)")
    parser.add_argument("--ber", default="build/records/ber_curve.csv", help="the model's bit error ratio curve")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--commit", help="the commit of the recorded run, where the tree has moved on since")
    arguments = parser.parse_args(argv)

    # the commit is read before any picture is written, because the pictures are tracked
    try:
        commit = arguments.commit or revision()
        folders = [spec_folder(path) for path in arguments.runs]
        check_layout()
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, plot in PLOTS.items():
        try:
            figure = plot(folders, commit, ber_curve=arguments.ber)
        except RecordError as error:
            print(f"Error: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        path = Path(arguments.out) / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"wrote {path}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
