"""Figures taken from simulated records."""

import math
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A record from which a figure cannot be taken."""


class Corners(NamedTuple):
    gain_db: float
    low_hz: float
    high_hz: float


HALF_POWER_DB = 10 * math.log10(0.5)
WHOLE_PERIOD_TOLERANCE = 1e-6


# Input checks

def _scale(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} must be one-dimensional with at least two points")
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return values


def _signal(values, scale, name, complex_allowed=False):
    values = np.asarray(values)
    if values.ndim != 1 or values.size != scale.size:
        raise MeasureError(f"{name} has {values.size} points, its scale has {scale.size}")
    if np.iscomplexobj(values) and not complex_allowed:
        raise MeasureError(f"{name} must be real")
    values = values.astype(complex if complex_allowed else float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    return values


def _number(value, name, positive=False):
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be a finite{' positive' if positive else ''} number, not {value}")
    return value


def _log_frequency(freq):
    freq = _scale(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for a logarithmic scale")
    return np.log10(freq)


def _interpolate_crossing(x0, y0, x1, y1, level):
    """x where the line through (x0, y0) and (x1, y1) reaches y = level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


# Uniform resampling

def _uniform_record(time, v, start, stop, points):
    if time[0] > start or time[-1] < stop - WHOLE_PERIOD_TOLERANCE * (stop - start):
        raise MeasureError(
            f"record covers {time[0]:g} to {time[-1]:g} s, the window needs {start:g} to {stop:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, v)


def _points_in_window(time, start, stop):
    return int(np.count_nonzero((time >= start) & (time < stop)))


# Distortion

def _whole_periods(time, v, f0, settle, periods, least_per_period):
    """v resampled uniformly over whole periods of f0 after settle, and the period count."""
    time = _scale(time, "time")
    v = _signal(v, time, "signal")
    f0 = _number(f0, "f0", positive=True)
    settle = _number(settle, "settle")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)
    stop = settle + periods / f0
    per_period = max(least_per_period, math.ceil(_points_in_window(time, settle, stop) / periods))
    return _uniform_record(time, v, settle, stop, periods * per_period), periods


def _harmonic_orders(harmonics):
    harmonics = [int(h) for h in harmonics]
    if not harmonics or min(harmonics) < 2:
        raise MeasureError("harmonics must be orders of 2 or more")
    return harmonics


def _thd_of_record(record, cycles, harmonics, missing):
    """THD in dB of a record of whole periods, and its fundamental's power."""
    # Rectangular DFT, bin k*cycles holds harmonic k
    spectrum = np.fft.rfft(record) / record.size
    fundamental = abs(spectrum[cycles]) ** 2
    distortion = sum(abs(spectrum[h * cycles]) ** 2 for h in harmonics)
    if fundamental <= 0:
        raise MeasureError(missing)
    if distortion <= 0:
        raise MeasureError("no harmonic content, THD is not finite")
    return 10 * math.log10(distortion / fundamental), fundamental


def thd_db(time, v, f0, settle=1.0, periods=4, harmonics=range(2, 11)):
    harmonics = _harmonic_orders(harmonics)
    record, periods = _whole_periods(time, v, f0, settle, periods, 64 * max(harmonics))
    figure, _ = _thd_of_record(record, periods, harmonics, f"no component at {f0:g} Hz")
    return figure


def fundamental_vpp(time, v, f0, settle=1.0, periods=4):
    """Peak-to-peak amplitude of the f0 component over whole periods after settling."""
    record, periods = _whole_periods(time, v, f0, settle, periods, 64)
    return float(4 * abs(np.fft.rfft(record)[periods]) / record.size)


