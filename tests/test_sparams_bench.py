import cmath
import math
import os
import re
import tomllib

import pytest

from benchlog import absent_logs, read, write
from benchlog import figures as post_figures
from benchlog import ideal_run as bench_run
from benchlog import refused as post_refused
from common import ROOT, run
import pex_crosscheck

BENCH = os.path.join(ROOT, "benches", "sparams.sp")
FIGURES = os.path.join(ROOT, "benches", "sparams_figures.py")
LIMITS = os.path.join(ROOT, "signoff", "spst.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "spst.toml")
Z0 = 50.0
LOW_HZ, HIGH_HZ = 5.15e9, 5.85e9
POINTS = 29
GRID = [LOW_HZ + index * (HIGH_HZ - LOW_HZ) / (POINTS - 1) for index in range(POINTS)]
FLOOR_DB = -200.0
DIVIDER_MAX_UA = 5.0          # the project's divider_current row
TIGHT_DB = 1e-4
TIGHT_UA = 1e-4
NAMES = {"il_db", "iso_db", "s11_db", "s22_db", "divider_ua", "il_ghz", "iso_ghz", "s11_ghz", "s22_ghz"}


def ideal_run(work, case):
    return bench_run(work, BENCH, case)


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


# NETWORKS
# A cascade of series impedances and shunt admittances between 50 ohm ports

def sparams(elements):
    a, b, c, d = 1, 0, 0, 1
    for kind, value in elements:
        if kind == "series":
            a, b, c, d = a, a * value + b, c, c * value + d
        else:
            a, b, c, d = a + b * value, b, c + d * value, d
    denominator = a + b / Z0 + c * Z0 + d
    return {"s21": 2 / denominator,
            "s11": (a + b / Z0 - c * Z0 - d) / denominator,
            "s22": (-a + b / Z0 - c * Z0 + d) / denominator}


def inductor(henry):
    return lambda omega: 1j * omega * henry


def capacitor(farad):
    return lambda omega: 1 / (1j * omega * farad)


def tank(ohm, henry, farad):
    return lambda omega: 1 / (1 / ohm + 1 / (1j * omega * henry) + 1j * omega * farad)


def db(value):
    return 20 * math.log10(abs(value))


def worst(pairs, pick):
    """(value, GHz) of the greatest or least value, the lower frequency on a tie."""
    best = pairs[0]
    for pair in pairs[1:]:
        if (pick == "max" and pair[0] > best[0]) or (pick == "min" and pair[0] < best[0]):
            best = pair
    return best


def expected(pass_network, block_network):
    """Figures of stand-ins whose pass and block states are a series element,
    and in the block state a shunt element at the output as well."""
    rows = []
    for hertz in GRID:
        omega = 2 * math.pi * hertz
        passing = sparams([("series", pass_network(omega))])
        blocking = sparams([("series", pass_network(omega)), ("shunt", 1 / block_network(omega))])
        rows.append((round(hertz / 1e9, 9), passing, blocking))
    picks = {"il": worst([(-db(p["s21"]), ghz) for ghz, p, _ in rows], "max"),
             "iso": worst([(-db(b["s21"]), ghz) for ghz, _, b in rows], "min"),
             "s11": worst([(db(p["s11"]), ghz) for ghz, p, _ in rows], "max"),
             "s22": worst([(db(p["s22"]), ghz) for ghz, p, _ in rows], "max")}
    values = {f"{name}_db": value for name, (value, _) in picks.items()}
    values.update({f"{name}_ghz": ghz for name, (_, ghz) in picks.items()})
    return values


def assert_near(values, wanted, tolerance=TIGHT_DB):
    wrong = {name: (values[name], value) for name, value in wanted.items()
             if abs(values[name] - value) > tolerance}
    assert not wrong, wrong


# DECK

def instances():
    return {words[0].lower(): words[1:] for words in (line.split() for line in read(BENCH).splitlines())
            if words and words[0][:1] in "Xx"}


def sources():
    found = {}
    for words in (line.split() for line in read(BENCH).splitlines()):
        if words and words[0][:1] in "Vv" and len(words) >= 5 and words[2] == "0":
            found[words[1]] = words[4]
    return found


def test_deck_holds_one_switch_per_state():
    with open(CONFIG, "rb") as handle:
        cell = tomllib.load(handle)["vars"]["switch"]
    found = instances()
    assert sorted(found) == ["xblock", "xpass"], found
    assert all(len(nodes) == 7 and nodes[6] == cell and nodes[5] == "0" for nodes in found.values()), found


@pytest.mark.parametrize("state, ctl, ctl_b", [("pass", "0", "{vdd}"), ("block", "{vdd}", "0")])
def test_deck_sets_each_state_from_sources(state, ctl, ctl_b):
    nodes = instances()["x" + state]
    levels = sources()
    assert (levels[nodes[2]], levels[nodes[3]], levels[nodes[4]]) == (ctl, ctl_b, "{vdd}"), (nodes, levels)


def test_deck_sweeps_the_band_on_the_post_script_grid():
    sweeps = re.findall(r"^ac\s+lin\s+(\S+)\s+(\S+)\s+(\S+)\s*$", read(BENCH), re.M)
    assert len(sweeps) == 2, sweeps
    for count, start, stop in sweeps:
        assert (int(count), float(start), float(stop)) == (POINTS, LOW_HZ, HIGH_HZ), sweeps


def test_every_sparams_row_is_printed(work):
    rows = []
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            rows += [entry["figure"] for entry in tomllib.load(handle).get("spec", [])]
    wanted = {figure.split(".", 1)[1] for figure in rows if figure.startswith("sparams.")}
    assert {"il_db", "iso_db", "s11_db", "s22_db"} <= wanted, wanted
    assert wanted <= set(accepted(work, log_text())), wanted


# IDEAL STAND-INS

def test_matched_through(work):
    values = figures(ideal_run(work, "sparams_through.spice"))
    assert_near(values, {"il_db": 0.0, "iso_db": 0.0, "s11_db": FLOOR_DB, "s22_db": FLOOR_DB}, 1e-6)
    assert abs(values["divider_ua"] - 3.3 / 0.8) <= TIGHT_UA, values


def test_half_power_pad(work):
    values = figures(ideal_run(work, "sparams_pad.spice"))
    assert_near(values, {"il_db": 10 * math.log10(2), "iso_db": 10 * math.log10(2)})
    assert values["s11_db"] < -60 and values["s22_db"] < -60, values


def test_loss_just_past_its_limit(work):
    resistor = 33.505759
    values = figures(ideal_run(work, "sparams_series.spice"))
    assert_near(values, {"il_db": 2.51, "s11_db": db(resistor / (2 * Z0 + resistor)),
                         "s22_db": db(resistor / (2 * Z0 + resistor))})
    assert values["il_db"] > limit("insertion_loss", "max"), values


def test_isolation_just_past_its_limit(work):
    values = figures(ideal_run(work, "sparams_states.spice"))
    assert_near(values, {"il_db": 0.0, "iso_db": 29.99})
    assert values["iso_db"] < limit("isolation", "min"), values


@pytest.mark.parametrize("case, row, worse, better", [
    ("sparams_match_in.spice", "return_loss_in", "s11_db", "s22_db"),
    ("sparams_match_out.spice", "return_loss_out", "s22_db", "s11_db")])
def test_return_loss_just_past_its_limit(work, case, row, worse, better):
    shunt = 1 / (1 / 200 + 1 / (56.325485 + Z0))
    values = figures(ideal_run(work, case))
    assert_near(values, {worse: -9.99, better: db((shunt - Z0) / (shunt + Z0))})
    assert values[worse] > limit(row, "max") > values[better], values


@pytest.mark.parametrize("case, pass_network, block_network, edges", [
    ("sparams_low_edge.spice", capacitor(1e-12), inductor(0.1e-9), (5.15, 5.85, 5.15)),
    ("sparams_high_edge.spice", inductor(1e-9), capacitor(10e-12), (5.85, 5.15, 5.85))])
def test_worst_point_at_either_edge(work, case, pass_network, block_network, edges):
    values = figures(ideal_run(work, case))
    wanted = expected(pass_network, block_network)
    assert (wanted["il_ghz"], wanted["iso_ghz"], wanted["s11_ghz"]) == edges, wanted
    assert_near(values, wanted)


def test_worst_point_inside_the_band(work):
    values = figures(ideal_run(work, "sparams_centre.spice"))
    wanted = expected(tank(20, 0.2e-9, 4.186826e-12), tank(10, 10e-12, 83.73652e-12))
    assert {wanted[f"{name}_ghz"] for name in ("il", "iso", "s11", "s22")} == {5.5}, wanted
    assert_near(values, wanted)
    assert abs(values["il_db"] - db(1.2)) <= TIGHT_DB, values


def test_divider_current_just_past_its_limit(work):
    values = figures(ideal_run(work, "sparams_divider.spice"))
    assert abs(values["divider_ua"] - 5.01) <= TIGHT_UA, values
    assert values["divider_ua"] > DIVIDER_MAX_UA, values


def test_divider_current_sourced_by_the_switch(work):
    values = figures(ideal_run(work, "sparams_sourcing.spice"))
    assert abs(values["divider_ua"] + 2.0) <= TIGHT_UA, values


# LOGS

def numbers(values):
    return " ".join(f"{value:.6g}" for value in values)


def log_lines():
    return {"divider": "4.125e-06",
            "forward_hz": numbers(GRID),
            "pass_s21": numbers([0.9] * POINTS),
            "pass_s11": numbers([0.1] * POINTS),
            "block_s21": numbers([0.01] * POINTS),
            "reverse_hz": numbers(GRID),
            "pass_s22": numbers([0.2] * POINTS)}


def log_text(changes=None, extra=""):
    lines = log_lines()
    lines.update(changes or {})
    return "".join(f"sparams_raw {kind} {rest}\n" for kind, rest in lines.items() if rest is not None) + extra


def test_good_log_reads(work):
    values = accepted(work, log_text())
    assert_near(values, {"il_db": -db(0.9), "iso_db": 40.0, "s11_db": -20.0, "s22_db": db(0.2), "il_ghz": 5.15,
                         "iso_ghz": 5.15, "s11_ghz": 5.15, "s22_ghz": 5.15}, 1e-5)
    assert abs(values["divider_ua"] - 4.125) <= TIGHT_UA, values


def test_log_from_signoff_dir(work):
    write(work, "run.log", log_text())
    result = run(["python3", FIGURES], env={"SIGNOFF_DIR": work})
    assert result.returncode == 0, result.stderr
    assert re.search(r"^iso_db = 40$", result.stdout, re.M), result.stdout


def test_missing_logs(work):
    absent_logs(work, FIGURES)


def test_empty_log(work):
    refused(work, "")


@pytest.mark.parametrize("kind", list(log_lines()))
def test_missing_line(work, kind):
    refused(work, log_text({kind: None}))


def test_duplicated_line(work):
    refused(work, log_text(extra="sparams_raw divider 4e-06\n"))


def test_unparsed_number(work):
    refused(work, log_text({"pass_s11": numbers([0.1] * (POINTS - 1)) + " 0.1x"}))


def test_short_line(work):
    refused(work, log_text({"block_s21": numbers([0.01] * (POINTS - 1))}))


def test_long_line(work):
    refused(work, log_text({"pass_s22": numbers([0.2] * (POINTS + 1))}))


def test_unknown_kind(work):
    refused(work, log_text(extra="sparams_raw block_s11 " + numbers([0.9] * POINTS) + "\n"))


def test_ngspice_error(work):
    refused(work, log_text(extra="Error: no such vector passout\n"))


def test_stray_prefixed_line(work):
    refused(work, log_text(extra="sparams_raw\n"))


@pytest.mark.parametrize("value", ["nan", "inf", "1e999"])
def test_magnitude_not_a_number(work, value):
    refused(work, log_text({"pass_s21": numbers([0.9] * (POINTS - 1)) + " " + value}))


def test_divider_not_a_number(work):
    refused(work, log_text({"divider": "1e999"}))


def test_negative_magnitude(work):
    refused(work, log_text({"pass_s11": numbers([0.1] * (POINTS - 1) + [-0.1])}))


@pytest.mark.parametrize("kind", ["pass_s21", "block_s21", "pass_s11", "pass_s22"])
def test_gain_just_past_the_slack(work, kind):
    refused(work, log_text({kind: numbers([0.01] * (POINTS - 1) + [1.0011])}))


def test_gain_just_inside_the_slack(work):
    values = accepted(work, log_text({"pass_s21": numbers([0.9] * (POINTS - 1) + [1.0009])}))
    assert abs(values["il_db"] + 20 * math.log10(0.9)) <= 1e-5, values


@pytest.mark.parametrize("kind", ["pass_s21", "block_s21"])
def test_no_transmission(work, kind):
    refused(work, log_text({kind: numbers([0.01] * (POINTS - 1) + [0])}))


@pytest.mark.parametrize("kind, name", [("pass_s11", "s11_db"), ("pass_s22", "s22_db")])
def test_no_reflection_is_held_at_the_floor(work, kind, name):
    values = accepted(work, log_text({kind: numbers([0] * POINTS)}))
    assert values[name] == FLOOR_DB, values


def test_smallest_reflection_above_the_floor(work):
    values = accepted(work, log_text({"pass_s11": numbers([1.1e-10] * POINTS)}))
    assert abs(values["s11_db"] - db(1.1e-10)) <= 1e-3, values


@pytest.mark.parametrize("kind", ["forward_hz", "reverse_hz"])
def test_grid_off_the_band(work, kind):
    shifted = [GRID[0] * (1 - 2e-6)] + GRID[1:]
    refused(work, log_text({kind: numbers(shifted)}))


def test_grid_within_print_resolution(work):
    nudged = [GRID[0] * (1 + 5e-7)] + GRID[1:]
    values = accepted(work, log_text({"forward_hz": numbers(nudged)}))
    assert abs(values["il_ghz"] - 5.15) <= 1e-5, values


def test_reverse_sweep_on_another_grid(work):
    refused(work, log_text({"reverse_hz": numbers(reversed(GRID))}))


# WORST POINT
# One line holds two unequal bad values at the band edges, in either order,
# on a background of good ones.

CASES = {
    "il_db": ("pass_s21", 0.9, (0.5, 0.6), lambda value: -db(value)),
    "iso_db": ("block_s21", 0.01, (0.05, 0.04), lambda value: -db(value)),
    "s11_db": ("pass_s11", 0.1, (0.4, 0.3), db),
    "s22_db": ("pass_s22", 0.2, (0.4, 0.3), db),
}


@pytest.mark.parametrize("order", ["low_first", "high_first"])
@pytest.mark.parametrize("name", list(CASES))
def test_worst_of_two_unequal_edges(work, name, order):
    kind, background, (worse, other), to_db = CASES[name]
    ends = (worse, other) if order == "low_first" else (other, worse)
    line = [ends[0]] + [background] * (POINTS - 2) + [ends[1]]
    values = accepted(work, log_text({kind: numbers(line)}))
    ghz = 5.15 if order == "low_first" else 5.85
    assert abs(values[name] - to_db(worse)) <= 1e-5, values
    assert values[name.replace("_db", "_ghz")] == ghz, values


@pytest.mark.parametrize("name", list(CASES))
def test_worst_inside_the_band(work, name):
    kind, background, (worse, other), to_db = CASES[name]
    line = [other] + [background] * (POINTS - 1)
    line[17] = worse
    values = accepted(work, log_text({kind: numbers(line)}))
    assert abs(values[name] - to_db(worse)) <= 1e-5, values
    assert abs(values[name.replace("_db", "_ghz")] - GRID[17] / 1e9) <= 1e-6, values


def test_tie_keeps_the_lower_frequency(work):
    line = [0.9] * POINTS
    line[4] = line[20] = 0.7
    values = accepted(work, log_text({"pass_s21": numbers(line)}))
    assert abs(values["il_ghz"] - GRID[4] / 1e9) <= 1e-6, values


def test_cascade_against_closed_forms():
    series = sparams([("series", 33.0)])
    assert cmath.isclose(series["s21"], 2 * Z0 / (2 * Z0 + 33.0)) and cmath.isclose(series["s11"], 33.0 / 133.0)
    shunt = sparams([("shunt", 1 / 10.0)])
    assert cmath.isclose(shunt["s21"], 20.0 / 70.0) and cmath.isclose(shunt["s22"], -50.0 / 70.0)


# CROSS-CHECK OF THE EXTRACTED SWITCH
# The simulations themselves run only after make pex; these hold its readers
# and its comparison.

SUBCKT = ".subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss\nR1 rf_in rf_out 1\n.ends gintar_spst\n"
SUMMARY = ("sparams ss_hot: il_db=0.89392, iso_db=35.718, s11_db=-30.414, s22_db=-30.414, divider_ua=3.7395\n"
           "row isolation, met: 35.718 dB (at least 30) at ss_hot\n")


def test_crosscheck_reads_a_netlist(work):
    pex_crosscheck.check_netlist(write(work, "switch.spice", SUBCKT))
    wrapped = SUBCKT.replace(" ctl ctl_b", "\n+ ctl ctl_b")
    pex_crosscheck.check_netlist(write(work, "wrapped.spice", wrapped))


def test_crosscheck_without_netlist(work):
    with pytest.raises(pex_crosscheck.CrossCheckError):
        pex_crosscheck.check_netlist(os.path.join(work, "no_such.spice"))


@pytest.mark.parametrize("text", [
    "",
    SUBCKT.replace("gintar_spst", "other_switch"),
    SUBCKT + SUBCKT,
    SUBCKT.replace("ctl ctl_b", "ctl_b ctl"),
    SUBCKT.replace(" vss\n", "\n"),
    SUBCKT.replace(".ends gintar_spst\n", ""),
])
def test_crosscheck_refuses_a_netlist(work, text):
    with pytest.raises(pex_crosscheck.CrossCheckError):
        pex_crosscheck.check_netlist(write(work, "switch.spice", text))


def test_crosscheck_refuses_a_binary_netlist(work):
    path = os.path.join(work, "switch.spice")
    with open(path, "wb") as handle:
        handle.write(b"\xff\xfe\x00garbled")
    with pytest.raises(pex_crosscheck.CrossCheckError):
        pex_crosscheck.check_netlist(path)


def test_crosscheck_reads_the_summary():
    values = pex_crosscheck.read_summary(SUMMARY)
    assert (values["il_db"], values["iso_db"]) == (0.89392, 35.718), values


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("ss_hot:", "tt:"),
    SUMMARY + SUMMARY,
    SUMMARY.replace("iso_db=35.718", "iso_db=none"),
    SUMMARY.replace("il_db=0.89392, ", ""),
    SUMMARY.replace("il_db=0.89392", "il_db 0.89392"),
    "sparams ss_hot: run.log: ngspice reported an error; see build/signoff/run.log\n",
])
def test_crosscheck_refuses_a_summary(text):
    with pytest.raises(pex_crosscheck.CrossCheckError):
        pex_crosscheck.read_summary(text)


