# Draws khafil_cal (replica, threshold divider and comparator) from the kit's PCells into build/gds/khafil_cal.gds
import os
from collections import defaultdict

import klayout.db as db

OUT = "build/gds/khafil_cal.gds"

# MOS sizes as in the schematic (w, l, ng), um
HEADER = (40, 0.5, 8)           # xmh
LOGIC_HEADER = (16, 0.5, 4)     # xmhd
DISCHARGE = (16, 0.13, 4)       # xmd
BIT_SWITCH = [(0.3, 0.13, 1), (0.3, 0.13, 1), (0.5, 0.13, 1), (1, 0.13, 1), (2, 0.13, 1)]  # xms0..xms4
TIE_SWITCH = (0.3, 0.13, 1)     # xmt0..xmt4
ENABLE_N = (1, 0.5, 1)          # xmenn1, xmenn2
SMALL_N = (0.5, 0.13, 1)
SMALL_P = (1, 0.13, 1)
MEDIUM_N = (1, 0.13, 1)
MEDIUM_P = (2, 0.13, 1)
LARGE_N = (2, 0.13, 1)
LARGE_P = (4, 0.13, 1)
SAMPLE = (4, 0.13, 1)           # xmssn, xmssp, xmsxn, xmsxp
SLOW_N = (0.3, 2, 1)            # xmh5n
BIAS = (4, 4, 1)                # xmb
TAIL = (8, 4, 2)                # xmtail1, xmtail2
PAIR = (16, 0.5, 4)             # xmpx, xmpt, xmqx, xmqt
LATCH_TAIL = (8, 0.13, 2)       # xmlt
LATCH_INPUT = (16, 1, 4)        # xmli1, xmli2
LATCH_N = (4, 0.5, 1)           # xmln1, xmln2
LATCH_P = (2, 0.5, 1)           # xmlp1, xmlp2
PRECHARGE = (2, 0.26, 1)        # xmrx, xmrt, xmrox, xmrot

# rppd (w, l), um
STRING = (2, 122.2)             # xr1..xr8, the filter's network unit
DIVIDER = (2, 20)               # xdt1..xdt20, xdb1..xdb37
RESISTORS = dict(               # (w, l, net at the start, net at the end), in two series halves
    xrb=(1, 270, "top", "nb"), xrlx=(1, 192, "top", "pox"), xrlt=(1, 192, "top", "pot"),
    xr2t=(1, 192, "top", "qot"), xr2x=(1, 192, "top", "qox"), xrref=(1, 150, "tap", "ref"),
    xrd=(0.5, 154, "d0", "dl1"), xrh=(0.5, 111, "h1", "hd1"))

# cap_cmim sides, um
FIXED = 49.80                   # xcf
UNIT = 10.15                    # xc1, xc2_*, xc3_*, xc4_*, the trim array's unit
HALF = 7.16                     # xc0
CAPS = dict(                    # side, top plate, bottom plate
    xcdtop=(25, "dtop", "vss"), xct=(25.8, "tap", "vss"), xcref=(25, "ref", "vss"),
    xcsx=(10, "xs", "sx"), xcst=(10, "ts", "st"), xccx=(11.5, "ix", "pox"), xcct=(11.5, "it", "pot"),
    xcdx=(11.5, "lx", "qox"), xcdt=(11.5, "lt", "qot"), xcqx=(8, "qox", "vss"), xcqt=(8, "qot", "vss"),
    xch=(8, "hd1", "vss"), xcd=(11.5, "dl1", "vss"), xchd2=(4.5, "hd2", "vss"), xclclk=(4.5, "lclk", "vss"))

