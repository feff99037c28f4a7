#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ["rtl/dll_clock_gate.sv", "rtl/dll_ctrl.sv", "rtl/dll_regs.sv", "rtl/dll_logic.sv"]
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL_LIST = "model/dll_model.f"
BENCH = "benches/logic/logic_tb.sv"
RESET_BENCH = "benches/logic/reset_tb.sv"
PARAMETER_SETS = "tests/cases/logic"
OUTPUT_BITS = 66

CASES = [
    "offset_m30",
    "offset_0",
    "offset_p30",
    "harmonic",
    "drift",
    "short_line",
    "ph4_lost",
    "ph4_lost_locked",
    "comp_stuck_low",
    "comp_p10",
    "comp_m10",
    "standby",
    "standby_no_boost",
    "registers",
    "trim_toggle",
    "duty_ramp",
    "wake_duty",
    "relock_count",
    "guard_glitch",
]

CHECK_LINE = re.compile(r"^check (\S+) (PASS|FAIL)( .*)?$")
COUNT_LINE = re.compile(r"^(\w+) = (\d+)$")
TROUBLE = re.compile(r"error|fatal|segmentation|abort", re.IGNORECASE)


class RunError(Exception):
    pass


def parse_bench(text, returncode):
    """Checks, failures and failed check names of one bench run."""
    if returncode != 0:
        raise RunError(f"bench exited with {returncode}")
    names = []
    failed = []
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("checks"):
            match = COUNT_LINE.match(line)
            if not match or match.group(1) != "checks":
                raise RunError(f"garbled line: {line}")
            if "checks" in counts:
                raise RunError("checks printed twice")
            counts["checks"] = int(match.group(2))
        elif line.startswith("check"):
            match = CHECK_LINE.match(line)
            if not match:
                raise RunError(f"garbled line: {line}")
            names.append(match.group(1))
            if match.group(2) == "FAIL":
                failed.append(match.group(1))
        elif line.startswith("failures"):
            match = COUNT_LINE.match(line)
            if not match or match.group(1) != "failures":
                raise RunError(f"garbled line: {line}")
            if "failures" in counts:
                raise RunError("failures printed twice")
            counts["failures"] = int(match.group(2))
        elif TROUBLE.search(line):
            raise RunError(f"simulator reported: {line}")
    if "checks" not in counts or "failures" not in counts:
        raise RunError("summary missing")
    if counts["checks"] == 0 or counts["checks"] != len(names):
        raise RunError(f"{counts['checks']} checks summarised, {len(names)} printed")
    if counts["failures"] != len(failed):
        raise RunError(f"{counts['failures']} failures summarised, {len(failed)} printed")
    return counts["checks"], counts["failures"], failed


def parse_reset(text, returncode):
    """Number of output bits left unknown by reset."""
    if returncode != 0:
        raise RunError(f"reset test exited with {returncode}")
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_"):
            match = COUNT_LINE.match(line)
            if not match or match.group(1) not in ("reset_checked_bits", "reset_unknown_outputs"):
                raise RunError(f"garbled line: {line}")
            if match.group(1) in counts:
                raise RunError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
        elif TROUBLE.search(line):
            raise RunError(f"simulator reported: {line}")
    if len(counts) != 2:
        raise RunError("summary missing")
    if counts["reset_checked_bits"] != OUTPUT_BITS:
        raise RunError(f"{counts['reset_checked_bits']} output bits checked, {OUTPUT_BITS} expected")
    if counts["reset_unknown_outputs"] > OUTPUT_BITS:
        raise RunError("more unknown bits than outputs")
    return counts["reset_unknown_outputs"]


def run(command, work):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run {command[0]}: {error}") from None
    log = result.stdout + result.stderr
    with (work / "run.log").open("a") as record:
        record.write(" ".join(command) + "\n" + log + "\n")
    return log, result.returncode


def kit_cells():
    """The kit's cell models as Icarus libraries, so only the cells the RTL instances are read."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise RunError(f"{path}: missing")
    return [item for path in files for item in ("-l", str(path))]


def compile_bench(work, output, sources):
    # Icarus cannot take the cells' timing checks, so their specify blocks are skipped
    command = ["iverilog", "-g2012", "-gno-specify", "-o", str(output)] + kit_cells() + sources
    log, code = run(command, work)
    if code != 0 or not output.exists():
        raise RunError(f"compilation of {output.name} failed:\n{log}")


def main():
    # Logs stay in the run folder under signoff, and go with the temporary folder otherwise
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return run_all(Path(tempfile.mkdtemp(prefix="logic-", dir=base)))
    with tempfile.TemporaryDirectory(prefix="logic-") as folder:
        return run_all(Path(folder))


def run_all(work):
    sets = sorted((ROOT / PARAMETER_SETS).glob("*.txt"))
    if not sets:
        raise RunError(f"no parameter sets in {PARAMETER_SETS}")

    bench = work / "logic_tb.vvp"
    reset = work / "reset_tb.vvp"
    compile_bench(work, bench, ["-f", MODEL_LIST] + RTL + [BENCH])
    compile_bench(work, reset, RTL + [RESET_BENCH])

    failures = 0
    for parameters in sets:
        for case in CASES:
            log, code = run(["vvp", "-n", str(bench), f"+params={parameters}", f"+case={case}"], work)
            try:
                checks, failed_count, failed = parse_bench(log, code)
            except RunError as error:
                raise RunError(f"{parameters.stem} {case}: {error}\n{log}") from None
            failures += failed_count
            status = "pass" if failed_count == 0 else "FAIL " + " ".join(failed)
            print(f"case {parameters.stem} {case}: {checks} checks, {status}")

    log, code = run(["vvp", "-n", str(reset)], work)
    try:
        unknown = parse_reset(log, code)
    except RunError as error:
        raise RunError(f"reset test: {error}\n{log}") from None

    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
