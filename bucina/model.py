# ------------------------------------------------------------------------------
# model.py  Verilog-A model: block extraction, decks and figures
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from bucina import measure, ngspice, trim, wake
from bucina.wake import CONTROL_STOP, KICK_GUARD, KICK_PERIOD, kick_times, windows
from bucina.measure import MeasurementError
from bucina.session import Session

SOURCE           = ngspice.ROOT / "models" / "bucina.va"
TOP_LEVEL        = ngspice.ROOT / "cells" / "bucina.spice"
MODEL_NAME       = "bucina_corner"
CENTRE           = 5.25e9
BAND             = (5.1e9, 5.4e9, 7)          # start, stop, points of the block sweeps
REFERENCE_SHUNT  = 1e6
COIL_Q           = 10.0
COIL_TC1         = 3.9e-3
TNOM             = 27.0
PAIR_SWEEP       = (-0.8, 0.8, 0.01)          # differential volts, start, stop, step
PAIR_SLOPE_SPAN  = 0.03                       # volts either side of 0 for the small-signal slope
PAIR_FIT_KNEES   = 2.0                        # fit range in units of saturation current over slope
TAIL_EDGE        = 0.5e-9
TAIL_STEP        = "2p"
TAIL_STOP        = 3e-9
ROOT_FIT_ERROR   = 0.01                       # largest relative misfit of G_pair against tail current
BUFFER_DRIVES    = (0.01, 0.1, 0.2, 0.3)      # peak volts at P, the first as the small-signal reference
BUFFER_STEP      = "1p"
BUFFER_STOP      = 30e-9                      # three time constants of the input coupling
BUFFER_CYCLES    = 50                         # measured at the end of the run


# ------------------------------------------------------------------------------
# Top level values
# ------------------------------------------------------------------------------
def top_level(text=None):
    """Coil inductances and the wire capacitance on P of the top level."""
    text = TOP_LEVEL.read_text() if text is None else text
    statements = [statement.lower().split() for statement in ngspice.statements(text)]

    def keyword(instance, name):
        for words in statements:
            if words[0] == instance:
                for word in words[1:]:
                    if word.startswith(f"{name}="):
                        return ngspice.spice_number(word.split("=", 1)[1])
        raise MeasurementError(f"the top level has no {instance} with {name}=")

    wire = [ngspice.spice_number(words[3]) for words in statements
            if words[0].startswith("c") and len(words) >= 4 and set(words[1:3]) == {"p", "vss"}]
    if not wire:
        raise MeasurementError("the top level has no wire load on p")
    return {"lg": keyword("xgatecoil", "l"), "ls": keyword("xsourcecoil", "l"),
            "l1": keyword("xtransformer", "l1"), "wire": sum(wire)}


def coil_resistance(inductance, temp):
    """Series resistance of a section 3 coil, Q of 10 at 5.25 GHz and 27 C."""
    return 2 * math.pi * CENTRE * inductance / COIL_Q * (1 + COIL_TC1 * (temp - TNOM))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def series_rc(frequency, impedance):
    """R and C of R + 1/(jwC) fitted to an impedance over a band."""
    frequency = measure._vector("frequency", frequency)
    impedance = measure._vector("impedance", impedance, complex_ok=True)
    measure._same_length(frequency=frequency, impedance=impedance)
    omega = 2 * np.pi * frequency
    resistance = float(np.mean(impedance.real))
    inverse = float(np.sum(-impedance.imag / omega) / np.sum(1 / omega ** 2))
    if resistance <= 0 or inverse <= 0:
        raise MeasurementError(f"impedance is not a series R and C (R {resistance:g}, 1/C {inverse:g})")
    return resistance, 1 / inverse


