import json
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_figures  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases" / "loop").glob("*.json"))
STEP_CASES = sorted((ROOT / "tests" / "cases" / "loop" / "step").glob("*.json"))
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
    release = case.get("release_ns", 1.0) * 1e-9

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
            vdd, supply, vdd if t >= release else 0.0)))
    (folder / "loop.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(LOG)


def response(spec):
    """Per-cycle error of a first-order loop, with an optional alternating ripple."""
    ripple = spec.get("ripple_ps", 0.0)
    return [spec["offset_ps"] + (spec["start_ps"] - spec["offset_ps"]) * (1 - spec["gain"]) ** k
            + ripple * (-1) ** k for k in range(spec["cycles"])]


def run(folder, capsys, *extra):
    status = loop_figures.main(["--dir", str(folder), *extra])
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
    assert figures["analysis_time_s"] == pytest.approx(123.5)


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


def test_release_missing(tmp_path, capsys):
    synthesise({"offset_ps": 0, "release_ns": 1e6}, tmp_path)
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_release_too_late(tmp_path, capsys):
    synthesise({"offset_ps": 0, "release_ns": 150}, tmp_path)
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1


def test_missing_ph4_edge():
    period = 1875e-12
    line = [k * period for k in range(60)]
    errors = [(start, -5e-12, period) for start in line if abs(start - 20 * period) > 1e-15]
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.step_response(errors, 0.5e-9)
    assert len(loop_figures.step_response(errors[:15], 0.5e-9)) == 14


def rate_step_table(first, second, before, after, offset=0.0, tau=8.0, release=1e-9):
    """Line input at period first for before cycles, then at second; the line's delay holds at
    the step and then moves to second/2 + offset with a time constant of tau cycles. The step
    falls on a line edge, so the caller places it a little earlier, as the receiver's delay does."""
    step = before * first
    stop = step + after * second
    vdd = 1.2

    def phase(t):
        return t / first if t < step else before + (t - step) / second

    def delay(t):
        if t < step:
            return first / 2
        target = second / 2 + offset
        return target + (first / 2 - target) * math.exp(-(t - step) / (tau * second))

    table = {name: [] for name in loop_figures.COLUMNS}
    for k in range(int(stop / STEP) + 1):
        t = k * STEP
        values = {"time": t, "line_in": 0.4 * math.sin(2 * math.pi * phase(t)),
                  "ph4": 0.4 * math.sin(2 * math.pi * phase(t - delay(t))),
                  "ref": vdd / 2 + vdd / 2 * math.sin(2 * math.pi * phase(t)),
                  "guard0": 0.0, "guard1": 0.0, "guard2": 0.0, "supply": vdd, "isupply": 4e-3,
                  "cp_en": vdd if t >= release else 0.0}
        for name in loop_figures.COLUMNS:
            table[name].append(values[name])
    return table, step


@pytest.mark.parametrize("first, second", [(1666.667e-12, 1875e-12), (1875e-12, 1666.667e-12)],
                         ids=["slower", "faster"])
def test_rate_step(first, second):
    """Each cycle is measured against half of its own period, from the first cycle after the step."""
    table, step = rate_step_table(first, second, 40, 80, offset=3e-12)
    figures = loop_figures.measure(table, step - first / 4)
    response = figures["response"]
    held = math.exp(-(first / 2) / (8 * second))
    assert response[0] == pytest.approx((first - second) / 2 * 1e12 * held, abs=3)
    assert response[-1] == pytest.approx(3, abs=0.5)
    assert figures["cycles_before_step"] == 39
    assert figures["period_ps"] == pytest.approx(second * 1e12, abs=0.5)
    assert figures["locked"] == 1


def test_rate_step_before_release():
    table, step = rate_step_table(1666.667e-12, 1875e-12, 40, 80, release=80e-9)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.measure(table, step)


# STEP RESPONSE AGAINST THE MODEL

@pytest.mark.parametrize("path", STEP_CASES, ids=[path.stem for path in STEP_CASES])
def test_step_known_answer(path):
    case = json.loads(path.read_text())
    found = loop_figures.compare(response(case["transistors"]), response(case["model"]))
    tolerance = {"model_error_pct": 0.5, "model_gain_error_pct": 0.5, "gain_per_cycle": 0.002,
                 "model_gain_per_cycle": 0.002, "settled_offset_ps": 0.2, "model_settled_offset_ps": 0.2}
    tolerance |= case.get("tolerance", {})
    for name, expected in case["expect"].items():
        assert found[name] == pytest.approx(expected, abs=tolerance[name]), name


def test_gain_error_hidden_by_shape():
    """A 50% gain error that keeps the normalised difference under 20%."""
    case = json.loads((ROOT / "tests" / "cases" / "loop" / "step" / "hidden_gain.json").read_text())
    found = loop_figures.compare(response(case["transistors"]), response(case["model"]))
    assert found["model_error_pct"] < 20
    assert found["model_gain_error_pct"] > 45


def test_fit_gain_with_overshoot():
    spec = {"start_ps": 100, "offset_ps": 0, "gain": 1.5, "cycles": 60}
    assert loop_figures.fit_gain(response(spec)) == pytest.approx(1.5, abs=0.002)


@pytest.mark.parametrize("broken", [
    [float("nan")] * 80,
    ["12"] * 80,
    [True] * 80,
    [-150.0] * 20,
    [-150.0 + k * 1e-3 for k in range(80)],
], ids=["nan", "text", "bool", "short", "no_step"])
def test_step_garbled(broken):
    good = response({"start_ps": -150, "offset_ps": 0, "gain": 0.1, "cycles": 80})
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.compare(broken, good)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.compare(good, broken)


def test_step_not_settled():
    slow = response({"start_ps": -150, "offset_ps": 0, "gain": 0.02, "cycles": 80})
    good = response({"start_ps": -150, "offset_ps": 0, "gain": 0.1, "cycles": 80})
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.compare(slow, good)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.compare(good, slow)


def test_model_file(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    ratio = math.exp(-PERIOD / (8 * PERIOD))
    (tmp_path / "model.json").write_text(json.dumps([-90 * ratio ** k for k in range(90)]))
    status, figures = run(tmp_path, capsys, "--model", "model.json")
    assert status == 0
    assert figures["gain_per_cycle"] == pytest.approx(1 - ratio, abs=0.003)
    assert figures["model_gain_error_pct"] < 3
    assert figures["model_error_pct"] < 2


@pytest.mark.parametrize("text", [None, "", "[1, 2,", "{\"a\": 1}", "[1, 2, 3]"],
                         ids=["missing", "empty", "cut", "object", "short"])
def test_model_file_garbled(tmp_path, capsys, text):
    synthesise({"offset_ps": 0}, tmp_path)
    if text is not None:
        (tmp_path / "model.json").write_text(text)
    assert loop_figures.main(["--dir", str(tmp_path), "--model", "model.json"]) == 1


# DEVICE COUNT

NETLIST = """
.subckt leaf a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u $ a comment naming sg13_lv_pmos
XM2 a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
XC1 a vss cap_cmim w=2u l=2u
.ends
.subckt middle a vdd vss
Xl1 a n1 vdd vss leaf
Xl2 n1 a vdd vss leaf
Mplain a a vss vss sg13_lv_nmos w=1u l=0.13u
* XM9 a a vss vss sg13_lv_nmos
.ends
.subckt top a vdd vss
Xm1 a vdd vss middle
Xm2 a vdd vss middle
Xm3 a vdd vss middle
Xi a b vdd vss leaf
.ends
"""


def test_count_mos():
    assert loop_figures.count_mos([NETLIST], "leaf") == 2
    assert loop_figures.count_mos([NETLIST], "middle") == 5
    assert loop_figures.count_mos([NETLIST], "top") == 17


def test_count_mos_split_files():
    first, second = NETLIST.split(".subckt top")
    assert loop_figures.count_mos([first, ".subckt top" + second], "top") == 17


def test_count_mos_missing():
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.count_mos([NETLIST.replace("leaf\n.ends\n.subckt top", "leaf\n.ends\n.subckt top")
                                .replace(".subckt leaf", ".subckt leafy")], "top")
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.count_mos([NETLIST], "dll_top")


def test_step_with_late_kick():
    """A kick after settling extends the comparison to the cycle after it."""
    spec = {"start_ps": -150, "offset_ps": -50, "gain": 0.1, "cycles": 90}
    kicked = response(spec)
    kicked[50] -= 12
    found = loop_figures.compare(kicked, response(spec))
    assert found["compared_cycles"] == 52
    assert found["model_error_pct"] == pytest.approx(12, abs=0.5)
    assert found["settled_offset_ps"] == pytest.approx(-50, abs=0.2)


# RUN SCRIPT

import loop_run  # noqa: E402


def test_released_state():
    line = "loop_logic: release at 49301 ps band=2 icp=5 dac_code=28 boost=0\n"
    assert loop_run.released_state("x\n" + line) == (2, 5, 28)
    with pytest.raises(loop_run.LoopError):
        loop_run.released_state("loop_logic: standby released at 7250 ps\n")
    with pytest.raises(loop_run.LoopError):
        loop_run.released_state(line.replace("boost=0", "boost=1"))


@pytest.mark.parametrize("text", ["half", "0.9", ""], ids=["text", "range", "empty"])
def test_duty_garbled(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DUTY", text)
    with pytest.raises(loop_run.LoopError):
        loop_run._duty()


def test_duty_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    assert loop_run._duty() == 0.5
    monkeypatch.setenv("SIGNOFF_DUTY", "0.47")
    assert loop_run._duty() == 0.47


def test_kit_cells(tmp_path, monkeypatch):
    kit = tmp_path / loop_run.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n"
                   ".SUBCKT sg13g2_buf_4 X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos\n.ENDS\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = "X1 a b vdd vss sg13g2_inv_1\nX2 a c vdd vss sg13g2_buf_4\n"
    loop_run.kit_cells(deck, ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", tmp_path / "out.spice")
    written = (tmp_path / "out.spice").read_text()
    assert "sg13g2_buf_4" in written and "sg13g2_inv_1" not in written
    with pytest.raises(loop_run.LoopError):
        loop_run.kit_cells(deck + "X3 a d vdd vss sg13g2_nokit_1\n", "", tmp_path / "out.spice")


# CLOCK SOURCE AND SOLVER COUNTS

EDGE = 60e-12


def points(text):
    assert text.startswith("pwl(time,") and text.endswith(")")
    pairs = re.findall(r"([-0-9.eE+]+)p, ([-0-9.eE+]+)", text)
    numbers = text[len("pwl(time,"):].replace("\n+ ", " ")
    assert len(re.findall(r"[-0-9.eE+]+", numbers)) == 2 * len(pairs)
    return [(float(t) * 1e-12, float(v)) for t, v in pairs]


def level(wave, when):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    raise AssertionError(f"{when} is outside the waveform")


def crossings(wave, middle, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 < middle <= v1) if rising else (v0 > middle >= v1):
            found.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_clock_crosses_its_mean_at_each_cycle_start_and_at_the_duty(duty):
    edges = loop_run.clock_edges(duty, 600.0, 533.333, 3, 3)
    wave = points(loop_run.pwl_text(edges, EDGE, 0.4, 0.8))
    rises = crossings(wave, 0.6, True)
    falls = crossings(wave, 0.6, False)
    starts = [start for start, _, _ in edges] + [edges[-1][0] + edges[-1][2]]
    assert rises == pytest.approx(starts[1:], abs=2e-15)
    assert wave[0] == (0.0, pytest.approx(0.6))
    assert falls == pytest.approx([start + on for start, on, _ in edges], abs=2e-15)
    for start, on, period in edges:
        assert level(wave, start + on / 2) == pytest.approx(0.8)
        assert level(wave, start + on + (period - on) / 2) == pytest.approx(0.4)


def test_clock_has_four_corners_a_cycle_and_the_rate_step():
    edges = loop_run.clock_edges(0.5, 600.0, 533.333, 2, 2)
    wave = points(loop_run.pwl_text(edges, EDGE, 0.4, 0.8))
    assert len(wave) == 4 * len(edges) + 2
    periods = [period for _, _, period in edges]
    assert periods[1] == pytest.approx(1 / 600e6)
    assert periods[2] == pytest.approx(1 / 533.333e6)
    assert wave[-1] == (pytest.approx(sum(periods)), pytest.approx(0.6))


def test_complement_clock_is_the_mirror():
    edges = loop_run.clock_edges(0.5, 600.0, 533.333, 2, 1)
    true = points(loop_run.pwl_text(edges, EDGE, 0.4, 0.8))
    complement = points(loop_run.pwl_text(edges, EDGE, 0.8, 0.4))
    assert [t for t, _ in true] == [t for t, _ in complement]
    assert all(a + b == pytest.approx(1.2) for (_, a), (_, b) in zip(true, complement))


def test_clock_edge_longer_than_the_high_time_fails():
    edges = loop_run.clock_edges(0.5, 600.0, 533.333, 1, 1)
    with pytest.raises(loop_run.LoopError):
        loop_run.pwl_text(edges, 1e-9, 0.4, 0.8)


def test_solver_counts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 95208\nTransient iterations = 94511\nTransient timepoints = 24551\n"
                   "Accepted timepoints = 18987\nRejected timepoints = 5564\n" + LOG)
    assert loop_figures.solver_counts(log) == {"time_points": 18987, "rejected_points": 5564,
                                               "iterations": 94511}
    log.write_text(LOG)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.solver_counts(log)
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.solver_counts(tmp_path / "none.log")


@pytest.mark.parametrize("ratio, expected", [(0.9, 29 + 32 + 8), (0.8, 14 + 32 + 8), (0.97, 80)],
                         ids=["typical", "fast", "slow"])
def test_cycles_after_step(monkeypatch, ratio, expected):
    asked = {}

    def model(workdir, params, band, code, cycles, before=None):
        asked.update(band=band, code=code, cycles=cycles, before=before)
        return [3.0 - 100.0 * ratio ** k for k in range(cycles)]

    monkeypatch.setattr(loop_run, "model_response", model)
    assert loop_run.cycles_after_step("folder", "params", 19) == expected
    assert asked == {"band": loop_run.START_BAND, "code": 19, "cycles": loop_run.MAX_CYCLES,
                     "before": loop_run.RATE_STEP_CYCLES - loop_run.RELEASE_CYCLES}


def test_cycles_after_step_unsettled_model(monkeypatch):
    monkeypatch.setattr(loop_run, "model_response", lambda *args, **kwargs: [-2.0 * k for k in range(args[4])])
    assert loop_run.cycles_after_step("folder", "params", 28) == loop_run.MAX_CYCLES


def release_model(slope, zero, asked):
    """A model whose error at the release rises by slope ps a code and crosses zero at code zero."""
    def model(workdir, params, band, code, cycles, before=None, judged=True):
        assert before is None and band == loop_run.START_BAND and not judged
        asked.append(code)
        return [slope * (code - zero) - 5.0 * k for k in range(cycles)]
    return model


@pytest.mark.parametrize("zero, expected", [(21.4, 21), (21.6, 22), (-3.0, 0), (70.0, 63), (0.0, 0)],
                         ids=["below", "above", "all late", "all early", "at zero"])
def test_start_code(monkeypatch, zero, expected):
    asked = []
    monkeypatch.setattr(loop_run, "model_response", release_model(13.0, zero, asked))
    assert loop_run.start_code("folder", "params") == expected
    assert len(asked) == len(set(asked)) <= 8


def test_start_code_opposite_slope_is_not_a_crossing(monkeypatch):
    """A model whose error falls with the code has no crossing to bisect: the end codes decide."""
    monkeypatch.setattr(loop_run, "model_response", release_model(-13.0, 21.4, []))
    assert loop_run.start_code("folder", "params") == 0


def test_start_code_empty_model(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        return []
    monkeypatch.setattr(loop_run.model_bench, "model_step_response", broken)
    with pytest.raises(loop_run.LoopError):
        loop_run.start_code(str(tmp_path), "params")


def test_duty_run_length():
    cycles = loop_figures.WINDOW_CYCLES + loop_run.SPARE_CYCLES
    edges = loop_run.clock_edges(0.47, loop_run.FREF_MHZ, loop_run.FREF_MHZ,
                                 loop_run.DUTY_CYCLES - cycles - 2, cycles + 2)
    assert len(edges) == loop_run.DUTY_CYCLES
    assert all(period == pytest.approx(1e-6 / loop_run.FREF_MHZ) for _, _, period in edges)


# POWER BY BLOCK

POWER_NETLIST = (ROOT / "tests" / "cases" / "loop" / "power" / "blocks.sp").read_text()


def test_supply_probes_known_answer():
    probes = loop_figures.supply_probes([POWER_NETLIST], "dll_top", "xdll")
    assert probes == {
        "rx": [(-1, "@n.xdll.xrx.xr1.nr1[v]/@n.xdll.xrx.xr1.nr1[r_dc]"),
               (1, "@n.xdll.xrx.xr2.nr1[v]/@n.xdll.xrx.xr2.nr1[r_dc]")],
        "pi": [(1, "@n.xdll.xpi.xmf.nsg13_lv_nmos[ide]"),
               (-1, "@n.xdll.xpi.xinv.xp0.nsg13_lv_pmos[ise]")],
        "other": [(-1, "@n.xdll.xextra.xp0.nsg13_lv_pmos[ise]"),
                  (1, "@n.xdll.xms.nsg13_lv_nmos[ide]")],
    }


DUTY_NETLIST = (ROOT / "tests" / "cases" / "loop" / "power" / "duty.sp").read_text()


def test_supply_probes_duty_at_ground():
    """A duty DAC's current, drawn partly through the stage's load, is its tail's current to vss,
    and the line that holds it loses exactly that."""
    probes = loop_figures.supply_probes([DUTY_NETLIST], "dll_top", "xdll")
    tail = "@n.xdll.xline.xduty1.xt.nsg13_lv_nmos[ise]"
    assert probes["duty"] == [(-1, tail)]
    assert sorted(probes["line"]) == sorted([
        (-1, "@n.xdll.xline.xstage1.xrl.nr1[v]/@n.xdll.xline.xstage1.xrl.nr1[r_dc]"),
        (-1, "@n.xdll.xline.xduty1.xrs.nr1[v]/@n.xdll.xline.xduty1.xrs.nr1[r_dc]"),
        (1, tail)])
    assert probes["rx"] == [(-1, "@n.xdll.xrx.xrl.nr1[v]/@n.xdll.xrx.xrl.nr1[r_dc]")]


def test_supply_probes_duty_without_ground():
    broken = DUTY_NETLIST.replace("XT k vdd vss vss", "XT k vdd k vss")
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.supply_probes([broken], "dll_top", "xdll")


def test_supply_probes_split_files_and_other_port():
    first, second = POWER_NETLIST.split(".subckt dll_top")
    probes = loop_figures.supply_probes([first, ".subckt dll_top" + second], "dll_top", "xdll", supply="vss")
    assert (1, "@n.xdll.xrx.xmi.nsg13_lv_nmos[ise]") in probes["rx"]
    assert all(vector.endswith("[ise]") or "nr1" in vector or "pmos[ide]" in vector
               for terms in probes.values() for _, vector in terms)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace(".subckt dll_top", ".subckt dll_topx"),
    lambda text: text.replace(".subckt cmos a y vdd vss", ".subckt cmos a y vdd"),
    lambda text: text.replace("cmos\n.ends", "cmosx\n.ends"),
    lambda text: text.replace(".subckt dll_top in out vdd vss", ".subckt dll_top in out vcc vss"),
])
def test_supply_probes_broken(broken):
    with pytest.raises(loop_figures.MeasureError):
        loop_figures.supply_probes([broken(POWER_NETLIST)], "dll_top", "xdll")


def test_probe_commands():
    probes = {"rx": [(-1, "@n.a.r.nr1[v]/@n.a.r.nr1[r_dc]"), (1, "@n.a.m.nsg13_lv_nmos[ide]")],
              "pi": [(-1, "@n.b.p.nsg13_lv_pmos[ise]")]}
    saves, lets, columns = loop_figures.probe_commands(probes, width=2)
    saved = " ".join(line.split(" ", 1)[1] for line in saves.splitlines())
    assert sorted(saved.split()) == sorted(["@n.a.r.nr1[v]", "@n.a.r.nr1[r_dc]", "@n.a.m.nsg13_lv_nmos[ide]",
                                            "@n.b.p.nsg13_lv_pmos[ise]"])
    assert all(line.startswith("save ") and len(line.split()) <= 3 for line in saves.splitlines())
    assert lets.splitlines() == [
        "let iblock_rx = 0 * time",
        "let iblock_rx = iblock_rx - @n.a.r.nr1[v]/@n.a.r.nr1[r_dc] + @n.a.m.nsg13_lv_nmos[ide]",
        "let iblock_pi = 0 * time",
        "let iblock_pi = iblock_pi - @n.b.p.nsg13_lv_pmos[ise]",
    ]
    assert columns == "iblock_rx iblock_pi"


def add_block_columns(folder, currents):
    """Append constant block currents (mA) as iblock_ columns to a synthesised loop.txt."""
    lines = (folder / "loop.txt").read_text().splitlines()
    lines[0] += "".join(f" iblock_{name}" for name in currents)
    lines[1:] = [line + "".join(f" {value * 1e-3:.9e}" for value in currents.values()) for line in lines[1:]]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("currents", [{"rx": 1.0, "pi": 0.25}, {"pi": 0.25, "rx": 1.0}])
def test_block_power_known_answer(tmp_path, capsys, currents):
    synthesise({"offset_ps": 0, "supply_ma": 2.0}, tmp_path)
    add_block_columns(tmp_path, currents)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["analog_power_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["power_rx_mw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["power_pi_mw"] == pytest.approx(0.3, rel=1e-3)
    assert figures["power_residual_mw"] == pytest.approx(0.9, rel=1e-3)


def test_block_power_absent(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert not any(name.startswith("power_") for name in figures)


def test_block_power_garbled(tmp_path, capsys):
    synthesise({"offset_ps": 0}, tmp_path)
    add_block_columns(tmp_path, {"rx": 1.0})
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[600] = lines[600].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    assert loop_figures.main(["--dir", str(tmp_path)]) == 1
