"""Supply forms of the control driver on the schematic, each driving the switch at every corner."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from sizing import junctions, kit, largesignal, smallsignal, switch
from sizing import sizes as size_file

BENCHES = os.path.join(kit.ROOT, "benches")
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
import powerup_figures  # noqa: E402
import rawlog  # noqa: E402
import switching_figures  # noqa: E402

SIZES = os.path.join(kit.ROOT, "designs", "lshift.sizes")
SWITCH_SIZES = os.path.join(kit.ROOT, "designs", "spst.sizes")
RUNS = os.path.join(kit.ROOT, "build", "sizing", "driver")
PACKAGE = os.path.join(kit.ROOT, "gintar")
PACKAGE_PARTS = ("options", "geometry", "netlist", "sizes", "shunt", "rbias", "cblock", "spiral", "spiral_pick",
                 "spst", "lshift")
RATING_V = 3.3                  # 3.3 V devices, SG13G2 Process Specification Rev. 1.2, sections 2.4 to 2.6
POWERUP_LEVEL_V = 3.2
POWERUP_VDD = 3.63
POWERUP_RAMP_S = 1e-6
POWERUP_RUN_S = 20e-6
STRESS_HZ = 5.8e9
EDGE_HZ = 5.5e9
POWER_DBM = 12.0
HAND_DBM = -10.0
EDGE_S = 5e-9
EDGE_RUN_S = 60e-9
STEADY_RUN_S = 20e-9
WORKERS = 7
PORTS = {"in": "in", "ctl": "ctl", "ctl_b": "ctlb", "vddl": "vddl", "vdd": "vdd", "vss": "0"}
STATES = {"pass": "0", "block": "{vddl}"}

# The other two forms, each against the same level shifter and buffers as the
# size file. The diode form leaves the level shifter on vdd.
FORM_SIZES = {
    "diode": {"diode_um": 20.0, "diode_length_um": 0.6, "bleeder_um": 0.3, "bleeder_length_um": 100.0},
    "split": {"diode_um": 10.0, "diode_length_um": 1.0, "bleeder_um": 0.3, "bleeder_length_um": 200.0,
              "reservoir_pf": 100.0, "floor_diodes": 4.0, "floor_um": 2.0, "floor_length_um": 2.0,
              "floor_bleeder_um": 0.3, "floor_bleeder_length_um": 200.0, "floor_pf": 2.0, "high_pulldown_um": 2.0,
              "high_pair_um": 0.5, "high_pair_length_um": 2.0, "cascode_nmos_um": 2.0, "cascode_pmos_um": 2.0},
    "rail": {"pass_um": 20.0, "pass_length_um": 0.6, "reference_um": 2.0, "reference_length_um": 2.0,
             "bias_um": 0.3, "bias_length_um": 100.0, "amp_pair_um": 2.0, "amp_pair_length_um": 2.0,
             "mirror_um": 1.0, "mirror_length_um": 4.0, "tail_um": 0.3, "tail_length_um": 50.0,
             "compensation_pf": 0.5, "bleeder_um": 0.3, "bleeder_length_um": 100.0, "reservoir_pf": 100.0},
}
COMMON_KEYS = ("input_nmos_um", "input_pmos_um", "input_length_um", "input_weak_length_um", "pulldown_um", "pulldown_length_um",
               "pair_um", "pair_length_um", "inner_nmos_um", "inner_pmos_um", "outer_nmos_um", "outer_pmos_um",
               "buffer_length_um")
DEVICE = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) sg13_(hv|lv)_(nmos|pmos) w=(\S+)u l=(\S+)u ng=(\d+)$")
PLATE = re.compile(r"^X(\w+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$")


class DriverError(Exception):
    pass


# NETLIST

def form_sizes(sizes, form):
    """The size file's level shifter with the sizes of one supply form."""
    if sizes.get("supply_form") == form:
        return dict(sizes)
    if form not in FORM_SIZES:
        raise DriverError(f"unknown supply form '{form}'")
    chosen = {key: sizes[key] for key in COMMON_KEYS}
    chosen["supply_form"] = form
    chosen.update(FORM_SIZES[form])
    return chosen