def series_branch(admittance, frequency=CENTRE):
    """R and C of the series branch with a given admittance at one frequency."""
    admittance = measure._scalar("admittance", admittance, complex_ok=True)
    if admittance == 0:
        raise MeasurementError("branch admittance is zero")
    impedance = 1 / complex(admittance)
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasurementError(f"admittance {admittance} is not a capacitance with a series loss")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def node_admittance(frequency, admittance):
    """gp, cp and rp of Y = gp + jwCp/(1 + jwCp*rp) fitted over a band.

    The series resistance carries the part of the loss that grows with
    frequency squared. A loss that falls with frequency leaves rp at 0.
    """
    frequency = measure._vector("frequency", frequency, minimum=3)
    admittance = measure._vector("admittance", admittance, complex_ok=True)
    measure._same_length(frequency=frequency, admittance=admittance)
    measure._increasing("frequency", frequency)
    omega = 2 * np.pi * frequency
    if np.any(admittance.imag <= 0):
        raise MeasurementError("the node admittance is not capacitive")

    # Re Y = gp + wCp^2 rp w^2 and Im Y = wCp for a series loss this small
    square, shunt = (float(value) for value in np.polyfit(omega ** 2, admittance.real, 1))
    square = max(square, 0.0)
    if square == 0.0:
        shunt = float(np.mean(admittance.real))
    apparent = float(np.mean(admittance.imag / omega))
    capacitance, resistance = apparent, 0.0
    for _ in range(3):
        resistance = square / capacitance ** 2
        capacitance = apparent * (1 + (2 * math.pi * CENTRE * capacitance * resistance) ** 2)

    model = shunt + 1j * omega * capacitance / (1 + 1j * omega * capacitance * resistance)
    misfit = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    return {"gp": shunt, "cp": capacitance, "rp": resistance, "misfit": misfit}


def shunt_gc(frequency, admittance, at=CENTRE):
    """G and C of an admittance at one frequency of the sweep."""
    frequency = measure._vector("frequency", frequency)
    admittance = measure._vector("admittance", admittance, complex_ok=True)
    measure._same_length(frequency=frequency, admittance=admittance)
    measure._increasing("frequency", frequency)
    measure._covers(frequency, at, at)
    conductance = float(np.interp(at, frequency, admittance.real))
    capacitance = float(np.interp(at, frequency, admittance.imag)) / (2 * math.pi * at)
    return conductance, capacitance


def root_fit(current, conductance):
    """a, b, c of G = a*sqrt(I) + b*I + c*I**1.5 by least squares, and the largest misfit."""
    current = measure._vector("tail current", current, minimum=4)
    conductance = measure._vector("conductance", conductance, minimum=4)
    measure._same_length(current=current, conductance=conductance)
    if np.any(current <= 0) or np.any(conductance <= 0):
        raise MeasurementError("tail current and pair conductance must be positive")
    basis = np.column_stack([np.sqrt(current), current, current ** 1.5])
    coefficients = np.linalg.lstsq(basis, conductance, rcond=None)[0]
    misfit = float(np.max(np.abs(basis @ coefficients / conductance - 1)))
    return tuple(float(value) for value in coefficients), misfit


def pair_fit(voltage, current):
    """G, A and g3 of i = -A*tanh(G*v/A) + g3*v**3, one fit over the pair's knee.

    The range is PAIR_FIT_KNEES times the saturation current over the
    small-signal slope either side of 0, so that g3 is only what the tanh
    leaves of the curve.
    """
    voltage = measure._vector("voltage", voltage, minimum=10)
    current = measure._vector("current", current, minimum=10)
    measure._same_length(voltage=voltage, current=current)
    measure._increasing("voltage", voltage)

    near = np.abs(voltage) <= PAIR_SLOPE_SPAN * (1 + 1e-9)
    if near.sum() < 3:
        raise MeasurementError("too few points near 0 V for the small-signal slope")
    slope = -np.polyfit(voltage[near], current[near], 1)[0]
    saturation = float(np.max(np.abs(current)))
    if slope <= 0:
        raise MeasurementError(f"the pair's slope {slope:g} S is not a negative conductance")
    span = PAIR_FIT_KNEES * saturation / slope
    if voltage[0] > -span or voltage[-1] < span:
        raise MeasurementError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover +/-{span:.3f} V")
    inside = np.abs(voltage) <= span
    v, i = voltage[inside], current[inside]

    def residual(values):
        conductance, limit, cubic = values
        return (-limit * np.tanh(conductance * v / limit) + cubic * v ** 3 - i) / saturation

    found = least_squares(residual, [slope, saturation, 0.0],
                          x_scale=[slope, saturation, saturation / span ** 3],
                          bounds=([0, 0.1 * saturation, -np.inf], [np.inf, np.inf, np.inf]))
    if not found.success:
        raise MeasurementError(f"the pair fit did not converge: {found.message}")
    conductance, limit, cubic = (float(value) for value in found.x)
    rms = float(np.sqrt(np.mean(found.fun ** 2))) * saturation
    return {"g": conductance, "a": limit, "g3": cubic, "slope": float(slope), "span": float(span),
            "rms": rms, "saturation": saturation}


