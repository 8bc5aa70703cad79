"""Drawable spirals from the generated table of gintar::spiral geometries."""
import argparse
import math
import os
from dataclasses import dataclass, fields

from sizing import kit

TABLE = os.path.join(kit.ROOT, "gintar", "spiral_table.tsv")
COLUMNS = ("turns", "od_um", "width_um", "space_um", "inner_um", "half_nh", "k", "whole_nh", "sheet_nh",
           "rdc_half_ohm", "metal_area_um2", "perimeter_um")

# CANDIDATES
LOWEST_HALF_NH = 0.25
HIGHEST_HALF_NH = 0.65
LARGEST_OD_UM = 250.0
HALF_STEP_NH = 0.05
K_STEP = 0.05

# PICK AT A GIVEN K, as gintar::spst -k does
HALF_TOLERANCE = 0.03       # relative
K_TOLERANCE = 0.02


class DrawableError(Exception):
    pass


@dataclass(frozen=True)
class Spiral:
    turns: int
    od_um: float
    width_um: float
    space_um: float
    inner_um: float
    half_nh: float
    k: float
    whole_nh: float
    sheet_nh: float
    rdc_half_ohm: float
    metal_area_um2: float
    perimeter_um: float

    @property
    def geometry(self):
        return (self.turns, self.od_um, self.width_um, self.space_um)

    def label(self):
        return (f"{self.turns} turns, {self.od_um:g} um, {self.width_um:g} um wide, {self.space_um:g} um space "
                f"({self.half_nh:.4g} nH, k {self.k:.3f})")


# READING

def parse(text, source="spiral table"):
    """Rows of the table; every fault in it raises."""
    header, rows, seen = None, [], {}
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip("\r")
        if not stripped.strip() or stripped.lstrip().startswith("#"):
            continue
        words = stripped.split("\t")
        if header is None:
            header = [word.strip() for word in words]
            missing = [name for name in COLUMNS if name not in header]
            doubled = sorted({name for name in header if header.count(name) > 1})
            if missing or doubled:
                raise DrawableError(f"{source}:{number}: header lacks {', '.join(missing) or 'nothing'}"
                                    f" and repeats {', '.join(doubled) or 'nothing'}")
            continue
        if len(words) != len(header):
            raise DrawableError(f"{source}:{number}: {len(words)} fields, the header has {len(header)}")
        values = {}
        for name, word in zip(header, words):
            if name not in COLUMNS:
                continue
            try:
                value = float(word)
            except ValueError:
                raise DrawableError(f"{source}:{number}: {name} is {word.strip()!r}, not a number") from None
            if not math.isfinite(value):
                raise DrawableError(f"{source}:{number}: {name} is {word.strip()}")
            values[name] = value
        spiral = checked(values, f"{source}:{number}")
        if spiral.geometry in seen:
            raise DrawableError(f"{source}:{number}: the geometry of line {seen[spiral.geometry]} again")
        seen[spiral.geometry] = number
        rows.append(spiral)
    if header is None:
        raise DrawableError(f"{source}: no header line")
    if not rows:
        raise DrawableError(f"{source}: no rows")
    return rows


def checked(values, where):
    turns = values["turns"]
    if turns != int(turns) or turns < 1:
        raise DrawableError(f"{where}: turns {turns:g} is not a whole number of at least 1")
    for name in COLUMNS[1:]:
        if name != "k" and not values[name] > 0:
            raise DrawableError(f"{where}: {name} {values[name]:g} is not positive")
    if not 0 < values["k"] < 1:
        raise DrawableError(f"{where}: k {values['k']:g} is outside 0 to 1")
    if values["inner_um"] >= values["od_um"]:
        raise DrawableError(f"{where}: inner diameter {values['inner_um']:g} um is not inside {values['od_um']:g} um")
    return Spiral(int(turns), *(values[name] for name in COLUMNS[1:]))


_cache = {}


def read(path=None):
    path = path or TABLE
    try:
        state = os.stat(path)
        key = (os.path.abspath(path), state.st_mtime_ns, state.st_size)
        if key not in _cache:
            with open(path, encoding="utf-8") as handle:
                _cache[key] = parse(handle.read(), path)
    except OSError as problem:
        raise DrawableError(f"{path}: {problem.strerror}") from problem
    return _cache[key]


def find(rows, turns, od_um, width_um, space_um):
    """The row of one geometry; a geometry the table lacks cannot be drawn."""
    for spiral in rows:
        if spiral.turns == turns and all(math.isclose(a, b, abs_tol=1e-6) for a, b in
                                         ((spiral.od_um, od_um), (spiral.width_um, width_um),
                                          (spiral.space_um, space_um))):
            return spiral
    raise DrawableError(f"no table row for {turns:g} turns, {od_um:g} um, {width_um:g} um wide, "
                        f"{space_um:g} um space")


