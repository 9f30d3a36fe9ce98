# ------------------------------------------------------------------------------
# test_model.py  Model fits, stimulus, judge and the compiled model
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bucina import extraction, measure, model, model_runs, ngspice, tones
from bucina.measure import MeasurementError
from conftest import CASES

CENTRE = 5.25e9


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------
def test_top_level_values_are_read():
    values = extraction.top_level()
    assert values["lg"] == pytest.approx(3.76e-9)
    assert values["ls"] == pytest.approx(2.04e-9)
    assert values["l1"] == pytest.approx(2e-9)
    assert values["wire"] == pytest.approx(20e-15)


def test_top_level_without_a_coil_fails():
    text = extraction.TOP_LEVEL.read_text().replace("xsourcecoil", "xsourceresistor")
    with pytest.raises(MeasurementError, match="xsourcecoil"):
        extraction.top_level(text)


@pytest.mark.parametrize("text, value", [("3.76n", 3.76e-9), ("20f", 20e-15), ("1meg", 1e6),
                                         ("2k", 2e3), ("1.5e-3", 1.5e-3), ("10pF", 10e-12)])
def test_spice_numbers(text, value):
    assert ngspice.spice_number(text) == pytest.approx(value)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_series_rc_recovers_its_values():
    frequency = np.linspace(5.1e9, 5.4e9, 7)
    impedance = 43.0 + 1 / (1j * 2 * np.pi * frequency * 160e-15)
    resistance, capacitance = extraction.series_rc(frequency, impedance)
    assert resistance == pytest.approx(43.0)
    assert capacitance == pytest.approx(160e-15)


def test_node_admittance_recovers_its_values():
    frequency = np.linspace(5.1e9, 5.4e9, 7)
    omega = 2 * np.pi * frequency
    admittance = 180e-6 + 1j * omega * 105e-15 / (1 + 1j * omega * 105e-15 * 20.0)
    found = extraction.node_admittance(frequency, admittance)
    assert found["gp"] == pytest.approx(180e-6, rel=0.01)
    assert found["cp"] == pytest.approx(105e-15, rel=0.01)
    assert found["rp"] == pytest.approx(20.0, rel=0.05)
    assert found["misfit"] < 1e-3


def test_series_branch_of_a_bank_bit():
    omega = 2 * math.pi * CENTRE
    admittance = 1 / (14.0 + 1 / (1j * omega * 142e-15))
    resistance, capacitance = extraction.series_branch(admittance)
    assert resistance == pytest.approx(14.0)
    assert capacitance == pytest.approx(142e-15)


def test_root_fit_of_a_pair_against_tail_current():
    current = np.linspace(1.2e-3, 5.6e-3, 32)
    conductance = 0.041 * np.sqrt(current) + 1.98 * current - 10.5 * current ** 1.5
    coefficients, misfit = extraction.root_fit(current, conductance)
    assert coefficients == pytest.approx((0.041, 1.98, -10.5), rel=1e-6)
    assert misfit < 1e-9


def tail_currents(fixed, weights, compression):
    linear = np.array([fixed + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
                       for code in range(32)])
    return linear / (1 + compression * linear)


def test_tail_fit_recovers_legs_and_compression():
    weights = [0.162e-3, 0.324e-3, 0.648e-3, 1.296e-3, 2.592e-3]
    fixed, found, compression, misfit = extraction.tail_fit(tail_currents(1.4e-3, weights, 18.0))
    assert fixed == pytest.approx(1.4e-3, rel=1e-4)
    assert found == pytest.approx(weights, rel=1e-4)
    assert compression == pytest.approx(18.0, rel=1e-3)
    assert misfit < 1e-6


def test_tail_fit_of_a_plain_sum_has_no_compression():
    weights = [0.15e-3, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3]
    fixed, found, compression, misfit = extraction.tail_fit(tail_currents(1.2e-3, weights, 0.0))
    assert abs(compression) < 1e-3
    assert found == pytest.approx(weights, rel=1e-4)


def test_tail_fit_needs_every_code():
    currents = tail_currents(1.2e-3, [0.15e-3, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3], 5.0)
    with pytest.raises(MeasurementError, match="every code"):
        extraction.tail_fit(currents[:31])


def test_tail_fit_of_garbled_currents_fails():
    currents = tail_currents(1.2e-3, [0.15e-3, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3], 5.0)
    currents[9] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        extraction.tail_fit(currents)
    with pytest.raises(MeasurementError, match="positive"):
        extraction.tail_fit(-tail_currents(1.2e-3, [0.15e-3, 0.3e-3, 0.6e-3, 1.2e-3, 2.4e-3], 5.0))


def test_tail_fit_of_a_dead_bit_fails():
    currents = tail_currents(1.2e-3, [0.15e-3, 0.0, 0.6e-3, 1.2e-3, 2.4e-3], 5.0)
    with pytest.raises(MeasurementError, match="adds no current"):
        extraction.tail_fit(currents)