def write_netlist(sizes, folder, name="gintar_lshift"):
    """The driver's subcircuit as the Tcl package writes it from these sizes."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sizes")
    ordered = {"supply_form": sizes["supply_form"]}
    ordered.update({key: float(value) for key, value in sizes.items() if key != "supply_form"})
    size_file.write(path, ordered, f"driver sizes for the study, {sizes['supply_form']} form")
    parts = " ".join(PACKAGE_PARTS)
    script = (f"namespace eval gintar {{}}\n"
              f"foreach part {{{parts}}} {{ source [file join {{{PACKAGE}}} $part.tcl] }}\n"
              f"set gintar::netlist_dir {{{folder}}}\n"
              f"if {{[catch {{gintar::lshift_schematic {name} [gintar::lshift_sizes {{{path}}}]}} message]}} {{\n"
              f"    puts stderr $message\n    exit 1\n}}\n")
    target = os.path.join(folder, f"{name}.spice")
    if os.path.exists(target):
        os.remove(target)
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=kit.ROOT)
    if result.returncode != 0:
        raise DriverError(f"tclsh: {result.stderr.strip()}")
    with open(os.path.join(folder, f"{name}.spice"), encoding="utf-8") as handle:
        return handle.read()


@dataclass
class Device:
    label: str
    kind: str                   # hv_nmos, lv_pmos, ...
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            label, drain, gate, source, bulk, level, polarity, width, length, _ = match.groups()
            found.append(Device(label, f"{level}_{polarity}", drain, gate, source, bulk, float(width),
                                float(length)))
    if not found:
        raise DriverError("the driver's netlist holds no device")
    return found


def plates(netlist):
    return [(match.group(1), float(match.group(4)), float(match.group(5)))
            for match in map(PLATE.match, (line.strip() for line in netlist.splitlines())) if match]


def area(netlist):
    """Gate area of the devices and plate area of the capacitors, um2."""
    gates = sum(device.width_um * device.length_um for device in devices(netlist))
    return gates, sum(width * length for _, width, length in plates(netlist))


def probe(node):
    """The vector of one driver node as seen from the bench."""
    if node in PORTS:
        return "0" if PORTS[node] == "0" else f"v({PORTS[node]})"
    return f"v(xdrv.{node})"


def driver_nodes(netlist):
    """Every node a device's drain, gate or source touches, by its name inside the driver."""
    return {node for device in devices(netlist) for node in (device.drain, device.gate, device.source)}


# BENCH

def circuit(corner, driver, sizes, wells, state_source, vdd_source="{vdd}", header=True):
    """Switch schematic and driver, ports left to the caller."""
    lines = [kit.header(corner).rstrip("\n") if header else "", driver.rstrip("\n"),
             switch.netlist(sizes, wells).rstrip("\n"),
             "* DRIVER",
             "Xdrv in ctl ctlbd vddl vdd 0 gintar_lshift",
             "Vsense ctlbd ctlb 0",
             f"Vin in 0 {state_source}",
             f"Vvdd vdd 0 {vdd_source}",
             "Vvddl vddl 0 {vddl}"]
    return "\n".join(lines) + "\n"


def vddl_of(corner):
    if "vddl" not in corner.params:
        raise DriverError(f"corner {corner.name} gives no vddl")
    return float(corner.params["vddl"])


@dataclass
class Levels:
    corner: str
    state: str
    ctl: float
    ctlb: float
    rail: float
    line: float
    switch_ctlb_ua: float


def levels(corner, driver, sizes, wells, state, folder):
    """Operating point of driver and switch, no carrier."""
    body = circuit(corner, driver, sizes, wells, STATES[state])
    rail = "v(xdrv.vr)" if "vr" in driver_nodes(driver) else "v(vdd)"
    deck = (f"driver levels {state} at {corner.name}\n" + body
            + f"Rsource p1 0 50\nRload p2 0 50\n"
            + switch.nodesets(sizes, corner.vdd, state)
            + ".control\nop\n"
            + f'echo "levels $&v(ctl) $&v(ctlb) $&{rail} $&v(c) $&i(vsense)"\n.endc\n.end\n')
    output = kit.run_deck(deck, os.path.join(folder, f"levels_{corner.name}_{state}"), "levels")
    values = numbers(output, "levels", 5)
    return Levels(corner.name, state, values[0], values[1], values[2], values[3], values[4] * 1e6)


def numbers(output, tag, count):
    found = re.findall(rf"^{tag} (.+)$", output, re.M)
    if len(found) != 1:
        raise DriverError(f"expected one '{tag}' line, found {len(found)}")
    words = found[0].split()
    if len(words) != count or not all(largesignal.NUMBER.match(word) for word in words):
        raise DriverError(f"unreadable '{tag}' line: {found[0]}")
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise DriverError(f"'{tag}' line holds a value that is not finite: {found[0]}")
    return values


# STATIC CURRENT

@dataclass
class Quiescent:
    corner: str
    low_na: float               # input low, vdd plus vddl
    high_na: float
    worst_na: float


def quiescent(corner, driver, folder):
    """The driver alone, outputs unloaded, input low and high."""
    results = []
    for state in ("pass", "block"):
        deck = (f"driver static current {state} at {corner.name}\n" + kit.header(corner) + driver
                + "Xdrv in ctl ctlb vddl vdd 0 gintar_lshift\n"
                + f"Vin in 0 {STATES[state]}\nVvdd vdd 0 {{vdd}}\nVvddl vddl 0 {{vddl}}\n"
                + '.control\nop\necho "supply $&i(vvdd) $&i(vvddl)"\n.endc\n.end\n')
        output = kit.run_deck(deck, os.path.join(folder, f"quiescent_{corner.name}_{state}"), "quiescent")
        vdd_a, vddl_a = numbers(output, "supply", 2)
        results.append(-(vdd_a + vddl_a) * 1e9)
    return Quiescent(corner.name, results[0], results[1], max(results))


# ISOLATION AND LOSS

