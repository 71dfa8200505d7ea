"""Generated the wrdata cases in this folder. Run by hand: python3 tests/cases/make_cases.py"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 20261223


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def write(name, names, columns):
    lines = [header(names)] + [row(values) for values in zip(*columns)]
    (HERE / name).write_text("".join(lines))
    return lines


def uneven_time(rng, stop, points):
    steps = rng.uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def complex_columns(values):
    return [values.real, values.imag]


def main():
    rng = np.random.default_rng(SEED)

    # THD, differential pair of outputs
    # 5 Hz, 0.5 V amplitude, 1 % third and 0.5 % second harmonic in the difference.
    # A start-up transient before 0.95 s and a 50 Hz common mode cancel out of the answer.
    time = uneven_time(rng, 1.8, 1300)
    phase = 2 * math.pi * 5 * time
    difference = 0.5 * np.sin(phase) + 0.0025 * np.sin(2 * phase + 0.3) + 0.005 * np.sin(3 * phase + 1.0)
    startup = np.where(time < 0.95, 0.4 * np.exp(-time / 0.1) * np.cos(2 * math.pi * 37 * time), 0.0)
    common = 0.6 + 0.05 * np.sin(2 * math.pi * 50 * time) + startup
    write("thd_channel.dat", ["time", "v(outp)", "v(outn)"],
          [time, common + difference / 2, common - difference / 2])

    # SINAD, one output
    # 10 Hz, 1 % third and 0.3 % second harmonic, so SINAD = -10 log10(1e-4 + 9e-6).
    time = uneven_time(rng, 2.0, 1500)
    phase = 2 * math.pi * 10 * time
    tone = 0.6 + 0.25 * (np.sin(phase) + 0.003 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase + 0.5))
    write("sinad_tone.dat", ["time", "v(out)"], [time, tone])

    # Channel response
    # Gain 100 between a 0.3 Hz high-pass and a 4 kHz low-pass, split over two outputs with a common part.
    frequency = np.logspace(-6, 6, 241)
    s = 1j * frequency
    response = 100 * (s / 0.3) / (1 + s / 0.3) / (1 + s / 4000)
    common = 0.2 / (1 + s / 50)
    write("ac_channel.dat", ["frequency", "v(outp)", "v(outp)", "v(outn)", "v(outn)"],
          [frequency] + complex_columns(common + response / 2) + complex_columns(common - response / 2))
    write("ac_single.dat", ["frequency", "v(out)", "v(out)"], [frequency] + complex_columns(response))

    # Loop gain
    # 1000 / ((1 + s/p1)(1 + s/p2)) with poles at 10 Hz and 10 kHz.
    frequency = np.logspace(0, 8, 161)
    s = 1j * frequency
    write("loop_gain.dat", ["frequency", "v(loop)", "v(loop)"],
          [frequency] + complex_columns(1000 / ((1 + s / 10) * (1 + s / 1e4))))

    # Power-up
    # Supply ramps to 1.8 V over 1 ms, so it reaches 90 % at 0.9 ms.
    # Outputs approach 0.6 V from 0 V with 4 ms and 6 ms time constants.
    time = np.unique(np.concatenate((np.linspace(0, 2e-3, 201), np.linspace(2e-3, 0.12, 591))))
    supply = 1.8 * np.clip(time / 1e-3, 0, 1)
    write("powerup.dat", ["time", "v(vdd)", "v(outp)", "v(outn)"],
          [time, supply, 0.6 * (1 - np.exp(-time / 4e-3)), 0.6 * (1 - np.exp(-time / 6e-3))])

    # Garbled records
    time = np.linspace(0, 1e-3, 6)
    good = write("short_good.dat", ["time", "v(out)"], [time, np.sin(time * 1e3)])
    (HERE / "empty.dat").write_text("")
    (HERE / "header_only.dat").write_text(good[0])
    (HERE / "no_header.dat").write_text("".join(good[1:]))
    (HERE / "truncated.dat").write_text("".join(good)[:-12])
    (HERE / "text_field.dat").write_text("".join(good[:3]) + good[3].replace("e", "x", 1) + "".join(good[4:]))
    (HERE / "nan_field.dat").write_text("".join(good[:4]) + " 6.00000000e-04  nan            \n" + "".join(good[5:]))
    (HERE / "backwards.dat").write_text("".join(good[:3]) + good[4] + good[3] + "".join(good[5:]))
    (HERE / "wide_row.dat").write_text("".join(good[:2]) + good[2].rstrip("\n") + " 1.0\n" + "".join(good[3:]))

    # THD of two channels on one record
    # 1 % third harmonic in the first (-40 dB), 3 % in the second (-30.46 dB).
    # Its own generator, so that the cases above stay as they were.
    time = uneven_time(np.random.default_rng(SEED + 1), 1.8, 1300)
    phase = 2 * math.pi * 5 * time
    first = 0.5 * (np.sin(phase) + 0.01 * np.sin(3 * phase))
    second = 0.5 * (np.sin(phase) + 0.03 * np.sin(3 * phase))
    write("thd_pair.dat", ["time", "vout", "voutconv"], [time, first, second])

    # Two channel responses, high-pass at 0.3 Hz and at 0.36 Hz, so the ratio is 1.2.
    frequency = np.logspace(-6, 6, 241)
    s = 1j * frequency
    first = 100 * (s / 0.3) / (1 + s / 0.3) / (1 + s / 4000)
    second = 100 * (s / 0.36) / (1 + s / 0.36) / (1 + s / 4000)
    write("ac_pair.dat", ["frequency", "vout", "vout", "voutconv", "voutconv"],
          [frequency] + complex_columns(first) + complex_columns(second))

    # Common-mode kick released at 6 ms: outputs 0.2 V high, back with 0.1 ms and 0.2 ms,
    # and 0.5 mV of 1 kHz common mode left over the last 5 ms of a 30 ms record.
    time = np.linspace(0, 30e-3, 3001)
    after = np.clip(time - 6e-3, 0, None)
    rest = 0.5e-3 * np.sin(2 * math.pi * 1e3 * time) * (time > 6e-3)
    outp = 0.6 + np.where(time < 6e-3, 0.2 * time / 6e-3, 0.2 * np.exp(-after / 1e-4)) + rest
    outn = 0.6 + np.where(time < 6e-3, 0.2 * time / 6e-3, 0.2 * np.exp(-after / 2e-4)) + rest
    write("cm_recovery.dat", ["time", "v(outp)", "v(outn)"], [time, outp, outn])


if __name__ == "__main__":
    main()
