# ------------------------------------------------------------------------------
# seqpower.py  Routed sequencer waking through its header, against the RTL
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "tools"))

import pd                                                              # noqa: E402
from bucina import ngspice, wake                                       # noqa: E402
from build import RTL, compile_design                                  # noqa: E402
from blocks import corner_environment                                  # noqa: E402
from pdstep import processor_seconds                                   # noqa: E402

CYCLES       = 24
TRIM         = 5              # READY two cycles before the run ends
BANK         = 26
SUPPLY_RAMP  = 20e-9
ENABLE_TIME  = 52e-9          # ENS clear of the clock edges at every corner
MAX_STEP     = 0.1e-9
SAMPLE_LEAD  = 2e-9           # before each rising edge, outputs settled
DROOP_LIMIT  = 50e-3
FIGURE       = ROOT / "doc" / "figures" / "seqpower_wake.png"

WORDS = (("QON", ("qon",)),
         ("QCODE", tuple(f"qcode{bit}" for bit in range(4, -1, -1))),
         ("BANK", tuple(f"bank{bit}" for bit in range(4, -1, -1))),
         ("READY", ("ready",)))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def stop_time():
    first = wake.first_edge_after(ENABLE_TIME + wake.ENS_DELAY)
    return wake.clock_edge(first + CYCLES) + 1e-9


def simulate(folder):
    netlist = wake.gate_netlist(pd.ROUTED, folder)
    outputs = [f"v({name})" for name in wake.SEQUENCER_OUTPUTS]
    saves = ("v(en)", "v(ens)", "v(vddd)", "v(vdds)", "i(vcells)", *outputs)
    run = wake.Wake(stop=stop_time(), enable_time=ENABLE_TIME, trim=TRIM, bank=BANK,
                    max_step=f"{MAX_STEP:.4e}", saves=saves, cells=netlist, supply_ramp=SUPPLY_RAMP, uic=True)
    return netlist, run.run(folder, "seqpower")


def rising(time, values, level, after=0.0):
    """First time after a given time at which values cross level upwards."""
    above = np.nonzero((values >= level) & (time >= after))[0]
    if len(above) == 0:
        raise ngspice.SimulationError(f"never crosses {level:.3f} V after {after * 1e9:.1f} ns")
    return time[above[0]]


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------
def reference_bench(ens_time, samples):
    """Icarus bench of the RTL: the same clock and codes, EN rising with the cells' ENS."""
    events = [(1e-9, "EN = 1'b0;")]
    events += [(ens_time, "EN = 1'b1;")]
    for edge in range(wake.first_edge_after(0), wake.first_edge_after(samples[-1])):
        events += [(wake.clock_edge(edge), "CLK = 1'b1;"),
                   (wake.clock_edge(edge) + wake.CLOCK_PERIOD / 2, "CLK = 1'b0;")]
    events += [(time, f'$display("SAMPLE %0d %b %b %b %b", {index}, QON, QCODE, BANK, READY);')
               for index, time in enumerate(samples)]
    events.sort(key=lambda event: event[0])

    # EN starts unknown, so that its fall to 0 clears the reset pipe.
    lines = ["`timescale 1ns / 1ps",
             "module seqpower_reference;",
             "    logic       CLK = 1'b0;",
             "    logic       EN;",
             "    logic       MODEIN = 1'b0;",
             f"    logic [4:0] QTRIM  = 5'd{TRIM};",
             "    logic [4:0] QTRIMW = 5'd0;",
             f"    logic [4:0] BANKIN = 5'd{BANK};",
             "    logic       QON, MODE, READY;",
             "    logic [4:0] QCODE, BANK;",
             "    bucina_seq sequencer (.*);",
             "    initial begin"]
    now = 0
    for time, statement in events:
        picoseconds = round(time * 1e12)
        lines.append(f"        #{(picoseconds - now) / 1e3:.3f} {statement}")
        now = picoseconds
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def reference_words(folder, ens_time, samples):
    """Output words of the RTL in Icarus at the sample times."""
    bench = folder / "seqpower_reference.sv"
    bench.write_text(reference_bench(ens_time, samples))
    program = compile_design("seqpower_reference", [RTL, bench], folder / "seqpower_reference.vvp",
                             folder / "iverilog_reference.log")
    simulator = shutil.which("vvp")
    if simulator is None:
        raise SystemExit("seqpower: vvp not found")
    done = subprocess.run([simulator, "-n", str(program)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "vvp_reference.log").write_text(done.stdout)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("SAMPLE ")]
    if done.returncode != 0 or len(rows) != len(samples):
        raise SystemExit(f"seqpower: the RTL run gave {len(rows)} of {len(samples)} samples, "
                         f"log {folder / 'vvp_reference.log'}")
    if any(set(bit) - {"0", "1"} for row in rows for bit in row[1:]):
        raise SystemExit("seqpower: an RTL output is unknown at a sample")
    return {word: np.array([int(row[1 + index], 2) for row in rows])
            for index, (word, _) in enumerate(WORDS)}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def cell_words(table, when, level):
    """Output words of the routed cells at the times when."""
    time = table["time"]
    found = {}
    for word, bits in WORDS:
        value = np.zeros(len(when), dtype=int)
        for bit in bits:
            value = 2 * value + (np.interp(when, time, table[f"v({bit})"]) >= level)
        found[word] = value
    return found