def sinad_db(time, v, f0, start, stop):
    time = _scale(time, "time")
    v = _signal(v, time, "signal")
    f0 = _number(f0, "f0", positive=True)
    start = _number(start, "start")
    stop = _number(stop, "stop")

    # Whole periods only
    cycles = (stop - start) * f0
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_PERIOD_TOLERANCE:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {cycles:.9g} periods of {f0:g} Hz")
    cycles = round(cycles)

    points = max(64 * cycles, _points_in_window(time, start, stop))
    record = _uniform_record(time, v, start, stop, points)
    record = record - record.mean()

    # Signal against the rest
    spectrum = np.fft.rfft(record) / record.size
    signal = 2 * abs(spectrum[cycles]) ** 2
    total = np.mean(record ** 2)
    rest = total - signal
    if signal <= 0:
        raise MeasureError(f"no component at {f0:g} Hz")
    if rest <= 0:
        raise MeasureError("no noise or distortion, SINAD is not finite")
    return 10 * math.log10(signal / rest)


# Frequency response

def gain_db_at(freq, h, f):
    freq = np.asarray(freq)
    log_freq = _log_frequency(freq)
    h = _signal(h, log_freq, "response", complex_allowed=True)
    f = _number(f, "frequency", positive=True)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(h == 0):
        raise MeasureError("response is zero at some frequency")
    return float(np.interp(math.log10(f), log_freq, 20 * np.log10(abs(h))))


def corner_frequencies(freq, h, f_ref=10):
    """Gain at f_ref and the half-power frequencies on each side of it."""
    gain_ref = gain_db_at(freq, h, f_ref)
    log_freq = np.log10(np.asarray(freq, dtype=float))
    gain = 20 * np.log10(abs(np.asarray(h)))
    log_ref = math.log10(f_ref)
    level = gain_ref + HALF_POWER_DB

    # Lower edge, nearest below f_ref
    below = log_freq < log_ref
    x = np.append(log_freq[below], log_ref)
    y = np.append(gain[below], gain_ref)
    crossings = np.flatnonzero(y[:-1] <= level)
    if crossings.size == 0:
        raise MeasureError(f"response does not fall 3 dB below {f_ref:g} Hz within the sweep")
    i = crossings[-1]
    low = _interpolate_crossing(x[i], y[i], x[i + 1], y[i + 1], level)

    # Upper edge, nearest above f_ref
    above = log_freq > log_ref
    x = np.insert(log_freq[above], 0, log_ref)
    y = np.insert(gain[above], 0, gain_ref)
    crossings = np.flatnonzero(y[1:] <= level) + 1
    if crossings.size == 0:
        raise MeasureError(f"response does not fall 3 dB above {f_ref:g} Hz within the sweep")
    i = crossings[0]
    high = _interpolate_crossing(x[i - 1], y[i - 1], x[i], y[i], level)

    return Corners(gain_ref, float(10 ** low), float(10 ** high))


def phase_margin_deg(freq, t):
    """Phase margin of loop gain t, which is positive at low frequency for negative feedback."""
    log_freq = _log_frequency(freq)
    t = _signal(t, log_freq, "loop gain", complex_allowed=True)
    if np.any(t == 0):
        raise MeasureError("loop gain is zero at some frequency")
    magnitude_db = 20 * np.log10(abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))

    # Sign convention
    if magnitude_db[0] < 0:
        raise MeasureError(f"loop gain starts below 1 ({magnitude_db[0]:.3g} dB)")
    # A wrong sign starts near 180 degrees, while a dominant pole below the sweep can start near -90.
    if abs(phase[0]) > 120:
        raise MeasureError(f"loop gain phase starts at {phase[0]:.1f} degrees, not near 0; check its sign")

    # First unity crossing going down
    below = np.flatnonzero(magnitude_db < 0)
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1 within the sweep")
    i = below[0]
    log_crossing = _interpolate_crossing(
        log_freq[i - 1], magnitude_db[i - 1], log_freq[i], magnitude_db[i], 0.0)
    crossing_phase = np.interp(log_crossing, log_freq[i - 1:i + 1], phase[i - 1:i + 1])

    # A loop whose open loop has right-half-plane poles, like the common-mode
    # loop broken at its control node, climbs from 0 towards +90 degrees and
    # beyond before it crosses, so the crossing phase counts modulo 360.
    crossing_phase = -((-crossing_phase) % 360.0)
    return float(180 + crossing_phase)


