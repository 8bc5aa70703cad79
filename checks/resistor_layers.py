import argparse
import os
import re
import sys

import klayout.db as db

# GDS layers (SG13G2 layout rules, section 2). Each layer that encloses a
# body is given with its least enclosure in um.
ENCLOSING = {
    "nSD": ((7, 0), 0.18),          # Rhi.c
    "pSD": ((14, 0), 0.18),         # Rhi.c
    "EXTBlock": ((111, 0), 0.18),   # Rhi.e
    "SalBlock": ((28, 0), 0.0),
    "RES": ((128, 0), 0.0),         # the resistor marker of the kit's LVS deck
}

# Layers under which the kit's KLayout LVS deck drops a poly resistor
# (polyres_exclude of its resistor derivations)
EXCLUDING = {
    "Activ": [(1, 0), (1, 22)],
    "Activ:mask": [(1, 20)],
    "PWell:block": [(46, 21)],
    "nSD:block": [(7, 21)],
    "nBuLay": [(32, 0)],
    "ThickGateOx": [(44, 0)],
    "TRANS": [(26, 0)],
    "EmWind": [(33, 0)],
    "EmWiHV": [(156, 0)],
    "Recog:diode": [(99, 31)],
    "Recog:esd": [(99, 30)],
    "IND": [(27, 0)],
    "IND:pin": [(27, 2)],
    "Substrate": [(40, 0)],
}
BODY_LAYER = "xpolyres"        # Magic's rhigh body
LAMBDA_UM = 0.01


class InputError(Exception):
    pass


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as problem:
        raise InputError(f"{path}: {problem.strerror}") from problem
    except UnicodeDecodeError as problem:
        raise InputError(f"{path}: not text") from problem


# MAGIC VIEWS
def read_mag(path):
    """Rhigh rectangles and subcell uses of one .mag file, in um."""
    lines = read_lines(path)
    if not lines or lines[0].strip() != "magic":
        raise InputError(f"{path} is not a Magic layout")
    scale = LAMBDA_UM
    section = None
    bodies, uses = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "magscale":
            if len(words) != 3 or not all(word.isdigit() and int(word) > 0 for word in words[1:]):
                raise InputError(f"{where}: unreadable magscale line")
            scale = LAMBDA_UM * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            if len(words) != 3 or words[2] != ">>":
                raise InputError(f"{where}: unreadable section line")
            section = words[1]
        elif words[0] == "use":
            if len(words) < 3:
                raise InputError(f"{where}: unreadable use line")
            uses.append({"cell": words[1], "name": words[2], "transform": None})
            section = None
        elif words[0] == "array" and uses and uses[-1]["transform"] is None:
            raise InputError(f"{where}: arrayed subcell {uses[-1]['name']} is not read by this check")
        elif words[0] == "transform" and uses and uses[-1]["transform"] is None:
            if len(words) != 7 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
                raise InputError(f"{where}: unreadable transform line")
            a, b, c, d, e, f = (int(word) for word in words[1:])
            uses[-1]["transform"] = (a, b, c * scale, d, e, f * scale)
        elif words[0] == "tri" and section == BODY_LAYER:
            raise InputError(f"{where}: a body with a slanted edge is not read by this check")
        elif words[0] == "rect" and section == BODY_LAYER:
            if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
                raise InputError(f"{where}: unreadable rect line")
            x0, y0, x1, y1 = (int(word) * scale for word in words[1:])
            if x1 <= x0 or y1 <= y0:
                raise InputError(f"{where}: empty rect")
            bodies.append((x0, y0, x1, y1))
    for use in uses:
        if use["transform"] is None:
            raise InputError(f"{path}: subcell {use['name']} has no transform line")
    return bodies, uses


