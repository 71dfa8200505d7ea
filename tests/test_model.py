"""Known answers of the channel model and failures of its block data."""

import math
from pathlib import Path

import numpy as np
import pytest

from pemlin import blocks, model

# A channel with round numbers: 10 pF in, 100 fF back, an OTA of 1e5
CIN = 10e-12
CF = 100e-15
GAIN = 1e5


def amplifier(gain=GAIN):
    output = np.linspace(-1.5, 1.5, 301)
    return model.Amplifier(output, output / gain, (-1.5, 1.5), gain, (10.0, 1e6),
                           [0.1, 1e4], [50e-9, 50e-9])


def capacitors(feedback=CF):
    return model.Capacitors(input=CIN, input_cross=0.0, feedback=feedback, feedback_cross=0.0,
                            between=0.0, ground=0.2e-12)


def linear_pair(conductance):
    """A balanced element whose halves are linear: a and b each 2G to S."""
    half = model.Linear(2 * conductance)
    return model.PseudoResistor(half, half, half, lambda s: 0.0, 1e-16, switch_shunt=0.0)


def channel_with(resistor, feedback=CF):
    return model.Channel(capacitors(feedback), amplifier(), resistor, resistor, 0.6)


def fourier(time, v, frequency, order, settle, periods):
    window = (time >= settle) & (time < settle + periods / frequency)
    t, x = time[window], v[window]
    return 2 * np.mean(x * np.exp(-2j * math.pi * order * frequency * t))


# Linear pseudo-resistor

def test_linear_high_pass_corner_is_g_over_two_pi_cf():
    # G = 2 pi x 0.5 Hz x 100 fF
    conductance = 3.14159e-13
    channel = channel_with(linear_pair(conductance))
    frequency = np.logspace(-3, 5, 161)
    corners = model.measure.corner_frequencies(frequency, channel.response(frequency), 10)
    assert corners.low_hz == pytest.approx(0.5, rel=0.02)
    assert corners.gain_db == pytest.approx(40.0, abs=0.05)


def test_transfer_conductance_of_two_equal_halves_in_series():
    assert linear_pair(2e-13).transfer_conductance(0.6) == pytest.approx(2e-13, rel=1e-6)


def test_linear_tone_has_no_harmonics_and_the_midband_gain():
    # A 5 mHz corner, so the start of the tone leaves no slope in the window
    channel = channel_with(linear_pair(3.14159e-15))
    thd, swing, _, _ = channel.tone(5e-3, 5.0)
    assert thd < -100
    # 10 mVpp in, 40 dB
    assert swing == pytest.approx(1.0, rel=2e-3)


def test_doubled_feedback_capacitor_halves_corner_and_gain():
    channel = channel_with(linear_pair(3.14159e-13), feedback=2 * CF)
    frequency = np.logspace(-3, 5, 161)
    corners = model.measure.corner_frequencies(frequency, channel.response(frequency), 10)
    assert corners.low_hz == pytest.approx(0.25, rel=0.02)
    assert corners.gain_db == pytest.approx(40.0 - 20 * math.log10(2), abs=0.05)


# Cubic pseudo-resistor

def cubic_channel(cubic, feedback=CF):
    # A 5 mHz corner, as in the linear tone
    conductance = 2 * math.pi * 0.005 * CF
    resistor = model.ConventionalResistor(model.Linear(conductance, cubic))
    return model.Channel(capacitors(feedback), amplifier(), resistor, resistor, 0.6)


def third_harmonic(channel, amplitude=5e-3, frequency=5.0):
    time, output, _ = channel.run(lambda t: amplitude * math.sin(2 * math.pi * frequency * t),
                                  1.8, 1 / (frequency * 400))
    first = fourier(time, output, frequency, 1, 1.0, 4)
    third = fourier(time, output, frequency, 3, 1.0, 4)

    # Third harmonic in phase with the fundamental's cube, real for a cosine
    phase = first / abs(first)
    return abs(first), (2j * third / phase ** 3 / 2).real


def test_cubic_term_gives_the_closed_form_third_harmonic():
    # Each side carries V = Vod / 2; HD3 = K V^2 / (12 omega Cf)
    cubic = 1.5e-12
    first, third = third_harmonic(cubic_channel(cubic))
    side = first / 2
    expected = cubic * side ** 2 / (12 * 2 * math.pi * 5.0 * CF)
    assert expected == pytest.approx(0.0025, rel=0.05)
    assert -third / first == pytest.approx(expected, rel=0.03)


def test_cubic_sign_shows_in_the_third_harmonic_phase():
    first, third = third_harmonic(cubic_channel(-1.5e-12))
    assert third > 0
    first, third = third_harmonic(cubic_channel(1.5e-12))
    assert third < 0


def test_cubic_third_harmonic_falls_with_doubled_feedback_capacitor():
    cubic = 1.5e-12
    first, third = third_harmonic(cubic_channel(cubic, feedback=2 * CF), amplitude=10e-3)
    side = first / 2
    expected = cubic * side ** 2 / (12 * 2 * math.pi * 5.0 * 2 * CF)
    assert -third / first == pytest.approx(expected, rel=0.03)


# OTA static transfer

