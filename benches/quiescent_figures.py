"""Static current of the driver alone with its input low and high, and the switch's current in ctl_b."""
import math
import sys

from rawlog import BenchError, run

FIELDS = {"idd_low": 2, "idd_high": 2, "ctlb": 1}
STATES = {"idd_low_na": "idd_low", "idd_high_na": "idd_high"}

# A driver at rest only draws leakage, so a total below -1 pA means a supply
# takes current back and the bench is wired wrongly.
SOURCING_A = -1e-12


def finite(values, kind):
    for value in values:
        if not math.isfinite(value):
            raise BenchError(f"{kind} holds {value}")
    return values


def supply_total(raw, kind):
    vdd_amps, vddl_amps = finite(raw[kind], kind)
    amps = vdd_amps + vddl_amps
    if amps < SOURCING_A:
        raise BenchError(f"{kind}: vdd and vddl together give {amps:.6g} A back, "
                         f"so the supplies are not wired to the driver")
    return amps


def figures(raw):
    totals = {name: supply_total(raw, kind) for name, kind in STATES.items()}
    (ctlb_amps,) = finite(raw["ctlb"], "ctlb")
    values = {"idd_na": max(totals.values()) * 1e9}
    values.update({name: amps * 1e9 for name, amps in totals.items()})
    values["ctlb_ua"] = ctlb_amps * 1e6
    return {name: value + 0.0 for name, value in values.items()}


if __name__ == "__main__":
    sys.exit(run(sys.argv, "quiescent_figures", "quiescent_raw", FIELDS, figures))
