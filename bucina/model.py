# ------------------------------------------------------------------------------
# model.py  Sequencer around the Verilog-A model
# ------------------------------------------------------------------------------
import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bucina import measure, ngspice, trim, wake
from bucina.extraction import REFERENCE_SHUNT
from bucina.measure import MeasurementError
from bucina.model_runs import bench_lines, code_commands, model_card, model_deck, model_ports
from bucina.wake import CONTROL_STOP, KICK_GUARD, KICK_PERIOD, kick_times, windows

# ------------------------------------------------------------------------------
# Sequencer around the model
# ------------------------------------------------------------------------------
WAKE_SEED        = 5250
TONE_TARGET      = 4e-3                       # amplitude at MIXIN, as in the startup bench
TONE_LEAD        = 100e-9                     # codes and tone before EN
TONE_WAKE        = 1.1e-6                     # EN high with the tone
POWER_DOWN       = 50e-9
SETTLE_LIMIT     = 1e-6
FINAL_WINDOW     = 50e-9
AGREEMENT_DB     = 1.0
IDLE_LIMIT       = 1e-3
KICK_CURRENT     = 10e-6                      # as the quiet bench's kicks, 100 ps each
CONTROL_KICK     = 20e-9
CODE_EDGE        = 100e-12
REFERENCE_EDGE   = 20e-9
STEP_MARGIN      = 100e-9                     # dwell past the cycles a step needs


@dataclass
class Channel:
    """A channel setting with the model's own centre and gain there."""

    target_mhz: int
    bank: int
    qcode: int
    centre: float
    gain_db: float


@dataclass
class Schedule:
    """Stimulus of the sequencer run and what each part of it must show."""

    stop: float = 0.0
    enable: list = field(default_factory=list)       # (time, high)
    qtrim: list = field(default_factory=list)        # (time, code)
    bankin: list = field(default_factory=list)       # (time, code)
    tones: list = field(default_factory=list)        # (start, stop, frequency, emf)
    wakes: list = field(default_factory=list)        # (enable time, stop, frequency, amplitude, label)
    codes: list = field(default_factory=list)        # (time, qon, qcode, bank, label)
    kick_start: float = 0.0
    kick_stop: float = 0.0
    idle_frequency: float = 0.0


