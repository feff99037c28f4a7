import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_power"

spec = importlib.util.spec_from_file_location("logic_power", ROOT / "scripts" / "logic_power.py")
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


def tiny():
    netlist = json.loads((CASES / "tiny.json").read_text())
    counts, cells, clock_bit = logic_power.count_cells(netlist, "top", "clk")
    liberty = logic_power.read_liberty((CASES / "tiny.lib").read_text(), set(counts), 0.1)
    return counts, cells, clock_bit, liberty


def test_known_answer():
    counts, cells, clock_bit, liberty = tiny()
    result = logic_power.estimate(counts, cells, clock_bit, liberty, 100.0, 1.2)
    # flop: hold states only (0.020 and 0.030 pJ rising), the state-free fall (0.006), pin 2 fF
    assert result["flop_clock_fj"] == pytest.approx(33.88, abs=0.01)
    assert result["gate_clock_fj"] == pytest.approx(9.44, abs=0.01)
    assert (result["flops_free"], result["flops_gated"], result["gates"]) == (2, 1, 1)
    assert result["clock_gated_uw"] == pytest.approx(7.72, abs=0.01)
    assert result["clock_ungated_uw"] == pytest.approx(10.164, abs=0.01)
    assert result["leakage_uw"] == pytest.approx(0.00055, rel=1e-6)


def test_missing_cell_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.read_liberty((CASES / "tiny.lib").read_text(), {"flop", "nokit_cell"}, 0.1)


def test_garbled_table_fails():
    text = (CASES / "tiny.lib").read_text().replace('"0.010, 0.030"', '"0.010"')
    with pytest.raises(logic_power.PowerError):
        logic_power.read_liberty(text, {"flop"}, 0.1)


def test_flop_on_unknown_clock_fails():
    counts, cells, clock_bit, liberty = tiny()
    cells["f3"]["connections"]["CLK"] = [9]
    with pytest.raises(logic_power.PowerError):
        logic_power.estimate(counts, cells, clock_bit, liberty, 100.0, 1.2)


def test_missing_clock_port_fails():
    netlist = json.loads((CASES / "tiny.json").read_text())
    with pytest.raises(logic_power.PowerError):
        logic_power.count_cells(netlist, "top", "clk_ctrl")
