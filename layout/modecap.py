# ------------------------------------------------------------------------------
# modecap.py  Layout of the wideband-mode MIM pair (cells/modecap.spice)
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit                                                             # noqa: E402
from kit import db                                                     # noqa: E402
import bank                                                            # noqa: E402
from bank import COLUMNS, MIM_INNER, RAIL                              # noqa: E402
from bank import NMOS_Y, PMOS_Y, SWITCH_Y, TAP_Y                       # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One bank bit with the select logic at y = 0, the switch above it and the
# slow gate resistor in four rows below it. TP and TN leave at the north edge.
FINGERS       = 16
STRIP_WIDTH   = 19.6
STRIP_HEIGHT  = 4.35
WEST          = -27.0
SLOW_LENGTH   = 20.0            # four segments in series
SLOW_EAST     = 1.1             # east end of every segment body
SLOW_ROWS     = (-1.8, -3.8, -5.8, -7.8)
RAIL_TOP      = 0.3             # rails beyond the switch's top
PORT_LENGTH   = 2.0


# ------------------------------------------------------------------------------
# Select logic, NAND of MODE and EN and the gate driver
# ------------------------------------------------------------------------------
def draw_logic(drawing, layout):
    mode, enable, driver = COLUMNS

    drawing.place(kit.device(layout, "pmos", w="0.6u", l="0.13u", ng=1), mode, PMOS_Y)      # xpa, nand pull-up
    drawing.place(kit.device(layout, "pmos", w="0.6u", l="0.13u", ng=1), enable, PMOS_Y)    # xpb, nand pull-up
    drawing.place(kit.device(layout, "pmos", w="1u", l="0.13u", ng=1), driver, PMOS_Y)      # xpg, gate driver
    drawing.place(kit.device(layout, "nmos", w="0.6u", l="0.13u", ng=1), mode, NMOS_Y)      # xna, nand stack
    drawing.place(kit.device(layout, "nmos", w="0.6u", l="0.13u", ng=1), enable, NMOS_Y)    # xnb, nand stack
    drawing.place(kit.device(layout, "nmos", w="0.5u", l="0.13u", ng=1), driver, NMOS_Y)    # xng, gate driver

    # supply, well and ties
    drawing.place(kit.device(layout, "ntap1", w="1u", l="1u"), 1.7, PMOS_Y)                 # NBL.a width
    drawing.place(kit.device(layout, "ptap1", w="4u", l="1u"), -2.3, TAP_Y)                 # logic and switch foot
    drawing.box("NWell", -2.35, 1.9, 2.95, 3.62)
    drawing.box("pSD", mode - 0.18, PMOS_Y - 0.3, driver + 0.99, PMOS_Y + 1.3)
    drawing.box("Metal1", -3.22, 1.6, 2.62, 2.0)
    drawing.box("Metal1", 1.78, 1.6, 2.62, 2.33)
    for x in (mode + 0.58, enable + 0.07, driver + 0.07):
        drawing.box("Metal1", x, 2.0, x + 0.16, PMOS_Y)
    for x in (enable + 0.58, driver + 0.07):
        drawing.box("Metal1", x, NMOS_Y + 0.5, x + 0.16, TAP_Y + 0.03)

    # nand output and driver input
    drawing.box("Metal1", -3.75, 3.5, 3.75, 3.7)
    drawing.box("Metal1", mode + 0.07, 2.9, mode + 0.23, 3.5)
    drawing.box("Metal1", enable + 0.58, 2.9, enable + 0.74, 3.5)
    drawing.box("Metal1", mode + 0.07, 3.7, mode + 0.23, NMOS_Y)
    drawing.box("GatPoly", driver + 0.34, 3.3, driver + 0.47, NMOS_Y)
    drawing.box("GatPoly", driver + 0.255, 3.45, driver + 0.555, 3.75)
    drawing.box("Cont", driver + 0.325, 3.52, driver + 0.485, 3.68)

    # nand series node
    drawing.box("Metal1", mode + 0.58, 4.3, enable + 0.23, 4.5)

    # inputs from the west edge
    for column, bottom in ((mode, 0.3), (enable, 0.95)):
        drawing.box("GatPoly", column + 0.34, bottom, column + 0.47, NMOS_Y)
        drawing.box("GatPoly", column + 0.255, bottom, column + 0.555, bottom + 0.3)
        drawing.box("Cont", column + 0.325, bottom + 0.07, column + 0.485, bottom + 0.23)
        drawing.box("Metal1", column + 0.255, bottom, column + 0.555, bottom + 0.3)
        drawing.box("Via1", column + 0.31, bottom + 0.055, column + 0.5, bottom + 0.245)
        drawing.box("Metal2", WEST, bottom, column + 0.555, bottom + 0.3)

    # supplies to the west edge
    drawing.vias("Via1", -3.16, 1.66, -2.44, 1.94)
    drawing.box("Metal2", WEST, 1.6, -2.4, 2.0)
    drawing.vias("Via1", -2.0, TAP_Y + 0.1, -1.0, TAP_Y + 0.9)
    drawing.box("Metal2", WEST, TAP_Y + 0.05, -0.95, TAP_Y + 0.95)

    # driver output down to the slow resistor
    for bottom in (2.655, 4.205):
        drawing.box("Metal1", driver + 0.555, bottom, driver + 0.765, bottom + 0.29)
        drawing.box("Via1", driver + 0.565, bottom + 0.05, driver + 0.755, bottom + 0.24)
    drawing.box("Metal2", driver + 0.555, SLOW_ROWS[0] - 0.05, driver + 0.765, 4.495)

    return {"mode": (0.3, 0.6), "en": (0.95, 1.25), "vdd": (1.6, 2.0), "vss": (TAP_Y + 0.05, TAP_Y + 0.95)}


