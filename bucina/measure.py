# ------------------------------------------------------------------------------
# measure.py  Figures from ac, noise and transient results
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN          = 1.380649e-23
FINEST_GRID_HZ     = 1e6
SAMPLES_PER_CYCLE  = 20
POINTS_PER_CYCLE   = 200
HALF_POWER         = 1 / math.sqrt(2)


class MeasurementError(ValueError):
    """An input that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _vector(name, values, complex_ok=False, minimum=2):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a numeric vector: {error}") from error
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasurementError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise MeasurementError(f"{name} has shape {array.shape}, not a vector")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _scalar(name, value, complex_ok=False):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {error}") from error
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasurementError(f"{name} holds {array.dtype}, not a number")
    if array.size != 1:
        raise MeasurementError(f"{name} has {array.size} values, one expected")
    number = array.reshape(()).item()
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is NaN or infinite")
    return number


def _same_length(**vectors):
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasurementError(f"vectors differ in length: {lengths}")


def _increasing(name, vector):
    if np.any(np.diff(vector) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")


def _window(low, high):
    low = _scalar("low", low)
    high = _scalar("high", high)
    if not low < high:
        raise MeasurementError(f"window {low} to {high} is empty")
    return low, high


def _covers(frequency, low, high):
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasurementError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                               f"does not cover {low:g} to {high:g} Hz")


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# ------------------------------------------------------------------------------
# Centre and loaded Q
# ------------------------------------------------------------------------------
def _response(frequency, magnitude, low, high):
    """Checked frequency and magnitude vectors, cut to the window."""
    low, high = _window(low, high)
    frequency = _vector("frequency", frequency)
    magnitude = _vector("magnitude", magnitude)
    _same_length(frequency=frequency, magnitude=magnitude)
    _increasing("frequency", frequency)
    _covers(frequency, low, high)
    if np.any(magnitude < 0):
        raise MeasurementError("magnitude has negative values")

    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if inside.size < 5:
        raise MeasurementError(f"{inside.size} points in {low:g} to {high:g} Hz, too few")
    return frequency[inside], magnitude[inside]


def centre_and_q(frequency, magnitude, low=4.6e9, high=6.0e9):
    """Interpolated peak of |V| in the window and Q = fc / (f+3dB - f-3dB)."""
    f, v = _response(frequency, magnitude, low, high)
    step = np.max(np.diff(f))
    if step > FINEST_GRID_HZ * (1 + 1e-6):
        raise MeasurementError(f"grid step {step:g} Hz in the window is coarser than 1 MHz")

    # peak by parabola through three points
    top = int(np.argmax(v))
    if top == 0 or top == len(v) - 1:
        raise MeasurementError(f"peak at {f[top]:g} Hz lies on the window edge")
    x = f[top - 1:top + 2] - f[top]
    a, b, c = np.polyfit(x, v[top - 1:top + 2], 2)
    if a >= 0:
        raise MeasurementError(f"no rounded peak at {f[top]:g} Hz")
    centre = f[top] - b / (2 * a)
    peak = c - b * b / (4 * a)
    if peak <= 0:
        raise MeasurementError("peak magnitude is zero")
    level = peak * HALF_POWER

    # half-power crossings on both sides
    below = np.flatnonzero(v[:top] < level)
    if below.size == 0:
        raise MeasurementError("lower -3 dB point lies outside the window")
    k = below[-1]
    lower = _crossing(f[k], f[k + 1], v[k], v[k + 1], level)
    above = np.flatnonzero(v[top:] < level)
    if above.size == 0:
        raise MeasurementError("upper -3 dB point lies outside the window")
    k = top + above[0]
    upper = _crossing(f[k - 1], f[k], v[k - 1], v[k], level)

    return centre, centre / (upper - lower)


def q_upper_bound(frequency, magnitude, low=4.6e9, high=6.0e9):
    """Highest loaded Q that a peak can have whose -3 dB points are not both in the window.

    A missing lower point lies below low, so the bandwidth is more than
    upper - low, and the same holds for a missing upper point.
    """
    f, v = _response(frequency, magnitude, low, high)
    top = int(np.argmax(v))
    if top == 0 or top == len(v) - 1:
        raise MeasurementError(f"peak at {f[top]:g} Hz lies on the window edge")
    level = v[top] * HALF_POWER
    below = np.flatnonzero(v[:top] < level)
    above = top + np.flatnonzero(v[top:] < level)
    if below.size and above.size:
        raise MeasurementError("both -3 dB points lie in the window, so Q is measured, not bounded")
    lower = _crossing(f[below[-1]], f[below[-1] + 1], v[below[-1]], v[below[-1] + 1], level) if below.size else low
    upper = _crossing(f[above[0] - 1], f[above[0]], v[above[0] - 1], v[above[0]], level) if above.size else high
    return float(f[top + 1] / (upper - lower))


def peak_span(frequency, magnitude, low=4.6e9, high=6.0e9):
    """Span round the highest sample that holds both its -3 dB points, or None."""
    f, v = _response(frequency, magnitude, low, high)
    top = int(np.argmax(v))
    if v[top] <= 0:
        raise MeasurementError("peak magnitude is zero")
    if top == 0 or top == len(v) - 1:
        return None
    level = v[top] * HALF_POWER

    # nearest samples under half power on both sides
    below = np.flatnonzero(v[:top] < level)
    above = top + np.flatnonzero(v[top:] < level)
    if below.size == 0 or above.size == 0:
        return None
    first, last = below[-1], above[0]

    # A second hump over half power may hide a higher peak between the samples.
    if np.any(v[:first] >= level) or np.any(v[last + 1:] >= level):
        return None
    first = max(first - 1, 0)
    last = min(last + 1, len(f) - 1)
    return float(f[first]), float(f[last])


# ------------------------------------------------------------------------------
# Notch and rejection
# ------------------------------------------------------------------------------
def notch_centre(frequency, magnitude, low=4.8e9, high=5.8e9, edges=False):
    """Centre and |V| of the lowest point of the response in the window, interpolated.

    The lowest sample and its neighbours must be 1 MHz apart or less. A
    parabola through their squared magnitudes gives the minimum, since
    |V|^2 is quadratic in frequency near a notch. A lowest point on the
    window's edge is an error, or with edges set, the edge and its |V|.
    """
    f, v = _response(frequency, magnitude, low, high)
    bottom = int(np.argmin(v))
    if bottom == 0 or bottom == len(v) - 1:
        if not edges:
            raise MeasurementError(f"notch at {f[bottom]:g} Hz lies on the window edge")
        if f[bottom] != low and f[bottom] != high:
            raise MeasurementError(f"the sweep holds no point on the window edge next to {f[bottom]:g} Hz")
        return float(f[bottom]), float(v[bottom])
    x = f[bottom - 1:bottom + 2] - f[bottom]
    if np.max(np.abs(x)) > FINEST_GRID_HZ * (1 + 1e-6):
        raise MeasurementError(f"grid step round the notch at {f[bottom]:g} Hz is coarser than 1 MHz")
    a, b, c = np.polyfit(x, v[bottom - 1:bottom + 2] ** 2, 2)
    if a <= 0:
        raise MeasurementError(f"no rounded notch at {f[bottom]:g} Hz")
    power = c - b * b / (4 * a)
    if power <= 0:
        raise MeasurementError(f"the notch at {f[bottom]:g} Hz is narrower than the grid")
    return float(f[bottom] - b / (2 * a)), float(math.sqrt(power))


def finely_sampled(frequency, low, high, step=FINEST_GRID_HZ):
    """True where samples at most step apart run from low or below to high or above."""
    frequency = _vector("frequency", frequency)
    _increasing("frequency", frequency)
    first = int(np.searchsorted(frequency, low, "right")) - 1
    last = int(np.searchsorted(frequency, high, "left"))
    if first < 0 or last >= len(frequency):
        return False
    return bool(np.max(np.diff(frequency[first:last + 1])) <= step * (1 + 1e-6))


def _band_values(frequency, values, low, high):
    """Samples inside low to high with both edges interpolated."""
    frequency = _vector("frequency", frequency)
    values = _vector("values", values)
    _same_length(frequency=frequency, values=values)
    _increasing("frequency", frequency)
    low, high = _window(low, high)
    _covers(frequency, low, high)
    inside = values[(frequency >= low) & (frequency <= high)]
    return np.concatenate([inside, np.interp([low, high], frequency, values)])


def lowest_in_bands(frequency, magnitude, bands):
    """Lowest |V| over every (low, high) band, band edges interpolated."""
    if bands is None or len(bands) == 0:
        raise MeasurementError("no bands given")
    lowest = math.inf
    for band in bands:
        try:
            low, high = band
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"band {band!r} is not a (low, high) pair") from error
        values = _band_values(frequency, magnitude, low, high)
        if np.any(values < 0):
            raise MeasurementError("magnitude has negative values")
        lowest = min(lowest, float(np.min(values)))
    if lowest <= 0:
        raise MeasurementError("magnitude is zero in a band")
    return lowest


def rejection_db(frequency, magnitude, low, high, bands):
    """Lowest |V| over the bands over the highest |V| within low to high, in dB.

    The window must be sampled 1 MHz apart or finer, so that the highest
    point between samples is missed by less than a notch's curvature allows.
    """
    highest = _band_values(frequency, magnitude, low, high)
    if not finely_sampled(frequency, low, high):
        raise MeasurementError(f"grid step in {low:g} to {high:g} Hz is coarser than 1 MHz")
    if np.any(highest < 0):
        raise MeasurementError("magnitude has negative values")
    peak = float(np.max(highest))
    if peak == 0:
        raise MeasurementError(f"magnitude is zero over {low:g} to {high:g} Hz")
    return 20 * math.log10(lowest_in_bands(frequency, magnitude, bands) / peak)


# ------------------------------------------------------------------------------
# Input impedance
# ------------------------------------------------------------------------------
def pad_impedance(voltage, emf, source_ohms=50.0):
    """Impedance into a node driven by emf through source_ohms, from the node's voltage."""
    voltage = _vector("voltage", voltage, complex_ok=True, minimum=1)
    emf = _scalar("emf", emf, complex_ok=True)
    source_ohms = _scalar("source_ohms", source_ohms)
    if abs(emf) == 0 or source_ohms <= 0:
        raise MeasurementError("source emf and resistance must be non-zero")
    if np.any(voltage == emf):
        raise MeasurementError("the node takes the whole emf, so its impedance is unbounded")
    return source_ohms * voltage / (emf - voltage)


