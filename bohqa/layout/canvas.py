# ---------------------------------------------------------------------------
# canvas.py   Drawing on one klayout.db cell in nanometres
# ---------------------------------------------------------------------------

import klayout.db as db

GRID = 5


class Canvas:
    """One cell of a layout, with the kit's layers looked up by name."""

    def __init__(self, layout, kit, cell):
        self.layout = layout
        self.kit = kit
        self.cell = cell

    def rule(self, name):
        return round(self.kit.RULES[name] * 1000)

    def layer(self, name):
        number, datatype = self.kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box {left} {bottom} {right} {top}")
        if any(value % GRID for value in (left, bottom, right, top)):
            raise ValueError(f"{name} box {left} {bottom} {right} {top} is off the {GRID} nm grid")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def square(self, name, x, y, size):
        half = size // 2
        self.rect(name, x - half, y - half, x - half + size, y - half + size)

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(x, y)))


def snap(value, grid=GRID):
    """Round down onto the manufacturing grid."""
    return (int(value) // grid) * grid


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.DBU
    technology = getattr(kit, "PCELL_TECHNOLOGY", None)
    if technology:
        layout.technology_name = technology
    return layout
