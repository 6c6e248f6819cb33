#!/usr/bin/env python3
"""Noise sources of the jitter estimate, written to the noise file that the loop model reads."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = np.logspace(3, 8, 51)
RING_NODES = 8
KICKS = 20
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_SPACING_CYCLES = 3
SETTLE_CYCLES = 2.0
SPREAD_LIMIT = 1e-4
DRIFT_ORDER = 6
START = 9e-9
STEP_CURRENT = 10e-6
STEP_SETTLE = 2.5e-9
STEP_WINDOW = 3e-9
CYCLE_STEPS = 200
SLOPE_EDGE = 50e-12
EDGE_START = 0.2e-9
DEFAULT_CODE = 2
KIT_DEVICE = re.compile(r"sky130_fd_pr__[np]fet")
SPICE_ERRORS = ("timestep too small", "simulation aborted", "error:", "singular matrix",
                "could not find a valid modelname", "unknown subckt", "no such vector",
                "doanalyses:", "aborted")


class NoiseError(RuntimeError):
    pass


# netlist reading

def read_subckts(paths):
    """Subcircuits by name, each as its ports and its instances (name, nets, cell)."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                subckts[current]["instances"].append((words[0], nets[:-1], nets[-1]))
                subckts[current].setdefault("lines", {})[words[0]] = [w for w in words[1:] if "=" in w]
            elif current and head.startswith("c") and len(words) >= 4:
                subckts[current].setdefault("capacitors", []).append((words[0], words[1:3], words[3]))
    return subckts


def instance_of(subckts, parent, cell):
    found = [inst for inst in subckts[parent]["instances"] if inst[2] == cell]
    if not found:
        raise NoiseError(f"{parent} has no instance of {cell}")
    return found[0]


def port_net(subckts, parent, cell, port):
    """Net of parent on a port of its first instance of cell."""
    name, nets, _ = instance_of(subckts, parent, cell)
    ports = subckts[cell]["ports"]
    if port not in ports:
        raise NoiseError(f"{cell} has no port {port}")
    return name, nets[ports.index(port)]


def driver_gates(subckts, cell, net, prefix=""):
    """Gate nets, with hierarchical paths, of the kit devices whose channel ends on net."""
    gates = set()
    for name, nets, child in subckts[cell]["instances"]:
        if KIT_DEVICE.search(child) and len(nets) == 4:
            drain, gate, source, _ = nets
            if net in (drain, source):
                gates.add(prefix + gate)
        elif child in subckts and net in nets:
            port = subckts[child]["ports"][nets.index(net)]
            inner = driver_gates(subckts, child, port, f"{prefix}{name}.")
            for gate in inner:
                local = gate[len(prefix) + len(name) + 1:]
                if local in subckts[child]["ports"]:
                    gates.add(prefix + nets[subckts[child]["ports"].index(local)])
                else:
                    gates.add(gate)
    return sorted(gates)


def last_stage(subckts, cell, net, mapping, prefix="stage_"):
    """Device lines of the stage whose channels end on net, with its nets renamed for a top-level
    deck (mapping gives the top-level net of each port), and the renamed gate nets."""
    lines, gates = [], set()
    for name, nets, child in subckts[cell]["instances"]:
        if KIT_DEVICE.search(child) and len(nets) == 4:
            if net in (nets[0], nets[2]):
                renamed = [mapping.get(n, prefix + n) for n in nets]
                params = " ".join(subckts[cell]["lines"][name])
                lines.append(f"x{prefix}{name} {' '.join(renamed)} {child} {params}")
                gates.add(renamed[1])
        elif child in subckts and net in nets:
            ports = subckts[child]["ports"]
            inner = {port: mapping.get(n, prefix + n) for port, n in zip(ports, nets)}
            more, more_gates = last_stage(subckts, child, ports[nets.index(net)], inner, f"{prefix}{name}_")
            lines += more
            gates |= more_gates
    for name, nets, value in subckts[cell].get("capacitors", []):
        if net in nets:
            lines.append(f"c{prefix}{name} {' '.join(mapping.get(n, prefix + n) for n in nets)} {value}")
    return lines, gates


def driver_chain(subckts, cell, net, prefix):
    """Input of the stage that drives net, and the inputs of the stage before it. That stage may be
    split into parallel inverters fed in phase (a main path and a cross-coupled holder), and then
    every input is returned so that one edge drives them all."""
    last = driver_gates(subckts, cell, net)
    if len(last) != 1:
        raise NoiseError(f"{cell}.{net} is driven by a stage with inputs {last}, one expected")
    inner = last[0]
    if "." in inner:
        instance, local = inner.split(".", 1)
        _, nets, child = next(inst for inst in subckts[cell]["instances"] if inst[0] == instance)
        ports = subckts[child]["ports"]
        before = []
        for gate in driver_gates(subckts, child, local, f"{instance}."):
            port = gate[len(instance) + 1:]
            before.append(nets[ports.index(port)] if port in ports else gate)
    else:
        before = driver_gates(subckts, cell, inner)
    if not before or net in before or inner in before:
        raise NoiseError(f"{cell}.{inner} is driven by a stage with inputs {before}, a forward input expected")
    return prefix + inner, [prefix + gate for gate in before]


