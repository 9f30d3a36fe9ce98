# ------------------------------------------------------------------------------
# resonator.py  Layout of the cross-coupled pair (cells/resonator.spice)
# ------------------------------------------------------------------------------
# One row of 60 fingers (2 um x 0.13 um), one kit PCell with shared diffusion,
# in 30 two-finger units that each own a drain contact. Unit p belongs to xmp
# (D=TP, G=TN) when p mod 4 is 0 or 3 and to xmn (D=TN, G=TP) otherwise, so the
# row reads ABBA ABBA ... AB and unit p mirrors unit 29-p with the devices
# exchanged. A one-finger dummy on VSS sits at each end of the row.
#
# Wiring, mirror images about x = 0 with TP and TN exchanged:
#   above the row  Metal1 drain risers, Metal2 tracks Ti (inner) and To (outer)
#   below the row  poly straps and Metal1 gate drops to tracks Bi and Bo
#   over the row   the TAIL track in Metal2 on the source columns, leaving by a
#                  Metal4 strap down the centre to the bottom edge
#   bottom edge    a substrate tie row, joined to the dummies, carries VSS
# In the left half TP runs on the outer tracks and TN on the inner ones, in the
# right half the other way round, so each net forms a C at its own end (TP
# left, TN right) that joins its drain and gate tracks. The tracks change over
# at x = 0, once above the row and once below; each net crosses once in Metal2
# and once in Metal3, which keeps their loads equal. That change-over is the
# only part that is not a mirror image: two nets that both cross x = 0 can't be.
#
# Usage: python3 layout/resonator.py [out.gds]   (default build/gds/resonator.gds)
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit                                                             # noqa: E402
import klayout.db as db                                                # noqa: E402

NPAIR = 30            # two-finger units
PITCH = 0.51          # contact-to-contact pitch of the PCell (0.16 + 2 x 0.11 + 0.13)
W_FING = 2.0          # finger width
X0 = -(2 * NPAIR * PITCH + 0.30) / 2          # left edge of the row's diffusion

# Metal2 tracks (y ranges)
# 1 um between the inner and outer tracks: at 0.3 um their side coupling put
# 14.8 fF between TP and TN, at 1 um 8.2 fF (Magic, this cell alone)
TI = (2.45, 3.07)
TO = (4.07, 4.77)         # 0.7 um: the risers' via pairs end inside it
BI = (-1.22, -0.60)
BO = (-2.92, -2.22)
TAIL = (0.40, 1.60)       # over the row's diffusion
PTAP = (-3.82, -3.04)     # substrate tie row along the bottom (Activ)

CROSS_JOG = (-0.45, -0.15)    # x of the Metal2 change-over next to the centre
CROSS_FAR = -2.10             # x of the Metal3 change-over's far via


def tail_rows():
    """Via offsets across the TAIL track: three rows where it is wide enough, else two."""
    return (-0.41, 0.0, 0.41) if TAIL[1] - TAIL[0] >= 1.1 else (-0.205, 0.205)


def contact_x(j):
    """Centre of S/D contact column j (0..60)."""
    return X0 + 0.15 + PITCH * j


def is_xmp(p):
    return p % 4 in (0, 3)


