# ------------------------------------------------------------------------------
# trim.py  Whole-circuit AC bench and the per-corner trim search
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from bucina import measure, ngspice
from bucina.session import Session

TARGETS_MHZ  = (5170, 5250, 5330)
CODES        = 32
Q_TARGET     = 40.0
RESPONSE     = (4.6e9, 6.0e9, 1401)       # start, stop, points: 1 MHz steps
COARSE_STEP  = 10e6
FINE_STEP    = 1e6
CONDUCTANCE  = (1e9, 20e9, 200)           # start, stop, points a decade
EMF          = 1.0

# Modes of the variant
NARROW       = 0
WIDE         = 1
PASSBANDS    = ((3.1e9, 4.6e9), (6.0e9, 10.6e9))
NOTCH_WINDOW = (4.8e9, 5.8e9)
WIDE_SWEEP   = (3.1e9, 10.6e9, 751)       # start, stop, points: 10 MHz steps
NOTCH_SPAN   = 20e6                       # fine sweep each side of the coarse minimum
CHANNEL_HALF = 10e6

# Ports of each top level ahead of the codes
TOP_PORTS = {
    "bucina":      "pad rfout iref en qon",
    "bucina_dual": "pad rfout iref en mode qon",
}


def reference_current(temp):
    """The bench's PTAT reference, 50 uA at 300.15 K."""
    return 50e-6 * (temp + 273.15) / 300.15


def code_sources(prefix, node, parameter, vdd_name="vdd"):
    """Five DC sources that spell a code parameter in binary, bit 4 first."""
    lines = []
    for bit in range(4, -1, -1):
        level = f"floor({parameter}/{2**bit})-2*floor({parameter}/{2**(bit+1)})"
        lines.append(f"v{prefix}{bit}  {node}{bit}  0  {{{vdd_name}*({level})}}")
    return lines


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------
def bench_circuit(temp, top="bucina"):
    """Sources and loads around the top level for the AC, noise and idle runs."""
    if top not in TOP_PORTS:
        raise ValueError(f"no bench for the top level {top}")
    lines = [
        ".param qcode=0 bankcode=16 acrf=1 actank=0",
        "vsupply   vdd     0      {vdd}",
        "vsource   emf     0      dc 0 ac {acrf}",
        "rsource   emf     pad    50 noisy=0",
        "xesdvdd   vdd     pad    0  diodevdd_2kv",
        "xesdvss   vdd     pad    0  diodevss_2kv",
        f"ireference vdd    iref   {reference_current(temp):.6e}",
        "rreference vdd    iref   1meg",
        "venable   en      0      {vdd}",
        "vqon      qon     0      {vdd}",
        *code_sources("q", "qcode", "qcode"),
        *code_sources("b", "bank", "bankcode"),
        f"xdut {TOP_PORTS[top]} qcode4 qcode3 qcode2 qcode1 qcode0",
        f"+ bank4 bank3 bank2 bank1 bank0 vdd 0 {top}",
        "cmixer    rfout   mixin  1p",
        "cmixload  mixin   0      150f",
        "rmixload  mixin   0      2k noisy=0",
        "itank     xdut.tn xdut.tp dc 0 ac {actank}",
    ]
    if "mode" in TOP_PORTS[top].split():
        lines.append("vmode     mode    0      0")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Response peak
# ------------------------------------------------------------------------------
def _grid_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def _on_grid(value, start, step):
    return start + round((value - start) / step) * step


def response_peak(sweep):
    """Centre, loaded Q and peak |V| from a coarse sweep and a 1 MHz one round its peak."""
    start, stop, points = RESPONSE
    step = (stop - start) / (points - 1)
    frequency, magnitude = sweep(start, stop, _grid_points(start, stop, COARSE_STEP))
    span = measure.peak_span(frequency, magnitude, start, stop)

    # fine sweep on the grid of the whole range
    if span is not None:
        low = _on_grid(span[0], start, step)
        high = _on_grid(span[1], start, step)
        frequency, magnitude = sweep(low, high, _grid_points(low, high, step))
        try:
            centre, q = measure.centre_and_q(frequency, magnitude, low, high)
            return centre, q, float(np.interp(centre, frequency, magnitude))
        except measure.MeasurementError:
            pass

    # A peak on the range edge, or more than one, takes the whole range.
    frequency, magnitude = sweep(start, stop, points)
    centre, q = measure.centre_and_q(frequency, magnitude, start, stop)
    return centre, q, float(np.interp(centre, frequency, magnitude))


