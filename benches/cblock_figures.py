"""Capacitance of every cblock variant at the bench's frequency and its distance from the plate's value."""
import math
import sys

from rawlog import BenchError, run

AREA_FF = 1.5      # fF/um2, CMIMA, SG13G2 Process Specification Rev. 1.2 section 2.12
EDGE_FF = 0.04     # fF/um, CMIMP

# The row's cell first; each line holds the real and imaginary current out of
# the bottom plate for 1 V on the top plate (the admittance Y), and the plate's
# width and length in um
VARIANTS = ("cblock_dc", "cin", "cblock_bypass", "cblock_min", "cblock_max")
ROW_CELL = "cblock_dc"


def plate_ff(width, length):
    return AREA_FF * width * length + EDGE_FF * 2.0 * (width + length)


def figures(raw):
    (frequency,) = raw["frequency"]
    if frequency <= 0:
        raise BenchError(f"frequency {frequency} Hz")
    values = {}
    for name in VARIANTS:
        real, imaginary, width, length = raw[name]
        if imaginary <= 0:
            raise BenchError(f"{name} is not capacitive at {frequency} Hz (Im I = {imaginary} A)")
        if width <= 0 or length <= 0:
            raise BenchError(f"{name}: plate of {width} by {length} um")
        # series capacitance of Z = 1 / Y, so the plates' resistance does not lower it
        measured = (real ** 2 + imaginary ** 2) / (2 * math.pi * frequency * imaginary) * 1e15
        asked = plate_ff(width, length)
        error = 100.0 * abs(measured - asked) / asked
        if name == ROW_CELL:
            values["c_ff"] = measured
            values["error_pct"] = error
        values[f"{name}_ff"] = measured
        values[f"{name}_error_pct"] = error
    return values


if __name__ == "__main__":
    fields = {"frequency": 1, **{name: 4 for name in VARIANTS}}
    sys.exit(run(sys.argv, "cblock_figures", "cblock_raw", fields, figures))
