# ------------------------------------------------------------------------------
# bank.py  Layout of the five-bit MIM tuning bank
# ------------------------------------------------------------------------------
import kit
from kit import db

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
STRIPS       = {4: (39.2, 39.2), 3: (39.2,), 2: (19.6,), 1: (9.8,), 0: (4.9,)}
FINGERS      = {4: 64, 3: 32, 2: 16, 1: 8, 0: 4}
FINGER_WIDTH = 2.0              # w / ng of every switch
FINGER_PITCH = 0.51             # nmos PCell finger pitch at l = 0.13 um
STRIP_HEIGHT = 5.7
FIXED_SIDE   = 27.1
MIM_INNER    = 4.6              # MIM edge nearest the axis
RAIL         = (15.5, 21.5)     # |x| of each tank rail, over the long strips
PATCH        = 2.9              # TopMetal2 over a plate out of the rail's reach
WEST         = -49.0
SPINES       = {"vss": -48.6, "vdd": -47.2, "en": -45.8}
SPINE_WIDTH  = 1.0
COLUMNS      = (-2.0, -0.7, 0.6)    # NAND bank input, NAND enable input, driver
PMOS_Y       = 2.3
NMOS_Y       = 4.1
TAP_Y        = 5.1
SWITCH_Y     = 6.75
RESISTOR_Y   = 3.91             # rhigh foot on the nand output line


# ------------------------------------------------------------------------------
# Bit logic, NAND of bit and enable and the gate driver
# ------------------------------------------------------------------------------
def draw_logic(drawing, layout, row_bottom, switch_bottom):
    bank, enable, driver = COLUMNS
    y = lambda value: row_bottom + value

    drawing.place(kit.device(layout, "pmos", w="0.6u", l="0.13u", ng=1), bank, y(PMOS_Y))      # xpa, nand pull-up
    drawing.place(kit.device(layout, "pmos", w="0.6u", l="0.13u", ng=1), enable, y(PMOS_Y))    # xpb, nand pull-up
    drawing.place(kit.device(layout, "pmos", w="1u", l="0.13u", ng=1), driver, y(PMOS_Y))      # xpg, gate driver
    drawing.place(kit.device(layout, "nmos", w="0.6u", l="0.13u", ng=1), bank, y(NMOS_Y))      # xna, nand stack
    drawing.place(kit.device(layout, "nmos", w="0.6u", l="0.13u", ng=1), enable, y(NMOS_Y))    # xnb, nand stack
    drawing.place(kit.device(layout, "nmos", w="0.5u", l="0.13u", ng=1), driver, y(NMOS_Y))    # xng, gate driver

    # supply, well and ties
    drawing.place(kit.device(layout, "ntap1", w="1u", l="1u"), 1.7, y(PMOS_Y))                 # NBL.a width
    drawing.place(kit.device(layout, "ptap1", w="4u", l="1u"), -2.3, y(TAP_Y))                 # logic and switch foot
    drawing.box("NWell", -2.35, y(1.9), 2.95, y(3.62))
    drawing.box("pSD", bank - 0.18, y(PMOS_Y - 0.3), driver + 0.99, y(PMOS_Y + 1.3))
    drawing.box("Metal1", -3.22, y(1.6), 2.62, y(2.0))
    drawing.box("Metal1", 1.78, y(1.6), 2.62, y(2.33))
    for x in (bank + 0.58, enable + 0.07, driver + 0.07):
        drawing.box("Metal1", x, y(2.0), x + 0.16, y(PMOS_Y))
    for x in (enable + 0.58, driver + 0.07):
        drawing.box("Metal1", x, y(NMOS_Y + 0.5), x + 0.16, y(TAP_Y + 0.03))

    # nand output and driver input
    drawing.box("Metal1", -3.75, y(3.5), 3.75, y(3.7))
    drawing.box("Metal1", bank + 0.07, y(2.9), bank + 0.23, y(3.5))
    drawing.box("Metal1", enable + 0.58, y(2.9), enable + 0.74, y(3.5))
    drawing.box("Metal1", bank + 0.07, y(3.7), bank + 0.23, y(NMOS_Y))
    drawing.box("GatPoly", driver + 0.34, y(3.3), driver + 0.47, y(NMOS_Y))
    drawing.box("GatPoly", driver + 0.255, y(3.45), driver + 0.555, y(3.75))
    drawing.box("Cont", driver + 0.325, y(3.52), driver + 0.485, y(3.68))

    # nand series node
    drawing.box("Metal1", bank + 0.58, y(4.3), enable + 0.23, y(4.5))

    # inputs from the west edge
    for column, bottom in ((bank, 0.3), (enable, 0.95)):
        drawing.box("GatPoly", column + 0.34, y(bottom), column + 0.47, y(NMOS_Y))
        drawing.box("GatPoly", column + 0.255, y(bottom), column + 0.555, y(bottom + 0.3))
        drawing.box("Cont", column + 0.325, y(bottom + 0.07), column + 0.485, y(bottom + 0.23))
        drawing.box("Metal1", column + 0.255, y(bottom), column + 0.555, y(bottom + 0.3))
        drawing.box("Via1", column + 0.31, y(bottom + 0.055), column + 0.5, y(bottom + 0.245))
        drawing.box("Metal2", WEST, y(bottom), column + 0.555, y(bottom + 0.3))

    # supplies to the west edge
    drawing.vias("Via1", -3.16, y(1.66), -2.44, y(1.94))
    drawing.box("Metal2", WEST, y(1.6), -2.4, y(2.0))
    drawing.vias("Via1", -2.0, y(TAP_Y + 0.1), -1.0, y(TAP_Y + 0.9))
    drawing.box("Metal2", WEST, y(TAP_Y + 0.05), -0.95, y(TAP_Y + 0.95))

    # driver output up to the switch gate
    for bottom in (2.655, 4.205):
        drawing.box("Metal1", driver + 0.555, y(bottom), driver + 0.765, y(bottom + 0.29))
        drawing.box("Via1", driver + 0.565, y(bottom + 0.05), driver + 0.755, y(bottom + 0.24))
    drawing.box("Metal2", driver + 0.555, y(2.655), driver + 0.765, switch_bottom - 0.2)
    drawing.box("Metal2", -0.15, switch_bottom - 0.4, driver + 0.765, switch_bottom - 0.2)

    return {"bank": (y(0.3), y(0.6)), "en": (y(0.95), y(1.25)), "vdd": (y(1.6), y(2.0)),
            "vss": (y(TAP_Y + 0.05), y(TAP_Y + 0.95))}


