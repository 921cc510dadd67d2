import klayout.db as db

from swathbank import rules


class Canvas:
    """A cell to draw into, in um, on the kit's named layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    @classmethod
    def new(cls, name):
        layout = db.Layout()
        layout.dbu = rules.DBU
        return cls(layout, layout.create_cell(name))

    def layer(self, name):
        return rules.layer(self.layout, name)

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = db.DBox(rules.snap(left), rules.snap(bottom), rules.snap(right), rules.snap(top))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {name} box {shape}")
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, rules.snap(x), rules.snap(y)))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Drawn metal, its pin shape and the label at its centre."""
        shape = self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.label(metal + "_label", text, shape.center().x, shape.center().y)
        return shape

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def write(self, path):
        self.layout.write(str(path))
