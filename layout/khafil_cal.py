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
FIXED = 49.40                   # footprint of xcf
FIXED_CAP = 48.93               # xcf, right-aligned in its footprint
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
HOOKS = []                      # (net, x0, x1, y levels, spine or None) of each Metal5 strip
TIES = []                       # (net, y of its Metal2 strip, x0, x1)
CHANNELS = []

# A few fF between the comparator's nets and a switching wire, or between its x and t sides unequally,
# move its offset by millivolts. So every spine and track of a sensitive net has vss beside it, the
# x and t sides lie mirrored about one axis with their spines, and bias nets keep 2.4 um from
# switching ones.
TWINS = dict(xs="ts", sx="st", ix="it", pox="pot", lx="lt", qox="qot", dx="dt", ox="ot")
X_SIDE = set(TWINS)
TWINS.update({b: a for a, b in list(TWINS.items())})
SENSITIVE = set(TWINS) | {"node", "tap", "ref"}
QUIET = {"nb", "pcs", "qcs"}
NOISY = {"strobe", "sb", "sd", "h1", "hd1", "hd2", "holdb", "hold", "hd5", "hold2", "win", "winb", "wp", "az",
         "azb", "d0", "dl1", "lp", "lclk", "lcs", "oxb", "otb", "q", "qb", "qp", "qbp", "comp", "dischg", "en",
         "enb", "ens"}


def clash(a, b):
    if a == b or "vss" in (a, b) or TWINS.get(a) == b:
        return False
    return a in SENSITIVE or b in SENSITIVE or (a in QUIET and b in NOISY) or (a in NOISY and b in QUIET)


def spacing(a, b):
    return 2.4 if clash(a, b) else 0.8


def apart(a, b, margin):
    return a[0] - b[1] >= margin or b[0] - a[1] >= margin


class Channel:
    def __init__(self, sign):
        self.sign = sign        # -1: tracks below the pins, +1: above them
        self.pins = []          # (net, x)
        self.levels = {}
        self.spans = {}
        self.shields = []
        self.base = None        # y of the track nearest the pins
        CHANNELS.append(self)

    def y(self, net):
        return self.base + self.sign * 0.8 * self.levels[net]

    @property
    def depth(self):
        return max([level + 1 for level in self.levels.values()] + [level + 1 for level, _ in self.shields] + [0])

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
        # A sensitive track has vss shields on the levels beside it and never takes level 0, so that
        # each has two; the x and t twins take the same level, or levels two apart where they meet.
        placed = []             # (level, span, net)

        def fits(items):
            return not any(other_net != net and ((other_level == level and not apart(span, other, 0.7))
                           or (abs(other_level - level) == 1 and clash(net, other_net)
                               and not apart(span, other, 0.5)))
                           for level, span, net in items for other_level, other, other_net in placed)

        def shielded(net, level):
            span = self.spans[net]
            if net not in SENSITIVE:
                return [(level, span, net)]
            spine = nearest(net, sum(span) / 2)
            guard = (min(span[0], spine - 0.8) - 0.3, max(span[1], spine + 0.8) + 0.3)
            return [(level, span, net), (level - 1, guard, "vss"), (level + 1, guard, "vss")]

        for net in sorted(self.spans, key=lambda n: self.spans[n]):
            if net in self.levels:
                continue
            twin = TWINS.get(net) if TWINS.get(net) in self.spans else None
            level = 1 if net in SENSITIVE else 0
            while True:
                mine = shielded(net, level)
                if twin is None and fits(mine):
                    break
                if twin is not None:
                    # where the twins meet, the x side lies deeper in every other channel
                    step = 0 if apart(self.spans[net], self.spans[twin], 2.0) else 2
                    deeper = twin if (len(CHANNELS) and CHANNELS.index(self) % 2) == (net in X_SIDE) else net
                    first, second = (net, twin) if deeper == twin else (twin, net)
                    both = shielded(first, level) + shielded(second, level + step)
                    if fits(both) and (step == 0 or fits(shielded(first, level))
                                       and fits(shielded(second, level + step))):
                        mine = both
                        break
                level += 1
            placed += mine
            for item_level, span, item_net in mine:
                if item_net == "vss" and item_net not in (net, twin):
                    self.shields.append((item_level, span))
                else:
                    self.levels[item_net] = item_level

    def draw(self):
        tracks = [(net, self.y(net), span) for net, span in self.spans.items()]
        tracks += [("vss", self.base + self.sign * 0.8 * level, span) for level, span in self.shields]
        for net, y, (low, high) in tracks:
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


