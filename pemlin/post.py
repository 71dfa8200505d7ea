"""Bench post-processing: python3 -m pemlin.post KIND FILE [options]."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from pemlin import measure
from pemlin.wrdata import read_wrdata


class PostError(ValueError):
    """A command line or record that gives no figure."""


class _Parser(argparse.ArgumentParser):
    # Usage errors exit with status 1 like every other failure, not argparse's 2.
    def error(self, message):
        raise PostError(message)


def _data_path(name):
    path = Path(name)
    directory = os.environ.get("SIGNOFF_DIR")
    if directory and not path.is_absolute():
        path = Path(directory) / path
    return path


def _columns(path, scale, count, kind):
    """Scale and the record's columns, checked for number and type."""
    values, columns = read_wrdata(path, scale=scale)
    vectors = list(columns.values())
    if len(vectors) not in count:
        expected = " or ".join(str(number) for number in count)
        raise PostError(f"{path}: {kind} needs {expected} vectors after {scale}, found {len(vectors)}")
    wanted_complex = scale == "frequency"
    for name, vector in columns.items():
        if np.iscomplexobj(vector) != wanted_complex:
            raise PostError(f"{path}: vector {name} must be {'complex' if wanted_complex else 'real'}")
    return values, vectors


def _difference(vectors):
    return vectors[0] - vectors[1] if len(vectors) == 2 else vectors[0]


# Kinds

def _thd(options):
    time, vectors = _columns(_data_path(options.file), "time", (1, 2), "thd")
    signal = _difference(vectors)
    figure = measure.thd_db(time, signal, options.freq, options.settle, options.periods)
    swing = measure.fundamental_vpp(time, signal, options.freq, options.settle, options.periods)
    return [(options.name, figure), ("vout_vpp", swing)]


def _sinad(options):
    time, vectors = _columns(_data_path(options.file), "time", (1, 2), "sinad")
    figure = measure.sinad_db(time, _difference(vectors), options.freq, options.start, options.stop)
    return [(options.name, figure)]


def _corners(options):
    freq, vectors = _columns(_data_path(options.file), "frequency", (1, 2), "corners")
    corners = measure.corner_frequencies(freq, _difference(vectors), options.ref)
    return [
        (f"gain_{options.ref:g}hz_db", corners.gain_db),
        ("fhp_hz", corners.low_hz),
        ("flp_hz", corners.high_hz),
    ]


def _match(options):
    freq, vectors = _columns(_data_path(options.file), "frequency", (2,), "match")
    pemlin, reference = (measure.corner_frequencies(freq, vector, options.ref) for vector in vectors)
    return [
        ("fhp_hz", pemlin.low_hz),
        ("fhp_reference_hz", reference.low_hz),
        ("fhp_ratio", reference.low_hz / pemlin.low_hz),
    ]


def _margin(options):
    freq, vectors = _columns(_data_path(options.file), "frequency", (1,), "margin")
    return [(options.name, measure.phase_margin_deg(freq, vectors[0]))]


def _settle(options):
    time, vectors = _columns(_data_path(options.file), "time", (3,), "settle")
    supply, outp, outn = vectors
    figure = measure.settle_ms(
        time, supply, [outp, outn], options.vcm, options.window,
        vdd_final=options.vdd, before=options.before)
    return [(options.name, figure)]


def _recovery(options):
    time, vectors = _columns(_data_path(options.file), "time", (2,), "recovery")
    outp, outn = vectors
    common = (outp + outn) / 2
    return [
        (options.name, measure.recovery_ms(time, [outp, outn], options.vcm, options.window,
                                           release=options.release, stop=options.stop)),
        (options.ripple_name, measure.ripple_mv(time, common, options.stop - options.tail, options.stop)),
    ]


def _improvement(options):
    time, vectors = _columns(_data_path(options.file), "time", (2,), "improvement")
    pemlin_thd, reference_thd = (
        measure.thd_db(time, vector, options.freq, options.settle, options.periods) for vector in vectors)
    swing, reference_swing = (
        measure.fundamental_vpp(time, vector, options.freq, options.settle, options.periods) for vector in vectors)
    return [
        ("vout_vpp", swing),
        ("vout_reference_vpp", reference_swing),
        ("thd_db", pemlin_thd),
        ("thd_reference_db", reference_thd),
        (options.name, reference_thd - pemlin_thd),
    ]


# Chopped channel kinds

