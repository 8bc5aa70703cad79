import math
import os
import sys

import numpy as np

from common import ROOT, MAGICRC, run

sys.path.insert(0, ROOT)

from sizing import agreement, device, ideal_spice, network, sizes, smallsignal  # noqa: E402
from sizing import largesignal as ls  # noqa: E402
from test_sizes import magic_read  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CARRIER = 5.8e9
PERIOD = 1 / CARRIER
KEY = ("stage", "n2", "pass", "s21_db")


def raises(kind, function, *args, **options):
    try:
        result = function(*args, **options)
    except kind as problem:
        return str(problem)
    raise AssertionError(f"{function.__name__} returned {result!r} instead of raising {kind.__name__}")


def write(work, name, text, encoding="utf-8"):
    path = os.path.join(work, name)
    with open(path, "w", encoding=encoding, newline="") as handle:
        handle.write(text)
    return path


# AGREEMENT

def test_agreement_just_past_limit_by_half_a_microdecibel(work):
    result = agreement.compare({KEY: [(5.5e9, -20.0)]}, {KEY: [(5.5e9, -20.1000004)]})
    assert not result.passed, result.summary()


def test_agreement_unreadable_point_raises_its_own_error(work):
    wrong = []
    for point in (("5.5 GHz", -20.0), (5.5e9, None), (5.5e9, -20.0, 0.0)):
        try:
            agreement.compare({KEY: [point]}, {KEY: [(5.5e9, -20.0)]})
        except agreement.AgreementError:
            continue
        except Exception as problem:
            wrong.append((point, f"{type(problem).__name__}: {problem}"))
    assert not wrong, wrong


def test_agreement_matches_rounded_band_edge(work):
    computed = [4e9 + index * 0.05e9 for index in (23, 30, 37)]
    python = [(frequency, -1.0) for frequency in computed]
    spice = [(5.85e9, -1.02), (5.15e9, -1.05), (5.5e9, -1.0)]
    result = agreement.compare({KEY: python}, {KEY: spice})
    assert result.count == 3 and abs(result.worst.difference - 0.05) < 1e-12, result.summary()
    assert abs(result.worst.frequency - 5.15e9) < 1.0


def test_agreement_refuses_nan_and_inf(work):
    for value in (math.nan, math.inf, -math.inf):
        raises(agreement.AgreementError, agreement.compare, {KEY: [(5.5e9, -1.0)]}, {KEY: [(5.5e9, value)]})
        raises(agreement.AgreementError, agreement.compare, {KEY: [(value, -1.0)]}, {KEY: [(5.5e9, -1.0)]})


# SMALL SIGNAL

def flat_sweep(state, s21, frequency=(5.15e9, 5.5e9, 5.85e9)):
    frequency = np.array(frequency)
    s21 = np.full(len(frequency), s21, dtype=complex)
    return smallsignal.Sweep(frequency, s21, 0.1 * s21, 0.1 * s21, s21, state)


def test_figures_refuse_sweep_filed_under_other_state(work):
    passing = flat_sweep("pass", 0.95)
    blocking = flat_sweep("block", 0.01)
    raises(smallsignal.SmallSignalError, smallsignal.figures, {"pass": blocking, "block": passing})


def test_worst_refuses_unknown_pick(work):
    frequency = [5.15e9, 5.5e9, 5.85e9]
    raises(smallsignal.SmallSignalError, smallsignal.worst, frequency, [1.0, 3.0, 2.0], "maximum")


def test_pick_skips_row_without_isolation_figure(work):
    figure = smallsignal.Figure
    row = {"fingers": 30, "half_nh": 0.5, "k": 0.3,
           "il_db_tt": figure(0.5, 5.85e9), "il_db_ff_cold": figure(0.48, 5.85e9),
           "s11_db_tt": figure(-20.0, 5.85e9), "s22_db_tt": figure(-20.0, 5.85e9),
           "s11_db_ff_cold": figure(-20.0, 5.85e9), "s22_db_ff_cold": figure(-20.0, 5.85e9),
           "iso_db_ss_hot": figure(math.nan, 5.15e9)}
    try:
        chosen = smallsignal.pick([row])
    except smallsignal.SmallSignalError:
        return
    assert chosen is None, chosen


