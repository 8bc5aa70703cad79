"""Worst insertion loss, isolation and return loss over the band, and the divider current, from the sparams log."""
import math
import sys

from rawlog import BenchError, run

BAND_HZ = (5.15e9, 5.85e9)
POINTS = 29
GRID_SLACK = 1e-6           # relative, ngspice echoes six digits
GAIN_SLACK = 1e-3           # a passive two-port never reflects or passes more than it receives

# Return loss below -200 dB is beyond what ngspice resolves, and an ideal
# matched stand-in reflects exactly nothing, so the figure is held there
# rather than printed as -inf.
FLOOR_DB = -200.0

SWEEPS = ("pass_s21", "pass_s11", "block_s21", "pass_s22")
FIELDS = {"divider": 1, "forward_hz": POINTS, "reverse_hz": POINTS}
FIELDS.update({name: POINTS for name in SWEEPS})


def grid():
    low, high = BAND_HZ
    step = (high - low) / (POINTS - 1)
    return [low + index * step for index in range(POINTS)]


def check_grid(frequencies, name):
    for found, wanted in zip(frequencies, grid()):
        if abs(found - wanted) > GRID_SLACK * wanted:
            raise BenchError(f"{name} holds {found:g} Hz where the {POINTS} point sweep over "
                             f"{BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz has {wanted:g} Hz")


def magnitudes(values, name):
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{name} holds {value}, which is no magnitude")
        if value > 1 + GAIN_SLACK:
            raise BenchError(f"{name} holds {value:g}, above 1, so the ports are not wired as a passive two-port")
    return values


def decibels(magnitude):
    if magnitude <= 0:
        return -math.inf
    return 20 * math.log10(magnitude)


def worst(frequencies, values, pick):
    """The greatest or least value with its frequency; a tie keeps the lower frequency."""
    if pick not in ("max", "min"):
        raise BenchError(f"unknown pick '{pick}'")
    chosen = 0
    for index in range(1, len(values)):
        if (pick == "max" and values[index] > values[chosen]) or (pick == "min" and values[index] < values[chosen]):
            chosen = index
    return values[chosen], frequencies[chosen]


def transmission_db(values, name):
    if min(values) == 0:
        raise BenchError(f"{name} is zero in the band, so nothing reached the output port")
    return [-decibels(value) for value in values]


def reflection_db(values):
    return [max(decibels(value), FLOOR_DB) for value in values]


def figures(raw):
    frequencies = raw["forward_hz"]
    check_grid(frequencies, "forward_hz")
    check_grid(raw["reverse_hz"], "reverse_hz")
    sweeps = {name: magnitudes(raw[name], name) for name in SWEEPS}

    (amps,) = raw["divider"]
    if not math.isfinite(amps):
        raise BenchError(f"divider current {amps}")

    picks = {
        "il": worst(frequencies, transmission_db(sweeps["pass_s21"], "pass_s21"), "max"),
        "iso": worst(frequencies, transmission_db(sweeps["block_s21"], "block_s21"), "min"),
        "s11": worst(frequencies, reflection_db(sweeps["pass_s11"]), "max"),
        "s22": worst(frequencies, reflection_db(sweeps["pass_s22"]), "max"),
    }
    values = {f"{name}_db": value for name, (value, _) in picks.items()}
    values["divider_ua"] = amps * 1e6
    values.update({f"{name}_ghz": hertz / 1e9 for name, (_, hertz) in picks.items()})
    # a lossless through would otherwise print as -0
    return {name: value + 0.0 for name, value in values.items()}


if __name__ == "__main__":
    sys.exit(run(sys.argv, "sparams_figures", "sparams_raw", FIELDS, figures))
