# ------------------------------------------------------------------------------
# resonator.py  Layout of the cross-coupled pair (cells/resonator.spice)
# ------------------------------------------------------------------------------
import kit
from kit import middle

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
UNITS         = 30              # two-finger units in the row
CONTACT_PITCH = 0.51            # 0.16 contact, twice 0.11 space, 0.13 gate
FINGER_WIDTH  = 2.0
ROW_LEFT      = -(2 * UNITS * CONTACT_PITCH + 0.30) / 2      # diffusion edge

# Metal2 tracks, bottom and top edges
# The inner and outer tracks sit 1 um apart, because at 0.3 um their side
# coupling put 14.8 fF between TP and TN and at 1 um 8.2 fF (Magic, this cell alone).
# The drain tracks carry the pair's DC, up to 4.2 mA a side at code 31 and
# fast, against 2 mA/um of Metal2, so the outer one is 2.2 um and the inner,
# which carries half a side, 1.15 um.
INNER_TOP    = (2.45, 3.60)
OUTER_TOP    = (4.60, 6.80)
INNER_BOTTOM = (-1.22, -0.60)
OUTER_BOTTOM = (-2.92, -2.22)
TAIL_TRACK   = (-0.30, 2.20)    # 2.5 um for half the tail, 4.2 mA
SOURCE_CUTS  = (0.40, 1.60)     # source cuts over the diffusion
TIE_ROW      = (-3.82, -3.04)   # substrate tie Activ

# change-over x positions
JOG          = (-1.25, -0.15)   # Metal2 jog beside the centre, 1.1 um for 2.1 mA
METAL3_FAR   = -2.10            # far via of the gate tracks' Metal3 bridge
METAL3_NEAR  = 0.90             # near via of the gate tracks' Metal3 bridge
DRAIN_FAR    = -3.60            # first of the drain bridge's far cut columns
DRAIN_NEAR   = 0.60             # first of its near cut columns
BRIDGE_CUTS  = 4                # columns at each end, 8 cuts for 2.1 mA
BRIDGE_HALF  = 0.55             # drain bridge, 1.1 um of Metal3

RISER_HALF   = 0.13             # half width, Metal1 risers
SOURCE_ROWS  = (-0.41, 0.0, 0.41)                 # cut rows across each source
ARRAY_PITCH  = 0.48             # 0.19 um cuts at the 0.29 um array space
TAIL_HALF    = 2.5              # Metal3 and Metal4 at the centre, 8.4 mA in all


def contact_x(column):
    """Centre of source or drain contact column 0 to 60."""
    return ROW_LEFT + 0.15 + CONTACT_PITCH * column


def is_xmp(unit):
    """Unit p is xmp's when p mod 4 is 0 or 3.

    The row then reads ABBA and unit p mirrors unit 29 - p with the devices exchanged.
    """
    return unit % 4 in (0, 3)


def track_vias(drawing, name, x, track):
    """Two cuts across a track."""
    drawing.via(name, x, middle(track) - 0.205)
    drawing.via(name, x, middle(track) + 0.205)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def draw_devices(drawing, layout):
    """The row as one PCell with shared diffusion, a one-finger dummy at each end."""
    row = kit.device(layout, "nmos", w=f"{2 * UNITS * FINGER_WIDTH:g}u", l="0.13u", ng=str(2 * UNITS))
    drawing.place(row, ROW_LEFT, 0)
    dummy = kit.device(layout, "nmos", w="2u", l="0.13u", ng="1")
    dummies = (ROW_LEFT - 0.21 - 0.81, -ROW_LEFT + 0.21)
    for x in dummies:
        drawing.place(dummy, x, 0)
    return dummies


