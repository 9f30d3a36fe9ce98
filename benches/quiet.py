# ------------------------------------------------------------------------------
# quiet.py  No oscillation from power-up, with kicks and a control
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim, wake                        # noqa: E402

SUPPLY_RAMP   = 100e-9
ENABLE_TIME   = 112.5e-9       # twelve clock periods before 300 ns, so ENS misses the same edges
STOP          = 1.0125e-6      # the windows after QON of a wake-up with EN at 300 ns
QON_TOLERANCE = 2e-9
HALT_LEVEL    = 0.1            # 100 times the row's limit
HALT_SPAN     = 10e-9
CONTROL_KICK  = 20e-9


# ------------------------------------------------------------------------------
# Shared with the mode-change bench
# ------------------------------------------------------------------------------
def positive_control(folder, setting, bench="quiet", top="bucina", mode=trim.NARROW):
    """Code and amplitude of a run two codes past onset, which must grow for the bench to count."""
    code = setting.onset + wake.CONTROL_CODES
    if code > trim.CODES - 1:
        raise SystemExit(f"{bench}: onset {setting.onset} leaves no code two past it for the control")
    # The control ends once it has grown to the halt level, which is ten times
    # the level that it must reach.
    control = wake.Wake(stop=wake.CONTROL_STOP, enable_time=0.0, trim=0, bank=setting.bank, top=top,
                        mode=mode, fixed_codes=(code, setting.bank), kicks=[CONTROL_KICK],
                        halt_level=HALT_LEVEL, halt_after=CONTROL_KICK + 10e-9)
    table = control.run(folder, "control")
    mids, amplitudes = measure.cycle_amplitudes(table["time"], table["v(mixin)"], setting.point.centre)
    grown = amplitudes[mids >= table["time"][-1] - 50e-9].max()
    if grown <= wake.CONTROL_LEVEL:
        raise SystemExit(f"{bench}: the positive control at code {code} reached {grown * 1e3:.3f} mV "
                         "and did not grow, so the run cannot see an oscillation")
    return code, grown


def check_qon(time, qon, start, bench="quiet"):
    """Stop the bench unless QON rises at the clock edge that the kicks were placed from."""
    rise = np.nonzero(qon >= 0.5 * ngspice.corner_value("vdd", 1.2))[0]
    if len(rise) == 0 or abs(time[rise[0]] - start) > QON_TOLERANCE:
        raise SystemExit(f"{bench}: QON did not rise at the expected clock edge, so the kicks are misplaced")


def halt_peak(time, mixin, frequency):
    """Largest carrier-cycle amplitude at MIXIN just before a halt, which counts as a window."""
    mids, amplitudes = measure.cycle_amplitudes(time, mixin, frequency)
    peak = amplitudes[mids >= time[-1] - HALT_SPAN].max()

    # A halt on a fast excursion would leave the windows after it unjudged
    if peak < HALT_LEVEL / 4:
        raise SystemExit(f"halted at {peak * 1e3:.4f} mV per cycle, which is no oscillation, "
                         "so the windows after the halt were not judged")
    return peak


def idle_peaks(time, mixin, frequency, kicks, stop):
    """Largest carrier-cycle amplitude at MIXIN in each window after a kick that the run reached."""
    # Amplitude per carrier cycle, so that the slow settling of the bias after
    # QON does not read as an oscillation.
    mids, amplitudes = measure.cycle_amplitudes(time, mixin, frequency)
    reached = [(low, high) for low, high in wake.windows(kicks, stop) if np.any((mids >= low) & (mids < high))]
    if not reached:
        raise SystemExit("the run ended before the first idle window")
    return [amplitudes[(mids >= low) & (mids < high)].max() for low, high in reached]


# ------------------------------------------------------------------------------
# Power-up bench
# ------------------------------------------------------------------------------
def main():
    folder = ngspice.work_folder("quiet")

    # trim at this corner
    bench = trim.AcBench(folder, "quiet_ac")
    setting = bench.channel(5250)
    bench.session.destroy()
    print(f"setting bank {setting.bank} qcode {setting.qcode} onset {setting.onset}")

    # positive control: the pair past onset must be seen to grow
    control_code, grown = positive_control(folder, setting)
    print(f"control at code {control_code}: {grown * 1e3:.3f} mV in the last 50 ns")

    # power-up with kicks through the whole wake-up
    start = wake.qon_time(ENABLE_TIME)
    kicks = wake.kick_times(start, STOP)
    # An oscillation that has passed the halt level has failed the row, so the
    # run ends there and the windows after it are not simulated.
    first_window = wake.windows(kicks, STOP)[0][0]
    run = wake.Wake(stop=STOP, enable_time=ENABLE_TIME, trim=setting.qcode, bank=setting.bank,
                    supply_ramp=SUPPLY_RAMP, kicks=kicks, halt_level=HALT_LEVEL, halt_after=first_window)
    table = run.run(folder, "quiet")
    time = table["time"]

    check_qon(time, table["v(qon)"], start)
    peaks = idle_peaks(time, table["v(mixin)"], setting.point.centre, kicks, STOP)
    print("window peaks (mV): " + " ".join(f"{peak * 1e3:.4f}" for peak in peaks))
    if run.halted(table):
        skipped = len(wake.windows(kicks, STOP)) - len(peaks)
        peaks.append(halt_peak(time, table["v(mixin)"], setting.point.centre))
        print(f"halted at {time[-1] * 1e6:.4f} us with MIXIN past {HALT_LEVEL * 1e3:.0f} mV, "
              f"{peaks[-1] * 1e3:.4f} mV in the last {HALT_SPAN * 1e9:.0f} ns, {skipped} windows not run")
    print(f"idle_osc_mv = {max(peaks) * 1e3:.4f}")

if __name__ == "__main__":
    main()