def small_signal(corner, driver, sizes, wells, folder):
    """Pass-state loss and block-state isolation with the driver's own levels."""
    figures = {}
    for state in ("pass", "block"):
        body = circuit(corner, driver, sizes, wells, STATES[state], header=False)
        body += switch.nodesets(sizes, corner.vdd, state)
        sweep = smallsignal.sparams(body, corner, state, os.path.join(folder, f"ac_{corner.name}_{state}"))
        figures.update({f"{state}_{name}": figure.db for name, figure in smallsignal.figures(sweep).items()})
    return figures


# STRESS

@dataclass
class Peaks:
    values: dict = field(default_factory=dict)      # "block M1 vgd" -> volts

    def add(self, name, value):
        if name not in self.values or value > self.values[name]:
            self.values[name] = value

    def largest(self, prefix=""):
        chosen = [(value, name) for name, value in self.values.items() if name.startswith(prefix)]
        if not chosen:
            raise DriverError(f"no peak under '{prefix}'")
        return max(chosen)


def terminal_peaks(waves, start, stop, terminals):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over a window; terminals maps name to (d, g, s) vectors."""
    peaks = {}
    for name, (drain, gate, source) in terminals.items():
        def node(vector):
            return np.zeros_like(waves.time) if vector == "0" else waves[vector]
        pairs = {"vgs": node(gate) - node(source), "vgd": node(gate) - node(drain), "vds": node(drain) - node(source)}
        for kind, difference in pairs.items():
            high = largesignal.window_peak(waves.time, difference, start, stop)
            low = largesignal.window_least(waves.time, difference, start, stop)
            peaks[f"{name} {kind}"] = max(high, -low)
    return peaks


def terminals(driver):
    found = {}
    for device in devices(driver):
        found[f"driver {device.label}"] = (probe(device.drain), probe(device.gate), probe(device.source))
    for index, drain in largesignal.DRAINS.items():
        found[f"switch M{index}"] = (f"v({drain})", f"v(g{index})", f"v(s{index})")
    return found


def all_probes(driver):
    names = {probe(node) for node in driver_nodes(driver) if probe(node) != "0"}
    for drain, gate, source in terminals(driver).values():
        names.update(vector for vector in (drain, gate, source) if vector != "0")
    names.update(("v(p1)", "v(p2)", "v(in)", "v(c)", "v(pw1)", "v(pw2)", "v(pw3)"))
    return tuple(sorted(names))


def stress_state(corner, driver, sizes, wells, state, folder):
    """Peaks at 12 dBm once the line has settled, with the carrier at 5.8 GHz."""
    body = circuit(corner, driver, sizes, wells, STATES[state]) + switch.nodesets(sizes, corner.vdd, state)
    bench = largesignal.Bench(f"driver and switch, {state}, {corner.name}", body, probes=all_probes(driver),
                              supply="")
    run_folder = os.path.join(folder, f"stress_{corner.name}_{state}")
    run = largesignal.settled_run(bench, run_folder, "stress",
                                  STRESS_HZ, POWER_DBM, largesignal.STRESS_WINDOW_NS,
                                  largesignal.RESTART_WINDOWS, largesignal.MAX_WINDOWS,
                                  restarts=largesignal.RESTARTS)
    peaks = terminal_peaks(run.waves, run.start, run.stop, terminals(driver))
    threshold_v = largesignal.threshold(sizes, corner, run_folder) if state == "pass" else None
    switch_figures = largesignal.device_stress(run.waves, run.start, run.stop, state, threshold_v, corner.name,
                                               POWER_DBM)
    return peaks, switch_figures


# EDGES

@dataclass
class EdgeResult:
    direction: str
    t90_ns: float
    initial_mv: float
    final_mv: float
    steps_v: dict
    vds_on_v: dict              # switch device -> peak |Vds| while conducting
    peaks: dict


def edge_deck(corner, driver, sizes, wells, start_state, end_state, frequency, stop, data, power=POWER_DBM):
    low, high = STATES[start_state], STATES[end_state]
    if low == high:
        source = low
    else:
        rise = EDGE_S + 0.1e-9
        level = {"0": "0", "{vddl}": f"{vddl_of(corner):g}"}
        source = f"pwl(0 {level[low]} {EDGE_S:.6g} {level[low]} {rise:.6g} {level[high]})"
    body = circuit(corner, driver, sizes, wells, source) + switch.nodesets(sizes, corner.vdd, start_state)
    probes = list(all_probes(driver))
    currents = [f"@n.xm{index}.nsg13_hv_nmos[ids]" for index in largesignal.DRAINS]
    step = 1.0 / (frequency * largesignal.POINTS_PER_PERIOD)
    largest_step = 1.0 / (frequency * largesignal.STEP_LADDER[0])
    lines = [f"driver edge {start_state} to {end_state} at {corner.name}", body.rstrip(),
             f"Vcarrier carrier 0 dc 0 sin(0 {largesignal.available_amplitude(power):.9g} {frequency:.9g})",
             f"Rsource carrier p1 {largesignal.PORT_OHM:g}", f"Rload p2 0 {largesignal.PORT_OHM:g}",
             ".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
             f"save all {' '.join(currents)}",
             f"tran {step:.9g} {stop:.9g} 0 {largest_step:.9g}", "linearize"]
    lines += [f"let id{index} = {current}" for index, current in zip(largesignal.DRAINS, currents)]
    lines += [f"let vds{index} = v({drain}) - v(s{index})" for index, drain in largesignal.DRAINS.items()]
    extra = [f"{kind}{index}" for kind in ("id", "vds") for index in largesignal.DRAINS]
    lines += [f"wrdata {data} {' '.join(probes)} {' '.join(extra)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes + extra


def edge_run(corner, driver, sizes, wells, start_state, end_state, folder, frequency, stop, power=POWER_DBM):
    run_folder = os.path.join(folder, f"edge_{corner.name}_{start_state}_{end_state}_{power:+g}dBm")
    text, names = edge_deck(corner, driver, sizes, wells, start_state, end_state, frequency, stop, "edge.txt",
                            power)
    kit.run_deck(text, run_folder, "edge")
    return largesignal.read_waves(os.path.join(run_folder, "edge.txt"), names, stop)


def steady_envelopes(corner, driver, sizes, wells, folder, power=POWER_DBM):
    finals = {}
    for state in ("pass", "block"):
        waves = edge_run(corner, driver, sizes, wells, state, state, folder, EDGE_HZ, STEADY_RUN_S, power)
        finals[state] = switching_figures.steady_envelope(waves, EDGE_HZ)
    return finals


def edge_result(corner, waves, end_state, finals, driver):
    """The switching bench's own measurements on one edge run of the study."""
    name = f"to_{end_state}"
    start_state = "block" if end_state == "pass" else "pass"
    try:
        logic = switching_figures.logic_edge(waves, vddl_of(corner) / 2, end_state == "block", EDGE_S, name)
        before = switching_figures.reference_start(waves, logic, EDGE_HZ, name)
        t90 = switching_figures.switch_time(waves, EDGE_HZ, logic, before, finals[end_state], name)
        steps = {port: switching_figures.port_steps(waves, EDGE_HZ, logic, before, f"v({port})")
                 for port in ("p1", "p2")}
        conducting = {f"M{index}": switching_figures.conducting_vds([waves], index) for index in largesignal.DRAINS}
    except switching_figures.BenchError as problem:
        raise DriverError(str(problem)) from None
    initial = largesignal.fundamental(waves.time, waves["v(p2)"], EDGE_HZ, before, logic)
    peaks = terminal_peaks(waves, waves.time[0], waves.time[-1], terminals(driver))
    return EdgeResult(f"{start_state}_to_{end_state}", t90 * 1e9, initial * 1e3, finals[end_state] * 1e3, steps,
                      conducting, peaks)


