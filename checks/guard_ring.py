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
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holds(polygon, target):
    """True when target lies in a hole of polygon."""
    return (target - hull(polygon)).is_empty() and (target & db.Region(polygon)).is_empty()


def innermost_holding(region, target):
    found = [polygon for polygon in region.each() if holds(polygon, target)]
    return sorted(found, key=lambda polygon: (polygon.area() + hull_area(polygon), str(polygon.bbox())))


def hull_area(polygon):
    return db.Polygon(list(polygon.each_point_hull())).area()


def min_width(shapes, polygon):
    span = max(polygon.bbox().width(), polygon.bbox().height()) + 1
    pairs = list(db.Region(polygon).width_check(span).each())
    if not pairs:
        return None, None
    narrowest = min(pairs, key=lambda pair: (pair.distance(), str(pair.bbox())))
    return shapes.to_um(narrowest.distance()), narrowest.bbox().center()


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

    def note(self, text):
        self.lines.append(f"  {text}")


def check_tie_ring(shapes, report, kind, candidates, target, pieces, well, extension_key):
    """Picks the innermost closed ring that passes; reports the innermost one otherwise."""
    width_limit, width_rule, _ = LIMITS["ring_width"]
    reach, reach_rule, _ = LIMITS[extension_key]
    rule = "pring" if kind == "p+" else "nring"
    if not candidates:
        gap = locate_gap(shapes, pieces, target)
        if gap is None:
            report.fail(f"{rule}.closed", target.bbox().center(),
                        f"no {kind} ring around the device")
        else:
            report.fail(f"{rule}.closed", gap, f"the {kind} ring around the device is open here")
        return None

    first_problems = None
    for polygon in candidates:
        ring = db.Region(polygon)
        problems = []

        outside = (ring - well).merged()
        if not outside.is_empty():
            where = "its p-well" if kind == "p+" else "NWell"
            problems.append((f"{rule}.{'pwell' if kind == 'p+' else 'nwell'}",
                             polygons(outside)[0].bbox().center(),
                             f"the {kind} ring leaves {where}"))

        width, spot = min_width(shapes, polygon)
        if width is None:
            problems.append((f"{rule}.width", polygon.bbox().center(), f"the width of the {kind} ring could not be measured"))
        elif width < width_limit - 1e-9:
            problems.append((f"{rule}.width", spot,
                             f"the {kind} ring is {width:.3f} um wide, under {width_limit:.2f} um ({width_rule})"))

        contacts = (shapes["Cont"] & ring).merged()
        if contacts.is_empty():
            problems.append((f"{rule}.contact", polygon.bbox().center(), f"the {kind} ring has no Cont"))
        else:
            bare = (ring - contacts.sized(shapes.to_dbu(reach))).merged()
            if not bare.is_empty():
                problems.append((f"{rule}.contact", polygons(bare)[0].bbox().center(),
                                 f"the {kind} ring runs more than {reach:.2f} um past its last Cont ({reach_rule})"))

        if not problems:
            report.note(f"{kind + ' ring':<13} closed, {contacts.count()} Cont, width {width:.3f} um "
                        f"(min {width_limit:.2f}, {width_rule})")
            return ring
        if first_problems is None:
            first_problems = problems

    for problem in first_problems:
        report.fail(*problem)
    return db.Region(candidates[0])