# ------------------------------------------------------------------------------
# Slow gate resistor, driver output to the switch gate
# ------------------------------------------------------------------------------
def draw_slow_resistor(drawing, layout, switch_bottom):
    driver = COLUMNS[2]

    # segments along x, joined at alternate ends into one path
    heads = SLOW_ROWS
    for row in heads:
        drawing.place(kit.device(layout, "rhigh", w="0.5u", l=f"{SLOW_LENGTH:g}u"), SLOW_EAST, row,
                      rotation=90)                                                      # a quarter of 260 kohm
    west = SLOW_EAST - SLOW_LENGTH - 0.41
    for first, second in ((0, 1), (2, 3)):
        drawing.box("Metal1", west, heads[second] + 0.02, west + 0.26, heads[first] + 0.48)
    drawing.box("Metal1", SLOW_EAST + 0.15, heads[2] + 0.02, SLOW_EAST + 0.41, heads[1] + 0.48)

    # first segment from the driver output
    drawing.box("Metal1", SLOW_EAST - 0.1, heads[0] - 0.05, SLOW_EAST + 0.6, heads[0] + 0.55)
    x = driver + 0.66
    drawing.box("Via1", x - 0.095, heads[0] + 0.155, x + 0.095, heads[0] + 0.345)

    # last segment up to the gate contact on Metal3
    last = heads[3]
    drawing.box("Metal1", SLOW_EAST - 0.1, last - 0.05, SLOW_EAST + 0.6, last + 0.55)
    drawing.box("Via1", SLOW_EAST + 0.155, last + 0.155, SLOW_EAST + 0.345, last + 0.345)
    drawing.box("Metal2", -0.15, last + 0.05, SLOW_EAST + 0.6, last + 0.45)
    drawing.box("Via2", -0.095, last + 0.155, 0.095, last + 0.345)
    drawing.box("Metal3", -0.15, last + 0.05, 0.15, switch_bottom - 0.15)
    drawing.box("Metal2", -0.15, switch_bottom - 0.65, 0.15, switch_bottom - 0.15)              # M2.d area
    drawing.box("Via2", -0.095, switch_bottom - 0.395, 0.095, switch_bottom - 0.205)


# ------------------------------------------------------------------------------
# Switch, bias resistors and MIM strips
# ------------------------------------------------------------------------------
def draw_switch(drawing, layout, switch_bottom):
    height = bank.draw_switch_device(drawing, layout, FINGERS, switch_bottom, STRIP_HEIGHT)     # 22 ohm on

    # bottom plates on the switch node
    foot = round(switch_bottom + height / 2 - STRIP_HEIGHT / 2, 3)
    drawing.pair("Metal5", -MIM_INNER + 0.5, foot - 0.5, -1.7, foot + STRIP_HEIGHT + 0.5)
    bank.draw_bias_resistors(drawing, layout, switch_bottom)

    # MIM strips, the bottom plate on the switch node and the top plate to the rail
    for side in (-1, 1):
        x = -MIM_INNER - STRIP_WIDTH if side < 0 else MIM_INNER
        strip = kit.device(layout, "cmim", w=f"{STRIP_WIDTH:g}u", l=f"{STRIP_HEIGHT:g}u")   # 130 fF, centres the notch span
        drawing.place(strip, x, foot)
        bank.draw_top_plate(drawing, layout, strip, x, foot, side)
    return height, foot


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("modecap")
    drawing = kit.Drawing(layout, cell)

    switch_bottom = SWITCH_Y
    lines = draw_logic(drawing, layout)
    draw_slow_resistor(drawing, layout, switch_bottom)
    height, foot = draw_switch(drawing, layout, switch_bottom)

    # tank rails from the strips to the north edge
    top = switch_bottom + height + RAIL_TOP
    pins = {"tp": ("TopMetal2", db.DBox(-RAIL[1], top - PORT_LENGTH, -RAIL[0], top)),
            "tn": ("TopMetal2", db.DBox(RAIL[0], top - PORT_LENGTH, RAIL[1], top))}
    drawing.box("TopMetal2", -RAIL[1], foot, -RAIL[0], top)
    drawing.box("TopMetal2", RAIL[0], foot, RAIL[1], top)

    # select and supply ports at the west edge
    for net, (bottom, top_edge) in lines.items():
        pins[net] = ("Metal2", db.DBox(WEST, bottom, WEST + 1.0, top_edge))

    for net, (name, box) in pins.items():
        drawing.label(name, net, box)
    return cell, pins


if __name__ == "__main__":
    kit.build(draw, "modecap")
