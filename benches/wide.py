# ------------------------------------------------------------------------------
# wide.py  The variant in wideband mode: notch, gain, match and noise
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import margin, tune                                       # noqa: E402
from bucina import measure, ngspice, trim                              # noqa: E402

MATCH_BAND   = (3.1e9, 10.6e9)
INPUT_BAND   = (1e9, 20e9)
NOISE_STEP   = 10e6

# The fine sweep round the notch finds a narrow region of negative input
# resistance just above it, which the 200 points a decade would step over.
PAD_SWEEPS = (
    "dec 200 1e9 20e9",
    "lin 751 3.1e9 10.6e9",
    "lin 1001 4.8e9 5.8e9",
)


def passband_noise(bench, setting):
    """Highest noise figure over the passbands, in 10 MHz steps."""
    figures = []
    for low, high in trim.PASSBANDS:
        points = int(round((high - low) / NOISE_STEP)) + 1
        figures += tune.noise_figures(bench, setting, low, high, points)
    return max(figures)


def main():
    folder = ngspice.work_folder("wide")
    bench = trim.AcBench(folder, "wide", top="bucina_dual", mode=trim.WIDE)
    settings = bench.channels()

    print("channel   bank  qcode  onset  notch_MHz  notch_gain_dB  pass_gain_dB  rejection_dB  depth_dB")
    for setting in settings:
        notch = setting.point
        setting.extra["depth_db"] = notch.gain_db - notch.notch_gain_db
        print(f"{setting.target_mhz:<9d} {setting.bank:<5d} {setting.qcode:<6d} {setting.onset:<6d} "
              f"{notch.centre / 1e6:<10.1f} {notch.notch_gain_db:<14.2f} {notch.gain_db:<13.2f} "
              f"{setting.extra['rejection_db']:<13.2f} {setting.extra['depth_db']:.2f}")
    margin.report(settings)

    # match, input resistance, gain and noise at the 5250 setting
    middle = next(s for s in settings if s.target_mhz == 5250)
    frequency, voltage = tune.pad_voltage(bench, middle, PAD_SWEEPS)
    impedance = measure.pad_impedance(voltage, trim.EMF)
    return_loss = measure.return_loss_min_db(frequency, 2 * voltage / trim.EMF - 1, *MATCH_BAND)
    resistance = measure.lowest_resistance(frequency, impedance, *INPUT_BAND)

    print(f"rejection_min_db = {min(s.extra['rejection_db'] for s in settings):.3f}")
    print(f"depth_min_db = {min(s.extra['depth_db'] for s in settings):.3f}")
    print(f"notch_err_mhz = {max(abs(s.point.centre / 1e6 - s.target_mhz) for s in settings):.3f}")
    print(f"gain_min_db = {middle.point.gain_db:.3f}")
    print(f"nf_max_db = {passband_noise(bench, middle):.3f}")
    print(f"return_loss_min_db = {return_loss:.3f}")
    print(f"rin_min_ohm = {resistance:.3f}")
    print(f"power_mw = {tune.idle_power(bench, middle):.3f}")


if __name__ == "__main__":
    main()
