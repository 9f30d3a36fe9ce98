# ------------------------------------------------------------------------------
# span.py  Centres of the bank's two end codes
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice, trim                                       # noqa: E402

LOWEST_BANK  = trim.CODES - 1
HIGHEST_BANK = 0


def report(bench, prefix=""):
    """Centre of each end code at its q40, printed as figures whose names start with prefix."""
    print("bank  qcode  onset  q40   centre_MHz  Q")
    centres = {}
    for bank in (LOWEST_BANK, HIGHEST_BANK):
        point, onset, q40 = bench.setting_point(bank)
        centres[bank] = point.centre / 1e6
        print(f"{bank:<5d} {point.qcode:<6d} {onset:<6d} {q40:<5d} {centres[bank]:<11.1f} {point.q:.1f}")

    print(f"{prefix}lowest_centre_mhz = {centres[LOWEST_BANK]:.3f}")
    print(f"{prefix}highest_centre_mhz = {centres[HIGHEST_BANK]:.3f}")


def main():
    folder = ngspice.work_folder("span")
    report(trim.AcBench(folder, "span"))


if __name__ == "__main__":
    main()
