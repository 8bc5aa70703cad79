import importlib.util
import os
import re

import klayout.db as db

from common import ROOT

from sizing import junctions, kit

PEX = os.path.join(ROOT, "flow", "pex.py")
CASES = os.path.join(ROOT, "tests", "cases")
LIMITS = os.path.join(ROOT, "signoff", "primitives.limits.toml")

_spec = importlib.util.spec_from_file_location("pex", PEX)
pex = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pex)


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except pex.PexError as problem:
        return str(problem)
    raise AssertionError(f"{function.__name__} accepted {args} {kwargs}")


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


# SYNTHETIC CELLS

def box(x0, y0, x1, y1):
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def isolated_well(cell, layout, x, y, width, height, pwell_net, nwell_net, buried_inset=0.0):
    """An NWell ring 1.5 um wide around a pocket, nBuLay under all of it, a p+
    tap in the pocket and an n+ tap on the ring, each with its label."""
    ring = db.Region(box(x, y, x + width, y + height)) - db.Region(box(x + 1.5, y + 1.5, x + width - 1.5,
                                                                       y + height - 1.5))
    cell.shapes(layout.layer(31, 0)).insert(ring)
    cell.shapes(layout.layer(32, 0)).insert(box(x + buried_inset, y, x + width, y + height))
    cell.shapes(layout.layer(1, 0)).insert(box(x + 2, y + 2, x + 2.5, y + height - 2))
    cell.shapes(layout.layer(14, 0)).insert(box(x + 1.9, y + 1.9, x + 2.6, y + height - 1.9))
    cell.shapes(layout.layer(1, 0)).insert(box(x + 0.5, y + 0.5, x + 1.0, y + height - 0.5))
    cell.shapes(layout.layer(8, 0)).insert(box(x + 0.5, y + 0.5, x + 2.5, y + height - 0.5))
    if pwell_net:
        cell.shapes(layout.layer(8, 25)).insert(db.Text(pwell_net, db.Trans(round((x + 2.25) * 1000),
                                                                           round((y + height / 2) * 1000))))
    if nwell_net:
        cell.shapes(layout.layer(8, 25)).insert(db.Text(nwell_net, db.Trans(round((x + 0.75) * 1000),
                                                                           round((y + height / 2) * 1000))))


def gds(work, name, wells=(), metals=((10, 0),), extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for well in wells:
        isolated_well(cell, layout, *well)
    for layer in metals:
        cell.shapes(layout.layer(*layer)).insert(box(-20, -20, -10, -19))
    for layer, rectangle, text in extra:
        if text:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(round(rectangle[0] * 1000),
                                                                           round(rectangle[1] * 1000))))
        else:
            cell.shapes(layout.layer(*layer)).insert(box(*rectangle))
    path = os.path.join(work, f"{name}.gds")
    layout.write(path)
    return path


NETLIST = """* {cell}, extracted by Magic
.subckt {cell} line gate gnd bulk well
X0 gnd gate line bulk sg13_hv_nmos w=10u l=0.45u
Rw0 line line_1 1.0
Cw0 line gnd 2e-15
Cw1 line untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends {cell}
"""


def netlist(work, cell, text=None):
    return write(work, f"{cell}.spice", (text or NETLIST).format(cell=cell))


def cards(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]


# ONE WELL

# Pocket 17 x 7 um (119 um2, 48 um), outer extent 20 x 10 um (200 um2, 60 um)
def test_one_well_junctions(work):
    path = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")])
    text, wells = pex.build("one", path, netlist(work, "one"), LIMITS, "gnd")
    assert len(wells) == 1
    assert close(wells[0]["pwell_area_um2"], 17 * 7, 1e-9) and close(wells[0]["buried_area_um2"], 200, 1e-9)
    expected = junctions.junction_caps(wells[0], 2.97, "ss")
    found = {words[0]: words for words in cards(text)}
    assert found["Cpex_pwell1"][1:3] == ["bulk", "well"], found["Cpex_pwell1"]
    assert close(float(found["Cpex_pwell1"][3]), expected["dpwdnw"], 1e-5)
    assert found["Cpex_buried1"][1:3] == ["untied_substrate", "well"]
    assert close(float(found["Cpex_buried1"][3]), expected["ddnwpsub"], 1e-5)
    assert found["Rpex_substrate"][1:3] == ["untied_substrate", "gnd"]
    assert close(float(found["Rpex_substrate"][3]), junctions.substrate_ohm({"buried_area_um2": 200}), 1e-5)
    assert "Rsubstrate" not in found and "Rfloat0" not in found
    assert found["Rw0"][-1] == "tc1=0.0035", found["Rw0"]
    assert "2.97 V reverse bias (ss_hot)" in text