def test_worst_at_rounded_edges_in_any_order(work):
    # band edges as a grid computes them, one ulp inside and outside
    low, high = 4e9 + 23 * 0.05e9, 4e9 + 37 * 0.05e9
    frequency = [5.14e9, low, 5.5e9, high, 5.86e9]
    loss = np.array([9.0, 1.2, 0.8, 1.1, 9.0])
    for order in (slice(None), slice(None, None, -1), [2, 0, 4, 1, 3]):
        chosen = smallsignal.worst(np.array(frequency)[order], loss[order], "max")
        assert chosen.db == 1.2 and chosen.frequency == low, chosen
        chosen = smallsignal.worst(np.array(frequency)[order], -loss[order], "min")
        assert chosen.db == -1.2, chosen


def test_wrdata_with_crlf_reads_and_overflow_refused(work):
    points = smallsignal.grid()
    lines = [" ".join(smallsignal.PORT_COLUMNS[1])]
    lines += [f"{frequency:.10e} 0.1 0.0 0.9 -0.1 " for frequency in points]
    path = write(work, "crlf.txt", "\r\n".join(lines) + "\r\n\r\n")
    table = smallsignal.read_wrdata(path, smallsignal.PORT_COLUMNS[1], points)
    assert np.all(table["s21_re"] == 0.9)
    lines[7] = lines[7].replace("0.9", "1e999")
    path = write(work, "overflow.txt", "\n".join(lines) + "\n")
    raises(smallsignal.SmallSignalError, smallsignal.read_wrdata, path, smallsignal.PORT_COLUMNS[1], points)


# LARGE SIGNAL

def stepped_waves(means, stop, window):
    """Line held at one level a window, with steps a millionth of a window wide."""
    count = int(round(stop / window))
    edge = 1e-6 * window
    times, values = [], []
    for index in range(count):
        times += [index * window + edge, (index + 1) * window - edge]
        values += [means[index]] * 2
    times = [0.0] + times + [count * window]
    values = [means[0]] + values + [means[count - 1]]
    times, values = np.array(times), np.array(values)
    carrier = np.zeros_like(times)
    return ls.Waves(times, {"v(c)": values, "v(p2)": carrier})


# A line that dips and recovers has two windows that agree at the bottom of the
# dip, and the same run shows the next window 45 mV higher.
def test_settled_run_refuses_turning_point(work):
    means = [1.0, 0.8, 0.7, 0.65, 0.655, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2]
    window = max(1, round(ls.WINDOW_NS * 1e-9 * CARRIER)) / CARRIER
    original = ls.carrier_run
    ls.carrier_run = lambda bench, folder, name, frequency, power, stop: stepped_waves(means, stop, window)
    try:
        bench = ls.Bench("stepped line", "", "v(c)", ("v(p2)", "v(c)"), supply=None)
        try:
            run = ls.settled_run(bench, work, "stepped", CARRIER, 0.0, first_windows=ls.RESTART_WINDOWS,
                                 restarts=ls.RESTARTS)
        except ls.NotSettled:
            return
    finally:
        ls.carrier_run = original
    taken = run.windows - 1
    seen = int(round(run.waves.time[-1] / window))
    later = [abs(mean - means[taken]) for mean in means[taken + 1:seen]]
    assert max(later, default=0.0) <= ls.SETTLE_V, (run.means, means[:seen])


def test_crossing_not_before_after(work):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 10.0, 10.0])
    try:
        found = ls.crossing(t, y, 5.0, 1.8, rising=True)
    except ls.LargeSignalError:
        return
    assert found >= 1.8, found


def test_p1db_with_unreadable_point_is_not_none(work):
    powers = [0.0, 5.0, 10.0]
    try:
        found = ls.input_p1db(powers, [0.0, math.nan, 2.0])
    except ls.LargeSignalError:
        return
    assert found is not None and 0.0 < found < 10.0, found


def test_p1db_after_expansion_and_twice_crossed(work):
    powers = [27.0, 0.0, 21.0, 12.0, 16.0, 19.0]
    compressions = [0.4, 0.0, 1.5, -0.2, -0.1, 0.5]
    assert abs(ls.input_p1db(powers, compressions) - 20.0) < 1e-12


# The deck writes 40 points a period, so a drain whose peak falls between two
# points reads 1 - cos(pi / 40) of its swing low.
def test_stress_peak_between_samples(work):
    t = np.arange(0, 4 * PERIOD, PERIOD / ls.POINTS_PER_PERIOD)
    carrier = np.sin(2 * math.pi * CARRIER * t + math.pi / ls.POINTS_PER_PERIOD)
    values = {}
    for index, drain in ls.DRAINS.items():
        values[f"v({drain})"] = 1.65 + 1.65 * carrier
        values[f"v(g{index})"] = np.zeros_like(t)
        values[f"v(s{index})"] = np.zeros_like(t)
        values[f"v(pw{index})"] = np.zeros_like(t)
    result = ls.device_stress(ls.Waves(t, values), 0, 3 * PERIOD, "block")
    assert abs(result.largest_v - 3.3) < 1e-3, result.largest_v


