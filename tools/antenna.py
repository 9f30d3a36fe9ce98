# ------------------------------------------------------------------------------
# antenna.py  Kit antenna deck on a drawn cell
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

RUN_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
TIMEOUT = 600


class AntennaError(RuntimeError):
    """The deck did not run, or left no report that can be read."""


def violations(gds, top, folder):
    """Markers of the kit's antenna rules on top, by rule name."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    if not RUN_DRC.is_file():
        raise AntennaError(f"the kit's DRC runner {RUN_DRC} is missing")

    # one part and one density thread, as every KLayout deck here
    command = [sys.executable, str(RUN_DRC), f"--path={Path(gds).resolve()}", f"--topcell={top}",
               "--antenna_only", f"--run_dir={folder}", "--mp=1", "--density_thr=1"]
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"the antenna deck ran past {TIMEOUT} s") from error
    (folder / "antenna.log").write_text(done.stdout)
    if "Completed running Antenna checks" not in done.stdout:
        raise AntennaError(f"the antenna deck did not complete (exit {done.returncode}, log {folder}/antenna.log)")

    reports = sorted(folder.glob("*antenna*.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"expected one antenna report in {folder}, found {len(reports)}")
    return count_markers(reports[0])


def count_markers(report):
    """Markers per rule in a KLayout report database."""
    root = tree.parse(report).getroot()
    rules = [category.findtext("name") for category in root.iter("category")]
    if not rules:
        raise AntennaError(f"{report} names no antenna rule")
    counts = dict.fromkeys(rules, 0)
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in counts:
            raise AntennaError(f"{report} holds a marker of the unknown rule {rule!r}")
        counts[rule] += 1
    return counts


def main():
    gds, top = sys.argv[1], sys.argv[2]
    folder = sys.argv[3] if len(sys.argv) > 3 else f"build/antenna/{top}"
    counts = violations(gds, top, folder)
    failing = {rule: count for rule, count in counts.items() if count}
    for rule, count in failing.items():
        print(f"{rule:<16} {count}")
    print(f"{top}: {len(counts)} antenna rules, {sum(failing.values())} violations")
    sys.exit(1 if failing else 0)


if __name__ == "__main__":
    main()
