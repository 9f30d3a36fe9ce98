# ------------------------------------------------------------------------------
# quiet.py  No oscillation from power-up, with kicks and a control
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim, wake                        # noqa: E402

SUPPLY_RAMP   = 100e-9
ENABLE_TIME   = 300e-9
STOP          = 1.2e-6


def main():
    folder = ngspice.work_folder("quiet")

    # trim at this corner
    bench = trim.AcBench(folder, "quiet_ac")
    setting = bench.channel(5250)
    bench.session.destroy()
    print(f"setting bank {setting.bank} qcode {setting.qcode} onset {setting.onset}")

    # positive control: the pair past onset must be seen to grow
    control_code = setting.onset + wake.CONTROL_CODES
    if control_code > trim.CODES - 1:
        raise SystemExit(f"quiet: onset {setting.onset} leaves no code two past it for the control")
    control = wake.Wake(stop=wake.CONTROL_STOP, enable_time=0.0, trim=0, bank=setting.bank,
                        fixed_codes=(control_code, setting.bank), kicks=[20e-9])
    table = control.run(folder, "control")
    mids, amplitudes = measure.cycle_amplitudes(table["time"], table["v(mixin)"], setting.point.centre)
    grown = amplitudes[mids >= wake.CONTROL_STOP - 50e-9].max()
    print(f"control at code {control_code}: {grown * 1e3:.3f} mV in the last 50 ns")
    if grown <= wake.CONTROL_LEVEL:
        raise SystemExit("quiet: the positive control did not grow, so the run cannot see an oscillation")

    # power-up with kicks through the whole wake-up
    start = wake.qon_time(ENABLE_TIME)
    kicks = wake.kick_times(start, STOP)
    run = wake.Wake(stop=STOP, enable_time=ENABLE_TIME, trim=setting.qcode, bank=setting.bank,
                    supply_ramp=SUPPLY_RAMP, kicks=kicks)
    table = run.run(folder, "quiet")
    time = table["time"]

    rise = np.nonzero(table["v(qon)"] >= 0.5 * ngspice.corner_value("vdd", 1.2))[0]
    if len(rise) == 0 or abs(time[rise[0]] - start) > 2e-9:
        raise SystemExit("quiet: QON did not rise at the expected clock edge, so the kicks are misplaced")

    # Amplitude per carrier cycle, so that the slow settling of the bias after
    # QON does not read as an oscillation.
    mids, amplitudes = measure.cycle_amplitudes(time, table["v(mixin)"], setting.point.centre)
    peaks = [amplitudes[(mids >= low) & (mids < high)].max() for low, high in wake.windows(kicks, STOP)]
    print("window peaks (mV): " + " ".join(f"{peak * 1e3:.4f}" for peak in peaks))
    print(f"idle_osc_mv = {max(peaks) * 1e3:.4f}")


if __name__ == "__main__":
    main()