def mag_bodies(mag_dir, cell, dbu, seen=()):
    """Every rhigh body rectangle of a cell and its subcells, in database units of the top cell."""
    if cell in seen:
        raise InputError(f"cell {cell} contains itself")
    rects, uses = read_mag(os.path.join(mag_dir, cell + ".mag"))
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.DBox(x0, y0, x1, y1).to_itype(dbu))
    for use in uses:
        a, b, c, d, e, f = use["transform"]
        if (a, b, d, e) not in ROTATIONS:
            raise InputError(f"{cell}: subcell {use['name']} has a transform that is no rotation or mirror")
        angle, mirror = ROTATIONS[(a, b, d, e)]
        placement = db.ICplxTrans(1.0, angle, mirror, db.Vector(round(c / dbu), round(f / dbu)))
        region.insert(mag_bodies(mag_dir, use["cell"], dbu, seen + (cell,)).transformed(placement))
    return region


# (a, b, d, e) of Magic's transform: angle in degrees and mirror about x before the turn
ROTATIONS = {
    (1, 0, 0, 1): (0, False),
    (0, -1, 1, 0): (90, False),
    (-1, 0, 0, -1): (180, False),
    (0, 1, -1, 0): (270, False),
    (1, 0, 0, -1): (0, True),
    (0, 1, 1, 0): (90, True),
    (-1, 0, 0, 1): (180, True),
    (0, -1, -1, 0): (270, True),
}


# SCHEMATIC
COMMENT = re.compile(r"(?:^|\s)\$|//|;")


def read_spice(path, seen=(), section=None):
    """Logical lines of a SPICE file and the files it includes.

    With a section, only the lines between ".lib SECTION" and ".endl" are read,
    as ngspice reads ".lib FILE SECTION".
    """
    key = (os.path.realpath(path), (section or "").lower())
    if key in seen:
        raise InputError(f"{path} includes itself")
    lines, current = [], None
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        text = COMMENT.split(line, 1)[0].rstrip()
        text = re.sub(r"\s*=\s*", "=", text)
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        words = text.split()
        keyword = words[0].lower()

        # library sections
        if keyword == ".lib" and len(words) == 2:
            if section is None:
                raise InputError(f"{where}: .lib section {words[1]} in a file not read as a library")
            current = words[1].lower()
            continue
        if keyword == ".endl":
            current = None
            continue
        if section is not None and current != section.lower():
            continue

        if text.lstrip().startswith("+"):
            if not lines:
                raise InputError(f"{where}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0] + " " + text.lstrip()[1:], lines[-1][1])
            continue
        if keyword in (".include", ".inc", ".lib"):
            if len(words) != (3 if keyword == ".lib" else 2):
                raise InputError(f"{where}: unreadable {keyword} line")
            name = os.path.join(os.path.dirname(path), words[1].strip("'\""))
            lines += read_spice(name, seen + (key,), words[2] if keyword == ".lib" else None)
            continue
        lines.append((text.strip(), where))
    return lines


def subcircuits(lines, resistor_cards=False):
    """Instances of every subcircuit: name to a list of (model, multiplier).

    With resistor_cards, R cards that name a model count too, as the kit's
    KLayout LVS deck writes its extracted resistors.
    """
    found, current = {}, None
    for text, where in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise InputError(f"{where}: unreadable or nested .subckt")
            current = words[1].lower()
            if current in found:
                raise InputError(f"{where}: subcircuit {current} is defined twice")
            found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is not None and (keyword[0] == "x" or (resistor_cards and keyword[0] == "r")):
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) < 2:
                if keyword[0] == "r":
                    continue
                raise InputError(f"{where}: instance {words[0]} has no model")
            multiplier = parameters.get("m", "1")
            if not re.fullmatch(r"[1-9]\d*", multiplier):
                raise InputError(f"{where}: instance {words[0]} has m={multiplier}, not a whole count")
            found[current].append((plain[-1].lower(), int(multiplier)))
    if current is not None:
        raise InputError(f"subcircuit {current} has no .ends")
    return found


def rhigh_count(path, cell, found=None):
    found = found if found is not None else subcircuits(read_spice(path))
    cell = cell.lower()
    if cell not in found:
        raise InputError(f"{path}: no subcircuit {cell}")

    def count(name, stack):
        if name in stack:
            raise InputError(f"{path}: subcircuit {name} contains itself")
        total = 0
        for model, multiplier in found[name]:
            if model == "rhigh":
                total += multiplier
            elif model in found:
                total += multiplier * count(model, stack + (name,))
        return total
    return count(cell, ())


