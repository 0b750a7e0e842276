"""Testbenches that the model's command writes and runs, one a block, at the corner of the run."""

SWEEP = "ac dec 40 1meg 20g"
LOW_SWEEP = "ac dec 40 1k 40meg"
DECISION_BAND = "dec 20 1meg 10g"
CODES = " ".join(str(code) for code in range(64))
CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

SUPPLY_AND_BIAS = """vsupply vdd 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias ibias en nb pb nbf pbf vdd 0 bias"""

OUTPUT_LOADS = """coutp outp 0 100f
coutn outn 0 100f
vstrobe strobe 0 0
xcomparator outp outn strobe q vdd 0 comparator
cq q 0 5f"""


def control(*lines):
    return "\n".join([".control", *CONTROL, *lines, ".endc", ".end"])


def circuit(root):
    return f"""whole circuit at 50 uA: differential transimpedance and output noise
.include {root}/cells/estia.spice
.include {root}/benches/frame.spice
.param iavg=50u t_release=1 t_disable=1 t_enable=2
ipd pd 0 dc {{iavg}} ac 1
.options sparse
{control(
    "op",
    SWEEP,
    "let zt = v(outp) - v(outn)",
    "wrdata circuit_ac.txt zt",
    "noise v(outp,outn) ipd dec 20 1meg 1g 1",
    "setplot noise2",
    "print all > noise_parts.txt",
    "* .noise integrates only over its own sweep, so the decision's band gets a run of its own",
    f"noise v(outp,outn) ipd {DECISION_BAND}",
    "setplot noise3",
    "wrdata decision_noise.txt onoise_spectrum",
    "setplot noise4",
    'echo "decision_onoise_v = $&onoise_total"',
)}
"""


def core(root):
    return f"""core at 50 uA, fed by the photodiode model and loaded by the converter and buffer
.include {root}/cells/wires.spice
.param iavg=50u ac_input=1
.include {root}/benches/block_frame.spice
xcore iin tia nbf pbf en vdd 0 core
{control(
    "op",
    'echo "tia_v = $&v(tia)"',
    'echo "vref_v = $&v(vref)"',
    SWEEP,
    "let zcore = v(tia) - v(vref)",
    "wrdata core_ac.txt zcore",
    LOW_SWEEP,
    "let zlow = v(tia) - v(vref)",
    "wrdata core_low_50u.txt zlow",
    "* the cancellation source's control at 100 uA, where the dc transfer is centred",
    "alterparam iavg=100u",
    "reset",
    "op",
    'echo "hold_v = $&v(xdcloop.out)"',
    "* the cancellation corner rises with light, so it is taken again at 200 uA",
    "alterparam iavg=200u",
    "reset",
    LOW_SWEEP,
    "let zlow = v(tia) - v(vref)",
    "wrdata core_low_200u.txt zlow",
)}
"""


def converter(root, tia_v, vref_v):
    bits = "\n".join(f"vbit{bit} bit{bit} 0 dc {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
                     f"rbit{bit} bit{bit} trim{bit} 1k" for bit in range(6))
    return f"""converter driven at the core's levels, loaded by the buffer and the comparator, and the trim codes
.include {root}/cells/wires.spice
.param tia_level={tia_v:.9g} vref_level={vref_v:.9g} code=32
{SUPPLY_AND_BIAS}

vtia tia 0 dc {{tia_level}} ac 1
vvref vref 0 dc {{vref_level}}
{bits}
xtrimdac trim0 trim1 trim2 trim3 trim4 trim5 trimp trimn nb vdd 0 trimdac
xconverter tia vref s2dp s2dn trimp trimn nb vdd 0 s2d
xbuffer s2dp s2dn outp outn nb vdd 0 buffer
{OUTPUT_LOADS}
xwires 0 tia vref s2dp s2dn trimp trimn outp outn nb pb 0 wires_top
{control(
    "op",
    'echo "s2dp_v = $&v(s2dp)"',
    'echo "s2dn_v = $&v(s2dn)"',
    SWEEP,
    "let gain = (v(s2dp) - v(s2dn))/(v(tia) - v(vref))",
    "wrdata converter_ac.txt gain",
    f"foreach c {CODES}",
    "alterparam code=$c",
    "reset",
    "op",
    "let out = (v(outp) - v(outn))*1000",
    'echo "trim_out_mv_$c = $&out"',
    "end",
)}
"""


def buffer(root, s2dp_v, s2dn_v):
    return f"""buffer driven at the converter's levels, loaded by 100 fF and the comparator
.include {root}/cells/wires.spice
.param s2dp_level={s2dp_v:.9g} s2dn_level={s2dn_v:.9g}
{SUPPLY_AND_BIAS}

vs2dp s2dp 0 dc {{s2dp_level}} ac 0.5
vs2dn s2dn 0 dc {{s2dn_level}} ac -0.5
xbuffer s2dp s2dn outp outn nb vdd 0 buffer
{OUTPUT_LOADS}
xwires 0 0 0 s2dp s2dn 0 0 outp outn nb pb 0 wires_top
{control(
    "op",
    "let common = (v(outp) + v(outn))/2",
    'echo "output_common_v = $&common"',
    SWEEP,
    "let gain = (v(outp) - v(outn))/(v(s2dp) - v(s2dn))",
    "wrdata buffer_ac.txt gain",
)}
"""


def comparator(root, common_v):
    return f"""comparator tracking with the strobe low, fed through the buffer's load resistance
.param common_level={common_v:.9g}
.options sparse
vsupply vdd 0 {{vdd}}

* the source resistances stand for the buffer, whose noise counts in the link
vinp inpsrc 0 dc {{common_level}} ac 1
vinn innsrc 0 dc {{common_level}}
rinp inpsrc inp 400 noisy=0
rinn innsrc inn 400 noisy=0
vstrobe strobe 0 0
xdut inp inn strobe q vdd 0 comparator
cq q 0 5f
{control(
    "noise v(xdut.inpf,xdut.innf) vinp dec 20 1k 10g 1",
    "setplot noise2",
    'echo "comparator_noise_v = $&onoise_total"',
)}
"""


def linearity(root, hold_v):
    return f"""core's dc transfer around 100 uA, with the cancellation source's control held
.include {root}/cells/wires.spice
.param iavg=100u ac_input=0 hold_level={hold_v:.9g}
.include {root}/benches/block_frame.spice
xcore iin tia nbf pbf en vdd 0 core

* the integrator's node is held, so the cancellation source stays at its 100 uA level through the sweep
vhold xdcloop.out 0 dc {{hold_level}}
{control(
    "dc ipd 0 200u 5u",
    "let tia_level = v(tia)",
    "let output = v(outp) - v(outn)",
    "wrdata linearity_dc.txt tia_level output",
)}
"""
