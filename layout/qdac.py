# ------------------------------------------------------------------------------
# qdac.py  Layout of the PTAT tail current DAC (cells/qdac.spice)
# ------------------------------------------------------------------------------
import itertools

import kit
from kit import middle

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
BITS           = ["fix", "4", "3", "2", "1", "0"]                       # track order in a channel
SWITCH_ORDER   = ["4", "fix", "3", "2", "1", "0"]                       # left to right
FINGERS        = {"fix": 25, "4": 48, "3": 24, "2": 12, "1": 6, "0": 3}
SWITCH_FINGERS = {"fix": 16, "4": 30, "3": 15, "2": 8,  "1": 4, "0": 2}
INPUTS         = {"fix": "QON", "4": "QCODE4", "3": "QCODE3", "2": "QCODE2", "1": "QCODE1", "0": "QCODE0"}

# stage 1 pmos, stage 1 nmos, stage 2 pmos, stage 2 nmos, each (w, ng)
DRIVERS = {
    "fix": (("3u",   2), ("1.5u", 1), ("16u",  8), ("8u",   4)),
    "4":   (("4u",   2), ("2u",   1), ("30u", 15), ("14u",  7)),
    "3":   (("3u",   2), ("1.5u", 1), ("14u",  7), ("7u",   4)),
    "2":   (("2u",   1), ("1u",   1), ("7.6u", 4), ("3.8u", 2)),
    "1":   (("1.4u", 1), ("0.7u", 1), ("3.8u", 2), ("1.9u", 1)),
    "0":   (("1u",   1), ("0.5u", 1), ("2u",   1), ("1u",   1)),
}

ROWS          = 5               # inner array, plus a dummy column at each end
COLUMNS       = 25
UNIT_PITCH    = 1.39            # 1.18 um PCell and a 0.21 um diffusion gap
ROW_PITCH     = 7.4
TRACK_START   = 2.45            # first bit track above its row
TRACK_SPACE   = 0.26
CONTACT_PITCH = 0.51            # at l = 0.13 um
UNIT_CURRENT  = 8.43e-3 / 118   # a unit at code 31 and fast, for the metal widths

# Bit 4 carries up to 13 units' current along one row's track, 0.93 mA,
# past the 0.6 mA of a narrow Metal2 line, so its track is 0.5 um.
TRACK_WIDTH   = {"fix": 0.26, "4": 0.50, "3": 0.26, "2": 0.26, "1": 0.26, "0": 0.26}
TRACK_OFFSET  = {bit: sum(TRACK_WIDTH[lower] + TRACK_SPACE for lower in BITS[:index])
                 for index, bit in enumerate(BITS)}
TRACK_TOP     = TRACK_START + TRACK_OFFSET[BITS[-1]] + TRACK_WIDTH[BITS[-1]]

# bit risers, half widths for each bit's current and its cuts at 0.4 mA
RISER_HALF    = {"fix": 0.75, "4": 1.20, "3": 0.75, "2": 0.45, "1": 0.15, "0": 0.15}

SWITCH_Y = (ROWS - 1) * ROW_PITCH + TRACK_TOP + 0.8 + 1.3
DRIVER_Y = SWITCH_Y + 4.5
PMOS_Y   = DRIVER_Y + 3.3
TOP_Y    = DRIVER_Y + 6.4
BOTTOM_Y = -1.6
VBN_X    = -23.6
VSS_X    = 24.5
VSS_RISER = (VSS_X - 0.3, VSS_X + 4.2)               # Metal3, the whole tail's 8.4 mA
VSS_RAIL  = (-1.44, -0.78)                            # Metal2 over each row's VSS rail
VDD_X    = -24.5

SOURCE_TRACK = (SWITCH_Y - 1.6, SWITCH_Y - 0.6)     # half of bit 4 each side of its riser
DRAIN_CUTS   = (SWITCH_Y + 0.4, SWITCH_Y + 1.6)     # over the diffusion
GATE_TRACK   = (SWITCH_Y + 2.75, SWITCH_Y + 3.15)

# The bus carries up to 4.4 mA on one side of the strap at code 31 and fast,
# so it runs in Metal2 and Metal3 together, 2.25 um each at 2 mA/um.
TAIL_BUS     = (SWITCH_Y + 0.2, SWITCH_Y + 2.45)
BUS_CUTS     = 1.0              # pitch of the Metal2 to Metal3 cut columns
STRAP_HALF   = 2.5              # Metal4 strap, 8.4 mA in all
ARRAY_PITCH  = 0.48             # 0.19 um cuts at the 0.29 um array space


