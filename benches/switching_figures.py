"""Switching times, port steps and conducting drain voltages of the switch from the switching runs."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from rawlog import BenchError, run_in_folder  # noqa: E402
from sizing.largesignal import (POINTS_PER_PERIOD, LargeSignalError, change_time, crossing,  # noqa: E402
                                envelope, fundamental, read_waves, sliding_mean, window_mean)

FIELDS = {"carrier_hz": 1, "vddl": 1, "edge_s": 1}
COLUMNS = ("v(in)", "v(p1)", "v(p2)", "id1", "id2", "id3", "vds1", "vds2", "vds3")
FILES = {"pass": "switching_pass.txt", "block": "switching_block.txt",
         "to_pass": "switching_to_pass.txt", "to_block": "switching_to_block.txt"}
DEVICES = (1, 2, 3)
PORTS = {"step_in_v": "v(p1)", "step_out_v": "v(p2)"}
REFERENCE_S = 4e-9          # before the logic edge, for the initial envelope and port levels
EDGE_SLACK_S = 1e-9         # from the nominal edge to the v(in) crossing
CHANGE = 0.9
CONDUCTING = 0.01           # of the device's largest |drain current|
SAME_ENVELOPE = 0.01        # relative, below it the edge moved no RF
ENVELOPE_FLOOR_V = 1e-6
STEP_SLACK = 1e-3           # wrdata prints time to nine digits


# RUN FILES

# The envelope interpolates every period onto 40 points, while the final
# envelope integrates the samples as written. A coarser run reads the envelope
# low against its final value and the pass time long (2.3 % at 20 points a
# period), so it is refused.
def sampled(waves, frequency, name):
    longest = float(np.max(np.diff(waves.time)))
    if longest > (1 + STEP_SLACK) / (POINTS_PER_PERIOD * frequency):
        raise BenchError(f"{FILES[name]}: a time step of {longest:.6g} s, longer than one "
                         f"{POINTS_PER_PERIOD}th of the carrier period")
    return waves


# INPUT EDGE

def held(waves, level, high, name):
    outside = waves["v(in)"] <= level if high else waves["v(in)"] >= level
    if np.any(outside):
        side = "above" if high else "below"
        raise BenchError(f"{FILES[name]}: v(in) does not stay {side} {level:.6g} V")


def logic_edge(waves, level, rising, nominal, name):
    """Time at which v(in) crosses level, once and in the given sense."""
    above = waves["v(in)"] > level
    turns = int(np.count_nonzero(above[1:] != above[:-1]))
    sense = "rise" if rising else "fall"
    if turns != 1 or above[0] == rising:
        raise BenchError(f"{FILES[name]}: v(in) does not {sense} through {level:.6g} V exactly once")
    edge = crossing(waves.time, waves["v(in)"], level, waves.time[0], rising)
    if abs(edge - nominal) > EDGE_SLACK_S:
        raise BenchError(f"{FILES[name]}: v(in) crosses {level:.6g} V at {edge:.6g} s, "
                         f"more than {EDGE_SLACK_S:g} s from the edge at {nominal:.6g} s")
    return edge


def reference_start(waves, edge, frequency, name):
    """Start of the window before the edge; the run's first period is left out."""
    start = edge - REFERENCE_S
    if start < waves.time[0] + 1 / frequency:
        raise BenchError(f"{FILES[name]}: the logic edge at {edge:.6g} s leaves less than "
                         f"{REFERENCE_S:g} s after the first carrier period")
    if waves.time[-1] < edge + 2 / frequency:
        raise BenchError(f"{FILES[name]}: the run ends at {waves.time[-1]:.6g} s, "
                         f"less than two carrier periods after the logic edge at {edge:.6g} s")
    return start


# ENVELOPE

def steady_envelope(waves, frequency):
    stop = waves.time[-1]
    start = waves.time[0] + (stop - waves.time[0]) / 2
    return fundamental(waves.time, waves["v(p2)"], frequency, start, stop)


