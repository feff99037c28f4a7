#!/usr/bin/env python3
"""Transistor loop run with the control logic in Icarus, and its comparison with the model."""

import glob
import json
import os
import re
import resource
import string
import subprocess
import sys

import loop_figures
import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

FREF_MHZ = 533.333      # the rate of the compared response, the settled window and the power
WAKE_MHZ = 600.0        # the rate of the wake, before the rate step
STEP_PS = 20             # 83 steps a cycle at 600 MHz, 94 at 533 MHz
EDGE_PS = 60             # clock transition over its whole 0.4 V swing
START_BAND = 2
DAC_CODES = 64
DUTY_CODE = 28           # leaves ph4 about 10 ps early in band 2 at typical and 533 MHz
PROBE_CYCLES = 8         # of each model run that looks for the start code
RELEASE_CYCLES = 24      # 600 MHz cycles before the logic releases the pump (40 ns)
LEAD_CYCLES = 51         # from the pump's release to the rate step
RATE_STEP_CYCLES = RELEASE_CYCLES + LEAD_CYCLES
MAX_CYCLES = 80          # after the rate step: settling at the slow corner, then the settled window
SPARE_CYCLES = 8         # after the model's settling and the window
DUTY_CYCLES = 98         # of a duty run at 533 MHz, 75 of them after the release

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Too (few|many) parameters for subcircuit", re.M)
RELEASE = re.compile(r"loop_logic: release at (\d+) ps band=(\d+) icp=(\d+) dac_code=(\d+) boost=(\d+)")


class LoopError(Exception):
    pass


def _environment_file(name):
    path = os.environ.get(name, "")
    if not path or not os.path.isfile(path):
        raise LoopError(f"${name} names no file ({path or 'unset'})")
    return path


def _duty():
    text = os.environ.get("SIGNOFF_DUTY", "0.5")
    try:
        duty = float(text)
    except ValueError:
        raise LoopError(f"SIGNOFF_DUTY={text} is not a number") from None
    if not 0.3 < duty < 0.7:
        raise LoopError(f"a duty cycle of {duty} is outside the bench's range")
    return duty