# ------------------------------------------------------------------------------
# Notch in wideband mode
# ------------------------------------------------------------------------------
def merge_sweeps(*sweeps):
    """One frequency-ordered response from several sweeps, a repeated frequency taken once."""
    frequency = np.concatenate([np.asarray(found[0], dtype=float) for found in sweeps])
    values = np.concatenate([np.asarray(found[1]) for found in sweeps])
    _, first = np.unique(np.round(frequency), return_index=True)
    return frequency[first], values[first]


def notch_response(sweep):
    """|V| over the passbands in 10 MHz steps and round the notch in 1 MHz steps."""
    start, stop, points = WIDE_SWEEP
    frequency, magnitude = sweep(start, stop, points)
    low, high = NOTCH_WINDOW
    window = (frequency >= low) & (frequency <= high)
    if not np.any(window):
        raise measure.MeasurementError(f"the sweep holds no point in {low:g} to {high:g} Hz")
    lowest = float(frequency[window][np.argmin(magnitude[window])])

    # fine sweep on the 1 MHz grid of the whole range
    fine_low = _on_grid(max(low, lowest - NOTCH_SPAN), start, FINE_STEP)
    fine_high = _on_grid(min(high, lowest + NOTCH_SPAN), start, FINE_STEP)
    fine = sweep(fine_low, fine_high, _grid_points(fine_low, fine_high, FINE_STEP))
    return merge_sweeps((frequency, magnitude), fine)


@dataclass
class Point:
    """One bank and Q code of the whole circuit, measured at MIXIN."""

    bank: int
    qcode: int
    centre: float = math.nan
    q: float = math.nan
    gain_db: float = math.nan

    @property
    def reaches(self):
        """Loaded Q at least 40. A point too wide to measure was bounded under 40."""
        return math.isfinite(self.q) and self.q >= Q_TARGET


@dataclass
class Notch:
    """One bank and Q code of the variant in wideband mode, measured at MIXIN."""

    bank: int
    qcode: int
    frequency: np.ndarray = field(repr=False)
    magnitude: np.ndarray = field(repr=False)
    centre: float = math.nan
    notch_gain_db: float = math.nan
    gain_db: float = math.nan                 # lowest over the passbands
    rejections: dict = field(default_factory=dict, repr=False)

    @property
    def inside(self):
        """False where the gain falls to a window edge, so the notch lies beyond it."""
        return NOTCH_WINDOW[0] < self.centre < NOTCH_WINDOW[1]


@dataclass
class Setting:
    """The channel setting chosen for a target frequency."""

    target_mhz: int
    bank: int
    qcode: int
    onset: int
    q40: int = None
    point: Point = None
    extra: dict = field(default_factory=dict)

    @property
    def margin(self):
        """Onset less the code judged: q40 in narrowband mode, the Q code in wideband mode."""
        return self.onset - (self.qcode if self.q40 is None else self.q40)


