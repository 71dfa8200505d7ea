"""Transistor runs behind the datasheet's plots, into build/datasheet/.

    python3 tools/datasheet_runs.py curves   ac, fhp_code, noise, noise_density and
                                             cm_recovery at tt, slow and fast
    python3 tools/datasheet_runs.py thd      thd_ref at four tone amplitudes and the
                                             three corners, into runs/thd_amplitude_transistor.csv

Each bench and corner runs as one `signoff sim --out build/datasheet/BENCH_CORNER`,
at most two ngspice processes at once. signoff sim exits non-zero for a missed
row too, so its exit status is recorded, and a run counts as failed when it
prints no figures or leaves a data file that cannot be read in full. Any failed
run makes the command exit non-zero after the others have run.
"""
import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pemlin import measure  # noqa: E402
from pemlin.wrdata import read_wrdata  # noqa: E402

OUT = ROOT / "build/datasheet"
PROJECT_CONFIG = "signoff/pemlin.toml"
DATASHEET_CONFIG = "tools/datasheet.toml"
CORNERS = ("tt", "slow", "fast")
PARALLEL = 2

# Bench, its configuration and the data files each run must leave.
CURVES = (
    ("ac", PROJECT_CONFIG, ("ac.dat",)),
    ("fhp_code", DATASHEET_CONFIG, tuple(f"fhp_code{code}.dat" for code in range(8))),
    ("noise", PROJECT_CONFIG, ()),
    ("noise_density", DATASHEET_CONFIG, ("noise_density.dat",)),
    ("cm_recovery", PROJECT_CONFIG, ("cm_recovery.dat",)),
)

# Per-side tone amplitudes for about 0.25, 0.5, 1 and 2 Vpp differential output;
# 2.525 mV gives 1 Vpp.
TONE_AMPS = (0.00063125, 0.0012625, 0.002525, 0.00505)
THD_FREQ = 5.0
THD_SETTLE = 1.0
THD_PERIODS = 4
DRIFT_POINTS = 2000
THD_CSV = ROOT / "runs/thd_amplitude_transistor.csv"
THD_RECORD = ROOT / "runs/thd_amplitude_transistor.txt"
CSV_HEADER = ("channel", "source", "corner", "freq_hz", "vout_vpp", "thd_db", "sinad_db")
FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<items>.*)$")
FIGURE_ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf|-inf)$")


class RunFailure(Exception):
    """A run that left no usable figures or data."""


def signoff_sim(config, bench, corner, folder, cores=1, at=None):
    """Run one bench at one corner into folder; return command, exit status and output."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT)),
               "-j", str(cores)]
    if at:
        command += ["--at", at]
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder.parent / f"{folder.name}.log").write_text(output)
    return " ".join(command), result.returncode, output


def worst_of(value):
    """A figure, or the one of larger magnitude where signoff prints a range 'low..high'."""
    ends = [float(end) for end in value.split("..")]
    return max(ends, key=abs)


def figures_of(output, bench):
    """{where: {name: value}} from the lines 'BENCH WHERE: name=value, ...' of signoff sim."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        items = {}
        for item in match["items"].split(","):
            parsed = FIGURE_ITEM.match(item.strip())
            if not parsed:
                raise RunFailure(f"{bench} {match['where']}: no figures: {match['items']}")
            items[parsed["name"]] = worst_of(parsed["value"])
        found[match["where"]] = items
    if not found:
        raise RunFailure(f"{bench}: signoff sim printed no figure line")
    return found


def netlist_of(run, cell):
    """extracted or schematic, from the header signoff writes above each cell in the run's cells.spice."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise RunFailure(f"{cells} is missing")
    headers = re.findall(rf"^\* {cell}(, extracted by Magic)?\s*$", cells.read_text(), flags=re.M)
    if len(headers) != 1:
        raise RunFailure(f"{cells} does not say once which netlist of {cell} it holds")
    return "extracted" if headers[0] else "schematic"


def run_folders(folder, bench):
    folders = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise RunFailure(f"{folder}: no run folder under spec/{bench}")
    return folders


# Curves

def curve_job(job):
    bench, config, data_files, corner = job
    folder = OUT / f"{bench}_{corner}"
    command, status, output = signoff_sim(config, bench, corner, folder)
    record = {"bench": bench, "corner": corner, "command": command, "status": status, "figures": {},
              "netlist": "", "failure": ""}
    try:
        figures = figures_of(output, bench)
        if corner not in figures:
            raise RunFailure(f"{bench}: no figure line for {corner}")
        record["figures"] = figures[corner]
        (run,) = run_folders(folder, bench)
        record["netlist"] = netlist_of(run, "pemlin_channel")
        for name in data_files:
            read_wrdata(run / name)
    except (RunFailure, ValueError) as error:
        record["failure"] = str(error)
    return record


def curves():
    jobs = [(bench, config, data_files, corner) for bench, config, data_files in CURVES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        records = list(pool.map(curve_job, jobs))

    # Figures table and record
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("bench", "corner", "figure", "value", "netlist"))
        for record in records:
            for name, value in record["figures"].items():
                writer.writerow((record["bench"], record["corner"], name, f"{value:.6g}", record["netlist"]))
    lines = ["Transistor runs behind the datasheet's plots, written by tools/datasheet_runs.py curves "
             "(make datasheet_runs).", ""]
    for record in records:
        lines.append(f"== {record['command']}")
        lines.append(f"exit {record['status']}, {record['netlist'] or 'netlist unknown'}")
        for name, value in record["figures"].items():
            lines.append(f"{name} = {value:.6g}")
        if record["failure"]:
            lines.append(f"FAILED: {record['failure']}")
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs/datasheet_runs.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [record for record in records if record["failure"]]
    if failed:
        print(f"datasheet_runs: {len(failed)} of {len(records)} runs failed", file=sys.stderr)
        return 1
    return 0


# THD points

def tone_amp_of(run):
    """The tone amplitude that signoff set last in the run's deck."""
    values = re.findall(r"^\.param tone_amp=(\S+)\s*$", (run / "run.sp").read_text(), flags=re.M)
    if not values:
        raise RunFailure(f"{run}/run.sp sets no tone_amp")
    return float(values[-1])


