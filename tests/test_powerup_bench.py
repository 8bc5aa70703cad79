import math
import os
import re
import shutil
import sys

import pytest

from benchlog import CASES, absent_logs, params_run, read, write
from benchlog import figures as post_figures
from benchlog import refused as post_refused
from common import ROOT, run

FIGURES = os.path.join(ROOT, "benches", "powerup_figures.py")
DECK = os.path.join(CASES, "powerup_ideal.sp")
NAMES = {"rail_peak_v", "ctl_peak_v", "rail_over_ns", "ctl_over_ns", "rail_final_v", "ctl_final_v", "rail_rest_v",
         "ctl_rest_v"}
RAMP_S = 1e-6
STOP_S = 2e-6
TOP_V = 3.63
CTL_TAU_S = 100e3 * 1e-12
TOLERANCE = 0.01

# Values of the ideal deck, of which a test changes only what it measures
PARAMS = {"ramp": RAMP_S, "stop": STOP_S, "level": 3.2, "tstep": 0.5e-9, "plateau": 3.0, "bump": 0.5,
          "bump_start": 1.1e-6, "bump_tau": 30e-9, "bump_late": 0.3, "bump_late_start": 1.4e-6, "rest_rail": 3.05,
          "rest_ctl": 3.21}


def ideal_run(work, **changes):
    return params_run(work, DECK, dict(PARAMS, **changes))


def figures(log):
    values = post_figures(FIGURES, log)
    assert set(values) == NAMES, f"printed {sorted(values)}"
    return values


def refused(work, text):
    post_refused(work, FIGURES, text)


