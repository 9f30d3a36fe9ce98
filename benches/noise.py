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
    ("core",           "xdut.xcore."),
    ("transformer",    "xdut.xtransformer."),
    ("input coils",    "xdut.xgatecoil."),
    ("input coils",    "xdut.xsourcecoil."),
    ("LNA",            "xdut.xlna."),
    ("buffer",         "xdut.xbuffer."),
    ("bias",           "xdut.xbias."),
    ("pad ESD",        "xesd"),
)
PREFIX = "onoise_"


def group_of(device):
    path = device.split(".", 1)[1] if device[:2] in ("n.", "r.", "c.", "d.", "l.") else device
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
            group = group_of(name[len(PREFIX):].lower())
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
