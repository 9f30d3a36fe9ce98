# ------------------------------------------------------------------------------
# wake.py  Wake-up and power-down transients of the whole circuit
# ------------------------------------------------------------------------------
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bucina import ngspice, trim
from bucina.ngspice import NetlistError

CLOCK_PERIOD  = 1 / 64e6
CLOCK_DELAY   = 5e-9
CLOCK_EDGE    = 100e-12
MAX_STEP      = "6p"           # trap lowers the tank 0.33 %, 17 MHz, at this step
RELEASE_EDGES = 2
SETTLE_CYCLES = 16
ENS_DELAY     = 8e-9           # EN to ENS, 5 to 11 ns over the corners with the RTL's drivers on VDDS

SEQUENCER_OUTPUTS = ("qon", "qcode4", "qcode3", "qcode2", "qcode1", "qcode0",
                     "bank4", "bank3", "bank2", "bank1", "bank0", "mode", "ready")
SINGLE_BITS       = ("qon", "mode", "ready")
TOPS              = {"bucina": (), "bucina_dual": ("mode",)}   # the top's pins between EN and QON
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLY_CELL  = ngspice.ROOT / "cells" / "seqpower.spice"
CLOCK_BUFFER = "sg13g2_buf_1"

sys.path.insert(0, str(ngspice.ROOT / "benches" / "cosim"))
from build import build as compile_rtl                                 # noqa: E402


def build(folder):
    """Compile the RTL into folder beside a copy of the supply cell that sequencer.spice includes."""
    path = compile_rtl(folder)
    shutil.copy(SUPPLY_CELL, Path(folder) / SUPPLY_CELL.name)
    return path


