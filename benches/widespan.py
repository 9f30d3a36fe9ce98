# ------------------------------------------------------------------------------
# widespan.py  Notches of the bank's end codes, and the narrowband span
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import span                                               # noqa: E402
from bucina import measure, ngspice, trim                              # noqa: E402


def main():
    folder = ngspice.work_folder("widespan")
    bench = trim.AcBench(folder, "widespan", top="bucina_dual", mode=trim.WIDE)

    # A notch beyond the window is given as the window's edge, where the gain is lowest.
    print("bank  qcode  onset  notch_MHz  window  notch_gain_dB  pass_gain_dB  rejection_dB")
    notches = {}
    for bank in (span.LOWEST_BANK, span.HIGHEST_BANK):
        notch, onset = bench.notch_setting(bank)
        notches[bank] = notch.centre / 1e6
        print(f"{bank:<5d} {notch.qcode:<6d} {onset:<6d} {notches[bank]:<10.1f} "
              f"{'inside' if notch.inside else 'edge':<7} {notch.notch_gain_db:<14.2f} "
              f"{notch.gain_db:<13.2f} {bench.rejection(notch, notch.centre):.2f}")
    print(f"lowest_notch_mhz = {notches[span.LOWEST_BANK]:.3f}")
    print(f"highest_notch_mhz = {notches[span.HIGHEST_BANK]:.3f}")

    # The narrowband span of the variant is printed beside the notches, with no
    # row. At the slow corners its lowest peak can fall below the 4.6 GHz edge
    # of the centre's window, and the line says so in place of the figure.
    bench.mode = trim.NARROW
    try:
        span.report(bench, prefix="narrow_")
    except measure.MeasurementError as error:
        print(f"narrow span not measured at this corner: {error}")


if __name__ == "__main__":
    main()
