"""The model's long records at one corner, for pemlin and the conventional channel.

Run by signoff as the command bench of tools/records.toml (make records); it
fits the model from its own block runs, as the model bench does, and writes
records.csv and records.txt in its folder.
"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from pemlin import blocks, measure, model
from pemlin.model_bench import environment, fit

AMPLITUDES_VPP = (0.1, 0.2, 0.5, 1.0, 1.5, 2.0)
FREQUENCIES = (1.0, 5.0, 40.0)
OFFSET_STEP = 0.1
STEP_AT = 1.0
SETTLE_PULSE = 0.02
RECOVERY_WINDOW = 0.05
PULSE_PEAK = 10e-3
PULSE_WIDTH = 0.08
PULSE_RATE = 1.2


def channels(simulator, settings):
    """pemlin and the conventional channel on the same capacitors and OTA."""
    pemlin, fitted = fit(simulator, settings)
    conventional = model.Channel(pemlin.c, pemlin.amplifier, *[blocks.conventional_resistor(simulator)] * 2,
                                 pemlin.vcm)
    return {"pemlin": pemlin, "conventional": conventional}, fitted


def tone_figures(channel, vout_vpp, frequency, noise_rms):
    """THD and SINAD for a tone sized for vout_vpp at midband gain."""
    gain = channel.c.input_net / channel.c.feedback_net
    settle = 2.0 if frequency < 2 else 1.0
    thd, swing, time, output = channel.tone(vout_vpp / 2 / gain, frequency, settle, 4)

    # The model is noiseless, so the input noise is added as power at the output
    signal = swing ** 2 / 8
    noise = (gain * noise_rms) ** 2
    sinad = 10 * math.log10(signal / (signal * 10 ** (thd / 10) + noise))
    return thd, sinad, swing


def offset_step(channel, settle_pulse, stop):
    """Time for the output to come back within 50 mV after a 100 mV input step."""
    def vin(t):
        return OFFSET_STEP if t >= STEP_AT else 0.0

    def settle(t):
        return settle_pulse and STEP_AT <= t < STEP_AT + SETTLE_PULSE

    step = 1e-3
    time, output, _ = channel.run(vin, stop, step, settle=settle, max_step=5e-3)
    after = time >= STEP_AT
    outside = np.flatnonzero(after & (np.abs(output) > RECOVERY_WINDOW))
    if outside.size == 0:
        return 0.0, float(output[-1])
    last = outside[-1]
    if last == time.size - 1:
        return math.inf, float(output[-1])
    return float(time[last + 1] - STEP_AT), float(output[-1])


def pulse_train(t):
    """One-sided, triangular QRS-like pulses at 1.2 Hz, 10 mV peak at the input."""
    phase = (t * PULSE_RATE) % 1.0 / PULSE_RATE
    return PULSE_PEAK * max(0.0, 1 - abs(phase - PULSE_WIDTH / 2) / (PULSE_WIDTH / 2))


def baseline(channel, stop):
    """Output just before each pulse, first and last, in mV."""
    time, output, _ = channel.run(pulse_train, stop, 1e-3, max_step=2e-3)
    starts = np.arange(1, int(stop * PULSE_RATE)) / PULSE_RATE - 1e-3
    levels = np.interp(starts, time, output) * 1e3
    return float(levels[0]), float(levels[-1]), float(np.max(np.abs(levels)))


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    simulator = blocks.Simulator(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder / "blocks")
    temperature = float(settings["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    models, fitted = channels(simulator, settings)
    noise = models["pemlin"].noise_rms(temperature)
    lines = [f"corner {corner}; model fitted to the extracted blocks; input noise {noise * 1e6:.3f} uVrms"]

    # THD and SINAD against amplitude
    rows = []
    for name, channel in models.items():
        for frequency in FREQUENCIES:
            for vout_vpp in AMPLITUDES_VPP:
                try:
                    thd, sinad, swing = tone_figures(channel, vout_vpp, frequency, noise)
                except (model.ModelError, measure.MeasureError) as error:
                    lines.append(f"{name} {frequency:g} Hz {vout_vpp:g} Vpp: no figure ({error})")
                    continue
                rows.append([name, "model", corner, frequency, round(swing, 4), round(thd, 2), round(sinad, 2)])
                lines.append(f"{name} {frequency:g} Hz {swing:.3f} Vpp: THD {thd:.2f} dB, SINAD {sinad:.2f} dB")
    with (folder / "records.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["channel", "source", "corner", "freq_hz", "vout_vpp", "thd_db", "sinad_db"])
        writer.writerows(rows)

    # Electrode-offset step, with and without a settle pulse
    for name, channel in models.items():
        for pulse, stop in ((False, 30.0), (True, 3.0)):
            label = "with a 20 ms settle pulse" if pulse else "without settle"
            try:
                recovery, last = offset_step(channel, pulse, stop)
            except model.ModelError as error:
                lines.append(f"{name} 100 mV offset step {label}: no figure ({error})")
                continue
            shown = f"{recovery * 1e3:.1f} ms" if math.isfinite(recovery) else f"not within {stop - STEP_AT:g} s"
            lines.append(f"{name} 100 mV offset step {label}: back within 50 mV {shown}; "
                         f"output {last * 1e3:.1f} mV at {stop:g} s")

    # Baseline under one-sided pulses
    for name, channel in models.items():
        try:
            first, last, largest = baseline(channel, 30.0)
        except model.ModelError as error:
            lines.append(f"{name} QRS-like pulses 1.2 Hz, 30 s: no figure ({error})")
            continue
        lines.append(f"{name} QRS-like pulses 1.2 Hz, 30 s: baseline {first:.2f} mV after the first pulse, "
                     f"{last:.2f} mV after the last, largest {largest:.2f} mV")

    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"record_rows = {len(rows)}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, measure.MeasureError) as error:
        print(f"pemlin.records: {error}", file=sys.stderr)
        sys.exit(1)