def _chop_record(options):
    time, vectors = _columns(_data_path(options.file), "time", (4,), "chop_record")
    vout, source, vin, iin = vectors
    period = 1 / options.fchop
    window = (options.freq, period, options.start, options.stop)
    out_tone, _, _ = measure.tone_fit(time, vout, *window)
    source_tone, _, _ = measure.tone_fit(time, source, *window)
    vin_tone, _, _ = measure.tone_fit(time, vin, *window)
    iin_tone, _, _ = measure.tone_fit(time, iin, *window)
    if source_tone == 0 or iin_tone == 0:
        raise PostError(f"{options.file}: no {options.freq:g} Hz component in the source or the input current")
    return [
        ("sinad_db", measure.fitted_sinad_db(time, vout, source, *window)),
        ("gain_db", 20 * np.log10(abs(out_tone / source_tone))),
        ("zin_mohm", 1e-6 * abs(vin_tone / iin_tone)),
    ]


def _chop_thd(options):
    time, vectors = _columns(_data_path(options.file), "time", (1,), "chop_thd")
    figure, swing = measure.chopped_thd_db(
        time, vectors[0], options.freq, 1 / options.fchop, options.start, options.periods)
    return [(options.name, figure), ("vout_vpp", swing)]


def _chop_levels(options):
    time, vectors = _columns(_data_path(options.file), "time", (1,), "chop_levels")
    period = 1 / options.fchop
    levels = []
    for index in range(options.count):
        end = options.first + (index + 1) * options.hold
        levels.append(measure.window_mean(time, vectors[0], end - options.average * period, end))
    figure, swing = measure.level_thd_db(levels)
    return [(options.name, figure), ("vout_vpp", swing)]


def _chop_step(options):
    time, vectors = _columns(_data_path(options.file), "time", (1,), "chop_step")
    step, settle, overshoot = measure.step_settling(
        time, vectors[0], 1 / options.fchop, options.step_time, options.stop, options.tolerance)
    return [
        ("gain_db", 20 * np.log10(abs(step / options.step))),
        ("settle_ms", settle),
        ("overshoot_pct", overshoot),
    ]


def _chop_zero(options):
    time, vectors = _columns(_data_path(options.file), "time", (1, 3), "chop_zero")
    period = 1 / options.fchop
    mean = measure.window_mean(time, vectors[0], options.start, options.stop)
    ripples = measure.period_ripple_mv(time, vectors[0], period, options.start, options.stop)
    figures = [
        (options.offset_name, 1e6 * mean / options.gain),
        (options.ripple_name, float(ripples.max())),
    ]

    # Supply and clock pin power, when the record has them
    if len(vectors) == 3:
        supply = measure.window_mean(time, vectors[1], options.start, options.stop)
        clock = measure.window_mean(time, vectors[2], options.start, options.stop)
        figures += [("power_uw", 1e6 * (supply + clock)), ("clock_pin_nw", 1e9 * clock)]
    return figures


