"""Block runs for the channel model, on the cells that signoff supplies.

Each run is a deck in benches/ (or one written here) behind the corner's header
and the cells' netlist, run by ngspice in the bench's own folder. What a run
writes is read back strictly: a missing, truncated or garbled record fails.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import interpolate

from pemlin import model
from pemlin.wrdata import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice warns on every failed gmin or source step and goes on; those are not failures.
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector"
                     r"|cannot compute new timestep", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block run that failed or left no usable record."""


# Running decks

class Simulator:
    """ngspice runs in one folder, on one corner's header and netlist."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_init()

    def _write_init(self):
        # The header names the kit's model libraries; the compiled devices sit beside them.
        match = re.search(r"^\.lib\s+(\S+)/models/\S+", self.header.read_text(), re.MULTILINE)
        if not match:
            raise BlockError(f"{self.header}: no .lib line of the kit's models")
        osdi = sorted(Path(match.group(1), "osdi").glob("*.osdi"))
        if not osdi:
            raise BlockError(f"{match.group(1)}/osdi: no compiled device models")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in osdi]
        lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, body):
        """Write a deck: its title, the corner's header and netlist, then the body."""
        lines = body.splitlines()
        if not lines or not lines[0].startswith("*"):
            raise BlockError(f"deck {name} has no title line")

        # The cells come from the netlist, so the bench's own copies are dropped.
        kept = [line for line in lines[1:] if not re.match(r"\s*\.include\s+design/", line, re.IGNORECASE)]
        text = "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"] + kept) + "\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def start(self, name, body):
        deck = self.deck(name, body)
        log = self.folder / f"{name}.log"
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                   stdout=log.open("w"), stderr=subprocess.STDOUT)
        return name, process

    def finish(self, started):
        name, process = started
        status = process.wait()
        log = self.folder / f"{name}.log"
        text = log.read_text(errors="replace")
        if status != 0:
            raise BlockError(f"ngspice exited with {status} on {name}; see {log}")
        for line in text.splitlines():
            if FAILURE.search(line):
                raise BlockError(f"{name}: {line.strip()}; see {log}")
        figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
        return figures

    def run(self, name, body):
        return self.finish(self.start(name, body))

    def record(self, name, complex_names=False, min_rows=2):
        try:
            return read_wrdata(self.folder / name, complex_names=complex_names, min_rows=min_rows)
        except WrdataError as error:
            raise BlockError(str(error)) from None


def bench_text(name):
    return (ROOT / "benches" / name).read_text()


def figure(figures, name, run):
    if name not in figures:
        raise BlockError(f"{run} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BlockError(f"{run} printed {name} = {value}")
    return value


def deck_parameter(text, name):
    match = re.search(rf"^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", text, re.MULTILINE)
    if not match:
        raise BlockError(f"no .param {name} in the deck")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}.get(match.group(2).lower())
    if scale is None:
        raise BlockError(f".param {name} has an unknown unit {match.group(2)}")
    return float(match.group(1)) * scale


# Pseudo-resistor

def _sweep_record(simulator, name):
    """One sweep record with its voltage, terminal and source columns."""
    _, columns = simulator.record(name, min_rows=50)
    for needed in ("v", "terminal", "source"):
        if needed not in columns:
            raise BlockError(f"{name}: no column {needed}")
    return columns


def _sweep_tables(simulator, levels_count, half):
    """Terminal and source currents of one half against (level, volts)."""
    volts = None
    terminal, source = [], []
    for index in range(levels_count):
        name = f"pr_iv_{half}{index}.dat"
        columns = _sweep_record(simulator, name)
        v = columns["v"]
        if volts is None:
            volts = v
        elif v.size != volts.size or np.max(np.abs(v - volts)) > 1e-6:
            raise BlockError(f"{name}: its voltages differ from the first level's")
        terminal.append(columns["terminal"])
        source.append(columns["source"])
    return volts, np.array(terminal), np.array(source)


