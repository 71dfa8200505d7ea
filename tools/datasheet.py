"""The datasheet's plots in doc/plots/, drawn from the runs in build/datasheet/ and runs/.

    python3 tools/datasheet.py                  every plot
    python3 tools/datasheet.py noise cm_step    some of them

tools/datasheet_runs.py curves fills build/datasheet/ (make datasheet_runs), and
tools/datasheet_runs.py thd writes runs/thd_amplitude_transistor.csv (make thd_points).
A plot whose input is missing or unreadable is not drawn: the script names it
and the file, draws the others, and exits with status 1.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, MaxNLocator, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pemlin.wrdata import read_wrdata  # noqa: E402

RUNS = ROOT / "build/datasheet"
PLOTS = ROOT / "doc/plots"
CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CORNER_MARKERS = {"tt": "o", "slow": "s", "fast": "^"}
CORNER_LINES = {"tt": "-", "slow": "--", "fast": ":"}
CHANNEL_COLOURS = {"pemlin": "tab:blue", "conventional": "tab:orange"}
SIZE = (6, 4)
DPI = 100
FHP_LIMIT_HZ = 0.5
NOISE_BAND_HZ = (0.5, 250)
# Kick of benches/cm_recovery.sp: on at 5 ms, off at 6 ms, 10 us edges.
KICK_MS = (5.0, 6.0)
KICK_EDGE_MS = 0.01
CM_WINDOWS_MS = ((4.98, 5.10), (5.98, 6.10))
THD_HEADER = ["channel", "source", "corner", "freq_hz", "vout_vpp", "thd_db", "sinad_db"]
THD_TRANSISTOR = ROOT / "runs/thd_amplitude_transistor.csv"
THD_MODEL = ROOT / "runs/thd_amplitude_model.csv"
THD_FREQUENCY = 5.0
THD_TICKS_VPP = (0.25, 0.5, 1, 2)


class InputError(Exception):
    """An input file that is missing or cannot be read in full."""


# Inputs

def run_file(bench, corner, name):
    return RUNS / f"{bench}_{corner}" / "spec" / bench / corner / name


def need(path):
    if not path.is_file():
        if path == THD_TRANSISTOR:
            maker = "make thd_points"
        elif RUNS in path.parents:
            maker = "make datasheet_runs"
        else:
            maker = "another script"
        raise InputError(f"{path.relative_to(ROOT)} is missing; {maker} writes it")
    return path


def wrdata(path, **options):
    try:
        return read_wrdata(need(path), **options)
    except ValueError as error:
        raise InputError(str(error)) from None


def deck_param(bench, corner, name):
    """The last value that a run's deck gives the parameter name."""
    path = need(run_file(bench, corner, "run.sp"))
    values = re.findall(rf"^\.param {name}=(\S+)\s*$", path.read_text(), flags=re.M)
    if not values:
        raise InputError(f"{path.relative_to(ROOT)} sets no {name}")
    return float(values[-1])


def figures():
    """{(bench, corner, figure): value} from build/datasheet/figures.csv, with each run's netlist."""
    path = need(RUNS / "figures.csv")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    table = {}
    for number, row in enumerate(rows, 2):
        try:
            table[row["bench"], row["corner"], row["figure"]] = float(row["value"])
            table[row["bench"], row["corner"], "netlist"] = row["netlist"]
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path.relative_to(ROOT)}:{number}: unreadable row {row}") from None
    return table


def check_extracted(table, bench):
    """The plots' titles say extracted, so every corner's run must have been."""
    for corner in CORNERS:
        netlist = figure(table, bench, corner, "netlist")
        if netlist != "extracted":
            raise InputError(f"{bench} at {corner} ran on the {netlist or 'unknown'} netlist, not the extraction")


def figure(table, bench, corner, name):
    try:
        return table[bench, corner, name]
    except KeyError:
        raise InputError(f"build/datasheet/figures.csv has no {bench} {name} at {corner}") from None