class AcBench:
    """The whole circuit in one ngspice session, its codes and mode set by alter."""

    def __init__(self, folder, name="ac", top="bucina", mode=NARROW):
        self.folder = folder
        self.top = top
        self.mode = mode
        self.temp = ngspice.corner_value("temp", 27.0)
        self.vdd = ngspice.corner_value("vdd", 1.2)
        circuit = bench_circuit(self.temp, top)
        self.has_mode = "mode" in TOP_PORTS[top].split()
        if mode != NARROW and not self.has_mode:
            raise ValueError(f"{top} has no MODE port")
        deck = ngspice.deck(circuit, title=f"{name} bench", top=top)
        (folder / f"{name}.sp").write_text(deck)
        self.session = Session(deck, folder / f"{name}.log")
        self.session.command("let supply = @vsupply[dc]")
        self.code_level = float(self.session.vector("supply")[0])
        self._onset = {}
        self._points = {}
        self._notches = {}
        self._best = {}
        self._climb_from = CODES // 2
        self._codes = None

    def _set(self, bank, qcode, acrf, actank):
        # Set the sources by alter, not alterparam. The reset that alterparam
        # needs reparses the deck and took 60 % of a search's time.
        state = (self.mode, bank, qcode, acrf, actank)
        if self._codes != state:
            for prefix, word in (("q", qcode), ("b", bank)):
                for bit in range(4, -1, -1):
                    level = self.code_level if (word >> bit) & 1 else 0.0
                    self.session.command(f"alter v{prefix}{bit} dc = {level}")
            if self.has_mode:
                self.session.command(f"alter vmode dc = {self.code_level * self.mode}")
            self.session.command(f"alter vsource acmag = {acrf}")
            self.session.command(f"alter itank acmag = {actank}")
            self._codes = state

    def transient(self, bank, qcode, command, names):
        """One transient at the codes with no AC drive, then a reset of the session.

        An .ac run after a .tran in the same session, with the sources set by
        alter, gave a flat response 5 dB below the gain, so the circuit is
        reloaded before any later analysis.
        """
        self._set(bank, qcode, 0, 0)
        found = self.session.analyse(command, names)
        self.session.command("reset")
        self._codes = None
        return found

    # ------------------------------------------------------------------------------
    # Tank conductance
    # ------------------------------------------------------------------------------
    def oscillates(self, bank, qcode):
        key = (self.mode, bank, qcode)
        if key not in self._onset:
            self._set(bank, qcode, 0, 1)
            start, stop, points = CONDUCTANCE
            found = self.session.analyse(f"ac dec {points} {start} {stop}",
                                         ("frequency", "v(xdut.tp)", "v(xdut.tn)"))
            frequency = found["frequency"].real
            voltage = found["v(xdut.tp)"] - found["v(xdut.tn)"]
            current = np.ones_like(voltage)
            crossings = measure.tank_conductance(frequency, current, voltage, start, stop)
            self._onset[key] = measure.oscillates(crossings)
        return self._onset[key]

    def onset(self, bank):
        """Lowest Q code whose tank conductance is negative, or 32."""
        if not self.oscillates(bank, CODES - 1):
            return CODES
        low, high = -1, CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.oscillates(bank, middle):
                high = middle
            else:
                low = middle
        return high

    # ------------------------------------------------------------------------------
    # Response at MIXIN
    # ------------------------------------------------------------------------------
    def response(self, start, stop, points):
        """|V(MIXIN)| from one linear .ac sweep at the codes last set."""
        found = self.session.analyse(f"ac lin {points} {start} {stop}", ("frequency", "v(mixin)"))
        return found["frequency"].real, np.abs(found["v(mixin)"])

    def point(self, bank, qcode):
        key = (self.mode, bank, qcode)
        if key not in self._points:
            self._set(bank, qcode, EMF, 0)
            try:
                centre, q, peak = response_peak(self.response)
            except measure.MeasurementError:
                centre, q, peak = self._wide_peak()
            self._points[key] = Point(bank, qcode, centre, q, measure.gain_db(peak, EMF))
        return self._points[key]

    def _wide_peak(self):
        """A peak too wide for the window: its Q is left unknown once it is bounded under 40."""
        start, stop, points = RESPONSE
        frequency, magnitude = self.response(start, stop, points)
        bound = measure.q_upper_bound(frequency, magnitude, start, stop)
        if bound >= Q_TARGET:
            raise measure.MeasurementError(f"a -3 dB point lies outside the window and Q may be up to {bound:.1f}")
        top = int(np.argmax(magnitude))
        return float(frequency[top]), math.nan, float(magnitude[top])

    def q40(self, bank):
        """Lowest code below onset whose loaded Q is at least 40, or 32."""
        onset = self.onset(bank)
        if onset == 0 or not self.point(bank, onset - 1).reaches:
            return CODES
        low, high = -1, onset - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.point(bank, middle).reaches:
                high = middle
            else:
                low = middle
        return high

    def setting_point(self, bank):
        """The point a bank code is used at: its q40, or the highest code below onset."""
        q40 = self.q40(bank)
        onset = self.onset(bank)
        qcode = q40 if q40 < CODES else max(onset - 1, 0)
        return self.point(bank, qcode), onset, q40

    # ------------------------------------------------------------------------------
    # Notch at MIXIN
    # ------------------------------------------------------------------------------
    def notch(self, bank, qcode):
        key = (self.mode, bank, qcode)
        if key not in self._notches:
            self._set(bank, qcode, EMF, 0)
            frequency, magnitude = notch_response(self.response)
            centre, bottom = measure.notch_centre(frequency, magnitude, *NOTCH_WINDOW, edges=True)
            lowest = measure.lowest_in_bands(frequency, magnitude, PASSBANDS)
            self._notches[key] = Notch(bank, qcode, frequency, magnitude, centre,
                                       measure.gain_db(bottom, EMF), measure.gain_db(lowest, EMF))
        return self._notches[key]

    def rejection(self, notch, target):
        """Lowest passband gain less the highest gain within target +/- 10 MHz."""
        if target not in notch.rejections:
            low, high = target - CHANNEL_HALF, target + CHANNEL_HALF
            if not measure.finely_sampled(notch.frequency, low, high):
                sweep_low = _on_grid(low - FINE_STEP / 2, WIDE_SWEEP[0], FINE_STEP)
                sweep_high = _on_grid(high + FINE_STEP / 2, WIDE_SWEEP[0], FINE_STEP)
                self._set(notch.bank, notch.qcode, EMF, 0)
                window = self.response(sweep_low, sweep_high, _grid_points(sweep_low, sweep_high, FINE_STEP))
                notch.frequency, notch.magnitude = merge_sweeps((notch.frequency, notch.magnitude), window)
            notch.rejections[target] = measure.rejection_db(notch.frequency, notch.magnitude, low, high,
                                                            PASSBANDS)
        return notch.rejections[target]

    def best_code(self, bank, target=None):
        """Q code below onset of the highest rejection over target, or over the notch's own centre.

        Rejection rises toward the code at which the pair just cancels the
        tank's own loss and falls beyond it, so a climb from the last best code
        finds it in a few points. A tie goes to the lower code.
        """
        key = (self.mode, bank, target)
        if key not in self._best:
            top = self.onset(bank) - 1
            if top < 0:
                raise measure.MeasurementError(f"bank {bank}: every Q code is past onset")

            def score(code):
                notch = self.notch(bank, code)
                return self.rejection(notch, notch.centre if target is None else target)

            code = min(self._climb_from, top)
            if code > 0 and score(code - 1) >= score(code):
                while code > 0 and score(code - 1) >= score(code):
                    code -= 1
            else:
                while code < top and score(code + 1) > score(code):
                    code += 1
            self._best[key] = code
            self._climb_from = code
        return self._best[key]

    def notch_setting(self, bank):
        """The notch a bank code is used at: its best code over its own centre."""
        return self.notch(bank, self.best_code(bank)), self.onset(bank)

    # ------------------------------------------------------------------------------
    # Channel search
    # ------------------------------------------------------------------------------
    def _centre(self, bank):
        if self.mode == WIDE:
            return self.notch_setting(bank)[0].centre
        return self.setting_point(bank)[0].centre

    def channel(self, target_mhz):
        """Bank code whose centre (the peak, or the notch in wideband mode) is nearest the target."""
        target = target_mhz * 1e6
        low, high = 0, CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self._centre(middle) > target:
                low = middle
            else:
                high = middle
        candidates = sorted({max(low - 1, 0), low, high, min(high + 1, CODES - 1)})
        errors = [(abs(self._centre(bank) - target), bank) for bank in candidates]
        bank = min(errors)[1]

        if self.mode == WIDE:
            qcode = self.best_code(bank, target)
            notch = self.notch(bank, qcode)
            setting = Setting(target_mhz, bank, qcode, self.onset(bank), point=notch)
            setting.extra["rejection_db"] = self.rejection(notch, target)
            return setting
        point, onset, q40 = self.setting_point(bank)
        return Setting(target_mhz, bank, point.qcode, onset, q40, point)

    def channels(self):
        return [self.channel(target) for target in TARGETS_MHZ]
