import math
import os
import re
import shutil
import tomllib

import klayout.db as db
import pytest

from benchlog import figures as post_figures
from benchlog import ideal_run
from common import MAGICRC, ROOT, run
from flow import spiral_pex, spst_pex
from sizing import kit, partial

CASES = os.path.join(ROOT, "tests", "cases")
DRIVER = os.path.join(CASES, "spst_probe_switch.tcl")
THIN_STACKS = os.path.join(CASES, "spst_probe_thin_stacks.tcl")
LIMITS = os.path.join(ROOT, "signoff", "spst.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "spst.toml")
BENCH = os.path.join(ROOT, "benches", "sparams.sp")
FIGURES = os.path.join(ROOT, "benches", "sparams_figures.py")
CELL = "gintar_spst"
DEVICES = ("M1", "M2", "M3")    # placed as device_0, device_1 and device_2

# GDS layers (SG13G2 layout rules, section 2)
ACTIV = (1, 0)
PSD = (14, 0)
NBULAY = (32, 0)
IND = (27, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
NO_METAL_FILLER = (160, 0)
NOFILL = [(layer, 23) for layer in (8, 10, 30, 50, 67, 126, 134)]   # Metal1 to TopMetal2

TOPVIA2_OHM = 1.1              # one TopVia2 cut, in the kit's Magic extraction rules
TIE_REACH_UM = 10.0


# BUILDS

def build_switch(work, edit=""):
    """The switch drawn by Magic into work, with make pex's netlist beside it."""
    env = {"PDK": "ihp-sg13g2", "GINTAR_ROOT": ROOT, "GINTAR_WORK": work,
           "DESIGN_SCRIPT": DRIVER, "SPST_PROBE_EDIT": edit}
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                  os.path.join(ROOT, "flow", "batch.tcl")], env=env, timeout=120)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    paths = {"work": work, "mag": os.path.join(work, "mag"),
             "gds": os.path.join(work, "gds", f"{CELL}.gds"),
             "schematic": os.path.join(work, "netlist", f"{CELL}.spice")}
    for key in ("gds", "schematic"):
        assert os.path.isfile(paths[key]), f"Magic wrote no {paths[key]}"
    text = spst_pex.build(CELL, paths["gds"], paths["mag"], paths["schematic"], LIMITS,
                          os.path.join(work, "pex"))
    paths["pex"] = os.path.join(work, f"{CELL}_pex.spice")
    with open(paths["pex"], "w", encoding="utf-8") as handle:
        handle.write(text)
    return paths


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    return build_switch(str(tmp_path_factory.mktemp("switch")))


@pytest.fixture(scope="module")
def thin_switch(tmp_path_factory):
    return build_switch(str(tmp_path_factory.mktemp("thin_switch")), THIN_STACKS)


# NETLIST HELPERS

def cards(path):
    with open(path, encoding="utf-8") as handle:
        return [line.split() for line in handle.read().splitlines()
                if line.strip() and not line.startswith("*")]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    assert match, f"unreadable number {text}"
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def nets(netlist):
    """The net of every node, nodes joined by a plain R card counting as one net."""
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    for words in netlist:
        if words[0][0] in "Rr" and len(words) >= 4 and not words[0].startswith("Rpex"):
            parent[root(words[1])] = root(words[2])
    return root


def fingers(netlist, device):
    """Finger cards of one shunt device, found by the p-well net that its label names (pw1 to pw3)."""
    root = nets(netlist)
    well = root(f"pw{device + 1}")
    found = [words for words in netlist if words[0][0] in "Xx" and "sg13_hv_nmos" in words
             and root(words[4]) == well]
    assert found, f"no finger of device {device} in the netlist"
    return found


def source_nodes(netlist, device):
    """Nodes of the fingers of one shunt device that lie on vss."""
    root = nets(netlist)
    ground = root("vss")
    found = {word for words in fingers(netlist, device) for word in (words[1], words[3]) if root(word) == ground}
    assert found, f"no finger of device {device} has a node on vss"
    return found


