# ------------------------------------------------------------------------------
# kit.py  IHP PCell library set-up and GDS output
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db                                                # noqa: E402
import sg13g2_pycell_lib                                               # noqa: E402,F401

DBU = 0.001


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


def write(layout, cell, path):
    """Write cell and its children to path as GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path
