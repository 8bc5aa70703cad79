import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from sizing import kit  # noqa: E402
from sizing import largesignal as ls  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CARRIER = 5.5e9
PERIOD = 1 / CARRIER


def raises(kind, function, *args, **options):
    try:
        function(*args, **options)
    except kind as problem:
        return str(problem)
    raise AssertionError(f"{function.__name__} returned instead of raising {kind.__name__}")


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def pulse_mean(height, width):
    """One-period mean at the top of height exp(-(t / width)^2)."""
    return height * width * math.sqrt(math.pi) / PERIOD * math.erf(PERIOD / (2 * width))


def case_bench(name, probes, line="v(c)"):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        body = handle.read()
    return ls.Bench(f"{name} with a carrier at port 1", body, line, probes, supply=None, method="trap")


# FUNDAMENTAL, MEAN, PEAK, LEAST

def test_fundamental_of_a_known_sine(work):
    t = np.arange(0, 12 * PERIOD, PERIOD / 40)
    omega = 2 * math.pi * CARRIER
    y = 0.3 + 1.7 * np.sin(omega * t + 0.4) + 0.2 * np.sin(2 * omega * t) + 0.5 * np.cos(3 * omega * t)
    assert close(ls.fundamental(t, y, CARRIER, 0.0, 10 * PERIOD), 1.7, 1e-9)
    # 10.7 periods from here hold 10 whole ones
    assert close(ls.fundamental(t, y, CARRIER, PERIOD, 11.7 * PERIOD), 1.7, 1e-9)
    generator = np.random.default_rng(7)
    uneven = np.sort(generator.uniform(0, 12 * PERIOD, 4000))
    y = 0.3 + 1.7 * np.sin(omega * uneven + 0.4) + 0.2 * np.sin(2 * omega * uneven)
    assert close(ls.fundamental(uneven, y, CARRIER, 0.37 * PERIOD, 11.5 * PERIOD), 1.7, 2e-3)


def test_fundamental_needs_a_whole_period_inside_the_run(work):
    t = np.arange(0, 3 * PERIOD, PERIOD / 40)
    y = np.sin(2 * math.pi * CARRIER * t)
    raises(ls.LargeSignalError, ls.fundamental, t, y, CARRIER, 0.0, 0.9 * PERIOD)
    raises(ls.LargeSignalError, ls.fundamental, t, y, CARRIER, 2.5 * PERIOD, 4 * PERIOD)
    raises(ls.LargeSignalError, ls.fundamental, t, y[:-1], CARRIER, 0.0, PERIOD)
    y[5] = np.nan
    raises(ls.LargeSignalError, ls.fundamental, t, y, CARRIER, 0.0, PERIOD)


def test_mean_peak_and_least_of_an_offset_sine(work):
    t = np.arange(0, 4 * PERIOD, PERIOD / 400)
    y = 0.8 + 0.5 * np.sin(2 * math.pi * CARRIER * t)
    assert close(ls.window_mean(t, y, 0.0, 3 * PERIOD), 0.8, 1e-9)
    assert close(ls.window_peak(t, y, 0.0, 3 * PERIOD), 1.3, 1e-4)
    assert close(ls.window_least(t, y, 0.0, 3 * PERIOD), 0.3, 1e-4)
    # first eighth of a period: rises from 0.8 to 0.8 + 0.5 sin(pi / 4)
    eighth = PERIOD / 8
    assert close(ls.window_peak(t, y, 0.0, eighth), 0.8 + 0.5 * math.sin(math.pi / 4), 1e-9)
    assert close(ls.window_least(t, y, 0.0, eighth), 0.8, 1e-9)
    mean = 0.8 + 0.5 * (1 - math.cos(math.pi / 4)) / (math.pi / 4)
    assert close(ls.window_mean(t, y, 0.0, eighth), mean, 1e-5)
    raises(ls.LargeSignalError, ls.window_peak, t, y, eighth, eighth)


# ENVELOPE AND CROSSINGS

def am_carrier(t, envelope, phase=0.3):
    return envelope * np.sin(2 * math.pi * CARRIER * t + phase)


