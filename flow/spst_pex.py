"""The project's own extracted netlist of the switch: Magic's RC extraction with the spiral as inductor3."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from flow import pex, spiral_pex  # noqa: E402
from sizing import junctions, partial  # noqa: E402

PORTS = ("rf_in", "rf_out", "ctl", "ctl_b", "vdd", "vss")
LINE_NETS = ("a", "c", "b")       # spiral ends and centre tap, labelled in the top cell
SPIRAL_ENDS = {"a": "a", "ct": "c", "b": "b"}
METAL5 = (67, 0)
METAL4 = (50, 0)
SUBSTRATE = "sub"
COUPLING_LIMIT = 10e-15           # F, all the floating nodes together
GROUND = "vss"


class SpstPexError(Exception):
    pass


# MAGIC

def flatten_script(cell):
    # Magic's hierarchical resistance extraction leaves out the vias that the
    # top cell stacks on a subcell's metal, and the junction areas of every
    # instance but the first, so the switch is extracted flat. Only the top
    # cell's labels are kept.
    return "\n".join(["crashbackups stop", "drc off", "addpath [pwd]", f"load {cell}", "select top cell",
                      f"flatten -dotoplabels {flat_name(cell)}", f"load {flat_name(cell)}",
                      f"save {flat_name(cell)}"])


def flat_name(cell):
    return f"{cell}_flat"


def labels_script(cell):
    return "\n".join(["crashbackups stop", "drc off", "addpath [pwd]", f"load {cell}", "select top cell",
                      "extract do local", "extract all"])


def extraction_script(cell, promoted):
    # Each net label of the top cell becomes a port of this copy, so that the
    # resistance network keeps a node at it. Two ports on one net make
    # extresist crash, so only one label of each net is promoted.
    lines = ["crashbackups stop", "drc off", "addpath [pwd]", f"load {cell}", "select top cell"]
    for index, name in enumerate(promoted, len(PORTS) + 1):
        lines += [f"findlabel {name}", f"port make {index}"]
    lines += ["extract do local", "extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10",
              "extresist all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on",
              "ext2spice hierarchy off", "ext2spice subcircuit top on", f"ext2spice -o {cell}_rc.spice"]
    return "\n".join(lines)


def top_labels(mag_path):
    """Names of the labels drawn in the top cell's own view."""
    names = []
    with open(mag_path, encoding="utf-8") as handle:
        for line in handle.read().splitlines():
            words = line.split()
            if words[:1] == ["rlabel"] and len(words) >= 8 and words[7] not in names:
                names.append(words[7])
    return names


