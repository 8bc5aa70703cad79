"""Resistance of every rbias variant and its distance from the value asked for."""
import sys

from rawlog import BenchError, run

# The row's cell first; each line holds the voltage across the variant, the
# current of its source (negative into the resistor) and the value asked for
VARIANTS = ("rbias_line", "rb", "rbias_gate", "rbias_well", "rbias_min", "rbias_max", "rbias_narrow")
ROW_CELL = "rbias_line"


def distance_pct(volts, source_amps, asked, name):
    amps = -source_amps
    if volts <= 0 or amps <= 0:
        raise BenchError(f"{name} drew no forward current ({volts} V, {amps} A)")
    if asked <= 0:
        raise BenchError(f"{name}: the value asked for is {asked} ohm")
    ohm = volts / amps
    return ohm, 100.0 * abs(ohm - asked) / asked


def figures(raw):
    values = {}
    for name in VARIANTS:
        ohm, error = distance_pct(*raw[name], name)
        if name == ROW_CELL:
            values["r_kohm"] = ohm / 1e3
            values["error_pct"] = error
        values[f"{name}_kohm"] = ohm / 1e3
        values[f"{name}_error_pct"] = error
    return values


if __name__ == "__main__":
    sys.exit(run(sys.argv, "rbias_figures", "rbias_raw", {name: 3 for name in VARIANTS}, figures))
