import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_run"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def text(name):
    return (CASES / name).read_text()


def test_known_count():
    checks, failures, failed = logic_run.parse_bench(text("known.txt"), 0)
    assert (checks, failures) == (5, 2)
    assert failed == ["wake_preset_edge", "wake_boost_cycles"]


@pytest.mark.parametrize("name", ["missing_summary.txt", "garbled.txt", "garbled_check.txt",
                                  "miscounted.txt", "crashed.txt"])
def test_bad_output_fails(name):
    with pytest.raises(logic_run.RunError):
        logic_run.parse_bench(text(name), 0)


def test_crash_code_fails_even_with_a_summary():
    with pytest.raises(logic_run.RunError):
        logic_run.parse_bench(text("known.txt"), 1)


def test_empty_output_fails():
    with pytest.raises(logic_run.RunError):
        logic_run.parse_bench("", 0)


def test_reset_known_count():
    assert logic_run.parse_reset(text("reset_known.txt"), 0) == 3


@pytest.mark.parametrize("name", ["reset_missing.txt", "reset_short.txt", "crashed.txt"])
def test_reset_bad_output_fails(name):
    with pytest.raises(logic_run.RunError):
        logic_run.parse_reset(text(name), 0)


def test_reset_crash_code_fails():
    with pytest.raises(logic_run.RunError):
        logic_run.parse_reset(text("reset_known.txt"), 139)


def test_missing_simulator_prints_no_figure(tmp_path):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py")],
                            env={"PATH": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_kit_cells_are_libraries(monkeypatch, tmp_path):
    folder = tmp_path / logic_run.KIT_VERILOG
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.v").write_text("")
    (folder / "sg13g2_udp.v").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert logic_run.kit_cells() == ["-l", str(folder / "sg13g2_stdcell.v"), "-l", str(folder / "sg13g2_udp.v")]


def test_missing_kit_cells_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic_run.RunError):
        logic_run.kit_cells()
