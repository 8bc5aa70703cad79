"""Ron, Coff and their product from the shunt bench's ngspice log."""
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RAW = re.compile(r"^shunt_raw (op|ac)((?: \S+)*)\s*$")
FIELDS = {"op": 2, "ac": 3}


class BenchError(Exception):
    pass


def read_raw(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Error") or "error:" in line.lower():
            raise BenchError(f"ngspice reported an error: {line.strip()}")
        match = RAW.match(line.strip())
        if not match:
            if line.startswith("shunt_raw"):
                raise BenchError(f"unreadable line: {line.strip()}")
            continue
        kind, rest = match.group(1), match.group(2).split()
        if kind in found:
            raise BenchError(f"two '{kind}' lines in one run")
        if len(rest) != FIELDS[kind] or not all(re.fullmatch(NUMBER, item) for item in rest):
            raise BenchError(f"unreadable line: {line.strip()}")
        found[kind] = [float(item) for item in rest]
    for kind in FIELDS:
        if kind not in found:
            raise BenchError(f"no '{kind}' line in the log")
    return found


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


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        values = figures(read_raw(text))
    except (OSError, BenchError) as problem:
        print(f"shunt_figures: {path}: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