def track_bottom(row_y, bit):
    return row_y + TRACK_START + TRACK_OFFSET[bit]


def cut_columns(centre, half):
    """Centres of a row of 0.19 um cuts across a strip of the given half width."""
    count = max(1, int((2 * half - 0.31) / ARRAY_PITCH) + 1)
    return [centre + ARRAY_PITCH * (column - (count - 1) / 2) for column in range(count)]


# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------
def assign_cells():
    """Bit of each inner cell (row, column), None for a spare.

    Every bit but fix and bit 0 is a set of point-symmetric pairs about the
    centre cell. Fix takes 11 pairs and a zero-sum triple, bit 0 takes the
    triple's mirror image, so every bit's centroid is the array's centre exactly.
    """
    cells = {}
    centre_row, centre_column = ROWS // 2, COLUMNS // 2

    # spares, dummies like the end columns
    for row, column in [(0, 0), (2, 0), (4, 0)]:
        cells[(row, column)] = None
        cells[(ROWS - 1 - row, COLUMNS - 1 - column)] = None
    cells[(centre_row, centre_column)] = None

    # zero-sum triple
    for row, column in [(0, 2), (1, -1), (-1, -1)]:
        cells[(centre_row + row, centre_column + column)] = "fix"
        cells[(centre_row - row, centre_column - column)] = "0"

    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) in cells:
                continue
            mate = (ROWS - 1 - row, COLUMNS - 1 - column)
            if (row, column) < mate:
                pairs.append(((row, column), mate))
    need = {"fix": 11, "4": 24, "3": 12, "2": 6, "1": 3}
    assert len(pairs) == sum(need.values())

    # Walk the pairs in bit-reversed column order and deal each to the bit
    # furthest behind its share, which spreads every bit across the array.
    pairs.sort(key=lambda pair: (bin(pair[0][1] + 32)[::-1], pair[0][0]))
    given = {bit: 0 for bit in need}
    for index, (cell, mate) in enumerate(pairs):
        bit = max(need, key=lambda k: (need[k] * (index + 1) / len(pairs) - given[k], need[k]))
        given[bit] += 1
        cells[cell] = bit
        cells[mate] = bit

    for bit, count in FINGERS.items():
        members = [cell for cell, owner in cells.items() if owner == bit]
        assert len(members) == count, (bit, len(members))
        assert sum(row - centre_row for row, _ in members) == 0, bit
        assert sum(column - centre_column for _, column in members) == 0, bit
    return cells


# ------------------------------------------------------------------------------
# Switch and driver placement
# ------------------------------------------------------------------------------
def switch_width(bit):
    return SWITCH_FINGERS[bit] * CONTACT_PITCH + 0.30


def chain_width(bit):
    first, _, second, _ = DRIVERS[bit]
    return 0.6 + first[1] * CONTACT_PITCH + 1.02 + second[1] * CONTACT_PITCH + 0.45


def source_extension(bit):
    """The last switch's source track runs on past it, to leave its riser room."""
    return 2.0 if bit == SWITCH_ORDER[-1] else 0.0


def place_columns():
    """Switch left edges, driver outputs and driver starts, centred on the axis.

    Chains pack left to right and each switch sits over its chain's output.
    """
    switch_x, output_x = {}, {}
    chain_end = switch_end = None
    for bit in SWITCH_ORDER:
        if chain_end is None:
            output = chain_width(bit)
            left = output + 0.3 - switch_width(bit)
        else:
            output = chain_end + 0.8 + chain_width(bit)
            left = max(switch_end + 1.0, output + 0.3 - switch_width(bit))
        output = max(output, left + 0.3)
        switch_x[bit], output_x[bit] = left, output
        chain_end, switch_end = output, left + switch_width(bit)

    # centre
    low = min(min(switch_x.values()), min(output_x[bit] - chain_width(bit) for bit in BITS))
    high = max(switch_end, chain_end)
    shift = round(-(low + high) / 2, 2)
    for bit in BITS:
        switch_x[bit] += shift
        output_x[bit] += shift

    start_x = {}
    for bit in SWITCH_ORDER:
        first, _, second, _ = DRIVERS[bit]
        second_x = output_x[bit] - 0.45 - second[1] * CONTACT_PITCH
        start_x[bit] = second_x - 1.02 - first[1] * CONTACT_PITCH
    return switch_x, output_x, start_x