def _split_sweep_tables(simulator, levels_count, half):
    """Terminal and source currents of one half against (level, volts), from sweeps down and up from S.

    The downward sweep of a low level stops where the terminal reaches ground,
    so its row is shorter at the low end of the grid; there it holds its value
    at ground, which no node of the channel goes below.
    """
    rows = []
    for index in range(levels_count):
        parts = []
        for part in ("below", "above"):
            name = f"pr_iv_{half}{index}_{part}.dat"
            columns = _sweep_record(simulator, name)
            if abs(columns["v"][0]) > 1e-6:
                raise BlockError(f"{name}: the sweep does not start with the terminal on S")
            parts.append(columns)
        below, above = parts
        rows.append({key: np.r_[below[key][::-1], above[key][1:]] for key in ("v", "terminal", "source")})
    volts = max((row["v"] for row in rows), key=len)
    terminal, source = [], []
    for index, row in enumerate(rows):
        start = volts.size - row["v"].size
        if np.max(np.abs(row["v"] - volts[start:])) > 1e-6:
            raise BlockError(f"pr_iv_{half}{index}: its voltages differ from the longest level's")
        terminal.append(np.r_[np.full(start, row["terminal"][0]), row["terminal"]])
        source.append(np.r_[np.full(start, row["source"][0]), row["source"]])
    return volts, np.array(terminal), np.array(source)


def _smooth_near_zero(volts, rows, thermal, anchor, window=0.06, inner=0.03):
    """Channel currents near v = 0 from a fit, since the S port reads them only to a few aA.

    Each level's points within window are fitted with A (exp(v / Vt) - 1) + B v,
    the subthreshold pair with its well on S plus its shunt, and the fit stands
    in for the points within inner. anchor = (row, slope) holds one level's
    slope at zero to the conductance from its .ac.
    """
    near = np.abs(volts) <= window
    basis = np.column_stack([np.expm1(volts[near] / thermal), volts[near]])
    smoothed = rows.copy()
    for row, currents in enumerate(rows):
        weights = 1 / np.sqrt((5e-18) ** 2 + (1e-3 * currents[near]) ** 2)
        matrix, target = basis * weights[:, None], currents[near] * weights
        if row == anchor[0]:
            scale = 1e3 * np.max(weights) * thermal
            matrix = np.vstack([matrix, [scale / thermal, scale]])
            target = np.r_[target, scale * anchor[1]]
        coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        inside = np.abs(volts) < inner
        smoothed[row, inside] = coefficients[0] * np.expm1(volts[inside] / thermal) + coefficients[1] * volts[inside]
    return smoothed


