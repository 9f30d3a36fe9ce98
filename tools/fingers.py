# ------------------------------------------------------------------------------
# fingers.py  Merges parallel MOS fingers of an extracted netlist
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina.ngspice import NetlistError, spice_number  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of one MOS instance line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"positional word {word} in {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    if "m" in parameters and spice_number(parameters["m"]) != 1:
        raise NetlistError(f"device with m other than 1: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------
# Equal fingers become one instance with m, which the kit's device passes to the
# model as its multiplier, so the merged device is exactly the sum of its
# fingers. A merged ng instead would change the model's edge terms, and gave
# 27 % less capacitance on an off switch.
def merge(text):
    """The netlist with every group of equal parallel fingers written as one device."""
    groups = {}
    kept = []
    subcircuit = None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            subcircuit = words[1] if words[0].lower() == ".subckt" and len(words) > 1 else None
        device = parse_device(line) if line[:1] in ("x", "X") else None
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device

        # fingers merge only within their own subcircuit
        key = (subcircuit, model, spice_number(parameters["w"]), spice_number(parameters["l"]), parameters.get("ng", "1"),
               gate, bulk, tuple(sorted((drain, source))), parameters.get("pre_layout", "1"))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "count": 0, "area": {}, "perimeter": {}}
            kept.append(key)
        group = groups[key]
        group["count"] += 1

        # junctions belong to nodes, since a finger may be turned either way
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + spice_number(parameters.get(area, "0"))
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + spice_number(parameters.get(perimeter, "0"))

    lines = []
    for entry in kept:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        _, model, width, length, fingers, gate, bulk, (first, second), pre_layout = entry
        group = groups[entry]
        drain = group["drain"]
        source = second if drain == first else first
        share = group["count"] * (2 if drain == source else 1)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                     f"w={width:.6g} l={length:.6g} ng={fingers} m={group['count']} "
                     f"ad={group['area'][drain] / share:.6g} pd={group['perimeter'][drain] / share:.6g} "
                     f"as={group['area'][source] / share:.6g} ps={group['perimeter'][source] / share:.6g} "
                     f"pre_layout={pre_layout}")
    return "\n".join(lines)


if __name__ == "__main__":
    source_path, target_path = Path(sys.argv[1]), Path(sys.argv[2])
    merged = merge(source_path.read_text())
    target_path.write_text(merged)
    before = sum(1 for line in source_path.read_text().split("\n") if line[:1] in ("x", "X"))
    after = sum(1 for line in merged.split("\n") if line[:1] in ("x", "X"))
    print(f"{target_path}: {before} instances merged to {after}")
