# ------------------------------------------------------------------------------
# startup.py  Wake-up settling of the output with the sequencer
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import measure, ngspice, trim, wake                        # noqa: E402

ENABLE_TIME  = 20e-9
STOP         = 1.1e-6
MIXIN_LIMIT  = 10e-3
TONE_TARGET  = 4e-3          # amplitude at MIXIN, under the 10 mV that keeps the pair linear
AGREEMENT_DB = 1.0


def main():
    folder = ngspice.work_folder("startup")

    # trim at this corner
    bench = trim.AcBench(folder, "startup_ac")
    setting = bench.channel(5250)
    point = setting.point
    bench.session.destroy()
    gain = 10 ** (point.gain_db / 20)
    tone = 2 * TONE_TARGET / gain
    print(f"setting bank {setting.bank} qcode {setting.qcode} centre {point.centre / 1e6:.1f} MHz "
          f"gain {point.gain_db:.2f} dB tone {tone * 1e6:.2f} uV")

    # wake-up transient
    run = wake.Wake(stop=STOP, enable_time=ENABLE_TIME, trim=setting.qcode, bank=setting.bank,
                    tone=tone, frequency=point.centre)
    table = run.run(folder, "startup")
    time, mixin = table["time"], table["v(mixin)"]

    enable = np.nonzero(table["v(en)"] >= 0.5 * ngspice.corner_value("vdd", 1.2))[0]
    if len(enable) == 0:
        raise SystemExit("startup: EN never crossed half supply")
    enable_time = time[enable[0]]

    mids, amplitudes = measure.cycle_amplitudes(time, mixin, point.centre)
    final = amplitudes[mids >= time[-1] - 50e-9].mean()
    expected = gain * tone / 2
    difference = abs(20 * np.log10(final / expected))
    print(f"final amplitude {final * 1e3:.3f} mV, expected from .ac {expected * 1e3:.3f} mV, "
          f"difference {difference:.2f} dB")
    if amplitudes.max() >= MIXIN_LIMIT:
        raise SystemExit(f"startup: MIXIN reached {amplitudes.max() * 1e3:.2f} mV, over the linear limit")
    if difference > AGREEMENT_DB:
        raise SystemExit("startup: the settled amplitude disagrees with the .ac gain, so no figure")

    settle = measure.settle_time(mids, amplitudes, enable_time)
    print(f"settle_ns = {settle * 1e9:.2f}")

    if "--plot" in sys.argv:
        from bucina import plots
        plots.wake_up(time, mixin, table["v(qon)"], mids, amplitudes, enable_time + settle,
                      ngspice.ROOT / "build" / "startup_wake.png")


if __name__ == "__main__":
    main()
