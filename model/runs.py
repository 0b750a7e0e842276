"""Eyes, errors and droop of the testbenches with runs of 72 identical digits, droop and link_400.

Every segment is sampled at the best delay of the whole PRBS7 period that comes first. The droop is the
loss of the eye over all the data against the eye of that period alone, so it can't be negative. The droop
testbench starts from its operating point, and a record whose tia or outputs drift by more than 1 mV before
the data is refused, because a failed operating point becomes a transient one without a word. The link_400
testbench also counts the windows that acquire opens after the light step, and those that open in the data.
"""

import argparse
import sys

import numpy as np

from model import eye
from model.calibration import count_windows
from model.prbs import DROOP, LINK_400
from model.records import RecordError, crossings, read_table, report

QUIET_DRIFT_V = 1e-3
QUIET_GUARD_S = 5e-9


def run_eyes(time, voltage, stimulus):
    """Reference eye, pooled eye and errors, and the droop of each run against the reference, in volts and %."""
    results = eye.measure_segments(time, voltage, stimulus.segments())
    reference = results["prbs"]
    reference_v, _ = eye.pooled([reference])
    if reference_v <= 0:
        raise RecordError("the PRBS7 eye is shut, so no droop can be taken against it")
    opening_v, errors = eye.pooled(list(results.values()))
    runs = {name: 100 * (1 - eye.pooled([reference, result])[0] / reference_v)
            for name, result in results.items() if result.segment.reference}
    return {
        "reference_v": reference_v,
        "opening_v": opening_v,
        "errors": errors,
        "droop_pct": 100 * (1 - opening_v / reference_v),
        "runs_pct": runs,
        "delay_s": reference.delay_s,
    }


def quiet_drift(table, names, stop):
    """Largest move of the named columns from their first sample until stop."""
    time = table["time"]
    if time[0] > 0 or time[-1] < stop:
        raise RecordError(f"the record does not span the quiet start up to {stop:.4g} s")
    inside = time <= stop
    return max(float(np.max(np.abs(table[name][inside] - table[name][0]))) for name in names)


def droop_figures(table, stimulus=DROOP):
    drift = quiet_drift(table, ("tia", "outp", "outn"), stimulus.data_start_s - QUIET_GUARD_S)
    if drift > QUIET_DRIFT_V:
        raise RecordError(f"tia or an output moved {drift * 1e3:.3g} mV before the data, so the transient did not "
                          "start from an operating point")
    result = run_eyes(table["time"], table["vdiff"], stimulus)
    return {
        "droop_pct": result["droop_pct"],
        "droop_errors": result["errors"],
        "droop_eye_mv": result["opening_v"] * 1e3,
        "droop_eye_prbs_mv": result["reference_v"] * 1e3,
        **{f"droop_{name}_pct": value for name, value in result["runs_pct"].items()},
        "droop_delay_ns": result["delay_s"] * 1e9,
        "droop_quiet_drift_mv": drift * 1e3,
    }


def link_400_figures(table, supply, stimulus=LINK_400):
    time, threshold = table["time"], supply / 2
    dones = crossings(time, table["done"], threshold)
    if len(dones) != 1 or dones[0] > stimulus.light_on_s or table["done"][-1] < threshold:
        raise RecordError("done must rise once before the light step and stay high")
    result = run_eyes(time, table["vdiff"], stimulus)
    return {
        "link_400_errors": result["errors"],
        "link_400_eye_mv": result["opening_v"] * 1e3,
        "link_400_eye_prbs_mv": result["reference_v"] * 1e3,
        "link_400_droop_pct": result["droop_pct"],
        "link_400_windows": count_windows(time, table["acquire"], threshold, stimulus.light_on_s, time[-1]),
        "link_400_data_windows": count_windows(time, table["acquire"], threshold, stimulus.data_start_s, time[-1]),
        "link_400_delay_ns": result["delay_s"] * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="eyes, errors and droop of a record with runs of 72 digits")
    parser.add_argument("bench", choices=("droop", "link_400"))
    parser.add_argument("record")
    parser.add_argument("--supply", type=float, help="supply voltage, for logic thresholds (link_400)")
    arguments = parser.parse_args(argv)
    if arguments.bench == "droop":
        return report(lambda: droop_figures(read_table(arguments.record, ("time", "vdiff", "tia", "outp", "outn"))))
    if arguments.supply is None:
        parser.error("link_400 needs --supply")
    return report(lambda: link_400_figures(read_table(arguments.record, ("time", "vdiff", "done", "acquire")),
                                           arguments.supply))


if __name__ == "__main__":
    sys.exit(main())