def lowest_resistance(frequency, impedance, low, high):
    """Lowest real part of the impedance over low to high, edges interpolated."""
    impedance = _vector("impedance", impedance, complex_ok=True)
    return float(np.min(_band_values(frequency, impedance.real, low, high)))


# ------------------------------------------------------------------------------
# Gain and noise figure
# ------------------------------------------------------------------------------
def gain_db(magnitude_at_centre, emf):
    """Gain from a matched source, 20*log10(|V| / (|Vemf|/2))."""
    magnitude = _scalar("magnitude_at_centre", magnitude_at_centre, complex_ok=True)
    emf = _scalar("emf", emf, complex_ok=True)
    if not isinstance(magnitude, complex) and magnitude < 0:
        raise MeasurementError(f"magnitude {magnitude} is negative")
    if abs(magnitude) == 0:
        raise MeasurementError("output magnitude is zero")
    if abs(emf) == 0:
        raise MeasurementError("source emf is zero")
    return 20 * math.log10(abs(magnitude) / (abs(emf) / 2))


def noise_figure_db(output_noise_psd, transfer, source_ohms=50.0, temperature=290.0):
    """NF from the output noise of all but the source, with the source added by formula."""
    # ngspice's onoise_spectrum is in V/sqrt(Hz). Square it before the call.
    noise = _scalar("output_noise_psd", output_noise_psd)
    transfer = _scalar("transfer", transfer, complex_ok=True)
    source_ohms = _scalar("source_ohms", source_ohms)
    temperature = _scalar("temperature", temperature)
    if noise < 0:
        raise MeasurementError(f"output noise density {noise} is negative")
    if abs(transfer) == 0:
        raise MeasurementError("transfer is zero")
    if source_ohms <= 0 or temperature <= 0:
        raise MeasurementError("source resistance and temperature must be positive")
    source_noise = 4 * BOLTZMANN * temperature * source_ohms * abs(transfer) ** 2
    return 10 * math.log10(1 + noise / source_noise)


