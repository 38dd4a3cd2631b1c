# Draws the top level khafil_lpf_cal from the drawn leaves and the logic's block, and its LEF abstract
import os
from collections import defaultdict

import klayout.db as db


class LayoutError(Exception):
    """Raised rather than SystemExit, which KLayout's -r would end with status 0."""


GDS = "build/gds/{}.gds"
LOGIC = "build/flow/results/ihp-sg13g2/khafil_cal_ctrl/base/6_final.gds"
OUT = "build/gds/khafil_lpf_cal.gds"
LEF = "build/lef/khafil_lpf_cal.lef"

# Above the channel, left to right, each with its ports' nets: the replica, the first core between
# its two arrays, the network, and the second core between its arrays
CODE = {f"t{bit}": f"code{bit}" for bit in range(4)}
SUPPLY = {"vdd": "vdd", "vss": "vss"}
ABOVE = [
    ("xcal", "khafil_cal", dict(en="en", dischg="dischg", strobe="strobe", comp="comp", **SUPPLY,
                                **{f"r{bit}": f"r{bit}" for bit in range(5)})),
    ("xc1n", "khafil_trim", dict(vg="vg1p", out="o1n", **CODE, **SUPPLY)),
    ("xcore1", "khafil_core", dict(inp="vg1p", inn="vg1n", outp="o1p", outn="o1n", vcm="vcm", ib_tail="ibt1",
                                   ib_sink="ibs1", **SUPPLY)),
    ("xc1p", "khafil_trim", dict(vg="vg1n", out="o1p", **CODE, **SUPPLY)),
    ("xrnet", "khafil_rnet", dict(inp="inp", inn="inn", vg1p="vg1p", vg1n="vg1n", o1p="o1p", o1n="o1n",
                                  vg2p="vg2p", vg2n="vg2n", outp="outp", outn="outn", **SUPPLY)),
    ("xc2n", "khafil_trim", dict(vg="vg2p", out="outn", **CODE, **SUPPLY)),
    ("xcore2", "khafil_core", dict(inp="vg2p", inn="vg2n", outp="outp", outn="outn", vcm="vcm", ib_tail="ibt2",
                                   ib_sink="ibs2", **SUPPLY)),
    ("xc2p", "khafil_trim", dict(vg="vg2n", out="outp", **CODE, **SUPPLY)),
]
# Below the channel, at these left edges: the logic's block, away from the virtual grounds, and the bias
BELOW = [
    ("xctrl", "khafil_cal_ctrl", -140.0, dict(clk="clk", rst_n="rst_n", cal_start="cal_start", cal_en="cal_en",
                                           comp="comp", en="en", dischg="dischg", strobe="strobe",
                                           cal_done="cal_done", **{f"trim[{bit}]": f"trim{bit}" for bit in range(4)},
                                           **{f"code[{bit}]": f"code{bit}" for bit in range(4)},
                                           **{f"replica[{bit}]": f"r{bit}" for bit in range(5)})),
    ("xbias", "khafil_bias", 110.0, dict(ibias="ibias", ib_tail1="ibt1", ib_sink1="ibs1", ib_tail2="ibt2",
                                         ib_sink2="ibs2", **SUPPLY)),
]
PINS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "trim0", "trim1", "trim2", "trim3", "cal_en", "cal_start",
        "clk", "rst_n", "cal_done", "vdd", "vss"]
GAP = 4.0          # least gap between leaves
PITCH = 0.8        # of the channel's Metal4 tracks
POWER = 3.0        # width of the vdd and vss tracks
MARGIN = 2.0       # between the channel and the leaves

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("khafil_lpf_cal")
LAYERS = dict(m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0),
              tm1=(126, 0), m4_label=(50, 25), m4_pin=(50, 2))
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}
LABELS = {(10, 25): "m2", (30, 25): "m3", (50, 25): "m4", (67, 25): "m5", (126, 25): "tm1"}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    # low and high are metal levels, 2 to 5
    for level in range(low, high + 1):
        square(f"m{level}", x, y, 0.38)
    for level in range(low, high):
        square(f"v{level}", x, y, 0.19)


