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
CONDUCTANCE  = (1e9, 20e9, 200)           # start, stop, points a decade
EMF          = 1.0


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
def bench_circuit(temp):
    """Sources and loads around the top level for the AC, noise and idle runs."""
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
        "xdut pad rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0",
        "+ bank4 bank3 bank2 bank1 bank0 vdd 0 bucina",
        "cmixer    rfout   mixin  1p",
        "cmixload  mixin   0      150f",
        "rmixload  mixin   0      2k noisy=0",
        "itank     xdut.tn xdut.tp dc 0 ac {actank}",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Response peak
# ------------------------------------------------------------------------------
def _grid_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def response_peak(sweep):
    """Centre, loaded Q and peak |V| from a coarse sweep and a 1 MHz one round its peak."""
    start, stop, points = RESPONSE
    step = (stop - start) / (points - 1)
    frequency, magnitude = sweep(start, stop, _grid_points(start, stop, COARSE_STEP))
    span = measure.peak_span(frequency, magnitude, start, stop)

    # fine sweep on the grid of the whole range
    if span is not None:
        low = start + round((span[0] - start) / step) * step
        high = start + round((span[1] - start) / step) * step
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
class Setting:
    """The channel setting chosen for a target frequency."""

    target_mhz: int
    bank: int
    qcode: int
    onset: int
    q40: int
    point: Point = None
    extra: dict = field(default_factory=dict)


class AcBench:
    """The whole circuit in one ngspice session, its codes set by alter."""

    def __init__(self, folder, name="ac"):
        self.folder = folder
        self.temp = ngspice.corner_value("temp", 27.0)
        self.vdd = ngspice.corner_value("vdd", 1.2)
        deck = ngspice.deck(bench_circuit(self.temp), title=f"{name} bench")
        (folder / f"{name}.sp").write_text(deck)
        self.session = Session(deck, folder / f"{name}.log")
        self.session.command("let supply = @vsupply[dc]")
        self.code_level = float(self.session.vector("supply")[0])
        self._onset = {}
        self._points = {}
        self._codes = None

    def _set(self, bank, qcode, acrf, actank):
        # Set the sources by alter, not alterparam. The reset that alterparam
        # needs reparses the deck and took 60 % of a search's time.
        if self._codes != (bank, qcode, acrf, actank):
            for prefix, word in (("q", qcode), ("b", bank)):
                for bit in range(4, -1, -1):
                    level = self.code_level if (word >> bit) & 1 else 0.0
                    self.session.command(f"alter v{prefix}{bit} dc = {level}")
            self.session.command(f"alter vsource acmag = {acrf}")
            self.session.command(f"alter itank acmag = {actank}")
            self._codes = (bank, qcode, acrf, actank)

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
        key = (bank, qcode)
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
        key = (bank, qcode)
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
    # Channel search
    # ------------------------------------------------------------------------------
    def channel(self, target_mhz):
        """Bank code whose centre at its q40 is nearest the target, by bisection."""
        target = target_mhz * 1e6
        low, high = 0, CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.setting_point(middle)[0].centre > target:
                low = middle
            else:
                high = middle
        candidates = sorted({max(low - 1, 0), low, high, min(high + 1, CODES - 1)})
        errors = [(abs(self.setting_point(bank)[0].centre - target), bank) for bank in candidates]
        bank = min(errors)[1]
        point, onset, q40 = self.setting_point(bank)
        return Setting(target_mhz, bank, point.qcode, onset, q40, point)

    def channels(self):
        return [self.channel(target) for target in TARGETS_MHZ]