def pseudo_resistor(simulator, temperature_c=27.0, switch_shunt=model.MOS_SHUNT):
    """The three-node element from the sweeps with S as a port and the 5 Hz admittances."""
    sweep = simulator.run("pr_iv", bench_text("model/pr_iv.sp"))
    count = int(figure(sweep, "levels", "pr_iv"))
    levels = np.array([figure(sweep, f"level{index}", "pr_iv") for index in range(count)])
    volts_a, terminal_a, source_a = _split_sweep_tables(simulator, count, "a")
    volts_b, _, source_b = _split_sweep_tables(simulator, count, "b")

    # S's own current at rest, from the point where both terminals sit on S
    rest_a = np.array([np.interp(0.0, volts_a, row) for row in source_a])
    rest_b = np.array([np.interp(0.0, volts_b, row) for row in source_b])
    rest = (rest_a + rest_b) / 2

    # Each half's current into S, and a's current less the switch's shunt
    thermal = model.BOLTZMANN * (temperature_c + 273.15) / model.CHARGE
    common = figure(sweep, "common", "pr_iv")
    row = np.flatnonzero(np.isclose(levels, common))
    if row.size != 1:
        raise BlockError("pr_iv: no sweep at the level of vcm")
    anchor_a = (row[0], -figure(sweep, "g_sa", "pr_iv"))
    anchor_b = (row[0], -figure(sweep, "g_sb", "pr_iv"))
    channel_a = model.CurrentTable(levels, volts_a,
                                   _smooth_near_zero(volts_a, source_a - rest[:, None], thermal, anchor_a))
    channel_b = model.CurrentTable(levels, volts_b,
                                   _smooth_near_zero(volts_b, source_b - rest[:, None], thermal, anchor_b))
    terminal = model.CurrentTable(levels, volts_a, terminal_a - switch_shunt * volts_a[None, :])
    rest_curve = interpolate.PchipInterpolator(levels, rest)

    def source_rest(level):
        return float(rest_curve(level))

    # Couplings into a from the admittances at 5 Hz
    capacitance = {key: figure(sweep, f"c_{key}", "pr_iv") for key in model.CAPACITANCES}

    # C_S against S with a and b on vcm, from the .ac at each level
    c_count = int(figure(sweep, "c_levels", "pr_iv"))
    c_at = np.array([figure(sweep, f"c_level{index}", "pr_iv") for index in range(c_count)])
    c_levels = np.array([figure(sweep, f"c_ss_level{index}", "pr_iv") for index in range(c_count)])
    # Some 0.1 V below vcm, and near the supply, the replica loop overshoots S
    # and the small-signal C_S turns negative. The curve runs over the positive
    # levels on either side of vcm, and C_S is held at its end values beyond them.
    centre = np.flatnonzero(np.isclose(c_at, common))
    if centre.size != 1 or c_levels[centre[0]] <= 0:
        raise BlockError(f"pr_iv: C_S is not positive at S = {common:g} V")
    low = high = centre[0]
    while low > 0 and c_levels[low - 1] > 0:
        low -= 1
    while high < c_levels.size - 1 and c_levels[high + 1] > 0:
        high += 1
    if high - low < 3:
        raise BlockError(f"pr_iv: C_S is positive at fewer than 4 levels around S = {common:g} V")
    c_at, c_levels = c_at[low:high + 1], c_levels[low:high + 1]

    # Above the follower's range C_S is a large-signal capacitance, which the
    # fall of S after the release gives against the DC current into S.
    release = simulator.run("pr_release", bench_text("model/pr_release.sp"))
    time, record = simulator.record("pr_release.dat", min_rows=1000)
    if "source" not in record:
        raise BlockError("pr_release.dat: no column source")
    fall = record["source"][time >= 2e-3]
    rate = np.gradient(fall, time[time >= 2e-3])
    points = []
    for level in np.arange(common + 0.35, fall[0], 0.025):
        inside = np.flatnonzero(fall <= level)
        if inside.size == 0 or inside[0] == 0:
            break
        k = inside[0]
        slope = float(np.interp(level, [fall[k], fall[k - 1]], [rate[k], rate[k - 1]]))
        current = channel_a(level, common - level) + channel_b(level, common - level) + source_rest(level)
        if slope < 0 and current < 0:
            points.append((level, current / slope))
    if points:
        large = np.array(points)
        keep = c_at < large[0, 0] - 1e-9
        c_at = np.r_[c_at[keep], large[:, 0]]
        c_levels = np.r_[c_levels[keep], large[:, 1]]
    c_curve = interpolate.PchipInterpolator(c_at, c_levels, extrapolate=False)

    def c_source(level):
        return float(c_curve(min(max(level, c_at[0]), c_at[-1])))

    small = simulator.run("pr_small_signal", bench_text("model/pr_small_signal.sp"))
    settle = figure(small, "g_settle", "pr_small_signal")
    conductances = [figure(small, f"g_code{code}", "pr_small_signal") for code in range(8)]
    element = model.PseudoResistor(channel_a, channel_b, terminal, source_rest,
                                   c_source, capacitance, switch_shunt, settle)
    return element, {"c_source": figure(sweep, "c_ss", "pr_iv"),
                     "c_floating": figure(small, "c_source", "pr_small_signal"),
                     "s_release": figure(release, "s_release", "pr_release"), "conductances": conductances}


