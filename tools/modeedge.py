# ------------------------------------------------------------------------------
# modeedge.py  One MODE edge each way at fixed codes
# ------------------------------------------------------------------------------
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from blocks import CORNERS, EXTRACTED_CORE                            # noqa: E402
from bucina import measure, ngspice, trim, wake                        # noqa: E402

BANK       = 14               # codes of the first edge run, as the sequencer holds them at a mode change
QCODE      = 0
CARRIER    = 5.25e9
EDGE       = 100e-12
LEAD       = 20e-9
SPAN       = 400e-9           # each mode held this long after its edge
WINDOW     = 50e-9            # a kick period of the mode-change bench
BAND       = 2e-3             # RFOUT settled within 2 mV of its final level
TAIL       = 20e-9            # final level, mean of the last 20 ns
MAX_STEP   = os.environ.get("MODEEDGE_STEP", "8p")     # 24 points a carrier cycle
WORKERS    = 2
SAVES      = ("v(mixin)", "v(rfout)", "v(mode)", "v(xdut.wd)",
              "v(xdut.xbuffer.gaten)", "v(xdut.xbuffer.gatew)")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def circuit(vdd, temp):
    rise = LEAD
    fall = LEAD + SPAN
    mode = [(0, 0), (rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    lines = [f"vsupply  vddsource 0 dc {vdd}",
             "rsupply  vddsource vdd 0.5",
             f"venable  en 0 dc {vdd}",
             f"vqon     qon 0 dc {vdd}",
             f"vmode    mode 0 {wake.pwl(mode)}",
             f"ireference vdd iref {trim.reference_current(temp):.6e}",
             "rreference vdd iref 1meg",
             *wake.rf_lines()]
    for name, word in (("qcode", QCODE), ("bank", BANK)):
        for bit in range(4, -1, -1):
            lines.append(f"v{name}{bit} {name}{bit} 0 dc {vdd if (word >> bit) & 1 else 0}")
    lines += ["xdut pad rfout iref en mode qon qcode4 qcode3 qcode2 qcode1 qcode0",
              "+ bank4 bank3 bank2 bank1 bank0 vdd 0 bucina_dual"]
    return "\n".join(lines), (rise, fall), fall + SPAN


def deck(corner):
    process, passives, vdd, temp = CORNERS[corner]
    body, edges, stop = circuit(vdd, temp)
    control = "\n".join([
        ".options method=trap",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {' '.join(SAVES)}",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        f"wrdata modeedge.txt {' '.join(SAVES)}",
        ".endc"])
    text = "\n".join([f"* modeedge at {corner}", ngspice.corner_header(process, passives, vdd, temp),
                      ngspice.netlist_text("bucina_dual"),
                      f".include {ROOT / 'cells' / 'bucina_dual.spice'}",
                      f".include {ROOT / 'models' / 'passives.spice'}",
                      body, control, ".end", ""])
    return text, edges, stop


# ------------------------------------------------------------------------------
# Figures of one edge
# ------------------------------------------------------------------------------
def edge_figures(time, mixin, rfout, edge, end):
    mids, amplitudes = measure.cycle_amplitudes(time, mixin, CARRIER)
    window = amplitudes[(mids >= edge) & (mids < edge + WINDOW)].max()
    later = amplitudes[(mids >= edge + WINDOW) & (mids < end)].max()

    before = np.interp(edge, time, rfout)
    after = (time > edge) & (time < end)
    final = rfout[(time >= end - TAIL) & (time < end)].mean()
    excursion = rfout[after] - before
    largest = excursion[np.argmax(np.abs(excursion))]
    outside = np.abs(rfout[after] - final) > BAND
    settled = time[after][outside][-1] - edge if outside.any() else 0.0
    return window, later, before, largest, final, settled


def run(corner):
    folder = ROOT / "build" / "modeedge" / corner
    text, edges, stop = deck(corner)
    table = folder / "modeedge.txt"
    if table.exists():
        table.unlink()
    ngspice.run(text, folder, "modeedge", timeout=7200)
    data = wake.unique_times(ngspice.read_table(table))
    rows = []
    for name, edge, end in (("to_wb", edges[0], edges[1]), ("to_nb", edges[1], stop)):
        rows.append((corner, name, *edge_figures(data["time"], data["v(mixin)"], data["v(rfout)"], edge, end)))
    return rows


def main():
    corners = sys.argv[1].split(",") if len(sys.argv) > 1 else ["tt", "slow", "slow_hot", "fast"]
    if not EXTRACTED_CORE.is_file():
        raise SystemExit(f"modeedge: no extracted core {EXTRACTED_CORE}")
    os.environ["SIGNOFF_NETLIST"] = str(EXTRACTED_CORE)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, corners))

    print(f"one MODE edge each way, bank {BANK}, Q code {QCODE}, extracted core, step {MAX_STEP}")
    print(f"{'corner':<9} {'edge':<6} {'window mV':>9} {'later mV':>9} {'RFOUT V':>8} "
          f"{'excursion mV':>12} {'final V':>8} {'settled ns':>10}")
    for rows in results:
        for corner, name, window, later, before, largest, final, settled in rows:
            print(f"{corner:<9} {name:<6} {window * 1e3:9.4f} {later * 1e3:9.4f} {before:8.4f} "
                  f"{largest * 1e3:12.1f} {final:8.4f} {settled * 1e9:10.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"processor time {(children.ru_utime + children.ru_stime) / 60:.1f} min in ngspice")


if __name__ == "__main__":
    main()
