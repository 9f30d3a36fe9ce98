# ------------------------------------------------------------------------------
# modechange.py  Mode changes of the variant under its sequencer
# ------------------------------------------------------------------------------
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import quiet                                              # noqa: E402
from bucina import ngspice, trim, wake                                 # noqa: E402

TOP          = "bucina_dual"
TARGET_MHZ   = 5250
ENABLE_TIME  = 5e-9
GAP_CYCLES   = 64             # 1 us from MODEIN to the words written after it
KICK_CYCLES  = math.ceil(wake.KICK_PERIOD / wake.CLOCK_PERIOD)   # a window sees the words written before MODEIN
IDLE_LIMIT   = 1e-3
SYNC_EDGES   = 3              # synchroniser stages ahead of the first action
BIAS_CYCLES  = 8              # load of MODE to the first step of the ramp
SLACK_CYCLES = 1
RUNS         = {"round_before": (trim.NARROW, ("before", "before")),   # mode at the wake, write orders
                "to_wb_after":  (trim.NARROW, ("after",)),
                "to_nb_after":  (trim.WIDE, ("after",))}
SAVES        = ("v(mixin)", "v(qon)", "v(mode)",
                *(f"v(bank{bit})" for bit in range(5)), *(f"v(qcode{bit})" for bit in range(5)))


# ------------------------------------------------------------------------------
# Host words and sequencer timing
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Words:
    """MODEIN, QTRIM, QTRIMW and BANKIN as the host drives them."""

    mode: int
    trim: int
    wide_trim: int
    bank: int

    @property
    def code(self):
        """The Q code that the sequencer ramps to."""
        return self.wide_trim if self.mode else self.trim


@dataclass
class Step:
    """One change that the host asks for, with its writes as (clock index, words)."""

    name: str
    order: str
    asked: Words
    writes: list
    end: int
    peaks: list = field(default_factory=list)
    final: tuple = None
    mode_edges: list = field(default_factory=list)

    @property
    def wanted(self):
        return (1, self.asked.mode, self.asked.bank, self.asked.code)


def settle_cycles(held, written):
    """Clock cycles from a write in mid-cycle until the sequencer gives the written words."""
    if written.mode == held.mode and written.bank == held.bank:
        return SYNC_EDGES + abs(written.code - held.code) + SLACK_CYCLES

    # ramp to 0, load MODE and BANK, wait for the bias on a mode change, ramp up
    wait = BIAS_CYCLES if written.mode != held.mode else 1
    return SYNC_EDGES + held.code + wait + written.code + SLACK_CYCLES


def mid_cycle(index):
    """A write half a clock period after edge index, clear of the synchronisers' edges."""
    return wake.clock_edge(index) + wake.CLOCK_PERIOD / 2


def plan(narrow, wide, wake_mode, orders):
    """A wake in wake_mode, then a change to the other mode for each write order, alternating."""
    to_wide = Words(trim.WIDE, narrow.qcode, wide.qcode, wide.bank)
    to_narrow = replace(to_wide, mode=trim.NARROW, bank=narrow.bank)

    # A wake in NB mode has no QTRIMW yet, so that a QTRIMW written after MODEIN is a new word
    start = Words(trim.NARROW, narrow.qcode, 0, narrow.bank) if wake_mode == trim.NARROW else to_wide

    qon = int(round((wake.qon_time(ENABLE_TIME) - wake.clock_edge(0)) / wake.CLOCK_PERIOD))
    steps = [Step("wake", "", start, [(0, start)], qon + start.code + SLACK_CYCLES)]
    for order in orders:
        held = steps[-1].asked
        name, asked = ("to_wb", to_wide) if held.mode == trim.NARROW else ("to_nb", to_narrow)

        # BANKIN goes with MODEIN, so that one ramp through code 0 serves both
        if order == "before":
            first = replace(asked, mode=held.mode, bank=held.bank)
            gap = settle_cycles(held, first) + KICK_CYCLES
        else:
            first = replace(held, mode=asked.mode, bank=asked.bank)
            gap = GAP_CYCLES
            if settle_cycles(held, first) > gap:
                raise SystemExit(f"modechange: MODEIN of {name} does not settle within the gap")
        index = steps[-1].end
        end = index + gap + settle_cycles(first, asked)
        steps.append(Step(name, order, asked, [(index, first), (index + gap, asked)], end))
    return qon, steps


def word_changes(steps, name):
    """One host word as wake.Wake takes it: a number, or its (time, code) changes."""
    changes = [(0.0, getattr(steps[0].asked, name))]
    for step in steps[1:]:
        for index, words in step.writes:
            if getattr(words, name) != changes[-1][1]:
                changes.append((mid_cycle(index), getattr(words, name)))
    return changes if len(changes) > 1 else changes[0][1]


# ------------------------------------------------------------------------------
# One transient
# ------------------------------------------------------------------------------
def logic_threshold():
    return 0.5 * ngspice.corner_value("vdd_dig", ngspice.corner_value("vdd", 1.2))