def test_measurements_refuse_unsorted_time(work):
    t = np.arange(0, 4 * PERIOD, PERIOD / 40)
    y = np.sin(2 * math.pi * CARRIER * t)
    t[[10, 11]] = t[[11, 10]]
    for function in (ls.window_mean, ls.window_peak, ls.window_least):
        raises(ls.LargeSignalError, function, t, y, 0.0, 2 * PERIOD)
    raises(ls.LargeSignalError, ls.fundamental, t, y, CARRIER, 0.0, 2 * PERIOD)
    raises(ls.LargeSignalError, ls.crossing, t, y, 0.5, 0.0, True)


def test_waves_with_crlf_and_duplicate_time(work):
    names = ("v(p2)", "v(c)")
    text = " time v(p2) v(c) \r\n 0 0 1.65\r\n 1e-12 0.1 1.65\r\n 2e-12 0.2 1.65\r\n"
    waves = ls.read_waves(write(work, "crlf.txt", text), names)
    assert len(waves.time) == 3 and waves["V(P2)"][2] == 0.2
    text = " time v(p2) v(c)\n 0 0 1.65\n 1e-12 0.1 1.65\n 1e-12 0.1 1.65\n 2e-12 0.2 1.65\n"
    assert "increase" in raises(ls.LargeSignalError, ls.read_waves, write(work, "twice.txt", text), names)


# SIZE FILES

def python_reads(path):
    try:
        return "read", sizes.read(path)
    except sizes.SizesError as problem:
        return "refused", str(problem)


def tcl_reads(work, paths):
    outcomes = {path: ("read", {}) for path in paths}
    for line in magic_read(work, paths):
        words = line.split(" ", 3)
        if words[0] == "sizes" and len(words) == 4:
            outcomes[words[1]][1][words[2]] = words[3]
        elif words[0] == "refused" and len(words) > 1 and words[1] in outcomes:
            outcomes[words[1]] = ("refused", line)
    return outcomes


def same_outcome(python, tcl):
    if python[0] != tcl[0]:
        return False
    if python[0] == "refused":
        return True
    if set(python[1]) != set(tcl[1]):
        return False
    for name, value in python[1].items():
        if isinstance(value, float):
            try:
                if float(tcl[1][name]) != value:
                    return False
            except ValueError:
                return False
        elif tcl[1][name] != value:
            return False
    return True


def assert_both_alike(work, cases):
    paths = {name: write(work, name, text) for name, text in cases.items()}
    tcl = tcl_reads(work, list(paths.values()))
    differ = {name: (python_reads(path), tcl[path]) for name, path in paths.items()
              if not same_outcome(python_reads(path), tcl[path])}
    assert not differ, differ


def test_sizes_tcl_list_quoting(work):
    assert_both_alike(work, {
        "braced.sizes": "note {draft one}\n",
        "quoted.sizes": 'note "draft one"\n',
        "braced_number.sizes": "block_pf {4}\n",
    })


def test_sizes_unbalanced_brace(work):
    path = write(work, "open.sizes", "block_pf {4\n")
    tcl = tcl_reads(work, [path])[path]
    python = python_reads(path)
    assert python[0] == "refused" and tcl[0] == "refused" and "open.sizes:1" in tcl[1], (python, tcl)


def test_sizes_unicode_line_breaks_and_spaces(work):
    assert_both_alike(work, {
        "form_feed.sizes": "block_pf 4\fgate_bypass_pf 1\n",
        "line_separator.sizes": "block_pf 4\u2028gate_bypass_pf 1\n",
        "no_break_space.sizes": "block_pf\u00a04\n",
    })


def test_sizes_byte_order_mark(work):
    assert_both_alike(work, {"bom.sizes": "\ufeffblock_pf 4\ngate_bypass_pf 1\n"})


def test_sizes_infinite_value_refused(work):
    message = raises(sizes.SizesError, sizes.parse, "block_pf 1e400\n")
    assert "block_pf" in message


