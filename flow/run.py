"""Runs the stock OpenROAD flow on the search logic and prints its violations and worst slacks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
PARTS = ("final_drc", "antenna_nets", "max_slew", "max_capacitance", "placement", "unrouted_nets")
SLACKS = tuple(f"{name}_slack_{corner}_ns" for name in ("setup", "hold") for corner in ("slow", "fast"))


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or can't be read."""


def figures(output, names):
    """The value of each name, printed exactly once as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"'{name} = ...' printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"'{name} = {found[0]}' is not a number") from None
    return values


def route_drc_count(report):
    """Violations that the detailed router left, one 'violation type:' entry each."""
    if not report.is_file():
        raise FlowError(f"no detailed routing report at {report}")
    return len(re.findall(r"^violation type:", report.read_text(), re.MULTILINE))


def klayout_drc_count(database):
    """Items in KLayout's report database of the platform's DRC deck."""
    if not database.is_file():
        raise FlowError(f"no KLayout DRC report at {database}")
    try:
        root = ElementTree.parse(database).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{database}: {error}") from None
    if root.tag != "report-database" or not root.findall("./categories/category"):
        raise FlowError(f"{database} holds no DRC rules")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{database} has no item list")
    return len(items.findall("item"))


def worst(values):
    """Total violations and the worst slacks over the corners."""
    return {
        "violations": sum(values[name] for name in PARTS + ("route_drc", "klayout_drc")),
        "setup_slack_ns": min(values["setup_slack_slow_ns"], values["setup_slack_fast_ns"]),
        "hold_slack_ns": min(values["hold_slack_slow_ns"], values["hold_slack_fast_ns"]),
    }


def make(work, arguments, log):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2", *arguments]
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    (work / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} exited with {result.returncode}, see {work / log}")
    return result.stdout


def run(work):
    # stale results would be reused by make, so every run starts empty
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    make(work, ["finish", "drc"], "flow.log")
    output = make(work, ["run", f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_figures"], "figures.log")

    values = figures(output, PARTS + SLACKS)
    reports = work / "reports" / "sky130hd" / "cal_sar" / "base"
    values["route_drc"] = route_drc_count(reports / "5_route_drc.rpt")
    values["klayout_drc"] = klayout_drc_count(reports / "6_drc.lyrdb")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="the search logic through the OpenROAD flow")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(FLOW.parent / "build" / "flow")))
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        values = run(work)
    except (FlowError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in {**values, **worst(values)}.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
