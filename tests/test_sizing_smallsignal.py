import cmath
import math
import os
import re
import sys

import numpy as np

from common import ROOT

sys.path.insert(0, ROOT)
from sizing import kit, sizes as size_file, smallsignal, switch  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WELLS = switch.Wells(0.35e-12, 0.1e-12, 200)


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def ideal(work, name):
    return smallsignal.sparams(case(name), None, "pass", os.path.join(work, name.split(".")[0]))


def raises(function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except smallsignal.SmallSignalError:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments} {keywords}")


def db(value):
    return 20 * math.log10(abs(value))


# IDEAL TWO-PORTS

def test_matched_through(work):
    sweep = ideal(work, "sizing_through.spice")
    values = smallsignal.figures(sweep)
    assert abs(values["il_db"].db) < 1e-3, values
    assert values["s11_db"].db < -60 and values["s22_db"].db < -60, values
    assert len(sweep.frequency) == 61 and sweep.frequency[0] == 4e9 and sweep.frequency[-1] == 7e9


def test_pad_3db(work):
    values = smallsignal.figures(ideal(work, "sizing_pad_3db.spice"))
    assert abs(values["il_db"].db - 3.000) < 0.01, values
    assert values["s11_db"].db < -40 and values["s22_db"].db < -40, values


# A reflection read with the wrong sense (1 - 2 v) would give +0.5 here.
def test_shunt_25_ohm(work):
    sweep = ideal(work, "sizing_shunt_25.spice")
    values = smallsignal.figures(sweep)
    hand = 20 * math.log10(2 / (2 + 50 / 25))
    assert abs(-values["il_db"].db - hand) < 0.01, values
    assert abs(values["s11_db"].db - hand) < 0.01 and abs(values["s22_db"].db - hand) < 0.01, values
    assert np.all(np.abs(sweep.s11 + 0.5) < 1e-3) and np.all(np.abs(sweep.s22 + 0.5) < 1e-3)


def test_ports_kept_apart(work):
    sweep = ideal(work, "sizing_lpad.spice")
    assert np.all(np.abs(sweep.s11) < 1e-6), sweep.s11
    assert np.all(np.abs(sweep.s22 + 0.25) < 1e-6), sweep.s22
    assert np.all(np.abs(sweep.s21 - 0.5) < 1e-6) and np.all(np.abs(sweep.s12 - 0.5) < 1e-6)


def test_text_takes_no_switch_options(work):
    raises(smallsignal.sparams, case("sizing_through.spice"), None, "pass", work, fault="middle_open")
    raises(smallsignal.sparams, case("sizing_through.spice"), None, "pass", work, ctlb=0.0)


# GRID AND FIGURES

def test_grid_holds_band_edges(work):
    points = smallsignal.grid()
    for needed in (5.15e9, 5.5e9, 5.85e9):
        assert np.min(np.abs(points - needed)) < 1.0, needed
    raises(smallsignal.grid, 60)
    raises(smallsignal.grid, 1)


def sweep_of(state, frequency, s21, s11=None, s22=None):
    frequency = np.array(frequency)
    s21 = np.array(s21, dtype=complex)
    s11 = np.array(s11 if s11 is not None else s21 * 0.1, dtype=complex)
    s22 = np.array(s22 if s22 is not None else s21 * 0.1, dtype=complex)
    return smallsignal.Sweep(frequency, s21, s11, s22, s21, state)


def reversed_sweep(sweep):
    return smallsignal.Sweep(sweep.frequency[::-1], sweep.s21[::-1], sweep.s11[::-1],
                             sweep.s22[::-1], sweep.s12[::-1], sweep.state)


def magnitude(decibels):
    return 10 ** (decibels / 20)


# The points just past each edge hold the worst values and must not count.
def test_worst_in_band_either_order(work):
    frequency = [5.1499e9, 5.15e9, 5.5e9, 5.85e9, 5.8501e9]
    passing = sweep_of("pass", frequency, magnitude(np.array([-3.0, -0.5, -0.9, -0.7, -3.0])),
                       s11=magnitude(np.array([-5.0, -20.0, -14.0, -16.0, -5.0])),
                       s22=magnitude(np.array([-5.0, -13.0, -18.0, -15.0, -5.0])))
    blocking = sweep_of("block", frequency, magnitude(np.array([-20.0, -38.0, -36.0, -37.0, -20.0])))
    for order in (lambda sweep: sweep, reversed_sweep):
        values = smallsignal.figures({"pass": order(passing), "block": order(blocking)})
        assert abs(values["il_db"].db - 0.9) < 1e-9 and values["il_db"].frequency == 5.5e9, values
        assert abs(values["s11_db"].db + 14.0) < 1e-9 and values["s11_db"].frequency == 5.5e9, values
        assert abs(values["s22_db"].db + 13.0) < 1e-9 and values["s22_db"].frequency == 5.15e9, values
        assert abs(values["iso_db"].db - 36.0) < 1e-9 and values["iso_db"].frequency == 5.5e9, values


