import math
import os
import re
import shutil
import sys
import tomllib

import pytest

from benchlog import CASES, absent_logs, params_run, read, write
from benchlog import figures as post_figures
from benchlog import refused as post_refused
from common import ROOT, run

FIGURES = os.path.join(ROOT, "benches", "switching_figures.py")
DECK = os.path.join(CASES, "switching_ideal.sp")
LIMITS = os.path.join(ROOT, "signoff", "spst.limits.toml")
FILES = ("switching_pass.txt", "switching_block.txt", "switching_to_pass.txt", "switching_to_block.txt")
NAMES = {"t_pass_ns", "t_block_ns", "step_in_v", "step_out_v", "vds_on_m1_v", "vds_on_m2_v", "vds_on_m3_v",
         "env_pass_mv", "env_block_mv"}
LN10 = math.log(10)
STEP_PEAK = (10 / 11) * (1 / 11) ** 0.1      # port step of the deck, 1 ns rise and 10 ns decay
EDGE_S = 5e-9
TIME_TOLERANCE = 0.02
STEP_TOLERANCE_V = 2e-3

# Values of the ideal deck, of which a test changes only what it measures
PARAMS = {"carrier": 5.5e9, "points": 40, "vddl": 1.2, "edge": EDGE_S, "rise": 20e-12, "steady_stop": 20e-9,
          "edge_stop": 40e-9, "a_in": 0.3162, "a_pass": 0.1, "a_block": 3e-3, "tau_pass": 5e-9,
          "tau_block": 5e-9, "delay_pass": 0.5e-9, "delay_block": 0.5e-9, "in_pass": 0.0, "in_block": 0.0,
          "bias": 0.05, "step_in_pass": 0.0, "step_out_pass": 0.0, "step_in_block": 0.0, "step_out_block": 0.0,
          "step_rise": 1e-9, "i1": 10e-3, "i2": -8e-3, "i3": 6e-3, "v1": 2.9, "v2": 2.0, "v3": 1.0, "w1": 0.5,
          "w2": 0.6, "w3": 0.7, "voff": 3.6, "von": 0.05, "leak": 0.005}


def ideal_run(work, **changes):
    """The ideal deck with the given values; returns its log."""
    return params_run(work, DECK, dict(PARAMS, **changes))


def figures(log):
    values = post_figures(FIGURES, log)
    assert set(values) == NAMES, f"printed {sorted(values)}"
    return values


def refused(work, text):
    post_refused(work, FIGURES, text)


def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return float(rows[row][bound])


def pass_ns(values):
    """From the input edge to 90 % of the pass envelope, which starts at the block envelope."""
    values = dict(PARAMS, **values)
    share = 10 * (values["a_pass"] - values["a_block"]) / values["a_pass"]
    return (values["tau_pass"] * math.log(share) + values["delay_pass"] - values["in_pass"]) * 1e9


def block_ns(values):
    values = dict(PARAMS, **values)
    return (values["tau_block"] * LN10 + values["delay_block"] - values["in_block"]) * 1e9


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    """One run of the deck with its own values, copied into a test's folder by runs()."""
    folder = str(tmp_path_factory.mktemp("switching_baseline"))
    ideal_run(folder)
    return folder


def runs(baseline, work):
    for name in FILES + ("run.log",):
        shutil.copy(os.path.join(baseline, name), work)
    return read(os.path.join(work, "run.log"))


def rows(work, name):
    lines = read(os.path.join(work, name)).splitlines()
    return lines[0], [line.split() for line in lines[1:]]


def rewrite(work, name, header, table):
    write(work, name, "\n".join([header] + [" ".join(words) for words in table]) + "\n")


# SPECIFICATION ROWS

def test_every_switching_row_is_printed(baseline, work):
    with open(LIMITS, "rb") as handle:
        wanted = {entry["figure"].split(".", 1)[1] for entry in tomllib.load(handle)["spec"]
                  if entry["figure"].startswith("switching.")}
    runs(baseline, work)
    assert {"t_pass_ns", "t_block_ns"} <= wanted <= set(figures(os.path.join(work, "run.log"))), wanted


