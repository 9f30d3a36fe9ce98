# ------------------------------------------------------------------------------
# bank.py  Bank and Q code plots at the four corners
# ------------------------------------------------------------------------------
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import blocks                                                          # noqa: E402
from bucina import plots                                               # noqa: E402

CORNERS   = ("tt", "slow", "slow_hot", "fast")
FIGURES   = ROOT / "doc" / "figures"
EXTRACTED = "--extracted" in sys.argv


def main():
    with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
        found = dict(zip(CORNERS, pool.map(lambda corner: blocks.figures("bank", corner, EXTRACTED), CORNERS)))
    results = {corner: json.loads((ROOT / "build" / "blocks" / corner / "bank" / "bank" / "bank.json").read_text())
               for corner in CORNERS}

    print("corner     step_max_MHz  lsb_MHz  dnl_max_LSB")
    for corner in CORNERS:
        figures = found[corner]
        print(f"{corner:10s} {figures['step_max_mhz']:<13.1f} {figures['lsb_mhz']:<8.1f} "
              f"{figures['dnl_max_lsb']:.3f}")
    print(plots.bank_codes(results, FIGURES / "bank_centre.png"))
    print(plots.q_codes(results, FIGURES / "q_code.png"))


if __name__ == "__main__":
    main()