# Start-up

def settle_ms(time, vsup, outs, vcm, window=0.05, *, vdd_final, before=0.1):
    time = _scale(time, "time")
    vsup = _signal(vsup, time, "supply")
    outs = [_signal(out, time, f"output {index}") for index, out in enumerate(outs)]
    vcm = _number(vcm, "vcm")
    window = _number(window, "window", positive=True)
    vdd_final = _number(vdd_final, "vdd_final", positive=True)
    before = _number(before, "before")
    if not outs:
        raise MeasureError("no output to settle")
    if time[-1] < before:
        raise MeasureError(f"record ends at {time[-1]:g} s, before {before:g} s")

    # Supply at 90 percent
    threshold = 0.9 * vdd_final
    above = np.flatnonzero(vsup >= threshold)
    if above.size == 0 or time[above[0]] > before:
        raise MeasureError(f"supply does not reach {threshold:g} V before {before:g} s")
    i = above[0]
    if i == 0:
        supply_on = time[0]
    else:
        supply_on = _interpolate_crossing(time[i - 1], vsup[i - 1], time[i], vsup[i], threshold)

    return 1e3 * (_last_exit(time, outs, vcm, window, supply_on, before) - supply_on)


def _last_exit(time, outs, target, window, start, stop):
    """Time in s at which every output last enters target +- window within [start, stop]."""
    span = (time >= start) & (time <= stop)
    indices = np.flatnonzero(span)
    errors = np.array([abs(out[indices] - target) for out in outs])
    outside = np.flatnonzero(np.any(errors > window, axis=0))
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last == indices.size - 1:
        raise MeasureError(f"outputs are not within {window:g} V of {target:g} V by {stop:g} s")
    j = indices[last]
    entries = [
        _interpolate_crossing(time[j], abs(out[j] - target), time[j + 1], abs(out[j + 1] - target), window)
        for out in outs if abs(out[j] - target) > window
    ]
    return float(max(entries))


# Common-mode recovery

def recovery_ms(time, outs, vcm, window, *, release, stop):
    """Time from release until every output stays within vcm +- window, up to stop."""
    time = _scale(time, "time")
    outs = [_signal(out, time, f"output {index}") for index, out in enumerate(outs)]
    vcm = _number(vcm, "vcm")
    window = _number(window, "window", positive=True)
    release = _number(release, "release")
    stop = _number(stop, "stop")
    if not outs:
        raise MeasureError("no output to recover")
    if not time[0] <= release < stop <= time[-1]:
        raise MeasureError(f"release {release:g} s and stop {stop:g} s must lie in order within the record")
    return 1e3 * (_last_exit(time, outs, vcm, window, release, stop) - release)


def ripple_mv(time, v, start, stop, least_points=10):
    """Peak-to-peak of v over [start, stop], in mV."""
    time = _scale(time, "time")
    v = _signal(v, time, "signal")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not within the record")
    inside = v[(time >= start) & (time <= stop)]
    if inside.size < least_points:
        raise MeasureError(f"only {inside.size} points between {start:g} and {stop:g} s")
    return float(1e3 * (inside.max() - inside.min()))


# Worst case

def worst(values, kind="min"):
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold nan or inf")
    if kind == "min":
        return float(values.min())
    if kind == "max":
        return float(values.max())
    raise MeasureError(f"kind must be 'min' or 'max', not {kind!r}")


# Chopped records
#
# A chopped output carries ripple and switching spikes at f_chop and its
# harmonics, and the simulator's time points crowd at every clock edge, so these
# figures integrate the record on its own points (trapezoids) instead of
# resampling it.