# devices: size, drain, gate, source
NMOS = dict(
    xmenn1=(ENABLE_N, "enb", "en", "ens"), xmenn2=(ENABLE_N, "ens", "en", "vss"),
    xmd=(DISCHARGE, "node", "dischg", "vss"), xmoff=(SMALL_N, "comp", "enb", "vss"),
    **{f"xms{k}": (BIT_SWITCH[k], f"b{k}", f"r{k}", "vss") for k in range(5)},
    **{f"xmt{k}": (TIE_SWITCH, f"b{k}", f"rb{k}", "node") for k in range(5)},
    **{f"xmin{k}": (SMALL_N, f"rb{k}", f"r{k}", "vss") for k in range(5)},
    xmssn=(SAMPLE, "st", "dtop", "tap"), xmsxn=(SAMPLE, "sx", "win", "node"),
    xmstn=(MEDIUM_N, "sx", "winb", "tap"), xmrxn=(LARGE_N, "xs", "holdb", "ref"),
    xmrtn=(LARGE_N, "ts", "holdb", "ref"), xmzxn=(MEDIUM_N, "ix", "az", "tap"),
    xmztn=(MEDIUM_N, "it", "az", "tap"), xmlxn=(MEDIUM_N, "lx", "az", "tap"), xmltn=(MEDIUM_N, "lt", "az", "tap"),
    xmb=(BIAS, "nb", "nb", "vss"), xmtail1=(TAIL, "pcs", "nb", "vss"), xmtail2=(TAIL, "qcs", "nb", "vss"),
    xmpx=(PAIR, "pox", "xs", "pcs"), xmpt=(PAIR, "pot", "ts", "pcs"),
    xmqx=(PAIR, "qox", "ix", "qcs"), xmqt=(PAIR, "qot", "it", "qcs"),
    xmlt=(LATCH_TAIL, "lcs", "lclk", "vss"), xmli1=(LATCH_INPUT, "dx", "lx", "lcs"),
    xmli2=(LATCH_INPUT, "dt", "lt", "lcs"), xmln1=(LATCH_N, "ox", "ot", "dx"), xmln2=(LATCH_N, "ot", "ox", "dt"),
    pair_dummy=(PAIR, "vss", "vss", "vss"), latch_dummy=(LATCH_INPUT, "vss", "vss", "vss"),
    xmsbn=(MEDIUM_N, "sb", "strobe", "vss"), xmsdn=(LARGE_N, "sd", "sb", "vss"),
    xmh1n=(SMALL_N, "h1", "sd", "vss"), xmh2n=(SMALL_N, "hd2", "hd1", "vss"),
    xmh3n=(MEDIUM_N, "holdb", "hd2", "vss"), xmh4n=(MEDIUM_N, "hold", "holdb", "vss"),
    xmh5n=(SLOW_N, "hd5", "hold", "vss"), xmh6n=(SMALL_N, "hold2", "hd5", "vss"),
    xmw1n=(MEDIUM_N, "win", "sb", "vss"), xmw2n=(MEDIUM_N, "win", "hold2", "vss"),
    xmwbn=(MEDIUM_N, "winb", "win", "vss"), xmazbn=(SMALL_N, "azb", "dischg", "vss"),
    xmazn=(SMALL_N, "az", "azb", "vss"), xmd1n=(SMALL_N, "d0", "hold", "vss"),
    xmd2n=(SMALL_N, "lclk", "dl1", "vss"), xmd3n=(SMALL_N, "lclk", "sb", "vss"),
    xmbxn=(SMALL_N, "oxb", "ox", "vss"), xmbtn=(SMALL_N, "otb", "ot", "vss"),
    xmqn1=(SMALL_N, "q", "oxb", "vss"), xmqn2=(SMALL_N, "q", "qb", "vss"),
    xmqbn1=(SMALL_N, "qb", "otb", "vss"), xmqbn2=(SMALL_N, "qb", "q", "vss"), xmon=(MEDIUM_N, "comp", "qb", "vss"))
PMOS = dict(
    xmenp=(SMALL_P, "enb", "en", "vdd"), xmh=(HEADER, "top", "enb", "vdd"), xmhd=(LOGIC_HEADER, "dtop", "enb", "vdd"),
    **{f"xmip{k}": (SMALL_P, f"rb{k}", f"r{k}", "vdd") for k in range(5)},
    xmssp=(SAMPLE, "st", "vss", "tap"), xmsxp=(SAMPLE, "sx", "winb", "node"), xmstp=(SMALL_P, "sx", "win", "tap"),
    xmrxp=(MEDIUM_P, "xs", "hold", "ref"), xmrtp=(MEDIUM_P, "ts", "hold", "ref"),
    xmzxp=(SMALL_P, "ix", "azb", "tap"), xmztp=(SMALL_P, "it", "azb", "tap"),
    xmlxp=(SMALL_P, "lx", "azb", "tap"), xmltp=(SMALL_P, "lt", "azb", "tap"),
    xmsbp=(MEDIUM_P, "sb", "strobe", "dtop"), xmsdp=(LARGE_P, "sd", "sb", "dtop"),
    xmh1p=(SMALL_P, "h1", "sd", "dtop"), xmh2p=(SMALL_P, "hd2", "hd1", "dtop"),
    xmh3p=(MEDIUM_P, "holdb", "hd2", "dtop"), xmh4p=(MEDIUM_P, "hold", "holdb", "dtop"),
    xmh5p=(SMALL_P, "hd5", "hold", "dtop"), xmh6p=(SMALL_P, "hold2", "hd5", "dtop"),
    xmw1p=(MEDIUM_P, "wp", "sb", "dtop"), xmw2p=(MEDIUM_P, "win", "hold2", "wp"), xmwbp=(MEDIUM_P, "winb", "win", "dtop"),
    xmazbp=(SMALL_P, "azb", "dischg", "dtop"), xmazp=(SMALL_P, "az", "azb", "dtop"),
    xmd1p=(SMALL_P, "d0", "hold", "dtop"), xmd2p=(MEDIUM_P, "lp", "dl1", "dtop"), xmd3p=(MEDIUM_P, "lclk", "sb", "lp"),
    xmbxp=(SMALL_P, "oxb", "ox", "dtop"), xmbtp=(SMALL_P, "otb", "ot", "dtop"),
    xmqp1=(MEDIUM_P, "qp", "oxb", "dtop"), xmqp2=(MEDIUM_P, "q", "qb", "qp"),
    xmqbp1=(MEDIUM_P, "qbp", "otb", "dtop"), xmqbp2=(MEDIUM_P, "qb", "q", "qbp"), xmop=(MEDIUM_P, "comp", "qb", "dtop"),
    xmlp1=(LATCH_P, "ox", "ot", "dtop"), xmlp2=(LATCH_P, "ot", "ox", "dtop"),
    xmrx=(PRECHARGE, "dx", "hold2", "dtop"), xmrt=(PRECHARGE, "dt", "hold2", "dtop"),
    xmrox=(PRECHARGE, "ox", "hold2", "dtop"), xmrot=(PRECHARGE, "ot", "hold2", "dtop"))

