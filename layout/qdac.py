# ------------------------------------------------------------------------------
# qdac.py  Layout of the PTAT tail current DAC (cells/qdac.spice)
# ------------------------------------------------------------------------------
# From the top edge down:
#   driver row: each two-inverter chain (NMOS under PMOS, one shared NWell with
#               its VDD tie row) above its switch; its output drops in Metal3
#               to the switch's g track. TAIL leaves through the row in a
#               Metal4 strap to the top edge, centred.
#   switch row: xs4 xsfix xs3 xs2 xs1 xs0 in that order, one kit PCell each:
#               drains on the TAIL bus (Metal2 over the diffusion), gates by
#               poly straps above to the g track, sources down to the s track
#   source array: 5 rows x 25 unit fingers (nmos 2 um x 0.5 um, ng=1), one
#               dummy column at each end; every row has a poly VBN strap below
#               it, a Metal1 VSS rail over a substrate tie row, and a channel of
#               Metal2 tracks, one per bit, above it
#   bottom edge: QCODE4..0, QON and VDD in Metal4, VBN and VSS in Metal3
# Common centroid: the array's cells have integer coordinates about its centre
# cell. Each bit but fix and bit 0 is a set of point-symmetric pairs; fix is 11
# pairs plus a zero-sum triple T and bit 0 is -T, so every bit's centroid is the
# array's centre exactly. The seven spare cells (the centre and three
# symmetric pairs at the ends of rows 0, 2 and 4) are dummies, like the end
# columns: gate, source and drain on VSS.
# Each bit's Metal3 riser climbs over the array from its tracks to its switch.
#
# Usage: python3 layout/qdac.py [out.gds]   (default build/gds/qdac.gds)
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit                                                             # noqa: E402
import klayout.db as db                                                # noqa: E402

BITS = ["fix", "4", "3", "2", "1", "0"]                  # track order in a channel
FINGERS = {"fix": 25, "4": 48, "3": 24, "2": 12, "1": 6, "0": 3}
SWITCH_NG = {"fix": 16, "4": 30, "3": 15, "2": 8, "1": 4, "0": 2}
# driver chains: (stage 1 P w, ng), (stage 1 N w, ng), (stage 2 P w, ng), (stage 2 N w, ng)
DRIVERS = {
    "fix": (("3u", 2), ("1.5u", 1), ("16u", 8), ("8u", 4)),
    "4": (("4u", 2), ("2u", 1), ("30u", 15), ("14u", 7)),
    "3": (("3u", 2), ("1.5u", 1), ("14u", 7), ("7u", 4)),
    "2": (("2u", 1), ("1u", 1), ("7.6u", 4), ("3.8u", 2)),
    "1": (("1.4u", 1), ("0.7u", 1), ("3.8u", 2), ("1.9u", 1)),
    "0": (("1u", 1), ("0.5u", 1), ("2u", 1), ("1u", 1)),
}
INPUT = {"fix": "QON", "4": "QCODE4", "3": "QCODE3", "2": "QCODE2", "1": "QCODE1", "0": "QCODE0"}
SWITCH_ORDER = ["4", "fix", "3", "2", "1", "0"]          # left to right

ROWS, COLS = 5, 25            # inner array; plus a dummy column at each end
PX = 1.39                     # unit pitch: 1.18 um PCell + 0.21 um diffusion gap
RP = 7.0                      # row pitch
TRACK0, TRACK_P, TRACK_W = 2.45, 0.52, 0.26
CP = 0.51                     # contact pitch at l = 0.13 um

Y_SW = (ROWS - 1) * RP + TRACK0 + 5 * TRACK_P + TRACK_W + 0.5 + 1.3   # switch row origin
Y_DRV = Y_SW + 4.5                       # driver row origin
Y_TOP = Y_DRV + 6.4
X_VBN, X_VSS, X_VDD = -23.6, 24.5, -24.5
Y_BOT = -1.6