def test_amplifier_term_gives_the_closed_form_third_harmonic():
    # vid = vod / A + d vod^3; the loop gives HD3 = d (Ct / Cf) Vod^2 / 4
    resistor = linear_pair(3.14159e-15)
    output = np.linspace(-1.5, 1.5, 601)
    cubic = 2e-5
    ota = model.Amplifier(output, output / GAIN + cubic * output ** 3, (-1.5, 1.5), GAIN, (10.0, 1e6),
                          [0.1, 1e4], [50e-9, 50e-9])
    channel = model.Channel(capacitors(), ota, resistor, resistor, 0.6)
    time, vod, _ = channel.run(lambda t: 5e-3 * math.sin(2 * math.pi * 5 * t), 1.8, 1 / 2000)
    first = abs(fourier(time, vod, 5.0, 1, 1.0, 4))
    third = abs(fourier(time, vod, 5.0, 3, 1.0, 4))
    total = capacitors().total
    expected = cubic * total / CF * first ** 2 / 4
    assert third / first == pytest.approx(expected, rel=0.03)


def test_amplifier_needs_a_monotonic_transfer():
    output = np.linspace(-1, 1, 50)
    needed = output / GAIN
    needed[25] = needed[24]
    with pytest.raises(model.ModelError, match="monotonic"):
        model.Amplifier(output, needed, (-1, 1), GAIN, (10, 1e6), [1, 10], [1e-8, 1e-8])


# Tables

def test_current_table_rejects_nan_and_points_outside_its_span():
    levels = np.array([0.5, 0.6, 0.7])
    volts = np.linspace(-0.2, 0.2, 9)
    currents = np.outer(np.ones(3), 1e-15 * volts)
    table = model.CurrentTable(levels, volts, currents)
    assert table(0.6, 0.1) == pytest.approx(1e-16, rel=1e-6)
    with pytest.raises(model.ModelError, match="outside the fitted span"):
        table.check(0.6, 0.3)
    with pytest.raises(model.ModelError, match="outside the fitted levels"):
        table.check(0.8, 0.0)
    assert table(0.6, 0.3) == pytest.approx(2e-16, rel=1e-6)
    currents[1, 4] = np.nan
    with pytest.raises(model.ModelError, match="nan"):
        model.CurrentTable(levels, volts, currents)


# Block data

class Recorded:
    """A simulator stand-in that serves files of tests/cases and fixed prints."""

    def __init__(self, folder, prints):
        self.folder = Path(folder)
        self.prints = prints

    def run(self, name, body):
        return self.prints.get(name, {})

    record = blocks.Simulator.record


def transfer_text(rows=150):
    return "v-sweep vod vid vocm\n" + "".join(
        f"{k:.6e} {k * 1e-2 - 0.7:.6e} {k * 1e-7 - 7e-6:.6e} 6.0e-01\n" for k in range(rows))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:-30], "cut short"),
    (lambda text: text.replace("6.0e-01\n", "6.0x-01\n", 1), "not a number"),
    (lambda text: text.replace("6.0e-01\n", "nan\n", 1), "not finite"),
    (lambda text: "", "empty"),
    (lambda text: transfer_text(20), "at least 100 needed"),
    (None, "no such file"),
])
def test_garbled_or_missing_block_record_fails_clearly(tmp_path, garble, message):
    if garble is not None:
        (tmp_path / "ota_transfer.dat").write_text(garble(transfer_text()))
    simulator = Recorded(tmp_path, {"ota": {"limit_low": -1.0, "limit_high": 1.0}})
    with pytest.raises(blocks.BlockError, match=message):
        blocks.amplifier(simulator)


def test_block_run_without_its_figures_fails_clearly(tmp_path):
    simulator = Recorded(tmp_path, {"pr_iv": {"level0": 0.6}})
    with pytest.raises(blocks.BlockError, match="pr_iv printed no levels"):
        blocks.pseudo_resistor(simulator)


def test_short_sweep_of_a_level_fails_clearly(tmp_path):
    (tmp_path / "pr_iv_a0_below.dat").write_text(
        "v-sweep v terminal other source\n" + "".join(f"{k} {k} 0 0 0\n" for k in range(10)))
    simulator = Recorded(tmp_path, {"pr_iv": {"levels": 1, "level0": 0.6}})
    with pytest.raises(blocks.BlockError, match="at least 50 needed"):
        blocks.pseudo_resistor(simulator)


NETLIST = """* two caps
.subckt pemlin_channel inp inn outp outn vss
Ca inp xp 10p
Cb inn xn 10p
Cc outn xp 100f
Cd outp xn 100f
Ce xp vss 20f
Cf xn vss 20f
Cg xp xn 5f
Ch inn xp 1f
Ci inp xn 1f
.ends pemlin_channel
"""


class Netlisted:
    def __init__(self, path):
        self.netlist = path


def test_capacitors_are_read_by_role(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    found, _ = blocks.capacitors(Netlisted(tmp_path / "cells.spice"))
    assert found.input == pytest.approx(10e-12)
    assert found.input_cross == pytest.approx(1e-15)
    assert found.feedback == pytest.approx(100e-15)
    assert found.between == pytest.approx(5e-15)
    assert found.ground == pytest.approx(20e-15)


def test_netlist_without_the_channel_fails_clearly(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("pemlin_channel", "nochannel"))
    with pytest.raises(blocks.BlockError, match="no subcircuit pemlin_channel"):
        blocks.capacitors(Netlisted(tmp_path / "cells.spice"))