PORTS = ["en", "dischg", "strobe", "r0", "r1", "r2", "r3", "r4", "comp", "vdd", "vss"]

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("khafil_cal")
LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
              m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
              m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}
METAL = [None, "m1", "m2", "m3", "m4", "m5", "tm1"]
PCELLS = {}
SHAPES = defaultdict(list)      # layer: (net, box) of the wiring, checked for shorts at the end


def um(value):
    return f"{round(value, 4):g}u"


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(box)
    if net:
        SHAPES[layer].append((net, box))


def square(layer, x, y, size, net=None):
    x, y = grid(x), grid(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def stack(x, y, low, high, net=None):
    for level in range(low, high + 1):
        square(METAL[level], x, y, 0.38, net)
    for level in range(low, high):
        square(f"v{level}", x, y, 0.19)


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(PCELLS[key].cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))


# Every wire between groups runs on a Metal3 spine of its own net, each spine at an x of its own.
# A group reaches the spines through Metal2 channels above and below it, where nets whose spans do
# not meet share a track; the capacitors reach them through Metal4 hooks.
SPINE = {}                      # net: x of its spines
SPAN = defaultdict(list)        # (net, x): y reached on that spine
HOOKS = []                      # (net, x0, x1, y levels) of each Metal5 strip
TIES = []                       # (net, y of its Metal2 strip, x0, x1)
CHANNELS = []

# The comparison is made on the quiet nets, and the noisy ones switch around the sampling instant.
# The first cut ran them side by side on long wires and moved the comparator's offset by 6 mV, so a
# quiet wire never runs beside a noisy one: spines keep 2.4 um apart, tracks and hooks skip a level.
QUIET = {"node", "tap", "ref", "st", "sx", "xs", "ts", "pox", "pot", "ix", "it", "qox", "qot", "lx", "lt",
         "nb", "pcs", "qcs"}
NOISY = {"strobe", "sb", "sd", "h1", "hd1", "hd2", "holdb", "hold", "hd5", "hold2", "win", "winb", "wp", "az",
         "azb", "d0", "dl1", "lp", "lclk", "lcs", "dx", "dt", "ox", "ot", "oxb", "otb", "q", "qb", "qp", "qbp",
         "comp", "dischg", "en", "enb", "ens"}


def clash(a, b):
    return (a in QUIET and b in NOISY) or (a in NOISY and b in QUIET)


def spacing(a, b):
    return 2.4 if clash(a, b) else 1.6 if a in QUIET and b in QUIET else 0.8


def apart(a, b, margin):
    return a[0] - b[1] >= margin or b[0] - a[1] >= margin


class Channel:
    def __init__(self, sign):
        self.sign = sign        # -1: tracks below the pins, +1: above them
        self.pins = []          # (net, x)
        self.levels = {}
        self.spans = {}
        self.base = None        # y of the track nearest the pins
        CHANNELS.append(self)

    def y(self, net):
        return self.base + self.sign * 0.8 * self.levels[net]

    @property
    def depth(self):
        return max(self.levels.values(), default=-1) + 1

    def pack(self):
        pins = defaultdict(list)
        for net, x in self.pins:
            pins[net].append(x)
        for net, xs in pins.items():
            if net in SPINE:
                inside = [s for s in SPINE[net] if min(xs) <= s <= max(xs)]
                xs = xs + (inside or [nearest(net, sum(xs) / len(xs))])
            elif len(xs) < 2:
                raise RuntimeError(f"net {net} has a single pin and no spine")
            self.spans[net] = (min(xs), max(xs))
        placed = []
        for net in sorted(self.spans, key=lambda n: self.spans[n]):
            span, level = self.spans[net], 0
            while any((other_level == level and not apart(span, other, 0.7))
                      or (abs(other_level - level) == 1 and clash(net, other_net) and not apart(span, other, 0.5))
                      for other_level, other, other_net in placed):
                level += 1
            placed.append((level, span, net))
            self.levels[net] = level

    def draw(self):
        for net, (low, high) in self.spans.items():
            y = self.y(net)
            rect("m2", low - 0.19, y - 0.19, high + 0.19, y + 0.19, net)
            for x in SPINE.get(net, []):
                if low - 0.01 <= x <= high + 0.01:
                    square("v2", x, y, 0.19)
                    SPAN[net, x].append(y)