# ngspice

def run_ngspice(text, name, work):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for pattern in SPICE_ERRORS:
        if pattern in output.lower():
            raise NoiseError(f"{name}: ngspice reported '{pattern}', see {log}")
    return output


def read_raw(path):
    """Names and values (points by variables) of a real ngspice raw file, binary or ascii."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from error
    marker = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if marker < 0:
        raise NoiseError(f"{path}: no data section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: header without variable or point count") from error
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise NoiseError(f"{path}: expected {count} real variables, read {len(names)}")
    body = data[marker + 8:]
    if data[marker:marker + 7] == b"Binary:":
        if len(body) < 8 * count * points:
            raise NoiseError(f"{path}: truncated, {len(body)} bytes for {count} x {points} values")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        # each point opens with its index in front of the first value
        numbers = [word for line in body.decode(errors="replace").splitlines()
                   for word in line.split()[len(line.split()) - 1:]]
        try:
            values = np.array([float(word) for word in numbers[:count * points]])
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable value") from error
        if values.size < count * points:
            raise NoiseError(f"{path}: truncated, {values.size} values for {count} x {points}")
        values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: NaN or infinity in the data")
    return names, values


def device_spectra(path):
    """Per-device white and flicker densities of a noise spectrum plot written with sqrnoise."""
    names, values = read_raw(path)
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path}: first variable is not frequency")
    columns = {name: values[:, index] for index, name in enumerate(names)}
    devices = {}
    for name in names:
        if not name.startswith("onoise.") or name == "onoise_spectrum":
            continue
        key = name[len("onoise."):]
        owner = next((other for other in (key.rsplit(".", 1)[0],) if "onoise." + other in columns), None)
        if owner is not None and owner != key:
            continue
        total = columns[name]
        flicker = columns.get(name + ".1overf", np.zeros_like(total))
        devices[key] = (np.clip(total - flicker, 0, None), flicker)
    if not devices:
        raise NoiseError(f"{path}: no device contributions (pts_per_summary missing?)")
    if np.any(np.diff(columns["frequency"]) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    return columns["frequency"], devices


def on_grid(frequency, density):
    """Log-log interpolation of a density onto the offset grid."""
    if frequency[0] > OFFSETS[0] * 1.001 or frequency[-1] < OFFSETS[-1] * 0.999:
        raise NoiseError("noise sweep does not cover the offset grid")
    floor = 1e-60
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(density, floor))))


# parameters file

def read_parameters(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from error
    entries = [line.split("#")[0].split() for line in lines]
    entries = [words for words in entries if words]
    if not entries or entries[-1] != ["end"]:
        raise NoiseError(f"{path}: no 'end' line, the file is truncated")
    table = {}
    for words in entries[:-1]:
        table.setdefault(words[0], []).append(words[1:])
    return table


def operating_point(table, vdd):
    """Band, vctrl, code and frequency of the operating point named in the parameters file."""
    if "operating_point" not in table:
        raise NoiseError("parameters file has no operating_point line")
    words = table["operating_point"][0]
    if len(words) % 2:
        raise NoiseError(f"operating_point needs name value pairs: {' '.join(words)}")
    pairs = dict(zip(words[::2], words[1::2]))
    try:
        point = {"band": int(pairs["band"]), "vctrl": float(pairs["vctrl"]),
                 "code": int(pairs.get("code", DEFAULT_CODE)),
                 "frequency": float(pairs.get("frequency_hz", 800e6))}
    except (KeyError, ValueError) as error:
        raise NoiseError(f"operating_point unreadable: {' '.join(words)}") from error
    if not (0 <= point["band"] < 8 and 0 < point["vctrl"] < vdd and 0 <= point["code"] < 4):
        raise NoiseError(f"operating_point out of range: {pairs}")
    return point


# ring impulse sensitivity

def kick_times(period):
    spacing = (KICK_SPACING_CYCLES + 1 / KICKS) * period
    return START + np.arange(KICKS) * spacing


def isf_from_crossings(crossings, kicks, charges, period_guess, settle_cycles=SETTLE_CYCLES, guard=0.0):
    """Phase shift per unit charge (rad/C) of each kick, from the crossing times of one record.

    crossings holds one array for each kind of crossing (a node and a direction), the first being
    the reference for phase. Every crossing is t = offset(kind) + n T + a slow drift (Legendre
    terms of order 2 to DRIFT_ORDER over the record) + the sum of the time shifts of the kicks
    before it, and the crossings within settle_cycles after a kick are
    left out, as is every crossing more than 2.5 cycles before the first kick. Returns the kick phases in cycles after a reference crossing, the ISF values,
    the period and the reference time of cycle 0.
    """
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    # the record before the kicks is used for 2.5 cycles only, so the start-up drift stays out
    if kicks.size < 2 or kicks.shape != charges.shape or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must increase and match the charges")
    first = kicks[0]
    reference = np.asarray(crossings[0], dtype=float)
    early = reference[reference < first - guard]
    if early.size < 3:
        raise NoiseError("fewer than three reference crossings before the first kick")
    period = float(np.median(np.diff(early[-4:]))) if early.size >= 4 else period_guess
    if abs(period / period_guess - 1) > 0.5:
        raise NoiseError(f"ring period {period:.4g} s is far from the expected {period_guess:.4g} s")
    origin = early[-1]

    rows, times = [], []
    for kind, values in enumerate(crossings):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise NoiseError(f"crossing kind {kind} is empty or not finite")
        before = values[values < first - guard]
        if before.size == 0:
            raise NoiseError(f"crossing kind {kind} has no crossing before the first kick")
        lead = np.mod(before[-1] - origin, period)
        for time_value in values[values > first - guard - 2.5 * period]:
            after = time_value - kicks
            if np.any((after > -guard) & (after < settle_cycles * period)):
                continue
            cycle = round((time_value - origin - lead) / period)
            rows.append((kind, cycle, int(np.sum(kicks < time_value - guard))))
            times.append(time_value)
    kinds = len(crossings)
    cycles = (np.array(times) - origin) / period
    span = max(cycles.max() - cycles.min(), 1.0)
    scaled = 2 * (cycles - cycles.min()) / span - 1
    drift = np.polynomial.legendre.legvander(scaled, DRIFT_ORDER)[:, 2:]
    columns = kinds + 1 + drift.shape[1]
    matrix = np.zeros((len(rows), columns + kicks.size))
    for row, (kind, cycle, passed) in enumerate(rows):
        matrix[row, kind] = 1.0
        matrix[row, kinds] = cycle
        matrix[row, columns:columns + passed] = 1.0
    matrix[:, kinds + 1:columns] = drift * period
    times = np.array(times) - origin
    settled = np.sum(matrix[:, columns:], axis=0)
    counts = settled - np.append(settled[1:], 0)
    if np.any(counts < 2) or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("too few settled crossings between kicks to fit every shift")
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = times - matrix @ solution
    fitted_period = solution[kinds]
    shifts = solution[columns:]

    def slow(cycle):
        """Drift of the schedule, beyond the constant period, at a time given in cycles."""
        x = 2 * (np.asarray(cycle, dtype=float) - cycles.min()) / span - 1
        return np.polynomial.legendre.legvander(x, DRIFT_ORDER)[..., 2:] @ solution[kinds + 1:columns] * period
    # a kick on one node leaves a slowly decaying skew between the two halves of the ring, which
    # cancels in the mean over every kind of crossing, so the fit is judged on cycle means
    groups = {}
    for value, (_, cycle, passed) in zip(residual, rows):
        groups.setdefault((passed, cycle), []).append(value)
    spread = np.sqrt(np.mean([np.mean(values) ** 2 for values in groups.values()]))
    if spread > min(0.25 * np.sqrt(np.mean(shifts ** 2)), SPREAD_LIMIT * fitted_period):
        raise NoiseError(f"crossing fit residual {spread:.3g} s against kick shifts of "
                         f"{np.sqrt(np.mean(shifts ** 2)):.3g} s, the kicks are not linear or not settled")

    cumulative = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    base = kicks - origin - solution[0] - cumulative
    cycle = np.floor(base / fitted_period)
    phases = np.mod((base - slow(base / period)) / fitted_period - cycle, 1.0)
    isf = -2 * np.pi * shifts / fitted_period / charges
    print(f"note: crossing fit residual {spread * 1e15:.1f} fs in cycle means, "
          f"{np.sqrt(np.mean(residual ** 2)) * 1e15:.1f} fs over {len(times)} crossings", file=sys.stderr)
    return phases, isf, fitted_period, origin + solution[0]


def cycle_mean(phases, values):
    """Mean over one cycle of samples at phases in [0, 1), by the periodic trapezoid rule."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    x = phases[order]
    y = values[order]
    if x.size == 1:
        return y[0]
    gaps = np.diff(np.concatenate([x, [x[0] + 1]]))
    return float(np.sum(0.5 * (y + np.roll(y, -1)) * gaps))


