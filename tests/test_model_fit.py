import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench as mb

CASES = Path(__file__).resolve().parent / "cases" / "model"


def deck_log(name):
    return (CASES / name).read_text()


# DECK OUTPUT

def pfdcp(name):
    return mb.parse_figures(deck_log(name), "pfdcp")


def test_pfdcp_gain_and_offset():
    pump = {"iup_ua": [50, 60, 70, 100, 110, 150, 170, 200]}
    fit = mb.fit_pfdcp(pfdcp("pfdcp_late.log"), pfdcp("pfdcp_early.log"), pump)
    # -g (100 - e0) = -3.2 and -g (-100 - e0) = 4.8 give g = 0.04 mV/ps and e0 = 20 ps
    assert fit["gain_mv_per_ps"][3] == pytest.approx(0.04, rel=1e-6)
    assert fit["gain_mv_per_ps"][7] == pytest.approx(0.08, rel=1e-6)
    assert fit["offset_ps"] == pytest.approx(20.0, rel=1e-6)
    assert fit["reset_ps"] == pytest.approx(380.0)


@pytest.mark.parametrize("name", ["pfdcp_garbled.log", "pfdcp_unfinished.log", "pfdcp_error.log"])
def test_bad_deck_output_fails(name):
    with pytest.raises(mb.FitError):
        mb.parse_figures(deck_log(name), "pfdcp")


def test_swapped_runs_fail():
    with pytest.raises(mb.FitError):
        mb.fit_pfdcp(pfdcp("pfdcp_early.log"), pfdcp("pfdcp_late.log"), {"iup_ua": [100] * 8})


def test_missing_figure_fails():
    with pytest.raises(mb.FitError):
        mb.fit_pfdcp(pfdcp("pfdcp_late.log"), pfdcp("pfdcp_missing.log"), {"iup_ua": [100] * 8})


# DUTY CODE

def duty(name):
    return mb.parse_figures(deck_log(name), "duty")


def test_duty_shift_per_code():
    # Rising 100 - 1.25 code and falling 120 + 1.5 code
    fit = mb.fit_duty(duty("duty.log"))
    assert fit["rise_ps"] == pytest.approx(1.25, rel=1e-6)
    assert fit["fall_ps"] == pytest.approx(1.5, rel=1e-6)