def nearest(net, x):
    return min(SPINE[net], key=lambda s: abs(s - x))


# MOS rows: each row stands on its tie, with a channel for sources and drains below the devices and
# one for the gates above. Pins on the tie's own net drop straight onto it, and gates on the net of
# the next tie rise onto that.
GAP = 0.5
PLACED = {}                     # device: x of its first unit


class Row:
    def __init__(self, kind, tie, units, x0=2.0):
        self.kind, self.tie, self.units = kind, tie, []
        self.below, self.above = Channel(-1), Channel(+1)
        self.height = max(unit[1][0] / unit[1][2] for unit in units if len(unit) > 1)
        x = x0
        for name, *unit in units:
            if name[0] == "@":
                x = max(x, PLACED[name[1:]])
                continue
            size, fingers, gate, nets = unit
            PLACED.setdefault(name, x)
            self.units.append((x, size, fingers, gate, nets))
            x += fingers * (size[1] + 0.38) + 0.3 + GAP
        self.x1 = x - GAP
        self.next_tie = None

    def route(self, upper_tie):
        self.upper_tie = upper_tie
        for x, size, fingers, gate, nets in self.units:
            pitch = size[1] + 0.38
            for k, net in enumerate(nets):
                if net != self.tie[1]:
                    self.below.pins.append((net, x + 0.15 + k * pitch))
            if gate != upper_tie:
                self.above.pins.append((gate, x + 0.34 + size[1] / 2))

    def place(self, y_tie):
        self.y_tie = y_tie
        self.base = y_tie + 2.04 + 0.8 * max(self.below.depth - 1, 0)
        self.ceiling = self.base + self.height
        self.below.base = self.base - 0.7
        self.above.base = self.ceiling + 0.42

    def top_edge(self):
        # lowest y of the next tie
        if self.above.depth:
            edge = self.above.base + 0.8 * (self.above.depth - 1) + 0.4
        else:
            edge = self.ceiling + 0.7
        return max(edge, self.ceiling + 1.1) if self.kind == "pmos" else edge

    def draw(self):
        tie(self.tie[0], self.tie[1], self.y_tie, 0.0, MOS_RIGHT)
        y = self.base
        for x, size, fingers, gate, nets in self.units:
            (w, l, ng), pitch = size, size[1] + 0.38
            width = fingers * pitch + 0.3
            active_top = y + w / ng
            place(self.kind, x, y, w=um(w / ng * fingers), l=um(l), ng=fingers)
            for k, net in enumerate(nets):
                xs = x + 0.15 + k * pitch
                SHAPES["m1"].append((net, db.DBox(xs - 0.08, y, xs + 0.08, active_top)))
                if net == self.tie[1]:
                    rect("m1", xs - 0.08, self.y_tie + 0.5, xs + 0.08, y, net)
                else:
                    ys = self.below.y(net)
                    rect("m1", xs - 0.08, ys, xs + 0.08, y, net)
                    stack(xs, ys, 1, 2, net)
            # gate contacts on a poly strip above the fingers, wide enough for a contact at l = 0.13
            contacts = [x + 0.34 + k * pitch + l / 2 for k in range(fingers)]
            left, right = min(x + 0.34, contacts[0] - 0.15), max(x + width - 0.34, contacts[-1] + 0.15)
            rect("poly", left, active_top + 0.15, right, active_top + 0.45)
            rect("m1", left, active_top + 0.2, right, active_top + 0.46, gate)
            for xc in contacts:
                square("cont", xc, active_top + 0.3, 0.16)
            xg = contacts[0]
            if gate == self.upper_tie:
                rect("m1", xg - 0.1, active_top + 0.2, xg + 0.1, self.next_tie + 0.5, gate)
            else:
                yg = self.above.y(gate)
                rect("m1", xg - 0.1, active_top + 0.2, xg + 0.1, yg, gate)
                stack(xg, yg, 1, 2, gate)
        if self.kind == "pmos":
            rect("psd", self.units[0][0] - 0.18, y - 0.3, self.x1 + 0.18, self.ceiling + 0.65)


def device(name, fingers=None, flip=False):
    if name[0] == "@":
        return (name,)
    size, drain, gate, source = NMOS[name] if name in NMOS else PMOS[name]
    fingers = fingers or size[2]
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return name, size, fingers, gate, nets[::-1] if flip else nets


def devices(*names):
    return [device(name) for name in names]


def quad(a, b, dummy):
    # one row of a common-centroid quad of single fingers, with a dummy at each end
    return [device(dummy, 1), device(a, 1), device(b, 1, True), device(b, 1), device(a, 1, True), device(dummy, 1)]


