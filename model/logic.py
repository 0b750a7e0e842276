"""Runs the search logic's self-checking testbench and its reset test in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_sar.sv"
BENCHES = {
    "failures": ROOT / "benches" / "logic" / "cal_sar_tb.sv",
    "reset_unknowns": ROOT / "benches" / "logic" / "cal_sar_reset_tb.sv",
}


class LogicError(RuntimeError):
    """A logic simulation that did not compile, did not finish or did not print its count."""


def count(output, name):
    """The one count that a testbench prints as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"'{name} = N' printed {len(values)} times, not once")
    if not values[0].isdigit():
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(name, bench, workdir):
    image = workdir / f"{bench.stem}.vvp"
    steps = (
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)],
        ["vvp", "-n", str(image)],
    )
    for step in steps:
        result = subprocess.run(step, capture_output=True, text=True, cwd=workdir)
        (workdir / f"{bench.stem}.{Path(step[0]).name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
            raise LogicError(f"{' '.join(step[:2])} {bench.name} exited with {result.returncode}: {' / '.join(tail)}")
    return count(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the search logic's bench and reset test")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    arguments = parser.parse_args(argv)
    workdir = Path(arguments.work)
    workdir.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, bench in BENCHES.items():
        try:
            print(f"{name} = {simulate(name, bench, workdir)}")
        except (LogicError, OSError) as error:
            print(f"Error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
