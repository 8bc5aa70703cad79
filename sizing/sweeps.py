"""Stage-count and coupling sweeps of the ideal switch network (figures 2 and 4 of the paper)."""
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from sizing import network
from sizing.network import Hybrid, Ladder

CENTRE = 5.5e9
BAND = np.linspace(5.15e9, 5.85e9, 29)
CURVE = np.linspace(4.0e9, 7.0e9, 61)
RETURN_LOSS_LIMIT_DB = -15.0    # worst pass-state |S11| over the band
ISOLATION_TARGET_DB = 35.0      # at 5.5 GHz, ss_hot
STAGES = (1, 2, 3, 4)
COUPLINGS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
CURVE_CORNER = "tt"
ISOLATION_CORNER = "ss_hot"
SEARCH_POINTS = 200


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Match:
    width_um: float
    inductance: float           # H, each section
    worst_s11_db: float


@dataclass(frozen=True)
class StageChoice:
    stages: int
    network: Ladder             # at tt, as plotted
    worst_s11_db: float
    insertion_db: float         # worst in band, tt
    isolation_db: float         # 5.5 GHz, tt
    isolation_corner_db: float  # 5.5 GHz, ss_hot
    limited_by_table: bool      # no width of the table met the isolation target


@dataclass
class StageSweep:
    choices: list
    matches: dict               # stages -> [Match] over every width
    frequencies: np.ndarray
    curves: dict                # label -> {"insertion_db", "isolation_db"}
    networks: dict              # label -> Ladder


@dataclass(frozen=True)
class CouplingPoint:
    coupling: float
    network: Hybrid
    centre: float               # Hz, reactive match
    least_s11: float            # Hz, least |S11| of the tt network, 4 to 7 GHz
    worst_s11_db: float
    insertion_db: float
    isolation_db: float


@dataclass
class CouplingSweep:
    width_um: float
    points: list
    frequencies: np.ndarray
    curves: dict
    networks: dict


# CURVES
def insertion_db(net, frequencies):
    return -network.response(net, frequencies, "pass").s21_db


def isolation_db(net, frequencies):
    return -network.response(net, frequencies, "block").s21_db


def curves(net, frequencies):
    return {"insertion_db": insertion_db(net, frequencies), "isolation_db": isolation_db(net, frequencies)}


def worst_s11_db(net, frequencies=BAND):
    return float(network.db(network.s11_magnitude(net, frequencies).max()))


# STAGE SWEEP
def match_section(device, stages, band=BAND):
    """Section inductance with the least worst-in-band pass-state |S11|."""
    if stages == 1:
        net = Ladder(device, 1)
        return Match(device.width_um, 0.0, worst_s11_db(net, band))

    def worst(inductance):
        return network.s11_magnitude(Ladder(device, stages, inductance), band).max()

    # The line matches at low frequency when its total inductance is Z0^2 times the
    # total device capacitance, so twice that bounds the search.
    top = 2.0 * network.Z0 ** 2 * stages * device.coff / (stages - 1)
    grid = np.linspace(0.0, top, SEARCH_POINTS + 1)
    values = np.array([worst(value) for value in grid])
    best = int(np.argmin(values))
    if best == len(grid) - 1:
        raise SweepError(f"{stages} stages at {device.width_um:g} um: best section inductance at "
                         f"the search bound {top * 1e9:.3f} nH")
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    found = minimize_scalar(worst, bounds=(low, high), method="bounded",
                            options={"xatol": 1e-16})
    inductance = found.x if found.fun <= values[best] else grid[best]
    return Match(device.width_um, float(inductance), float(network.db(worst(inductance))))


def stage_sweep(devices, stages=STAGES, frequencies=CURVE, band=BAND):
    """Figure 2 at 5.5 GHz.

    For each n and each device width of the table, the section inductance is the
    one that gives the least worst-case pass-state |S11| over 5.15 to 5.85 GHz at
    tt (a grid over twice the low-frequency match, then a bounded search around
    the best grid point). Loss rises with width, so the width chosen for n is the
    smallest whose matched network reaches 35 dB of isolation at 5.5 GHz at
    ss_hot with a worst |S11| of -15 dB or better. Where no width of the table
    gets there, the widest that meets the return loss is taken and marked. For
    n = 1 there is no line to tune. Curves and the networks handed to ngspice are
    at tt.
    """
    typical = network.corner_devices(devices, CURVE_CORNER)
    corner = {device.width_um: device for device in network.corner_devices(devices, ISOLATION_CORNER)}
    result = StageSweep([], {}, np.asarray(frequencies, dtype=float), {}, {})
    for count in stages:
        matches = [match_section(device, count, band) for device in typical]
        result.matches[count] = matches
        matched = [match for match in matches if match.worst_s11_db <= RETURN_LOSS_LIMIT_DB]
        if not matched:
            raise SweepError(f"{count} stages: no width reaches {RETURN_LOSS_LIMIT_DB:g} dB worst |S11|")
        for match in matched:
            if match.width_um not in corner:
                raise SweepError(f"no {ISOLATION_CORNER} row at {match.width_um:g} um")
        isolated = [match for match in matched
                    if isolation_db(Ladder(corner[match.width_um], count, match.inductance), [CENTRE])[0]
                    >= ISOLATION_TARGET_DB]
        if isolated:
            chosen = min(isolated, key=lambda match: match.width_um)
        else:
            chosen = max(matched, key=lambda match: match.width_um)
        device = next(device for device in typical if device.width_um == chosen.width_um)
        net = Ladder(device, count, chosen.inductance)
        slow = replace(net, device=corner[chosen.width_um])
        choice = StageChoice(
            stages=count, network=net, worst_s11_db=chosen.worst_s11_db,
            insertion_db=float(insertion_db(net, band).max()),
            isolation_db=float(isolation_db(net, [CENTRE])[0]),
            isolation_corner_db=float(isolation_db(slow, [CENTRE])[0]),
            limited_by_table=not isolated)
        label = f"n{count}"
        result.choices.append(choice)
        result.networks[label] = net
        result.curves[label] = curves(net, result.frequencies)
    return result


