#!/usr/bin/env python3
"""Lock, phase error, power and step response of the transistor loop run, and its comparison with the model."""

import argparse
import bisect
import json
import math
import os
import re
import sys

WINDOW_CYCLES = 32       # settled window at the end of the run
BAND_PS = 5.0            # every error in the window within this of the window's mean
SETTLED_FRACTION = 0.05  # a normalised response has settled once it stays within this of zero
MIN_STEP_PS = 20.0       # a smaller initial step is too close to the settled offset to normalise
COLUMNS = ("time", "line_in", "ph4", "ref", "guard0", "guard1", "guard2", "supply", "isupply", "cp_en")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_DEVICES = ("cap_cmim", "rppd", "rhigh", "rsil", "sg13_")
BLOCK_PREFIX = "iblock_"  # column of one block's supply current
POWER_BLOCKS = {          # figure name: first-level instances of dll_top
    "rx": ("xrx",),
    "refstage": ("xstage0", "xmlp", "xmln", "xline.xduty0"),
    "line": ("xline",),
    "duty": ("xline.xduty1", "xline.xduty2", "xline.xduty3", "xline.xduty4"),
    "bias": ("xbias",),
    "pfd": ("xpfd",),
    "pump": ("xcp",),
    "guard": ("xguard", "xrefline"),
    "dac": ("xdac", "xcomp"),
    "pi": ("xpi",),
    "div": ("xdiv",),
}
# The duty DACs draw their current through the stages' loads, so a DAC is measured at its
# ground terminals and that current is taken from the block that holds it. The line input's
# DAC draws through the reference stage's loads and counts with that stage.
GROUND_BLOCKS = {"duty": "line"}


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        wanted = COLUMNS + tuple(name for name in header if name.startswith(BLOCK_PREFIX))
        index = {name: header.index(name) for name in wanted}
        table = {name: [] for name in wanted}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            for name in wanted:
                table[name].append(values[index[name]])
    if len(table["time"]) < 100:
        raise MeasureError(f"{path}: only {len(table['time'])} rows")
    return table


def rising_crossings(time, signal, level):
    edges = []
    for k in range(1, len(time)):
        before, after = signal[k - 1] - level, signal[k] - level
        if before < 0 <= after:
            fraction = before / (before - after)
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def value_at(time, signal, when):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    return signal[low]


def phase_errors(line_edges, ph4_edges):
    """(line edge, error, period) of each ph4 edge, against its own line input edge plus half of
    that cycle's period, so that a rate step is measured against the new period from its first cycle."""
    errors = []
    for edge in ph4_edges:
        k = bisect.bisect_left(line_edges, edge) - 1
        if k < 0 or k + 1 >= len(line_edges):
            continue
        start, period = line_edges[k], line_edges[k + 1] - line_edges[k]
        errors.append((start, edge - start - period / 2, period))
    return errors


def release_time(table):
    """First rise of cp_en through half the supply: the PFD's release."""
    vdd = sum(table["supply"]) / len(table["supply"])
    edges = rising_crossings(table["time"], table["cp_en"], vdd / 2)
    if not edges:
        raise MeasureError("cp_en never rose, so the pump was never enabled")
    return edges[0]


def step_response(errors, start):
    """Error in ps of each reference cycle that begins after start, with no cycle missing."""
    after = [(begin, error, period) for begin, error, period in errors if begin > start]
    for (first, _, period), (second, _, _) in zip(after, after[1:]):
        if abs(second - first - period) > period / 4:
            raise MeasureError(f"a ph4 edge is missing between {first * 1e9:.3f} ns and {second * 1e9:.3f} ns")
    return [error * 1e12 for _, error, _ in after]


