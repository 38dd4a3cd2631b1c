# Draws khafil_core (one OTA and its CMFB) from the kit's PCells into build/gds/khafil_core.gds
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import Canvas, grid, um  # noqa: E402

OUT = "build/gds/khafil_core.gds"

# device sizes as in the schematic: MOS (w, l, ng), resistors (w, l), caps side, all in um
TAIL_REF = (8, 2, 1)      # xmbt
TAIL = (144, 2, 18)       # xmt
PAIR = (96, 2, 12)        # xm1, xm2
LOAD = (54, 0.55, 9)      # xm3, xm4
DRIVER = (77, 0.5, 7)     # xm6, xm7
SINK_REF = (2, 1, 1)      # xmbs
SINK = (36, 1, 18)        # xm8, xm9
CM_TAIL = (24, 2, 3)      # xmta1, xmta2, xmtb1, xmtb2
CM_PAIR = (20, 2, 5)      # xma1, xma2, xmb1, xmb2
CM_LOAD = (36.48, 0.55, 6) # xmd, xmr
CC = 43.6                 # xcap, xcbp, xcan, xcbn
RX = (2, 16.8)            # xrxp, xrxn, rppd
RZ = (2, 11.4)            # xrzp, xrzn, rppd
DEGENERATION = (2, 22.95) # xrda, xrdb, rppd
RC = (0.5, 154)           # xrc, rhigh
SENSE = (1, 139.6)        # xrsp, xrsn, xrsr, rhigh
UPPER = (1, 465)          # xrup, xrun, xrur, rhigh
SPLIT = (0.5, 36.75)      # xrx, rhigh
CS = 18                   # xcsp, xcsn, xcsr
CU = 6.6                  # xcup, xcun, xcur

# series units of the dividers, bends of xrc
SENSE_UNITS, UPPER_UNITS, RC_BENDS = 4, 14, 3

canvas = Canvas("khafil_core")
ly, top = canvas.layout, canvas.top
rect, square, stack, place = canvas.rect, canvas.square, canvas.stack, canvas.place
TRACKS = defaultdict(list)   # (net, y): x of the vias on a Metal2 track
SPINES = defaultdict(list)   # net: x of its Metal3 spines
SPANS = defaultdict(list)    # (net, x): y reached on that spine


def track(net, x, y):
    stack(x, y, 1, 2)
    TRACKS[net, round(y, 3)].append(x)


def hook(net, x, y, low):
    # a Metal4 stub from (x, y) to the nearest spine of the net
    spine = min(SPINES[net], key=lambda s: abs(s - x))
    stack(x, y, min(low, 4), max(low, 4))
    rect("m4", x - 0.19, y - 0.19, spine + 0.19, y + 0.19)
    stack(spine, y, 3, 4)
    SPANS[net, spine].append(y)


# MOS rows: sources and drains reach Metal2 tracks below the row, gates a track above it
GAP = 0.5
HALF = 56.0
DEVICES = dict(  # size, gate, source, drain; a dummy lies wholly on vss, so LVS drops it
    xmbt=(TAIL_REF, "ib_tail", "vss", "ib_tail"), xmt=(TAIL, "ib_tail", "vss", "tail"),
    xmta1=(CM_TAIL, "ib_tail", "vss", "ta1"), xmta2=(CM_TAIL, "ib_tail", "vss", "ta2"),
    xmtb1=(CM_TAIL, "ib_tail", "vss", "tb1"), xmtb2=(CM_TAIL, "ib_tail", "vss", "tb2"),
    xm1=(PAIR, "inp", "tail", "x1p"), xm2=(PAIR, "inn", "tail", "x1n"), dummy=(PAIR, "vss", "vss", "vss"),
    xma1=(CM_PAIR, "sp", "ta1", "cmc"), xma2=(CM_PAIR, "sr", "ta2", "nr"), cm_dummy=(CM_PAIR, "vss", "vss", "vss"),
    xmb1=(CM_PAIR, "sn", "tb1", "cmc"), xmb2=(CM_PAIR, "sr", "tb2", "nr"),
    xmbs=(SINK_REF, "ib_sink", "vss", "ib_sink"), xm8=(SINK, "ib_sink", "vss", "outp"),
    xm9=(SINK, "ib_sink", "vss", "outn"), xm3=(LOAD, "cmc", "vdd", "x1p"), xm4=(LOAD, "cmc", "vdd", "x1n"),
    xmd=(CM_LOAD, "cmc", "vdd", "cmc"), xmr=(CM_LOAD, "nr", "vdd", "nr"),
    xm6=(DRIVER, "x1p", "vdd", "outp"), xm7=(DRIVER, "x1n", "vdd", "outn"))