# FINAL GDS
def gds_layers(path, cell):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise InputError(f"{path}: {problem}") from problem
    if not layout.has_cell(cell):
        raise InputError(f"{path}: no cell {cell}")
    top = layout.cell(cell)

    def flat(pairs):
        region = db.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(db.LayerInfo(layer, datatype))
            if index is not None:
                region.insert(top.begin_shapes_rec(index))
        return region.merged()

    enclosing = {name: flat([pair]) for name, (pair, _) in ENCLOSING.items()}
    excluding = {name: flat(pairs) for name, pairs in EXCLUDING.items()}
    return layout.dbu, enclosing, excluding


def check_cell(gds, mag_dir, netlist_dir, cell=None):
    """Faults of one cell, as lines, and its number of rhigh bodies."""
    cell = cell or os.path.splitext(os.path.basename(gds))[0]
    dbu, enclosing, excluding = gds_layers(gds, cell)
    # Bodies that meet only at a corner stay apart, as Magic extracts them
    bodies = mag_bodies(mag_dir, cell, dbu).merged(True, 0)
    schematic = rhigh_count(os.path.join(netlist_dir, cell + ".spice"), cell)
    faults = []
    count = bodies.count()
    if count != schematic:
        faults.append(f"{count} rhigh bodies in the layout, {schematic} rhigh resistors in the schematic")
    for body in sorted(bodies.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        single = db.Region(body)
        box = body.bbox()
        place = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
        for name, (_, enclosure) in ENCLOSING.items():
            if (single & enclosing[name]).is_empty():
                faults.append(f"body at {place} has no {name}")
            elif not (single.sized(round(enclosure / dbu)) - enclosing[name]).is_empty():
                short = f"covers it by less than {enclosure} um" if enclosure else "leaves part of it bare"
                faults.append(f"body at {place}: {name} {short}")
        for name, region in excluding.items():
            if not (single & region).is_empty():
                faults.append(f"body at {place} lies over {name}, where the kit's LVS deck drops it")
    return faults, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="checks/resistor_layers.py")
    parser.add_argument("--mag-dir", default="build/mag")
    parser.add_argument("--netlist-dir", default="build/netlist")
    parser.add_argument("--figure", action="store_true",
                        help="print the number of faults as a figure and leave with 0 when every cell was read")
    parser.add_argument("--extracted", action="append", default=[],
                        help="an extracted netlist of one of the cells, whose rhigh count must equal the bodies")
    parser.add_argument("gds", nargs="*")
    options = parser.parse_args(argv)
    if not options.gds:
        print("resistor_layers: no GDS given", file=sys.stderr)
        return 2
    try:
        extracted = [subcircuits(read_spice(path), resistor_cards=True) for path in options.extracted]
    except InputError as problem:
        print(f"resistor_layers: {problem}", file=sys.stderr)
        return 2
    read_back = [False] * len(extracted)
    total, bodies = 0, 0
    for path in options.gds:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            faults, count = check_cell(path, options.mag_dir, options.netlist_dir)
            for index, found in enumerate(extracted):
                if cell.lower() in found:
                    read_back[index] = True
                    devices = rhigh_count(options.extracted[index], cell, found)
                    if devices != count:
                        faults.append(f"{count} rhigh bodies in the layout, {devices} rhigh devices "
                                      f"extracted from the final GDS ({options.extracted[index]})")
        except InputError as problem:
            print(f"resistor_layers: {problem}", file=sys.stderr)
            return 2
        for fault in faults:
            print(f"resistor_layers: {cell}: {fault}")
        print(f"resistor_layers: {cell}: {count} rhigh bodies, {len(faults)} faults")
        total += len(faults)
        bodies += count
    for index, path in enumerate(options.extracted):
        if not read_back[index]:
            print(f"resistor_layers: {path} holds none of the cells checked", file=sys.stderr)
            return 2
    if options.figure:
        print(f"faults = {total}")
        print(f"bodies = {bodies}")
        return 0
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