def test_edges_count_and_worst_at_edge(work):
    frequency = [5.0e9, 5.15e9, 5.5e9, 5.85e9]
    blocking = sweep_of("block", frequency, magnitude(np.array([-30.0, -38.0, -37.0, -35.5])))
    for order in (lambda sweep: sweep, reversed_sweep):
        value = smallsignal.figures(order(blocking))["iso_db"]
        assert abs(value.db - 35.5) < 1e-9 and value.frequency == 5.85e9, value


def test_no_point_in_band(work):
    blocking = sweep_of("block", [5.0e9, 5.1499e9, 5.8501e9], [0.01, 0.01, 0.01])
    raises(smallsignal.figures, blocking)
    raises(smallsignal.figures, {"through": blocking})


def test_below_limit_just_past(work):
    assert smallsignal.below({"tt": 30.0, "ss_hot": 29.99, "ff_hot": 30.01}, 30.0) == ["ss_hot"]


def row(fingers, il, iso, worst_return=-20.0, s22_ff_cold=-20.0):
    figure = smallsignal.Figure
    return {"fingers": fingers, "half_nh": 0.5, "k": 0.3,
            "il_db_tt": figure(il, 5.85e9), "il_db_ff_cold": figure(il - 0.02, 5.85e9),
            "s11_db_tt": figure(worst_return, 5.85e9), "s22_db_tt": figure(-20.0, 5.85e9),
            "s11_db_ff_cold": figure(-20.0, 5.85e9), "s22_db_ff_cold": figure(s22_ff_cold, 5.85e9),
            "iso_db_ss_hot": figure(iso, 5.15e9)}


def test_pick_least_loss_within_targets(work):
    rows = [row(30, 0.50, 34.99), row(35, 0.55, 36.0, s22_ff_cold=-11.99),
            row(40, 0.70, 35.0), row(45, 0.65, 37.0, worst_return=-12.0)]
    for order in (rows, rows[::-1]):
        assert smallsignal.pick(order)["fingers"] == 45
    assert smallsignal.pick(rows[:2]) is None


# OUTPUT READING

def write(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def good_output(points):
    lines = [" ".join(smallsignal.PORT_COLUMNS[1])]
    lines += [f"{frequency:.10e} 0.1 0.0 0.9 -0.1" for frequency in points]
    return "\n".join(lines) + "\n"


def test_output_read(work):
    points = smallsignal.grid()
    path = write(os.path.join(work, "good.txt"), good_output(points))
    table = smallsignal.read_wrdata(path, smallsignal.PORT_COLUMNS[1], points)
    assert np.all(table["s21_re"] == 0.9) and len(table["frequency"]) == 61


def test_missing_output(work):
    points = smallsignal.grid()
    raises(smallsignal.read_wrdata, os.path.join(work, "none.txt"), smallsignal.PORT_COLUMNS[1], points)
    raises(smallsignal.read_wrdata, write(os.path.join(work, "empty.txt"), ""),
           smallsignal.PORT_COLUMNS[1], points)
    deck = smallsignal.port_deck("no wrdata", case("sizing_through.spice"), 61, "run")
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("wrdata")) + "\n"
    raises(smallsignal.simulate, deck, os.path.join(work, "run"), "run")


def test_garbled_output(work):
    points = smallsignal.grid()
    good = good_output(points).splitlines()
    variants = {
        "header": ["frequency s21_re s21_im s11_re s11_im"] + good[1:],
        "number": good[:5] + [good[5].replace("0.9", "0.9x")] + good[6:],
        "nan": good[:5] + [good[5].replace("0.9", "nan")] + good[6:],
        "short": good[:5] + [good[5].rsplit(" ", 1)[0]] + good[6:],
        "rows": good[:-1],
        "grid": good[:5] + [good[5].replace("e+09", "e+08", 1)] + good[6:],
    }
    for name, lines in variants.items():
        path = write(os.path.join(work, f"{name}.txt"), "\n".join(lines) + "\n")
        raises(smallsignal.read_wrdata, path, smallsignal.PORT_COLUMNS[1], points)


# KIT DEVICES AGAINST A SECOND DECK

