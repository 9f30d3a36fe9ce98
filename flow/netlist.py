# ------------------------------------------------------------------------------
# netlist.py  Port order and operating point of the routed netlist
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import ngspice                                             # noqa: E402

TOP   = "bucina_seq"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def bus(name):
    return [f"{name}[{bit}]" for bit in range(4, -1, -1)]


# The order of the RTL's port list, buses from bit 4 down, then the supplies
PORTS   = ["CLK", "EN", "MODEIN", *bus("QTRIM"), *bus("QTRIMW"), *bus("BANKIN"),
           "QON", *bus("QCODE"), *bus("BANK"), "MODE", "READY", "VDD", "VSS"]
OUTPUTS = ["QON", *bus("QCODE"), *bus("BANK"), "MODE", "READY"]

VDD     = 1.2
LOW_MAX = 0.1 * VDD

HEADER = re.compile(rf"^\.SUBCKT\s+{TOP}\b", re.I)


class NetlistError(RuntimeError):
    """The routed netlist is not the sequencer that the benches expect."""


# ------------------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------------------
def header_span(lines):
    """First and past-last line of the top subcircuit's header."""
    starts = [number for number, line in enumerate(lines) if HEADER.match(line)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits named {TOP}")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return starts[0], end


def order_ports(text):
    """The netlist with the top subcircuit's ports in PORTS order."""
    lines = text.split("\n")
    start, end = header_span(lines)
    words = " ".join(line.lstrip("+") for line in lines[start:end]).split()[2:]
    if sorted(words) != sorted(PORTS):
        extra, missing = sorted(set(words) - set(PORTS)), sorted(set(PORTS) - set(words))
        raise NetlistError(f"{TOP} ports differ from the RTL's, extra {extra}, missing {missing}")
    header, line = [], f".SUBCKT {TOP}"
    for port in PORTS:
        if len(line) + len(port) + 1 > 78:
            header.append(line)
            line = "+"
        line += f" {port}"
    header.append(line)
    return "\n".join(lines[:start] + header + lines[end:])


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def node(port):
    return port.lower().replace("[", "_").replace("]", "")


def operating_point(netlist, folder):
    """Output voltages with EN low, on the kit's transistor-level cells."""
    sources = [f"v{node(port)} {node(port)} 0 0" for port in PORTS if port not in OUTPUTS + ["VDD", "VSS"]]
    prints = " ".join(f"v({node(port)})" for port in OUTPUTS)
    deck = "\n".join([
        "* routed sequencer, operating point with EN low",
        ngspice.typical_header(vdd=VDD),
        f".include {CELLS}",
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        *sources,
        f"xsequencer {' '.join(node(port) for port in PORTS)} {TOP}",
        ".control",
        "op",
        f"print {prints}",
        ".endc",
        ".end",
        "",
    ])
    log = ngspice.run(deck, folder, "operating_point", timeout=600)
    found = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", log, re.M))
    values = {}
    for port in OUTPUTS:
        if node(port) not in found:
            raise NetlistError(f"no operating point for {port}, log {Path(folder) / 'operating_point.log'}")
        values[port] = float(found[node(port)])
    return values


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: netlist.py ROUTED.cdl WORK_FOLDER")
    path, folder = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        path.write_text(order_ports(path.read_text()))
        values = operating_point(path, folder)
    except (NetlistError, ngspice.SimulationError) as error:
        sys.exit(f"netlist.py: {error}")
    high = {port: value for port, value in values.items() if abs(value) > LOW_MAX}
    if high:
        sys.exit(f"netlist.py: outputs not low with EN low: {high}")
    print(f"netlist.py: {TOP} ports {' '.join(PORTS)}")
    print(f"netlist.py: every output within {LOW_MAX:.2f} V of VSS with EN low")


if __name__ == "__main__":
    main()