# ------------------------------------------------------------------------------
# Switch, bias resistors and MIM strips of one bit
# ------------------------------------------------------------------------------
def draw_switch_device(drawing, layout, fingers, switch_bottom, strip_height=STRIP_HEIGHT):
    """Switch with its strips on two buses and its gate contacted below; returns its height."""
    length = fingers * FINGER_PITCH + 0.3
    height = max(length, strip_height + 1.2)

    # fingers run along x so that every source and drain strip spans the axis
    switch = kit.device(layout, "nmos", w=f"{fingers * FINGER_WIDTH:g}u", l="0.13u", ng=fingers)  # on resistance of the bit
    drawing.place(switch, FINGER_WIDTH / 2, switch_bottom, rotation=90)

    # the PCell leaves its strips unstrapped, so each one runs out to its bus
    for strip in range(fingers + 1):
        bottom = switch_bottom + 0.07 + strip * FINGER_PITCH
        x0, x1 = (-1.75, -0.9) if strip % 2 == 0 else (0.9, 1.75)
        drawing.box("Metal1", x0, bottom, x1, bottom + 0.16)

    # gate bars on both sides, contacted below the first finger
    last_finger = switch_bottom + 0.34 + (fingers - 1) * FINGER_PITCH + 0.13
    for x0, x1 in ((-1.48, -1.18), (1.18, 1.48)):
        drawing.box("GatPoly", x0, switch_bottom - 0.45, x1, last_finger)
    drawing.box("GatPoly", -1.48, switch_bottom - 0.45, 1.48, switch_bottom - 0.15)
    drawing.box("Cont", -0.08, switch_bottom - 0.38, 0.08, switch_bottom - 0.22)
    drawing.box("Metal1", -0.15, switch_bottom - 0.45, 0.15, switch_bottom - 0.15)
    drawing.box("Via1", -0.095, switch_bottom - 0.395, 0.095, switch_bottom - 0.205)

    # switch nodes, one bus a side, up to the bottom plates
    drawing.pair("Metal1", -2.7, switch_bottom, -1.7, switch_bottom + height)
    for x0, x1 in ((-2.7, -1.7), (1.7, 2.7)):
        drawing.stack(x0, switch_bottom + 0.1, x1, switch_bottom + height)
    return height


def draw_bias_resistors(drawing, layout, switch_bottom):
    """Bias resistors beside the buses, nand output at the foot and switch node at the head."""
    foot = switch_bottom - SWITCH_Y + RESISTOR_Y
    for x in (-3.9, 3.4):
        drawing.place(kit.device(layout, "rhigh", w="0.5u", l="8u"), x, foot)                  # 24 kohm off-state bias
    drawing.pair("Metal1", -3.88, foot + 8.15, -2.7, foot + 8.41)


def draw_switch(drawing, layout, bit, switch_bottom):
    height = draw_switch_device(drawing, layout, FINGERS[bit], switch_bottom)

    # bottom plates on the switch node
    rows = STRIPS[bit]
    centres = [height / 2] if len(rows) == 1 else [height / 4, 3 * height / 4]
    feet = [round(switch_bottom + centre - STRIP_HEIGHT / 2, 3) for centre in centres]
    for foot in feet:
        drawing.pair("Metal5", -MIM_INNER + 0.5, foot - 0.5, -1.7, foot + STRIP_HEIGHT + 0.5)
    draw_bias_resistors(drawing, layout, switch_bottom)

    # MIM strips, the bottom plate on the switch node and the top plate to the rail
    for width, bottom in zip(rows, feet):
        for side in (-1, 1):
            x = -MIM_INNER - width if side < 0 else MIM_INNER
            capacitor = drawing.place(kit.device(layout, "cmim", w=f"{width:g}u", l=f"{STRIP_HEIGHT:g}u"), x, bottom)  # binary step of the bit
            draw_top_plate(drawing, layout, capacitor, x, bottom, side)
    return height


