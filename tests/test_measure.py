# ------------------------------------------------------------------------------
# test_measure.py  Measurement functions against RLC tanks with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bucina import measure, ngspice, trim
from bucina.measure import MeasurementError
from bucina.ngspice import SimulationError

# tank values shared with the decks in tests/cases
R_TANK    = 1.2e3
L_TANK    = 1e-9
C_TANK    = 1e-12
F_TANK    = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
Q_TANK    = R_TANK * math.sqrt(C_TANK / L_TANK)
TAU_TANK  = 2 * R_TANK * C_TANK
BOLTZMANN = 1.380649e-23

# time for 1 - exp(-t/tau) to come within 1 dB of 1, in units of tau
SETTLE_1DB = math.log(1 / (1 - 10 ** (-1 / 20)))


def tank_impedance(frequency, resistance=R_TANK, inductance=L_TANK, capacitance=C_TANK):
    omega = 2 * math.pi * np.asarray(frequency)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def complex_column(table, name):
    return table[f"{name}r"] + 1j * table[f"{name}i"]


def uneven_times(period, stop, per_cycle=40, seed=7):
    """Times from 0 to stop with steps jittered by up to 30 %, as ngspice gives."""
    generator = np.random.default_rng(seed)
    step = period / per_cycle
    steps = step * (1 + 0.3 * generator.uniform(-1, 1, int(stop / step) + 10))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times <= stop]


# ------------------------------------------------------------------------------
# Centre and loaded Q
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("capacitance", [1e-12, 0.93e-12, 1.1e-12])
def test_centre_and_q_analytic(capacitance):
    frequency = np.arange(4.6e9, 6.0e9 + 1, 0.5e6)
    magnitude = np.abs(tank_impedance(frequency, capacitance=capacitance))
    centre, q = measure.centre_and_q(frequency, magnitude)
    expected = 1 / (2 * math.pi * math.sqrt(L_TANK * capacitance))
    assert centre == pytest.approx(expected, rel=2e-5)
    assert q == pytest.approx(R_TANK * math.sqrt(capacitance / L_TANK), rel=1e-3)


def test_centre_and_q_ngspice(simulate):
    table = ngspice.read_table(simulate("tank_ac") / "tank_ac.txt")
    magnitude = np.abs(complex_column(table, "v"))
    centre, q = measure.centre_and_q(table["frequency"], magnitude)
    assert centre == pytest.approx(F_TANK, rel=2e-5)
    assert q == pytest.approx(Q_TANK, rel=1e-3)


def wide_tank(centre, q):
    """A tank of loaded Q q at centre, on the figure's 1 MHz grid."""
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * L_TANK)
    resistance = q / math.sqrt(capacitance / L_TANK)
    frequency = np.arange(4.6e9, 6.0e9 + 1, 1e6)
    return frequency, np.abs(tank_impedance(frequency, resistance, L_TANK, capacitance))


@pytest.mark.parametrize("centre", [4.75e9, 5.9e9])
def test_wide_peak_is_bounded_over_its_true_q(centre):
    frequency, magnitude = wide_tank(centre, 10)
    with pytest.raises(MeasurementError, match="outside the window"):
        measure.centre_and_q(frequency, magnitude)
    bound = measure.q_upper_bound(frequency, magnitude)
    assert 10 < bound < 20


def test_q_bound_refuses_a_measurable_or_edge_peak():
    frequency, magnitude = wide_tank(5.25e9, 40)
    with pytest.raises(MeasurementError, match="measured"):
        measure.q_upper_bound(frequency, magnitude)
    frequency, magnitude = wide_tank(4.5e9, 10)
    with pytest.raises(MeasurementError, match="edge"):
        measure.q_upper_bound(frequency, magnitude)
    with pytest.raises(MeasurementError):
        measure.q_upper_bound(frequency[:-1], magnitude)
    with pytest.raises(MeasurementError):
        measure.q_upper_bound(frequency, np.full_like(magnitude, np.nan))


def test_centre_and_q_refusals():
    frequency = np.arange(4.6e9, 6.0e9 + 1, 1e6)
    magnitude = np.abs(tank_impedance(frequency))

    with pytest.raises(MeasurementError, match="coarser"):
        measure.centre_and_q(frequency[::2], magnitude[::2])
    with pytest.raises(MeasurementError, match="edge"):
        measure.centre_and_q(frequency, magnitude, low=5.1e9, high=6.0e9)
    with pytest.raises(MeasurementError, match="-3 dB"):
        measure.centre_and_q(frequency, magnitude, low=4.99e9, high=5.08e9)
    with pytest.raises(MeasurementError, match="cover"):
        measure.centre_and_q(frequency[:-200], magnitude[:-200])


# ------------------------------------------------------------------------------
# Coarse and fine response sweeps
# ------------------------------------------------------------------------------
COARSE      = np.arange(4.6e9, 6.0e9 + 1, 10e6)
FULL        = np.linspace(4.6e9, 6.0e9, 1401)
C_UPPER     = 0.808e-12                 # second tank near 5.6 GHz
RESISTANCES = [250.0, R_TANK, 12e3]     # Q 7.9, 38 and 380


def half_power_points(resistance, capacitance=C_TANK):
    centre = 1 / (2 * math.pi * math.sqrt(L_TANK * capacitance))
    q = resistance * math.sqrt(capacitance / L_TANK)
    root = math.sqrt(1 + 1 / (4 * q * q))
    return centre * (root - 1 / (2 * q)), centre * (root + 1 / (2 * q))


