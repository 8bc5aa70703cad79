"""Partial inductances of straight bars and the ground returns of a shunt device."""
import argparse
import math

MU0 = 4e-7 * math.pi

# Metal thickness in um (SG13G2 Process Specification Rev. 1.2, section 2.16)
THICKNESS_UM = {
    "Metal1": 0.42,
    "Metal2": 0.49,
    "Metal3": 0.49,
    "Metal4": 0.49,
    "Metal5": 0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}

# Source bus of gintar::shunt, max(2 um, total width / 60) wide on Metal2 and
# Metal3, as long as the row of fingers with their 0.38 um source and drain
SOURCE_BUS_MIN_UM = 2.0
SOURCE_BUS_PER_WIDTH = 1 / 60.0
DIFFUSION_UM = 0.38


class PartialError(Exception):
    pass


def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PartialError(f"{name} = {value!r} must be a positive length")


def bar_self(length, width, thickness):
    """Partial self inductance of a straight bar of rectangular section, in H.

    Closed form of Ruehli (Inductance calculations in a complex integrated circuit
    environment), close to Grover's for bars longer than they are wide.
    """
    positive(length=length, width=width, thickness=thickness)
    section = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / section) + 0.5
                                           + 0.2235 * section / length)


def wire_self(length, radius):
    """Partial self inductance of a thin round wire with surface current (Rosa), in H."""
    positive(length=length, radius=radius)
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / radius) - 1)


def filament_mutual(length_a, length_b, distance, offset=0.0):
    """Mutual partial inductance of two parallel filaments, in H (Grover).

    Filament a runs from 0 to length_a and filament b from offset to
    offset + length_b along the same axis, distance apart.
    """
    positive(length_a=length_a, length_b=length_b, distance=distance)

    def term(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)

    start, end = offset, offset + length_b
    total = term(end) - term(end - length_a) - term(start) + term(start - length_a)
    return MU0 / (4 * math.pi) * total


def bars_distance(width, thickness, distance, points=12):
    """Geometric mean distance of two equal parallel bars, centres distance apart, side by side."""
    positive(width=width, thickness=thickness, distance=distance)
    if distance <= width:
        raise PartialError(f"bars {width} wide overlap at {distance} apart")
    nodes, weights = [], []
    base_nodes, base_weights = gauss(points)
    for node, weight in zip(base_nodes, base_weights):
        nodes.append(node / 2)
        weights.append(weight / 2)
    total = 0.0
    for xa, wa in zip(nodes, weights):
        for ya, wya in zip(nodes, weights):
            for xb, wb in zip(nodes, weights):
                for yb, wyb in zip(nodes, weights):
                    dx = distance + (xb - xa) * width
                    dy = (yb - ya) * thickness
                    total += wa * wya * wb * wyb * 0.5 * math.log(dx * dx + dy * dy)
    return math.exp(total)


def gauss(points):
    """Gauss-Legendre nodes and weights on -1 to 1."""
    nodes, weights = [], []
    for index in range(1, points + 1):
        x = math.cos(math.pi * (index - 0.25) / (points + 0.5))
        for _ in range(100):
            p0, p1 = 1.0, x
            for order in range(2, points + 1):
                p0, p1 = p1, ((2 * order - 1) * x * p1 - (order - 1) * p0) / order
            slope = points * (x * p1 - p0) / (x * x - 1)
            step = p1 / slope
            x -= step
            if abs(step) < 1e-15:
                break
        nodes.append(x)
        weights.append(2 / ((1 - x * x) * slope * slope))
    return nodes, weights


def bar_mutual(length, width, thickness, distance):
    """Mutual partial inductance of two equal, aligned parallel bars side by side, in H."""
    return filament_mutual(length, length, bars_distance(width, thickness, distance))


def strap_ph(length_um, width_um, thickness_um):
    """Partial self inductance of a ground strap, in pH."""
    return bar_self(length_um * 1e-6, width_um * 1e-6, thickness_um * 1e-6) * 1e12


def source_bus_um(finger_um, fingers):
    return max(SOURCE_BUS_MIN_UM, finger_um * fingers * SOURCE_BUS_PER_WIDTH)


def row_um(fingers, length_um):
    return (fingers + 1) * DIFFUSION_UM + fingers * length_um


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.partial")
    parser.add_argument("--finger-um", type=float, default=10.0)
    parser.add_argument("--fingers", type=int, default=30)
    parser.add_argument("--length-um", type=float, default=0.45)
    options = parser.parse_args(argv)
    bus = source_bus_um(options.finger_um, options.fingers)
    row = row_um(options.fingers, options.length_um)
    # Metal2 alone, the Metal3 copy above it is left out
    print(f"source bus {row:g} x {bus:g} um: {strap_ph(row, bus, THICKNESS_UM['Metal2']):.1f} pH")
    for metal, widths, lengths in (("TopMetal1", (bus, 10.0), (40.0, 50.0, 60.0)),
                                   ("TopMetal2", (10.0,), (30.0, 45.0, 60.0))):
        for width in widths:
            for length in lengths:
                value = strap_ph(length, width, THICKNESS_UM[metal])
                print(f"{metal} {length:g} x {width:g} um: {value:.1f} pH")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