TWINS = [("xmta1", "xmtb1"), ("xmta2", "xmtb2"), ("xm1", "xm2"), ("xma1", "xmb1"), ("xma2", "xmb2"), ("xm8", "xm9"),
         ("xm3", "xm4"), ("xm6", "xm7")]
TWIN = {a: b for pair in TWINS for a, b in (pair, pair[::-1])}
Y = 0.0


def spread(*groups):
    # units of each device spaced evenly along the row
    return [name for _, name in sorted(((i + 0.5) / count, name) for name, count in groups for i in range(count))]


def unit(fingers, name, flip):
    size, gate, source, drain = DEVICES[name]
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return size, fingers, gate, nets[::-1] if flip else nets


def mirrored(fingers, left, centre=(), swap=True):
    right = [TWIN.get(name, name) if swap else name for name in reversed(left)]
    return ([unit(fingers, name, False) for name in left + list(centre)]
            + [unit(fingers, name, True) for name in right])


def row(kind, y, units, drains, gates):
    widths = [n * (size[1] + 0.38) + 0.3 for size, n, _, _ in units]
    x = left = -(sum(widths) + GAP * (len(units) - 1)) / 2
    ceiling = y + max(size[0] / size[2] for size, _, _, _ in units)
    for (size, n, gate, nets), width in zip(units, widths):
        (w, l, ng), pitch, active_top = size, size[1] + 0.38, y + size[0] / size[2]
        place(kind, x, y, w=um(w / ng * n), l=um(l), ng=n)
        for k, net in enumerate(nets):
            xs, ys = x + 0.15 + k * pitch, y - 0.7 - 0.8 * drains.index(net)
            rect("m1", xs - 0.08, ys, xs + 0.08, y)
            track(net, xs, ys)
        rect("poly", x + 0.34, active_top + 0.15, x + width - 0.34, active_top + 0.45)
        rect("m1", x + 0.34, active_top + 0.2, x + width - 0.34, active_top + 0.46)
        for k in range(n):
            square("cont", x + 0.34 + k * pitch + l / 2, active_top + 0.3, 0.16)
        xg, yg = x + 0.34 + l / 2, ceiling + 0.42 + 0.8 * gates.index(gate)
        rect("m1", xg - 0.1, active_top + 0.2, xg + 0.1, yg)
        track(gate, xg, yg)
        x += width + GAP
    if kind == "pmos":
        rect("psd", left - 0.18, y - 0.3, x - GAP + 0.18, ceiling + 0.65)
    return ceiling + 0.8 * len(gates) - 0.19


def band(kind, rows, drains, gates):
    global Y
    for units in rows:
        Y = row(kind, Y + 0.8 * len(drains) + 0.5, units, drains, gates) + 0.4


def tie(kind, net):
    global Y
    place(kind, -HALF, Y + 0.5, w=um(2 * HALF), l="1u")
    for k in range(23):
        track(net, -HALF + 1 + k * (2 * HALF - 2) / 22, Y + 1)
    Y += 2.5


# Metal3 spines: shared nets near the axis, the halves' nets and the supplies beside the rows
for net, x in (("tail", 0), ("cmc", 0), ("ta1", -0.8), ("tb1", 0.8), ("inp", -1.6), ("inn", 1.6), ("nr", -2.4),
               ("ib_tail", 2.4), ("sr", -3.2), ("vcm", 3.2), ("ib_sink", -4.0), ("tb2", 4.0), ("ta2", -4.8)):
    SPINES[net].append(x)