# ------------------------------------------------------------------------------
# Tank conductance
# ------------------------------------------------------------------------------
def _admittance_crossings(frequency, admittance, low, high):
    _increasing("frequency", frequency)
    _covers(frequency, low, high)
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} points in {low:g} to {high:g} Hz, too few")
    f = frequency[inside]
    susceptance = admittance[inside].imag
    conductance = admittance[inside].real

    crossings = []
    for k in range(len(f) - 1):
        b0, b1 = susceptance[k], susceptance[k + 1]
        if b0 == 0:
            crossings.append((float(f[k]), float(conductance[k])))
        elif b0 * b1 < 0:
            t = b0 / (b0 - b1)
            crossings.append((float(f[k] + t * (f[k + 1] - f[k])),
                              float(conductance[k] + t * (conductance[k + 1] - conductance[k]))))
    if susceptance[-1] == 0:
        crossings.append((float(f[-1]), float(conductance[-1])))
    return crossings


def tank_conductance(frequency, current, voltage, low=1e9, high=20e9):
    """(frequency, Re Y) at each zero of Im Y in the window, Y = I/V."""
    low, high = _window(low, high)
    frequency = _vector("frequency", frequency)
    current = _vector("current", current, complex_ok=True)
    voltage = _vector("voltage", voltage, complex_ok=True)
    _same_length(frequency=frequency, current=current, voltage=voltage)
    if np.any(voltage == 0):
        raise MeasurementError("voltage is zero at some frequency")
    return _admittance_crossings(frequency, current / voltage, low, high)


