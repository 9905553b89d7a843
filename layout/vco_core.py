import argparse
import collections
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# As in the schematic, w is a device's total width and nf its fingers. Each MOS is drawn as equal
# multi-finger cells from Magic's generator, as many as the floorplan below places.
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

SIZES = {
    "M3": dict(w=160, l=0.4, nf=8), "M4": dict(w=160, l=0.4, nf=8),
    "M5a": dict(w=20, l=0.35, nf=10), "M6a": dict(w=20, l=0.35, nf=10),
    "M5b": dict(w=4, l=0.35, nf=2), "M6b": dict(w=4, l=0.35, nf=2),
    "M5c": dict(w=6, l=0.35, nf=3), "M6c": dict(w=6, l=0.35, nf=3),
    "M5d": dict(w=12, l=0.35, nf=6), "M6d": dict(w=12, l=0.35, nf=6),
    "M1": dict(w=5, l=0.15, nf=1), "M2": dict(w=5, l=0.15, nf=1),
    "M12a": dict(w=4, l=0.5, nf=1), "M12b": dict(w=2, l=0.5, nf=1), "M12c": dict(w=20, l=0.5, nf=4),
    "Mc3": dict(w=90, l=0.5, nf=9), "Mc4": dict(w=90, l=0.5, nf=9),
    "Ms3": dict(w=180, l=1, nf=45), "Ms4": dict(w=180, l=1, nf=45),
    "M7": dict(w=48, l=0.3, nf=12), "M8": dict(w=48, l=0.3, nf=12),
    "Mta": dict(w=480, l=0.5, nf=40), "Mtb": dict(w=180, l=0.5, nf=15),
    "Mtc": dict(w=420, l=0.5, nf=35),
    "Ip": dict(w=1, l=0.15, nf=1), "In": dict(w=0.5, l=0.15, nf=1),
    "Tn": dict(w=16, l=0.15, nf=1), "Tp": dict(w=16, l=0.15, nf=1), "Td": dict(w=1, l=0.15, nf=1),
    **{f"C{side}{section}": dict(w=size, l=size) for side in "pn"
       for section, size in (("a", 5.5), ("b", 5.5), ("c", 6.5), ("d", 6.5), ("e", 5.0))},
    **{f"V{side}{section}": dict(w=20, l=0.5) for side in "pn" for section in "abcde"},
    **{f"R{side}{section}": dict(l=16.5) for side in "pn" for section in "abcde"},
    "Rs1": dict(l=5.5), "Rs2": dict(l=2.25), "Rs3": dict(l=2.25), "Rs4": dict(l=5.5),
    "Rs5": dict(l=17.4), "Mv1": dict(w=40, l=0.5, nf=4), "Mv2": dict(w=40, l=1, nf=4),
}

# CONNECTIONS
# MOS: model, drain, gate, source, body. Varactor: gate, well. Resistor: top, bottom.
# MIM: top plate, bottom plate.
MOS = {
    "M3": (PFET_LVT, "tp", "gp", "vdd", "vdd"),
    "M4": (PFET_LVT, "tn", "gn", "vdd", "vdd"),
    "M5a": (PFET_LVT, "gp", "vctrl", "tp", "tp"),
    "M6a": (PFET_LVT, "gn", "vctrl", "tn", "tn"),
    "M5b": (PFET_LVT, "gp", "vctrlb", "tp", "tp"),
    "M6b": (PFET_LVT, "gn", "vctrlb", "tn", "tn"),
    "M5c": (PFET_LVT, "gp", "vctrlc", "tp", "tp"),
    "M6c": (PFET_LVT, "gn", "vctrlc", "tn", "tn"),
    "M5d": (PFET_LVT, "gp", "vctrld", "tp", "tp"),
    "M6d": (PFET_LVT, "gn", "vctrld", "tn", "tn"),
    "M1": (NFET, "gp", "gn", "s12", "vss"),
    "M2": (NFET, "gn", "gp", "s12", "vss"),
    "M12a": (NFET, "s12", "taila", "vss", "vss"),
    "M12b": (NFET, "s12", "tailb", "vss", "vss"),
    "M12c": (NFET, "s12", "tailc", "vss", "vss"),
    "Mc3": (NFET, "tp", "vbc", "c3", "vss"),
    "Mc4": (NFET, "tn", "vbc", "c4", "vss"),
    "Ms3": (NFET, "c3", "vbn", "vss", "vss"),
    "Ms4": (NFET, "c4", "vbn", "vss", "vss"),
    "M7": (NFET_LVT, "tp", "tn", "s7", "vss"),
    "M8": (NFET_LVT, "tn", "tp", "s7", "vss"),
    "Mta": (NFET, "s7", "taila", "vss", "vss"),
    "Mtb": (NFET, "s7", "tailb", "vss", "vss"),
    "Mtc": (NFET, "s7", "tailc", "vss", "vss"),
    "Ip": (PFET, "parkn", "park", "vdd", "vdd"),
    "In": (NFET, "parkn", "park", "vss", "vss"),
    "Tn": (NFET, "tape", "parkn", "biase", "vss"),
    "Tp": (PFET, "tape", "park", "biase", "vdd"),
    "Td": (NFET, "biase", "park", "vss", "vss"),
    "Mv1": (NFET_LVT, "vbvar", "vbvar", "tapd", "vss"),
    "Mv2": (NFET, "tapd", "tapd", "vss", "vss"),
}
VARACTORS = {f"V{side}{section}": (f"gate{side}{section}", "vfine")
             for side in "pn" for section in "abcde"}
