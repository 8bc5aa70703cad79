"""The ideal switch networks as plain ngspice decks, simulated in AC and read back."""
import math
import os
import re

import numpy as np

from sizing import kit
from sizing.network import STATES, Z0, Hybrid, Ladder

QUANTITIES = ("s21_db", "s11_db")
FREQUENCY_TOLERANCE = 1e3       # Hz
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class SpiceOutputError(Exception):
    pass


def tag(label, state):
    return re.sub(r"[^a-z0-9_]", "p", f"{label}_{state}".lower())


def vector(quantity, label, state):
    return f"{quantity.replace('_', '')}_{tag(label, state)}"


def value(number):
    return f"{number:.12g}"


# NETLIST
def device_lines(name, node, device, state):
    if state == "block":
        return [f"r{name} {node} 0 {value(device.ron)}"]
    lines = [f"c{name} {node} 0 {value(device.coff)}"]
    if math.isfinite(device.roff):
        lines.insert(0, f"r{name} {node} 0 {value(device.roff)}")
    return lines


def inductor_lines(name, start, end, inductance, resistance):
    if resistance == 0.0:
        return [f"l{name} {start} {end} {value(inductance)}"]
    middle = f"{start}_{name}"
    return [f"r{name} {start} {middle} {value(resistance)}", f"l{name} {middle} {end} {value(inductance)}"]


def ladder_lines(net, prefix, state):
    nodes = [f"{prefix}_a"] + [f"{prefix}_{index}" for index in range(1, net.stages - 1)]
    nodes += [f"{prefix}_b"] if net.stages > 1 else []
    lines = []
    for index, node in enumerate(nodes, 1):
        lines += device_lines(f"{prefix}_m{index}", node, net.device, state)
    for index in range(net.stages - 1):
        lines += inductor_lines(f"{prefix}_l{index + 1}", nodes[index], nodes[index + 1],
                                net.inductance, net.resistance)
    return lines, nodes[0], nodes[-1]


def hybrid_lines(net, prefix, state):
    start, tap, end = f"{prefix}_a", f"{prefix}_t", f"{prefix}_b"
    lines = device_lines(f"{prefix}_m1", start, net.device, state)
    lines += device_lines(f"{prefix}_m2", tap, net.device, state)
    lines += device_lines(f"{prefix}_m3", end, net.device, state)
    # Both halves run from their dotted node toward end b, so the mutual aids.
    lines += inductor_lines(f"{prefix}_la", start, tap, net.inductance, net.resistance)
    lines += inductor_lines(f"{prefix}_lb", tap, end, net.inductance, net.resistance)
    lines.append(f"k{prefix} l{prefix}_la l{prefix}_lb {value(net.coupling)}")
    return lines, start, end


def circuit_lines(net, label, state):
    """One network with a 2 V source behind Z0 and a Z0 load, so that v(end) is S21."""
    prefix = tag(label, state)
    if isinstance(net, Ladder):
        body, start, end = ladder_lines(net, prefix, state)
    elif isinstance(net, Hybrid):
        body, start, end = hybrid_lines(net, prefix, state)
    else:
        raise TypeError(f"no deck for {type(net).__name__}")
    lines = [f"* {label}, {state}",
             f"v{prefix} {prefix}_s 0 dc 0 ac 2",
             f"r{prefix}_source {prefix}_s {start} {value(Z0)}",
             f"r{prefix}_load {end} 0 {value(Z0)}"]
    return lines + body, start, end


def sweep_points(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise ValueError("an AC sweep needs at least two frequencies")
    if not frequencies[-1] > frequencies[0]:
        raise ValueError("the frequency list is not ascending")
    uniform = np.linspace(frequencies[0], frequencies[-1], len(frequencies))
    if np.max(np.abs(frequencies - uniform)) > FREQUENCY_TOLERANCE:
        raise ValueError("the frequency list is not a uniform ascending grid")
    return len(frequencies), frequencies[0], frequencies[-1]


def deck(title, networks, frequencies, output):
    """Every network of a sweep in both states, as separate circuits of one deck."""
    count, start, stop = sweep_points(frequencies)
    lines = [title]
    lets = []
    columns = []
    for label, net in networks.items():
        for state in STATES:
            body, first, last = circuit_lines(net, label, state)
            lines += body
            s21 = vector("s21_db", label, state)
            s11 = vector("s11_db", label, state)
            lets += [f"let {s21} = db(v({last}))", f"let {s11} = db(v({first}) - 1)"]
            columns += [s21, s11]
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              f"ac lin {count} {value(start)} {value(stop)}"]
    lines += lets
    lines += [f"wrdata {output} {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


# OUTPUT
def parse(path, columns, frequencies):
    """wrdata columns as {column: [(frequency, value)]}; anything short or odd raises."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as problem:
        raise SpiceOutputError(f"{path}: {problem.strerror}") from problem
    if not lines:
        raise SpiceOutputError(f"{path}: empty")
    heading = [name.lower() for name in lines[0]]
    if not heading or heading[0] != "frequency":
        raise SpiceOutputError(f"{path}: first column is not frequency")
    missing = [column for column in columns if column not in heading]
    if missing:
        raise SpiceOutputError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(set(heading)) != len(heading):
        raise SpiceOutputError(f"{path}: a column name appears twice")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(heading):
            raise SpiceOutputError(f"{path}:{number}: {len(words)} fields, heading has {len(heading)}")
        for word in words:
            if not NUMBER.match(word):
                raise SpiceOutputError(f"{path}:{number}: '{word}' is not a number")
        row = [float(word) for word in words]
        if not all(math.isfinite(item) for item in row):
            raise SpiceOutputError(f"{path}:{number}: value out of range")
        rows.append(row)
    if len(rows) != len(frequencies):
        raise SpiceOutputError(f"{path}: {len(rows)} points, {len(frequencies)} asked")
    written = np.array([row[0] for row in rows])
    for frequency in frequencies:
        if np.min(np.abs(written - frequency)) > FREQUENCY_TOLERANCE:
            raise SpiceOutputError(f"{path}: no point at {frequency:.9g} Hz")

    result = {}
    for column in columns:
        index = heading.index(column)
        result[column] = [(row[0], row[index]) for row in rows]
    return result


def simulate(title, networks, frequencies, folder, name):
    """Runs one sweep's deck and returns {(label, state, quantity): [(frequency, dB)]}."""
    output = f"{name}.txt"
    path = os.path.join(folder, output)
    if os.path.exists(path):
        os.remove(path)
    text, columns = deck(title, networks, frequencies, output)
    kit.run_deck(text, folder, name)
    data = parse(path, columns, frequencies)
    points = {}
    for label in networks:
        for state in STATES:
            for quantity in QUANTITIES:
                points[(label, state, quantity)] = data[vector(quantity, label, state)]
    return points
