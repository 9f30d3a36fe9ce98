# ------------------------------------------------------------------------------
# dualpd.py  Power-down current of the dual-mode variant
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pd                                                              # noqa: E402

if __name__ == "__main__":
    pd.main(top="bucina_dual", name="dualpd")