def clock_edge(index):
    """Time of the clock's rising 50 % crossing number index, from 0."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + index * CLOCK_PERIOD


def first_edge_after(time):
    return int(np.ceil((time - clock_edge(0)) / CLOCK_PERIOD))


def qon_time(enable_time):
    """Edge at which QON rises: ENS, two edges of reset release, then sixteen of settling."""
    return clock_edge(first_edge_after(enable_time + ENS_DELAY) + RELEASE_EDGES + SETTLE_CYCLES - 1)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def word_points(changes, bit, rail, edge=CLOCK_EDGE):
    """Corners of one bit of a word given as (time, code) changes, the first at time 0."""
    if not changes or changes[0][0] != 0:
        raise ValueError("a changing word needs its code at time 0 first")
    level = rail if (changes[0][1] >> bit) & 1 else 0.0
    points = [(0.0, level)]
    for time, code in changes[1:]:
        if time <= points[-1][0]:
            raise ValueError("the changes of a word must be in time order")
        points += [(time, level), (time + edge, rail if (code >> bit) & 1 else 0.0)]
        level = points[-1][1]
    return points


def rf_lines(tone=0.0, frequency=5.25e9):
    """Source, pad with the kit's ESD pair, and the mixer's load on RFOUT."""
    return [f"vsource  emf 0 dc 0 sin(0 {tone:.6e} {frequency:.6e})",
            "rsource  emf pad 50",
            "xesdvdd  vdd pad 0 diodevdd_2kv",
            "xesdvss  vdd pad 0 diodevss_2kv",
            "cmixer   rfout mixin 1p",
            "cmixload mixin 0 150f",
            "rmixload mixin 0 2k"]


# ------------------------------------------------------------------------------
# Kicks and idle windows
# ------------------------------------------------------------------------------
KICK_PERIOD   = 50e-9
KICK_GUARD    = 150e-9
WINDOW_DELAY  = 30e-9
LAST_WINDOW   = 100e-9
CONTROL_STOP  = 300e-9
CONTROL_CODES = 2
CONTROL_LEVEL = 10e-3


def kick_times(start, stop):
    return list(np.arange(start, stop - KICK_GUARD, KICK_PERIOD))


def windows(kicks, stop):
    spans = [(kick + WINDOW_DELAY, following) for kick, following in zip(kicks, kicks[1:] + [stop])]
    return spans + [(stop - LAST_WINDOW, stop)]


# ------------------------------------------------------------------------------
# Gate netlist of the routed sequencer
# ------------------------------------------------------------------------------
@dataclass
class GateNetlist:
    """The routed sequencer as an ngspice subcircuit, with its pins in order."""

    path: Path
    pins: list
    instances: int


def _spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cdl_subcircuit(text, name="bucina_seq"):
    """Pins, SPICE text and instance count of one subcircuit of a write_cdl netlist.

    Pins keep their bus form (QTRIM[4]). Every net is renamed to letters,
    digits and underscores, and a rename that merges two nets is an error.
    """
    lines = ngspice.statements(text)

    # the subcircuit's own lines
    start = [k for k, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} definitions of subcircuit {name}")
    ends = [k for k in range(start[0] + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"]
    if not ends:
        raise NetlistError(f"subcircuit {name} has no .ENDS")
    header, body = lines[start[0]], lines[start[0] + 1:ends[0]]

    nets = {}

    def net(word):
        plain = word.replace("\\", "")
        renamed = _spice_name(plain)
        if nets.setdefault(renamed, plain) != plain:
            raise NetlistError(f"nets {nets[renamed]} and {plain} both become {renamed}")
        return renamed

    pins = [word.replace("\\", "") for word in header.split()[2:]]
    if len(set(pins)) != len(pins):
        raise NetlistError(f"subcircuit {name} repeats a pin")
    out = [".subckt " + name + " " + " ".join(net(pin) for pin in pins)]

    names = set()
    for line in body:
        words = [word for word in line.split() if word != "/"]
        if words[0][0].lower() != "x":
            raise NetlistError(f"line '{line[:60]}' is not a cell instance")
        parameters = [word for word in words[1:] if "=" in word]
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) < 2:
            raise NetlistError(f"instance {words[0]} has no nets")
        instance = _spice_name(words[0].replace("\\", ""))
        if instance.lower() in names:
            raise NetlistError(f"instance {words[0]} repeats after renaming")
        names.add(instance.lower())
        out.append(" ".join([instance, *(net(word) for word in terminals[:-1]), terminals[-1], *parameters]))
    out.append(f".ends {name}")
    return pins, "\n".join(out) + "\n", len(body)


def gate_netlist(cdl, folder, name="bucina_seq"):
    """Write the routed sequencer of the CDL file cdl into folder as SPICE."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise NetlistError(f"no routed netlist {cdl}")
    pins, text, count = cdl_subcircuit(cdl.read_text(), name)
    path = Path(folder) / f"{name}_cells.spice"
    path.write_text(f"* {name} from {cdl}, renamed for ngspice by bucina/wake.py\n" + text)
    return GateNetlist(path, pins, count)


def read_output(table, time, name, threshold):
    """A sequencer output read from a recorded run at one time, a bit or a five-bit word."""
    def bit(node):
        return int(float(np.interp(time, table["time"], table[f"v({node})"])) > threshold)

    if name in SINGLE_BITS:
        return bit(name)
    return sum(bit(f"{name}{index}") << index for index in range(5))


def sequencer_pin_nets():
    """Deck net of each pin of the routed sequencer."""
    nets = {"CLK": "clkpin", "EN": "ens", "MODEIN": "modein", "VDD": "vddcells", "VSS": "0"}
    for word in ("QTRIM", "QTRIMW", "BANKIN"):
        nets.update({f"{word}[{bit}]": f"{word.lower()}{bit}" for bit in range(5)})
    for output in SEQUENCER_OUTPUTS:
        pin = output.upper() if output in SINGLE_BITS else f"{output[:-1].upper()}[{output[-1]}]"
        nets[pin] = f"{output}_cell"
    return nets


