# ------------------------------------------------------------------------------
# blocks.py  Runs the block decks at the design corners
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina import ngspice, trim  # noqa: E402

CORNERS = {
    #             process  passives  vdd    temp
    "tt":       ("tt",    "typ",    1.20,  27.0),
    "slow":     ("ss",    "wcs",    1.08, -40.0),
    "slow_hot": ("ss",    "wcs",    1.08, 105.0),
    "fast":     ("ff",    "bcs",    1.32, 105.0),
}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def header(corner):
    process, passives, vdd, temp = CORNERS[corner]
    reference = trim.reference_current(temp)
    return ngspice.corner_header(process, passives, vdd, temp) + f".param iref_value={reference:.6e}\n"


def deck(name, corner):
    """The block deck with the corner header after its title and rooted include paths."""
    title, body = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}",
                  body, flags=re.M)
    return f"{title}\n{header(corner)}{body}"


def figures(name, corner):
    log = ngspice.run(deck(name, corner), ROOT / "build" / "blocks" / corner, name)
    return {key: float(value) for key, value in FIGURE.findall(log)}


if __name__ == "__main__":
    names = sys.argv[1].split(",")
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else ["tt"]
    for corner in corners:
        for name in names:
            for key, value in figures(name, corner).items():
                print(f"{corner:9s} {name:7s} {key:24s} {value:.4g}")
