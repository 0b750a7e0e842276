from pathlib import Path

import pytest

from layout.schematic import SchematicError, number, read_file, read_subcircuit

ROOT = Path(__file__).resolve().parent.parent

CELL = """* a small stage
.subckt other a b
xr9 a b b sky130_fd_pr__res_high_po W=9 L=9
.ends other
.subckt stage in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8
+ ad={0.29*12} as={0.29*12} pd={2*12+0.58} ps={2*12+0.58} $ 0.7 mA
xrf1 out in vss sky130_fd_pr__res_high_po W=2.85 L=11.02
xrf2 out in vss sky130_fd_pr__res_high_po W=2.85 L=11.02
xc1 out vss sky130_fd_pr__cap_mim_m3_1 W={3*5} L=15
xmp out vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends stage
"""


def test_devices_and_sizes():
    ports, devices = read_subcircuit(CELL, "stage")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [device["name"] for device in devices] == ["xm1", "xrf1", "xrf2", "xc1", "xmp"]
    m1 = devices[0]
    assert m1["kind"] == "mos" and m1["nets"] == ["out", "in", "vss", "vss"]
    assert (m1["w"], m1["l"], m1["nf"]) == (12, 0.15, 8)
    assert devices[1]["kind"] == "resistor" and devices[1]["nets"] == ["out", "in", "vss"]
    assert devices[3]["kind"] == "mim" and devices[3]["w"] == 15
    assert devices[4]["nf"] == 1


def test_numbers():
    assert number("{2*100+0.58}") == pytest.approx(200.58)
    assert number("'0.29*12'") == pytest.approx(3.48)
    assert number("-(1/4)") == -0.25
    for text in ("2u", "{wide}", "__import__('os')", "", "1+"):
        with pytest.raises(SchematicError):
            number(text)


@pytest.mark.parametrize("text", [
    "",
    ".subckt stage a b\nxr1 a b b sky130_fd_pr__res_high_po W=1 L=2\n",
    ".subckt stage a b\n.ends\n",
    ".subckt stage a b\nr1 a b 1k\n.ends\n",
    ".subckt stage a b\nxr1 a b b sky130_fd_pr__res_xhigh_po W=1 L=2\n.ends\n",
    ".subckt stage a b\nxr1 a b sky130_fd_pr__res_high_po W=1 L=2\n.ends\n",
    ".subckt stage a b\nxr1 a b b sky130_fd_pr__res_high_po W=1 L=2 m=2\n.ends\n",
    ".subckt stage a b\nxr1 a b b sky130_fd_pr__res_high_po W=1\n.ends\n",
    ".subckt stage a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1.5\n.ends\n",
    "+ W=1\n.subckt stage a b\n.ends\n",
])
def test_refused(text):
    with pytest.raises(SchematicError):
        read_subcircuit(text, "stage")


def test_the_core_is_readable():
    ports, devices = read_file(ROOT / "cells" / "core.spice", "core")
    assert ports == ["iin", "tia", "nbf", "pbf", "en", "vdd", "vss"]
    assert any(device["name"].startswith("xrf") for device in devices)
