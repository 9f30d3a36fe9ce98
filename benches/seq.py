#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq.py  Icarus bench of the wake-up sequencer
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
from build import RTL, BuildError, compile_design  # noqa: E402

TESTBENCH = ROOT / "tests" / "seq" / "bucina_seq_tb.sv"
RESULT    = re.compile(r"^SEQ_RESULT (failures|unknown_outputs) (\d+)$", re.M)

# The run is a fixed number of simulated events, about 0.2 s of CPU time.
# The wall-clock limit only catches a hung simulator.
RUN_TIMEOUT = 600


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seq"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stop(message):
    print(f"seq bench stopped: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = run_folder()

    # compile
    try:
        program = compile_design("bucina_seq_tb", [RTL, TESTBENCH], folder / "bucina_seq_tb.vvp",
                                 folder / "iverilog.log")
    except BuildError as error:
        stop(str(error))

    # run
    simulator = shutil.which("vvp")
    if simulator is None:
        stop("vvp not found")
    try:
        done = subprocess.run([simulator, "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        stop(f"vvp ran past {RUN_TIMEOUT} s")
    log = folder / "vvp.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        stop(f"vvp exit code {done.returncode}, log {log}")

    # parse
    found = dict(RESULT.findall(done.stdout))
    if "SEQ_DONE" not in done.stdout.split() or set(found) != {"failures", "unknown_outputs"}:
        stop(f"result lines missing, log {log}")
    print(f"failures = {int(found['failures'])}")
    print(f"unknown_outputs = {int(found['unknown_outputs'])}")


if __name__ == "__main__":
    main()
