#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  Slack and DRC count of the routed sequencer
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina import ngspice                                             # noqa: E402

KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
FLOW    = ROOT / "build" / "flow"
STAGE   = Path("ihp-sg13g2", "bucina_seq", "base")
RESULTS = FLOW / "results" / STAGE
DECK    = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

CORNERS = {
    "slow": KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The runs are bounded by the design's size. The wall-clock limits only catch
# a hung tool.
STA_TIMEOUT = 600
DRC_TIMEOUT = 1800

STA_LINE       = re.compile(r"^BUCINA (\w+) (\S+)$", re.M)
STA_FIGURES    = ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2", "die_area_um2")
ROUTER_TOTAL   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
DECK_LOGS      = {"main": "tables 'main' completed", "density": "density table completed",
                  "sg13g2_maximal": "maximum ruleSet completed"}


class BenchError(RuntimeError):
    """A file is missing, a tool failed, or a report could not be read."""


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty; run make flow first")
    return path


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def parse_sta(text):
    """The figures that flow/sta.tcl prints, as floats."""
    found = {}
    for name, value in STA_LINE.findall(text):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise BenchError(f"timing figure {name} reads {value!r}") from error
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise BenchError(f"timing log lacks {', '.join(missing)}")
    bad = [name for name in STA_FIGURES if not math.isfinite(found[name]) or abs(found[name]) > 1e6]
    if bad:
        raise BenchError(f"timing figures {', '.join(bad)} are not finite, so no path was timed")
    return found


def time_corner(corner, folder):
    """One corner alone in its own OpenROAD process."""
    environment = dict(os.environ,
                       BUCINA_LIB=str(need(CORNERS[corner])),
                       BUCINA_ODB=str(need(RESULTS / "6_final.odb")),
                       BUCINA_SPEF=str(need(RESULTS / "6_final.spef")),
                       BUCINA_SDC=str(need(ROOT / "flow" / "constraint.sdc")))
    log = folder / f"sta_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(ROOT / "flow" / "sta.tcl")],
                              cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"openroad ran past {STA_TIMEOUT} s at {corner}") from error
    log.write_text(done.stdout)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", done.stdout, re.M):
        raise BenchError(f"openroad failed at {corner}, log {log}")
    return parse_sta(done.stdout)


# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------
def parse_router_report(text):
    """Violations in the detailed router's report; an empty report holds none."""
    count = 0
    for line in text.split("\n"):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise BenchError(f"router report line not understood: {line!r}")
    return count


def parse_router_log(text):
    """The router's own count after its last iteration."""
    totals = ROUTER_TOTAL.findall(text)
    if not totals:
        raise BenchError("router log holds no violation count")
    return int(totals[-1])


def router_violations():
    report = FLOW / "reports" / STAGE / "5_route_drc.rpt"
    if not report.is_file():
        raise BenchError(f"{report} is missing; run make flow first")
    counted = parse_router_report(report.read_text())
    logged = parse_router_log(need(FLOW / "logs" / STAGE / "5_2_route.log").read_text())
    if counted != logged:
        raise BenchError(f"router report holds {counted} violations, its log {logged}")
    return counted


# ------------------------------------------------------------------------------
# KLayout deck
# ------------------------------------------------------------------------------
def deck_violations(folder):
    """Markers of the kit's main, extra and density rules on the filled GDS."""
    import klayout.rdb as rdb

    gds = need(FLOW / "bucina_seq.gds")
    run = folder / "drc"
    if run.exists():
        for path in run.iterdir():
            path.unlink()
    command = [sys.executable, str(need(DECK)), f"--path={gds}", "--topcell=bucina_seq",
               f"--run_dir={run}", "--mp=1", "--density_thr=1"]
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=DRC_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"KLayout DRC ran past {DRC_TIMEOUT} s") from error
    log = folder / "drc.log"
    log.write_text(done.stdout)

    # The runner exits non-zero on markers too, so completion is read from
    # each deck's own log.
    for deck, finished in DECK_LOGS.items():
        logs = list(run.glob(f"*_{deck}.log"))
        if len(logs) != 1 or finished not in logs[0].read_text():
            raise BenchError(f"KLayout deck {deck} did not finish, log {log}")
    results = list(run.glob("*_full.lyrdb"))
    if len(results) != 1:
        raise BenchError(f"KLayout DRC left {len(results)} result databases, log {log}")
    database = rdb.ReportDatabase("")
    database.load(str(results[0]))
    rules = {}
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        rules[name] = rules.get(name, 0) + 1
    return rules


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder = ngspice.work_folder("flow").resolve()
    try:
        corners = {corner: time_corner(corner, folder) for corner in CORNERS}
        router = router_violations()
        rules = deck_violations(folder)
    except BenchError as error:
        print(f"flow bench stopped: {error}", file=sys.stderr)
        sys.exit(1)

    size = corners["slow"]
    print(f"cells = {int(size['cells'])}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {size['die_area_um2']:.1f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    for rule, count in sorted(rules.items()):
        print(f"deck rule {rule}: {count} markers")
    print(f"router_violations = {router}")
    print(f"deck_violations = {sum(rules.values())}")

    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in corners.values()):.4f}")
    print(f"drc_violations = {router + sum(rules.values())}")


if __name__ == "__main__":
    main()
