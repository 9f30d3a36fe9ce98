# ------------------------------------------------------------------------------
# pd.py  Power-down current with the clock running
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice, wake                                       # noqa: E402

STOP     = 1e-6
WINDOW   = 100e-9
MAX_STEP = "20p"


def main():
    folder = ngspice.work_folder("pd")

    # EN stays low for the whole run, so the reference never starts. The
    # sequencer holds BANK at 0 while EN is low, and EN low turns every bank
    # switch off whatever its code, so BANKIN at 31 only sets the input pins.
    run = wake.Wake(stop=STOP, enable_time=2 * STOP, trim=31, bank=31, max_step=MAX_STEP,
                    saves=("i(vsupply)", "i(vdigital)"))
    table = run.run(folder, "pd")
    time = table["time"]
    current = -(table["i(vsupply)"] + table["i(vdigital)"])
    window = time >= STOP - WINDOW
    if window.sum() < 50:
        raise SystemExit("pd: the transient holds too few points in its last 100 ns")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    analog = -np.trapezoid(table["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"analog supply {analog * 1e6:.4f} uA, sequencer supply {(mean - analog) * 1e6:.4f} uA "
          "(output drivers only; the synthesised cells are not yet at transistor level)")
    print(f"idd_ua = {mean * 1e6:.4f}")


if __name__ == "__main__":
    main()