def test_rising_envelope_gives_tau_ln10(work):
    tau, edge = 5e-9, 5e-9
    t = np.arange(0, 40e-9, PERIOD / 40)
    amplitude = 0.1 * np.where(t > edge, 1 - np.exp(-(t - edge) / tau), 0.0)
    centres, measured = ls.envelope(t, am_carrier(t, amplitude), CARRIER)
    t90 = ls.change_time(centres, measured, 0.0, 0.1, edge)
    assert abs(t90 / (tau * math.log(10)) - 1) <= 0.02, t90


def test_falling_envelope_with_a_port_step(work):
    tau, edge = 1e-9, 5e-9
    t = np.arange(0, 20e-9, PERIOD / 40)
    amplitude = 0.1 * np.where(t > edge, np.exp(-(t - edge) / tau), 1.0)
    step = -0.35 * np.exp(-((t - edge - 1.5e-9) / 0.25e-9) ** 2)
    centres, measured = ls.envelope(t, am_carrier(t, amplitude) + step, CARRIER)
    t90 = ls.change_time(centres, measured, 0.1, 0.0, edge)
    assert abs(t90 / (tau * math.log(10)) - 1) <= 0.02, t90
    # a plain one-period DFT counts the step as carrier and is fooled by it
    plain_centres, plain = ls.envelope(t, am_carrier(t, amplitude) + step, CARRIER, degree=0)
    assert abs(ls.change_time(plain_centres, plain, 0.1, 0.0, edge) / (tau * math.log(10)) - 1) > 0.1
    means_at, means = ls.sliding_mean(t, step, CARRIER)
    assert close(means[np.argmin(means)], pulse_mean(-0.35, 0.25e-9), 1e-4)
    assert close(means_at[np.argmin(means)], edge + 1.5e-9, PERIOD / 20)


def test_crossing_sense_and_misses(work):
    t = np.linspace(0, 10, 11)
    y = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert close(ls.crossing(t, y, 2.5, 0, rising=True), 2.5, 1e-12)
    assert close(ls.crossing(t, y, 2.5, 0, rising=False), 7.5, 1e-12)
    assert close(ls.crossing(t, y, 2.5, 4, rising=False), 7.5, 1e-12)
    raises(ls.LargeSignalError, ls.crossing, t, y, 2.5, 4, rising=True)
    raises(ls.LargeSignalError, ls.crossing, t, y, 5.5, 0, rising=True)
    raises(ls.LargeSignalError, ls.change_time, t, y, 1.0, 1.0, 0)
    assert close(ls.change_time(t, y, 0.0, 5.0, 0), 4.5, 1e-12)
    assert close(ls.change_time(t, y, 5.0, 0.0, 5), 4.5, 1e-12)


def test_edge_figures_of_a_synthetic_run(work):
    edge, tau, line_tau = 5e-9, 1e-9, 2e-6
    t = np.arange(0, 30e-9, PERIOD / 40)
    amplitude = 0.1 * np.where(t > edge, np.exp(-(t - edge) / tau), 1.0)
    step = -0.2 * np.exp(-((t - edge - 1.5e-9) / 0.3e-9) ** 2)
    line = 1.5 * np.where(t > edge, np.exp(-(t - edge) / line_tau), 1.0)
    values = {"v(p1)": step * 0.5, "v(p2)": am_carrier(t, amplitude) + step, "v(c)": line}
    figures = ls.edge_figures(ls.Waves(t, values), "pass_to_block", CARRIER, edge, 0.0, 0.0)
    assert abs(figures.t90_ns / (tau * math.log(10) * 1e9) - 1) <= 0.02, figures.t90_ns
    assert close(figures.initial_v, 0.1, 1e-6)
    # the carrier's own decay puts about 0.3 mV into the one-period mean at p2
    assert close(figures.port_step_v["p2"], pulse_mean(-0.2, 0.3e-9), 1e-3), figures.port_step_v
    assert close(figures.port_step_v["p1"], pulse_mean(-0.1, 0.3e-9), 1e-4), figures.port_step_v
    made = 1 - math.exp(-figures.t90_ns * 1e-9 / line_tau)
    assert close(figures.line_at_t90, made, 2e-4), figures.line_at_t90


