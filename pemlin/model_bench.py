"""The model's command bench: block runs, fit, model figures and the comparisons.

Run by signoff once per corner (python3 -m pemlin.model_bench) with the corner's
header and the listed cells' netlist; prints figures as "name = value".
"""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

from pemlin import blocks, measure, model

THD_FREQUENCY = 5.0
THD_SETTLE = 1.0
THD_PERIODS = 4
ONE_PERCENT_DB = -40.0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def fit(simulator, settings):
    """The channel model and what its fit printed."""
    resistor, resistor_figures = blocks.pseudo_resistor(simulator, float(settings["SIGNOFF_TEMP"]))
    amplifier, amplifier_figures = blocks.amplifier(simulator)
    capacitors, _ = blocks.capacitors(simulator)

    # The OTA's gate capacitance joins the fixed capacitance at each input
    capacitors.ground += amplifier_figures["input_capacitance"]
    vcm = float(settings["SIGNOFF_VCM"])
    channel = model.Channel(capacitors, amplifier, resistor, resistor, vcm)

    # Records start from a settle pulse, after which S sits where the release left it
    channel.start_source = resistor_figures["s_release"]
    return channel, {**resistor_figures, **amplifier_figures}


def resistor_sine(resistor, vcm, amplitude, frequency, start, stop, step):
    """Current into a with a on vcm and a sine on b, as the pr_dynamic bench drives it."""
    c = resistor.capacitance
    omega = 2 * math.pi * frequency

    def b_of(t):
        return vcm + amplitude * math.sin(omega * t)

    def rate(t, source):
        return [resistor.source_rate(vcm, b_of(t), source[0])]

    times = np.linspace(start, stop, round((stop - start) / step) + 1)
    solution = integrate.solve_ivp(rate, (0.0, stop), [resistor.rest(vcm, vcm)], method="Radau",
                                   t_eval=times, rtol=1e-7, atol=1e-10, max_step=10 * step)
    if not solution.success:
        raise model.ModelError(f"pseudo-resistor integration stopped: {solution.message}")

    # DC current, then the displacement currents of b and S
    current = np.empty(times.size)
    for k, t in enumerate(solution.t):
        b = b_of(t)
        s = solution.y[0, k]
        b_rate = amplitude * omega * math.cos(omega * t)
        current[k] = (resistor.into_a(vcm, b, s) + c["as"] * resistor.source_rate(vcm, b, s)
                      + c["ab"] * b_rate)
    return solution.t, current


def harmonics(time, current, frequency):
    """DC, first and third harmonic amplitude, by the same sums as the pr_dynamic deck."""
    omega = 2 * math.pi * frequency

    def amplitude(order):
        return 2 * math.hypot(np.mean(current * np.cos(order * omega * time)),
                              np.mean(current * np.sin(order * omega * time)))

    return float(np.mean(current)), amplitude(1), amplitude(3)


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"]) / "blocks"
    simulator = blocks.Simulator(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder)
    temperature = float(settings["SIGNOFF_TEMP"])

    def show(name, value):
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)

    # The channel's own 5 Hz record runs while the blocks are fitted
    thd_deck = blocks.bench_text("thd.sp")
    record = simulator.start("channel_thd", thd_deck)

    channel, fitted = fit(simulator, settings)
    c = channel.c
    show("cin_pf", c.input_net * 1e12)
    show("cf_ff", c.feedback_net * 1e15)
    show("cx_ff", (c.total - c.input - c.feedback) * 1e15)
    show("cs_ff", fitted["c_source"] * 1e15)
    show("cs_floating_ff", fitted["c_floating"] * 1e15)
    show("c_as_ff", channel.resistor_p.capacitance["as"] * 1e15)
    show("s_release_v", fitted["s_release"])
    show("a0_db", fitted["a0_db"])
    show("ota_pole1_hz", fitted["pole1_hz"])
    show("ota_pole2_hz", fitted["pole2_hz"])
    show("limit_vpp", channel.amplifier.limits[1] - channel.amplifier.limits[0])

    # Small signal
    frequency = np.logspace(-6, 5, 221)
    corners = measure.corner_frequencies(frequency, channel.response(frequency), 10)
    show("gain_10hz_db", corners.gain_db)
    show("fhp_hz", corners.low_hz)
    show("flp_hz", corners.high_hz)
    conductance = channel.resistor_p.transfer_conductance(channel.vcm)
    show("g_code4_fitted_ps", conductance * 1e12)
    for code, value in enumerate(fitted["conductances"]):
        show(f"fhp_code{code}_hz", model.high_pass_corner(value, c.feedback_net))
    show("shunt_share_pct", 100 * (channel.resistor_p.switch_shunt + model.MOS_SHUNT / 4) / conductance)

    # Noise and distortion
    noise = channel.noise_rms(temperature)
    show("noise_uvrms", noise * 1e6)
    tone_amplitude = 2 * blocks.deck_parameter(thd_deck, "tone_amp")
    model_thd, swing, _, _ = channel.tone(tone_amplitude, THD_FREQUENCY, THD_SETTLE, THD_PERIODS)
    show("model_thd_db", model_thd)
    show("model_vout_vpp", swing)

    # Pseudo-resistor against pr_dynamic's 5 Hz transient
    dynamic = simulator.run("pr_dynamic", blocks.bench_text("pr_dynamic.sp"))
    transistor = [blocks.figure(dynamic, name, "pr_dynamic") * 1e-15 for name in ("idc_fa", "i1_fa", "i3_fa")]
    time, current = resistor_sine(channel.resistor_p, channel.vcm, 0.25, 5.0, 0.2, 2.2, 0.5e-3)
    modelled = harmonics(time, current, 5.0)
    show("pr_idc_model_fa", modelled[0] * 1e15)
    show("pr_idc_transistor_fa", transistor[0] * 1e15)
    show("pr_i3_model_fa", modelled[2] * 1e15)
    show("pr_i3_transistor_fa", transistor[2] * 1e15)
    show("pr_idc_error_pct", 100 * abs(modelled[0] - transistor[0]) / transistor[1])
    show("pr_i3_error_db", abs(20 * math.log10(modelled[2] / transistor[2])))

    # Transistors at 5 Hz
    simulator.finish(record)
    time, columns = simulator.record("thd.dat", min_rows=1000)
    if "vout" not in columns:
        raise blocks.BlockError("thd.dat: no column vout")
    transistor_thd = measure.thd_db(time, columns["vout"], THD_FREQUENCY, THD_SETTLE, THD_PERIODS)
    show("transistor_thd_db", transistor_thd)
    show("thd_error_db", abs(model_thd - transistor_thd))

    # Dynamic range: the 1%-THD input over the input noise
    low = tone_amplitude
    # The OTA's output saturates softly, so THD crosses 1% below its limit
    high = 1.15 * (channel.amplifier.limits[1] - channel.amplifier.limits[0]) / 2 * c.feedback_net / c.input_net
    one_percent = channel.amplitude_at_thd(ONE_PERCENT_DB, THD_FREQUENCY, low, high)
    show("input_1pct_mvpp", 2 * one_percent * 1e3)
    show("dr_db", 20 * math.log10(one_percent / math.sqrt(2) / noise))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"pemlin.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