class Row:
    # units left of the mirrored group, the group centred on the axis, units right of it
    def __init__(self, kind, tie, middle, left=(), right=(), centre=None, span=None):
        self.kind, self.tie, self.units = kind, tie, []
        self.span = span or (MOS_LEFT, MOS_RIGHT)
        self.below, self.above = Channel(-1), Channel(+1)
        units = list(left) + list(middle) + list(right)
        self.height = max(unit[1][0] / unit[1][2] for unit in units)

        def width(group):
            return sum(unit[2] * (unit[1][1] + 0.38) + 0.3 + GAP for unit in group)

        self.inner = (width(middle) - GAP) / 2      # half the mirrored group
        x = (centre or AXIS) - self.inner - width(left)
        for name, size, fingers, gate, nets in units:
            self.units.append((x, size, fingers, gate, nets))
            x += fingers * (size[1] + 0.38) + 0.3 + GAP
        self.x1 = x - GAP
        self.next_tie = None
        self.closing = False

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
        tie(self.tie[0], self.tie[1], self.y_tie, *self.span, getattr(self, "strip", None))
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
    size, drain, gate, source = NMOS[name] if name in NMOS else PMOS[name]
    fingers = fingers or size[2]
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return name, size, fingers, gate, nets[::-1] if flip else nets


def devices(*names):
    return [device(name) for name in names]


def tie(kind, net, y, x0, x1, strip=None):
    # strip: where the tie's Metal2 begins, when it must reach a spine beyond the tie
    place(kind, x0, y, w=um(x1 - x0), l="1u")
    SHAPES["m1"].append((net, db.DBox(x0 + 0.07, y + 0.03, x1 - 0.07, y + 0.97)))
    count = int(x1 - x0 - 1)
    for k in range(count + 1):
        square("v1", x0 + 0.5 + k * (x1 - x0 - 1) / count, y + 0.5, 0.19)
    TIES.append((net, y + 0.5, x0 if strip is None else strip, x1))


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


def cap(x, y, side, top_net, bottom_net, levels=2, spine=None):
    depth = tab_depth(levels)
    place("cmim", x, y, w=um(side), l=um(side))
    rect("m5", x - 0.6, y - 0.6 - depth, x + side + 0.6, y - 0.6, bottom_net)
    SHAPES["m5"].append((bottom_net, db.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)))
    HOOKS.append((bottom_net, x - 0.6, x + side + 0.6, [y - 1.4 - 0.8 * k for k in range(2 * levels - 1)], None))
    return island(x, y, side, top_net, levels, spine)


def island(x, y, side, net, levels=2, spine=None):
    # TopMetal1 from the top plate of the cap at (x, y) up onto a Metal5 island above it
    depth = tab_depth(levels)
    strip = y + side + 1.6
    rect("tm1", x + 0.6, y + side / 2, x + side - 0.6, strip + 0.94)
    for k in range(int((side - 2.46) / 0.84) + 1):
        square("tv1", x + 1.23 + k * 0.84, strip + 0.31, 0.42)
    rect("m5", x - 0.6, strip, x + side + 0.6, strip + depth, net)
    HOOKS.append((net, x - 0.6, x + side + 0.6, [strip + 1.0 + 0.8 * k for k in range(2 * levels - 1)], spine))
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
# MOS rows, bottom to top, all centred on one axis: in the vdd well the headers and the sampling
# switches' PMOS; the NMOS rows; in the dtop well the logic's PMOS and the latch's. The comparator's
# rows are mirrored, x side left and t side right, and its quads are common-centroid.