def buffer_output(frequency, gain, total_impedance, load_admittance, at=CENTRE):
    """Av, Rout and Cout of the buffer from its loaded gain and the impedance at its output.

    total_impedance is V/I of a current into the output with the load on and
    the input held, so the buffer's own admittance is its inverse less the load.
    """
    frequency = measure._vector("frequency", frequency)
    gain = measure._vector("gain", gain, complex_ok=True)
    total = measure._vector("total impedance", total_impedance, complex_ok=True)
    load = measure._vector("load admittance", load_admittance, complex_ok=True)
    measure._same_length(frequency=frequency, gain=gain, total=total, load=load)
    if np.any(total == 0):
        raise MeasurementError("output impedance is zero")
    conductance, capacitance = shunt_gc(frequency, 1 / total - load, at)
    if conductance <= 0:
        raise MeasurementError(f"buffer output conductance {conductance:g} S is not positive")
    transconductance = float(np.interp(at, frequency, np.abs(gain / total)))
    return {"av": transconductance / conductance, "rout": 1 / conductance, "cout": capacitance}


def lag_time(time, current, edge):
    """Time from edge to 63 % of the step of a current that rises or falls after it."""
    time = measure._vector("time", time, minimum=10)
    current = measure._vector("current", current, minimum=10)
    measure._same_length(time=time, current=current)
    measure._increasing("time", time)
    before = current[time < edge]
    tail = current[time >= time[-1] - 0.1 * (time[-1] - edge)]
    if before.size == 0 or tail.size == 0 or not time[0] < edge < time[-1]:
        raise MeasurementError(f"edge {edge:g} s is not inside the record")
    initial, final = float(before[-1]), float(np.mean(tail))
    if abs(final - initial) <= 1e-6 * max(abs(final), abs(initial), 1e-15):
        raise MeasurementError("the current does not step")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    after = np.flatnonzero(time >= edge)
    crossed = after[np.sign(current[after] - level) == np.sign(final - initial)]
    if crossed.size == 0:
        raise MeasurementError("the current never reaches 63 % of its step")
    k = crossed[0]
    if k == 0:
        raise MeasurementError("the current starts past 63 % of its step")
    return measure._crossing(time[k - 1], time[k], current[k - 1], current[k], level) - edge