def thd_points(path):
    """Rows of a THD-against-amplitude file, checked field by field."""
    with open(need(path), newline="") as handle:
        # Leading lines that begin with # name the generator.
        lines = handle.read().splitlines()
        first = 0
        while first < len(lines) and lines[first].startswith("#"):
            first += 1
        reader = csv.reader(lines[first:])
        header = next(reader, None)
        if header != THD_HEADER:
            raise InputError(f"{path.relative_to(ROOT)}:{first + 1}: header is {header}, "
                             f"expected {','.join(THD_HEADER)}")
        rows = []
        for number, fields in enumerate(reader, first + 2):
            if len(fields) != len(THD_HEADER):
                raise InputError(f"{path.relative_to(ROOT)}:{number}: {len(fields)} fields, expected {len(THD_HEADER)}")
            row = dict(zip(THD_HEADER, fields))
            if (row["channel"] not in CHANNEL_COLOURS or row["corner"] not in CORNERS
                    or row["source"] not in ("model", "extracted", "schematic")):
                raise InputError(f"{path.relative_to(ROOT)}:{number}: unknown channel, corner or source in {fields}")
            try:
                for name in ("freq_hz", "vout_vpp", "thd_db", "sinad_db"):
                    row[name] = float(row[name])
                    if not math.isfinite(row[name]):
                        raise ValueError
            except ValueError:
                raise InputError(f"{path.relative_to(ROOT)}:{number}: {name} is not a finite number") from None
            rows.append(row)
    if not rows:
        raise InputError(f"{path.relative_to(ROOT)} holds no points")
    return rows


def save(fig, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    fig.tight_layout()
    # No software tag, so that the same data draw the same file.
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path.relative_to(ROOT)}")


# Plots

def gain_phase():
    check_extracted(figures(), "ac")
    responses = {corner: wrdata(run_file("ac", corner, "ac.dat"), complex_names={"vout"}, scale="frequency")
                 for corner in CORNERS}
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (freq, columns) in responses.items():
        vout = columns["vout"]
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(vout)), color=CORNER_COLOURS[corner], label=corner)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(vout))), color=CORNER_COLOURS[corner], label=corner)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (degrees)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_yticks(range(-90, 91, 45))
    phase_axis.set_xlim(1e-6, 1e5)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", alpha=0.4)
    gain_axis.legend(loc="lower center")
    gain_axis.set_title("Differential gain and phase at code 4, extracted")
    save(fig, "gain_phase.png")


def fhp_code():
    table = figures()
    check_extracted(table, "fhp_code")
    codes = list(range(8))
    lowest, highest = FHP_LIMIT_HZ, FHP_LIMIT_HZ
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = [figure(table, "fhp_code", corner, f"fhp_code{code}_hz") for code in codes]
        axis.semilogy(codes, values, marker=CORNER_MARKERS[corner], color=CORNER_COLOURS[corner], label=corner)
        lowest = min(lowest, *values)
        highest = max(highest, *values)
    axis.axhline(FHP_LIMIT_HZ, color="black", linestyle="--", linewidth=1,
                 label="0.5 Hz, specification limit at code 4")
    slow_top = figure(table, "fhp_code", "slow", "fhp_code7_hz")
    axis.annotate("slow: floored by the device model's 1e-15 S shunt", xy=(3.5, slow_top),
                  xytext=(3.5, slow_top / 2.2), ha="center", va="top", fontsize=8, color=CORNER_COLOURS["slow"])
    axis.set_xlabel("code (c2 c1 c0)")
    axis.set_ylabel("high-pass corner (Hz)")
    axis.set_xticks(codes)
    axis.set_ylim(lowest / 4, highest * 4)
    axis.grid(True, which="major", alpha=0.4)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("High-pass corner against code, extracted")
    save(fig, "fhp_code.png")


def noise():
    table = figures()
    check_extracted(table, "noise_density")
    check_extracted(table, "noise")
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, columns = wrdata(run_file("noise_density", corner, "noise_density.dat"), scale="frequency")
        if "inoise_spectrum" not in columns:
            raise InputError(f"noise_density.dat at {corner} holds no inoise_spectrum")
        total = figure(table, "noise", corner, "noise_uvrms")
        axis.loglog(freq, 1e9 * columns["inoise_spectrum"], color=CORNER_COLOURS[corner],
                    label=f"{corner}: {total:.2f} uVrms over 0.5 to 250 Hz")
    axis.axvspan(*NOISE_BAND_HZ, color="grey", alpha=0.12, label="0.5 to 250 Hz, integrated")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"input-referred noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.grid(True, which="major", alpha=0.4)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Input-referred noise density at code 4, extracted")
    save(fig, "noise.png")


