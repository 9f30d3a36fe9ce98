# ------------------------------------------------------------------------------
# wake.py  Wake-up transients with the sequencer in d_cosim
# ------------------------------------------------------------------------------
import shutil
import sys
from dataclasses import dataclass, field

import numpy as np

from bucina import ngspice, trim

CLOCK_PERIOD  = 1 / 64e6
CLOCK_DELAY   = 5e-9
CLOCK_EDGE    = 100e-12
MAX_STEP      = "6p"           # trap lowers the tank 0.33 %, 17 MHz, at this step
RELEASE_EDGES = 2
SETTLE_CYCLES = 16

sys.path.insert(0, str(ngspice.ROOT / "benches" / "cosim"))
from build import build                                                # noqa: E402


def clock_edge(index):
    """Time of the clock's rising 50 % crossing number index, from 0."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + index * CLOCK_PERIOD


def first_edge_after(time):
    return int(np.ceil((time - clock_edge(0)) / CLOCK_PERIOD))


def qon_time(enable_time):
    """Edge at which QON rises: two edges of reset release, then sixteen of settling."""
    return clock_edge(first_edge_after(enable_time) + RELEASE_EDGES + SETTLE_CYCLES - 1)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


@dataclass
class Wake:
    """One transient of the whole circuit with its sources."""

    stop: float
    enable_time: float
    trim: int
    bank: int
    tone: float = 0.0
    frequency: float = 5.25e9
    supply_ramp: float = 0.0
    kicks: list = field(default_factory=list)
    fixed_codes: tuple = None
    saves: tuple = ("v(mixin)", "v(qon)", "v(en)")
    max_step: str = MAX_STEP

    def circuit(self, vdd, vdd_dig, temp):
        reference = trim.reference_current(temp)
        lines = [f".param vdd_dig_level={vdd_dig}"]
        # Both supplies come through 0.5 ohm, as from a package. An ideal source
        # on the driver supply stalls the step control at the code edges.
        if self.supply_ramp:
            lines.append(f"vsupply  vddsource  0  {pwl([(0, 0), (self.supply_ramp, vdd)])}")
            lines.append(f"vdigital vdddsource 0  {pwl([(0, 0), (self.supply_ramp, vdd_dig)])}")
        else:
            lines.append(f"vsupply  vddsource  0  dc {vdd}")
            lines.append(f"vdigital vdddsource 0  dc {vdd_dig}")
        lines += ["rsupply  vddsource  vdd   0.5",
                  "rdigital vdddsource vddd  0.5"]

        # clock and enable through 50 ohm
        half = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines.append(f"vclock   clocksource 0 pulse(0 {vdd_dig} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {half} {CLOCK_PERIOD})")
        lines.append("rclock   clocksource clk 50")
        enable = [(0, 0), (self.enable_time, 0), (self.enable_time + CLOCK_EDGE, vdd)]
        lines.append(f"venable  enablesource 0 {pwl(enable)}")
        lines.append("renable  enablesource en 50")
        lines.append(f"ireference vdd iref {pwl([(0, 0), (self.enable_time, 0), (self.enable_time + 20e-9, reference)])}")
        lines.append("rreference vdd iref 1meg")

        # codes
        for name, word in (("qtrim", self.trim), ("bankin", self.bank)):
            for bit in range(4, -1, -1):
                level = vdd_dig if (word >> bit) & 1 else 0
                lines.append(f"v{name}{bit} {name}{bit} 0 dc {level}")

        # RF source, pad and load
        lines.append(f"vsource  emf 0 dc 0 sin(0 {self.tone:.6e} {self.frequency:.6e})")
        lines += ["rsource  emf pad 50",
                  "xesdvdd  vdd pad 0 diodevdd_2kv",
                  "xesdvss  vdd pad 0 diodevss_2kv",
                  "cmixer   rfout mixin 1p",
                  "cmixload mixin 0 150f",
                  "rmixload mixin 0 2k"]

        # sequencer or fixed codes
        if self.fixed_codes is None:
            lines.append("xsequencer clk en qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
                         "bankin4 bankin3 bankin2 bankin1 bankin0 qon qcode4 qcode3 qcode2 qcode1 qcode0 "
                         "bank4 bank3 bank2 bank1 bank0 ready vddd 0 sequencer")
        else:
            qcode, bank = self.fixed_codes
            lines.append(f"vqon qon 0 dc {vdd}")
            for name, word in (("qcode", qcode), ("bank", bank)):
                for bit in range(4, -1, -1):
                    lines.append(f"v{name}{bit} {name}{bit} 0 dc {vdd if (word >> bit) & 1 else 0}")

        lines += ["xdut pad rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0",
                  "+ bank4 bank3 bank2 bank1 bank0 vdd 0 bucina"]

        # differential kicks into the tank
        if self.kicks:
            points = [(0, 0)]
            for start in self.kicks:
                points += [(start, 0), (start + 10e-12, 10e-6), (start + 110e-12, 10e-6), (start + 120e-12, 0)]
            lines.append(f"ikick xdut.tn xdut.tp {pwl(points)}")
        return "\n".join(lines)

    def run(self, folder, name):
        """Run the transient in folder and return its table of saved vectors."""
        vdd = ngspice.corner_value("vdd", 1.2)
        vdd_dig = ngspice.corner_value("vdd_dig", vdd)
        temp = ngspice.corner_value("temp", 27.0)
        if self.fixed_codes is None:
            build(folder)
        shutil.copy(ngspice.ROOT / "benches" / "cosim" / "sequencer.spice", folder / "sequencer.spice")
        table = folder / f"{name}.txt"
        if table.exists():
            table.unlink()
        body = "\n".join([
            self.circuit(vdd, vdd_dig, temp),
            ".include sequencer.spice" if self.fixed_codes is None else "",
            ".options method=trap",
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            f"save {' '.join(self.saves)}",
            f"tran {self.max_step} {self.stop:.6e} 0 {self.max_step}",
            f"wrdata {name}.txt {' '.join(self.saves)}",
            ".endc",
        ])
        ngspice.run(ngspice.deck(body, title=f"{name} wake-up transient"), folder, name, timeout=3000)
        return unique_times(ngspice.read_table(table))


def unique_times(table):
    """The table less repeated time points, which d_cosim events leave at a code edge."""
    time = table["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    if not np.all(np.diff(time[keep]) > 0):
        raise ngspice.SimulationError("the transient's time points run backwards")
    return {name: values[keep] for name, values in table.items()}