def near(value, expected, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


# CLOSED FORMS

def root(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bump_over_s(height, level_above):
    """Time that height x exp(1 - x) spends above level_above, in units of bump_tau."""
    if height <= level_above:
        return 0.0
    excess = lambda x: x * math.exp(1 - x) - level_above / height  # noqa: E731
    return (root(excess, 1.0, 60.0) - root(excess, 0.0, 1.0)) * PARAMS["bump_tau"]


def ctl(time):
    slope = TOP_V / RAMP_S
    if time < RAMP_S:
        return slope * (time - CTL_TAU_S * (1 - math.exp(-time / CTL_TAU_S)))
    lag = slope * CTL_TAU_S * (1 - math.exp(-RAMP_S / CTL_TAU_S))
    return TOP_V - lag * math.exp(-(time - RAMP_S) / CTL_TAU_S)


def ctl_final():
    slope = TOP_V / RAMP_S
    lag = slope * CTL_TAU_S * (1 - math.exp(-RAMP_S / CTL_TAU_S))
    start = STOP_S - 0.05 * STOP_S
    decay = math.exp(-(start - RAMP_S) / CTL_TAU_S) - math.exp(-(STOP_S - RAMP_S) / CTL_TAU_S)
    return TOP_V - lag * CTL_TAU_S * decay / (STOP_S - start)


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("powerup_baseline"))
    ideal_run(folder)
    return folder


def copied(baseline, work):
    for name in ("powerup.txt", "run.log"):
        shutil.copy(os.path.join(baseline, name), work)
    return read(os.path.join(work, "run.log"))


def rows(work):
    lines = read(os.path.join(work, "powerup.txt")).splitlines()
    return lines[0], [line.split() for line in lines[1:]]


def rewrite(work, header, table):
    write(work, "powerup.txt", "\n".join([header] + [" ".join(words) for words in table]) + "\n")


# IDEAL RAIL AND CTL

def test_rail_with_two_bumps_and_an_rc_ctl(baseline, work):
    copied(baseline, work)
    values = figures(os.path.join(work, "run.log"))
    over = bump_over_s(0.5, 0.2) + bump_over_s(0.3, 0.2)
    crossing = root(lambda time: ctl(time) - 3.2, 0.0, STOP_S)
    assert near(values["rail_peak_v"], 3.5) and near(values["rail_over_ns"], over * 1e9), values
    assert near(values["ctl_peak_v"], ctl(STOP_S)) and near(values["ctl_over_ns"], (STOP_S - crossing) * 1e9), values
    assert near(values["rail_final_v"], 3.0, 1e-4) and near(values["ctl_final_v"], ctl_final(), 1e-4), values


@pytest.mark.parametrize("peak_v", [3.201, 3.199])
def test_rail_just_past_the_level(work, peak_v):
    height = peak_v - PARAMS["plateau"]
    values = figures(ideal_run(work, bump=height, bump_late=0.0))
    assert near(values["rail_peak_v"], peak_v, 1e-5), values
    if peak_v > 3.2:
        assert near(values["rail_over_ns"], bump_over_s(height, 0.2) * 1e9), values
        assert values["rail_over_ns"] > 0, values
    else:
        assert values["rail_over_ns"] == 0.0, values


# ngspice's B source passes the min() corner of the rail by about 0.4 mV, so
# the peak of a flat rail is held to 0.1 %.
def test_rail_that_never_crosses(work):
    values = figures(ideal_run(work, plateau=2.9, bump=0.0, bump_late=0.0))
    assert values["rail_over_ns"] == 0.0 and near(values["rail_peak_v"], 2.9, 1e-3), values
    assert near(values["rail_final_v"], 2.9, 1e-6), values


def test_level_from_the_log(baseline, work):
    text = copied(baseline, work)
    values = figures(write(work, "lower.log", text.replace("powerup_raw level_v 3.2", "powerup_raw level_v 3.1")))
    over = bump_over_s(0.5, 0.1) + bump_over_s(0.3, 0.1)
    assert near(values["rail_over_ns"], over * 1e9), values


def test_run_as_long_as_the_ramp(baseline, work):
    text = copied(baseline, work)
    header, table = rows(work)
    rewrite(work, header, [words for words in table if float(words[0]) <= RAMP_S * (1 + 1e-9)])
    values = figures(write(work, "ramp.log", text))
    assert near(values["ctl_peak_v"], ctl(RAMP_S)), values


# LOGS AND RUN FILE

def test_log_from_signoff_dir(baseline, work):
    copied(baseline, work)
    result = run([sys.executable, FIGURES], env={"SIGNOFF_DIR": work})
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert near(float(values["rail_final_v"]), 3.0, 1e-4), result.stdout


def test_missing_logs(work):
    absent_logs(work, FIGURES)


def test_missing_run_file(baseline, work):
    text = copied(baseline, work)
    os.remove(os.path.join(work, "powerup.txt"))
    refused(work, text)


def test_run_shorter_than_the_ramp(baseline, work):
    text = copied(baseline, work)
    header, table = rows(work)
    rewrite(work, header, [words for words in table if float(words[0]) <= 0.999 * RAMP_S])
    refused(work, text)


@pytest.mark.parametrize("damage", ["number", "short", "cut", "nan"])
def test_garbled_run_file(baseline, work, damage):
    text = copied(baseline, work)
    header, table = rows(work)
    middle = table[len(table) // 2]
    if damage == "number":
        middle[2] = "3.2.1"
    elif damage == "short":
        table[len(table) // 2] = middle[:-1]
    elif damage == "cut":
        table[-1][-1] = table[-1][-1][:4] + "e-"
    else:
        middle[3] = "nan"
    rewrite(work, header, table)
    refused(work, text)


@pytest.mark.parametrize("header", ["time v(vdd) v(ctl) v(rail)", "time v(vdd) v(rail)",
                                    "time v(vdd) v(rail) v(ctl) v(ctl_b)"])
def test_unexpected_header(baseline, work, header):
    text = copied(baseline, work)
    _, table = rows(work)
    rewrite(work, header, table)
    refused(work, text)


def test_time_that_turns_back(baseline, work):
    text = copied(baseline, work)
    header, table = rows(work)
    table[10][0], table[11][0] = table[11][0], table[10][0]
    rewrite(work, header, table)
    refused(work, text)


def test_rest_values_from_the_log(baseline, work):
    values = figures(os.path.join(baseline, "run.log"))
    assert values["rail_rest_v"] == pytest.approx(3.05) and values["ctl_rest_v"] == pytest.approx(3.21)


@pytest.mark.parametrize("kind", ["level_v", "ramp_s", "rest_v"])
def test_missing_log_line(baseline, work, kind):
    text = copied(baseline, work)
    refused(work, re.sub(rf"^powerup_raw {kind} .*\n", "", text, flags=re.M))


@pytest.mark.parametrize("kind, garbled", [("level_v", "3.2 3.2"), ("level_v", "-3.2"), ("ramp_s", "1e-6x"),
                                           ("ramp_s", "0"), ("level_v", "1e999"), ("rest_v", "3.1"),
                                           ("rest_v", "3.1 nan")])
def test_garbled_log_line(baseline, work, kind, garbled):
    text = copied(baseline, work)
    refused(work, re.sub(rf"^powerup_raw {kind} .*$", f"powerup_raw {kind} {garbled}", text, flags=re.M))


def test_repeated_log_line(baseline, work):
    refused(work, copied(baseline, work) + "powerup_raw ramp_s 1e-06\n")


def test_ngspice_error(baseline, work):
    refused(work, copied(baseline, work) + "Error: no such vector rail\n")