def check_device(shapes, report, device, pwell):
    well = pwell.interacting(device)

    # P+ RING IN THE DEVICE'S P-WELL
    p_active = (shapes["Activ"] & shapes["pSD"]).merged()
    p_ring = check_tie_ring(shapes, report, "p+", innermost_holding(p_active, device), device,
                            p_active & well, well, "ptie_extension")
    inner = device + p_ring if p_ring is not None else device

    # N+ RING ON THE ISOLATION WELL
    n_active = (shapes["Activ"] - shapes["pSD"] - shapes["nSD_block"]).merged()
    n_ring = check_tie_ring(shapes, report, "n+", innermost_holding(n_active, inner), inner,
                            n_active - device, shapes["NWell"], "ntie_extension")

    # NWELL-NBULAY RING
    buried = (shapes["nBuLay"] - shapes["nBuLay_block"]).merged()
    limit, rule, _ = LIMITS["nwell_nbl_ring"]
    wall = (shapes["NWell"] & buried).merged()
    rings = innermost_holding(wall, inner)
    if not rings:
        gap = locate_gap(shapes, wall, inner)
        if gap is None:
            report.fail(rule, device.bbox().center(), "NWell and nBuLay form no ring around the device")
        else:
            report.fail(rule, gap, "the NWell-nBuLay ring around the device is open here")
    else:
        widths = [min_width(shapes, polygon) for polygon in rings]
        passing = [(width, spot) for width, spot in widths if width is not None and width >= limit - 1e-9]
        if passing:
            report.note(f"{'NWell-nBuLay':<13} closed, width {passing[0][0]:.3f} um (min {limit:.2f}, {rule})")
        else:
            width, spot = widths[0]
            if width is None:
                report.fail(rule, rings[0].bbox().center(), "the width of the NWell-nBuLay ring could not be measured")
            else:
                report.fail(rule, spot, f"the NWell-nBuLay ring is {width:.3f} um wide, under {limit:.2f} um")

    # NBULAY UNDER THE DEVICE AND BOTH RINGS
    parts = [("device", device), ("p+ ring", p_ring), ("n+ ring", n_ring)]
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
    limit, rule, _ = LIMITS["nbl_enclosure"]
    span = max(buried.bbox().width(), buried.bbox().height()) + 1
    pairs = list(buried.enclosing_check(inner, span).each())
    if not pairs:
        report.fail(rule, device.bbox().center(), "the nBuLay enclosure of the p-well Activ could not be measured")
        return
    nearest = min(pairs, key=lambda pair: (pair.distance(), str(pair.bbox())))
    enclosure = shapes.to_um(nearest.distance())
    if enclosure < limit - 1e-9:
        report.fail(rule, nearest.bbox().center(),
                    f"nBuLay encloses the p-well Activ by {enclosure:.3f} um, under {limit:.2f} um")
    else:
        report.note(f"{'nBuLay':<13} under the device and both rings, encloses the p-well Activ "
                    f"by {enclosure:.3f} um (min {limit:.2f}, {rule})")


def check_cell(layout, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"no cell {cell_name} in the file")
    shapes = CellShapes(layout, cell)
    report = Report(shapes, cell_name)

    gates = ((shapes["Activ"] & shapes["GatPoly"] & shapes["ThickGateOx"])
             - shapes["pSD"] - shapes["NWell"]).merged()
    n_active = (shapes["Activ"] - shapes["pSD"]).merged()
    devices = polygons(n_active.interacting(gates))
    if not devices:
        report.fail("device", cell.bbox().center(), "the cell holds no sg13_hv_nmos gate")
        return report, 0

    pwell = (shapes.extent() - shapes["NWell"] - shapes["PWell_block"]).merged()
    for number, polygon in enumerate(devices, start=1):
        device = db.Region(polygon)
        report.lines.append(f"guard_ring: {cell_name} device {number} at {report.box(polygon.bbox())}")
        check_device(shapes, report, device, pwell)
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


def main(argv):
    parser = argparse.ArgumentParser(prog="guard_ring.py",
                                     description="Guard rings and buried layer of isolated sg13_hv_nmos devices.")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="cell")
    args = parser.parse_args(argv)

    try:
        layout = read_layout(args.gds)
        reports = [check_cell(layout, name) for name in args.cells]
    except InputError as problem:
        print(f"guard_ring: error: {problem}", file=sys.stderr)
        print("guard_ring: FAIL, the check could not run")
        return 2

    failures = 0
    for report, count in reports:
        for line in report.lines:
            print(line)
        for line in report.failures:
            print(line)
        verdict = "PASS" if not report.failures else "FAIL"
        print(f"guard_ring: {report.cell_name} {verdict} ({count} device{'s' if count != 1 else ''}, "
              f"{len(report.failures)} finding{'s' if len(report.failures) != 1 else ''})")
        failures += len(report.failures)
    if failures:
        print(f"guard_ring: FAIL, {failures} finding{'s' if failures != 1 else ''}")
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