def tie(kind, net, y, x0, x1):
    place(kind, x0, y, w=um(x1 - x0), l="1u")
    SHAPES["m1"].append((net, db.DBox(x0 + 0.07, y + 0.03, x1 - 0.07, y + 0.97)))
    count = int(x1 - x0 - 1)
    for k in range(count + 1):
        square("v1", x0 + 0.5 + k * (x1 - x0 - 1) / count, y + 0.5, 0.19)
    TIES.append((net, y + 0.5, x0, x1))


# Resistor bands: units stand on a common base and are joined in series at alternate ends, by
# Metal1 where they are neighbours; the free ends of each chain reach the band's channels.
class Band:
    def __init__(self, x0=2.0):
        self.x = x0
        self.units = []         # (x, w, l)
        self.joins = []         # (first unit, second unit, end, net)
        self.pins = []          # (unit, end, net)
        self.below, self.above = Channel(-1), Channel(+1)

    def add(self, w, l, gap=1.0):
        self.units.append((self.x, w, l))
        self.x += w + gap
        return len(self.units) - 1

    def chain(self, indices, start, end, name):
        # join k lies at the top when k is even, so an even chain ends at the bottom
        for k in range(len(indices) - 1):
            self.joins.append((indices[k], indices[k + 1], "top" if k % 2 == 0 else "bottom", f"{name}{k + 1}"))
        self.pins.append((indices[0], "bottom", start))
        self.pins.append((indices[-1], "bottom" if len(indices) % 2 == 0 else "top", end))

    def route(self):
        ends = list(self.pins)
        for first, second, end, net in self.joins:
            if abs(first - second) != 1:
                ends += [(first, end, net), (second, end, net)]
        self.routed = ends
        for unit, end, net in ends:
            x, w, l = self.units[unit]
            (self.below if end == "bottom" else self.above).pins.append((net, x + w / 2))

    def place(self, y0):
        self.base = y0 + 1.3 + 0.8 * max(self.below.depth - 1, 0)
        self.height = max(l for _, _, l in self.units)
        self.below.base = self.base - 1.0
        self.above.base = self.base + self.height + 1.0

    def top_edge(self):
        return self.above.base + 0.8 * max(self.above.depth - 1, 0) + 0.8

    def terminal(self, unit, end):
        x, w, l = self.units[unit]
        low, high = (-0.43, -0.13) if end == "bottom" else (l + 0.13, l + 0.43)
        return db.DBox(x + 0.02, self.base + low, x + w - 0.02, self.base + high)

    def draw(self):
        for x, w, l in self.units:
            place("rppd", x, self.base, w=um(w), l=um(l))
        for first, second, end, net in self.joins:
            for unit in (first, second):
                SHAPES["m1"].append((net, self.terminal(unit, end)))
            if abs(first - second) == 1:
                a, b = self.terminal(first, end), self.terminal(second, end)
                rect("m1", a.left, a.bottom, b.right, b.top, net)
        for unit, end, net in self.pins:
            SHAPES["m1"].append((net, self.terminal(unit, end)))
        for unit, end, net in self.routed:
            x, w, l = self.units[unit]
            xc = x + w / 2
            if end == "bottom":
                y = self.below.y(net)
                rect("m1", xc - 0.1, y, xc + 0.1, self.base - 0.13, net)
            else:
                y = self.above.y(net)
                rect("m1", xc - 0.1, self.base + l + 0.13, xc + 0.1, y, net)
            stack(xc, y, 1, 2, net)


# Capacitors: the bottom plate runs down onto a Metal5 tab below the cap, and the top plate up
# through TopMetal1 onto a Metal5 island above it, as in the core; hooks leave both for the spines.
# Each hook of a row of caps passes under its neighbours' strips on a level of its own, so the
# strips grow with the row.
def tab_depth(levels):
    return 1.6 * (levels - 1) + 1.8


def cap(x, y, side, top_net, bottom_net, levels=2):
    depth = tab_depth(levels)
    place("cmim", x, y, w=um(side), l=um(side))
    rect("m5", x - 0.6, y - 0.6 - depth, x + side + 0.6, y - 0.6, bottom_net)
    SHAPES["m5"].append((bottom_net, db.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)))
    HOOKS.append((bottom_net, x - 0.6, x + side + 0.6, [y - 1.4 - 0.8 * k for k in range(2 * levels - 1)]))
    strip = y + side + 1.6
    rect("tm1", x + 0.6, y + side / 2, x + side - 0.6, strip + 0.94)
    for k in range(int((side - 2.46) / 0.84) + 1):
        square("tv1", x + 1.23 + k * 0.84, strip + 0.31, 0.42)
    rect("m5", x - 0.6, strip, x + side + 0.6, strip + depth, top_net)
    HOOKS.append((top_net, x - 0.6, x + side + 0.6, [strip + 1.0 + 0.8 * k for k in range(2 * levels - 1)]))
    return strip + depth