def thd_point(time, signal):
    stop = THD_SETTLE + THD_PERIODS / THD_FREQ
    return (
        measure.fundamental_vpp(time, signal, THD_FREQ, THD_SETTLE, THD_PERIODS),
        measure.thd_db(time, signal, THD_FREQ, THD_SETTLE, THD_PERIODS),
        measure.sinad_db(time, signal, THD_FREQ, THD_SETTLE, stop),
        drift_mv(time, signal, THD_SETTLE, stop),
    )


def drift_mv(time, signal, start, stop):
    """Mean over the last period of the window less that over the first, in mV.

    The output still drifts back from the settle release in the window, and a
    drift leaks into every bin of the rectangular DFT, harmonics included.
    """
    # Time averages on a uniform grid, as ngspice's steps are not even.
    period = 1 / THD_FREQ
    grid = np.arange(DRIFT_POINTS) / DRIFT_POINTS * period
    first = np.interp(start + grid, time, signal).mean()
    last = np.interp(stop - period + grid, time, signal).mean()
    return 1e3 * (last - first)


def thd():
    at = "tone_amp=" + ",".join(f"{amp:g}" for amp in TONE_AMPS)
    rows = []
    lines = [
        "THD and SINAD at 5 Hz against output amplitude, written by tools/datasheet_runs.py thd (make thd_points).",
        "benches/thd_ref.sp runs pemlin and the conventional channel on the same electrodes. pemlin is extracted;",
        "the conventional channel is its schematic top level with estimated wire loads and the schematic",
        "pemlin_pr_conv around the extracted bias, OTA, CMFB and capacitor array.",
        f"THD over harmonics 2 to 10 and SINAD over {THD_PERIODS} periods after {THD_SETTLE:g} s, "
        "with pemlin.measure; vout_vpp is the fundamental's peak-to-peak of the same record.",
        "drift_mv is the mean over the window's last period less that over its first: the output's drift",
        "after the settle release, which leaks into the harmonic bins of a small tone.",
        "",
    ]
    failures = 0
    for corner in CORNERS:
        folder = OUT / f"thd_ref_{corner}"
        command, status, output = signoff_sim(PROJECT_CONFIG, "thd_ref", corner, folder, cores=PARALLEL, at=at)
        lines.append(f"== {command}")
        lines.append(f"exit {status}")
        lines += [f"  {line}" for line in output.splitlines() if line.startswith("thd_ref ")]
        try:
            runs = run_folders(folder, "thd_ref")
        except RunFailure as error:
            lines.append(f"FAILED: {error}")
            failures += len(TONE_AMPS)
            continue
        if len(runs) != len(TONE_AMPS):
            lines.append(f"FAILED: {len(runs)} run folders for {len(TONE_AMPS)} amplitudes")
            failures += 1
        for run in runs:
            try:
                amp = tone_amp_of(run)
                netlist = netlist_of(run, "pemlin_channel")
                if netlist_of(run, "pemlin_pr_conv") != "schematic":
                    raise RunFailure(f"{run}: pemlin_pr_conv is not the schematic")
                time, columns = read_wrdata(run / "thd_ref.dat", scale="time")
                if set(columns) != {"vout", "voutconv"}:
                    raise RunFailure(f"{run}/thd_ref.dat holds {sorted(columns)}, not vout and voutconv")
                for channel, source, name in (("pemlin", netlist, "vout"), ("conventional", "schematic", "voutconv")):
                    vpp, thd_value, sinad_value, drift = thd_point(time, columns[name])
                    rows.append((channel, source, corner, f"{THD_FREQ:g}", f"{vpp:.5g}", f"{thd_value:.4g}",
                                 f"{sinad_value:.4g}"))
                    lines.append(f"{corner} tone_amp={amp:g} {channel}: vout_vpp = {vpp:.4g}, "
                                 f"thd_db = {thd_value:.2f}, sinad_db = {sinad_value:.2f}, drift_mv = {drift:.3g}")
            except (RunFailure, ValueError) as error:
                lines.append(f"FAILED: {run.name}: {error}")
                failures += 1
        lines.append("")

    # Points and record
    (ROOT / "runs").mkdir(exist_ok=True)
    with open(THD_CSV, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        writer.writerows(rows)
    lines.append(f"{len(rows)} points in {THD_CSV.relative_to(ROOT)}, {failures} failures")
    THD_RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failures:
        print(f"datasheet_runs: {failures} THD runs or points failed", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_runs.py")
    parser.add_argument("what", choices=("curves", "thd"))
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    return curves() if arguments.what == "curves" else thd()


if __name__ == "__main__":
    sys.exit(main())