MOS_LEFT = 14.4                 # the x side's caps stand left of this, the t side's right of the rows
MOS_WIDTH = 100.0
AXIS = MOS_LEFT + MOS_WIDTH / 2
MOS_RIGHT = MOS_LEFT + MOS_WIDTH
LOGIC_N = ["xmsbn", "xmsdn", "xmh1n", "xmh2n", "xmh3n", "xmh4n", "xmh5n", "xmh6n", "xmw1n", "xmw2n", "xmwbn",
           "xmazbn", "xmazn", "xmd1n", "xmd2n", "xmd3n", "xmqn1", "xmqn2", "xmqbn1", "xmqbn2", "xmon"]
LOGIC_P = ["xmsbp", "xmsdp", "xmh1p", "xmh2p", "xmh3p", "xmh4p", "xmh5p", "xmh6p", "xmw1p", "xmw2p", "xmwbp",
           "xmazbp", "xmazp", "xmd1p", "xmd2p", "xmd3p", "xmqp1", "xmqp2", "xmqbp1", "xmqbp2", "xmop"]


def pairs(order):
    # two single fingers of each device on one side, mirrored by two of its twin on the other
    twin = dict(xmpx="xmpt", xmqx="xmqt", xmli1="xmli2", pair_dummy="pair_dummy", latch_dummy="latch_dummy")
    twin.update({b: a for a, b in list(twin.items())})
    return ([unit for name in order for unit in (device(name, 1), device(name, 1, True))]
            + [unit for name in reversed(order) for unit in (device(twin[name], 1), device(twin[name], 1, True))])


SWITCHES = ["xmlx", "xmzx", "xmrx", "xmst", "xmsx", "xmss", "xmrt", "xmzt", "xmlt"]
MOS_ROWS = [
    Row("pmos", ("ntap1", "vdd"), devices(*[name + "p" for name in SWITCHES]),
        devices("xmenp", "xmh", "xmhd"), devices("xmip0", "xmip1", "xmip2", "xmip3", "xmip4")),
    Row("nmos", ("ptap1", "vss"), devices(*[name + "n" for name in SWITCHES]),
        devices("xmenn2", "xmenn1", "xmoff", "xmin0", "xmin1", "xmin2", "xmin3", "xmin4"),
        devices("xmd")),
    # The three pairs in two rows: in each row the x side mirrors the t side, and the second row
    # swaps them, so that each device's four fingers share the centroid of all.
    Row("nmos", ("ptap1", "vss"), [device("pair_dummy", 1)] + pairs(["xmpx", "xmqx", "latch_dummy", "xmli1"])
        + [device("pair_dummy", 1)], [device("xmtail1"), device("xmb")], [device("xmlt"), device("xmtail2")]),
    Row("nmos", ("ptap1", "vss"), [device("pair_dummy", 1)] + pairs(["xmpt", "xmqt", "latch_dummy", "xmli2"])[:8]
        + [device("xmln2"), device("xmln1")] + pairs(["xmpt", "xmqt", "latch_dummy", "xmli2"])[8:]
        + [device("pair_dummy", 1)]),
    Row("nmos", ("ptap1", "vss"), devices("xmbxn", "xmbtn"), devices(*LOGIC_N[:11]), devices(*LOGIC_N[11:])),
    Row("pmos", ("ntap1", "dtop"), devices("xmbxp", "xmrx", "xmrox", "xmlp1", "xmlp2", "xmrot", "xmrt", "xmbtp"),
        devices(*LOGIC_P[:11]), devices(*LOGIC_P[11:])),
]
# The last PMOS row of a well gets a second tie above its gates (LU.a).
for index, row in enumerate(MOS_ROWS):
    following = MOS_ROWS[index + 1] if index + 1 < len(MOS_ROWS) else None
    row.closing = row.kind == "pmos" and (following is None or following.kind != "pmos")
    row.route(row.tie[1] if row.closing else following.tie[1])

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
# two series halves so that both its ends lie at the bottom. The loads stand mirrored between
# dummies, and a pair of dummies keeps the two RC delays away from xrref.
tall = Band()


