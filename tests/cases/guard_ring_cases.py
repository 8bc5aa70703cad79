"""Generator of the GDS cases for the guard ring tests. The tests run it at test time, and no GDS it writes is committed."""
from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001
GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
NBULAY_BLOCK = (32, 21)
THICKGATEOX = (44, 0)

CUT = 0.16
CUT_PITCH = 0.5
PSD_OVERLAP = 0.03


@dataclass
class Ring:
    """One tap ring; sides are ordered left, bottom, right, top."""
    gap: float                      # from the edge of what it surrounds
    width: tuple = (0.5, 0.5, 0.5, 0.5)
    cuts: tuple = ()                # (side, offset from the ring's start, size) openings in Activ
    implant_cuts: tuple = ()        # the same, openings in pSD only
    contacts: str = "all"           # all, none, or one (a single Cont on the left side)


@dataclass
class Device:
    x: float = 0.0
    y: float = 0.0
    length: float = 4.0
    width: float = 2.0
    gates: bool = True
    p_rings: list = field(default_factory=lambda: [Ring(0.6)])
    nwell_gap: float = 0.62          # outermost p+ ring to the NWell ring
    nwell_width: float = 1.74
    nwell_cuts: tuple = ()          # openings in the first NWell ring, as in Ring.cuts
    extra_nwell: tuple = ()         # (gap, width) of more NWell rings outside the first
    n_ring: Ring = field(default_factory=lambda: Ring(0.62))   # gap from the NWell ring's inner edge
    nbl: tuple = (2.36, 2.36, 2.36, 2.36)   # nBuLay beyond the outermost p+ ring; None for none
    extra: tuple = ()               # (layer, region) added after the drawing
    remove: tuple = ()              # (layer, region) taken out of it


def um(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def frame(outer, widths):
    left, bottom, right, top = outer
    width_left, width_bottom, width_right, width_top = widths
    region = db.Region()
    for rect in ((left, bottom, right, bottom + width_bottom), (left, top - width_top, right, top),
                 (left, bottom, left + width_left, top), (right - width_right, bottom, right, top)):
        region.insert(box(*rect))
    return region.merged()


def openings(outer, widths, cuts):
    left, bottom, right, top = outer
    width_left, width_bottom, width_right, width_top = widths
    region = db.Region()
    for side, offset, size in cuts:
        if side == "bottom":
            region.insert(box(left + offset, bottom, left + offset + size, bottom + width_bottom))
        elif side == "top":
            region.insert(box(left + offset, top - width_top, left + offset + size, top))
        elif side == "left":
            region.insert(box(left, bottom + offset, left + width_left, bottom + offset + size))
        elif side == "right":
            region.insert(box(right - width_right, bottom + offset, right, bottom + offset + size))
        else:
            raise ValueError(f"unknown side {side}")
    return region


def contacts(outer, widths, mode, activ):
    left, bottom, right, top = outer
    width_left, width_bottom, width_right, width_top = widths
    region = db.Region()
    if mode == "none":
        return region
    if mode == "one":
        x = left + (width_left - CUT) / 2
        y = (bottom + top - CUT) / 2
        region.insert(box(x, y, x + CUT, y + CUT))
        return region
    corner = max(widths) + 0.3
    position = left + corner
    while position + CUT <= right - corner:
        for y in (bottom + (width_bottom - CUT) / 2, top - (width_top + CUT) / 2):
            region.insert(box(position, y, position + CUT, y + CUT))
        position += CUT_PITCH
    position = bottom + corner
    while position + CUT <= top - corner:
        for x in (left + (width_left - CUT) / 2, right - (width_right + CUT) / 2):
            region.insert(box(x, position, x + CUT, position + CUT))
        position += CUT_PITCH
    return region.inside(activ)


def grow(outer, margins):
    left, bottom, right, top = outer
    margin_left, margin_bottom, margin_right, margin_top = margins
    return (left - margin_left, bottom - margin_bottom, right + margin_right, top + margin_top)


def draw(device):
    layers = {key: db.Region() for key in (ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, NBULAY_BLOCK, THICKGATEOX)}
    edge = (device.x, device.y, device.x + device.length, device.y + device.width)
    layers[ACTIV].insert(box(*edge))
    if device.gates:
        for start in (0.25, 0.6):
            x = device.x + round(device.length * start / GRID) * GRID
            layers[GATPOLY].insert(box(x, device.y - 0.2, x + 0.45, device.y + device.width + 0.2))

    # P+ RINGS
    inside = edge
    for ring in device.p_rings:
        outer = grow(inside, (ring.gap + w for w in ring.width))
        activ = frame(outer, ring.width) - openings(outer, ring.width, ring.cuts)
        layers[ACTIV] += activ
        layers[PSD] += (frame(outer, ring.width).sized(um(PSD_OVERLAP))
                        - openings(outer, ring.width, ring.implant_cuts))
        layers[CONT] += contacts(outer, ring.width, ring.contacts, activ)
        inside = outer
    p_outer = inside

    # NWELL RINGS AND THE N+ RING
    nwell_outer = grow(p_outer, [device.nwell_gap + device.nwell_width] * 4)
    nwell_widths = [device.nwell_width] * 4
    layers[NWELL] += frame(nwell_outer, nwell_widths) - openings(nwell_outer, nwell_widths, device.nwell_cuts)
    ring = device.n_ring
    n_outer = grow(p_outer, (device.nwell_gap + ring.gap + w for w in ring.width))
    activ = frame(n_outer, ring.width) - openings(n_outer, ring.width, ring.cuts)
    layers[ACTIV] += activ
    layers[CONT] += contacts(n_outer, ring.width, ring.contacts, activ)
    outside = nwell_outer
    for gap, width in device.extra_nwell:
        outer = grow(outside, [gap + width] * 4)
        layers[NWELL] += frame(outer, [width] * 4)
        outside = outer

    # BURIED LAYER AND THICK OXIDE
    if device.nbl is not None:
        layers[NBULAY].insert(box(*grow(p_outer, device.nbl)))
    layers[THICKGATEOX].insert(box(*grow(outside, [0.4] * 4)))

    for key, region in device.remove:
        layers[key] -= region
    for key, region in device.extra:
        layers[key] += region
    return layers


def write_case(path, devices, cell="dut", order=None):
    """Writes devices into one cell; order lists the indices in the order their shapes go in."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for index in (order if order is not None else range(len(devices))):
        for key, region in draw(devices[index]).items():
            top.shapes(layout.layer(*key)).insert(region)
    layout.write(path)
    return path
