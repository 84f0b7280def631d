# Layout canvas with net-tagged shapes

import klayout.db as db

from whichfirst.layout.rules import LayoutError

# layers whose shapes carry nets and are checked for shorts
WIRING = ("GatPoly", "Metal1", "Metal2")


class Canvas:
    """The cell being drawn. Wiring shapes carry their net so that a short is found where it is drawn."""

    def __init__(self, cell, tech):
        self.cell = cell
        self.layers = {name: tuple(value) for name, value in tech["layers"].items()}
        self.layout = db.Layout()
        self.layout.dbu = tech["cell"]["dbu"]
        self.top = self.layout.create_cell(cell)
        self.nets = {layer: {} for layer in WIRING}

    def shapes(self, layer):
        number, datatype = self.layers[layer]
        return self.top.shapes(self.layout.layer(number, datatype))

    def insert(self, layer, box, net=None):
        if layer in WIRING:
            if net is None:
                raise LayoutError(f"{self.cell}: {layer} box {box} drawn without a net")
            self.nets[layer].setdefault(net, db.Region()).insert(box)
        self.shapes(layer).insert(box)

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.insert(layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net)

    def centred(self, layer, x, y, width, height, net=None):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2, net)

    def text(self, layer, name, x, y):
        self.shapes(layer).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def um(self, value):
        return f"{value * self.layout.dbu:.3f}"

    def check_shorts(self):
        """Shapes of two nets on one layer must neither overlap nor touch."""
        for layer, nets in self.nets.items():
            names = sorted(nets)
            grown = {net: nets[net].sized(1) for net in names}
            for k, first in enumerate(names):
                for second in names[k + 1:]:
                    touch = grown[first] & nets[second]
                    if not touch.is_empty():
                        where = touch.bbox()
                        raise LayoutError(
                            f"{self.cell}: {layer} of {first} and {second} meet at "
                            f"({self.um(where.left)}, {self.um(where.bottom)}) to "
                            f"({self.um(where.right)}, {self.um(where.top)}) um")