# ------------------------------------------------------------------------------
# Tones, intercept and compression
# ------------------------------------------------------------------------------
def tone_amplitudes(time, voltage, frequencies, start, stop):
    """Peak amplitude of each tone from a rectangular-window DFT over start to stop.

    Every tone must complete a whole number of cycles in the window, so that
    each falls on a bin and none leaks into another.
    """
    time = measure._vector("time", time)
    voltage = measure._vector("voltage", voltage)
    measure._same_length(time=time, voltage=voltage)
    measure._increasing("time", time)
    start, stop = measure._window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s leaves the record")
    duration = stop - start
    frequencies = measure._vector("frequencies", frequencies, minimum=1)
    bins = frequencies * duration
    if np.any(np.abs(bins - np.round(bins)) > 1e-6) or np.any(bins < 1):
        raise MeasurementError("a tone does not complete a whole number of cycles in the window")

    # uniform grid of at least eight samples a cycle of the highest tone
    points = 1 << int(math.ceil(math.log2(8 * float(np.max(bins)))))
    inside = (time >= start - 0.01 * duration) & (time <= stop + 0.01 * duration)
    if inside.sum() < 4 * float(np.max(bins)):
        raise MeasurementError("the record holds too few samples a cycle in the window")
    grid = start + duration * np.arange(points) / points
    samples = CubicSpline(time[inside], voltage[inside])(grid)
    spectrum = np.fft.rfft(samples) / points
    return [float(2 * abs(spectrum[int(round(b))])) for b in bins]


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its value at the lowest level."""
    levels = measure._vector("levels", levels_dbm, minimum=3)
    gains = measure._vector("gains", gains_db, minimum=3)
    measure._same_length(levels=levels, gains=gains)
    measure._increasing("levels", levels)
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise MeasurementError(f"the gain falls only {gains[0] - gains.min():.2f} dB over the sweep")
    k = below[0]
    return float(measure._crossing(levels[k - 1], levels[k], gains[k - 1], gains[k], target))


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------
def _reference_lines(temp):
    return [f"ireference vdd    iref   {trim.reference_current(temp):.6e}",
            f"rreference vdd    iref   {REFERENCE_SHUNT:g}"]


def front_end_circuit(temp, values):
    """LNA with its coils behind the pad, buffer into the mixer load, P held by a source."""
    return "\n".join([
        "vsupply    vdd     0      {vdd}",
        "venable    en      0      {vdd}",
        *_reference_lines(temp),
        "vsource    emf     0      dc 0 ac 0",
        "rsource    emf     pad    50",
        "xesdvdd    vdd     pad    0  diodevdd_2kv",
        "xesdvss    vdd     pad    0  diodevss_2kv",
        "vinput     pad     rfin   dc 0",
        f"xgatecoil  rfin    lnain  coil  l={values['lg']:.6e}",
        "xlna       lnain   rfg    src   p     vbl   vdd   0    en   lna",
        f"xsourcecoil src    0      coil  l={values['ls']:.6e}",
        "xbuffer    p       rfout  vbb   vdd   0     en   buffer",
        "xbias      iref    vbn    vbl   vbb   vdd   0     en   bias",
        f"cwire      p       0      {values['wire']:.6e}",
        "vprobe     p       0      dc {vdd} ac 0",
        "itest      0       rfout  dc 0 ac 0",
        "cmixer     rfout   mixin  1p",
        "cmixload   mixin   0      150f",
        "rmixload   mixin   0      2k",
    ])


def mixer_load_admittance(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1 / (1j * omega * 1e-12) + 1 / (1j * omega * 150e-15 + 1 / 2e3))


def extract_front_end(folder, values, temp, vdd):
    """LNA input and transconductance, admittance at P, buffer gain and output."""
    deck = ngspice.deck(front_end_circuit(temp, values), title="model front-end bench")
    (folder / "front_end.sp").write_text(deck)
    session = Session(deck, folder / "front_end.log")
    start, stop, points = BAND
    sweep = f"ac lin {points} {start} {stop}"

    # input and drain current, P held
    session.command("alter vsource acmag = 1")
    found = session.analyse(sweep, ("frequency", "v(pad)", "i(vinput)", "i(vprobe)"))
    frequency = found["frequency"].real
    omega = 2 * np.pi * frequency
    coils = (1j * omega * (values["lg"] + values["ls"])
             + coil_resistance(values["lg"], temp) + coil_resistance(values["ls"], temp))
    rin, cgs = series_rc(frequency, found["v(pad)"] / found["i(vinput)"] - coils)
    gate_voltage = found["i(vinput)"] / (1j * omega * cgs)
    gm = float(np.mean(np.abs(-found["i(vprobe)"] / gate_voltage)))

    # admittance at P and the buffer's gain into the mixer load
    session.command("alter vsource acmag = 0")
    session.command("alter vprobe acmag = 1")
    found = session.analyse(sweep, ("frequency", "i(vprobe)", "v(rfout)"))
    node = node_admittance(frequency, -found["i(vprobe)"])
    gain = found["v(rfout)"]

    # buffer output, P held
    session.command("alter vprobe acmag = 0")
    session.command("alter itest acmag = 1")
    found = session.analyse(sweep, ("frequency", "v(rfout)"))
    buffer = buffer_output(frequency, gain, found["v(rfout)"], mixer_load_admittance(frequency))

    # operating point: buffer headroom and the reference pin
    found = session.analyse("op", ("v(rfout)", "v(iref)", "@n.xbuffer.xm3.nsg13_lv_nmos[vdss]"))
    session.destroy()
    vout = float(found["v(rfout)"][0])
    saturation = float(found["@n.xbuffer.xm3.nsg13_lv_nmos[vdss]"][0])
    vref = float(found["v(iref)"][0])
    reference = trim.reference_current(temp) + (vdd - vref) / REFERENCE_SHUNT
    headroom = min(vdd - vout, vout - saturation)
    if headroom <= 0 or vref <= 0:
        raise MeasurementError(f"buffer headroom {headroom:g} V or reference pin {vref:g} V is not positive")

    return {"cgs": cgs, "rin": rin, "gm": gm, "cp": node["cp"], "rp": node["rp"], "gp": node["gp"],
            "av": buffer["av"], "rout": buffer["rout"], "cout": buffer["cout"],
            "vout": vout, "iref_nominal": reference, "rref": vref / reference}


def buffer_circuit(temp, drives):
    """One buffer for each drive into its own mixer load, P a sine about VDD, with the bias block."""
    lines = ["vsupply    vdd     0      {vdd}",
             "venable    en      0      {vdd}",
             *_reference_lines(temp),
             "xbias      iref    vbn    vbl   vbb   vdd   0     en   bias"]
    for index, drive in enumerate(drives):
        lines += [f"bdrive{index}    p{index}     0      v = v(vdd) + {drive:.6e}*sin({2 * math.pi * CENTRE:.9e}*time)",
                  f"xbuffer{index}   p{index}     rfout{index}  vbb   vdd   0     en   buffer",
                  f"cmixer{index}    rfout{index} mixin{index}  1p",
                  f"cmixload{index}  mixin{index} 0       150f",
                  f"rmixload{index}  mixin{index} 0       2k"]
    return "\n".join(lines)


def clip_compression(drives, av, swing):
    """Fundamental of swing*tanh(av*v/swing) over av*v, for a sine v of each peak drive."""
    phase = 2 * np.pi * (np.arange(256) + 0.5) / 256
    drive = av * np.outer(drives, np.sin(phase))
    fundamental = 2 * np.mean(swing * np.tanh(drive / swing) * np.sin(phase), axis=1)
    return fundamental / (av * np.asarray(drives))


def buffer_limit(folder, temp, av, drives=BUFFER_DRIVES):
    """Swing of the model's tanh clip, fitted to the buffer's own compression at the centre.

    A clip at the buffer's headroom compressed eight times as much as the
    buffer at 0.1 V on P and set the model's IIP3 3.6 dB low, so the limit
    is fitted to the transistors' fundamental against drive instead.
    """
    names = [f"v(mixin{index})" for index in range(len(drives))]
    control = [f"save {' '.join(names)}", f"tran {BUFFER_STEP} {BUFFER_STOP:.6e} 0 {BUFFER_STEP}",
               f"wrdata buffer.txt {' '.join(names)}"]
    (Path(folder) / "buffer.txt").unlink(missing_ok=True)
    body = "\n".join([buffer_circuit(temp, drives), ".control", "set wr_vecnames", "set wr_singlescale",
                      *control, ".endc"])
    ngspice.run(ngspice.deck(body, title="model buffer drive bench"), folder, "buffer")
    table = ngspice.read_table(Path(folder) / "buffer.txt")
    start = BUFFER_STOP - BUFFER_CYCLES / CENTRE
    gains = np.array([tone_amplitudes(table["time"], table[name], [CENTRE], start, BUFFER_STOP)[0] / drive
                      for name, drive in zip(names, drives)])
    measured = 20 * np.log10(gains[1:] / gains[0])
    if np.any(measured > 0.05):
        raise MeasurementError(f"the buffer's gain rises with drive ({measured.max():.2f} dB), so no clip fits")

    def residual(values):
        fitted = clip_compression(drives, av, values[0])
        return 20 * np.log10(fitted[1:] / fitted[0]) - measured

    found = least_squares(residual, [1.0], bounds=([0.05], [50.0]))
    if not found.success:
        raise MeasurementError(f"the buffer clip fit did not converge: {found.message}")
    return float(found.x[0]), measured


def core_circuit(temp):
    """Core between two driven nodes at VDD, its codes set by alter, with the bias block."""
    return "\n".join([
        "vsupply    vdd     0      {vdd}",
        "venable    en      0      {vdd}",
        *_reference_lines(temp),
        "xbias      iref    vbn    vbl   vbb   vdd   0     en   bias",
        "vcommon    cm      0      dc {vdd}",
        "vdifference d      0      dc 0",
        "etp        tpdrive cm     d     0     0.5",
        "etn        tndrive cm     d     0    -0.5",
        "vtp        tp      tpdrive dc 0 ac 0.5",
        "vtn        tn      tndrive dc 0 ac 0.5 180",
        f"vqon       qon     0      dc {{vdd}} pulse(0 {{vdd}} {TAIL_EDGE - 10e-12:.6e} 20p 20p 10n 20n)",
        *trim.code_sources("q", "qcode", "0"),
        *trim.code_sources("b", "bank", "0"),
        "xcore      tp tn qcode4 qcode3 qcode2 qcode1 qcode0 qon",
        "+          bank4 bank3 bank2 bank1 bank0 vbn vdd 0 en core",
    ])


class CoreBench:
    """The core alone in one session, its differential admittance and currents."""

    def __init__(self, folder, temp, vdd):
        self.vdd = vdd
        deck = ngspice.deck(core_circuit(temp), title="model core bench")
        (folder / "core.sp").write_text(deck)
        self.session = Session(deck, folder / "core.log")

    def set_codes(self, qon, qcode, bank):
        self.session.command(f"alter vqon dc = {self.vdd if qon else 0.0}")
        for prefix, word in (("q", qcode), ("b", bank)):
            for bit in range(5):
                self.session.command(f"alter v{prefix}{bit} dc = {self.vdd if (word >> bit) & 1 else 0.0}")

    def admittance(self, qon, qcode, bank):
        """Differential G and C at 5.25 GHz, and the tail current from the operating point."""
        self.set_codes(qon, qcode, bank)
        found = self.session.analyse(f"ac lin 1 {CENTRE} {CENTRE}", ("i(vtp)", "i(vtn)"))
        admittance = complex((-found["i(vtp)"][0] + found["i(vtn)"][0]) / 2)
        found = self.session.analyse("op", ("i(vtp)", "i(vtn)"))
        tail = float(-found["i(vtp)"][0] - found["i(vtn)"][0])
        return admittance.real, admittance.imag / (2 * math.pi * CENTRE), tail

    def pair_curve(self, qcode, bank=0):
        """Differential current into TP against V(TP) - V(TN)."""
        self.set_codes(True, qcode, bank)
        start, stop, step = PAIR_SWEEP
        found = self.session.analyse(f"dc vdifference {start} {stop} {step}",
                                     ("v(d)", "i(vtp)", "i(vtn)"))
        return found["v(d)"].real, ((-found["i(vtp)"] + found["i(vtn)"]) / 2).real

    def tail_lag(self, qcode, bank=0):
        """Time constant of the tail current after QON rises, the code held."""
        self.set_codes(True, qcode, bank)
        found = self.session.analyse(f"tran {TAIL_STEP} {TAIL_STOP:.6e} 0 {TAIL_STEP}",
                                     ("time", "i(vtp)", "i(vtn)"))
        time = found["time"].real
        tail = (-found["i(vtp)"] - found["i(vtn)"]).real
        return lag_time(time, tail, TAIL_EDGE)


def extract_core(folder, temp, vdd, qcode):
    """Tank capacitance and loss against bank code, pair against Q code, pair curve and lag."""
    bench = CoreBench(folder, temp, vdd)
    values, notes = {}, {}

    # bank bits with the pair off, each the difference from code 0
    omega = 2 * math.pi * CENTRE
    gt, c_off, _ = bench.admittance(False, 0, 0)
    values["gt"] = gt
    bits = 0j
    for bit in range(5):
        conductance, capacitance, _ = bench.admittance(False, 0, 1 << bit)
        step = complex(conductance - gt, omega * (capacitance - c_off))
        values[f"rb{bit}"], values[f"dc{bit}"] = series_branch(step)
        bits += step
    conductance, capacitance, _ = bench.admittance(False, 0, 31)
    notes["bank31_sum_error_ff"] = (capacitance - c_off - bits.imag / omega) * 1e15

    # pair against Q code, bank 0
    currents, conductances, capacitances = [], [], []
    for code in range(trim.CODES):
        conductance, capacitance, tail = bench.admittance(True, code, 0)
        currents.append(tail)
        conductances.append(gt - conductance)
        capacitances.append(capacitance)
    values["itail_fixed"] = currents[0]
    for bit in range(5):
        values[f"itail{bit}"] = currents[1 << bit] - currents[0]
    coefficients, misfit = root_fit(currents, conductances)
    if misfit > ROOT_FIT_ERROR:
        raise MeasurementError(f"G_pair against tail current misfits by {misfit:.2%}")
    values["gpair_root"], values["gpair_linear"], values["gpair_power"] = coefficients
    notes["gpair_misfit_pct"] = misfit * 100
    notes["gpair_ac"] = conductances[qcode]

    # The pair's own capacitance at the middle channel's code goes into C0.
    values["c0"] = capacitances[qcode]

    # large-signal curve at the middle channel's code
    voltage, current = bench.pair_curve(qcode)
    fit = pair_fit(voltage, current)
    values["apair"] = fit["a"] / currents[qcode]
    values["g3pair"] = fit["g3"] / currents[qcode]
    notes.update({f"pair_{name}": value for name, value in fit.items()})
    notes["pair_tail"] = currents[qcode]

    # the transient comes last, since an .ac after a .tran in one session misreads
    values["tau_tail"] = bench.tail_lag(qcode)
    bench.session.destroy()
    return values, notes, np.array(currents), np.array(conductances)


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------
def compile_model(folder):
    """The model compiled by OpenVAF into folder. Returns the OSDI path."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise ngspice.SimulationError("openvaf not found")
    output = Path(folder).resolve() / "bucina.osdi"
    if output.exists():
        output.unlink()
    done = subprocess.run([compiler, str(SOURCE), "-o", str(output)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)
    (Path(folder) / "openvaf.log").write_text(done.stdout)
    if done.returncode != 0 or not output.is_file():
        raise ngspice.SimulationError(f"openvaf failed with exit code {done.returncode}, log {folder}/openvaf.log")
    return output


def model_card(parameters, name=MODEL_NAME):
    lines = [f".model {name} bucina"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} is {value}")
        lines.append(f"+ {key}={value:.9e}")
    return "\n".join(lines)


def model_instance(rfin="pad"):
    return (f"ndut {rfin} rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0 "
            f"bank4 bank3 bank2 bank1 bank0 vdd 0 {MODEL_NAME}")


def bench_lines(temp, source, codes=True):
    """Sources and loads of the AC bench around the model, with the given RF source line."""
    lines = ["vsupply    vdd     0      {vdd}",
             source,
             *_reference_lines(temp),
             "venable    en      0      {vdd}",
             "vqon       qon     0      {vdd}"]
    if codes:
        lines += [*trim.code_sources("q", "qcode", "qcode"), *trim.code_sources("b", "bank", "bankcode")]
    return lines + model_ports()


def model_ports():
    """The pad with its ESD pair, the model, and the mixer-input load."""
    return ["rsource    emf     pad    50",
            "xesdvdd    vdd     pad    0  diodevdd_2kv",
            "xesdvss    vdd     pad    0  diodevss_2kv",
            model_instance(),
            "cmixer     rfout   mixin  1p",
            "cmixload   mixin   0      150f",
            "rmixload   mixin   0      2k"]


def _code_commands(bank, qcode, vdd):
    commands = []
    for prefix, word in (("q", qcode), ("b", bank)):
        for bit in range(5):
            commands.append(f"alter v{prefix}{bit} dc = {vdd if (word >> bit) & 1 else 0.0}")
    return commands


def model_deck(osdi, card, body, control, title, trap=False):
    """A deck of the model bench: corner header, model card, circuit and control lines."""
    options = [".options method=trap"] if trap else []
    text = "\n".join([".param qcode=0 bankcode=0", card, body, *options, ".control", f"pre_osdi {osdi}",
                      "set wr_vecnames", "set wr_singlescale", *control, ".endc"])
    return ngspice.deck(text, title=title, cells=False)


def model_points(folder, osdi, card, settings, temp, vdd):
    """Centre, loaded Q and gain of the model at each (bank, qcode), as the trim measures them."""
    start, stop, points = trim.RESPONSE
    control = []
    for index, (bank, qcode) in enumerate(settings):
        control += _code_commands(bank, qcode, vdd)
        control += [f"ac lin {points} {start} {stop}",
                    "let mixin_magnitude = abs(v(mixin))",
                    f"wrdata model_ac_{index}.txt mixin_magnitude",
                    "destroy all"]
    body = "\n".join(bench_lines(temp, f"vsource    emf     0      dc 0 ac {trim.EMF}"))
    for index in range(len(settings)):
        (folder / f"model_ac_{index}.txt").unlink(missing_ok=True)
    ngspice.run(model_deck(osdi, card, body, control, "model response"), folder, "model_ac")

    found = []
    for index in range(len(settings)):
        table = ngspice.read_table(folder / f"model_ac_{index}.txt")
        frequency, magnitude = table["frequency"], table["mixin_magnitude"]
        centre, q = measure.centre_and_q(frequency, magnitude, start, stop)
        found.append((centre, q, measure.gain_db(float(np.interp(centre, frequency, magnitude)), trim.EMF)))
    return found


# ------------------------------------------------------------------------------
# Compression and intercept on the model
# ------------------------------------------------------------------------------
RF_STEP          = "3p"                       # trap lowers the tank 0.08 %, 4 MHz, at this step
COMPRESSION      = (-60.0, -16.0, 2.0)        # dBm start, stop, step
DWELL            = 40e-9                      # each level of the staircase
EDGE             = 0.5e-9                     # ramp between levels
MEASURED         = 12e-9                      # cycles at the end of each level
SMALL_SIGNAL_DB  = 0.3                        # staircase's first level against .ac
TONE_OFFSET      = 2e6
TONE_SETTLE      = 50e-9
INTERCEPT_BACKOFF = 15.0                      # upper level below the compression point, dB
LEVEL_STEP       = 6.0
INTERCEPT_TRIES  = 3
IM3_SLOPE        = (3.0, 0.3)


def rf_run(folder, osdi, card, temp, vdd, point, source_lines, stop, name):
    """A transient of the model at one setting, with the given RF source lines."""
    bank, qcode = point
    body = "\n".join([*source_lines, *bench_lines(temp, "* RF source above")])
    control = [*_code_commands(bank, qcode, vdd), f"tran {RF_STEP} {stop:.6e} 0 {RF_STEP}",
               f"wrdata {name}.txt v(mixin)"]
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    ngspice.run(model_deck(osdi, card, body, control, f"model {name}", trap=True), folder, name)
    found = ngspice.read_table(table)
    return found["time"], found["v(mixin)"]


def compression(folder, osdi, card, temp, vdd, point, centre, gain_db):
    """Input 1 dB compression point from a staircase of tone levels at the centre."""
    start, stop, step = COMPRESSION
    levels = np.arange(start, stop + step / 2, step)
    envelope = []
    for index, level in enumerate(levels):
        begin = index * DWELL
        envelope += [(begin + (EDGE if index else 0.0), measure.emf_for_dbm(level)), (begin + DWELL, measure.emf_for_dbm(level))]
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in envelope)
    source = [f"venvelope  envelope 0     pwl({points})",
              f"bsource    emf     0      v = v(envelope)*sin({2 * math.pi * centre:.9e}*time)"]
    time, mixin = rf_run(folder, osdi, card, temp, vdd, point, source, len(levels) * DWELL, "compression")

    cycles = round(MEASURED * centre)
    gains = []
    for index, level in enumerate(levels):
        end = (index + 1) * DWELL - EDGE
        amplitude = tone_amplitudes(time, mixin, [centre], end - cycles / centre, end)[0]
        gains.append(20 * math.log10(amplitude / (measure.emf_for_dbm(level) / 2)))
    if abs(gains[0] - gain_db) > SMALL_SIGNAL_DB:
        raise ngspice.SimulationError(f"the staircase's first level gives {gains[0]:.2f} dB against "
                                      f"{gain_db:.2f} dB from .ac, so its integration is not trusted")
    return compression_point(levels, gains), levels, np.array(gains)