def test_duty_codes_in_either_order():
    fit = mb.fit_duty(duty("duty_reversed.log"))
    assert fit["rise_ps"] == pytest.approx(1.25, rel=1e-6)
    assert fit["fall_ps"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("name", ["duty_wrong_sign.log", "duty_no_crossing.log", "duty_missing.log"])
def test_duty_bad_sweep_fails(name):
    with pytest.raises(mb.FitError):
        mb.fit_duty(duty(name))


def test_duty_garbled_fails():
    with pytest.raises(mb.FitError):
        duty("duty_garbled.log")


def fit_for_text():
    rate = {"x0": 0.1, "x1": 0.5, "shift0": [0.0, 0.0], "shift1": [0.0, 0.0]}
    return {"wake": {"rx_wake_ns": 2.0, "rx_duty": [(2.0, -30.0), (20.0, 0.0)], "div_start_ns": 2.0,
                     "bias_wake_ns": 20.0, "phase_wake_ns": 25.0, "dac_tau_ns": 4.0, "dac_start_ns": 5.0},
            "bias": {"vctl": [0.2, 0.6], "x": [0.0, 1.0]},
            "line": {0: {"d13": 80.0, "d2": 200.0, "d2c": 0.0, "rate": rate}},
            "pfd": {"offset_ps": 0.0, "reset_ps": 400.0, "gain_mv_per_ps": [0.02] * 8},
            "pump": {"boost_ratio": 2.0, "vctl_min": 0.1, "vctl_max": 0.9},
            "dac": {"tap0_v": 0.22, "lsb_mv": 5.0, "follower_offset_mv": 0.0}}


def test_duty_parameter_is_the_rising_shift():
    lines = mb.parameter_text({**fit_for_text(), "duty": {"rise_ps": 1.25, "fall_ps": 1.5}}).splitlines()
    assert "line_duty_ps 1.25" in lines


# LINE AND BIAS

def synthetic_fit(slope_x_per_v=2.5, d2=200.0):
    vctl = [0.1 + 0.025 * k for k in range(25)]
    x = [min(max((v - 0.2) * slope_x_per_v, 0.0), 1.0) for v in vctl]
    bias = mb.fit_bias({"points": 25, "vlo_v": 0.24, "vmid_v": 0.4, "vhi_v": 0.56,
                        **{f"vctl_{k}": v for k, v in enumerate(vctl)},
                        **{f"x_{k}": value for k, value in enumerate(x)}})
    line = [{"d13": 80.0, "d2": d2 * (1 + b / 7), "d2c": 0.0} for b in range(8)]
    return {"bias": bias, "line": line}


def test_delay_slope_known_table():
    fit = synthetic_fit()
    # 4 stages x 200 ps a unit of x x 2.5 a volt = 2 ps/mV in band 0, twice that in band 7
    assert mb.delay_slope_ps_per_mv(fit, 0, 0.4) == pytest.approx(2.0, rel=1e-3)
    assert mb.delay_slope_ps_per_mv(fit, 7, 0.4) == pytest.approx(4.0, rel=1e-3)
    assert mb.line_delay_ps(fit, 0, 0.4) == pytest.approx(4 * (80 + 0.5 * 200), rel=1e-6)


def test_falling_x_table_fails():
    figures = {"points": 3, "vlo_v": 0.2, "vmid_v": 0.4, "vhi_v": 0.6,
               "vctl_0": 0.2, "vctl_1": 0.4, "vctl_2": 0.6, "x_0": 0.1, "x_1": 0.5, "x_2": 0.3}
    with pytest.raises(mb.FitError):
        mb.fit_bias(figures)


def test_line_quadratic_recovers_coefficients():
    d13, d2, d2c = 90.0, 150.0, 40.0
    figures = {"done": 1}
    for band in range(8):
        for j, x in enumerate((0.08, 0.5, 0.92)):
            stage = d13 + x * (d2 + band * 10 + x * d2c)
            figures[f"delay_ps_{3 * band + j}"] = 4 * stage
            figures[f"x_{3 * band + j}"] = x
    bands = mb.fit_line(figures)
    assert bands[5]["d13"] == pytest.approx(d13, rel=1e-9)
    assert bands[5]["d2"] == pytest.approx(d2 + 50, rel=1e-9)
    assert bands[5]["d2c"] == pytest.approx(d2c, rel=1e-9)


def test_line_missing_delay_fails():
    figures = {f"delay_ps_{k}": 400.0 + k for k in range(24)}
    figures.update({f"x_{k}": (0.1, 0.5, 0.9)[k % 3] for k in range(24)})
    figures["delay_ps_7"] = -1
    with pytest.raises(mb.FitError):
        mb.fit_line(figures)


def test_wake_shift_adds_offsets_on_the_slope():
    fit = synthetic_fit()
    fit["dac"] = {"lsb_mv": 5.0, "follower_worst_mv": 2.0}
    # 130 ps + (10 + 5 + 5) mV x 2 ps/mV
    assert mb.wake_shift_ps(fit, 0, 0.4) == pytest.approx(170.0, rel=1e-3)
    fit["dac"]["follower_worst_mv"] = 8.0
    assert mb.wake_shift_ps(fit, 0, 0.4) == pytest.approx(176.0, rel=1e-3)


# LOOP FIGURES

def step(gain, start=150.0, final=12.0, cycles=160):
    return [final + start * (1 - gain) ** n for n in range(cycles)]


@pytest.mark.parametrize("gain", [0.05, 0.094, 0.188])
def test_gain_of_known_step(gain):
    assert mb.fit_gain(step(gain)) == pytest.approx(gain, rel=0.01)


def test_gain_of_negative_step():
    assert mb.fit_gain(step(0.094, start=-150.0)) == pytest.approx(0.094, rel=0.01)


def test_unsettled_step_fails():
    with pytest.raises(mb.FitError):
        mb.fit_gain(step(0.01, cycles=60))


def test_tiny_step_fails():
    with pytest.raises(mb.FitError):
        mb.fit_gain(step(0.094, start=5.0))


def closed_loop_magnitude(gain, f_mhz, fref_mhz):
    z = complex(math.cos(2 * math.pi * f_mhz / fref_mhz), math.sin(2 * math.pi * f_mhz / fref_mhz))
    return abs(gain / (z - (1 - gain)))


def test_bandwidth_of_known_gain():
    bandwidth = mb.bandwidth_mhz(0.094, 533.0)
    assert closed_loop_magnitude(0.094, bandwidth, 533.0) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    # about a fref / 2 pi for a small gain
    assert bandwidth == pytest.approx(0.094 * 533.0 / (2 * math.pi), rel=0.06)
    assert mb.bandwidth_mhz(0.188, 533.0) > 1.9 * bandwidth


def test_bandwidth_rejects_unstable_gain():
    with pytest.raises(mb.FitError):
        mb.bandwidth_mhz(1.2, 533.0)


def test_settle_cycles():
    samples = [(30, 150.0), (31, 120.0), (32, 60.0), (33, 25.0), (34, 10.0), (35, -30.0),
               (36, 0.0), (37, -2.0)]
    assert mb.settle_cycles(samples, -2.0, 20.0) == 36
    assert mb.settle_cycles(samples[6:], -2.0, 20.0) == 36


def test_never_settled_fails():
    with pytest.raises(mb.FitError):
        mb.settle_cycles([(1, 0.0), (2, 50.0)], 0.0, 20.0)
    with pytest.raises(mb.FitError):
        mb.settle_cycles([], 0.0, 20.0)


def test_worst_in_both_orders():
    assert mb.worst({"400_late": 40, "600_early": 55}) == ("600_early", 55)
    assert mb.worst({"600_early": 55, "400_late": 40}) == ("600_early", 55)
    assert mb.worst({"533_early": 61, "533_late": 47}) == ("533_early", 61)
    assert mb.worst({"533_late": 47, "533_early": 61}) == ("533_early", 61)
    with pytest.raises(mb.FitError):
        mb.worst({})


# TRACES AND BENCH LOGS

def test_trace_relock():
    trace = mb.read_trace(CASES / "trace_wake.txt")
    samples = [(c, e) for c, e, _ in trace["samples"]["wake_late"]]
    assert mb.settle_cycles(samples, trace["held"]["wake_late"], 20.0) == 34


def test_garbled_trace_fails():
    with pytest.raises(mb.FitError):
        mb.read_trace(CASES / "trace_garbled.txt")


def test_missing_trace_fails():
    with pytest.raises(mb.FitError):
        mb.read_trace(CASES / "no_such_trace.txt")


def test_bench_log_counts():
    log = "check a PASS\ncheck b FAIL x\nresult band 2\nchecks = 2\nfailures = 1\n"
    report = mb.parse_bench(log, 0, "t")
    assert report["failed"] == ["b"]
    assert report["results"]["band"] == 2


@pytest.mark.parametrize("log,code", [
    ("check a PASS\nchecks = 1\n", 0),
    ("check a PASS\nchecks = 1\nfailures = 0\n", 1),
    ("FATAL: dll_model: parameter x missing\nchecks = 0\nfailures = 0\n", 0),
    ("check a FAIL\nchecks = 1\nfailures = 0\n", 0),
])
def test_bad_bench_log_fails(log, code):
    with pytest.raises(mb.FitError):
        mb.parse_bench(log, code, "t")


# WAKE AND PUMP

def test_settle_time_of_known_exponential():
    times = [k * 1e-10 for k in range(1000)]
    values = [1.0 - math.exp(-t / 10e-9) for t in times]
    # within 1% of the end after ln(100) time constants, less the end's own 0.005%
    settled = mb.settle_time(times, values, 0.01, 0.2e-9)
    assert settled == pytest.approx(10e-9 * math.log(100), rel=0.03)


def test_settle_time_unsettled_fails_as_none():
    times = [k * 1e-10 for k in range(100)]
    values = [t for t in times]
    assert mb.settle_time(times, values, 0.01, 0.5e-9) is None


def pump_runs():
    runs = {}
    for name, segments in mb.PUMP_CODES.items():
        figures = {}
        for k, (code, boost) in enumerate(segments):
            figures[f"iup_ua_{k}"] = (70.0 + 20.0 * code) * ((1.8 if code == 3 else 2.0) if boost else 1.0)
        runs[name] = figures
    return runs


def pump_range():
    figures = {"points": 5}
    for k, v in enumerate((0.05, 0.2, 0.4, 0.6, 0.8)):
        figures[f"vctl_{k}"] = v
        figures[f"up_ua_{k}"] = 70.0 if v < 0.7 else 40.0
        figures[f"dn_ua_{k}"] = -70.0 if v > 0.1 else -30.0
    return figures


def test_pump_boost_and_compliance():
    pump = mb.fit_pump(pump_runs(), pump_range())
    assert pump["boost_ratio"] == pytest.approx(1.8)
    assert pump["vctl_min"] == pytest.approx(0.2)
    assert pump["vctl_max"] == pytest.approx(0.6)
    assert pump["iup_ua"][5] == pytest.approx(170.0)


def test_pump_missing_code_fails():
    runs = pump_runs()
    del runs["pump_high"]["iup_ua_2"]
    with pytest.raises(mb.FitError):
        mb.fit_pump(runs, pump_range())



def test_pump_without_current_fails():
    runs = pump_runs()
    runs["pump_low"]["iup_ua_2"] = 0.0
    with pytest.raises(mb.FitError):
        mb.fit_pump(runs, pump_range())


def line_levels(t, period, rise_late, fall_late):
    """Line input and ph4 of a line starting at 3 ns, ph4 400 ps after the input, with each
    cycle's rising and falling delay longer by rise_late(cycle) and fall_late(cycle)."""
    # whole picoseconds, so that every edge falls on the 10 ps grid
    now, cycle_ps, start_ps = round(t * 1e12), round(period * 1e12), 3000
    if now <= start_ps:
        return -0.4, -0.4
    line = 0.4 if (now - start_ps) % cycle_ps < cycle_ps // 2 else -0.4
    ph4 = -0.4
    base = (now - start_ps) // cycle_ps
    for cycle in (base - 1, base):
        start = start_ps + cycle * cycle_ps + 400
        if cycle >= 0 and start + round(rise_late(cycle) * 1e12) <= now < (
                start + cycle_ps // 2 + round(fall_late(cycle) * 1e12)):
            ph4 = 0.4
    return line, ph4


def synthetic_wake(tau_bias=10e-9, tau_follower=5e-9, rise_late=lambda c: 0.0, fall_late=lambda c: 0.0):
    step, period, enable = 10e-12, 1.66e-9, 2e-9
    times = [k * step for k in range(10000)]
    columns = [times, [], [], [], [], [], [], [], [], [], []]   # en, tails, vctl, dac, ref, clk, line, ph4
    for t in times:
        on = max(t - enable, 0.0)
        bias = 1.0 - math.exp(-on / tau_bias) if t > enable else 0.0
        rise = max(t - 5e-9, 0.0)
        phase = (t - 3e-9) % period
        cycle = int((t - 3e-9) // period)
        high = period / 2 + (30e-12 if cycle < 10 else 0.0)
        ref = 1.2 if t > 3e-9 and phase < high else 0.0
        clock = 1.2 if t > 3e-9 and (t - 3e-9) % (4 * period) < 2 * period else 0.0
        for column, value in zip(columns[1:], (1.2 * (t > enable), 24e-6 * bias, 12e-6 * bias,
                                               12e-6 * bias, 0.4 * (1 - math.exp(-rise / tau_follower)),
                                               0.4, ref, clock,
                                               *line_levels(t, period, rise_late, fall_late))):
            column.append(value)
    wake = [times] + columns[1:5] + columns[7:11]
    follower = [times, columns[1], columns[5], columns[6]]
    return wake, follower, period, enable


def test_wake_fit_of_known_waveform():
    waveform, follower, period, enable = synthetic_wake()
    wake = mb.fit_wake(waveform, follower, 5e-3, period, enable, enable)
    # 1% of a 10 ns exponential, averaged over four periods
    assert wake["bias_wake_ns"] == pytest.approx(10 * math.log(100) + 3.3, abs=1.5)
    assert wake["dac_tau_ns"] == pytest.approx(5.0, rel=0.02)
    assert wake["dac_start_ns"] == pytest.approx(3.0, abs=0.05)
    assert wake["rx_wake_ns"] == pytest.approx(1.0, abs=0.02)
    assert wake["rx_duty"][0][1] == pytest.approx(30.0, abs=1.0)
    assert wake["rx_duty"][-1][1] == pytest.approx(0.0, abs=0.5)
    assert wake["div_start_ns"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wake_phase_settling(edge):
    """Delays 60 ps long up to cycle 12 on one edge: settled from that edge of cycle 12."""
    late = lambda cycle: 60e-12 if cycle < 12 else 0.0
    waveform, follower, period, enable = synthetic_wake(
        **{f"{edge}_late": late})
    wake = mb.fit_wake(waveform, follower, 5e-3, period, enable, enable)
    edge_ns = 0.0 if edge == "rise" else 0.83
    assert wake["phase_wake_ns"] == pytest.approx(1.0 + 12 * 1.66 + edge_ns, abs=0.05)


def test_wake_phase_settled_from_the_start():
    waveform, follower, period, enable = synthetic_wake()
    wake = mb.fit_wake(waveform, follower, 5e-3, period, enable, enable)
    assert wake["phase_wake_ns"] < 3.0


def test_wake_phase_never_settled_fails():
    waveform, follower, period, enable = synthetic_wake(rise_late=lambda cycle: 60e-12 * (cycle % 2))
    with pytest.raises(mb.FitError):
        mb.fit_wake(waveform, follower, 5e-3, period, enable, enable)


def test_wake_fit_unsettled_bias_fails():
    waveform, follower, period, enable = synthetic_wake(tau_bias=40e-9)
    with pytest.raises(mb.FitError):
        mb.fit_wake(waveform, follower, 5e-3, period, enable, enable)


def test_wrong_pump_sense_fails():
    late = pfdcp("pfdcp_late.log")
    late["step_mv"] = 3.2
    with pytest.raises(mb.FitError):
        mb.fit_pfdcp(late, pfdcp("pfdcp_early.log"), {"iup_ua": [100] * 8})


# LINE AGAINST RATE

def rate_figures(bands, shifts, x_points=(0.13, 0.5)):
    """Deck figures for settled delays that move from their 400 MHz value by shifts[j][r],
    read as the deck reads them, to the next ph4 edge within a period."""
    figures = {"done": 1}
    for b, band in enumerate(bands):
        for j, x in enumerate(x_points):
            for r, half in enumerate(mb.LINE_RATE_HALF_PS):
                k = 6 * b + 3 * j + r
                delay = 4 * (band["d13"] + x * (band["d2"] + x * band["d2c"])) + (0, *shifts[j])[r]
                if r == 0:
                    figures[f"delay_ps_{3 * b + j}"] = delay
                    figures[f"x_{3 * b + j}"] = x
                    continue
                figures[f"rate_rise_ps_{k}"] = (delay + 1.0) % (2 * half)
                figures[f"rate_fall_ps_{k}"] = (delay - 1.0) % (2 * half)
                figures[f"rate_x_{k}"] = x
    return figures


BANDS = [{"d13": 100.0, "d2": 200.0 + 100 * b, "d2c": 50.0} for b in range(8)]


def test_line_rate_known_shifts():
    fitted = mb.fit_line_rate(rate_figures(BANDS, [(-10, -16), (-53, -84)]), BANDS)
    assert fitted[3]["x0"] == pytest.approx(0.13)
    assert fitted[3]["x1"] == pytest.approx(0.5)
    assert fitted[3]["shift0"] == pytest.approx([-10, -16])
    assert fitted[3]["shift1"] == pytest.approx([-53, -84])


def test_line_rate_delay_beyond_a_period():
    """Band 7 at the middle point is 2.17 ns at 600 MHz, read one period short by the deck."""
    figures = rate_figures(BANDS, [(-10, -16), (-53, -84)])
    assert figures["rate_rise_ps_47"] < 600
    fitted = mb.fit_line_rate(figures, BANDS)
    assert fitted[7]["shift1"] == pytest.approx([-53, -84])
    assert fitted[0]["shift1"] == pytest.approx([-53, -84])


@pytest.mark.parametrize("broken", ["missing", "missing_400", "negative", "x_range", "same_x"])
def test_line_rate_garbled_fails(broken):
    figures = rate_figures(BANDS, [(-10, -16), (-53, -84)])
    if broken == "missing":
        del figures["rate_fall_ps_20"]
    elif broken == "missing_400":
        del figures["delay_ps_9"]
    elif broken == "negative":
        figures["rate_rise_ps_20"] = -1
    elif broken == "x_range":
        figures["rate_x_20"] = 1.7
    else:
        figures = rate_figures(BANDS, [(-10, -16), (-53, -84)], x_points=(0.3, 0.32))
    with pytest.raises(mb.FitError):
        mb.fit_line_rate(figures, BANDS)


# RECEIVER INSTANCE

def test_rx_instance_senses_line_input():
    netlist = ".subckt dll_rx ck_p ck_n en vtail sense_p sense_n out_p out_n ref vdd vss\n.ends\n"
    line = mb.rx_instance(netlist)
    assert line == "xrx ck_p ck_n en vtail line_p line_n rx_p rx_n ref vdd 0 dll_rx"


def test_rx_instance_follows_port_order():
    netlist = ".subckt dll_rx ck_n ck_p en vtail sense_n sense_p out_n out_p ref vdd vss\n.ends\n"
    line = mb.rx_instance(netlist)
    assert line == "xrx ck_n ck_p en vtail line_n line_p rx_n rx_p ref vdd 0 dll_rx"


@pytest.mark.parametrize("netlist", [".subckt dll_rx ck_p ck_n en vtail trim out_p out_n ref vdd vss\n",
                                     ".subckt dll_stage in_p in_n out_p out_n vdd vss\n"])
def test_rx_instance_unknown_port_fails(netlist):
    with pytest.raises(mb.FitError):
        mb.rx_instance(netlist)


# WAKE ORDER

@pytest.mark.parametrize("corner,first", [("typical", "late"), ("slow", "early"), ("fast", "late")])
def test_first_wake_by_corner(corner, first):
    assert mb.first_wake(corner) == first


@pytest.mark.parametrize("corner", [None, "", "Slow", "tt", "nokit"])
def test_first_wake_unknown_corner_fails(corner):
    with pytest.raises(mb.FitError):
        mb.first_wake(corner)


def test_missing_corner_stops_before_the_decks(tmp_path, monkeypatch):
    def no_decks(*arguments, **keywords):
        raise AssertionError("decks ran without a corner")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(mb, "fit_corner", no_decks)
    assert mb.main(["model_bench.py", "model"]) == 1


def cold_run(workdir, first):
    binary = mb.compile_bench(workdir)
    arguments = ["+mode=cold", "+fref=533", "+shift=100"] + ([f"+first={first}"] if first else [])
    params = Path(mb.ROOT) / "model" / "params_example.txt"
    return mb.run_bench(workdir, binary, params, f"order_{first}", arguments)


@pytest.mark.parametrize("first,order", [("late", ["cold", "wake_late", "wake_early"]),
                                         ("early", ["cold", "wake_early", "wake_late"])])
def test_bench_runs_wakes_in_order(tmp_path, first, order):
    report, trace = cold_run(tmp_path, first)
    assert report["failed"] == []
    assert list(trace["samples"]) == order


@pytest.mark.parametrize("first", [None, "sideways"])
def test_bench_without_order_fails(tmp_path, first):
    with pytest.raises(mb.FitError):
        cold_run(tmp_path, first)


# STEP RESPONSE CHECKS

def failed_step_run(monkeypatch):
    """A step run whose logic left the band: its errors exist and its step_band check failed."""
    monkeypatch.setattr(mb, "compile_bench", lambda workdir: "bench.vvp")
    report = {"failed": ["step_band"], "results": {}}
    trace = {"samples": {"step": [(k, -300.0 + 20.0 * k, 1) for k in range(8)]}, "held": {}}
    monkeypatch.setattr(mb, "run_bench", lambda *args, **kwargs: (report, trace))


def test_step_response_failed_check_stops_a_judged_run(monkeypatch):
    failed_step_run(monkeypatch)
    with pytest.raises(mb.FitError, match="step_band"):
        mb.model_step_response("folder", "params", 600.0, 2, 63, 8)


def test_step_response_unjudged_run_gives_its_errors(monkeypatch):
    failed_step_run(monkeypatch)
    errors = mb.model_step_response("folder", "params", 600.0, 2, 63, 8, judged=False)
    assert errors[0] == -300.0 and errors[-1] == -160.0 and len(errors) == 8


def rate_fit(shift0_600=6.0):
    fit = synthetic_fit()
    for band in fit["line"]:
        band["rate"] = {"x0": 0.1, "x1": 0.5, "shift0": [3.0, shift0_600], "shift1": [2.0, 4.0]}
    return fit


def test_wake_margin_known_line():
    fit = rate_fit()
    # vlo 0.24 V is x 0.1: band 0 gives 4 x (80 + 20) = 400 ps, plus 6 ps at 600 MHz.
    # Half a period at 600 MHz is 833.3 ps, less a 135 ps shift: 298.3 ps to spare.
    assert mb.wake_margin_ps(fit, 0, 135.0) == pytest.approx(833.333 - 135.0 - 406.0, abs=0.01)
    # band 7 is slower at vlo (d2 twice band 0's), so it leaves less
    assert mb.wake_margin_ps(fit, 7, 135.0) == pytest.approx(833.333 - 135.0 - 4 * (80 + 40) - 6.0, abs=0.01)
    # a larger shift leaves less margin, never more
    assert mb.wake_margin_ps(fit, 0, 300.0) < mb.wake_margin_ps(fit, 0, 135.0)


def test_wake_margin_negative_when_the_line_is_too_slow():
    fit = rate_fit(shift0_600=400.0)
    assert mb.wake_margin_ps(fit, 0, 135.0) < 0


@pytest.mark.parametrize("band, rate", [(8, 600.0), (0, 450.0)])
def test_wake_margin_missing_band_or_rate_fails(band, rate):
    with pytest.raises(mb.FitError):
        mb.wake_margin_ps(rate_fit(), band, 135.0, rate)


def test_wake_margin_without_rate_fit_fails():
    with pytest.raises(mb.FitError):
        mb.wake_margin_ps(synthetic_fit(), 0, 135.0)