def assign():
    """Bit of each inner cell (r, c), or None for a spare."""
    cells = {}
    rc, cc = ROWS // 2, COLS // 2
    spares = [(0, 0), (2, 0), (4, 0)]
    for r, c in spares:
        cells[(r, c)] = None
        cells[(ROWS - 1 - r, COLS - 1 - c)] = None
    cells[(rc, cc)] = None
    triple = [(0, 2), (1, -1), (-1, -1)]                  # zero-sum offsets
    for dr, dc in triple:
        cells[(rc + dr, cc + dc)] = "fix"
        cells[(rc - dr, cc - dc)] = "0"
    pairs = []
    for r in range(ROWS):
        for c in range(COLS):
            if (r, c) in cells:
                continue
            mate = (ROWS - 1 - r, COLS - 1 - c)
            if (r, c) < mate:
                pairs.append(((r, c), mate))
    need = {"fix": 11, "4": 24, "3": 12, "2": 6, "1": 3}
    assert len(pairs) == sum(need.values())
    # spread: order the pairs by a bit-reversed column walk, then deal bits by deficit
    pairs.sort(key=lambda p: (bin(p[0][1] + 32)[::-1], p[0][0]))
    total = len(pairs)
    given = {b: 0 for b in need}
    for i, (a, b) in enumerate(pairs):
        bit = max(need, key=lambda k: (need[k] * (i + 1) / total - given[k], need[k]))
        given[bit] += 1
        cells[a] = bit
        cells[b] = bit
    for bit, n in FINGERS.items():
        members = [rc_ for rc_, v in cells.items() if v == bit]
        assert len(members) == n, (bit, len(members))
        assert sum(r - rc for r, _ in members) == 0 and sum(c - cc for _, c in members) == 0, bit
    return cells


