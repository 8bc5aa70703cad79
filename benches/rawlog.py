"""Reads the raw lines that a bench echoes into its ngspice log."""
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def read_raw(text, prefix, fields):
    """Values of every '<prefix> KIND N N ...' line; fields maps each KIND to its count of numbers."""
    pattern = re.compile(rf"^{prefix} (\w+)((?: \S+)*)\s*$")
    found = {}
    for line in text.splitlines():
        if line.startswith("Error") or "error:" in line.lower():
            raise BenchError(f"ngspice reported an error: {line.strip()}")
        match = pattern.match(line.strip())
        if not match:
            if line.startswith(prefix):
                raise BenchError(f"unreadable line: {line.strip()}")
            continue
        kind, rest = match.group(1), match.group(2).split()
        if kind not in fields:
            raise BenchError(f"unknown line: {line.strip()}")
        if kind in found:
            raise BenchError(f"two '{kind}' lines in one run")
        if len(rest) != fields[kind] or not all(re.fullmatch(NUMBER, item) for item in rest):
            raise BenchError(f"unreadable line: {line.strip()}")
        found[kind] = [float(item) for item in rest]
    for kind in fields:
        if kind not in found:
            raise BenchError(f"no '{kind}' line in the log")
    return found


def run(argv, tool, prefix, fields, figures):
    """Prints the figures of the log named on the command line, or of $SIGNOFF_DIR/run.log."""
    path = log_path(argv)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        values = figures(read_raw(text, prefix, fields))
    except (OSError, BenchError) as problem:
        print(f"{tool}: {path}: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def log_path(argv):
    if len(argv) > 1:
        return argv[1]
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")


def run_in_folder(argv, tool, prefix, fields, figures, errors=()):
    """As run, with figures(raw, folder) also given the folder of the log, where the run files lie; the
    errors given are reported as the bench's own."""
    folder = os.path.dirname(os.path.abspath(log_path(argv)))

    def measured(raw):
        try:
            return figures(raw, folder)
        except errors as problem:
            raise BenchError(str(problem)) from None

    return run(argv, tool, prefix, fields, measured)
