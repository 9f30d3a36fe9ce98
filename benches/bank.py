# ------------------------------------------------------------------------------
# bank.py  Centre against bank code, Q against Q code
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim                              # noqa: E402

WINDOW = (5.1e9, 5.4e9)


def main():
    folder = ngspice.work_folder("bank")
    bench = trim.AcBench(folder, "bank")

    # every bank code at its own Q-40 code
    rows = []
    print("bank  qcode  onset  q40   centre_MHz  Q")
    for bank in range(trim.CODES):
        point, onset, q40 = bench.setting_point(bank)
        rows.append({"bank": bank, "qcode": point.qcode, "onset": onset, "q40": q40,
                     "centre_hz": point.centre, "q": point.q})
        print(f"{bank:<5d} {point.qcode:<6d} {onset:<6d} {q40:<5d} {point.centre / 1e6:<11.1f} {point.q:.1f}")

    codes = [row["bank"] for row in rows]
    centres = [row["centre_hz"] for row in rows]
    step_max, mean, dnl = measure.bank_linearity(codes, centres, *WINDOW)

    # Q against Q code at the 5250 setting, below onset only
    setting = bench.channel(5250)
    ladder = [{"qcode": code, "q": bench.point(setting.bank, code).q} for code in range(setting.onset)]
    print(f"5250 setting: bank {setting.bank}, onset {setting.onset}, q40 {setting.q40}")
    print("Q by code: " + " ".join(f"{row['q']:.1f}" for row in ladder))

    (folder / "bank.json").write_text(json.dumps({
        "rows": rows, "ladder": ladder,
        "ladder_bank": setting.bank, "onset": setting.onset, "q40": setting.q40}, indent=1))
    print(f"step_max_mhz = {step_max / 1e6:.3f}")
    print(f"lsb_mhz = {mean / 1e6:.3f}")
    print(f"dnl_max_lsb = {dnl:.4f}")


if __name__ == "__main__":
    main()