def moved(initial, final, name):
    if abs(final - initial) <= max(SAME_ENVELOPE * max(initial, final), ENVELOPE_FLOOR_V):
        raise BenchError(f"{FILES[name]}: no RF edge, the envelope is {initial * 1e3:.6g} mV before the "
                         f"logic edge and {final * 1e3:.6g} mV in the steady run")
    rising = name == "to_pass"
    if (final > initial) != rising:
        sense = "rise" if rising else "fall"
        raise BenchError(f"{FILES[name]}: the envelope does not {sense}, {initial * 1e3:.6g} mV before the "
                         f"logic edge and {final * 1e3:.6g} mV in the steady run")


def switch_time(waves, frequency, edge, start, final, name):
    """Seconds from the logic edge to the 90 % point of the envelope."""
    initial = fundamental(waves.time, waves["v(p2)"], frequency, start, edge)
    moved(initial, final, name)
    centres, amplitude = envelope(waves.time, waves["v(p2)"], frequency)
    try:
        if name == "to_pass":
            return crossing(centres, amplitude, CHANGE * final, edge, rising=True) - edge
        return change_time(centres, amplitude, initial, final, edge, CHANGE)
    except LargeSignalError:
        raise BenchError(f"{FILES[name]}: the envelope never reaches its {CHANGE:.0%} level "
                         f"within the run") from None


# PORT STEPS AND DEVICES

def port_steps(waves, frequency, edge, start, column):
    """Signed deviation of largest magnitude of the one-period mean after the edge."""
    centres, mean = sliding_mean(waves.time, waves[column], frequency)
    reference = window_mean(waves.time, waves[column], start, edge)
    deviation = mean[centres >= edge] - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def conducting_vds(runs, device):
    current = np.abs(np.concatenate([waves[f"id{device}"] for waves in runs]))
    voltage = np.abs(np.concatenate([waves[f"vds{device}"] for waves in runs]))
    largest = float(np.max(current))
    if largest == 0:
        raise BenchError(f"M{device} carries no drain current in either edge run")
    return float(np.max(voltage[current > CONDUCTING * largest]))


# FIGURES

def checked_log(raw):
    (frequency,), (vddl,), (nominal,) = raw["carrier_hz"], raw["vddl"], raw["edge_s"]
    for name, value in (("carrier_hz", frequency), ("vddl", vddl), ("edge_s", nominal)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is {value}")
    return frequency, vddl, nominal


def measured(raw, folder):
    frequency, vddl, nominal = checked_log(raw)
    level = vddl / 2
    waves = {name: sampled(read_waves(os.path.join(folder, file), COLUMNS), frequency, name)
             for name, file in FILES.items()}
    held(waves["pass"], level, False, "pass")
    held(waves["block"], level, True, "block")
    finals = {"to_pass": steady_envelope(waves["pass"], frequency),
              "to_block": steady_envelope(waves["block"], frequency)}

    times = {}
    steps = {figure: [] for figure in PORTS}
    for name in ("to_pass", "to_block"):
        edge = logic_edge(waves[name], level, name == "to_block", nominal, name)
        start = reference_start(waves[name], edge, frequency, name)
        times[name] = switch_time(waves[name], frequency, edge, start, finals[name], name)
        for figure, column in PORTS.items():
            steps[figure].append(port_steps(waves[name], frequency, edge, start, column))

    values = {"t_pass_ns": times["to_pass"] * 1e9, "t_block_ns": times["to_block"] * 1e9}
    for figure, found in steps.items():
        values[figure] = max(found, key=abs)
    edges = (waves["to_pass"], waves["to_block"])
    for device in DEVICES:
        values[f"vds_on_m{device}_v"] = conducting_vds(edges, device)
    values["env_pass_mv"] = finals["to_pass"] * 1e3
    values["env_block_mv"] = finals["to_block"] * 1e3
    return {name: value + 0.0 for name, value in values.items()}


if __name__ == "__main__":
    sys.exit(run_in_folder(sys.argv, "switching_figures", "switching_raw", FIELDS, measured, (LargeSignalError,)))