def test_no_isolated_device(work):
    path = gds(work, "plain", metals=[(8, 0)], extra=[((31, 0), (0, 0, 5, 5), None)])
    text, wells = pex.build("plain", path, netlist(work, "plain"), LIMITS, "gnd")
    assert wells == []
    names = [words[0] for words in cards(text)]
    assert not any(name.startswith(("Cpex", "Rpex")) for name in names), names
    assert "Rsubstrate" in names
    assert "tc1=0.0034" in text and "no isolation well" in text


# The p-well pocket starts at x = 1.5 um; nBuLay starting one grid step
# inside it leaves a 5 nm strip of p-well on the substrate
def test_pwell_one_grid_step_from_buried_layer(work):
    inside = gds(work, "edge", wells=[(0, 0, 20, 10, "bulk", "well", 1.5)])
    text, wells = pex.build("edge", inside, netlist(work, "edge"), LIMITS, "gnd")
    assert len(wells) == 1 and "Cpex_pwell1" in text
    outside = gds(work, "past", wells=[(0, 0, 20, 10, "bulk", "well", 1.505)])
    assert "not wholly over nBuLay" in raises(pex.build, "past", outside, netlist(work, "past"), LIMITS, "gnd")


# TWO WELLS

TWO = """.subckt two line gnd pa wa pb wb
X0 gnd line line pa sg13_hv_nmos w=10u l=0.45u
X1 gnd line line pb sg13_hv_nmos w=10u l=0.45u
Cw0 pa untied_substrate 1e-15
.ends two
"""


def test_two_unequal_wells_both_orders(work):
    large = (0, 0, 30, 12)
    small = (40, 0, 12, 8)
    for order, (first, second) in enumerate([(large, small), (small, large)]):
        path = gds(work, "two", wells=[(*first, "pa", "wa"), (*second, "pb", "wb")])
        text, wells = pex.build("two", path, write(work, f"two{order}.spice", TWO), LIMITS, "gnd")
        by_net = {words[1]: float(words[3]) for words in cards(text) if words[0].startswith("Cpex_pwell")}
        for (_, _, width, height), net in ((first, "pa"), (second, "pb")):
            pocket = {"pwell_area_um2": (width - 3) * (height - 3), "pwell_perimeter_um": 2 * (width + height - 6),
                      "buried_area_um2": width * height, "buried_perimeter_um": 2 * (width + height)}
            expected = junctions.junction_caps(pocket, 2.97, "ss")["dpwdnw"]
            assert close(by_net[net], expected, 1e-5), (order, net, by_net, expected)
        assert (by_net["pa"] > by_net["pb"]) == (first == large), (order, by_net)
        total = sum(well["buried_area_um2"] for well in wells)
        assert close(total, 30 * 12 + 12 * 8, 1e-9), total


# CORNERS

def test_bias_from_lowest_vdd_both_orders(work):
    path = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")])
    for order, corners in enumerate([("low", 2.7, "high", 3.6), ("high", 3.6, "low", 2.7)]):
        limits = write(work, f"limits{order}.toml", "".join(
            f'[[corner]]\nname = "{corners[index]}"\nprocess = "tt"\nvdd = {corners[index + 1]}\ntemp = 27\n'
            for index in (0, 2)))
        text, wells = pex.build("one", path, netlist(work, "one"), limits, "gnd")
        assert "2.7 V reverse bias (low)" in text and "ddnwpsub" in text, text
        value = float([words for words in cards(text) if words[0] == "Cpex_pwell1"][0][3])
        assert close(value, junctions.junction_caps(wells[0], 2.7, "tt")["dpwdnw"], 1e-5)


