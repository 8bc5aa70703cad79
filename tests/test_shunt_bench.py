import os

from benchlog import figures as post_figures
from benchlog import ideal_run as bench_run
from benchlog import refused as post_refused
from common import ROOT, run

BENCH = os.path.join(ROOT, "benches", "shunt.sp")
FIGURES = os.path.join(ROOT, "benches", "shunt_figures.py")


def ideal_run(work, case):
    """The shunt bench with the cell replaced by an ideal R and C."""
    return bench_run(work, BENCH, case)


def figures(log):
    return post_figures(FIGURES, log)


def refused(work, text):
    post_refused(work, FIGURES, text)


def close(value, expected, tolerance=1e-3):
    return abs(value - expected) <= tolerance * abs(expected)


# 2 pi 5.5 GHz 200 fF = 6.912 mS, well below the 200 mS of the resistor, so a
# reading of |Y| in place of Im Y would give 5.8 pF here.
def test_ideal_parallel_rc(work):
    values = figures(ideal_run(work, "shunt_ideal_a.spice"))
    assert close(values["ron_ohm"], 5.0), values
    assert close(values["coff_ff"], 200.0), values
    assert close(values["ron_coff_fs"], 1000.0), values


def test_ideal_second_pair(work):
    values = figures(ideal_run(work, "shunt_ideal_b.spice"))
    assert close(values["ron_ohm"], 12.5), values
    assert close(values["coff_ff"], 40.0), values
    assert close(values["ron_coff_fs"], 500.0), values


GOOD = "shunt_raw op 0.01 0.002\nshunt_raw ac 5.5e9 0.1 0.00691150\n"


def test_good_log_reads(work):
    log = os.path.join(work, "good.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(GOOD)
    values = figures(log)
    assert close(values["ron_coff_fs"], 5.0 * 200.0, 1e-4), values


def test_missing_log(work):
    result = run(["python3", FIGURES, os.path.join(work, "no_such.log")])
    assert result.returncode != 0 and result.stdout == ""


def test_no_ac_line(work):
    refused(work, "shunt_raw op 0.01 0.002\n")


def test_no_op_line(work):
    refused(work, "shunt_raw ac 5.5e9 0.1 0.0069\n")


def test_garbled_number(work):
    refused(work, "shunt_raw op 0.01 0.002\nshunt_raw ac 5.5e9 0.1 0.00x69\n")


def test_short_line(work):
    refused(work, "shunt_raw op 0.01\nshunt_raw ac 5.5e9 0.1 0.0069\n")


def test_two_op_lines(work):
    refused(work, "shunt_raw op 0.01 0.002\n" + GOOD)


def test_ngspice_error(work):
    refused(work, GOOD + "Error: &frequency[0]: no such variable.\n")


def test_no_current(work):
    refused(work, "shunt_raw op 0.01 -0.002\nshunt_raw ac 5.5e9 0.1 0.0069\n")


def test_inductive_off_state(work):
    refused(work, "shunt_raw op 0.01 0.002\nshunt_raw ac 5.5e9 0.1 -0.0069\n")


def test_empty_log(work):
    refused(work, "")