@pytest.mark.parametrize("closing, schematic, good", [
    ("Not a sign-off. Extracted netlists; runs in build/signoff/spst.sim.sparams/spec", False, True),
    ("Not a sign-off. Schematic of gintar_spst; runs in build/signoff/spst.sim.sparams/spec", False, False),
    ("Not a sign-off. Schematic of gintar_spst; runs in build/signoff/spst.sim.sparams/spec", True, True),
    ("Not a sign-off. Extracted netlists; runs in build/signoff/spst.sim.sparams/spec", True, False),
    ("", False, False),
])
def test_crosscheck_names_the_simulated_netlist(closing, schematic, good):
    if good:
        pex_crosscheck.simulated_netlist(SUMMARY + closing + "\n", schematic)
    else:
        with pytest.raises(pex_crosscheck.CrossCheckError):
            pex_crosscheck.simulated_netlist(SUMMARY + closing + "\n", schematic)


@pytest.mark.parametrize("name", ["il_db", "iso_db"])
@pytest.mark.parametrize("sign", [1, -1])
def test_crosscheck_limit_in_both_orders(name, sign):
    own = {"il_db": 0.9, "iso_db": 35.7}
    inside = dict(own, **{name: own[name] + sign * 0.199})
    outside = dict(own, **{name: own[name] + sign * 0.201})
    assert pex_crosscheck.compare(inside, own)[1] == []
    assert pex_crosscheck.compare(outside, own)[1] == [name]
    assert pex_crosscheck.compare(own, outside)[1] == [name]


def test_crosscheck_refuses_a_figure_that_is_not_finite():
    with pytest.raises(pex_crosscheck.CrossCheckError):
        pex_crosscheck.compare({"il_db": math.nan, "iso_db": 35.7}, {"il_db": 0.9, "iso_db": 35.7})


def test_crosscheck_fails_without_netlist(work, capsys):
    assert pex_crosscheck.main(["--netlist", os.path.join(work, "no_such.spice"), "--root", work]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no_such.spice" in captured.err
