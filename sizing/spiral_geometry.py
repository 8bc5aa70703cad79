"""Octagonal spiral geometry from the current sheet expression."""
import argparse
import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi

# Current sheet coefficients of the octagon (Mohan, Hershenson, Boyd and Lee,
# Simple accurate expressions for planar spiral inductances)
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# TopMetal2 width and space (SG13G2 Layout Rules Rev. 0.4, section 5.25: TM2.a
# and TM2.b, 2.0 um each). TM2.bR asks 5 um beside lines wider than 5 um, but it
# is not checked inside the inductor marker, so the winding keeps 2 to 3 um.
TM2_MIN_WIDTH_UM = 2.0
TM2_MIN_SPACE_UM = 2.0

TURNS = (2, 3, 4)
WIDTHS_UM = (6.0, 7.0, 8.0, 9.0, 10.0)
SPACES_UM = (2.0, 2.5, 3.0)
INNER_FRACTION = 0.4        # smallest inner diameter, as a fraction of the outer
TOLERANCE = 0.01
GRID_UM = 1.0
LARGEST_OUTER_UM = 400.0


class SpiralError(Exception):
    pass


@dataclass(frozen=True)
class Spiral:
    turns: int
    outer_um: float
    width_um: float
    space_um: float
    inner_um: float
    inductance_nh: float


def inner_um(turns, outer_um, width_um, space_um):
    return outer_um - 2 * turns * width_um - 2 * (turns - 1) * space_um


def current_sheet_nh(turns, outer_um, width_um, space_um):
    """Inductance of the whole octagonal spiral between its ends, in nH."""
    if turns < 1 or outer_um <= 0 or width_um <= 0 or space_um < 0:
        raise SpiralError(f"no spiral of {turns} turns, {outer_um} um outer, {width_um} um wide, {space_um} um space")
    inner = inner_um(turns, outer_um, width_um, space_um)
    if inner <= 0:
        raise SpiralError(f"{turns} turns of {width_um} um at {space_um} um space do not fit in {outer_um} um")
    average = (outer_um + inner) / 2 * 1e-6
    fill = (outer_um - inner) / (outer_um + inner)
    value = MU0 * turns ** 2 * average * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)
    return value * 1e9


def whole_nh(half_nh, coupling):
    """Inductance between the ends of a centre-tapped spiral from its halves."""
    return 2 * half_nh * (1 + coupling)


def geometry_for(l_total_nh, turns=TURNS, widths_um=WIDTHS_UM, spaces_um=SPACES_UM,
                 inner_fraction=INNER_FRACTION, tolerance=TOLERANCE, largest_outer_um=LARGEST_OUTER_UM):
    """Smallest spiral on the grid whose whole inductance is within tolerance of the target.

    Ties on the outer diameter go to the wider trace, then to the smaller error.
    """
    if not (isinstance(l_total_nh, (int, float)) and math.isfinite(l_total_nh) and l_total_nh > 0):
        raise SpiralError(f"target {l_total_nh!r} nH is not a positive inductance")
    for width in widths_um:
        if width < TM2_MIN_WIDTH_UM:
            raise SpiralError(f"{width} um is below the TopMetal2 width of {TM2_MIN_WIDTH_UM} um")
    for space in spaces_um:
        if space < TM2_MIN_SPACE_UM:
            raise SpiralError(f"{space} um is below the TopMetal2 space of {TM2_MIN_SPACE_UM} um")

    found = []
    steps = int(round(largest_outer_um / GRID_UM))
    for count in turns:
        for width in widths_um:
            for space in spaces_um:
                for step in range(1, steps + 1):
                    outer = step * GRID_UM
                    inner = inner_um(count, outer, width, space)
                    if inner < inner_fraction * outer:
                        continue
                    value = current_sheet_nh(count, outer, width, space)
                    error = abs(value - l_total_nh) / l_total_nh
                    if error <= tolerance:
                        found.append((outer, -width, error, count, space, inner, value))
                        break
                    if value > l_total_nh:
                        break
    if not found:
        raise SpiralError(
            f"no spiral of {', '.join(str(count) for count in turns)} turns, {min(widths_um):g} to "
            f"{max(widths_um):g} um wide, {min(spaces_um):g} to {max(spaces_um):g} um space and at most "
            f"{largest_outer_um:g} um across is within {tolerance:.0%} of {l_total_nh:g} nH "
            f"with an inner diameter of at least {inner_fraction:.0%} of the outer")
    outer, negative_width, _, count, space, inner, value = min(found)
    return Spiral(count, outer, -negative_width, space, inner, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.spiral_geometry")
    parser.add_argument("--half-nh", type=float, default=0.55)
    parser.add_argument("--coupling", type=float, default=0.3)
    options = parser.parse_args(argv)
    target = whole_nh(options.half_nh, options.coupling)
    spiral = geometry_for(target)
    print(f"target {target:.4g} nH: {spiral.turns} turns, {spiral.outer_um:g} um outer, "
          f"{spiral.width_um:g} um wide, {spiral.space_um:g} um space, {spiral.inner_um:g} um inner, "
          f"{spiral.inductance_nh:.4g} nH")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