def two_tone_grid(centre):
    """Two tones 4 MHz apart on the 4 MHz grid nearest centre +/- 2 MHz, and the beat period."""
    spacing = 2 * TONE_OFFSET
    lower = spacing * round((centre - TONE_OFFSET) / spacing)
    return lower, lower + spacing, 1 / spacing


def two_tone(folder, osdi, card, temp, vdd, point, lower, upper, beat, level_dbm, name):
    """Fundamental and third-order amplitudes at MIXIN for two tones of level_dbm each."""
    emf = measure.emf_for_dbm(level_dbm)
    source = [f"vtonelow   emf     mid    dc 0 sin(0 {emf:.9e} {lower:.9e})",
              f"vtonehigh  mid     0      dc 0 sin(0 {emf:.9e} {upper:.9e})"]
    time, mixin = rf_run(folder, osdi, card, temp, vdd, point, source, TONE_SETTLE + beat, name)
    tones = [lower, upper, 2 * lower - upper, 2 * upper - lower]
    low, high, third_low, third_high = tone_amplitudes(time, mixin, tones, TONE_SETTLE, TONE_SETTLE + beat)
    fundamental = 10 * math.log10((low ** 2 + high ** 2) / 2)
    third = 10 * math.log10((third_low ** 2 + third_high ** 2) / 2)
    return fundamental, third