def place_risers(switch_x, output_x, start_x):
    """Metal3 riser of each bit, nearest its switch's middle and clear of the driver risers."""
    forbidden = [start_x[bit] - 0.4 for bit in BITS] + [output_x[bit] for bit in BITS]
    riser_x = {}
    for bit in SWITCH_ORDER:
        half = RISER_HALF[bit]
        low = switch_x[bit] + 0.25 + half
        high = switch_x[bit] + switch_width(bit) - 0.25 - half + source_extension(bit)
        centre = (low + high) / 2
        candidates = [low + 0.05 * step for step in range(int((high - low) / 0.05) + 1)]
        candidates = [x for x in candidates
                      if all(abs(x - other) >= half + 0.45 for other in forbidden)
                      and all(abs(x - other) >= half + RISER_HALF[placed] + 0.3
                              for placed, other in riser_x.items())]
        assert candidates, (bit, low, high, forbidden)
        riser_x[bit] = min(candidates, key=lambda x: abs(x - centre))
    return riser_x


# ------------------------------------------------------------------------------
# Source array
# ------------------------------------------------------------------------------
def draw_array(drawing, layout, cells, riser_x):
    columns = COLUMNS + 2
    left = -(columns * UNIT_PITCH - 0.21) / 2         # column 0's diffusion
    unit = kit.device(layout, "nmos", w="2u", l="0.5u", ng="1")
    track_left = min(left, min(riser_x[bit] - RISER_HALF[bit] for bit in BITS) - 0.25)
    track_right = max(-left, max(riser_x[bit] + RISER_HALF[bit] for bit in BITS) + 0.25)
    for row in range(ROWS):
        row_y = row * ROW_PITCH
        row_bits = set()
        dummy = []
        for column in range(columns):
            x = left + column * UNIT_PITCH
            drawing.place(unit, x, row_y)
            bit = cells.get((row, column - 1)) if 1 <= column <= COLUMNS else None
            dummy.append(bit is None)
            source, gate, drain = x + 0.15, x + 0.59, x + 1.03
            drawing.box("Metal1", source - 0.105, row_y - 0.9, source + 0.105, row_y + 0.1)       # source to VSS
            if bit is None:
                # dummy gate and drain to VSS
                drawing.box("GatPoly", x + 0.34, row_y - 0.48, x + 0.84, row_y - 0.18)
                drawing.box("Cont", gate - 0.08, row_y - 0.41, gate + 0.08, row_y - 0.25)
                drawing.box("Metal1", source - 0.105, row_y - 0.46, drain + 0.105, row_y - 0.20)
                drawing.box("Metal1", drain - 0.105, row_y - 0.9, drain + 0.105, row_y + 0.1)
            else:
                # drain to its bit track
                row_bits.add(bit)
                track = track_bottom(row_y, bit) + TRACK_WIDTH[bit] / 2
                drawing.box("Metal1", drain - 0.105, row_y + 1.9, drain + 0.105, track + 0.145)
                drawing.via("Via1", drain, track)

                # gate to the VBN line
                drawing.box("Cont", gate - 0.08, row_y - 0.41, gate + 0.08, row_y - 0.25)
                drawing.box("Metal1", gate - 0.145, row_y - 0.52, gate + 0.145, row_y - 0.16)
                drawing.via("Via1", gate, row_y - 0.33)

        # VBN poly over runs of live cells
        for live, run in itertools.groupby(range(columns), key=lambda column: not dummy[column]):
            run = list(run)
            if live:
                drawing.box("GatPoly", left + run[0] * UNIT_PITCH + 0.34, row_y - 0.48,
                            left + run[-1] * UNIT_PITCH + 0.84, row_y - 0.18)

        # VSS rail and tie
        # A row returns up to 1.8 mA at code 31 and fast, so a Metal2 rail runs
        # over the Metal1 one, joined at every source, into the wide VSS riser.
        drawing.box("Metal1", left, row_y - 1.45, VSS_RISER[1], row_y - 0.9)
        drawing.box("Metal2", left, VSS_RAIL[0] + row_y, VSS_RISER[1], VSS_RAIL[1] + row_y)
        drawing.tie(left + 0.1, row_y - 1.15 - 0.15, -left - 0.1, row_y - 1.15 + 0.15)
        for column in range(columns):
            drawing.via("Via1", left + column * UNIT_PITCH + 0.15, row_y - 1.15)
        for x in cut_columns(middle(VSS_RISER), (VSS_RISER[1] - VSS_RISER[0]) / 2):
            drawing.via("Via1", x, row_y - 1.15)
            drawing.via("Via2", x, row_y - 1.15)

        # VBN line
        drawing.box("Metal2", VBN_X - 0.3, row_y - 0.53, -left, row_y - 0.13)
        drawing.via("Via2", VBN_X, row_y - 0.33)

        # bit tracks
        for bit in row_bits:
            bottom = track_bottom(row_y, bit)
            drawing.box("Metal2", track_left, bottom, track_right, bottom + TRACK_WIDTH[bit])
            for x in cut_columns(riser_x[bit], RISER_HALF[bit]):
                drawing.via("Via2", x, bottom + TRACK_WIDTH[bit] / 2)


