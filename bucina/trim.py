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


@dataclass
class Point:
    """One bank and Q code of the whole circuit, measured at MIXIN."""

    bank: int
    qcode: int
    centre: float = math.nan
    q: float = math.nan
    gain_db: float = math.nan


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
    """The whole circuit in one ngspice session, with codes as parameters."""

    def __init__(self, folder, name="ac"):
        self.folder = folder
        self.temp = ngspice.corner_value("temp", 27.0)
        self.vdd = ngspice.corner_value("vdd", 1.2)
        deck = ngspice.deck(bench_circuit(self.temp), title=f"{name} bench")
        (folder / f"{name}.sp").write_text(deck)
        self.session = Session(deck, folder / f"{name}.log")
        self._onset = {}
        self._points = {}
        self._codes = None

    def _set(self, bank, qcode, acrf, actank):
        if self._codes != (bank, qcode, acrf, actank):
            self.session.alter(bankcode=bank, qcode=qcode, acrf=acrf, actank=actank)
            self._codes = (bank, qcode, acrf, actank)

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
    def point(self, bank, qcode):
        key = (bank, qcode)
        if key not in self._points:
            self._set(bank, qcode, EMF, 0)
            start, stop, points = RESPONSE
            found = self.session.analyse(f"ac lin {points} {start} {stop}", ("frequency", "v(mixin)"))
            frequency = found["frequency"].real
            mixin = np.abs(found["v(mixin)"])
            centre, q = measure.centre_and_q(frequency, mixin, start, stop)
            peak = float(np.interp(centre, frequency, mixin))
            self._points[key] = Point(bank, qcode, centre, q, measure.gain_db(peak, EMF))
        return self._points[key]

    def q40(self, bank):
        """Lowest code below onset whose loaded Q is at least 40, or 32."""
        onset = self.onset(bank)
        if onset == 0 or self.point(bank, onset - 1).q < Q_TARGET:
            return CODES
        low, high = -1, onset - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.point(bank, middle).q >= Q_TARGET:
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
