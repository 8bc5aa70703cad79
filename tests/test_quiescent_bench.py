import os
import re
import sys
import tomllib

import pytest

from benchlog import CASES, absent_logs, params_run, write
from benchlog import figures as post_figures
from benchlog import refused as post_refused
from common import ROOT, run

FIGURES = os.path.join(ROOT, "benches", "quiescent_figures.py")
DECK = os.path.join(CASES, "quiescent_ideal.sp")
LIMITS = os.path.join(ROOT, "signoff", "spst.limits.toml")
NAMES = {"idd_na", "idd_low_na", "idd_high_na", "ctlb_ua"}
VDD, VDDL = 3.3, 1.2
TIGHT = 1e-5


def figures(log):
    values = post_figures(FIGURES, log)
    assert set(values) == NAMES, f"printed {sorted(values)}"
    return values


def refused(work, text):
    post_refused(work, FIGURES, text)


def accepted(work, text):
    return figures(write(work, "edge.log", text))


def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return float(rows[row][bound])


def near(value, expected, tolerance=TIGHT):
    return abs(value - expected) <= tolerance * abs(expected)


def log_text(changes=None, extra=""):
    lines = {"idd_low": "4e-08 1.5e-08", "idd_high": "3e-08 2e-08", "ctlb": "3.2967e-06"}
    lines.update(changes or {})
    return "".join(f"quiescent_raw {kind} {rest}\n" for kind, rest in lines.items() if rest is not None) + extra


def ideal_run(work, **values):
    return params_run(work, DECK, values)


# RESISTOR STAND-IN

def test_resistor_load_through_ngspice(work):
    rdd, rddl, rdivider = 34e6, 1.2e9, 1e6
    values = figures(ideal_run(work, vdd=VDD, vddl=VDDL, rdd=rdd, rddl=rddl, rdivider=rdivider))
    low = VDD / rdd + VDDL / rddl
    high = (VDD - VDDL) / rdd + VDDL / rddl
    assert near(values["idd_low_na"], low * 1e9) and near(values["idd_high_na"], high * 1e9), values
    assert near(values["idd_na"], low * 1e9) and values["idd_na"] < limit("driver_static_current", "max"), values
    assert near(values["ctlb_ua"], VDD / (rdivider + 1e3) * 1e6), values


def test_resistor_load_just_past_the_limit(work):
    rdd = VDD / 99.1e-9
    values = figures(ideal_run(work, vdd=VDD, vddl=VDDL, rdd=rdd, rddl=VDDL / 1e-9, rdivider=1e6))
    assert near(values["idd_na"], 100.1) and values["idd_na"] > limit("driver_static_current", "max"), values


def test_every_quiescent_row_is_printed(work):
    with open(LIMITS, "rb") as handle:
        wanted = {entry["figure"].split(".", 1)[1] for entry in tomllib.load(handle)["spec"]
                  if entry["figure"].startswith("quiescent.")}
    assert "idd_na" in wanted and wanted <= set(accepted(work, log_text())), wanted


# LARGER STATE

@pytest.mark.parametrize("low, high", [("6e-08 4.01e-08", "6e-08 3.99e-08"), ("6e-08 3.99e-08", "6e-08 4.01e-08"),
                                       ("1.001e-07 0", "9.99e-08 0"), ("9.99e-08 0", "1.001e-07 0")])
def test_larger_state_just_past_the_limit(work, low, high):
    values = accepted(work, log_text({"idd_low": low, "idd_high": high}))
    totals = [sum(float(word) for word in pair.split()) * 1e9 for pair in (low, high)]
    assert near(values["idd_low_na"], totals[0]) and near(values["idd_high_na"], totals[1]), values
    assert near(values["idd_na"], 100.1) and values["idd_na"] > limit("driver_static_current", "max"), values


@pytest.mark.parametrize("low, high", [("9.99e-08 0", "5e-08 0"), ("5e-08 0", "9.99e-08 0")])
def test_larger_state_just_inside_the_limit(work, low, high):
    values = accepted(work, log_text({"idd_low": low, "idd_high": high}))
    assert near(values["idd_na"], 99.9) and values["idd_na"] < limit("driver_static_current", "max"), values


def test_good_log_reads(work):
    values = accepted(work, log_text())
    assert near(values["idd_low_na"], 55.0) and near(values["idd_high_na"], 50.0), values
    assert near(values["idd_na"], 55.0) and near(values["ctlb_ua"], 3.2967), values


def test_one_supply_may_give_back_current(work):
    values = accepted(work, log_text({"idd_high": "5e-08 -2e-08"}))
    assert near(values["idd_high_na"], 30.0), values


def test_total_within_the_sourcing_tolerance(work):
    values = accepted(work, log_text({"idd_low": "1e-09 -1.0009e-09"}))
    assert abs(values["idd_low_na"] + 0.0009) <= 1e-6, values


@pytest.mark.parametrize("state", ["idd_low", "idd_high"])
def test_negative_total(work, state):
    refused(work, log_text({state: "1e-09 -1.0011e-09"}))


def test_switch_current_of_either_sign(work):
    values = accepted(work, log_text({"ctlb": "-2e-06"}))
    assert near(values["ctlb_ua"], -2.0), values


# LOGS

def test_log_from_signoff_dir(work):
    write(work, "run.log", log_text())
    result = run([sys.executable, FIGURES], env={"SIGNOFF_DIR": work})
    assert result.returncode == 0, result.stderr
    assert re.search(r"^idd_na = 55$", result.stdout, re.M), result.stdout


def test_missing_logs(work):
    absent_logs(work, FIGURES)


def test_empty_log(work):
    refused(work, "")


@pytest.mark.parametrize("kind", ["idd_low", "idd_high", "ctlb"])
def test_missing_line(work, kind):
    refused(work, log_text({kind: None}))


def test_repeated_line(work):
    refused(work, log_text(extra="quiescent_raw idd_high 3e-08 2e-08\n"))


@pytest.mark.parametrize("kind, garbled", [("idd_low", "4e-08"), ("idd_high", "3e-08 2e-08 1e-08"),
                                           ("ctlb", "3.3e-06x"), ("idd_low", "nan 1e-08"),
                                           ("idd_high", "1e999 0"), ("ctlb", "-1e999"), ("ctlb", "")])
def test_garbled_line(work, kind, garbled):
    refused(work, log_text({kind: garbled}))


def test_unknown_kind(work):
    refused(work, log_text(extra="quiescent_raw idd_mid 3e-08 2e-08\n"))


def test_ngspice_error(work):
    refused(work, log_text(extra="Error: no such vector vddl#branch\n"))