# COUPLING SWEEP
def reactive_mismatch(net, frequencies):
    """Im(B/Z0 - C Z0) of the pass-state ABCD: negative while capacitive, zero where matched."""
    matrix = net.abcd(2.0 * np.pi * np.asarray(frequencies, dtype=float), "pass")
    return (matrix[..., 0, 1] / network.Z0 - matrix[..., 1, 0] * network.Z0).imag


def centre_frequency(net, top=4.0 * CENTRE, points=4000):
    """Lowest frequency at which the pass-state network with Roff left open is matched.

    For a symmetric network S11 vanishes exactly where Im(B/Z0 - C Z0) does, so
    this is where that quantity first turns from negative (too little
    inductance) to positive. Zero once the network is inductive from DC, and
    infinite when no match lies below top.
    """
    lossless = replace(net, device=replace(net.device, roff=math.inf))
    grid = np.linspace(top / points, top, points)
    values = reactive_mismatch(lossless, grid)
    if values[0] >= 0.0:
        return 0.0
    rising = np.nonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))[0]
    if len(rising) == 0:
        return math.inf
    index = rising[0]
    return brentq(lambda frequency: float(reactive_mismatch(lossless, frequency)),
                  grid[index], grid[index + 1], xtol=1.0)


def tune_coupled(device, coupling, target=CENTRE):
    """Self inductance of each half that puts the centre frequency at target."""
    # Above the low-frequency match 2 (L + M) = 3 Z0^2 Coff the network is
    # inductive from DC, so the centre frequency is zero there.
    top = 1.5 * network.Z0 ** 2 * device.coff / (1.0 + coupling)
    low = top
    for _ in range(60):
        low *= 0.95
        if centre_frequency(Hybrid(device, low, coupling)) > target:
            break
    else:
        raise SweepError(f"k = {coupling:g}: no inductance puts the centre above {target / 1e9:g} GHz")

    # Clamped so that Brent's method never sees an infinite centre
    def error(inductance):
        return min(centre_frequency(Hybrid(device, inductance, coupling)), 2.0 * target) - target

    return brentq(error, low, top, xtol=1e-16)


def coupling_sweep(device, couplings=COUPLINGS, frequencies=CURVE, band=BAND, target=CENTRE):
    """Figure 4 at 5.5 GHz: the hybrid 3-stage network with ideal coupled halves.

    For each k the self inductance L of each half is set so that the centre
    frequency is 5.5 GHz. The centre frequency is the reactive match of the
    pass state: the lowest frequency at which the network, with the devices'
    Roff left open, has S11 = 0 (see centre_frequency). It falls continuously
    and monotonically to DC as L rises to the low-frequency match
    2 (L + M) = 3 Z0^2 Coff, so every k has exactly one L, found by Brent's
    method on that interval. The least |S11| of the tt network was not used
    because the table's Roff holds it near -24 dB at 600 um, within about a dB
    of the window edges, so it jumps between the edges as L changes and its
    place follows the frequency dependence of the loss more than the tuning.
    It is still reported for each k.
    """
    result = CouplingSweep(device.width_um, [], np.asarray(frequencies, dtype=float), {}, {})
    window = np.linspace(frequencies[0], frequencies[-1], 601)
    for coupling in couplings:
        net = Hybrid(device, tune_coupled(device, coupling, target), coupling)
        least = window[int(np.argmin(network.s11_magnitude(net, window)))]
        point = CouplingPoint(
            coupling=coupling, network=net, centre=centre_frequency(net), least_s11=float(least),
            worst_s11_db=worst_s11_db(net, band),
            insertion_db=float(insertion_db(net, band).max()),
            isolation_db=float(isolation_db(net, [target])[0]))
        label = f"k{coupling:.1f}"
        result.points.append(point)
        result.networks[label] = net
        result.curves[label] = curves(net, result.frequencies)
    return result


def chosen_device(stages_result, stages=3):
    """The tt device of the stage sweep's choice for n stages."""
    for choice in stages_result.choices:
        if choice.stages == stages:
            return choice.network.device
    raise SweepError(f"the stage sweep has no choice for n = {stages}")