def conventional_resistor(simulator):
    """One conventional device from a sweep of a at each level of b."""
    sweep = simulator.run("conv_iv", bench_text("model/conv_iv.sp"))
    count = int(figure(sweep, "levels", "conv_iv"))
    levels = np.array([figure(sweep, f"level{index}", "conv_iv") for index in range(count)])
    volts, current, _ = _sweep_tables(simulator, count, "c")
    table = model.CurrentTable(levels, volts, current)
    return model.ConventionalResistor(table, figure(sweep, "g_settle", "conv_iv"))


# OTA

def amplifier(simulator):
    """Static transfer between the limits, the two-pole gain and the input noise."""
    figures = simulator.run("ota", bench_text("model/ota.sp"))
    limits = (figure(figures, "limit_low", "ota"), figure(figures, "limit_high", "ota"))

    _, transfer = simulator.record("ota_transfer.dat", min_rows=100)
    output, needed = transfer["vod"], transfer["vid"]

    # Keep the monotonic part inside the limits
    inside = (output > limits[0]) & (output < limits[1])
    output, needed = output[inside], needed[inside]
    order = np.argsort(output)
    output, needed = output[order], needed[order]
    keep = np.r_[True, (np.diff(output) > 1e-6) & (np.diff(needed) > 0)]
    output, needed = output[keep], needed[keep]
    if output.size < 100:
        raise BlockError(f"ota_transfer.dat: {output.size} monotonic points inside the limits")

    frequency, gain_record = simulator.record("ota_gain.dat", complex_names={"gain", "input_current"},
                                              min_rows=100)
    gain, poles = _two_poles(frequency, gain_record["gain"])
    input_capacitance = float(np.interp(1e3, frequency, gain_record["input_current"].imag)
                              / (2 * math.pi * 1e3 * 0.5))

    noise_frequency, noise = simulator.record("ota_noise.dat", min_rows=20)
    if "inoise_spectrum" not in noise:
        raise BlockError("ota_noise.dat: no column inoise_spectrum")
    element = model.Amplifier(output, needed, limits, gain, poles, noise_frequency, noise["inoise_spectrum"])
    return element, {"a0_db": 20 * math.log10(gain), "pole1_hz": poles[0], "pole2_hz": poles[1],
                     "input_capacitance": input_capacitance}


def _two_poles(frequency, response):
    """A0, and the two poles that match the -3 dB point and the phase at unity gain."""
    magnitude = np.abs(response)
    gain = float(np.median(magnitude[frequency < frequency[0] * 10]))
    if not gain > 1:
        raise BlockError(f"ota_gain.dat: low-frequency gain {gain:g} is not above 1")
    pole1 = _falling_crossing(frequency, magnitude, gain / math.sqrt(2))
    crossing = _falling_crossing(frequency, magnitude, 1.0)

    # Phase at the unity crossing sets the second pole
    phase = float(np.interp(math.log(crossing), np.log(frequency), np.unwrap(np.angle(response / gain))))
    rest = -phase - math.atan(crossing / pole1)
    if not 0 < rest < math.pi / 2:
        raise BlockError(f"ota_gain.dat: phase {math.degrees(phase):.1f} degrees at unity fits no second pole")
    pole2 = crossing / math.tan(rest)
    return gain, (pole1, pole2)


def _falling_crossing(frequency, magnitude, level):
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise BlockError(f"ota_gain.dat: the gain does not fall through {level:g} within the sweep")
    k = below[0]
    ratio = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return float(math.exp(math.log(frequency[k - 1]) + ratio * math.log(frequency[k] / frequency[k - 1])))


# Capacitors

CAPACITOR_MODELS = ("cap_cmim", "cparasitic")