# ------------------------------------------------------------------------------
# Driver row
# ------------------------------------------------------------------------------
def draw_inverter(drawing, layout, x0, pmos, nmos):
    """One stage with its first column at x0, returns the x of its last column."""
    (pmos_width, pmos_fingers), (nmos_width, nmos_fingers) = pmos, nmos
    pmos_finger = float(pmos_width[:-1]) / pmos_fingers
    nmos_finger = float(nmos_width[:-1]) / nmos_fingers
    drawing.place(kit.device(layout, "nmos", w=nmos_width, l="0.13u", ng=str(nmos_fingers)),
                  x0 - 0.15, DRIVER_Y + 2.0 - nmos_finger)
    drawing.place(kit.device(layout, "pmos", w=pmos_width, l="0.13u", ng=str(pmos_fingers)), x0 - 0.15, PMOS_Y)

    # gate strap between the rows, pmos gates down to it
    last = x0 + pmos_fingers * CONTACT_PITCH
    drawing.box("GatPoly", x0 - 0.15, DRIVER_Y + 2.18, last - 0.19, DRIVER_Y + 2.50)
    for finger in range(1, pmos_fingers + 1):
        gate = x0 + (finger - 1) * CONTACT_PITCH + 0.255
        drawing.box("GatPoly", gate - 0.065, DRIVER_Y + 2.40, gate + 0.065, PMOS_Y - 0.10)
    drawing.box("Cont", x0 - 0.08, DRIVER_Y + 2.26, x0 + 0.08, DRIVER_Y + 2.42)
    drawing.box("Metal1", x0 - 0.16, DRIVER_Y + 2.19, x0 + 0.16, DRIVER_Y + 2.49)
    drawing.via("Via1", x0, DRIVER_Y + 2.34)
    drawing.box("Metal2", x0 - 0.145, DRIVER_Y + 2.21, x0 + 0.145, DRIVER_Y + 2.47)

    # sources and outputs
    for column in range(pmos_fingers + 1):
        x = x0 + column * CONTACT_PITCH
        if column % 2 == 0:
            if column <= nmos_fingers:
                drawing.box("Metal1", x - 0.1, DRIVER_Y - 0.5, x + 0.1, DRIVER_Y + 2.0 - nmos_finger + 0.1)
            drawing.box("Metal1", x - 0.1, PMOS_Y + pmos_finger - 0.1, x + 0.1, DRIVER_Y + 5.6)
        else:
            bottom = DRIVER_Y + 1.9 if column <= nmos_fingers else DRIVER_Y + 2.75
            drawing.box("Metal1", x - 0.105, bottom, x + 0.105, PMOS_Y + 0.1)
            drawing.via("Via1", x, DRIVER_Y + 2.95)
    drawing.box("Metal2", x0 + CONTACT_PITCH - 0.145, DRIVER_Y + 2.75, last + 0.6, DRIVER_Y + 3.15)
    return last