def tank_conductance_from_impedance(frequency, impedance, low=1e9, high=20e9):
    """As tank_conductance, from Z = V/I."""
    low, high = _window(low, high)
    frequency = _vector("frequency", frequency)
    impedance = _vector("impedance", impedance, complex_ok=True)
    _same_length(frequency=frequency, impedance=impedance)
    if np.any(impedance == 0):
        raise MeasurementError("impedance is zero at some frequency")
    return _admittance_crossings(frequency, 1 / impedance, low, high)


def oscillates(crossings):
    """True if the conductance is negative at any zero of the susceptance."""
    # An empty list means the window held no resonance at all, which is a broken bench.
    if crossings is None:
        raise MeasurementError("crossings are missing")
    crossings = list(crossings)
    if not crossings:
        raise MeasurementError("no susceptance zero in the window, nothing to judge")
    conductances = []
    for entry in crossings:
        try:
            frequency, conductance = entry
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"crossing {entry!r} is not a (frequency, G) pair") from error
        _scalar("crossing frequency", frequency)
        conductances.append(_scalar("crossing conductance", conductance))
    return any(conductance < 0 for conductance in conductances)


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------
def return_loss_min_db(frequency, gamma, low, high):
    """Lowest -20*log10|Gamma| over low to high, band edges interpolated."""
    low, high = _window(low, high)
    frequency = _vector("frequency", frequency)
    gamma = _vector("gamma", gamma, complex_ok=True)
    _same_length(frequency=frequency, gamma=gamma)
    _increasing("frequency", frequency)
    _covers(frequency, low, high)

    size = np.abs(gamma)
    inside = size[(frequency >= low) & (frequency <= high)]
    edges = np.interp([low, high], frequency, size)
    worst = max(np.max(inside, initial=0.0), np.max(edges))
    if worst == 0:
        raise MeasurementError("reflection is zero over the whole band")
    return -20 * math.log10(worst)