def sequencer_instance(pins):
    """Instance line of the routed sequencer, its pins connected by name."""
    nets = sequencer_pin_nets()
    unknown = [pin for pin in pins if pin not in nets]
    missing = [pin for pin in nets if pin not in pins]
    if unknown or missing:
        raise NetlistError(f"routed sequencer pins differ: unknown {unknown}, missing {missing}")
    return "xcells " + " ".join(nets[pin] for pin in pins) + " bucina_seq"


# ------------------------------------------------------------------------------
# Whole-circuit transient
# ------------------------------------------------------------------------------
@dataclass
class Wake:
    """One transient of the whole circuit with its sources.

    A code word (trim, wide_trim, bank, mode) is a number, or a list of
    (time, code) changes from time 0. bucina ties MODEIN and QTRIMW low.
    With halt_level set, the transient ends once MIXIN passes that level
    either way after halt_after, and halted() says whether it did.
    """

    stop: float
    enable_time: float
    trim: object
    bank: object
    mode: object = 0
    wide_trim: object = 0
    top: str = "bucina"
    tone: float = 0.0
    frequency: float = 5.25e9
    supply_ramp: float = 0.0
    kicks: list = field(default_factory=list)
    fixed_codes: tuple = None
    saves: tuple = ("v(mixin)", "v(qon)", "v(en)")
    max_step: str = MAX_STEP
    cells: GateNetlist = None
    uic: bool = False
    halt_level: float = 0.0
    halt_after: float = 0.0

    def __post_init__(self):
        if self.top not in TOPS:
            raise ValueError(f"no top level {self.top}")
        if self.top == "bucina" and (self.mode != 0 or self.wide_trim != 0):
            raise ValueError("bucina ties MODEIN and QTRIMW low")
        if self.fixed_codes is not None and not isinstance(self.mode, int):
            raise ValueError("fixed codes take a fixed mode")

    def words(self):
        """Name, value and width of each input word that the deck's sequencer reads."""
        words = [("qtrim", self.trim, 5), ("bankin", self.bank, 5)]
        # The RTL's subcircuit for bucina ties MODEIN and QTRIMW inside
        if self.top != "bucina" or self.cells is not None:
            words += [("modein", self.mode, 1), ("qtrimw", self.wide_trim, 5)]
        return words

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
        # A code bit at 1 is taken from the digital supply, so that the current
        # into the sequencer's input pins counts in the supply's current. A
        # word that changes in the run is driven from VSS.
        lines.append("vcodes   vddd vddcodes dc 0")
        for name, word, width in self.words():
            for bit in range(width - 1, -1, -1):
                net = f"{name}{bit}" if width > 1 else name
                if isinstance(word, int):
                    rail = "vddcodes" if (word >> bit) & 1 else "0"
                    lines.append(f"v{net} {net} {rail} dc 0")
                else:
                    lines.append(f"v{net} {net} 0 {pwl(word_points(word, bit, vdd_dig))}")

        lines += rf_lines(self.tone, self.frequency)

        # sequencer or fixed codes
        if self.cells is not None:
            lines += self.cell_lines()
        elif self.fixed_codes is None and self.top == "bucina":
            lines.append("xsequencer clk en qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
                         "bankin4 bankin3 bankin2 bankin1 bankin0 qon qcode4 qcode3 qcode2 qcode1 qcode0 "
                         "bank4 bank3 bank2 bank1 bank0 ready vddd 0 sequencer")
        elif self.fixed_codes is None:
            lines += ["xsequencer clk en modein qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
                      "qtrimw4 qtrimw3 qtrimw2 qtrimw1 qtrimw0 bankin4 bankin3 bankin2 bankin1 bankin0",
                      "+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 mode ready "
                      "vddd 0 sequencer_dual"]
        else:
            qcode, bank = self.fixed_codes
            lines.append(f"vqon qon 0 dc {vdd}")
            if "mode" in TOPS[self.top]:
                lines.append(f"vmode mode 0 dc {vdd if self.mode else 0}")
            for name, word in (("qcode", qcode), ("bank", bank)):
                for bit in range(4, -1, -1):
                    lines.append(f"v{name}{bit} {name}{bit} 0 dc {vdd if (word >> bit) & 1 else 0}")

        lines += [" ".join(["xdut pad rfout iref en", *TOPS[self.top], "qon qcode4 qcode3 qcode2 qcode1 qcode0"]),
                  f"+ bank4 bank3 bank2 bank1 bank0 vdd 0 {self.top}"]

        # differential kicks into the tank
        if self.kicks:
            points = [(0, 0)]
            for start in self.kicks:
                points += [(start, 0), (start + 10e-12, 10e-6), (start + 110e-12, 10e-6), (start + 120e-12, 0)]
            lines.append(f"ikick xdut.tn xdut.tp {pwl(points)}")
        return "\n".join(lines)

    def cell_lines(self):
        """The routed sequencer behind seqpower, its clock from one kit buffer."""
        # Each part has its own 0 V source on the digital supply, so that the
        # bench can split the current.
        return ["vclockpower  vddd vddclock  dc 0",
                f"xclockbuffer clockdrive clk vddclock 0 {CLOCK_BUFFER}",
                "vclockpin    clockdrive clkpin dc 0",
                "vswitchpower vddd vddswitch dc 0",
                "xpower en ens vddswitch vdds 0 " + " ".join(f"{name}_cell" for name in SEQUENCER_OUTPUTS),
                "+ " + " ".join(SEQUENCER_OUTPUTS) + " seqpower",
                "vcells       vdds vddcells  dc 0",
                sequencer_instance(self.cells.pins)]

    def run(self, folder, name):
        """Run the transient in folder and return its table of saved vectors."""
        vdd = ngspice.corner_value("vdd", 1.2)
        vdd_dig = ngspice.corner_value("vdd_dig", vdd)
        temp = ngspice.corner_value("temp", 27.0)
        includes = []
        if self.cells is not None:
            includes = [CELL_LIBRARY, self.cells.path, SUPPLY_CELL]
        elif self.fixed_codes is None:
            build(folder)
            shutil.copy(ngspice.ROOT / "benches" / "cosim" / "sequencer.spice", folder / "sequencer.spice")
            includes = ["sequencer.spice"]
        table = folder / f"{name}.txt"
        if table.exists():
            table.unlink()
        body = "\n".join([
            self.circuit(vdd, vdd_dig, temp),
            *(f".include {path}" for path in includes),
            ".options method=trap",
            ".control",
            "set wr_vecnames",
            "set wr_singlescale",
            f"save {' '.join(self.saves)}",
            *self.halt_lines(),
            f"tran {self.max_step} {self.stop:.6e} 0 {self.max_step}" + (" uic" if self.uic else ""),
            f"wrdata {name}.txt {' '.join(self.saves)}",
            ".endc",
        ])
        ngspice.run(ngspice.deck(body, title=f"{name} wake-up transient", top=self.top), folder, name, timeout=3000)
        return unique_times(ngspice.read_table(table))

    def halt_lines(self):
        """Breakpoints that end an oscillating run, which takes twice as long as a quiet one."""
        if not self.halt_level:
            return []
        if "v(mixin)" not in self.saves:
            raise ValueError("a run that halts on MIXIN must save it")
        return [f"stop when time > {self.halt_after:.6e} when v(mixin) > {self.halt_level:.6e}",
                f"stop when time > {self.halt_after:.6e} when v(mixin) < {-self.halt_level:.6e}"]

    def halted(self, table):
        """True where the run ended on a halt breakpoint before its stop time."""
        return bool(self.halt_level) and table["time"][-1] < self.stop * (1 - 1e-6)


def unique_times(table):
    """The table less repeated time points, which d_cosim events leave at a code edge."""
    time = table["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    if not np.all(np.diff(time[keep]) > 0):
        raise ngspice.SimulationError("the transient's time points run backwards")
    return {name: values[keep] for name, values in table.items()}
