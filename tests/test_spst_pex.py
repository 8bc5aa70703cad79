import math
import os
import shutil

import klayout.db as db
import pytest

from common import ROOT, run

from flow import spst_pex
from checks import guard_ring

MU0_UH_PER_CM = 0.002         # Grover's 2l [ln(2l / (w + t)) + 1/2 + (w + t) / 3l], l in cm, in uH


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def refused(function, *arguments, kind=spst_pex.SpstPexError):
    with pytest.raises(kind) as caught:
        function(*arguments)
    return str(caught.value)


# LABELS AND THEIR NETS

LABELS = ["rf_in", "rf_out", "ctl", "ctl_b", "vdd", "vss", "a", "b", "c", "pw1", "nw1"]


def test_separate_labels_keep_their_own_nets(tmp_path):
    ext = write(tmp_path, "top.ext", "tech ihp-sg13g2\nnode \"a\" 0 0 0 0 m7\n")
    nets = spst_pex.label_nets(ext, LABELS)
    assert nets == {name: name for name in LABELS}


@pytest.mark.parametrize("pair", [("ctl_b", "c"), ("c", "ctl_b")])
def test_a_port_names_the_net_it_shares_with_a_label(tmp_path, pair):
    ext = write(tmp_path, "top.ext", f'equiv "{pair[0]}" "{pair[1]}"\n')
    nets = spst_pex.label_nets(ext, LABELS)
    assert nets["c"] == "ctl_b" and nets["ctl_b"] == "ctl_b"


@pytest.mark.parametrize("pair", [("pw1", "a"), ("a", "pw1")])
def test_the_first_label_names_a_net_of_labels_alone(tmp_path, pair):
    ext = write(tmp_path, "top.ext", f'equiv "{pair[0]}" "{pair[1]}"\n')
    nets = spst_pex.label_nets(ext, LABELS)
    assert nets["a"] == "a" and nets["pw1"] == "a"


def test_a_chain_of_labels_ends_on_its_port(tmp_path):
    ext = write(tmp_path, "top.ext", 'equiv "a" "pw1"\nequiv "nw1" "pw1"\nequiv "nw1" "ctl"\n')
    nets = spst_pex.label_nets(ext, LABELS)
    assert {nets[name] for name in ("a", "pw1", "nw1", "ctl")} == {"ctl"}


def test_missing_extraction_file_fails(tmp_path):
    assert "No such file" in refused(spst_pex.label_nets, os.path.join(tmp_path, "none.ext"), LABELS)


# MAGIC'S NETLIST

GOOD = """* NGSPICE file created from gintar_spst.ext
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss a c
X0 x1/top.t0 x1/bottom.t0 cap_cmim l=25u w=25u
X1 r1/b.t0 r1/a.t0 sub rhigh l=6.655u w=1u
R0 a x1/bottom.t0 0.05
C0 a vss 1.5f $ **FLOATING
C1 c vss 0
C2 b r1/a_0_0# 0.2f
R1 b r1/b.t0 0.1
R2 c r1/a.t0 0.1
.ends
"""


def test_names_lose_their_subcell_paths_and_zero_capacitors_go(tmp_path):
    path = write(tmp_path, "rc.spice", GOOD)
    nets = {name: name for name in ("a", "b", "c")}
    ports, cards = spst_pex.read_magic(path, "gintar_spst", ["a", "c"], nets)
    assert ports[:6] == list(spst_pex.PORTS)
    assert ["R0", "a", "x1__bottom_t0", "0.05"] in cards
    assert ["C0", "a", "vss", "1.5f"] in cards
    assert not [card for card in cards if card[0] == "C1"], "a capacitor of 0 F stays"


