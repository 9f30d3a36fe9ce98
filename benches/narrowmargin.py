# ------------------------------------------------------------------------------
# narrowmargin.py  The variant's Q-40 margin to onset with MODE low
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import margin                                             # noqa: E402
from bucina import ngspice, trim                                       # noqa: E402


def main():
    folder = ngspice.work_folder("narrowmargin")
    bench = trim.AcBench(folder, "narrowmargin", top="bucina_dual", mode=trim.NARROW)
    margin.report(bench.channels())


if __name__ == "__main__":
    main()