def _integral_to(time, v, cumulative, t):
    """Integral of the piecewise-linear v from time[0] to each t."""
    t = np.atleast_1d(np.asarray(t, dtype=float))
    index = np.clip(np.searchsorted(time, t, side="right") - 1, 0, time.size - 2)
    dt = t - time[index]
    slope = (v[index + 1] - v[index]) / (time[index + 1] - time[index])
    return cumulative[index] + dt * (v[index] + 0.5 * slope * dt)


def _cumulative(time, v):
    return np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(time))))


def _window(time, v, start, stop):
    time = _scale(time, "time")
    v = _signal(v, time, "signal")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not within the record {time[0]:g} to {time[-1]:g} s")
    return time, v, start, stop


def window_mean(time, v, start, stop):
    """Time average of v over [start, stop]."""
    time, v, start, stop = _window(time, v, start, stop)
    ends = _integral_to(time, v, _cumulative(time, v), [start, stop])
    return float((ends[1] - ends[0]) / (stop - start))


def _whole_count(count, start, stop, unit):
    """count rounded, where the window [start, stop] holds a whole number of at least one."""
    if round(count) < 1 or abs(count - round(count)) > WHOLE_PERIOD_TOLERANCE * max(1.0, count):
        raise MeasureError(f"window {start:g} to {stop:g} s holds {count:.9g} periods of {unit}")
    return round(count)


def period_means(time, v, period, start, stop):
    """Averages of v over each whole period in [start, stop], and the centre of each."""
    time, v, start, stop = _window(time, v, start, stop)
    period = _number(period, "period", positive=True)
    count = _whole_count((stop - start) / period, start, stop, f"{period:g} s")
    edges = start + period * np.arange(count + 1)
    edges[-1] = stop
    integrals = _integral_to(time, v, _cumulative(time, v), edges)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(integrals) / np.diff(edges)


def period_ripple_mv(time, v, period, start, stop):
    """Peak-to-peak of v within each whole period in [start, stop], in mV."""
    time, v, start, stop = _window(time, v, start, stop)
    period = _number(period, "period", positive=True)
    count = round((stop - start) / period)
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period of {period:g} s")
    ripples = []
    for index in range(count):
        low = start + index * period
        high = low + period
        inside = (time >= low) & (time <= high)
        points = np.concatenate((np.interp([low, high], time, v), v[inside]))
        if inside.sum() < 4:
            raise MeasureError(f"only {inside.sum()} points in the period from {low:g} s")
        ripples.append(1e3 * (points.max() - points.min()))
    return np.array(ripples)