@pytest.mark.parametrize("change, words", [
    (("rf_in rf_out ctl ctl_b vdd vss a c", "rf_in ctl rf_out ctl_b vdd vss a c"), "expected"),
    (("R0 a x1/bottom.t0 0.05", "R0 a x1/bottom.t0 0.05 extra"), "unreadable resistor"),
    (("C0 a vss 1.5f $ **FLOATING", "C0 a vss"), "unreadable capacitor"),
    (("R2 c r1/a.t0 0.1", "L1 c r1/a.t0 1n"), "unexpected card"),
    (("R2 c r1/a.t0 0.1", "R2 d r1/a.t0 0.1\nC9 d vss 1f"), "no net c"),
    ((".subckt gintar_spst", ".subckt other"), "expected .subckt"),
])
def test_garbled_netlist_fails(tmp_path, change, words):
    path = write(tmp_path, "rc.spice", GOOD.replace(*change))
    nets = {name: name for name in ("a", "b", "c")}
    assert words in refused(spst_pex.read_magic, path, "gintar_spst", ["a", "c"], nets)


def test_netlist_without_subcircuit_fails(tmp_path):
    path = write(tmp_path, "rc.spice", "* nothing\nR0 a b 1\n")
    assert "no .subckt" in refused(spst_pex.read_magic, path, "gintar_spst", [], {"a": "a", "b": "b", "c": "c"})


# RESISTOR BODIES

def cards_of(text):
    return [line.split() for line in text.strip().splitlines()]


def test_nodes_that_only_capacitors_touch_go_with_their_capacitors():
    cards = cards_of("""X1 r1b r1a sub rhigh l=6.655u w=1u
C1 body1 vss 1.6f
C2 body1 sub 40f
C3 a vss 2f
R9 a r1a 0.2""")
    kept, floating, to_substrate, coupling = spst_pex.drop_floating(list(spst_pex.PORTS), cards)
    assert floating == ["body1"]
    assert [card[0] for card in kept] == ["X1", "C3", "R9"]
    assert math.isclose(to_substrate, 40e-15) and math.isclose(coupling, 1.6e-15)


def test_floating_metal_that_couples_more_than_a_body_fails():
    cards = cards_of("""C1 lone vss 6f
C2 lone a 5f
R9 a vss 0.2""")
    assert "11 fF" in refused(spst_pex.drop_floating, list(spst_pex.PORTS), cards)


def test_floating_coupling_just_under_the_limit_passes():
    cards = cards_of("""C1 lone vss 5f
C2 lone a 4.99f
R9 a vss 0.2""")
    assert spst_pex.drop_floating(list(spst_pex.PORTS), cards)[1] == ["lone"]


# CENTRE TAP LEAD