def draw(layout):
    top = layout.create_cell("qdac")
    pins = {}
    names = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3",
             "pSD", "NWell")
    L = {n: kit.layer(layout, n) for n in names}

    def um(v):
        return int(round(v * 1000))

    def rect(name, x1, y1, x2, y2):
        top.shapes(L[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(name, xc, yc):
        rect(name, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)

    def place(cell, x, y):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def port(layer_name, text, x1, y1, x2, y2):
        pins[text.lower()] = (layer_name, db.DBox(x1, y1, x2, y2))
        rect(layer_name, x1, y1, x2, y2)
        top.shapes(kit.layer(layout, layer_name, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        top.shapes(L[layer_name]).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    def tie_row(x1, x2, yc, implant):
        """Substrate (pSD) or well (n+) tie strip under a Metal1 rail centred at yc."""
        rect("Activ", x1, yc - 0.15, x2, yc + 0.15)
        if implant:
            rect("pSD", x1 - 0.03, yc - 0.18, x2 + 0.03, yc + 0.18)
        n = int((x2 - x1 - 0.14 + 0.18) / 0.34)
        c0 = round(((x1 + x2) / 2 - (n * 0.34 - 0.18) / 2) / 0.005) * 0.005
        for k in range(n):
            rect("Cont", c0 + 0.34 * k, yc - 0.08, c0 + 0.34 * k + 0.16, yc + 0.08)

    # ==== switch row and driver row placement ===================================
    sw_w = {b: SWITCH_NG[b] * CP + 0.30 for b in BITS}

    def chain_width(b):
        (p1, n1, p2, n2) = DRIVERS[b]
        return 0.6 + p1[1] * CP + 1.02 + p2[1] * CP + 0.45

    # chains packed left to right; each switch placed over its chain's output riser
    sw_x, drv_out = {}, {}
    chain_end, sw_end = -1e9, -1e9
    for b in SWITCH_ORDER:
        xo = chain_end + 0.8 + chain_width(b) if chain_end > -1e8 else chain_width(b)
        a_k = max(sw_end + 1.0, xo + 0.3 - sw_w[b]) if sw_end > -1e8 else xo + 0.3 - sw_w[b]
        xo = max(xo, a_k + 0.3)
        sw_x[b], drv_out[b] = a_k, xo
        chain_end, sw_end = xo, a_k + sw_w[b]
    lo = min(min(sw_x.values()), min(drv_out[b] - chain_width(b) for b in BITS))
    hi = max(sw_end, chain_end)
    shift = round(-(lo + hi) / 2, 2)
    for b in BITS:
        sw_x[b] += shift
        drv_out[b] += shift
    drv_x0 = {}
    for b in SWITCH_ORDER:
        p1, n1, p2, n2 = DRIVERS[b]
        x0_2 = drv_out[b] - 0.45 - p2[1] * CP
        drv_x0[b] = x0_2 - 1.02 - p1[1] * CP

    # ==== bit risers ===========================================================
    def s_ext(b):
        """The last switch's s track runs on past it, to leave its riser room."""
        return 2.0 if b == SWITCH_ORDER[-1] else 0.0

    forbidden = [drv_x0[b] - 0.4 for b in BITS] + [drv_out[b] for b in BITS]
    bit_x = {}
    for b in SWITCH_ORDER:
        a_k, b_k = sw_x[b] + 0.4, sw_x[b] + sw_w[b] - 0.4 + s_ext(b)
        mid = (a_k + b_k) / 2
        cands = [a_k + 0.05 * i for i in range(int((b_k - a_k) / 0.05) + 1)]
        cands = [c for c in cands if all(abs(c - f) >= 0.6 for f in forbidden + list(bit_x.values()))]
        assert cands, (b, a_k, b_k, forbidden)
        bit_x[b] = min(cands, key=lambda c: abs(c - mid))

    # ==== source array ===========================================================
    cells = assign()
    ncol = COLS + 2
    xa = -(ncol * PX - 0.21) / 2          # left edge of column 0's diffusion
    unit = kit.device(layout, "nmos", w="2u", l="0.5u", ng="1")
    track_x1 = min(xa, min(bit_x.values()) - 0.4)
    track_x2 = max(-xa, max(bit_x.values()) + 0.4)
    for r in range(ROWS):
        y0 = r * RP
        row_bits = set()
        dummy = []
        for col in range(ncol):
            xc = xa + col * PX
            place(unit, xc, y0)
            bit = cells.get((r, col - 1)) if 1 <= col <= COLS else None
            dummy.append(bit is None)
            xs, xg, xd = xc + 0.15, xc + 0.59, xc + 1.03
            rect("Metal1", xs - 0.105, y0 - 0.9, xs + 0.105, y0 + 0.1)          # source to VSS
            if bit is None:
                rect("GatPoly", xc + 0.34, y0 - 0.48, xc + 0.84, y0 - 0.18)
                rect("Cont", xg - 0.08, y0 - 0.41, xg + 0.08, y0 - 0.25)
                rect("Metal1", xs - 0.105, y0 - 0.46, xd + 0.105, y0 - 0.20)
                rect("Metal1", xd - 0.105, y0 - 0.9, xd + 0.105, y0 + 0.1)      # drain to VSS
            else:
                row_bits.add(bit)
                k = BITS.index(bit)
                yt = y0 + TRACK0 + TRACK_P * k + TRACK_W / 2
                rect("Metal1", xd - 0.105, y0 + 1.9, xd + 0.105, yt + 0.145)
                via("Via1", xd, yt)
                # VBN: strap contact and via to the row's VBN line
                rect("Cont", xg - 0.08, y0 - 0.41, xg + 0.08, y0 - 0.25)
                rect("Metal1", xg - 0.145, y0 - 0.52, xg + 0.145, y0 - 0.16)
                via("Via1", xg, y0 - 0.33)
        # poly VBN straps over runs of live cells
        col = 0
        while col < ncol:
            if dummy[col]:
                col += 1
                continue
            start = col
            while col < ncol and not dummy[col]:
                col += 1
            rect("GatPoly", xa + start * PX + 0.34, y0 - 0.48, xa + (col - 1) * PX + 0.84, y0 - 0.18)
        # rails and lines
        rect("Metal1", xa, y0 - 1.4, X_VSS + 0.3, y0 - 0.9)                 # VSS rail
        tie_row(xa + 0.1, -xa - 0.1, y0 - 1.15, True)
        rect("Metal2", X_VBN - 0.3, y0 - 0.53, -xa, y0 - 0.13)               # VBN line
        via("Via2", X_VBN, y0 - 0.33)
        via("Via1", X_VSS, y0 - 1.15)                                        # VSS to its riser
        rect("Metal2", X_VSS - 0.3, y0 - 1.4, X_VSS + 0.3, y0 - 0.9)
        via("Via2", X_VSS, y0 - 1.15)
        for bit in row_bits:
            k = BITS.index(bit)
            ylo = y0 + TRACK0 + TRACK_P * k
            rect("Metal2", track_x1, ylo, track_x2, ylo + TRACK_W)
            via("Via2", bit_x[bit], ylo + TRACK_W / 2)

    # ==== driver row ==============================================================
    yd = Y_DRV
    yP = yd + 3.3
    row_x1 = min(drv_x0.values()) - 1.0
    row_x2 = max(drv_out.values()) + 0.8
    rect("Metal1", row_x1, yd - 1.0, X_VSS + 0.3, yd - 0.5)                    # VSS rail
    tie_row(row_x1 + 0.1, row_x2 - 0.1, yd - 0.75, True)
    rect("Metal2", X_VSS - 0.3, yd - 1.0, X_VSS + 0.3, yd - 0.5)
    via("Via1", X_VSS, yd - 0.75)
    via("Via2", X_VSS, yd - 0.75)
    rect("NWell", X_VDD - 0.5, yd + 2.95, row_x2 + 0.5, yd + 6.4)
    rect("Metal1", X_VDD - 0.3, yd + 5.6, row_x2, yd + 6.1)                  # VDD rail
    tie_row(X_VDD - 0.2, row_x2 - 0.2, yd + 5.85, False)
    rect("Metal2", X_VDD - 0.3, yd + 5.6, X_VDD + 0.3, yd + 6.1)
    rect("Metal3", X_VDD - 0.3, yd + 5.6, X_VDD + 0.3, yd + 6.1)
    via("Via1", X_VDD, yd + 5.85)
    via("Via2", X_VDD, yd + 5.85)
    via("Via3", X_VDD, yd + 5.85)
    rect("Metal4", X_VDD - 0.3, Y_BOT, X_VDD + 0.3, yd + 6.1)

    def inverter(x0, p, n):
        """Stage with column 0 at x0; returns the x of its last column."""
        (wp, ngp), (wn, ngn) = p, n
        wpn, wnn = float(wp[:-1]) / ngp, float(wn[:-1]) / ngn
        place(kit.device(layout, "nmos", w=wn, l="0.13u", ng=str(ngn)), x0 - 0.15, yd + 2.0 - wnn)
        place(kit.device(layout, "pmos", w=wp, l="0.13u", ng=str(ngp)), x0 - 0.15, yP)
        # gates: strap between the rows, P gates brought down to it
        x_last = x0 + ngp * CP
        rect("GatPoly", x0 - 0.15, yd + 2.18, x_last - 0.19, yd + 2.50)
        for g in range(1, ngp + 1):
            xg = x0 + (g - 1) * CP + 0.255
            rect("GatPoly", xg - 0.065, yd + 2.40, xg + 0.065, yP - 0.10)
        rect("Cont", x0 - 0.08, yd + 2.26, x0 + 0.08, yd + 2.42)
        rect("Metal1", x0 - 0.16, yd + 2.19, x0 + 0.16, yd + 2.49)
        via("Via1", x0, yd + 2.34)
        rect("Metal2", x0 - 0.145, yd + 2.21, x0 + 0.145, yd + 2.47)
        # sources and outputs
        for j in range(ngp + 1):
            xj = x0 + j * CP
            if j % 2 == 0:
                if j <= ngn:
                    rect("Metal1", xj - 0.1, yd - 0.5, xj + 0.1, yd + 2.0 - wnn + 0.1)
                rect("Metal1", xj - 0.1, yP + wpn - 0.1, xj + 0.1, yd + 5.6)
            else:
                ylo = yd + 1.9 if j <= ngn else yd + 2.75
                rect("Metal1", xj - 0.105, ylo, xj + 0.105, yP + 0.1)
                via("Via1", xj, yd + 2.95)
        rect("Metal2", x0 + CP - 0.145, yd + 2.75, x_last + 0.6, yd + 3.15)
        return x_last

    for b in BITS:
        p1, n1, p2, n2 = DRIVERS[b]
        x0 = drv_x0[b]
        x_last1 = inverter(x0, p1, n1)
        x0_2 = x_last1 + 1.02
        x_last2 = inverter(x0_2, p2, n2)
        # stage 1 output to stage 2 input
        rect("Metal2", x0 + CP - 0.145, yd + 2.75, x0_2 + 0.15, yd + 3.15)
        rect("Metal2", x0_2 - 0.15, yd + 2.21, x0_2 + 0.15, yd + 3.15)
        # input: Metal2 to Metal4, down to the bottom edge
        rect("Metal2", x0 - 0.6, yd + 2.21, x0 + 0.145, yd + 2.47)
        xi = x0 - 0.4
        via("Via2", xi, yd + 2.34)
        rect("Metal3", xi - 0.2, yd + 2.14, xi + 0.2, yd + 2.54)
        via("Via3", xi, yd + 2.34)
        rect("Metal4", xi - 0.2, Y_BOT, xi + 0.2, yd + 2.54)
        port("Metal4", INPUT[b], xi - 0.2, Y_BOT, xi + 0.2, Y_BOT + 0.6)
        # output: up in Metal4 to the switch's g track
        xo = drv_out[b]
        assert abs(xo - (x_last2 + 0.45)) < 1e-6
        via("Via2", xo, yd + 2.95)

    # ==== switch row ==============================================================
    ys = Y_SW
    S_TRK = (ys - 1.3, ys - 0.7)
    T_BUS = (ys + 0.4, ys + 1.6)          # over the diffusion
    G_TRK = (ys + 2.75, ys + 3.15)
    for b in BITS:
        ng = SWITCH_NG[b]
        x_left = sw_x[b]
        place(kit.device(layout, "nmos", w=f"{2 * ng}u", l="0.13u", ng=str(ng)), x_left, ys)
        x_right = x_left + sw_w[b]
        for j in range(ng + 1):
            xj = x_left + 0.15 + j * CP
            if j % 2 == 0:        # source side: down to s
                rect("Metal1", xj - 0.13, S_TRK[0] + 0.1, xj + 0.13, ys + 0.2)
                via("Via1", xj, (S_TRK[0] + S_TRK[1]) / 2)
            else:                 # drain side: TAIL over the diffusion, gate strap above it
                rect("Metal1", xj - 0.105, T_BUS[0] - 0.06, xj + 0.105, T_BUS[1] + 0.06)
                for k in (-1, 0, 1):
                    via("Via1", xj, (T_BUS[0] + T_BUS[1]) / 2 + 0.41 * k)
                right = 0.32 if j + 1 <= ng else 0.15
                rect("GatPoly", xj - 0.32, ys + 2.18, xj + right, ys + 2.48)
                rect("Cont", xj - 0.08, ys + 2.25, xj + 0.08, ys + 2.41)
                rect("Metal1", xj - 0.13, ys + 2.20, xj + 0.13, G_TRK[1] - 0.05)
                via("Via1", xj, (G_TRK[0] + G_TRK[1]) / 2)
        rect("Metal2", x_left, G_TRK[0], x_right, G_TRK[1])
        rect("Metal2", x_left, S_TRK[0], x_right + s_ext(b), S_TRK[1])
        # bit riser
        xb = bit_x[b]
        k = BITS.index(b)
        y_first = min(r * RP for r in range(ROWS) if b in {cells.get((r, c)) for c in range(COLS)})
        rect("Metal3", xb - 0.15, y_first + TRACK0 + TRACK_P * k, xb + 0.15, S_TRK[1])
        via("Via2", xb, (S_TRK[0] + S_TRK[1]) / 2)
        # gate: straight down from its driver in Metal3
        xo = drv_out[b]
        yg = (G_TRK[0] + G_TRK[1]) / 2
        rect("Metal3", xo - 0.2, yg - 0.2, xo + 0.2, Y_DRV + 3.15)
        via("Via2", xo, yg)
    x_t1 = min(sw_x.values())
    x_t2 = max(sw_x[b] + sw_w[b] for b in BITS)
    rect("Metal2", x_t1, T_BUS[0], x_t2, T_BUS[1])
    # TAIL leaves at the top edge: a Metal4 strap from the bus over the drivers
    inputs = [drv_x0[b] - 0.4 for b in BITS]
    x_t = min((0.05 * i for i in range(-100, 101)),
              key=lambda x: (any(abs(x - xi) < 1.0 + 0.2 + 0.3 for xi in inputs), abs(x)))
    assert not any(abs(x_t - xi) < 1.5 for xi in inputs)
    for kx in (-0.63, -0.21, 0.21, 0.63):
        for ky in (-0.41, 0.0, 0.41):
            via("Via2", x_t + kx, (T_BUS[0] + T_BUS[1]) / 2 + ky)
            via("Via3", x_t + kx, (T_BUS[0] + T_BUS[1]) / 2 + ky)
    rect("Metal3", x_t - 0.8, T_BUS[0], x_t + 0.8, T_BUS[1])
    rect("Metal4", x_t - 1.0, T_BUS[0], x_t + 1.0, Y_TOP)
    port("Metal4", "TAIL", x_t - 1.0, Y_TOP - 0.6, x_t + 1.0, Y_TOP)

    # ==== side risers and bottom pins ==============================================
    rect("Metal3", X_VBN - 0.3, Y_BOT, X_VBN + 0.3, (ROWS - 1) * RP - 0.13)
    rect("Metal3", X_VSS - 0.3, Y_BOT, X_VSS + 0.3, Y_DRV - 0.5)
    port("Metal3", "VBN", X_VBN - 0.3, Y_BOT, X_VBN + 0.3, Y_BOT + 0.6)
    port("Metal3", "VSS", X_VSS - 0.3, Y_BOT, X_VSS + 0.3, Y_BOT + 0.6)
    port("Metal4", "VDD", X_VDD - 0.3, Y_BOT, X_VDD + 0.3, Y_BOT + 0.6)

    return top, pins


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, pins = draw(layout)
    print(kit.write(layout, cell, Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds") / "qdac.gds"))
    print(f"size {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