def white_phase_noise(phases, isf, density, offsets):
    """One-sided S_phi (rad^2/Hz) of white current noise at a node, density in A^2/Hz at each phase."""
    weight = cycle_mean(phases, np.asarray(isf) ** 2 * np.asarray(density))
    return weight / (2 * np.pi * np.asarray(offsets)) ** 2


def flicker_phase_noise(phases, isf, density, offsets):
    """One-sided S_phi (rad^2/Hz) of one device's flicker noise, density (phase x offset) in A^2/Hz."""
    amplitude = np.sqrt(np.asarray(density, dtype=float))
    weighted = np.array([cycle_mean(phases, np.asarray(isf) * amplitude[:, j]) for j in range(amplitude.shape[1])])
    return weighted ** 2 / (2 * np.pi * np.asarray(offsets)) ** 2


# decks

def includes(setup, levels=("ring", "oscillator", "divider")):
    lines = [f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (level + '.spice')}" for level in levels]
    lines.append(f".include {ROOT / 'benches' / 'sampler_load.spice'}")
    return "\n".join(lines) + "\n"


def logic_pins(vdd, pins):
    """Static logic inputs, each through a kit buffer."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"vset_{pin} set_{pin} 0 {vdd if level else 0}")
        lines.append(f"xset_{pin} set_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def ring_names(subckts):
    """Hierarchical names of the ring nodes and of the ring's supply node inside xosc."""
    nodes = []
    for k in range(RING_NODES):
        ring, net = port_net(subckts, "oscillator", "ring", f"node{k}")
        nodes.append(f"xosc.{net}")
    _, supply = port_net(subckts, "ring", "ring_stage", "vring")
    return nodes, f"xosc.{ring}.{supply}"