# IDEAL CARRIERS

def test_exponential_envelopes_give_tau_ln10(work):
    changes = {"a_block": 0.0, "tau_pass": 5e-9, "tau_block": 8e-9, "delay_pass": 0.0, "delay_block": 0.0}
    values = figures(ideal_run(work, **changes))
    assert near(values["t_pass_ns"], 5 * LN10, TIME_TOLERANCE), values
    assert near(values["t_block_ns"], 8 * LN10, TIME_TOLERANCE), values
    assert near(values["env_pass_mv"], 100.0, 1e-3) and abs(values["env_block_mv"]) < 1e-3, values


def test_pass_counts_from_the_block_envelope_to_the_final_one(baseline, work):
    runs(baseline, work)
    values = figures(os.path.join(work, "run.log"))
    assert near(values["t_pass_ns"], pass_ns({}), 0.005) and near(values["t_block_ns"], block_ns({}), 0.005), values
    assert near(values["env_block_mv"], 3.0, 1e-3), values
    assert abs(values["step_in_v"]) < 1e-3 and abs(values["step_out_v"]) < 1e-3, values


def test_port_step_leaves_the_times(work):
    changes = {"step_in_pass": 0.2, "step_out_pass": 0.2, "step_in_block": -0.36, "step_out_block": -0.36,
               "bias": 0.4}
    values = figures(ideal_run(work, **changes))
    assert near(values["t_pass_ns"], pass_ns(changes), TIME_TOLERANCE), values
    assert near(values["t_block_ns"], block_ns(changes), TIME_TOLERANCE), values
    for name in ("step_in_v", "step_out_v"):
        assert abs(values[name] + 0.36 * STEP_PEAK) <= STEP_TOLERANCE_V, values


def test_fast_port_step_leaves_the_times(work):
    changes = {"step_in_pass": 1.0, "step_out_pass": 1.0, "step_in_block": -1.0, "step_out_block": -1.0,
               "step_rise": 0.1e-9, "a_block": 0.0, "tau_pass": 5e-9, "tau_block": 8e-9, "delay_pass": 0.0,
               "delay_block": 0.0}
    values = figures(ideal_run(work, **changes))
    assert near(values["t_pass_ns"], 5 * LN10, TIME_TOLERANCE), values
    assert near(values["t_block_ns"], 8 * LN10, TIME_TOLERANCE), values


def test_step_without_carrier_is_no_rf_edge(work):
    log = ideal_run(work, a_in=0.0, a_pass=0.0, a_block=0.0, step_in_pass=0.2, step_out_pass=0.2,
                    step_in_block=-0.36, step_out_block=-0.36)
    refused(work, read(log))


def test_carrier_that_does_not_change_is_no_rf_edge(work):
    refused(work, read(ideal_run(work, a_block=0.0995)))


@pytest.mark.parametrize("direction", ["t_pass_ns", "t_block_ns"])
@pytest.mark.parametrize("target_ns", [50.5, 49.5])
def test_switching_time_at_the_limit(work, direction, target_ns):
    tau = target_ns * 1e-9 / LN10
    values = figures(ideal_run(work, a_block=0.0, tau_pass=tau, tau_block=tau, delay_pass=0.0,
                               delay_block=0.0, edge_stop=70e-9))
    row = "switch_time_pass" if direction == "t_pass_ns" else "switch_time_block"
    assert abs(values[direction] - target_ns) <= 0.05, values
    assert (values[direction] > limit(row, "max")) == (target_ns > 50), values


def test_finer_run_reads_the_same(work):
    changes = {"points": 80, "a_block": 0.0, "tau_pass": 5e-9, "tau_block": 8e-9, "delay_pass": 0.0,
               "delay_block": 0.0}
    values = figures(ideal_run(work, **changes))
    assert near(values["t_pass_ns"], 5 * LN10, TIME_TOLERANCE), values
    assert near(values["t_block_ns"], 8 * LN10, TIME_TOLERANCE), values


def test_coarser_run_is_refused(work):
    refused(work, read(ideal_run(work, points=20)))