def step_settling(time, v, period, step_time, stop, tolerance, before=None):
    """Step of the period means of v at step_time, the time in ms until they stay
    within tolerance (a share of the step) of their final value, and the overshoot
    in percent of the step. The final value is the mean of the last tenth of the
    record after the step, and the initial value that over the periods in
    [before, step_time]."""
    time = _scale(time, "time")
    period = _number(period, "period", positive=True)
    step_time = _number(step_time, "step_time")
    stop = _number(stop, "stop")
    tolerance = _number(tolerance, "tolerance", positive=True)
    before = step_time - 10 * period if before is None else _number(before, "before")

    count = math.floor((stop - step_time) / period + WHOLE_PERIOD_TOLERANCE)
    if count < 10:
        raise MeasureError(f"fewer than 10 periods between the step at {step_time:g} s and {stop:g} s")
    centres, means = period_means(time, v, period, step_time, step_time + count * period)
    initial = window_mean(time, v, before, step_time)
    final = float(np.mean(means[-max(1, count // 10):]))
    step = final - initial
    if step == 0:
        raise MeasureError("the record does not step")

    # The last tenth must be flat, or the final value is not final.
    tail = means[-max(1, count // 10):]
    if np.ptp(tail) > 0.5 * tolerance * abs(step):
        raise MeasureError("the record has not settled before its last tenth")
    outside = np.flatnonzero(np.abs(means - final) > tolerance * abs(step))
    settle = 0.0 if outside.size == 0 else centres[outside[-1]] + 0.5 * period - step_time
    overshoot = max(0.0, float(np.max((means - final) * math.copysign(1.0, step)))) / abs(step)
    return step, 1e3 * settle, 100 * overshoot


def _chopped_spectrum(time, v, f0, period, start, stop):
    """Spectrum of the averages of v over each chopper period, the output as an
    ADC that integrates over whole chopper periods sees it, and the tone's bin."""
    f0 = _number(f0, "f0", positive=True)
    cycles = _whole_count((stop - start) * f0, start, stop, f"{f0:g} Hz")
    _, means = period_means(time, v, period, start, stop)
    return means - means.mean(), cycles


def chopped_thd_db(time, v, f0, period, start, periods=1, harmonics=range(2, 11)):
    """THD and fundamental peak-to-peak of the chopper-period averages of v."""
    harmonics = _harmonic_orders(harmonics)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    record, cycles = _chopped_spectrum(time, v, f0, period, start, start + periods / _number(f0, "f0", positive=True))
    if max(harmonics) * cycles >= record.size // 2:
        raise MeasureError(f"chopper periods too long for harmonic {max(harmonics)} of {f0:g} Hz")
    figure, fundamental = _thd_of_record(record, cycles, harmonics, f"no component at {f0:g} Hz")
    return figure, float(4 * math.sqrt(fundamental))


def _fit_tone(centres, means, f0, start):
    """DC and a tone at f0 fitted to period averages: complex amplitude, DC, residual."""
    if means.size < 8:
        raise MeasureError(f"only {means.size} chopper periods in the window")
    phase = 2 * math.pi * f0 * (centres - start)
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    (real, imaginary, dc), *_ = np.linalg.lstsq(basis, means, rcond=None)
    residual = means - basis @ np.array([real, imaginary, dc])
    return complex(real, -imaginary), float(dc), residual


def tone_fit(time, v, f0, period, start, stop):
    """Least-squares fit of DC and a tone at f0 to the chopper-period averages of
    v over [start, stop]: the tone's complex amplitude, the DC and the residual."""
    f0 = _number(f0, "f0", positive=True)
    centres, means = period_means(time, v, period, start, stop)
    return _fit_tone(centres, means, f0, start)


def fitted_sinad_db(time, v, source, f0, period, start, stop):
    """SINAD of v against its source: the tone's power in v over what a linear
    fit on the source leaves, both on chopper-period averages over [start, stop].
    Over whole periods of f0 this is the usual sine-fit SINAD."""
    f0 = _number(f0, "f0", positive=True)
    centres, means = period_means(time, v, period, start, stop)
    _, source_means = period_means(time, source, period, start, stop)
    tone, _, _ = _fit_tone(centres, means, f0, start)
    basis = np.column_stack((source_means, np.ones_like(source_means)))
    coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
    rest = np.mean((means - basis @ coefficients) ** 2)
    signal = abs(tone) ** 2 / 2
    if signal <= 0:
        raise MeasureError(f"no component at {f0:g} Hz")
    if rest <= 0:
        raise MeasureError("no noise or distortion, SINAD is not finite")
    return 10 * math.log10(signal / rest)


def level_thd_db(levels, harmonics=range(2, 8)):
    """THD of one period of a sine given as its output at equally spaced phases."""
    levels = np.asarray(levels, dtype=float)
    harmonics = _harmonic_orders(harmonics)
    if levels.size < 2 * max(harmonics) + 2:
        raise MeasureError(f"{levels.size} phases cannot hold harmonic {max(harmonics)}")
    figure, fundamental = _thd_of_record(levels - levels.mean(), 1, harmonics, "no fundamental")
    return figure, float(4 * math.sqrt(fundamental))