def norton(work, sizes, corner, state, ctlb):
    """Each port driven in turn by 20 mA into 50 ohm; S21 from v(p2), S11 and S22
    from the impedance looking into the switch."""
    ctl = "0" if state == "pass" else "{vdd}"
    nodeset_state = "pass" if ctlb == "{vdd}" else "block"
    deck = "\n".join([
        f"switch driven by Norton sources at {corner.name}",
        kit.header(corner).rstrip(),
        switch.netlist(sizes, WELLS).rstrip(),
        f"Vctl ctl 0 {ctl}", f"Vctlb ctlb 0 {ctlb}", "Vvdd vdd 0 {vdd}",
        switch.nodesets(sizes, corner.vdd, nodeset_state).rstrip(),
        "Iin1 0 p1 dc 0 ac 0.02", "Rterm1 p1 0 50",
        "Iin2 0 p2 dc 0 ac 0", "Rterm2 p2 0 50",
        ".control",
        "ac lin 1 5.5e9 5.5e9",
        "let a1 = real(v(p1))", "let b1 = imag(v(p1))", "let a2 = real(v(p2))", "let b2 = imag(v(p2))",
        'echo "drive1 $&a1 $&b1 $&a2 $&b2"',
        "alter @iin1[acmag]=0", "alter @iin2[acmag]=0.02",
        "ac lin 1 5.5e9 5.5e9",
        "let a1 = real(v(p1))", "let b1 = imag(v(p1))", "let a2 = real(v(p2))", "let b2 = imag(v(p2))",
        'echo "drive2 $&a1 $&b1 $&a2 $&b2"',
        ".endc", ".end"]) + "\n"
    output = kit.run_deck(deck, os.path.join(work, f"norton_{state}_{ctlb.strip('{}')}"), "norton")
    voltages = {}
    for drive in ("drive1", "drive2"):
        found = re.findall(rf"^{drive} (\S+) (\S+) (\S+) (\S+)\s*$", output, re.M)
        assert len(found) == 1, output[-2000:]
        numbers = [float(value) for value in found[0]]
        voltages[drive] = (complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3]))
    v1, v2 = voltages["drive1"]
    z_in = v1 / (0.02 - v1 / 50)
    w1, w2 = voltages["drive2"]
    z_out = w2 / (0.02 - w2 / 50)
    return {"s21": v2 / 0.5, "s11": (z_in - 50) / (z_in + 50), "s22": (z_out - 50) / (z_out + 50)}


def test_kit_point_against_norton_deck(work):
    sizes = size_file.read(smallsignal.SIZES)
    corner = kit.load_corners()["tt"]
    for state, ctlb in (("pass", "{vdd}"), ("block", "0")):
        sweep = smallsignal.sparams(sizes, corner, state, os.path.join(work, state), WELLS)
        index = smallsignal.at_frequency(sweep, 5.5e9)
        second = norton(work, sizes, corner, state, ctlb)
        assert abs(db(sweep.s21[index]) - db(second["s21"])) < 0.01, (state, sweep.s21[index], second)
        assert abs(cmath.phase(sweep.s21[index] / second["s21"])) < 1e-3, (state, sweep.s21[index], second)
        assert abs(db(sweep.s11[index]) - db(second["s11"])) < 0.01, (state, sweep.s11[index], second)
        assert abs(db(sweep.s22[index]) - db(second["s22"])) < 0.01, (state, sweep.s22[index], second)
        if state == "pass":
            assert db(sweep.s11[index]) < -10, sweep.s11[index]
        else:
            assert db(sweep.s21[index]) < -30, sweep.s21[index]

    gain = smallsignal.line_bias_gain(sizes, corner, os.path.join(work, "bias"), WELLS)
    held = norton(work, sizes, corner, "pass", "0")["s21"]
    biased = norton(work, sizes, corner, "pass", "{vdd}")["s21"]
    hand = db(biased) - db(held)
    assert abs(hand) > 0.02, "the two ctl_b levels must differ for the sign to mean anything"
    assert abs(gain.gain_db - hand) < 0.01, (gain, hand)


# With the limit set between the halved-width and intact figures, only the fault may count.
def test_corner_and_fault_tables_at_tt(work):
    sizes = size_file.read(smallsignal.SIZES)
    corner = kit.load_corners()["tt"]
    table = smallsignal.corner_table(sizes, [corner], os.path.join(work, "table"), WELLS)["tt"]
    assert table["il_db"].db < 3 and table["iso_db"].db > 30, table
    assert table["s11_db"].db < -10 and table["s22_db"].db < -10, table

    rows, caught = smallsignal.fault_isolation(sizes, [corner], os.path.join(work, "faults"), WELLS, limit=100)
    intact = rows["tt"]["intact"].db
    assert abs(intact - table["iso_db"].db) < 1e-9, (intact, table)
    assert rows["tt"]["halved_width"].db < intact - 3 and rows["tt"]["middle_open"].db < intact, rows
    limit = (rows["tt"]["halved_width"].db + min(intact, rows["tt"]["middle_open"].db)) / 2
    assert smallsignal.below({name: row["halved_width"].db for name, row in rows.items()}, limit) == ["tt"]
    assert caught["intact"] == ["tt"]
    _, caught = smallsignal.fault_isolation(sizes, [corner], os.path.join(work, "faults"), WELLS, limit=limit)
    assert caught == {"intact": [], "halved_width": ["tt"], "middle_open": []}, caught
