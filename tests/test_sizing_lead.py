import math

import pytest

from sizing import report, study
from sizing.smallsignal import Figure

RETURNS = ("s11_db_tt", "s22_db_tt", "s11_db_ff_cold", "s22_db_ff_cold")


def row(lead_nh, isolation_db, return_db=-20.0, **returns):
    values = {"lead_nh": lead_nh, "iso_db_ss_hot": Figure(isolation_db, 5.15e9),
              "il_db_tt": Figure(0.7, 5.85e9), "il_db_ff_cold": Figure(0.6, 5.85e9)}
    for name in RETURNS:
        values[name] = Figure(returns.get(name, return_db), 5.15e9)
    return values


def chosen(rows):
    found, met = study.choose_lead(rows)
    return found["lead_nh"], met


# CHOICE

def test_greatest_isolation_in_either_order(work):
    rows = [row(0.0343, 35.1), row(0.10, 36.4), row(0.15, 35.9)]
    assert chosen(rows) == (0.10, True)
    assert chosen(rows[::-1]) == (0.10, True)


@pytest.mark.parametrize("name", RETURNS)
def test_lead_just_past_the_return_target(work, name):
    # the longer lead isolates better and is taken only while it holds -12 dB
    for order in (1, -1):
        assert chosen([row(0.05, 35.0), row(0.10, 36.0, **{name: -11.999})][::order]) == (0.05, True)
        assert chosen([row(0.05, 35.0), row(0.10, 36.0, **{name: -12.001})][::order]) == (0.10, True)
        assert chosen([row(0.05, 35.0), row(0.10, 36.0, **{name: -12.0})][::order]) == (0.10, True)


def test_tie_goes_to_the_shorter_lead(work):
    rows = [row(0.125, 36.0), row(0.075, 36.0), row(0.05, 35.0)]
    assert chosen(rows) == (0.075, True)
    assert chosen(rows[::-1]) == (0.075, True)


def test_no_lead_holds_the_return_loss(work):
    # the best return loss is taken whatever its isolation, and the choice says so
    rows = [row(0.05, 35.0, -11.5), row(0.10, 37.0, -11.9), row(0.15, 38.0, -10.0)]
    assert chosen(rows) == (0.10, False)
    assert chosen(rows[::-1]) == (0.10, False)
    tied = [row(0.15, 38.0, -11.9), row(0.10, 37.0, -11.9)]
    assert chosen(tied) == (0.10, False)
    assert chosen(tied[::-1]) == (0.10, False)


def test_empty_scan_raises(work):
    with pytest.raises(study.StudyError, match="no centre tap lead"):
        study.choose_lead([])


@pytest.mark.parametrize("change", [
    lambda values: values.pop("s22_db_ff_cold"),
    lambda values: values.pop("lead_nh"),
    lambda values: values.update(iso_db_ss_hot=Figure(math.nan, 5.15e9)),
    lambda values: values.update(s11_db_tt=-20.0),
    lambda values: values.update(lead_nh="0.1"),
    lambda values: values.update(lead_nh=0.0),
], ids=["no_s22", "no_lead", "nan_isolation", "bare_number", "lead_text", "lead_zero"])
def test_garbled_row_refused(work, change):
    bad = row(0.10, 36.0)
    change(bad)
    with pytest.raises(study.StudyError):
        study.choose_lead([row(0.05, 35.0), bad])


def test_row_takes_each_figure_from_its_corner(work):
    table = {"tt": {"il_db": Figure(0.71, 5.85e9), "iso_db": Figure(42.0, 5.15e9),
                    "s11_db": Figure(-28.0, 5.15e9), "s22_db": Figure(-27.0, 5.15e9)},
             "ff_cold": {"il_db": Figure(0.59, 5.85e9), "iso_db": Figure(46.0, 5.15e9),
                         "s11_db": Figure(-26.0, 5.15e9), "s22_db": Figure(-25.0, 5.15e9)},
             "ss_hot": {"il_db": Figure(0.88, 5.85e9), "iso_db": Figure(35.7, 5.15e9),
                        "s11_db": Figure(-30.0, 5.15e9), "s22_db": Figure(-29.0, 5.15e9)}}
    found = study.lead_row(0.05, table)
    assert {name: value.db for name, value in found.items() if name != "lead_nh"} == {
        "iso_db_ss_hot": 35.7, "il_db_tt": 0.71, "il_db_ff_cold": 0.59, "s11_db_tt": -28.0, "s22_db_tt": -27.0,
        "s11_db_ff_cold": -26.0, "s22_db_ff_cold": -25.0}
    del table["ss_hot"]
    with pytest.raises(KeyError):
        study.lead_row(0.05, table)


