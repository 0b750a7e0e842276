import math
from pathlib import Path

import numpy as np
import pytest

from model import loopgain, netlist

FREQUENCY = np.logspace(2, 11, 181)


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def exact_margin(dc_gain, first_pole, second_pole):
    magnitude = lambda f: dc_gain / math.hypot(1, f / first_pole) / math.hypot(1, f / second_pole)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole)), low


@pytest.mark.parametrize("first, second", [(1e6, 3e9), (3e9, 1e6), (2e8, 2e9)])
def test_two_pole_margin(first, second):
    expected, crossover = exact_margin(100, first, second)
    margin, found = loopgain.margin(FREQUENCY, two_pole(100, first, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_positive_feedback_reads_near_zero():
    margin, _ = loopgain.margin(FREQUENCY, -two_pole(10, 1e6, 1e10))
    assert margin < 10


def test_positive_feedback_integrator_fails():
    margin, _ = loopgain.margin(FREQUENCY, -two_pole(1e5, 1.0, 1e10))
    assert margin < 10


def test_gain_below_unity_has_no_crossover():
    margin, crossover = loopgain.margin(FREQUENCY, two_pole(0.5, 1e6, 1e9))
    assert margin == 180 and math.isnan(crossover)


def test_sweep_ending_above_unity_fails():
    with pytest.raises(ValueError, match="crossover"):
        loopgain.margin(FREQUENCY[:60], two_pole(1e4, 1e3, 1e9)[:60])


def test_garbled_gain_fails():
    gain = two_pole(100, 1e6, 1e9)
    gain[5] = np.nan
    with pytest.raises(ValueError):
        loopgain.margin(FREQUENCY, gain)


def test_double_injection_recovers_the_loaded_loop():
    # inverting gain of 3 driving 1 kohm into a 2 kohm load: T = 3 * 2/3 = 2, while Tv = 3.5 and Ti = 8
    assert loopgain.combine(3.5, 8.0) == pytest.approx(2.0)
    assert loopgain.combine(8.0, 3.5) == pytest.approx(2.0)


CELL = """* test cell
.subckt amp in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf out in vss sky130_fd_pr__res_high_po W=1 L=10
xr1 vdd out vss sky130_fd_pr__res_high_po W=1 L=10
.ends amp
.subckt other in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends other
"""

# an extracted view: renumbered, one device split in two with drain and source exchanged in one
EXTRACTED = """.subckt amp in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=0.5 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=0.5 l=0.15
X2 vdd in out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_probe_cuts_the_gate_of_the_device_on_those_nets_only():
    text, net = netlist.insert_probe(CELL, "amp", ("out", "in", "vss"), "gain")
    assert net == "in"
    assert "xm1 out in_probe_gain vss vss" in text
    assert "xrf out in vss" in text
    assert "vprobe_gain in in_probe_gain dc 0 ac {vinj_gain}" in text
    assert "iprobe_gain 0 in dc 0 ac {iinj_gain}" in text
    other = text[text.index(".subckt other"):]
    assert "probe" not in other and "xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2" in other


def test_probe_cuts_every_finger_of_an_extracted_device():
    text, _ = netlist.insert_probe(EXTRACTED, "amp", ("out", "in", "vss"), "gain")
    assert "X0 out in_probe_gain vss vss" in text
    assert "X1 vss in_probe_gain out vss" in text
    assert "X2 vdd in out vdd" in text
    assert text.count("vprobe_gain") == 1


@pytest.mark.parametrize("cell, nets", [("amp", ("out", "vdd", "vss")), ("absent", ("out", "in", "vss")),
                                        ("amp", ("vdd", "in", "out"))])
def test_probe_on_a_missing_place_fails(cell, nets):
    with pytest.raises(ValueError):
        netlist.insert_probe(CELL, cell, nets, "gain")


def test_expand_drops_listed_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "deck.sp").write_text("title\n.include cells.spice\nx1 a b c 0 amp\n.end\n")
    lines = netlist.expand(tmp_path / "deck.sp", drop={"amp"})
    assert not any("res_high_po" in line for line in lines)
    assert any(line.startswith(".subckt other") for line in lines)
    assert "x1 a b c 0 amp" in lines


def test_expand_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        netlist.expand(tmp_path / "deck.sp")


@pytest.mark.parametrize("name, cell, untouched", [("rgc", "core", "replica"), ("replica_rgc", "replica", "core"),
                                                   ("replica_gain", "replica", "core")])
def test_core_and_replica_loops_cut_their_own_cell(name, cell, untouched):
    cells = Path(__file__).resolve().parent.parent / "cells"
    text = (cells / "core.spice").read_text() + (cells / "replica.spice").read_text()
    loop = loopgain.LOOPS[name]
    assert loop.cell == cell
    probed, _ = netlist.insert_probe(text, loop.cell, loop.nets, loop.name)

    def section(source, which):
        start = source.index(f".subckt {which} ")
        return source[start:source.index(f".ends {which}", start)]

    assert section(probed, untouched) == section(text, untouched)
    assert f"vprobe_{name}" in section(probed, cell)


def test_lifted_pin_goes_through_a_series_source_inside_its_cell():
    text = ".subckt loop a acquire b\nm1 x acquire b b nfet_01v8\n.ends loop\n.subckt other acquire\n.ends other\n"
    lifted = netlist.lift_pin(text, "loop", "acquire", "mode_acquire*vdd")
    lines = lifted.splitlines()
    assert lines[0] == ".subckt loop a acquire_pin b"
    assert lines[1] == "vlift_acquire acquire acquire_pin dc {mode_acquire*vdd}"
    assert "m1 x acquire b b nfet_01v8" in lines
    assert ".subckt other acquire" in lines


@pytest.mark.parametrize("cell, pin", [("absent", "acquire"), ("loop", "absent")])
def test_lifting_a_missing_cell_or_pin_fails(cell, pin):
    with pytest.raises(ValueError):
        netlist.lift_pin(".subckt loop a acquire b\n.ends loop\n", cell, pin, "mode")