# ------------------------------------------------------------------------------
# Drains up, gates and sources down
# ------------------------------------------------------------------------------
def draw_risers(drawing):
    for unit in range(UNITS):
        x = contact_x(2 * unit + 1)
        left = unit < UNITS // 2
        drain_tp = is_xmp(unit)

        # drain riser
        track = OUTER_TOP if drain_tp == left else INNER_TOP
        drawing.box("Metal1", x - RISER_HALF, 1.8, x + RISER_HALF, middle(track) + 0.35)
        track_vias(drawing, "Via1", x, track)

        # poly strap over both gates, contact below the drain
        drawing.box("GatPoly", x - 0.32, -0.48, x + 0.32, -0.18)
        drawing.box("Cont", x - 0.08, -0.41, x + 0.08, -0.25)
        gate_tp = not drain_tp
        track = OUTER_BOTTOM if gate_tp == left else INNER_BOTTOM
        drawing.box("Metal1", x - RISER_HALF, -0.20, x + RISER_HALF, middle(track) - 0.35)
        track_vias(drawing, "Via1", x, track)

    # sources to TAIL
    for column in range(0, 2 * UNITS + 1, 2):
        x = contact_x(column)
        drawing.box("Metal1", x - 0.105, SOURCE_CUTS[0] - 0.06, x + 0.105, SOURCE_CUTS[1] + 0.06)
        for offset in SOURCE_ROWS:
            drawing.via("Via1", x, middle(SOURCE_CUTS) + offset)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
def draw_tracks(drawing):
    """Metal2 tracks and the change-over, returns TP's end vertical."""
    end = contact_x(0) - 0.15 - 0.25           # inner face of the end verticals, clear of TAIL
    vertical = (end - (OUTER_TOP[1] - OUTER_TOP[0]), end)
    inner_end = contact_x(1) - 0.25
    far_cuts = [DRAIN_FAR + ARRAY_PITCH * column for column in range(BRIDGE_CUTS)]
    near_cuts = [DRAIN_NEAR + ARRAY_PITCH * column for column in range(BRIDGE_CUTS)]

    # TP outer and TN inner, left half
    drawing.box("Metal2", vertical[0], OUTER_TOP[0], far_cuts[-1] + 0.16, OUTER_TOP[1])
    drawing.box("Metal2", vertical[0], OUTER_BOTTOM[0], JOG[1], OUTER_BOTTOM[1])
    drawing.box("Metal2", vertical[0], OUTER_BOTTOM[0], vertical[1], OUTER_TOP[1])
    drawing.box("Metal2", inner_end, INNER_TOP[0], JOG[1], INNER_TOP[1])
    drawing.box("Metal2", inner_end, INNER_BOTTOM[0], METAL3_FAR + 0.20, INNER_BOTTOM[1])

    # TP inner and TN outer, right half
    drawing.box("Metal2", JOG[1] + 0.51, INNER_TOP[0], -inner_end, INNER_TOP[1])
    drawing.box("Metal2", JOG[0], INNER_BOTTOM[0], -inner_end, INNER_BOTTOM[1])
    drawing.box("Metal2", JOG[0], OUTER_TOP[0], -vertical[0], OUTER_TOP[1])
    drawing.box("Metal2", JOG[1] + 0.51, OUTER_BOTTOM[0], -vertical[0], OUTER_BOTTOM[1])
    drawing.box("Metal2", -vertical[1], OUTER_BOTTOM[0], -vertical[0], OUTER_TOP[1])

    # The tracks change over at x = 0, once above and once below the row, so that
    # each net forms a C at its own end that joins its drain and gate tracks. Each
    # net crosses once in Metal2 and once in Metal3, which keeps the two loads
    # equal. This is the only part that is not a mirror image, as two nets that
    # both cross x = 0 can't be.

    # Metal2 jogs, TN at the top and TP at the bottom
    drawing.box("Metal2", JOG[0], INNER_TOP[0], JOG[1], OUTER_TOP[1])
    drawing.box("Metal2", JOG[0], OUTER_BOTTOM[0], JOG[1], INNER_BOTTOM[1])

    # Metal3 bridges, TP at the top and TN at the bottom
    # TP's carries half its drain current, so it is wide and has eight cuts at each end.
    band = (middle(OUTER_TOP) - BRIDGE_HALF, middle(OUTER_TOP) + BRIDGE_HALF)
    drawing.box("Metal3", far_cuts[0] - 0.16, band[0], near_cuts[-1] + 0.16, band[1])
    drawing.box("Metal3", near_cuts[0] - 0.16, INNER_TOP[0], near_cuts[-1] + 0.16, band[1])
    for x in far_cuts:
        track_vias(drawing, "Via2", x, band)
    for x in near_cuts:
        track_vias(drawing, "Via2", x, INNER_TOP)
    drawing.box("Metal3", METAL3_FAR - 0.20, INNER_BOTTOM[0], METAL3_NEAR + 0.20, INNER_BOTTOM[1])
    drawing.box("Metal3", METAL3_NEAR - 0.20, OUTER_BOTTOM[0], METAL3_NEAR + 0.20, INNER_BOTTOM[1])
    track_vias(drawing, "Via2", METAL3_FAR, INNER_BOTTOM)
    track_vias(drawing, "Via2", METAL3_NEAR, OUTER_BOTTOM)

    # TAIL over the row, out by a Metal4 strap down the centre, 45 cuts a level
    drawing.box("Metal2", contact_x(0) - 0.15, TAIL_TRACK[0], contact_x(2 * UNITS) + 0.15, TAIL_TRACK[1])
    for column in range(-4, 5):
        for row in range(-2, 3):
            drawing.via("Via2", ARRAY_PITCH * column, middle(TAIL_TRACK) + ARRAY_PITCH * row)
            drawing.via("Via3", ARRAY_PITCH * column, middle(TAIL_TRACK) + ARRAY_PITCH * row)
    drawing.box("Metal3", -TAIL_HALF, TAIL_TRACK[0], TAIL_HALF, TAIL_TRACK[1])
    drawing.box("Metal4", -TAIL_HALF, TIE_ROW[0], TAIL_HALF, TAIL_TRACK[1])
    return vertical


