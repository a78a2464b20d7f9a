# espmiller loop layout: mixer, TIA and level shifter as one cell

import itertools
import math
import os
import sys
from pathlib import Path

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL = 25
PIN_PITCH = 1.85  # npn13G2 emitter pitch
SIGNAL = 0.5
BRANCH = 1.0
RAIL = 6.0
GRID = 0.005

# kit current limits: mA per um of metal width, mA per via
LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
VIA_MA = 0.4
TOP_VIA_MA = 1.4
# the PCell's collector bar is 0.24 um (Nx = 1) or 0.44 um tall; under 0.36 um Metal1 carries 0.36 mA
NARROW_MA = 0.36

# largest DC currents over tt, slow_hot, slow_cold and fast_hot (the levels bench on the extracted loop), mA
CURRENT = dict(tail_half=1.7, input_half=0.8, quad=0.8, mixer_load=1.8, tia=3.3, tia_tail=6.6,
               reference=0.75, cone=3.0, first=1.5, ctwo=4.7, second=2.4)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("loop")
variants = {}
# every device's box, for placing and for the collision check at the end
PLACED = []


# sizes from the netlists
def sizes(cell):
    found = {}
    for line in (ROOT / "build/cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0].upper()] = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0].upper()]["model"] = [word for word in words if "=" not in word][-1]
            found[words[0].upper()]["nets"] = [word for word in words[1:] if "=" not in word][:-1]
    return found


MIXER, TIA, SHIFTER = sizes("mixer"), sizes("tia"), sizes("shifter")


def emitters(cell, name):
    return int(cell[name]["Nx"])


def micron(params, key):
    return float(params[key].rstrip("u"))


def npn_width(nx):
    return 6.7 + PIN_PITCH * (nx - 1)


def width_for(metal, ma, least=SIGNAL):
    return max(least, math.ceil(ma / LIMIT[metal] * 10 - 1e-6) / 10)


def cuts(ma):
    return max(1, math.ceil(ma / VIA_MA - 1e-6))


def rows_for(ma, columns, least=2):
    return max(least, math.ceil(cuts(ma) / columns))


# drawing
def layer(name, purpose=0):
    return layout.layer(METAL[name], purpose)


def snap(value):
    return round(value / GRID) * GRID


def rect(metal, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layer(metal)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(metal, x1, x2, y, width=SIGNAL):
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def vline(metal, x, y1, y2, width=SIGNAL):
    rect(metal, x - width / 2, y1, x + width / 2, y2)


def label(metal, text, x, y):
    top.shapes(layer(metal, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, rotation=0):
    # DTrans(x, y) would not be a shift
    trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def boxes(cell, trans, layer_number, purpose):
    region = db.Region(cell.begin_shapes_rec(layout.layer(layer_number, purpose)))
    return [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def via(x, y, bottom, upper, columns=2, rows=2):
    if bottom == upper:
        return
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)
    # small pads on the layers between would miss the minimum area
    names = list(METAL)
    for name in names[names.index(bottom) + 1:names.index(upper)]:
        rect(name, x - 0.35, y - 0.35, x + 0.35, y + 0.35)


def top_via(x, y, count):
    """TopVia1 cuts in a row between Metal5 and TopMetal1; the via_stack PCell places only one."""
    length = 0.42 * (2 * count - 1)
    rect("Metal5", x - length / 2 - 0.1, y - 0.31, x + length / 2 + 0.1, y + 0.31)
    rect("TopMetal1", x - length / 2 - 0.42, y - 0.82, x + length / 2 + 0.42, y + 0.82)
    for index in range(count):
        left = snap(x - length / 2) + 0.84 * index
        top.shapes(layout.layer(125, 0)).insert(db.DBox(left, snap(y) - 0.21, left + 0.42, snap(y) + 0.21))


def via_height(rows):
    return 0.62 + 0.41 * (rows - 2)


def via_width(columns):
    return 0.62 + 0.41 * (columns - 2)


class Npn:
    """npn13G2 centred on its emitters: collector bar above, base bar below, emitters on Metal2."""

    def __init__(self, x, y, nx):
        cell = pcell("npn13G2", Nx=nx)
        trans = place(cell, x - PIN_PITCH * (nx - 1) / 2, y)
        self.base, self.collector = sorted(boxes(cell, trans, 8, 2), key=lambda box: box.bottom)
        self.emitter = boxes(cell, trans, 10, 2)[0]
        self.box = trans * cell.dbbox()
        self.x, self.y, self.nx = x, y, nx
        PLACED.append(self.box)


class Resistor:
    """rppd or rsil; ends[0] is the lower (or left, when turned) contact."""

    def __init__(self, x, y, params, turned=False):
        cell = pcell(params["model"], w=params["w"], l=params["l"], b=0)
        trans = place(cell, x, y, 1 if turned else 0)
        self.ends = sorted(boxes(cell, trans, 8, 2), key=lambda box: (box.center().x, box.center().y) if turned else box.bottom)
        self.box = trans * cell.dbbox()
        PLACED.append(self.box)


def standing(x, y, params):
    """A resistor along y, centred on x, its body starting at y."""
    return Resistor(x - micron(params, "w") / 2, y, params)


class Mim:
    """cap_cmim with its MIM's lower left corner at (x, y)."""

    def __init__(self, x, y, params):
        cell = pcell("cmim", w=params["w"], l=params["l"])
        trans = place(cell, x, y)
        self.top = boxes(cell, trans, 126, 0)[0]
        self.bottom = boxes(cell, trans, 67, 0)[0]
        self.box = trans * cell.dbbox()
        PLACED.append(self.box)


def reach(low, high):
    """How far from the axis, on either side, the devices between two heights reach."""
    return max([max(box.right, -box.left) for box in PLACED if box.top > low and box.bottom < high], default=0.0)


def ptap(x, y):
    """1 um substrate tie centred at (x, y)."""
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)
    rect("Metal1", x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def path(points, width=0.6):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect("Metal1", min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


# rows, in um; the rows above the tail row follow from what is drawn below them
Y_TAIL = 0.0
Y_VEE = -9.0

# quad from left to right with its collector and base nets: mixp on the left pair and mixn on the right,
# which keeps the TIA inputs short; qn and qp alternate; ea inside, eb outside
QUAD = [("XQ6", "outp", "qn"), ("XQ3", "outp", "qp"), ("XQ4", "outn", "qn"), ("XQ5", "outn", "qp")]
# the left half carries inn, bn, qn, mixp, tian, midn and lon
SIDES = {-1: dict(input="inn", lo="qn", mid="midn", cin="XCINN", rb="XRBN", clo="XCLON", rq="XRQN", rl="XRLP", pair="XQA",
                  half="XQ2",
                  rc="XRCA", rf="XRFA", cf="XCFA", first="XQ1N", first_sink="XR1N", second="XQ2N", second_sink="XR2N"),
         1: dict(input="inp", lo="qp", mid="midp", cin="XCINP", rb="XRBP", clo="XCLOP", rq="XRQP", rl="XRLN", pair="XQB",
                 half="XQ1",
                 rc="XRCB", rf="XRFB", cf="XCFB", first="XQ1P", first_sink="XR1P", second="XQ2P", second_sink="XR2P")}
FEEDBACK_CAPS = all(SIDES[side]["cf"] in TIA for side in SIDES)
if not FEEDBACK_CAPS and any(SIDES[side]["cf"] in TIA for side in SIDES):
    sys.exit("loop.py: the TIA netlist has one feedback cap; draw both or neither")
for name, collector, base in QUAD:
    if MIXER[name]["nets"][:2] != [collector, base]:
        sys.exit(f"loop.py: {name} has collector and base {MIXER[name]['nets'][:2]} in the mixer, not {collector} and {base}")
# split tail: each input device's emitter on its own tail half, the two emitters joined by XCE. A half is k
# npn13G2 units, each alone on its emitter net over its own resistor to vee.
for side, names in SIDES.items():
    emitter = MIXER[names["half"]]["nets"][2]
    units = sorted(name for name, params in MIXER.items() if params["model"] == "npn13G2" and params["nets"][0] == emitter)
    if not units:
        sys.exit(f"loop.py: no tail unit has its collector on {emitter}, the emitter of {names['half']}")
    sinks = {}
    for unit in units:
        net = MIXER[unit]["nets"][2]
        on_net = [name for name, params in MIXER.items() if name != unit and net in params["nets"]]
        if len(on_net) != 1 or MIXER[on_net[0]]["model"] != "rppd" or sorted(MIXER[on_net[0]]["nets"][:2]) != sorted([net, "vee"]):
            sys.exit(f"loop.py: tail unit {unit}'s emitter {net} holds {on_net}, not one rppd to vee")
        sinks[unit] = on_net[0]
    names["tail_net"], names["units"], names["sinks"] = emitter, units, sinks
if len(SIDES[-1]["units"]) != len(SIDES[1]["units"]):
    sys.exit(f"loop.py: the tail halves have {len(SIDES[-1]['units'])} and {len(SIDES[1]['units'])} units")
TAIL_UNITS = len(SIDES[1]["units"])
UNIT_NX = {emitters(MIXER, unit) for side in SIDES for unit in SIDES[side]["units"]}
UNIT_SIZES = {(MIXER[sink]["w"], MIXER[sink]["l"]) for side in SIDES for sink in SIDES[side]["sinks"].values()}
if len(UNIT_NX) != 1 or len(UNIT_SIZES) != 1:
    sys.exit(f"loop.py: the tail units have Nx {sorted(UNIT_NX)} and resistors {sorted(UNIT_SIZES)}; the row needs one size")
UNIT_NX = UNIT_NX.pop()
if len({MIXER[unit]["nets"][1] for side in SIDES for unit in SIDES[side]["units"]}) != 1:
    sys.exit("loop.py: the tail units have more than one base net")
if sorted(MIXER["XCE"]["nets"][:2]) != sorted(SIDES[side]["tail_net"] for side in SIDES):
    sys.exit(f"loop.py: XCE joins {MIXER['XCE']['nets'][:2]}, not the two input emitters")


def centroid_order(count):
    """Which of 2 count slots take tailp's units: both halves centred, then equal second moments, tailp at the left end."""
    slots = [index - (2 * count - 1) / 2 for index in range(2 * count)]
    best = None
    for chosen in itertools.combinations(range(2 * count), count):
        if 0 not in chosen:
            continue
        rest = [index for index in range(2 * count) if index not in chosen]
        moments = [round(abs(sum(slots[index] ** power for index in chosen) - sum(slots[index] ** power for index in rest)), 6)
                   for power in (1, 2)]
        if best is None or moments < best[0]:
            best = (moments, chosen)
    return best[1]


def row(names, y):
    """Abutted npn13G2 centred on x = 0."""
    widths = [npn_width(nx) for _, nx in names]
    x = -sum(widths) / 2
    devices = []
    for (name, nx), width in zip(names, widths):
        devices.append(Npn(x + width / 2, y, nx))
        x += width
    return devices


def collector_tap(device, upper, ma, columns=2, x=None, height=None):
    """Metal1 strap above the collector bar and a via stack on it, at x if the bar reaches it; returns the via's centre."""
    bar = device.collector
    x = device.x if x is None else min(max(x, bar.left + 0.35), bar.right - 0.35)
    rows = rows_for(ma, columns)
    stack = via_height(rows)
    height = max(1.2, stack + 0.5) if height is None else height
    # the bar carries the current of its far end to the tap; past its limit the strap covers the whole bar
    far = ma * max(x - bar.left, bar.right - x) / bar.width()
    carried = NARROW_MA if bar.height() < NARROW_MA else bar.height() * LIMIT["Metal1"]
    strap = max(1.2, via_width(columns), width_for("Metal1", ma))
    if far > carried or strap >= bar.width():
        left, right = bar.left, bar.right
    else:
        left, right = max(bar.left, x - strap / 2), min(bar.right, x + strap / 2)
    rect("Metal1", left, bar.top - 0.1, right, bar.top + height)
    y = bar.top + height - stack / 2 - 0.05
    via(x, y, "Metal1", upper, columns, rows)
    return x, y


def base_tap(device, upper, depth=1.2, x=None):
    box = device.base
    x = device.x if x is None else x
    rect("Metal1", x - 0.6, box.bottom - depth, x + 0.6, box.bottom + 0.1)
    via(x, box.bottom - depth + 0.35, "Metal1", upper)
    return x, box.bottom - depth + 0.35


def emitter_tap(device, upper, ma, columns=2):
    via(device.x, device.y, "Metal2", upper, columns, rows_for(ma, columns, 1))
    return device.x, device.y


def tongue(resistor, index, upper, reach=0.8):
    """Metal1 beyond one end of a resistor with a via array two deep, for a current of a few mA."""
    end = resistor.ends[index]
    outward = 1 if index else -1
    if end.width() > end.height():
        y = end.center().y + outward * reach / 2
        rect("Metal1", end.left, end.center().y, end.right, y + outward * reach / 2)
        via(end.center().x, y, "Metal1", upper, max(1, int((end.width() - 0.12) / 0.41)), 2)
        return db.DPoint(end.center().x, y)
    x = end.center().x + outward * reach / 2
    rect("Metal1", end.center().x, end.bottom, x + outward * reach / 2, end.top)
    via(x, end.center().y, "Metal1", upper, 2, max(1, int((end.height() - 0.12) / 0.41)))
    return db.DPoint(x, end.center().y)


def contacts(params):
    """The kit's count of contacts across a resistor's width."""
    return int((micron(params, "w") - 2 * 0.07 + 0.18 + 1e-6) / 0.34)


# a tail unit's share of its half, balanced
UNIT_MA = CURRENT["tail_half"] / TAIL_UNITS

# rppd carries 1.2 mA per um of width
for cell, name, ma in ([(MIXER, sink, UNIT_MA) for side in SIDES for sink in SIDES[side]["sinks"].values()] +
                       [(MIXER, "XRLP", CURRENT["mixer_load"]),
                        (TIA, "XRET", CURRENT["tia_tail"]), (TIA, "XRS", CURRENT["tia_tail"]), (TIA, "XRCA", CURRENT["tia"]),
                        (SHIFTER, "XR1P", CURRENT["first"]), (SHIFTER, "XR2P", CURRENT["second"])]):
    if cell[name]["model"] == "rppd" and micron(cell[name], "w") * 1.2 < ma:
        sys.exit(f"loop.py: {name} w={cell[name]['w']} is too narrow for {ma} mA")

# rsil is limited by its contacts, 0.3 mA each
for cell, name, ma in ((SHIFTER, "XRCONE", CURRENT["cone"]), (SHIFTER, "XRCTWO", CURRENT["ctwo"]),
                       (TIA, "XRER", CURRENT["reference"])):
    if cell[name]["model"] == "rsil" and contacts(cell[name]) * 0.3 < ma:
        sys.exit(f"loop.py: {name} w={cell[name]['w']} has {contacts(cell[name])} contacts a side for {ma} mA")

# tail row: the mixer's tail units in common centroid about the axis, then the TIA tail and the TIA's
# reference, spaced for a tie between their sinks
ORDER = centroid_order(TAIL_UNITS)
queues = {side: list(SIDES[side]["units"]) for side in SIDES}
unit_sides = [1 if slot in ORDER else -1 for slot in range(2 * TAIL_UNITS)]
unit_names = [queues[side].pop(0) for side in unit_sides]
units = row([(name, UNIT_NX) for name in unit_names], Y_TAIL)
UNITS_RIGHT = units[-1].box.right
WIDTH_SINK = micron(TIA["XRET"], "w") + 0.4
x = UNITS_RIGHT + 2.6 + max(npn_width(emitters(TIA, "XQT")), WIDTH_SINK) / 2
tia_tail = Npn(x, Y_TAIL, emitters(TIA, "XQT"))
x = max(tia_tail.box.right, x + WIDTH_SINK / 2) + 2.6 + npn_width(emitters(TIA, "XQR")) / 2
reference = Npn(x, Y_TAIL, emitters(TIA, "XQR"))

rail_top = Y_VEE + RAIL / 2
tail_sinks = []
sink_pairs = [(device, MIXER[SIDES[side]["sinks"][name]], UNIT_MA) for device, side, name in zip(units, unit_sides, unit_names)]
for device, size, ma in sink_pairs + [(tia_tail, TIA["XRET"], CURRENT["tia_tail"])]:
    width = micron(size, "w")
    # a long sink goes down into the rail, 0.38 um of implant clear of its device
    y_body = min(rail_top + 0.28, device.box.bottom - 0.38 - pcell(size["model"], w=size["w"], l=size["l"], b=0).dbbox().top)
    sink = Resistor(device.x - width / 2, y_body, size)
    pin = sink.ends[1]
    rect("Metal1", pin.left, pin.bottom, pin.right, pin.top + 0.9)
    y = pin.top + 0.45
    rect("Metal2", device.emitter.left, y - 0.45, device.emitter.right, device.emitter.top)
    columns = max(1, int((min(width, device.emitter.width()) - 0.2) / 0.41))
    via(device.x, y, "Metal1", "Metal2", columns, rows_for(ma, columns))
    tail_sinks.append(sink.box)
    # the sink's lower contact sits on the vee rail
    end = sink.ends[0]
    rect("Metal1", end.left, Y_VEE, end.right, end.top)

# bias inputs of the tails
# short, which leaves room for the substrate tie beside the tail
base = units[0].base
hline("Metal1", base.left - 0.6, units[-1].base.right, base.center().y, base.height())
label("Metal1", "vbn", base.left - 0.3, base.center().y)
X_TIE = (UNITS_RIGHT + tia_tail.box.left) / 2
hline("Metal1", tia_tail.base.left, reference.base.right + 0.8, tia_tail.base.center().y, tia_tail.base.height())
# the reference's whole current comes in at itia: its 0.24 um collector bar is strapped
ITIA = width_for("Metal1", CURRENT["reference"], 0.8)
rect("Metal1", reference.collector.left, reference.collector.bottom, reference.base.right + 0.2 + ITIA, reference.collector.top + 0.6)
vline("Metal1", reference.base.right + 0.2 + ITIA / 2, reference.base.bottom, reference.collector.top + 0.6, ITIA)
label("Metal1", "itia", reference.base.right + 0.2 + ITIA / 2, reference.y)

# reference emitter resistor: an rsil too long for the tail row, laid under the vee rail
size = TIA["XRER"]
width = micron(size, "w")
Y_RER = Y_VEE - RAIL / 2 - 1.2 - width / 2
emitter_resistor = Resistor(reference.x + 1.0, Y_RER - width / 2, size, turned=True)
point = tongue(emitter_resistor, 1, "Metal4")
rect("Metal2", reference.emitter.left, rail_top + 0.6, reference.emitter.right, reference.emitter.top)
via(point.x, rail_top + 0.95, "Metal2", "Metal4", 2, 2)
rect("Metal2", min(point.x - 0.35, reference.emitter.left), rail_top + 0.6, max(point.x + 0.35, reference.emitter.right), rail_top + 1.3)
vline("Metal4", point.x, point.y - 0.35, rail_top + 1.3, 0.7)
point = tongue(emitter_resistor, 0, "Metal1")
rect("Metal1", point.x - 0.6, point.y - width / 2, point.x + 0.6, Y_VEE)

# R_S stands on the TIA tail's collector bar, strapped across the bar's whole width
series = standing(tia_tail.x, tia_tail.box.top + 1.2, TIA["XRS"])
bar = tia_tail.collector
if bar.width() < width_for("Metal1", CURRENT["tia_tail"]):
    sys.exit(f"loop.py: the TIA tail's {bar.width():.2f} um collector bar is too narrow for {CURRENT['tia_tail']} mA")
rect("Metal1", bar.left, bar.top - 0.1, bar.right, series.ends[0].top)
TE = tongue(series, 1, "Metal5")
TE_CUTS = math.ceil(CURRENT["tia_tail"] / TOP_VIA_MA - 1e-6)
# te's TopMetal1 pad on R_S reaches this far from the axis
TE_REACH = TE.x + 0.42 * (2 * TE_CUTS - 1) / 2 + 0.42
TIA_TAIL = width_for("TopMetal1", CURRENT["tia_tail"], 1.64)

# under the input row, from the top: the bp and bn buses on Metal5, then XCE centred on the axis with the
# vcm_in bias beside it. tailn meets XCE's bottom plate from both sides at JOIN_DEPTH, and the vcm_in line on
# Metal4 passes under that join's vias.
BP_DEPTH, BN_DEPTH = -4.0, -6.5
CE_TOP_DEPTH = BN_DEPTH - 1.15
JOIN_DEPTH = CE_TOP_DEPTH - 0.6
BIAS_DEPTH = min(-9.5, JOIN_DEPTH - 0.95 - max(micron(MIXER[name], "w") for name in ("XRBP", "XRBN")) / 2)
CE_HEIGHT = micron(MIXER["XCE"], "l") + 1.2
TAIL_TOP = max(device.box.top for device in units)
# the vcm_in bias clears R_S's top, and XCE the tail units
Y_INPUT = max(18.5, TE.y + 1.0 - BIAS_DEPTH, TAIL_TOP + 0.6 + CE_HEIGHT - CE_TOP_DEPTH)
Y_QUAD = Y_INPUT + 9.6
# the TIA row clears the LO caps, which are centred on the quad
Y_TIA = Y_QUAD + max(10.2, micron(MIXER["XCLOP"], "l") / 2 + 0.6 + 3.35)
Y_TOP = Y_TIA + 12.5
Y_VCC = Y_TOP + 7.5
Y_VEE_TOP = Y_VCC + 6.0

# input pair, each device in two halves for common centroid: Q2 Q1 Q1 Q2. With an odd Nx the larger
# halves go left, which leaves the centroids a third of a unit apart.
pair = [emitters(MIXER, "XQ2"), emitters(MIXER, "XQ1")]
if min(pair) < 2:
    sys.exit(f"loop.py: the input pair is drawn in halves and needs Nx of 2 or more, not {min(pair)}")
inputs = row([("XQ2", (pair[0] + 1) // 2), ("XQ1", (pair[1] + 1) // 2), ("XQ1", pair[1] // 2), ("XQ2", pair[0] // 2)], Y_INPUT)

# split tail. tailp: Q1's inner halves on one Metal2 bar, down the axis on Metal3 to its units' bus and on
# TopMetal1 to XCE's top plate. tailn: each of Q2's outer halves down on Metal3 to XCE's bottom plate, the left
# one on to its units' bus; the right half's current crosses the bottom plate.
TAIL = width_for("Metal3", CURRENT["tail_half"])
size = MIXER["XCE"]
ce = Mim(-micron(size, "w") / 2, Y_INPUT + CE_TOP_DEPTH - 0.6 - micron(size, "l"), size)
if MIXER["XCE"]["nets"][0] != SIDES[1]["tail_net"]:
    sys.exit(f"loop.py: XCE's first terminal, its top plate, is drawn on {SIDES[1]['tail_net']}, not {MIXER['XCE']['nets'][0]}")
# te rises just outside the input row, clear of XCE's top plate, and reaches R_S, beyond the tail units, on a
# jog at R_S's top; rising at R_S it would cross the LO cap
X_RISE = max(inputs[-1].box.right, ce.top.right + 1.64 + TIA_TAIL / 2) + 0.2
# the ties beside XCE run down to the tail row's top and out to the gap beside the tail units
X_INPUT_TIE = ce.box.right + 0.25
rect("Metal2", inputs[1].emitter.left, inputs[1].emitter.bottom, inputs[2].emitter.right, inputs[1].emitter.top)
via(0, Y_INPUT, "Metal2", "Metal5", 4, rows_for(CURRENT["tail_half"], 4))
top_via(0, Y_INPUT, 2)
vline("TopMetal1", 0, ce.top.top - 1.0, Y_INPUT + 0.82, 2.1)
# the units' collectors on two Metal4 buses over the row, tailp's the lower; each unit's via stack
# stands on its own bus
BUS = width_for("Metal4", CURRENT["tail_half"])
unit_taps = {side: [] for side in SIDES}
for device, side in zip(units, unit_sides):
    height = 1.2 if side > 0 else 1.2 + BUS + 0.5
    unit_taps[side].append(collector_tap(device, "Metal4", UNIT_MA, height=height))
Y_BUS = {side: unit_taps[side][0][1] for side in SIDES}
Y_TIE_JOG = max(TAIL_TOP, max(device.collector.top for device in units) + 1.2 + BUS + 0.5) + 0.6
vline("Metal3", 0, Y_BUS[1] - TAIL / 2, Y_INPUT + 0.3, TAIL)
via(0, Y_BUS[1], "Metal3", "Metal4", 2, rows_for(CURRENT["tail_half"], 2))
Y_JOIN = Y_INPUT + JOIN_DEPTH
drops = {1: 0.0}
for side, device in ((-1, inputs[0]), (1, inputs[3])):
    # outward of the base via at the device's centre
    x_drop = device.x + side * 1.2
    via(x_drop, Y_INPUT, "Metal2", "Metal3", 2, rows_for(CURRENT["input_half"], 2))
    via(x_drop, Y_JOIN, "Metal3", "Metal5", 2, 2)
    edge = ce.bottom.left if side < 0 else ce.bottom.right
    hline("Metal5", x_drop, edge - side * 0.5, Y_JOIN, 1.0)
    if side < 0:
        vline("Metal3", x_drop, Y_BUS[side] - TAIL / 2, Y_INPUT + 0.3, TAIL)
        via(x_drop, Y_BUS[side], "Metal3", "Metal4", 2, rows_for(CURRENT["tail_half"], 2))
        drops[side] = x_drop
    else:
        vline("Metal3", x_drop, Y_JOIN - 0.3, Y_INPUT + 0.3, TAIL)
for side in SIDES:
    xs = [x for x, _ in unit_taps[side]] + [drops[side]]
    hline("Metal4", min(xs) - 0.35, max(xs) + 0.35, Y_BUS[side], BUS)

# quad
quad = row([(name, emitters(MIXER, name)) for name, *_ in QUAD], Y_QUAD)

# quad emitters to input collectors: ea inside, eb outside, on Metal4 buses
MIX_BUS = width_for("Metal4", CURRENT["quad"])
Y_EA, Y_EB = Y_INPUT + 2.5, Y_INPUT + 4.8
for net, y_bus, outer in (("ea", Y_EA, False), ("eb", Y_EB, True)):
    drops = [quad[0], quad[3]] if outer else [quad[1], quad[2]]
    rises = [inputs[0], inputs[3]] if outer else [inputs[1], inputs[2]]
    xs = []
    for device in drops:
        x, y = emitter_tap(device, "Metal3", CURRENT["quad"])
        vline("Metal3", x, y_bus - 0.3, y, width_for("Metal3", CURRENT["quad"]))
        xs.append(x)
    # each collector rises as near its quad drop as the bar allows, and one via takes both where they meet
    for device, above in zip(rises, drops):
        x, y = collector_tap(device, "Metal3", CURRENT["input_half"], x=above.x)
        vline("Metal3", x, y, y_bus + 0.3, width_for("Metal3", CURRENT["input_half"]))
        if abs(x - above.x) > 1.0:
            xs.append(x)
    for x in xs:
        via(x, y_bus, "Metal3", "Metal4", 2, 2)
    hline("Metal4", min(xs) - 0.35, max(xs) + 0.35, y_bus, MIX_BUS)

# quad bases on two Metal5 buses under the quad, each from its LO cap's side; a tap stays clear of the
# emitter drop at the device's centre
HALF_QUAD = quad[-1].box.right
X_CAP = HALF_QUAD + 2.2
Y_LO_BASE = {"qn": quad[0].base.bottom - 0.8, "qp": quad[0].base.bottom - 1.85}
LO_SIDE = {"qn": -1, "qp": 1}
BASE_TAPS = {}
for net, side in LO_SIDE.items():
    xs = [side * (HALF_QUAD + 0.65)]
    for (_, _, base), device in zip(QUAD, quad):
        if base == net:
            x = device.x + side * max(0.85, min(2.0, device.base.width() / 2 - 0.3))
            rect("Metal1", x - 0.3, Y_LO_BASE[net], x + 0.3, device.base.top)
            via(x, Y_LO_BASE[net], "Metal1", "Metal5", 2, 1)
            xs.append(x)
    BASE_TAPS[net] = xs[1:]
    hline("Metal5", min(xs) - 0.35, max(xs) + 0.35, Y_LO_BASE[net])

# quad collectors to a Metal3 bus each, finished at the TIA
for side, net in ((-1, "outp"), (1, "outn")):
    SIDES[side]["mix_taps"] = [collector_tap(device, "Metal3", CURRENT["quad"])
                               for (_, collector, _), device in zip(QUAD, quad) if collector == net]

# input bases: bn on the outer units, bp on the inner ones, on Metal5 buses 2.5 um apart
Y_BP, Y_BN = Y_INPUT + BP_DEPTH, Y_INPUT + BN_DEPTH
for index, device in enumerate(inputs):
    y_bus = Y_BN if index in (0, 3) else Y_BP
    rect("Metal1", device.x - 0.3, y_bus, device.x + 0.3, device.base.top)
    via(device.x, y_bus, "Metal1", "Metal5", 2, 1)

# vcm_in bias, turned, under the input row and clear of the ties beside the tail
for side, names in SIDES.items():
    size = MIXER[names["rb"]]
    length = micron(size, "l")
    bias = Resistor(side * (X_INPUT_TIE + 1.21) + (0 if side < 0 else length), Y_INPUT + BIAS_DEPTH, size, turned=True)
    inner, outer = (bias.ends[1], bias.ends[0]) if side < 0 else (bias.ends[0], bias.ends[1])
    via(inner.center().x, inner.center().y, "Metal1", "Metal2", 1, 2)
    x_stub = inner.center().x
    y_bus = Y_BN if side < 0 else Y_BP
    vline("Metal2", x_stub, inner.center().y, y_bus + 0.3, 0.5)
    via(x_stub, y_bus, "Metal2", "Metal5", 1, 1)
    via(outer.center().x, outer.center().y, "Metal1", "Metal4", 1, 2)
    names["vcm_in"] = outer.center()
hline("Metal4", SIDES[-1]["vcm_in"].x, SIDES[1]["vcm_in"].x, SIDES[1]["vcm_in"].y, 0.6)
label("Metal4", "vcm_in", 0, SIDES[1]["vcm_in"].y)

# coupling caps and their bias resistors
for side, names in SIDES.items():
    x_inner = side * X_CAP
    size = MIXER[names["clo"]]
    width, length = micron(size, "w"), micron(size, "l")
    x_mim = x_inner - 0.6 - width if side < 0 else x_inner + 0.6
    clo = Mim(x_mim, Y_QUAD - length / 2, size)
    hline("Metal5", side * (X_CAP + 0.5), side * (HALF_QUAD + 0.65), Y_LO_BASE[names["lo"]], 0.7)
    names["clo_box"] = clo

    # the input cap hangs below the LO cap, 2 um between their bottom plates, and as near the input row
    # as the devices beside it allow, on both sides alike; te's TopMetal1 keeps 1.64 um from its plate
    size = MIXER[names["cin"]]
    width, length = micron(size, "w"), micron(size, "l")
    y_cin = clo.bottom.bottom - 2.0 - 0.6 - length
    if side < 0:
        x_plate = reach(y_cin - 0.6, y_cin + length + 0.6) + 0.5
        if y_cin - 0.6 < TE.y + 2.5 and y_cin + length + 0.6 > TE.y - 2.5:
            x_plate = max(x_plate, TE_REACH + 1.64 - 0.55)
        # and from te's line, which rises past the caps at X_RISE
        x_plate = max(x_plate, X_RISE + TIA_TAIL / 2 + 1.64 - 0.55)
    cin = Mim(-x_plate - 0.6 - width if side < 0 else x_plate + 0.6, y_cin, size)
    label("TopMetal1", names["input"], cin.top.center().x, cin.top.center().y)
    y_bus = Y_BN if side < 0 else Y_BP
    inner_unit = inputs[3] if side < 0 else inputs[1]
    hline("Metal5", side * (x_plate + 0.5), inner_unit.x - side * 0.35, y_bus)
    names["cin_box"] = cin

    # vcm_lo bias, turned, between input row and quad, the two meeting on the axis so that vcm_lo needs
    # no line under the emitter buses
    size = MIXER[names["rq"]]
    length, width = micron(size, "l"), micron(size, "w")
    y_gap = (inputs[0].box.top + quad[0].box.bottom) / 2
    bias = Resistor(side * 1.01 + (length if side > 0 else 0), y_gap - width / 2, size, turned=True)
    outer, inner = (bias.ends[0], bias.ends[1]) if side < 0 else (bias.ends[1], bias.ends[0])
    # up to the base bus, clear of the emitter drops at the quad's centres and of the other bus's taps
    other = "qp" if names["lo"] == "qn" else "qn"
    obstacles = [(device.x, 0.85) for device in quad] + [(x, 1.0) for x in BASE_TAPS[other]]
    x = outer.center().x
    while any(abs(x - centre) < gap for centre, gap in obstacles):
        x += side * 0.05
    rect("Metal1", min(outer.left, x - 0.3), outer.bottom, max(outer.right, x + 0.3), outer.top)
    vline("Metal1", x, outer.center().y, Y_LO_BASE[names["lo"]], 0.6)
    via(x, Y_LO_BASE[names["lo"]], "Metal1", "Metal5")
    names["vcm_lo"] = inner.center()

hline("Metal1", SIDES[-1]["vcm_lo"].x, SIDES[1]["vcm_lo"].x, SIDES[1]["vcm_lo"].y, 0.6)
label("Metal1", "vcm_lo", 0, SIDES[1]["vcm_lo"].y)


def tap_resistor(end, upper, columns=2, rows=1):
    via(end.center().x, end.center().y, "Metal1", upper, columns, rows)
    return end.center()


# TIA pair near the axis, the followers beside it, the second one over its coupling cap
WIDTH_TIA = npn_width(emitters(TIA, "XQA"))
WIDTH_OUTPUT = micron(TIA["XCOUT"], "w") + 1.2
X_TIA = WIDTH_OUTPUT / 2 + 2.0 + WIDTH_TIA / 2
X_FEEDBACK = X_TIA + WIDTH_TIA / 2 + 3.5
X_LOAD = X_FEEDBACK + 3.5
WIDTH_CF = micron(TIA["XCFA"], "w") if FEEDBACK_CAPS else 0.0
X_CF = X_LOAD + 2.6 + WIDTH_CF / 2
WIDTH_FIRST = npn_width(emitters(SHIFTER, "XQ1P"))
WIDTH_SECOND = npn_width(emitters(SHIFTER, "XQ2P"))
X_FIRST = max(X_LOAD + 1.2, X_CF + WIDTH_CF / 2 + 0.6 if FEEDBACK_CAPS else 0.0) + 2.0 + WIDTH_FIRST / 2
X_FIRST_SINK = X_FIRST + WIDTH_FIRST / 2 + 2.4 + micron(SHIFTER["XR1P"], "w") / 2
X_SECOND = X_FIRST_SINK + micron(SHIFTER["XR1P"], "w") / 2 + 1.2 + WIDTH_SECOND / 2
X_SECOND_SINK = X_SECOND + WIDTH_SECOND / 2 + 2.4 + micron(SHIFTER["XR2P"], "w") / 2
Y_FINGER = Y_TIA - 3.8
Y_CONE, Y_CTWO = Y_TOP + 1.3, Y_TOP + 3.1
TIA_BRANCH = width_for("Metal3", CURRENT["tia"])

# top row: R_CONE, the diode and R_CTWO, centred with their outer taps
WIDTH_DIODE = npn_width(emitters(SHIFTER, "XQD"))
REACH_CONE = 3.6 + micron(SHIFTER["XRCONE"], "l") + 1.6
REACH_CTWO = 3.0 + micron(SHIFTER["XRCTWO"], "l") + 1.0 + width_for("Metal3", CURRENT["ctwo"]) / 2
X_DIODE = (REACH_CONE - REACH_CTWO) / 2
X_TOP_ROW = WIDTH_DIODE / 2 + (REACH_CONE + REACH_CTWO) / 2
X_EDGE = max(X_SECOND_SINK + micron(SHIFTER["XR2P"], "w") / 2 + 0.2, SIDES[1]["cin_box"].box.right, X_TOP_ROW, -SIDES[-1]["cin_box"].box.left) + 2.1

for side, names in SIDES.items():
    amplifier = Npn(side * X_TIA, Y_TIA, emitters(TIA, names["pair"]))
    # mixp: the quad's bus, R_L and R_F dropping onto it, the base rising from its middle
    taps = names["mix_taps"]
    y_bus = taps[0][1]
    middle = sum(x for x, _ in taps) / len(taps)
    riser = min(max(middle, amplifier.base.left + 0.6), amplifier.base.right - 0.6)
    x, y_mix = base_tap(amplifier, "Metal3", x=riser)
    vline("Metal3", riser, y_bus, y_mix + 0.3, SIGNAL)

    # collector hub: R_C above, R_F, C_F and the follower to the side; the whole bar strapped for the pair's current
    size = TIA[names["rc"]]
    load = standing(amplifier.x, amplifier.box.top + 1.0, size)
    hub = max(2.0, width_for("Metal1", CURRENT["tia"]), micron(size, "w"))
    rect("Metal1", amplifier.collector.left, amplifier.collector.top - 0.1, amplifier.collector.right, amplifier.collector.top + 0.6)
    rect("Metal1", amplifier.x - hub / 2, amplifier.collector.top - 0.1, amplifier.x + hub / 2, load.ends[0].top)
    vcc_taps = [(tongue(load, 1, "Metal3"), TIA_BRANCH)]

    x_feedback = side * X_FEEDBACK
    size = TIA[names["rf"]]
    feedback = standing(x_feedback, y_mix + 0.28, size)
    point = tap_resistor(feedback.ends[0], "Metal3")
    vline("Metal3", point.x, y_bus, point.y, SIGNAL)
    y_tia = tap_resistor(feedback.ends[1], "Metal4").y
    x_hub = amplifier.x + side * 2.2
    rect("Metal1", x_hub + side * 0.45, amplifier.collector.top - 0.1, amplifier.x, y_tia + 0.35)
    via(x_hub, y_tia, "Metal1", "Metal4")
    # TIA outputs named for the benches' seed, which a planted fault's extraction keeps only where labelled
    label("Metal4", "tian" if side < 0 else "tiap", x_hub, y_tia)

    x_load = side * X_LOAD
    size = MIXER[names["rl"]]
    mixer_load = standing(x_load, y_mix + 0.28, size)
    point = tongue(mixer_load, 0, "Metal3")
    load_width = width_for("Metal3", CURRENT["mixer_load"])
    vline("Metal3", point.x, y_bus - load_width / 2, point.y, load_width)
    vcc_taps.append((tongue(mixer_load, 1, "Metal3"), load_width))
    # the whole load current runs from R_L to the nearer collector, no more than one collector's beyond
    xs = sorted([x for x, _ in taps] + [riser, feedback.ends[0].center().x])
    hline("Metal3", xs[0], xs[-1], y_bus, width_for("Metal3", CURRENT["quad"]))
    nearest = min((x for x, _ in taps), key=lambda x: abs(x - x_load))
    low, high = sorted((nearest, x_load))
    # a drop or via pad just beyond the wide part would leave a notch
    for x in xs:
        if low - 1.0 < x < high + 1.0:
            low, high = min(low, x - 0.35), max(high, x + 0.35)
    hline("Metal3", low, high, y_bus, load_width)

    if FEEDBACK_CAPS:
        size = TIA[names["cf"]]
        width = micron(size, "w")
        x_cf = side * X_CF
        capacitor = Mim(x_cf - width / 2, Y_TIA - width / 2, size)
        via(x_cf, y_mix, "Metal3", "Metal5")
        vline("Metal5", x_cf, y_mix, capacitor.bottom.bottom + 0.3, 0.7)
        via(x_cf, y_tia, "Metal4", "TopMetal1", 1, 1)
        vline("TopMetal1", x_cf, capacitor.top.bottom, y_tia + 0.8, 1.64)
        hline("Metal3", riser, x_cf, y_mix)
    names["tia_y"] = y_tia

    # followers side by side, the first one's sink between them
    first = Npn(side * X_FIRST, Y_TIA, emitters(SHIFTER, names["first"]))
    second = Npn(side * X_SECOND, Y_TIA, emitters(SHIFTER, names["second"]))
    x_base, y_base = base_tap(first, "Metal4")
    x_drop = first.x - side * (first.box.width() / 2 - 0.5)
    hline("Metal4", x_hub, x_drop, y_tia)
    vline("Metal4", x_drop, y_base, y_tia)
    hline("Metal4", x_base, x_drop, y_base)

    # midn: first follower emitter, its sink's lower end, the second follower's base and the port
    branch = width_for("Metal3", CURRENT["first"], BRANCH)
    x, y = emitter_tap(first, "Metal3", CURRENT["first"], 3)
    x_sink = side * X_FIRST_SINK
    size = SHIFTER[names["first_sink"]]
    sink = standing(x_sink, Y_FINGER + 1.8, size)
    y_sink = tongue(sink, 0, "Metal3").y
    hline("Metal3", x, x_sink, y, branch)
    x_base, y_base = base_tap(second, "Metal3")
    hline("Metal3", x_sink, x_base, y_base)
    # as wide as the tongue's vias, which leaves no notch
    vline("Metal3", x_sink, min(y_sink, y_base) - 0.35, y + branch / 2, max(branch, sink.ends[0].width()))
    label("Metal3", names["mid"], x_sink, y_sink)
    point = tongue(sink, 1, "Metal2")
    hline("Metal2", x_sink, side * X_EDGE, point.y, width_for("Metal2", CURRENT["first"], BRANCH))

    # lon: second follower emitter down to the coupling cap, then across its whole top plate, which
    # also holds for a plate under TopMetal1's 1.64 um width or one that lies to the side
    clo = names["clo_box"]
    via(second.x, second.y, "Metal2", "TopMetal1", 2, 2)
    y_join = clo.top.top - 0.82
    vline("TopMetal1", second.x, y_join - 0.82, second.y + 0.82, 1.64)
    far = clo.top.left if side > 0 else clo.top.right
    rect("TopMetal1", min(far, second.x - 0.82), y_join - 0.82, max(far, second.x + 0.82), clo.top.top)
    size = SHIFTER[names["second_sink"]]
    sink = standing(side * X_SECOND_SINK, second.y - 0.3, size)
    point = tongue(sink, 0, "Metal2")
    end = sink.ends[0]
    rect("Metal2", second.emitter.left if side < 0 else second.emitter.right, point.y - 0.31,
         end.right if side > 0 else end.left, second.emitter.top)
    point = tongue(sink, 1, "Metal3")
    hline("Metal3", point.x, side * X_EDGE, point.y, width_for("Metal3", CURRENT["second"], BRANCH))

    # follower collectors: cone on Metal3 then Metal4, ctwo on Metal4 then Metal5
    x, y = collector_tap(first, "Metal3", CURRENT["first"])
    vline("Metal3", x, y, Y_CONE + 0.5, width_for("Metal3", CURRENT["first"], BRANCH))
    via(x, Y_CONE, "Metal3", "Metal4", 2, rows_for(CURRENT["first"], 2))
    branch = width_for("Metal4", CURRENT["second"], BRANCH)
    x, y = collector_tap(second, "Metal4", CURRENT["second"], columns=4)
    vline("Metal4", x, y, Y_CTWO + 0.5, branch)
    via(x, Y_CTWO, "Metal4", "Metal5", 2, rows_for(CURRENT["second"], 2))
    names["cone_x"], names["ctwo_x"] = first.x, second.x

    for point, width in vcc_taps:
        vline("Metal3", point.x, point.y, Y_VCC, max(width, 1.5))
    names["amplifier"], names["hub"], names["first"], names["second"] = amplifier, x_hub, first, second

# output cap across the TIA
size = TIA["XCOUT"]
width = micron(size, "w")
output = Mim(-width / 2, Y_TIA + 3.0 - width / 2, size)
y_tia = SIDES[-1]["tia_y"]
hline("Metal4", SIDES[-1]["hub"], -width / 2 + 0.4, y_tia)
via(-width / 2 + 0.4, y_tia, "Metal4", "Metal5", 2, 2)
hline("Metal4", SIDES[1]["hub"], width / 2 + 2.0, y_tia)
via(width / 2 + 2.0, y_tia, "Metal4", "TopMetal1", 1, 1)
# one box over the whole plate: a small plate and a 1.64 um line would leave notches
OUTPUT_BOTTOM = min(output.top.bottom, y_tia - 0.82)
rect("TopMetal1", output.top.left, OUTPUT_BOTTOM, width / 2 + 2.82, max(output.top.top, y_tia + 0.82))

# TIA tail: te from the axis across to X_RISE, down and across to R_S on TopMetal1, narrow at its 15 mA/um and
# far above the signal buses; the axis under the input row is XCE's
for side in SIDES:
    emitter_tap(SIDES[side]["amplifier"], "Metal3", CURRENT["tia"], 4)
hline("Metal3", SIDES[-1]["amplifier"].x, SIDES[1]["amplifier"].x, Y_TIA, TIA_BRANCH)
y_te = min(Y_TIA, OUTPUT_BOTTOM - 1.64 - 0.82)
vline("Metal3", 0, y_te, Y_TIA, width_for("Metal3", CURRENT["tia_tail"]))
via(0, y_te, "Metal3", "Metal5", 4, rows_for(CURRENT["tia_tail"], 4))
for x, y in ((0, y_te), (TE.x, TE.y)):
    top_via(x, y, TE_CUTS)
hline("TopMetal1", X_RISE, TE.x, TE.y, TIA_TAIL)
vline("TopMetal1", X_RISE, TE.y - TIA_TAIL / 2, y_te + TIA_TAIL / 2, TIA_TAIL)
hline("TopMetal1", 0, X_RISE, y_te, TIA_TAIL)

# shifter's diode and collector resistors under the vcc rail, R_CONE's cone end and R_CTWO's dc end at the diode
diode = Npn(X_DIODE, Y_TOP, emitters(SHIFTER, "XQD"))
x, y = collector_tap(diode, "Metal3", CURRENT["ctwo"], columns=7)
vline("Metal3", x, y, Y_VCC, width_for("Metal3", CURRENT["ctwo"]))
x_tie = diode.base.left - 0.6
rect("Metal1", x_tie - 0.2, diode.base.bottom, diode.base.left + 0.1, diode.base.top)
rect("Metal1", x_tie - 0.2, diode.collector.bottom, diode.collector.left + 0.1, diode.collector.top)
vline("Metal1", x_tie, diode.base.bottom, diode.collector.top, 0.4)

size = SHIFTER["XRCONE"]
width = micron(size, "w")
upper = Resistor(diode.box.left - 3.6, Y_TOP - width / 2, size, turned=True)
point = tongue(upper, 0, "Metal3")
vline("Metal3", point.x, point.y, Y_VCC, width_for("Metal3", CURRENT["cone"]))
point = tongue(upper, 1, "Metal4")
vline("Metal4", point.x, point.y, Y_CONE + 0.75, width_for("Metal4", CURRENT["cone"]))
x_cone = point.x

size = SHIFTER["XRCTWO"]
length, width = micron(size, "l"), micron(size, "w")
lower = Resistor(diode.box.right + 3.0 + length, Y_TOP - width / 2, size, turned=True)
point = tongue(lower, 0, "Metal2")
# the diode's emitter strip widened downward for the whole ctwo current
strip = width_for("Metal2", CURRENT["ctwo"])
rect("Metal2", diode.emitter.left, diode.emitter.top - strip, point.x + 0.35, diode.emitter.top)
point = tongue(lower, 1, "Metal3")
CTWO = width_for("Metal3", CURRENT["ctwo"])
vline("Metal3", point.x, point.y, Y_CTWO + 0.6, CTWO)
via(point.x, Y_CTWO, "Metal3", "Metal5", 4, rows_for(CURRENT["ctwo"], 4))
x_ctwo = point.x

hline("Metal4", min(x_cone, -SIDES[1]["cone_x"]) - 0.5, max(x_cone, SIDES[1]["cone_x"]) + 0.5, Y_CONE,
      width_for("Metal4", CURRENT["cone"], 1.5))
hline("Metal5", SIDES[-1]["ctwo_x"] - 0.5, max(x_ctwo, SIDES[1]["ctwo_x"]) + 0.5, Y_CTWO, width_for("Metal5", CURRENT["ctwo"], 1.5))

# supplies
for metal in ("Metal2", "Metal3"):
    hline(metal, -(X_EDGE - 2.5), X_EDGE - 2.5, Y_VCC, RAIL)
label("Metal3", "vcc", 0, Y_VCC)
for metal in ("Metal1", "Metal2", "Metal3"):
    hline(metal, -X_EDGE - 1.5, X_EDGE + 1.5, Y_VEE, RAIL)
    hline(metal, -X_EDGE - 1.5, X_EDGE + 1.5, Y_VEE_TOP, 4.0)
    for side in SIDES:
        vline(metal, side * X_EDGE, Y_VEE, Y_VEE_TOP, 3.0)
for x in (-X_EDGE, X_EDGE):
    for y in (Y_VEE, Y_VEE_TOP):
        via(x, y, "Metal1", "Metal3", 3, 3)
label("Metal1", "vee", 0, Y_VEE)
for side in SIDES:
    hline("Metal1", side * X_EDGE, side * (X_TIA + WIDTH_TIA / 2 + 0.6), Y_FINGER, 0.6)

# substrate ties, each on a Metal1 path to vee
ties = []
for side, names in SIDES.items():
    # under the input row, down beside XCE and the mixer tail
    ties.append([(side * X_INPUT_TIE, inputs[0].box.bottom - 1.0), (side * X_INPUT_TIE, Y_TIE_JOG), (side * X_TIE, Y_TIE_JOG),
                 (side * X_TIE, Y_VEE)])
    x = side * (HALF_QUAD + 0.9)
    ties.append([(x, Y_QUAD + 2.5), (x, Y_FINGER)])
    for device in (names["amplifier"], names["first"], names["second"]):
        x = device.x + side * (device.box.width() / 2 + 0.9)
        ties.append([(x, Y_TIA - 2.0), (x, Y_FINGER)])
x_beside = (tail_sinks[-2].right + tail_sinks[-1].left) / 2
for x in (-x_beside, 0, x_beside, (tail_sinks[-1].right + reference.box.left) / 2):
    ties.append([(x, Y_VEE + RAIL / 2 + 1.4), (x, Y_VEE)])
ties.append([(diode.box.left - 0.9, Y_TOP + 2.0), (diode.box.left - 0.9, Y_VEE_TOP)])
for points in ties:
    ptap(*points[0])
    path(points)

# a resize that pushes one device into another stops here rather than in LVS
# abutted devices share an edge, which rounding can turn into an overlap
inside = [box.enlarged(-0.01, -0.01) for box in PLACED]
for index, box in enumerate(inside):
    for other in inside[index + 1:]:
        if box.overlaps(other):
            sys.exit(f"loop.py: devices overlap at {box} and {other}")

# output
target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/loop.gds"
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