def _subcircuits(text):
    """Subcircuit name -> (ports, element lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            circuits[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(fields)
    return circuits


def _flat_capacitors(circuits, name, nets, prefix=""):
    """(node, node, value or (model, params)) of every capacitor below one instance."""
    ports, elements = circuits[name]
    found = []

    def net(node):
        node = node.lower()
        return nets.get(node, prefix + node)

    for fields in elements:
        kind = fields[0][0].lower()
        if kind == "c" and len(fields) >= 4:
            found.append((net(fields[1]), net(fields[2]), _spice_number(fields[3])))
        elif kind == "x":
            positional = [f for f in fields[1:] if "=" not in f]
            child = positional[-1].lower()
            params = tuple(sorted(f.lower() for f in fields[1:] if "=" in f))
            if child in CAPACITOR_MODELS:
                found.append((net(positional[0]), net(positional[1]), (child, params)))
            elif child in circuits:
                child_ports = circuits[child][0]
                mapping = {port: net(node) for port, node in zip(child_ports, positional[:-1])}
                found += _flat_capacitors(circuits, child, mapping, prefix + fields[0].lower() + ".")
    return found


def _spice_number(token):
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumkg]?)[a-z]*", token.lower())
    if not match:
        raise BlockError(f"capacitor value {token!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


BLOCK_NETS = ("xota", "xprp", "xprn")
BLOCK_PORTS = {"sp", "sn", "wp", "wn", "xpbias", "xnbias"}


def capacitors(simulator, cell="pemlin_channel"):
    """Capacitance at xp and xn from the channel's netlist, devices valued at this corner.

    Capacitors to nets inside the OTA and the pseudo-resistors are left out,
    because the blocks' own .ac runs give those with the devices.
    """
    circuits = _subcircuits(simulator.netlist.read_text())
    if cell not in circuits:
        raise BlockError(f"{simulator.netlist}: no subcircuit {cell}")
    ports = circuits[cell][0]
    found = _flat_capacitors(circuits, cell, {port: port for port in ports})
    touching = [entry for entry in found if {"xp", "xn"} & {entry[0], entry[1]}]
    if not touching:
        raise BlockError(f"{cell}: no capacitor on xp or xn")

    # One instance of each device kind and size, valued by an .ac at this corner
    devices = sorted({entry[2] for entry in touching if isinstance(entry[2], tuple)})
    values = {}
    if devices:
        body = ["* model block run: capacitor devices at this corner"]
        for index, (kind, params) in enumerate(devices):
            body.append(f"Vc{index} c{index} 0 dc 0 ac 1")
            body.append(f"Xc{index} c{index} 0 {kind} {' '.join(params)}")
        body += [".control", "ac lin 1 1k 1k"]
        for index in range(len(devices)):
            body.append(f"let value = -imag(i(vc{index}))/(2*pi*1e3)")
            body.append(f'echo "capacitance{index} = $&value"')
        body += [".endc", ".end"]
        printed = simulator.run("capacitors", "\n".join(body))
        for index, device in enumerate(devices):
            values[device] = figure(printed, f"capacitance{index}", "capacitors")

    def side(node, partner, same_in, cross_in, same_out, cross_out):
        sums = dict(input=0.0, input_cross=0.0, feedback=0.0, feedback_cross=0.0, between=0.0, ground=0.0)
        roles = {same_in: "input", cross_in: "input_cross", same_out: "feedback", cross_out: "feedback_cross",
                 partner: "between"}
        for first, second, value in touching:
            if node not in (first, second) or first == second:
                continue
            other = second if first == node else first
            if other.startswith(BLOCK_NETS) or other in BLOCK_PORTS:
                continue
            value = values[value] if isinstance(value, tuple) else value
            sums[roles.get(other, "ground")] += value
        return sums

    p = side("xp", "xn", "inp", "inn", "outn", "outp")
    n = side("xn", "xp", "inn", "inp", "outp", "outn")
    if p["input"] <= 0 or p["feedback"] <= 0 or n["input"] <= 0 or n["feedback"] <= 0:
        raise BlockError(f"{cell}: no input or feedback capacitor found on xp or xn")
    average = {key: (p[key] + n[key]) / 2 for key in p}
    return model.Capacitors(**average), {"p": p, "n": n}
