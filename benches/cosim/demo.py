#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# demo.py  Runs demo.sp and decodes the sequencer outputs
# ------------------------------------------------------------------------------
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
from bucina.ngspice import SimulationError, header_text, read_table, run  # noqa: E402
from build import build  # noqa: E402

TRIM         = 20
BANK_WORD    = 9
RELEASE_EDGE = 2
SETTLE       = 16
SAMPLE_DELAY = 5e-9
CPU_TIME     = re.compile(r"Transient analysis time\s*=\s*([0-9.eE+-]+)")
ITERATIONS   = re.compile(r"Transient iterations\s*=\s*(\d+)")


def crossings(time, values, level):
    """Rising crossing times of values through level, linearly interpolated."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def expected_state(edge):
    """QON, QCODE, BANK and READY after gated edge number edge."""
    qon_edge = RELEASE_EDGE + SETTLE
    qon      = int(edge >= qon_edge)
    code     = min(TRIM, max(0, edge - qon_edge))
    bank     = BANK_WORD if edge >= RELEASE_EDGE + 4 else 0
    ready    = int(edge >= qon_edge + TRIM)
    return qon, code, bank, ready


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cosim"))
    folder.mkdir(parents=True, exist_ok=True)

    # run folder
    build(folder)
    shutil.copy(HERE / "sequencer.spice", folder / "sequencer.spice")
    (folder / "header.spice").write_text(header_text())
    table = folder / "demo_outputs.txt"
    if table.exists():
        table.unlink()
    log = run((HERE / "demo.sp").read_text(), folder, "demo")

    cpu = CPU_TIME.search(log)
    iterations = ITERATIONS.search(log)
    if not cpu or not iterations:
        raise SimulationError("no transient time in the ngspice log")

    # decode each gated edge
    columns = read_table(table)
    time = columns["time"]
    supply = float(columns["v(en)"].max())
    half = supply / 2
    enable_time = crossings(time, columns["v(en)"], half)[0]
    edges = [t for t in crossings(time, columns["v(clk)"], half) if t > enable_time]

    def level(name, moment):
        return int(np.interp(moment, time, columns[name]) > half)

    mismatches = 0
    rows = []
    for number, edge_time in enumerate(edges, start=1):
        moment = edge_time + SAMPLE_DELAY
        if moment > time[-1]:
            break
        code = sum(level(f"v(qcode{bit})", moment) << bit for bit in range(5))
        bank = sum(level(f"v(bank{bit})", moment) << bit for bit in range(5))
        state = (level("v(qon)", moment), code, bank, level("v(ready)", moment))
        if state != expected_state(number):
            mismatches += 1
        rows.append((number, edge_time, state))

    for number, edge_time, state in rows:
        if number <= 2 or state != rows[number - 2][2]:
            print(f"edge {number:3d} at {edge_time * 1e9:8.3f} ns: QON {state[0]} QCODE {state[1]:2d} "
                  f"BANK {state[2]:2d} READY {state[3]}")
    print(f"checked_edges = {len(rows)}")
    print(f"mismatches = {mismatches}")
    print(f"transient_cpu_s = {float(cpu.group(1)):.1f}")
    print(f"transient_iterations = {int(iterations.group(1))}")


if __name__ == "__main__":
    main()
