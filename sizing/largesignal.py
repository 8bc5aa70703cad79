"""Compression, device stress and switching time of the switch from ngspice transients of the kit models."""
import argparse
import copy
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from sizing import junctions, kit, switch
from sizing import sizes as size_file

SIZES = os.path.join(kit.ROOT, "designs", "spst.sizes")
RUNS = os.path.join(kit.ROOT, "build", "sizing", "largesignal")
PORT_OHM = 50.0
POINTS_PER_PERIOD = 40
TREND_DEGREE = 2
STEP_LADDER = (80, 120, 160)  # largest internal steps a period, tried in turn
SETTLE_V = 0.010
WINDOW_NS = 25.0
STRESS_WINDOW_NS = 100.0
RESTARTS = 4
RESTART_WINDOWS = 3
FIRST_WINDOWS = 2
MAX_WINDOWS = 16
POWERS_DBM = (0.0, 12.0, 16.0, 19.0, 21.0, 23.0, 25.0, 27.0)
RATING_V = 3.3        # HV-iNMOS, SG13G2 Process Specification Rev. 1.2, section 2.6
FORWARD_LIMIT_V = 0.3
THRESHOLD_DRAIN_V = 0.05
DIVIDER_KOHM = 1040.0
DIVIDER_LIMIT_UA = 5.0  # project row divider_current, pass state without RF
LOWER_CORNERS = ("ss_cold", "ff_hot")
RATIOS = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65)
WORKERS = 2
DRAINS = {1: "a", 2: "c", 3: "b"}
STATES = {"pass": ("0", "{vdd}"), "block": ("{vdd}", "0")}
SWITCH_PROBES = ("v(p1)", "v(p2)", "v(a)", "v(c)", "v(b)", "v(g1)", "v(g2)", "v(g3)",
                 "v(s1)", "v(s2)", "v(s3)", "v(pw1)", "v(pw2)", "v(pw3)", "i(vctlb)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class LargeSignalError(Exception):
    pass


class NotSettled(LargeSignalError):
    pass


# WAVEFORMS

@dataclass
class Waves:
    time: np.ndarray
    values: dict

    def __getitem__(self, name):
        try:
            return self.values[name.lower()]
        except KeyError:
            raise LargeSignalError(f"no vector '{name}' in the run") from None


def read_waves(path, names, stop=None):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as problem:
        raise LargeSignalError(f"{path}: {problem.strerror}") from problem
    if not lines:
        raise LargeSignalError(f"{path}: empty")
    expected = ["time"] + [name.lower() for name in names]
    header = [word.lower() for word in lines[0].split()]
    if header != expected:
        raise LargeSignalError(f"{path}: header '{lines[0].strip()}', expected '{' '.join(expected)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(expected) or not all(NUMBER.match(word) for word in words):
            raise LargeSignalError(f"{path}:{number}: unreadable line '{line.strip()}'")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise LargeSignalError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LargeSignalError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LargeSignalError(f"{path}: time does not increase")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise LargeSignalError(f"{path}: ends at {data[-1, 0]:.6g} s, before {stop:.6g} s")
    return Waves(data[:, 0], {name: data[:, column] for column, name in enumerate(expected[1:], 1)})


# MEASUREMENTS

def checked(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise LargeSignalError(f"time and values must be equal 1-D arrays of two or more points, "
                               f"got {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise LargeSignalError("a sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise LargeSignalError("time does not increase")
    return times, values


def span(times, values, start, stop):
    """Samples from start to stop, both ends interpolated in."""
    times, values = checked(times, values)
    if not stop > start:
        raise LargeSignalError(f"window {start:.6g} to {stop:.6g} s is empty")
    slack = 1e-6 * (times[-1] - times[0])
    if start < times[0] - slack or stop > times[-1] + slack:
        raise LargeSignalError(f"window {start:.6g} to {stop:.6g} s lies outside the run "
                               f"({times[0]:.6g} to {times[-1]:.6g} s)")
    start, stop = max(start, times[0]), min(stop, times[-1])
    inside = (times > start) & (times < stop)
    ends = np.interp([start, stop], times, values)
    return (np.concatenate(([start], times[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def whole_periods(frequency, start, stop):
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise LargeSignalError(f"{start:.6g} to {stop:.6g} s holds no whole period at {frequency:.6g} Hz")
    return start + periods / frequency


def fundamental(times, values, frequency, start, stop):
    """Amplitude at frequency over the whole periods that fit from start to stop."""
    end = whole_periods(frequency, start, stop)
    t, y = span(times, values, start, end)
    rotated = y * np.exp(-2j * math.pi * frequency * t)
    return float(abs(2 * np.trapezoid(rotated, t) / (end - start)))


def window_mean(times, values, start, stop):
    t, y = span(times, values, start, stop)
    return float(np.trapezoid(y, t) / (stop - start))


def extreme(times, values, start, stop, sense):
    """Greatest (sense 1) or least (sense -1) value, with a parabola through the
    extreme sample and its neighbours, because at 40 samples a period a sine
    peak can fall between samples and read up to 0.3 % of its swing short."""
    t, y = span(times, values, start, stop)
    index = int(np.argmax(sense * y))
    best = float(y[index])
    if 0 < index < len(y) - 1:
        (t0, t1, t2), (y0, y1, y2) = t[index - 1:index + 2], y[index - 1:index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        if denominator != 0:
            a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
            b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
            if sense * a < 0:
                vertex = -b / (2 * a)
                if t0 < vertex < t2:
                    c = y1 - a * t1 * t1 - b * t1
                    best = sense * max(sense * best, sense * float(a * vertex * vertex + b * vertex + c))
    return best


def window_peak(times, values, start, stop):
    return extreme(times, values, start, stop, 1.0)


def window_least(times, values, start, stop):
    return extreme(times, values, start, stop, -1.0)


def uniform(times, values, frequency, points):
    times, values = checked(times, values)
    step = 1.0 / (frequency * points)
    count = int(math.floor((times[-1] - times[0]) / step + 1e-6)) + 1
    if count <= points:
        raise LargeSignalError(f"run of {times[-1] - times[0]:.6g} s is shorter than one period")
    grid = times[0] + step * np.arange(count)
    return grid, np.interp(grid, times, values)


def sliding_sums(values, kernel):
    """Sum of values times kernel over every window of len(kernel) samples."""
    return np.convolve(values, np.asarray(kernel)[::-1], mode="valid")


def envelope(times, values, frequency, points=POINTS_PER_PERIOD, degree=TREND_DEGREE):
    """Amplitude at frequency over a sliding window of one period, at the window centres.

    A port step leaks into a plain one-period DFT (a ramp of slope s adds s T / pi),
    so each window fits the carrier together with a polynomial of the given degree.
    """
    grid, samples = uniform(times, values, frequency, points)
    offsets = np.arange(points) - 0.5 * (points - 1)
    carrier = np.exp(1j * 2 * math.pi * offsets / points)
    powers = np.array([offsets ** order for order in range(degree + 1)])
    moments = powers @ carrier
    normal = powers @ powers.T - (2.0 / points) * np.real(np.outer(moments, moments.conj()))
    local = sliding_sums(samples, carrier.conj())
    trend = np.array([sliding_sums(samples, row) for row in powers])
    coefficients = np.linalg.solve(normal, trend - (2.0 / points) * np.real(np.outer(moments, local)))
    amplitude = (2.0 / points) * np.abs(local - moments.conj() @ coefficients)
    centres = grid[:len(local)] + 0.5 * (points - 1) / (frequency * points)
    return centres, amplitude


def sliding_mean(times, values, frequency, points=POINTS_PER_PERIOD):
    """Mean over a sliding window of one period, at the window centres."""
    grid, samples = uniform(times, values, frequency, points)
    mean = sliding_sums(samples, np.full(points, 1.0 / points))
    return grid[:len(mean)] + 0.5 * (points - 1) / (frequency * points), mean


def crossing(times, values, level, after, rising):
    """First time from after on at which values pass level upwards (rising) or downwards."""
    times, values = checked(times, values)
    sense = 1.0 if rising else -1.0
    beyond = sense * (values - level) >= 0
    passes = np.nonzero(beyond[1:] & ~beyond[:-1])[0] + 1
    for index in passes:
        t0, t1, y0, y1 = times[index - 1], times[index], values[index - 1], values[index]
        found = float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))
        if found >= after:
            return found
    direction = "rise" if rising else "fall"
    raise LargeSignalError(f"never {direction}s through {level:.6g} after {after:.6g} s")


def change_time(times, values, initial, final, after, fraction=0.9):
    """Time from after until values have made the given fraction of the change from initial to final."""
    if initial == final:
        raise LargeSignalError(f"initial and final levels are both {initial:.6g}")
    level = initial + fraction * (final - initial)
    return crossing(times, values, level, after, rising=final > initial) - after


def settled_window(means, tolerance=SETTLE_V):
    """Index of the first window whose mean is within tolerance of the window
    before and of every later window of the run, or None."""
    for index in range(1, len(means)):
        if all(abs(mean - means[index]) <= tolerance for mean in [means[index - 1]] + list(means[index + 1:])):
            return index
    return None


def input_p1db(powers_dbm, compressions_db, target_db=1.0):
    """Input power at the target compression, interpolated between the points around it, or None."""
    if len(powers_dbm) != len(compressions_db) or len(powers_dbm) < 2:
        raise LargeSignalError("need two or more power points with one compression each")
    if not all(math.isfinite(value) for value in list(powers_dbm) + list(compressions_db)):
        raise LargeSignalError("a power or compression is not a number")
    pairs = sorted(zip(powers_dbm, compressions_db))
    if any(pairs[index][0] == pairs[index + 1][0] for index in range(len(pairs) - 1)):
        raise LargeSignalError("a power is given twice")
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if below < target_db <= above:
            return low + (target_db - below) * (high - low) / (above - below)
    if pairs[0][1] >= target_db:
        raise LargeSignalError(f"already {pairs[0][1]:.3g} dB compressed at the lowest power")
    return None


def available_amplitude(power_dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return 2.0 * math.sqrt(2.0 * PORT_OHM * 1e-3 * 10 ** (power_dbm / 10))


def carrier_dbm(amplitude):
    power = amplitude ** 2 / (2 * PORT_OHM)
    if power <= 0:
        raise LargeSignalError("no output at the carrier")
    return 10 * math.log10(power / 1e-3)


# DEVICE STRESS

@dataclass
class Stress:
    corner: str
    state: str
    power_dbm: float
    peaks: dict                       # device -> {"vgd", "vds", "vgs"}, largest magnitude
    largest_v: float
    largest_at: str
    line_v: float
    lowest_drain_v: float = None      # pass state only, from here on
    off_vgd_v: float = None
    off_vgs_v: float = None
    threshold_v: float = None
    conduction_margin_v: float = None
    forward_v: float = None
    supply_ua: float = None           # drawn from ctl_b
    windows: int = 0
    seconds: float = 0.0


def device_stress(waves, start, stop, state, threshold_v=None, corner="", power=float("nan")):
    """Peak terminal voltages of the three shunt devices over one window."""
    if state not in STATES:
        raise LargeSignalError(f"unknown state '{state}'")
    t = waves.time

    def node(name):
        return waves[f"v({name})"]

    peaks = {}
    largest, largest_at = -1.0, ""
    for index, drain in DRAINS.items():
        gate, source = node(f"g{index}"), node(f"s{index}")
        differences = {"vgd": gate - node(drain), "vds": node(drain) - source, "vgs": gate - source}
        peaks[index] = {}
        for name, difference in differences.items():
            value = max(window_peak(t, difference, start, stop), -window_least(t, difference, start, stop))
            peaks[index][name] = value
            if value > largest:
                largest, largest_at = value, f"M{index} {name}"
    result = Stress(corner, state, power, peaks, largest, largest_at, window_mean(t, node("c"), start, stop))
    if state == "pass":
        if threshold_v is None:
            raise LargeSignalError("the pass state needs the device threshold")
        drains = [node(drain) for drain in DRAINS.values()]
        result.lowest_drain_v = min(window_least(t, drain, start, stop) for drain in drains)
        result.off_vgd_v = max(window_peak(t, node(f"g{index}") - node(drain), start, stop)
                               for index, drain in DRAINS.items())
        result.off_vgs_v = max(window_peak(t, node(f"g{index}") - node(f"s{index}"), start, stop)
                               for index in DRAINS)
        result.threshold_v = threshold_v
        result.conduction_margin_v = threshold_v - max(result.off_vgd_v, result.off_vgs_v)
        result.forward_v = max(window_peak(t, node(f"pw{index}") - node(drain), start, stop)
                               for index, drain in DRAINS.items())
    return result


def stress_failures(result, rating_v=RATING_V, forward_limit_v=FORWARD_LIMIT_V, lower=True):
    """Reasons this result breaks a limit, empty when it meets them all."""
    reasons = []
    if result.largest_v > rating_v:
        reasons.append(f"{result.largest_at} {result.largest_v:.3f} V above {rating_v:g} V")
    if lower and result.state == "pass":
        if result.conduction_margin_v <= 0:
            reasons.append(f"off device conducts ({-result.conduction_margin_v:.3f} V past threshold)")
        if result.forward_v > forward_limit_v:
            reasons.append(f"drain junction forward biased by {result.forward_v:.3f} V")
    return reasons


# RUNS

@dataclass
class Bench:
    title: str
    body: str                         # everything but the carrier, its 50 ohm and the port 2 load
    line: str = "v(c)"
    probes: tuple = SWITCH_PROBES
    supply: str = "i(vctlb)"
    method: str = "gear"


@dataclass
class Settled:
    waves: Waves
    start: float
    stop: float
    windows: int
    means: list
    runs: int
    seconds: float


def carrier_deck(bench, frequency, power, stop, data, steps=STEP_LADDER[0]):
    step = 1.0 / (frequency * POINTS_PER_PERIOD)
    largest_step = 1.0 / (frequency * steps)
    probes = list(bench.probes)
    if bench.line not in probes:
        probes.append(bench.line)
    lines = [bench.title, bench.body.rstrip(),
             "* CARRIER",
             f"Vcarrier carrier 0 dc 0 sin(0 {available_amplitude(power):.9g} {frequency:.9g})",
             f"Rsource carrier p1 {PORT_OHM:g}",
             f"Rload p2 0 {PORT_OHM:g}",
             f".options method={bench.method}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {step:.9g} {stop:.9g} 0 {largest_step:.9g}",
             "linearize",
             f"wrdata {data} {' '.join(probes)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", probes


def stalled(log):
    try:
        with open(log, encoding="utf-8") as handle:
            return "timestep too small" in handle.read().lower()
    except OSError:
        return False


def carrier_run(bench, folder, name, frequency, power, stop):
    """One transient from the operating point.

    With steps of a 40th of a period the kit models stalled at 23 dBm, and at
    27 dBm with an 80th (timestep too small at p1), so a run that stalls is
    repeated with the next smaller step of the ladder.
    """
    data = os.path.join(folder, f"{name}.txt")
    for steps in STEP_LADDER:
        text, probes = carrier_deck(bench, frequency, power, stop, f"{name}.txt", steps)
        if os.path.exists(data):
            os.remove(data)
        try:
            kit.run_deck(text, folder, name)
        except kit.SimError:
            if steps == STEP_LADDER[-1] or not stalled(os.path.join(folder, f"{name}.out")):
                raise
            continue
        return read_waves(data, probes, stop)


def extrapolated(means):
    """Final value of window means that close on it geometrically, by Aitken's
    delta-squared on the last three, or None when they do not."""
    if len(means) < 3:
        return None
    first, second, third = means[-3:]
    before, after = second - first, third - second
    if before == 0 or before * after <= 0:
        return None
    ratio = after / before
    if not 0 < ratio < 1:
        return None
    return third + after * ratio / (1 - ratio)


def started(bench, line_v):
    """The bench with its line held at line_v during the operating point only."""
    if line_v is None:
        return bench
    changed = copy.copy(bench)
    changed.body = bench.body.rstrip() + f"\n.ic {bench.line}={line_v:.6g}\n"
    return changed


def settled_run(bench, folder, name, frequency, power, window_ns=WINDOW_NS,
                first_windows=FIRST_WINDOWS, max_windows=MAX_WINDOWS, tolerance=SETTLE_V, restarts=0):
    """Runs from the operating point until the line mean agrees over two consecutive windows.

    A run that has not settled is repeated with twice as many windows, up to
    max_windows. Every repeat starts from the same operating point, so the
    window taken does not depend on how the count grew.

    With restarts, windows that agree are not enough: when the last three means
    close geometrically on a value more than the tolerance from the last one,
    the run is repeated from an operating point with the line held at that
    value, up to restarts times. A line that drifts with a time constant of a
    microsecond moves only a few millivolts a window, so two short windows
    alone would pass it.
    """
    if not 2 <= first_windows <= max_windows:
        raise LargeSignalError(f"window counts {first_windows} to {max_windows} must start at 2 or more")
    if restarts and first_windows < 3:
        raise LargeSignalError("restarts need three or more windows a run")
    window = max(1, round(window_ns * 1e-9 * frequency)) / frequency
    count, runs, used, line_v, begun = first_windows, 0, 0, None, time.monotonic()
    while True:
        stop = count * window
        waves = carrier_run(started(bench, line_v), folder, name, frequency, power, stop)
        runs += 1
        means = [window_mean(waves.time, waves[bench.line], index * window, (index + 1) * window)
                 for index in range(count)]
        final = extrapolated(means) if restarts else None
        drifting = final is not None and abs(final - means[-1]) > tolerance
        if drifting and used < restarts:
            line_v, used = final, used + 1
            continue
        taken = settled_window(means, tolerance)
        if taken is not None and not drifting:
            return Settled(waves, taken * window, (taken + 1) * window, taken + 1, means[:taken + 1],
                           runs, time.monotonic() - begun)
        if count >= max_windows:
            moved = abs(means[-1] - means[-2]) * 1e3
            heading = f" towards {final:.4g} V" if drifting else ""
            raise NotSettled(f"{name}: mean of {bench.line} still moved {moved:.1f} mV{heading} "
                             f"over the last of {count} windows of {window * 1e9:.4g} ns")
        count = min(2 * count, max_windows)


def in_parallel(function, jobs, workers=WORKERS):
    if workers <= 1 or len(jobs) <= 1:
        return [function(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def corner_of(corner):
    if isinstance(corner, kit.Corner):
        return corner
    corners = kit.load_corners()
    if corner not in corners:
        raise LargeSignalError(f"no corner '{corner}' in {kit.LIMITS}")
    return corners[corner]


def controls(ctl, ctlb):
    return f"Vctl ctl 0 {ctl}\nVctlb ctlb 0 {ctlb}\nVvdd vdd 0 {{vdd}}\n"


def switch_bench(sizes, corner, state, wells=None, ctl=None, ctlb=None):
    if state not in STATES:
        raise LargeSignalError(f"unknown state '{state}'")
    steady_ctl, steady_ctlb = STATES[state]
    body = (kit.header(corner) + switch.netlist(sizes, wells)
            + controls(ctl or steady_ctl, ctlb or steady_ctlb)
            + switch.nodesets(sizes, corner.vdd, state))
    return Bench(f"switch in the {state} state at {corner.name}, carrier at port 1", body)


# COMPRESSION

@dataclass
class PowerPoint:
    power_dbm: float
    output_dbm: float
    gain_db: float
    compression_db: float
    line_v: float
    supply_ua: float
    windows: int
    seconds: float


@dataclass
class Compression:
    corner: str
    frequency: float
    window_ns: float
    points: list
    p1db_dbm: float                   # None when no point reaches 1 dB
    largest_dbm: float
    largest_compression_db: float
    seconds: float


def power_point(bench, folder, name, frequency, power, window_ns, max_windows):
    run = settled_run(bench, folder, name, frequency, power, window_ns, RESTART_WINDOWS, max_windows,
                      restarts=RESTARTS)
    waves = run.waves
    output = carrier_dbm(fundamental(waves.time, waves["v(p2)"], frequency, run.start, run.stop))
    supply = float("nan")
    if bench.supply:
        supply = -window_mean(waves.time, waves[bench.supply], run.start, run.stop) * 1e6
    line = window_mean(waves.time, waves[bench.line], run.start, run.stop)
    return PowerPoint(power, output, output - power, 0.0, line, supply, run.windows, run.seconds)


def compression(bench, folder, frequency, powers_dbm, window_ns=WINDOW_NS, max_windows=MAX_WINDOWS,
                workers=WORKERS, label=""):
    """Gain compression against the lowest power, one run from the operating point per power."""
    powers = sorted(float(power) for power in powers_dbm)
    if len(powers) < 2 or len(set(powers)) != len(powers):
        raise LargeSignalError(f"need two or more distinct powers, got {powers_dbm}")
    begun = time.monotonic()
    jobs = []
    for power in powers:
        name = f"p{power:+.1f}dBm".replace("+", "").replace("-", "m").replace(".", "p")
        jobs.append((bench, os.path.join(folder, name), name, frequency, power, window_ns, max_windows))
    points = in_parallel(power_point, jobs, workers)
    for point in points:
        point.compression_db = points[0].gain_db - point.gain_db
    p1db = input_p1db([point.power_dbm for point in points], [point.compression_db for point in points])
    return Compression(label, frequency, window_ns, points, p1db, points[-1].power_dbm,
                       points[-1].compression_db, time.monotonic() - begun)


def p1db(sizes, corner, folder, f0=5.8e9, powers_dbm=POWERS_DBM, window_ns=WINDOW_NS,
         max_windows=MAX_WINDOWS, wells=None, workers=WORKERS):
    """Input P1dB of the switch in the pass state at one corner."""
    corner = corner_of(corner)
    bench = switch_bench(sizes, corner, "pass", wells)
    return compression(bench, os.path.join(folder, f"p1db_{corner.name}"), f0, powers_dbm, window_ns,
                       max_windows, workers, corner.name)


# STRESS

def threshold(sizes, corner, folder):
    """Threshold of one shunt device at the corner, gate and source at 0 V and a small drain voltage."""
    corner = corner_of(corner)
    fingers = int(sizes["device_fingers"])
    lines = [f"sg13_hv_nmos threshold at {corner.name}", kit.header(corner).rstrip(),
             switch.device_line(1, "d1", sizes, fingers),
             f"Vd d1 0 {THRESHOLD_DRAIN_V:g}", "Vg g1 0 0", "Vs s1 0 0", "Vb pw1 0 0",
             ".control", "op", "let vth = @n.xm1.nsg13_hv_nmos[vth]", 'echo "threshold $&vth"',
             ".endc", ".end"]
    output = kit.run_deck("\n".join(lines) + "\n", folder, f"threshold_{corner.name}")
    found = re.findall(r"^threshold (\S+)\s*$", output, re.M)
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise LargeSignalError(f"threshold run at {corner.name} printed {found}")
    value = float(found[0])
    if not 0.1 < value < 2.0:
        raise LargeSignalError(f"threshold {value} V at {corner.name} is not a plausible threshold")
    return value


def stress(sizes, corner, state, folder, power_dbm=12.0, f0=5.8e9, window_ns=STRESS_WINDOW_NS,
           max_windows=MAX_WINDOWS, wells=None):
    """Peak device voltages at one power once the line has settled.

    At ff_hot and 12 dBm the line sinks by 0.17 V with a time constant near
    1 us, which 25 ns windows pass as settled, so stress takes 1 us windows.
    """
    corner = corner_of(corner)
    run_folder = os.path.join(folder, f"stress_{corner.name}_{state}")
    threshold_v = threshold(sizes, corner, run_folder) if state == "pass" else None
    bench = switch_bench(sizes, corner, state, wells)
    run = settled_run(bench, run_folder, "stress", f0, power_dbm, window_ns, RESTART_WINDOWS, max_windows,
                      restarts=RESTARTS)
    result = device_stress(run.waves, run.start, run.stop, state, threshold_v, corner.name, power_dbm)
    result.supply_ua = -window_mean(run.waves.time, run.waves["i(vctlb)"], run.start, run.stop) * 1e6
    result.windows, result.seconds = run.windows, run.seconds
    return result


# DIVIDER

@dataclass
class DividerScan:
    total_kohm: float
    window_ns: float
    rows: dict                        # ratio -> {corner: Stress}
    failures: dict                    # ratio -> list of reasons
    passing: list
    low: float                        # None when no ratio passes
    high: float
    contiguous: bool
    seconds: float


def with_divider(sizes, ratio, total_kohm=DIVIDER_KOHM):
    if not 0 < ratio < 1:
        raise LargeSignalError(f"divider ratio {ratio} must lie between 0 and 1")
    changed = copy.deepcopy(sizes)
    changed["rdown_kohm"] = ratio * total_kohm
    changed["rbias_kohm"] = (1 - ratio) * total_kohm
    return changed


def divider_range(rows, lower_corners=LOWER_CORNERS, rating_v=RATING_V, forward_limit_v=FORWARD_LIMIT_V):
    """Reasons each ratio fails, and the ratios that meet every limit."""
    failures = {}
    for ratio, results in rows.items():
        missing = [name for name in lower_corners if name not in results]
        if missing:
            raise LargeSignalError(f"ratio {ratio:g} has no run at {', '.join(missing)}")
        reasons = []
        for name, result in results.items():
            if result.state != "pass":
                raise LargeSignalError(f"ratio {ratio:g} at {name} is a {result.state} state run")
            reasons += [f"{name}: {reason}" for reason in
                        stress_failures(result, rating_v, forward_limit_v, lower=name in lower_corners)]
        failures[ratio] = reasons
    ordered = sorted(failures)
    passing = [ratio for ratio in ordered if not failures[ratio]]
    contiguous = bool(passing) and ordered[ordered.index(passing[0]):ordered.index(passing[-1]) + 1] == passing
    return failures, passing, contiguous


@dataclass
class DividerCurrent:
    corner: str
    vdd: float
    supply_ua: float                  # drawn from ctl_b
    line_v: float


def read_divider_current(output, corner_name, vdd):
    """The ctl_b current and line voltage that one operating point printed."""
    found = re.findall(r"^divider (\S+) (\S+)\s*$", output, re.M)
    if len(found) != 1 or not all(NUMBER.match(word) for word in found[0]):
        raise LargeSignalError(f"divider operating point at {corner_name} printed {found}")
    current, line = (float(word) for word in found[0])
    if not (math.isfinite(current) and math.isfinite(line)):
        raise LargeSignalError(f"divider operating point at {corner_name} printed {found[0]}")
    return DividerCurrent(corner_name, vdd, -current * 1e6, line)


def divider_current(sizes, corner, folder, wells=None):
    """Current from ctl_b in the pass state without RF, by an operating point
    of the whole switch, so the off devices' leakage is counted too."""
    corner = corner_of(corner)
    bench = switch_bench(sizes, corner, "pass", wells)
    lines = [f"divider current in the pass state at {corner.name}, no carrier", bench.body.rstrip(),
             f"Rsource p1 0 {PORT_OHM:g}", f"Rload p2 0 {PORT_OHM:g}",
             ".control", "op", "let supply = vctlb#branch", "let line = v(c)",
             'echo "divider $&supply $&line"', ".endc", ".end"]
    output = kit.run_deck("\n".join(lines) + "\n", os.path.join(folder, f"divider_current_{corner.name}"),
                          "divider")
    return read_divider_current(output, corner.name, corner.vdd)


def divider_failures(currents, limit_ua=DIVIDER_LIMIT_UA):
    """The corners over the limit, worst first, each with its reason."""
    if not currents:
        raise LargeSignalError("no divider current to judge")
    over = sorted((result for result in currents if not result.supply_ua <= limit_ua),
                  key=lambda result: -result.supply_ua)
    return [f"{result.corner}: {result.supply_ua:.3f} uA above {limit_ua:g} uA" for result in over]


def divider_scan(sizes, corners, ratios, folder, total_kohm=DIVIDER_KOHM, power_dbm=12.0, f0=5.8e9,
                 lower_corners=LOWER_CORNERS, window_ns=STRESS_WINDOW_NS, wells=None, workers=WORKERS):
    """Pass-state stress at every corner for each divider ratio, and the ratios that meet every limit."""
    begun = time.monotonic()
    chosen = [corner_of(corner) for corner in corners]
    names = [corner.name for corner in chosen]
    chosen += [corner_of(name) for name in lower_corners if name not in names]
    jobs = []
    for ratio in ratios:
        changed = with_divider(sizes, ratio, total_kohm)
        ratio_folder = os.path.join(folder, f"divider_{ratio:.3f}".replace(".", "p"))
        for corner in chosen:
            jobs.append((changed, corner, "pass", ratio_folder, power_dbm, f0, window_ns, MAX_WINDOWS, wells))
    results = in_parallel(stress, jobs, workers)
    rows = {}
    for job, result in zip(jobs, results):
        ratio = job[0]["rdown_kohm"] / total_kohm
        rows.setdefault(round(ratio, 6), {})[result.corner] = result
    failures, passing, contiguous = divider_range(rows, lower_corners)
    return DividerScan(total_kohm, window_ns, rows, failures, passing, passing[0] if passing else None,
                       passing[-1] if passing else None, contiguous, time.monotonic() - begun)


# SWITCHING

@dataclass
class Edge:
    direction: str                    # "block_to_pass" or "pass_to_block"
    t90_ns: float
    initial_v: float                  # envelope at port 2 before the edge
    final_v: float                    # envelope of the new state's own run
    port_step_v: dict                 # port -> signed peak of the one-period mean after the edge
    line_initial_v: float
    line_final_v: float
    line_at_t90: float                # fraction of the line's own change made at t90
    line_at_end: float
    run_ns: float
    seconds: float


def steady_envelope(sizes, corner, state, folder, frequency, power, run_ns, wells):
    bench = switch_bench(sizes, corner, state, wells)
    waves = carrier_run(bench, os.path.join(folder, f"steady_{state}"), "steady", frequency, power,
                        run_ns * 1e-9)
    stop = waves.time[-1]
    start = stop / 2
    return (fundamental(waves.time, waves["v(p2)"], frequency, start, stop),
            window_mean(waves.time, waves["v(c)"], start, stop))


def edge_run(sizes, corner, direction, folder, frequency, power, edge_ns, run_ns, wells):
    start_state = "block" if direction == "block_to_pass" else "pass"
    edge = edge_ns * 1e-9
    rise = edge + 10e-12
    low, high = ("{vdd}", "0") if start_state == "block" else ("0", "{vdd}")
    ctl = f"pwl(0 {low} {edge:.6g} {low} {rise:.6g} {high})"
    ctlb = f"pwl(0 {high} {edge:.6g} {high} {rise:.6g} {low})"
    bench = switch_bench(sizes, corner, start_state, wells, ctl, ctlb)
    bench.title = f"switch from {start_state} at {edge_ns:g} ns, {corner.name}"
    begun = time.monotonic()
    waves = carrier_run(bench, os.path.join(folder, direction), direction, frequency, power,
                        (edge_ns + run_ns) * 1e-9)
    return waves, time.monotonic() - begun


def edge_figures(waves, direction, frequency, edge, final_v, line_final_v, seconds=0.0):
    """Switching time and port steps of one edge run.

    To pass, the time is taken to 90 % of the final envelope, and to block, to
    90 % of the change between the two envelopes.
    """
    if direction not in ("block_to_pass", "pass_to_block"):
        raise LargeSignalError(f"unknown edge '{direction}'")
    t = waves.time
    before = max(edge - 4e-9, t[0] + 1 / frequency)
    initial_v = fundamental(t, waves["v(p2)"], frequency, before, edge)
    centres, amplitude = envelope(t, waves["v(p2)"], frequency)
    if direction == "block_to_pass":
        t90 = crossing(centres, amplitude, 0.9 * final_v, edge, rising=True) - edge
    else:
        t90 = change_time(centres, amplitude, initial_v, final_v, edge)
    steps = {}
    for port in ("p1", "p2"):
        centres_mean, mean = sliding_mean(t, waves[f"v({port})"], frequency)
        reference = window_mean(t, waves[f"v({port})"], before, edge)
        after = centres_mean >= edge
        deviation = mean[after] - reference
        steps[port] = float(deviation[np.argmax(np.abs(deviation))])
    line_centres, line = sliding_mean(t, waves["v(c)"], frequency)
    line_initial_v = window_mean(t, waves["v(c)"], before, edge)
    change = line_final_v - line_initial_v
    if abs(change) < 1e-3:
        raise LargeSignalError(f"line moves only {change * 1e3:.3g} mV between the states")
    at_t90 = (float(np.interp(edge + t90, line_centres, line)) - line_initial_v) / change
    at_end = (float(line[-1]) - line_initial_v) / change
    return Edge(direction, t90 * 1e9, initial_v, final_v, steps, line_initial_v, line_final_v,
                at_t90, at_end, (t[-1] - edge) * 1e9, seconds)


def switching(sizes, corner, folder, f0=5.5e9, power_dbm=-10.0, edge_ns=5.0, run_ns=150.0,
              steady_ns=20.0, wells=None, workers=WORKERS):
    """Both switching edges with ideal controls, and the final envelopes from steady runs."""
    corner = corner_of(corner)
    run_folder = os.path.join(folder, f"switching_{corner.name}")
    steady = in_parallel(steady_envelope, [(sizes, corner, state, run_folder, f0, power_dbm, steady_ns, wells)
                                           for state in ("pass", "block")], workers)
    finals = dict(zip(("pass", "block"), steady))
    directions = ("block_to_pass", "pass_to_block")
    runs = in_parallel(edge_run, [(sizes, corner, direction, run_folder, f0, power_dbm, edge_ns, run_ns, wells)
                                  for direction in directions], workers)
    edges = {}
    for direction, (waves, seconds) in zip(directions, runs):
        final_v, line_final_v = finals["pass" if direction == "block_to_pass" else "block"]
        edges[direction] = edge_figures(waves, direction, f0, edge_ns * 1e-9, final_v, line_final_v, seconds)
    return edges


# REPORT

def print_compression(result):
    print(f"P1dB at {result.frequency / 1e9:g} GHz, {result.corner}, window {result.window_ns:g} ns, "
          f"one run from the operating point per power ({result.seconds:.0f} s)")
    print("| Pin dBm | Pout dBm | gain dB | compression dB | line V | ctl_b uA | windows | s |")
    print("|---|---|---|---|---|---|---|---|")
    for point in result.points:
        print(f"| {point.power_dbm:g} | {point.output_dbm:.3f} | {point.gain_db:.3f} | {point.compression_db:.3f} "
              f"| {point.line_v:.4f} | {point.supply_ua:.3f} | {point.windows} | {point.seconds:.1f} |")
    if result.p1db_dbm is None:
        print(f"input P1dB above {result.largest_dbm:g} dBm ({result.largest_compression_db:.3f} dB there)")
    else:
        print(f"input P1dB {result.p1db_dbm:.2f} dBm")
    print()


def stress_row(result):
    peaks = " | ".join(f"{result.peaks[index]['vgd']:.3f} {result.peaks[index]['vds']:.3f} "
                       f"{result.peaks[index]['vgs']:.3f}" for index in DRAINS)
    extra = "| | | | | |"
    if result.state == "pass":
        extra = (f"| {result.lowest_drain_v:.3f} | {result.off_vgd_v:.3f} | {result.off_vgs_v:.3f} "
                 f"| {result.threshold_v:.3f} "
                 f"| {result.conduction_margin_v:.3f} | {result.forward_v:.3f} |")
    return (f"| {result.corner} | {result.state} | {peaks} | {result.largest_v:.3f} ({result.largest_at}) "
            f"| {result.line_v:.3f} {extra} {result.supply_ua:.3f} | {result.windows} | {result.seconds:.1f} |")


STRESS_HEADING = ("| corner | state | M1 Vgd Vds Vgs | M2 Vgd Vds Vgs | M3 Vgd Vds Vgs | largest V | line V "
                  "| lowest drain V | off Vgd V | off Vgs V | Vth V | margin V | forward V | ctl_b uA | windows | s |\n"
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def print_scan(scan):
    print(f"Divider scan, rbias + rdown = {scan.total_kohm:g} kohm, pass state at 12 dBm, windows of "
          f"{scan.window_ns:g} ns ({scan.seconds:.0f} s)")
    for ratio in sorted(scan.rows):
        print(f"a = {ratio:g}")
        print(STRESS_HEADING)
        for result in scan.rows[ratio].values():
            print(stress_row(result))
        print("meets every limit" if not scan.failures[ratio] else "fails: " + "; ".join(scan.failures[ratio]))
        print()
    if scan.low is None:
        print("no ratio meets every limit")
    else:
        note = "" if scan.contiguous else " (not contiguous: " + ", ".join(f"{r:g}" for r in scan.passing) + ")"
        print(f"ratios that meet every limit: {scan.low:g} to {scan.high:g}{note}")
    print()


def print_divider_currents(currents, over):
    print(f"Current from ctl_b in the pass state without RF, operating point of the switch "
          f"(limit {DIVIDER_LIMIT_UA:g} uA)")
    print("| corner | vdd V | ctl_b uA | line V |")
    print("|---|---|---|---|")
    for result in currents:
        print(f"| {result.corner} | {result.vdd:g} | {result.supply_ua:.3f} | {result.line_v:.4f} |")
    print("every corner within the limit" if not over else "over the limit: " + "; ".join(over))
    print()


def print_edges(corner, edges):
    for edge in edges.values():
        print(f"{edge.direction} at {corner}: t90 {edge.t90_ns:.2f} ns, envelope {edge.initial_v * 1e3:.3f} to "
              f"{edge.final_v * 1e3:.3f} mV, port steps p1 {edge.port_step_v['p1']:.3f} V, "
              f"p2 {edge.port_step_v['p2']:.3f} V, line {edge.line_initial_v:.3f} to {edge.line_final_v:.3f} V, "
              f"{edge.line_at_t90 * 100:.1f} % of its change made at t90 and {edge.line_at_end * 100:.1f} % "
              f"after {edge.run_ns:.0f} ns ({edge.seconds:.1f} s)")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.largesignal")
    parser.add_argument("figures", nargs="+", choices=("p1db", "stress", "scan", "switching"))
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--folder", default=RUNS)
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--window-ns", type=float, default=WINDOW_NS)
    parser.add_argument("--stress-window-ns", type=float, default=STRESS_WINDOW_NS)
    parser.add_argument("--ratios", nargs="+", type=float, default=list(RATIOS))
    parser.add_argument("--run-ns", type=float, default=150.0)
    options = parser.parse_args(argv)
    sizes = size_file.read(options.sizes)
    corners = kit.load_corners()
    wanted = options.corners
    lowest_vdd = min(corner.vdd for corner in corners.values())
    _, wells = junctions.switch_wells(sizes, lowest_vdd, os.path.join(options.folder, "wells"))
    if "p1db" in options.figures:
        for name in wanted or ("tt", "ff_hot"):
            print_compression(p1db(sizes, corners[name], options.folder, window_ns=options.window_ns, wells=wells))
    if "stress" in options.figures:
        begun = time.monotonic()
        jobs = [(sizes, corners[name], state, options.folder, 12.0, 5.8e9, options.stress_window_ns,
                 MAX_WINDOWS, wells) for name in wanted or corners for state in STATES]
        print(f"Device stress at 12 dBm, 5.8 GHz, windows of {options.stress_window_ns:g} ns")
        print(STRESS_HEADING)
        for result in in_parallel(stress, jobs):
            print(stress_row(result))
        print(f"({time.monotonic() - begun:.0f} s)")
        print()
    if "scan" in options.figures:
        print_scan(divider_scan(sizes, [corners[name] for name in wanted or corners], options.ratios,
                                options.folder, window_ns=options.stress_window_ns, wells=wells))
    if "switching" in options.figures:
        for name in wanted or ("ss_cold",):
            begun = time.monotonic()
            edges = switching(sizes, corners[name], options.folder, run_ns=options.run_ns, wells=wells)
            print(f"Switching at {name}, 5.5 GHz carrier at -10 dBm ({time.monotonic() - begun:.0f} s)")
            print_edges(name, edges)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