def test_pass_edge_counts_to_ninety_percent_of_the_final_envelope(work):
    # from 10 mV to 100 mV: 90 mV is reached at tau ln 9, 90 % of the change at tau ln 10
    edge, tau = 5e-9, 3e-9
    t = np.arange(0, 40e-9, PERIOD / 40)
    amplitude = 0.01 + 0.09 * np.where(t > edge, 1 - np.exp(-(t - edge) / tau), 0.0)
    line = 1.5 * np.where(t > edge, 1 - np.exp(-(t - edge) / 2e-6), 0.0)
    values = {"v(p1)": np.zeros_like(t), "v(p2)": am_carrier(t, amplitude), "v(c)": line}
    figures = ls.edge_figures(ls.Waves(t, values), "block_to_pass", CARRIER, edge, 0.1, 1.5)
    assert abs(figures.t90_ns / (tau * math.log(9) * 1e9) - 1) <= 0.02, figures.t90_ns
    assert close(figures.initial_v, 0.01, 1e-6)
    assert close(figures.port_step_v["p1"], 0.0, 1e-12)
    assert close(figures.line_at_end, 1 - math.exp(-35e-9 / 2e-6), 2e-4), figures.line_at_end
    raises(ls.LargeSignalError, ls.edge_figures, ls.Waves(t, values), "sideways", CARRIER, edge, 0.1, 1.5)
    raises(ls.LargeSignalError, ls.edge_figures, ls.Waves(t, values), "block_to_pass", CARRIER, edge, 0.1, 0.0)


# SETTLING AND COMPRESSION POINT

def test_settling_limit(work):
    assert ls.settled_window([1.000, 1.0101]) is None
    assert ls.settled_window([1.0101, 1.000]) is None
    assert ls.settled_window([1.000, 1.0099]) == 1
    assert ls.settled_window([1.0099, 1.000]) == 1
    assert ls.settled_window([0.0, 0.05, 0.059, 0.06]) == 2
    assert ls.settled_window([0.5]) is None


def test_input_p1db_interpolation(work):
    assert close(ls.input_p1db([0, 5, 10], [0.0, 0.5, 1.5]), 7.5, 1e-12)
    assert close(ls.input_p1db([10, 0, 5], [1.5, 0.0, 0.5]), 7.5, 1e-12)
    assert close(ls.input_p1db([0, 5, 10], [0.0, 1.0, 3.0]), 5.0, 1e-12)
    assert ls.input_p1db([0, 5, 10], [0.0, 0.5, 0.999]) is None
    # first crossing counts when compression dips again
    assert close(ls.input_p1db([0, 5, 10, 15], [0.0, 2.0, 0.5, 3.0]), 2.5, 1e-12)
    raises(ls.LargeSignalError, ls.input_p1db, [0, 5], [1.2, 2.0])
    raises(ls.LargeSignalError, ls.input_p1db, [0, 0], [0.0, 2.0])
    raises(ls.LargeSignalError, ls.input_p1db, [0], [0.0])


def test_source_amplitude_and_power(work):
    # 12 dBm available behind 50 ohm is 2.518 V open circuit
    assert close(ls.available_amplitude(12.0), 2.518, 0.001)
    assert close(ls.carrier_dbm(1.0), 10.0, 1e-9)
    raises(ls.LargeSignalError, ls.carrier_dbm, 0.0)


# DEVICE STRESS

def device_waves(drain_swings, gate=0.05, line=1.65, pwell_bias=0.0):
    t = np.arange(0, 4 * PERIOD, PERIOD / 40)
    carrier = np.sin(2 * math.pi * CARRIER * t)
    values = {}
    for index, drain in ls.DRAINS.items():
        values[f"v({drain})"] = line + drain_swings[index - 1] * carrier
        values[f"v(g{index})"] = np.full_like(t, gate)
        values[f"v(s{index})"] = np.zeros_like(t)
        values[f"v(pw{index})"] = np.full_like(t, pwell_bias) + 0.01 * index * carrier
    return ls.Waves(t, values)


def test_stress_picks_the_worst_device_in_both_orders(work):
    # p-well of device i swings 0.01 i, so the forward bias tells the devices apart
    for swings, worst in (((1.0, 1.2, 1.5), 3), ((1.5, 1.2, 1.0), 1)):
        result = ls.device_stress(device_waves(swings), 0, 3 * PERIOD, "pass", 0.6)
        assert result.largest_at == f"M{worst} vds", result.largest_at
        assert close(result.largest_v, 1.65 + 1.5, 1e-9), result.largest_v
        assert close(result.peaks[worst]["vgd"], 1.65 + 1.5 - 0.05, 1e-9), result.peaks
        assert close(result.peaks[worst]["vgs"], 0.05, 1e-9), result.peaks
        assert close(result.lowest_drain_v, 1.65 - 1.5, 1e-9)
        assert close(result.off_vgd_v, 0.05 - (1.65 - 1.5), 1e-9)
        assert close(result.conduction_margin_v, 0.6 - 0.05, 1e-9)
        assert close(result.forward_v, -1.65 + 1.5 - 0.01 * worst, 1e-9), result.forward_v
        assert close(result.line_v, 1.65, 1e-9)