def dummy_pair(w, l):
    pair = [tall.add(w, l), tall.add(w, l)]
    tall.chain(pair, "vss", "vss", f"dummy{pair[0]}_")


def halves(name):
    w, l, start, end = RESISTORS[name]
    tall.chain([tall.add(w, l / 2), tall.add(w, l / 2)], start, end, f"{name}_")


dummy_pair(*STRING)
tall.chain([tall.add(*STRING) for _ in range(8)], "top", "node", "s")
dummy_pair(*STRING)
halves("xrb")
tall.x = max(tall.x, AXIS - 11.5)     # the loads' group centred on the comparator's axis
dummy_pair(1, 96)
for name in ("xr2x", "xrlx", "xrlt", "xr2t"):
    halves(name)
dummy_pair(1, 96)
assert abs((tall.units[-1][0] + 1 + tall.units[-12][0]) / 2 - AXIS) < 0.01
halves("xrref")
dummy_pair(0.5, 77)
halves("xrd")
halves("xrh")
for band in (divider, tall):
    band.route()

# The replica's capacitors right of the tall band: xcf, then the units in four rows of four, bit 4
# in the lower two rows, bit 3 above them, and bits 2, 1 and the half step in the top row, next to
# their switches. Each bit's plates are joined on Metal5, and a hook runs from one of them to the
# bit's spine.
PITCH = UNIT + 2.85
FIXED_X = tall.x + 3.6
ARRAY_X = FIXED_X + FIXED + 2.85
ARRAY = [["b4"] * 4, ["b4"] * 4, ["b3"] * 4, ["b2", "b2", "b1", "b0"]]
HOOKED = dict(b4=(1, 0), b3=(2, 0), b2=(3, 0), b1=(3, 2), b0=(3, 3))  # row and column of each bit's hook

# The bottom-plate switches stand in a row of their own above the array. An off unit's plate is tied
# to the node, so the wiring of its bit counts as the node's: far from the array it added 70 to
# 110 fF to each bit, against 78 fF for the half step.
BITS_ROW = Row("nmos", ("ptap1", "vss"), devices("xmt4", "xms4", "xmt3", "xms3", "xmt2", "xms2", "xmt1", "xms1",
                                                  "xmt0", "xms0"),
               centre=ARRAY_X + 2 * PITCH - 1.425, span=(ARRAY_X - 0.6, ARRAY_X + 4 * PITCH - 2.25))
BITS_ROW.route(None)

# Spines. The comparator's nets lie mirrored just outside its devices, the latch's beside the axis,
# each between two vss shields; the rest go to the free x nearest the median of their pins.
EDGE = ["tap", "xs", "sx", "ix", "pox", "lx", "qox", "node"]
SPINE["vss"] = [MOS_LEFT + 0.4, MOS_RIGHT - 0.4]
SPINE["vdd"] = [MOS_LEFT + 1.2]
held = [(x, "vss") for x in SPINE["vss"]] + [(MOS_LEFT + 1.2, "vdd")]


def mirrored(net, x, twin_x):
    for position, name in ((x, net), (twin_x, TWINS.get(net, "ref" if net == "tap" else None))):
        for shield in (position - 0.8, position + 0.8):
            if all(abs(shield - other) > 0.01 for other in SPINE["vss"]):
                SPINE["vss"].append(shield)
                held.append((shield, "vss"))
        if name:
            SPINE[name] = [position]
            held.append((position, name))


INNER = max(row.inner for row in MOS_ROWS) + 2.0
for index, net in enumerate(reversed(EDGE)):
    mirrored(net, AXIS - INNER - 1.6 * index, AXIS + INNER + 1.6 * index)
