#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/dll_clock_gate.sv", "rtl/dll_ctrl.sv", "rtl/dll_regs.sv", "rtl/dll_logic.sv"]
TOP = "dll_logic"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_PORT = "clk"
CLOCK_MHZ = 533.333 / 4      # clk_ctrl at the nominal DDR3-1066 command clock
CLOCK_SLEW_NS = 0.1          # clock transition at the flop and gate pins
VDD = 1.2


class PowerError(Exception):
    pass


# LIBERTY

def groups(text, keyword):
    """Name and body of every `keyword (name) { ... }` group at any depth of text."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text):
        depth, start = 1, match.end()
        position = start
        while depth and position < len(text):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
            position += 1
        if depth:
            raise PowerError(f"unbalanced braces in {keyword} {match.group(1)}")
        found.append((match.group(1), text[start:position - 1]))
    return found


def number(body, name):
    match = re.search(rf"\b{name}\s*:\s*([-0-9.eE+]+)\s*;", body)
    return float(match.group(1)) if match else None


def table_at(body, kind, slew_ns):
    """A power table, linear in the input transition; a scalar table is one value."""
    tables = groups(body, kind)
    if not tables:
        return None
    table = tables[0][1]
    index = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", table)
    values = re.search(r"values\s*\(([^)]*)\)", table)
    if not values:
        raise PowerError(f"{kind}: table without values")
    y = [float(item) for item in re.findall(r"[-0-9.eE+]+", values.group(1))]
    if not index:
        if len(y) != 1:
            raise PowerError(f"{kind}: {len(y)} values without an index")
        return y[0]
    x = [float(item) for item in index.group(1).split(",")]
    if len(x) != len(y) or len(x) < 2:
        raise PowerError(f"{kind}: {len(x)} indices against {len(y)} values (one-dimensional table expected)")
    if slew_ns <= x[0]:
        return y[0]
    for (x0, y0), (x1, y1) in zip(zip(x, y), zip(x[1:], y[1:])):
        if slew_ns <= x1:
            return y0 + (y1 - y0) * (slew_ns - x0) / (x1 - x0)
    return y[-1]


def holds(when):
    """True for a state in which the cell keeps its value: a flop with reset released and D
    equal to Q, or a gate whose enable is low."""
    literals = {}
    for token in re.findall(r"!?\w+", when):
        literals[token.lstrip("!")] = not token.startswith("!")
    if "D" in literals:
        return literals.get("RESET_B") is True and literals.get("D") == literals.get("Q")
    return literals.get("GATE") is False


def clock_pin(cell_name, cell_body, slew_ns):
    """Clock pin name, capacitance (pF) and internal energy a clock cycle (pJ) while the cell holds."""
    for pin_name, pin_body in groups(cell_body, "pin"):
        if not re.search(r"\bclock\s*:\s*true\s*;", pin_body):
            continue
        capacitance = number(pin_body, "capacitance")
        if capacitance is None:
            raise PowerError(f"{cell_name}: clock pin {pin_name} has no capacitance")
        # Each edge takes the states in which the cell holds its value, and the state-free
        # group where those states leave that edge out.
        held = {"rise_power": [], "fall_power": []}
        default = {}
        for _, power in groups(pin_body, "internal_power"):
            if re.search(r"\brelated_pin\b", power):
                continue
            when = re.search(r"\bwhen\s*:\s*\"([^\"]*)\"", power)
            for kind in held:
                energy = table_at(power, kind, slew_ns)
                if energy is None:
                    continue
                if when is None:
                    default[kind] = energy
                elif holds(when.group(1)):
                    held[kind].append(energy)
        total = 0.0
        for kind, energies in held.items():
            if energies:
                total += sum(energies) / len(energies)
            elif kind in default:
                total += default[kind]
            else:
                raise PowerError(f"{cell_name}: clock pin {pin_name} has no {kind}")
        return pin_name, capacitance, total
    raise PowerError(f"{cell_name}: no clock pin")


def read_liberty(text, wanted, slew_ns):
    """Leakage (pW), kind and clock pin data of every wanted cell."""
    cells = {}
    for name, body in groups(text, "cell"):
        if name not in wanted:
            continue
        leakage = number(body, "cell_leakage_power")
        if leakage is None:
            raise PowerError(f"{name}: no cell_leakage_power")
        entry = {"leakage_pw": leakage, "kind": "logic"}
        if re.search(r"\bclock_gating_integrated_cell\s*:", body):
            entry["kind"] = "gate"
        elif re.search(r"\bff\s*\(", body):
            entry["kind"] = "flop"
        if entry["kind"] != "logic":
            entry["clock_pin"], entry["clock_pf"], entry["clock_pj"] = clock_pin(name, body, slew_ns)
        cells[name] = entry
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise PowerError("cells not in the Liberty: " + ", ".join(missing))
    return cells


# NETLIST

def count_cells(netlist, top, clock_port):
    """Cell counts by type, and the flops on the top clock and behind each gate."""
    if top not in netlist.get("modules", {}):
        raise PowerError(f"no module {top} in the netlist")
    module = netlist["modules"][top]
    ports = module.get("ports", {})
    if clock_port not in ports:
        raise PowerError(f"{top} has no port {clock_port}")
    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts, module["cells"], ports[clock_port]["bits"][0]


def clock_energy_pj(entry, vdd):
    """Internal energy of the clock pin and the charge of its capacitance, one clock cycle."""
    return entry["clock_pj"] + entry["clock_pf"] * vdd ** 2


def classify(cells, liberty, clock_bit, vdd):
    """Count and clock energy (pJ a cycle) of the flops on the free clock, of the flops behind
    gates, and of the gates."""
    gate_outputs = set()
    totals = {"free": [0, 0.0], "gated": [0, 0.0], "gates": [0, 0.0]}
    for cell in cells.values():
        entry = liberty[cell["type"]]
        if entry["kind"] != "gate":
            continue
        if entry["clock_pin"] not in cell["connections"]:
            raise PowerError(f"gate {cell['type']} without its clock pin connected")
        if cell["connections"][entry["clock_pin"]][0] != clock_bit:
            raise PowerError("a clock gate behind another gate")
        outputs = [bits[0] for pin, bits in cell["connections"].items()
                   if cell.get("port_directions", {}).get(pin) == "output"]
        if len(outputs) != 1:
            raise PowerError(f"gate {cell['type']} with {len(outputs)} outputs")
        gate_outputs.add(outputs[0])
        totals["gates"][0] += 1
        totals["gates"][1] += clock_energy_pj(entry, vdd)
    for cell in cells.values():
        entry = liberty[cell["type"]]
        if entry["kind"] != "flop":
            continue
        bit = cell["connections"][entry["clock_pin"]][0]
        if bit == clock_bit:
            group = "free"
        elif bit in gate_outputs:
            group = "gated"
        else:
            raise PowerError(f"flop {cell['type']} on an unknown clock")
        totals[group][0] += 1
        totals[group][1] += clock_energy_pj(entry, vdd)
    return totals


def estimate(counts, cells, clock_bit, liberty, clock_mhz, vdd):
    """Clock power (uW) with the gates closed while locked, and with every flop on the free clock."""
    totals = classify(cells, liberty, clock_bit, vdd)
    (free, free_pj), (gated, gated_pj), (gates, gates_pj) = totals["free"], totals["gated"], totals["gates"]
    flops = free + gated
    if flops == 0:
        raise PowerError("no flops in the netlist")
    leakage_uw = sum(liberty[name]["leakage_pw"] * number_of for name, number_of in counts.items()) * 1e-6
    gated_uw = (free_pj + gates_pj) * clock_mhz
    ungated_uw = (free_pj + gated_pj) * clock_mhz
    return {
        "flops": flops,
        "flops_free": free,
        "flops_gated": gated,
        "gates": gates,
        "cells": sum(counts.values()),
        "flop_clock_fj": (free_pj + gated_pj) / flops * 1e3,
        "gate_clock_fj": gates_pj / gates * 1e3 if gates else 0.0,
        "leakage_uw": leakage_uw,
        "clock_gated_uw": gated_uw,
        "clock_ungated_uw": ungated_uw,
        "total_gated_uw": gated_uw + leakage_uw,
        "total_ungated_uw": ungated_uw + leakage_uw,
    }


# SYNTHESIS

def synthesise(liberty_path, workdir):
    netlist = Path(workdir) / "logic.json"
    sources = " ".join(str(ROOT / path) for path in RTL)
    script = "\n".join([
        f"read_liberty -lib {liberty_path}",
        f"read_slang {sources} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty_path}",
        f"abc -liberty {liberty_path}",
        "opt_clean",
        f"write_json {netlist}",
    ])
    (Path(workdir) / "synth.ys").write_text(script + "\n")
    environment = dict(os.environ, TMPDIR=str(workdir))
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(Path(workdir) / "synth.log"), "-s",
                               str(Path(workdir) / "synth.ys")],
                              capture_output=True, text=True, env=environment)
    except OSError as error:
        raise PowerError(f"cannot run yosys: {error}") from None
    if done.returncode != 0 or not netlist.is_file():
        raise PowerError("yosys failed: " + (done.stderr or done.stdout).strip()[-400:])
    return json.loads(netlist.read_text())


def main():
    parser = argparse.ArgumentParser(description="clock and leakage power of the synthesised logic")
    parser.add_argument("--liberty", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY))
    parser.add_argument("--clock-mhz", type=float, default=CLOCK_MHZ)
    parser.add_argument("--slew-ns", type=float, default=CLOCK_SLEW_NS)
    parser.add_argument("--vdd", type=float, default=VDD)
    options = parser.parse_args()

    liberty_path = Path(options.liberty)
    if not liberty_path.is_file():
        raise PowerError(f"{liberty_path}: missing")
    with tempfile.TemporaryDirectory(prefix="logic-power-") as workdir:
        netlist = synthesise(liberty_path, workdir)
    counts, cells, clock_bit = count_cells(netlist, TOP, CLOCK_PORT)
    liberty = read_liberty(liberty_path.read_text(), set(counts), options.slew_ns)
    result = estimate(counts, cells, clock_bit, liberty, options.clock_mhz, options.vdd)

    for name in sorted(counts):
        print(f"cell {name} {counts[name]}")
    print(f"clock_mhz = {options.clock_mhz:.1f}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PowerError as error:
        print(f"logic power: {error}", file=sys.stderr)
        sys.exit(1)
