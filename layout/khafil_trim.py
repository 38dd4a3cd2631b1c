# Draws khafil_trim (one integrating capacitor and its 4-bit switched units) from the kit's PCells into build/gds/khafil_trim.gds
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import LAYERS, Canvas, grid, um  # noqa: E402

OUT = "build/gds/khafil_trim.gds"

# device sizes as in the schematic: MOS (w, l, ng), caps side, all in um
FIXED = 50.01                         # xcf
UNIT = 10.15                          # xc0, xc1a..xc3h, one square each
SWITCHES = [(5.22, 0.13, 1), (10.44, 0.13, 2), (20.88, 0.13, 4), (41.76, 0.13, 8)]  # xms0..xms3
TIE = (0.5, 0.13, 1)                  # xmt0..xmt3
INVERTER_P = (1, 0.13, 1)             # xmip0..xmip3
INVERTER_N = (0.5, 0.13, 1)           # xmin0..xmin3

# Array of unit squares: the switched units common-centroid in three rows of five (bottom row
# first), in a ring of dummies. Every column holds two units, each served by one TopMetal2 line.
PATTERN = ["33133", "22022", "33133"]
LINES = ["32", "32", "10", "23", "23"]
GAP = 1.6            # TopMetal1 of neighbouring squares 1.67 apart
PITCH = UNIT + GAP
COLUMNS, ROWS = len(PATTERN[0]) + 2, len(PATTERN) + 2
LINE_OFFSETS = (2.5, 7.65)
LINE_WIDTH = 2.0
CHANNEL = 3.2        # fixed capacitor below the ring, clear of the dummies' TopMetal1 and vias
SHEET = 1.9          # Metal5 of the output beyond the ring, under the dummies' TopVia1

