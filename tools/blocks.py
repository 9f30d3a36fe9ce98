# ------------------------------------------------------------------------------
# blocks.py  Runs block decks and bench scripts at named corners
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina import ngspice, trim  # noqa: E402

CORNERS = {
    #                process  passives  vdd    temp
    "tt":           ("tt",    "typ",    1.20,  27.0),
    "slow":         ("ss",    "wcs",    1.08, -40.0),
    "slow_hot":     ("ss",    "wcs",    1.08, 105.0),
    "fast":         ("ff",    "bcs",    1.32, 105.0),
    "ff_low_hot":   ("ff",    "bcs",    1.08, 105.0),
    "ff_high_cold": ("ff",    "bcs",    1.32, -40.0),
    "ss_bcs":       ("ss",    "bcs",    1.08, -40.0),
    "ff_wcs":       ("ff",    "wcs",    1.32, 105.0),
}
CROSSINGS = ("ff_low_hot", "ff_high_cold", "ss_bcs", "ff_wcs")
EXTRACTED_CORE = ROOT / "build" / "extracted" / "core.merged.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
WORKERS = int(os.environ.get("BLOCK_WORKERS", "4"))


def header(corner):
    process, passives, vdd, temp = CORNERS[corner]
    reference = trim.reference_current(temp)
    return ngspice.corner_header(process, passives, vdd, temp) + f".param iref_value={reference:.6e}\n"


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
def deck(name, corner):
    """The block deck with the corner header after its title and rooted include paths."""
    title, body = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}",
                  body, flags=re.M)
    return f"{title}\n{header(corner)}{body}"


def deck_figures(name, corner):
    log = ngspice.run(deck(name, corner), ROOT / "build" / "blocks" / corner, name)
    return {key: float(value) for key, value in FIGURE.findall(log)}


# ------------------------------------------------------------------------------
# Bench scripts
# ------------------------------------------------------------------------------
def corner_environment(corner, folder, extracted=False):
    """The variables that signoff sets for a command bench at a corner, in a fresh copy of os.environ."""
    process, passives, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    corner_file = folder / "header.spice"
    corner_file.write_text(ngspice.corner_header(process, passives, vdd, temp))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(corner_file), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_VDD_DIG=str(vdd), SIGNOFF_TEMP=str(temp))
    if extracted:
        if not EXTRACTED_CORE.is_file():
            raise ngspice.SimulationError(f"no extracted core {EXTRACTED_CORE}: run signoff extract first")
        environment["SIGNOFF_NETLIST"] = str(EXTRACTED_CORE)
    return environment


def script_figures(name, corner, extracted=False):
    """Run benches/NAME.py at a corner as signoff would, with the schematics or the extracted core."""
    folder = ROOT / "build" / "blocks" / corner / name
    environment = corner_environment(corner, folder, extracted)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"{name} failed at {corner}, log {folder / 'run.log'}")
    return {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def figures(name, corner, extracted=False):
    if (ROOT / "benches" / "blocks" / f"{name}.sp").is_file():
        return deck_figures(name, corner)
    return script_figures(name, corner, extracted)


def run(job):
    name, corner, extracted = job
    try:
        return name, corner, figures(name, corner, extracted), None
    except (ngspice.SimulationError, OSError) as error:
        return name, corner, {}, str(error)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--extracted"]
    extracted = "--extracted" in sys.argv
    names = arguments[0].split(",")
    choice = arguments[1] if len(arguments) > 1 else "tt"
    corners = list(CROSSINGS) if choice == "crossings" else choice.split(",")
    jobs = [(name, corner, extracted) for corner in corners for name in names]
    failed = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, corner, found, error in pool.map(run, jobs):
            if error:
                failed += 1
                print(f"{corner:13s} {name:7s} FAILED {error}")
            for key, value in found.items():
                print(f"{corner:13s} {name:7s} {key:24s} {value:.4g}")
    sys.exit(1 if failed else 0)
