# ------------------------------------------------------------------------------
# tune.py  Trim search, centre, Q, gain, noise and power
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim                              # noqa: E402

BAND       = (5.15e9, 5.35e9, 201)
IDLE_STEP  = "100p"          # the idle run holds its operating point, so 5 ps gave the same mean
IDLE_STOP  = "250n"
IDLE_FROM  = 200e-9


def noise_figures(bench, setting, start, stop, points):
    """Noise figure at each point of a linear sweep, at the setting's codes."""
    bench._set(setting.bank, setting.qcode, trim.EMF, 0)
    found = bench.session.analyse(f"ac lin {points} {start} {stop}", ("v(mixin)",))
    transfer = np.abs(found["v(mixin)"]) / trim.EMF
    bench.session.command(f"noise v(mixin) vsource lin {points} {start} {stop}")

    # A sweep of more than one point leaves its integrated noise as the current plot.
    if points > 1:
        bench.session.command("setplot previous")
    density = bench.session.vector("onoise_spectrum").real ** 2
    bench.session.command("destroy all")
    if len(density) != len(transfer):
        raise ngspice.SimulationError(f"noise gave {len(density)} points for {len(transfer)} of transfer")
    return [measure.noise_figure_db(noise, gain) for noise, gain in zip(density, transfer)]


def noise_figure(bench, setting):
    centre = setting.point.centre
    return noise_figures(bench, setting, centre, centre, 1)[0]


def pad_voltage(bench, setting, sweeps):
    """V(pad) over .ac sweeps such as 'lin 201 5.15e9 5.35e9', merged in frequency order."""
    bench._set(setting.bank, setting.qcode, trim.EMF, 0)
    found = [bench.session.analyse(f"ac {sweep}", ("frequency", "v(pad)")) for sweep in sweeps]
    return trim.merge_sweeps(*[(run["frequency"].real, run["v(pad)"]) for run in found])


def return_loss(bench, setting):
    start, stop, points = BAND
    frequency, voltage = pad_voltage(bench, setting, [f"lin {points} {start} {stop}"])
    gamma = 2 * voltage / trim.EMF - 1
    return measure.return_loss_min_db(frequency, gamma, start, stop)


def idle_power(bench, setting):
    found = bench.transient(setting.bank, setting.qcode, f"tran {IDLE_STEP} {IDLE_STOP} 0 {IDLE_STEP}",
                            ("time", "i(vsupply)"))
    time = found["time"].real
    current = -found["i(vsupply)"].real
    window = time >= IDLE_FROM
    if window.sum() < 100:
        raise ngspice.SimulationError("the idle transient holds too few points in its window")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return bench.vdd * mean * 1e3


def report(bench):
    """Channel settings with centre, Q, gain, noise, match and power, printed as figures."""
    settings = bench.channels()

    for setting in settings:
        setting.extra["nf_db"] = noise_figure(bench, setting)
        setting.extra["return_loss_db"] = return_loss(bench, setting)

    print("channel   bank  qcode  onset  q40   centre_MHz  Q      gain_dB  NF_dB   RL_dB")
    for setting in settings:
        point = setting.point
        print(f"{setting.target_mhz:<9d} {setting.bank:<5d} {setting.qcode:<6d} {setting.onset:<6d} "
              f"{setting.q40:<5d} {point.centre / 1e6:<11.1f} {point.q:<6.1f} {point.gain_db:<8.2f} "
              f"{setting.extra['nf_db']:<7.2f} {setting.extra['return_loss_db']:.2f}")

    for setting in settings:
        error = abs(setting.point.centre / 1e6 - setting.target_mhz)
        print(f"centre_err_{setting.target_mhz}_mhz = {error:.3f}")
    print(f"q_min = {min(s.point.q for s in settings):.3f}")
    print(f"gain_min_db = {min(s.point.gain_db for s in settings):.3f}")
    print(f"gain_max_db = {max(s.point.gain_db for s in settings):.3f}")
    print(f"nf_max_db = {max(s.extra['nf_db'] for s in settings):.3f}")
    print(f"return_loss_min_db = {min(s.extra['return_loss_db'] for s in settings):.3f}")

    middle = next(s for s in settings if s.target_mhz == 5250)
    print(f"power_mw = {idle_power(bench, middle):.3f}")
    return settings


def main():
    folder = ngspice.work_folder("tune")
    bench = trim.AcBench(folder, "tune")
    settings = report(bench)

    if "--plot" in sys.argv:
        from bucina import plots
        plots.response(bench, settings, ngspice.ROOT / "build" / "tune_response.png")


if __name__ == "__main__":
    main()