def draw_drivers(drawing, layout, output_x, start_x):
    row_left = min(start_x.values()) - 1.0
    row_right = max(output_x.values()) + 0.8

    # VSS rail and tie
    drawing.box("Metal1", row_left, DRIVER_Y - 1.0, VSS_X + 0.3, DRIVER_Y - 0.5)
    drawing.tie(row_left + 0.1, DRIVER_Y - 0.75 - 0.15, row_right - 0.1, DRIVER_Y - 0.75 + 0.15)
    drawing.box("Metal2", VSS_X - 0.3, DRIVER_Y - 1.0, VSS_X + 0.3, DRIVER_Y - 0.5)
    drawing.via("Via1", VSS_X, DRIVER_Y - 0.75)
    drawing.via("Via2", VSS_X, DRIVER_Y - 0.75)

    # well, VDD rail and well tie
    drawing.box("NWell", VDD_X - 0.5, DRIVER_Y + 2.95, row_right + 0.5, DRIVER_Y + 6.4)
    drawing.box("Metal1", VDD_X - 0.3, DRIVER_Y + 5.6, row_right, DRIVER_Y + 6.1)
    drawing.tie(VDD_X - 0.2, DRIVER_Y + 5.85 - 0.15, row_right - 0.2, DRIVER_Y + 5.85 + 0.15, implant=False)
    drawing.box("Metal2", VDD_X - 0.3, DRIVER_Y + 5.6, VDD_X + 0.3, DRIVER_Y + 6.1)
    drawing.box("Metal3", VDD_X - 0.3, DRIVER_Y + 5.6, VDD_X + 0.3, DRIVER_Y + 6.1)
    for name in ("Via1", "Via2", "Via3"):
        drawing.via(name, VDD_X, DRIVER_Y + 5.85)
    drawing.box("Metal4", VDD_X - 0.3, BOTTOM_Y, VDD_X + 0.3, DRIVER_Y + 6.1)

    for bit in BITS:
        first, first_n, second, second_n = DRIVERS[bit]
        x0 = start_x[bit]
        second_x = draw_inverter(drawing, layout, x0, first, first_n) + 1.02
        last = draw_inverter(drawing, layout, second_x, second, second_n)

        # stage 1 output to stage 2 input
        drawing.box("Metal2", x0 + CONTACT_PITCH - 0.145, DRIVER_Y + 2.75, second_x + 0.15, DRIVER_Y + 3.15)
        drawing.box("Metal2", second_x - 0.15, DRIVER_Y + 2.21, second_x + 0.15, DRIVER_Y + 3.15)

        # input down to the bottom edge in Metal4
        drawing.box("Metal2", x0 - 0.6, DRIVER_Y + 2.21, x0 + 0.145, DRIVER_Y + 2.47)
        riser = x0 - 0.4
        drawing.via("Via2", riser, DRIVER_Y + 2.34)
        drawing.box("Metal3", riser - 0.2, DRIVER_Y + 2.14, riser + 0.2, DRIVER_Y + 2.54)
        drawing.via("Via3", riser, DRIVER_Y + 2.34)
        drawing.box("Metal4", riser - 0.2, BOTTOM_Y, riser + 0.2, DRIVER_Y + 2.54)
        drawing.pin("Metal4", INPUTS[bit], riser - 0.2, BOTTOM_Y, riser + 0.2, BOTTOM_Y + 0.6)

        # output
        assert abs(output_x[bit] - (last + 0.45)) < 1e-6
        drawing.via("Via2", output_x[bit], DRIVER_Y + 2.95)


# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------
def draw_switches(drawing, layout, cells, switch_x, output_x, riser_x):
    for bit in BITS:
        fingers = SWITCH_FINGERS[bit]
        left = switch_x[bit]
        drawing.place(kit.device(layout, "nmos", w=f"{2 * fingers}u", l="0.13u", ng=str(fingers)), left, SWITCH_Y)
        for column in range(fingers + 1):
            x = left + 0.15 + column * CONTACT_PITCH
            if column % 2 == 0:
                # source down to its track
                drawing.box("Metal1", x - 0.13, SOURCE_TRACK[0] + 0.1, x + 0.13, SWITCH_Y + 0.2)
                drawing.via("Via1", x, middle(SOURCE_TRACK))
            else:
                # drain on TAIL, gate strap above
                drawing.box("Metal1", x - 0.105, DRAIN_CUTS[0] - 0.06, x + 0.105, DRAIN_CUTS[1] + 0.06)
                for row in (-1, 0, 1):
                    drawing.via("Via1", x, middle(DRAIN_CUTS) + 0.41 * row)
                right = 0.32 if column + 1 <= fingers else 0.15
                drawing.box("GatPoly", x - 0.32, SWITCH_Y + 2.18, x + right, SWITCH_Y + 2.48)
                drawing.box("Cont", x - 0.08, SWITCH_Y + 2.25, x + 0.08, SWITCH_Y + 2.41)
                drawing.box("Metal1", x - 0.13, SWITCH_Y + 2.20, x + 0.13, GATE_TRACK[1] - 0.05)
                drawing.via("Via1", x, middle(GATE_TRACK))
        drawing.box("Metal2", left, GATE_TRACK[0], left + switch_width(bit), GATE_TRACK[1])
        drawing.box("Metal2", left, SOURCE_TRACK[0], left + switch_width(bit) + source_extension(bit), SOURCE_TRACK[1])

        # bit riser over the array from its lowest track
        riser = riser_x[bit]
        lowest = min(row * ROW_PITCH for row in range(ROWS)
                     if bit in {cells.get((row, column)) for column in range(COLUMNS)})
        half = RISER_HALF[bit]
        drawing.box("Metal3", riser - half, track_bottom(lowest, bit), riser + half, SOURCE_TRACK[1])
        for x in cut_columns(riser, half):
            for y in (middle(SOURCE_TRACK) - ARRAY_PITCH / 2, middle(SOURCE_TRACK) + ARRAY_PITCH / 2):
                drawing.via("Via2", x, y)

        # gate straight down from its driver
        output = output_x[bit]
        drawing.box("Metal3", output - 0.2, middle(GATE_TRACK) - 0.2, output + 0.2, DRIVER_Y + 3.15)
        drawing.via("Via2", output, middle(GATE_TRACK))
    # TAIL bus, Metal2 and Metal3 joined along its length
    left = min(switch_x.values())
    right = max(switch_x[bit] + switch_width(bit) for bit in BITS)
    for name in ("Metal2", "Metal3"):
        drawing.box(name, left, TAIL_BUS[0], right, TAIL_BUS[1])
    for column in range(int((right - left - 0.4) / BUS_CUTS) + 1):
        for row in range(4):
            drawing.via("Via2", left + 0.2 + BUS_CUTS * column, TAIL_BUS[0] + 0.39 + ARRAY_PITCH * row)


def draw_tail(drawing, start_x):
    """TAIL out at the top edge, a Metal4 strap over the drivers clear of their inputs."""
    inputs = [start_x[bit] - 0.4 for bit in BITS]
    clearance = STRAP_HALF + 0.2 + 0.3                # strap, input riser, space
    x = min((0.05 * step for step in range(-100, 101)),
            key=lambda x: (any(abs(x - other) < clearance for other in inputs), abs(x)))
    assert not any(abs(x - other) < clearance for other in inputs)
    for column in range(-4, 5):
        for row in range(4):
            drawing.via("Via3", x + ARRAY_PITCH * column, TAIL_BUS[0] + 0.39 + ARRAY_PITCH * row)
    drawing.box("Metal4", x - STRAP_HALF, TAIL_BUS[0], x + STRAP_HALF, TOP_Y)
    drawing.pin("Metal4", "TAIL", x - STRAP_HALF, TOP_Y - 0.6, x + STRAP_HALF, TOP_Y)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("qdac")
    drawing = kit.Drawing(layout, cell)

    switch_x, output_x, start_x = place_columns()
    riser_x = place_risers(switch_x, output_x, start_x)
    cells = assign_cells()

    draw_array(drawing, layout, cells, riser_x)
    draw_drivers(drawing, layout, output_x, start_x)
    draw_switches(drawing, layout, cells, switch_x, output_x, riser_x)
    draw_tail(drawing, start_x)

    # side risers and bottom pins
    drawing.box("Metal3", VBN_X - 0.3, BOTTOM_Y, VBN_X + 0.3, (ROWS - 1) * ROW_PITCH - 0.13)
    drawing.box("Metal3", VSS_RISER[0], BOTTOM_Y, VSS_RISER[1], DRIVER_Y - 0.5)
    drawing.pin("Metal3", "VBN", VBN_X - 0.3, BOTTOM_Y, VBN_X + 0.3, BOTTOM_Y + 0.6)
    drawing.pin("Metal3", "VSS", VSS_RISER[0], BOTTOM_Y, VSS_RISER[1], BOTTOM_Y + 0.6)
    drawing.pin("Metal4", "VDD", VDD_X - 0.3, BOTTOM_Y, VDD_X + 0.3, BOTTOM_Y + 0.6)
    return cell, drawing.pins


if __name__ == "__main__":
    kit.build(draw, "qdac")
