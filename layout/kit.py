# ------------------------------------------------------------------------------
# kit.py  IHP PCell library, drawing helpers and GDS output
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db                                                # noqa: E402
import sg13g2_pycell_lib                                               # noqa: E402,F401

DBU = 0.001

# cut size and space
VIAS = {"Cont":    (0.16, 0.18),
        "Via1":    (0.19, 0.29),
        "Via2":    (0.19, 0.29),
        "Via3":    (0.19, 0.29),
        "Via4":    (0.19, 0.29),
        "TopVia1": (0.42, 0.42),
        "TopVia2": (0.9,  1.06)}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
CUT_MARGIN = {"TopVia1": 0.45, "TopVia2": 0.55}     # metal around each cut array, else 0.06

TIE_PITCH     = 0.34            # contact pitch along a tie row
TIE_ENCLOSURE = 0.07            # Activ beyond the end contacts
TIE_IMPLANT   = 0.03            # pSD beyond the tie's Activ


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------
def new_layout():
    """An empty layout on the kit's technology, 1 nm database unit."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    return layout


def device(layout, name, **parameters):
    """One PCell of the SG13_dev library, sizes given as strings such as '2u'.

    Counts stay integers, because via_stack compares its row and column counts
    as numbers and fails on strings.
    """
    values = {key: value if isinstance(value, int) else str(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def layer(layout, name, purpose=0):
    """Layer index by the kit's layer name and datatype (0 drawing, 2 pin)."""
    numbers = {"Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14,
               "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49,
               "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
               "TopVia2": 133, "TopMetal2": 134, "MIM": 36, "Vmim": 129, "TEXT": 63}
    return layout.layer(numbers[name], purpose)


def build(draw, name):
    """Draw one cell into a new layout and write it to the folder given on the command line."""
    layout = new_layout()
    drawn = draw(layout)
    cell = drawn[0] if isinstance(drawn, tuple) else drawn
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    print(write(layout, cell, folder / f"{name}.gds"))
    print(f"size {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def write(layout, cell, path):
    """Write cell and its children to path as GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def middle(span):
    """Centre of a (bottom, top) or (left, right) pair."""
    return (span[0] + span[1]) / 2


class Drawing:
    """Shapes and instances in one cell, coordinates in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell
        self.pins   = {}

    def box(self, name, x0, y0, x1, y1, purpose=0):
        self.cell.shapes(layer(self.layout, name, purpose)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pair(self, name, x0, y0, x1, y1):
        """A box left of the axis and its mirror image."""
        self.box(name, x0, y0, x1, y1)
        self.box(name, -x0, y0, -x1, y1)

    def via(self, name, x, y):
        """One cut centred on x, y."""
        half = VIAS[name][0] / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def vias(self, name, x0, y0, x1, y1):
        """Centred array of cuts filling the box."""
        size, space = VIAS[name]
        columns = int((x1 - x0 + space) / (size + space) + 1e-6)
        rows    = int((y1 - y0 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in {x0, y0, x1, y1}")
        left   = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * (size + space), 3)
                y = round(bottom + row * (size + space), 3)
                self.box(name, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, bottom="Metal1", top="Metal5"):
        """Metals and vias between two layers of the Metal1 to TopMetal2 stack."""
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for name in layers:
            if name in VIAS:
                margin = CUT_MARGIN.get(name, 0.06)
                self.vias(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
            else:
                self.box(name, x0, y0, x1, y1)

    def tie(self, x0, y0, x1, y1, implant=True):
        """Tie row of Activ with one line of contacts, pSD for a substrate tie."""
        self.box("Activ", x0, y0, x1, y1)
        if implant:
            self.box("pSD", x0 - TIE_IMPLANT, y0 - TIE_IMPLANT, x1 + TIE_IMPLANT, y1 + TIE_IMPLANT)
        size, space = VIAS["Cont"]
        count = int((x1 - x0 - 2 * TIE_ENCLOSURE + space) / TIE_PITCH)

        # first contact on the 5 nm grid
        first = round(((x0 + x1) / 2 - (count * TIE_PITCH - space) / 2) / 0.005) * 0.005
        centre = middle((y0, y1))
        for index in range(count):
            x = first + TIE_PITCH * index
            self.box("Cont", x, centre - size / 2, x + size, centre + size / 2)

    def place(self, device, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(device.cell_index(),
                                           db.DCplxTrans(1, rotation, False, db.DVector(x, y))))
        return device

    def label(self, name, text, box, purpose=2):
        """Pin box of a port, its text on the pin or the drawing purpose."""
        self.box(name, box.left, box.bottom, box.right, box.top, purpose=2)
        self.cell.shapes(layer(self.layout, name, purpose)).insert(db.DText(text, box.center().x, box.center().y))

    def pin(self, name, text, x0, y0, x1, y1):
        """Drawn port kept in pins under its lower-case name, text on the drawing purpose."""
        box = db.DBox(x0, y0, x1, y1)
        self.pins[text.lower()] = (name, box)
        self.box(name, x0, y0, x1, y1)
        self.label(name, text, box, purpose=0)
