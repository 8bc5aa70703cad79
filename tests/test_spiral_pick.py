import os
import re

import pytest

from common import ROOT, run
from sizing import drawable, greenhouse
from sizing import sizes as size_file

CASES = os.path.join(ROOT, "tests", "cases")
ONE = os.path.join(CASES, "spiral_pick_one.tsv")
PAIRS = os.path.join(CASES, "spiral_pick_pairs.tsv")
SIZES = os.path.join(ROOT, "designs", "spst.sizes")
USER_K = 0.3

PICK_SCRIPT = """\
foreach part {options geometry netlist sizes spiral spiral_pick} {
    source [file join $env(GINTAR_ROOT) gintar $part.tcl]
}
if {[info exists env(SPIRAL_TABLE)]} {
    set gintar::spiral_rules::table $env(SPIRAL_TABLE)
}
unset -nocomplain gintar::spiral_rows
set sizes [gintar::read_sizes [file join $env(GINTAR_ROOT) designs spst.sizes]]
set handle [open $env(PICK_CASES)]
foreach line [split [read $handle] "\\n"] {
    if {$line eq ""} {
        continue
    }
    lassign $line name half k
    if {$half eq "sizes"} {
        set half [dict get $sizes spiral_half_nh]
    }
    if {[catch {gintar::spiral_for_k $half $k} row]} {
        puts "refused $name $row"
    } else {
        puts "picked $name [dict get $row turns] [dict get $row od_um] [dict get $row width_um]\\
            [dict get $row space_um] [dict get $row half_nh] [dict get $row k]"
    }
}
close $handle
"""


def picks(work, cases, table=None):
    """Outcome of gintar::spiral_for_k in plain tclsh for each named case (half_nh, k)."""
    script = os.path.join(work, "pick.tcl")
    listing = os.path.join(work, "pick_cases.txt")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write(PICK_SCRIPT)
    with open(listing, "w", encoding="utf-8") as handle:
        for name, (half, k) in cases.items():
            handle.write(f"{name} {half} {k}\n")
    env = {"GINTAR_ROOT": ROOT, "PICK_CASES": listing}
    if table is not None:
        env["SPIRAL_TABLE"] = table
    result = run(["tclsh", script], cwd=work, env=env)
    assert result.returncode == 0, result.stderr[-2000:]
    outcomes = {}
    for line in result.stdout.splitlines():
        words = line.split(" ", 2)
        if words[0] == "picked":
            values = words[2].split()
            outcomes[words[1]] = (int(values[0]), *(float(value) for value in values[1:]))
        elif words[0] == "refused":
            outcomes[words[1]] = words[2]
        else:
            raise AssertionError(f"unparsed tclsh line: {line}")
    assert set(outcomes) == set(cases), result.stdout[-2000:]
    return outcomes


def reversed_copy(work, path):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if not line.startswith("#")]
    target = os.path.join(work, "reversed_" + os.path.basename(path))
    with open(target, "w", encoding="utf-8") as handle:
        handle.write("\n".join(kept + [header] + rows[::-1]) + "\n")
    return target


def geometry(outcome):
    assert isinstance(outcome, tuple), outcome
    return outcome[:4]


def k_range_in(message):
    found = re.search(r"reaches k ([\d.]+) \(.*\) to ([\d.]+) \(", message)
    assert found, message
    return float(found.group(1)), float(found.group(2))


# LIMITS

def test_k_just_inside_and_outside_two_hundredths(work):
    outcomes = picks(work, {"above_in": (0.4, 0.3199), "above_out": (0.4, 0.3201),
                            "below_in": (0.4, 0.2801), "below_out": (0.4, 0.2799)}, ONE)
    for name in ("above_in", "below_in"):
        assert geometry(outcomes[name]) == (2, 200.0, 4.0, 20.0), outcomes[name]
    for name in ("above_out", "below_out"):
        assert "no drawable spiral reaches k" in outcomes[name], outcomes[name]
        assert k_range_in(outcomes[name]) == (0.3, 0.3), outcomes[name]


def test_half_just_outside_three_percent(work):
    # 0.4 nH lies within 3 % of 0.3884 to 0.4123 nH
    outcomes = picks(work, {"low_in": (0.3884, 0.3), "low_out": (0.3883, 0.3),
                            "high_in": (0.4123, 0.3), "high_out": (0.4124, 0.3)}, ONE)
    for name in ("low_in", "high_in"):
        assert geometry(outcomes[name]) == (2, 200.0, 4.0, 20.0), outcomes[name]
    for name in ("low_out", "high_out"):
        assert "no drawable spiral within 3 %" in outcomes[name], outcomes[name]