def tank_sweep(response, calls):
    """A sweep function as AcBench.response gives, logging its point counts."""

    def sweep(start, stop, points):
        calls.append(points)
        frequency = np.linspace(start, stop, points)
        return frequency, response(frequency)

    return sweep


def two_tanks(frequency, upper_resistance=1.2 * R_TANK):
    return (np.abs(tank_impedance(frequency)) +
            np.abs(tank_impedance(frequency, resistance=upper_resistance, capacitance=C_UPPER)))


@pytest.mark.parametrize("resistance", RESISTANCES)
def test_peak_span_holds_both_half_power_points(resistance):
    magnitude = np.abs(tank_impedance(COARSE, resistance=resistance))
    low, high = measure.peak_span(COARSE, magnitude)
    lower, upper = half_power_points(resistance)
    assert low <= lower - 10e6 and high >= upper + 10e6
    assert high - low <= upper - lower + 40e6


def test_peak_span_refusals():
    magnitude = np.abs(tank_impedance(COARSE))
    assert measure.peak_span(COARSE, magnitude, low=5.1e9, high=6.0e9) is None
    assert measure.peak_span(COARSE, magnitude, low=4.99e9, high=5.08e9) is None
    assert measure.peak_span(COARSE, two_tanks(COARSE)) is None


@pytest.mark.parametrize("resistance", RESISTANCES)
def test_response_peak_matches_full_sweep(resistance):
    def response(frequency):
        return np.abs(tank_impedance(frequency, resistance=resistance))

    calls = []
    centre, q, peak = trim.response_peak(tank_sweep(response, calls))
    full_centre, full_q = measure.centre_and_q(FULL, response(FULL))
    assert calls[0] == len(COARSE) and len(calls) == 2 and calls[1] < len(FULL) / 2
    assert centre == pytest.approx(full_centre, rel=1e-12)
    assert q == pytest.approx(full_q, rel=1e-9)
    assert peak == pytest.approx(np.interp(full_centre, FULL, response(FULL)), rel=1e-12)
    assert centre == pytest.approx(F_TANK, rel=2e-5)


@pytest.mark.parametrize("upper_resistance", [0.8 * R_TANK, 1.2 * R_TANK])
def test_response_peak_two_tanks_takes_full_sweep(upper_resistance):
    def response(frequency):
        return two_tanks(frequency, upper_resistance)

    calls = []
    centre, q, peak = trim.response_peak(tank_sweep(response, calls))
    assert calls == [len(COARSE), len(FULL)]
    assert (centre, q) == measure.centre_and_q(FULL, response(FULL))
    higher = C_UPPER if upper_resistance > R_TANK else C_TANK
    assert centre == pytest.approx(1 / (2 * math.pi * math.sqrt(L_TANK * higher)), rel=0.01)


def test_response_peak_edge_takes_full_sweep():
    def response(frequency):
        return np.abs(tank_impedance(frequency, capacitance=0.65e-12))

    calls = []
    with pytest.raises(MeasurementError, match="edge"):
        trim.response_peak(tank_sweep(response, calls))
    assert calls == [len(COARSE), len(FULL)]


def test_response_peak_garbled_sweep_raises():
    def response(frequency):
        return with_nan(np.abs(tank_impedance(frequency)), 40)

    with pytest.raises(MeasurementError, match="NaN"):
        trim.response_peak(tank_sweep(response, []))


# ------------------------------------------------------------------------------
# Notch and rejection
# ------------------------------------------------------------------------------
R_NOTCH   = 0.5                         # series RLC shunt of tests/cases/notch_ac
L_NOTCH   = 20e-9
C_NOTCH   = 50e-15
F_NOTCH   = 1 / (2 * math.pi * math.sqrt(L_NOTCH * C_NOTCH))
DEPTH     = R_NOTCH / (50 + R_NOTCH)
PASSBANDS = ((3.1e9, 4.6e9), (6.0e9, 10.6e9))


def notch_transfer(frequency, resistance=R_NOTCH, capacitance=C_NOTCH):
    """V(out)/Vemf of a 50 ohm source into a series RLC to ground."""
    omega = 2 * math.pi * np.asarray(frequency)
    shunt = resistance + 1j * (omega * L_NOTCH - 1 / (omega * capacitance))
    return shunt / (50 + shunt)


def notch_grid(capacitance=C_NOTCH):
    """The benches' grid: 10 MHz over 3.1 to 10.6 GHz, 1 MHz over 4.8 to 5.8 GHz."""
    frequency, magnitude = trim.merge_sweeps(
        (np.linspace(3.1e9, 10.6e9, 751), np.abs(notch_transfer(np.linspace(3.1e9, 10.6e9, 751),
                                                                capacitance=capacitance))),
        (np.linspace(4.8e9, 5.8e9, 1001), np.abs(notch_transfer(np.linspace(4.8e9, 5.8e9, 1001),
                                                                capacitance=capacitance))))
    return frequency, magnitude


