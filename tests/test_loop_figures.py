import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_figures  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases" / "loop").glob("*.json"))
PERIOD = 1875e-12
STEP = 10e-12
LOG = "Total analysis time (seconds) = 123.5\n"


def synthesise(case, folder):
    """Write a loop.txt whose ph4 error settles as the case says, with its log."""
    cycles = case.get("cycles", 100)
    vdd = case.get("vdd", 1.2)
    supply = case.get("supply_ma", 4.0) * 1e-3
    offset = case["offset_ps"] * 1e-12
    start = case.get("start_ps", 150) * 1e-12
    tau = case.get("tau_cycles", 8) * PERIOD
    spike = case.get("spike")
    guard = case.get("guard_high")

    def error(t):
        value = offset + (start - offset) * math.exp(-t / tau)
        if spike:
            centre = (cycles + spike["cycle"]) * PERIOD + PERIOD / 2
            if abs(t - centre) < PERIOD / 2:
                value += spike["ps"] * 1e-12
        return value

    def guard_level(bit, t):
        if not guard or guard["bit"] != bit:
            return 0.0
        if guard["cycles"] == "all":
            return vdd
        cycle = int(t // PERIOD)
        return vdd if any(cycle == cycles + n for n in guard["cycles"]) else 0.0

    rows = [" ".join(loop_figures.COLUMNS)]
    count = int(cycles * PERIOD / STEP)
    for k in range(count + 1):
        t = k * STEP
        phase = 2 * math.pi * t / PERIOD
        line_in = 0.4 * math.sin(phase)
        ph4 = 0.4 * math.sin(2 * math.pi * (t - PERIOD / 2 - error(t)) / PERIOD)
        ref = vdd / 2 + vdd / 2 * math.sin(phase)
        rows.append(" ".join(f"{value:.9e}" for value in (
            t, line_in, ph4, ref, guard_level(0, t), guard_level(1, t), guard_level(2, t),
            vdd, supply)))
    (folder / "loop.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(LOG)


def run(folder, capsys):
    status = loop_figures.main(["--dir", str(folder)])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_known_answer(path, tmp_path, capsys):
    case = json.loads(path.read_text())
    synthesise(case, tmp_path)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    for name, expected in case["expect"].items():
        if name == "locked":
            assert figures[name] == expected, name
        else:
            assert figures[name] == pytest.approx(expected, abs=0.3), name
    assert figures["cpu_time_s"] == pytest.approx(123.5)


def test_missing_data(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_missing_column(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    text = (tmp_path / "loop.txt").read_text().replace("guard2", "guardx", 1)
    (tmp_path / "loop.txt").write_text(text)
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_garbled_number(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_short_row(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:-1])
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_too_short_a_run(tmp_path, capsys):
    synthesise({"offset_ps": 0, "cycles": 30}, tmp_path)
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_log_without_time(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1