@pytest.mark.parametrize("slow", ["tau_pass", "tau_block"])
def test_envelope_that_never_reaches_its_level_is_refused(work, slow):
    refused(work, read(ideal_run(work, **{slow: 200e-9})))


# LOGIC EDGE

@pytest.mark.parametrize("in_pass, in_block", [(0.3e-9, -0.3e-9), (-0.3e-9, 0.3e-9)])
def test_logic_edge_is_taken_from_the_input(baseline, work, in_pass, in_block):
    runs(baseline, work)
    reference = figures(os.path.join(work, "run.log"))
    values = figures(ideal_run(work, in_pass=in_pass, in_block=in_block))
    assert abs(values["t_pass_ns"] - reference["t_pass_ns"] + in_pass * 1e9) <= 2e-3, (values, reference)
    assert abs(values["t_block_ns"] - reference["t_block_ns"] + in_block * 1e9) <= 2e-3, (values, reference)


@pytest.mark.parametrize("changes", [{"in_pass": 1.2e-9}, {"in_block": -1.2e-9}])
def test_input_far_from_its_nominal_edge_is_refused(work, changes):
    refused(work, read(ideal_run(work, **changes)))


# PORT STEPS

@pytest.mark.parametrize("steps, expected", [
    ((0.1, 0.3, -0.36, -0.1), (-0.36, 0.3)),
    ((0.36, 0.1, -0.1, -0.3), (0.36, -0.3))])
def test_port_step_of_largest_magnitude_in_both_orders(work, steps, expected):
    names = ("step_in_pass", "step_out_pass", "step_in_block", "step_out_block")
    values = figures(ideal_run(work, **dict(zip(names, steps))))
    assert abs(values["step_in_v"] - expected[0] * STEP_PEAK) <= STEP_TOLERANCE_V, values
    assert abs(values["step_out_v"] - expected[1] * STEP_PEAK) <= STEP_TOLERANCE_V, values


# CONDUCTING DRAIN VOLTAGE

@pytest.mark.parametrize("block_edge, pass_edge, expected", [
    ((2.9, 2.0, 1.0), (0.5, 0.6, 0.7), (2.9, 2.0, 1.0)),
    ((1.0, 2.0, 2.9), (0.5, 0.6, 0.7), (1.0, 2.0, 2.9)),
    ((0.5, 0.6, 0.7), (2.9, 2.0, 1.0), (2.9, 2.0, 1.0)),
    ((0.5, 0.6, 0.7), (1.0, 2.0, 2.9), (1.0, 2.0, 2.9))])
def test_conducting_vds_in_both_orders(work, block_edge, pass_edge, expected):
    changes = {f"v{device}": volts for device, volts in enumerate(block_edge, 1)}
    changes.update({f"w{device}": volts for device, volts in enumerate(pass_edge, 1)})
    values = figures(ideal_run(work, **changes))
    found = tuple(values[f"vds_on_m{device}_v"] for device in (1, 2, 3))
    assert all(abs(value - volts) <= 1e-6 for value, volts in zip(found, expected)), values


@pytest.mark.parametrize("leak, expected", [(0.0099, (2.9, 2.0, 1.0)), (0.0101, (3.6, 3.6, 3.6))])
def test_off_device_counts_only_above_one_percent(work, leak, expected):
    values = figures(ideal_run(work, leak=leak))
    found = tuple(values[f"vds_on_m{device}_v"] for device in (1, 2, 3))
    assert all(abs(value - volts) <= 1e-6 for value, volts in zip(found, expected)), values


def test_device_without_current_is_refused(baseline, work):
    text = runs(baseline, work)
    for name in ("switching_to_pass.txt", "switching_to_block.txt"):
        header, table = rows(work, name)
        rewrite(work, name, header, [words[:5] + ["0.0"] + words[6:] for words in table])
    refused(work, text)


# LOGS AND RUN FILES

def test_log_from_signoff_dir(baseline, work):
    runs(baseline, work)
    result = run([sys.executable, FIGURES], env={"SIGNOFF_DIR": work})
    assert result.returncode == 0, result.stderr
    assert re.search(r"^vds_on_m1_v = 2\.9$", result.stdout, re.M), result.stdout