def dense_rejection(target, capacitance=C_NOTCH):
    """Rejection of the analytic notch on a 10 kHz grid."""
    bands = [np.abs(notch_transfer(np.arange(low, high + 1, 1e6), capacitance=capacitance))
             for low, high in PASSBANDS]
    window = np.abs(notch_transfer(np.arange(target - 10e6, target + 10e6 + 1, 1e4), capacitance=capacitance))
    return 20 * math.log10(min(np.min(band) for band in bands) / np.max(window))


@pytest.mark.parametrize("capacitance", [C_NOTCH, 0.93 * C_NOTCH, 1.07 * C_NOTCH])
def test_notch_centre_analytic(capacitance):
    frequency, magnitude = notch_grid(capacitance)
    centre, bottom = measure.notch_centre(frequency, magnitude)
    assert centre == pytest.approx(1 / (2 * math.pi * math.sqrt(L_NOTCH * capacitance)), abs=20e3)
    assert bottom == pytest.approx(DEPTH, rel=1e-3)


def test_notch_centre_ngspice(simulate):
    folder = simulate("notch_ac")
    coarse = ngspice.read_table(folder / "notch_coarse.txt")
    fine = ngspice.read_table(folder / "notch_fine.txt")
    frequency, magnitude = trim.merge_sweeps(
        (coarse["frequency"], np.abs(complex_column(coarse, "v"))),
        (fine["frequency"], np.abs(complex_column(fine, "v"))))
    assert len(frequency) == 751 + 1001 - 101
    centre, bottom = measure.notch_centre(frequency, magnitude)
    assert centre == pytest.approx(F_NOTCH, abs=20e3)
    assert bottom == pytest.approx(DEPTH, rel=1e-3)
    lowest = measure.lowest_in_bands(frequency, magnitude, PASSBANDS)
    assert lowest == pytest.approx(abs(notch_transfer(4.6e9)), rel=1e-6)
    assert measure.rejection_db(frequency, magnitude, F_NOTCH - 10e6, F_NOTCH + 10e6, PASSBANDS) == \
        pytest.approx(dense_rejection(F_NOTCH), abs=0.02)


def test_notch_centre_refusals():
    frequency, magnitude = notch_grid()
    coarse = np.linspace(3.1e9, 10.6e9, 751)
    with pytest.raises(MeasurementError, match="coarser"):
        measure.notch_centre(coarse, np.abs(notch_transfer(coarse)))
    with pytest.raises(MeasurementError, match="edge"):
        measure.notch_centre(frequency, magnitude, low=5.1e9, high=5.8e9)
    with pytest.raises(MeasurementError, match="edge"):
        measure.notch_centre(frequency, 1 / magnitude)
    with pytest.raises(MeasurementError, match="cover"):
        measure.notch_centre(frequency[frequency < 5.5e9], magnitude[frequency < 5.5e9])


@pytest.mark.parametrize("low, high, edge", [(5.1e9, 5.8e9, 5.1e9), (4.8e9, 4.95e9, 4.95e9)])
def test_notch_centre_beyond_the_window_gives_the_edge(low, high, edge):
    frequency, magnitude = notch_grid()
    centre, bottom = measure.notch_centre(frequency, magnitude, low, high, edges=True)
    assert centre == edge
    assert bottom == pytest.approx(abs(notch_transfer(edge)), rel=1e-9)

    # an edge between samples has no magnitude of its own
    off_grid = (low + 0.5e6, high) if edge == low else (low, high - 0.5e6)
    with pytest.raises(MeasurementError, match="edge"):
        measure.notch_centre(frequency, magnitude, *off_grid, edges=True)


@pytest.mark.parametrize("offset", [0.0, 16e6, -16e6, 4e6])
def test_rejection_analytic(offset):
    frequency, magnitude = notch_grid()
    target = round((F_NOTCH + offset) / 1e6) * 1e6
    found = measure.rejection_db(frequency, magnitude, target - 10e6, target + 10e6, PASSBANDS)
    assert found == pytest.approx(dense_rejection(target), abs=0.02)


def test_rejection_falls_off_centre():
    frequency, magnitude = notch_grid()
    centred = measure.rejection_db(frequency, magnitude, F_NOTCH - 10e6, F_NOTCH + 10e6, PASSBANDS)
    above = measure.rejection_db(frequency, magnitude, F_NOTCH + 6e6, F_NOTCH + 26e6, PASSBANDS)
    below = measure.rejection_db(frequency, magnitude, F_NOTCH - 26e6, F_NOTCH - 6e6, PASSBANDS)
    assert centred > above + 6 and centred > below + 6
    with pytest.raises(MeasurementError, match="coarser"):
        measure.rejection_db(frequency, magnitude, 6.5e9, 6.52e9, PASSBANDS)


def test_lowest_in_bands_both_orders():
    # a slope that falls across the first band and rises across the second
    frequency = np.linspace(3.0e9, 11.0e9, 81)
    magnitude = np.where(frequency < 5.3e9, 5.0 - frequency / 1e9, frequency / 1e9 - 3.9)
    expected = 5.0 - 4.6
    assert measure.lowest_in_bands(frequency, magnitude, PASSBANDS) == pytest.approx(expected, rel=1e-9)
    assert measure.lowest_in_bands(frequency, magnitude, PASSBANDS[::-1]) == pytest.approx(expected, rel=1e-9)
    higher = np.where(frequency < 5.3e9, magnitude + 3, magnitude)
    assert measure.lowest_in_bands(frequency, higher, PASSBANDS) == pytest.approx(6.0 - 3.9, rel=1e-9)
    assert measure.lowest_in_bands(frequency, higher, PASSBANDS[::-1]) == pytest.approx(6.0 - 3.9, rel=1e-9)