def measure(table, step=None):
    """Figures of the run. The response starts at the pump's release, or with the first cycle
    after a rate step at time step (s)."""
    time = table["time"]
    line_edges = rising_crossings(time, table["line_in"], 0.0)
    ph4_edges = rising_crossings(time, table["ph4"], 0.0)
    if len(line_edges) < WINDOW_CYCLES + 8:
        raise MeasureError(f"only {len(line_edges)} line input edges")
    spacing = sorted(b - a for a, b in zip(line_edges[-WINDOW_CYCLES - 1:], line_edges[-WINDOW_CYCLES:]))
    period = spacing[len(spacing) // 2]

    release = release_time(table)
    errors = phase_errors(line_edges, ph4_edges)
    if step is None:
        start, before = release, 0
    else:
        if step <= release:
            raise MeasureError(f"the rate step at {step * 1e9:.3f} ns comes before the release at {release * 1e9:.3f} ns")
        start = step
        before = sum(1 for begin, _, _ in errors if release < begin <= step)
    response = step_response(errors, start)
    if len(response) < WINDOW_CYCLES + 8:
        raise MeasureError(f"only {len(response)} cycles after {start * 1e9:.3f} ns")
    window = response[-WINDOW_CYCLES:]
    mean = sum(window) / len(window)
    spread = max(abs(error - mean) for error in window)

    # guard flip-flops hold their sample for a cycle: read them half a period after each ref edge
    vdd = sum(table["supply"]) / len(time)
    ref_edges = rising_crossings(time, table["ref"], vdd / 2)
    sampled = [edge + period / 2 for edge in ref_edges if edge + period / 2 < time[-1]]
    sampled = sampled[-WINDOW_CYCLES:]
    pattern_ok = len(sampled) == WINDOW_CYCLES and sampled[0] > release and all(
        value_at(time, table[name], when) < vdd / 2
        for when in sampled for name in ("guard0", "guard1", "guard2"))

    # power over a whole number of periods at the end; isupply is the current of a 0 V source
    # in series with the IP's supply, positive into the IP
    stop = time[-1]
    start = stop - WINDOW_CYCLES * period
    energy = 0.0
    for k in range(1, len(time)):
        if time[k - 1] >= start:
            current = 0.5 * (table["isupply"][k] + table["isupply"][k - 1])
            voltage = 0.5 * (table["supply"][k] + table["supply"][k - 1])
            energy += current * voltage * (time[k] - time[k - 1])
    power = energy / (stop - start)
    blocks = block_power(table, start, stop)

    locked = spread <= BAND_PS and pattern_ok
    figures = {
        "locked": 1 if locked else 0,
        "phase_error_ps": abs(mean),
        "phase_error_signed_ps": mean,
        "phase_spread_ps": spread,
        "guard_ok": 1 if pattern_ok else 0,
        "period_ps": period * 1e12,
        "release_ns": release * 1e9,
        "cycles_before_step": before,
        "analog_power_mw": power * 1e3,
        **{f"power_{name}_mw": value * 1e3 for name, value in blocks.items()},
        "response": response,
    }
    if blocks:
        figures["power_residual_mw"] = (power - sum(blocks.values())) * 1e3
    return figures


def block_power(table, start, stop):
    """Mean power (W) of each block's iblock_ column from start to stop: the static currents
    of its devices on the supply, so the charge of its capacitances is left out."""
    time, found = table["time"], {}
    for column in table:
        if not column.startswith(BLOCK_PREFIX):
            continue
        energy = 0.0
        for k in range(1, len(time)):
            if time[k - 1] >= start:
                current = 0.5 * (table[column][k] + table[column][k - 1])
                voltage = 0.5 * (table["supply"][k] + table["supply"][k - 1])
                energy += current * voltage * (time[k] - time[k - 1])
        found[column[len(BLOCK_PREFIX):]] = energy / (stop - start)
    return found


# STEP RESPONSE AGAINST THE MODEL

def settled_value(response):
    """Mean of the last window, which must show no trend left from the step."""
    if len(response) < WINDOW_CYCLES + 8:
        raise MeasureError(f"a response of {len(response)} cycles has no settled window")
    for value in response:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"a response holds {value!r}, not a finite number")
    window = response[-WINDOW_CYCLES:]
    half = WINDOW_CYCLES // 2
    trend = sum(window[half:]) / half - sum(window[:half]) / half
    step = response[0] - sum(window) / len(window)
    if abs(trend) > max(BAND_PS, SETTLED_FRACTION * abs(step)):
        raise MeasureError(f"a response still moves {trend:.1f} ps across its last {WINDOW_CYCLES} cycles")
    return sum(window) / len(window)


def normalised(response):
    """1 at the first cycle, 0 when settled."""
    settled = settled_value(response)
    step = response[0] - settled
    if abs(step) < MIN_STEP_PS:
        raise MeasureError(f"the step of {step:.1f} ps is too small to normalise")
    return [(value - settled) / step for value in response]


def settling_cycle(response):
    """First cycle from which the response stays within its settled band."""
    settled = settled_value(response)
    band = max(BAND_PS, SETTLED_FRACTION * abs(response[0] - settled))
    for k in range(len(response) - 1, -1, -1):
        if abs(response[k] - settled) > band:
            return k + 1
    return 0


