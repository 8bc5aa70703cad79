"""Generator of the resistor layer cases, run at test time. Nothing it writes is committed.

It writes the .mag view, final GDS and schematic of each case into the work folder.
"""
import os
from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001
GRID = 0.005
LAMBDA = 0.01
ENCLOSURE = 0.18

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
NBULAY = (32, 0)
SALBLOCK = (28, 0)
RES = (128, 0)
IMPLANTS = {"nSD": NSD, "pSD": PSD, "EXTBlock": EXTBLOCK}
MARKERS = {"SalBlock": SALBLOCK, "RES": RES}      # drawn over each body's outline, no margin

BODY = (0.0, 0.0, 1.0, 5.0)

# three legs 0.5 um wide, joined by bridges that abut them as Magic writes them
SERPENTINE = (
    (0.0, 0.0, 0.5, 5.0), (0.0, 5.0, 1.5, 5.5), (1.0, 0.0, 1.5, 5.0),
    (1.0, -0.5, 2.5, 0.0), (2.0, 0.0, 2.5, 5.0),
)


@dataclass
class Use:
    """One subcell placement; transform is Magic's a b c d e f with c and f in um."""
    cell: str
    name: str = "inst1"
    transform: tuple = (1, 0, 0.0, 0, 1, 0.0)
    array: bool = False


@dataclass
class Case:
    cell: str = "rcell"
    bodies: list = field(default_factory=lambda: [[BODY]])   # rects of each body, in um
    magscale: tuple = (1, 2)        # None writes lambda units with no magscale line
    uses: list = field(default_factory=list)
    leaves: dict = field(default_factory=dict)   # cell name to its Case, for the bodies of uses
    margin: float = ENCLOSURE       # implants past each body's bounding box
    shifts: dict = field(default_factory=dict)   # implant name to (dx, dy) in um
    missing: tuple = ()             # implants left out
    extra: tuple = ()               # (layer, rect) drawn as well
    rhigh: tuple = None             # m of each rhigh in the schematic, one m=1 per body if None
    gds: bool = True                # False writes the .mag view and schematic only

    def placed_bodies(self):
        """Bounding boxes of every body in this cell's coordinates, subcells included."""
        boxes = [outline(rects) for rects in self.bodies]
        for use in self.uses:
            for rect in self.leaves[use.cell].placed_bodies():
                boxes.append(transformed(rect, use.transform))
        return boxes

    def shapes(self):
        layers = {key: [] for key in (GATPOLY, NSD, PSD, EXTBLOCK, NBULAY, SALBLOCK, RES)}
        for rects in self.bodies:
            layers[GATPOLY] += rects
        for name, key in IMPLANTS.items():
            if name in self.missing:
                continue
            dx, dy = self.shifts.get(name, (0.0, 0.0))
            for left, bottom, right, top in self.placed_bodies():
                layers[key].append((left - self.margin + dx, bottom - self.margin + dy,
                                    right + self.margin + dx, top + self.margin + dy))
        for name, key in MARKERS.items():
            if name in self.missing:
                continue
            dx, dy = self.shifts.get(name, (0.0, 0.0))
            for left, bottom, right, top in self.placed_bodies():
                layers[key].append((left + dx, bottom + dy, right + dx, top + dy))
        for key, rect in self.extra:
            layers.setdefault(key, []).append(rect)
        return layers

    def write(self, work):
        """Writes the cell's views and returns the path of its GDS."""
        mag_dir, netlist_dir, gds_dir = folders(work)
        for leaf in self.leaves.values():
            leaf.write(work)
        with open(os.path.join(mag_dir, self.cell + ".mag"), "w", encoding="utf-8") as handle:
            handle.write(mag_text(self))
        with open(os.path.join(netlist_dir, self.cell + ".spice"), "w", encoding="utf-8") as handle:
            handle.write(spice_text(self))
        path = os.path.join(gds_dir, self.cell + ".gds")
        if self.gds:
            write_gds(path, self)
        return path


# GEOMETRY
def outline(rects):
    return (min(rect[0] for rect in rects), min(rect[1] for rect in rects),
            max(rect[2] for rect in rects), max(rect[3] for rect in rects))


def transformed(rect, transform):
    a, b, c, d, e, f = transform
    left, bottom, right, top = rect
    corners = [(a * x + b * y + c, d * x + e * y + f) for x in (left, right) for y in (bottom, top)]
    return (min(x for x, _ in corners), min(y for _, y in corners),
            max(x for x, _ in corners), max(y for _, y in corners))


def um(value):
    return int(round(value / DBU))


# VIEWS
def folders(work):
    paths = [os.path.join(work, name) for name in ("mag", "netlist", "gds")]
    for path in paths:
        os.makedirs(path, exist_ok=True)
    return paths


def mag_text(case):
    unit = LAMBDA if case.magscale is None else LAMBDA * case.magscale[0] / case.magscale[1]

    def units(value):
        count = value / unit
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"{value} um is off the {unit} um grid of {case.cell}")
        return str(int(round(count)))

    lines = ["magic", "tech ihp-sg13g2"]
    if case.magscale is not None:
        lines.append(f"magscale {case.magscale[0]} {case.magscale[1]}")
    lines.append("timestamp 1700000000")
    if case.bodies:
        lines.append("<< xpolyres >>")
    for rects in case.bodies:
        for rect in rects:
            lines.append("rect " + " ".join(units(value) for value in rect))
    for use in case.uses:
        a, b, c, d, e, f = use.transform
        lines.append(f"use {use.cell} {use.name}")
        if use.array:
            lines.append("array 0 1 2000 0 0 0")
        lines.append("timestamp 1700000000")
        lines.append(f"transform {a} {b} {units(c)} {d} {e} {units(f)}")
        lines.append("box 0 0 200 1000")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def spice_text(case):
    lines = [f"* {case.cell}: resistor layer case"]
    lines += [f".include {leaf}.spice" for leaf in case.leaves]
    lines.append(f".subckt {case.cell} a b")
    multipliers = case.rhigh if case.rhigh is not None else (1,) * len(case.bodies)
    for index, multiplier in enumerate(multipliers, 1):
        lines.append(f"XR{index} a b sub rhigh w=1u l=5u m={multiplier}")
    for index, use in enumerate(case.uses, 1):
        lines.append(f"X{index} a b {use.cell}")
    lines.append(f".ends {case.cell}")
    return "\n".join(lines) + "\n"


def extracted_text(cell, models):
    """An extracted netlist of one cell with one device of each model given."""
    lines = [f"* {cell}, extracted", f".subckt {cell} a b sub"]
    for index, model in enumerate(models):
        lines.append(f"X{index} a b sub {model} w=1u l=5u")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_gds(path, case):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(case.cell)
    for key, rects in case.shapes().items():
        layer = layout.layer(*key)
        for left, bottom, right, top_edge in rects:
            top.shapes(layer).insert(db.Box(um(left), um(bottom), um(right), um(top_edge)))
    layout.write(path)
    return path