# LEAST DRAWABLE LEAD

def bar_ph(length_um, section_um):
    # mu0 / 2 pi = 2e-7 H/m, length in m, result in pH
    return 2e-7 * length_um * 1e-6 * (math.log(2 * length_um / section_um) + 0.5
                                      + 0.2235 * section_um / length_um) * 1e12


def test_least_lead_against_the_bar_formula(work):
    # 2 turns, 250 um, 12 um wide, 20 um space: hole 250 - 48 - 40 = 162 um,
    # lead 44 + 16 = 60 um, section 10.9 + 0.98 = 11.88 um
    length, inductance = study.least_lead(2, 250.0, 12.0, 20.0)
    assert length == pytest.approx(60.0, abs=1e-9)
    assert inductance == pytest.approx(bar_ph(60.0, 11.88), rel=1e-9)
    assert inductance == pytest.approx(34.28, abs=0.005)
    # 3 turns, 160 um, 8 um wide, 2 um space: hole 104 um, lead 28 + 16 = 44 um
    length, inductance = study.least_lead(3, 160.0, 8.0, 2.0)
    assert length == pytest.approx(44.0, abs=1e-9)
    assert inductance == pytest.approx(bar_ph(44.0, 11.88), rel=1e-9)


@pytest.mark.parametrize("geometry", [(2, 100.0, 30.0, 20.0), (2, "250", 12.0, 20.0), (2, math.nan, 12.0, 20.0),
                                      (2, 250.0, None, 20.0)],
                         ids=["no_hole", "text", "nan", "missing"])
def test_least_lead_of_a_garbled_spiral_refused(work, geometry):
    with pytest.raises(study.StudyError):
        study.least_lead(*geometry)


def test_grid_starts_at_the_least_lead_rounded_up(work):
    assert study.lead_grid(34.2827) == [0.0343, 0.05, 0.075, 0.10, 0.125, 0.15]
    assert study.lead_grid(34.3) == [0.0343, 0.05, 0.075, 0.10, 0.125, 0.15]
    assert study.lead_grid(50.0) == [0.05, 0.075, 0.10, 0.125, 0.15]
    assert study.lead_grid(80.01) == [0.0801, 0.10, 0.125, 0.15]
    assert study.lead_grid(160.0) == [0.16]


@pytest.mark.parametrize("least", [0.0, -5.0, math.nan, "34.3", None])
def test_grid_of_a_garbled_least_lead_refused(work, least):
    with pytest.raises(study.StudyError):
        study.lead_grid(least)


# REPORT

def test_report_lists_every_lead_and_the_choice(work):
    rows = [{key: ({"db": value.db, "ghz": value.frequency / 1e9} if hasattr(value, "db") else value)
             for key, value in row(lead, isolation).items()} for lead, isolation in ((0.0343, 35.1), (0.15, 36.9))]
    results = {"lead": {"least_length_um": 60.0, "least_ph": 34.2827, "return_db": -12.0, "chosen_nh": 0.15,
                        "met": True, "rows": rows}}
    text = report.lead_table(results)
    assert "chosen 0.1500 nH" in text and "60 um, 34.28 pH" in text
    assert "| 0.0343 | 35.10 | 0.700 | -20.00 | -20.00 | -20.00 | -20.00 |" in text
    assert "| 0.1500 | 36.90 |" in text
    del results["lead"]["rows"][1]["s22_db_ff_cold"]
    with pytest.raises(KeyError):
        report.lead_table(results)


def test_sizes_heading_says_when_no_lead_holds_the_return_loss(work):
    assert "Centre tap lead of most isolation" in study.heading(True, True)
    assert "No centre tap lead holds -12 dB" in study.heading(True, False)
