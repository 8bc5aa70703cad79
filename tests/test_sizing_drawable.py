import math
import os
import sys

import pytest

from common import ROOT

sys.path.insert(0, ROOT)
from sizing import drawable, sizes as size_file, smallsignal, study, switch  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "sizing_spiral_table.tsv")
HEADER = "\t".join(drawable.COLUMNS)
GOOD = "3\t120\t8\t2\t64\t0.3412\t0.571\t1.0721\t1.05\t0.82\t6100\t2300"


def spiral(half_nh, k, od_um=150.0, rdc=1.0, turns=2, width_um=8.0, space_um=2.0):
    inner = od_um - 2 * turns * width_um - 2 * (turns - 1) * space_um
    return drawable.Spiral(turns, od_um, width_um, space_um, inner, half_nh, k, 2 * half_nh * (1 + k),
                           2 * half_nh * (1 + k), rdc, 5000.0, 2000.0)


def refused(function, *arguments, kind=drawable.DrawableError, **options):
    with pytest.raises(kind) as caught:
        function(*arguments, **options)
    return str(caught.value)


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def sizes_for(row):
    return {"device_finger_um": 10.0, "device_fingers": 40.0, "device_length_um": 0.45, "lead_nh": 0.0225,
            "block_pf": 4.0, "gate_bypass_pf": 1.0, "ctlb_bypass_pf": 2.0, "gate_feed_kohm": 2.0,
            "pwell_feed_kohm": 10.0, "nwell_feed_kohm": 10.0, "rbias_kohm": 440.0, "rdown_kohm": 360.0,
            "strap_ohm": 1.0, "strap_ph": 49.7, **drawable.sizes_of(row)}


# TABLE

def test_case_table_reads(work):
    rows = drawable.read(CASE)
    assert len(rows) == 6
    first = rows[0]
    assert first.geometry == (3, 120.0, 8.0, 2.0) and first.inner_um == 64.0
    assert (first.half_nh, first.k, first.rdc_half_ohm, first.metal_area_um2) == (0.3412, 0.571, 0.82, 6100.0)
    assert drawable.find(rows, 2, 160, 8, 30).k == 0.301
    assert "no table row" in refused(drawable.find, rows, 2, 160, 8, 31)


def test_garbled_tables_fail(work):
    cases = {
        "no_header": GOOD + "\n",
        "no_rows": f"# only a comment\n{HEADER}\n",
        "missing_column": HEADER.replace("\tk\t", "\t") + "\n" + GOOD.replace("\t0.571\t", "\t") + "\n",
        "repeated_column": HEADER + "\tk\n" + GOOD + "\t0.5\n",
        "word": f"{HEADER}\n" + GOOD.replace("0.3412", "0.34nH") + "\n",
        "nan": f"{HEADER}\n" + GOOD.replace("0.3412", "nan") + "\n",
        "short": f"{HEADER}\n" + GOOD.rsplit("\t", 1)[0] + "\n",
        "spaces": f"{HEADER}\n" + GOOD.replace("\t", " ") + "\n",
        "half_turn": f"{HEADER}\n" + GOOD.replace("3\t120", "2.5\t120", 1) + "\n",
        "k_of_one": f"{HEADER}\n" + GOOD.replace("0.571", "1") + "\n",
        "negative_rdc": f"{HEADER}\n" + GOOD.replace("0.82", "-0.82") + "\n",
        "inner_outside": f"{HEADER}\n" + GOOD.replace("\t64\t", "\t121\t") + "\n",
        "same_geometry": f"{HEADER}\n{GOOD}\n" + GOOD.replace("0.3412", "0.35") + "\n",
    }
    for name, text in cases.items():
        message = refused(drawable.read, write(work, f"{name}.tsv", text))
        assert name + ".tsv" in message, (name, message)
    assert "No such file" in refused(drawable.read, os.path.join(work, "none.tsv"))


def test_extra_column_and_crlf_read(work):
    text = f"# comment\r\n{HEADER}\tnote\r\n{GOOD}\t7\r\n"
    rows = drawable.read(write(work, "extra.tsv", text))
    assert len(rows) == 1 and rows[0].k == 0.571


# CANDIDATES

