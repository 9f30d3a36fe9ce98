# ------------------------------------------------------------------------------
# twotone.py  Two-tone intercept of the transistors at 5250 MHz
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim, wake                        # noqa: E402

# ------------------------------------------------------------------------------
# Tones and window
# ------------------------------------------------------------------------------
SPACING     = 2e6               # each tone from the centre
WINDOW      = 500e-9            # two beat periods, and every tone a whole number of cycles
SETTLE      = 550e-9            # gain still settling at slow after 150 ns
LEVELS_DBM  = (-52.0, -46.0)    # per tone, available from 50 ohm; at -40 the IM3 slope fell to 2.7 at tt
STEP        = "4p"
CHECK_STEP  = "2p"              # the step study, run at one corner
CHECK_AT    = "tt"
SAMPLE      = 2e-12             # uniform grid for the FFT
SLOPE       = (2.7, 3.3)        # IM3 slope that marks the weakly nonlinear range


def tone_circuit(temp, bank, qcode, centre, level_dbm):
    """The AC bench circuit with two sine sources in series for the RF source."""
    amplitude = measure.emf_for_dbm(level_dbm)
    text = trim.bench_circuit(temp)
    source = "vsource   emf     0      dc 0 ac {acrf}"
    if source not in text:
        raise ngspice.SimulationError("the bench circuit's RF source line has changed")
    tones = (f"vsource   emf     second dc 0 sin(0 {amplitude:.6e} {centre - SPACING:.6e})\n"
             f"vsecond   second  0      dc 0 sin(0 {amplitude:.6e} {centre + SPACING:.6e})")
    text = text.replace(source, tones)
    return text.replace(".param qcode=0 bankcode=16", f".param qcode={qcode} bankcode={bank}")


def spectrum_dbm(time, voltage, frequencies):
    """Power in 2 kohm at each frequency, from a rectangular window of whole cycles."""
    start = time[-1] - WINDOW
    grid = start + SAMPLE * np.arange(int(round(WINDOW / SAMPLE)))
    samples = np.interp(grid, time, voltage)
    lines = np.fft.rfft(samples) * 2 / len(samples)
    resolution = 1 / WINDOW
    found = {}
    for frequency in frequencies:
        index = frequency / resolution
        if abs(index - round(index)) > 1e-6:
            raise measure.MeasurementError(f"{frequency:.6e} Hz is not on the window's grid")
        amplitude = abs(lines[int(round(index))])
        found[frequency] = 10 * math.log10(amplitude ** 2 / (2 * 2e3) / 1e-3)
    return found


def run_tones(folder, setting, level_dbm, step):
    temp = ngspice.corner_value("temp", 27.0)
    centre = round(setting.point.centre / (1 / WINDOW)) * (1 / WINDOW)
    name = f"tones_{-level_dbm:.0f}_{step}"
    body = "\n".join([
        tone_circuit(temp, setting.bank, setting.qcode, centre, level_dbm),
        ".options method=trap",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(mixin)",
        f"tran {step} {SETTLE + WINDOW:.6e} 0 {step}",
        f"wrdata {name}.txt v(mixin)",
        ".endc",
    ])
    table_path = folder / f"{name}.txt"
    if table_path.exists():
        table_path.unlink()
    ngspice.run(ngspice.deck(body, title=f"{name} two-tone transient"), folder, name, timeout=7200)
    table = wake.unique_times(ngspice.read_table(table_path))
    time, voltage = table["time"], table["v(mixin)"]
    lower, upper = centre - SPACING, centre + SPACING
    power = spectrum_dbm(time, voltage, (lower, upper, 2 * lower - upper, 2 * upper - lower))
    fundamental = (power[lower] + power[upper]) / 2
    third = (power[2 * lower - upper] + power[2 * upper - lower]) / 2
    return fundamental, third


def intercept(levels, fundamentals, thirds):
    """Input power where the fundamental and IM3 lines cross, with their slopes."""
    crossing, slope_third, slope_fundamental = measure.line_intercept(levels, fundamentals, thirds)
    if not SLOPE[0] <= slope_third <= SLOPE[1]:
        raise measure.MeasurementError(f"IM3 slope {slope_third:.2f} lies outside {SLOPE}: not weakly nonlinear")
    return crossing, slope_fundamental, slope_third


def main():
    folder = ngspice.work_folder("twotone")
    bench = trim.AcBench(folder, "twotone")
    setting = bench.channel(5250)
    bench.session.destroy()
    print(f"setting bank {setting.bank} qcode {setting.qcode} centre {setting.point.centre / 1e6:.1f} MHz "
          f"Q {setting.point.q:.1f} gain {setting.point.gain_db:.2f} dB")

    steps = [STEP, CHECK_STEP] if ngspice.corner_name() == CHECK_AT else [STEP]
    results = {}
    for step in steps:
        fundamentals, thirds = [], []
        for level in LEVELS_DBM:
            fundamental, third = run_tones(folder, setting, level, step)
            fundamentals.append(fundamental)
            thirds.append(third)
            print(f"step {step:3s} tone {level:6.1f} dBm  fundamental {fundamental:7.2f} dBm  IM3 {third:7.2f} dBm")
        results[step] = (fundamentals, thirds, *intercept(LEVELS_DBM, fundamentals, thirds))

    fundamentals, thirds, iip3, slope_fundamental, slope_third = results[STEP]
    print(f"slope_fundamental = {slope_fundamental:.3f}")
    print(f"slope_im3 = {slope_third:.3f}")
    if CHECK_STEP in results:
        check = results[CHECK_STEP]
        print(f"im3_step_moved_db = {max(abs(a - b) for a, b in zip(thirds, check[1])):.3f}")
        print(f"iip3_half_step_dbm = {check[2]:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")


if __name__ == "__main__":
    main()