def ring_fixture(setup, point, vctrl_lines, hold_line):
    vdd = setup["vdd"]
    pins = {f"band{bit}": (point["band"] >> bit) & 1 for bit in range(3)}
    loads = "".join(f"xload{k} phase{k} vdd_load 0 sampler_load\n" for k in range(RING_NODES))
    return f"""vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
{logic_pins(vdd, pins)}{hold_line}
xhold_buffer hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
venable enable 0 {vdd}
xbias enable ibias_ring ibias_amp iref vdd 0 bias
rbias_amp ibias_amp vdd 100k
rbias_iref iref vdd 100k
{vctrl_lines}
xosc vctrl band0 band1 band2 hold ibias_ring phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 div_clock vdd 0 oscillator
{loads}xclock_load div_clock vdd 0 clock_dummy
cclock_wire div_clock 0 10f
"""


def kick_source(node, times):
    points = ["0 0"]
    for index, centre in enumerate(times):
        current = (1 if index % 2 == 0 else -1) * KICK_CHARGE / (2 * KICK_EDGE)
        edges = (centre - 1.5 * KICK_EDGE, centre - 0.5 * KICK_EDGE, centre + 0.5 * KICK_EDGE, centre + 1.5 * KICK_EDGE)
        points += [f"{edges[0]:.6e} 0", f"{edges[1]:.6e} {current:.6e}", f"{edges[2]:.6e} {current:.6e}",
                   f"{edges[3]:.6e} 0"]
    charges = np.array([(1 if index % 2 == 0 else -1) * KICK_CHARGE for index in range(len(times))])
    return f"ikick 0 {node} pwl({' '.join(points)})\n", charges


def ring_transient(setup, point, subckts, work):
    """One transient with the charge kicks on node 0, then a current step into the ring supply."""
    vdd = setup["vdd"]
    nodes, supply = ring_names(subckts)
    period = 1 / point["frequency"]
    kicks = kick_times(period)
    step_time = kicks[-1] + (SETTLE_CYCLES + 3) * period
    stop = step_time + STEP_SETTLE + STEP_WINDOW
    kick_line, charges = kick_source(nodes[0], kicks)
    vctrl_lines = f"vctrl_source vctrl_in 0 {point['vctrl']}\nrvctrl vctrl_in vctrl 1k\ncvctrl vctrl 0 1p"
    hold_line = f"vhold hold_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)"
    step = period / CYCLE_STEPS
    recorded = " ".join(f"v({node})" for node in nodes + [supply]) + " v(phase0)"
    text = f"""ring impulse sensitivity at {setup['name']}
{includes(setup)}{ring_fixture(setup, point, vctrl_lines, hold_line)}{kick_line}istep 0 {supply} pwl(0 0 {step_time:.6e} 0 {step_time + 50e-12:.6e} {STEP_CURRENT})
.option method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
save {recorded}
run
set wr_singlescale
set wr_vecnames
wrdata ring_record.txt {recorded}
.endc
.end
"""
    run_ngspice(text, "ring_transient", work)
    names = [f"v({node})" for node in nodes + [supply]] + ["v(phase0)"]
    t, waves = waveform.read_wrdata(work / "ring_record.txt", names, t_stop=stop)
    return {"t": t, "waves": waves, "nodes": nodes, "supply": supply, "kicks": kicks,
            "charges": charges, "step_time": step_time, "stop": stop, "period": period}


