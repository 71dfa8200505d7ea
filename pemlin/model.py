"""Behavioural model of the pemlin channel.

The feedback network is integrated in time with the pseudo-resistor as a
three-node element (terminals a and b, inner source S with its capacitance),
the OTA as its static transfer between its output limits, and the capacitors
between the inputs, the OTA inputs and the outputs. Every parameter comes from
block runs at one corner (pemlin.blocks); the equations here know no corner.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate, optimize

from pemlin import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The kit's PSP model puts this conductance between drain and source of every
# MOS. The settle switch's shunt joins a and b directly, so it is a term of its own.
MOS_SHUNT = 1e-15


class ModelError(ValueError):
    """Parameters or a request that the model cannot serve."""


def central_slope(function, step=1e-4):
    """d function / dx at zero, from function(+step) and function(-step)."""
    return (function(step) - function(-step)) / (2 * step)


# Current tables

class CurrentTable:
    """A current against the level of S and the voltage of a terminal above S.

    The spline runs through asinh(I / scale), which is smooth across zero and
    keeps femtoamperes as exact as the microamperes of forward conduction. The
    scale is the typical current 5 mV from zero, so that asinh is nearly linear
    between the grid points next to zero. The spline is cubic in voltage and
    linear in level, so that the levels above the follower's range, where the
    currents change by decades, cannot ring into the levels below.
    """

    def __init__(self, levels, volts, currents):
        levels = np.asarray(levels, dtype=float)
        volts = np.asarray(volts, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (levels.size, volts.size):
            raise ModelError(f"current table is {currents.shape}, grid is {levels.size} x {volts.size}")
        if levels.size < 2 or volts.size < 4:
            raise ModelError("current table needs two levels and four voltages at least")
        if np.any(np.diff(levels) <= 0) or np.any(np.diff(volts) <= 0):
            raise ModelError("current table grid is not strictly increasing")
        if not np.all(np.isfinite(currents)):
            raise ModelError("current table holds nan or inf")
        self.levels = levels
        self.volts = volts
        near = [int(np.argmin(np.abs(volts - side))) for side in (-5e-3, 5e-3)]
        self.scale = max(1e-21, float(np.median(np.abs(currents[:, near]))))
        self._spline = interpolate.RectBivariateSpline(
            levels, volts, np.arcsinh(currents / self.scale), kx=1, ky=3, s=0)

    def __call__(self, level, volts):
        # The solver's trial points may leave the grid; they read its edge, and
        # check() rejects a record whose accepted points leave it.
        level = min(max(level, self.levels[0]), self.levels[-1])
        volts = min(max(volts, self.volts[0]), self.volts[-1])
        return self.scale * math.sinh(float(self._spline.ev(level, volts)))

    def check(self, level, volts):
        if not (self.levels[0] - 1e-9 <= level <= self.levels[-1] + 1e-9):
            raise ModelError(f"S at {level:.4f} V is outside the fitted levels "
                             f"{self.levels[0]:g} to {self.levels[-1]:g} V")
        if not (self.volts[0] - 1e-9 <= volts <= self.volts[-1] + 1e-9):
            raise ModelError(f"a terminal at {volts:+.4f} V from S is outside the fitted span "
                             f"{self.volts[0]:+g} to {self.volts[-1]:+g} V")


class Linear:
    """A table stand-in for known-answer cases: a current in proportion to the voltage."""

    def __init__(self, conductance, cubic=0.0):
        self.conductance = conductance
        self.cubic = cubic

    def __call__(self, level, volts):
        return self.conductance * volts + self.cubic * volts ** 3

    def check(self, level, volts):
        pass


# Pseudo-resistors

CAPACITANCES = ("aa", "ab", "as")


class PseudoResistor:
    """Balanced pseudo-resistor: a and b each reach S through their own half.

    channel_a and channel_b give the DC current from a terminal through its half
    into S, terminal_a the DC current into a from outside less the settle
    switch's shunt, source_rest the current into S with both terminals on S.
    c_source(S) is the capacitance at S with the follower's bootstrap, which
    holds only while S stays inside the follower's range. capacitance["aa"],
    ["ab"] and ["as"] are the currents into a per volt per second on a, b and
    S; S's own pull from a and b is left out, being 5% of C_S.
    """

    states = 1

    def __init__(self, channel_a, channel_b, terminal_a, source_rest, c_source, capacitance=None,
                 switch_shunt=MOS_SHUNT, settle_conductance=0.0):
        self.c_source = c_source if callable(c_source) else (lambda s, value=c_source: value)
        if not self.c_source(0.6) > 0:
            raise ModelError(f"C_S must be positive, not {self.c_source(0.6)}")
        self.capacitance = {key: float((capacitance or {}).get(key, 0.0)) for key in CAPACITANCES}
        self.channel_a = channel_a
        self.channel_b = channel_b
        self.terminal_a = terminal_a
        self.source_rest = source_rest
        self.switch_shunt = switch_shunt
        self.settle_conductance = settle_conductance

    def source_current(self, a, b, s):
        return self.channel_a(s, a - s) + self.channel_b(s, b - s) + self.source_rest(s)

    def check(self, a, b, s):
        """Fail where a point of a record lies outside the fitted tables."""
        self.channel_a.check(s, a - s)
        self.channel_b.check(s, b - s)
        self.terminal_a.check(s, a - s)

    def source_rate(self, a, b, s):
        return self.source_current(a, b, s) / self.c_source(s)

    def into_a(self, a, b, s, settle=False):
        current = self.terminal_a(s, a - s) + self.switch_shunt * (a - b)
        if settle:
            current += self.settle_conductance * (a - b)
        return current

    def rest(self, a, b):
        """S at which no DC current reaches it."""
        levels = getattr(self.channel_a, "levels", (-math.inf, math.inf))
        low = max(min(a, b) - 0.3, levels[0])
        high = min(max(a, b) + 0.3, levels[-1])
        try:
            return optimize.brentq(lambda s: self.source_current(a, b, s), low, high, xtol=1e-12)
        except ValueError:
            raise ModelError(f"S finds no rest between {low:.3f} and {high:.3f} V") from None

    def transfer_conductance(self, level):
        """DC current into a for a small rise of b, S at rest, taken with the sign of a resistor."""
        return -central_slope(lambda d: self.into_a(level, level + d, self.rest(level, level + d)))

    def linear(self, level):
        """DC partial derivatives at rest with a and b on level."""
        s = self.rest(level, level)
        return {
            "ia_a": central_slope(lambda d: self.into_a(level + d, level, s)),
            "ia_b": central_slope(lambda d: self.into_a(level, level + d, s)),
            "ia_s": central_slope(lambda d: self.into_a(level, level, s + d)),
            "is_a": central_slope(lambda d: self.source_current(level + d, level, s)),
            "is_b": central_slope(lambda d: self.source_current(level, level + d, s)),
            "is_s": central_slope(lambda d: self.source_current(level, level, s + d)),
            "c_source": self.c_source(s),
        }


class ConventionalResistor:
    """One PMOS per side with its gate on a fixed bias and its well on b.

    current gives the DC current from a to b against the level of b and V(a) - V(b).
    """

    states = 0

    def __init__(self, current, settle_conductance=0.0, capacitance=None):
        self.current = current
        self.settle_conductance = settle_conductance
        self.capacitance = {key: float((capacitance or {}).get(key, 0.0)) for key in CAPACITANCES}

    def check(self, a, b, s=None):
        self.current.check(b, a - b)

    def into_a(self, a, b, s=None, settle=False):
        current = self.current(b, a - b)
        if settle:
            current += self.settle_conductance * (a - b)
        return current

    def transfer_conductance(self, level):
        return -central_slope(lambda d: self.into_a(level, level + d))

    def linear(self, level):
        return {
            "ia_a": central_slope(lambda d: self.into_a(level + d, level)),
            "ia_b": central_slope(lambda d: self.into_a(level, level + d)),
        }


# OTA

class Amplifier:
    """OTA with its CMFB: the input that each output needs, its limits, gain and noise."""

    def __init__(self, output, needed_input, limits, gain, poles, noise_frequency, noise_density):
        output = np.asarray(output, dtype=float)
        needed_input = np.asarray(needed_input, dtype=float)
        if output.size < 8 or output.shape != needed_input.shape:
            raise ModelError("static transfer needs eight points at least, output and input alike")
        if np.any(np.diff(output) <= 0) or np.any(np.diff(needed_input) <= 0):
            raise ModelError("static transfer is not monotonic")
        self._input_for = interpolate.CubicSpline(output, needed_input)
        self._slope = self._input_for.derivative()
        self.limits = (max(limits[0], output[0]), min(limits[1], output[-1]))
        self.gain = gain
        self.poles = poles
        self.noise_frequency = np.asarray(noise_frequency, dtype=float)
        self.noise_density = np.asarray(noise_density, dtype=float)

    def input_for(self, vod):
        return float(self._input_for(vod))

    def slope(self, vod):
        return float(self._slope(vod))

    def open_loop(self, frequency):
        s = 2j * math.pi * np.asarray(frequency)
        return self.gain / ((1 + s / (2 * math.pi * self.poles[0])) * (1 + s / (2 * math.pi * self.poles[1])))

    def noise(self, frequency):
        log_density = np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density))
        return np.exp(log_density)


# Capacitors

@dataclass
class Capacitors:
    """Capacitance at each OTA input, in F, per side."""

    input: float            # inp to xp
    input_cross: float      # inn to xp
    feedback: float         # outn to xp
    feedback_cross: float   # outp to xp
    between: float          # xp to xn
    ground: float           # xp to every fixed or unrelated net

    @property
    def total(self):
        return (self.input + self.input_cross + self.feedback + self.feedback_cross
                + self.between + self.ground)

    @property
    def input_net(self):
        return self.input - self.input_cross

    @property
    def feedback_net(self):
        return self.feedback - self.feedback_cross


# Channel

class Channel:
    """Both halves of the channel around a quasi-static OTA.

    States are the charges on xp and xn, counted with the pseudo-resistors'
    couplings and divided by the total capacitance there so that they read in
    volts, and each pseudo-resistor's S. For each output the x nodes follow
    from a linear system, and the OTA's static transfer fixes the output; its
    poles lie three decades above the records' tones.
    """

    def __init__(self, capacitors, amplifier, resistor_p, resistor_n, vcm):
        self.c = capacitors
        self.amplifier = amplifier
        self.resistor_p = resistor_p
        self.resistor_n = resistor_n
        self.vcm = vcm
        self.sources = resistor_p.states
        if resistor_n.states != self.sources:
            raise ModelError("both halves need the same kind of pseudo-resistor")
        self.start_source = None
        self._guess = 0.0

        # x rows: (Ct + Caa) x - Cb x' = charge + inputs + outputs - Cas S
        c = capacitors
        cp, cn = resistor_p.capacitance, resistor_n.capacitance
        self.matrix = np.array([[c.total + cp["aa"], -c.between], [-c.between, c.total + cn["aa"]]])
        self.inverse = np.linalg.inv(self.matrix)
        self.scale = c.total
        self.per_vod = np.array([-(c.feedback - cp["ab"]) / 2 + c.feedback_cross / 2,
                                 (c.feedback - cn["ab"]) / 2 - c.feedback_cross / 2])
        self.per_vin = np.array([(c.input - c.input_cross) / 2, -(c.input - c.input_cross) / 2])
        self.per_vcm = np.array([c.feedback - cp["ab"] + c.feedback_cross, c.feedback - cn["ab"] + c.feedback_cross])
        self.per_source = np.array([-cp["as"], -cn["as"]])
        self._difference = self.inverse[0] - self.inverse[1]
        self._slope = float(self._difference @ self.per_vod)

    # Node voltages from charges

    def nodes(self, state, vin):
        """vod and [xp, xn] for the states and the input."""
        fixed = state[:2] * self.scale + self.per_vin * vin + self.per_vcm * self.vcm
        if self.sources:
            fixed = fixed + self.per_source * state[2:4]
        offset = float(self._difference @ fixed)
        slope = self._slope
        low, high = self.amplifier.limits

        # Newton on the OTA's static transfer, bracketed by its limits
        def excess(vod):
            return offset + slope * vod - self.amplifier.input_for(vod)

        if excess(low) <= 0:
            vod = low
        elif excess(high) >= 0:
            vod = high
        else:
            vod = min(max(self._guess, low), high)
            for _ in range(50):
                step = excess(vod) / (self.amplifier.slope(vod) - slope)
                vod = min(max(vod + step, low), high)
                if abs(step) < 1e-13:
                    break
            else:
                vod = optimize.brentq(excess, low, high, xtol=1e-14)
        self._guess = vod
        return vod, self.inverse @ (fixed + self.per_vod * vod)

    def state_for(self, x, sources, vod, vin):
        """The inverse of nodes."""
        charge = self.matrix @ x - self.per_vod * vod - self.per_vin * vin - self.per_vcm * self.vcm
        if self.sources:
            charge = charge - self.per_source * np.asarray(sources)
        return np.r_[charge / self.scale, sources]

    # Time integration

    def start(self):
        """States with the outputs on vcm, as after a settle pulse.

        S starts at start_source where a block run of the release gave one,
        and at rest otherwise.
        """
        sources = []
        if self.sources:
            if self.start_source is None:
                sources = [self.resistor_p.rest(self.vcm, self.vcm), self.resistor_n.rest(self.vcm, self.vcm)]
            else:
                sources = [self.start_source, self.start_source]
        return self.state_for(np.array([self.vcm, self.vcm]), sources, 0.0, 0.0)

    def rates(self, t, state, vin, settle):
        vod, x = self.nodes(state, vin(t))
        outp, outn = self.vcm + vod / 2, self.vcm - vod / 2
        sp, sn = (state[2], state[3]) if self.sources else (None, None)
        on = settle(t)
        rates = [-self.resistor_p.into_a(x[0], outn, sp, on) / self.scale,
                 -self.resistor_n.into_a(x[1], outp, sn, on) / self.scale]
        if self.sources:
            rates += [self.resistor_p.source_rate(x[0], outn, sp), self.resistor_n.source_rate(x[1], outp, sn)]
        return rates

    def run(self, vin, stop, step, settle=None, state=None, rtol=1e-7, max_step=None):
        """Differential output sampled every step from 0 to stop, and the last state."""
        settle = settle or (lambda t: False)
        state = self.start() if state is None else state
        times = np.arange(0.0, stop + step / 2, step)
        atol = np.r_[1e-12, 1e-12, [1e-10] * (state.size - 2)]
        self._guess = 0.0
        solution = integrate.solve_ivp(
            self.rates, (0.0, times[-1]), state, method="Radau", t_eval=times, args=(vin, settle),
            rtol=rtol, atol=atol, max_step=max_step or 20 * step)
        if not solution.success:
            raise ModelError(f"integration stopped: {solution.message}")
        output = np.empty(solution.t.size)
        for k, t in enumerate(solution.t):
            state = solution.y[:, k]
            vod, x = self.nodes(state, vin(t))
            sp, sn = (state[2], state[3]) if self.sources else (None, None)
            self.resistor_p.check(x[0], self.vcm - vod / 2, sp)
            self.resistor_n.check(x[1], self.vcm + vod / 2, sn)
            output[k] = vod
        return solution.t, output, solution.y[:, -1]

    # Figures

    def tone(self, amplitude, frequency, settle_time=1.0, periods=4):
        """THD and output swing for a differential input tone of this peak amplitude."""
        # Samples fall on the grid that thd_db resamples to, so it interpolates nothing.
        stop = settle_time + periods / frequency
        step = 1 / (frequency * 640)
        time, output, _ = self.run(lambda t: amplitude * math.sin(2 * math.pi * frequency * t), stop, step)
        thd = measure.thd_db(time, output, frequency, settle_time, periods)
        swing = measure.fundamental_vpp(time, output, frequency, settle_time, periods)
        return thd, swing, time, output

    def response(self, frequency):
        """Small-signal vod / vin at rest, from the same node equations."""
        frequency = np.asarray(frequency, dtype=float)
        size = 2 + 2 * self.sources
        mass = np.zeros((size, size))
        mass[:2, :2] = self.matrix
        per_vod = np.r_[self.per_vod, [0.0] * (size - 2)]
        per_vin = np.r_[self.per_vin, [0.0] * (size - 2)]
        conductance = np.zeros((size, size + 1))
        halves = [(self.resistor_p.linear(self.vcm), 0, 2, -0.5), (self.resistor_n.linear(self.vcm), 1, 3, 0.5)]
        for partial, x, s, b_per_vod in halves:
            conductance[x, x] -= partial["ia_a"]
            conductance[x, size] -= partial["ia_b"] * b_per_vod
            if self.sources:
                mass[x, s] = -self.per_source[x]
                mass[s, s] = partial["c_source"]
                conductance[x, s] -= partial["ia_s"]
                conductance[s, x] += partial["is_a"]
                conductance[s, s] += partial["is_s"]
                conductance[s, size] += partial["is_b"] * b_per_vod

        result = np.empty(frequency.size, dtype=complex)
        for index, f in enumerate(frequency):
            s = 2j * math.pi * f
            gain = complex(self.amplifier.open_loop(f))
            system = np.zeros((size + 1, size + 1), dtype=complex)
            system[:size, :size] = s * mass - conductance[:, :size]
            system[:size, size] = -s * per_vod - conductance[:, size]
            system[size, 0], system[size, 1], system[size, size] = gain, -gain, -1
            right = np.zeros(size + 1, dtype=complex)
            right[:size] = s * per_vin
            result[index] = np.linalg.solve(system, right)[size]
        return result

    def input_noise(self, frequency, temperature_c):
        """Input-referred differential noise density in V/sqrt(Hz)."""
        c = self.c
        frequency = np.asarray(frequency, dtype=float)
        amplifier = self.amplifier.noise(frequency) * (c.total + c.between) / c.input_net
        kt = BOLTZMANN * (temperature_c + 273.15)
        conductance = self.resistor_p.transfer_conductance(self.vcm)
        resistor = np.sqrt(2 * 4 * kt * abs(conductance)) / (2 * math.pi * frequency * c.input_net)
        return np.sqrt(amplifier ** 2 + resistor ** 2)

    def noise_rms(self, temperature_c, low=0.5, high=250.0, points=400):
        frequency = np.logspace(math.log10(low), math.log10(high), points)
        density = self.input_noise(frequency, temperature_c)
        return math.sqrt(integrate.trapezoid(density ** 2, frequency))

    def amplitude_at_thd(self, target_db, frequency, low, high):
        """Input peak amplitude at which THD reaches target_db, between low and high."""
        def excess(log_amplitude):
            return self.tone(math.exp(log_amplitude), frequency)[0] - target_db

        below, above = excess(math.log(low)), excess(math.log(high))
        if below >= 0 or above <= 0:
            raise ModelError(f"THD at {frequency:g} Hz does not cross {target_db:g} dB between "
                             f"{low * 1e3:.3g} and {high * 1e3:.3g} mV input")
        return math.exp(optimize.brentq(excess, math.log(low), math.log(high), xtol=2e-3))


def high_pass_corner(conductance, feedback):
    """First-order high-pass corner of a feedback capacitor and its pseudo-resistor."""
    return conductance / (2 * math.pi * feedback)