def edges(corner, driver, sizes, wells, folder):
    """Both edges at 12 dBm with a 5.5 GHz carrier, final envelopes from steady runs."""
    finals = steady_envelopes(corner, driver, sizes, wells, folder)
    results = {}
    for start_state, end_state in (("block", "pass"), ("pass", "block")):
        waves = edge_run(corner, driver, sizes, wells, start_state, end_state, folder, EDGE_HZ,
                         EDGE_S + EDGE_RUN_S)
        result = edge_result(corner, waves, end_state, finals, driver)
        results[result.direction] = result
    return results


# POWER-UP

@dataclass
class Powerup:
    corner: str
    rail_peak_v: float
    ctl_peak_v: float
    rail_over_ns: float
    ctl_over_ns: float
    rail_final_v: float
    ctl_final_v: float
    rail_rest_v: float          # operating point at the top of the ramp
    ctl_rest_v: float


def powerup(corner, driver, sizes, wells, folder, level=POWERUP_LEVEL_V):
    """vdd ramped to 3.63 V in 1 us in the block state, from all nodes at 0 V, read by the powerup
    bench's own code."""
    rail = "v(xdrv.vr)" if "vr" in driver_nodes(driver) else "v(vdd)"
    body = circuit(corner, driver, sizes, wells, "{vddl}", f"pwl(0 0 {POWERUP_RAMP_S:g} {POWERUP_VDD:g})")
    deck = (f"driver power-up at {corner.name}\n" + body + "Rsource p1 0 50\nRload p2 0 50\n"
            + ".options method=gear\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + f'echo "powerup_raw level_v {level:g}"\necho "powerup_raw ramp_s {POWERUP_RAMP_S:g}"\n'
            + f"tran 2n {POWERUP_RUN_S:g} uic\nlinearize\nlet rail = {rail}\nwrdata powerup.txt v(vdd) v(rail) v(ctl)\n"
            + f"alter @vvdd[pwl] = [ 0 {POWERUP_VDD:g} 1 {POWERUP_VDD:g} ]\nop\n"
            + f'echo "powerup_raw rest_v $&{rail} $&v(ctl)"\n.endc\n.end\n')
    run_folder = os.path.join(folder, f"powerup_{corner.name}")
    output = kit.run_deck(deck, run_folder, "powerup")
    try:
        raw = rawlog.read_raw(output, "powerup_raw", powerup_figures.FIELDS)
        found = powerup_figures.measured(raw, run_folder)
    except rawlog.BenchError as problem:
        raise DriverError(str(problem)) from None
    return Powerup(corner.name, *(found[name] for name in (
        "rail_peak_v", "ctl_peak_v", "rail_over_ns", "ctl_over_ns", "rail_final_v", "ctl_final_v", "rail_rest_v",
        "ctl_rest_v")))


