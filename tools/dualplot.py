# ------------------------------------------------------------------------------
# dualplot.py  Both modes of the variant at its channel settings
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucina import ngspice, plots, trim                                # noqa: E402

FIGURE = ROOT / "doc" / "figures" / "dual_response_tt.png"
WIDE   = (1e9, 12e9, 1101)      # 10 MHz steps
NARROW = trim.RESPONSE


def gain_curve(bench, setting, sweep):
    bench._set(setting.bank, setting.qcode, trim.EMF, 0)
    frequency, magnitude = bench.response(*sweep)
    return frequency, 20 * np.log10(2 * magnitude / trim.EMF)


def main():
    folder = ngspice.work_folder("dualplot")
    bench = trim.AcBench(folder, "dualplot", top="bucina_dual", mode=trim.WIDE)

    # wideband notch settings
    wide, record = [], {"wide": [], "narrow": []}
    for setting in bench.channels():
        # The notch's own fine sweep is merged in, so that its depth shows.
        notch = setting.point
        frequency, gain = gain_curve(bench, setting, WIDE)
        keep = (frequency < notch.frequency[0]) | (frequency > notch.frequency[-1])
        frequency = np.concatenate([frequency[keep], notch.frequency])
        gain = np.concatenate([gain[keep], 20 * np.log10(2 * notch.magnitude / trim.EMF)])
        order = np.argsort(frequency)
        label = f"{setting.target_mhz} MHz: bank {setting.bank}, Q code {setting.qcode}"
        wide.append((label, frequency[order], gain[order]))
        record["wide"].append({"target_mhz": setting.target_mhz, "bank": setting.bank, "qcode": setting.qcode,
                               "notch_mhz": round(notch.centre / 1e6, 1),
                               "rejection_db": round(setting.extra["rejection_db"], 2)})

    # narrowband response
    bench.mode = trim.NARROW
    narrow = []
    for setting in bench.channels():
        frequency, gain = gain_curve(bench, setting, NARROW)
        label = f"{setting.target_mhz} MHz: bank {setting.bank}, Q code {setting.qcode}, Q {setting.point.q:.1f}"
        narrow.append((label, frequency, gain))
        record["narrow"].append({"target_mhz": setting.target_mhz, "bank": setting.bank, "qcode": setting.qcode,
                                 "centre_mhz": round(setting.point.centre / 1e6, 1),
                                 "q": round(setting.point.q, 2)})

    plots.dual_response(wide, narrow, FIGURE)
    (folder / "settings.json").write_text(json.dumps(record, indent=2) + "\n")
    print(json.dumps(record, indent=2))
    print(f"wrote {FIGURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
