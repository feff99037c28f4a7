#!/usr/bin/env python3

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK_DIR = ROOT / "benches" / "model"
MODEL_LIST = ROOT / "model" / "dll_model.f"
BENCH = DECK_DIR / "model_tb.sv"
RTL_DIR = ROOT / "rtl"

RATES_MHZ = (400.0, 533.0, 600.0)
DECKS = ("bias", "pump_low", "pump_high", "pump_range", "line_low", "line_high",
         "line_rate_low", "line_rate_high", "pfdcp_late", "pfdcp_early", "wake", "follower", "duty")
TEMPLATES = {"pump_low": "pump", "pump_high": "pump", "pump_range": "pump_range",
             "line_low": "line", "line_high": "line", "line_rate_low": "line_rate",
             "line_rate_high": "line_rate", "pfdcp_late": "pfdcp", "pfdcp_early": "pfdcp"}
PREFIXES = {"pump_range": "pump", "line_rate_low": "line", "line_rate_high": "line"}
# Near the lock point, where a step response spends most of its cycles. At ±100 ps the charge
# a ps of error is 8% lower than at ±30 ps (typical, code 1).
PFD_ERROR_PS = {"pfdcp_late": 30, "pfdcp_early": -30}
LINE_BANDS = {"line_low": (0, 4), "line_high": (4, 8), "line_rate_low": (0, 4), "line_rate_high": (4, 8)}
ALL_BANDS = tuple(range(8))
LINE_RATE_HALF_PS = (1250.0, 937.5, 833.35)   # half periods of the rate deck's 400, 533 and 600 MHz clocks
# (code, boost) of each operating point
PUMP_CODES = {"pump_low": ((0, 0), (1, 0), (2, 0), (3, 0), (3, 1)),
              "pump_high": ((4, 0), (5, 0), (6, 0), (7, 0), (7, 1))}

# Worst start of a wake, added to the drift: comparator offset (3 sigma budget of the
# architecture) and follower offset (its block limit, or the measured one when larger)
COMP_OFFSET_MV = 10.0
FOLLOWER_LIMIT_MV = 5.0
DRIFT_PS = 130.0
# Stated worst cases, not fitted: vctl leaks to ground in a long standby, which is the
# follower's longest start, and the comparator has no systematic offset, its random 3 sigma
# being in the wake start above
STANDBY_VCTL_V = 0.0
COMP_SYSTEMATIC_MV = 0.0
RELOCK_WINDOW_PS = 20.0
WAKE_MARGIN_RATE_MHZ = 600.0   # the late wake needs the shortest line at the highest rate
# Drift in standby moves the line between two temperatures inside the range, so each corner's
# line can only have been on one side of it when locked. The first wake leaves the corner's
# line by the shift and the second returns to it, so at slow the early wake goes first.
FIRST_WAKE = {"typical": "late", "slow": "early", "fast": "late"}
LOCK_WINDOW_PS = 20.0
STEP_START_PS = 150.0
STEP_CYCLES = 480
CAL_FAIL_SCALE = 0.4
CAL_FAIL_RATE_MHZ = 400.0
SETTLE_TOLERANCE = 0.01
PHASE_WINDOW_PS = 5.0

FIGURE_LINE = re.compile(r"^(\w+)\.(\w+) = (\S*)\s*$")
TROUBLE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|segmentation|not available", re.IGNORECASE)


class FitError(Exception):
    pass


# DECK OUTPUT

def parse_figures(text, prefix):
    """name = value lines of one deck; a garbled value or a missing done line fails."""
    figures = {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise FitError(f"{prefix} deck reported: {line.strip()}")
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) != prefix:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise FitError(f"{prefix} deck printed a garbled figure: {line.strip()}")
        if not math.isfinite(value):
            raise FitError(f"{prefix} deck printed {line.strip()}")
        figures[match.group(2)] = value
    if figures.get("done") != 1:
        raise FitError(f"{prefix} deck did not finish")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise FitError(f"{where}: {name} missing")
    return figures[name]


def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise FitError(f"{cell} not in the netlist")