# PULL-DOWN MARGIN

@dataclass
class Trip:
    corner: str
    vddl: float
    rising_v: float             # input level where ctl crosses half its high level, input rising
    falling_v: float


def trip_points(corner, driver, folder, step=0.002):
    vddl = vddl_of(corner)
    deck = (f"level shifter trip points at {corner.name}\n" + kit.header(corner) + driver
            + "Xdrv in ctl ctlb vddl vdd 0 gintar_lshift\nVin in 0 0\nVvdd vdd 0 {vdd}\nVvddl vddl 0 {vddl}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"dc vin 0 {vddl:g} {step:g}\nwrdata up.txt v(ctl)\n"
            + f"dc vin {vddl:g} 0 {-step:g}\nwrdata down.txt v(ctl)\n.endc\n.end\n")
    run_folder = os.path.join(folder, f"trip_{corner.name}")
    kit.run_deck(deck, run_folder, "trip")
    found = []
    for name, rising in (("up", True), ("down", False)):
        sweep = read_sweep(os.path.join(run_folder, f"{name}.txt"))
        inputs, ctl = sweep[:, 0], sweep[:, 1]
        if not rising:
            inputs, ctl = inputs[::-1], ctl[::-1]
        half = 0.5 * ctl.max()
        above = np.nonzero(ctl > half)[0]
        if len(above) == 0 or ctl[0] > half or ctl[-1] < half:
            raise DriverError(f"ctl does not follow the input at {corner.name} ({name} sweep)")
        index = above[0]
        found.append(float(np.interp(half, ctl[index - 1:index + 1], inputs[index - 1:index + 1])))
    return Trip(corner.name, vddl, found[0], found[1])


def read_sweep(path):
    with open(path, encoding="utf-8") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3 or [word.lower() for word in rows[0]] != ["v-sweep", "v(ctl)"]:
        raise DriverError(f"{path}: header {rows[0] if rows else 'missing'}")
    return np.array([[float(word) for word in row] for row in rows[1:]])


# SECOND RUNS

def node_voltages(corner, driver, state, folder):
    """Every node of the driver alone at its operating point, with the supply current it draws."""
    nodes = sorted(driver_nodes(driver) | {device.bulk for device in devices(driver)})
    vectors = {node: probe(node) for node in nodes if probe(node) != "0"}
    # echo keeps six digits, too few for the volts across an on device, so wrdata writes them
    deck = (f"driver nodes {state} at {corner.name}\n" + kit.header(corner) + driver
            + "Xdrv in ctl ctlb vddl vdd 0 gintar_lshift\n"
            + f"Vin in 0 {STATES[state]}\nVvdd vdd 0 {{vdd}}\nVvddl vddl 0 {{vddl}}\n"
            + ".control\noption numdgt=15\nset wr_singlescale\nset wr_vecnames\nop\n"
            + f"wrdata nodes.txt {' '.join(vectors.values())}\n"
            + 'echo "supply $&i(vvdd) $&i(vvddl)"\n.endc\n.end\n')
    run_folder = os.path.join(folder, f"nodes_{corner.name}_{state}")
    output = kit.run_deck(deck, run_folder, "nodes")
    with open(os.path.join(run_folder, "nodes.txt"), encoding="utf-8") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2 or len(rows[1]) != len(vectors) + 1:
        raise DriverError(f"{run_folder}/nodes.txt: expected a header and one row of {len(vectors)} nodes")
    values = dict(zip(vectors, (float(word) for word in rows[1][1:])))
    values["vss"] = 0.0
    vdd_a, vddl_a = numbers(output, "supply", 2)
    return values, -(vdd_a + vddl_a)


def device_currents(corner, driver, voltages, folder):
    """Each device alone with its four terminals forced to the operating point; the current
    each one draws from the supply nets vdd and vddl."""
    lines = [f"driver devices one by one at {corner.name}", kit.header(corner).rstrip("\n")]
    found = devices(driver)
    for index, device in enumerate(found):
        terminals = (device.drain, device.gate, device.source, device.bulk)
        nets = [f"n{index}_{pin}" for pin in "dgsb"]
        lines.append(f"X{index} {' '.join(nets)} sg13_{device.kind} w={device.width_um:g}u "
                     f"l={device.length_um:g}u ng={driver_fingers(driver, device.label)}")
        lines += [f"V{index}{pin} {net} 0 {voltages[node]:.15g}" for pin, net, node in zip("dgsb", nets, terminals)]
    echo = " ".join(f"$&i(v{index}{pin})" for index in range(len(found)) for pin in "dgsb")
    lines += [".control", "op", f'echo "currents {echo}"', ".endc", ".end"]
    output = kit.run_deck("\n".join(lines) + "\n", os.path.join(folder, f"devices_{corner.name}"), "devices")
    currents = numbers(output, "currents", 4 * len(found))
    drawn = {}
    for index, device in enumerate(found):
        terminals = (device.drain, device.gate, device.source, device.bulk)
        share = sum(-currents[4 * index + pin] for pin, node in enumerate(terminals) if node in ("vdd", "vddl"))
        if share:
            drawn[device.label] = share
    return drawn


