import os

import pytest

from common import ROOT
from sizing import driver, junctions, kit
from sizing import sizes as size_file

SWITCH_TOLERANCE = 0.20         # a hand calculation from the gate feed's time constant
LEAKAGE_TOLERANCE = 0.01        # the devices one by one against the whole driver


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    work = str(tmp_path_factory.mktemp("driver_hand"))
    sizes = size_file.read(os.path.join(ROOT, "designs", "lshift.sizes"))
    switch_sizes = size_file.read(os.path.join(ROOT, "designs", "spst.sizes"))
    corners = kit.load_corners()
    lowest_vdd = min(corner.vdd for corner in corners.values())
    _, wells = junctions.switch_wells(switch_sizes, lowest_vdd, os.path.join(work, "wells"))
    netlist = driver.write_netlist(sizes, os.path.join(work, "netlist"))
    return work, corners, netlist, switch_sizes, wells


@pytest.mark.parametrize("state", ["pass", "block"])
def test_static_current_is_the_devices_leakage(parts, state):
    work, corners, netlist, _, _ = parts
    found = driver.leakage_check(corners["ff_hot"], netlist, state, work)
    assert found.supply_na > 1.0
    assert found.summed_na == pytest.approx(found.supply_na, rel=LEAKAGE_TOLERANCE)


def test_pass_time_follows_the_gate_feed(parts):
    work, corners, netlist, switch_sizes, wells = parts
    found = driver.hand_edge(corners["tt"], netlist, switch_sizes, wells, work, "pass")
    assert found.simulated_ns == pytest.approx(found.hand_ns, rel=SWITCH_TOLERANCE)


def test_block_time_follows_the_gate_feed(parts):
    work, corners, netlist, switch_sizes, wells = parts
    found = driver.hand_edge(corners["tt"], netlist, switch_sizes, wells, work, "block")
    assert found.simulated_ns == pytest.approx(found.hand_ns, rel=SWITCH_TOLERANCE)