def mismatches(cells, rtl):
    """Output bits that differ, summed over the samples."""
    count = 0
    for word, bits in WORDS:
        for shift in range(len(bits)):
            count += int(np.sum(((cells[word] >> shift) & 1) != ((rtl[word] >> shift) & 1)))
    return count


# ------------------------------------------------------------------------------
# Datasheet plot
# ------------------------------------------------------------------------------
def plot(table, ens_time, samples, cells, rtl, path):
    """Rails, enables and QCODE through the wake-up; written for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e9
    figure, (rails, droop, codes) = plt.subplots(3, 1, figsize=(6.4, 5.4), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 2, 1.4]})
    rails.plot(time, table["v(vddd)"], label="VDDD", color="0.5")
    rails.plot(time, table["v(vdds)"], label="VDDS", color="C0")
    rails.plot(time, table["v(en)"], label="EN", color="C1", linewidth=0.8)
    rails.plot(time, table["v(ens)"], label="ENS", color="C2", linewidth=0.8)
    rails.set_ylabel("V")
    rails.legend(fontsize=7, loc="lower right")

    running = table["time"] >= ens_time
    droop.plot(time[running], 1e3 * (table["v(vddd)"] - table["v(vdds)"])[running], color="C0")
    droop.set_ylabel("VDDD - VDDS (mV)")

    codes.step(samples * 1e9, cells["QCODE"], where="post", color="C0", label="QCODE, cells")
    codes.plot(samples * 1e9, rtl["QCODE"], linestyle="none", marker=".", color="C3", label="QCODE, RTL")
    codes.legend(fontsize=7, loc="upper left")
    codes.set_ylabel("code")
    codes.set_xlabel("time (ns)")
    for axes in (rails, droop, codes):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "slow"
    folder = ROOT / "build" / "seqpower" / corner
    os.environ.update(corner_environment(corner, folder, extracted=True))
    vdd_dig = ngspice.corner_value("vdd_dig", 1.2)
    level = vdd_dig / 2

    netlist, table = simulate(folder)
    time = table["time"]
    seconds = processor_seconds()

    # wake-up
    enable = rising(time, table["v(en)"], level)
    ens = rising(time, table["v(ens)"], level, enable)
    rail = table["v(vddd)"] - table["v(vdds)"]
    rail_up = time[np.nonzero((time >= enable) & (rail <= DROOP_LIMIT))[0][0]]

    # droop while the sequencer runs
    running = time >= ens
    droop = rail[running].max()
    droop_time = time[running][np.argmax(rail[running])]
    current = table["i(vcells)"][running]
    mean_current = np.trapezoid(current, time[running]) / (time[-1] - ens)

    # outputs just before each rising edge after ENS
    first = wake.first_edge_after(ens)
    samples = np.array([wake.clock_edge(first + cycle + 1) - SAMPLE_LEAD for cycle in range(CYCLES)])
    cells = cell_words(table, samples, level)
    rtl = reference_words(folder, ens, samples)
    missed = mismatches(cells, rtl)
    if not rtl["READY"][-1]:
        raise SystemExit("seqpower: the RTL never raised READY, so the run does not cover the wake-up")

    print(f"routed sequencer {netlist.instances} cells at {corner}, vdd_dig {vdd_dig} V, "
          f"{CYCLES} cycles after ENS, QTRIM {TRIM}, BANKIN {BANK}")
    print(f"EN to VDDS within {DROOP_LIMIT * 1e3:.0f} mV   {(rail_up - enable) * 1e9:7.2f} ns")
    print(f"EN to ENS                    {(ens - enable) * 1e9:7.2f} ns")
    print(f"largest droop after ENS      {droop * 1e3:7.2f} mV at {droop_time * 1e9:.2f} ns")
    print(f"mean current of the cells     {mean_current * 1e6:7.2f} uA")
    print(f"{'cycle':>5} {'QON':>4} {'QCODE':>6} {'BANK':>5} {'READY':>6}   RTL {'QON':>4} {'QCODE':>6} "
          f"{'BANK':>5} {'READY':>6}")
    for cycle in range(CYCLES):
        print(f"{cycle:5d} " + " ".join(f"{cells[word][cycle]:{len(word)}d}" for word, _ in WORDS)
              + "       " + " ".join(f"{rtl[word][cycle]:{len(word)}d}" for word, _ in WORDS))
    print(f"mismatched output samples    {missed} of {CYCLES * len(wake.SEQUENCER_OUTPUTS)}")
    print(f"processor time               {seconds / 60:7.2f} min")

    plot(table, ens, samples, cells, rtl, FIGURE)
    print(f"plot {FIGURE.relative_to(ROOT)}")
    if missed or droop > DROOP_LIMIT:
        sys.exit(1)


if __name__ == "__main__":
    main()