# ------------------------------------------------------------------------------
# Dummies and substrate ties on VSS
# ------------------------------------------------------------------------------
def draw_ties(drawing, dummies):
    """Dummy gates and drains down to the tie row, returns the tie's x span."""
    for x in dummies:
        gate = x + 0.405
        drawing.box("GatPoly", gate - 0.065, 2.0, gate + 0.065, 2.62)
        drawing.box("GatPoly", gate - 0.15, 2.32, gate + 0.15, 2.62)
        drawing.box("Cont", gate - 0.08, 2.39, gate + 0.08, 2.55)
        drawing.box("Metal1", x + 0.07, middle(TIE_ROW), x + 0.74, 2.60)
    span = (dummies[0], dummies[1] + 0.81)
    drawing.tie(span[0], TIE_ROW[0], span[1], TIE_ROW[1])
    drawing.box("Metal1", span[0] + 0.02, middle(TIE_ROW) - 0.25, span[1] - 0.02, middle(TIE_ROW) + 0.25)
    return span


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell("resonator")
    drawing = kit.Drawing(layout, cell)

    dummies = draw_devices(drawing, layout)
    draw_risers(drawing)
    vertical = draw_tracks(drawing)
    span = draw_ties(drawing, dummies)

    # ports
    drawing.pin("Metal2", "TP", vertical[0], OUTER_TOP[0], vertical[1], OUTER_TOP[1])
    drawing.pin("Metal2", "TN", -vertical[1], OUTER_TOP[0], -vertical[0], OUTER_TOP[1])
    drawing.pin("Metal4", "TAIL", -TAIL_HALF, TIE_ROW[0], TAIL_HALF, TIE_ROW[1])
    drawing.pin("Metal1", "VSS", span[0] + 0.02, middle(TIE_ROW) - 0.25, span[0] + 1.5, middle(TIE_ROW) + 0.25)
    return cell, drawing.pins


if __name__ == "__main__":
    kit.build(draw, "resonator")