def test_limits_refused(work):
    path = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")])
    source = netlist(work, "one")
    assert "no such file" in raises(pex.build, "one", path, source, os.path.join(work, "none.toml"), "gnd").lower()
    assert "no [[corner]]" in raises(pex.build, "one", path, source, write(work, "empty.toml", "kind = 'x'\n"), "gnd")
    garbled = write(work, "garbled.toml", "[[corner]\nname = tt\n")
    raises(pex.build, "one", path, source, garbled, "gnd")
    novdd = write(work, "novdd.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\n')
    assert "vdd" in raises(pex.build, "one", path, source, novdd, "gnd")


# REFUSED INPUTS

def test_labels_refused(work):
    unlabelled = gds(work, "one", wells=[(0, 0, 20, 10, None, "well")])
    assert "carries no Metal1 label" in raises(pex.build, "one", unlabelled, netlist(work, "one"), LIMITS, "gnd")
    doubled = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")],
                  extra=[((8, 25), (2.25, 3.0), "other")])
    assert "2 nets" in raises(pex.build, "one", doubled, netlist(work, "one"), LIMITS, "gnd")
    unknown = gds(work, "one", wells=[(0, 0, 20, 10, "bulkx", "well")])
    assert "bulkx" in raises(pex.build, "one", unknown, netlist(work, "one"), LIMITS, "gnd")
    same = gds(work, "one", wells=[(0, 0, 20, 10, "well", "well")])
    raises(pex.build, "one", same, netlist(work, "one"), LIMITS, "gnd")


def test_wells_refused(work):
    open_ring = gds(work, "one", extra=[((31, 0), (0, 0, 20, 10), None), ((32, 0), (0, 0, 20, 10), None)])
    assert "pockets" in raises(pex.build, "one", open_ring, netlist(work, "one"), LIMITS, "gnd")
    no_tap = os.path.join(work, "notap.gds")
    layout = db.Layout()
    cell = layout.create_cell("one")
    cell.shapes(layout.layer(31, 0)).insert(db.Region(box(0, 0, 20, 10)) - db.Region(box(1.5, 1.5, 18.5, 8.5)))
    cell.shapes(layout.layer(32, 0)).insert(box(0, 0, 20, 10))
    cell.shapes(layout.layer(10, 0)).insert(box(0, 0, 1, 1))
    layout.write(no_tap)
    assert "no p+ tap" in raises(pex.build, "one", no_tap, netlist(work, "one"), LIMITS, "gnd")


def test_inputs_refused(work):
    path = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")])
    source = netlist(work, "one")
    assert "no such file" in raises(pex.build, "one", os.path.join(work, "none.gds"), source, LIMITS, "gnd")
    assert "no cell" in raises(pex.build, "other", path, netlist(work, "other"), LIMITS, "gnd")
    assert "unreadable" in raises(pex.build, "one", write(work, "bad.gds", "not a gds"), source, LIMITS, "gnd")
    assert "No such file" in raises(pex.build, "one", path, os.path.join(work, "none.spice"), LIMITS, "gnd")
    assert "no port" in raises(pex.build, "one", path, source, LIMITS, "vss")
    broken = {
        "unexpected card": NETLIST.replace("Cw0 line gnd 2e-15", "Q1 line gnd bulk npn"),
        "unreadable R": NETLIST.replace("Rw0 line line_1 1.0", "Rw0 line line_1 one"),
        "unreadable C": NETLIST.replace("Cw0 line gnd 2e-15", "Cw0 line gnd"),
        "complete": NETLIST.replace(".ends {cell}\n", ""),
        "expected .subckt": NETLIST.replace(".subckt {cell}", ".subckt other"),
        "outside": NETLIST + "Rw9 a b 1.0\n",
        "continuation": "+ X0 a b\n" + NETLIST,
    }
    for message, text in broken.items():
        assert message in raises(pex.build, "one", path, netlist(work, "one", text), LIMITS, "gnd"), message
    assert "empty" in raises(pex.build, "one", path, netlist(work, "one", ".subckt {cell} a\n.ends\n"), LIMITS, "gnd")


def test_main_leaves_no_netlist_on_error(work):
    path = gds(work, "one", wells=[(0, 0, 20, 10, None, "well")])
    out = write(work, "out.spice", "an older netlist\n")
    arguments = ["one", "--gds", path, "--extracted", netlist(work, "one"), "--limits", LIMITS,
                 "--ground", "gnd", "--out", out]
    assert pex.main(arguments) == 1
    assert not os.path.exists(out)
    good = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")])
    arguments[2] = good
    assert pex.main(arguments) == 0
    with open(out, encoding="utf-8") as handle:
        assert "Cpex_pwell1 bulk well" in handle.read()


# METAL TEMPERATURE COEFFICIENT

def test_coefficient_is_largest_metal_both_orders(work):
    for metals in ([(8, 0), (134, 0)], [(134, 0), (8, 0)]):
        path = gds(work, "one", wells=[(0, 0, 20, 10, "bulk", "well")], metals=metals)
        text, _ = pex.build("one", path, netlist(work, "one"), LIMITS, "gnd")
        assert "tc1=0.0038" in text and "(TopMetal2)" in text, metals
    path = gds(work, "none", metals=[])
    assert "no metal" in raises(pex.build, "none", path, netlist(work, "none"), LIMITS, "gnd")


