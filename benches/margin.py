# ------------------------------------------------------------------------------
# margin.py  Onset and Q-40 codes of the three channel settings
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice, trim                                       # noqa: E402


def main():
    folder = ngspice.work_folder("margin")
    bench = trim.AcBench(folder, "margin")
    settings = bench.channels()

    print("channel   bank  onset  q40  margin")
    for setting in settings:
        print(f"{setting.target_mhz:<9d} {setting.bank:<5d} {setting.onset:<6d} {setting.q40:<4d} "
              f"{setting.onset - setting.q40}")
    print(f"margin_min_codes = {min(s.onset - s.q40 for s in settings)}")


if __name__ == "__main__":
    main()