def test_finely_sampled():
    frequency, _ = notch_grid()
    assert measure.finely_sampled(frequency, 5.0e9, 5.02e9)
    assert measure.finely_sampled(frequency, 4.8e9, 5.8e9)
    assert not measure.finely_sampled(frequency, 4.795e9, 4.81e9)
    assert not measure.finely_sampled(frequency, 5.79e9, 5.81e9)
    assert not measure.finely_sampled(frequency, 3.0e9, 3.2e9)


def test_merge_sweeps_orders_and_drops_repeats():
    frequency, values = trim.merge_sweeps((np.array([3e9, 1e9, 2e9]), np.array([3j, 1j, 2j])),
                                          (np.array([2e9, 1.5e9]), np.array([9j, 1.5j])))
    np.testing.assert_array_equal(frequency, [1e9, 1.5e9, 2e9, 3e9])
    np.testing.assert_array_equal(values, [1j, 1.5j, 2j, 3j])


def test_notch_response_matches_full_sweep():
    calls = []

    def sweep(start, stop, points):
        calls.append((start, stop, points))
        frequency = np.linspace(start, stop, points)
        return frequency, np.abs(notch_transfer(frequency))

    frequency, magnitude = trim.notch_response(sweep)
    assert calls[0] == (3.1e9, 10.6e9, 751) and len(calls) == 2
    assert calls[1][0] <= F_NOTCH - 10e6 and calls[1][1] >= F_NOTCH + 10e6 and calls[1][2] == 41
    full, full_magnitude = notch_grid()
    assert measure.notch_centre(frequency, magnitude) == \
        pytest.approx(measure.notch_centre(full, full_magnitude), rel=1e-12)


# ------------------------------------------------------------------------------
# Input impedance
# ------------------------------------------------------------------------------
def test_pad_impedance_analytic():
    impedance = np.array([50.0, 25 - 10j, -8 + 40j, 200 + 0j])
    voltage = 0.8 * impedance / (50 + impedance)
    np.testing.assert_allclose(measure.pad_impedance(voltage, 0.8), impedance, rtol=1e-12)
    np.testing.assert_allclose(measure.pad_impedance(voltage * 0.5, 0.4, source_ohms=50), impedance,
                               rtol=1e-12)


def test_pad_impedance_ngspice(simulate):
    table = ngspice.read_table(simulate("port_match") / "port_match.txt")
    impedance = measure.pad_impedance(complex_column(table, "v"), 1.0)
    omega = 2 * math.pi * table["frequency"]
    np.testing.assert_allclose(impedance, 50 + 1j * (omega * L_TANK - 1 / (omega * C_TANK)), atol=1e-4)
    assert measure.lowest_resistance(table["frequency"], impedance, 5.1e9, 5.4e9) == \
        pytest.approx(50, abs=1e-4)


def test_lowest_resistance_both_orders():
    # unequal dips at both ends, in both orders, and a negative one
    frequency = np.linspace(1e9, 20e9, 191)
    reactance = 1j * frequency / 1e9
    for low_dip, high_dip in ((10.0, 25.0), (25.0, 10.0), (30.0, -3.0)):
        resistance = np.where(frequency < 3e9, low_dip, np.where(frequency > 15e9, high_dip, 40.0))
        assert measure.lowest_resistance(frequency, resistance + reactance, 1e9, 20e9) == \
            min(low_dip, high_dip)
    # band edges off the grid are interpolated
    ramp = 30.0 + frequency / 1e9
    assert measure.lowest_resistance(frequency, ramp, 2.05e9, 20e9) == pytest.approx(32.05, abs=1e-9)


# ------------------------------------------------------------------------------
# Gain and noise figure
# ------------------------------------------------------------------------------
def test_gain_analytic():
    assert measure.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    assert measure.gain_db(3j, 0.6j) == pytest.approx(20.0, abs=1e-12)


def test_gain_and_noise_figure_ngspice(simulate):
    folder = simulate("tank_noise")
    transfer_table = ngspice.read_table(folder / "tank_transfer.txt")
    noise_table = ngspice.read_table(folder / "tank_noise.txt")
    frequency = transfer_table["frequency"]
    np.testing.assert_allclose(noise_table["frequency"], frequency)

    # tank and noiseless 2k load behind the 50 ohm source
    parallel = 1 / (1 / tank_impedance(frequency) + 1 / 2e3)
    expected_transfer = parallel / (50 + parallel)
    transfer = complex_column(transfer_table, "v")
    np.testing.assert_allclose(transfer, expected_transfer, rtol=1e-6)

    for index, point in enumerate(frequency):
        gain = measure.gain_db(abs(transfer[index]), 1.0)
        assert gain == pytest.approx(20 * math.log10(abs(expected_transfer[index]) / 0.5), abs=0.01)
        density = noise_table["onoise_spectrum"][index] ** 2
        figure = measure.noise_figure_db(density, transfer[index])
        assert 10 ** (figure / 10) - 1 == pytest.approx(50 / R_TANK, rel=0.01), point


