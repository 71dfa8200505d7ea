"""Figures of chopped records: integration on the simulator's own points, period averages, spectra and steps."""
import math

import numpy as np
import pytest

from pemlin.measure import (
    MeasureError,
    chopped_thd_db,
    fitted_sinad_db,
    level_thd_db,
    period_means,
    period_ripple_mv,
    step_settling,
    tone_fit,
    window_mean,
)

FCHOP = 10e3
PERIOD = 1 / FCHOP
SEED = 11


def crowded_time(stop, period=PERIOD, base_step=2e-6, seed=SEED):
    """Time points crowded at every half-period edge, as a chopped transient gives them."""
    rng = np.random.default_rng(seed)
    base = np.arange(0, stop, base_step)
    points = [base + rng.uniform(0, 0.5 * base_step, base.size), [0.0, stop]]
    for edge in np.arange(0, stop, period / 2):
        points.append(edge + np.geomspace(1e-9, period / 4, 12))
        points.append(edge + np.array([-1e-9, 0.0, 50e-9 - 1e-12, 50e-9]))
    time = np.unique(np.concatenate(points))
    return time[time <= stop]


def triangle(time, amplitude, period=PERIOD):
    """Ripple that ramps up in the first half of each period and down in the second."""
    phase = (time / period) % 1.0
    return amplitude * np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase) / 2


def spikes(time, height, width=50e-9, period=PERIOD):
    """Narrow positive pulses at every half-period edge, resolved by the points of crowded_time."""
    since_edge = np.round(time / 1e-12) * 1e-12 % (period / 2)
    return height * (since_edge < width - 0.5e-12)


# Window mean and period means

def test_window_mean_of_a_ramp_between_points():
    time = crowded_time(3e-3)
    assert window_mean(time, 2.0 * time, 0.4e-3, 2.9e-3) == pytest.approx(2.0 * 1.65e-3, rel=1e-9)


def test_window_mean_weights_crowded_points_by_time():
    time = crowded_time(3e-3)
    # A sample-count average would be pulled by the crowded points at the edges.
    value = np.sin(2 * math.pi * 1e3 * time) + 0.2
    assert window_mean(time, value, 0.0, 3e-3) == pytest.approx(0.2, abs=2e-4)


def test_period_means_remove_ripple_and_keep_level():
    time = crowded_time(2e-3)
    value = 0.15 + triangle(time, 0.05)
    centres, means = period_means(time, value, PERIOD, 0.5e-3, 1.5e-3)
    assert centres.size == 10
    assert centres[0] == pytest.approx(0.55e-3)
    assert means == pytest.approx(np.full(10, 0.15), abs=2e-5)


def test_period_means_need_whole_periods():
    time = crowded_time(2e-3)
    with pytest.raises(MeasureError, match="periods"):
        period_means(time, time, PERIOD, 0.5e-3, 1.55e-3)


def test_window_outside_the_record_fails():
    time = crowded_time(1e-3)
    with pytest.raises(MeasureError, match="not within"):
        window_mean(time, time, 0.5e-3, 1.5e-3)


# Tone amplitude and ratio

def test_tone_fit_amplitude_and_phase():
    time = crowded_time(0.2, base_step=20e-6)
    value = 0.3 * np.cos(2 * math.pi * 10 * time - 0.5) + triangle(time, 0.02)
    component, _, _ = tone_fit(time, value, 10, PERIOD, 0.05, 0.15)
    # The phase counts from the window's start, where the tone's phase is pi - 0.5.
    assert component == pytest.approx(0.3 * np.exp(1j * (math.pi - 0.5)), abs=3e-4)


def test_tone_fit_of_charge_pulses():
    # Narrow current pulses carrying a 10 Hz charge: the component is the charge
    # per second at 10 Hz, which resampling on a coarse grid would miss.
    time = crowded_time(0.2, base_step=20e-6)
    value = spikes(time, 1.0) * (1 + np.sin(2 * math.pi * 10 * time))
    mean_pulse = 50e-9 / (PERIOD / 2)
    component, _, _ = tone_fit(time, value, 10, PERIOD, 0.0, 0.2)
    assert abs(component) == pytest.approx(mean_pulse, rel=0.05)


# Ripple

def test_period_ripple_of_triangle():
    time = crowded_time(2e-3)
    ripples = period_ripple_mv(time, 0.1 + triangle(time, 0.004), PERIOD, 0.5e-3, 1.5e-3)
    assert ripples.size == 10
    assert ripples == pytest.approx(np.full(10, 4.0), rel=1e-2)


def test_period_ripple_picks_the_worst_period():
    time = crowded_time(2e-3)
    value = triangle(time, 0.004) * np.where(time > 1.2e-3, 2.0, 1.0)
    ripples = period_ripple_mv(time, value, PERIOD, 0.5e-3, 1.5e-3)
    assert ripples.max() == pytest.approx(8.0, rel=2e-2)
    assert ripples.min() == pytest.approx(4.0, rel=2e-2)


# SINAD and THD of period averages

def test_fitted_sinad_ignores_ripple_and_keeps_distortion():
    time = crowded_time(0.12, base_step=10e-6)
    source = 0.002 + 0.002 * np.sin(2 * math.pi * 10 * time)
    third = 0.002 * np.sin(2 * math.pi * 30 * time)
    value = 100 * source + third + triangle(time, 0.05) + spikes(time, 0.01)
    expected = 20 * math.log10(0.2 / 0.002)
    assert fitted_sinad_db(time, value, source, 10, PERIOD, 0.01, 0.11) == pytest.approx(expected, abs=0.2)


