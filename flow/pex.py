"""The project's own extracted netlist: Magic's extraction with the isolation-well junctions added."""
import argparse
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from sizing import junctions  # noqa: E402

# GDS layers (SG13G2 layout rules, section 2)
ACTIV = (1, 0)
PSD = (14, 0)
METAL1_TEXT = ((8, 0), (8, 2), (8, 25))

# Metal sheet resistance temperature coefficients TC1RSMETx, per K, T0 = 300 K
# (SG13G2 Process Specification Rev. 1.2, section 2.13)
METALS = {
    (8, 0): ("Metal1", 3400e-6),
    (10, 0): ("Metal2", 3500e-6),
    (30, 0): ("Metal3", 3500e-6),
    (50, 0): ("Metal4", 3500e-6),
    (67, 0): ("Metal5", 3500e-6),
    (126, 0): ("TopMetal1", 3700e-6),
    (134, 0): ("TopMetal2", 3800e-6),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*"


class PexError(Exception):
    pass


# NETLIST

def read_netlist(path, cell):
    """Magic's netlist of one cell: the port list and every card of its subcircuit."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as problem:
        raise PexError(f"{path}: {problem.strerror}") from problem
    except UnicodeDecodeError as problem:
        raise PexError(f"{path}: not UTF-8 text ({problem.reason} at byte {problem.start})") from problem
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PexError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    ports, cards, ended = None, [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise PexError(f"{path}:{number}: a second .subckt")
            if len(words) < 3 or words[1] != cell:
                raise PexError(f"{path}:{number}: expected .subckt {cell}, got '{line}'")
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None or ended:
                raise PexError(f"{path}:{number}: .ends without its .subckt")
            ended = True
        elif keyword == ".end" and ended:
            continue
        elif ports is None or ended:
            raise PexError(f"{path}:{number}: card outside the subcircuit: '{line}'")
        elif keyword[0] in "rc":
            if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
                raise PexError(f"{path}:{number}: unreadable {keyword[0].upper()} card '{line}'")
            cards.append({"kind": keyword[0], "words": words})
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise PexError(f"{path}:{number}: unreadable device '{line}'")
            cards.append({"kind": "x", "words": words, "model": nodes[-1], "nodes": nodes[:-1]})
        else:
            raise PexError(f"{path}:{number}: unexpected card '{line}'")
    if ports is None or not ended:
        raise PexError(f"{path}: no complete .subckt {cell}")
    if not cards:
        raise PexError(f"{path}: subcircuit {cell} is empty")
    return {"ports": ports, "cards": cards}


def nodes_of(netlist):
    found = set(netlist["ports"])
    for card in netlist["cards"]:
        if card["kind"] == "x":
            found.update(card["nodes"])
        else:
            found.update(card["words"][1:3])
    return found


# WELLS AND THEIR NETS

def labels(layout, cell):
    """Metal1 labels of the top cell, as (name, point) pairs.

    The taps are wired on Metal1, and a label of another layer that lies over
    a tap (a bus crossing the ring) names another net.
    """
    found = []
    for layer in METAL1_TEXT:
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
    return found


def net_on(region, found, what, place):
    names = sorted({name for name, point in found if region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()})
    if not names:
        raise PexError(f"the {what} of the isolation well at {place} carries no Metal1 label in the top cell, "
                       f"so its net is unknown")
    if len(names) > 1:
        raise PexError(f"the {what} of the isolation well at {place} carries labels of {len(names)} nets: "
                       f"{', '.join(names)}")
    return names[0]


def wells_with_nets(layout, cell):
    """Every isolation well of the cell with the nets of its p-well and its n-well."""
    activ = junctions.merged_layer(layout, cell, ACTIV)
    psd = junctions.merged_layer(layout, cell, PSD)
    found = labels(layout, cell)
    try:
        wells = junctions.isolation_wells(layout, cell)
    except junctions.JunctionError as problem:
        raise PexError(str(problem)) from problem
    for well in wells:
        place = well["place"]
        ptap = activ & psd & well["pocket"]
        ntap = (activ - psd) & well["ring"]
        if ptap.is_empty():
            raise PexError(f"the isolated p-well at {place} has no p+ tap")
        if ntap.is_empty():
            raise PexError(f"the isolation well at {place} has no n+ tap on its NWell ring")
        well["pwell_net"] = net_on(ptap, found, "p+ tap", place)
        well["nwell_net"] = net_on(ntap, found, "n+ tap", place)
    return wells


def metal_coefficient(layout, cell):
    """Largest sheet resistance coefficient among the metals the cell draws."""
    present = [(tc, name) for layer, (name, tc) in METALS.items()
               if not junctions.merged_layer(layout, cell, layer).is_empty()]
    if not present:
        raise PexError(f"{cell.name} draws no metal")
    return max(present)


# CORNERS

def corner_biases(limits):
    """Corner name and vdd of every corner of a limits file."""
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as problem:
        raise PexError(f"{limits}: {problem.strerror}") from problem
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise PexError(f"{limits}: {problem}") from problem
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PexError(f"{limits}: corner is not a list of [[corner]] tables")
    corners = []
    for entry in entries:
        name, vdd = entry.get("name"), entry.get("vdd")
        if not isinstance(name, str) or isinstance(vdd, bool) or not isinstance(vdd, (int, float)) \
                or not math.isfinite(vdd) or vdd <= 0:
            raise PexError(f"{limits}: corner {entry} has no name and positive vdd")
        corners.append((name, float(vdd), entry.get("process", "tt")))
    if not corners:
        raise PexError(f"{limits}: no [[corner]] entry")
    return corners


def worst_junctions(well, corners):
    """Each junction's capacitance at the corner that makes it largest.

    The isolation well sits at vdd and the p-well and substrate at 0 V, so both
    junctions are reverse biased by vdd.
    """
    worst = {}
    for name, vdd, process in corners:
        try:
            caps = junctions.junction_caps(well, vdd, process)
        except junctions.JunctionError as problem:
            raise PexError(f"corner {name}: {problem}") from problem
        for junction, value in caps.items():
            if junction not in worst or value > worst[junction][0]:
                worst[junction] = (value, name, vdd)
    return worst


# OUTPUT

def build(cell, gds, extracted, limits, ground, substrate="untied_substrate"):
    try:
        layout, top = junctions.read_cell(gds, cell)
    except junctions.JunctionError as problem:
        raise PexError(str(problem)) from problem
    netlist = read_netlist(extracted, cell)
    if ground not in netlist["ports"]:
        raise PexError(f"{extracted}: {cell} has no port {ground} for the substrate to return to")
    nodes = nodes_of(netlist)
    wells = wells_with_nets(layout, top)
    corners = corner_biases(limits)
    coefficient, metal = metal_coefficient(layout, top)

    lines = [f"* {cell}: Magic's extraction with the isolation-well junctions, generated by make pex (flow/pex.py)",
             f"* from {os.path.relpath(extracted, ROOT)} and {os.path.relpath(gds, ROOT)}",
             f"* metal resistors: tc1 = {coefficient:g} per K, the largest coefficient among the cell's metals "
             f"({metal}), SG13G2 Process Specification Rev. 1.2 section 2.13"]
    if not wells:
        lines.append("* no isolation well in the cell, so no junction is added")
    substrate_node = substrate
    if wells and substrate not in nodes:
        raise PexError(f"{extracted}: no substrate node {substrate} for the junctions to end on")

    added = []
    footprint = 0.0
    for number, well in enumerate(wells, 1):
        for net in (well["pwell_net"], well["nwell_net"]):
            if net not in nodes:
                raise PexError(f"{extracted}: net {net}, labelled on the well at {well['place']}, is not in the netlist")
        if well["pwell_net"] == well["nwell_net"]:
            raise PexError(f"the p-well and the n-well at {well['place']} are both labelled {well['pwell_net']}")
        worst = worst_junctions(well, corners)
        pwell_f, pwell_corner, pwell_vdd = worst["dpwdnw"]
        buried_f, buried_corner, buried_vdd = worst["ddnwpsub"]
        footprint += well["buried_area_um2"]
        lines += [
            f"* well {number} at {well['place']}: p-well {well['pwell_net']} {well['pwell_area_um2']:.4f} um2 "
            f"{well['pwell_perimeter_um']:.4f} um, buried layer {well['nwell_net']} {well['buried_area_um2']:.4f} um2 "
            f"{well['buried_perimeter_um']:.4f} um",
            f"*   dpwdnw {pwell_f * 1e15:.2f} fF at {pwell_vdd:g} V reverse bias ({pwell_corner}), "
            f"ddnwpsub {buried_f * 1e15:.2f} fF at {buried_vdd:g} V ({buried_corner}), the largest over the corners",
        ]
        added += [f"Cpex_pwell{number} {well['pwell_net']} {well['nwell_net']} {pwell_f:.6g}",
                  f"Cpex_buried{number} {substrate_node} {well['nwell_net']} {buried_f:.6g}"]
    if wells:
        substrate_ohm = junctions.substrate_ohm({"buried_area_um2": footprint})
        lines.append(f"* substrate {substrate_ohm:.1f} ohm to {ground}, spreading resistance of "
                     f"{footprint:.4f} um2 of buried layer at {junctions.SUBSTRATE_OHM_CM:g} ohm cm (RSBLK)")
        added.append(f"Rpex_substrate {substrate_node} {ground} {substrate_ohm:.6g}")

    # Magic's ties of the substrate give way to the substrate resistance
    ties = []
    for card in netlist["cards"] if wells else []:
        ends = card["words"][1:3] if card["kind"] == "r" else []
        if substrate_node in ends:
            other = ends[1] if ends[0] == substrate_node else ends[0]
            if other not in ("0", ground):
                raise PexError(f"{extracted}: resistor {card['words'][0]} joins the substrate to {other}")
            ties.append(card)
    if ties:
        names = ", ".join(card["words"][0] for card in ties)
        lines.append(f"* the ties of {substrate_node} to node 0 or {ground} in Magic's netlist ({names}) give way "
                     f"to the substrate resistance")

    lines.append(f".subckt {cell} {' '.join(netlist['ports'])}")
    for card in netlist["cards"]:
        words = card["words"]
        if any(card is tie for tie in ties):
            continue
        if card["kind"] == "r":
            lines.append(f"{' '.join(words)} tc1={coefficient:g}")
        else:
            lines.append(" ".join(words))
    lines += added
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", wells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/pex.py")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--extracted", required=True, help="Magic's netlist of the cell")
    parser.add_argument("--limits", required=True, help="limits file whose corners set the junction bias")
    parser.add_argument("--ground", required=True, help="port that the substrate returns to")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    if os.path.exists(options.out):
        os.remove(options.out)
    try:
        text, wells = build(options.cell, options.gds, options.extracted, options.limits, options.ground)
    except PexError as problem:
        print(f"pex: {options.cell}: {problem}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"pex: {options.cell}: {len(wells)} isolation wells, wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