def draw(layout):
    top = layout.create_cell("resonator")
    pins = {}
    L = {name: kit.layer(layout, name) for name in
         ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3", "pSD")}
    pin2 = kit.layer(layout, "Metal2", 2)
    pin1 = kit.layer(layout, "Metal1", 2)
    pin4 = kit.layer(layout, "Metal4", 2)

    def um(v):
        return int(round(v * 1000))

    def rect(name, x1, y1, x2, y2):
        top.shapes(L[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(name, xc, yc):
        rect(name, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)

    def via1_pair(xc, track):
        yc = (track[0] + track[1]) / 2
        via("Via1", xc, yc - 0.205)
        via("Via1", xc, yc + 0.205)

    def via2_pair(xc, track):
        yc = (track[0] + track[1]) / 2
        via("Via2", xc, yc - 0.205)
        via("Via2", xc, yc + 0.205)

    def label(layer_index, text, x, y):
        top.shapes(layer_index).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(cell, x, y):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    # ---- devices -------------------------------------------------------------
    row = kit.device(layout, "nmos", w=f"{2 * NPAIR * W_FING:g}u", l="0.13u", ng=str(2 * NPAIR))
    place(row, X0, 0)
    dummy = kit.device(layout, "nmos", w="2u", l="0.13u", ng="1")
    xd_left = X0 - 0.21 - 0.81
    xd_right = -X0 + 0.21
    place(dummy, xd_left, 0)
    place(dummy, xd_right, 0)

    # ---- drains up, gates and sources down ----------------------------------
    half = 0.13          # half width of the Metal1 risers and drops
    for p in range(NPAIR):
        xd = contact_x(2 * p + 1)
        left = p < NPAIR // 2
        drain_tp = is_xmp(p)
        # drain riser to its track
        d_track = TO if drain_tp == left else TI
        rect("Metal1", xd - half, 1.8, xd + half, (d_track[0] + d_track[1]) / 2 + 0.35)
        via1_pair(xd, d_track)
        # poly strap over both gates of the unit, contact below the drain
        rect("GatPoly", xd - 0.32, -0.48, xd + 0.32, -0.18)
        rect("Cont", xd - 0.08, -0.41, xd + 0.08, -0.25)
        gate_tp = not drain_tp
        g_track = BO if gate_tp == left else BI
        rect("Metal1", xd - half, -0.20, xd + half, (g_track[0] + g_track[1]) / 2 - 0.35)
        via1_pair(xd, g_track)
    for j in range(0, 2 * NPAIR + 1, 2):
        xs = contact_x(j)
        rect("Metal1", xs - 0.105, TAIL[0] - 0.06, xs + 0.105, TAIL[1] + 0.06)
        for dy in tail_rows():
            via("Via1", xs, (TAIL[0] + TAIL[1]) / 2 + dy)

    # ---- Metal2 tracks ---------------------------------------------------------
    xe = contact_x(0) - 0.15 - 0.25                # inner face of the end verticals, clear of TAIL
    xv = (xe - 0.70, xe)                           # TP's end vertical (left)
    x_in = contact_x(1) - 0.25                     # outer end of the inner tracks
    # left half
    rect("Metal2", xv[0], TO[0], CROSS_FAR + 0.20, TO[1])            # TP outer, top
    rect("Metal2", xv[0], BO[0], CROSS_JOG[1], BO[1])                # TP outer, bottom
    rect("Metal2", xv[0], BO[0], xv[1], TO[1])                       # TP end vertical
    rect("Metal2", x_in, TI[0], CROSS_JOG[1], TI[1])                 # TN inner, top
    rect("Metal2", x_in, BI[0], CROSS_FAR + 0.20, BI[1])             # TN inner, bottom
    # right half
    rect("Metal2", CROSS_JOG[1] + 0.51, TI[0], -x_in, TI[1])        # TP inner, top
    rect("Metal2", CROSS_JOG[0], BI[0], -x_in, BI[1])                # TP inner, bottom
    rect("Metal2", CROSS_JOG[0], TO[0], -xv[0], TO[1])               # TN outer, top
    rect("Metal2", CROSS_JOG[1] + 0.51, BO[0], -xv[0], BO[1])       # TN outer, bottom
    rect("Metal2", -xv[1], BO[0], -xv[0], TO[1])                     # TN end vertical
    # change-over in Metal2: TN up at the top, TP up at the bottom
    rect("Metal2", CROSS_JOG[0], TI[0], CROSS_JOG[1], TO[1])
    rect("Metal2", CROSS_JOG[0], BO[0], CROSS_JOG[1], BI[1])
    # change-over in Metal3: TP at the top, TN at the bottom
    x_near = 0.90
    rect("Metal3", CROSS_FAR - 0.20, TO[0], x_near + 0.20, TO[1])
    rect("Metal3", x_near - 0.20, TI[0], x_near + 0.20, TO[1])
    via2_pair(CROSS_FAR, TO)
    via2_pair(x_near, TI)
    rect("Metal3", CROSS_FAR - 0.20, BI[0], x_near + 0.20, BI[1])
    rect("Metal3", x_near - 0.20, BO[0], x_near + 0.20, BI[1])
    via2_pair(CROSS_FAR, BI)
    via2_pair(x_near, BO)
    # TAIL over the row, its exit a Metal4 strap down the centre to the bottom edge
    rect("Metal2", contact_x(0) - 0.15, TAIL[0], contact_x(2 * NPAIR) + 0.15, TAIL[1])
    for dy in tail_rows():
        for dx in (-0.42, 0.0, 0.42):
            via("Via2", dx, (TAIL[0] + TAIL[1]) / 2 + dy)
            via("Via3", dx, (TAIL[0] + TAIL[1]) / 2 + dy)
    rect("Metal3", -0.60, TAIL[0], 0.60, TAIL[1])
    rect("Metal4", -0.60, PTAP[0], 0.60, TAIL[1])

    # ---- dummies and substrate ties on VSS -----------------------------------
    for xd0 in (xd_left, xd_right):
        xg = xd0 + 0.405
        rect("GatPoly", xg - 0.065, 2.0, xg + 0.065, 2.62)
        rect("GatPoly", xg - 0.15, 2.32, xg + 0.15, 2.62)
        rect("Cont", xg - 0.08, 2.39, xg + 0.08, 2.55)
        rect("Metal1", xd0 + 0.07, (PTAP[0] + PTAP[1]) / 2, xd0 + 0.74, 2.60)
    x_tie = (xd_left, xd_right + 0.81)
    rect("Activ", x_tie[0], PTAP[0], x_tie[1], PTAP[1])
    rect("pSD", x_tie[0] - 0.03, PTAP[0] - 0.03, x_tie[1] + 0.03, PTAP[1] + 0.03)
    n_cont = int((x_tie[1] - x_tie[0] - 0.14 + 0.18) / 0.34)
    c0 = (x_tie[0] + x_tie[1]) / 2 - (n_cont * 0.34 - 0.18) / 2
    yc = (PTAP[0] + PTAP[1]) / 2
    for k in range(n_cont):
        rect("Cont", c0 + 0.34 * k, yc - 0.08, c0 + 0.34 * k + 0.16, yc + 0.08)
    rect("Metal1", x_tie[0] + 0.02, yc - 0.25, x_tie[1] - 0.02, yc + 0.25)

    # ---- ports ---------------------------------------------------------------
    def port(layer_name, pin_index, text, x1, y1, x2, y2):
        pins[text.lower()] = (layer_name, db.DBox(x1, y1, x2, y2))
        rect(layer_name, x1, y1, x2, y2)
        top.shapes(pin_index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        label(L[layer_name], text, (x1 + x2) / 2, (y1 + y2) / 2)

    port("Metal2", pin2, "TP", xv[0], TO[0], xv[1], TO[1])
    port("Metal2", pin2, "TN", -xv[1], TO[0], -xv[0], TO[1])
    port("Metal4", pin4, "TAIL", -0.60, PTAP[0], 0.60, PTAP[1])
    port("Metal1", pin1, "VSS", x_tie[0] + 0.02, yc - 0.25, x_tie[0] + 1.5, yc + 0.25)

    return top, pins


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, pins = draw(layout)
    print(kit.write(layout, cell, Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds") / "resonator.gds"))
    print(f"size {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
