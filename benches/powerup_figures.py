"""Peak, time above the level and final value of the driver's rail and ctl as vdd ramps up."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from rawlog import BenchError, run_in_folder  # noqa: E402
from sizing.largesignal import LargeSignalError, read_waves, window_mean  # noqa: E402

FIELDS = {"level_v": 1, "ramp_s": 1, "rest_v": 2}
FILE = "powerup.txt"
COLUMNS = ("v(vdd)", "v(rail)", "v(ctl)")
NODES = ("rail", "ctl")
FINAL_SHARE = 0.05          # of the run, at its end


def time_above(times, values, level):
    """Total time above level, each crossing interpolated within its step."""
    first, second = values[:-1], values[1:]
    steps = np.diff(times)
    upper = np.maximum(first, second)
    lower = np.minimum(first, second)
    share = np.where(lower > level, 1.0, 0.0)
    crossed = (upper > level) & (lower <= level)
    share[crossed] = (upper[crossed] - level) / (upper[crossed] - lower[crossed])
    return float(np.sum(share * steps))


def measured(raw, folder):
    (level,), (ramp,), rest = raw["level_v"], raw["ramp_s"], raw["rest_v"]
    for name, value in (("level_v", level), ("ramp_s", ramp)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is {value}")
    if not all(math.isfinite(value) for value in rest):
        raise BenchError(f"rest_v is {rest}")
    waves = read_waves(os.path.join(folder, FILE), COLUMNS, stop=ramp)
    times = waves.time
    final_start = times[-1] - FINAL_SHARE * (times[-1] - times[0])

    values = {}
    for node in NODES:
        values[f"{node}_peak_v"] = float(np.max(waves[f"v({node})"]))
    for node in NODES:
        values[f"{node}_over_ns"] = time_above(times, waves[f"v({node})"], level) * 1e9
    for node in NODES:
        values[f"{node}_final_v"] = window_mean(times, waves[f"v({node})"], final_start, times[-1])
    # The rail settles on its bleeder long after the run, so the operating point at the top of the ramp is
    # where it comes to rest
    for node, value in zip(NODES, rest):
        values[f"{node}_rest_v"] = value
    return {name: value + 0.0 for name, value in values.items()}


if __name__ == "__main__":
    sys.exit(run_in_folder(sys.argv, "powerup_figures", "powerup_raw", FIELDS, measured, (LargeSignalError,)))