def cap_height(side, levels):
    return 0.6 + tab_depth(levels) + side + 1.6 + tab_depth(levels)


def cap_row(names, x):
    placed = []
    for name in names:
        side = CAPS[name][0]
        placed.append((name, x + 0.6))
        x += side + 1.2 + 1.65
    return placed


# ---------------------------------------------------------------------------------------------
# MOS rows, bottom to top: the vdd well, the switches and the preamplifiers, the latch beside the
# logic, and the dtop well with the latch's PMOS above its NMOS

LOGIC_N = ["xmsbn", "xmsdn", "xmh1n", "xmh2n", "xmh3n", "xmh4n", "xmh5n", "xmh6n", "xmw1n", "xmw2n", "xmwbn",
           "xmazbn", "xmazn", "xmd1n", "xmd2n", "xmd3n", "xmbxn", "xmbtn", "xmqn1", "xmqn2", "xmqbn1", "xmqbn2",
           "xmon"]
MOS_ROWS = [
    Row("pmos", ("ntap1", "vdd"), devices("xmenp", "xmh", "xmhd", "xmip0", "xmip1", "xmip2", "xmip3", "xmip4",
                                           "xmssp", "xmsxp", "xmstp", "xmrxp", "xmrtp", "xmzxp", "xmztp",
                                           "xmlxp", "xmltp")),
    Row("nmos", ("ptap1", "vss"), devices("xmenn2", "xmenn1", "xmoff", "xmd", "@xmip0", "xmin0", "xmin1", "xmin2",
                                           "xmin3", "xmin4", "@xmssp", "xmssn", "xmsxn", "xmstn", "xmrxn", "xmrtn",
                                           "xmzxn", "xmztn", "xmlxn", "xmltn", "xms0", "xmt0", "xms1", "xmt1",
                                           "xms2", "xmt2", "xms3", "xmt3", "xms4", "xmt4")),
    Row("nmos", ("ptap1", "vss"), devices("xmb", "xmtail1", "xmtail2") + quad("xmpx", "xmpt", "pair_dummy")
        + quad("xmqx", "xmqt", "pair_dummy")),
    Row("nmos", ("ptap1", "vss"), [device("@pair_dummy")] + quad("xmpt", "xmpx", "pair_dummy")
        + quad("xmqt", "xmqx", "pair_dummy")),
    Row("nmos", ("ptap1", "vss"), devices(*LOGIC_N[:12]) + [device("xmlt")] + quad("xmli1", "xmli2", "latch_dummy")),
    Row("nmos", ("ptap1", "vss"), devices(*LOGIC_N[12:]) + [device("@xmlt"), device("xmln1")]
        + quad("xmli2", "xmli1", "latch_dummy") + [device("xmln2")]),
    Row("pmos", ("ntap1", "dtop"), devices("xmsbp", "xmsdp", "xmh1p", "xmh2p", "xmh3p", "xmh4p", "xmh5p", "xmh6p",
                                            "xmw1p", "xmw2p", "xmwbp", "xmazbp", "xmazp", "xmd1p", "xmd2p",
                                            "xmd3p", "xmbxp", "xmbtp", "xmqp1", "xmqp2", "xmqbp1", "xmqbp2",
                                            "xmop", "@xmlt", "xmrx", "xmlp1", "xmrox", "xmrot", "xmlp2", "xmrt")),
]
for index, row in enumerate(MOS_ROWS):
    row.route(MOS_ROWS[index + 1].tie[1] if index + 1 < len(MOS_ROWS) else None)

# Divider: the 20 units above the tap spread evenly and symmetrically among the 37 below it, so that
# both share one centroid, with a dummy at each end
DIVIDER_UNITS, UPPER_UNITS = 57, 20
divider = Band()
dummies = [divider.add(*DIVIDER)]
slots = [divider.add(*DIVIDER) for _ in range(DIVIDER_UNITS)]
dummies.append(divider.add(*DIVIDER))
upper = sorted({int((k + 0.5) * DIVIDER_UNITS / UPPER_UNITS) for k in range(UPPER_UNITS)})
lower = sorted(set(range(DIVIDER_UNITS)) - set(upper), reverse=True)
assert len(upper) == UPPER_UNITS and sum(upper) * len(lower) == sum(lower) * len(upper)
divider.chain([slots[i] for i in upper], "top", "tap", "t")
divider.chain([slots[i] for i in lower], "tap", "vss", "d")
for dummy in dummies:
    divider.pins += [(dummy, "bottom", "vss"), (dummy, "top", "vss")]

# Tall band: the string between two pairs of dummies, then the comparator's resistors, each drawn as
# two series halves so that both its ends lie at the bottom. A pair of dummies keeps the two RC
# delays away from xrref.
tall = Band()


def dummy_pair(w, l):
    pair = [tall.add(w, l), tall.add(w, l)]
    tall.chain(pair, "vss", "vss", f"dummy{pair[0]}_")