def ring_sensitivity(record):
    """ISF of node 0 at the kick phases, and the ring's df/dI for current into its supply node."""
    t, waves, nodes = record["t"], record["waves"], record["nodes"]
    node0 = waves[f"v({nodes[0]})"]
    first = record["kicks"][0]
    window = (t > first - 3 * record["period"]) & (t < first - 2 * KICK_EDGE)
    level = 0.5 * (node0[window].max() + node0[window].min())
    before_step = t < record["step_time"]
    crossings = []
    for node in nodes:
        for rising in (True, False):
            crossings.append(waveform.crossings(t[before_step], waves[f"v({node})"][before_step], level, rising))
    phases, isf, period, reference = isf_from_crossings(crossings, record["kicks"], record["charges"],
                                                        record["period"], guard=2 * KICK_EDGE)
    # the period still drifts, so the step is judged against the settled cycles just before it
    windows = ((record["kicks"][-1] + SETTLE_CYCLES * period, record["step_time"]),
               (record["step_time"] + STEP_SETTLE, record["stop"]))
    periods = [[], []]
    for node in nodes:
        for rising in (True, False):
            edges = waveform.crossings(t, waves[f"v({node})"], level, rising)
            for side, (start, stop) in enumerate(windows):
                chosen = waveform.edges_between(edges, start, stop)
                if chosen.size < 2:
                    raise NoiseError("too few crossings about the supply current step")
                periods[side].append((chosen[-1] - chosen[0]) / (chosen.size - 1))
    gain = (1 / float(np.mean(periods[1])) - 1 / float(np.mean(periods[0]))) / STEP_CURRENT
    if gain <= 0:
        raise NoiseError(f"ring frequency fell with more supply current ({gain:.3g} Hz/A)")

    # bias points on the cycle before the first kick
    instants = reference - period + phases * period
    states = {node: np.interp(instants, t, waves[f"v({node})"]) for node in nodes + [record["supply"]]}
    return {"phases": phases, "isf": isf, "period": period, "hz_per_a": gain, "level": level,
            "states": states, "reference": reference}


def ring_noise_deck(setup, point, subckts, sensitivity):
    """Ring held at each bias point by sources on its nodes and supply, with .noise of their currents."""
    nodes, supply = ring_names(subckts)
    held = nodes + [supply]
    states = sensitivity["states"]
    vctrl_lines = f"vctrl_source vctrl 0 dc {point['vctrl']} ac 1"
    hold_line = "vhold hold_in 0 0"
    sources = []
    for index, node in enumerate(held):
        sources.append(f"vhold{index} hold{index} 0 dc {states[node][0]:.6f}")
        sources.append(f"vsense{index} hold{index} {node} 0")
    rest = " ".join(f"vsense{index}" for index in range(1, RING_NODES))
    sources.append("hnode sense_node 0 vsense0 1")
    sources.append(f"hsupply sense_supply 0 vsense{RING_NODES} 1")
    sources.append(f"hrest sense_rest 0 poly({RING_NODES - 1}) {rest} 0 {' '.join(['1'] * (RING_NODES - 1))}")
    control = []
    for point_index in range(len(sensitivity["phases"])):
        for index, node in enumerate(held):
            control.append(f"alter vhold{index} dc = {states[node][point_index]:.6f}")
        senses = ["node"] + (["supply", "rest"] if point_index == 0 else [])
        for sense in senses:
            control.append(f"noise v(sense_{sense}) vctrl_source dec 1 1k 100meg 1")
            control.append("setplot previous")
            control.append(f"write ring_{sense}_{point_index}.raw")
    return f"""ring device noise at {setup['name']}
{includes(setup)}{ring_fixture(setup, point, vctrl_lines, hold_line)}{chr(10).join(sources)}
.options sparse
.control
set num_threads=1
set sqrnoise
{chr(10).join(control)}
.endc
.end
"""


def classify(name):
    if ".xbias." in name:
        return "bias"
    if ".xosc." in name:
        return "ring"
    return "bench"


def ring_phase_noise(setup, point, subckts, sensitivity, work):
    """S_phi of the free-running ring from its own devices and from the bias block, on OFFSETS."""
    run_ngspice(ring_noise_deck(setup, point, subckts, sensitivity), "ring_noise", work)
    count = len(sensitivity["phases"])
    node = {}
    for index in range(count):
        frequency, devices = device_spectra(work / f"ring_node_{index}.raw")
        for device, (white, flicker) in devices.items():
            node.setdefault(device, []).append((on_grid(frequency, white), on_grid(frequency, flicker)))
    frequency, supply = device_spectra(work / "ring_supply_0.raw")
    frequency, rest = device_spectra(work / "ring_rest_0.raw")

    phases = sensitivity["phases"]
    node_isf = sensitivity["isf"]
    supply_isf = 2 * np.pi * sensitivity["hz_per_a"]
    reference = np.argmin(np.abs(OFFSETS - 1e6))
    ring = np.zeros_like(OFFSETS)
    bias = np.zeros_like(OFFSETS)
    groups = {"node": 0, "supply": 0, "bias": 0}
    shares = {"node": np.zeros_like(OFFSETS), "supply": np.zeros_like(OFFSETS)}
    for device, entries in node.items():
        kind = classify(device)
        if kind == "bench" or len(entries) != count or device not in supply:
            continue
        white_node = np.array([white for white, _ in entries])
        flicker_node = np.array([flicker for _, flicker in entries])
        white_supply, flicker_supply = (on_grid(frequency, part) for part in supply[device])
        at_node = float(white_node[0, reference] + flicker_node[0, reference])
        at_supply = float(white_supply[reference] + flicker_supply[reference])
        at_rest = float(on_grid(frequency, sum(rest[device]))[reference]) if device in rest else 0.0
        if kind == "ring" and at_node >= 0.05 * max(at_supply, at_rest):
            # a channel between node 0 and the supply takes its noise charge from one and gives it
            # to the other, so the two sensitivities subtract (its density is the same at both)
            coupled = supply_isf if at_supply >= 0.05 * at_node else 0.0
            isf = node_isf - coupled
            white = np.array([cycle_mean(phases, isf ** 2 * white_node[:, j]) for j in range(OFFSETS.size)])
            flicker = np.array([cycle_mean(phases, isf * np.sqrt(flicker_node[:, j])) ** 2
                                for j in range(OFFSETS.size)])
            part = RING_NODES * (white + flicker) / (2 * np.pi * OFFSETS) ** 2
            ring += part
            shares["node"] += part
            groups["node"] += 1
        elif kind == "bias" or (at_supply > 0 and at_rest < 0.05 * at_supply):
            total = supply_isf ** 2 * (white_supply + flicker_supply) / (2 * np.pi * OFFSETS) ** 2
            if kind == "bias":
                bias += total
            else:
                ring += total
                shares["supply"] += total
            groups[kind if kind == "bias" else "supply"] += 1
    if groups["node"] == 0 or groups["supply"] == 0 or groups["bias"] == 0:
        raise NoiseError(f"device grouping found nothing in a group: {groups}")
    groups["shares"] = shares
    return ring, bias, groups


