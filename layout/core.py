import math
import os
import sys
from pathlib import Path

import klayout.db as db

from schematic import read_file

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "core.spice"
GDS = ROOT / "build" / "gds" / "core.gds"
# the picture is committed, and make layout writes it again with the GDS
PNG = ROOT / "doc" / "core_layout.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}

GRID = 0.005

# trunk order, left to right; nets not named here follow in netlist order
TRUNK_ORDER = ["gate", "x1", "iin", "tia", "boost", "enb", "en", "nbf", "pbf", "vdd", "vss"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


# drawing primitives

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        return (snap(x1), snap(y1), snap(x2), snap(y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, rect, size, space, margin_x, margin_y=None):
        """A centred grid of square cuts inside rect shrunk by the margins; at least one."""
        margin_y = margin_x if margin_y is None else margin_y
        x1, y1, x2, y2 = rect
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin_x - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin_y - size) / pitch + 1e-6) + 1)
        start_x = snap_down((x1 + x2 - (columns * size + (columns - 1) * space)) / 2)
        start_y = snap_down((y1 + y2 - (rows * size + (rows - 1) * space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.box(layer, x, y, x + size, y + size)


# routing record: each net's landing boxes on met2 or met4, joined later by met3 trunks

class Router:
    def __init__(self):
        self.stubs = []

    def add(self, net, layer, rect):
        self.stubs.append((net, layer, rect))


# devices

CONTACT = 0.17
GATE_TO_CONTACT = 0.055
INNER_COLUMN = 2 * GATE_TO_CONTACT + CONTACT
OUTER_COLUMN = 0.29
GATE_GAP = 0.25
BAR = 0.37
TAP = 0.41


def mos_width(device):
    fingers = int(device["nf"])
    total = fingers + (2 if fingers > 1 else 0)
    return 2 * OUTER_COLUMN + total * snap(device["l"]) + (total - 1) * INNER_COLUMN


def draw_mos(canvas, router, device, x0, base):
    """A MOS row: tap strip, source bus, fingers with a dummy at each end, drain bus, gate bar."""
    drain, gate, source, bulk = device["nets"]
    kind = "p" if "pfet" in device["model"] else "n"
    lvt = device["model"].endswith("_lvt")
    fingers = int(device["nf"])
    length = snap(device["l"])
    finger_width = snap(device["w"] / fingers)
    dummies = 1 if fingers > 1 else 0
    total = fingers + 2 * dummies
    width = mos_width(device)
    x1 = x0 + width

    # tap strip
    tap = canvas.box("tap", x0, base, x1, base + TAP)
    canvas.box("psdm" if kind == "n" else "nsdm", x0 - 0.125, base - 0.125, x1 + 0.125, base + TAP + 0.125)
    tap_middle = base + TAP / 2
    count = int((width - 0.24 - CONTACT) / 0.34) + 1
    start = snap_down(x0 + (width - (count * CONTACT + (count - 1) * 0.17)) / 2)
    for index in range(count):
        x = start + index * 0.34
        canvas.box("licon", x, tap_middle - 0.085, x + CONTACT, tap_middle + 0.085)
    last = start + (count - 1) * 0.34 + CONTACT
    canvas.box("li", start - 0.08, tap_middle - 0.085, last + 0.08, tap_middle + 0.085)
    strip = (start - 0.08, tap_middle - 0.085, last + 0.08, tap_middle + 0.085)
    canvas.cuts("mcon", strip, CONTACT, 0.19, 0.06, 0.0)
    tap_metal = canvas.box("met1", start - 0.08, tap_middle - 0.16, last + 0.08, tap_middle + 0.16)
    canvas.cuts("via", tap_metal, 0.15, 0.17, 0.085)
    router.add(bulk, "met2", canvas.box("met2", start - 0.08, tap_middle - 0.2, last + 0.08, tap_middle + 0.2))

    # buses and diffusion
    source_bus = (x0, tap_middle + 0.45, x1, tap_middle + 1.05)
    diff_bottom = source_bus[3] + 0.1
    diff_top = diff_bottom + finger_width
    drain_height = min(max(finger_width * 0.5, 0.4), 2.0)
    drain_bus = (x0, diff_top - drain_height, x1, diff_top)
    canvas.box("diff", x0, diff_bottom, x1, diff_top)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x0 - 0.125, diff_bottom - 0.125, x1 + 0.125, diff_top + 0.125)
    if lvt:
        canvas.box("lvtn", x0 - 0.18, diff_bottom - 0.18, x1 + 0.18, diff_top + 0.18)

    # fingers and columns
    bar_bottom = diff_top + GATE_GAP
    bar_top = bar_bottom + BAR
    bar_middle = (bar_bottom + bar_top) / 2
    edges = []
    x = x0 + OUTER_COLUMN
    for index in range(total):
        edges.append((x, x + length))
        x += length + INNER_COLUMN
    columns = [(x0, edges[0][0])]
    for index in range(total - 1):
        columns.append((edges[index][1], edges[index + 1][0]))
    columns.append((edges[-1][1], x1))

    def column_net(index):
        active = min(max(index - dummies, 0), fingers)
        return source if active % 2 == 0 else drain

    contact_rows = max(1, int((finger_width - 0.12 - CONTACT) / 0.34) + 1)
    span = contact_rows * CONTACT + (contact_rows - 1) * 0.17
    contact_bottom = snap_down(diff_bottom + (finger_width - span) / 2)
    contact_top = contact_bottom + span
    column_lis = []
    for index, (left, right) in enumerate(columns):
        if index == 0:
            contact_x = right - GATE_TO_CONTACT - CONTACT
        elif index == len(columns) - 1:
            contact_x = left + GATE_TO_CONTACT
        else:
            contact_x = snap_down((left + right - CONTACT) / 2)
        for row in range(contact_rows):
            y = contact_bottom + row * 0.34
            canvas.box("licon", contact_x, y, contact_x + CONTACT, y + CONTACT)
        li = canvas.box("li", contact_x, contact_bottom - 0.08, contact_x + CONTACT, contact_top + 0.08)
        column_lis.append(li)
        canvas.cuts("mcon", li, CONTACT, 0.19, 0.0, 0.0)
        mcon_rows = max(1, int((li[3] - li[1] - CONTACT) / 0.36 + 1e-6) + 1)
        mcon_span = mcon_rows * CONTACT + (mcon_rows - 1) * 0.19
        mcon_bottom = snap_down((li[1] + li[3] - mcon_span) / 2)
        metal_left = contact_x + CONTACT / 2 - 0.13
        metal_right = contact_x + CONTACT / 2 + 0.13
        net = column_net(index)
        bus = source_bus if net == source else drain_bus
        via_rows = max(1, int((bus[3] - bus[1] - 0.17 - 0.15) / 0.32 + 1e-6) + 1)
        via_span = via_rows * 0.15 + (via_rows - 1) * 0.17
        via_bottom = snap_down((bus[1] + bus[3] - via_span) / 2)
        low = min(mcon_bottom - 0.06, via_bottom - 0.085)
        high = max(mcon_bottom + mcon_span + 0.06, via_bottom + via_span + 0.085)
        canvas.box("met1", metal_left, low, metal_right, high)
        for row in range(via_rows):
            y = via_bottom + row * 0.32
            canvas.box("via", metal_left + 0.055, y, metal_left + 0.205, y + 0.15)

    for index, (left, right) in enumerate(edges):
        dummy = dummies and index in (0, total - 1)
        canvas.box("poly", left, diff_bottom - 0.13, right, bar_bottom if dummy else bar_top)

    router.add(source, "met2", canvas.box("met2", *source_bus))
    router.add(drain, "met2", canvas.box("met2", *drain_bus))

    # gate bar
    bar_left = edges[dummies][0]
    bar_right = edges[total - 1 - dummies][1]
    canvas.box("poly", bar_left, bar_bottom, bar_right, bar_top)
    contact_y = bar_middle - CONTACT / 2
    inset = 0.15 if dummies else 0.05
    if bar_right - bar_left - 2 * inset < CONTACT:
        # a lone narrow finger gets a wider landing pad
        pad = (CONTACT + 0.1 - (bar_right - bar_left)) / 2
        bar_left, bar_right = bar_left - pad, bar_right + pad
        canvas.box("poly", bar_left, bar_bottom, bar_right, bar_top)
        inset = 0.05
    count = max(1, int((bar_right - bar_left - 2 * inset - CONTACT) / 0.34 + 1e-6) + 1)
    span = count * CONTACT + (count - 1) * 0.17
    start = snap_down((bar_left + bar_right - span) / 2)
    for index in range(count):
        x = start + index * 0.34
        canvas.box("licon", x, contact_y, x + CONTACT, contact_y + CONTACT)
    gate_li = canvas.box("li", start - 0.08, contact_y, start + span + 0.08, contact_y + CONTACT)
    canvas.cuts("mcon", gate_li, CONTACT, 0.19, 0.06, 0.0)
    gate_metal = canvas.box("met1", start - 0.08, bar_middle - 0.16, start + span + 0.08, bar_middle + 0.16)
    canvas.cuts("via", gate_metal, 0.15, 0.17, 0.085)
    npc_left, npc_right = start - 0.1, start + span + 0.1

    # shorted dummies: each dummy gate is tied to its outer column
    for side in ([0, total - 1] if dummies else []):
        left, right = edges[side]
        column_li = column_lis[0 if side == 0 else -1]
        if side == 0:
            pad = canvas.box("poly", right - 0.33, bar_bottom, right, bar_top)
        else:
            pad = canvas.box("poly", left, bar_bottom, left + 0.33, bar_top)
        pad_contact_x = snap_down((pad[0] + pad[2] - CONTACT) / 2)
        canvas.box("licon", pad_contact_x, contact_y, pad_contact_x + CONTACT, contact_y + CONTACT)
        canvas.box("li", column_li[0], column_li[3] - 0.1, column_li[2], contact_y + CONTACT + 0.08)
        canvas.box("li", min(column_li[0], pad_contact_x - 0.08), contact_y,
                   max(column_li[2], pad_contact_x + CONTACT + 0.08), contact_y + CONTACT + 0.08)
        npc_left = min(npc_left, pad_contact_x - 0.1)
        npc_right = max(npc_right, pad_contact_x + CONTACT + 0.1)
    canvas.box("npc", npc_left, bar_bottom, npc_right, bar_top)
    router.add(gate, "met2", canvas.box("met2", start - 0.08, bar_middle - 0.2, start + span + 0.08, bar_middle + 0.2))

    return {"right": x1, "top": bar_middle + 0.2, "diff": (x0, diff_bottom, x1, diff_top),
            "tap": tap, "kind": kind}


RES_TERMINAL = 2.08
RES_SLOT = (0.19, 2.0)


def draw_resistor_terminal(canvas, x0, width, y_body_edge, upward):
    """Slot contacts of a precision poly resistor end, with its first metal."""
    count = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
    span = count * 0.19 + (count - 1) * 0.52
    start = snap_down(x0 + (width - span) / 2)
    if upward:
        y1, y2 = y_body_edge, y_body_edge + RES_SLOT[1]
    else:
        y1, y2 = y_body_edge - RES_SLOT[1], y_body_edge
    for index in range(count):
        x = start + index * 0.71
        canvas.box("licon", x, y1, x + 0.19, y2)
    li = canvas.box("li", start - 0.08, y1 - 0.08, start + span + 0.08, y2 + 0.08)
    canvas.cuts("mcon", li, CONTACT, 0.19, 0.0)
    return li


def draw_resistors(canvas, router, strips, x0, base, spacing=0.8):
    """Vertical strips of res_high_po, bottoms aligned; returns each terminal's first metal and the extent."""
    x = x0
    terminals = []
    tops = []
    for strip in strips:
        width = snap(strip["w"])
        length = snap(strip["l"])
        body_bottom = base + RES_TERMINAL
        body_top = body_bottom + length
        canvas.box("poly", x, base, x + width, body_top + RES_TERMINAL)
        canvas.box("polyres", x, body_bottom, x + width, body_top)
        bottom_li = draw_resistor_terminal(canvas, x, width, body_bottom, upward=False)
        top_li = draw_resistor_terminal(canvas, x, width, body_top, upward=True)
        terminals.append((strip["nets"][1], x, width, bottom_li, "down"))
        terminals.append((strip["nets"][0], x, width, top_li, "up"))
        tops.append(body_top + RES_TERMINAL)
        x += width + spacing
    right = x - spacing
    top = max(tops)
    for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        canvas.box(layer, x0 - margin, base - margin, right + margin, top + margin)
    return terminals, right, top


def route_resistor_terminals(canvas, router, terminals, low_band, high_band):
    """Each terminal runs in first metal to a second-metal track of its net above or below the group."""
    tracks = {}
    for net, x, width, li, direction in terminals:
        key = (direction, net)
        if key not in tracks:
            index = sum(1 for other in tracks if other[0] == direction)
            if direction == "up":
                y = high_band + index * 0.8
            else:
                y = low_band - index * 0.8
            tracks[key] = [y, x, x + width]
        tracks[key][1] = min(tracks[key][1], x)
        tracks[key][2] = max(tracks[key][2], x + width)
    for net, x, width, li, direction in terminals:
        y = tracks[(direction, net)][0]
        left, right = li[0] - 0.06, li[2] + 0.06
        if direction == "up":
            canvas.box("met1", left, li[1] - 0.06, right, y + 0.4)
        else:
            canvas.box("met1", left, y, right, li[3] + 0.06)
        canvas.cuts("via", (left, y, right, y + 0.4), 0.15, 0.17, 0.085)
    for (direction, net), (y, left, right) in tracks.items():
        router.add(net, "met2", canvas.box("met2", left - 0.06, y, right + 0.06, y + 0.4))
    return min(y for y, _, _ in tracks.values()), max(y for y, _, _ in tracks.values()) + 0.4


# capm to unrelated met3 is 1.34 um and bottom plate to bottom plate 1.2 um
MIM_CLEARANCE = 1.5


def draw_mim(canvas, device, x0, y0):
    width, length = snap(device["w"]), snap(device["l"])
    capm = canvas.box("capm", x0, y0, x0 + width, y0 + length)
    plate = canvas.box("met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    canvas.cuts("via3", capm, 0.2, 0.6, 0.2)
    top = canvas.box("met4", *capm)
    return capm, plate, top


# cell

def build():
    ports, devices = read_file(SCHEMATIC, "core")
    canvas = Canvas()
    router = Router()

    mos = [device for device in devices if device["kind"] == "mos"]
    nmos = [device for device in mos if "nfet" in device["model"]]
    pmos = [device for device in mos if "pfet" in device["model"]]
    resistors = [device for device in devices if device["kind"] == "resistor"]
    mims = [device for device in devices if device["kind"] == "mim"]

    # transistor rows, nfets below, pfets in one well above
    y = 0.0
    right = 0.0
    rows = []
    for device in nmos:
        row = draw_mos(canvas, router, device, 0.0, y)
        rows.append(row)
        right = max(right, row["right"])
        y = row["top"] + 0.5
    y += 1.0
    well_bottom = y - 0.18
    well_top = None
    for device in pmos:
        row = draw_mos(canvas, router, device, 0.0, y)
        rows.append(row)
        right = max(right, row["right"])
        well_top = row["diff"][3] + 0.18
        y = row["top"] + 0.5
    if pmos:
        well_right = max(row["right"] for row in rows if row["kind"] == "p")
        canvas.box("nwell", -0.18, well_bottom, well_right + 0.18, max(well_top, y - 0.5))

    # resistors in one orientation, grouped by width, with a dummy strip at each end of every group
    strips = []
    for width in dict.fromkeys(snap(device["w"]) for device in resistors):
        group = [device for device in resistors if snap(device["w"]) == width]
        first, last = group[0], group[-1]
        strips += ([{"w": width, "l": first["l"], "nets": ["vss", "vss"]}] + group
                   + [{"w": width, "l": last["l"], "nets": ["vss", "vss"]}])
    low_nets = len({strip["nets"][1] for strip in strips})
    group_base = y + 1.5 + low_nets * 0.8
    terminals, group_right, group_top = draw_resistors(canvas, router, strips, 0.0, group_base)
    route_resistor_terminals(canvas, router, terminals, group_base - 1.0, group_top + 0.6)
    right = max(right, group_right)
    high_nets = len({strip["nets"][0] for strip in strips})
    y = group_top + 0.6 + high_nets * 0.8 + 1.0

    # trunks: bottom plate nets first, kept wide of the others for the mim plate spacing
    channel = max([right] + [snap(device["w"]) + MIM_CLEARANCE for device in mims]) + 1.5
    bottom_nets = [device["nets"][1] for device in mims]
    routed = [stub[0] for stub in router.stubs]
    nets = []
    for net in bottom_nets + [net for net in TRUNK_ORDER if net in routed] + routed:
        if net not in nets:
            nets.append(net)
    trunks = {}
    x = channel
    for net in nets:
        width = 1.0 if net in ("vdd", "vss") else 0.6
        trunks[net] = (x, x + width)
        x += width + (1.5 if net in bottom_nets else 0.4)

    # mims stacked above the resistors in trunk order, each bottom plate run across to its trunk
    # a lower mim's trunk ends at its plate, so the straps above it cross no other plate's trunk
    for device in mims:
        top_net, bottom_net = device["nets"][0], device["nets"][1]
        x0 = channel - MIM_CLEARANCE - snap(device["w"])
        capm, plate, top = draw_mim(canvas, device, x0, y)
        trunk = trunks[bottom_net]
        canvas.box("met3", plate[2], plate[1], trunk[1], plate[3])
        router.stubs.append((bottom_net, "met3", (trunk[0], plate[1], trunk[1], plate[3])))
        landing = canvas.box("met4", top[2], top[3] - 1.2, trunks[top_net][1], top[3])
        router.add(top_net, "met4", (trunks[top_net][0], landing[1], trunks[top_net][1], landing[3]))
        y = plate[3] + MIM_CLEARANCE

    # trunks in third metal
    missing = set(ports) - set(trunks)
    if missing:
        raise SystemExit(f"ports with no device to draw: {', '.join(sorted(missing))}")
    for net, (left, right_edge) in trunks.items():
        stubs = [stub for stub in router.stubs if stub[0] == net]
        if not stubs:
            continue
        low = min(stub[2][1] for stub in stubs)
        high = max(stub[2][3] for stub in stubs)
        canvas.box("met3", left, low, right_edge, high)
        for _, layer, rect in stubs:
            if layer == "met2":
                canvas.box("met2", rect[0], rect[1], right_edge, rect[3])
                canvas.cuts("via2", (left, rect[1], right_edge, rect[3]), 0.2, 0.2, 0.1)
            elif layer == "met4":
                canvas.cuts("via3", (left, rect[1], right_edge, rect[3]), 0.2, 0.2, 0.1)
        if net in ports:
            middle = (low + high) / 2
            canvas.box("met3_pin", left, middle - 0.3, right_edge, middle + 0.3)
            canvas.label("met3_label", net, (left + right_edge) / 2, middle)
            canvas.label("met3_pin", net, (left + right_edge) / 2, middle)
    return canvas


def write_image(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main():
    canvas = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    if "--no-image" not in sys.argv:
        write_image(GDS, PNG)


if __name__ == "__main__":
    main()