def test_stress_of_the_block_state(work):
    waves = device_waves((0.04, 0.01, 0.15), gate=3.63, line=0.0)
    result = ls.device_stress(waves, 0, 3 * PERIOD, "block")
    assert result.largest_at == "M3 vgd"
    assert close(result.largest_v, 3.63 + 0.15, 1e-9)
    assert close(result.peaks[1]["vgs"], 3.63, 1e-9)
    assert result.conduction_margin_v is None
    assert ls.stress_failures(result) == [f"M3 vgd {result.largest_v:.3f} V above 3.3 V"]


def test_conduction_and_forward_bias_limits(work):
    # drain swings to 1.65 - 2.3 = -0.65 V, gate at 0.05 V: 0.7 V gate to drain
    result = ls.device_stress(device_waves((2.3, 1.0, 1.0)), 0, 3 * PERIOD, "pass", 0.69)
    assert close(result.conduction_margin_v, 0.69 - 0.7, 1e-9)
    assert any("conducts" in reason for reason in ls.stress_failures(result))
    result = ls.device_stress(device_waves((2.3, 1.0, 1.0)), 0, 3 * PERIOD, "pass", 0.71)
    assert not any("conducts" in reason for reason in ls.stress_failures(result))
    # p-well of M1 at bias + 0.01 sin against a drain at 1.65 + 2.3 sin: bias + 0.64 V forward
    for bias, fails in ((-0.345, False), (-0.335, True)):
        result = ls.device_stress(device_waves((2.3, 1.0, 1.0), pwell_bias=bias), 0, 3 * PERIOD, "pass", 2.0)
        assert close(result.forward_v, bias + 0.64, 1e-9)
        assert any("forward" in reason for reason in ls.stress_failures(result)) == fails, result.forward_v
    raises(ls.LargeSignalError, ls.device_stress, device_waves((1, 1, 1)), 0, PERIOD, "pass")
    raises(ls.LargeSignalError, ls.device_stress, device_waves((1, 1, 1)), 0, PERIOD, "open", 0.6)


def stress_row(corner, largest, margin=0.4, forward=-0.2):
    return ls.Stress(corner, "pass", 12.0, {}, largest, "M1 vds", 1.5, 0.1, -0.1, 0.1, 0.6, margin, forward)


def test_divider_range(work):
    rows = {
        0.40: {"tt": stress_row("tt", 2.8), "ss_cold": stress_row("ss_cold", 2.7, margin=-0.01),
               "ff_hot": stress_row("ff_hot", 2.7)},
        0.45: {"tt": stress_row("tt", 3.0), "ss_cold": stress_row("ss_cold", 2.9),
               "ff_hot": stress_row("ff_hot", 2.9, forward=0.31)},
        0.50: {"tt": stress_row("tt", 3.2), "ss_cold": stress_row("ss_cold", 3.1),
               "ff_hot": stress_row("ff_hot", 3.1, forward=0.3)},
        0.55: {"tt": stress_row("tt", 3.3, margin=-0.5), "ss_cold": stress_row("ss_cold", 3.2),
               "ff_hot": stress_row("ff_hot", 3.2)},
        0.60: {"tt": stress_row("tt", 3.301, margin=-0.5), "ss_cold": stress_row("ss_cold", 3.2),
               "ff_hot": stress_row("ff_hot", 3.2)},
    }
    failures, passing, contiguous = ls.divider_range(rows)
    # a lower bound broken at tt is no failure, only ss_cold and ff_hot hold it
    assert passing == [0.50, 0.55], failures
    assert contiguous
    assert any("ss_cold" in reason and "conducts" in reason for reason in failures[0.40])
    assert any("forward" in reason for reason in failures[0.45])
    assert any("above 3.3 V" in reason for reason in failures[0.60])
    reordered = {ratio: rows[ratio] for ratio in (0.60, 0.45, 0.55, 0.40, 0.50)}
    assert ls.divider_range(reordered)[1] == [0.50, 0.55]
    rows[0.45]["ff_hot"] = stress_row("ff_hot", 2.9)
    rows[0.50]["tt"] = stress_row("tt", 3.5)
    failures, passing, contiguous = ls.divider_range(rows)
    assert passing == [0.45, 0.55] and not contiguous
    del rows[0.50]["ss_cold"]
    raises(ls.LargeSignalError, ls.divider_range, rows)
    assert ls.divider_range({0.5: {"ss_cold": stress_row("ss_cold", 4.0),
                                   "ff_hot": stress_row("ff_hot", 2.0)}})[1] == []