def driver_fingers(driver, label):
    match = re.search(rf"^X{label} .* ng=(\d+)$", driver, re.M)
    if not match:
        raise DriverError(f"no device {label} in the driver's netlist")
    return int(match.group(1))


@dataclass
class Leakage:
    corner: str
    state: str
    supply_na: float            # the driver's operating point
    summed_na: float            # the devices one by one
    largest: list               # (label, nA) of the largest shares


def leakage_check(corner, driver, state, folder):
    voltages, supply = node_voltages(corner, driver, state, folder)
    drawn = device_currents(corner, driver, voltages, folder)
    ordered = sorted(drawn.items(), key=lambda item: -abs(item[1]))
    return Leakage(corner.name, state, supply * 1e9, sum(drawn.values()) * 1e9,
                   [(label, value * 1e9) for label, value in ordered[:4]])


@dataclass
class HandEdge:
    corner: str
    end_state: str
    high_v: float               # ctl in the block state
    gate_v: float               # gate level at 90 % of the envelope's change, from AC runs
    resistance_ohm: float
    capacitance_f: float
    hand_ns: float
    simulated_ns: float         # envelope's 90 % point less ctl's half-way point


def transmission(corner, sizes, wells, ctl, folder, name, ctlb=0.0):
    """|S21| at 5.5 GHz with the gates and the line bias held."""
    state = "block" if ctlb == 0 else "pass"
    body = switch.netlist(sizes, wells) + f"Vctl ctl 0 {ctl:.6g}\nVctlb ctlb 0 {ctlb:.6g}\nVvdd vdd 0 {{vdd}}\n"
    body += switch.nodesets(sizes, corner.vdd, state)
    deck = (f"switch transmission with ctl at {ctl:.4g} V\n" + kit.header(corner) + body
            + "Vport1 src1 0 dc 0 ac 1\nRport1 src1 p1 50\nRport2 p2 0 50\n"
            + f'.control\nac lin 1 {EDGE_HZ:g} {EDGE_HZ:g}\nlet s21 = mag(2*v(p2))\necho "s21 $&s21"\n.endc\n.end\n')
    output = kit.run_deck(deck, os.path.join(folder, name), "s21")
    return numbers(output, "s21", 1)[0]


def gate_capacitance(corner, sizes, gate_v, folder):
    """cgg of one shunt device at a gate level, drain and source at 0 V."""
    fingers = int(sizes["device_fingers"])
    deck = (f"gate capacitance at {gate_v:.4g} V\n" + kit.header(corner)
            + switch.device_line(1, "d1", sizes, fingers) + "\n"
            + f"Vd d1 0 0\nVg g1 0 {gate_v:.6g}\nVs s1 0 0\nVb pw1 0 0\n"
            + '.control\nop\nlet cgg = @n.xm1.nsg13_hv_nmos[cgg]\necho "cgg $&cgg"\n.endc\n.end\n')
    output = kit.run_deck(deck, os.path.join(folder, f"cgg_{gate_v:.4f}"), "cgg")
    return abs(numbers(output, "cgg", 1)[0])


def output_resistance(corner, driver, high_v, label, folder, drop_v=0.05):
    """On-resistance of one of ctl's output devices, fully on, across a small drop."""
    device = next((device for device in devices(driver) if device.label == label), None)
    if device is None:
        raise DriverError(f"no device {label} in the driver's netlist")
    if device.kind.endswith("pmos"):
        gate, source, drain = 0.0, high_v, high_v - drop_v
    else:
        gate, source, drain = high_v, 0.0, drop_v
    deck = (f"on-resistance of {label}\n" + kit.header(corner)
            + f"X1 d g s s sg13_{device.kind} w={device.width_um:g}u l={device.length_um:g}u "
            + f"ng={driver_fingers(driver, label)}\n"
            + f"Vs s 0 {source:.6g}\nVd d 0 {drain:.6g}\nVg g 0 {gate:.6g}\n"
            + '.control\nop\necho "current $&i(vd)"\n.endc\n.end\n')
    output = kit.run_deck(deck, os.path.join(folder, f"output_{label}"), "output")
    return drop_v / abs(numbers(output, "current", 1)[0])


