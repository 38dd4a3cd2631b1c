# Draws khafil_bias (the mirror tree from ibias) from the kit's PCells into build/gds/khafil_bias.gds
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import Canvas, grid, um  # noqa: E402

OUT = "build/gds/khafil_bias.gds"

# finger sizes as in the schematic (w of one finger, l), and fingers of each device
N_CASCODE = (4, 4)        # xmnc0, xmnc1, xmnc2: 8/4 um, 2 fingers
N_BOTTOM = (4, 2)         # xmn0, xmn1, xmn2: 16/2 um, 4 fingers
P_CASCODE = (4, 1)        # xmpc0 to xmpc4: 8/1 um, 2 fingers
P_BOTTOM = (4, 2)         # xmp0 to xmp4: 16/2 um, 4 fingers
P_BIAS = (2, 2)           # xmpb

canvas = Canvas("khafil_bias", dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), m1=(8, 0),
                                         v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0)))
ly, top = canvas.layout, canvas.top
rect, square, place = canvas.rect, canvas.square, canvas.place
TRACKS = defaultdict(list)   # (net, y): x of the vias on a Metal2 track
SPINES = {}                  # net: x of its Metal3 spine
SPANS = defaultdict(list)    # net: y reached on its spine


def track(net, x, y):
    square("m1", x, y, 0.38)
    square("v1", x, y, 0.19)
    square("m2", x, y, 0.38)
    TRACKS[net, round(y, 3)].append(x)


# Rows of one-finger units: sources and drains reach Metal2 tracks below the row, gates a track above
GAP = 0.5
HALF = 38.0
Y = 0.0


def row(kind, units, drains, gates):
    # units: (size, gate, left net, right net)
    global Y
    y = Y + 0.8 * len(drains) + 0.5
    widths = [size[1] + 0.68 for size, _, _, _ in units]
    x = left = grid(-(sum(widths) + GAP * (len(units) - 1)) / 2)
    ceiling = y + max(size[0] for size, _, _, _ in units)
    for (size, gate, source, drain), width in zip(units, widths):
        (w, l), active_top = size, y + size[0]
        place(kind, x, y, w=um(w), l=um(l), ng=1)
        for k, net in enumerate((source, drain)):
            xs, ys = x + 0.15 + k * (l + 0.38), y - 0.7 - 0.8 * drains.index(net)
            rect("m1", xs - 0.08, ys, xs + 0.08, y)
            track(net, xs, ys)
        rect("poly", x + 0.34, active_top + 0.15, x + width - 0.34, active_top + 0.45)
        rect("m1", x + 0.34, active_top + 0.2, x + width - 0.34, active_top + 0.46)
        square("cont", x + 0.34 + l / 2, active_top + 0.3, 0.16)
        xg, yg = x + 0.34 + l / 2, ceiling + 0.42 + 0.8 * gates.index(gate)
        rect("m1", xg - 0.1, active_top + 0.2, xg + 0.1, yg)
        track(gate, xg, yg)
        x += width + GAP
    if kind == "pmos":
        rect("psd", left - 0.18, y - 0.3, x - GAP + 0.18, ceiling + 0.65)
    Y = ceiling + 0.8 * len(gates) - 0.19 + 0.4


def tie(kind, net):
    global Y
    place(kind, -HALF, Y + 0.5, w=um(2 * HALF), l="1u")
    for k in range(16):
        track(net, grid(-HALF + 1 + k * (2 * HALF - 2) / 15), Y + 1)
    Y += 2.5


def fingers(size, devices, pattern, ends):
    # one unit per finger in the order of the pattern, sources outward from the centre of the row,
    # and a dummy at each end with every terminal on the rail
    half = len(pattern) // 2
    units = [(size, ends, ends, ends)]
    for k, index in enumerate(pattern):
        gate, source, drain = devices[index]
        units.append((size, gate, source, drain) if k < half else (size, gate, drain, source))
    return units + [(size, ends, ends, ends)]


# Metal3 spines beside the rows, the ports on the left
for k, net in enumerate(("vss", "ibias", "ib_tail1", "ib_sink1", "ib_tail2", "ib_sink2", "vdd")):
    SPINES[net] = -HALF - 1 - 0.8 * k
for k, net in enumerate(("nmirror", "ncasc1", "ncasc2", "pgate", "pcasc", "psource0", "psource1",
                         "psource2", "psource3", "psource4")):
    SPINES[net] = HALF + 1 + 0.8 * k

# NMOS: bottoms interdigitated 0 1 2 2 1 0 twice, cascodes 0 1 2 2 1 0, with ties between
tie("ptap1", "vss")
bottoms = {0: ("nmirror", "vss", "nmirror"), 1: ("nmirror", "vss", "ncasc1"), 2: ("nmirror", "vss", "ncasc2")}
row("nmos", fingers(N_BOTTOM, bottoms, [0, 1, 2, 2, 1, 0, 0, 1, 2, 2, 1, 0], "vss"),
    ["vss", "nmirror", "ncasc1", "ncasc2"], ["nmirror", "vss"])
tie("ptap1", "vss")
cascodes = {0: ("ibias", "nmirror", "ibias"), 1: ("ibias", "ncasc1", "pgate"), 2: ("ibias", "ncasc2", "pcasc")}
row("nmos", fingers(N_CASCODE, cascodes, [0, 1, 2, 2, 1, 0], "vss"),
    ["vss", "nmirror", "ncasc1", "ncasc2", "ibias", "pgate", "pcasc"], ["ibias", "vss"])
tie("ptap1", "vss")

# PMOS in one well: bottoms 0 to 4 mirrored twice, cascodes mirrored once with the bias diode at the end
Y += 1.5
well = Y
tie("ntap1", "vdd")
tops = {k: ("pgate", "vdd", f"psource{k}") for k in range(5)}
row("pmos", fingers(P_BOTTOM, tops, [0, 1, 2, 3, 4, 4, 3, 2, 1, 0] * 2, "vdd"),
    ["vdd"] + [f"psource{k}" for k in range(5)], ["pgate", "vdd"])
tie("ntap1", "vdd")
outputs = ["pgate", "ib_tail1", "ib_sink1", "ib_tail2", "ib_sink2"]
cascades = {k: ("pcasc", f"psource{k}", outputs[k]) for k in range(5)}
units = fingers(P_CASCODE, cascades, [0, 1, 2, 3, 4, 4, 3, 2, 1, 0], "vdd")
row("pmos", units + [(P_BIAS, "pcasc", "vdd", "pcasc")],
    [f"psource{k}" for k in range(5)] + outputs + ["vdd", "pcasc"], ["pcasc", "vdd"])
tie("ntap1", "vdd")
rect("nwell", -HALF - 1, well, HALF + 1, Y - 0.5)

# Metal2 tracks to their spines, and the ports
for (net, y), xs in TRACKS.items():
    x = SPINES[net]
    xs.append(x)
    SPANS[net].append(y)
    square("v2", x, y, 0.19)
    rect("m2", min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
for net, ys in SPANS.items():
    x = SPINES[net]
    rect("m3", x - 0.19, min(ys) - 0.19, x + 0.19, max(ys) + 0.19)
# every port's spine runs up to the top edge, where the level above meets it
EDGE = Y + 1.0
for net in ("ibias", "ib_tail1", "ib_sink1", "ib_tail2", "ib_sink2", "vdd", "vss"):
    rect("m3", SPINES[net] - 0.19, max(SPANS[net]), SPINES[net] + 0.19, EDGE)
    top.shapes(ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(SPINES[net], EDGE - 0.2))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