# pump, divider, pfd and buffer

def pump_fixture(setup, point):
    vdd = setup["vdd"]
    return f"""venable enable 0 {vdd}
xbias enable ibias_ring ibias_amp iref vdd 0 bias
vring_diode ibias_ring vdd 0
xpump up up_b down down_b pump_enable code0 code1 iref vctrl replica ngate vdd 0 charge_pump
xreplica replica vctrl ngate ibias_amp vdd 0 replica_amp
vcode0 code0 0 {vdd * (point['code'] & 1)}
vcode1 code1 0 {vdd * (point['code'] >> 1)}
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f
cw_replica replica 0 3f
cw_ngate ngate 0 5f
cw_iref iref 0 10f
"""


def pump_noise(setup, point, work):
    """Current noise into vctrl, held at the operating point, with up and down both on (A^2/Hz).
    The replica loop holds ngate through its always-on copy in this state too, so the amplifier,
    the copy and the dump buffer all count in the one deck."""
    vdd = setup["vdd"]
    text = f"""pump noise at {setup['name']}
{includes(setup, ())}vdd vdd 0 {vdd}
{pump_fixture(setup, point)}vup up 0 {vdd}
vup_b up_b 0 0
vdown down 0 {vdd}
vdown_b down_b 0 0
vpump_enable pump_enable 0 {vdd}
vhold hold 0 dc {point['vctrl']} ac 1
vsense hold vctrl 0
hsense sense 0 vsense 1
.options sparse
.control
set num_threads=1
set sqrnoise
op
echo "pump_net_a = $&i(vsense)"
noise v(sense) vhold dec 10 1k 100meg
setplot previous
write pump_noise.raw frequency onoise_spectrum
.endc
.end
"""
    output = run_ngspice(text, "pump_noise", work)
    found = re.findall(r"^pump_net_a = (\S+)", output, flags=re.M)
    if not found:
        raise NoiseError("pump deck printed no operating point")
    names, values = read_raw(work / "pump_noise.raw")
    if names != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"pump_noise.raw holds {names}")
    return on_grid(values[:, 0], values[:, 1]), float(found[-1])


def trip_noise(setup, work, name, load, stage, gate, output):
    """Output voltage noise (V^2/Hz) of the last stage alone, on its real load, with its input held
    at the switching point. The stage is taken out of its block, because a held dynamic divider
    needs gmin stepping at every point of the search."""
    vdd = setup["vdd"]

    # the load is only gates, so the switching point is searched without it
    search = f"""{name} switching point at {setup['name']}
{includes(setup)}vdd vdd 0 {vdd}
{chr(10).join(stage)}
vtrip {gate} 0 dc 0
.options sparse
.control
set num_threads=1
dc vtrip 0 {vdd} 10m
meas dc coarse when v({output})={vdd / 2}
let low = coarse - 0.02
let high = coarse + 0.02
dc vtrip $&low $&high 0.2m
meas dc trip when v({output})={vdd / 2}
echo "trip_v = $&trip"
.endc
.end
"""
    log = run_ngspice(search, f"{name}_search", work)
    trip = re.findall(r"^trip_v = (\S+)", log, flags=re.M)
    if not trip:
        raise NoiseError(f"{name}: no switching point found on {gate}, see {name}_search.log")

    text = f"""{name} switching point noise at {setup['name']}
{includes(setup)}vdd vdd 0 {vdd}
{load}{chr(10).join(stage)}
vtrip {gate} 0 dc {trip[-1]} ac 1
.options sparse
.control
set num_threads=1
set sqrnoise
op
echo "output_v = $&v({output})"
noise v({output}) vtrip dec 10 1k 100meg
setplot previous
write {name}_trip.raw frequency onoise_spectrum
.endc
.end
"""
    log = run_ngspice(text, f"{name}_trip", work)
    level = re.findall(r"^output_v = (\S+)", log, flags=re.M)
    if not level or abs(float(level[-1]) - vdd / 2) > 0.05 * vdd:
        raise NoiseError(f"{name}: output not at vdd/2 with the stage held, see {name}_trip.log")
    names, values = read_raw(work / f"{name}_trip.raw")
    if names != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{name}_trip.raw holds {names}")
    return on_grid(values[:, 0], values[:, 1])


