#!/usr/bin/env python3
import argparse
import datetime
import math
import pathlib
import re
import resource
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parents[1]
SAMPLES = 10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"^(?P<base>.+?)(?:_sample_(?P<sample>\d+))?$")

# STATIC ERROR AIM
# The loop's own nominal static error at slow plus the largest sample deviation of the
# PFD path's zero-charge point must stay within this.
PFD_AIM_PS = 26.0
DNL_AIM_LSB = 0.5
SPACING_LIMIT_PS = 15.0


class MismatchError(Exception):
    pass


class Job:
    def __init__(self, key, config, bench, corner, figure, extra=()):
        self.key = key
        self.config = config
        self.bench = bench
        self.corner = corner
        self.figure = figure
        self.extra = list(extra)


JOBS = [
    Job("pfd", "benches/mismatch/mismatch.toml", "pfd_mismatch", "slow", "zero_charge_ps"),
    Job("interp", "benches/mismatch/mismatch.toml", "interp_mismatch", "typical", "dnl_lsb"),
    # duty=0.5 folds the duty row's runs into the nominal run
    Job("spacing_slow", "signoff/dll.toml", "spacing", "slow", "max_error_ps", ["--at", "duty=0.5"]),
    Job("spacing_fast", "signoff/dll.toml", "spacing", "fast", "max_error_ps", ["--at", "duty=0.5"]),
]

PFD_PARTS = ["converter_part_ps", "pump_part_ps", "cell_part_ps"]


# READING RUNS
def read_figures(text, names, where="run.log"):
    """Each named figure, printed exactly once (or repeated with the same value)."""
    seen = {name: [] for name in names}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found or found.group(1) not in seen:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MismatchError(f"{where}: {name} = {value} is not a number") from error
        if not math.isfinite(number):
            raise MismatchError(f"{where}: {name} = {value} is not finite")
        seen[name].append(number)
    figures = {}
    for name, values in seen.items():
        if not values:
            raise MismatchError(f"{where}: no {name}")
        if len(set(values)) > 1:
            raise MismatchError(f"{where}: {name} printed with different values")
        figures[name] = values[0]
    return figures


def collect(bench_folder, figure, samples=SAMPLES, extra=()):
    """Nominal and sample figures of one bench at one corner from its run folders."""
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise MismatchError(f"{bench_folder}: no run folders")
    nominal = []
    found = {}
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        match = FOLDER.match(folder.name)
        if match.group("sample") is None:
            nominal.append(folder)
        else:
            found[int(match.group("sample"))] = folder
    if len(nominal) != 1:
        raise MismatchError(f"{bench_folder}: {len(nominal)} nominal run folders, expected one")
    if sorted(found) != list(range(1, samples + 1)):
        raise MismatchError(f"{bench_folder}: samples {sorted(found)}, expected 1 to {samples}")

    names = [figure, *extra]

    def read(folder):
        log = folder / "run.log"
        if not log.is_file():
            raise MismatchError(f"{folder}: no run.log")
        return read_figures(log.read_text(errors="replace"), names, str(log))

    return {
        "nominal": read(nominal[0]),
        "samples": [read(found[index]) for index in range(1, samples + 1)],
        "folder": str(bench_folder),
    }


# REDUCTION
def worst_deviation(nominal, values):
    """Sample index (from 1) and signed deviation from nominal of largest magnitude."""
    if not values:
        raise MismatchError("no samples")
    deviations = [value - nominal for value in values]
    index = max(range(len(deviations)), key=lambda i: abs(deviations[i]))
    return index + 1, deviations[index]


def largest(values):
    """Sample index (from 1) and value of the largest sample."""
    if not values:
        raise MismatchError("no samples")
    index = max(range(len(values)), key=lambda i: values[i])
    return index + 1, values[index]


