"""Insertion loss and isolation of the extracted switch from signoff's sparams bench against the sizing study's own AC path."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from sizing import kit, smallsignal  # noqa: E402

CONFIG = os.path.join("signoff", "spst.toml")
NETLIST = os.path.join("build", "pex", "gintar_spst.spice")
FOLDER = os.path.join("build", "crosscheck")
CORNER = "ss_hot"
CELL = "gintar_spst"
PORTS = ("rf_in", "rf_out", "ctl", "ctl_b", "vdd", "vss")
BENCH = "sparams"
COMPARED = ("il_db", "iso_db")
AGREEMENT_DB = 0.2
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class CrossCheckError(Exception):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def check_netlist(path, cell=CELL):
    """The cell's subcircuit must be there with the bench's port order."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        raise CrossCheckError(f"{path}: {getattr(problem, 'strerror', None) or problem}") from problem
    heads = [line.split() for line in logical_lines(text) if line.lower().startswith(".subckt ")]
    found = [words[2:] for words in heads if len(words) > 1 and words[1].lower() == cell]
    if len(found) != 1:
        raise CrossCheckError(f"{path}: {len(found)} subcircuits named {cell}, expected one")
    ports = tuple(word.lower() for word in found[0] if "=" not in word)
    if ports != PORTS:
        raise CrossCheckError(f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        raise CrossCheckError(f"{path}: {cell} is never closed by .ends")


# SIGNOFF

def read_summary(text, corner=CORNER, bench=BENCH):
    """Figures of the one line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise CrossCheckError(f"signoff printed {len(lines)} summary lines for {bench} at {corner}, expected one")
    values = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not NUMBER.match(value):
            raise CrossCheckError(f"unreadable signoff summary: {lines[0].strip()}")
        values[name] = float(value)
    missing = [name for name in COMPARED if name not in values]
    if missing:
        raise CrossCheckError(f"signoff printed no {', '.join(missing)}: {lines[0].strip()}")
    return values


def simulated_netlist(text, schematic):
    """signoff's closing line names what it simulated."""
    closing = [line for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if len(closing) != 1:
        raise CrossCheckError("signoff printed no closing line naming the netlists it simulated")
    wanted = "Schematic of" if schematic else "Extracted netlists"
    if wanted not in closing[0]:
        raise CrossCheckError(f"signoff did not simulate the {'schematic' if schematic else 'extracted netlist'}: "
                              f"{closing[0].strip()}")


def signoff_figures(config, corner, root, schematic=False):
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0"]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as problem:
        raise CrossCheckError("signoff is not installed") from problem
    output = result.stdout + result.stderr
    # exit 1 also means that a row was missed, which is no concern here
    if result.returncode not in (0, 1):
        raise CrossCheckError(f"{' '.join(command)} exited with {result.returncode}: {kit.last_lines(output)}")
    simulated_netlist(result.stdout, schematic)
    return read_summary(result.stdout, corner)


# SMALL SIGNAL

def spice_includes(config, root):
    """Model files of the configuration's [spice] table, which signoff gives every run."""
    try:
        with open(os.path.join(root, config), "rb") as handle:
            spice = tomllib.load(handle).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CrossCheckError(f"{config}: {problem}") from problem
    lines = [f".include {os.path.join(root, path)}" for path in spice.get("include", [])]
    if spice.get("options"):
        lines.append(f".options {spice['options']}")
    return lines


def state_circuit(netlist, includes, state):
    ctl, ctl_b = ("0", "{vdd}") if state == "pass" else ("{vdd}", "0")
    return "\n".join([*includes, f".include {os.path.abspath(netlist)}",
                      f"Xdut p1 p2 ctl ctlb vdd 0 {CELL}",
                      f"Vctl ctl 0 {ctl}",
                      f"Vctlb ctlb 0 {ctl_b}",
                      "Vvdd vdd 0 {vdd}"]) + "\n"


def small_signal_figures(netlist, includes, corner, folder):
    sweeps = {}
    for state in smallsignal.STATES:
        name = f"crosscheck_{state}"
        deck = smallsignal.port_deck(f"extracted switch at {corner.name}, {state}",
                                     state_circuit(netlist, includes, state), smallsignal.POINTS, name,
                                     kit.header(corner))
        try:
            sweeps[state] = smallsignal.simulate(deck, folder, name, smallsignal.POINTS, state, corner.name)
        except smallsignal.SmallSignalError as problem:
            raise CrossCheckError(str(problem)) from problem
    return {name: figure.db for name, figure in smallsignal.figures(sweeps).items()}


# COMPARISON

def compare(bench, own, limit=AGREEMENT_DB):
    """Lines of the comparison and the names of the figures that differ by more than the limit."""
    lines, apart = [], []
    for name in COMPARED:
        if not (math.isfinite(bench[name]) and math.isfinite(own[name])):
            raise CrossCheckError(f"{name} is not finite ({bench[name]} against {own[name]})")
        difference = bench[name] - own[name]
        lines.append(f"{name}: signoff {bench[name]:.4f} dB, small signal {own[name]:.4f} dB, "
                     f"difference {difference:+.4f} dB")
        if abs(difference) > limit:
            apart.append(name)
    return lines, apart


def crosscheck(config=CONFIG, netlist=NETLIST, corner=CORNER, root=ROOT, folder=FOLDER, schematic=False):
    netlist = os.path.join(root, netlist)
    check_netlist(netlist)
    corners = kit.load_corners()
    if corner not in corners:
        raise CrossCheckError(f"no corner {corner} in {kit.LIMITS}")
    includes = spice_includes(config, root)
    bench = signoff_figures(config, corner, root, schematic)
    own = small_signal_figures(netlist, includes, corners[corner], os.path.join(root, folder, corner))
    return compare(bench, own)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pex_crosscheck")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration, from the root")
    parser.add_argument("--netlist", default=NETLIST, help="netlist that the configuration simulates")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--root", default=ROOT, help="folder that signoff runs in")
    parser.add_argument("--folder", default=FOLDER, help="runs of the second simulation, from the root")
    parser.add_argument("--schematic", action="store_true",
                        help="the configuration's cell has no layout and signoff simulates its schematic")
    options = parser.parse_args(argv)
    try:
        lines, apart = crosscheck(options.config, options.netlist, options.corner, os.path.abspath(options.root),
                                  options.folder, options.schematic)
    except (CrossCheckError, kit.SimError, smallsignal.SmallSignalError) as problem:
        print(f"pex_crosscheck: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if apart:
        print(f"pex_crosscheck: {', '.join(apart)} differ by more than {AGREEMENT_DB:g} dB at {options.corner}",
              file=sys.stderr)
        return 1
    print(f"both simulations agree within {AGREEMENT_DB:g} dB at {options.corner}")
    return 0


def test_extracted_switch_agrees():
    assert main([]) == 0


if __name__ == "__main__":
    sys.exit(main())