for k, (left, right) in enumerate((("sp", "sn"), ("outp", "outn"), ("vdd", "vdd"), ("vss", "vss"))):
    SPINES[left].append(-HALF - 1 - 0.8 * k)
    SPINES[right].append(HALF + 1 + 0.8 * k)

# The first-stage outputs carry the second pole, so their spines run just outside the rows, clear of
# the other spines: at the outer edge beside outp and vdd they carried 35 fF more.
SPINES["x1p"].append(-25)
SPINES["x1n"].append(25)


def cap(x, y, side, island=True):
    # The bottom plate is reached from a Metal5 strip below the cap, and the top plate reaches down
    # onto the strip above it (the next cap's, or an island). The 1 um gaps between plates and
    # strips clear the 0.6 um that Metal5 over 10 um wide needs, and TopMetal1 stops short of the
    # next plate's TopMetal1 by more than 1.64 um.
    place("cmim", x, y, w=um(side), l=um(side))
    rect("m5", x - 0.6, y - 3, x + side + 0.6, y - 0.6)
    strip = y + side + 1.6
    rect("tm1", x + 0.6, y + side / 2, x + side - 0.6, strip + 0.94)
    for k in range(int((side - 2.46) / 0.84) + 1):
        square("tv1", x + 1.23 + k * 0.84, strip + 0.31, 0.42)
    if island:
        rect("m5", x - 0.6, strip, x + side + 0.6, strip + 2.4)
    return y - 1.8, strip + 1.2


STACKED = 4.6