def test_noise_figure_analytic():
    # matched resistive divider of 50 ohm source and 50 ohm load gives F = 2
    source = 4 * BOLTZMANN * 290 * 50 * 0.25
    assert measure.noise_figure_db(source, 0.5) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert measure.noise_figure_db(source, 0.5j) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert measure.noise_figure_db(source, 0.5, temperature=580) == \
        pytest.approx(10 * math.log10(1.5), abs=1e-9)
    assert measure.noise_figure_db(source, 0.5, source_ohms=200) == \
        pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert measure.noise_figure_db(0.0, 0.5) == 0.0


# ------------------------------------------------------------------------------
# Tank conductance
# ------------------------------------------------------------------------------
def test_tank_conductance_ngspice(simulate):
    table = ngspice.read_table(simulate("tank_conductance") / "tank_conductance.txt")
    frequency = table["frequency"]
    current = np.ones_like(frequency)

    lossy = measure.tank_conductance(frequency, current, complex_column(table, "lossy"))
    assert len(lossy) == 1
    assert lossy[0][0] == pytest.approx(F_TANK, rel=1e-4)
    assert lossy[0][1] == pytest.approx(1 / R_TANK, rel=0.005)
    assert not measure.oscillates(lossy)

    negative = measure.tank_conductance(frequency, current, complex_column(table, "negative"))
    assert len(negative) == 1
    assert negative[0][0] == pytest.approx(F_TANK, rel=1e-4)
    assert negative[0][1] == pytest.approx(-1 / 2e3, rel=0.005)
    assert measure.oscillates(negative)


def test_tank_conductance_two_crossings():
    # susceptance falls through zero at 3 GHz and rises through it at 7 GHz
    frequency = np.linspace(1e9, 20e9, 1901)
    gigahertz = frequency / 1e9
    susceptance = 1e-4 * (gigahertz - 3) * (gigahertz - 7)
    conductance = 1e-3 - 2e-4 * gigahertz
    admittance = conductance + 1j * susceptance
    voltage = 2.0 / admittance

    crossings = measure.tank_conductance(frequency, 2.0 * np.ones_like(frequency), voltage)
    assert [round(point / 1e9, 6) for point, _ in crossings] == [3.0, 7.0]
    assert crossings[0][1] == pytest.approx(4e-4, rel=1e-6)
    assert crossings[1][1] == pytest.approx(-4e-4, rel=1e-6)
    assert measure.oscillates(crossings)
    assert not measure.oscillates(crossings[:1])

    from_impedance = measure.tank_conductance_from_impedance(frequency, 1 / admittance)
    np.testing.assert_allclose(from_impedance, crossings, rtol=1e-9)

    inside = measure.tank_conductance(frequency, 2.0 * np.ones_like(frequency), voltage,
                                      low=5e9, high=20e9)
    assert len(inside) == 1 and inside[0][0] == pytest.approx(7e9, rel=1e-6)


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------
def test_return_loss_analytic():
    # reflection rising across the band and beyond it, edges off the grid
    frequency = np.linspace(5.0e9, 5.5e9, 37)
    gamma = (0.1 + 0.2 * (frequency - 5.15e9) / 0.2e9) * np.exp(1j * frequency / 1e9)
    assert measure.return_loss_min_db(frequency, gamma, 5.15e9, 5.35e9) == \
        pytest.approx(-20 * math.log10(0.3), abs=1e-9)
    assert measure.return_loss_min_db(frequency, np.full(37, 1 / 3), 5.15e9, 5.35e9) == \
        pytest.approx(20 * math.log10(3), abs=1e-9)


def test_return_loss_ngspice(simulate):
    table = ngspice.read_table(simulate("port_match") / "port_match.txt")
    gamma = 2 * complex_column(table, "v") - 1
    band = np.linspace(5.15e9, 5.35e9, 2001)
    omega = 2 * math.pi * band
    load = 50 + 1j * (omega * L_TANK - 1 / (omega * C_TANK))
    expected = -20 * math.log10(np.max(np.abs((load - 50) / (load + 50))))
    assert measure.return_loss_min_db(table["frequency"], gamma, 5.15e9, 5.35e9) == \
        pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# Cycle amplitudes, settling and window peaks
# ------------------------------------------------------------------------------
def test_cycle_amplitudes_growing_sine():
    period = 1 / F_TANK
    time = uneven_times(period, 10e-9)
    envelope = 2e-3 * np.exp(time / 3e-9)
    voltage = 0.6 + envelope * np.sin(2 * math.pi * F_TANK * time)

    middles, amplitudes = measure.cycle_amplitudes(time, voltage, F_TANK)
    assert len(middles) == int(time[-1] / period)
    np.testing.assert_allclose(np.diff(middles), period, rtol=1e-9)
    np.testing.assert_allclose(amplitudes, 2e-3 * np.exp(middles / 3e-9), rtol=0.003)


def test_cycle_amplitudes_ngspice_ringdown(simulate):
    table = ngspice.read_table(simulate("tank_ring") / "tank_ring.txt")
    middles, amplitudes = measure.cycle_amplitudes(table["time"], table["v(top)"], F_TANK)
    slope, intercept = np.polyfit(middles, np.log(amplitudes), 1)
    assert -1 / slope == pytest.approx(TAU_TANK, rel=0.01)
    assert amplitudes[0] == pytest.approx(10e-3 * math.exp(-middles[0] / TAU_TANK), rel=0.03)