# OUTPUT OF A RUN

def test_bad_waveform_files_raise(work):
    names = ("v(p2)", "v(c)")
    raises(ls.LargeSignalError, ls.read_waves, os.path.join(work, "none.txt"), names)
    assert "unreadable" in raises(ls.LargeSignalError, ls.read_waves,
                                  os.path.join(CASES, "sizing_waves_garbled.txt"), names)
    short = os.path.join(CASES, "sizing_waves_short.txt")
    assert len(ls.read_waves(short, names).time) == 4
    assert "before" in raises(ls.LargeSignalError, ls.read_waves, short, names, stop=1e-9)
    raises(ls.LargeSignalError, ls.read_waves, short, ("v(p2)", "v(b)"))
    raises(ls.LargeSignalError, ls.read_waves, short, ("v(p2)",))
    for text in ("", " time v(p2) v(c)\n", " time v(p2) v(c)\n 0 1 2\n 1e-12 nan 2\n",
                 " time v(p2) v(c)\n 0 1 2\n 0 1 2\n", " time v(p2) v(c)\n 0 1 2\n 1e-12 1\n"):
        path = os.path.join(work, "bad.txt")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        raises(ls.LargeSignalError, ls.read_waves, path, names)


def test_run_without_its_vectors_raises(work):
    bench = case_bench("sizing_cubic.sp", ("v(p2)", "v(nowhere)"))
    raises((kit.SimError, ls.LargeSignalError), ls.carrier_run, bench, work, "missing", 5.8e9, 0.0, 2e-9)
    bench = case_bench("sizing_cubic.sp", ("v(p2)",))
    bench.body += "Xbroken p1 0 nokit_device\n"
    raises((kit.SimError, ls.LargeSignalError), ls.carrier_run, bench, work, "broken", 5.8e9, 0.0, 2e-9)
    raises(ls.LargeSignalError, ls.corner_of, "nokit")


# IDEAL CIRCUITS IN NGSPICE

def test_cubic_compression_point(work):
    # Gain compression of y = a1 x - a3 x^3 at input amplitude A is
    # -20 log(1 - 3/4 (a3/a1) A^2). 1 dB needs A^2 = (1 - 10^(-1/20)) / (3/4 a3/a1)
    # = 0.108749 / 0.10875, so A = 1.000 V on the matched port, 10 dBm available
    # (P = A^2 / 100 ohm). Against the -10 dBm point (A = 0.1 V), itself 0.0095 dB
    # down, the 1 dB point moves to 10.038 dBm.
    a1, a3 = 2.0, 0.29
    ratio = 0.75 * a3 / a1
    reference = 1 - ratio * 1e-2
    expected = 10 * math.log10((1 - 10 ** (-1 / 20) * reference) / ratio / 100 / 1e-3)
    assert close(expected, 10.038, 0.001), expected
    bench = case_bench("sizing_cubic.sp", ("v(p2)", "v(c)"))
    result = ls.compression(bench, work, 5.8e9, [12, -10, 0, 6, 8, 9, 10.5], window_ns=2)
    assert close(result.p1db_dbm, expected, 0.2), result.p1db_dbm
    # -10 dBm is 0.0095 dB compressed; linear interpolation at 80 steps a period reads 0.005 dB low
    assert close(result.points[0].gain_db, 20 * math.log10(reference), 0.01), result.points[0]
    assert [point.power_dbm for point in result.points] == [-10, 0, 6, 8, 9, 10.5, 12]
    low = ls.compression(bench, work, 5.8e9, [-10, 0, 6], window_ns=2)
    assert low.p1db_dbm is None and low.largest_dbm == 6
    assert close(low.largest_compression_db, -20 * math.log10((1 - ratio * 0.1 * 10 ** 0.6) / reference), 0.01)
    assert low.points[-1].compression_db > low.points[-2].compression_db > 0


