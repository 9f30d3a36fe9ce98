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
    return _save(figure, axes, "frequency (GHz)", "gain to MIXIN (dB)", path)


def dual_response(wide, narrow, path):
    """Wideband gain at the three notch settings beside the narrowband response.

    Each curve is a (label, frequency, gain in dB) triple.
    """
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100,
                                         gridspec_kw={"width_ratios": [3, 2]})
    for label, frequency, gain in wide:
        left.plot(frequency / 1e9, gain, label=label)
    for low, high in trim.PASSBANDS:
        left.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0)
    left.set_xlim(1, 12)
    left.set_title("MODE high", fontsize=9)
    for label, frequency, gain in narrow:
        right.plot(frequency / 1e9, gain, label=label)
    right.set_xlim(4.9, 5.6)
    right.set_title("MODE low", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    left.set_ylabel("gain to MIXIN (dB)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def wake_up(time, mixin, qon, mids, amplitudes, settle_time, path):
    """MIXIN and its per-cycle amplitude through a wake-up, with QON."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e9, mixin * 1e3, linewidth=0.3, color="0.6", label="MIXIN")
    top.plot(mids * 1e9, amplitudes * 1e3, color="C0", label="amplitude per cycle")
    top.axvline(settle_time * 1e9, color="C3", linestyle="--", label="within 1 dB of final")
    top.set_ylabel("MIXIN (mV)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(time * 1e9, qon, color="C2")
    bottom.set_ylabel("QON (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def bank_codes(results, path):
    """Centre at each bank code's Q-40 code, one line a corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, data in results.items():
        rows = data["rows"]
        axes.plot([row["bank"] for row in rows], [row["centre_hz"] / 1e9 for row in rows],
                  marker=".", label=corner)
    for target in trim.TARGETS_MHZ:
        axes.axhline(target / 1e3, color="0.7", linewidth=0.6)
    return _save(figure, axes, "bank code", "centre (GHz)", path)


def q_codes(results, path):
    """Loaded Q against Q code at each corner's 5250 setting, up to onset."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, data in results.items():
        ladder = data["ladder"]
        line, = axes.plot([row["qcode"] for row in ladder], [row["q"] for row in ladder], marker=".",
                          label=f"{corner}: bank {data['ladder_bank']}, onset {data['onset']}")
        axes.axvline(data["onset"], color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.axhline(trim.Q_TARGET, color="0.5", linewidth=0.6)
    axes.set_yscale("log")
    return _save(figure, axes, "Q code", "loaded Q", path)


def _save(figure, axes, x_label, y_label, path):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path