# ------------------------------------------------------------------------------
# Transient envelopes
# ------------------------------------------------------------------------------
def cycle_amplitudes(time, voltage, frequency):
    """Half the peak-to-peak in each whole carrier cycle, with the cycle's mid time."""
    frequency = _scalar("frequency", frequency)
    if frequency <= 0:
        raise MeasurementError(f"carrier frequency {frequency} is not positive")
    time = _vector("time", time)
    voltage = _vector("voltage", voltage)
    _same_length(time=time, voltage=voltage)
    _increasing("time", time)

    period = 1 / frequency
    count = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError("record is shorter than one carrier cycle")
    edges = time[0] + period * np.arange(count + 1)
    samples = np.searchsorted(time, edges[1:], "right") - np.searchsorted(time, edges[:-1], "left")
    if np.min(samples) < SAMPLES_PER_CYCLE:
        cycle = int(np.argmin(samples))
        raise MeasurementError(f"cycle {cycle} holds {samples[cycle]} samples, "
                               f"at least {SAMPLES_PER_CYCLE} needed")

    # cubic spline onto a fine grid for the peaks between samples
    spline = CubicSpline(time, voltage)
    phase = np.arange(POINTS_PER_CYCLE + 1) / POINTS_PER_CYCLE
    grid = edges[:-1, None] + period * phase[None, :]
    grid = np.minimum(grid, time[-1])
    values = spline(grid)

    middles = edges[:-1] + period / 2
    amplitudes = (values.max(axis=1) - values.min(axis=1)) / 2
    return middles, amplitudes


def settle_time(times, amplitudes, start, final_window=50e-9, tolerance_db=1.0):
    """Time from start after which the amplitude stays within tolerance of its final mean."""
    start = _scalar("start", start)
    final_window = _scalar("final_window", final_window)
    tolerance_db = _scalar("tolerance_db", tolerance_db)
    if final_window <= 0 or tolerance_db <= 0:
        raise MeasurementError("final window and tolerance must be positive")
    times = _vector("times", times)
    amplitudes = _vector("amplitudes", amplitudes)
    _same_length(times=times, amplitudes=amplitudes)
    _increasing("times", times)
    if np.any(amplitudes < 0):
        raise MeasurementError("amplitudes hold negative values")
    if times[-1] - times[0] < final_window:
        raise MeasurementError(f"record of {times[-1] - times[0]:g} s is shorter than "
                               f"the final window of {final_window:g} s")
    window_start = times[-1] - final_window
    if start >= window_start:
        raise MeasurementError(f"start {start:g} s lies inside the final window")

    final = float(np.mean(amplitudes[times >= window_start]))
    if final <= 0:
        raise MeasurementError("final amplitude is zero")
    ceiling = final * 10 ** (tolerance_db / 20)
    floor = final * 10 ** (-tolerance_db / 20)

    # last sample outside the band
    after = np.flatnonzero(times >= start)
    outside = after[(amplitudes[after] > ceiling) | (amplitudes[after] < floor)]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(times):
        raise MeasurementError("amplitude never settles within the record")
    bound = ceiling if amplitudes[k] > ceiling else floor
    settled = _crossing(times[k], times[k + 1], amplitudes[k], amplitudes[k + 1], bound)
    if settled > window_start:
        raise MeasurementError(f"amplitude still moves at {settled:g} s, "
                               f"inside the final window")
    return max(settled, start) - start