# NMOS: tail mirror, input quad, CMFB pairs, sink mirror, with substrate ties between
more, fewer, first = (CM_TAIL[2] + 1) // 2, CM_TAIL[2] // 2, TAIL[2] // 4
tie("ptap1", "vss")
band("nmos", [
    mirrored(1, spread(("xmta1", more), ("xmta2", fewer), ("xmt", first)), ["xmbt"] * TAIL_REF[2]),
    mirrored(1, spread(("xmta2", more), ("xmta1", fewer), ("xmt", TAIL[2] // 2 - first)))],
    ["vss", "tail", "ib_tail", "ta1", "ta2", "tb1", "tb2"], ["ib_tail"])
tie("ptap1", "vss")
quad = PAIR[2] // 4
beside = Y
band("nmos", [mirrored(quad, ["dummy", "xm1", "xm2"], swap=False),
              mirrored(quad, ["dummy", "xm2", "xm1"], swap=False)],
     ["tail", "x1p", "x1n", "vss"], ["inp", "inn", "vss"])
tie("ptap1", "vss")
drains = ["ta1", "ta2", "tb1", "tb2", "cmc", "nr", "vss"]
first_row = Y + 0.8 * len(drains) + 0.5
band("nmos", [mirrored((CM_PAIR[2] + 1) // 2, ["cm_dummy", "xma1", "xma2"]),
              mirrored(CM_PAIR[2] // 2, ["cm_dummy", "xmb1", "xmb2"])],
     drains, ["sp", "sr", "sn", "vss"])

# degeneration beside the pairs, each across its own pair's split tails
for sign, inner, outer in ((-1, "ta1", "ta2"), (1, "tb1", "tb2")):
    middle = sign * 36
    place("rppd", middle + DEGENERATION[1] / 2, first_row, rotation=90, w=um(DEGENERATION[0]), l=um(DEGENERATION[1]))
    for net, x in ((inner, middle - sign * (DEGENERATION[1] / 2 + 0.28)), (outer, middle + sign * (DEGENERATION[1] / 2 + 0.28))):
        level = first_row - 0.7 - 0.8 * drains.index(net)
        rect("m1", x - 0.1, level, x + 0.1, first_row + DEGENERATION[0] / 2)
        track(net, x, level)
tie("ptap1", "vss")



def divider_caps(column, bottom, top_net, sense):
    # the compensation cap lands on the bottom plate of the sense cap above it
    inner = column - 7 * (1 if column > 0 else -1)
    supply, _ = cap(column - CU / 2, bottom, CU, island=False)
    low, high = cap(column - CS / 2, bottom + CU + STACKED, CS)
    hook("vdd", column, supply, 5)
    hook(sense, inner, low, 5)
    hook(top_net, inner, high, 5)


# CMFB caps of the outputs beside the input quad, mirrored
for column, top_net, sense in ((-46, "outp", "sp"), (46, "outn", "sn")):
    divider_caps(column, beside + 3, top_net, sense)

sink = SINK[2] // 2
band("nmos", [mirrored(1, spread(("xm8", (sink + 1) // 2), ("xm9", sink // 2))),
              mirrored(1, spread(("xm9", (sink + 1) // 2), ("xm8", sink // 2)), ["xmbs"])],
     ["vss", "outp", "outn", "ib_sink"], ["ib_sink"])
tie("ptap1", "vss")

# PMOS in one well: first-stage loads, CMFB loads, drivers
Y += 1.5
well = Y
divider_caps(-30, well + 3, "vcm", "sr")
tie("ntap1", "vdd")
load, odd = divmod(LOAD[2], 2)
band("pmos", [mirrored(1, spread(("xm3", (load + 1) // 2), ("xm4", load // 2)), ["xm3"] * odd),
              mirrored(1, spread(("xm4", (load + 1) // 2), ("xm3", load // 2)), ["xm4"] * odd)],
     ["vdd", "x1p", "x1n"], ["cmc"])
tie("ntap1", "vdd")
band("pmos", [mirrored(1, spread(("xmd", CM_LOAD[2] // 2), ("xmr", CM_LOAD[2] // 2)), swap=False)],
     ["vdd", "cmc", "nr"], ["cmc", "nr"])
driver, odd = divmod(DRIVER[2], 2)
band("pmos", [mirrored(1, spread(("xm6", (driver + 1) // 2), ("xm7", driver // 2)), ["xm6"] * odd)],
     ["vdd", "outp", "outn"], ["x1p", "x1n"])
tie("ntap1", "vdd")
band("pmos", [mirrored(1, spread(("xm7", (driver + 1) // 2), ("xm6", driver // 2)), ["xm7"] * odd)],
     ["vdd", "outp", "outn"], ["x1p", "x1n"])
tie("ntap1", "vdd")
rect("nwell", -HALF - 1, well, HALF + 1, Y - 0.5)
Y += 1.5

# Sense dividers, common-centroid: the p, r and n units in the order p r n n r p, so that the three
# chains share one centroid. Each chain starts at its middle with the four sense units, then runs out
# to one end and jumps back to run out to the other, so that its sense part and its upper part share
# that centroid too and a gradient along the row leaves every divider's ratio alone. Series units are
# joined alternately at the top and the bottom.
PITCH = 2.0
units = SENSE_UNITS + UPPER_UNITS
order = ["p", "r", "n", "n", "r", "p"] * (units // 2)
STARTS = dict(p="outp", r="vcm", n="outn")
MIDDLES = dict(p="sp", r="sr", n="sn")
LEVELS = dict(outp=3, outn=4, sp=5, sn=6, vcm=7, sr=8, vdd=9)
start = UPPER_UNITS // 2
series = list(range(start, units)) + list(range(start - 1, -1, -1))
jump = units - start - 1
assert jump % 2 == 0, "the jump back must be a top join"
lengths = [grid(SENSE[1] / SENSE_UNITS)] * SENSE_UNITS + [grid(UPPER[1] / UPPER_UNITS)] * UPPER_UNITS
base = Y + 3 + 1.1 + 0.8 * max(LEVELS.values())
ceiling = base + max(lengths) + 1.1


def bottom_level(net, index):
    return base - 1.1 - 0.8 * LEVELS.get(net, index)


for index, name in enumerate("prn"):
    chain = [i for i, other in enumerate(order) if other == name]
    for step, position in enumerate(series):
        x = (chain[position] - (len(order) - 1) / 2) * PITCH
        place("rhigh", x - 0.5, base, w=um(SENSE[0]), l=um(lengths[step]))
        ends = {}
        for join in (step - 1, step):
            if 0 <= join < units - 1:
                net = MIDDLES[name] if join == SENSE_UNITS - 1 else f"{name}{join}"
                ends["top" if join % 2 == 0 else "bottom"] = net
        free = "bottom" if "top" in ends else "top"
        if len(ends) == 1:
            ends[free] = STARTS[name] if step == 0 else "vdd"
        top_level = ceiling + 0.8 * (index + (3 if step in (jump, jump + 1) else 0))
        joins = [(ends["top"], base + lengths[step] + 0.28, top_level),
                 (ends["bottom"], base - 0.28, bottom_level(ends["bottom"], index))]
        for net, head, y in joins:
            rect("m1", x - 0.1, head, x + 0.1, y)
            track(net, x, y)

# xrx across the sense points, below the dividers
for net, x in (("sp", -SPLIT[1] / 2 - 0.28), ("sn", SPLIT[1] / 2 + 0.28)):
    rect("m1", x - 0.1, Y + 0.25, x + 0.1, bottom_level(net, 0))
    track(net, x, bottom_level(net, 0))
place("rhigh", SPLIT[1] / 2, Y, rotation=90, w=um(SPLIT[0]), l=um(SPLIT[1]))

# Split Cc over the dividers: on each side the cap from x1 to j stands on the one from z to out, with
# Rz rising from z to j in the gap between the two sides, and Rx from j to xrc between them
for sign, first, out in ((-1, "x1p", "outp"), (1, "x1n", "outn")):
    x = -8.6 - CC if sign < 0 else 8.6
    edge = x if sign < 0 else x + CC
    low, island = cap(x, max(Y + 3, ceiling + 0.8 * 6 + 1.5 - CC - 2.8), CC)
    hook(out, edge, low, 5)
    rect("m5", sign * 8.6, island - 1, sign * 6.3, island + 1)
    stack(sign * 6.3, island, 1, 5)
    place("rppd", sign * 6.3 - RZ[0] / 2, island + 0.28, w=um(RZ[0]), l=um(RZ[1]))
    junction = island + RZ[1] + 0.56
    _, high = cap(x, junction + 1.8, CC)
    hook(first, edge, high, 5)
    rect("m5", sign * 8.6, junction - 1, sign * 3.3, junction + 1)
    stack(sign * 6.3, junction, 1, 5)
    stack(sign * 3.3, junction, 1, 5)
    place("rppd", sign * 3.3 - RX[0] / 2, junction + 0.28, w=um(RX[0]), l=um(RX[1]))
centre = junction + RX[1] + 0.56
rect("m1", -3.3, centre - 0.15, 3.3, centre + 0.15)

# xrc: the model and Magic count a bend differently, so the legs split the difference
leg = grid((RC[1] - RC_BENDS * (RC[0] + 0.18 + (RC[0] - 0.04) / 1.85)) / (RC_BENDS + 1))
width = (RC_BENDS + 1) * RC[0] + RC_BENDS * 0.18
place("rhigh", -width / 2, centre + 1, w=um(RC[0]), l=um(leg), b=RC_BENDS)
rect("m1", width / 2 - 0.35, centre, width / 2 - 0.15, centre + 0.72)
hook("vss", -width / 2 + 0.25, centre + 0.72, 1)

# Metal2 tracks to their spines, and the ports
for (net, y), xs in TRACKS.items():
    for x in SPINES.get(net, []):
        xs.append(x)
        SPANS[net, x].append(y)
        square("v2", x, y, 0.19)
    rect("m2", min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
for (net, x), ys in SPANS.items():
    rect("m3", x - 0.19, min(ys) - 0.19, x + 0.19, max(ys) + 0.19)
# every port's spine runs down to the bottom edge, where the level above meets it
EDGE = -1.0
for net in ("inp", "inn", "outp", "outn", "vcm", "ib_tail", "ib_sink", "vdd", "vss"):
    x = SPINES[net][0]
    rect("m3", x - 0.19, EDGE, x + 0.19, min(SPANS[net, x]))
    top.shapes(ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, EDGE + 0.2))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