def outputs(table, time):
    """QON, MODE, BANK and QCODE read at one time."""
    return tuple(wake.read_output(table, time, name, logic_threshold()) for name in ("qon", "mode", "bank", "qcode"))


def run_changes(folder, narrow, wide, wake_mode, orders):
    """Run a wake and its changes with kicks, and give the steps with their peaks and final words."""
    qon, steps = plan(narrow, wide, wake_mode, orders)
    folder.mkdir(exist_ok=True)
    stop = mid_cycle(steps[-1].end)
    start = wake.clock_edge(qon)
    kicks = wake.kick_times(start, stop)
    run = wake.Wake(stop=stop, enable_time=ENABLE_TIME, top=TOP, kicks=kicks, saves=SAVES,
                    **{name: word_changes(steps, name) for name in ("mode", "trim", "wide_trim", "bank")})
    table = run.run(folder, folder.name)
    time = table["time"]

    quiet.check_qon(time, table["v(qon)"], start, "modechange")
    spans = wake.windows(kicks, stop)
    peaks = quiet.idle_peaks(time, table["v(mixin)"], narrow.point.centre, kicks, stop)
    mode = table["v(mode)"] > logic_threshold()
    edges = time[1:][mode[1:] != mode[:-1]]
    low = 0.0
    for step in steps:
        high = mid_cycle(step.end)
        step.peaks = [peak for (begin, _), peak in zip(spans, peaks) if low <= begin < high]
        step.final = outputs(table, high)
        step.mode_edges = [edge for edge in edges if low <= edge < high]
        low = high
    return steps


def report(title, steps):
    """Print a group of steps and give its failures."""
    print(title)
    print("step    gap_us  mode_us  end_us  asked qon mode bank qcode  final qon mode bank qcode  "
          "windows  peak_mV")
    failures = 0
    for step in steps:
        wrong = sum(got != wanted for got, wanted in zip(step.final, step.wanted))
        loud = sum(peak > IDLE_LIMIT for peak in step.peaks)
        failures += wrong + loud
        gap = (step.writes[-1][0] - step.writes[0][0]) * wake.CLOCK_PERIOD
        asked = " ".join(f"{value:>4d}" for value in step.wanted)
        final = " ".join(f"{value:>4d}" for value in step.final)
        edges = ",".join(f"{edge * 1e6:.3f}" for edge in step.mode_edges) or "-"
        print(f"{step.name:<7} {gap * 1e6:<7.3f} {edges:<8} {mid_cycle(step.end) * 1e6:<7.3f} {asked}        "
              f"{final}        {len(step.peaks):<8d} {max(step.peaks) * 1e3:.4f}")
        print("  window peaks (mV): " + " ".join(f"{peak * 1e3:.4f}" for peak in step.peaks))
    return failures


def main():
    folder = ngspice.work_folder("modechange")

    # NB and WB settings at this corner
    bench = trim.AcBench(folder, "modechange_ac", top=TOP, mode=trim.NARROW)
    narrow = bench.channel(TARGET_MHZ)
    bench.mode = trim.WIDE
    wide = bench.channel(TARGET_MHZ)
    bench.mode = trim.NARROW
    narrow_onset_at_wide = bench.onset(wide.bank)
    bench.session.destroy()

    # Each transient wakes the part on its own, so that the transients and the
    # positive control run side by side, each on one ngspice thread.
    with ThreadPoolExecutor(max_workers=1 + len(RUNS)) as pool:
        control = pool.submit(quiet.positive_control, folder, narrow, "modechange", top=TOP, mode=trim.NARROW)
        runs = {name: pool.submit(run_changes, folder / name, narrow, wide, wake_mode, orders)
                for name, (wake_mode, orders) in RUNS.items()}
        code, grown = control.result()
        runs = {name: result.result() for name, result in runs.items()}

    print(f"NB setting bank {narrow.bank} qcode {narrow.qcode} onset {narrow.onset}, "
          f"WB setting bank {wide.bank} qcode {wide.qcode} onset {wide.onset}, "
          f"NB onset at bank {wide.bank} {narrow_onset_at_wide}")
    print(f"control at code {code}: {grown * 1e3:.3f} mV in the last 50 ns")
    failures = 0
    for name, steps in runs.items():
        wake_mode, orders = RUNS[name]
        changes = ", ".join(f"{step.name} with QTRIMW and QTRIM written {step.order} MODEIN" for step in steps[1:])
        failures += report(f"{name}: wake in {'WB' if wake_mode == trim.WIDE else 'NB'} mode, {changes}, "
                           "BANKIN with MODEIN", steps)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"processor time {(own.ru_utime + own.ru_stime) / 60:.1f} min in the AC search and measures, "
          f"{(children.ru_utime + children.ru_stime) / 60:.1f} min in ngspice and Icarus")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