def hand_edge(corner, driver, sizes, wells, folder, end_state="pass", steps=14, charge_points=8, power=HAND_DBM):
    """A switching time from the gate feed's time constant.

    Each gate moves between 0 V and ctl's high level through its feed and a
    third share of ctl's output device, into the bypass and the gate's mean
    capacitance over the swing, until it crosses the level at which the
    envelope has made 90 % of its change. That level comes from AC runs of the
    switch with the gates held and the line at 0 V, where it sits while the
    gates move to pass; to block the line still holds its bias and must be
    discharged by the devices themselves, which no time constant of the gate
    feed covers. The simulated time runs from the moment ctl has made 10 % of
    its change, so the logic's own delay is not counted, and the carrier is
    small, because at 12 dBm the drain's own swing moves the level.
    """
    if end_state not in ("pass", "block"):
        raise DriverError(f"unknown state '{end_state}'")
    folder = os.path.join(folder, f"hand_{end_state}")
    block_levels = levels(corner, driver, sizes, wells, "block", folder)
    pass_levels = levels(corner, driver, sizes, wells, "pass", folder)
    high = block_levels.ctl
    passing = transmission(corner, sizes, wells, 0.0, folder, "s21_pass", pass_levels.ctlb)
    blocked = transmission(corner, sizes, wells, high, folder, "s21_block")
    target = 0.9 * passing if end_state == "pass" else passing - 0.9 * (passing - blocked)
    low, top = 0.0, high
    for step in range(steps):
        middle = 0.5 * (low + top)
        if transmission(corner, sizes, wells, middle, folder, f"s21_{step}") > target:
            low = middle
        else:
            top = middle
    gate_v = 0.5 * (low + top)

    width, length = switch.rhigh_size(sizes["gate_feed_kohm"])
    feed = switch.RHIGH_SHEET * length / (width - switch.RHIGH_NARROWING) + 2 * switch.RHIGH_HEAD / width
    output = "Mpc2" if end_state == "block" else "Mnc2"
    resistance = feed + 3 * output_resistance(corner, driver, high, output, folder)
    side = switch.cmim_side(sizes["gate_bypass_pf"])
    bypass = switch.CMIM_AREA * side * side + switch.CMIM_EDGE * 4 * side
    low_v, high_v = (0.0, gate_v) if end_state == "block" else (gate_v, high)
    swing = np.linspace(low_v, high_v, charge_points + 1)
    gate = np.trapezoid([gate_capacitance(corner, sizes, level, folder) for level in swing], swing) / (high_v - low_v)
    capacitance = bypass + gate
    ratio = high / (high - gate_v) if end_state == "block" else high / gate_v
    hand = resistance * capacitance * math.log(ratio)

    start_state = "pass" if end_state == "block" else "block"
    finals = steady_envelopes(corner, driver, sizes, wells, folder, power)
    waves = edge_run(corner, driver, sizes, wells, start_state, end_state, folder, EDGE_HZ, EDGE_S + EDGE_RUN_S,
                     power)
    edge = edge_result(corner, waves, end_state, finals, driver)
    rising = end_state == "block"
    logic = largesignal.crossing(waves.time, waves["v(in)"], vddl_of(corner) / 2, 0.0, rising=rising)
    level = 0.1 * high if rising else 0.9 * high
    started = largesignal.crossing(waves.time, waves["v(ctl)"], level, logic, rising=rising)
    return HandEdge(corner.name, end_state, high, gate_v, resistance, capacitance, hand * 1e9,
                    edge.t90_ns - (started - logic) * 1e9)


# STUDY

@dataclass
class CornerResult:
    corner: str
    levels: dict
    quiescent: Quiescent
    small: dict
    stress: dict                # state -> (peaks, largesignal.Stress of the switch)
    edges: dict
    powerup: Powerup
    trip: Trip
    seconds: float
    failures: dict = field(default_factory=dict)


def attempt(failures, name, function, *arguments):
    """One measurement; a failure is kept with its reason and never read as a figure."""
    try:
        return function(*arguments)
    except (DriverError, largesignal.LargeSignalError, kit.SimError, smallsignal.SmallSignalError) as problem:
        failures[name] = str(problem).splitlines()[0][:300]
        return None


def one_corner(corner, driver, sizes, wells, folder, with_edges=True, with_stress=True):
    begun = time.monotonic()
    folder = os.path.join(folder, corner.name)
    failures = {}
    result_levels = {state: attempt(failures, f"levels {state}", levels, corner, driver, sizes, wells, state, folder)
                     for state in ("pass", "block")}
    stress = {}
    if with_stress:
        for state in ("pass", "block"):
            found = attempt(failures, f"stress {state}", stress_state, corner, driver, sizes, wells, state, folder)
            if found is not None:
                stress[state] = found
    edge_results = (attempt(failures, "edges", edges, corner, driver, sizes, wells, folder) or {}) if with_edges else {}
    return CornerResult(corner.name, result_levels, attempt(failures, "quiescent", quiescent, corner, driver, folder),
                        attempt(failures, "small signal", small_signal, corner, driver, sizes, wells, folder) or {},
                        stress, edge_results,
                        attempt(failures, "power-up", powerup, corner, driver, sizes, wells, folder),
                        attempt(failures, "trip", trip_points, corner, driver, folder),
                        time.monotonic() - begun, failures)