def sigma(values):
    if len(values) < 2:
        raise MismatchError("fewer than two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def reduce_pfd(result, loop_error_ps):
    nominal = result["nominal"]["zero_charge_ps"]
    values = [sample["zero_charge_ps"] for sample in result["samples"]]
    index, deviation = worst_deviation(nominal, values)

    # the same deviation without the converters' part, what pump and cells leave
    rest_nominal = nominal - result["nominal"]["converter_part_ps"]
    rest = [sample["zero_charge_ps"] - sample["converter_part_ps"] for sample in result["samples"]]
    rest_index, rest_deviation = worst_deviation(rest_nominal, rest)

    converter = [sample["converter_part_ps"] for sample in result["samples"]]
    estimate = abs(loop_error_ps) + abs(deviation)
    return {
        "nominal": nominal,
        "values": values,
        "worst_sample": index,
        "worst_deviation": deviation,
        "sigma": sigma(values),
        "converter_sigma": sigma(converter),
        "rest_worst_sample": rest_index,
        "rest_worst_deviation": rest_deviation,
        "estimate": estimate,
        "rest_estimate": abs(loop_error_ps) + abs(rest_deviation),
        "met": estimate <= PFD_AIM_PS,
    }


def reduce_largest(result, figure, limit):
    nominal = result["nominal"][figure]
    values = [sample[figure] for sample in result["samples"]]
    index, value = largest(values)
    return {
        "nominal": nominal,
        "values": values,
        "worst_sample": index,
        "worst": value,
        "sigma": sigma(values),
        "met": value <= limit,
        "over": sum(1 for item in values if item > limit),
    }


# DOCUMENT
def number(value, digits=1):
    return f"{value:.{digits}f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=92, break_on_hyphens=False) + "\n"


def heading(text, rule):
    return [text, rule * len(text), ""]


def render(meta, results, reduced, notes):
    out = heading("Mismatch figures", "=")
    out.append(paragraph(
        "This file is generated by ``scripts/mismatch.py`` (``make mismatch``) and is rewritten by",
        "every run. Edit the script or its notes (``scripts/mismatch_notes.rst``), not this file."))
    out.append(paragraph(
        f"The figures below come from the run of {meta['date']} on commit {meta['commit']},",
        f"with its run folders under ``{meta['out']}``. Every figure is a schematic figure with",
        "estimated wire loads. Each bench ran its nominal point and ten samples of the kit's own",
        "mismatch with signoff's fixed seeds (samples 1 to 10)."))

    pfd = reduced["pfd"]
    parts = results["pfd"]
    out += heading("PFD path zero-charge point, slow", "-")
    out.append(paragraph(
        "The figure is the phase error of ph4 against the line input's falling edge at which",
        "the PFD and pump move no net charge (bench ``pfd_mismatch``, band 0 and pump code 2 at",
        "the slow lock point, 533 MHz, stage-output edges and the top's loads). A positive error",
        "is a late ph4. Three parts add up to it: the converters' skew, the pump's current",
        "mismatch (the width by which DN outlasts UP at the zero point) and the PFD's own cells."))
    rows = [["nominal", number(pfd["nominal"]), "",
             *(number(parts["nominal"][name]) for name in PFD_PARTS)]]
    for index, sample in enumerate(parts["samples"], start=1):
        rows.append([str(index), number(sample["zero_charge_ps"]),
                     number(sample["zero_charge_ps"] - pfd["nominal"]),
                     *(number(sample[name]) for name in PFD_PARTS)])
    out += [table(["sample", "zero (ps)", "deviation (ps)", "converters (ps)", "pump (ps)", "cells (ps)"], rows), ""]
    out.append(paragraph(
        f"The largest deviation from nominal is {number(pfd['worst_deviation'])} ps (sample"
        f" {pfd['worst_sample']}). The samples' sigma is {number(pfd['sigma'])} ps, and that of"
        f" the converters' part alone {number(pfd['converter_sigma'])} ps. With the loop's",
        f"nominal static error at slow of {number(meta['loop_error'])} ps ({meta['loop_error_source']}),",
        f"the estimate is {number(pfd['estimate'])} ps against {number(PFD_AIM_PS, 0)} ps, so the aim",
        f"is {'met' if pfd['met'] else 'not met'}. Without the converters' part the largest deviation",
        f"would be {number(pfd['rest_worst_deviation'])} ps (sample {pfd['rest_worst_sample']}),",
        f"an estimate of {number(pfd['rest_estimate'])} ps, which the pump and the PFD's cells set."))

    interp = reduced["interp"]
    out += heading("Interpolator DNL, typical", "-")
    out.append(paragraph(
        "The figure is the largest step error over all 128 codes at 533 MHz (bench",
        "``interp_mismatch``). Eight bench phases lie exactly T/8 apart and reach the",
        "interpolator through the stage's output load at the line's differential slope, so only",
        "the interpolator's own mismatch moves its steps."))
    rows = [["nominal", number(interp["nominal"], 3)]]
    rows += [[str(index), number(value, 3)] for index, value in enumerate(interp["values"], start=1)]
    out += [table(["sample", "DNL (LSB)"], rows), ""]
    out.append(paragraph(
        f"The largest is {number(interp['worst'], 3)} LSB (sample {interp['worst_sample']}) against",
        f"{DNL_AIM_LSB} LSB, so the aim is {'met' if interp['met'] else 'not met'}",
        f"({interp['over']} of {SAMPLES} samples over)."))

    out += heading("Phase spacing, slow and fast", "-")
    out.append(paragraph(
        "The figure is the largest deviation of the eight phases from k*T/8 at 533 MHz (bench",
        "``spacing``, with the phase_spacing row's own samples), with no duty codes."))
    rows = [["nominal", number(reduced["spacing_slow"]["nominal"]), number(reduced["spacing_fast"]["nominal"])]]
    for index in range(SAMPLES):
        rows.append([str(index + 1), number(reduced["spacing_slow"]["values"][index]),
                     number(reduced["spacing_fast"]["values"][index])])
    out += [table(["sample", "slow (ps)", "fast (ps)"], rows), ""]
    sentences = []
    for key, corner in (("spacing_slow", "slow"), ("spacing_fast", "fast")):
        item = reduced[key]
        sentences.append(
            f"At {corner} the largest is {number(item['worst'])} ps (sample {item['worst_sample']}),"
            f" with {item['over']} of {SAMPLES} samples over {number(SPACING_LIMIT_PS, 0)} ps.")
    out.append(paragraph(*sentences))

    out += heading("Runs", "-")
    rows = [[job.key, job.bench, job.corner, f"``{meta['folders'][job.key]}``", number(meta["cpu"][job.key], 0)]
            for job in JOBS]
    out += [table(["job", "bench", "corner", "run folder", "CPU (s)"], rows), ""]
    out.append(paragraph(
        f"The whole run took {number(meta['cpu_total'] / 60, 0)} minutes of CPU (user time of",
        "signoff and its ngspice runs)."))

    if notes:
        out += [notes.rstrip(), ""]
    return "\n".join(out)


# RUNNING
def run_job(job, out, cores):
    folder = out / job.key
    command = ["signoff", "sim", job.config, job.bench, "--corner", job.corner,
               "-j", str(cores), "--out", str(folder), *job.extra]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print("mismatch: " + " ".join(command), flush=True)
    # a missed row makes signoff exit 1, so the figures decide, not the exit status
    completed = subprocess.run(command, cwd=ROOT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if completed.returncode not in (0, 1):
        raise MismatchError(f"{job.key}: signoff sim ended with status {completed.returncode}")
    return folder, cpu


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ten-sample mismatch figures outside CI")
    parser.add_argument("-j", "--cores", type=int, default=3)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--doc", default="doc/mismatch.rst")
    parser.add_argument("--notes", default="scripts/mismatch_notes.rst")
    parser.add_argument("--loop-error", type=float, required=True,
                        help="the loop bench's nominal static error at slow (ps)")
    parser.add_argument("--loop-error-source", required=True, help="the run that gave it")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    results = {}
    meta = {"folders": {}, "cpu": {}}
    commit = git_commit()
    for job in JOBS:
        folder, cpu = run_job(job, out, args.cores)
        meta["folders"][job.key] = str(folder.relative_to(ROOT))
        meta["cpu"][job.key] = cpu
        extra = PFD_PARTS if job.key == "pfd" else ()
        results[job.key] = collect(folder / "spec" / job.bench, job.figure, extra=extra)
        print(f"mismatch: {job.key} took {cpu:.0f} s of CPU", flush=True)

    reduced = {
        "pfd": reduce_pfd(results["pfd"], args.loop_error),
        "interp": reduce_largest(results["interp"], "dnl_lsb", DNL_AIM_LSB),
        "spacing_slow": reduce_largest(results["spacing_slow"], "max_error_ps", SPACING_LIMIT_PS),
        "spacing_fast": reduce_largest(results["spacing_fast"], "max_error_ps", SPACING_LIMIT_PS),
    }
    meta.update({
        "date": datetime.date.today().isoformat(),
        "commit": commit,
        "out": args.out,
        "loop_error": args.loop_error,
        "loop_error_source": args.loop_error_source,
        "cpu_total": sum(meta["cpu"].values()),
    })
    notes_path = ROOT / args.notes
    notes = notes_path.read_text() if notes_path.is_file() else ""
    (ROOT / args.doc).write_text(render(meta, results, reduced, notes))

    pfd = reduced["pfd"]
    print(f"mismatch: PFD zero-charge point {pfd['nominal']:.1f} ps nominal, worst deviation"
          f" {pfd['worst_deviation']:.1f} ps, estimate {pfd['estimate']:.1f} ps against {PFD_AIM_PS:.0f}")
    print(f"mismatch: interpolator DNL {reduced['interp']['nominal']:.3f} LSB nominal,"
          f" worst {reduced['interp']['worst']:.3f} LSB")
    for key in ("spacing_slow", "spacing_fast"):
        print(f"mismatch: {key} {reduced[key]['nominal']:.1f} ps nominal, worst {reduced[key]['worst']:.1f} ps")
    print(f"mismatch: {meta['cpu_total']:.0f} s of CPU, figures in {args.doc}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
