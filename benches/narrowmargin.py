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
    settings = bench.channels()
    margin.report(settings)

    # The margin is a count, so the loaded Q at the Q-40 codes shows the mismatch acting.
    print(f"q_min = {min(s.point.q for s in settings):.3f}")


if __name__ == "__main__":
    main()
