# ------------------------------------------------------------------------------
# plots.py  Datasheet plots of the filter response
# ------------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                        # noqa: E402
import numpy as np                                                     # noqa: E402

from bucina import trim                                                # noqa: E402


def response(bench, settings, path):
    """Gain to MIXIN of each channel setting, from a matched 50 ohm source."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    start, stop, points = trim.RESPONSE
    for setting in settings:
        bench._set(setting.bank, setting.qcode, trim.EMF, 0)
        found = bench.session.analyse(f"ac lin {points} {start} {stop}", ("frequency", "v(mixin)"))
        gain = 20 * np.log10(2 * np.abs(found["v(mixin)"]) / trim.EMF)
        label = f"{setting.target_mhz} MHz: bank {setting.bank}, Q code {setting.qcode}, Q {setting.point.q:.1f}"
        axes.plot(found["frequency"].real / 1e9, gain, label=label)
    axes.set_xlim(4.9, 5.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain to MIXIN (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path
