#!/usr/bin/env python3
"""Lock, phase error, power and CPU time of the transistor loop run."""

import argparse
import math
import os
import re
import sys

WINDOW_CYCLES = 32       # settled window at the end of the run
BAND_PS = 5.0            # every error in the window within this of the window's mean
COLUMNS = ("time", "line_in", "ph4", "ref", "guard0", "guard1", "guard2", "supply", "isupply")


class MeasureError(Exception):
    pass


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
        index = {name: header.index(name) for name in COLUMNS}
        table = {name: [] for name in COLUMNS}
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
            for name in COLUMNS:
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


def phase_errors(line_edges, ph4_edges, period):
    """Error of each ph4 edge against its own line input edge plus half a period."""
    errors = []
    for edge in ph4_edges:
        earlier = [start for start in line_edges if period / 4 < edge - start <= 3 * period / 4]
        if len(earlier) != 1:
            continue
        errors.append((earlier[0], edge - earlier[0] - period / 2))
    return errors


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


def measure(table):
    time = table["time"]
    line_edges = rising_crossings(time, table["line_in"], 0.0)
    ph4_edges = rising_crossings(time, table["ph4"], 0.0)
    if len(line_edges) < WINDOW_CYCLES + 8:
        raise MeasureError(f"only {len(line_edges)} line input edges")
    spacing = sorted(b - a for a, b in zip(line_edges, line_edges[1:]))
    period = spacing[len(spacing) // 2]

    errors = phase_errors(line_edges, ph4_edges, period)
    window = errors[-WINDOW_CYCLES:]
    settled = len(window) == WINDOW_CYCLES and window[0][0] > line_edges[4]
    mean = sum(error for _, error in window) / len(window) if window else float("nan")
    spread = max(abs(error - mean) for _, error in window) if window else float("inf")

    # guard flip-flops hold their sample for a cycle: read them half a period after each ref edge
    vdd = sum(table["supply"]) / len(time)
    ref_edges = rising_crossings(time, table["ref"], vdd / 2)
    sampled = [edge + period / 2 for edge in ref_edges if edge + period / 2 < time[-1]]
    sampled = sampled[-WINDOW_CYCLES:]
    pattern_ok = len(sampled) == WINDOW_CYCLES and all(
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

    locked = settled and spread <= BAND_PS * 1e-12 and pattern_ok
    return {
        "locked": 1 if locked else 0,
        "phase_error_ps": abs(mean) * 1e12,
        "phase_error_signed_ps": mean * 1e12,
        "phase_spread_ps": spread * 1e12,
        "guard_ok": 1 if pattern_ok else 0,
        "period_ps": period * 1e12,
        "analog_power_mw": power * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default="loop.txt")
    parser.add_argument("--log", default="run.log")
    options = parser.parse_args(argv)
    try:
        figures = measure(read_table(os.path.join(options.dir, options.data)))
        figures["cpu_time_s"] = cpu_seconds(os.path.join(options.dir, options.log))
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