def resistance(netlist, group, target):
    """Resistance from a group of nodes, joined, to one node through the netlist's R cards.

    Every other node is taken out one at a time, fewest neighbours first, so
    that the network shrinks to one conductance between the two ends.
    """
    def node(name):
        return "group" if name in group else name

    links = {}
    for words in netlist:
        if words[0][0] in "Rr" and len(words) >= 4:
            first, second = node(words[1]), node(words[2])
            if first != second:
                value = 1.0 / max(spice_number(words[3]), 1e-9)
                for one, other in ((first, second), (second, first)):
                    links.setdefault(one, {})
                    links[one][other] = links[one].get(other, 0.0) + value
    assert "group" in links and target in links, "the group or the target touches no resistor"
    while len(links) > 2:
        middle = min((name for name in links if name not in ("group", target)), key=lambda name: len(links[name]))
        neighbours = links.pop(middle)
        total = sum(neighbours.values())
        for name in neighbours:
            del links[name][middle]
        for first, first_value in neighbours.items():
            for second, second_value in neighbours.items():
                if first < second:
                    value = first_value * second_value / total
                    links[first][second] = links[first].get(second, 0.0) + value
                    links[second][first] = links[second].get(first, 0.0) + value
    conductance = links["group"].get(target, 0.0)
    return math.inf if conductance == 0 else 1.0 / conductance


# SOURCE STACKS

def test_thin_source_stacks_reach_the_netlist(switch, thin_switch):
    """A source stack cut down to one TopVia2 raises make pex's resistance from that device's source to vss."""
    base, thin = cards(switch["pex"]), cards(thin_switch["pex"])
    rises = {}
    for device, name in enumerate(DEVICES):
        before = resistance(base, source_nodes(base, device), "vss")
        after = resistance(thin, source_nodes(thin, device), "vss")
        rises[name] = (round(before, 4), round(after, 4))
    # M2's stack is drawn in two spans, so it keeps two cuts
    short = {name: pair for name, pair in rises.items() if pair[1] - pair[0] < TOPVIA2_OHM / 2 - 1e-9}
    assert not short, f"source to vss in ohm, drawn and thin: {short}"


# DEVICE JUNCTIONS

def test_every_finger_keeps_its_junction_areas(switch):
    """Every finger of the three shunt devices in make pex's netlist carries its drain and source areas."""
    bare = {name: 0 for name in DEVICES}
    netlist = cards(switch["pex"])
    for device, name in enumerate(DEVICES):
        for words in fingers(netlist, device):
            values = parameters(words)
            if any(spice_number(values.get(key, "0")) <= 0 for key in ("ad", "as", "pd", "ps")):
                bare[name] += 1
    assert not any(bare.values()), f"fingers without junction areas: {bare}"


# DIVIDER

def divider_cards(path, names):
    """rbias and rdown of a netlist, the rhigh from c to ctl_b and the one from c to vss."""
    netlist = cards(path)
    root = nets(netlist)
    ends = {frozenset((root("c"), root("ctl_b"))): names[0], frozenset((root("c"), root("vss"))): names[1]}
    found = {}
    for words in netlist:
        if words[0][0] in "Xx" and "rhigh" in words:
            name = ends.get(frozenset((root(words[1]), root(words[2]))))
            if name:
                found[name] = parameters(words)
    assert sorted(found) == sorted(names), f"{path} holds divider resistors {sorted(found)}"
    return found


def kit_ohms(work, resistors):
    """Resistance of each rhigh card by the kit's model at res_typ and 27 C."""
    lines = ["divider resistors", f".lib {kit.KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ"]
    for number, values in enumerate(resistors):
        size = " ".join(f"{key}={value}" for key, value in sorted(values.items()))
        lines += [f"V{number} n{number} 0 1", f"X{number} n{number} 0 0 rhigh {size}"]
    lines += [".control", "op"] + [f"echo probe_ohm {number} $&v(n{number}) $&i(v{number})"
                                   for number in range(len(resistors))] + [".endc", ".end"]
    output = kit.run_deck("\n".join(lines) + "\n", work, "divider")
    ohms = {}
    for number, volts, amps in re.findall(r"^probe_ohm (\d+) (\S+) (\S+)$", output, re.M):
        ohms[int(number)] = -float(volts) / float(amps)
    assert sorted(ohms) == list(range(len(resistors))), output[-1000:]
    return [ohms[number] for number in range(len(resistors))]


def test_divider_resistance_matches_the_folded_body(switch, tmp_path):
    """make pex gives each folded divider resistor the kit's resistance of its drawn body within 1 %."""
    drawn = divider_cards(switch["schematic"], ["Rbias", "Rdown"])
    extracted = divider_cards(switch["pex"], ["rbias", "rdown"])
    order = [extracted["rbias"], drawn["Rbias"], extracted["rdown"], drawn["Rdown"]]
    bias, bias_drawn, down, down_drawn = kit_ohms(str(tmp_path), order)
    errors = {"rbias": bias / bias_drawn - 1, "rdown": down / down_drawn - 1}
    assert all(abs(error) <= 0.01 for error in errors.values()), \
        {name: f"{error * 100:+.2f} %" for name, error in errors.items()}


