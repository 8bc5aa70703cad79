import math
import os

import pytest

from common import ROOT
from sizing import kit, largesignal, switch
from sizing import sizes as size_file

SIZES = os.path.join(ROOT, "designs", "spst.sizes")

# rhigh in the kit's resistor model: corner sheet resistance, 80 ohm um at each
# head, 0.08 um of narrowing and tc1, tc2 against 27 C on body and heads alike
SHEET_OHM = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
HEAD_OHM_UM = 80.0
NARROWING_UM = 0.08
TC1, TC2 = -2300e-6, 2.1e-6
LEAKAGE_SHARE = 0.01        # the off devices' leakage adds up to about 0.7 % at ff_hot


def rhigh_by_hand(kohm, corner):
    width, length = switch.rhigh_size(kohm)
    rise = corner.temp - 27.0
    scale = 1 + TC1 * rise + TC2 * rise * rise
    return (SHEET_OHM[corner.res] * length / (width - NARROWING_UM) + 2 * HEAD_OHM_UM / width) * scale


def current(corner, microamps):
    return largesignal.DividerCurrent(corner, 3.3, microamps, 1.5)


def test_operating_point_against_a_hand_calculation(work):
    sizes = size_file.read(SIZES)
    corners = kit.load_corners()
    for name in ("tt", "ff_hot", "ss_cold", "ff_cold"):
        corner = corners[name]
        result = largesignal.divider_current(sizes, corner, work)
        total = rhigh_by_hand(sizes["rbias_kohm"], corner) + rhigh_by_hand(sizes["rdown_kohm"], corner)
        expected_ua = corner.vdd / total * 1e6
        assert result.corner == name and result.vdd == corner.vdd
        assert result.supply_ua >= expected_ua * (1 - 1e-3), (name, result, expected_ua)
        assert result.supply_ua <= expected_ua * (1 + LEAKAGE_SHARE), (name, result, expected_ua)

    # at ff_hot the bcs sheet and 125 C take rhigh 40 % below nominal: 0.75 x 0.795
    hot = corners["ff_hot"]
    assert rhigh_by_hand(500.0, hot) / 500e3 == pytest.approx(0.75 * (1 - 0.2254 + 0.020168), rel=2e-3)


def test_operating_point_output_is_read_strictly(work):
    result = largesignal.read_divider_current("noise\ndivider -4.822e-06 1.3255\n", "ff_hot", 2.97)
    assert result.supply_ua == pytest.approx(4.822) and result.line_v == 1.3255
    for text in ("", "divider -4.8e-06\n", "divider -4.8e-06 1.3\ndivider -4.8e-06 1.3\n",
                 "divider -4.8uA 1.3\n", "divider nan 1.3\n", "divider -4.8e-06 1.3 extra\n"):
        with pytest.raises(largesignal.LargeSignalError):
            largesignal.read_divider_current(text, "ff_hot", 2.97)


def test_a_switch_without_its_divider_fails(work):
    sizes = size_file.read(SIZES)
    del sizes["rbias_kohm"]
    with pytest.raises(KeyError):
        largesignal.divider_current(sizes, "tt", work)
    with pytest.raises(largesignal.LargeSignalError):
        largesignal.divider_current(size_file.read(SIZES), "nocorner", work)


def test_limit_just_past_and_worst_first_in_either_order(work):
    results = [current("tt", 4.999), current("ff_hot", 5.001), current("ss_cold", 5.0), current("ff_cold", 5.2)]
    for order in (results, results[::-1]):
        reasons = largesignal.divider_failures(order)
        assert [reason.split(":")[0] for reason in reasons] == ["ff_cold", "ff_hot"], reasons
        assert "5.200 uA above 5 uA" in reasons[0]
    assert largesignal.divider_failures([current("tt", 4.999)]) == []
    assert largesignal.divider_failures([current("tt", math.nan)]) != []
    with pytest.raises(largesignal.LargeSignalError):
        largesignal.divider_failures([])
