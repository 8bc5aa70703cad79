import os

import klayout.db as db

from test_pex import LIMITS, NETLIST, box, cards, close, gds, isolated_well, netlist, pex, raises, write


def one_well(work, name="one", extra=()):
    return gds(work, name, wells=[(0, 0, 20, 10, "bulk", "well")], extra=extra)


# WELL SHAPES

def test_nwell_inside_pocket_refused(work):
    path = one_well(work, extra=[((31, 0), (8, 3, 14, 7), None)])
    assert "NWell lies inside" in raises(pex.build, "one", path, netlist(work, "one"), LIMITS, "gnd")


def test_nested_well_refused(work):
    inner = [((31, 0), (5, 2.5, 15, 7.5), None)]
    path = one_well(work, extra=inner)
    assert "NWell lies inside" in raises(pex.build, "one", path, netlist(work, "one"), LIMITS, "gnd")


# An NWell that joins the ring is one n-region with the isolation well, so its
# area counts in the junction to the substrate: 20 x 10 + 30 x 10 um2
def test_joined_nwell_counts_in_buried_junction(work):
    path = one_well(work, extra=[((31, 0), (20, 0, 50, 10), None)])
    text, wells = pex.build("one", path, netlist(work, "one"), LIMITS, "gnd")
    assert close(wells[0]["buried_area_um2"], 500, 1e-9), wells[0]["buried_area_um2"]
    assert close(wells[0]["pwell_area_um2"], 119, 1e-9)


# LABELS

def test_label_of_other_layer_not_taken(work):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("one")
    isolated_well(cell, layout, 0, 0, 20, 10, None, "well")
    cell.shapes(layout.layer(30, 25)).insert(db.Text("line", db.Trans(2250, 5000)))
    cell.shapes(layout.layer(10, 0)).insert(box(-20, -20, -10, -19))
    path = os.path.join(work, "one.gds")
    layout.write(path)
    assert "no Metal1 label" in raises(pex.build, "one", path, netlist(work, "one"), LIMITS, "gnd")


def test_note_text_ignored(work):
    path = one_well(work, extra=[((63, 63), (2.25, 4.0), "PWELL")])
    text, _ = pex.build("one", path, netlist(work, "one"), LIMITS, "gnd")
    assert "Cpex_pwell1 bulk well" in text


def test_labels_in_subcell_refused(work):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one")
    child = layout.create_cell("child")
    isolated_well(child, layout, 0, 0, 20, 10, "bulk", "well")
    child.shapes(layout.layer(10, 0)).insert(box(-20, -20, -10, -19))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
    path = os.path.join(work, "one.gds")
    layout.write(path)
    assert "in the top cell" in raises(pex.build, "one", path, netlist(work, "one"), LIMITS, "gnd")


# SUBSTRATE

def test_substrate_of_other_name_refused(work):
    text = NETLIST.replace("untied_substrate", "VSUBS")
    path = one_well(work)
    assert "no substrate node" in raises(pex.build, "one", path, netlist(work, "one", text), LIMITS, "gnd")


def test_tie_to_ground_port_removed(work):
    text = NETLIST.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate gnd 1m")
    out, _ = pex.build("one", one_well(work), netlist(work, "one", text), LIMITS, "gnd")
    names = [words[0] for words in cards(out)]
    assert "Rsubstrate" not in names and "Rpex_substrate" in names, names


def test_substrate_resistor_to_other_net_refused(work):
    text = NETLIST.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate line 1m")
    assert "joins the substrate to line" in raises(pex.build, "one", one_well(work), netlist(work, "one", text),
                                                   LIMITS, "gnd")


# NETLIST FORMS

def test_netlist_forms(work):
    path = one_well(work)
    ended = NETLIST + ".end\n"
    text, _ = pex.build("one", path, netlist(work, "one", ended), LIMITS, "gnd")
    assert "Cpex_pwell1" in text
    parameters = NETLIST.replace("Rw0 line line_1 1.0", "Rw0 line line_1 1.0 tc1=0.001")
    assert "unreadable R" in raises(pex.build, "one", path, netlist(work, "one", parameters), LIMITS, "gnd")
    mos = NETLIST.replace("X0 gnd gate", "M0 gnd gate")
    assert "unexpected card" in raises(pex.build, "one", path, netlist(work, "one", mos), LIMITS, "gnd")


def test_netlist_not_utf8_refused(work):
    path = os.path.join(work, "one.spice")
    with open(path, "wb") as handle:
        handle.write(NETLIST.format(cell="one").replace("* one", "* one \xe9").encode("latin-1"))
    assert "not UTF-8" in raises(pex.build, "one", one_well(work), path, LIMITS, "gnd")


# LIMITS

def test_corner_values_refused(work):
    path = one_well(work)
    source = netlist(work, "one")
    for value in ("true", "nan", "inf", "-3.3", "0", '"3.3"'):
        limits = write(work, "limits.toml", f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = {value}\n')
        assert "positive vdd" in raises(pex.build, "one", path, source, limits, "gnd"), value
    limits = write(work, "limits.toml", "corner = 5\n")
    assert "not a list" in raises(pex.build, "one", path, source, limits, "gnd")
    latin = os.path.join(work, "latin.toml")
    with open(latin, "wb") as handle:
        handle.write('# r\xe9sum\xe9\n[[corner]]\nname = "tt"\nvdd = 3.3\n'.encode("latin-1"))
    raises(pex.build, "one", path, source, latin, "gnd")