def study_form(form, sizes, switch_sizes, corners, folder, wells, workers=WORKERS, **options):
    driver = write_netlist(form_sizes(sizes, form), os.path.join(folder, form))
    jobs = [(corner, driver, switch_sizes, wells, os.path.join(folder, form)) for corner in corners]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: one_corner(*job, **options), jobs))
    return driver, results


def shown(value, pattern="{:.3f}"):
    return "failed" if value is None or (isinstance(value, float) and math.isnan(value)) else pattern.format(value)


def all_peaks(result):
    peaks = {}
    for state, (state_peaks, _) in result.stress.items():
        peaks.update({f"{name} {state}": value for name, value in state_peaks.items()})
    for direction, edge in result.edges.items():
        peaks.update({f"{name} {direction}": value for name, value in edge.peaks.items()})
    return peaks


def peak_text(peaks, prefix):
    chosen = {name: value for name, value in peaks.items() if name.startswith(prefix)}
    if not chosen:
        return "failed"
    value, name = Peaks(chosen).largest(prefix)
    return f"{value:.3f} ({name[len(prefix) + 1:]})"


def report(form, driver, results):
    gates, plates_um2 = area(driver)
    print(f"## {form} form")
    print(f"Device gate area {gates:.1f} um2, capacitor plate area {plates_um2:.0f} um2.")
    print()
    print("| corner | ctl V | ctl_b V | rail V (block/pass) | ctl_b into switch uA | isolation dB | loss dB "
          "| driver nA (low/high) | trip up / down V |")
    print("|---|---|---|---|---|---|---|---|---|")
    for result in results:
        block, passing = result.levels["block"], result.levels["pass"]
        small, quiet, trip = result.small, result.quiescent, result.trip
        print(f"| {result.corner} | {shown(block and block.ctl)} | {shown(passing and passing.ctlb)} "
              f"| {shown(block and block.rail)} / {shown(passing and passing.rail)} "
              f"| {shown(passing and passing.switch_ctlb_ua)} | {shown(small.get('block_iso_db'), '{:.2f}')} "
              f"| {shown(small.get('pass_il_db'))} "
              f"| {shown(quiet and quiet.low_na, '{:.1f}')} / {shown(quiet and quiet.high_na, '{:.1f}')} "
              f"| {shown(trip and trip.rising_v)} / {shown(trip and trip.falling_v)} |")
    print()
    print("| corner | switch peak V | driver peak V | Vds while conducting V | conduction margin V | forward V "
          "| t_pass ns | t_block ns | port steps V (in/out) | rail peak V | ctl peak V | ctl above 3.2 V ns "
          "| rail / ctl at rest V |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        peaks = all_peaks(result)
        edges_found = result.edges
        vds_on = max((value for edge in edges_found.values() for value in edge.vds_on_v.values()), default=None)
        switch_pass = result.stress["pass"][1] if "pass" in result.stress else None
        steps = [max((edge.steps_v[port] for edge in edges_found.values()), key=abs) for port in ("p1", "p2")] \
            if edges_found else [None, None]
        power = result.powerup
        print(f"| {result.corner} | {peak_text(peaks, 'switch')} | {peak_text(peaks, 'driver')} | {shown(vds_on)} "
              f"| {shown(switch_pass and switch_pass.conduction_margin_v)} | {shown(switch_pass and switch_pass.forward_v)} "
              f"| {shown(edges_found.get('block_to_pass') and edges_found['block_to_pass'].t90_ns, '{:.2f}')} "
              f"| {shown(edges_found.get('pass_to_block') and edges_found['pass_to_block'].t90_ns, '{:.2f}')} "
              f"| {shown(steps[0])} / {shown(steps[1])} "
              f"| {shown(power and power.rail_peak_v)} | {shown(power and power.ctl_peak_v)} "
              f"| {shown(power and power.ctl_over_ns, '{:.0f}')} "
              f"| {shown(power and power.rail_rest_v)} / {shown(power and power.ctl_rest_v)} |")
    print()
    for result in results:
        for name, reason in result.failures.items():
            print(f"- {result.corner}, {name}: {reason}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.driver")
    parser.add_argument("--forms", nargs="+", default=["diode", "rail", "drop", "split"])
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--folder", default=RUNS)
    parser.add_argument("--no-edges", action="store_true")
    parser.add_argument("--no-stress", action="store_true")
    options = parser.parse_args(argv)
    sizes = size_file.read(options.sizes)
    switch_sizes = size_file.read(SWITCH_SIZES)
    corners = kit.load_corners()
    chosen = [corners[name] for name in (options.corners or corners)]
    lowest_vdd = min(corner.vdd for corner in corners.values())
    _, wells = junctions.switch_wells(switch_sizes, lowest_vdd, os.path.join(options.folder, "wells"))
    for form in options.forms:
        begun = time.monotonic()
        driver, results = study_form(form, sizes, switch_sizes, chosen, options.folder, wells,
                                     with_edges=not options.no_edges, with_stress=not options.no_stress)
        report(form, driver, results)
        print(f"({time.monotonic() - begun:.0f} s)\n", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