def test_bad_arguments_fail(work):
    outcomes = picks(work, {"word": ("0.4nH", 0.3), "negative": (-0.4, 0.3), "zero_k": (0.4, 0),
                            "whole_k": (0.4, 1.0), "empty": ("{}", 0.3)}, ONE)
    for name, outcome in outcomes.items():
        assert isinstance(outcome, str) and "gintar::spiral_for_k" in outcome, (name, outcome)


# ORDER

def test_two_candidates_in_either_order(work):
    cases = {"lower_rdc": (0.4, 0.3), "equal_od": (0.5, 0.4), "ends": (0.4, 0.8), "none_near": (0.6, 0.3)}
    for table in (PAIRS, reversed_copy(work, PAIRS)):
        outcomes = picks(work, cases, table)
        # 210 um at 1 ohm beats 200 um at 2 ohm, and at equal od the least rdc wins
        assert geometry(outcomes["lower_rdc"]) == (2, 210.0, 8.0, 20.0), (table, outcomes)
        assert geometry(outcomes["equal_od"]) == (3, 230.0, 8.0, 10.0), (table, outcomes)
        assert k_range_in(outcomes["ends"]) == (0.3, 0.62), (table, outcomes["ends"])
        assert "no drawable spiral within 3 %" in outcomes["none_near"], (table, outcomes["none_near"])

        rows = drawable.read(table)
        assert drawable.at_coupling(rows, 0.4, 0.3).geometry == (2, 210.0, 8.0, 20.0)
        assert drawable.at_coupling(rows, 0.5, 0.4).geometry == (3, 230.0, 8.0, 10.0)


# THE GENERATED TABLE

def test_agrees_with_drawable_on_the_generated_table(work):
    rows = drawable.read()
    sizes = size_file.read(SIZES)
    halves = (sizes["spiral_half_nh"], 0.35, 0.55)
    couplings = (0.25, 0.28, 0.30, 0.32, 0.36, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75)
    cases = {f"h{index}_k{k:g}": (half, k) for index, half in enumerate(halves) for k in couplings}
    outcomes = picks(work, cases)
    refusals = 0
    for name, (half, k) in cases.items():
        outcome = outcomes[name]
        try:
            expected = drawable.at_coupling(rows, half, k)
        except drawable.DrawableError:
            refusals += 1
            low, high = drawable.k_range(rows, half)
            assert k_range_in(outcome) == (round(low.k, 3), round(high.k, 3)), (name, outcome)
            continue
        assert geometry(outcome) == expected.geometry, (name, outcome, expected)
        assert outcome[4:] == pytest.approx((expected.half_nh, expected.k), rel=1e-9)
    assert 0 < refusals < len(cases)


def test_user_k_is_drawn_within_two_hundredths(work):
    # gintar::spst top -stages 3 -k 0.3 at the sizes' half inductance
    sizes = size_file.read(SIZES)
    outcome = picks(work, {"user": ("sizes", USER_K)})["user"]
    assert isinstance(outcome, tuple), outcome
    turns, od, width, space, half, k = outcome
    assert abs(k - USER_K) <= drawable.K_TOLERANCE, outcome

    # the same geometry summed afresh from its generated segments
    result = greenhouse.greenhouse(greenhouse.spiral_segments(turns, od, width, space))
    assert abs(result.k - USER_K) <= drawable.K_TOLERANCE, result
    fresh_half = (result.half_a + result.half_b) / 2 * 1e9
    assert abs(fresh_half / sizes["spiral_half_nh"] - 1) <= drawable.HALF_TOLERANCE, fresh_half


# BROKEN TABLES

def test_missing_garbled_and_short_tables_fail(work):
    expected = {os.path.join(work, "none.tsv"): "can't read",
                os.path.join(CASES, "spiral_pick_garbled.tsv"): "k is \"0.3k\", not a number",
                os.path.join(CASES, "spiral_pick_no_k.tsv"): "has no column k"}
    for table, words in expected.items():
        outcome = picks(work, {"any": (0.4, 0.3)}, table)["any"]
        assert isinstance(outcome, str) and words in outcome, (table, outcome)
