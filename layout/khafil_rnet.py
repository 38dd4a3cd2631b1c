# Draws khafil_rnet (the filter's rppd network) from the kit's PCells into build/gds/khafil_rnet.gds
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from drawing import Canvas, grid, um  # noqa: E402

OUT = "build/gds/khafil_rnet.gds"

# unit lengths as in the schematic, all rppd 2 um wide, in um
WIDTH = 2
UNIT = 122.2       # xrin*, xr2*, xr3*
DAMPING = 82.9     # xrq*
LIFT1 = 127.415    # xrl1*, two units in series
LIFT2 = 126.425    # xrl2*, seven units in series

# first net, last net, unit length and units of each resistor; a chain runs from its first net
# to its last, and its last net (the virtual ground) always lands on a top head
RESISTORS = dict(
    rinp=("inp", "vg1n", UNIT, 1), rinn=("inn", "vg1p", UNIT, 1),
    r3p=("outn", "vg1n", UNIT, 1), r3n=("outp", "vg1p", UNIT, 1),
    r2p=("o1p", "vg2n", UNIT, 1), r2n=("o1n", "vg2p", UNIT, 1),
    rqp=("o1p", "vg1n", DAMPING, 1), rqn=("o1n", "vg1p", DAMPING, 1),
    rl1p=("vdd", "vg1n", LIFT1, 2), rl1n=("vdd", "vg1p", LIFT1, 2),
    rl2p=("vdd", "vg2n", LIFT2, 7), rl2n=("vdd", "vg2p", LIFT2, 7))

# The array in three sections between substrate tie strips, so that every unit lies within 15 um
# of a tie. The network units fill the middle section, Rin, R2 and RQ each beside its twin and R3
# either side of Rin, so a gradient along the row moves R2/Rin and RQ/Rin equally on both sides.
# The lift units interleave p and n outside them, each p unit mirrored by an n unit, and dummies
# close both ends.
SECTIONS = [
    ["dummy", "dummy", "rl2p", "rl2n", "rl2p", "rl2n", "rl2p", "rl2n", "rl2p", "rl1n"],
    ["rl1p", "r2p", "r2n", "r3p", "rinp", "rinn", "r3n", "rqp", "rqn", "rl1n"],
    ["rl1p", "rl2n", "rl2p", "rl2n", "rl2p", "rl2n", "rl2p", "rl2n", "dummy", "dummy"]]
DUMMY = LIFT2      # as long as its neighbours, both heads on vss so that LVS drops it

PITCH = 3.0        # poly gap 1 um, which clears SalBlock's 0.42 um space
STRIP = 1.0        # ptap1 width
CLEAR = 0.8        # poly to tie Activ, for the EXTBlock and SalBlock spacings
LEVEL = 0.8        # Metal2 track pitch
LEFT_PORTS = ["inp", "vg1n", "outn", "o1p", "vg2n", "vdd"]
RIGHT_PORTS = ["inn", "vg1p", "outp", "o1n", "vg2p", "vss"]
PORTS = LEFT_PORTS + RIGHT_PORTS

canvas = Canvas("khafil_rnet", dict(m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), m2_text=(10, 25)))
ly, top, L = canvas.layout, canvas.top, canvas.layers
rect, square, stack, place = canvas.rect, canvas.square, canvas.stack, canvas.place


# units along the row, x of each unit's left edge and of each tie strip
units, strips, x = [], [], 0.0
for section in SECTIONS:
    strips.append(x)
    x += STRIP + CLEAR
    for name in section:
        units.append((name, x))
        x += PITCH
    x += CLEAR - (PITCH - WIDTH)
strips.append(x)

# heads of each unit: the chain's nets alternate between the top and the bottom joins
heads = []
chains = defaultdict(list)
for name, x in units:
    chains[name].append(x)
for name, xs in chains.items():
    if name == "dummy":
        heads += [(x, DUMMY, "vss", "vss") for x in xs]
        continue
    first, last, length, count = RESISTORS[name]
    assert len(xs) == count, f"{name} has {len(xs)} units in the array, not {count}"
    nets = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    bottom_first = count % 2 == 1
    for k, x in enumerate(xs):
        low, high = nets[k], nets[k + 1]
        if (k % 2 == 0) != bottom_first:
            low, high = high, low
        heads.append((x, length, low, high))

# bodies centred on y = 0
PINS = {"top": defaultdict(list), "bottom": defaultdict(list)}
ceiling = floor = 0.0
for x, length, low, high in heads:
    y = grid(-length / 2)
    place("rppd", x, y, w=um(WIDTH), l=um(length))
    PINS["bottom"][low].append((x + WIDTH / 2, y - 0.28))
    PINS["top"][high].append((x + WIDTH / 2, y + length + 0.28))
    ceiling, floor = max(ceiling, y + length + 0.43), min(floor, y - 0.43)

# substrate ties the full height of the bodies, reaching the vss tracks
for x in strips:
    place("ptap1", x, grid(floor - 0.2), w=um(STRIP), l=um(grid(ceiling - floor + 0.4)))
    PINS["top"]["vss"].append((x + STRIP / 2, ceiling))
    PINS["bottom"]["vss"].append((x + STRIP / 2, floor))
left_edge, right_edge = strips[0] - 0.6, strips[-1] + STRIP + 0.6


def levels(side):
    # Metal2 tracks: each port on a level of its own out to its edge, then the series joins
    # packed into shared levels wherever they stay 1 um apart
    pins = PINS[side]
    spans = []
    for net in PORTS:
        if net in pins:
            xs = [x for x, _ in pins[net]]
            spans.append((net, left_edge if net in LEFT_PORTS else min(xs), right_edge if net in RIGHT_PORTS else max(xs)))
    joins = sorted((min(x for x, _ in spots), net) for net, spots in pins.items() if net not in PORTS)
    for _, net in joins:
        xs = [x for x, _ in pins[net]]
        spans.append((net, min(xs), max(xs)))
    rows, placed = [], {}
    for net, low, high in spans:
        free = [number for number, row in enumerate(rows)
                if net not in PORTS and all(high + 1 < a or low - 1 > b for a, b in row)]
        if not free:
            rows.append([])
            free = [len(rows) - 1]
        rows[free[0]].append((low, high))
        placed[net] = (free[0], low, high)
    return placed


TRACKS = {}
for side, sign, edge in (("top", 1, ceiling), ("bottom", -1, floor)):
    for net, (number, low, high) in levels(side).items():
        y = edge + sign * (0.8 + LEVEL * number)
        for x, head in PINS[side][net]:
            rect("m1", x - 0.1, head, x + 0.1, y)
            stack(x, y, 1, 2)
        rect("m2", low - 0.19, y - 0.19, high + 0.19, y + 0.19)
        TRACKS[side, net] = y

# vdd reaches both sides: a Metal3 spine at the left edge joins its two tracks
spine = left_edge + 0.19
for side in ("top", "bottom"):
    stack(spine, TRACKS[side, "vdd"], 2, 3)
rect("m3", spine - 0.19, TRACKS["bottom", "vdd"] - 0.19, spine + 0.19, TRACKS["top", "vdd"] + 0.19)

# ports at the ends of their tracks
for net in PORTS:
    side = "top" if ("top", net) in TRACKS else "bottom"
    x = left_edge if net in LEFT_PORTS else right_edge
    top.shapes(L["m2_text"]).insert(db.DText(net, db.DTrans(db.DVector(x, TRACKS[side, net]))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