def cm_step():
    check_extracted(figures(), "cm_recovery")
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for corner in CORNERS:
        time, columns = wrdata(run_file("cm_recovery", corner, "cm_recovery.dat"), scale="time")
        if set(columns) != {"v(outp)", "v(outn)"}:
            raise InputError(f"cm_recovery.dat at {corner} holds {sorted(columns)}, not v(outp) and v(outn)")
        vcm = deck_param("cm_recovery", corner, "vcm")
        time_ms = 1e3 * time
        common_mv = 1e3 * ((columns["v(outp)"] + columns["v(outn)"]) / 2 - vcm)
        for axis, (start, stop) in zip(axes, CM_WINDOWS_MS):
            shown = (time_ms >= start) & (time_ms <= stop)
            if np.count_nonzero(shown) < 10:
                raise InputError(f"cm_recovery.dat at {corner} has too few points from {start} to {stop} ms")
            axis.plot(time_ms[shown], common_mv[shown], color=CORNER_COLOURS[corner], label=corner)
    for axis, (start, stop), edge in zip(axes, CM_WINDOWS_MS, ("kick rises", "kick falls")):
        axis.axvspan(KICK_MS[0], KICK_MS[1] + KICK_EDGE_MS, color="grey", alpha=0.12,
                     label="5 uA into each output")
        axis.set_xlim(start, stop)
        axis.xaxis.set_major_locator(MaxNLocator(4))
        axis.set_xlabel("time (ms)")
        axis.set_title(edge, fontsize=9)
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("output common mode - vcm (mV)")
    axes[1].legend(loc="upper right", fontsize=8)
    fig.suptitle("Output common mode at a 1 ms common-mode kick, extracted")
    save(fig, "cm_step.png")


def thd_amplitude():
    transistor = thd_points(THD_TRANSISTOR)
    if THD_MODEL.is_file():
        # The model's records hold 1, 40 and 5 Hz; the transistor points are at 5 Hz.
        model = [row for row in thd_points(THD_MODEL) if row["freq_hz"] == THD_FREQUENCY]
        if not model:
            raise InputError(f"{THD_MODEL.relative_to(ROOT)} holds no point at {THD_FREQUENCY:g} Hz")
    else:
        model = []
        print(f"{THD_MODEL.relative_to(ROOT)} is missing: thd_amplitude.png shows the transistor points only")
    fig, axis = plt.subplots(figsize=SIZE)
    for channel in CHANNEL_COLOURS:
        for corner in CORNERS:
            line = sorted((row["vout_vpp"], row["thd_db"]) for row in model
                          if row["channel"] == channel and row["corner"] == corner)
            if line:
                axis.semilogx(*zip(*line), color=CHANNEL_COLOURS[channel], linestyle=CORNER_LINES[corner])
            points = sorted((row["vout_vpp"], row["thd_db"]) for row in transistor
                            if row["channel"] == channel and row["corner"] == corner)
            if points:
                axis.semilogx(*zip(*points), linestyle="none", marker=CORNER_MARKERS[corner],
                              color=CHANNEL_COLOURS[channel], markerfacecolor="none")

    # Legend by channel, corner and source
    handles = []
    for channel, colour in CHANNEL_COLOURS.items():
        sources = sorted({row["source"] for row in transistor if row["channel"] == channel})
        label = f"{channel} ({' and '.join(sources)})" if sources else channel
        handles.append(Line2D([], [], color=colour, linewidth=4, label=label))
    handles += [Line2D([], [], color="black", marker=CORNER_MARKERS[corner], markerfacecolor="none",
                       linestyle=CORNER_LINES[corner] if model else "none", label=corner) for corner in CORNERS]
    handles.append(Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                          label="transistor runs"))
    if model:
        handles.append(Line2D([], [], color="grey", label="model"))
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0, fontsize=8)
    axis.set_xticks(THD_TICKS_VPP)
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.xaxis.set_minor_locator(NullLocator())
    axis.set_xlabel("differential output amplitude (Vpp)")
    axis.set_ylabel("THD (dB)")
    axis.grid(True, which="major", alpha=0.4)
    frequencies = {row["freq_hz"] for row in transistor + model}
    axis.set_title("THD against output amplitude at " + ", ".join(f"{value:g}" for value in sorted(frequencies)) + " Hz")
    save(fig, "thd_amplitude.png")


PLOTTERS = {
    "gain_phase": gain_phase,
    "fhp_code": fhp_code,
    "noise": noise,
    "cm_step": cm_step,
    "thd_amplitude": thd_amplitude,
}


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("plots", nargs="*", help="some of " + ", ".join(PLOTTERS) + "; default: every plot")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTTERS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    failed = []
    for name in arguments.plots or PLOTTERS:
        try:
            PLOTTERS[name]()
        except InputError as error:
            print(f"datasheet: {name}.png not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