def rising_slope(t, v, vdd):
    """Slope (V/s) of the first rising edge at vdd/2, from its crossings of 0.4 and 0.6 vdd."""
    low = waveform.crossings(t, v, 0.4 * vdd)
    high = waveform.crossings(t, v, 0.6 * vdd)
    if low.size == 0 or high.size == 0 or high[0] <= low[0]:
        raise NoiseError("no rising output edge to take the slope from")
    return 0.2 * vdd / (high[0] - low[0])


def edge_slope(setup, work, name, fixture, output, before, from_zero=False):
    """Rising slope of the output when the stage before the last is driven by a real-time ramp.

    With from_zero the run skips the operating point and starts with every node at 0 V and the
    supply on, for a block whose held dynamic nodes leave ngspice's operating point unreliable;
    its output must then have settled low before the ramp at 0.2 ns."""
    vdd = setup["vdd"]
    edges = "".join(f"vedge{k} {net} 0 pulse(0 {vdd} {EDGE_START:.3g} {SLOPE_EDGE} {SLOPE_EDGE} 1n 4n)\n"
                    for k, net in enumerate(before))
    start = " uic" if from_zero else ""
    text = f"""{name} edge slope at {setup['name']}
{includes(setup)}vdd vdd 0 {vdd}
{fixture}{edges}
.option method=trap
.tran 2p 1.8n 0 2p{start}
.control
set num_threads=1
save v({output})
run
set wr_singlescale
set wr_vecnames
wrdata {name}_edge.txt v({output})
.endc
.end
"""
    run_ngspice(text, f"{name}_edge", work)
    t, waves = waveform.read_wrdata(work / f"{name}_edge.txt", [f"v({output})"], t_stop=1.8e-9)
    wave = waves[f"v({output})"]
    if from_zero:
        before_edge = t < EDGE_START
        if not before_edge.any() or abs(wave[before_edge][-1]) > 0.01 * vdd:
            raise NoiseError(f"{name}: output not settled low before the edge, see {name}_edge.txt")
        if waveform.crossings(t[before_edge], wave[before_edge], 0.4 * vdd).size:
            raise NoiseError(f"{name}: output crossed 0.4 vdd while settling, see {name}_edge.txt")
    return rising_slope(t, wave, vdd)


def divider_fixture(setup, point):
    vdd = setup["vdd"]
    return f"""vclock div_clock 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vreset divider_reset 0 0
xdiv_buffer div_out 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xdiv_load div 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2
cw_div_out div_out 0 5f
vref ref 0 0
xpfd ref div_out up up_b down down_b phase_ok vdd 0 pfd
{pump_fixture(setup, point)}vpump_enable pump_enable 0 0
vctrl vctrl 0 {point['vctrl']}
"""


def pfd_fixture(setup, point):
    return f"""vref ref 0 0
vdiv div 0 0
{pump_fixture(setup, point)}vpump_enable pump_enable 0 {setup['vdd']}
vctrl vctrl 0 {point['vctrl']}
"""


def buffer_fixture(setup, point):
    vdd = setup["vdd"]
    return f"""vdd_load vdd_load 0 {vdd}
vin in 0 {0.5 * vdd}
vin_b in_b 0 {0.5 * vdd}
xload phase0 vdd_load 0 sampler_load
cw_phase0 phase0 0 2f
"""


BLOCKS = {
    "divider": ("xdivider div_clock p0 p1 p2 s0 s1 s2 divider_reset div_out vdd 0 divider", "out", divider_fixture),
    "pfd": ("xpfd ref div up up_b down down_b phase_ok vdd 0 pfd", "up", pfd_fixture),
    "buffer": ("xbuffer in in_b phase0 vdd 0 phase_buffer", "out", buffer_fixture),
}


def block_stage(subckts, instance, port):
    words = instance.split()
    cell = words[-1]
    mapping = dict(zip(subckts[cell]["ports"], words[1:-1]))
    stage, gates = last_stage(subckts, cell, port, mapping)
    if not stage or len(gates) != 1:
        raise NoiseError(f"{cell}.{port} is driven by a stage with inputs {sorted(gates)}, one expected")
    return cell, mapping[port], stage, gates.pop()