# A 1 ohm Metal2 strap at 125 C by hand, TC1RSMET2 = 3500 ppm/K from 27 C:
# 1 x (1 + 0.0035 x 98) = 1.343 ohm
def test_strap_at_125c_against_hand(work):
    path = gds(work, "strap", metals=[(10, 0)])
    text, _ = pex.build("strap", path, netlist(work, "strap", ".subckt {cell} a b\nRw0 a b 1.0\n.ends {cell}\n"),
                        LIMITS, "a")
    deck = ("strap at 125 C\n.temp 125\n" + text +
            "Xstrap in 0 strap\nVin in 0 1\n.control\nop\necho \"strap_ohm $&v(in) $&i(vin)\"\n.endc\n.end\n")
    output = kit.run_deck(deck, work, "strap")
    volts, amps = [float(value) for value in re.search(r"strap_ohm (\S+) (\S+)", output).groups()]
    ohm = -volts / amps
    assert close(ohm, 1.343, 0.005), ohm


# CROSS-CHECK WITH THE KIT'S DIODES

# The kit's own dpwdnw and ddnwpsub in ngspice AC at the netlist's bias and at
# 27 C, against the capacitors that make pex writes for the same well
def test_junctions_against_kit_ac(work):
    path = gds(work, "one", wells=[(0, 0, 24, 14, "bulk", "well")])
    text, wells = pex.build("one", path, netlist(work, "one"), LIMITS, "gnd")
    values = {words[0]: float(words[3]) for words in cards(text) if words[0].startswith("Cpex")}
    well = wells[0]
    deck = "\n".join([
        "kit junctions at the pex bias",
        f".lib {kit.MODELS}/cornerDIO.lib dio_ss",
        ".temp 27",
        f"Xpw pwell nwa dpwdnw aw={well['pwell_area_um2']:.6g}p pw={well['pwell_perimeter_um']:.6g}u",
        "Vpw pwell 0 0",
        "Vnwa nwa 0 dc 2.97 ac 1",
        f"Xsub nwb sub ddnwpsub ab={well['buried_area_um2']:.6g}p pb={well['buried_perimeter_um']:.6g}u",
        "Vsub sub 0 0",
        "Vnwb nwb 0 dc 2.97 ac 1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let pwell_im = imag(-i(vnwa))",
        "let buried_im = imag(-i(vnwb))",
        "let hertz = real(frequency)",
        "echo \"kit_ac $&pwell_im $&buried_im $&hertz\"",
        ".endc",
        ".end",
    ]) + "\n"
    output = kit.run_deck(deck, work, "kit")
    pwell_im, buried_im, frequency = [float(value) for value in re.search(r"kit_ac (\S+) (\S+) (\S+)", output).groups()]
    pwell_f = pwell_im / (2 * 3.141592653589793 * frequency)
    buried_f = buried_im / (2 * 3.141592653589793 * frequency)
    print(f"dpwdnw pex {values['Cpex_pwell1'] * 1e15:.2f} fF, kit {pwell_f * 1e15:.2f} fF; "
          f"ddnwpsub pex {values['Cpex_buried1'] * 1e15:.2f} fF, kit {buried_f * 1e15:.2f} fF")
    assert close(values["Cpex_pwell1"], pwell_f, 0.05), (values, pwell_f)
    assert close(values["Cpex_buried1"], buried_f, 0.05), (values, buried_f)


# Two cells of one GDS with unequal wells, written in both orders: each cell
# gets its own well and nothing of the other
def test_two_cells_both_orders(work):
    sizes = {"big": (0, 0, 30, 12), "small": (0, 0, 12, 8)}
    for order in (("big", "small"), ("small", "big")):
        layout = db.Layout()
        layout.dbu = 0.001
        for name in order:
            cell = layout.create_cell(name)
            isolated_well(cell, layout, *sizes[name], "bulk", "well")
            cell.shapes(layout.layer(10, 0)).insert(box(-20, -20, -10, -19))
        path = os.path.join(work, "-".join(order) + ".gds")
        layout.write(path)
        for name, (_, _, width, height) in sizes.items():
            text, wells = pex.build(name, path, netlist(work, name), LIMITS, "gnd")
            assert len(wells) == 1, (order, name)
            assert close(wells[0]["pwell_area_um2"], (width - 3) * (height - 3), 1e-9), (order, name, wells)
