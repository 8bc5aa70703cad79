"""Runs a bench's deck on ideal stand-ins and its post script on logs."""
import os
import re
import sys

from common import ROOT, run

CASES = os.path.join(ROOT, "tests", "cases")


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def close(value, expected, tolerance=1e-4):
    return abs(value - expected) <= tolerance * abs(expected)


def ideal_run(work, bench, case, vdd=3.3):
    """The deck with its cells replaced by the stand-ins of a tests/cases file; returns the log."""
    body = read(bench).splitlines()[1:]
    name = os.path.splitext(os.path.basename(bench))[0]
    write(work, ".spiceinit", "set num_threads=1\n")
    deck = write(work, f"{name}_ideal.sp", f"{name} bench on ideal parts\n.param vdd={vdd}\n"
                 f".include {os.path.join(CASES, case)}\n" + "\n".join(body) + "\n")
    result = run(["ngspice", "-b", deck], cwd=work, env={"OMP_NUM_THREADS": "1"})
    log = write(work, "run.log", result.stdout)
    assert result.returncode == 0, result.stderr[-1000:]
    return log


def params_run(work, deck, values):
    """A stand-in deck with .param lines for the given values under its title; returns the log."""
    lines = read(deck).splitlines()
    params = "".join(f".param {name}={value:.10g}\n" for name, value in values.items())
    write(work, ".spiceinit", "set num_threads=1\n")
    path = write(work, os.path.basename(deck), lines[0] + "\n" + params + "\n".join(lines[1:]) + "\n")
    result = run(["ngspice", "-b", path], cwd=work, env={"OMP_NUM_THREADS": "1"})
    log = write(work, "run.log", result.stdout)
    assert result.returncode == 0, result.stderr[-1000:]
    return log


def figures(script, log):
    result = run([sys.executable, script, log])
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


def refused(work, script, text):
    """The post script must fail on the log, print no figure and name itself."""
    log = write(work, "garbled.log", text)
    result = run([sys.executable, script, log])
    assert result.returncode != 0, f"accepted: {text!r}"
    assert result.stdout == "", "no figure may be printed from a bad log"
    assert os.path.splitext(os.path.basename(script))[0] in result.stderr


def absent_logs(work, script):
    """The post script must fail, printing nothing, when its log is not there."""
    for result in (run([sys.executable, script], env={"SIGNOFF_DIR": work}),
                   run([sys.executable, script, os.path.join(work, "no_such.log")])):
        assert result.returncode != 0 and result.stdout == "", result