GATE_BIAS = dict(a="vbvar", b="tapb", c="tapc", d="tapd", e="biase")
RESISTORS = {
    "Rs1": ("vbvar", "tapb"), "Rs2": ("tapb", "tape"), "Rs3": ("tape", "tapc"),
    "Rs4": ("tapc", "tapd"), "Rs5": ("tapd", "vss"),
    **{f"R{side}{section}": (GATE_BIAS[section], f"gate{side}{section}")
       for side in "pn" for section in "abcde"},
}
MIMS = {f"C{side}{section}": ("t" + side, f"gate{side}{section}")
        for side in "pn" for section in "abcde"}
PORTS = ["vdd", "vss", "vbn", "vbc", "vbvar", "vfine", "tp", "tn", "vctrl", "vctrlb", "vctrlc",
         "vctrld", "taila", "tailb", "tailc", "park"]

# Trunks of the tp half's nets run on the left, those of the tn half on the right, and a shared
# net gets one on each side.
LEFT_NETS = {"tp", "gp", "c3"} | {f"gatep{section}" for section in "abcde"}
RIGHT_NETS = {"tn", "gn", "c4"} | {f"gaten{section}" for section in "abcde"}
TANK = {"tp", "tn", "gp", "gn"}
TRUNK_ORDER = ["tp", "tn", "gp", "gn"]

# The tank and gate-node trunks run on metal 3 over the middle of the tank rows, where every row
# has drops of both halves, so their tracks stop at the outermost drop.
CENTRE_TRUNKS = {"tp": -4.5, "gp": -1.5, "gn": 1.5, "tn": 4.5}
PAIRS = [("tp", "tn"), ("gp", "gn"), ("c3", "c4")]


def palindrome(half):
    return half + half[::-1]