dummy_pair(*STRING)
tall.chain([tall.add(*STRING) for _ in range(8)], "top", "node", "s")
dummy_pair(*STRING)
for name, (w, l, start, end) in RESISTORS.items():
    if name == "xrd":
        dummy_pair(w, l / 2)
    tall.chain([tall.add(w, l / 2), tall.add(w, l / 2)], start, end, f"{name}_")
for band in (divider, tall):
    band.route()

# Spines: each net that joins two places gets one, at the free x nearest the median of its pins,
# quiet nets first. The caps' hooks come to them.
PLACES = defaultdict(set)
REACH = defaultdict(list)
for index, item in enumerate(CHANNELS):
    for net, x in item.pins:
        PLACES[net].add(index)
        REACH[net].append(x)
for name, (side, top_net, bottom_net) in CAPS.items():
    PLACES[top_net].add(name)
    PLACES[bottom_net].add(name)
for net in ("node", "b0", "b1", "b2", "b3", "b4"):
    PLACES[net].add("array")
SPINE["vdd"] = [1.2]
held = [(1.2, "vdd")]
for net in sorted(REACH, key=lambda n: (n not in QUIET, -len(REACH[n]), n)):
    if net in SPINE or net == "vss" or (len(PLACES[net]) < 2 and net not in PORTS):
        continue
    xs = sorted(REACH[net])
    slot = round(xs[len(xs) // 2] / 0.8)
    for step in range(1000):
        free = [s * 0.8 for s in (slot - step, slot + step)
                if s > 2 and all(abs(s * 0.8 - x) >= spacing(net, other) - 0.01 for x, other in held)]
        if free:
            break
    held.append((free[0], net))
    SPINE[net] = [free[0]]
MOS_RIGHT = max(max(row.x1 for row in MOS_ROWS), max(x for x, _ in held)) + 2.0
SPINE["vss"] = [0.4, MOS_RIGHT - 0.4]
for item in CHANNELS:
    item.pack()

# The replica's capacitors right of the tall band: xcf, then the units in four rows of four, bit 4
# in the upper two rows, bit 3 below them, and bits 2, 1 and the half step in the lowest row. Each
# bit's plates are joined on Metal5, and a hook runs from one of them to the bit's spine.
PITCH = UNIT + 2.85
FIXED_X = tall.x + 3.6
ARRAY_X = FIXED_X + FIXED + 2.85
ARRAY = [["b2", "b2", "b1", "b0"], ["b3"] * 4, ["b4"] * 4, ["b4"] * 4]
HOOKED = dict(b4=(2, 0), b3=(1, 0), b2=(0, 0), b1=(0, 2), b0=(0, 3))  # row and column of each bit's hook

# the comparator's caps right of the MOS rows, in rows whose hooks pass under quiet strips only
CAP_ROWS = [["xct", "xcref", "xcdtop"], ["xcsx", "xcst", "xccx", "xcct", "xcdx", "xcdt"], ["xcqx", "xcqt"],
            ["xch", "xcd", "xchd2", "xclclk"]]

# ---------------------------------------------------------------------------------------------
# Placement, bottom to top

y = 0.0
for index, row in enumerate(MOS_ROWS):
    if index:
        previous = MOS_ROWS[index - 1]
        y = previous.top_edge()
        if previous.kind != row.kind:
            y = max(y, previous.ceiling + 2.5)
        previous.next_tie = y
    row.place(y)
MOS_TOP = MOS_ROWS[-1].top_edge()

comparator_caps = []
y = 0.0
for names in CAP_ROWS:
    levels = len(names)
    side = max(CAPS[name][0] for name in names)
    for name, x in cap_row(names, MOS_RIGHT + 2.0):
        comparator_caps.append((name, x, y + 0.6 + tab_depth(levels), levels))
    y += cap_height(side, levels) + 0.8
CAPS_TOP = y

divider.place(max(MOS_TOP, CAPS_TOP) + 1.0)
tall.place(divider.top_edge() + 0.5)
FIXED_Y = tall.base
PORT_X = -1.0

# ---------------------------------------------------------------------------------------------
# Drawing

for row in MOS_ROWS:
    row.draw()
wells = []
for index, row in enumerate(MOS_ROWS):
    if row.kind != "pmos":
        continue
    if index and MOS_ROWS[index - 1].kind == "pmos":
        wells[-1][1] = row.ceiling + 1.0
    else:
        wells.append([row.y_tie - 0.5, row.ceiling + 1.0])
for low, high in wells:
    rect("nwell", -0.6, low, MOS_RIGHT + 0.6, high)

divider.draw()
tall.draw()

for name, x, y, levels in comparator_caps:
    cap(x, y, *CAPS[name], levels)
cap(FIXED_X, FIXED_Y, FIXED, "node", "vss")

# unit array: plates, Metal5 joins within each bit, TopMetal1 to xcf and between the units
for r, bits in enumerate(ARRAY):
    uy = FIXED_Y + r * PITCH
    for c, bit in enumerate(bits):
        ux = ARRAY_X + c * PITCH
        side, offset = (HALF, (UNIT - HALF) / 2) if bit == "b0" else (UNIT, 0.0)
        place("cmim", ux + offset, uy + offset, w=um(side), l=um(side))
        SHAPES["m5"].append((bit, db.DBox(ux + offset - 0.6, uy + offset - 0.6, ux + offset + side + 0.6,
                                          uy + offset + side + 0.6)))
        if c + 1 < len(bits) and bits[c + 1] == bit:
            rect("m5", ux + UNIT, uy + 1.0, ux + PITCH, uy + UNIT - 1.0, bit)
        if r + 1 < len(ARRAY) and ARRAY[r + 1][c] == bit:
            rect("m5", ux + 1.0, uy + UNIT, ux + UNIT - 1.0, uy + PITCH, bit)
        if c + 1 < len(bits):
            right = ux + PITCH + (UNIT - HALF) / 2 * (bits[c + 1] == "b0")
            rect("tm1", ux + UNIT - 0.5, uy + 2.5, right + 0.5, uy + UNIT - 2.5)
        if c == 0:
            rect("tm1", FIXED_X + FIXED - 0.5, uy + 2.5, ux + 0.5, uy + UNIT - 2.5)
    if r + 1 < len(ARRAY):
        rect("tm1", ARRAY_X + 2.5, uy + UNIT - 0.5, ARRAY_X + UNIT - 2.5, uy + PITCH + 0.5)
for net, (r, c) in HOOKED.items():
    offset = (UNIT - HALF) / 2 if net == "b0" else 0.0
    x, y = ARRAY_X + c * PITCH + offset, FIXED_Y + r * PITCH + offset
    HOOKS.append((net, x, x + 1.0, [y + 1.0 + 0.8 * k for k in range(5)]))

# hooks: each takes the first of its levels whose Metal4 meets no other net's, nor runs beside a
# wire of the other class
taken = []
for net, x0, x1, levels in HOOKS:
    spine = nearest(net, (x0 + x1) / 2)
    start = min(max(spine, x0 + 0.5), x1 - 0.5)
    for y in levels:
        box = db.DBox(min(start, spine) - 0.19, y - 0.19, max(start, spine) + 0.19, y + 0.19)
        if all(other == net or (not box.enlarged(db.DVector(0.3, 0.3)).overlaps(held)
                                and not (clash(net, other) and box.enlarged(db.DVector(0.5, 0.9)).overlaps(held)))
               for other, held in taken):
            break
    else:
        raise RuntimeError(f"no free level for a hook of {net} at x {start:.2f}")
    taken.append((net, box))
    stack(start, y, 4, 5, net)
    rect("m4", box.left, box.bottom, box.right, box.top, net)
    stack(spine, y, 3, 4, net)
    SPAN[net, spine].append(y)

for item in CHANNELS:
    item.draw()
for net, y, x0, x1 in TIES:
    for x in SPINE.get(net, []):
        if x0 <= x <= x1:
            square("v2", x, y, 0.19)
            SPAN[net, x].append(y)
    rect("m2", x0 + 0.2, y - 0.19, x1 - 0.2, y + 0.19, net)

# Ports on the left edge, each on a Metal4 stub from its spine at the first free level on it
for net in PORTS:
    x = SPINE[net][0]
    for y in sorted(SPAN[net, x]):
        box = db.DBox(PORT_X, y - 0.19, x + 0.19, y + 0.19)
        if all(other == net or not box.enlarged(db.DVector(0.3, 0.3)).overlaps(held) for other, held in taken):
            break
    else:
        raise RuntimeError(f"no free level for the port {net}")
    taken.append((net, box))
    rect("m4", box.left, box.bottom, box.right, box.top, net)
    stack(x, y, 3, 4, net)
    top.shapes(ly.layer(50, 2)).insert(db.DBox(PORT_X, y - 0.19, PORT_X + 0.6, y + 0.19))
    top.shapes(ly.layer(50, 25)).insert(db.DText(net, db.DTrans(db.DVector(PORT_X + 0.3, y))))

for (net, x), ys in SPAN.items():
    rect("m3", x - 0.19, min(ys) - 0.19, x + 0.19, max(ys) + 0.19, net)

# shorts between nets on the wiring
SPACE = dict(m1=0.18, m2=0.21, m3=0.21, m4=0.21, m5=0.21)
for layer, shapes in SHAPES.items():
    shapes = sorted(shapes, key=lambda item: item[1].left)
    for i, (net, box) in enumerate(shapes):
        grown = box.enlarged(db.DVector(SPACE[layer] - 0.001, SPACE[layer] - 0.001))
        for other, held in shapes[i + 1:]:
            if held.left > grown.right:
                break
            if other != net and grown.overlaps(held):
                raise RuntimeError(f"{layer}: {net} {box} too close to {other} {held}")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
