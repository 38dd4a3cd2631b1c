"""Drawing steps that the leaves' layout scripts share: the kit's layers, shapes on them, via
stacks and the kit's PCells."""
import klayout.db as db

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
              m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
              m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
METAL = [None, "m1", "m2", "m3", "m4", "m5", "tm1"]


def um(value):
    return f"{round(value, 4):g}u"


def grid(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One top cell of the kit's technology, with its layers made in the order given."""

    def __init__(self, name, layers=LAYERS):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*pair) for layer, pair in layers.items()}
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, 0.38)
        for level in range(low, high):
            self.square(f"v{level}", x, y, 0.19)

    def place(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(db.DCellInstArray(self.pcells[key].cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
