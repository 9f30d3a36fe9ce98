# ------------------------------------------------------------------------------
# extraction.py  Model parameters from the block benches
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bucina import measure, ngspice, trim
from bucina.measure import MeasurementError
from bucina.session import Session
from bucina.tones import tone_amplitudes

TOP_LEVEL        = ngspice.ROOT / "cells" / "bucina.spice"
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
TAIL_FIT_ERROR   = 0.005                      # largest relative misfit of the tail current against code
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


def tail_fit(current):
    """Fixed leg, bit currents and compression of I = L/(1 + k*L), L the linear sum, over every code.

    The tail node falls as the current rises, so each leg of the tail DAC
    gives less than it does alone, and a plain sum of the bits reads high at
    the upper codes. Returns the currents of L in amperes, k in 1/A, and the
    largest relative misfit.
    """
    current = measure._vector("tail current", current, minimum=4)
    codes = current.size
    width = codes.bit_length() - 1
    if codes != 1 << width:
        raise MeasurementError(f"{codes} tail currents are not one for every code of a binary word")
    if np.any(current <= 0):
        raise MeasurementError("tail currents must be positive")
    bits = np.array([[(code >> bit) & 1 for bit in range(width)] for code in range(codes)], dtype=float)

    def model(values):
        linear = values[0] + bits @ values[1:-1]
        return linear / (1 + values[-1] * linear)

    start = np.r_[current[0], [current[1 << bit] - current[0] for bit in range(width)], 0.0]
    if np.any(start[1:-1] <= 0):
        raise MeasurementError("a bit of the tail DAC adds no current")
    found = least_squares(lambda values: model(values) / current - 1, start,
                          x_scale=np.r_[start[:-1], 1 / current[-1]])
    if not found.success:
        raise MeasurementError(f"the tail fit did not converge: {found.message}")
    misfit = float(np.max(np.abs(found.fun)))
    values = [float(value) for value in found.x]
    return values[0], values[1:-1], values[-1], misfit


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
# Block benches
# ------------------------------------------------------------------------------
def reference_lines(temp):
    return [f"ireference vdd    iref   {trim.reference_current(temp):.6e}",
            f"rreference vdd    iref   {REFERENCE_SHUNT:g}"]


def front_end_circuit(temp, values):
    """LNA with its coils behind the pad, buffer into the mixer load, P held by a source."""
    return "\n".join([
        "vsupply    vdd     0      {vdd}",
        "venable    en      0      {vdd}",
        *reference_lines(temp),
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
             *reference_lines(temp),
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
        *reference_lines(temp),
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

    # The model sums its legs, so each leg is taken before the tail DAC's
    # compression and G_pair is fitted against that sum, which follows the
    # code smoothly. Bits measured alone sum high at the upper codes, which
    # overstated G_pair and the model's Q at slow_hot.
    fixed, weights, compression, misfit = tail_fit(currents)
    if misfit > TAIL_FIT_ERROR:
        raise MeasurementError(f"tail current against code misfits by {misfit:.2%}")
    values["itail_fixed"] = fixed
    for bit, weight in enumerate(weights):
        values[f"itail{bit}"] = weight
    legs = np.array([fixed + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
                     for code in range(trim.CODES)])
    notes["tail_compression_per_a"] = compression
    notes["tail_misfit_pct"] = misfit * 100

    coefficients, misfit = root_fit(legs, conductances)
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
    values["apair"] = fit["a"] / legs[qcode]
    values["g3pair"] = fit["g3"] / legs[qcode]
    notes.update({f"pair_{name}": value for name, value in fit.items()})
    notes["pair_tail"] = currents[qcode]

    # the transient comes last, since an .ac after a .tran in one session misreads
    values["tau_tail"] = bench.tail_lag(qcode)
    bench.session.destroy()
    return values, notes, np.array(currents), np.array(conductances)