def _fit_at(response, ratio):
    """Least squares of a + b * ratio**k for one ratio: (a, b, residual)."""
    basis = [ratio ** k for k in range(len(response))]
    count = len(response)
    sum_x, sum_xx = sum(basis), sum(x * x for x in basis)
    sum_y, sum_xy = sum(response), sum(x * y for x, y in zip(basis, response))
    determinant = count * sum_xx - sum_x * sum_x
    if abs(determinant) < 1e-12:
        return None
    b = (count * sum_xy - sum_x * sum_y) / determinant
    a = (sum_y - b * sum_x) / count
    residual = sum((a + b * x - y) ** 2 for x, y in zip(basis, response))
    return a, b, residual


def fit_gain(response):
    """Per-cycle gain g of response[k] = settled + step * (1 - g)**k, by least squares."""
    settled_value(response)
    candidates = [(k / 1000, _fit_at(response, k / 1000)) for k in range(-900, 1000, 5)]
    candidates = [(ratio, fit) for ratio, fit in candidates if fit]
    ratio = min(candidates, key=lambda item: item[1][2])[0]
    low, high = max(-0.9, ratio - 0.005), min(0.9995, ratio + 0.005)
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _fit_at(response, left)[2] < _fit_at(response, right)[2]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    settled, step, _ = _fit_at(response, ratio)
    if abs(step) < MIN_STEP_PS:
        raise MeasureError(f"the fitted step of {step:.1f} ps is too small for a gain")
    return 1 - ratio


def compare(transistors, model):
    """Largest normalised difference up to the later settling, gain error and both offsets.

    A response that keeps moving beyond its settled band (a disturbance) is compared up to its
    settled window."""
    shape_t, shape_m = normalised(transistors), normalised(model)
    last = min(max(settling_cycle(transistors), settling_cycle(model)),
               min(len(shape_t), len(shape_m)) - WINDOW_CYCLES - 1)
    difference = max(abs(a - b) for a, b in zip(shape_t[:last + 1], shape_m[:last + 1]))
    gain_t, gain_m = fit_gain(transistors), fit_gain(model)
    if gain_t <= 0:
        raise MeasureError(f"the transistors' fitted gain {gain_t:.4f} is not positive")
    return {
        "model_error_pct": 100 * difference,
        "model_gain_error_pct": 100 * abs(gain_m - gain_t) / gain_t,
        "settled_offset_ps": settled_value(transistors),
        "model_settled_offset_ps": settled_value(model),
        "gain_per_cycle": gain_t,
        "model_gain_per_cycle": gain_m,
        "compared_cycles": last + 1,
    }


# NETLIST

def subcircuits(text):
    """{name: [instance lines]} of every .subckt, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def _target(words):
    """Subcircuit or model that an X or M line instantiates."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def count_mos(texts, top):
    """MOS devices in top with every subcircuit expanded."""
    library = {}
    for text in texts:
        library.update(subcircuits(text))
    if top.lower() not in library:
        raise MeasureError(f"no subcircuit {top}")
    memo = {}

    def count(name, path):
        if name in path:
            raise MeasureError(f"{name} instantiates itself")
        if name not in memo:
            total = 0
            for words in library[name]:
                kind, target = words[0][0].lower(), _target(words)
                if target in MOS_MODELS and kind in "xm":
                    total += 1
                elif kind == "x" and not target.startswith(KIT_DEVICES):
                    if target not in library:
                        raise MeasureError(f"{name} uses {target}, which no netlist defines")
                    total += count(target, path | {name})
            memo[name] = total
        return memo[name]

    return count(top.lower(), frozenset())


def _library(texts):
    """{name: (ports, instance lines)} of every .subckt in texts, names lowercased."""
    library = {}
    for text in texts:
        ports, joined = {}, []
        for raw in text.splitlines():
            line = raw.split("$", 1)[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line.strip())
        for line in joined:
            words = line.lower().split()
            if words[0] == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
        for name, instances in subcircuits(text).items():
            library[name] = (ports[name], [[word.lower() for word in words] for words in instances])
    return library