def timing_noise(setup, point, subckts, work, record):
    """Edge-time noise (s^2/Hz) of the divider at the pfd input, of the pfd output and of a phase
    buffer, each from its last stage."""
    vdd = setup["vdd"]
    results = {}
    for name, (instance, port, fixture) in BLOCKS.items():
        cell, output, stage, gate = block_stage(subckts, instance, port)
        load = fixture(setup, point)

        # other outputs of the block are left without a driver in the stage deck
        driven = {line.split()[1] for line in load.splitlines() if line[:1] == "v"}
        spare = [net for net in instance.split()[1:-1] if net not in driven | {output, "vdd", "0"}]
        held = "".join(f"rspare_{net} {net} 0 1g\n" for net in spare)
        density = trip_noise(setup, work, name, load + held, stage, gate, output)
        if name == "buffer":
            # the oscillator record has the buffer's own edge, driven by the ring
            t, waves = record["t"], record["waves"]
            chosen = (t < record["kicks"][0] - 2 * KICK_EDGE) & (t > record["kicks"][0] - 3 * record["period"])
            slope = rising_slope(t[chosen], waves["v(phase0)"][chosen], vdd)
        else:
            _, before = driver_chain(subckts, cell, port, instance.split()[0] + ".")
            # The held divider's operating point failed gmin and source stepping at every corner
            # and its pseudo-transient took from 20 s to over five CPU minutes, by corner and
            # shunt resistance; from 0 V the output settles within 3 mV by 0.19 ns, and the slope
            # agrees with a converged operating point within 2e-5 at tt, slow and fast.
            slope = edge_slope(setup, work, name, load + instance + "\n", output, before,
                               from_zero=(name == "divider"))
        results[name] = (density / slope ** 2, slope)
    return results


# noise file

def write_noise_file(path, setup, point, frequency, sources):
    temperature = float(setup.get("temp", "nan"))
    if not np.isfinite(temperature):
        raise NoiseError("the corner has no temperature (SIGNOFF_TEMP)")
    lines = [f"# generated by scripts/noise.py at {setup['name']}, estimates from .noise and the ring's ISF",
             f"operating_point band {point['band']} vctrl {point['vctrl']:.6g} frequency_hz {frequency:.6g} "
             f"vdd {setup['vdd']:.6g} temperature_c {temperature:g}"]
    for (kind, name), values in sources.items():
        values = np.asarray(values, dtype=float)
        if values.shape != OFFSETS.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"{kind} {name}: spectrum is not finite and positive on the offset grid")
        lines += [f"{kind} {name} {offset:.6e} {value:.6e}" for offset, value in zip(OFFSETS, values)]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def measure(setup, work, parameters_path):
    """Run every noise deck at the corner in setup and write the noise file into work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    point = operating_point(read_parameters(parameters_path), setup["vdd"])
    paths = [setup["netlist"]] + [ROOT / "circuits" / f"{level}.spice" for level in ("ring", "oscillator", "divider")]
    subckts = read_subckts(paths)

    record = ring_transient(setup, point, subckts, work)
    sensitivity = ring_sensitivity(record)
    ring, bias, groups = ring_phase_noise(setup, point, subckts, sensitivity, work)
    pump, pump_net = pump_noise(setup, point, work)
    timing = timing_noise(setup, point, subckts, work, record)
    frequency = 1 / sensitivity["period"]

    sources = {("phase_noise", "ring"): ring,
               ("phase_noise", "bias"): bias,
               ("current_noise", "pump_on"): pump,
               ("timing_noise", "divider"): timing["divider"][0],
               ("timing_noise", "pfd"): timing["pfd"][0],
               ("phase_noise", "buffer"): (2 * np.pi * frequency) ** 2 * timing["buffer"][0]}
    path = write_noise_file(work / "noise.txt", setup, point, frequency, sources)
    isf = sensitivity["isf"]
    reference = np.argmin(np.abs(OFFSETS - 1e6))
    summary = {"ring_mhz": frequency / 1e6,
               "isf_rms_rad_per_fc": float(np.sqrt(cycle_mean(sensitivity["phases"], isf ** 2))) * 1e-15,
               "isf_dc_rad_per_fc": cycle_mean(sensitivity["phases"], isf) * 1e-15,
               "ring_hz_per_ua": sensitivity["hz_per_a"] * 1e-6,
               "pump_net_ua": pump_net * 1e6,
               "divider_slope_v_per_ns": timing["divider"][1] * 1e-9,
               "pfd_slope_v_per_ns": timing["pfd"][1] * 1e-9,
               "buffer_slope_v_per_ns": timing["buffer"][1] * 1e-9,
               "ring_nodes_1mhz_dbc": 10 * np.log10(groups["shares"]["node"][reference] / 2),
               "ring_supply_1mhz_dbc": 10 * np.log10(groups["shares"]["supply"][reference] / 2),
               "bias_1mhz_dbc": 10 * np.log10(bias[reference] / 2),
               "devices_node": groups["node"], "devices_supply": groups["supply"], "devices_bias": groups["bias"]}
    (work / "noise_summary.txt").write_text("".join(f"{key} = {value:.6g}\n" for key, value in summary.items()))
    return path



def main():
    parser = argparse.ArgumentParser(description="noise sources of the jitter estimate at one corner")
    parser.add_argument("parameters", help="parameters file written by scripts/blocks.py")
    parser.add_argument("--work", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args()
    import loop
    setup = loop.corner()
    wall = time.process_time()
    path = measure(setup, Path(args.work) if args.work else setup["dir"], args.parameters)
    print((path.parent / "noise_summary.txt").read_text(), end="")
    print(f"note: noise file {path}", file=sys.stderr)
    print(f"note: noise decks took {time.process_time() - wall:.0f} s of python time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, waveform.MeasureError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