# FLOORPLAN
# Rows from top to bottom, each centred on the axis of symmetry. A row with a dummy net gets a
# single-finger dummy of its end cell's finger at either end, every terminal on that net. The tail
# and sink arrays sit at the top, away from the tank rows, which are stacked between the cascodes
# and the MIM caps.
# The sink, cascode and tail fingers are the widest that keep the bias mirror's ratios exact, so
# every device comes in an odd number of cells. Each array is a checkerboard of two rows whose
# centroids coincide along the rows and lie a fraction of a row apart across them (a ninth for
# the sinks). Segment c has 3 fingers, which split into no two equal cells, so it is a mirrored
# pair of single cells about the axis, inside the quad of segment d.
TAIL_ROWS = [
    ["Mta", "Mtc", "Mta", "Mtb", "Mtc", "Mtc", "Mta", "Mtc", "Mta"],
    ["Mta", "Mtc", "Mta", "Mtc", "Mtb", "Mtb", "Mta", "Mtc", "Mta"],
]
SINK_ROWS = [
    ["Ms3", "Ms4", "Ms3", "Ms4", "Ms3", "Ms4", "Ms3", "Ms4", "Ms3"],
    ["Ms4", "Ms3", "Ms4", "Ms3", "Ms4", "Ms3", "Ms4", "Ms3", "Ms4"],
]
ROWS = [dict(kind="mos", units=row, dummy="vss") for row in TAIL_ROWS + SINK_ROWS] + [
    dict(kind="mos", units=["Mc3", "Mc4", "Mc3"]),
    dict(kind="mos", units=["Mc4", "Mc3", "Mc4"]),
    dict(kind="mos", units=palindrome(["M7", "M8"]), dummy="vss"),
    dict(kind="mos", units=["M12a", "M1", "M12b", "M2", "M12c"], dummy="vss"),
    dict(kind="mos", units=palindrome(["M3", "M4"]), dummy="vdd"),
    dict(kind="mos", units=["M5a", "M6a", "M5b", "M6b", "M6b", "M5b", "M6a", "M5a"], dummy="vdd"),
    dict(kind="mos", units=["M5d", "M6d", "M5c", "M6c", "M6d", "M5d"], dummy="vdd"),
    dict(kind="mim", units=[f"Cp{s}" for s in "edcba"] + [f"Cn{s}" for s in "abcde"]),
    dict(kind="devices", units=[f"Vp{s}" for s in "edcba"] + ["In", "Ip", "Td", "Tp", "Tn", "Mv1", "Mv2"]
         + [f"Vn{s}" for s in "abcde"]),
    dict(kind="devices", units=[f"Rp{s}" for s in "edcba" for _half in range(2)]
         + ["Rs1", "Rs2", "Rs3", "Rs4", "Rs5"] + [f"Rn{s}" for s in "abcde" for _half in range(2)]),
]

# RULES (um)
GAP = 1.5             # between device cells, clears n-well to n-well of different nets
NMOS_GAP = 0.6        # between guard rings in a row without wells
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.2
TRUNK_PITCH = 0.9
TANK_PITCH = 2.0
TRUNK_WIDTH = 0.3
ROW_GAP = 1.2
MIM_GAP = 2.0