def window_peaks(time, voltage, windows):
    """Largest |V - mean| in each (start, stop) window."""
    time = _vector("time", time)
    voltage = _vector("voltage", voltage)
    _same_length(time=time, voltage=voltage)
    _increasing("time", time)
    if windows is None:
        raise MeasurementError("windows are missing")
    windows = list(windows)
    if not windows:
        raise MeasurementError("no windows given")

    peaks = []
    for entry in windows:
        try:
            start, stop = entry
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"window {entry!r} is not a (start, stop) pair") from error
        start = _scalar("window start", start)
        stop = _scalar("window stop", stop)
        if not start < stop:
            raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"window {start:g} to {stop:g} s leaves the record "
                                   f"{time[0]:g} to {time[-1]:g} s")
        inside = voltage[(time >= start) & (time <= stop)]
        if inside.size < 3:
            raise MeasurementError(f"window {start:g} to {stop:g} s holds {inside.size} samples")
        peaks.append(float(np.max(np.abs(inside - np.mean(inside)))))
    return peaks


# ------------------------------------------------------------------------------
# Worst of a set
# ------------------------------------------------------------------------------
def _named(named_values):
    if named_values is None:
        raise MeasurementError("values are missing")
    if not isinstance(named_values, dict):
        raise MeasurementError(f"values are a {type(named_values).__name__}, not a dict")
    if not named_values:
        raise MeasurementError("no values given")
    return {name: _scalar(f"value of {name}", value) for name, value in named_values.items()}


def lowest(named_values):
    """Name and value of the lowest entry."""
    checked = _named(named_values)
    name = min(checked, key=checked.get)
    return name, checked[name]


def highest(named_values):
    """Name and value of the highest entry."""
    checked = _named(named_values)
    name = max(checked, key=checked.get)
    return name, checked[name]


# ------------------------------------------------------------------------------
# Bank linearity
# ------------------------------------------------------------------------------
def bank_linearity(codes, centres, low=5.1e9, high=5.4e9):
    """Largest step, mean step and largest |DNL| of the steps whose both ends lie in low to high.

    Centres fall as the code rises. A step is centre(k) - centre(k + 1), and the
    DNL of a step is its size over the mean step, less one.
    """
    codes = _vector("codes", codes)
    centres = _vector("centres", centres)
    _same_length(codes=codes, centres=centres)
    low, high = _window(low, high)
    if not np.all(np.diff(codes) == 1) or not np.allclose(codes, np.round(codes)):
        raise MeasurementError("codes are not consecutive integers")

    inside = (centres >= low) & (centres <= high)
    both = inside[:-1] & inside[1:]
    steps = (centres[:-1] - centres[1:])[both]
    if steps.size < 2:
        raise MeasurementError(f"{steps.size} steps lie in {low:g} to {high:g} Hz, at least 2 needed")
    mean = float(np.mean(steps))
    if mean <= 0:
        raise MeasurementError("the centres do not fall with the code")
    dnl = steps / mean - 1
    return float(np.max(steps)), mean, float(np.max(np.abs(dnl)))


# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------
def emf_for_dbm(level_dbm, source_ohms=50.0):
    """Peak open-circuit voltage of a source that makes level_dbm available."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (level_dbm / 10))


def line_intercept(levels_dbm, fundamental_db, intermodulation_db):
    """Input intercept of the lines through two levels, with both slopes."""
    levels = _vector("levels", levels_dbm, minimum=2)
    fundamental = _vector("fundamental", fundamental_db, minimum=2)
    intermodulation = _vector("intermodulation", intermodulation_db, minimum=2)
    _same_length(levels=levels, fundamental=fundamental, intermodulation=intermodulation)
    if levels.size != 2 or levels[0] == levels[1]:
        raise MeasurementError("the intercept takes exactly two distinct input levels")
    run = levels[1] - levels[0]
    fundamental_slope = (fundamental[1] - fundamental[0]) / run
    intermodulation_slope = (intermodulation[1] - intermodulation[0]) / run
    if intermodulation_slope <= fundamental_slope:
        raise MeasurementError("the intermodulation line does not rise faster than the fundamental")
    intercept = levels[0] + (fundamental[0] - intermodulation[0]) / (intermodulation_slope - fundamental_slope)
    return float(intercept), float(intermodulation_slope), float(fundamental_slope)