def lead_layout(tmp_path, boxes, label=(0.0, 55.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal5 = layout.layer(*spst_pex.METAL5)
    for x0, y0, x1, y1 in boxes:
        top.shapes(metal5).insert(db.DBox(x0, y0, x1, y1))
    point = db.DPoint(*label).to_itype(layout.dbu)
    top.shapes(layout.layer(134, 25)).insert(db.Text("c", db.Trans(point.x, point.y)))
    return layout, top, point


def grover_nh(length_um, width_um, thickness_um):
    length = length_um * 1e-4
    section = (width_um + thickness_um) * 1e-4
    return MU0_UH_PER_CM * length * (math.log(2 * length / section) + 0.5 + section / (3 * length)) * 1e3


def test_lead_inductance_against_grover(tmp_path):
    layout, top, point = lead_layout(tmp_path, [(-5.0, 0.0, 5.0, 60.0)])
    value, length, width = spst_pex.lead_nh(layout, top, point)
    assert (length, width) == (60.0, 10.0)
    hand = grover_nh(60.0, 10.0, 0.98)
    assert abs(value / hand - 1) < 0.02, (value, hand)


def test_lead_in_two_pieces_fails(tmp_path):
    layout, top, point = lead_layout(tmp_path, [(-5.0, 0.0, -0.2, 60.0), (0.2, 0.0, 5.0, 60.0)])
    assert "2 Metal4 and Metal5 pieces" in refused(spst_pex.lead_nh, layout, top, point)


def test_no_lead_at_the_centre_tap_fails(tmp_path):
    layout, top, point = lead_layout(tmp_path, [(-5.0, 0.0, 5.0, 60.0)], label=(200.0, 200.0))
    assert "0 Metal4 and Metal5 pieces" in refused(spst_pex.lead_nh, layout, top, point)


# SPIRAL SUBCELL

def mag(folder, name, body):
    write(folder, f"{name}.mag", "magic\ntech ihp-sg13g2\n" + body + "<< end >>\n")


def test_spiral_subcell_is_found_by_its_marker(tmp_path):
    mag(tmp_path, "coil", "<< inductor >>\nrect 0 0 10 10\n")
    mag(tmp_path, "device", "<< metal1 >>\nrect 0 0 10 10\n")
    mag(tmp_path, "top", "use coil coil_0\ntransform 1 0 0 0 1 0\nuse device device_0\ntransform 1 0 0 0 1 0\n")
    assert spst_pex.spiral_cell(os.path.join(tmp_path, "top.mag")) == "coil"


def test_two_spirals_or_none_fail(tmp_path):
    mag(tmp_path, "coil", "<< inductor >>\nrect 0 0 10 10\n")
    mag(tmp_path, "other", "<< inductor >>\nrect 0 0 10 10\n")
    mag(tmp_path, "two", "use coil coil_0\nuse other other_0\n")
    mag(tmp_path, "none", "<< metal1 >>\nrect 0 0 1 1\n")
    assert "2 spiral subcells" in refused(spst_pex.spiral_cell, os.path.join(tmp_path, "two.mag"))
    assert "0 spiral subcells" in refused(spst_pex.spiral_cell, os.path.join(tmp_path, "none.mag"))


def test_subcell_without_view_fails(tmp_path):
    mag(tmp_path, "top", "use ghost ghost_0\n")
    assert "ghost" in refused(spst_pex.spiral_cell, os.path.join(tmp_path, "top.mag"))


# ISOLATED WELLS OF THE NETLIST

NETLIST = """.subckt top a b vss
X1 a g vss w1 sg13_hv_nmos w=10u l=0.45u
X2 a g vss w1_n2 sg13_hv_nmos w=10u l=0.45u
R1 w1 w1_n2 0.5
X3 b g vss w2 sg13_hv_nmos w=10u l=0.45u
X4 b g vss w3 sg13_hv_nmos w=10u l=0.45u
.ends
"""


def test_wells_joined_by_wiring_count_once(tmp_path):
    assert guard_ring.netlist_wells(write(tmp_path, "n.spice", NETLIST)) == 3


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("X4 b g vss w3 sg13_hv_nmos", "X4 b g w3 sg13_hv_nmos"), "unreadable sg13_hv_nmos"),
    (".subckt top a\nR1 a b 1\n.ends\n", "no sg13_hv_nmos"),
])
def test_garbled_well_netlist_fails(tmp_path, text, words):
    with pytest.raises(guard_ring.InputError) as caught:
        guard_ring.netlist_wells(write(tmp_path, "n.spice", text))
    assert words in str(caught.value)


def test_missing_well_netlist_fails(tmp_path):
    with pytest.raises(guard_ring.InputError):
        guard_ring.netlist_wells(os.path.join(tmp_path, "none.spice"))


# FLOW TARGETS

@pytest.mark.parametrize("target", ["sizing", "own-tests", "pex-cells"])
def test_python_targets_ask_for_make_setup(tmp_path, target):
    shutil.copyfile(os.path.join(ROOT, "Makefile"), os.path.join(tmp_path, "Makefile"))
    result = run(["make", "--no-print-directory", target], cwd=str(tmp_path))
    assert result.returncode != 0
    assert "run make setup first" in result.stderr, result.stderr