def test_fitted_sinad_halves_with_twice_the_distortion():
    time = crowded_time(0.12, base_step=10e-6)
    source = 0.002 * np.sin(2 * math.pi * 10 * time)
    tone = 100 * source
    one = fitted_sinad_db(time, tone + 0.002 * np.sin(2 * math.pi * 30 * time), source, 10, PERIOD, 0.01, 0.11)
    two = fitted_sinad_db(time, tone + 0.004 * np.sin(2 * math.pi * 30 * time), source, 10, PERIOD, 0.01, 0.11)
    assert one - two == pytest.approx(20 * math.log10(2), abs=0.1)


def test_fitted_sinad_over_part_of_a_period_sees_a_residual():
    time = crowded_time(0.04, base_step=10e-6)
    source = 0.002 + 0.002 * np.sin(2 * math.pi * 10 * time)
    clean = fitted_sinad_db(time, 100 * source + 1e-6 * np.sin(2 * math.pi * 1e3 * time), source, 10, PERIOD, 0.01, 0.035)
    spoiled = fitted_sinad_db(time, 100 * source + 0.002 * np.sin(2 * math.pi * 170 * time), source, 10, PERIOD, 0.01, 0.035)
    assert clean > 80
    assert spoiled == pytest.approx(20 * math.log10(0.2 / 0.002), abs=1.0)


def test_tone_fit_over_a_quarter_period():
    time = crowded_time(0.04, base_step=10e-6)
    value = 0.3 + 0.2 * np.sin(2 * math.pi * 10 * (time - 0.01) + 0.4) + triangle(time, 0.02)
    tone, dc, residual = tone_fit(time, value, 10, PERIOD, 0.01, 0.035)
    assert abs(tone) == pytest.approx(0.2, rel=2e-3)
    assert dc == pytest.approx(0.3, abs=1e-3)
    assert np.max(np.abs(residual)) < 1e-3


def test_level_thd_of_known_harmonics():
    phase = 2 * math.pi * np.arange(16) / 16
    levels = 0.5 * (np.sin(phase) + 0.004 * np.sin(2 * phase) + 0.003 * np.sin(3 * phase)) + 0.1
    figure, swing = level_thd_db(levels)
    assert figure == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert swing == pytest.approx(1.0, rel=1e-6)


def test_level_thd_needs_enough_phases():
    with pytest.raises(MeasureError, match="cannot hold harmonic"):
        level_thd_db(np.sin(2 * math.pi * np.arange(8) / 8))


def test_chopped_thd_of_known_harmonics():
    time = crowded_time(0.22, base_step=10e-6)
    phase = 2 * math.pi * 5 * time
    value = 0.5 * (np.sin(phase) + 0.004 * np.sin(2 * phase) + 0.003 * np.sin(3 * phase)) + triangle(time, 0.03)
    figure, swing = chopped_thd_db(time, value, 5, PERIOD, 0.01, 1)
    assert figure == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert swing == pytest.approx(1.0, rel=1e-3)


def test_period_means_need_whole_chopper_periods():
    time = crowded_time(0.02, base_step=10e-6)
    with pytest.raises(MeasureError, match="periods of"):
        period_means(time, np.sin(2 * math.pi * 10 * time), PERIOD, 0.01, 0.01 + 10.5 * PERIOD)


# Steps

def first_order_step(time, step_time, step, tau, overshoot=0.0):
    after = np.clip(time - step_time, 0, None)
    ringing = overshoot * np.exp(-after / tau) * np.sin(2 * math.pi * after / (8 * tau))
    return np.where(time < step_time, 0.0, step * (1 - np.exp(-after / tau) + ringing))


def test_step_settling_of_first_order_step():
    time = crowded_time(0.02)
    value = 0.05 + first_order_step(time, 0.005, 0.2, 0.4e-3) + triangle(time, 0.003)
    step, settle_ms, overshoot_pct = step_settling(time, value, PERIOD, 0.005, 0.02, 0.01)
    assert step == pytest.approx(0.2, rel=1e-3)
    # exp(-t/tau) = 1% at 4.6 tau; a period's mean crosses within a period of it
    assert 4.6 * 0.4 - 0.1 <= settle_ms <= 4.6 * 0.4 + 0.1
    assert overshoot_pct == pytest.approx(0.0, abs=0.05)


def test_step_settling_sees_a_falling_step_and_its_overshoot():
    time = crowded_time(0.02)
    value = first_order_step(time, 0.005, -0.2, 0.4e-3, overshoot=2.0)
    step, settle_ms, overshoot_pct = step_settling(time, value, PERIOD, 0.005, 0.02, 0.01)
    assert step == pytest.approx(-0.2, rel=1e-3)
    # The peak of 1 - exp(-x)(1 - 2 sin(pi x / 4)), which period averages round off a little
    x = np.linspace(0, 10, 100001)
    peak_pct = 100 * (np.max(1 - np.exp(-x) * (1 - 2 * np.sin(math.pi * x / 4))) - 1)
    assert overshoot_pct == pytest.approx(peak_pct, abs=1.0)


def test_step_settling_fails_where_the_record_has_not_settled():
    time = crowded_time(0.02)
    value = first_order_step(time, 0.005, 0.2, 5e-3)
    with pytest.raises(MeasureError, match="not settled"):
        step_settling(time, value, PERIOD, 0.005, 0.02, 0.01)