def _ripple_step(options):
    time, vectors = _columns(_data_path(options.file), "time", (1,), "ripple_step")
    period = 1 / options.fchop
    count = math.floor((options.stop - options.kick) / period + measure.WHOLE_PERIOD_TOLERANCE)
    ripples = measure.period_ripple_mv(time, vectors[0], period, options.kick, options.kick + count * period)
    tail = max(1, count // 10)
    outside = np.flatnonzero(ripples > options.threshold)
    if outside.size and outside[-1] >= count - tail:
        raise PostError(f"{options.file}: ripple is still above {options.threshold:g} mV in the last tenth of the record")
    settle = 0.0 if outside.size == 0 else (outside[-1] + 1) * period
    return [
        ("kick_ripple_mv", float(ripples.max())),
        ("ripple_settle_ms", 1e3 * settle),
        ("ripple_end_mv", float(ripples[-tail:].max())),
    ]


def _chopped_kind(kinds, name, help_text, run):
    """A chopped-record kind: its file and the chopping frequency."""
    kind = kinds.add_parser(name, help=help_text)
    kind.add_argument("file")
    kind.add_argument("--fchop", type=float, default=10e3)
    kind.set_defaults(run=run)
    return kind


def _parser():
    parser = _Parser(prog="python3 -m pemlin.post", description="Print bench figures as name = value.")
    kinds = parser.add_subparsers(dest="kind", required=True, parser_class=_Parser)

    thd = kinds.add_parser("thd", help="THD of one voltage or the difference of two")
    thd.add_argument("file")
    thd.add_argument("--freq", type=float, default=5.0)
    thd.add_argument("--settle", type=float, default=1.0)
    thd.add_argument("--periods", type=int, default=4)
    thd.add_argument("--name", default="thd_db")
    thd.set_defaults(run=_thd)

    sinad = kinds.add_parser("sinad", help="SINAD of one voltage or the difference of two")
    sinad.add_argument("file")
    sinad.add_argument("--freq", type=float, default=10.0)
    sinad.add_argument("--start", type=float, default=1.0)
    sinad.add_argument("--stop", type=float, default=2.0)
    sinad.add_argument("--name", default="sinad_db")
    sinad.set_defaults(run=_sinad)

    improvement = kinds.add_parser("improvement", help="THD of the second voltage less that of the first")
    improvement.add_argument("file")
    improvement.add_argument("--freq", type=float, default=5.0)
    improvement.add_argument("--settle", type=float, default=1.0)
    improvement.add_argument("--periods", type=int, default=4)
    improvement.add_argument("--name", default="improvement_db")
    improvement.set_defaults(run=_improvement)

    corners = kinds.add_parser("corners", help="gain at --ref and both half-power frequencies")
    corners.add_argument("file")
    corners.add_argument("--ref", type=float, default=10.0)
    corners.set_defaults(run=_corners)

    match = kinds.add_parser("match", help="high-pass corners of two responses and their ratio")
    match.add_argument("file")
    match.add_argument("--ref", type=float, default=10.0)
    match.set_defaults(run=_match)

    margin = kinds.add_parser("margin", help="phase margin of a loop gain")
    margin.add_argument("file")
    margin.add_argument("--name", default="pm_dm_deg")
    margin.set_defaults(run=_margin)

    # The supply default follows the corner, so a bench at 1.62 V needs no option.
    settle = kinds.add_parser("settle", help="time from supply at 90 percent until both outputs hold vcm")
    settle.add_argument("file")
    settle.add_argument("--vcm", type=float, default=0.6)
    settle.add_argument("--window", type=float, default=0.05)
    settle.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    settle.add_argument("--before", type=float, default=0.1)
    settle.add_argument("--name", default="settle_ms")
    settle.set_defaults(run=_settle)

    recovery = kinds.add_parser("recovery", help="common-mode recovery after a release, and the ripple left at the end")
    recovery.add_argument("file")
    recovery.add_argument("--vcm", type=float, default=0.6)
    recovery.add_argument("--window", type=float, default=0.01)
    recovery.add_argument("--release", type=float, required=True)
    recovery.add_argument("--stop", type=float, required=True)
    recovery.add_argument("--tail", type=float, default=0.005)
    recovery.add_argument("--name", default="recovery_ms")
    recovery.add_argument("--ripple-name", default="ripple_mv")
    recovery.set_defaults(run=_recovery)

    record = _chopped_kind(kinds, "chop_record", "SINAD, gain and input impedance of a chopped channel's tone record", _chop_record)
    record.add_argument("--freq", type=float, default=10.0)
    record.add_argument("--start", type=float, required=True)
    record.add_argument("--stop", type=float, required=True)

    chop_thd = _chopped_kind(kinds, "chop_thd", "THD of a chopped output, averaged over each chopper period", _chop_thd)
    chop_thd.add_argument("--freq", type=float, default=5.0)
    chop_thd.add_argument("--start", type=float, required=True)
    chop_thd.add_argument("--periods", type=int, default=1)
    chop_thd.add_argument("--name", default="thd_db")

    levels = _chopped_kind(kinds, "chop_levels", "THD of a sine from a chopped output's averages at equally spaced phases", _chop_levels)
    levels.add_argument("--first", type=float, required=True, help="start of the first level, s")
    levels.add_argument("--hold", type=float, required=True, help="time each level is held, s")
    levels.add_argument("--count", type=int, default=16)
    levels.add_argument("--average", type=int, default=2, help="chopper periods averaged at the end of each level")
    levels.add_argument("--name", default="thd_db")

    step = _chopped_kind(kinds, "chop_step", "DC gain, settling time and overshoot of a chopped output after an input step", _chop_step)
    step.add_argument("--step-time", type=float, required=True)
    step.add_argument("--stop", type=float, required=True)
    step.add_argument("--step", type=float, required=True)
    step.add_argument("--tolerance", type=float, default=0.01)

    zero = _chopped_kind(kinds, "chop_zero", "input-referred offset and ripple of a chopped output at zero input", _chop_zero)
    zero.add_argument("--start", type=float, required=True)
    zero.add_argument("--stop", type=float, required=True)
    zero.add_argument("--gain", type=float, default=100.0)
    zero.add_argument("--offset-name", default="offset_uv")
    zero.add_argument("--ripple-name", default="ripple_mv")

    ripple_step = _chopped_kind(kinds, "ripple_step", "ripple after an offset kick and the time until it stays below a threshold", _ripple_step)
    ripple_step.add_argument("--kick", type=float, required=True)
    ripple_step.add_argument("--stop", type=float, required=True)
    ripple_step.add_argument("--threshold", type=float, default=2.0)
    return parser


def main(arguments=None):
    try:
        options = _parser().parse_args(arguments)
        figures = options.run(options)
        for name, value in figures:
            if not np.isfinite(value):
                raise PostError(f"{name} is not finite ({value})")
    except ValueError as error:
        message = " ".join(str(error).split())
        print(f"pemlin.post: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
