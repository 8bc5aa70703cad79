import os
import re

from common import ROOT, run

BENCH = os.path.join(ROOT, "benches", "shunt.sp")
FIGURES = os.path.join(ROOT, "benches", "shunt_figures.py")


def ideal_run(work, case):
    """The shunt bench with the cell replaced by an ideal R and C."""
    with open(BENCH, encoding="utf-8") as handle:
        body = handle.read().splitlines()[1:]
    deck = os.path.join(work, "shunt_ideal.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write("shunt bench on ideal parts\n.param vdd=3.3\n")
        handle.write(f".include {os.path.join(ROOT, 'tests', 'cases', case)}\n")
        handle.write("\n".join(body) + "\n")
    result = run(["ngspice", "-b", deck], cwd=work)
    log = os.path.join(work, "run.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout)
    assert result.returncode == 0, result.stderr[-1000:]
    return log


def figures(log):
    result = run(["python3", FIGURES, log])
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


def refused(work, text):
    log = os.path.join(work, "garbled.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(text)
    result = run(["python3", FIGURES, log])
    assert result.returncode != 0, f"accepted: {text!r}"
    assert result.stdout == "", "no figure may be printed from a bad log"
    assert "shunt_figures" in result.stderr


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