def instance(netlist_text, cell, name, nets):
    """An instance line of cell with its ports joined by name, so that a block whose ports
    are reordered or dropped still fits in the deck."""
    ports = subckt_ports(netlist_text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise FitError(f"{cell} port {missing[0]} has no net in the fitting deck")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def pfd_instance(netlist_text):
    """The PFD by its port names, with a reference converter beside it while the PFD
    takes ref_n from outside."""
    nets = {"ref_n": "ref_n", "in_p": "line_p", "in_n": "line_n", "ph4_p": "ph4_p",
            "ph4_n": "ph4_n", "en": "pfd_en", "vtail": "vtail", "up": "up", "dn": "dn",
            "vdd": "vdd", "vss": "0"}
    lines = [instance(netlist_text, "dll_pfd", "xpfd", nets)]
    if "ref_n" in subckt_ports(netlist_text, "dll_pfd"):
        lines.append("xrefn line_n line_p vtail ref_n vdd 0 dll_c2c")
    return "\n".join(lines)


def rx_instance(netlist_text):
    nets = {"ck_p": "ck_p", "ck_n": "ck_n", "en": "en", "vtail": "vtail", "out_p": "rx_p",
            "out_n": "rx_n", "ref": "ref", "ref_n": "ref_n", "sense_p": "line_p", "sense_n": "line_n",
            "line_p": "line_p", "line_n": "line_n", "vdd": "vdd", "vss": "0"}
    return instance(netlist_text, "dll_rx", "xrx", nets)


def duty_dac_instance(netlist_text):
    """The stage's duty DAC on the stage under test's outputs, its code bits by name."""
    nets = {"out_p": "out_p", "out_n": "out_n", "vtail": "vtail", "en": "en", "vdd": "vdd", "vss": "0"}
    nets.update({f"code{bit}": f"code{bit}" for bit in range(6)})
    return instance(netlist_text, "dll_duty_dac", "xduty", nets)


def pump_points(points):
    """Control lines setting each (code, boost) and printing the UP current there."""
    lines = []
    for k, (code, boost) in enumerate(points):
        for source, bit in (("vc0", code & 1), ("vc1", code >> 1 & 1), ("vc2", code >> 2 & 1),
                            ("vbst", boost)):
            lines.append(f"alter {source} dc = {'$vsup' if bit else '0'}")
        lines += ["op", "let ik = i(vforce) * 1e6", f"echo pump.iup_ua_{k} = $&ik"]
    return "\n".join(lines)


def run_deck(name, workdir, header, netlist, bands=None):
    netlist_text = Path(netlist).read_text()
    template = TEMPLATES.get(name, name)
    text = (DECK_DIR / f"{template}.sp").read_text()
    out = Path(workdir).resolve() / f"{name}.dat"
    text = (text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
            .replace("@ROOT@", str(ROOT)).replace("@OUT@", str(out)))
    if "@PFD@" in text:
        text = text.replace("@PFD@", pfd_instance(netlist_text))
    if "@RX@" in text:
        text = text.replace("@RX@", rx_instance(netlist_text))
    if "@DUTY_DAC@" in text:
        text = text.replace("@DUTY_DAC@", duty_dac_instance(netlist_text))
    if "@ERR@" in text:
        text = text.replace("@ERR@", str(PFD_ERROR_PS[name]))
    if "@BANDS@" in text:
        first, last = bands or LINE_BANDS[name]
        text = text.replace("@BANDS@", str(first)).replace("@BANDS_END@", str(last))
    if "@CODES@" in text:
        text = text.replace("@CODES@", pump_points(PUMP_CODES[name]))
    deck = Path(workdir) / f"fit_{name}.sp"
    deck.write_text(text)
    if out.exists():
        out.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (Path(workdir) / f"fit_{name}.log").write_text(log)
    if result.returncode != 0:
        raise FitError(f"{name} deck: ngspice exited with {result.returncode}")
    figures = parse_figures(log, PREFIXES.get(name, template))
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if name in ("wake", "follower"):
        figures["waveform"] = read_waveform(out)
    return figures


def read_waveform(path):
    """wrdata columns (time, value pairs) as lists of floats."""
    if not Path(path).exists():
        raise FitError(f"{path} was not written")
    columns = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"garbled waveform line: {line[:60]}")
        if columns is None:
            columns = [[] for _ in range(len(values) // 2 + 1)]
        if len(values) != 2 * (len(columns) - 1):
            raise FitError("waveform lines of unequal length")
        columns[0].append(values[0])
        for k in range(1, len(columns)):
            columns[k].append(values[2 * k - 1])
    if columns is None or len(columns[0]) < 10:
        raise FitError(f"{path} holds no waveform")
    return columns


# FITS

def fit_bias(figures):
    points = int(need(figures, "points", "bias"))
    vctl = [need(figures, f"vctl_{k}", "bias") for k in range(points)]
    x = [need(figures, f"x_{k}", "bias") for k in range(points)]
    for k in range(1, points):
        if vctl[k] <= vctl[k - 1]:
            raise FitError("bias: vctl points do not rise")
        if x[k] < x[k - 1] - 1e-3:
            raise FitError(f"bias: x falls at {vctl[k]:.3f} V")
    if not (min(x) >= -0.01 and max(x) <= 1.01):
        raise FitError("bias: x outside 0 to 1")
    return {"vctl": vctl, "x": x, "vlo": need(figures, "vlo_v", "bias"),
            "vmid": need(figures, "vmid_v", "bias"), "vhi": need(figures, "vhi_v", "bias")}


def interpolate(xs, ys, at):
    if at <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if at <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (at - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def fit_dac(figures):
    """Taps at codes 0, 31, 32 and 63, and the follower's offset from its tap."""
    taps = [need(figures, f"tap_v_{k}", "bias") for k in range(4)]
    followers = [need(figures, f"follower_v_{k}", "bias") for k in range(4)]
    lsb = (taps[3] - taps[0]) / 63.0
    if lsb <= 0:
        raise FitError("dac: taps do not rise with the code")
    mid_lsb = taps[2] - taps[1]
    if not 0.5 * lsb < mid_lsb < 1.5 * lsb:
        raise FitError(f"dac: middle step {mid_lsb * 1e3:.2f} mV against an LSB of {lsb * 1e3:.2f} mV")
    offsets = [1e3 * (f - t) for f, t in zip(followers, taps)]
    return {"tap0_v": taps[0], "lsb_mv": 1e3 * lsb,
            "follower_offset_mv": (offsets[1] + offsets[2]) / 2.0,
            "follower_worst_mv": max(abs(o) for o in offsets)}


def fit_pump(runs, compliance):
    """UP current per code and boost ratio from the operating points, and the vctl range
    where UP and DN keep 90% of their current from the compliance sweep."""
    currents = {}
    for name, segments in PUMP_CODES.items():
        figures = runs[name]
        for k, segment in enumerate(segments):
            current = need(figures, f"iup_ua_{k}", name)
            if current <= 0:
                raise FitError(f"pump: no UP current at code {segment[0]}, boost {segment[1]}")
            currents[segment] = current
    try:
        per_code = [currents[(code, 0)] for code in range(8)]
        boost_ratio = min(currents[(7, 1)] / currents[(7, 0)], currents[(3, 1)] / currents[(3, 0)])
    except KeyError as missing:
        raise FitError(f"pump: no run at code and boost {missing}")
    if boost_ratio <= 1.0:
        raise FitError(f"pump: boost ratio {boost_ratio:.2f}")
    points = int(need(compliance, "points", "pump range"))
    vctl = [need(compliance, f"vctl_{k}", "pump range") for k in range(points)]
    up = [need(compliance, f"up_ua_{k}", "pump range") for k in range(points)]
    down = [-need(compliance, f"dn_ua_{k}", "pump range") for k in range(points)]
    middle = points // 2
    up_ok = [v for v, i in zip(vctl, up) if i >= 0.9 * up[middle]]
    down_ok = [v for v, i in zip(vctl, down) if i >= 0.9 * down[middle]]
    if not up_ok or not down_ok:
        raise FitError("pump: no compliance range")
    return {"iup_ua": per_code, "boost_ratio": boost_ratio,
            "vctl_min": min(down_ok), "vctl_max": max(up_ok)}


def fit_pfdcp(late, early, pump):
    """Pump gain a ps of net UP at each code, zero-charge error and reset width, from a
    late and an early ph4 at code 3."""
    late_ps = need(late, "err_ps", "pfdcp late")
    early_ps = need(early, "err_ps", "pfdcp early")
    if not late_ps > 0 > early_ps:
        raise FitError(f"pfdcp: errors {late_ps} and {early_ps} ps are not late and early")
    late_mv = need(late, "step_mv", "pfdcp late")
    early_mv = need(early, "step_mv", "pfdcp early")
    if not late_mv < 0 < early_mv:
        raise FitError(f"pfdcp: vctl steps {late_mv:.3f} and {early_mv:.3f} mV have the wrong signs")
    # Each step is -g (e - e0)
    gain = (early_mv - late_mv) / (late_ps - early_ps)
    offset_ps = late_ps + late_mv / gain
    reset_ps = min(need(late, "up_ps", "pfdcp late"), need(early, "dn_ps", "pfdcp early"))
    reference = pump["iup_ua"][3]
    return {"gain_mv_per_ps": [gain * i / reference for i in pump["iup_ua"]],
            "offset_ps": offset_ps, "reset_ps": reset_ps}


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    den = sum((x - mean_x) ** 2 for x in xs)
    if den <= 0:
        raise FitError("no spread in x to fit a slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / den


def fit_duty(figures):
    """How much earlier a stage's rising crossing comes and how much later its falling one
    comes for each step of its duty code, from the stage's delays at several codes."""
    points = int(need(figures, "points", "duty"))
    if points < 2:
        raise FitError(f"duty: {points} codes measured")
    measured = []
    for k in range(points):
        code = need(figures, f"code_{k}", "duty")
        rise = need(figures, f"rise_ps_{k}", "duty")
        fall = need(figures, f"fall_ps_{k}", "duty")
        if rise <= 0 or fall <= 0:
            raise FitError(f"duty: no output crossing at code {code:.0f}")
        measured.append((code, rise, fall))
    measured.sort()
    codes = [code for code, _, _ in measured]
    if len(set(codes)) != len(codes):
        raise FitError("duty: a code measured twice")
    for (code, rise, fall), (next_code, next_rise, next_fall) in zip(measured, measured[1:]):
        if not next_rise < rise:
            raise FitError(f"duty: rising crossing not earlier at code {next_code:.0f} than at {code:.0f}")
        if not next_fall > fall:
            raise FitError(f"duty: falling crossing not later at code {next_code:.0f} than at {code:.0f}")
    return {"rise_ps": -slope(codes, [rise for _, rise, _ in measured]),
            "fall_ps": slope(codes, [fall for _, _, fall in measured])}


def quadratic_through(points):
    """c0 + c1 x + c2 x^2 through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    if min(abs(x1 - x0), abs(x2 - x1), abs(x2 - x0)) < 1e-3:
        raise FitError("line: x points too close")
    c2 = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    c1 = (y1 - y0) / (x1 - x0) - c2 * (x0 + x1)
    c0 = y0 - c1 * x0 - c2 * x0 * x0
    return c0, c1, c2


def fit_line(figures, measured=ALL_BANDS):
    """Per band stage delay d13 + d2 x + d2c x^2 through the three window points."""
    bands = {}
    for band in measured:
        points = []
        for j in range(3):
            k = 3 * band + j
            delay = need(figures, f"delay_ps_{k}", "line")
            x = need(figures, f"x_{k}", "line")
            if delay <= 0:
                raise FitError(f"line: no delay in band {band} at point {j}")
            points.append((x, delay / 4.0))
        if not points[0][1] < points[1][1] < points[2][1]:
            raise FitError(f"line: delay does not rise with x in band {band}")
        d13, d2, d2c = quadratic_through(points)
        bands[band] = {"d13": d13, "d2": d2, "d2c": d2c}
    return bands


def fit_line_rate(figures, bands):
    """Per band, the settled delay's change from its 400 MHz value at 533 and 600 MHz, at the
    low window end and the middle. The 400 MHz delays are the delay sweep's own at vlo and vmid.
    The rate deck reads the next ph4 edge, so each of its delays is first put back into the
    period where the band's delay curve places it."""
    fitted = {}
    for b, band in (bands.items() if isinstance(bands, dict) else enumerate(bands)):
        points = []
        for j in range(2):
            base = need(figures, f"delay_ps_{3 * b + j}", "line")
            base_x = need(figures, f"x_{3 * b + j}", "line")
            if base <= 0 or not 0 <= base_x <= 1:
                raise FitError(f"line: no 400 MHz delay in band {b} at point {j}")
            delays, xs = [base], [base_x]
            for r, half in enumerate(LINE_RATE_HALF_PS):
                if r == 0:
                    continue
                k = 6 * b + 3 * j + r
                x = need(figures, f"rate_x_{k}", "line")
                if not 0 <= x <= 1:
                    raise FitError(f"line: x of {x} at rate point {k}")
                period = 2 * half
                expected = 4 * (band["d13"] + x * (band["d2"] + x * band["d2c"]))
                edges = []
                for edge in ("rise", "fall"):
                    delay = need(figures, f"rate_{edge}_ps_{k}", "line")
                    if not 0 < delay <= period:
                        raise FitError(f"line: {edge} delay of {delay} ps at rate point {k}")
                    edges.append(delay + period * max(0, round((expected - delay) / period)))
                delays.append(sum(edges) / 2)
                xs.append(x)
            points.append((sum(xs) / len(xs), [delays[1] - delays[0], delays[2] - delays[0]]))
        (x0, shift0), (x1, shift1) = points
        if x1 - x0 < 0.05:
            raise FitError(f"line: rate points of band {b} too close in x")
        fitted[b] = {"x0": x0, "x1": x1, "shift0": shift0, "shift1": shift1}
    return fitted


def crossings(times, values, level, rising=True):
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1]))
    return found


def settle_time(times, values, tolerance, window):
    """Time after which the average over window stays within tolerance of its last value;
    None when it never settles before the last window."""
    averaged = []
    start = 0
    total = 0.0
    for k in range(len(times)):
        total += values[k]
        while times[k] - times[start] > window:
            total -= values[start]
            start += 1
        averaged.append(total / (k - start + 1))
    final = averaged[-1]
    last_bad = None
    for k in range(len(times)):
        if abs(averaged[k] - final) > tolerance * abs(final):
            last_bad = k
    if last_bad is None:
        return times[0]
    if times[last_bad] > times[-1] - window:
        return None
    return times[last_bad + 1]


def phase_settle_ns(time_s, line_in, ph4, enable_s, period_s, window_s=PHASE_WINDOW_PS * 1e-12):
    """Time from the enable edge after which the line's rising and falling delays to ph4 stay
    within window_s of their last values; the complement phases are the falling edges."""
    delays = []
    for rising in (True, False):
        starts = [t for t in crossings(time_s, line_in, 0.0, rising) if t > enable_s]
        ends = crossings(time_s, ph4, 0.0, rising)
        found = []
        for start in starts:
            after = [t for t in ends if t > start]
            if after and after[0] - start < period_s:
                found.append((start, after[0] - start))
        if len(found) < 8:
            raise FitError("wake: the line gave too few ph4 edges")
        delays.append(found)
    settled_s = enable_s
    for found in delays:
        final = found[-1][1]
        for k, (start, delay) in enumerate(found):
            if abs(delay - final) > window_s:
                if k + 1 >= len(found) - 4:
                    raise FitError("wake: the line's delay not settled by the end of the run")
                settled_s = max(settled_s, found[k + 1][0])
    return (settled_s - enable_s) * 1e9


def fit_wake(waveform, follower, lsb_v, period_s, enable_s, follower_enable_s):
    """Bias, follower, receiver and divider wake times in ns from the enable edge."""
    time_s, enable, itail, ifast, islow, ref, clk, line_in, ph4 = waveform
    vdd = max(ref)
    window = 4 * period_s
    bias = []
    for name, current in (("tail", itail), ("fast", ifast), ("slow", islow)):
        t = settle_time(time_s, current, SETTLE_TOLERANCE, window)
        if t is None:
            raise FitError(f"wake: {name} current not settled by the end of the run")
        bias.append(t - enable_s)
    bias_ns = max(bias) * 1e9

    follower_time_s, _, vctl, dac = follower
    final = vctl[-1]
    if abs(final - dac[-1]) > 5 * lsb_v:
        raise FitError(f"wake: follower ends {1e3 * (final - dac[-1]):.1f} mV from its tap")
    last_bad = None
    for k, v in enumerate(vctl):
        if abs(v - final) > lsb_v:
            last_bad = k
    if last_bad is None or last_bad + 1 >= len(follower_time_s):
        raise FitError("wake: vctl never left its settled value or never settled")
    follower_s = follower_time_s[last_bad + 1] - follower_enable_s

    # First-order fit of the follower's rise from the rail: tau from 10% to 90%, and the
    # start where that exponential would leave the rail
    start_v = vctl[0]
    ten = crossings(follower_time_s, vctl, start_v + 0.1 * (final - start_v), final > start_v)
    ninety = crossings(follower_time_s, vctl, start_v + 0.9 * (final - start_v), final > start_v)
    if not ten or not ninety or ninety[0] <= ten[0]:
        raise FitError("wake: follower rise not found")
    tau_s = (ninety[0] - ten[0]) / math.log(9.0)
    follower_start_s = max(ten[0] - tau_s * math.log(1.0 / 0.9) - follower_enable_s, 0.0)

    rises = [t for t in crossings(time_s, ref, vdd / 2, True) if t > enable_s]
    falls = [t for t in crossings(time_s, ref, vdd / 2, False) if t > enable_s]
    highs = []
    for rise in rises:
        after = [f for f in falls if f > rise]
        if after and after[0] - rise < period_s:
            highs.append((rise, after[0] - rise))
    if len(highs) < 8:
        raise FitError("wake: receiver gave too few edges")
    final_high = highs[-1][1]
    settle_s = highs[0][0] - enable_s
    for rise, high in highs:
        if abs(high - final_high) > 5e-12:
            settle_s = rise + period_s - enable_s
    if settle_s > time_s[-1] - enable_s - 8 * period_s:
        raise FitError("wake: receiver duty not settled by the end of the run")
    duty = [((rise - enable_s) * 1e9, (high - final_high) * 1e12) for rise, high in highs]

    clock_rises = [t for t in crossings(time_s, clk, vdd / 2, True) if t > enable_s]
    if len(clock_rises) < 3:
        raise FitError("wake: divider did not start")
    spacing = clock_rises[-1] - clock_rises[-2]
    if abs(spacing - 4 * period_s) > 0.1 * period_s:
        raise FitError(f"wake: divider period {spacing * 1e9:.3f} ns")
    phase_ns = phase_settle_ns(time_s, line_in, ph4, enable_s, period_s)
    return {"bias_wake_ns": bias_ns, "phase_wake_ns": phase_ns,
            "dac_tau_ns": tau_s * 1e9, "dac_start_ns": follower_start_s * 1e9,
            "dac_settle_ns": follower_s * 1e9,
            "rx_wake_ns": duty[0][0], "rx_settle_ns": settle_s * 1e9, "rx_duty": duty,
            "div_start_ns": (clock_rises[0] - enable_s) * 1e9}


def fit_corner(workdir, band=None):
    """Runs the fitting decks in workdir and writes the parameter file. With band, the line
    decks measure that band alone."""
    workdir = Path(workdir)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if band is None:
        decks, measured = {name: None for name in DECKS}, ALL_BANDS
    else:
        if band not in ALL_BANDS:
            raise FitError(f"no band {band}")
        decks = {name: (band, band + 1) if name in ("line_low", "line_rate_low") else None
                 for name in DECKS if name not in ("line_high", "line_rate_high")}
        measured = (band,)
    figures = {name: run_deck(name, workdir, header, netlist, bands) for name, bands in decks.items()}
    fit = fit_from_figures(figures, measured)
    fit["deck_cpu_s"] = {name: figures[name]["cpu_s"] for name in decks}
    path = workdir / "model_params.txt"
    path.write_text(parameter_text(fit))
    return str(path), fit


def fit_from_figures(figures, measured=ALL_BANDS):
    bias = fit_bias(figures["bias"])
    dac = fit_dac(figures["bias"])
    pump = fit_pump(figures, figures["pump_range"])
    pfd = fit_pfdcp(figures["pfdcp_late"], figures["pfdcp_early"], pump)
    line = fit_line({**figures["line_low"], **figures.get("line_high", {})}, measured)
    rate = fit_line_rate({**figures["line_low"], **figures.get("line_high", {}),
                          **figures["line_rate_low"], **figures.get("line_rate_high", {})}, line)
    for band in line:
        line[band]["rate"] = rate[band]
    wake = fit_wake(figures["wake"]["waveform"], figures["follower"]["waveform"],
                    dac["lsb_mv"] * 1e-3,
                    need(figures["wake"], "period_ns", "wake") * 1e-9,
                    need(figures["wake"], "enable_ns", "wake") * 1e-9,
                    need(figures["follower"], "enable_ns", "follower") * 1e-9)
    duty = fit_duty(figures["duty"])
    return {"bias": bias, "dac": dac, "pump": pump, "pfd": pfd, "line": line, "wake": wake, "duty": duty}


def parameter_text(fit):
    lines = ["# Fitted by the model bench at this corner"]
    add = lambda name, value: lines.append(f"{name} {value:.6g}")
    wake = fit["wake"]
    add("rx_wake_ns", wake["rx_wake_ns"])
    add("rx_points", len(wake["rx_duty"]))
    for k, (when, error) in enumerate(wake["rx_duty"]):
        add(f"rx_time_ns_{k}", when)
        add(f"rx_duty_ps_{k}", error)
    add("div_start_ns", wake["div_start_ns"])
    # The line and pump work once the tails and the line's delays have both settled
    add("bias_wake_ns", max(wake["bias_wake_ns"], wake["phase_wake_ns"]))
    bias = fit["bias"]
    add("bias_points", len(bias["vctl"]))
    for k, (v, x) in enumerate(zip(bias["vctl"], bias["x"])):
        add(f"bias_vctl_{k}", v)
        add(f"bias_x_{k}", x)
    for b, band in fit["line"].items():
        add(f"line_d13_ps_{b}", band["d13"])
        add(f"line_d2_ps_{b}", band["d2"])
        add(f"line_d2c_ps_{b}", band["d2c"])
        rate = band["rate"]
        add(f"line_rate_x0_{b}", rate["x0"])
        add(f"line_rate_x1_{b}", rate["x1"])
        add(f"line_rate_s0_533_ps_{b}", rate["shift0"][0])
        add(f"line_rate_s0_600_ps_{b}", rate["shift0"][1])
        add(f"line_rate_s1_533_ps_{b}", rate["shift1"][0])
        add(f"line_rate_s1_600_ps_{b}", rate["shift1"][1])
    # The falling crossing is taken to move by as much the other way
    add("line_duty_ps", fit["duty"]["rise_ps"])
    pfd = fit["pfd"]
    add("pfd_offset_ps", pfd["offset_ps"])
    add("pfd_reset_ps", pfd["reset_ps"])
    for code, gain in enumerate(pfd["gain_mv_per_ps"]):
        add(f"cp_gain_mv_per_ps_{code}", gain)
    pump = fit["pump"]
    add("cp_boost_ratio", pump["boost_ratio"])
    add("cp_vctl_min", pump["vctl_min"])
    add("cp_vctl_max", pump["vctl_max"])
    add("standby_vctl_v", STANDBY_VCTL_V)
    dac = fit["dac"]
    add("dac_tap0_v", dac["tap0_v"])
    add("dac_lsb_mv", dac["lsb_mv"])
    add("dac_follower_offset_mv", dac["follower_offset_mv"])
    add("dac_tau_ns", wake["dac_tau_ns"])
    add("dac_start_ns", wake["dac_start_ns"])
    add("comp_offset_mv", COMP_SYSTEMATIC_MV)
    return "\n".join(lines) + "\n"


# LOOP FIGURES

def line_delay_ps(fit, band, vctl):
    x = interpolate(fit["bias"]["vctl"], fit["bias"]["x"], vctl)
    coefficients = fit["line"][band]
    return 4.0 * (coefficients["d13"] + x * (coefficients["d2"] + x * coefficients["d2c"]))


def delay_slope_ps_per_mv(fit, band, vctl):
    span = 0.01
    return (line_delay_ps(fit, band, vctl + span) - line_delay_ps(fit, band, vctl - span)) / (2e3 * span)


def wake_shift_ps(fit, band, vctl):
    """Worst wake start: drift plus comparator and follower offsets and one LSB on vctl."""
    dac = fit["dac"]
    offset_mv = COMP_OFFSET_MV + max(FOLLOWER_LIMIT_MV, dac["follower_worst_mv"]) + dac["lsb_mv"]
    return DRIFT_PS + offset_mv * delay_slope_ps_per_mv(fit, band, vctl)


def wake_margin_ps(fit, band, shift_ps, rate_mhz=600.0):
    """How much faster than half a period less the wake's shift the band locked at the rate
    can make the line, at vlo with the rate's settled shift. The late wake starts from the held
    code with the line slower by the shift, so a negative margin leaves it no code to preset."""
    rates = {533.0: 0, 600.0: 1}
    if rate_mhz not in rates:
        raise FitError(f"wake margin: no rate shift at {rate_mhz:.0f} MHz")
    try:
        line = fit["line"][band]
        rate_shift = line["rate"]["shift0"][rates[rate_mhz]]
    except (KeyError, IndexError, TypeError):
        raise FitError(f"wake margin: no fit of band {band} with its rate shifts") from None
    shortest = line_delay_ps(fit, band, fit["bias"]["vlo"]) + rate_shift
    return 1e6 / (2.0 * rate_mhz) - shift_ps - shortest


def first_wake(corner):
    """Sign of the first wake at a corner; a missing or unknown corner has no order."""
    if not corner:
        raise FitError("SIGNOFF_CORNER is not set, so the wake order is unknown")
    if corner not in FIRST_WAKE:
        raise FitError(f"no wake order for corner {corner}")
    return FIRST_WAKE[corner]


def fit_gain(errors):
    """Per-cycle gain a of e[n+1] - e_end = (1 - a)(e[n] - e_end), from the stretch of a step
    response between 90% and 10% of its first deviation."""
    if len(errors) < 16:
        raise FitError("step response too short")
    tail = errors[-max(4, len(errors) // 5):]
    final = sum(tail) / len(tail)
    first = errors[0] - final
    if abs(first) < 20.0:
        raise FitError(f"step of {first:.1f} ps too small to fit")
    if max(tail) - min(tail) > 0.05 * abs(first):
        raise FitError("step response not settled")
    points = []
    for n, e in enumerate(errors):
        ratio = (e - final) / first
        if 0.1 <= ratio <= 0.9:
            points.append((n, math.log(ratio)))
        elif ratio < 0.1 and points:
            break
    if len(points) < 3:
        raise FitError("too few points in the step response to fit a gain")
    mean_n = sum(n for n, _ in points) / len(points)
    mean_l = sum(l for _, l in points) / len(points)
    num = sum((n - mean_n) * (l - mean_l) for n, l in points)
    den = sum((n - mean_n) ** 2 for n, _ in points)
    decay = math.exp(num / den)
    if not 0.0 < decay < 1.0:
        raise FitError(f"step response does not decay ({decay:.3f} a cycle)")
    return 1.0 - decay


def bandwidth_mhz(gain, fref_mhz):
    """-3 dB frequency of the phase transfer a z^-1 / (1 - (1 - a) z^-1)."""
    if not 0.0 < gain < 1.0:
        raise FitError(f"per-cycle gain {gain} outside 0 to 1")
    pole = 1.0 - gain
    cosine = (1.0 + pole * pole - 2.0 * gain * gain) / (2.0 * pole)
    if cosine < -1.0:
        return fref_mhz / 2.0
    return math.acos(min(cosine, 1.0)) * fref_mhz / (2.0 * math.pi)


def settle_cycles(samples, target, window):
    """Cycle of the first sample after which every sample stays within window of target."""
    if not samples:
        raise FitError("no phase samples")
    last_bad = None
    for k, (cycle, error) in enumerate(samples):
        if abs(error - target) > window:
            last_bad = k
    if last_bad is None:
        return samples[0][0]
    if last_bad == len(samples) - 1:
        raise FitError(f"phase error never settled within {window} ps of {target:.1f} ps")
    return samples[last_bad + 1][0]


def worst(values):
    """Largest of named values, with its name; an empty set cannot give a worst."""
    if not values:
        raise FitError("nothing to take the worst of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ICARUS

def compile_bench(workdir):
    files = [str(ROOT / line.strip()) for line in MODEL_LIST.read_text().splitlines() if line.strip()]
    rtl = sorted(str(path) for path in RTL_DIR.glob("*.sv"))
    if not rtl:
        raise FitError("no RTL in rtl/")
    binary = Path(workdir) / "model_tb.vvp"
    # The clock gates are kit cells. Icarus cannot take their timing checks, so specify is off.
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    libraries = ["-l", str(cells / "sg13g2_stdcell.v"), "-l", str(cells / "sg13g2_udp.v")]
    result = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(binary)] + libraries
                            + files + rtl + [str(BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError("iverilog failed: " + result.stderr.strip()[-400:])
    return binary


def run_bench(workdir, binary, params_path, tag, arguments):
    trace = Path(workdir) / f"trace_{tag}.txt"
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+trace={trace}"] + arguments
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"icarus_{tag}.log").write_text(log)
    return parse_bench(log, result.returncode, tag), read_trace(trace)


CHECK_LINE = re.compile(r"^check (\S+) (PASS|FAIL)\b")
RESULT_LINE = re.compile(r"^result (\w+) (\S+)$")
COUNT_LINE = re.compile(r"^(checks|failures) = (\d+)$")


def parse_bench(log, returncode, tag):
    if returncode != 0:
        raise FitError(f"Icarus run {tag} exited with {returncode}")
    failed, passed, results, counts = [], [], {}, {}
    for line in log.splitlines():
        line = line.strip()
        if re.search(r"fatal|error", line, re.IGNORECASE):
            raise FitError(f"Icarus run {tag}: {line}")
        match = CHECK_LINE.match(line)
        if match:
            (failed if match.group(2) == "FAIL" else passed).append(match.group(1))
            continue
        match = RESULT_LINE.match(line)
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"Icarus run {tag}: garbled {line}")
            continue
        match = COUNT_LINE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if counts.get("checks") != len(failed) + len(passed) or counts.get("failures") != len(failed):
        raise FitError(f"Icarus run {tag}: summary missing or inconsistent")
    if not passed and not failed:
        raise FitError(f"Icarus run {tag}: no checks ran")
    return {"failed": failed, "checks": len(failed) + len(passed), "results": results}


def read_trace(path):
    """Samples (cycle, error) and held phases by segment."""
    if not Path(path).exists():
        raise FitError(f"{path} was not written")
    samples, held = {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "sample" and len(words) == 5:
                samples.setdefault(words[1], []).append((int(words[2]), float(words[3]), int(words[4])))
            elif words[0] == "held" and len(words) == 3:
                held[words[1]] = float(words[2])
            elif words[0] == "segment" and len(words) == 2:
                samples.setdefault(words[1], [])
            else:
                raise ValueError
        except ValueError:
            raise FitError(f"garbled trace line: {line[:60]}")
    return {"samples": samples, "held": held}


def model_step_response(workdir, params_path, fref_mhz, band, dac_code, cycles,
                        step_mhz=None, cycles_before_step=0, judged=True):
    """Phase error of each reference cycle from the PFD's release, with band and DAC code
    preloaded through the register port and boost disabled. With step_mhz, the clock moves to
    that rate cycles_before_step cycles after the release, and the response starts there.
    With judged false the run's own checks (band kept, no boost) do not stop it."""
    binary = compile_bench(workdir)
    tag = f"step_{fref_mhz:.0f}_{band}_{dac_code}"
    arguments = ["+mode=step", f"+fref={fref_mhz}", f"+band={band}", f"+code={dac_code}", f"+cycles={cycles}"]
    if step_mhz is not None:
        if cycles_before_step < 1:
            raise FitError("a rate step needs at least one cycle after the release")
        tag += f"_to_{step_mhz:.0f}"
        arguments += [f"+step_mhz={step_mhz}", f"+lead_cycles={cycles_before_step}"]
    report, trace = run_bench(workdir, binary, params_path, tag, arguments)
    if judged and report["failed"]:
        raise FitError(f"step run failed: {', '.join(report['failed'])}")
    samples = trace["samples"].get("step", [])
    errors = [error for _, error, _ in samples]
    if len(errors) < cycles - 2:
        raise FitError(f"step run gave {len(errors)} samples for {cycles} cycles")
    return errors[:cycles]


# MODEL MODE

def model_figures(workdir, params_path, fit, first):
    binary = compile_bench(workdir)
    figures = {}
    failures = 0
    gains, bandwidths, relocks = {}, {}, {}
    for rate in RATES_MHZ:
        tag = f"{rate:.0f}"
        # The shift needs the locked band and vctl, so a first run finds them
        probe, _ = run_bench(workdir, binary, params_path, f"probe_{tag}",
                             ["+mode=cold", f"+fref={rate}", "+shift=0", f"+first={first}"])
        results = probe["results"]
        if "band" not in results:
            raise FitError(f"cold start at {rate:.0f} MHz did not lock")
        band = int(results["band"])
        vctl = results["vctl_v"]
        shift = wake_shift_ps(fit, band, vctl)
        report, trace = run_bench(workdir, binary, params_path, f"cold_{tag}",
                                  ["+mode=cold", f"+fref={rate}", f"+shift={shift:.3f}", f"+first={first}"])
        failures += len(report["failed"])
        for name in report["failed"]:
            print(f"model: failed check {name}", file=sys.stderr)
        results = report["results"]
        cold = [(c, e) for c, e, _ in trace["samples"].get("cold", [])]
        lock = settle_cycles(cold, cold[-1][1] if cold else 0.0, LOCK_WINDOW_PS)
        figures[f"cold_start_cycles_{tag}"] = results["cold_start_cycles"]
        figures[f"lock_cycles_{tag}"] = lock
        figures[f"band_{tag}"] = band
        figures[f"dac_code_{tag}"] = results["dac_code"]
        figures[f"icp_{tag}"] = results["icp"]
        figures[f"wake_shift_ps_{tag}"] = shift
        if rate == WAKE_MARGIN_RATE_MHZ:
            figures["wake_margin_ps"] = wake_margin_ps(fit, band, shift, rate)
        for sign in ("late", "early"):
            segment = f"wake_{sign}"
            if segment not in trace["held"]:
                raise FitError(f"wake {sign} at {rate:.0f} MHz did not run")
            wake = [(c, e) for c, e, _ in trace["samples"].get(segment, [])]
            relocks[f"{tag}_{sign}"] = settle_cycles(wake, trace["held"][segment], RELOCK_WINDOW_PS)

        # Phase step from a code that puts ph4 early by about STEP_START_PS
        step_code = int(results["dac_code"]) - round(
            STEP_START_PS / (delay_slope_ps_per_mv(fit, band, vctl) * fit["dac"]["lsb_mv"]))
        step_code = max(step_code, 0)
        errors = model_step_response(workdir, params_path, rate, band, step_code, STEP_CYCLES)
        gains[tag] = fit_gain(errors)
        bandwidths[tag] = bandwidth_mhz(gains[tag], rate)
        figures[f"gain_{tag}"] = gains[tag]
        figures[f"bandwidth_mhz_{tag}"] = bandwidths[tag]

    report, _ = run_bench(workdir, binary, params_path, "calfail",
                          ["+mode=calfail", f"+fref={CAL_FAIL_RATE_MHZ}", f"+scale={CAL_FAIL_SCALE}"])
    failures += len(report["failed"])
    for name in report["failed"]:
        print(f"model: failed check {name}", file=sys.stderr)

    figures["bandwidth_min_mhz"] = min(bandwidths.values())
    figures["bandwidth_max_mhz"] = max(bandwidths.values())
    worst_name, figures["relock_cycles"] = worst(relocks)
    for name, value in relocks.items():
        figures[f"relock_cycles_{name}"] = value
    figures["logic_failures"] = failures
    return figures


def print_fit(fit):
    wake = fit["wake"]
    for name in ("bias_wake_ns", "phase_wake_ns", "dac_settle_ns", "dac_start_ns", "dac_tau_ns", "rx_wake_ns",
                 "rx_settle_ns", "div_start_ns"):
        print(f"{name} = {wake[name]:.3f}")
    print(f"pfd_offset_ps = {fit['pfd']['offset_ps']:.2f}")
    print(f"pfd_reset_ps = {fit['pfd']['reset_ps']:.1f}")
    print(f"boost_ratio = {fit['pump']['boost_ratio']:.3f}")
    print(f"dac_lsb_mv = {fit['dac']['lsb_mv']:.3f}")
    print(f"follower_offset_mv = {fit['dac']['follower_offset_mv']:.2f}")
    print(f"duty_rise_ps = {fit['duty']['rise_ps']:.4f}")
    print(f"duty_fall_ps = {fit['duty']['fall_ps']:.4f}")
    for name, seconds in fit.get("deck_cpu_s", {}).items():
        print(f"{name}_deck_cpu_s = {seconds:.1f}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] != "model":
        print("usage: model_bench.py model", file=sys.stderr)
        return 2
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not Path(workdir).is_dir():
        print("model: SIGNOFF_DIR is not set to a folder", file=sys.stderr)
        return 1
    try:
        first = first_wake(os.environ.get("SIGNOFF_CORNER"))
        params_path, fit = fit_corner(workdir)
        figures = model_figures(workdir, params_path, fit, first)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_fit(fit)
    for name, value in figures.items():
        if isinstance(value, float) and not value.is_integer():
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {int(value)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