def schedule(channels, onset, seed=WAKE_SEED):
    """Wake-ups with a tone at each channel, then trim steps, bank changes and a
    power-down with no tone and the tank kicked, every edge at a random clock phase."""
    generator = np.random.default_rng(seed)
    period = wake.CLOCK_PERIOD

    def phase():
        return float(generator.uniform(0, period))

    plan = Schedule(enable=[(0.0, False)], qtrim=[(0.0, 0)], bankin=[(0.0, 0)])
    time = 20e-9

    # wake-ups with a tone
    for channel in channels:
        plan.qtrim.append((time, channel.qcode))
        plan.bankin.append((time, channel.bank))
        emf = 2 * TONE_TARGET / 10 ** (channel.gain_db / 20)
        enable = time + TONE_LEAD + phase()
        end = enable + TONE_WAKE
        plan.enable += [(enable, True), (end, False)]
        plan.tones.append((time, end, channel.centre, emf))
        plan.wakes.append((enable, end, channel.centre, TONE_TARGET, f"wake-up at {channel.target_mhz}"))
        plan.codes.append((end - 1e-9, 1, channel.qcode, channel.bank, f"wake-up at {channel.target_mhz}"))
        time = end + POWER_DOWN

    # idle wake-up at the middle channel, kicked from QON on
    middle = channels[len(channels) // 2]
    plan.idle_frequency = middle.centre
    plan.qtrim.append((time, middle.qcode))
    plan.bankin.append((time, middle.bank))
    enable = time + TONE_LEAD + phase()
    plan.enable.append((enable, True))
    plan.kick_start = wake.qon_time(enable)
    time = enable + (wake.RELEASE_EDGES + wake.SETTLE_CYCLES + middle.qcode + 4) * period + STEP_MARGIN
    plan.codes.append((time - 1e-9, 1, middle.qcode, middle.bank, "idle wake-up"))

    # trim steps, staying two codes under onset
    current = middle.qcode
    for code in (min(middle.qcode + 2, onset - 2), max(middle.qcode - 1, 0), middle.qcode):
        time += phase()
        plan.qtrim.append((time, code))
        time += (abs(code - current) + 6) * period + STEP_MARGIN
        plan.codes.append((time - 1e-9, 1, code, middle.bank, f"trim step to {code}"))
        current = code

    # bank changes, BANKIN and QTRIM at their own phases
    for channel in (channels[0], channels[-1]):
        time += phase()
        plan.bankin.append((time, channel.bank))
        plan.qtrim.append((time + phase(), channel.qcode))
        time += (current + channel.qcode + 10) * period + STEP_MARGIN
        plan.codes.append((time - 1e-9, 1, channel.qcode, channel.bank, f"bank change to {channel.bank}"))
        current = channel.qcode

    # power-down and a second wake-up
    time += phase()
    plan.enable.append((time, False))
    time += 3 * STEP_MARGIN / 2
    plan.codes.append((time - 1e-9, 0, 0, 0, "power-down"))
    time += phase()
    plan.enable.append((time, True))
    time += (wake.RELEASE_EDGES + wake.SETTLE_CYCLES + current + 4) * period + 2 * STEP_MARGIN
    plan.codes.append((time - 1e-9, 1, current, channels[-1].bank, "second wake-up"))

    plan.stop = time
    plan.kick_stop = time - KICK_GUARD
    return plan


def _step_points(changes, levels, edge):
    """Corners of a stepped signal: changes is (time, value), levels maps value to volts."""
    points = [(0.0, levels(changes[0][1]))]
    for (time, value), (_, previous) in zip(changes[1:], changes[:-1]):
        points += [(time, levels(previous)), (time + edge, levels(value))]
    return points


def smooth_source(name, plus, minus, points, kind="v"):
    """A behavioural source through points, which sets no breakpoints.

    Breakpoints of PWL sources stopped the model with a timestep too small at
    code and enable edges under trapezoidal integration, so the model's own
    run takes every stepped input from a B source. Its pwl() runs on past the
    last point along the last slope, so a flat point far past the end closes it.
    """
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    values = ", ".join(f"{t:.12e}, {v:.9e}" for t, v in points)
    return f"b{name} {plus} {minus} {kind} = pwl(time, {values})"


CODE_NAMES       = ["qon"] + [f"qcode{bit}" for bit in range(4, -1, -1)] + [f"bank{bit}" for bit in range(4, -1, -1)]
LOGIC_STEP       = "5n"                       # the sequencer's own run carries no RF
ENABLE_STEPS     = (-50e-12, 600e-12, 10e-12) # short steps about each EN edge, from, to, step


def stimulus_lines(plan, temp, vdd, vdd_dig, smooth=False):
    """Supplies, enable and reference of the sequencer run, as B sources for the model's run."""
    reference = trim.reference_current(temp)
    enable = _step_points(plan.enable, lambda high: vdd if high else 0.0, wake.CLOCK_EDGE)
    current = _step_points(plan.enable, lambda high: reference if high else 0.0, REFERENCE_EDGE)
    lines = [f"vsupply    vddsource  0 dc {vdd}",
             f"vdigital   vdddsource 0 dc {vdd_dig}",
             "rsupply    vddsource  vdd  0.5",
             "rdigital   vdddsource vddd 0.5",
             "renable    enablesource en 50",
             f"rreference vdd iref {REFERENCE_SHUNT:g}"]
    if smooth:
        lines += [smooth_source("enable", "enablesource", "0", enable),
                  smooth_source("reference", "vdd", "iref", current, kind="i")]
    else:
        lines += [f"venable    enablesource 0 {wake.pwl(enable)}",
                  f"ireference vdd iref {wake.pwl(current)}"]
    return lines


def logic_circuit(plan, temp, vdd, vdd_dig):
    """The sequencer in d_cosim with its output drivers, clocked, fed the plan's inputs."""
    half = wake.CLOCK_PERIOD / 2 - wake.CLOCK_EDGE
    lines = stimulus_lines(plan, temp, vdd, vdd_dig)
    lines += [f"vclock     clocksource 0 pulse(0 {vdd_dig} {wake.CLOCK_DELAY} {wake.CLOCK_EDGE} "
              f"{wake.CLOCK_EDGE} {half} {wake.CLOCK_PERIOD})",
              "rclock     clocksource clk 50"]
    for name, changes in (("qtrim", plan.qtrim), ("bankin", plan.bankin)):
        for bit in range(4, -1, -1):
            lines.append(f"v{name}{bit} {name}{bit} 0 "
                         f"{wake.pwl(_step_points(changes, lambda code: vdd_dig if (code >> bit) & 1 else 0.0, CODE_EDGE))}")

    # The co-simulated RTL cannot step back in time. A long step rejected
    # after EN falls and clears the RTL at once left it ahead of ngspice, so a
    # source of 0 V with a corner every 10 ps holds the step short there.
    start, stop, step = ENABLE_STEPS
    corners = sorted({round(time + offset, 15) for time, _ in plan.enable[1:]
                      for offset in np.arange(start, stop + step / 2, step)})
    lines.append(f"vsteps     steps   0      {wake.pwl([(0.0, 0.0)] + [(time, 0.0) for time in corners if time > 0])}")

    lines += ["xsequencer clk en qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
              "bankin4 bankin3 bankin2 bankin1 bankin0 qon qcode4 qcode3 qcode2 qcode1 qcode0 "
              "bank4 bank3 bank2 bank1 bank0 ready vddd 0 sequencer"]
    return "\n".join(lines)


def replay(time, voltage, rail, edge=CODE_EDGE):
    """Corners of a recorded code output, redrawn as clean ramps between 0 and rail.

    The record rings a few mV about each rail and overshoots at an edge. The
    model reads a code by its level about half supply, so each crossing of
    half the rail becomes a ramp of edge centred on it, which keeps the
    source short. A pulse shorter than two edges keeps its crossings with
    steeper ramps, so that a glitch of the sequencer still reaches the model.
    """
    time = measure._vector("time", time)
    voltage = measure._vector("voltage", voltage)
    measure._same_length(time=time, voltage=voltage)
    measure._increasing("time", time)
    rail = measure._scalar("rail", rail)
    high = voltage > rail / 2
    crossings = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        at = measure._crossing(time[index], time[index + 1], voltage[index], voltage[index + 1], rail / 2)
        crossings.append((at, bool(high[index + 1])))

    points = [(float(time[0]), rail if high[0] else 0.0)]
    for number, (at, rising) in enumerate(crossings):
        gaps = [edge]
        if number > 0:
            gaps.append((at - crossings[number - 1][0]) / 3)
        if number + 1 < len(crossings):
            gaps.append((crossings[number + 1][0] - at) / 3)
        half = min(gaps) / 2
        points += [(at - half, 0.0 if rising else rail), (at + half, rail if rising else 0.0)]
    if points[-1][0] < time[-1]:
        points.append((float(time[-1]), points[-1][1]))
    return points


def filter_circuit(plan, temp, vdd, vdd_dig, codes):
    """The model with its loads, the tone, and the sequencer's recorded outputs on its code pins."""
    lines = stimulus_lines(plan, temp, vdd, vdd_dig, smooth=True)
    for name in CODE_NAMES:
        lines.append(smooth_source(name, name, "0", replay(codes["time"], codes[f"v({name})"], vdd_dig)))

    # tones, each switched on by its own gate
    terms = []
    for index, (start, stop, frequency, emf) in enumerate(plan.tones):
        gate = [(0.0, 0.0), (start, 0.0), (start + 1e-9, 1.0), (stop, 1.0), (stop + 1e-9, 0.0)]
        lines.append(smooth_source(f"gate{index}", f"gate{index}", "0", gate))
        terms.append(f"v(gate{index})*{emf:.9e}*sin({2 * math.pi * frequency:.9e}*time)")
    lines.append(f"btone      emf     0      v = {' + '.join(terms) if terms else '0'}")
    return "\n".join(lines + model_ports())


def kicked_card(parameters, start, stop):
    kicks = {"kick_current": KICK_CURRENT, "kick_start": start, "kick_stop": stop, "kick_period": KICK_PERIOD}
    return model_card({**parameters, **kicks})


def control_run(folder, osdi, parameters, temp, vdd, bank, qcode, frequency):
    """Largest per-cycle amplitude at MIXIN in the last 50 ns, the pair past onset and kicked once."""
    card = kicked_card(parameters, CONTROL_KICK, CONTROL_KICK + KICK_PERIOD / 2)
    control = [*code_commands(bank, qcode, vdd), f"tran {wake.MAX_STEP} {CONTROL_STOP:.6e} 0 {wake.MAX_STEP}",
               "wrdata control.txt v(mixin)"]
    (Path(folder) / "control.txt").unlink(missing_ok=True)
    body = "\n".join(bench_lines(temp, "vsource    emf     0      dc 0"))
    ngspice.run(model_deck(osdi, card, body, control, "model positive control", trap=True), folder, "control")
    table = wake.unique_times(ngspice.read_table(Path(folder) / "control.txt"))
    mids, amplitudes = measure.cycle_amplitudes(table["time"], table["v(mixin)"], frequency)
    return float(amplitudes[mids >= CONTROL_STOP - FINAL_WINDOW].max())


def sequencer_run(folder, osdi, parameters, plan, temp, vdd, vdd_dig):
    """The sequence as two transients: the sequencer with its drivers, then the model.

    Nothing flows back from the filter to the sequencer, so its recorded
    outputs drive the model's code pins exactly as they would in one run. The
    sequencer's transistor drivers cost about 1 ms a step, which at the tank's
    step would take some 20 minutes a corner, while its own run needs no RF
    step. Returns the code table and the time and MIXIN of the model.
    """
    folder = Path(folder)
    wake.build(folder)
    shutil.copy(ngspice.ROOT / "benches" / "cosim" / "sequencer.spice", folder / "sequencer.spice")

    # the sequencer alone, stepped at its edges
    saves = " ".join(f"v({name})" for name in CODE_NAMES)
    control = [f"save {saves}", f"tran {LOGIC_STEP} {plan.stop:.6e} 0 {LOGIC_STEP}", f"wrdata logic.txt {saves}"]
    (folder / "logic.txt").unlink(missing_ok=True)
    body = logic_circuit(plan, temp, vdd, vdd_dig) + "\n.include sequencer.spice"
    deck = ngspice.deck("\n".join([body, ".control", "set wr_vecnames", "set wr_singlescale", *control, ".endc"]),
                        title="model sequencer outputs", cells=False)
    ngspice.run(deck, folder, "logic", timeout=3000)
    codes = wake.unique_times(ngspice.read_table(folder / "logic.txt"))

    # the model driven by those outputs, kicked while no tone is on
    control = [f"tran {wake.MAX_STEP} {plan.stop:.6e} 0 {wake.MAX_STEP}", "wrdata filter.txt v(mixin)"]
    (folder / "filter.txt").unlink(missing_ok=True)
    card = kicked_card(parameters, plan.kick_start, plan.kick_stop)
    deck = model_deck(osdi, card, filter_circuit(plan, temp, vdd, vdd_dig, codes), control, "model wake-ups", trap=True)
    ngspice.run(deck, folder, "filter", timeout=3000)
    table = wake.unique_times(ngspice.read_table(folder / "filter.txt"))
    return codes, table["time"], table["v(mixin)"]


def code_word(codes, at, vdd_dig):
    """QON, QCODE and BANK read from the recorded outputs at a time."""
    return tuple(wake.read_output(codes, at, name, vdd_dig / 2) for name in ("qon", "qcode", "bank"))


def judge(plan, codes, time, mixin, vdd_dig):
    """Failures of the run, each a line of text, and the largest idle amplitude."""
    failures = []

    # wake-ups with a tone
    for enable, stop, frequency, expected, label in plan.wakes:
        inside = (time >= enable) & (time <= stop)
        crossing = enable + wake.CLOCK_EDGE / 2
        try:
            mids, amplitudes = measure.cycle_amplitudes(time[inside], mixin[inside], frequency)
            settle = measure.settle_time(mids, amplitudes, crossing, FINAL_WINDOW)
            final = float(np.mean(amplitudes[mids >= mids[-1] - FINAL_WINDOW]))
        except MeasurementError as error:
            failures.append(f"{label}: {error}")
            continue
        difference = abs(20 * math.log10(final / expected))
        if settle > SETTLE_LIMIT:
            failures.append(f"{label}: settles {settle * 1e9:.0f} ns after EN")
        if difference > AGREEMENT_DB:
            failures.append(f"{label}: final {final * 1e3:.3f} mV, {difference:.2f} dB from the .ac gain")

    # codes at the end of each step
    for at, qon, qcode, bank, label in plan.codes:
        found = code_word(codes, at, vdd_dig)
        if found != (qon, qcode, bank):
            failures.append(f"{label}: QON, QCODE, BANK {found} where {(qon, qcode, bank)} was asked")

    # idle windows after each kick and at the end
    kicks = kick_times(plan.kick_start, plan.stop)
    inside = time >= plan.kick_start
    mids, amplitudes = measure.cycle_amplitudes(time[inside], mixin[inside], plan.idle_frequency)
    largest = 0.0
    for low, high in windows(kicks, plan.stop):
        selected = amplitudes[(mids >= low) & (mids < high)]
        if selected.size == 0:
            raise MeasurementError(f"idle window {low:g} to {high:g} s holds no carrier cycle")
        peak = float(selected.max())
        largest = max(largest, peak)
        if peak > IDLE_LIMIT:
            failures.append(f"idle window from {low * 1e9:.0f} ns: {peak * 1e3:.3f} mV")
    return failures, largest