def load(path, name):
    """The top cell of a GDS, copied into the layout under a cell of its own."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path} does not exist; make gds draws the leaves and the flow the logic")
    source = db.Layout()
    source.read(path)
    cell = ly.create_cell(name)
    cell.copy_tree(source.top_cell())
    pins = defaultdict(list)
    for index in source.layer_indexes():
        info = source.layer_infos()[source.layer_indexes().index(index)]
        layer = LABELS.get((info.layer, info.datatype))
        if layer:
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    pins[shape.text.string].append((layer, shape.dtext.x, shape.dtext.y))
    return cell, cell.dbbox(), pins


CELLS = {}
for name in {cell for _, cell, _ in ABOVE} | {cell for _, cell, _, _ in BELOW}:
    CELLS[name] = load(LOGIC if name == "khafil_cal_ctrl" else GDS.format(name), name)

# Placement: the leaves above stand on the channel's top, the blocks below hang from its bottom.
# A pin at a leaf's bottom edge on Metal3 runs straight down. A pin at its left or right edge leaves
# on its own layer into the gap beside the leaf and comes down on Metal5; the lowest pin takes the
# vertical nearest the leaf, so that no stub crosses a vertical of its own side.
ENDS = []          # (net, side, x, y): Metal3 verticals at the channel's edges
DROPS = []         # (net, layer, pin x, x, y): side pins, with the x of their Metal5 vertical
placed = []
for instance, name, nets in ABOVE:
    cell, box, pins = CELLS[name]
    sides = dict(bottom=[], left=[], right=[])
    for port, net in nets.items():
        if port not in pins:
            raise LayoutError(f"{name} has no pin {port}")
        layer, px, py = pins[port][0]
        if layer == "m3" and py - box.bottom < 1.0:
            sides["bottom"].append((net, layer, px, py))
        elif layer in ("m2", "m3", "m4", "m5") and min(px - box.left, box.right - px) < 1.0:
            sides["left" if px - box.left < 1.0 else "right"].append((net, layer, px, py))
        else:
            raise LayoutError(f"{name}'s pin {port} is on neither its bottom edge on Metal3 nor a side")
    placed.append((cell, box, sides))

x = 0.0
for index, (cell, box, sides) in enumerate(placed):
    if index:
        x += max(GAP, 2 + PITCH * (len(placed[index - 1][2]["right"]) + len(sides["left"])) + 2)
    left = x - box.left
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(left, -box.bottom))))
    for net, layer, px, py in sides["bottom"]:
        ENDS.append((net, "above", left + px, py - box.bottom))
    for side, sign, edge in (("left", -1, left + box.left), ("right", 1, left + box.right)):
        for rank, (net, layer, px, py) in enumerate(sorted(sides[side], key=lambda pin: pin[3])):
            DROPS.append((net, layer, left + px, edge + sign * (1.0 + PITCH * rank), py - box.bottom))
    x = left + box.right
WIDTH = x

NETS = sorted({net for net, *_ in ENDS + DROPS} | {net for _, _, _, nets in BELOW for net in nets.values()} | set(PINS))
TRACKS = [net for net in NETS if net not in ("vdd", "vss")]
HEIGHT = MARGIN + POWER + 1 + PITCH * len(TRACKS) + 1 + POWER + MARGIN
below_ends = []
for instance, name, x, nets in BELOW:
    cell, box, pins = CELLS[name]
    left, bottom = x - box.left, -HEIGHT - box.top
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(left, bottom))))
    for port, net in nets.items():
        if port not in pins:
            raise LayoutError(f"{name} has no pin {port}")
        layer, px, py = pins[port][0]
        if layer not in ("m2", "m3") or box.top - py > 1.0:
            raise LayoutError(f"{name}'s pin {port} is not at its top edge on Metal2 or Metal3")
        if layer == "m2":
            # out of the block on its own Metal2 before the via, clear of the block's routing
            rect("m2", left + px - 0.1, bottom + py, left + px + 0.1, -HEIGHT + 1.0)
            via(left + px, -HEIGHT + 1.0, 2, 3)
        below_ends.append((net, "below", left + px, bottom + py))
ENDS += below_ends


# Tracks: a net's vertical from a leaf above runs down to its track and one from below runs up, so
# where the two overlap in x the net from above needs the higher track
def overlap(a, b):
    return abs(a - b) < 0.8


above = [(net, x) for net, side, x, _ in ENDS if side == "above"]
below = [(net, x) for net, side, x, _ in ENDS if side == "below"]
higher = defaultdict(set)
for upper, ux in above:
    for lower, lx in below:
        if upper != lower and overlap(ux, lx):
            if "vdd" in (upper, lower) or "vss" in (upper, lower):
                raise LayoutError(f"{upper} from above meets {lower} from below at x {ux:.2f}")
            higher[upper].add(lower)
order = []
while len(order) < len(TRACKS):
    ready = [net for net in TRACKS if net not in order and higher[net] <= set(order)]
    if not ready:
        raise LayoutError("the channel's tracks can't be ordered; move a block below")
    order.append(ready[0])
LEVEL = {"vss": -HEIGHT + MARGIN + POWER / 2, "vdd": -MARGIN - POWER / 2}
for index, net in enumerate(order):
    LEVEL[net] = -HEIGHT + MARGIN + POWER + 1 + PITCH * (index + 0.5)

# verticals and tracks
SPAN = defaultdict(list)
for net, side, x, y in ENDS:
    level = LEVEL[net]
    rect("m3", x - 0.19, level, x + 0.19, y)
    via(x, level, 3, 4)
    SPAN[net].append(x)
for net, layer, px, x, y in DROPS:
    rect(layer, px, y - 0.19, x, y + 0.19)
    via(x, y, int(layer[1]), 5)
    rect("m5", x - 0.19, LEVEL[net], x + 0.19, y + 0.19)
    via(x, LEVEL[net], 4, 5)
    SPAN[net].append(x)

# the logic's supplies: its TopMetal1 rings carried up into the channel
cell, box, _ = CELLS["khafil_cal_ctrl"]
logic_left, logic_bottom = BELOW[0][2] - box.left, -HEIGHT - box.top
for net, (x1, x2, end) in (("vdd", (1.26, 6.26, 126.12)), ("vss", (8.26, 13.26, 119.12))):
    rect("tm1", logic_left + x1, logic_bottom + end - 1, logic_left + x2, LEVEL[net] + POWER / 2)
    rect("m5", logic_left + x1 + 0.3, LEVEL[net] - 0.6, logic_left + x2 - 0.3, LEVEL[net] + 0.6)
    for k in range(5):
        x = logic_left + x1 + 0.7 + k * 0.9
        square("tv1", x, LEVEL[net], 0.42)
        square("v4", x, LEVEL[net], 0.19)
    SPAN[net].append(logic_left + (x1 + x2) / 2)

# pins on the left edge, where every pin's track ends
EDGE = min(top.dbbox().left, min(x for xs in SPAN.values() for x in xs)) - 3
for net, xs in SPAN.items():
    start = EDGE if net in PINS else min(xs) - 0.19
    width = POWER if net in ("vdd", "vss") else 0.38
    level = LEVEL[net]
    rect("m4", start, level - width / 2, max(xs) + 0.19, level + width / 2)
    if net in PINS:
        rect("m4_pin", EDGE, level - width / 2, EDGE + 1, level + width / 2)
        top.shapes(L["m4_label"]).insert(db.DText(net, db.DTrans(db.DVector(EDGE + 0.5, level))))
missing = [net for net in PINS if net not in SPAN]
if missing:
    raise LayoutError(f"no leaf reaches the pins {' '.join(missing)}")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)

# LEF abstract: the pins on Metal4 at the left edge, every layer obstructed elsewhere
box = top.dbbox()
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO khafil_lpf_cal", "  CLASS BLOCK ;",
         f"  ORIGIN {-box.left:.3f} {-box.bottom:.3f} ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
for net in PINS:
    width = POWER if net in ("vdd", "vss") else 0.38
    use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
    direction = "OUTPUT" if net in ("outp", "outn", "cal_done") else "INOUT" if use != "SIGNAL" else "INPUT"
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", "      LAYER Metal4 ;",
              f"        RECT {EDGE:.3f} {LEVEL[net] - width / 2:.3f} {EDGE + 1:.3f} {LEVEL[net] + width / 2:.3f} ;",
              "    END", f"  END {net}"]
lines += ["  OBS"]
for layer in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1", "TopMetal2"):
    lines += [f"    LAYER {layer} ;", f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
lines += ["    LAYER Metal4 ;", f"      RECT {EDGE + 1.0:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;", "  END",
          "END khafil_lpf_cal", "END LIBRARY"]
os.makedirs(os.path.dirname(LEF), exist_ok=True)
with open(LEF, "w") as handle:
    handle.write("\n".join(lines) + "\n")