def test_settle_time_analytic():
    times = np.linspace(0, 100e-9, 5001)
    tau = 3e-9
    rising = np.where(times < 10e-9, 0.0, 1 - np.exp(-(times - 10e-9) / tau))
    assert measure.settle_time(times, rising, 10e-9) == pytest.approx(SETTLE_1DB * tau, rel=0.005)

    falling = 1 + 2 * np.exp(-times / tau)
    expected = tau * math.log(2 / (10 ** (1 / 20) - 1))
    assert measure.settle_time(times, falling, 0.0) == pytest.approx(expected, rel=0.005)

    assert measure.settle_time(times, np.full_like(times, 0.3), 5e-9) == 0.0


def test_settle_time_ngspice(simulate):
    table = ngspice.read_table(simulate("tank_drive") / "tank_drive.txt")
    middles, amplitudes = measure.cycle_amplitudes(table["time"], table["v(top)"], F_TANK)
    assert np.mean(amplitudes[middles > 20e-9]) == pytest.approx(1e-3 * R_TANK, rel=0.01)
    settle = measure.settle_time(middles, amplitudes, 2e-9, final_window=20e-9)
    assert settle == pytest.approx(SETTLE_1DB * TAU_TANK, rel=0.03)


def test_window_peaks_analytic():
    time = uneven_times(1 / F_TANK, 20e-9, per_cycle=60)
    amplitude = np.where(time < 10e-9, 1e-3, 3e-3)
    voltage = 0.5 + amplitude * np.sin(2 * math.pi * F_TANK * time)
    peaks = measure.window_peaks(time, voltage, [(1e-9, 9e-9), (11e-9, 19e-9)])
    assert peaks == pytest.approx([1e-3, 3e-3], rel=0.01)


def test_window_peaks_ngspice_ringdown(simulate):
    table = ngspice.read_table(simulate("tank_ring") / "tank_ring.txt")
    starts = (2e-9, 6e-9)
    peaks = measure.window_peaks(table["time"], table["v(top)"], [(t, t + 2e-9) for t in starts])

    # the largest swing falls within the first carrier cycle of each window
    for start, peak in zip(starts, peaks):
        envelope = 10e-3 * math.exp(-start / TAU_TANK)
        assert envelope * math.exp(-1 / (F_TANK * TAU_TANK)) * 0.995 < peak < envelope * 1.005


# ------------------------------------------------------------------------------
# Worst of a set
# ------------------------------------------------------------------------------
def test_lowest_and_highest_both_orders():
    for values in ({"tt": 42.0, "slow_hot": 39.5}, {"slow_hot": 39.5, "tt": 42.0}):
        assert measure.lowest(values) == ("slow_hot", 39.5)
        assert measure.highest(values) == ("tt", 42.0)


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------
GRID   = np.arange(4.6e9, 6.0e9 + 1, 1e6)
PEAK   = np.abs(tank_impedance(GRID))
WIDE   = np.linspace(1e9, 20e9, 1901)
ONES   = np.ones_like(WIDE)
VOLTS  = tank_impedance(WIDE)
BAND   = np.linspace(5.0e9, 5.5e9, 51)
GAMMA  = np.full(51, 0.1 + 0.05j)
TIME   = np.arange(0, 4000) * 1e-12
WAVE   = np.sin(2 * math.pi * 5e9 * TIME)
SLOW   = np.linspace(0, 100e-9, 501)
LEVEL  = 1 - np.exp(-SLOW / 3e-9)


def with_nan(vector, index=5):
    broken = np.array(vector, copy=True)
    broken[index] = np.nan
    return broken


def swapped(vector):
    broken = np.array(vector, copy=True)
    broken[[3, 4]] = broken[[4, 3]]
    return broken