def test_missing_logs(work):
    absent_logs(work, FIGURES)


@pytest.mark.parametrize("name", FILES)
def test_missing_run_file(baseline, work, name):
    text = runs(baseline, work)
    os.remove(os.path.join(work, name))
    refused(work, text)


@pytest.mark.parametrize("kind", ["carrier_hz", "vddl", "edge_s"])
def test_missing_log_line(baseline, work, kind):
    text = runs(baseline, work)
    refused(work, re.sub(rf"^switching_raw {kind} .*\n", "", text, flags=re.M))


def test_repeated_log_line(baseline, work):
    refused(work, runs(baseline, work) + "switching_raw vddl 1.2\n")


@pytest.mark.parametrize("kind, garbled", [("vddl", "1.2x"), ("edge_s", ""), ("edge_s", "0"),
                                           ("carrier_hz", "1e999"), ("carrier_hz", "5.5e9 5.5e9")])
def test_garbled_log_line(baseline, work, kind, garbled):
    text = runs(baseline, work)
    refused(work, re.sub(rf"^switching_raw {kind} .*$", f"switching_raw {kind} {garbled}", text, flags=re.M))


def test_ngspice_error(baseline, work):
    refused(work, runs(baseline, work) + "Error: no such vector id4\n")


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("damage", ["number", "short", "cut"])
def test_garbled_run_file(baseline, work, name, damage):
    text = runs(baseline, work)
    header, table = rows(work, name)
    if damage == "number":
        table[len(table) // 2][3] = "1.2.3"
    elif damage == "short":
        table[len(table) // 2] = table[len(table) // 2][:-2]
    else:
        table[-1][-1] = table[-1][-1][:5] + "e"
    rewrite(work, name, header, table)
    refused(work, text)


@pytest.mark.parametrize("header", [
    "time v(in) v(p1) v(p2) id1 id2 id3 vds1 vds2 vds4",
    "time v(in) v(p1) v(p2) vds1 vds2 vds3 id1 id2 id3",
    "time v(in) v(p2) v(p1) id1 id2 id3 vds1 vds2 vds3"])
def test_unexpected_header(baseline, work, header):
    text = runs(baseline, work)
    _, table = rows(work, "switching_to_block.txt")
    rewrite(work, "switching_to_block.txt", header, table)
    refused(work, text)


@pytest.mark.parametrize("name", ["switching_to_pass.txt", "switching_to_block.txt"])
@pytest.mark.parametrize("after_edge_s", [-1e-9, 0.2e-9, 8e-9])
def test_edge_run_that_ends_too_soon(baseline, work, name, after_edge_s):
    """Before the edge, within two carrier periods of it, and before the 90 % point."""
    text = runs(baseline, work)
    header, table = rows(work, name)
    rewrite(work, name, header, [words for words in table if float(words[0]) <= EDGE_S + after_edge_s])
    refused(work, text)


def test_steady_runs_exchanged(baseline, work):
    text = runs(baseline, work)
    os.rename(os.path.join(work, "switching_pass.txt"), os.path.join(work, "held.txt"))
    os.rename(os.path.join(work, "switching_block.txt"), os.path.join(work, "switching_pass.txt"))
    os.rename(os.path.join(work, "held.txt"), os.path.join(work, "switching_block.txt"))
    refused(work, text)


def test_edge_runs_exchanged(baseline, work):
    text = runs(baseline, work)
    os.rename(os.path.join(work, "switching_to_pass.txt"), os.path.join(work, "held.txt"))
    os.rename(os.path.join(work, "switching_to_block.txt"), os.path.join(work, "switching_to_pass.txt"))
    os.rename(os.path.join(work, "held.txt"), os.path.join(work, "switching_to_block.txt"))
    refused(work, text)


def test_input_that_turns_back_is_refused(baseline, work):
    text = runs(baseline, work)
    header, table = rows(work, "switching_to_block.txt")
    for words in table:
        if float(words[0]) > 30e-9:
            words[1] = "0.0"
    rewrite(work, "switching_to_block.txt", header, table)
    refused(work, text)
