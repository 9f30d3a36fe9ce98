# ------------------------------------------------------------------------------
# model_runs.py  Model deck, response, compression and intercept
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from bucina import measure, ngspice, trim
from bucina.extraction import reference_lines
from bucina.measure import MeasurementError
from bucina.tones import compression_point, tone_amplitudes, two_tone_grid

SOURCE           = ngspice.ROOT / "models" / "bucina.va"
MODEL_NAME       = "bucina_corner"


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------
def compile_model(folder):
    """The model compiled by OpenVAF into folder. Returns the OSDI path."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise ngspice.SimulationError("openvaf not found")
    output = Path(folder).resolve() / "bucina.osdi"
    if output.exists():
        output.unlink()
    done = subprocess.run([compiler, str(SOURCE), "-o", str(output)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)
    (Path(folder) / "openvaf.log").write_text(done.stdout)
    if done.returncode != 0 or not output.is_file():
        raise ngspice.SimulationError(f"openvaf failed with exit code {done.returncode}, log {folder}/openvaf.log")
    return output


def model_card(parameters, name=MODEL_NAME):
    lines = [f".model {name} bucina"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} is {value}")
        lines.append(f"+ {key}={value:.9e}")
    return "\n".join(lines)


def model_instance(rfin="pad"):
    return (f"ndut {rfin} rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0 "
            f"bank4 bank3 bank2 bank1 bank0 vdd 0 {MODEL_NAME}")


def bench_lines(temp, source, codes=True):
    """Sources and loads of the AC bench around the model, with the given RF source line."""
    lines = ["vsupply    vdd     0      {vdd}",
             source,
             *reference_lines(temp),
             "venable    en      0      {vdd}",
             "vqon       qon     0      {vdd}"]
    if codes:
        lines += [*trim.code_sources("q", "qcode", "qcode"), *trim.code_sources("b", "bank", "bankcode")]
    return lines + model_ports()


def model_ports():
    """The pad with its ESD pair, the model, and the mixer-input load."""
    return ["rsource    emf     pad    50",
            "xesdvdd    vdd     pad    0  diodevdd_2kv",
            "xesdvss    vdd     pad    0  diodevss_2kv",
            model_instance(),
            "cmixer     rfout   mixin  1p",
            "cmixload   mixin   0      150f",
            "rmixload   mixin   0      2k"]


def code_commands(bank, qcode, vdd):
    commands = []
    for prefix, word in (("q", qcode), ("b", bank)):
        for bit in range(5):
            commands.append(f"alter v{prefix}{bit} dc = {vdd if (word >> bit) & 1 else 0.0}")
    return commands


def model_deck(osdi, card, body, control, title, trap=False):
    """A deck of the model bench: corner header, model card, circuit and control lines."""
    options = [".options method=trap"] if trap else []
    text = "\n".join([".param qcode=0 bankcode=0", card, body, *options, ".control", f"pre_osdi {osdi}",
                      "set wr_vecnames", "set wr_singlescale", *control, ".endc"])
    return ngspice.deck(text, title=title, cells=False)


def model_points(folder, osdi, card, settings, temp, vdd):
    """Centre, loaded Q and gain of the model at each (bank, qcode), as the trim measures them."""
    start, stop, points = trim.RESPONSE
    control = []
    for index, (bank, qcode) in enumerate(settings):
        control += code_commands(bank, qcode, vdd)
        control += [f"ac lin {points} {start} {stop}",
                    "let mixin_magnitude = abs(v(mixin))",
                    f"wrdata model_ac_{index}.txt mixin_magnitude",
                    "destroy all"]
    body = "\n".join(bench_lines(temp, f"vsource    emf     0      dc 0 ac {trim.EMF}"))
    for index in range(len(settings)):
        (folder / f"model_ac_{index}.txt").unlink(missing_ok=True)
    ngspice.run(model_deck(osdi, card, body, control, "model response"), folder, "model_ac")

    found = []
    for index in range(len(settings)):
        table = ngspice.read_table(folder / f"model_ac_{index}.txt")
        frequency, magnitude = table["frequency"], table["mixin_magnitude"]
        centre, q = measure.centre_and_q(frequency, magnitude, start, stop)
        found.append((centre, q, measure.gain_db(float(np.interp(centre, frequency, magnitude)), trim.EMF)))
    return found


# ------------------------------------------------------------------------------
# Compression and intercept on the model
# ------------------------------------------------------------------------------
RF_STEP          = "3p"                       # trap lowers the tank 0.08 %, 4 MHz, at this step
COMPRESSION      = (-60.0, -16.0, 2.0)        # dBm start, stop, step
DWELL            = 40e-9                      # each level of the staircase
EDGE             = 0.5e-9                     # ramp between levels
MEASURED         = 12e-9                      # cycles at the end of each level
SMALL_SIGNAL_DB  = 0.3                        # staircase's first level against .ac
TONE_SETTLE      = 50e-9
INTERCEPT_BACKOFF = 15.0                      # upper level below the compression point, dB
LEVEL_STEP       = 6.0
INTERCEPT_TRIES  = 3
IM3_SLOPE        = (3.0, 0.3)


def rf_run(folder, osdi, card, temp, vdd, point, source_lines, stop, name):
    """A transient of the model at one setting, with the given RF source lines."""
    bank, qcode = point
    body = "\n".join([*source_lines, *bench_lines(temp, "* RF source above")])
    control = [*code_commands(bank, qcode, vdd), f"tran {RF_STEP} {stop:.6e} 0 {RF_STEP}",
               f"wrdata {name}.txt v(mixin)"]
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    ngspice.run(model_deck(osdi, card, body, control, f"model {name}", trap=True), folder, name)
    found = ngspice.read_table(table)
    return found["time"], found["v(mixin)"]


def compression(folder, osdi, card, temp, vdd, point, centre, gain_db):
    """Input 1 dB compression point from a staircase of tone levels at the centre."""
    start, stop, step = COMPRESSION
    levels = np.arange(start, stop + step / 2, step)
    envelope = []
    for index, level in enumerate(levels):
        begin = index * DWELL
        envelope += [(begin + (EDGE if index else 0.0), measure.emf_for_dbm(level)), (begin + DWELL, measure.emf_for_dbm(level))]
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in envelope)
    source = [f"venvelope  envelope 0     pwl({points})",
              f"bsource    emf     0      v = v(envelope)*sin({2 * math.pi * centre:.9e}*time)"]
    time, mixin = rf_run(folder, osdi, card, temp, vdd, point, source, len(levels) * DWELL, "compression")

    cycles = round(MEASURED * centre)
    gains = []
    for index, level in enumerate(levels):
        end = (index + 1) * DWELL - EDGE
        amplitude = tone_amplitudes(time, mixin, [centre], end - cycles / centre, end)[0]
        gains.append(20 * math.log10(amplitude / (measure.emf_for_dbm(level) / 2)))
    if abs(gains[0] - gain_db) > SMALL_SIGNAL_DB:
        raise ngspice.SimulationError(f"the staircase's first level gives {gains[0]:.2f} dB against "
                                      f"{gain_db:.2f} dB from .ac, so its integration is not trusted")
    return compression_point(levels, gains), levels, np.array(gains)



def two_tone(folder, osdi, card, temp, vdd, point, lower, upper, beat, level_dbm, name):
    """Fundamental and third-order amplitudes at MIXIN for two tones of level_dbm each."""
    emf = measure.emf_for_dbm(level_dbm)
    source = [f"vtonelow   emf     mid    dc 0 sin(0 {emf:.9e} {lower:.9e})",
              f"vtonehigh  mid     0      dc 0 sin(0 {emf:.9e} {upper:.9e})"]
    time, mixin = rf_run(folder, osdi, card, temp, vdd, point, source, TONE_SETTLE + beat, name)
    tones = [lower, upper, 2 * lower - upper, 2 * upper - lower]
    low, high, third_low, third_high = tone_amplitudes(time, mixin, tones, TONE_SETTLE, TONE_SETTLE + beat)
    fundamental = 10 * math.log10((low ** 2 + high ** 2) / 2)
    third = 10 * math.log10((third_low ** 2 + third_high ** 2) / 2)
    return fundamental, third


def intercept(folder, osdi, card, temp, vdd, point, centre, p1db):
    """IIP3 from two levels 6 dB apart whose IM3 rises at 3 dB/dB within 0.3."""
    lower, upper, beat = two_tone_grid(centre)
    upper_level = p1db - INTERCEPT_BACKOFF
    for attempt in range(INTERCEPT_TRIES):
        levels = [upper_level - LEVEL_STEP, upper_level]
        found = [two_tone(folder, osdi, card, temp, vdd, point, lower, upper, beat, level,
                          f"two_tone_{attempt}_{index}") for index, level in enumerate(levels)]
        fundamental = [entry[0] for entry in found]
        third = [entry[1] for entry in found]
        iip3, slope, fundamental_slope = measure.line_intercept(levels, fundamental, third)
        if abs(slope - IM3_SLOPE[0]) <= IM3_SLOPE[1]:
            return {"iip3": iip3, "slope": slope, "fundamental_slope": fundamental_slope,
                    "levels": levels, "lower": lower, "upper": upper,
                    "im3_dbc": [t - f for t, f in zip(third, fundamental)]}
        upper_level -= LEVEL_STEP
    raise MeasurementError(f"IM3 rose at {slope:.2f} dB/dB at the lowest levels tried, "
                           f"{levels[0]:.1f} and {levels[1]:.1f} dBm")
