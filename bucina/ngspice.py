# ------------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs and their table outputs
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")

# Lines that void a run. A failed measure is caught where its value is read.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file", re.M)


# Blocks under each top level, each with the files of its schematic
CORE = ("core", "resonator", "qdac", "bank")
BLOCKS = {
    "bucina": {
        "lna":        ("lna",),
        "core":       CORE,
        "buffer":     ("buffer",),
        "bias":       ("bias",),
    },
    "bucina_dual": {
        "lna":        ("lna",),
        "core":       CORE,
        "lnawide":    ("lnawide",),
        "modeswitch": ("modeswitch",),
        "bufferdual": ("bufferdual",),
        "biasdual":   ("biasdual",),
        "modecap":    ("modecap",),
    },
}
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)

# A unit may follow a scale (10pF), never a bare number, where ngspice would read it as a scale
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpfa])[a-z]*)?")

# Inline comments begin at a dollar after white space, so CDL names such as X1$_DFF_ stand
INLINE     = re.compile(r"(?:^|\s)\$.*$")


class SimulationError(RuntimeError):
    """ngspice failed, or left no usable output."""


class NetlistError(ValueError):
    """A netlist line or value that cannot be read."""


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with its scale suffix (3.76n, 20f, 1meg, 10pF)."""
    match = NUMBER.fullmatch(str(text).strip().lower())
    if match is None:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(text):
    """Statements of a netlist with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = INLINE.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].lstrip()
        else:
            joined.append(line)
    return joined


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------
def corner_header(process="tt", passives="typ", vdd=1.2, temp=27.0):
    """Model and parameter lines of one corner, for runs outside signoff."""
    diodes = process if process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}",
                "CAP": f"cap_{passives}", "HBT": f"hbt_{passives}", "DIO": f"dio_{diodes}"}
    lines = [f".lib {PDK_MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {PDK_MODELS}/sg13g2_bondpad.lib",
              f".temp {temp}", f".param vdd={vdd}", f".param vdd_dig={vdd}"]
    return "\n".join(lines) + "\n"


def typical_header(vdd=1.2, temp=27.0):
    """Model and parameter lines for the typical corner."""
    return corner_header("tt", "typ", vdd, temp)


def header_text():
    """The corner's header that signoff wrote, or the typical one."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else typical_header()


def netlist_text(top="bucina"):
    """The blocks that signoff chose (schematic or extracted), and the schematics of the rest."""
    path = os.environ.get("SIGNOFF_NETLIST")
    given = Path(path).read_text() if path else ""
    defined = {name.lower() for name in SUBCIRCUIT.findall(given)}
    parts = [given]
    for block, files in BLOCKS[top].items():
        if block not in defined:
            parts += [(ROOT / "cells" / f"{name}.spice").read_text() for name in files]
    return "\n".join(parts)


def corner_value(name, default):
    """A corner figure (vdd, temp, vdd_dig) from signoff's environment."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def corner_name():
    """The corner signoff runs, or tt outside it."""
    return os.environ.get("SIGNOFF_CORNER", "tt")


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work")) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _environment(folder):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = folder / ".spiceinit"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        init.write_text("\n".join(lines) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment.setdefault("PDK", "ihp-sg13g2")
    return environment


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(deck, folder, name="run", timeout=1800):
    """Run a whole deck text in batch mode. Returns the log text or raises SimulationError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=_environment(folder),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {path}") from error
    log.write_text(done.stdout)
    found = ERROR.search(done.stdout)
    if done.returncode != 0 or found:
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {where.strip()} (log {log})")
    return done.stdout


def deck(body, title="bucina bench", cells=True, extra_includes=(), top="bucina"):
    """A deck with the corner header, the leaf cells, the top level and the passives."""
    parts = [f"* {title}", header_text()]
    if cells:
        parts.append(netlist_text(top))
        parts.append(f".include {ROOT / 'cells' / f'{top}.spice'}")
        parts.append(f".include {ROOT / 'models' / 'passives.spice'}")
    parts += [f".include {path}" for path in extra_includes]
    parts += [body, ".end", ""]
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"table {path} is empty")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"table {path} has an unreadable line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError(f"table {path} has {rows.shape} values for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"table {path} holds a value that is not a finite number")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}