def divider_row():
    with open(CONFIG, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows["divider_current"]


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def test_open_divider_fails_the_divider_row(tmp_path):
    """A switch whose divider draws nothing from ctl_b fails the divider_current row."""
    values = post_figures(FIGURES, ideal_run(str(tmp_path), BENCH, "spst_probe_open_divider.spice"))
    assert abs(values["divider_ua"]) < 1e-3, values
    assert not within(divider_row(), values["divider_ua"]), \
        f"{values['divider_ua']} uA passes {divider_row()}"


def test_sourcing_switch_fails_the_divider_row(tmp_path):
    """A switch that drives 20 uA into ctl_b fails the divider_current row."""
    values = post_figures(FIGURES, ideal_run(str(tmp_path), BENCH, "spst_probe_sourcing.spice"))
    assert abs(values["divider_ua"] + 20.0) < 1e-3, values
    assert not within(divider_row(), values["divider_ua"]), \
        f"{values['divider_ua']} uA passes {divider_row()}"


# CENTRE TAP LEAD
# The pad end of each lead is at y = 60 um, where the c label lies, and M2's
# drain at y = 0

def lead(metal5, metal4=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in ((METAL5, metal5), (METAL4, metal4)):
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    point = db.DPoint(0.0, 55.0).to_itype(layout.dbu)
    top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(db.Text("c", db.Trans(point.x, point.y)))
    return spst_pex.lead_nh(layout, top, point)[0]


def bar_nh(length, width, metals=("Metal4", "Metal5")):
    return partial.strap_ph(length, width, sum(partial.THICKNESS_UM[name] for name in metals)) * 1e-3


PLAIN = [(-5.0, 0.0, 5.0, 60.0)]


def test_plain_lead_is_the_bar_formula():
    """A straight lead of Metal4 and Metal5 gets the bar formula of its own length and width."""
    assert lead(PLAIN) == pytest.approx(bar_nh(60.0, 10.0), rel=1e-9)


def test_necked_lead_is_not_taken_at_its_widest():
    """A lead that narrows to 2 um over 40 um gets at least the sum of its sections' bar inductances."""
    necked = [(-5.0, 0.0, 5.0, 8.0), (-1.0, 8.0, 1.0, 48.0), (-5.0, 48.0, 5.0, 60.0)]
    least = bar_nh(8.0, 10.0) + bar_nh(40.0, 2.0) + bar_nh(12.0, 10.0)
    value = lead(necked)
    assert value >= least, f"{value * 1e3:.2f} pH against at least {least * 1e3:.2f} pH"


def test_dead_end_stub_leaves_the_lead_unchanged():
    """A Metal5 stub past the pad end, which carries no current, leaves the lead inductance as it was."""
    value = lead(PLAIN + [(-1.0, 60.0, 1.0, 88.0)])
    assert value == pytest.approx(lead(PLAIN), rel=0.02), \
        f"{value * 1e3:.2f} pH against {lead(PLAIN) * 1e3:.2f} pH without the stub"


def test_lead_on_metal4_alone_is_counted_whole():
    """A lead whose Metal5 stops 27 um from the pad, with Metal4 on to the drain, is counted over its whole run."""
    value = lead([(-5.0, 33.0, 5.0, 60.0)], PLAIN)
    least = bar_nh(27.0, 10.0) + bar_nh(33.0, 10.0, ("Metal4",))
    assert value >= least, f"{value * 1e3:.2f} pH against at least {least * 1e3:.2f} pH"


def test_lead_in_a_ground_window_counts_its_return():
    """A 189 um lead in a window of the vss plane, whose return runs back beside it, gets less than its free bar value."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(*METAL5)).insert(db.DBox(-5.0, 0.0, 5.0, 189.0))
    for box in [(-80.0, -20.0, -22.0, 180.0), (22.0, -20.0, 80.0, 180.0), (-80.0, -20.0, 80.0, -10.0)]:
        top.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(*box))
    labels = layout.layer(*TOPMETAL2_TEXT)
    for name, x, y in (("vss", -50.0, 0.0), ("c", 0.0, 184.0)):
        point = db.DPoint(x, y).to_itype(layout.dbu)
        top.shapes(labels).insert(db.Text(name, db.Trans(point.x, point.y)))
    value = spst_pex.lead_nh(layout, top, db.DPoint(0.0, 184.0).to_itype(layout.dbu))[0]
    free = bar_nh(189.0, 10.0)
    assert value < 0.9 * free, f"{value * 1e3:.2f} pH with the return 17 um beside it, {free * 1e3:.2f} pH free"


# LAYOUT

def layer_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_gds(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(CELL)
    assert cell is not None, f"{path} holds no {CELL}"
    return layout, cell


def test_substrate_is_tied_beside_every_well(switch):
    """Each isolation well of the switch has a p+ substrate tie within 10 um of its buried layer."""
    layout, cell = read_gds(switch["gds"])
    wells = layer_region(layout, cell, NBULAY)
    assert wells.count() == 3, f"{wells.count()} buried layers"
    ties = (layer_region(layout, cell, ACTIV) & layer_region(layout, cell, PSD)) - wells
    reach = int(round(TIE_REACH_UM / layout.dbu))
    untied = [polygon.bbox() for polygon in wells.each()
              if (db.Region(polygon).sized(reach) & ties).is_empty()]
    assert not untied, f"{len(untied)} of 3 buried layers have no substrate tie within {TIE_REACH_UM} um"


def test_fill_is_kept_out_of_the_spiral_hole(switch):
    """The hole of the spiral is closed to metal fill on every metal, as its winding is."""
    layout, cell = read_gds(switch["gds"])
    marker = layer_region(layout, cell, IND)
    assert not marker.is_empty(), "the switch draws no inductor marker"
    hole = (marker.hulls() - marker).merged()
    assert hole.area() > 0, "the marker has no hole"
    blocked = layer_region(layout, cell, NO_METAL_FILLER)
    open_layers = []
    for layer in NOFILL:
        closed = blocked + layer_region(layout, cell, layer)
        if (hole - closed).area() > 0.01 * hole.area():
            open_layers.append(f"{layer[0]}/{layer[1]}")
    assert not open_layers, f"fill may enter {hole.area() * layout.dbu ** 2:.0f} um2 of hole on {open_layers}"


# SCHEMATIC

def test_schematic_returns_to_its_own_ground(switch):
    """The schematic that gintar::spst writes ties nothing to the global node 0."""
    grounded = [words[0] for words in cards(switch["schematic"])
                if words[0][0] in "XxRrCc" and "0" in [word for word in words[1:] if "=" not in word]]
    assert not grounded, f"cards on node 0: {', '.join(grounded)}"


# SPIRAL IN THE ASSEMBLY

def magic_capacitance(folder, name):
    script = os.path.join(folder, f"{name}.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write("\n".join(["crashbackups stop", "drc off", "addpath [pwd]", f"load {CELL}",
                                "select top cell", "extract do local", "extract all", "ext2spice lvs",
                                "ext2spice cthresh 0", "ext2spice hierarchy off",
                                f"ext2spice -o {name}.spice", "quit -noprompt"]) + "\n")
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                 env={"PDK": "ihp-sg13g2"}, timeout=120)
    netlist = os.path.join(folder, f"{name}.spice")
    assert result.returncode == 0 and os.path.isfile(netlist), (result.stdout + result.stderr)[-2000:]
    farads = 0.0
    for words in cards(netlist):
        if words[0][0] in "Cc" and len(words) >= 4 and "vss" in words[1:3] and \
                {words[1], words[2]} & {"a", "b", "c"}:
            farads += spiral_pex.farads(words[3])
    return farads


def test_winding_couples_little_to_the_assembly(switch, tmp_path):
    """The winding adds less than 2 fF to vss beyond what the ports-only spiral gives the line."""
    spiral = spst_pex.spiral_cell(os.path.join(switch["mag"], f"{CELL}.mag"))
    folders = {}
    for kind in ("winding", "abstract"):
        folders[kind] = os.path.join(tmp_path, kind)
        shutil.copytree(switch["mag"], folders[kind])
    view = os.path.join(folders["winding"], f"{spiral}.mag")
    with open(view, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    kept, inside = [], False
    for line in lines:
        if line.startswith("<< "):
            inside = line.strip() == "<< inductor >>"
        if not inside:
            kept.append(line)
    assert len(kept) < len(lines), "the spiral draws no inductor marker"
    with open(view, "w", encoding="utf-8") as handle:
        handle.write("\n".join(kept) + "\n")
    spiral_pex.abstract_mag(spiral_pex.mag_ports(os.path.join(switch["mag"], f"{spiral}.mag")),
                            os.path.join(folders["abstract"], f"{spiral}.mag"))
    winding = magic_capacitance(folders["winding"], "winding")
    abstract = magic_capacitance(folders["abstract"], "abstract")
    assert abstract > 0, "the line has no capacitance to vss"
    assert abs(winding - abstract) < 2e-15, f"{winding * 1e15:.2f} fF against {abstract * 1e15:.2f} fF"
