# ------------------------------------------------------------------------------
# narrow.py  The variant in narrowband mode: trim, response and margin
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import margin, tune                                       # noqa: E402
from bucina import ngspice, trim                                       # noqa: E402


def main():
    folder = ngspice.work_folder("narrow")
    bench = trim.AcBench(folder, "narrow", top="bucina_dual", mode=trim.NARROW)
    settings = tune.report(bench)
    margin.report(settings)


if __name__ == "__main__":
    main()
