# ------------------------------------------------------------------------------
# build.py  Icarus compile of the sequencer for d_cosim
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "bucina_seq.sv"
COSIM_TOP = Path(__file__).resolve().parent / "bucina_seq_cosim.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CELL_SOURCES = (CELL_MODELS / "sg13g2_udp.v", CELL_MODELS / "sg13g2_stdcell.v")

# d_cosim takes the first top-level module it finds, so the top is named
# with -s and the unused library cells never become roots.
VVP_NAME = "bucina_seq.vvp"


class BuildError(RuntimeError):
    """A tool is missing or Icarus rejected the sources."""


def compile_design(top, sources, output, log, timeout=300):
    """Compile sources with the kit's cell models into output. Returns output."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise BuildError("iverilog not found")
    for path in (*CELL_SOURCES, *sources):
        if not Path(path).is_file():
            raise BuildError(f"missing source {path}")

    output = Path(output)
    if output.exists():
        output.unlink()
    command = [compiler, "-g2012", "-s", top, "-o", str(output),
               *map(str, CELL_SOURCES), *map(str, sources)]
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"iverilog ran past {timeout} s") from error
    Path(log).write_text(done.stdout)

    # The cell library's specify blocks give one "sorry" line per edge path.
    if done.returncode != 0 or not output.is_file():
        raise BuildError(f"iverilog failed with exit code {done.returncode}, log {log}")
    return output


def build(folder):
    """Compile the sequencer into folder/bucina_seq.vvp and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return compile_design("bucina_seq_cosim", [RTL, COSIM_TOP], folder / VVP_NAME,
                          folder / "iverilog_cosim.log")


if __name__ == "__main__":
    import sys
    print(build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "cosim"))