def pair_curve(conductance, limit, cubic):
    voltage = np.round(np.arange(-0.8, 0.8001, 0.01), 10)
    return voltage, -limit * np.tanh(conductance * voltage / limit) + cubic * voltage ** 3


def test_pair_fit_of_a_pure_tanh_leaves_no_cubic():
    voltage, current = pair_curve(6e-3, 1.7e-3, 0.0)
    found = extraction.pair_fit(voltage, current)
    assert found["g"] == pytest.approx(6e-3, rel=1e-4)
    assert found["a"] == pytest.approx(1.7e-3, rel=1e-4)
    assert abs(found["g3"]) < 1e-3 * (6e-3) ** 3 / (3 * 1.7e-3 ** 2)


def test_pair_fit_finds_only_the_residual_cubic():
    voltage, current = pair_curve(6e-3, 1.7e-3, 2.5e-3)
    found = extraction.pair_fit(voltage, current)
    assert found["a"] == pytest.approx(1.7e-3, rel=1e-3)
    assert found["g3"] == pytest.approx(2.5e-3, rel=1e-2)


def test_pair_that_adds_current_is_not_a_negative_conductance():
    voltage, current = pair_curve(6e-3, 1.7e-3, 0.0)
    with pytest.raises(MeasurementError, match="negative conductance"):
        extraction.pair_fit(voltage, -current)


def test_pair_sweep_too_short_for_the_fit_fails():
    voltage, current = pair_curve(6e-3, 1.7e-3, 0.0)
    inside = np.abs(voltage) <= 0.2
    with pytest.raises(MeasurementError, match="does not cover"):
        extraction.pair_fit(voltage[inside], current[inside])


def test_clip_compression_follows_the_tanh_series():
    drives = np.array([1e-3, 0.05])
    found = extraction.clip_compression(drives, 1.0, 1.0)
    assert found[0] == pytest.approx(1.0, abs=1e-6)
    assert found[1] == pytest.approx(1 - 0.05 ** 2 / 4, rel=1e-5)


def test_lag_time_of_a_first_order_step():
    time = np.linspace(0, 3e-9, 3001)
    current = np.where(time < 0.5e-9, 1e-3, 3e-3 - 2e-3 * np.exp(-(time - 0.5e-9) / 100e-12))
    assert extraction.lag_time(time, current, 0.5e-9) == pytest.approx(100e-12, rel=0.01)


# ------------------------------------------------------------------------------
# Tones, intercept and compression
# ------------------------------------------------------------------------------
def test_tone_amplitudes_on_an_uneven_grid():
    generator = np.random.default_rng(3)
    steps = 3e-12 * (1 + 0.3 * generator.uniform(-1, 1, 120000))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < 300e-9], 300e-9)
    voltage = 0.1 * np.sin(2 * np.pi * 5.244e9 * time) + 0.001 * np.sin(2 * np.pi * 5.240e9 * time)
    found = tones.tone_amplitudes(time, voltage, [5.244e9, 5.240e9, 5.248e9], 50e-9, 300e-9)
    assert found[0] == pytest.approx(0.1, rel=1e-3)
    assert found[1] == pytest.approx(0.001, rel=0.02)
    assert found[2] < 1e-5


def test_tone_off_the_window_grid_fails():
    time = np.linspace(0, 300e-9, 200001)
    voltage = np.sin(2 * np.pi * 5.25e9 * time)
    with pytest.raises(MeasurementError, match="whole number"):
        tones.tone_amplitudes(time, voltage, [5.2501e9], 50e-9, 300e-9)


def test_intercept_of_slope_one_and_slope_three_lines():
    levels = [-50.0, -44.0]
    fundamental = [level + 20 for level in levels]
    third = [3 * level + 20 + 2 * 30 for level in levels]
    iip3, slope, fundamental_slope = measure.line_intercept(levels, fundamental, third)
    assert iip3 == pytest.approx(-30.0)
    assert slope == pytest.approx(3.0)
    assert fundamental_slope == pytest.approx(1.0)


def test_intercept_needs_two_levels():
    with pytest.raises(MeasurementError):
        measure.line_intercept([-50.0, -50.0], [-30.0, -30.0], [-90.0, -90.0])


def test_compression_point_between_levels():
    levels = np.arange(-40.0, -19.0, 2.0)
    gains = 20.0 - np.maximum(0.0, levels + 30.0) * 0.25
    assert tones.compression_point(levels, gains) == pytest.approx(-26.0)


def test_compression_point_outside_the_sweep_fails():
    levels = np.arange(-40.0, -19.0, 2.0)
    with pytest.raises(MeasurementError, match="falls only"):
        tones.compression_point(levels, np.full(levels.size, 20.0))