def intercept(folder, osdi, card, temp, vdd, point, centre, p1db):
    """IIP3 from two levels 6 dB apart whose IM3 rises at 3 dB/dB within 0.3."""
    lower, upper, beat = two_tone_grid(centre)
    upper_level = p1db - INTERCEPT_BACKOFF
    for attempt in range(INTERCEPT_TRIES):
        levels = [upper_level - LEVEL_STEP, upper_level]
        found = [two_tone(folder, osdi, card, temp, vdd, point, lower, upper, beat, level,
                          f"two_tone_{attempt}_{index}") for index, level in enumerate(levels)]
        fundamental = [entry[0] for entry in found]
        third = [entry[1] for entry in found]
        iip3, slope, fundamental_slope = measure.line_intercept(levels, fundamental, third)
        if abs(slope - IM3_SLOPE[0]) <= IM3_SLOPE[1]:
            return {"iip3": iip3, "slope": slope, "fundamental_slope": fundamental_slope,
                    "levels": levels, "lower": lower, "upper": upper,
                    "im3_dbc": [t - f for t, f in zip(third, fundamental)]}
        upper_level -= LEVEL_STEP
    raise MeasurementError(f"IM3 rose at {slope:.2f} dB/dB at the lowest levels tried, "
                           f"{levels[0]:.1f} and {levels[1]:.1f} dBm")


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
    control = [*_code_commands(bank, qcode, vdd), f"tran {wake.MAX_STEP} {CONTROL_STOP:.6e} 0 {wake.MAX_STEP}",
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
    bits = [float(np.interp(at, codes["time"], codes[f"v({name})"])) > vdd_dig / 2 for name in CODE_NAMES]
    qcode = sum(bit << (4 - index) for index, bit in enumerate(bits[1:6]))
    bank = sum(bit << (4 - index) for index, bit in enumerate(bits[6:]))
    return int(bits[0]), qcode, bank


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