canvas = Canvas("khafil_trim", dict(LAYERS, tv2=(133, 0), tm2=(134, 0)))
ly, top = canvas.layout, canvas.top
rect, square, place = canvas.rect, canvas.square, canvas.place
METAL = [None, "m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
TRACKS = defaultdict(list)   # (net, y): x of the vias on a Metal2 track
SPINES = {}                  # net: x of its Metal3 spine
SPANS = defaultdict(list)    # net: y reached on its spine


def stack(x, y, low, high):
    for level in range(low, min(high, 5) + 1):
        square(METAL[level], x, y, 0.38)
    for level in range(low, min(high, 5)):
        square(f"v{level}", x, y, 0.19)
    if high >= 6:
        square("m5", x, y, 0.62)
        square("tv1", x, y, 0.42)
        square("tm1", x, y, 2.0)
    if high >= 7:
        square("tv2", x, y, 0.9)
        square("tm2", x, y, LINE_WIDTH)


def track(net, x, y):
    stack(x, y, 1, 2)
    TRACKS[net, round(y, 3)].append(x)


# MOS rows as in khafil_core: sources and drains reach Metal2 tracks below the row, gates a track
# above it. The gate contacts get a poly pad, since 0.13 um of poly can't hold one.
GAP_MOS = 0.5


def extent(size):
    return size[2] * (size[1] + 0.38) + 0.3


def unit(size, gate, source, drain):
    fingers = size[2]
    return size, fingers, gate, [source if k % 2 == 0 else drain for k in range(fingers + 1)]


def row(kind, x, y, units, drains, gates):
    left = x
    ceiling = y + max(size[0] / size[2] for size, _, _, _ in units)
    for size, n, gate, nets in units:
        (w, l, ng), pitch, active_top = size, size[1] + 0.38, y + size[0] / size[2]
        width = extent(size)
        place(kind, x, y, w=um(w / ng * n), l=um(l), ng=n)
        for k, net in enumerate(nets):
            xs, ys = x + 0.15 + k * pitch, y - 0.7 - 0.8 * drains.index(net)
            rect("m1", xs - 0.08, ys, xs + 0.08, y)
            track(net, xs, ys)
        first, last = x + 0.34 + l / 2, x + width - 0.34 - l / 2
        rect("poly", first - 0.15, active_top + 0.15, last + 0.15, active_top + 0.45)
        rect("m1", first - 0.15, active_top + 0.2, last + 0.15, active_top + 0.46)
        for k in range(n):
            square("cont", first + k * pitch, active_top + 0.3, 0.16)
        yg = ceiling + 0.42 + 0.8 * gates.index(gate)
        rect("m1", first - 0.1, active_top + 0.2, first + 0.1, yg)
        track(gate, first, yg)
        x += width + GAP_MOS
    if kind == "pmos":
        rect("psd", left - 0.18, y - 0.3, x - GAP_MOS + 0.18, ceiling + 0.65)
    return x - GAP_MOS, ceiling + 0.8 * len(gates) - 0.19


def tie(kind, net, left, right, y):
    place(kind, left, y + 0.5, w=um(right - left), l="1u")
    count = int((right - left) / 2) + 1
    for k in range(count):
        track(net, grid(left + 0.6 + k * (right - left - 1.2) / (count - 1)), y + 1)
    return y + 2.5


# Devices right of the fixed capacitor, below the ring: the switches, ties and bit inverters' PMOS
# in one row, the inverters' NMOS above it
VG_SPINE = FIXED + 1.91
LEFT = VG_SPINE + 1.5
P_DRAINS = ["vdd", "tb0", "tb1", "tb2", "tb3", "vg", "u0", "u1", "u2", "u3"]
P_GATES = ["tb0", "tb1", "tb2", "tb3", "t0", "t1", "t2", "t3"]
N_DRAINS = ["tb0", "tb1", "tb2", "tb3", "vss"]
N_GATES = ["t0", "t1", "t2", "t3"]

pmos = [unit(SWITCHES[bit], f"tb{bit}", "vg", f"u{bit}") for bit in (3, 2, 1, 0)]
pmos += [unit(TIE, f"t{bit}", "vdd", f"u{bit}") for bit in range(4)]
pmos += [unit(INVERTER_P, f"t{bit}", "vdd", f"tb{bit}") for bit in range(4)]
nmos = [unit(INVERTER_N, f"t{bit}", "vss", f"tb{bit}") for bit in range(4)]

p_row = 0.8 * len(P_DRAINS) + 0.5
right, ceiling = row("pmos", LEFT, p_row, pmos, P_DRAINS, P_GATES)
y = tie("ntap1", "vdd", LEFT, right, ceiling + 0.4)
rect("nwell", LEFT - 1, p_row - 1, right + 1, y - 0.5)
y = tie("ptap1", "vss", LEFT, right, y + 1.5)
inverters = len(nmos) * (extent(INVERTER_N) + GAP_MOS) - GAP_MOS
_, ceiling = row("nmos", right - inverters, y + 0.8 * len(N_DRAINS) + 0.5, nmos, N_DRAINS, N_GATES)
device_top = tie("ptap1", "vss", LEFT, right, ceiling + 0.4)

# Metal3 spines right of the rows; the pins run down to the cell's lower edge
for k, net in enumerate(["vdd", "tb0", "tb1", "tb2", "tb3", "t0", "t1", "t2", "t3", "vss"]):
    SPINES[net] = right + 1.0 + 0.8 * k
SPINES["vg"] = VG_SPINE

# Capacitors: fixed one above the switched units' tracks, the ring above it
lowest = min(y for (net, y) in TRACKS)
highest_unit = max(y for (net, y) in TRACKS if net.startswith("u"))
BOTTOM = lowest - LINE_WIDTH / 2
Y_FIXED = highest_unit + 2.5
Y_RING = Y_FIXED + FIXED + CHANNEL
assert device_top + 1.0 < Y_RING - SHEET, "the devices reach the ring"

place("cmim", 0, Y_FIXED, w=um(FIXED), l=um(FIXED))
ring_width, ring_height = COLUMNS * PITCH - GAP, ROWS * PITCH - GAP
rect("m5", -SHEET, Y_RING - SHEET, ring_width + SHEET, Y_RING + ring_height + SHEET)
rect("m5", -SHEET, Y_FIXED - 0.6, FIXED + 0.6, Y_RING)

# The fixed capacitor's top plate reaches right onto a Metal5 pad of vg, clear of the output's sheet
VG_PAD = Y_FIXED + 2.0
rect("tm1", FIXED - 1.0, VG_PAD - 0.82, VG_SPINE + 0.63, VG_PAD + 0.82)
square("tv1", VG_SPINE, VG_PAD, 0.42)
square("m5", VG_SPINE, VG_PAD, 0.62)
stack(VG_SPINE, VG_PAD, 3, 5)
SPANS["vg"].append(VG_PAD)


def dummy(x, y, column, row_index):
    # top plate onto the output's sheet outside the square, on the ring's outer side
    if row_index in (0, ROWS - 1):
        sign = -1 if row_index == 0 else 1
        edge = y if sign < 0 else y + UNIT
        rect("tm1", x + 3.0, edge - sign * 1.0, x + UNIT - 3.0, edge + sign * 1.83)
        for dx in (-0.84, 0.84):
            square("tv1", x + UNIT / 2 + dx, edge + sign * 1.2, 0.42)
    else:
        sign = -1 if column == 0 else 1
        edge = x if sign < 0 else x + UNIT
        rect("tm1", edge - sign * 1.0, y + 3.0, edge + sign * 1.83, y + UNIT - 3.0)
        for dy in (-0.84, 0.84):
            square("tv1", edge + sign * 1.2, y + UNIT / 2 + dy, 0.42)


# Unit squares: each switched square lands on its own line by TopVia2
ENDS = defaultdict(lambda: -1e9)   # (column, net): highest via on its line
for column in range(COLUMNS):
    for row_index in range(ROWS):
        x, y = column * PITCH, Y_RING + row_index * PITCH
        place("cmim", x, y, w=um(UNIT), l=um(UNIT))
        inner = 0 < column < COLUMNS - 1 and 0 < row_index < ROWS - 1
        if not inner:
            dummy(x, y, column, row_index)
            continue
        net = PATTERN[row_index - 1][column - 1]
        line = x + LINE_OFFSETS[LINES[column - 1].index(net)]
        for dy in (-2.5, 0, 2.5):
            square("tv2", line, y + UNIT / 2 + dy, 0.9)
        ENDS[column, net] = max(ENDS[column, net], y + UNIT / 2 + 2.5 + 0.95)

# TopMetal2 lines down to the units' Metal2 tracks, one drop each
for (column, net), end in ENDS.items():
    line = column * PITCH + LINE_OFFSETS[LINES[column - 1].index(net)]
    level = [y for (name, y) in TRACKS if name == f"u{net}"][0]
    rect("tm2", line - LINE_WIDTH / 2, level, line + LINE_WIDTH / 2, end)
    stack(line, level, 2, 7)
    TRACKS[f"u{net}", level].append(line)

# Metal2 tracks to their spines, the spines, and the ports
for (net, y), xs in TRACKS.items():
    if net in SPINES:
        xs.append(SPINES[net])
        SPANS[net].append(y)
        square("v2", SPINES[net], y, 0.19)
    rect("m2", min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
PINS = ["vg", "t0", "t1", "t2", "t3", "vdd", "vss"]
for net, x in SPINES.items():
    low = BOTTOM if net in PINS else min(SPANS[net]) - 0.19
    rect("m3", x - 0.19, low, x + 0.19, max(SPANS[net]) + 0.19)
for net in PINS:
    top.shapes(ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(SPINES[net], BOTTOM + 0.19))))
top.shapes(ly.layer(67, 25)).insert(db.DText("out", db.DTrans(db.DVector(-SHEET + 0.3, Y_FIXED + FIXED / 2))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
