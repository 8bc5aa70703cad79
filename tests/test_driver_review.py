import os

import numpy as np
import pytest

from common import ROOT
from sizing import driver, kit, largesignal
from sizing import sizes as size_file

CTL_LIMIT_V = 3.15              # M1 Vgd is ctl plus about 0.15 V of RF in the block state
RATING_V = 3.3
STATIC_LIMIT_NA = 100.0
FORWARD_LIMIT_V = 0.3
LINE_PEAK_V = 1.26              # drain swing at 12 dBm into a matched port


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    work = str(tmp_path_factory.mktemp("driver_review"))
    return driver.write_netlist(size_file.read(os.path.join(ROOT, "designs", "lshift.sizes")), work)


def corner(process, vdd, temp, vddl):
    return kit.Corner(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp, params={"vddl": vddl})


def operating_point(work, netlist, chosen, source, name, supplies="Vvddl vddl 0 {vddl}"):
    deck = (f"driver alone, {name}\n" + kit.header(chosen) + netlist
            + "Xdrv in ctl ctlb vddl vdd 0 gintar_lshift\n"
            + f"Vin in 0 {source}\nVvdd vdd 0 {{vdd}}\n{supplies}\n"
            + '.control\nop\necho "point $&v(ctl) $&v(ctlb) $&v(xdrv.vr) $&i(vvdd)"\n.endc\n.end\n')
    output = kit.run_deck(deck, os.path.join(work, name), "point")
    return driver.numbers(output, "point", 4)


# The locked corners pair 3.63 V with -40 C only, but the supply and the
# temperature ranges are independent; a diode drop of 0.23 to 0.33 V at 125 C
# leaves ctl above 3.15 V there.
@pytest.mark.parametrize("process, temp", [("tt", 27), ("ff", 125), ("ss", 125)])
def test_ctl_stays_below_the_rating_at_the_top_supply(work, netlist, process, temp):
    ctl, _, rail, _ = operating_point(work, netlist, corner(process, 3.63, temp, 1.2), "{vddl}", "top")
    assert rail <= RATING_V
    assert ctl <= CTL_LIMIT_V


def test_input_at_mid_level_draws_no_supply_current(work, netlist):
    *_, vdd_a = operating_point(work, netlist, corner("tt", 3.3, 27, 1.2), "0.6", "middle")
    assert -vdd_a * 1e9 <= STATIC_LIMIT_NA


def test_block_state_without_vddl(work, netlist):
    # vdd up before vddl: the latch must still come up in a defined state, blocking
    ctl, ctlb, _, _ = operating_point(work, netlist, corner("tt", 3.3, 27, 1.2), "0", "no_vddl", "Vvddl vddl 0 0")
    assert ctl > 2.0 and ctlb < 0.5


# Each block edge takes the gates' charge from the reservoir, which refills
# through the diode at tens of nA; the line then falls with ctl_b.
def test_reservoir_holds_a_burst_of_edges(work, netlist):
    chosen = corner("ss", 2.97, 125, 1.08)
    load = ("* three gate feeds and bypasses, the ctl_b bypass and the divider\n"
            + "".join(f"Rg{index} ctl g{index} 2k\nCg{index} g{index} 0 2.3p\n" for index in (1, 2, 3))
            + "Cb ctlb 0 2p\nRb ctlb 0 1040k\n")
    deck = (f"driver under a 5 MHz burst at {chosen.name}\n" + kit.header(chosen) + netlist + load
            + "Xdrv in ctl ctlb vddl vdd 0 gintar_lshift\n"
            + "Vin in 0 pulse(0 {vddl} 50n 1n 1n 99n 200n)\nVvdd vdd 0 {vdd}\nVvddl vddl 0 {vddl}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\ntran 1n 20u\nlinearize\n"
            + "wrdata burst.txt v(ctlb) v(ctl)\n.endc\n.end\n")
    folder = os.path.join(work, "burst")
    kit.run_deck(deck, folder, "burst")
    waves = largesignal.read_waves(os.path.join(folder, "burst.txt"), ["v(ctlb)", "v(ctl)"], 20e-6)
    last = waves.time >= 19e-6
    ctlb_high = float(np.max(waves["v(ctlb)"][last]))
    steady = operating_point(work, netlist, chosen, "0", "burst_steady")[1]
    assert ctlb_high / 2 - LINE_PEAK_V >= -FORWARD_LIMIT_V, f"ctl_b {ctlb_high:.3f} V against {steady:.3f} V steady"
