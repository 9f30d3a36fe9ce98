# ------------------------------------------------------------------------------
# core.py  Drawn resonator core, three blocks and their wiring
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit                                                             # noqa: E402
from kit import db                                                     # noqa: E402
import bank                                                            # noqa: E402
import qdac                                                            # noqa: E402
import resonator                                                       # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# qdac at the bottom, the pair above it, the bank on top under the transformer
PAIR_GAP     = 1.0              # qdac top to pair bottom, TAIL strap in Metal4
BANK_GAP     = 5.0              # pair top to bank bottom, room for the TP/TN stacks
VSS_STRAP    = (-54.7, -52.0)   # Metal3, west of the bank's spines
VDD_STRAP    = (-56.0, -55.0)   # Metal4
VSS_BAR      = (-7.0, -2.2)     # Metal2 under the qdac's pins, the tail's 8.4 mA
VDD_BAR      = (-5.0, -4.2)     # Metal4 under the qdac's pins
TANK_STACK   = 3.0              # side of the Metal2 to TopMetal2 stacks for TP and TN


def placed(pins, dy):
    """Pins of a block moved up by dy."""
    return {net: (name, box.moved(db.DVector(0, dy))) for net, (name, box) in pins.items()}


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("core")
    drawing = kit.Drawing(layout, cell)
    ports = {}

    # blocks, stacked on the axis
    qdac_cell, qdac_pins = qdac.draw(layout)
    qdac_dy = -qdac_cell.dbbox().bottom
    drawing.place(qdac_cell, 0, qdac_dy)
    qdac_pins = placed(qdac_pins, qdac_dy)

    pair_cell, pair_pins = resonator.draw(layout)
    pair_dy = qdac_cell.dbbox().height() + PAIR_GAP - pair_cell.dbbox().bottom
    drawing.place(pair_cell, 0, pair_dy)
    pair_pins = placed(pair_pins, pair_dy)

    bank_cell, bank_pins = bank.draw(layout)
    bank_dy = pair_dy + pair_cell.dbbox().top + BANK_GAP - bank_cell.dbbox().bottom
    drawing.place(bank_cell, 0, bank_dy)
    bank_pins = placed(bank_pins, bank_dy)

    # TAIL strap, qdac to pair, as wide as both ends together
    lower, upper = qdac_pins["tail"][1], pair_pins["tail"][1]
    drawing.box("Metal4", min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)

    # TP and TN stacks
    for net in ("tp", "tn"):
        pin, rail = pair_pins[net][1], bank_pins[net][1]
        stack_y = pin.top + (BANK_GAP - TANK_STACK) / 2
        inner = rail.left if net == "tn" else rail.right - TANK_STACK
        drawing.box("Metal2", pin.left, pin.bottom, pin.right, stack_y + TANK_STACK)
        drawing.box("Metal2", min(pin.left, inner), stack_y, max(pin.right, inner + TANK_STACK),
                    stack_y + TANK_STACK)
        drawing.stack(inner, stack_y, inner + TANK_STACK, stack_y + TANK_STACK, "Metal2", "TopMetal2")
        drawing.box("TopMetal2", rail.left, stack_y, rail.right, rail.bottom + 1.0)
        ports[net] = ("TopMetal2", db.DBox(rail.left, rail.top - 2.0, rail.right, rail.top))

    # VSS strap from all blocks
    strap_top = bank_pins["vss"][1].top
    drawing.box("Metal3", VSS_STRAP[0], VSS_BAR[0], VSS_STRAP[1], strap_top)
    qdac_vss = qdac_pins["vss"][1]
    drawing.box("Metal3", qdac_vss.left, VSS_BAR[0], qdac_vss.right, qdac_vss.top)
    drawing.box("Metal2", VSS_STRAP[0], VSS_BAR[0], qdac_vss.right, VSS_BAR[1])
    drawing.vias("Via2", qdac_vss.left + 0.06, VSS_BAR[0] + 0.06, qdac_vss.right - 0.06, VSS_BAR[1] - 0.06)
    drawing.vias("Via2", VSS_STRAP[0] + 0.06, VSS_BAR[0] + 0.06, VSS_STRAP[1] - 0.06, VSS_BAR[1] - 0.06)
    pair_vss = pair_pins["vss"][1]
    drawing.box("Metal1", VSS_STRAP[0], pair_vss.bottom, pair_vss.right, pair_vss.top)
    drawing.stack(VSS_STRAP[0], pair_vss.bottom, VSS_STRAP[1], pair_vss.top, "Metal1", "Metal3")
    bank_vss = bank_pins["vss"][1]
    drawing.box("Metal2", VSS_STRAP[0], bank_vss.bottom, bank_vss.right, bank_vss.top)
    drawing.vias("Via2", VSS_STRAP[0] + 0.06, bank_vss.bottom + 0.06, VSS_STRAP[1] - 0.06, bank_vss.top - 0.06)
    ports["vss"] = ("Metal2", db.DBox(VSS_STRAP[0], VSS_BAR[0], VSS_STRAP[1], VSS_BAR[1]))

    # VDD strap, qdac to bank
    qdac_vdd, bank_vdd = qdac_pins["vdd"][1], bank_pins["vdd"][1]
    drawing.box("Metal4", qdac_vdd.left, VDD_BAR[0], qdac_vdd.right, qdac_vdd.top)
    drawing.box("Metal4", VDD_STRAP[0], VDD_BAR[0], qdac_vdd.right, VDD_BAR[1])
    drawing.box("Metal4", VDD_STRAP[0], VDD_BAR[0], VDD_STRAP[1], bank_vdd.top)
    drawing.box("Metal2", VDD_STRAP[0], bank_vdd.bottom, bank_vdd.right, bank_vdd.top)
    drawing.stack(VDD_STRAP[0], bank_vdd.bottom, VDD_STRAP[1], bank_vdd.top, "Metal2", "Metal4")
    ports["vdd"] = ("Metal4", db.DBox(VDD_STRAP[0], VDD_BAR[0], VDD_STRAP[1], VDD_BAR[0] + 1.0))

    # code and bias inputs
    for net in ("qcode4", "qcode3", "qcode2", "qcode1", "qcode0", "qon", "vbn"):
        ports[net] = qdac_pins[net]
    for net in ("bank4", "bank3", "bank2", "bank1", "bank0", "en"):
        ports[net] = bank_pins[net]

    for net, (name, box) in ports.items():
        drawing.label(name, net, box)
    return cell


if __name__ == "__main__":
    kit.build(draw, "core")