# Mean of v(c) with tau = 20 ns and windows of W = 5 ns: window k of the run
# has the mean Vf (1 - (tau/W) exp(-k W/tau) (1 - exp(-W/tau))), with Vf =
# 10 kohm 1 mS 1 V / pi = 3.183 V at 10 dBm. Consecutive windows agree within
# 10 mV from k = 18 on, but a window is taken only once every later window of
# the run agrees with it too, which with 24 windows is near k = 20.
def rectifier_mean(index):
    final, tau, window = 10e3 * 1e-3 * 1.0 / math.pi, 20.0, 5.0
    return final * (1 - (tau / window) * math.exp(-index * window / tau) * (1 - math.exp(-window / tau)))


def test_rectified_line_is_waited_for(work):
    assert rectifier_mean(17) - rectifier_mean(16) > ls.SETTLE_V > rectifier_mean(18) - rectifier_mean(17)
    bench = case_bench("sizing_rectifier.sp", ("v(p2)", "v(c)"))
    run = ls.settled_run(bench, work, "rectifier", 5.8e9, 10.0, window_ns=5, max_windows=24)
    taken = run.windows - 1
    assert taken in (20, 21), run.means
    assert close(run.means[-1], rectifier_mean(taken), 0.006), run.means[-1]
    assert abs(run.means[-2] - run.means[-3]) <= ls.SETTLE_V
    assert close(run.start, taken * 29 / 5.8e9, 1e-15)


def test_line_that_turns_back_is_not_taken(work):
    means = [1.0, 0.8, 0.7, 0.65, 0.655, 0.7, 0.72]
    assert ls.settled_window(means) is None
    assert ls.settled_window(means[:5]) == 4
    for order in (means, means[::-1]):
        taken = ls.settled_window(order + [order[-1]] * 2)
        assert taken is not None and all(abs(value - order[-1]) <= ls.SETTLE_V for value in order[taken:])


# A power point restarts from the line's extrapolated final value, 10 kohm
# 1 mS 1 V / pi = 3.183 V, instead of waiting 18 windows for it.
def test_power_point_restarts_at_the_extrapolated_line(work):
    final = 10e3 * 1e-3 * 1.0 / math.pi
    bench = case_bench("sizing_rectifier.sp", ("v(p2)", "v(c)"))
    point = ls.power_point(bench, work, "rectifier", 5.8e9, 10.0, 5, 24)
    assert point.windows <= ls.RESTART_WINDOWS, point
    assert close(point.line_v, final, 0.01), point.line_v
    assert close(point.gain_db, 0.0, 0.02)


def test_extrapolated_final_value(work):
    for final, start in ((3.0, 1.0), (1.0, 3.0)):
        means = [final + (start - final) * 0.8 ** index for index in range(5)]
        assert close(ls.extrapolated(means), final, 1e-9), means
    assert ls.extrapolated([1.0, 2.0]) is None
    assert ls.extrapolated([1.0, 2.0, 1.5]) is None       # turns back
    assert ls.extrapolated([1.0, 2.0, 3.5]) is None       # grows
    assert ls.extrapolated([1.0, 1.0, 1.0]) is None


def test_short_windows_do_not_pass_a_slow_drift(work):
    # 4 mV a window, within the tolerance, but closing on a value 0.1 V away
    means = [1.0 - 0.1 * (1 - 0.96 ** index) for index in range(3)]
    assert ls.settled_window(means) == 1
    assert abs(ls.extrapolated(means) - means[-1]) > ls.SETTLE_V


def test_line_that_never_settles_raises(work):
    bench = case_bench("sizing_rectifier.sp", ("v(p2)", "v(c)"))
    message = raises(ls.NotSettled, ls.settled_run, bench, work, "rectifier", 5.8e9, 10.0,
                     window_ns=5, max_windows=12)
    assert "12 windows" in message
    raises(ls.LargeSignalError, ls.settled_run, bench, work, "rectifier", 5.8e9, 10.0,
           window_ns=5, first_windows=1)
