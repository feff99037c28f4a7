import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "scripts" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

PARTS = mismatch.PFD_PARTS


def log_with(zero, converter):
    text = (CASES / "pfd_run.log").read_text()
    text = re.sub(r"^zero_charge_ps = .*$", f"zero_charge_ps = {zero}", text, flags=re.M)
    return re.sub(r"^converter_part_ps = .*$", f"converter_part_ps = {converter}", text, flags=re.M)


def make_runs(folder, nominal, samples):
    """nominal and samples are (zero, converter) pairs"""
    (folder / "slow").mkdir(parents=True)
    (folder / "slow" / "run.log").write_text(log_with(*nominal))
    for index, pair in enumerate(samples, start=1):
        (folder / f"slow_sample_{index}").mkdir()
        (folder / f"slow_sample_{index}" / "run.log").write_text(log_with(*pair))
    return folder


SAMPLES = [(6.0, 0.5)] * 10


def test_real_log_reads():
    figures = mismatch.read_figures((CASES / "pfd_run.log").read_text(), ["zero_charge_ps", *PARTS])
    assert figures == {
        "zero_charge_ps": 6.02451,
        "converter_part_ps": 0.632968,
        "pump_part_ps": 11.5355,
        "cell_part_ps": -6.14392,
    }


def test_known_answer(tmp_path):
    samples = list(SAMPLES)
    samples[3] = (-14.0, -20.5)  # 20 ps early, all of it in the converters
    samples[7] = (18.0, 0.5)     # 12 ps late, none of it in the converters
    result = mismatch.collect(make_runs(tmp_path / "pfd", (6.0, 0.5), samples), "zero_charge_ps", extra=PARTS)
    reduced = mismatch.reduce_pfd(result, 10.0)
    assert reduced["nominal"] == pytest.approx(6.0)
    assert reduced["worst_sample"] == 4
    assert reduced["worst_deviation"] == pytest.approx(-20.0)
    assert reduced["estimate"] == pytest.approx(30.0)
    assert reduced["met"] is False
    assert reduced["rest_worst_sample"] == 8
    assert reduced["rest_worst_deviation"] == pytest.approx(12.0)
    assert reduced["rest_estimate"] == pytest.approx(22.0)


def test_loop_error_sign_does_not_matter(tmp_path):
    result = mismatch.collect(make_runs(tmp_path / "pfd", (6.0, 0.5), SAMPLES), "zero_charge_ps", extra=PARTS)
    assert mismatch.reduce_pfd(result, -10.0)["estimate"] == pytest.approx(10.0)


@pytest.mark.parametrize("values, index, deviation", [
    ([1.0, 36.0, -34.0, 2.0], 2, 36.0),
    ([2.0, -34.0, 36.0, 1.0], 3, 36.0),
    ([1.0, 30.0, -40.0, 2.0], 3, -40.0),
    ([2.0, -40.0, 30.0, 1.0], 2, -40.0),
])
def test_worst_deviation_both_orders(values, index, deviation):
    assert mismatch.worst_deviation(0.0, values) == (index, pytest.approx(deviation))


@pytest.mark.parametrize("values, index, worst", [
    ([0.2, 0.61, 0.3], 2, 0.61),
    ([0.3, 0.2, 0.61], 3, 0.61),
])
def test_largest_both_orders(values, index, worst):
    assert mismatch.largest(values) == (index, pytest.approx(worst))


def test_spacing_count_over_limit():
    result = {"nominal": {"max_error_ps": 3.1},
              "samples": [{"max_error_ps": value} for value in [5.0, 16.0, 26.4, 15.0]]}
    reduced = mismatch.reduce_largest(result, "max_error_ps", 15.0)
    assert (reduced["worst_sample"], reduced["worst"], reduced["over"]) == (3, 26.4, 2)


def test_missing_sample_fails(tmp_path):
    folder = make_runs(tmp_path / "pfd", (6.0, 0.5), SAMPLES[:9])
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(folder, "zero_charge_ps", extra=PARTS)


def test_missing_nominal_fails(tmp_path):
    folder = make_runs(tmp_path / "pfd", (6.0, 0.5), SAMPLES)
    (folder / "slow" / "run.log").unlink()
    (folder / "slow").rmdir()
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(folder, "zero_charge_ps", extra=PARTS)


def test_missing_figure_fails(tmp_path):
    folder = make_runs(tmp_path / "pfd", (6.0, 0.5), SAMPLES)
    log = folder / "slow_sample_5" / "run.log"
    log.write_text(log.read_text().replace("zero_charge_ps = 6.0", "pfd_mismatch: no zero-charge point"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(folder, "zero_charge_ps", extra=PARTS)


def test_missing_run_folders_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(tmp_path / "nothing", "zero_charge_ps")


@pytest.mark.parametrize("garbled", ["zero_charge_ps = abc", "zero_charge_ps = nan",
                                     "zero_charge_ps = 6.0\nzero_charge_ps = 7.0"])
def test_garbled_figure_fails(garbled):
    text = log_with(6.0, 0.5).replace("zero_charge_ps = 6.0", garbled)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_figures(text, ["zero_charge_ps"])


def test_no_samples_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst_deviation(0.0, [])
    with pytest.raises(mismatch.MismatchError):
        mismatch.largest([])