def sizes_of(spiral):
    """Size-file keys of a table row."""
    return {"spiral_turns": float(spiral.turns), "spiral_outer_um": spiral.od_um,
            "spiral_width_um": spiral.width_um, "spiral_space_um": spiral.space_um,
            "spiral_half_nh": spiral.half_nh, "spiral_k": spiral.k, "spiral_rdc_ohm": spiral.rdc_half_ohm}


def of_sizes(sizes, rows):
    return find(rows, int(sizes["spiral_turns"]), sizes["spiral_outer_um"], sizes["spiral_width_um"],
                sizes["spiral_space_um"])


# CHOICES

def smaller(spiral):
    """Order of preference among equals: least od, then least rdc, then a fixed order."""
    return (spiral.od_um, spiral.rdc_half_ohm, spiral.turns, spiral.width_um, spiral.space_um)


def cell(value, step):
    return math.floor(value / step + 0.5)


def lighter(spiral):
    """Order of preference for loss: least rdc, then least od, then a fixed order."""
    return (spiral.rdc_half_ohm, spiral.od_um, spiral.turns, spiral.width_um, spiral.space_um)


def candidates(rows, lowest_nh=LOWEST_HALF_NH, highest_nh=HIGHEST_HALF_NH, largest_od_um=LARGEST_OD_UM,
               half_step_nh=HALF_STEP_NH, k_step=K_STEP):
    """The smallest row and the row of least resistance of every cell of the half inductance and k grid.

    The smallest alone would be the narrowest trace in almost every cell, so
    the study would never see the wider traces that lose less.
    """
    kept = {}
    for spiral in rows:
        if not lowest_nh <= spiral.half_nh <= highest_nh or spiral.od_um > largest_od_um:
            continue
        key = (cell(spiral.half_nh, half_step_nh), cell(spiral.k, k_step))
        for order, preference in enumerate((smaller, lighter)):
            if (key, order) not in kept or preference(spiral) < preference(kept[key, order]):
                kept[key, order] = spiral
    if not kept:
        raise DrawableError(f"no drawable spiral of {lowest_nh:g} to {highest_nh:g} nH per half "
                            f"within {largest_od_um:g} um")
    found = []
    for key in sorted(kept):
        if kept[key] not in found:
            found.append(kept[key])
    return found


def near_half(rows, half_nh, tolerance=HALF_TOLERANCE):
    return [spiral for spiral in rows if abs(spiral.half_nh - half_nh) <= tolerance * half_nh]


def k_range(rows, half_nh, tolerance=HALF_TOLERANCE):
    """Rows of least and greatest k among those within tolerance of the half inductance."""
    found = near_half(rows, half_nh, tolerance)
    if not found:
        raise DrawableError(f"no drawable spiral within {tolerance:.0%} of {half_nh:g} nH per half")
    low = min(found, key=lambda spiral: (spiral.k, smaller(spiral)))
    high = min(found, key=lambda spiral: (-spiral.k, smaller(spiral)))
    return low, high


def at_coupling(rows, half_nh, k, half_tolerance=HALF_TOLERANCE, k_tolerance=K_TOLERANCE):
    """The row of least loss within tolerance of both the half inductance and k."""
    found = [spiral for spiral in near_half(rows, half_nh, half_tolerance) if abs(spiral.k - k) <= k_tolerance]
    if not found:
        closest = nearest(rows, half_nh, k, half_tolerance, k_tolerance)
        raise DrawableError(f"no drawable spiral within {half_tolerance:.0%} of {half_nh:g} nH and "
                            f"{k_tolerance:g} of k = {k:g}; the nearest is {closest.label()}")
    return min(found, key=lighter)


def nearest(rows, half_nh, k, half_tolerance=HALF_TOLERANCE, k_tolerance=K_TOLERANCE):
    """The row closest to both, with each distance counted in its own tolerance."""
    def distance(spiral):
        return max(abs(spiral.half_nh / half_nh - 1) / half_tolerance, abs(spiral.k - k) / k_tolerance)
    return min(rows, key=lambda spiral: (distance(spiral), smaller(spiral)))


def plain(spiral):
    return {field.name: getattr(spiral, field.name) for field in fields(spiral)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.drawable")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--half-nh", type=float)
    parser.add_argument("--k", type=float, default=0.3)
    options = parser.parse_args(argv)
    try:
        rows = read(options.table)
        chosen = candidates(rows)
        print(f"{len(rows)} rows, {len(chosen)} candidates")
        for spiral in chosen:
            print(f"  {spiral.label()}, rdc {spiral.rdc_half_ohm:.3f} ohm")
        if options.half_nh is not None:
            low, high = k_range(rows, options.half_nh)
            print(f"k at {options.half_nh:g} nH: {low.k:.3f} ({low.label()}) to {high.k:.3f} ({high.label()})")
            print(f"at k = {options.k:g}: {at_coupling(rows, options.half_nh, options.k).label()}")
    except DrawableError as problem:
        print(f"sizing.drawable: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