def label_nets(ext_path, labels):
    """The net that each top-cell label ends on: a port's name where one shares it, else the first label."""
    parent = {name: name for name in labels}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    try:
        with open(ext_path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise SpstPexError(f"{ext_path}: {problem.strerror}") from problem
    for line in lines:
        match = re.fullmatch(r'equiv "([^"]+)" "([^"]+)"', line.strip())
        if match and match.group(1) in parent and match.group(2) in parent:
            first, second = root(match.group(1)), root(match.group(2))
            if first != second:
                keep, drop = sorted((first, second), key=lambda name: (name not in PORTS, labels.index(name)))
                parent[drop] = keep
    return {name: root(name) for name in labels}


def spiral_cell(mag_path):
    """Name of the one spiral (a subcell whose view draws the inductor marker) used in the top cell."""
    folder = os.path.dirname(mag_path)
    found = []
    with open(mag_path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    for line in lines:
        words = line.split()
        if words[:1] == ["use"] and len(words) >= 2:
            child = os.path.join(folder, f"{words[1]}.mag")
            if not os.path.isfile(child):
                raise SpstPexError(f"{mag_path}: subcell {words[1]} has no view {child}")
            with open(child, encoding="utf-8") as handle:
                if "<< inductor >>" in handle.read().splitlines() and words[1] not in found:
                    found.append(words[1])
    if len(found) != 1:
        raise SpstPexError(f"{mag_path}: {len(found)} spiral subcells ({', '.join(found) or 'none'}), expected one")
    return found[0]


def magic_netlist(cell, mag_dir, spiral, work):
    """Magic's flat RC netlist of the cell, with the spiral replaced by its ports-only abstract."""
    folder = os.path.join(work, "magic")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for name in os.listdir(mag_dir):
        if name.endswith(".mag"):
            shutil.copyfile(os.path.join(mag_dir, name), os.path.join(folder, name))
    spiral_pex.abstract_mag(spiral_pex.mag_ports(os.path.join(mag_dir, f"{spiral}.mag")),
                            os.path.join(folder, f"{spiral}.mag"))
    labels = top_labels(os.path.join(folder, f"{cell}.mag"))
    missing = [name for name in PORTS + LINE_NETS if name not in labels]
    if missing:
        raise SpstPexError(f"{cell} has no label {', '.join(missing)} in its top cell")
    flat = flat_name(cell)
    spiral_pex.run_magic(flatten_script(cell), folder, "flatten")
    if top_labels(os.path.join(folder, f"{flat}.mag")) != labels:
        raise SpstPexError(f"the flattened copy of {cell} does not keep the labels of its top cell")
    spiral_pex.run_magic(labels_script(flat), folder, "labels")
    nets = label_nets(os.path.join(folder, f"{flat}.ext"), labels)
    promoted = [name for name in labels if nets[name] == name and name not in PORTS]
    spiral_pex.run_magic(extraction_script(flat, promoted), folder, "extract")
    return os.path.join(folder, f"{flat}_rc.spice"), nets, promoted


def node(name):
    return name.replace("/", "__").replace(".", "_")


def read_magic(path, cell, promoted, nets):
    """Ports and cards of Magic's netlist, with '/' and '.' in node names made '__' and '_'."""
    ports, cards = None, []
    for card in spiral_pex.spice_cards(path):
        words = card.split()
        if "$" in words:
            words = words[:words.index("$")]
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell:
                raise SpstPexError(f"{path}: expected .subckt {cell}, got '{card}'")
            ports = words[2:]
        elif keyword in (".ends", ".end"):
            continue
        elif keyword[0] == "c":
            if len(words) != 4:
                raise SpstPexError(f"{path}: unreadable capacitor '{card}'")
            if spiral_pex.farads(words[3]) == 0:
                continue
            cards.append([words[0], node(words[1]), node(words[2]), words[3]])
        elif keyword[0] == "r":
            if len(words) != 4:
                raise SpstPexError(f"{path}: unreadable resistor '{card}'")
            cards.append([words[0], node(words[1]), node(words[2]), words[3]])
        elif keyword[0] == "x":
            cards.append([words[0]] + [node(word) if "=" not in word else word for word in words[1:]])
        else:
            raise SpstPexError(f"{path}: unexpected card '{card}'")
    if ports is None:
        raise SpstPexError(f"{path}: no .subckt {cell}")
    if tuple(ports) != PORTS + tuple(promoted):
        raise SpstPexError(f"{path}: Magic's netlist has the ports {' '.join(ports)}, expected "
                           f"{' '.join(PORTS + tuple(promoted))}")
    nodes = {word for card in cards for word in card[1:] if "=" not in word}
    missing = [name for name in LINE_NETS if nets[name] not in nodes]
    if missing:
        raise SpstPexError(f"{path}: no net {', '.join(missing)} in Magic's netlist, so the spiral has nowhere to go")
    return ports, cards


def drop_floating(ports, cards):
    """Takes out every node that only capacitors touch, with its capacitors.

    Magic gives every rhigh body such a node, and it leaves ngspice's
    operating point singular. The kit's rhigh model carries the body's
    capacitance to its bulk pin, and the body's coupling to other nets is a
    few fF, so both go. Returns the cards, the nodes taken out and the
    capacitance dropped to the substrate and to other nets, in F.
    """
    driven = set(ports) | {SUBSTRATE, "0"}
    for card in cards:
        if card[0][0].lower() == "r":
            driven.update(card[1:3])
        elif card[0][0].lower() == "x":
            driven.update(word for word in card[1:-1] if "=" not in word)
    kept, floating = [], set()
    to_substrate = coupling = 0.0
    for card in cards:
        if card[0][0].lower() == "c" and not (card[1] in driven and card[2] in driven):
            floating.update(name for name in card[1:3] if name not in driven)
            farads = spiral_pex.farads(card[3])
            if SUBSTRATE in card[1:3]:
                to_substrate += farads
            else:
                coupling += farads
            continue
        kept.append(card)
    if coupling > COUPLING_LIMIT:
        raise SpstPexError(f"{len(floating)} nodes that only capacitors touch couple {coupling * 1e15:.3g} fF to "
                           f"other nets, more than resistor bodies would ({COUPLING_LIMIT * 1e15:g} fF)")
    return kept, sorted(floating), to_substrate, coupling


# SPIRAL

def spiral_model(spiral, gds, mag_dir, schematic, work):
    """Instance parameters and substrate network of the spiral, from its own make pex run."""
    text = spiral_pex.build(spiral, gds, mag_dir, schematic, os.path.join(work, "spiral"))
    parameters, network = None, []
    for card in text.splitlines():
        words = card.split()
        if not words or card.startswith("*") or words[0].startswith("."):
            continue
        if "inductor3" in words:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
        else:
            network.append(words)
    if parameters is None or len(network) != 9:
        raise SpstPexError(f"the spiral's extraction of {spiral} is not one inductor3 with its substrate network")
    return parameters, network


def lead_nh(layout, top, label_point):
    """Partial self inductance of the centre tap lead, in nH, with its length and width in um.

    The lead is the one piece of Metal4 and Metal5 that leaves the ct pad. It
    runs from its lowest point, at M2's drain, up through the label's section
    as far as it stays at least as wide as there, so that a narrower stub past
    the pad carries no current. Its narrowest section between those ends sets
    the width, and Metal4 and Metal5 together its thickness.
    """
    metal = (db.Region(top.shapes(layout.layer(*METAL5))) + db.Region(top.shapes(layout.layer(*METAL4)))).merged()
    start = db.Region(db.Box(label_point, label_point).enlarged(int(round(0.5 / layout.dbu))))
    touching = [polygon for polygon in metal.each() if not (db.Region(polygon) & start).is_empty()]
    if len(touching) != 1:
        raise SpstPexError(f"{len(touching)} Metal4 and Metal5 pieces leave the centre tap, expected the lead alone")
    piece = db.Region(touching[0])
    box = piece.bbox()
    edges = sorted({point.y for polygon in piece.each() for point in polygon.each_point_hull()})
    widths = []
    for low, high in zip(edges, edges[1:]):
        band = piece & db.Region(db.Box(box.left, low, box.right, high))
        column = [part for part in band.each() if part.bbox().left <= label_point.x <= part.bbox().right]
        widths.append((low, high, column[0].bbox().width() if column else 0))
    at_label = [width for low, high, width in widths if low <= label_point.y <= high and width > 0]
    if not at_label or widths[0][2] == 0:
        raise SpstPexError("the centre tap lead does not run through the label of the centre tap")
    top_y = None
    for low, high, width in widths:
        if high <= label_point.y:
            continue
        if width < at_label[0]:
            break
        top_y = high
    narrowest = min(width for low, high, width in widths if high <= top_y)
    width = narrowest * layout.dbu
    length = (top_y - box.bottom) * layout.dbu
    if width <= 0 or length <= width:
        raise SpstPexError(f"the centre tap lead is {length:.3f} by {width:.3f} um, not a run")
    thickness = partial.THICKNESS_UM["Metal5"] + partial.THICKNESS_UM["Metal4"]
    return partial.strap_ph(length, width, thickness) * 1e-3, length, width


def label_of(layout, top, name):
    for layer_index in layout.layer_indexes():
        for shape in top.shapes(layer_index).each():
            if shape.is_text() and shape.text_string == name:
                return db.Point(shape.text.x, shape.text.y)
    raise SpstPexError(f"{top.name} has no label {name}")


# NETLIST

def schematic_inductor(schematic, cell):
    for card in spiral_pex.spice_cards(schematic):
        words = card.split()
        if words[0].lower().startswith("x") and "inductor3" in words:
            return dict(word.split("=", 1) for word in words if "=" in word)
    raise SpstPexError(f"{schematic}: {cell} holds no inductor3")


def build(cell, gds, mag_dir, schematic, limits, work):
    mag_path = os.path.join(mag_dir, f"{cell}.mag")
    if not os.path.isfile(mag_path):
        raise SpstPexError(f"no view {mag_path}")
    spiral = spiral_cell(mag_path)
    spiral_schematic = os.path.join(os.path.dirname(schematic), f"{spiral}.spice")
    parameters, network = spiral_model(spiral, gds, mag_dir, spiral_schematic, work)
    drawn = schematic_inductor(schematic, cell)
    for key in ("w", "s", "d", "nr_r"):
        if parameters.get(key) != drawn.get(key):
            raise SpstPexError(f"the spiral's {key} is {parameters.get(key)} in its cell and {drawn.get(key)} "
                               f"in {cell}'s schematic")

    layout, top = junctions.read_cell(gds, cell)
    lead, lead_length, lead_width = lead_nh(layout, top, label_of(layout, top, "c"))

    path, nets, promoted = magic_netlist(cell, mag_dir, spiral, work)
    ports, cards = read_magic(path, flat_name(cell), promoted, nets)
    cards, floating, to_substrate, coupling = drop_floating(ports, cards)
    kit = " ".join(f"{key}={parameters[key]}" for key in ("w", "s", "d", "nr_r"))
    model = " ".join(f"{key}={parameters[key]}" for key in ("lh", "k", "rdc", "cp", "rsub"))
    lines = [f".subckt {cell} {' '.join(PORTS)}"]
    for card in cards:
        lines.append(" ".join(card))
    # The model's own substrate pin carries nothing at cs=0; it sits on node 0
    # as in the schematic, because the substrate resistance would merge sub
    # into vss when signoff reduces the wiring
    ends = " ".join(nets[name] for name in LINE_NETS)
    lines.append(f"XL1 {ends} 0 inductor3 {kit} {model} cs=0 lead={lead * 1e-9:.6g}")
    lines.append(f".ends {cell}")
    staged = os.path.join(work, f"{cell}_magic.spice")
    with open(staged, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")

    try:
        text, wells = pex.build(cell, gds, staged, limits, GROUND, substrate=SUBSTRATE)
    except pex.PexError as problem:
        raise SpstPexError(str(problem)) from problem
    if len(wells) != 3:
        raise SpstPexError(f"{len(wells)} isolation wells in {cell}, expected one under each of the three devices")

    # The spiral's substrate network returns to vss through its own share of
    # the substrate, and its resistors take no metal coefficient
    added = []
    for words in network:
        words = [nets[SPIRAL_ENDS[word]] if word in SPIRAL_ENDS else word for word in words]
        words = ["spiral_" + word if word.startswith("pex_") else (GROUND if word == "0" else word)
                 for word in words]
        added.append(" ".join(words))
    body = text.rstrip("\n").split("\n")
    if body[-1] != f".ends {cell}":
        raise SpstPexError("pex wrote no closing .ends")
    notes = [f"* centre tap lead {lead_length:.2f} um long and at least {lead_width:.2f} um wide on Metal4 and Metal5, "
             f"{lead * 1e3:.2f} pH by the bar formula",
             f"* {len(floating)} nodes that only capacitors touch (rhigh bodies) taken out with "
             f"{to_substrate * 1e15:.4g} fF to the substrate, which the kit's rhigh model carries, and "
             f"{coupling * 1e15:.3g} fF to other nets"]
    if any(nets[name] != name for name in LINE_NETS):
        notes.append("* the spiral's ends land on " + ", ".join(f"{name} on {nets[name]}" for name in LINE_NETS))
    heading = [f"* {cell}: Magic's flat RC extraction from the .mag views, with {spiral} as inductor3 and the "
               f"isolation-well junctions, generated by make pex (flow/spst_pex.py, then flow/pex.py)"]
    body = heading + notes + body[1:]
    body = body[:-1] + [f"* substrate network of {spiral}, from its own extraction"] + added + [body[-1]]
    return "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/spst_pex.py")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--mag-dir", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--limits", required=True, help="limits file whose corners set the junction bias")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True, help="folder for Magic's runs")
    options = parser.parse_args(argv)
    if os.path.exists(options.out):
        os.remove(options.out)
    try:
        os.makedirs(options.work, exist_ok=True)
        text = build(options.cell, options.gds, options.mag_dir, options.schematic, options.limits, options.work)
    except (SpstPexError, spiral_pex.SpiralPexError, junctions.JunctionError, OSError,
            subprocess.TimeoutExpired) as problem:
        print(f"spst_pex: {options.cell}: {problem}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"spst_pex: {options.cell}: written {options.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