def supply_probes(texts, top, instance, supply="vdd", ground="vss"):
    """{block: [(sign, vector)]} of every device in top whose drain, source or resistor end is
    on its supply port, where instance is top's name in the bench. sign * vector is the
    device's static current drawn from the supply. A block of GROUND_BLOCKS gets the current
    that its devices return to the ground port instead, and the block that holds it loses it."""
    library = _library(texts)
    if top.lower() not in library:
        raise MeasureError(f"no subcircuit {top}")
    ports, _ = library[top.lower()]
    if supply not in ports:
        raise MeasureError(f"{top} has no port {supply}")
    blocks = {name: [] for name in POWER_BLOCKS}
    owner = {path: name for name, paths in POWER_BLOCKS.items() for path in paths}
    rails = (supply, ground)

    measured = set()

    def add(group, node, sign, vector):
        measured.add(group)
        if node == supply:
            blocks.setdefault(GROUND_BLOCKS.get(group, group), []).append((sign, vector))
        elif node == ground and group in GROUND_BLOCKS:
            blocks.setdefault(group, []).append((-sign, vector))
            blocks.setdefault(GROUND_BLOCKS[group], []).append((sign, vector))

    def walk(name, path, nets, block, seen):
        if name in seen:
            raise MeasureError(f"{name} instantiates itself")
        for words in library[name][1]:
            if words[0][0] != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            target = _target(words)
            local = [nets.get(node, f"{path}.{node}") for node in nodes]
            here = f"{path}.{words[0]}"
            group = owner.get(here[len(instance) + 1:].lower(), block or "other")
            if target in ("sg13_lv_nmos", "sg13_lv_pmos"):
                sign = 1 if target.endswith("nmos") else -1  # the kit reports a PMOS as an NMOS
                for terminal, node in (("ide", local[0]), ("ise", local[2])):
                    add(group, node, sign, f"@n.{here}.n{target}[{terminal}]")
            elif target == "rppd":
                for sign, node in ((-1, local[0]), (1, local[1])):
                    add(group, node, sign, f"@n.{here}.nr1[v]/@n.{here}.nr1[r_dc]")
            elif target.startswith(KIT_DEVICES):
                continue
            elif target in library:
                inner = library[target][0]
                if len(inner) != len(local):
                    raise MeasureError(f"{here} gives {len(local)} nodes to {target}, which has {len(inner)}")
                walk(target, here, dict(zip(inner, local)), group, seen | {name})
            else:
                raise MeasureError(f"{name} uses {target}, which no netlist defines")

    walk(top.lower(), instance.lower(), {port: port if port in rails else f"{instance}.{port}" for port in ports},
         None, frozenset())
    if not any(blocks.values()):
        raise MeasureError(f"no device of {top} draws from {supply}")
    for name in GROUND_BLOCKS:
        if name in measured and not blocks.get(name):
            raise MeasureError(f"no device of the {name} block returns its current to {ground}")
    return {name: probes for name, probes in blocks.items() if probes}


def probe_commands(probes, width=6):
    """ngspice save commands, let commands that sum each block's current, and the column names."""
    saves, lets = [], []
    for name, terms in probes.items():
        vectors = sorted({part for _, vector in terms for part in re.findall(r"@[^/\s]+", vector)})
        for k in range(0, len(vectors), width):
            saves.append("save " + " ".join(vectors[k:k + width]))
        column = BLOCK_PREFIX + name
        lets.append(f"let {column} = 0 * time")
        for k in range(0, len(terms), width):
            chunk = " ".join(f"{'+' if sign > 0 else '-'} {vector}" for sign, vector in terms[k:k + width])
            lets.append(f"let {column} = {column} {chunk}")
    columns = " ".join(BLOCK_PREFIX + name for name in probes)
    return "\n".join(saves), "\n".join(lets), columns


# LOGS

def cpu_seconds(log_path):
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: missing")
    found = None
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", line)
            if match:
                found = float(match.group(1))
    if found is None:
        raise MeasureError(f"{log_path}: no analysis time")
    return found


def solver_counts(log_path):
    """Accepted and rejected time points and Newton iterations of the transient, from rusage all."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: missing")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    counts = {}
    for name, label in (("time_points", "Accepted timepoints"), ("rejected_points", "Rejected timepoints"),
                        ("iterations", "Transient iterations")):
        found = re.findall(rf"^{label} = (\d+)\s*$", text, re.M)
        if not found:
            raise MeasureError(f"{log_path}: no line '{label}'")
        counts[name] = int(found[-1])
    return counts


def read_model(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        with open(path) as handle:
            response = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(response, list):
        raise MeasureError(f"{path}: not a list of phase errors")
    settled_value(response)
    return [float(value) for value in response]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default="loop.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--step-ns", type=float, help="time of a rate step; the response starts after it")
    parser.add_argument("--model", help="the model's response, a JSON list in ps, in the same folder")
    options = parser.parse_args(argv)
    try:
        step = None if options.step_ns is None else options.step_ns * 1e-9
        figures = measure(read_table(os.path.join(options.dir, options.data)), step)
        response = figures.pop("response")
        figures["analysis_time_s"] = cpu_seconds(os.path.join(options.dir, options.log))
        if options.model:
            figures |= compare(response, read_model(os.path.join(options.dir, options.model)))
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
