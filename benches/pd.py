# ------------------------------------------------------------------------------
# pd.py  Power-down current with the sequencer's cells and clock
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice, wake                                       # noqa: E402

ROUTED      = ngspice.ROOT / "build" / "flow" / "bucina_seq.cdl"
STOP        = 16 * wake.CLOCK_PERIOD   # whole periods, so a doubled run ends at the same clock phase
WINDOW      = 100e-9
MAX_STEP    = 1e-9           # power-down carries no RF; the clock's corners are breakpoints
SUPPLY_RAMP = 20e-9
HEADER      = "@n.xpower.xheader.nsg13_lv_pmos[ide]"

# supply currents, each with its sign into the circuit
PARTS = {
    "analog":  ("i(vsupply)",      -1),
    "digital": ("i(vdigital)",     -1),
    "clock":   ("i(vclockpower)",   1),
    "switch":  ("i(vswitchpower)",  1),
    "codes":   ("i(vcodes)",        1),
    "header":  (HEADER,             1),
}
PIN = "i(vclockpin)"


def integral(time, values, start, stop):
    """Integral of values from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points)


def pin_share(table, start, stop):
    """Charge into CLK per period times the clock rate, in A.

    The charge is summed over each high half-period, since the buffer
    charges the pin only then. Trapezoidal steps leave the pin's current
    ringing from step to step, so its positive part would overstate it.
    """
    time = table["time"]
    first = wake.first_edge_after(start)
    charges = []
    for edge in range(first, first + int((stop - start) / wake.CLOCK_PERIOD) + 1):
        rise = wake.clock_edge(edge)
        fall = rise + wake.CLOCK_PERIOD / 2
        if fall <= stop:
            charges.append(integral(time, table[PIN], rise, fall))
    if not charges:
        raise ngspice.SimulationError("no whole high half-period of the clock in the window")
    return np.mean(charges) / wake.CLOCK_PERIOD


def window_means(table, stop, window=WINDOW):
    """Mean of each part's current over the last window of the run, in A."""
    time = table["time"]
    inside = time >= stop - window
    if inside.sum() < 50 or time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError("the transient holds too few points in its last 100 ns")
    span = time[inside][-1] - time[inside][0]
    means = {part: sign * np.trapezoid(table[vector][inside], time[inside]) / span
             for part, (vector, sign) in PARTS.items()}
    means["pin"] = pin_share(table, stop - window, stop)
    return means


def split(means):
    """The figure and its parts, in A: the parts add up to the figure."""
    parts = {
        "analog supply":           means["analog"],
        "header":                  means["header"],
        "clamps and ENS":          means["switch"] - means["header"],
        "clock pin":               means["pin"],
        "clock buffer":            means["clock"] - means["pin"],
        "code inputs":             means["codes"],
    }
    total = means["analog"] + means["digital"]
    rest = total - sum(parts.values())
    if abs(rest) > 1e-3 * abs(total) + 1e-12:
        raise ngspice.SimulationError(f"the parts miss {rest * 1e6:.4f} uA of the supply current")
    return total, parts


# Input words of each top level, every pin that it leaves free held high
INPUTS = {
    "bucina":      {"trim": 31, "bank": 31},
    "bucina_dual": {"trim": 31, "bank": 31, "mode": 1, "wide_trim": 31},
}


def measure(folder, stop=STOP, max_step=MAX_STEP, name="pd", top="bucina"):
    """Figure and parts of one power-down run of the routed sequencer and a top level."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = wake.gate_netlist(ROUTED, folder)
    # EN stays low for the whole run, so the reference never starts. The
    # sequencer holds BANK and MODE at 0 while EN is low, and EN low turns
    # every bank switch off whatever its code, so the words at 31 only set
    # the input pins. The supply ramps from 0 with uic, because after an
    # operating point the transient at slow ran past 10 CPU-minutes. The
    # analog part then still settles in the window, so at tt the figure reads
    # 3 % above a run from an operating point, while at fast the two agree.
    run = wake.Wake(stop=stop, enable_time=2 * stop, **INPUTS[top], top=top, max_step=f"{max_step:.4e}",
                    saves=(*(vector for vector, _ in PARTS.values()), PIN), cells=netlist,
                    supply_ramp=SUPPLY_RAMP, uic=True)
    table = run.run(folder, name)
    means = window_means(table, stop)
    total, parts = split(means)
    return netlist, total, parts


def main(top="bucina", name="pd"):
    folder = ngspice.work_folder(name)
    netlist, total, parts = measure(folder, name=name, top=top)
    print(f"{top}, routed sequencer {netlist.instances} cells from {ROUTED}")
    for part, current in parts.items():
        print(f"{part:<22} {current * 1e6:9.4f} uA")
    print(f"idd_ua = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()
