# ------------------------------------------------------------------------------
# blocks.py  Runs the block decks at the design corners
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina import ngspice  # noqa: E402

CORNERS = {
    #             mos       res        cap        dio       hbt        vdd   temp
    "tt":       ("mos_tt", "res_typ", "cap_typ", "dio_tt", "hbt_typ", 1.20,  27.0),
    "slow":     ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", "hbt_wcs", 1.08, -40.0),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", "hbt_wcs", 1.08, 105.0),
    "fast":     ("mos_ff", "res_bcs", "cap_bcs", "dio_ff", "hbt_bcs", 1.32, 105.0),
}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def header(corner):
    mos, res, cap, dio, hbt, vdd, temp = CORNERS[corner]
    sections = {"MOSlv": mos, "MOShv": mos, "RES": res, "CAP": cap, "HBT": hbt, "DIO": dio}
    lines = [f".lib {ngspice.PDK_MODELS}/corner{name}.lib {section}"
             for name, section in sections.items()]
    lines += [f".include {ngspice.PDK_MODELS}/sg13g2_bondpad.lib", f".temp {temp}",
              f".param vdd={vdd}", f".param vdd_dig={vdd}",
              f".param iref_value={50e-6 * (temp + 273.15) / 300.15:.6e}"]
    return "\n".join(lines) + "\n"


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
