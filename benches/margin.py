# ------------------------------------------------------------------------------
# margin.py  Onset and Q-40 codes of the three channel settings
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice, trim                                       # noqa: E402


def report(settings):
    """Onset less the code each setting is judged at, and the lowest of them."""
    print("channel   bank  qcode  onset  q40  margin")
    for setting in settings:
        q40 = "-" if setting.q40 is None else setting.q40
        print(f"{setting.target_mhz:<9d} {setting.bank:<5d} {setting.qcode:<6d} {setting.onset:<6d} "
              f"{q40:<4} {setting.margin}")
    print(f"margin_min_codes = {min(s.margin for s in settings)}")


def main():
    folder = ngspice.work_folder("margin")
    bench = trim.AcBench(folder, "margin")
    report(bench.channels())


if __name__ == "__main__":
    main()
