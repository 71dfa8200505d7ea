"""Run one bench twice, with the project's simulator options and with tighter ones, and compare.

    python3 tools/tolerance_run.py pr_dc --options "gmin=1e-19 abstol=1e-19"
    python3 tools/tolerance_run.py thd --deck-options "reltol=1e-4"

The tighter run uses a copy of signoff/pemlin.toml under build/tolerance/, whose
[spice] options take the values of --options, or a copy of the bench's deck with
a .options line of --deck-options before its control block. Both runs' printed
figures, and for pr_dc the largest change of the I-V tables, go to
runs/BENCH_tolerance_CORNER.txt.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/pemlin.toml"
WORK = ROOT / "build/tolerance"


def run(config, bench, corner):
    result = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner],
        cwd=ROOT, capture_output=True, text=True)
    name = config.stem
    folder = ROOT / "build/signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner
    # signoff sim also exits non-zero for a missed row, so the figures decide.
    if not (folder / "run.log").is_file():
        sys.exit(f"{bench} with {config.name} left no run log:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            for item in line.split(":", 1)[1].split(","):
                key, _, value = item.strip().partition("=")
                figures[key] = value
    if not figures:
        sys.exit(f"{bench} with {config.name} printed no figures:\n{result.stdout}")
    # signoff sim's last line names the netlists: configured ones are the layout keys' extractions.
    if "Configured netlists" in result.stdout:
        netlist = "extracted"
    elif "Schematic of" in result.stdout:
        netlist = "schematic"
    else:
        sys.exit(f"{bench} with {config.name} does not say which netlist it ran:\n{result.stdout}")
    copy = WORK / f"{name}.{bench}.{corner}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    return figures, copy, netlist


def tight_config(options, deck_options, bench):
    WORK.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    if options:
        found = re.findall(r'^options = "([^"]*)"', text, flags=re.M)
        if len(found) != 1:
            sys.exit("signoff/pemlin.toml has no single [spice] options line")
        merged = dict(item.split("=", 1) for item in found[0].split())
        merged.update(item.split("=", 1) for item in options.split())
        line = " ".join(f"{key}={value}" for key, value in merged.items())
        text = text.replace(f'options = "{found[0]}"', f'options = "{line}"')
    if deck_options:
        deck = ROOT / "benches" / f"{bench}.sp"
        tight_deck = WORK / f"{bench}_tight.sp"
        lines = deck.read_text().splitlines()
        control = lines.index(".control")
        lines.insert(control, f".options {deck_options}")
        tight_deck.write_text("\n".join(lines) + "\n")
        text = text.replace(f'deck = "benches/{bench}.sp"',
                            f'deck = "{tight_deck.relative_to(ROOT)}"')
    config = WORK / "pemlin_tight.toml"
    config.write_text(text)
    return config


def iv_change(base, tight):
    """Largest change of each pr_dc I-V table, relative to its largest current."""
    lines = []
    tables = sorted(base.glob("pr_dc_code*.dat"))
    if not tables:
        sys.exit(f"no pr_dc I-V tables in {base}")
    for table in tables:
        # wrdata without a single scale: sweep, vas, sweep, ia, sweep, ib
        before = np.loadtxt(table, ndmin=2)
        after = np.loadtxt(tight / table.name, ndmin=2)
        if before.shape != after.shape or before.shape[1] != 6:
            sys.exit(f"{table.name}: tables differ in shape or are not sweep/vas/ia/ib")
        for column, name in ((3, "ia"), (5, "ib")):
            scale = np.max(np.abs(before[:, column]))
            change = np.max(np.abs(after[:, column] - before[:, column])) / scale
            lines.append(f"{table.name} {name}: largest change {100 * change:.3g} % of {scale:.3g} A")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--options", default="")
    parser.add_argument("--deck-options", default="")
    arguments = parser.parse_args()

    base, base_folder, netlist = run(CONFIG, arguments.bench, arguments.corner)
    config = tight_config(arguments.options, arguments.deck_options, arguments.bench)
    tight, tight_folder, _ = run(config, arguments.bench, arguments.corner)

    report = [
        f"{arguments.bench} at {arguments.corner}, {netlist}, signoff sim",
        f"tighter run: [spice] options with '{arguments.options}', deck options with '{arguments.deck_options}'",
        "",
        f"{'figure':24} {'project options':>16} {'tighter':>16}",
    ]
    for key in base:
        report.append(f"{key:24} {base[key]:>16} {tight.get(key, 'missing'):>16}")
    if arguments.bench == "pr_dc":
        report += [""] + iv_change(base_folder, tight_folder)
    output = ROOT / "runs" / f"{arguments.bench}_tolerance_{arguments.corner}.txt"
    output.parent.mkdir(exist_ok=True)
    output.write_text("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    main()
