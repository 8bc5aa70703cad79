"""Schematic of the switch with kit devices, written from a size table."""
import math
from dataclasses import dataclass

CMIM_AREA = 1.5e-15    # F/um2, cap_typ
CMIM_EDGE = 40e-18     # F/um
RHIGH_SHEET = 1360.0   # ohm/sq, res_typ
RHIGH_HEAD = 80.0      # ohm um, each end
RHIGH_NARROWING = 0.08 # um, 0.04 in the kit's subcircuit and 0.04 more in its model (xw)
GRID = 0.005           # um
FREQUENCY = 5.5e9
STRAP_TC = 3.7e-3      # 1/K, TopMetal1 (TC1RSTM1)


class SwitchError(Exception):
    pass


@dataclass
class Wells:
    """Isolation-well estimates of one device at its DC bias."""
    pwell_f: float
    nwell_f: float
    substrate_ohm: float


def snap(value):
    return round(value / GRID) * GRID


def cmim_side(pf):
    """Side of a square cap_cmim plate for a capacitance at cap_typ."""
    if pf <= 0:
        raise SwitchError(f"capacitance {pf} pF must be positive")
    farads = pf * 1e-12
    side = (-4 * CMIM_EDGE + math.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * farads)) / (2 * CMIM_AREA)
    if side < 5.0:
        raise SwitchError(f"{pf} pF needs a plate under 5 um")
    return snap(side)


def rhigh_size(kohm):
    """Width and length of a straight rhigh body for a resistance at res_typ."""
    if kohm <= 0:
        raise SwitchError(f"resistance {kohm} kohm must be positive")
    width = 0.5 if kohm > 20 else 1.0
    heads = 2 * RHIGH_HEAD / width
    length = (kohm * 1e3 - heads) * (width - RHIGH_NARROWING) / RHIGH_SHEET
    if length < 1.0:
        raise SwitchError(f"{kohm} kohm gives an rhigh body shorter than 1 um")
    return width, snap(length)


def spiral_resistance(sizes):
    """Series resistance of one half for the stated Q at 5.5 GHz."""
    return 2 * math.pi * FREQUENCY * sizes["spiral_half_nh"] * 1e-9 / sizes["spiral_q"]


def device_line(index, drain, sizes, fingers):
    finger = sizes["device_finger_um"]
    length = sizes["device_length_um"]
    width = finger * fingers
    return (f"XM{index} {drain} g{index} s{index} pw{index} sg13_hv_nmos "
            f"w={width:g}u l={length:g}u ng={fingers:d}")


def resistor(name, a, b, kohm):
    width, length = rhigh_size(kohm)
    return f"X{name} {a} {b} 0 rhigh w={width:g}u l={length:g}u"


def capacitor(name, plus, minus, pf):
    side = cmim_side(pf)
    return f"X{name} {plus} {minus} cap_cmim w={side:g}u l={side:g}u"


def netlist(sizes, wells=None, strap=True, fault=None):
    """Flat switch between port nodes p1 and p2, pins ctl, ctlb and vdd, vss = 0.

    Line nodes are a (M1), ct (spiral midpoint), c (M2 drain, end of the centre
    tap lead) and b (M3). wells is None or one Wells for every device.
    """
    if fault not in (None, "halved_width", "middle_open"):
        raise SwitchError(f"unknown fault '{fault}'")
    fingers = int(sizes["device_fingers"])
    if fingers != sizes["device_fingers"] or fingers < 1:
        raise SwitchError(f"device_fingers must be a whole number, got {sizes['device_fingers']}")
    if fault == "halved_width":
        if fingers % 2:
            raise SwitchError("halving the width needs an even finger count")
        fingers //= 2

    half_h = sizes["spiral_half_nh"] * 1e-9
    lines = ["* line"]
    lines.append(capacitor("cin", "p1", "a", sizes["block_pf"]))
    lines.append(capacitor("cout", "p2", "b", sizes["block_pf"]))
    series = spiral_resistance(sizes)
    lines.append(f"Rsa a sa {series:.6g}")
    lines.append(f"La sa ct {half_h:.6g}")
    lines.append(f"Lb ct sb {half_h:.6g}")
    lines.append(f"Rsb sb b {series:.6g}")
    lines.append(f"Kab La Lb {sizes['spiral_k']:g}")
    if sizes["lead_nh"] > 0:
        lines.append(f"Llead ct c {sizes['lead_nh'] * 1e-9:.6g}")
    else:
        lines.append("Rlead ct c 1m")

    lines.append("* line bias divider")
    lines.append(resistor("rbias", "c", "ctlb", sizes["rbias_kohm"]))
    lines.append(resistor("rdown", "c", "0", sizes["rdown_kohm"]))
    lines.append(capacitor("cctlb", "ctlb", "0", sizes["ctlb_bypass_pf"]))

    drains = {1: "a", 2: "c", 3: "b"}
    if fault == "middle_open":
        drains[2] = "m2open"
    for index, drain in drains.items():
        lines.append(f"* device {index}")
        lines.append(device_line(index, drain, sizes, fingers))
        lines.append(resistor(f"rg{index}", f"g{index}", "ctl", sizes["gate_feed_kohm"]))
        lines.append(capacitor(f"cg{index}", f"g{index}", "0", sizes["gate_bypass_pf"]))
        lines.append(resistor(f"rpw{index}", f"pw{index}", "0", sizes["pwell_feed_kohm"]))
        lines.append(resistor(f"rnw{index}", f"nw{index}", "vdd", sizes["nwell_feed_kohm"]))
        # The strap allowance is given at 27 C and follows the metal's temperature coefficient
        ground = f"st{index}" if strap else "0"
        lines.append(f"Rst{index} s{index} {ground} {sizes['strap_ohm']:g} tc1={STRAP_TC:g}")
        if strap:
            lines.append(f"Lst{index} st{index} 0 {sizes['strap_ph'] * 1e-12:.6g}")
        if wells is not None:
            lines.append(f"Cpw{index} pw{index} nw{index} {wells.pwell_f:.6g}")
            lines.append(f"Cnw{index} nw{index} sub{index} {wells.nwell_f:.6g}")
            lines.append(f"Rsub{index} sub{index} 0 {wells.substrate_ohm:.6g}")
    return "\n".join(lines) + "\n"


def nodesets(sizes, vdd, state):
    """Starting values for the well and line nodes, which the kit's junction
    models can otherwise settle at a spurious operating point."""
    ratio = sizes["rdown_kohm"] / (sizes["rdown_kohm"] + sizes["rbias_kohm"])
    line = ratio * vdd if state == "pass" else 0.0
    values = {"c": line, "ct": line, "a": line, "b": line}
    for index in (1, 2, 3):
        values[f"pw{index}"] = 0.0
        values[f"nw{index}"] = vdd
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in values.items()) + "\n"
