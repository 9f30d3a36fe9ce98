# ------------------------------------------------------------------------------
# pdstep.py  Power-down figure against run length and step
# ------------------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import pd                                                              # noqa: E402
from blocks import corner_environment                                  # noqa: E402

LIMIT = 0.02

#         label           length  step
RUNS = (("as in pd",      1,      1.0),
        ("run doubled",   2,      1.0),
        ("step halved",   1,      0.5))


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "fast"
    folder = ROOT / "build" / "pdstep" / corner
    os.environ.update(corner_environment(corner, folder, extracted=True))

    rows = []
    for label, length, step in RUNS:
        start = processor_seconds()
        _, total, parts = pd.measure(folder / label.replace(" ", "_"), stop=length * pd.STOP,
                                     max_step=step * pd.MAX_STEP)
        rows.append((label, length * pd.STOP, step * pd.MAX_STEP, total, parts, processor_seconds() - start))

    # table
    reference = rows[0][3]
    print(f"power-down current at {corner}, last {pd.WINDOW * 1e9:.0f} ns of each run")
    print(f"{'run':<13} {'length ns':>9} {'step ns':>7} {'idd uA':>8} {'change %':>8} {'header uA':>9} "
          f"{'pin uA':>7} {'buffer uA':>9} {'CPU s':>6}")
    failed = False
    for label, stop, step, total, parts, seconds in rows:
        change = (total - reference) / reference
        failed |= abs(change) >= LIMIT
        print(f"{label:<13} {stop * 1e9:9.1f} {step * 1e9:7.2f} {total * 1e6:8.4f} {change * 100:8.3f} "
              f"{parts['header'] * 1e6:9.4f} {parts['clock pin'] * 1e6:7.4f} {parts['clock buffer'] * 1e6:9.4f} "
              f"{seconds:6.0f}")
    if failed:
        print(f"pdstep: a change reaches {LIMIT * 100:.0f} %, so pd's run is too short or its step too long")
        sys.exit(1)
    print(f"pdstep: every change is under {LIMIT * 100:.0f} %")


if __name__ == "__main__":
    main()
