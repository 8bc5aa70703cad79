import argparse
import os
import sys

import klayout.db as db

# GDS layers (SG13G2 layout rules, section 2)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "nBuLay_block": (32, 21),
    "ThickGateOx": (44, 0),
    "PWell_block": (46, 21),
}

# LIMITS, in um, with the kit rule each one comes from
LIMITS = {
    "ring_width": (0.30, "Cnt.a + 2 x Cnt.c", "tap ring width that holds a contact"),
    "ptie_extension": (6.00, "LU.d1", "p+ tie Activ beyond a Cont"),
    "ntie_extension": (6.00, "LU.d", "n+ tie Activ beyond a Cont"),
    "nwell_nbl_ring": (0.62, "nmosi.d", "NWell-nBuLay ring width"),
    "nbl_enclosure": (1.24, "nmosi.b", "nBuLay enclosure of Iso-PWell-Activ"),
}

# nBuLay generated under wide NWell, as the kit's DRC deck derives it: NWell
# shrunk by 1.5 um and grown by 0.5 um (layout rules, section 4.2)
NBL_FROM_NWELL_UM = (1.5, 0.5)

# Widths and enclosures are measured up to this distance and printed as "over" beyond it
SEARCH_UM = 100.0

# Gap sizes tried when an open ring is closed to find where it is cut
GAP_STEPS_UM = (0.15, 0.3, 0.6, 1.2, 2.4)


class InputError(Exception):
    pass