def test_sizes_radix_prefix_read_alike(work):
    # Tcl arithmetic reads 010 as octal and 0x10 as hex, so both readers refuse them
    paths = [write(work, name, text) for name, text in
             (("octal.sizes", "gate_feed_kohm 010\n"), ("hex.sizes", "rbias_kohm 0x10\n"))]
    env = {"PDK": "ihp-sg13g2", "GINTAR_ROOT": ROOT, "GINTAR_WORK": work,
           "DESIGN_SCRIPT": os.path.join(CASES, "sizing_probe_sizes.tcl"), "SIZES_FILES": " ".join(paths)}
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.join(ROOT, "flow", "batch.tcl")],
                 env=env)
    assert result.returncode == 0, result.stderr[-2000:]
    read_by_tcl = [line for line in result.stdout.splitlines() if line.startswith("number ")]
    assert not read_by_tcl, read_by_tcl
    for path in paths:
        raises(sizes.SizesError, sizes.read, path)


def test_sizes_written_value_reads_back(work):
    wrong = []
    for value in ("draft one", "draft\nspiral_k 0.9"):
        path = os.path.join(work, "out.sizes")
        try:
            sizes.write(path, {"block_pf": 4.0, "note": value}, "generated")
        except sizes.SizesError:
            continue
        if python_reads(path) != ("read", {"block_pf": 4.0, "note": value}):
            wrong.append((value, python_reads(path)))
    assert not wrong, wrong


def test_sizes_plain_files_read_alike(work):
    lines = [f"size_{index:05d}  {index * 0.001:.6g}" for index in range(20000)]
    assert_both_alike(work, {
        "crlf.sizes": "# heading\r\nblock_pf 4\r\ngate_bypass_pf\t1  \r\n\r\n",
        "numbers.sizes": "a 1e-3\nb +4\nc 4.\nd .5\ne -2E+3\n",
        "comment_unicode.sizes": "# Kopplung \u00b5m \u2013 \u03bb/4\nspiral_k 0.3\n",
        "long.sizes": "\n".join(lines) + "\n",
        "no_final_newline.sizes": "block_pf 4",
        "three_words.sizes": "block_pf 4 # pF\n",
    })


# DEVICE TABLES

HEADING = "corner,finger_um,fingers,length_um,width_um,ron_ohm,roff_ohm,coff_ff"


def device_outcomes(path):
    outcomes = []
    for reader, error in ((network.read_devices, network.DevicesError), (device.read_devices, device.DeviceError)):
        try:
            outcomes.append(("read", len(reader(path))))
        except error:
            outcomes.append(("refused", 0))
    return outcomes


def test_device_readers_refuse_non_positive_figures(work):
    wrong = []
    for row in ("tt,10,5,0.45,50,-28,60000,13.5", "tt,10,5,0.45,50,28,60000,0", "tt,10,5,0.45,50,28,-6e4,13.5"):
        path = write(work, "table.csv", f"{HEADING}\n{row}\n")
        if device_outcomes(path) != [("refused", 0), ("refused", 0)]:
            wrong.append((row, device_outcomes(path)))
    assert not wrong, wrong


def test_device_readers_agree_on_width(work):
    cases = {
        "off_width": "tt,10,10,0.45,100.05,10,30000,27\n",
        "near_twice": "tt,10,5,0.45,50,28,60000,13.5\ntt,10,5,0.45,50.0000001,28,60000,13.5\n",
    }
    wrong = []
    for name, rows in cases.items():
        outcomes = device_outcomes(write(work, f"{name}.csv", f"{HEADING}\n{rows}"))
        if outcomes[0] != outcomes[1]:
            wrong.append((name, outcomes))
    assert not wrong, wrong


def test_device_readers_take_crlf_and_comments(work):
    text = f"# generated\r\n{HEADING}\r\ntt,10,5,0.45,50,28,60000,13.5\r\n\r\nss_hot,10,5,0.45,50,30,50000,13\r\n"
    path = write(work, "crlf.csv", text)
    assert device_outcomes(path) == [("read", 2), ("read", 2)], device_outcomes(path)


# IDEAL DECKS

def test_sweep_points_refuse_descending_grid(work):
    raises(ValueError, ideal_spice.sweep_points, [7e9, 5.5e9, 4e9])


def test_ideal_output_with_extra_column_and_rounded_grid(work):
    text = (" frequency s21db_n1_pass s11db_n1_pass extra\n"
            " 4.00000000e+09 -0.31 -18 1\n 5.15000000e+09 -0.33 -17 1\n 5.85000000e+09 -0.39 -16 1\n")
    path = write(work, "extra.txt", text)
    asked = [4e9, 4e9 + 23 * 0.05e9, 4e9 + 37 * 0.05e9]
    data = ideal_spice.parse(path, ["s21db_n1_pass", "s11db_n1_pass"], asked)
    assert [value for _, value in data["s11db_n1_pass"]] == [-18.0, -17.0, -16.0], data
