import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pemlin.measure import (
    MeasureError,
    corner_frequencies,
    fundamental_vpp,
    gain_db_at,
    phase_margin_deg,
    recovery_ms,
    ripple_mv,
    settle_ms,
    sinad_db,
    thd_db,
    worst,
)

SEED = 7


def uneven_time(stop, points, seed=SEED):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def distorted_sine(time, f0, second=0.005, third=0.01):
    phase = 2 * math.pi * f0 * time
    return 0.5 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.0))


def high_low_pass(freq, gain=100, high_pass=0.3, low_pass=4000):
    s = 1j * freq
    return gain * (s / high_pass) / (1 + s / high_pass) / (1 + s / low_pass)


def two_pole_margin(dc_gain, p1, p2):
    """Exact unity crossing and phase margin of dc_gain / ((1 + s/p1)(1 + s/p2))."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))


# THD

def test_thd_known_harmonics_on_uneven_grid():
    time = uneven_time(1.9, 3000)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert thd_db(time, distorted_sine(time, 5), 5) == pytest.approx(expected, abs=0.05)


def test_fundamental_amplitude_on_uneven_grid():
    time = uneven_time(1.9, 3000)
    assert fundamental_vpp(time, distorted_sine(time, 5), 5) == pytest.approx(1.0, abs=0.002)
    assert fundamental_vpp(time, 0.3 * distorted_sine(time, 5), 5) == pytest.approx(0.3, abs=0.001)


def test_fundamental_amplitude_fails_on_short_record():
    time = uneven_time(1.5, 3000)
    with pytest.raises(MeasureError):
        fundamental_vpp(time, distorted_sine(time, 5), 5)


def test_thd_ignores_record_before_settle_and_after_window():
    time = uneven_time(2.5, 4000)
    clean = distorted_sine(time, 5)
    garbled = clean + np.where(time < 0.95, 0.8 * np.exp(-time / 0.1), 0.0)
    garbled = garbled + np.where(time > 1.85, 0.3 * np.sin(2 * math.pi * 15 * time), 0.0)
    assert thd_db(time, garbled, 5) == pytest.approx(thd_db(time, clean, 5), abs=1e-6)


def test_thd_uses_exactly_the_periods_asked():
    # Third harmonic only in the fifth period after settling, so four periods see none of it.
    time = np.linspace(0, 2.2, 40001)
    pure = distorted_sine(time, 5, second=0.01, third=0)
    burst = np.where((time >= 1.8) & (time < 2.0), 0.05 * np.sin(2 * math.pi * 15 * time), 0.0)
    four = thd_db(time, pure + burst, 5, periods=4)
    five = thd_db(time, pure + burst, 5, periods=5)
    assert four == pytest.approx(-40, abs=0.05)
    assert five > four + 3


def test_thd_settle_moves_the_window():
    time = np.linspace(0, 1.3, 20001)
    early = np.where(time < 0.5, distorted_sine(time, 5, second=0, third=0.1), distorted_sine(time, 5))
    assert thd_db(time, early, 5, settle=0.1) > thd_db(time, early, 5, settle=0.5) + 10


def test_thd_harmonic_list():
    time = np.linspace(0, 1.9, 20001)
    v = distorted_sine(time, 5)
    assert thd_db(time, v, 5, harmonics=[3]) == pytest.approx(-40, abs=0.05)
    assert thd_db(time, v, 5, harmonics=[2]) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_thd_fails_on_short_record():
    time = np.linspace(0, 1.7, 5001)
    with pytest.raises(MeasureError, match="window"):
        thd_db(time, distorted_sine(time, 5), 5)


def test_thd_fails_without_fundamental():
    time = np.linspace(0, 1.9, 5001)
    with pytest.raises(MeasureError, match="no component"):
        thd_db(time, np.zeros_like(time), 5)


# SINAD

def test_sinad_of_sine_in_white_noise():
    time = np.arange(0, 3.0, 50e-6)
    sigma = 0.01
    noise = np.random.default_rng(SEED).normal(0, sigma, time.size)
    v = 0.6 + 0.25 * np.sin(2 * math.pi * 10 * time) + noise
    expected = 10 * math.log10(0.25 ** 2 / 2 / sigma ** 2)
    assert sinad_db(time, v, 10, 1, 2) == pytest.approx(expected, abs=0.2)


def test_sinad_of_harmonics_on_uneven_grid():
    time = uneven_time(2.2, 6000)
    expected = -10 * math.log10(0.005 ** 2 + 0.01 ** 2)
    assert sinad_db(time, 0.6 + distorted_sine(time, 10), 10, 1, 2) == pytest.approx(expected, abs=0.05)


def test_sinad_fails_on_partial_period():
    time = np.linspace(0, 2.2, 5001)
    v = distorted_sine(time, 10)
    assert sinad_db(time, v, 10, 1, 1.5) == pytest.approx(sinad_db(time, v, 10, 1, 2), abs=0.05)
    with pytest.raises(MeasureError, match="periods"):
        sinad_db(time, v, 10, 1, 1.55)
    with pytest.raises(MeasureError, match="periods"):
        sinad_db(time, v, 10, 1, 2 + 1e-4)


def test_sinad_fails_outside_record():
    time = np.linspace(0, 1.5, 5001)
    with pytest.raises(MeasureError, match="window"):
        sinad_db(time, distorted_sine(time, 10), 10, 1, 2)


# Frequency response

def test_gain_at_interpolates_in_log_frequency():
    freq = np.array([1.0, 100.0])
    h = np.array([1.0, 100.0])
    assert gain_db_at(freq, h, 10) == pytest.approx(20)
    freq = np.logspace(-2, 4, 61)
    assert gain_db_at(freq, high_low_pass(freq), 10) == pytest.approx(40, abs=0.01)


def test_gain_at_outside_sweep_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="outside"):
        gain_db_at(freq, high_low_pass(freq), 0.5)


def test_corners_of_high_pass_times_low_pass():
    freq = np.logspace(-6, 6, 121)
    corners = corner_frequencies(freq, high_low_pass(freq))
    assert corners.gain_db == pytest.approx(40, abs=0.01)
    assert corners.low_hz == pytest.approx(0.3, rel=0.01)
    assert corners.high_hz == pytest.approx(4000, rel=0.01)


def test_corners_do_not_depend_on_sign_or_split():
    freq = np.logspace(-6, 6, 121)
    plain = corner_frequencies(freq, high_low_pass(freq))
    inverted = corner_frequencies(freq, -high_low_pass(freq))
    assert inverted == pytest.approx(plain)


def test_corners_take_the_crossing_nearest_the_reference():
    # The response rises again far below the high-pass corner, so a search from the sweep's end would stop there.
    freq = np.logspace(-6, 6, 241)
    s = 1j * freq
    h = high_low_pass(freq) + 100 / (1 + s / 1e-4)
    assert gain_db_at(freq, h, 1e-6) == pytest.approx(40, abs=0.1)
    corners = corner_frequencies(freq, h)
    assert corners.low_hz == pytest.approx(0.3, rel=0.01)


def test_corners_with_other_reference():
    # Corners two decades apart interact, so the half-power points are solved from the exact response.
    def response(f):
        return abs(high_low_pass(np.array([f]), high_pass=2, low_pass=300)[0])

    half = response(30) / math.sqrt(2)
    low = brentq(lambda f: response(f) - half, 0.1, 30)
    high = brentq(lambda f: response(f) - half, 30, 1e4)
    assert low < 2 < 300 < high

    freq = np.logspace(-6, 6, 121)
    corners = corner_frequencies(freq, high_low_pass(freq, high_pass=2, low_pass=300), f_ref=30)
    assert corners.gain_db == pytest.approx(20 * math.log10(response(30)), abs=0.01)
    assert corners.low_hz == pytest.approx(low, rel=0.01)
    assert corners.high_hz == pytest.approx(high, rel=0.01)


def test_corners_fail_without_lower_edge():
    freq = np.logspace(-6, 6, 121)
    h = 100 / (1 + 1j * freq / 4000)
    with pytest.raises(MeasureError, match="below"):
        corner_frequencies(freq, h)


def test_corners_fail_without_upper_edge():
    freq = np.logspace(-6, 3, 91)
    with pytest.raises(MeasureError, match="above"):
        corner_frequencies(freq, high_low_pass(freq))


# Phase margin

def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 8, 161)
    s = 1j * freq
    crossing, expected = two_pole_margin(1000, 10, 1e4)
    assert 1e3 < crossing < 1e5
    assert phase_margin_deg(freq, 1000 / ((1 + s / 10) * (1 + s / 1e4))) == pytest.approx(expected, abs=0.5)


def test_phase_margin_past_minus_180():
    # Three equal poles cross unity at 9.95 times the pole, past -180 degrees.
    freq = np.logspace(0, 6, 121)
    s = 1j * freq
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    assert expected < 0
    assert phase_margin_deg(freq, 1000 / (1 + s / 100) ** 3) == pytest.approx(expected, abs=0.5)


def test_phase_margin_with_open_loop_right_half_plane_poles():
    # Three right-half-plane poles lift the phase to +269 degrees at the crossing, which is -91.
    freq = np.logspace(-2, 7, 361)

    def loop(f):
        s = 1j * f
        return 1e9 / ((1 - s / 1) * (1 - s / 10) * (1 - s / 100))

    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e6)
    rising = math.degrees(np.angle(loop(crossing))) % 360
    assert rising > 180
    assert phase_margin_deg(freq, loop(freq)) == pytest.approx(rising - 180, abs=0.5)


def test_phase_margin_takes_first_crossing():
    freq = np.logspace(0, 8, 321)
    s = 1j * freq
    t = 1000 / ((1 + s / 10) * (1 + s / 1e4))
    dip = np.where((freq > 3e3) & (freq < 6e3), 0.01, 1.0)
    _, expected = two_pole_margin(1000, 10, 1e4)
    first = phase_margin_deg(freq, t * dip)
    assert first == pytest.approx(180 + math.degrees(np.angle(t[np.flatnonzero(freq > 3e3)[0] - 1])), abs=1)
    assert first > expected + 10


def test_phase_margin_rejects_wrong_sign():
    freq = np.logspace(0, 8, 161)
    s = 1j * freq
    with pytest.raises(MeasureError, match="sign"):
        phase_margin_deg(freq, -1000 / ((1 + s / 10) * (1 + s / 1e4)))


def test_phase_margin_fails_below_unity_or_without_crossing():
    freq = np.logspace(0, 8, 161)
    s = 1j * freq
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin_deg(freq, 0.5 / (1 + s / 10))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin_deg(freq, 1e9 / (1 + s / 10))


# Start-up

def powerup(tau_p, tau_n, stop=0.12):
    time = np.unique(np.concatenate((np.linspace(0, 2e-3, 401), np.linspace(2e-3, stop, 2001))))
    supply = 1.62 * np.clip(time / 1e-3, 0, 1)
    return time, supply, 0.6 * (1 - np.exp(-time / tau_p)), 0.6 * (1 - np.exp(-time / tau_n))


def test_settle_of_exponentials_in_both_orders():
    expected = 1e3 * (6e-3 * math.log(12) - 0.9e-3)
    time, supply, fast, slow = powerup(4e-3, 6e-3)
    assert settle_ms(time, supply, [fast, slow], 0.6, vdd_final=1.62) == pytest.approx(expected, rel=1e-3)
    assert settle_ms(time, supply, [slow, fast], 0.6, vdd_final=1.62) == pytest.approx(expected, rel=1e-3)


def test_settle_window_and_supply_threshold():
    time, supply, fast, slow = powerup(4e-3, 6e-3)
    wide = 1e3 * (6e-3 * math.log(6) - 0.9e-3)
    assert settle_ms(time, supply, [slow], 0.6, 0.1, vdd_final=1.62) == pytest.approx(wide, rel=1e-3)
    # Against 1.7 V the ramp to 1.62 V reaches 90 % at 1.53 / 1.62 ms.
    assert settle_ms(time, supply, [slow], 0.6, vdd_final=1.7) == pytest.approx(
        1e3 * (6e-3 * math.log(12) - 1.53e-3 / 1.62), rel=1e-3)


def test_settle_counts_a_late_excursion():
    time, supply, fast, slow = powerup(4e-3, 6e-3)
    kicked = slow + np.where((time > 0.05) & (time < 0.06), 0.1, 0.0)
    assert settle_ms(time, supply, [fast, kicked], 0.6, vdd_final=1.62) == pytest.approx(60 - 0.9, abs=0.1)


def test_settle_fails_when_never_settled():
    time, supply, fast, slow = powerup(4e-3, 60e-3)
    with pytest.raises(MeasureError, match="not within"):
        settle_ms(time, supply, [fast, slow], 0.6, vdd_final=1.62)


def test_settle_fails_on_short_record_or_low_supply():
    time, supply, fast, slow = powerup(4e-3, 6e-3, stop=0.08)
    with pytest.raises(MeasureError, match="record ends"):
        settle_ms(time, supply, [fast, slow], 0.6, vdd_final=1.62)
    time, supply, fast, slow = powerup(4e-3, 6e-3)
    with pytest.raises(MeasureError, match="supply"):
        settle_ms(time, supply * 0.8, [fast, slow], 0.6, vdd_final=1.62)


# Common-mode recovery

def kicked_outputs(tau_p, tau_n, release=6e-3, stop=30e-3, lift=0.2):
    time = np.linspace(0, stop, 30001)
    after = np.clip(time - release, 0, None)
    kick = lambda tau: 0.6 + np.where(time < release, lift * time / release, lift * np.exp(-after / tau))  # noqa: E731
    return time, kick(tau_p), kick(tau_n)


def test_recovery_of_exponentials_in_both_orders():
    # lift * exp(-t / tau) = window at t = tau ln(lift / window)
    expected = 1e3 * 2e-4 * math.log(0.2 / 0.01)
    time, fast, slow = kicked_outputs(1e-4, 2e-4)
    assert recovery_ms(time, [fast, slow], 0.6, 0.01, release=6e-3, stop=30e-3) == pytest.approx(expected, rel=1e-3)
    assert recovery_ms(time, [slow, fast], 0.6, 0.01, release=6e-3, stop=30e-3) == pytest.approx(expected, rel=1e-3)
    assert recovery_ms(time, [slow], 0.6, 0.02, release=6e-3, stop=30e-3) == pytest.approx(
        1e3 * 2e-4 * math.log(10), rel=1e-3)


def test_recovery_below_the_window_is_seen():
    time, fast, slow = kicked_outputs(1e-4, 2e-4)
    low = 1.2 - slow
    assert recovery_ms(time, [fast, low], 0.6, 0.01, release=6e-3, stop=30e-3) == pytest.approx(
        1e3 * 2e-4 * math.log(20), rel=1e-3)


def test_recovery_of_ringing_ends_late_or_fails():
    time, fast, slow = kicked_outputs(1e-4, 2e-4)
    ringing = fast + 0.02 * np.sin(2 * math.pi * 2e3 * time)
    # The record ends on a zero of the ringing, so the last entry is its last half period.
    assert recovery_ms(time, [ringing, slow], 0.6, 0.01, release=6e-3, stop=30e-3) > 23.5
    shifted = fast + 0.02 * np.cos(2 * math.pi * 2e3 * time)
    with pytest.raises(MeasureError, match="not within"):
        recovery_ms(time, [shifted, slow], 0.6, 0.01, release=6e-3, stop=30e-3)
    assert ripple_mv(time, (ringing + slow) / 2, 25e-3, 30e-3) == pytest.approx(20.0, rel=1e-2)


def test_recovery_rejects_a_window_outside_the_record():
    time, fast, slow = kicked_outputs(1e-4, 2e-4)
    with pytest.raises(MeasureError, match="within the record"):
        recovery_ms(time, [fast], 0.6, 0.01, release=6e-3, stop=40e-3)
    with pytest.raises(MeasureError, match="within the record"):
        recovery_ms(time, [fast], 0.6, 0.01, release=31e-3, stop=30e-3)


def test_ripple_of_a_known_sine():
    time = np.linspace(0, 30e-3, 30001)
    common = 0.6 + 0.5e-3 * np.sin(2 * math.pi * 1e3 * time)
    assert ripple_mv(time, common, 25e-3, 30e-3) == pytest.approx(1.0, rel=1e-3)
    assert ripple_mv(time, np.full_like(time, 0.6), 25e-3, 30e-3) == 0.0


def test_ripple_fails_on_a_short_or_garbled_window():
    time = np.linspace(0, 30e-3, 31)
    with pytest.raises(MeasureError, match="only"):
        ripple_mv(time, np.zeros_like(time), 29.5e-3, 30e-3)
    with pytest.raises(MeasureError, match="nan"):
        ripple_mv(time, np.full_like(time, np.nan), 0, 30e-3)


# Worst

def test_worst_in_both_orders():
    assert worst([3.0, -2.0]) == -2.0
    assert worst([-2.0, 3.0]) == -2.0
    assert worst([3.0, -2.0], "max") == 3.0
    assert worst([-2.0, 3.0], "max") == 3.0


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "median")


# Garbled input

GOOD_TIME = np.linspace(0, 1.9, 2001)
GOOD_SIGNAL = distorted_sine(GOOD_TIME, 5)
GOOD_FREQ = np.logspace(-6, 6, 121)
GOOD_RESPONSE = high_low_pass(GOOD_FREQ)


def with_value(values, index, value):
    values = np.array(values)
    values[index] = value
    return values


GARBLED = [
    ("nan in signal", lambda: thd_db(GOOD_TIME, with_value(GOOD_SIGNAL, 500, math.nan), 5)),
    ("inf in signal", lambda: sinad_db(GOOD_TIME, with_value(GOOD_SIGNAL, 500, math.inf), 5, 1, 1.8)),
    ("nan in time", lambda: thd_db(with_value(GOOD_TIME, 3, math.nan), GOOD_SIGNAL, 5)),
    ("unsorted time", lambda: thd_db(GOOD_TIME[::-1], GOOD_SIGNAL, 5)),
    ("repeated time", lambda: sinad_db(with_value(GOOD_TIME, 4, GOOD_TIME[3]), GOOD_SIGNAL, 5, 1, 1.8)),
    ("lengths differ", lambda: thd_db(GOOD_TIME, GOOD_SIGNAL[:-1], 5)),
    ("nan frequency", lambda: thd_db(GOOD_TIME, GOOD_SIGNAL, math.nan)),
    ("zero frequency", lambda: thd_db(GOOD_TIME, GOOD_SIGNAL, 0)),
    ("nan in response", lambda: corner_frequencies(GOOD_FREQ, with_value(GOOD_RESPONSE, 60, math.nan))),
    ("unsorted sweep", lambda: corner_frequencies(GOOD_FREQ[::-1], GOOD_RESPONSE[::-1])),
    ("zero in sweep", lambda: gain_db_at(with_value(GOOD_FREQ, 0, 0.0), GOOD_RESPONSE, 10)),
    ("response lengths differ", lambda: gain_db_at(GOOD_FREQ, GOOD_RESPONSE[1:], 10)),
    ("inf in loop gain", lambda: phase_margin_deg(GOOD_FREQ, with_value(GOOD_RESPONSE, 3, math.inf))),
    ("complex time signal", lambda: thd_db(GOOD_TIME, GOOD_SIGNAL + 0j, 5)),
    ("nan final supply", lambda: settle_ms(*powerup(4e-3, 6e-3)[:3], 0.6, vdd_final=math.nan)),
    ("nan in output", lambda: settle_ms(*powerup(4e-3, 6e-3)[:2], [with_value(powerup(4e-3, 6e-3)[3], 9, math.nan)],
                                        0.6, vdd_final=1.62)),
    ("output lengths differ", lambda: settle_ms(*powerup(4e-3, 6e-3)[:2], [np.zeros(5)], 0.6, vdd_final=1.62)),
]


@pytest.mark.parametrize("case", [case for _, case in GARBLED], ids=[name for name, _ in GARBLED])
def test_garbled_input_fails(case):
    with pytest.raises(MeasureError):
        case()