# The node reaches the bit switches through the array's TopMetal1 and an island of its own.
NODE_ISLAND = ARRAY_X + 2 * PITCH
SPINE["node"].append(NODE_ISLAND + 3.0)
held.append((NODE_ISLAND + 3.0, "node"))
for shield in (NODE_ISLAND + 2.2, NODE_ISLAND + 3.8):
    SPINE["vss"].append(shield)
    held.append((shield, "vss"))
# The latch's own nets stay short, on spines beside the axis above its devices.
for index, net in enumerate(["dx", "ox"]):
    mirrored(net, AXIS - 1.6 - 1.6 * index, AXIS + 1.6 + 1.6 * index)
PLACES = defaultdict(set)
REACH = defaultdict(list)
for index, item in enumerate(CHANNELS):
    for net, x in item.pins:
        PLACES[net].add(index)
        REACH[net].append(x)
for name, (side, top_net, bottom_net) in CAPS.items():
    PLACES[top_net].add(name)
    PLACES[bottom_net].add(name)
for net in ("b0", "b1", "b2", "b3", "b4"):
    PLACES[net].add("array")
for net in sorted(REACH, key=lambda n: (-len(REACH[n]), n)):
    if net in SPINE or (len(PLACES[net]) < 2 and net not in PORTS):
        continue
    xs = sorted(REACH[net])
    slot = round(xs[len(xs) // 2] / 0.8)
    shields = [-0.8, 0.8] if net in SENSITIVE else []
    # the bits' spines by the array; the codes' right of the tall band, clear of the string and loads
    low, high = (ARRAY_X - 0.6, ARRAY_X + 4 * PITCH) if net[0] == "b" and net[1:].isdigit() \
        else (tall.x + 2.0, MOS_RIGHT - 2.0) if net[0] == "r" and net[-1].isdigit() else (MOS_LEFT + 2.0, MOS_RIGHT - 2.0)
    for step in range(400):
        free = [s * 0.8 for s in (slot - step, slot + step)
                if low < s * 0.8 < high
                and all(abs(s * 0.8 - x) >= spacing(net, other) - 0.01 for x, other in held)
                and all(abs(s * 0.8 + shield - x) >= 0.79 or other == "vss" for shield in shields for x, other in held)]
        if free:
            break
    else:
        raise RuntimeError(f"no room for the spine of {net}")
    held.append((free[0], net))
    SPINE[net] = [free[0]]
    for shield in shields:
        if all(abs(free[0] + shield - x) > 0.01 for x in SPINE["vss"]):
            SPINE["vss"].append(free[0] + shield)
            held.append((free[0] + shield, "vss"))
for item in CHANNELS:
    item.pack()

# Caps. The x side's stand in a column left of the MOS rows and the t side's mirrored right of
# them, one to a row, so that no hook passes under another cap; the switching ones and the large
# ones stand in a row above the MOS rows, xct and xcref at its ends.
LEFT_COLUMN = ["xcsx", "xccx", "xcdx", "xcqx"]
TWIN_CAPS = dict(xcsx="xcst", xccx="xcct", xcdx="xcdt", xcqx="xcqt")
TOP_ROW = ["xct", "xcdtop", "xch", "xcd", "xchd2", "xclclk", "xcref"]

# ---------------------------------------------------------------------------------------------
# Placement, bottom to top

y = 0.0
for index, row in enumerate(MOS_ROWS):
    if index:
        previous = MOS_ROWS[index - 1]
        y = previous.top_edge()
        if previous.closing:
            previous.next_tie = y
            y += 3.5
        elif previous.kind != row.kind:
            y = max(y, previous.ceiling + 2.5)
        if not previous.closing:
            previous.next_tie = y
    row.place(y)
MOS_ROWS[-1].next_tie = MOS_ROWS[-1].top_edge()
MOS_TOP = MOS_ROWS[-1].next_tie + 1.5

column_caps = []
y = 1.0
for name in LEFT_COLUMN:
    side = CAPS[name][0]
    column_caps.append((name, MOS_LEFT - 1.4 - side, y + 0.6 + tab_depth(1)))
    column_caps.append((TWIN_CAPS[name], MOS_RIGHT + 1.4, y + 0.6 + tab_depth(1)))
    y += cap_height(side, 1) + 1.0
top_row = []
y = max(MOS_TOP, y) + 1.0 + 0.6 + tab_depth(len(TOP_ROW))
for name, x in cap_row(TOP_ROW, MOS_LEFT - 14.0):
    top_row.append((name, x, y))
TOP_ROW_TOP = y + max(CAPS[name][0] for name in TOP_ROW) + 1.6 + tab_depth(len(TOP_ROW))

divider.place(TOP_ROW_TOP + 1.0)
tall.place(divider.top_edge() + 0.5)
FIXED_Y = tall.base
ARRAY_TOP = FIXED_Y + 3 * PITCH + UNIT
BITS_ROW.place(ARRAY_TOP + 1.6 + tab_depth(2) + 1.5)
BITS_ROW.strip = MOS_RIGHT - 1.0
Y_EDGE = -1.5

# ---------------------------------------------------------------------------------------------
# Drawing

for row in MOS_ROWS:
    row.draw()
wells = []
for index, row in enumerate(MOS_ROWS):
    if row.kind != "pmos":
        continue
    if not (index and MOS_ROWS[index - 1].kind == "pmos"):
        wells.append([row.y_tie - 0.5, None])
    if row.closing:
        wells[-1][1] = row.next_tie + 1.5
        tie(row.tie[0], row.tie[1], row.next_tie, MOS_LEFT, MOS_RIGHT)
for low, high in wells:
    rect("nwell", MOS_LEFT - 0.6, low, MOS_RIGHT + 0.6, high)

divider.draw()
tall.draw()

for name, x, y in column_caps:
    cap(x, y, *CAPS[name], 1)
for name, x, y in top_row:
    cap(x, y, *CAPS[name], len(TOP_ROW))
cap(FIXED_X + FIXED - FIXED_CAP, FIXED_Y, FIXED_CAP, "node", "vss", spine=SPINE["node"][0])
island(NODE_ISLAND, FIXED_Y + 3 * PITCH, UNIT, "node", spine=SPINE["node"][1])
BITS_ROW.draw()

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
            rect("tm1", FIXED_X + FIXED - 2.0, uy + 2.5, ux + 0.5, uy + UNIT - 2.5)
    if r + 1 < len(ARRAY):
        rect("tm1", ARRAY_X + 2.5, uy + UNIT - 0.5, ARRAY_X + UNIT - 2.5, uy + PITCH + 0.5)
for net, (r, c) in HOOKED.items():
    offset = (UNIT - HALF) / 2 if net == "b0" else 0.0
    x, y = ARRAY_X + c * PITCH + offset, FIXED_Y + r * PITCH + offset
    HOOKS.append((net, x, x + 1.0, [y + 1.0 + 0.8 * k for k in range(5)], None))

# hooks: each takes the first of its levels whose Metal4 meets no other net's, nor runs beside a
# wire that it must keep away from
taken = []
for net, x0, x1, levels, spine in HOOKS:
    spine = spine or nearest(net, (x0 + x1) / 2)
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

# shields run as far as the spines beside them
for x in SPINE["vss"]:
    for other, spines in SPINE.items():
        for neighbour in spines:
            if other != "vss" and abs(neighbour - x) < 0.81 and SPAN[other, neighbour]:
                SPAN["vss", x] += [min(SPAN[other, neighbour]), max(SPAN[other, neighbour])]

# ports at the bottom edge
for net in PORTS:
    x = SPINE[net][0]
    SPAN[net, x].append(Y_EDGE + 0.19)
    top.shapes(ly.layer(30, 2)).insert(db.DBox(x - 0.19, Y_EDGE, x + 0.19, Y_EDGE + 0.6))
    top.shapes(ly.layer(30, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, Y_EDGE + 0.3))))
for (net, x), ys in SPAN.items():
    if ys:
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