LAYER = {
    "nwell": (64, 20), "poly": (66, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "npc": (95, 20), "m3label": (70, 5),
}


def grid(value):
    return round(value / 0.005) * 0.005


# DEVICE CELLS
UNITS = collections.Counter(unit for row in ROWS for unit in row["units"])


def mos_unit(name):
    """Fingers and finger width of one unit cell; the units add up to the schematic's w."""
    size = SIZES[name]
    nf, rest = divmod(size["nf"], UNITS[name])
    finger = grid(size["w"] / size["nf"])
    if rest:
        sys.exit(f"{name}: {size['nf']} fingers do not split into {UNITS[name]} equal units")
    return nf, finger


def generator_call(unit):
    """Cell name, generator and parameters of one placed unit's cell."""
    name = base(unit)
    size = SIZES[name]
    if name in MOS:
        nf, finger = mos_unit(name)
        if unit.startswith("D:"):
            nf = 1
        model = MOS[name][0]
        cell = f"{model}_w{finger:g}_l{size['l']:g}_nf{nf}"
        call = (model, dict(w=finger, l=size["l"], nf=nf, botc=0))
    elif name in VARACTORS:
        # Without its guard ring the well can be widened past the gate poly (varac.5).
        cell = f"var_w{size['w']:g}_l{size['l']:g}"
        call = ("sky130_fd_pr__cap_var_lvt", dict(w=size["w"], l=size["l"], nf=1, guard=0))
    elif name in RESISTORS:
        # A resistor placed twice is drawn as two halves in series.
        length = grid(size["l"] / UNITS[name])
        cell = f"res_l{length:g}"
        call = ("sky130_fd_pr__res_high_po_0p35", dict(l=length))
    else:
        cell = f"mim_w{size['w']:g}_l{size['l']:g}"
        call = ("sky130_fd_pr__cap_mim_m3_1", dict(w=size["w"], l=size["l"]))
    return cell.replace(".", "p"), call


def cell_name(unit):
    return generator_call(unit)[0]


def device_params():
    return dict(generator_call(unit) for row in ROWS for unit in row_units(row))


def generate(cells, folder):
    # Magic's load would reopen an old .mag and draw over it, so every cell starts afresh.
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.mag")) + list(folder.glob("*.gds")):
        old.unlink()
    lines = []
    for name, (generator, params) in sorted(cells.items()):
        lines.append(f"set p [sky130::{generator}_defaults]")
        for key, value in params.items():
            lines.append(f"dict set p {key} {value}")
        lines.append(f"load {name}")
        lines.append(f"sky130::{generator}_draw $p")
        lines.append(f"save {name}")
        lines.append(f"gds write {name}.gds")
    lines.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "generate.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "generate.log").write_text(result.stdout + result.stderr)
    missing = [name for name in cells if not (folder / f"{name}.gds").exists()]
    if result.returncode or missing:
        sys.exit(f"magic failed to generate {missing or 'cells'}; see {folder}/generate.log")


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def terminals(cell, kind):
    """Terminal boxes of a generated cell in its own coordinates."""
    metal = boxes(cell, "m1")
    ring = None
    if kind != "var":
        ring = min((box for box in boxes(cell, "li") if box[3] - box[1] > 1.0), key=lambda b: b[0])
    if kind == "res":
        top = max(metal, key=lambda b: b[1])
        bottom = min(metal, key=lambda b: b[1])
        return dict(top=top, bottom=bottom, ring=ring)
    npc = boxes(cell, "npc")
    contacts = [box for box in metal if any(overlaps(box, poly) for poly in npc)]
    gates = [box for box in contacts if box[1] > 0]
    stripes = sorted((box for box in metal if box not in contacts and box[3] - box[1] > 0.2),
                     key=lambda b: b[0])
    return dict(gates=gates, stripes=stripes, ring=ring)


def mim_terminals(cell):
    plates = sorted(boxes(cell, "m4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return dict(bottom=plates[0], top=plates[-1])


# DRAWING
class Drawing:
    def __init__(self, top):
        self.top = top
        self.tracks = {}  # (row, side, net) -> y of an m2 track
        self.points = {}  # (row, side, net) -> x of every via onto it

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))),
                                     (grid(max(x0, x1)), grid(max(y0, y1))),
                                     layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.square("m1", x, y, 0.13, 0.16)
        self.square("m2", x, y, 0.16, 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("m2", x, y, 0.2, 0.185)
        self.square("m3", x, y, 0.25)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.square("m3", x, y, 0.25)
        self.square("m4", x, y, 0.2)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("m1", x, y, 0.145, 0.175)

    def drop(self, key, x, y_from):
        """An m1 line from a terminal to its track."""
        y = self.tracks[key]
        self.rect("m1", x - 0.115, y_from, x + 0.115, y)
        self.via1(x, y)
        self.points.setdefault(key, []).append(x)


def overlaps_trunk(x, low, high, net, taken):
    return any(abs(x - other) < (TANK_PITCH if TANK & {net, other_net} else TRUNK_PITCH)
               and low < top + 1.0 and high > bottom - 1.0
               for other, bottom, top, other_net in taken)


def transform(box, x, y, mirror=False):
    x0, y0, x1, y1 = box
    if mirror:
        x0, x1 = -x1, -x0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def base(unit):
    return unit.removeprefix("D:").removesuffix("#1")


def unit_nets(unit, row):
    """Nets of a placed unit: gate (or top), source, drain (or bottom) and body."""
    if unit.startswith("D:"):
        net = row["dummy"]
        body = "vdd" if MOS[unit[2:]][0].startswith("sky130_fd_pr__pfet") else net
        return dict(gate=net, source=net, drain=net, body=body)
    if unit in MOS:
        _model, drain, gate, source, body = MOS[unit]
        return dict(gate=gate, source=source, drain=drain, body=body)
    if unit in VARACTORS:
        gate, well = VARACTORS[unit]
        return dict(gate=gate, source=well, drain=well, body="vss")
    first, second = RESISTORS[base(unit)]
    if UNITS[base(unit)] == 1:
        return dict(top=first, bottom=second, body="vss")
    top = second if unit.endswith("#1") else first
    return dict(top=top, bottom=base(unit) + "_mid", body="vss")


def drops(unit, row):
    """How many drops a unit makes to each net's track above and below its row."""
    nets = unit_nets(unit, row)
    above, below = collections.Counter(), collections.Counter()
    if "top" in nets:
        above[nets["top"]] += 1
        below[nets["bottom"]] += 1
        below[nets["body"]] += 1
        return above, below
    above[nets["gate"]] += 1
    if base(unit) in VARACTORS:
        below[nets["source"]] += 1
        return above, below
    nf = 1 if unit.startswith("D:") else mos_unit(base(unit))[0]
    below[nets["source"]] += nf // 2 + 1
    below[nets["drain"]] += (nf + 1) // 2
    below[nets["body"]] += 1
    return above, below


def band_order(counts, debt):
    """Tank tracks nearest the devices. Of each tp and tn pair, the one whose drops have run
    shorter so far takes the farther track, which keeps the two halves' wiring alike."""
    nets = sorted(counts, key=lambda net: net not in TANK)
    for pair in PAIRS:
        if not all(net in nets for net in pair):
            continue
        first, second = sorted(nets.index(net) for net in pair)
        extra = (second - first) * TRACK_PITCH
        near_tp = debt[pair] - counts[pair[1]] * extra
        near_tn = debt[pair] + counts[pair[0]] * extra
        if abs(near_tn) < abs(near_tp):
            nets[first], nets[second] = pair[1], pair[0]
            debt[pair] = near_tn
        else:
            nets[first], nets[second] = pair
            debt[pair] = near_tp
    return nets


def spaced(nets):
    """A tank track keeps an empty track beside it, which halves its coupling to the next net."""
    slots = []
    for net in nets:
        slots += [net, None] if net in TANK else [net]
    return slots


def row_units(row):
    units = []
    for unit in row["units"]:
        units.append(unit + "#1" if unit in RESISTORS and unit in units else unit)
    if "dummy" in row:
        units = ["D:" + units[0]] + units + ["D:" + units[-1]]
    return units


def build(out):
    cells_dir = out.parent / "cells"
    params = device_params()
    generate(params, cells_dir)

    library = gdstk.Library("vco_core", unit=1e-6, precision=5e-9)
    loaded = {}
    for name in params:
        source = gdstk.read_gds(str(cells_dir / f"{name}.gds"))
        cell = next(c for c in source.cells if c.name == name)
        for child in cell.dependencies(True):
            if child.name not in {c.name for c in library.cells}:
                library.add(child)
        library.add(cell)
        loaded[name] = cell
    top = library.new_cell("vco_core")
    drawing = Drawing(top)

    def cell_of(unit):
        return loaded[cell_name(unit)]

    # PLACEMENT
    # Each row is centred on the axis of symmetry at x = 0.
    placed = []
    for row in ROWS:
        units = row_units(row)
        gap = GAP
        if row["kind"] == "mim":
            gap = MIM_GAP
        elif all(MOS.get(base(unit), ("",))[0].startswith("sky130_fd_pr__nfet") for unit in units):
            gap = NMOS_GAP
        widths = [cell_of(unit).bounding_box()[1][0] - cell_of(unit).bounding_box()[0][0]
                  for unit in units]
        x = -(sum(widths) + gap * (len(units) - 1)) / 2
        entries = []
        for unit, width in zip(units, widths):
            cell = cell_of(unit)
            (x0, _), (x1, _) = cell.bounding_box()
            mirror = unit in MIMS and unit[1] == "n"
            origin = x + x1 if mirror else x - x0
            entries.append((unit, cell, grid(origin), mirror))
            x += width + gap
        placed.append(entries)

    # ROW BANDS
    # Gates and resistor tops reach m2 tracks above the row, stripes, bottoms and guard rings
    # the tracks below it.
    y_top = 0.0
    row_y = []
    debt = collections.Counter()  # drop length of the tp net less that of the tn net
    for index, (row, entries) in enumerate(zip(ROWS, placed)):
        above, below = collections.Counter(), collections.Counter()
        if row["kind"] != "mim":
            for unit, *_rest in entries:
                up, down = drops(unit, row)
                above.update(up)
                below.update(down)
        above = spaced(band_order(above, debt))
        below = spaced(band_order(below, debt))
        cell_top = max(cell.bounding_box()[1][1] for _u, cell, _x, _m in entries)
        cell_bottom = min(cell.bounding_box()[0][1] for _u, cell, _x, _m in entries)
        band_above = 2.0 if row["kind"] == "mim" else 0.8 + TRACK_PITCH * len(above)
        band_below = 1.0 if row["kind"] == "mim" else 0.8 + TRACK_PITCH * len(below)
        y = grid(y_top - band_above - cell_top)
        for number, net in enumerate(above):
            if net is None:
                continue
            drawing.tracks[(index, "above", net)] = grid(
                y + cell_top + 0.8 + TRACK_PITCH * (len(above) - 1 - number))
        for number, net in enumerate(below):
            if net is None:
                continue
            drawing.tracks[(index, "below", net)] = grid(
                y + cell_bottom - 0.8 - TRACK_PITCH * number)
        row_y.append(y)
        y_top = y + cell_bottom - band_below - ROW_GAP

    # DEVICES AND THEIR DROPS
    mim_row = None
    for index, (row, entries) in enumerate(zip(ROWS, placed)):
        y = row_y[index]
        for unit, cell, x, mirror in entries:
            if mirror:
                top.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (x, y)))
            if row["kind"] == "mim":
                mim_row = index
                continue
            nets = unit_nets(unit, row)
            kind = "mos"
            if base(unit) in RESISTORS:
                kind = "res"
            elif unit in VARACTORS:
                kind = "var"
            found = terminals(cell, kind)
            if found["ring"]:
                ring = transform(found["ring"], x, y)
                ring_x = (ring[0] + ring[2]) / 2
                ring_y = ring[1] + 0.4
                drawing.mcon(ring_x, ring_y)
                drawing.drop((index, "below", nets["body"]), ring_x, ring_y)
            if kind == "var":
                # The generator's well ends 15 nm past the gate poly, short of varac.5.
                well = transform(boxes(cell, "nwell")[0], x, y)
                poly = transform(boxes(cell, "poly")[0], x, y)
                drawing.rect("nwell", well[0], poly[1] - 0.16, well[2], poly[3] + 0.16)
            if kind == "res":
                pad = transform(found["top"], x, y)
                drawing.drop((index, "above", nets["top"]), (pad[0] + pad[2]) / 2, pad[1])
                pad = transform(found["bottom"], x, y)
                drawing.drop((index, "below", nets["bottom"]), (pad[0] + pad[2]) / 2, pad[3])
                continue
            gates = [transform(box, x, y) for box in found["gates"]]
            bar = (min(b[0] for b in gates), min(b[1] for b in gates),
                   max(b[2] for b in gates), max(b[3] for b in gates))
            drawing.rect("m1", *bar)
            center = (bar[0] + bar[2]) / 2
            drawing.drop((index, "above", nets["gate"]), center, bar[1])
            for number, box in enumerate(found["stripes"]):
                box = transform(box, x, y)
                net = nets["source"] if number % 2 == 0 else nets["drain"]
                # A varactor's strap spans its gate, so it drops at its edge, clear of the
                # lower gate contact.
                x_drop = box[0] + 0.115 if box[2] - box[0] > 0.5 else (box[0] + box[2]) / 2
                drawing.drop((index, "below", net), x_drop, box[3])

    # MIM PLATES
    # Bottom plates drop on m4 to the varactor row's gate tracks, top plates rise to a tank bus.
    y_mim = row_y[mim_row]
    mim_entries = placed[mim_row]
    bus_y = y_mim + max(c.bounding_box()[1][1] for _u, c, _x, _m in mim_entries) + 2.0
    plates = {"tp": [], "tn": []}
    for unit, cell, x, mirror in mim_entries:
        found = mim_terminals(cell)
        plate = transform(found["top"], x, y_mim, mirror)
        strip = transform(found["bottom"], x, y_mim, mirror)
        net_top, net_bottom = MIMS[unit]
        plate_x = (plate[0] + plate[2]) / 2
        drawing.rect("m4", plate_x - 0.5, plate[3] - 0.5, plate_x + 0.5, bus_y)
        plates[net_top].append(plate_x)
        strip_x = (strip[0] + strip[2]) / 2
        key = (mim_row + 1, "above", net_bottom)
        track = drawing.tracks[key]
        drawing.rect("m4", strip[0], strip[1], strip[2], track)
        drawing.via3(strip_x, track)
        drawing.via2(strip_x, track)
        drawing.points.setdefault(key, []).append(strip_x)

    # TRUNKS
    # Past the centre trunks, each trunk runs on m3 just outside its net's outermost connection on
    # its side, and steps outwards past the trunks it would overlap and past the MIM plates.
    tracks_of = {}
    for key in drawing.points:
        tracks_of.setdefault(key[2], []).append(key)
    trunk_nets = sorted((net for net, keys in tracks_of.items() if len(keys) > 1 or net in PORTS),
                        key=lambda net: (TRUNK_ORDER.index(net) if net in TRUNK_ORDER else 9, net))
    span = {}
    for net in trunk_nets:
        ys = [drawing.tracks[key] for key in tracks_of[net]] + ([bus_y] if net in plates else [])
        span[net] = (min(ys), max(ys))
    mim_half = max(abs(x) + (c.bounding_box()[1][0] - c.bounding_box()[0][0]) / 2
                   for _u, c, x, _m in mim_entries) + 1.0
    # A tank trunk ends on the bus above the MIM plates, so only trunks that run on down need to
    # clear them.
    mim_span = (min(y for key, y in drawing.tracks.items() if key[0] == mim_row + 1) - 1.0,
                bus_y - 0.6)
    trunk_x = {}
    for net, nominal in CENTRE_TRUNKS.items():
        # A via 2 beside a drop's via 1 on the same track leaves a notch in metal 2, so the trunk
        # moves to the nearest place clear of its own drops and of the centre trunks already set.
        points = [point for key in tracks_of[net] for point in drawing.points[key]]
        others = [xs[0] for xs in trunk_x.values()]
        candidates = sorted((grid(nominal + step * 0.05) for step in range(-40, 41)),
                            key=lambda x: abs(x - nominal))
        x = next((x for x in candidates if x * nominal > 0.25
                  and all(abs(x - point) >= 0.5 for point in points)
                  and all(abs(x - other) >= TANK_PITCH for other in others)), None)
        if x is None:
            sys.exit(f"no place for the {net} trunk within 2 um of {nominal} um")
        trunk_x[net] = [x]
    for side, other_half in ((-1, RIGHT_NETS), (1, LEFT_NETS)):
        taken = [(trunk_x[net][0], *span[net], net) for net in CENTRE_TRUNKS
                 if trunk_x[net][0] * side > 0]
        for net in trunk_nets:
            if net in other_half:
                continue
            if net in CENTRE_TRUNKS:
                continue
            points = [x for key in tracks_of[net] for x in drawing.points[key]]
            outermost = max(points) if side > 0 else min(points)
            low, high = span[net]
            crosses_mim = low < mim_span[1] and high > mim_span[0]
            x = grid(outermost + side * TRUNK_PITCH)
            while (crosses_mim and abs(x) < mim_half) or overlaps_trunk(x, low, high, net, taken):
                x = grid(x + side * 0.1)
            taken.append((x, low, high, net))
            trunk_x.setdefault(net, []).append(x)

    # TRACKS
    spans = {}
    for key, y in drawing.tracks.items():
        points = list(drawing.points.get(key, []))
        if not points:
            continue
        net = key[2]
        points += trunk_x.get(net, [])
        drawing.rect("m2", min(points) - 0.2, y - TRACK_WIDTH / 2,
                     max(points) + 0.2, y + TRACK_WIDTH / 2)
        for x in trunk_x.get(net, []):
            drawing.via2(x, y)
            spans.setdefault(net, []).append(y)

    # TANK BUSES
    for net, xs in plates.items():
        for x in trunk_x[net]:
            drawing.rect("m4", min(xs + [x]) - 0.5, bus_y - 0.5, max(xs + [x]) + 0.5, bus_y + 0.5)
            drawing.via3(x, bus_y)
            spans[net].append(bus_y)

    # TRUNKS AND PORT LABELS
    for net, xs in trunk_x.items():
        ys = spans[net]
        for x in xs:
            drawing.rect("m3", x - TRUNK_WIDTH / 2, min(ys) - TRUNK_WIDTH / 2,
                         x + TRUNK_WIDTH / 2, max(ys) + TRUNK_WIDTH / 2)
        if net in PORTS:
            top.add(gdstk.Label(net, (xs[0], (min(ys) + max(ys)) / 2),
                                layer=LAYER["m3label"][0], texttype=LAYER["m3label"][1]))

    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"vco_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/vco_core.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build(out)


if __name__ == "__main__":
    main()