GARBLED = {
    "centre missing":          lambda: measure.centre_and_q(None, PEAK),
    "centre empty":            lambda: measure.centre_and_q([], []),
    "centre truncated":        lambda: measure.centre_and_q(GRID, PEAK[:-1]),
    "centre nan":              lambda: measure.centre_and_q(GRID, with_nan(PEAK, 430)),
    "centre unsorted":         lambda: measure.centre_and_q(swapped(GRID), PEAK),
    "centre text":             lambda: measure.centre_and_q(GRID.astype(str), PEAK),
    "centre negative":         lambda: measure.centre_and_q(GRID, -PEAK),
    "span missing":            lambda: measure.peak_span(None, PEAK),
    "span truncated":          lambda: measure.peak_span(GRID, PEAK[:-1]),
    "span short sweep":        lambda: measure.peak_span(GRID[:-200], PEAK[:-200]),
    "span nan":                lambda: measure.peak_span(GRID, with_nan(PEAK, 430)),
    "span unsorted":           lambda: measure.peak_span(swapped(GRID), PEAK),
    "span text":               lambda: measure.peak_span(GRID.astype(str), PEAK),
    "span negative":           lambda: measure.peak_span(GRID, -PEAK),
    "span zero":               lambda: measure.peak_span(GRID, PEAK * 0),
    "gain missing":            lambda: measure.gain_db(None, 1.0),
    "gain empty":              lambda: measure.gain_db([], 1.0),
    "gain nan":                lambda: measure.gain_db(float("nan"), 1.0),
    "gain text":               lambda: measure.gain_db("0.5", 1.0),
    "gain vector":             lambda: measure.gain_db([0.5, 0.6], 1.0),
    "gain zero":               lambda: measure.gain_db(0.0, 1.0),
    "gain zero emf":           lambda: measure.gain_db(0.5, 0.0),
    "noise missing":           lambda: measure.noise_figure_db(None, 0.5),
    "noise empty":             lambda: measure.noise_figure_db([], 0.5),
    "noise nan":               lambda: measure.noise_figure_db(1e-18, float("nan")),
    "noise text":              lambda: measure.noise_figure_db("1e-18", 0.5),
    "noise negative":          lambda: measure.noise_figure_db(-1e-18, 0.5),
    "noise zero transfer":     lambda: measure.noise_figure_db(1e-18, 0.0),
    "noise zero ohms":         lambda: measure.noise_figure_db(1e-18, 0.5, source_ohms=0),
    "tank missing":            lambda: measure.tank_conductance(WIDE, None, VOLTS),
    "tank empty":              lambda: measure.tank_conductance([], [], []),
    "tank truncated":          lambda: measure.tank_conductance(WIDE, ONES, VOLTS[:-1]),
    "tank short sweep":        lambda: measure.tank_conductance(WIDE[:-300], ONES[:-300],
                                                                VOLTS[:-300]),
    "tank nan":                lambda: measure.tank_conductance(WIDE, ONES, with_nan(VOLTS)),
    "tank unsorted":           lambda: measure.tank_conductance(swapped(WIDE), ONES, VOLTS),
    "tank text":               lambda: measure.tank_conductance(WIDE, ONES.astype(str), VOLTS),
    "tank zero voltage":       lambda: measure.tank_conductance(WIDE, ONES, VOLTS * 0),
    "impedance nan":           lambda: measure.tank_conductance_from_impedance(
                                           WIDE, with_nan(VOLTS)),
    "oscillates missing":      lambda: measure.oscillates(None),
    "oscillates empty":        lambda: measure.oscillates([]),
    "oscillates nan":          lambda: measure.oscillates([(5e9, float("nan"))]),
    "oscillates garbled":      lambda: measure.oscillates(["5e9"]),
    "return missing":          lambda: measure.return_loss_min_db(BAND, None, 5.15e9, 5.35e9),
    "return empty":            lambda: measure.return_loss_min_db([], [], 5.15e9, 5.35e9),
    "return truncated":        lambda: measure.return_loss_min_db(BAND, GAMMA[:-1], 5.15e9,
                                                                  5.35e9),
    "return short sweep":      lambda: measure.return_loss_min_db(BAND[:30], GAMMA[:30], 5.15e9,
                                                                  5.35e9),
    "return nan":              lambda: measure.return_loss_min_db(BAND, with_nan(GAMMA), 5.15e9,
                                                                  5.35e9),
    "return unsorted":         lambda: measure.return_loss_min_db(swapped(BAND), GAMMA, 5.15e9,
                                                                  5.35e9),
    "return zero":             lambda: measure.return_loss_min_db(BAND, GAMMA * 0, 5.15e9,
                                                                  5.35e9),
    "cycles missing":          lambda: measure.cycle_amplitudes(TIME, None, 5e9),
    "cycles empty":            lambda: measure.cycle_amplitudes([], [], 5e9),
    "cycles truncated":        lambda: measure.cycle_amplitudes(TIME, WAVE[:-1], 5e9),
    "cycles nan":              lambda: measure.cycle_amplitudes(TIME, with_nan(WAVE), 5e9),
    "cycles unsorted":         lambda: measure.cycle_amplitudes(swapped(TIME), WAVE, 5e9),
    "cycles text":             lambda: measure.cycle_amplitudes(TIME, WAVE.astype(str), 5e9),
    "cycles sparse":           lambda: measure.cycle_amplitudes(TIME[::12], WAVE[::12], 5e9),
    "cycles short":            lambda: measure.cycle_amplitudes(TIME[:150], WAVE[:150], 5e9),
    "settle missing":          lambda: measure.settle_time(None, LEVEL, 0.0),
    "settle empty":            lambda: measure.settle_time([], [], 0.0),
    "settle truncated":        lambda: measure.settle_time(SLOW, LEVEL[:-1], 0.0),
    "settle nan":              lambda: measure.settle_time(SLOW, with_nan(LEVEL), 0.0),
    "settle unsorted":         lambda: measure.settle_time(swapped(SLOW), LEVEL, 0.0),
    "settle zero final":       lambda: measure.settle_time(SLOW, LEVEL * 0, 0.0),
    "settle short record":     lambda: measure.settle_time(SLOW[:200], LEVEL[:200], 0.0),
    "settle growing":          lambda: measure.settle_time(SLOW, np.exp(SLOW / 10e-9), 0.0),
    "windows missing":         lambda: measure.window_peaks(TIME, WAVE, None),
    "windows empty":           lambda: measure.window_peaks(TIME, WAVE, []),
    "windows truncated":       lambda: measure.window_peaks(TIME, WAVE[:-1], [(0, 1e-9)]),
    "windows nan":             lambda: measure.window_peaks(TIME, with_nan(WAVE), [(0, 1e-9)]),
    "windows unsorted":        lambda: measure.window_peaks(swapped(TIME), WAVE, [(0, 1e-9)]),
    "windows outside":         lambda: measure.window_peaks(TIME, WAVE, [(1e-9, 9e-9)]),
    "windows reversed":        lambda: measure.window_peaks(TIME, WAVE, [(2e-9, 1e-9)]),
    "windows garbled":         lambda: measure.window_peaks(TIME, WAVE, [1e-9]),
    "notch missing":           lambda: measure.notch_centre(None, PEAK),
    "notch truncated":         lambda: measure.notch_centre(GRID, PEAK[:-1]),
    "notch nan":               lambda: measure.notch_centre(GRID, with_nan(1 / PEAK, 430)),
    "notch unsorted":          lambda: measure.notch_centre(swapped(GRID), 1 / PEAK),
    "notch text":              lambda: measure.notch_centre(GRID.astype(str), 1 / PEAK),
    "notch negative":          lambda: measure.notch_centre(GRID, -1 / PEAK),
    "bands missing":           lambda: measure.lowest_in_bands(GRID, PEAK, None),
    "bands empty":             lambda: measure.lowest_in_bands(GRID, PEAK, []),
    "bands garbled":           lambda: measure.lowest_in_bands(GRID, PEAK, [5e9]),
    "bands outside":           lambda: measure.lowest_in_bands(GRID, PEAK, [(4e9, 5e9)]),
    "bands reversed":          lambda: measure.lowest_in_bands(GRID, PEAK, [(5.5e9, 5e9)]),
    "bands nan":               lambda: measure.lowest_in_bands(GRID, with_nan(PEAK), [(4.7e9, 5e9)]),
    "bands zero":              lambda: measure.lowest_in_bands(GRID, PEAK * 0, [(4.7e9, 5e9)]),
    "rejection truncated":     lambda: measure.rejection_db(GRID, PEAK[:-1], 5.1e9, 5.12e9,
                                                            [(4.7e9, 5e9)]),
    "rejection unsorted":      lambda: measure.rejection_db(swapped(GRID), PEAK, 5.1e9, 5.12e9,
                                                            [(4.7e9, 5e9)]),
    "rejection nan":           lambda: measure.rejection_db(GRID, with_nan(PEAK), 5.1e9, 5.12e9,
                                                            [(4.7e9, 5e9)]),
    "rejection zero":          lambda: measure.rejection_db(GRID, PEAK * 0, 5.1e9, 5.12e9,
                                                            [(4.7e9, 5e9)]),
    "rejection outside":       lambda: measure.rejection_db(GRID, PEAK, 5.99e9, 6.01e9,
                                                            [(4.7e9, 5e9)]),
    "impedance missing":       lambda: measure.pad_impedance(None, 1.0),
    "impedance empty":         lambda: measure.pad_impedance([], 1.0),
    "impedance nan":           lambda: measure.pad_impedance(with_nan(VOLTS), 1.0),
    "impedance text":          lambda: measure.pad_impedance(["0.5"], 1.0),
    "impedance open":          lambda: measure.pad_impedance([0.5, 1.0], 1.0),
    "impedance zero emf":      lambda: measure.pad_impedance([0.5], 0.0),
    "resistance missing":      lambda: measure.lowest_resistance(WIDE, None, 1e9, 20e9),
    "resistance truncated":    lambda: measure.lowest_resistance(WIDE, VOLTS[:-1], 1e9, 20e9),
    "resistance short sweep":  lambda: measure.lowest_resistance(WIDE[:-300], VOLTS[:-300], 1e9, 20e9),
    "resistance nan":          lambda: measure.lowest_resistance(WIDE, with_nan(VOLTS), 1e9, 20e9),
    "resistance unsorted":     lambda: measure.lowest_resistance(swapped(WIDE), VOLTS, 1e9, 20e9),
    "lowest missing":          lambda: measure.lowest(None),
    "lowest empty":            lambda: measure.lowest({}),
    "lowest nan":              lambda: measure.lowest({"tt": 1.0, "slow": float("nan")}),
    "lowest text":             lambda: measure.lowest({"tt": "1.0"}),
    "highest empty":           lambda: measure.highest({}),
    "highest nan":             lambda: measure.highest({"tt": float("nan"), "slow": 1.0}),
    "highest list":            lambda: measure.highest([1.0, 2.0]),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_input_raises(case):
    with pytest.raises(MeasurementError):
        GARBLED[case]()


# ------------------------------------------------------------------------------
# Tables from ngspice
# ------------------------------------------------------------------------------
TABLES = {
    "empty":       "",
    "header only": " frequency  vr  vi\n",
    "truncated":   " frequency  vr  vi\n 5.0e9  1.0  0.5\n 5.1e9  1.1\n",
    "cut number":  " frequency  vr  vi\n 5.0e9  1.0  0.5\n 5.1e9  1.1  0.5e-\n",
    "garbled":     " frequency  vr  vi\n 5.0e9  1.0  0.5\n ** overflow ** \n",
}


@pytest.mark.parametrize("case", list(TABLES))
def test_garbled_table_raises(tmp_path, case):
    path = tmp_path / "table.txt"
    path.write_text(TABLES[case])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "absent.txt")


def test_table_with_nan_gives_no_figure(tmp_path):
    rows = [" frequency  vr  vi"]
    rows += [f" {point:.10e}  {value:.10e}  0.0" for point, value in zip(GRID, PEAK)]
    rows[400] = f" {GRID[399]:.10e}  nan  0.0"
    path = tmp_path / "table.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        ngspice.read_table(path)
