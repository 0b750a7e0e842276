"""Writes the datasheet's table of electrical characteristics from a recorded sign-off run.

python3 doc/characteristics.py build/signoff/estia --commit abc1234 > doc/characteristics.rst
"""
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "estia.toml"
CORE_DECK = re.compile(r"^\s*\.include\s+\S*(estia|core)\.spice", re.MULTILINE)


def load_config(path):
    config = tomllib.loads(path.read_text())
    included = config.get("include")
    if included:
        limits = tomllib.loads((ROOT / included).read_text())
        config["spec"] = limits.get("spec", []) + config.get("spec", [])
        config["corner"] = limits.get("corner", [])
    return config


def bench_sources(config):
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    sources = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name == "model":
            sources[name] = "model"
        elif name == "logic":
            sources[name] = "RTL"
        elif name == "flow":
            sources[name] = "routed layout"
        elif "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            sources[name] = "extracted" if drawn and CORE_DECK.search(text) else "schematic"
        else:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            sources[name] = "extracted" if drawn & set(cells) else "schematic"
    return sources


def read_values(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values of a sign-off run")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{path}: row {record['row']} has no number: {record['value']!r}") from error
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_statuses(report):
    data = json.loads(report.read_text())
    spec = data["checks"]["spec"]
    statuses = {item["name"]: item["status"] for item in spec["items"]}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\w+), ([a-z ]+?)(?: on the \w+)?:", note)
        if found:
            statuses[found.group(1)] = "stretch " + found.group(2)
    return statuses, data["verdict"]


def pending_rows(path):
    if not path.is_file():
        return set()
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def summary(measured):
    everything = [value for _, value, _ in measured]
    typical = [value for where, value, _ in measured if re.split(r"[ ,]", where)[0] == "tt"]
    if not typical:
        typical_text = ""
    elif number(min(typical)) == number(max(typical)):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    return number(min(everything)), typical_text, number(max(everything))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "printed"


def status_text(name, status, pending):
    if status is None:
        return "not run"
    if status == "stretch measured":
        return "printed"
    if status.startswith("stretch"):
        return status.replace("stretch ", "stretch, ")
    if status == "pass":
        return "met"
    return "missed, pending" if name in pending else "missed"


def table(config, values, statuses, pending, sources):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 12 9 9 9 7 10 10",
        "",
        "   * - Figure",
        "     - Limit",
        "     - Minimum",
        "     - Typical",
        "     - Maximum",
        "     - Unit",
        "     - Source",
        "     - Status",
    ]
    for row in config["spec"]:
        name = row["name"]
        figure = row["figure"]
        bench = figure.split(".")[0]
        measured = values.get(name)
        if measured:
            cells = list(summary(measured))
            unit = measured[0][2]
        else:
            cells = ["", "", ""]
            unit = row.get("unit", "")
        source = sources.get(bench, "layout" if bench in {cell["name"] for cell in config.get("cell", [])} else "")
        lines += [f"   * - {row.get('about', name)}", f"     - {limit_text(row)}"]
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines += [f"     - {unit}" if unit else "     -", f"     - {source}" if source else "     -",
                  f"     - {status_text(name, statuses.get(name), pending)}"]
    return "\n".join(lines)


MODEL_FIGURES = (
    ("zt_model_db", "midband transimpedance, model", "dBohm", 2),
    ("zt_circuit_db", "midband transimpedance, whole circuit", "dBohm", 2),
    ("zt_error_db", "difference, model against whole circuit", "dB", 3),
    ("pole1_mhz", "pole pair, natural frequency", "MHz", 0),
    ("pole_q", "pole pair, Q", "", 2),
    ("model_bw_mhz", "bandwidth of the pole pair", "MHz", 0),
    ("noise_core_ua", "noise, core", "uA", 3),
    ("noise_converter_buffer_ua", "noise, converter and buffer", "uA", 3),
    ("noise_cancellation_ua", "noise, cancellation source", "uA", 3),
    ("noise_bias_ua", "noise, bias lines", "uA", 3),
    ("noise_replica_ua", "noise, replica", "uA", 3),
    ("noise_trimdac_ua", "noise, trim DAC", "uA", 3),
    ("noise_total_ua", "noise, total", "uA", 3),
    ("noise_decision_ua", "noise at the decision, output noise to 10 GHz", "uA", 3),
    ("loop_corner_50ua_khz", "cancellation high-pass while tracking, 50 uA", "kHz", 0),
    ("loop_corner_200ua_khz", "cancellation high-pass while tracking, 200 uA", "kHz", 0),
    ("offset_untrimmed_mv", "offset before trim, systematic", "mV", 2),
    ("trim_step_min_mv", "trim step, smallest of 63", "mV", 2),
    ("trim_step_max_mv", "trim step, largest of 63", "mV", 2),
    ("trim_dnl_lsb", "trim DAC, DNL", "LSB", 2),
    ("trim_inl_lsb", "trim DAC, INL", "LSB", 2),
    ("comparator_noise_uv", "comparator noise, estimate from .noise", "uV", 0),
    ("calibration_residual_mv", "calibration residual, worst", "mV", 2),
    ("model_eye_mv", "eye, 100 uA peak-to-peak", "mV", 1),
    ("model_droop_50ua_pct", "eye lost over 72 identical digits, 50 uA", "%", 1),
    ("model_droop_pct", "eye lost over 72 identical digits, 200 uA", "%", 1),
    ("sensitivity_uapp", "sensitivity at 1e-12, noise and interference", "uA", 1),
    ("sensitivity_offset_uapp", "sensitivity at 1e-12, with the worst residual as offset", "uA", 1),
)


def model_table(run, corners):
    figures = {}
    for corner in corners:
        path = run / "spec" / "model" / corner / "parameters.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no model run at {corner}")
        figures[corner] = json.loads(path.read_text())["figures"]
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: " + " ".join(["40", "8"] + ["10"] * len(corners)),
        "",
        "   * - Figure",
        "     - Unit",
    ] + [f"     - {corner}" for corner in corners]
    for name, label, unit, digits in MODEL_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}" if unit else "     -"]
        for corner in corners:
            if name not in figures[corner]:
                raise KeyError(f"the model at {corner} printed no {name}")
            lines.append(f"     - {figures[corner][name]:.{digits}f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "estia"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--model", action="store_true", help="the model's figures at each corner instead")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    config = load_config(CONFIG)
    if arguments.model:
        corners = [corner["name"] for corner in config["corner"]]
        print(f".. generated by doc/characteristics.py --model from signoff run signoff/estia.toml on commit "
              f"{arguments.commit}")
        print()
        print(model_table(run, corners))
        return 0
    values = read_values(run / "spec" / "values.csv")
    statuses, verdict = read_statuses(run / "report.json")
    pending = pending_rows(ROOT / "signoff" / "pending")
    print(f".. generated by doc/characteristics.py from signoff run signoff/estia.toml on commit "
          f"{arguments.commit}, verdict {verdict}")
    print()
    print(table(config, values, statuses, pending, bench_sources(config)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