def kit_cells(deck_text, netlist_text, out_path):
    """Write the kit cells that the bench's loads use and the netlist lacks."""
    wanted = set(re.findall(r"\b(sg13g2_\w+)", deck_text)) - set(
        name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    chosen = []
    if wanted:
        if not os.path.isfile(library):
            raise LoopError(f"{library}: missing")
        with open(library) as handle:
            text = handle.read()
        for name in sorted(wanted):
            match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
            if not match:
                raise LoopError(f"the kit has no cell {name}")
            chosen.append(match.group(0))
    with open(out_path, "w") as handle:
        handle.write("* kit cells for the bench's loads\n" + "\n".join(chosen) + "\n")


def compile_logic(workdir, band, code):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not any(os.path.basename(path) == "dll_logic.sv" for path in sources):
        raise LoopError("rtl/dll_logic.sv is missing")
    target = os.path.join(workdir, "loop_logic.vvp")
    # The clock gates are kit cells. Icarus cannot take their timing checks, so specify is off.
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    command = ["iverilog", "-g2012", "-gno-specify", "-s", "loop_logic", "-o", target,
               "-l", os.path.join(cells, "sg13g2_stdcell.v"), "-l", os.path.join(cells, "sg13g2_udp.v"),
               f"-Ploop_logic.BAND={band}", f"-Ploop_logic.CODE={code}", "-Ploop_logic.BOOST_OFF=1",
               os.path.join(ROOT, "benches", "loop_logic.sv"), *sources]
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "iverilog.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(target):
        raise LoopError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return target


def clock_edges(duty, wake_mhz, step_mhz, step_cycles, cycles):
    """Start, high time and period (s) of every clock cycle: step_cycles at wake_mhz, then cycles at step_mhz."""
    edges, start = [], 0.0
    for count, rate in ((step_cycles, wake_mhz), (cycles, step_mhz)):
        period = 1e-6 / rate
        for _ in range(count):
            edges.append((start, duty * period, period))
            start += period
    return edges


def pwl_text(edges, edge_s, low, high):
    """B-source pwl of time for a clock that starts each cycle at its mean and rises from low
    to high."""
    middle, half = (low + high) / 2, edge_s / 2
    points = [(edges[0][0], middle)]
    for start, on, period in edges:
        points += [(start + half, high), (start + on - half, high),
                   (start + on + half, low), (start + period - half, low)]
    last_start, _, last_period = edges[-1]
    points.append((last_start + last_period, middle))
    for (first, _), (second, _) in zip(points, points[1:]):
        if second <= first:
            raise LoopError("the clock's edges overlap: the edge is too slow for the duty cycle")
    lines = ["pwl(time,"]
    for k in range(0, len(points), 4):
        chunk = ", ".join(f"{t * 1e12:.3f}p, {v:.4g}" for t, v in points[k:k + 4])
        lines.append(f"+ {chunk}{',' if k + 4 < len(points) else ''}")
    lines.append("+ )")
    return "\n".join(lines)


def write_deck(workdir, logic, duty, cycles, step_ps=STEP_PS, wake_mhz=WAKE_MHZ, wake_cycles=RATE_STEP_CYCLES):
    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    edges = clock_edges(duty, wake_mhz, FREF_MHZ, wake_cycles, cycles + 2)
    stop_ns = (edges[-1][0] + edges[-1][2]) * 1e9
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        template = handle.read()
    netlist_text = read_with_includes(netlist)
    cells = os.path.join(workdir, "loop_kit_cells.spice")
    kit_cells(template, netlist_text, cells)
    parents = [read_with_includes(os.path.join(ROOT, "analog", name)) for name in ("dll_line.sp", "dll_top.sp")]
    saves, lets, columns = loop_figures.probe_commands(
        loop_figures.supply_probes([netlist_text, *parents], "dll_top", "xdll"))
    # ngspice lowercases the d_cosim argument, so the logic's image is named relative to the
    # run folder, where ngspice runs: a path with capitals would not be found.
    deck = string.Template(template).substitute(
        header=header, netlist=netlist, kit_cells=cells, root=ROOT, logic=os.path.basename(logic),
        step=f"{step_ps}p", stop=f"{stop_ns:.3f}n", power_saves=saves, power_lets=lets, power_columns=columns,
        clock_p=pwl_text(edges, EDGE_PS * 1e-12, 0.4, 0.8), clock_n=pwl_text(edges, EDGE_PS * 1e-12, 0.8, 0.4))
    path = os.path.join(workdir, "loop.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, [netlist, os.path.join(ROOT, "analog", "dll_line.sp"), os.path.join(ROOT, "analog", "dll_top.sp"), cells]


def read_with_includes(path, depth=0):
    with open(path) as handle:
        text = handle.read()
    if depth > 4:
        raise LoopError(f"{path}: includes nest too deep")

    def expand(match):
        name = match.group(1).strip("'\"")
        return read_with_includes(os.path.join(os.path.dirname(path), name), depth + 1)

    return re.sub(r"(?im)^\.include\s+(\S+)[^\n]*", expand, text)


def simulate(workdir, deck):
    log = os.path.join(workdir, "run.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise LoopError(f"ngspice exited with {done.returncode}; see {log}")
    found = ERRORS.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise LoopError(f"ngspice: {line.strip()[:200]}; see {log}")
    try:
        loop_figures.cpu_seconds(log)
    except loop_figures.MeasureError as error:
        raise LoopError(f"the transient did not finish: {error}") from None
    return text, cpu


def released_state(text):
    found = RELEASE.findall(text)
    if not found:
        raise LoopError("the logic never enabled the pump")
    _, band, icp, code, boost = (int(value) for value in found[0])
    if boost:
        raise LoopError("boost was on at the release, and the compared step is at normal gain")
    return band, icp, code


def rate_step_s():
    """Time of the rate step at the clock source."""
    return RATE_STEP_CYCLES * 1e-6 / WAKE_MHZ


def model_response(workdir, params_path, band, code, cycles, before=None, judged=True):
    """The model's phase errors from the release at the wake rate, or with before, from the
    rate step that many cycles after the release. With judged false a run whose logic leaves
    the band still gives its errors."""
    step = {} if before is None else {"step_mhz": FREF_MHZ, "cycles_before_step": before}
    try:
        response = model_bench.model_step_response(workdir, params_path, WAKE_MHZ, band, code, cycles,
                                                   judged=judged, **step)
    except model_bench.FitError as error:
        raise LoopError(f"model: {error}") from None
    if not isinstance(response, (list, tuple)) or not response:
        raise LoopError("the model's step response is not a list")
    return list(response)


def start_code(workdir, params_path):
    """Preload code at which the model starts nearest half a period at the wake rate, so that
    the transistors are close to lock by the rate step. The error at the release rises with
    the code, so the code is found by bisection."""
    found = {}

    # Only the error at the release is used. From a code far from lock the logic may leave
    # the band (a band step or a restart) within the probe, which does not change that error.
    def error(code):
        if code not in found:
            found[code] = model_response(workdir, params_path, START_BAND, code, PROBE_CYCLES,
                                         judged=False)[0]
        return found[code]

    low, high = 0, DAC_CODES - 1
    if error(low) >= 0:
        return low
    if error(high) <= 0:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return low if -error(low) < error(high) else high


def cycles_after_step(workdir, params_path, code):
    """Cycles to run after the rate step: the model's settling at this corner, the settled
    window and a spare, at most MAX_CYCLES."""
    model = model_response(workdir, params_path, START_BAND, code, MAX_CYCLES,
                           RATE_STEP_CYCLES - RELEASE_CYCLES)
    try:
        settled = loop_figures.settling_cycle(model)
    except loop_figures.MeasureError:
        return MAX_CYCLES
    return min(MAX_CYCLES, settled + loop_figures.WINDOW_CYCLES + SPARE_CYCLES)


def run_duty(workdir, duty, step_ps=STEP_PS):
    """Settled phase error with an uneven clock: woken at 533 MHz, no rate step and no model,
    because only the settled window is judged there. Exit non-zero, printing none, on a failure."""
    start = cpu_seconds()
    try:
        workdir = os.path.abspath(workdir)
        os.makedirs(workdir, exist_ok=True)
        logic = compile_logic(workdir, START_BAND, DUTY_CODE)
        cycles = loop_figures.WINDOW_CYCLES + SPARE_CYCLES
        deck, netlists = write_deck(workdir, logic, duty, cycles, step_ps, wake_mhz=FREF_MHZ,
                                    wake_cycles=DUTY_CYCLES - cycles - 2)
        texts = [read_with_includes(path) for path in netlists]
        devices = loop_figures.count_mos(texts, "dll_top")
        text, cpu = simulate(workdir, deck)
        counts = loop_figures.solver_counts(os.path.join(workdir, "run.log"))
        band, icp, code = released_state(text)
        figures = loop_figures.measure(loop_figures.read_table(os.path.join(workdir, "loop.txt")))
        loop_figures.settled_value(figures["response"])
    except (LoopError, loop_figures.MeasureError, OSError) as error:
        raise SystemExit(f"loop: {error}") from None
    printed = {
        "locked": figures["locked"],
        "phase_error_ps": figures["phase_error_ps"],
        "phase_spread_ps": figures["phase_spread_ps"],
        "analog_power_mw": figures["analog_power_mw"],
        "release_ns": figures["release_ns"],
        "start_band": band,
        "start_icp": icp,
        "start_dac_code": code,
        "device_count": devices,
        **counts,
        "cpu_s": cpu,
        "bench_cpu_s": cpu_seconds() - start,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def run(workdir, step_ps=STEP_PS):
    """Fit the model for the preloaded band, run the loop at this corner and print its figures;
    exit non-zero, printing none, on a failure."""
    try:
        duty = _duty()
    except LoopError as error:
        raise SystemExit(f"loop: {error}") from None
    if abs(duty - 0.5) > 1e-9:
        run_duty(workdir, duty, step_ps)
        return
    fit_start = cpu_seconds()
    try:
        workdir = os.path.abspath(workdir)
        os.makedirs(workdir, exist_ok=True)
        # The comparison runs in the preloaded band alone, so the fit measures no other line band
        params_path, fit = model_bench.fit_corner(workdir, band=START_BAND)
        fit_cpu = cpu_seconds() - fit_start
        preload = start_code(workdir, params_path)
        logic = compile_logic(workdir, START_BAND, preload)
        cycles = cycles_after_step(workdir, params_path, preload)
        deck, netlists = write_deck(workdir, logic, duty, cycles, step_ps)
        texts = [read_with_includes(path) for path in netlists]
        devices = loop_figures.count_mos(texts, "dll_top")

        text, cpu = simulate(workdir, deck)
        counts = loop_figures.solver_counts(os.path.join(workdir, "run.log"))
        band, icp, code = released_state(text)
        if band != START_BAND:
            raise LoopError(f"the logic released in band {band}, and the model is fitted in band {START_BAND}")
        figures = loop_figures.measure(loop_figures.read_table(os.path.join(workdir, "loop.txt")), rate_step_s())
        response = figures.pop("response")
        model = model_response(workdir, params_path, band, code, len(response), figures["cycles_before_step"])
        comparison = loop_figures.compare(response, model)
    except (LoopError, model_bench.FitError, loop_figures.MeasureError, OSError) as error:
        raise SystemExit(f"loop: {error}") from None

    printed = {
        "locked": figures["locked"],
        "phase_error_ps": figures["phase_error_ps"],
        "settled_offset_ps": comparison["settled_offset_ps"],
        "model_settled_offset_ps": comparison["model_settled_offset_ps"],
        "phase_spread_ps": figures["phase_spread_ps"],
        "analog_power_mw": figures["analog_power_mw"],
        **{name: value for name, value in figures.items() if name.startswith("power_")},
        "model_error_pct": comparison["model_error_pct"],
        "model_gain_error_pct": comparison["model_gain_error_pct"],
        "gain_per_cycle": comparison["gain_per_cycle"],
        "model_gain_per_cycle": comparison["model_gain_per_cycle"],
        "compared_cycles": comparison["compared_cycles"],
        "cycles_before_step": figures["cycles_before_step"],
        "cycles_after_step": cycles,
        "release_ns": figures["release_ns"],
        "start_band": band,
        "start_icp": icp,
        "start_dac_code": code,
        "device_count": devices,
        **counts,
        "cpu_s": cpu,
        "fit_cpu_s": fit_cpu,
        **{f"fit_cpu_{name}_s": value for name, value in fit.get("deck_cpu_s", {}).items()},
        "bench_cpu_s": cpu_seconds() - fit_start,
    }
    with open(os.path.join(workdir, "model_response.json"), "w") as handle:
        json.dump(model, handle)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("loop: SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1
    run(workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