def draw_top_plate(drawing, layout, capacitor, x, y, side):
    plate = capacitor.dbbox_per_layer(kit.layer(layout, "TopMetal1")).moved(db.DVector(x, y))
    inner, outer = sorted((abs(plate.left), abs(plate.right)))
    connect_plate(drawing, side, inner, outer, plate.bottom, plate.top)


def connect_plate(drawing, side, inner, outer, bottom, top):
    """TopMetal2 and TopVia2 from a top plate, given by its distances from the axis, to its rail."""
    start = min(outer, RAIL[1])
    stop  = min(RAIL[0], max(inner, outer - PATCH))
    near, far = sorted((side * stop, side * max(start, RAIL[0])))
    drawing.box("TopMetal2", near, bottom, far, top)
    near, far = sorted((side * (stop + 0.5), side * (start - 0.5)))
    drawing.vias("TopVia2", near, bottom + 0.5, far, top - 0.5)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("bank")
    drawing = kit.Drawing(layout, cell)
    pins = {}
    lines = {"vss": [], "vdd": [], "en": []}

    # bits from the smallest up
    row_bottom = 0.0
    for bit in (0, 1, 2, 3, 4):
        switch_bottom = row_bottom + SWITCH_Y
        wires = draw_logic(drawing, layout, row_bottom, switch_bottom)
        row_bottom = switch_bottom + draw_switch(drawing, layout, bit, switch_bottom) + 0.3
        for net in lines:
            lines[net].append(wires[net])
        nets = ("bank", "en", "vdd", "vss") if bit == 0 else ("bank",)
        for net in nets:
            pins[f"bank{bit}" if net == "bank" else net] = ("Metal2", db.DBox(WEST, wires[net][0], WEST + 1.0, wires[net][1]))

    # substrate tie over the long switch of bit 4
    tie = row_bottom
    drawing.place(kit.device(layout, "ptap1", w="2u", l="1u"), -1.0, tie)                        # LU.b reach of the bit 4 switch
    drawing.vias("Via1", -0.7, tie + 0.15, 0.7, tie + 0.85)
    drawing.box("Metal2", WEST, tie + 0.1, 0.75, tie + 0.9)
    lines["vss"].append((tie + 0.1, tie + 0.9))

    # fixed capacitor on the axis, top plate to TP and bottom plate to TN
    fixed_bottom = tie + 1.9
    fixed = drawing.place(kit.device(layout, "cmim", w=f"{FIXED_SIDE:g}u", l=f"{FIXED_SIDE:g}u"), -FIXED_SIDE / 2, fixed_bottom)  # 1.11 pF, top of the range
    plate = fixed.dbbox_per_layer(kit.layer(layout, "TopMetal1")).moved(db.DVector(-FIXED_SIDE / 2, fixed_bottom))
    connect_plate(drawing, -1, 0.0, plate.right, fixed_bottom + FIXED_SIDE / 2 - 3.0, fixed_bottom + FIXED_SIDE / 2 + 3.0)
    edge = max(plate.right + 1.7, RAIL[0])
    drawing.box("Metal5", FIXED_SIDE / 2 + 0.5, fixed_bottom - 0.6, edge + 2.2, fixed_bottom + FIXED_SIDE + 0.6)
    drawing.box("TopMetal1", edge, fixed_bottom - 0.6, edge + 2.2, fixed_bottom + FIXED_SIDE + 0.6)
    drawing.vias("TopVia1", edge + 0.42, fixed_bottom - 0.18, edge + 1.78, fixed_bottom + FIXED_SIDE + 0.18)
    drawing.vias("TopVia2", edge + 0.5, fixed_bottom - 0.1, edge + 1.7, fixed_bottom + FIXED_SIDE + 0.1)
    top = fixed_bottom + FIXED_SIDE + 1.2

    # tank rails, full height
    pins["tp"] = ("TopMetal2", db.DBox(-RAIL[1], 0.0, -RAIL[0], top))
    pins["tn"] = ("TopMetal2", db.DBox(RAIL[0], 0.0, RAIL[1], top))
    for name, box in (pins["tp"], pins["tn"]):
        drawing.box(name, box.left, box.bottom, box.right, box.top)

    # enable and supply spines at the west edge
    for net, x in SPINES.items():
        drawing.box("Metal3", x, lines[net][0][0], x + SPINE_WIDTH, lines[net][-1][1])
        for bottom, top_edge in lines[net]:
            drawing.vias("Via2", x + 0.06, bottom + 0.055, x + SPINE_WIDTH - 0.06, top_edge - 0.055)

    for net, (name, box) in pins.items():
        drawing.label(name, net, box)
    return cell, pins


if __name__ == "__main__":
    kit.build(draw, "bank")
