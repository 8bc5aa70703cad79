"""Ron, Coff and their product from the shunt bench's ngspice log."""
import math
import sys

from rawlog import BenchError, run


def figures(raw):
    volts, amps = raw["op"]
    frequency, _, imaginary = raw["ac"]
    if amps <= 0 or volts <= 0:
        raise BenchError(f"on state drew no forward current ({volts} V, {amps} A)")
    if frequency <= 0 or imaginary <= 0:
        raise BenchError(f"off state is not capacitive at {frequency} Hz (Im Y = {imaginary} S)")
    ron = volts / amps
    coff = imaginary / (2 * math.pi * frequency)
    return {"ron_ohm": ron, "coff_ff": coff * 1e15, "ron_coff_fs": ron * coff * 1e15}


if __name__ == "__main__":
    sys.exit(run(sys.argv, "shunt_figures", "shunt_raw", {"op": 2, "ac": 3}, figures))
