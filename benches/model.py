# ------------------------------------------------------------------------------
# model.py  Verilog-A model against the transistors, with the sequencer
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bucina import extraction, model, model_runs, ngspice, trim        # noqa: E402
from bucina.wake import CONTROL_CODES, CONTROL_LEVEL                   # noqa: E402
from bucina.model import Channel                                       # noqa: E402


# ------------------------------------------------------------------------------
# Parameters from the blocks
# ------------------------------------------------------------------------------
def parameters(folder, temp, vdd, qcode):
    """Model parameters of this corner from the LNA, buffer and core benches."""
    coils = extraction.top_level()
    front = extraction.extract_front_end(folder, coils, temp, vdd)
    core, notes, _, _ = extraction.extract_core(folder, temp, vdd, qcode)
    swing, compression = extraction.buffer_limit(folder, temp, front["av"])
    notes.update({f"buffer_compression_{drive * 1e3:.0f}mv_db": value
                  for drive, value in zip(extraction.BUFFER_DRIVES[1:], compression)})
    found = {"lg": coils["lg"], "ls": coils["ls"], "l1": coils["l1"], "l2": coils["l1"] / 4,
             **front, "swing": swing, **core}
    return found, notes


def print_parameters(found, notes):
    print("model parameters")
    for name, value in found.items():
        print(f"  {name:<14s} {value:.6g}")
    for name, value in notes.items():
        print(f"  note {name:<18s} {value:.6g}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = ngspice.work_folder("model")
    temp = ngspice.corner_value("temp", 27.0)
    vdd = ngspice.corner_value("vdd", 1.2)
    vdd_dig = ngspice.corner_value("vdd_dig", vdd)
    osdi = model_runs.compile_model(folder)

    # transistors trimmed at this corner
    bench = trim.AcBench(folder, "model_ac")
    settings = bench.channels()
    bench.session.destroy()
    middle = next(setting for setting in settings if setting.target_mhz == 5250)

    # model parameters and the model at the same codes
    found, notes = parameters(folder, temp, vdd, middle.qcode)
    print_parameters(found, notes)
    card = model_runs.model_card(found)
    points = model_runs.model_points(folder, osdi, card, [(s.bank, s.qcode) for s in settings], temp, vdd)

    print("channel   bank  qcode  onset  transistors: centre_MHz  Q      gain_dB   model: centre_MHz  Q      gain_dB")
    gain_errors, centre_errors, q_errors = [], [], []
    for setting, (centre, q, gain) in zip(settings, points):
        point = setting.point
        print(f"{setting.target_mhz:<9d} {setting.bank:<5d} {setting.qcode:<6d} {setting.onset:<6d} "
              f"{point.centre / 1e6:>24.1f}  {point.q:<6.1f} {point.gain_db:<9.2f} "
              f"{centre / 1e6:>17.1f}  {q:<6.1f} {gain:.2f}")
        gain_errors.append(abs(gain - point.gain_db))
        centre_errors.append(abs(centre - point.centre) / 1e6)
        q_errors.append(abs(q / point.q - 1) * 100)

    # compression and intercept at the 5250 setting
    index = settings.index(middle)
    centre, _, gain = points[index]
    where = (middle.bank, middle.qcode)
    p1db, levels, gains = model_runs.compression(folder, osdi, card, temp, vdd, where, centre, gain)
    print("compression (dBm, dB): " + " ".join(f"{level:.0f}:{value:.2f}" for level, value in zip(levels, gains)))
    found_intercept = model_runs.intercept(folder, osdi, card, temp, vdd, where, centre, p1db)
    print(f"two tones at {found_intercept['lower'] / 1e6:.0f} and {found_intercept['upper'] / 1e6:.0f} MHz, "
          f"levels {found_intercept['levels'][0]:.1f} and {found_intercept['levels'][1]:.1f} dBm, "
          f"IM3 {found_intercept['im3_dbc'][0]:.1f} and {found_intercept['im3_dbc'][1]:.1f} dBc, "
          f"slopes {found_intercept['fundamental_slope']:.2f} and {found_intercept['slope']:.2f}")

    print(f"gain_err_db = {max(gain_errors):.3f}")
    print(f"centre_err_mhz = {max(centre_errors):.3f}")
    print(f"q_err_pct = {max(q_errors):.3f}")
    print(f"gain_min_db = {min(point[2] for point in points):.3f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"iip3_dbm = {found_intercept['iip3']:.3f}")

    # positive control: the model two codes past onset must grow
    control_code = middle.onset + CONTROL_CODES
    if control_code > trim.CODES - 1:
        raise SystemExit(f"model: onset {middle.onset} leaves no code two past it for the control")
    grown = model.control_run(folder, osdi, found, temp, vdd, middle.bank, control_code, centre)
    print(f"control at code {control_code}: {grown * 1e3:.3f} mV in the last 50 ns")
    if grown <= CONTROL_LEVEL:
        raise SystemExit("model: the positive control did not grow, so the run cannot see an oscillation")

    # the sequencer around the model
    channels = [Channel(setting.target_mhz, setting.bank, setting.qcode, point[0], point[2])
                for setting, point in zip(settings, points)]
    plan = model.schedule(channels, min(setting.onset for setting in settings))
    codes, time, mixin = model.sequencer_run(folder, osdi, found, plan, temp, vdd, vdd_dig)
    failures, largest = model.judge(plan, codes, time, mixin, vdd_dig)
    for failure in failures:
        print(f"failure: {failure}")
    print(f"largest idle amplitude {largest * 1e3:.4f} mV over {len(plan.codes)} steps")
    print(f"wake_failures = {len(failures)}")


if __name__ == "__main__":
    main()