def test_candidates_keep_least_od_then_least_rdc_in_either_order(work):
    rows = [spiral(0.40, 0.30, od_um=150), spiral(0.41, 0.31, od_um=140, turns=3),
            spiral(0.50, 0.50, od_um=160, rdc=1.2), spiral(0.51, 0.49, od_um=160, rdc=1.1, width_um=9),
            spiral(0.45, 0.30, od_um=170)]
    for order in (rows, rows[::-1]):
        kept = drawable.candidates(order)
        assert [each.geometry for each in kept] == [(3, 140.0, 8.0, 2.0), (2, 170.0, 8.0, 2.0),
                                                    (2, 160.0, 9.0, 2.0)], kept


def test_candidates_keep_the_least_resistance_beside_the_smallest_in_either_order(work):
    small = spiral(0.40, 0.30, od_um=140, rdc=2.0, width_um=4)
    wide = spiral(0.41, 0.31, od_um=220, rdc=0.8, width_um=12)
    middle = spiral(0.40, 0.31, od_um=180, rdc=1.2, width_um=8)
    for order in ([small, wide, middle], [middle, wide, small]):
        kept = drawable.candidates(order)
        assert sorted(each.geometry for each in kept) == sorted([small.geometry, wide.geometry]), kept


def test_candidates_just_past_each_limit(work):
    inside = [spiral(0.25, 0.2, od_um=200), spiral(0.65, 0.3, od_um=250)]
    outside = [spiral(0.2499, 0.4, od_um=200), spiral(0.6501, 0.5, od_um=200), spiral(0.45, 0.6, od_um=260)]
    kept = drawable.candidates(inside + outside)
    assert sorted(each.od_um for each in kept) == [200.0, 250.0] and len(kept) == 2, kept


def test_candidates_of_a_table_without_a_row_in_range_fail(work):
    assert "no drawable spiral" in refused(drawable.candidates, [spiral(0.2, 0.3), spiral(0.7, 0.3)])
    assert "no drawable spiral" in refused(drawable.candidates, [spiral(0.4, 0.3, od_um=260)])
    assert "no drawable spiral" in refused(drawable.candidates, [])


# K RANGE AND THE PICK AT K = 0.3

def test_k_range_ends_in_either_order(work):
    rows = [spiral(0.400, 0.45, od_um=150), spiral(0.4115, 0.22, od_um=200), spiral(0.3885, 0.62, od_um=120),
            spiral(0.4125, 0.10), spiral(0.387, 0.70)]
    for order in (rows, rows[::-1]):
        low, high = drawable.k_range(order, 0.4)
        assert (low.k, high.k) == (0.22, 0.62), (low, high)
    assert "within 3%" in refused(drawable.k_range, rows, 0.6)


def test_pick_at_k_within_three_percent_and_two_hundredths(work):
    rows = [spiral(0.4, 0.305, od_um=210, rdc=0.8), spiral(0.41, 0.285, od_um=190, rdc=0.9),
            spiral(0.4, 0.57, od_um=120, rdc=0.5), spiral(0.4125, 0.3, od_um=100, rdc=0.7),
            spiral(0.4, 0.3201, od_um=90, rdc=0.6), spiral(0.4, 0.31, od_um=180, rdc=0.8)]
    for order in (rows, rows[::-1]):
        # 0.7 ohm at 100 um is just outside 3 %; of the two at 0.8 ohm the smaller wins
        assert drawable.at_coupling(order, 0.4, 0.3).od_um == 180.0


def test_pick_at_k_refused_when_none_and_names_the_nearest(work):
    rows = [spiral(0.4, 0.3201, od_um=90), spiral(0.4125, 0.3, od_um=100), spiral(0.4, 0.57, od_um=120)]
    message = refused(drawable.at_coupling, rows, 0.4, 0.3)
    assert "k = 0.3" in message and "nearest" in message and "90 um" in message, message
    for order in (rows, rows[::-1]):
        assert drawable.nearest(order, 0.4, 0.3).od_um == 90.0
    chosen, refusal = study.compared_spiral(rows, 0.4)
    assert chosen.od_um == 90.0 and "nearest" in refusal
    chosen, refusal = study.compared_spiral(rows + [spiral(0.405, 0.31, od_um=300)], 0.4)
    assert chosen.od_um == 300.0 and refusal == ""


# CHOICE ON THE SCHEMATIC

def figure(value):
    return smallsignal.Figure(value, 5.5e9)


def row(name, loss, isolation, worst_return=-20.0):
    return {"fingers": name, "half_nh": 0.4, "k": 0.5, "il_db_tt": figure(loss), "il_db_ff_cold": figure(loss - 0.01),
            "s11_db_tt": figure(worst_return), "s22_db_tt": figure(-20.0), "s11_db_ff_cold": figure(-20.0),
            "s22_db_ff_cold": figure(-20.0), "iso_db_ss_hot": figure(isolation)}