def test_two_tone_grid_holds_whole_beats():
    lower, upper, beat = tones.two_tone_grid(5.2431e9)
    assert upper - lower == pytest.approx(4e6)
    assert (lower * beat) == pytest.approx(round(lower * beat))
    assert abs((lower + upper) / 2 - 5.2431e9) <= 2e6


# ------------------------------------------------------------------------------
# Stimulus of the sequencer run
# ------------------------------------------------------------------------------
def test_replay_redraws_a_ringing_edge_as_one_ramp():
    time = np.linspace(0, 2e-9, 2001)
    voltage = np.where(time < 1e-9, 0.02 * np.sin(1e11 * time), 1.2 + 0.03 * np.sin(1e11 * time))
    points = model.replay(time, voltage, 1.2)
    assert [value for _, value in points] == [0.0, 0.0, 1.2, 1.2]
    assert points[2][0] - points[1][0] == pytest.approx(model.CODE_EDGE)
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(1e-9, abs=2e-12)


def test_replay_keeps_a_short_glitch():
    time = np.linspace(0, 2e-9, 4001)
    voltage = np.where((time > 1e-9) & (time < 1.06e-9), 1.2, 0.0)
    points = model.replay(time, voltage, 1.2)
    values = [value for _, value in points]
    assert values.count(1.2) == 2
    assert max(t for t, value in points if value == 1.2) < 1.07e-9


def test_smooth_source_is_flat_after_its_last_point():
    line = model.smooth_source("code", "a", "0", [(0.0, 0.0), (1e-9, 1.2)])
    assert line.startswith("bcode a 0 v = pwl(time, ")
    assert line.endswith("1.000000001000e+00, 1.200000000e+00)")


def channels():
    return [model.Channel(5170, 17, 7, 5.170e9, 27.0), model.Channel(5250, 14, 7, 5.245e9, 28.6),
            model.Channel(5330, 11, 6, 5.324e9, 28.5)]


def test_schedule_repeats_with_its_seed():
    first, second = model.schedule(channels(), 13), model.schedule(channels(), 13)
    assert first == second
    assert model.schedule(channels(), 13, seed=1) != first


def test_schedule_stays_two_codes_under_onset_and_in_order():
    plan = model.schedule(channels(), 9)
    assert max(code for _, code in plan.qtrim) <= 9 - 2
    for changes in (plan.enable, plan.qtrim, plan.bankin):
        times = [time for time, _ in changes]
        assert times == sorted(times)
    assert plan.kick_start < plan.kick_stop < plan.stop
    assert len(plan.wakes) == 3


def idle_plan():
    plan = model.Schedule(stop=400e-9, kick_start=100e-9, kick_stop=250e-9, idle_frequency=CENTRE)
    time = np.arange(0, 400e-9, 5e-12)
    return plan, time


def test_judge_passes_a_quiet_record():
    plan, time = idle_plan()
    failures, largest = model.judge(plan, {}, time, 0.5e-3 * np.sin(2 * np.pi * CENTRE * time), 1.2)
    assert failures == []
    assert largest == pytest.approx(0.5e-3, rel=0.01)


def test_judge_counts_a_ringing_window():
    plan, time = idle_plan()
    burst = np.where((time > 190e-9) & (time < 200e-9), 2e-3, 0.1e-3)
    failures, _ = model.judge(plan, {}, time, burst * np.sin(2 * np.pi * CENTRE * time), 1.2)
    assert len(failures) == 1
    assert "idle window from 180 ns" in failures[0]


# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model_runs.compile_model(tmp_path_factory.mktemp("osdi"))


def test_input_is_the_coils_in_series_with_cgs_and_its_real_part(osdi, tmp_path):
    values = {"lg": 3.76e-9, "ls": 2.04e-9, "cgs": 160e-15, "rin": 43.0}
    text = (CASES / "model_input.spice").read_text()
    for name, value in {**values, "osdi": osdi}.items():
        text = text.replace(f"${name}", str(value))
    ngspice.run(text, tmp_path, "model_input")
    table = ngspice.read_table(tmp_path / "model_input.txt")
    omega = 2 * np.pi * table["frequency"]
    coils = (values["lg"] + values["ls"]) * 2 * np.pi * 5.25e9 / 10
    expected = 1j * omega * (values["lg"] + values["ls"]) + coils + values["rin"] + 1 / (1j * omega * values["cgs"])
    found = table["vr"] + 1j * table["vi"]
    assert np.max(np.abs(found / expected - 1)) < 1e-3


def test_model_two_codes_past_onset_grows(osdi, tmp_path):
    # Model defaults rounded from the typical corner, whose onset at bank 14 is code 13
    grown = model.control_run(tmp_path, osdi, {}, 27.0, 1.2, 14, 15, 5.245e9)
    assert grown > 10e-3


def test_model_under_onset_stays_quiet(osdi, tmp_path):
    quiet = model.control_run(tmp_path, osdi, {}, 27.0, 1.2, 14, 7, 5.245e9)
    assert quiet < 1e-3