class CellShapes:
    """Flattened, merged layers of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            region = db.Region()
            index = self.layout.find_layer(db.LayerInfo(*LAYERS[name]))
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.cache[name] = region.merged()
        return self.cache[name]

    def derived(self):
        """Layers built from the drawn ones, once for the whole cell."""
        if "buried" not in self.cache:
            shrink, grow = (self.to_dbu(value) for value in NBL_FROM_NWELL_UM)
            generated = self["NWell"].sized(-shrink).sized(grow)
            buried = ((self["nBuLay"] + generated).merged() - self["nBuLay_block"]).merged()
            diffusion = self["Activ"] - self["GatPoly"]
            self.cache["buried"] = buried
            self.cache["p_active"] = (diffusion & self["pSD"]).merged()
            self.cache["n_active"] = (diffusion - self["pSD"] - self["nSD_block"]).merged()
            self.cache["wall"] = (self["NWell"] & buried).merged()
            self.cache["isolation"] = (self["NWell"] + buried).merged()
        return self.cache

    def extent(self):
        box = self.cell.bbox()
        margin = self.to_dbu(1.0)
        return db.Region(box.enlarged(margin, margin))

    def to_dbu(self, um):
        return int(round(um / self.layout.dbu))

    def to_um(self, value):
        return value * self.layout.dbu


def polygons(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                     polygon.bbox().right, polygon.bbox().top))


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def hole_holding(polygon, target):
    """The hole of polygon that holds target, as a region, or None."""
    outline, inside = polygon.bbox(), target.bbox()
    if not (outline.contains(inside.p1) and outline.contains(inside.p2)):
        return None
    if not (target & db.Region(polygon)).is_empty():
        return None
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (target - hole).is_empty():
            return hole
    return None


def innermost_holding(region, target):
    found = [polygon for polygon in region.each() if hole_holding(polygon, target) is not None]
    return sorted(found, key=lambda polygon: (hull(polygon).area(), str(polygon.bbox())))


def measure(shapes, pairs):
    """Smallest distance among edge pairs and where it lies; None when none is within SEARCH_UM."""
    pairs = list(pairs.each())
    if not pairs:
        return None, None
    nearest = min(pairs, key=lambda pair: (pair.distance(), str(pair.bbox())))
    return shapes.to_um(nearest.distance()), nearest.bbox().center()


def min_width(shapes, polygon):
    return measure(shapes, db.Region(polygon).width_check(shapes.to_dbu(SEARCH_UM)))


def shown(value):
    return f"over {SEARCH_UM:.0f}" if value is None else f"{value:.3f}"


def locate_gap(shapes, pieces, target):
    """Where a ring around target is cut: the part that closing the ring fills."""
    for step in GAP_STEPS_UM:
        size = shapes.to_dbu(step)
        closed = pieces.sized(size).sized(-size).merged()
        for polygon in innermost_holding(closed, target):
            filled = (db.Region(polygon) - pieces).merged()
            if not filled.is_empty():
                return polygons(filled)[0].bbox().center()
    return None


class Report:
    def __init__(self, shapes, cell_name):
        self.shapes = shapes
        self.cell_name = cell_name
        self.failures = []
        self.lines = []

    def place(self, point):
        return f"({self.shapes.to_um(point.x):.3f}, {self.shapes.to_um(point.y):.3f}) um"

    def box(self, box):
        to_um = self.shapes.to_um
        return (f"({to_um(box.left):.3f}, {to_um(box.bottom):.3f}; "
                f"{to_um(box.right):.3f}, {to_um(box.top):.3f}) um")

    def fail(self, rule, point, text):
        self.failures.append(f"FAIL {self.cell_name} {rule} at {self.place(point)}: {text}")

    def note(self, label, text):
        self.lines.append(f"  {label:<13} {text}")


def check_tie_ring(shapes, report, kind, pieces, target, well, well_name, extension_key):
    """Takes the innermost closed ring that passes, and reports the innermost one when none does."""
    width_limit, width_rule, _ = LIMITS["ring_width"]
    reach, reach_rule, _ = LIMITS[extension_key]
    rule = "pring" if kind == "p+" else "nring"
    candidates = innermost_holding(pieces, target)
    if not candidates:
        gap = locate_gap(shapes, pieces & well, target)
        if gap is None:
            report.fail(f"{rule}.closed", target.bbox().center(), f"no {kind} ring around the device")
        else:
            report.fail(f"{rule}.closed", gap, f"the {kind} ring around the device is open here")
        return None

    first_problems = None
    for polygon in candidates:
        ring = db.Region(polygon)
        problems = []

        outside = (ring - well).merged()
        if not outside.is_empty():
            problems.append((f"{rule}.{'pwell' if kind == 'p+' else 'nwell'}",
                             polygons(outside)[0].bbox().center(), f"the {kind} ring leaves {well_name}"))

        width, spot = min_width(shapes, polygon)
        if width is not None and width < width_limit - 1e-9:
            problems.append((f"{rule}.width", spot,
                             f"the {kind} ring is {width:.3f} um wide, under {width_limit:.2f} um ({width_rule})"))

        contacts = shapes["Cont"].inside(ring)
        if contacts.is_empty():
            problems.append((f"{rule}.contact", polygon.bbox().center(), f"no Cont lies on the {kind} ring"))
        else:
            bare = (ring - contacts.sized(shapes.to_dbu(reach))).merged()
            if not bare.is_empty():
                problems.append((f"{rule}.contact", polygons(bare)[0].bbox().center(),
                                 f"the {kind} ring runs more than {reach:.2f} um past its last Cont ({reach_rule})"))

        if not problems:
            report.note(f"{kind} ring", f"closed, {contacts.count()} Cont, width {shown(width)} um "
                        f"(min {width_limit:.2f}, {width_rule})")
            return ring
        if first_problems is None:
            first_problems = problems

    for problem in first_problems:
        report.fail(*problem)
    return db.Region(candidates[0])


def check_wall(shapes, report, device, inner):
    """The closed NWell-nBuLay ring around the device; gives the ring and the p-well it encloses."""
    limit, rule, _ = LIMITS["nwell_nbl_ring"]
    wall = shapes.derived()["wall"]
    rings = innermost_holding(wall, inner)
    if not rings:
        gap = locate_gap(shapes, wall, inner)
        if gap is None:
            report.fail(rule, device.bbox().center(), "NWell and nBuLay form no ring around the device")
        else:
            report.fail(rule, gap, "the NWell-nBuLay ring around the device is open here")
        return None, None

    measured = [min_width(shapes, polygon) for polygon in rings]
    for polygon, (width, spot) in zip(rings, measured):
        if width is None or width >= limit - 1e-9:
            report.note("NWell-nBuLay", f"closed, width {shown(width)} um (min {limit:.2f}, {rule})")
            return db.Region(polygon), hole_holding(polygon, inner)
    width, spot = measured[0]
    report.fail(rule, spot, f"the NWell-nBuLay ring is {width:.3f} um wide, under {limit:.2f} um")
    return db.Region(rings[0]), hole_holding(rings[0], inner)


def check_device(shapes, report, device, pwell):
    layers = shapes.derived()
    buried = layers["buried"]
    well = pwell.interacting(device)
    on_nwell = (device & shapes["NWell"]).merged()
    if not on_nwell.is_empty():
        report.fail("device.pwell", polygons(on_nwell)[0].bbox().center(), "the device's Activ lies on NWell")

    # P+ RING IN THE DEVICE'S P-WELL
    p_ring = check_tie_ring(shapes, report, "p+", layers["p_active"], device, well, "the device's p-well",
                            "ptie_extension")
    inner = device + p_ring if p_ring is not None else device

    # NWELL-NBULAY RING AROUND THE P-WELL
    wall, isolated = check_wall(shapes, report, device, inner)

    # N+ RING ON THE ISOLATION WELL
    if wall is not None:
        # NWell joined to that ring through NWell or nBuLay
        isolation = layers["isolation"].interacting(wall)
        tie_well, well_name = shapes["NWell"] & isolation, "the isolation well"
    else:
        tie_well, well_name = shapes["NWell"], "NWell"
    n_ring = check_tie_ring(shapes, report, "n+", layers["n_active"] - device, inner, tie_well, well_name,
                            "ntie_extension")

    # NBULAY UNDER THE DEVICE, BOTH RINGS AND THE WHOLE P-WELL
    parts = [("device", device), ("p+ ring", p_ring), ("n+ ring", n_ring)]
    if isolated is not None:
        parts.append(("isolated p-well", isolated - inner))
    uncovered = False
    for label, part in parts:
        if part is None:
            continue
        bare = (part - buried).merged()
        if not bare.is_empty():
            area = sum(polygon.area() for polygon in bare.each()) * shapes.layout.dbu ** 2
            report.fail("nbl.cover", polygons(bare)[0].bbox().center(),
                        f"{area:.3f} um2 of the {label} lie off nBuLay")
            uncovered = True
    if uncovered:
        return

    # NBULAY ENCLOSURE OF EVERY ACTIV IN THE ISOLATED P-WELL
    limit, rule, _ = LIMITS["nbl_enclosure"]
    iso_active = inner
    if isolated is not None:
        iso_active = ((shapes["Activ"] & isolated) - shapes["NWell"]).merged()
    enclosure, spot = measure(shapes, buried.enclosing_check(iso_active, shapes.to_dbu(SEARCH_UM)))
    if enclosure is not None and enclosure < limit - 1e-9:
        report.fail(rule, spot, f"nBuLay encloses the p-well Activ by {enclosure:.3f} um, under {limit:.2f} um")
    else:
        report.note("nBuLay", f"under the device, both rings and the p-well, encloses the p-well Activ "
                    f"by {shown(enclosure)} um (min {limit:.2f}, {rule})")


def check_cell(layout, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"no cell {cell_name} in the file")
    shapes = CellShapes(layout, cell)
    report = Report(shapes, cell_name)
    if cell.bbox().empty():
        report.fail("device", db.Point(0, 0), "the cell is empty")
        return report, 0
    box = cell.bbox()
    reach = max(abs(box.left), abs(box.bottom), abs(box.right), abs(box.top)) + shapes.to_dbu(2 * SEARCH_UM)
    if reach >= 2 ** 31:
        # klayout's 32-bit coordinates overflow silently when shapes this far out are sized
        raise InputError(f"cell {cell_name} reaches past the coordinate range the check can size")

    gates = ((shapes["Activ"] & shapes["GatPoly"] & shapes["ThickGateOx"]) - shapes["pSD"]).merged()
    islands = (shapes["Activ"] - shapes["pSD"]).merged()
    devices = polygons(islands.interacting(gates))
    if not devices:
        report.fail("device", cell.bbox().center(), "the cell holds no sg13_hv_nmos gate")
        return report, 0

    pwell = (shapes.extent() - shapes["NWell"] - shapes["PWell_block"]).merged()
    for number, polygon in enumerate(devices, start=1):
        report.lines.append(f"guard_ring: {cell_name} device {number} at {report.box(polygon.bbox())}")
        check_device(shapes, report, db.Region(polygon), pwell)
    return report, len(devices)


def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise InputError(f"{path}: not a readable layout ({str(problem).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise InputError(f"{path}: the file holds no cell")
    return layout


def netlist_wells(path):
    """Isolated p-wells of an extracted netlist: the bulk nets of its sg13_hv_nmos devices.

    Wiring resistors split a net into nodes, so nodes joined by a plain R card
    count as one net.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        raise InputError(f"{path}: not a readable netlist ({problem})") from None
    cards = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise InputError(f"{path}: continuation with nothing to continue")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    bulks = []
    for card in cards:
        words = card.split()
        if words[0][0].lower() == "r" and len(words) >= 4:
            parent[root(words[1])] = root(words[2])
        elif words[0][0].lower() == "x" and "sg13_hv_nmos" in words:
            nodes = words[1:words.index("sg13_hv_nmos")]
            if len(nodes) != 4:
                raise InputError(f"{path}: unreadable sg13_hv_nmos card '{card}'")
            bulks.append(nodes[3])
    if not bulks:
        raise InputError(f"{path}: the netlist holds no sg13_hv_nmos")
    return len({root(name) for name in bulks})


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def main(argv):
    parser = argparse.ArgumentParser(prog="guard_ring.py",
                                     description="Guard rings and buried layer of isolated sg13_hv_nmos devices.")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--figure", action="store_true",
                        help="print the findings and devices as figures and leave with 0 when the check ran")
    parser.add_argument("--extracted", help="extracted netlist whose isolated p-wells must equal the devices found")
    args = parser.parse_args(argv)

    try:
        layout = read_layout(args.gds)
        reports = [check_cell(layout, name) for name in args.cells]
        wells = netlist_wells(args.extracted) if args.extracted else None
    except InputError as problem:
        print(f"guard_ring: error: {problem}", file=sys.stderr)
        print("guard_ring: FAIL, the check could not run")
        return 2
    except RuntimeError as problem:
        # klayout's own errors, such as coordinates that overflow when sized
        print(f"guard_ring: error: {args.gds}: the layout could not be processed ({str(problem).splitlines()[0]})",
              file=sys.stderr)
        print("guard_ring: FAIL, the check could not run")
        return 2

    failures = 0
    devices = 0
    for report, count in reports:
        for line in report.lines + report.failures:
            print(line)
        verdict = "PASS" if not report.failures else "FAIL"
        print(f"guard_ring: {report.cell_name} {verdict} ({plural(count, 'device')}, "
              f"{plural(len(report.failures), 'finding')})")
        failures += len(report.failures)
        devices += count
    if wells is not None and wells != devices:
        print(f"guard_ring: {plural(devices, 'device')} in {args.gds}, {plural(wells, 'isolated p-well')} "
              f"of sg13_hv_nmos in {args.extracted}")
        failures += 1
    if args.figure:
        print(f"findings = {failures}")
        print(f"devices = {devices}")
        return 0
    if failures:
        print(f"guard_ring: FAIL, {plural(failures, 'finding')}")
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
