# ------------------------------------------------------------------------------
# tones.py  Tone amplitudes, compression point and two-tone grid
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy.interpolate import CubicSpline

from bucina import measure
from bucina.measure import MeasurementError

TONE_OFFSET      = 2e6


# ------------------------------------------------------------------------------
# Tones and compression
# ------------------------------------------------------------------------------
def tone_amplitudes(time, voltage, frequencies, start, stop):
    """Peak amplitude of each tone from a rectangular-window DFT over start to stop.

    Every tone must complete a whole number of cycles in the window, so that
    each falls on a bin and none leaks into another.
    """
    time = measure._vector("time", time)
    voltage = measure._vector("voltage", voltage)
    measure._same_length(time=time, voltage=voltage)
    measure._increasing("time", time)
    start, stop = measure._window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s leaves the record")
    duration = stop - start
    frequencies = measure._vector("frequencies", frequencies, minimum=1)
    bins = frequencies * duration
    if np.any(np.abs(bins - np.round(bins)) > 1e-6) or np.any(bins < 1):
        raise MeasurementError("a tone does not complete a whole number of cycles in the window")

    # uniform grid of at least eight samples a cycle of the highest tone
    points = 1 << int(math.ceil(math.log2(8 * float(np.max(bins)))))
    inside = (time >= start - 0.01 * duration) & (time <= stop + 0.01 * duration)
    if inside.sum() < 4 * float(np.max(bins)):
        raise MeasurementError("the record holds too few samples a cycle in the window")
    grid = start + duration * np.arange(points) / points
    samples = CubicSpline(time[inside], voltage[inside])(grid)
    spectrum = np.fft.rfft(samples) / points
    return [float(2 * abs(spectrum[int(round(b))])) for b in bins]


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its value at the lowest level."""
    levels = measure._vector("levels", levels_dbm, minimum=3)
    gains = measure._vector("gains", gains_db, minimum=3)
    measure._same_length(levels=levels, gains=gains)
    measure._increasing("levels", levels)
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise MeasurementError(f"the gain falls only {gains[0] - gains.min():.2f} dB over the sweep")
    k = below[0]
    return float(measure._crossing(levels[k - 1], levels[k], gains[k - 1], gains[k], target))


def two_tone_grid(centre):
    """Two tones 4 MHz apart on the 4 MHz grid nearest centre +/- 2 MHz, and the beat period."""
    spacing = 2 * TONE_OFFSET
    lower = spacing * round((centre - TONE_OFFSET) / spacing)
    return lower, lower + spacing, 1 / spacing
