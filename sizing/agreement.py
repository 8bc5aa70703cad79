"""Point-by-point comparison of the Python and ngspice sweeps."""
import math
from dataclasses import dataclass

LIMIT_DB = 0.1
FREQUENCY_TOLERANCE = 1e3       # Hz, ngspice prints nine digits


class AgreementError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    sweep: str
    network: str
    state: str
    quantity: str
    frequency: float
    python_db: float
    spice_db: float

    @property
    def difference(self):
        return abs(self.python_db - self.spice_db)


@dataclass
class Agreement:
    limit: float
    worst: Point
    rows: list                  # worst Point of each (sweep, network, state, quantity)
    count: int

    @property
    def passed(self):
        # A difference of exactly 0.1 dB can land a few ulp above 0.1 in binary
        # floating point, so it is judged with a margin of that size only.
        return self.worst.difference <= self.limit * (1 + 1e-12)

    def table(self):
        lines = ["| sweep | network | state | quantity | worst at (GHz) | Python (dB) | ngspice (dB) | difference (dB) |",
                 "|---|---|---|---|---|---|---|---|"]
        for point in self.rows:
            lines.append(f"| {point.sweep} | {point.network} | {point.state} | {point.quantity} | "
                         f"{point.frequency / 1e9:.3f} | {point.python_db:.4f} | {point.spice_db:.4f} | "
                         f"{point.difference:.2e} |")
        return "\n".join(lines) + "\n"

    def grouped_table(self):
        """The worst point of each sweep, state and quantity."""
        groups = {}
        for point in self.rows:
            key = (point.sweep, point.state, point.quantity)
            if key not in groups or point.difference > groups[key].difference:
                groups[key] = point
        lines = ["| sweep | state | quantity | worst network | at (GHz) | Python (dB) | ngspice (dB) | difference (dB) |",
                 "|---|---|---|---|---|---|---|---|"]
        for key in sorted(groups):
            point = groups[key]
            lines.append(f"| {point.sweep} | {point.state} | {point.quantity} | {point.network} | "
                         f"{point.frequency / 1e9:.3f} | {point.python_db:.4f} | {point.spice_db:.4f} | "
                         f"{point.difference:.2e} |")
        return "\n".join(lines) + "\n"

    def summary(self):
        point = self.worst
        verdict = "within" if self.passed else "beyond"
        return (f"Python and ngspice: {self.count} points, {verdict} {self.limit:g} dB; "
                f"largest difference {point.difference:.3g} dB in {point.sweep} {point.network} "
                f"{point.state} {point.quantity} at {point.frequency / 1e9:.3f} GHz "
                f"({point.python_db:.4f} against {point.spice_db:.4f} dB)")


def checked(points, where):
    """Points sorted by frequency; a duplicate, a non-number or an empty list raises."""
    if not points:
        raise AgreementError(f"{where}: no points")
    ordered = []
    for point in points:
        try:
            frequency, value = point
            frequency, value = float(frequency), float(value)
        except (TypeError, ValueError) as problem:
            raise AgreementError(f"{where}: unreadable point {point!r}") from problem
        if not (math.isfinite(frequency) and math.isfinite(value)):
            raise AgreementError(f"{where}: non-finite point ({frequency}, {value})")
        ordered.append((frequency, value))
    ordered.sort()
    for (first, _), (second, _) in zip(ordered, ordered[1:]):
        if second - first <= FREQUENCY_TOLERANCE:
            raise AgreementError(f"{where}: frequency {first / 1e9:.6f} GHz given twice")
    return ordered


def paired(python, spice, where):
    """(frequency, python, spice) for every frequency; one missing from either side raises."""
    left = checked(python, f"{where}, Python")
    right = checked(spice, f"{where}, ngspice")
    pairs = []
    index = 0
    for frequency, value in left:
        if index < len(right) and right[index][0] < frequency - FREQUENCY_TOLERANCE:
            raise AgreementError(f"{where}: ngspice has {right[index][0] / 1e9:.6f} GHz, Python has not")
        if index == len(right) or abs(right[index][0] - frequency) > FREQUENCY_TOLERANCE:
            raise AgreementError(f"{where}: Python has {frequency / 1e9:.6f} GHz, ngspice has not")
        pairs.append((frequency, value, right[index][1]))
        index += 1
    if index < len(right):
        raise AgreementError(f"{where}: ngspice has {right[index][0] / 1e9:.6f} GHz, Python has not")
    return pairs


def compare(python, spice, limit=LIMIT_DB):
    """Both arguments map (sweep, network, state, quantity) to [(frequency, dB)]."""
    missing = sorted(set(python) ^ set(spice))
    if missing:
        side = "ngspice" if missing[0] in python else "Python"
        raise AgreementError(f"{' '.join(map(str, missing[0]))}: no {side} points")
    if not python:
        raise AgreementError("nothing to compare")

    rows = []
    count = 0
    for key in sorted(python):
        pairs = paired(python[key], spice[key], " ".join(map(str, key)))
        count += len(pairs)
        frequency, python_db, spice_db = max(pairs, key=lambda pair: abs(pair[1] - pair[2]))
        rows.append(Point(*key, frequency, python_db, spice_db))
    worst = max(rows, key=lambda point: point.difference)
    return Agreement(limit, worst, rows, count)