def test_choice_meets_the_target_in_either_order(work):
    rows = [row(1, 0.70, 35.6), row(2, 0.65, 35.5), row(3, 0.60, 35.49), row(4, 0.55, 38.0, -11.99)]
    for order in (rows, rows[::-1]):
        chosen, met = smallsignal.pick_or_isolate(order, 35.5, -12.0)
        assert (chosen["fingers"], met) == (2, True)


def test_choice_short_of_the_target_takes_the_most_isolation(work):
    rows = [row(1, 0.60, 33.1), row(2, 0.70, 34.2), row(3, 0.50, 35.0, -11.99), row(4, 0.65, 34.19)]
    for order in (rows, rows[::-1]):
        chosen, met = smallsignal.pick_or_isolate(order, 35.5, -12.0)
        assert (chosen["fingers"], met) == (2, False)
    message = refused(smallsignal.pick_or_isolate, [rows[2]], 35.5, -12.0, kind=smallsignal.SmallSignalError)
    assert "return loss" in message
    garbled = dict(rows[0], iso_db_ss_hot=figure(math.nan))
    refused(smallsignal.pick_or_isolate, [garbled], 35.5, -12.0, kind=smallsignal.SmallSignalError)


def test_sizes_heading_says_generated_either_way(work):
    for met in (True, False):
        lines = study.heading(met).splitlines()
        assert "Generated by make sizing" in lines[1], lines
    assert "No drawable spiral reaches" in study.heading(False)


# INDUCTOR3 LINE

def test_inductor3_line_by_hand(work):
    rows = drawable.read(CASE)
    values = sizes_for(rows[0])
    text = switch.netlist(values, table=rows)
    assert text.splitlines()[0] == f".include {switch.SPIRAL_MODEL}"
    found = [line for line in text.splitlines() if "inductor3" in line]
    assert len(found) == 1, text
    words = found[0].split()
    assert words[:6] == ["XL1", "a", "c", "b", "0", "inductor3"], words
    parameters = dict(word.split("=") for word in words[6:])
    assert sorted(parameters) == sorted(["w", "s", "d", "nr_r", "lh", "k", "rdc", "cs", "cp", "rsub", "lead"])
    assert (parameters["w"], parameters["s"], parameters["d"], parameters["nr_r"]) == ("8u", "2u", "64u", "3")
    assert float(parameters["lh"]) == pytest.approx(0.3412e-9, rel=1e-9)
    assert float(parameters["k"]) == 0.571 and float(parameters["rdc"]) == 0.82
    assert float(parameters["cp"]) == 0 and float(parameters["lead"]) == pytest.approx(22.5e-12, rel=1e-9)
    # 3.233 aF x 6100 um2 + 31.175 aF x 2300 um = 91.42 fF; 0.5 ohm m / (4 x 52.126 um) = 2398 ohm
    assert float(parameters["cs"]) == pytest.approx(91.4238e-15, rel=1e-4)
    assert float(parameters["rsub"]) == pytest.approx(2398.0, rel=1e-4)
    assert not any(line.split()[0] in ("La", "Lb", "Kab", "Rsa", "Rsb", "Llead") for line in text.splitlines())


def test_inductor3_line_refusals(work):
    rows = drawable.read(CASE)
    values = sizes_for(rows[0])
    for key, value in (("spiral_k", 0.3), ("spiral_half_nh", 0.35), ("spiral_rdc_ohm", 0.83)):
        message = refused(switch.netlist, dict(values, **{key: value}), table=rows, kind=switch.SwitchError)
        assert key in message, message
    message = refused(switch.netlist, dict(values, spiral_outer_um=121.0), table=rows, kind=switch.SwitchError)
    assert "no table row" in message
    refused(switch.netlist, dict(values, lead_nh=-0.01), table=rows, kind=switch.SwitchError)
    message = refused(switch.netlist, values, table=rows, model=os.path.join(work, "none.lib"),
                      kind=switch.SwitchError)
    assert "no spiral model" in message


def test_design_spiral_is_a_row_of_the_generated_table(work):
    values = size_file.read(os.path.join(ROOT, "designs", "spst.sizes"))
    assert "spiral_q" not in values
    found = drawable.of_sizes(values, drawable.read())
    assert (found.half_nh, found.k, found.rdc_half_ohm) == pytest.approx(
        (values["spiral_half_nh"], values["spiral_k"], values["spiral_rdc_ohm"]), rel=1e-5)
