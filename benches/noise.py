# ------------------------------------------------------------------------------
# noise.py  Noise contributions by device group at centre
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim                              # noqa: E402

# instance path prefixes of each group, first match wins
GROUPS = (
    ("pair",           "xdut.xcore.xresonator."),
    ("tail DAC",       "xdut.xcore.xqdac."),
    ("bank",           "xdut.xcore.xbank."),
    ("core, other",    "xdut.xcore."),
    ("transformer",    "xdut.xtransformer."),
    ("input coils",    "xdut.xgatecoil."),
    ("input coils",    "xdut.xsourcecoil."),
    ("LNA",            "xdut.xlna."),
    ("buffer",         "xdut.xbuffer."),
    ("bias",           "xdut.xbias."),
    ("pad ESD",        "xesd"),
)
PREFIX = "onoise_"
CORE   = "xdut.xcore."


def core_groups(netlist):
    """Group of each instance of an extracted core, from the nets it touches."""
    groups = {}
    inside = False
    for line in netlist.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in ("x", "X"):
            nets = [word.lower() for word in words[1:] if "=" not in word][:-1]
            if any(net.startswith("xbank_") for net in nets):
                groups[words[0].lower()] = "bank"
            elif any(net.startswith("xqdac_") for net in nets):
                groups[words[0].lower()] = "tail DAC"
            elif "tail" in nets:
                groups[words[0].lower()] = "pair"
    return groups


def group_of(device, extracted):
    path = device.split(".", 1)[1] if device[:2] in ("n.", "r.", "c.", "d.", "l.") else device
    if path.startswith(CORE) and path[len(CORE):].split(".")[0] in extracted:
        return extracted[path[len(CORE):].split(".")[0]]
    for name, prefix in GROUPS:
        if path.startswith(prefix):
            return name
    return "other"


def devices(names):
    """Each device's total, less the parts that repeat it under a longer name."""
    candidates = {name for name in names if name.startswith(PREFIX) and name != "onoise_spectrum"}
    return sorted(name for name in candidates
                  if not any(name.startswith(other + "_") for other in candidates if other != name))


def main():
    folder = ngspice.work_folder("noise")
    bench = trim.AcBench(folder, "noise")
    settings = bench.channels()
    extracted = core_groups(ngspice.netlist_text())

    for setting in settings:
        centre = setting.point.centre
        bench._set(setting.bank, setting.qcode, trim.EMF, 0)
        found = bench.session.analyse(f"ac lin 1 {centre} {centre}", ("v(mixin)",))
        transfer = abs(found["v(mixin)"][0]) / trim.EMF

        # one summary point gives every generator's share at the output
        bench.session.command(f"noise v(mixin) vsource lin 1 {centre} {centre} 1")
        names = devices(bench.session.names())
        total = bench.session.vector("onoise_spectrum").real[0] ** 2
        shares = {}
        for name in names:
            density = bench.session.vector(name).real[0] ** 2
            group = group_of(name[len(PREFIX):].lower(), extracted)
            shares[group] = shares.get(group, 0.0) + density
        bench.session.command("destroy all")

        accounted = sum(shares.values())
        if abs(accounted - total) > 0.02 * total:
            raise SystemExit(f"noise: the groups hold {accounted:.3e} of {total:.3e} V^2/Hz")
        print(f"{setting.target_mhz} MHz, bank {setting.bank}, Q code {setting.qcode}, "
              f"NF {measure.noise_figure_db(total, transfer):.2f} dB")
        for group, density in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"  {group:12s} {100 * density / total:6.1f} %")


if __name__ == "__main__":
    main()
