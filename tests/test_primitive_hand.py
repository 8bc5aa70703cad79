import os
import re

from common import PYTHON_EXE, ROOT, magic, run

from sizing import kit

CASES = os.path.join(ROOT, "tests", "cases")
LAYERS = os.path.join(ROOT, "flow", "gds_layers.py")

# Only extraction reads this configuration, so the corners are the least that
# signoff accepts for an analog part
CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
name = "hand"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 2.97
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.63
temp = 27

[library]
cells = ["{cell}"]
layout = "gds/{cell}.gds"
schematic = "netlist/{cell}.spice"
parasitics = "rc"
"""


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def extract(work, script, cell):
    """Draws the cell, adds the resistor layers and returns signoff's extracted netlist."""
    result = magic(os.path.join(CASES, script), work)
    assert result.returncode == 0, result.stderr[-2000:]

    gds = os.path.join(work, "gds", f"{cell}.gds")
    result = run([PYTHON_EXE, LAYERS, "--mag-dir", os.path.join(work, "mag"), gds])
    assert result.returncode == 0, result.stderr

    write(work, "hand.toml", CONFIG.replace("{cell}", cell))
    result = run(["signoff", "extract", "hand.toml", cell], cwd=work, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    match = re.search(r"^wrote (\S+\.spice)$", result.stdout, re.M)
    assert match, result.stdout
    path = os.path.join(work, match.group(1))
    with open(path, encoding="utf-8") as handle:
        return path, handle.read()


def device(netlist, model):
    """Width and length in um of the one device of this model."""
    found = [line.split() for line in netlist.splitlines() if line.startswith("X") and model in line.split()]
    assert len(found) == 1, f"expected one {model}, found {found}"
    sizes = dict(word.split("=", 1) for word in found[0] if "=" in word)
    return [float(re.fullmatch(r"([\d.]+)u", sizes[key]).group(1)) for key in ("w", "l")]


def simulate(work, deck, key):
    output = kit.run_deck(deck, os.path.join(work, "sim"))
    match = re.search(rf"^{key} (\S+)$", output, re.M)
    assert match, f"no {key} line: {output[-1000:]}"
    return float(match.group(1))


# SG13G2 Process Specification Rev. 1.2, section 2.9: RSRHIGH, DWRHIGH, RCRHIGH.
# The kit's model narrows the body by 0.08 um where the specification gives
# 0.04 um, so the simulation comes out about 4 % above this.
def test_rb_against_process_specification(work):
    path, netlist = extract(work, "rbias_hand.tcl", "rb")
    width, length = device(netlist, "rhigh")
    assert width == 1.0, netlist
    hand = 1360 * length / (width - 0.04) + 2 * 80 / width

    simulated = simulate(work, f"""rb extracted by signoff, DC resistance at 27 C
.lib {kit.MODELS}/cornerRES.lib res_typ
.include {path}
.temp 27
Xrb a 0 rb
Va a 0 dc 1
.control
op
let ohm = -1 / i(va)
echo "rb_ohm $&ohm"
.endc
.end
""", "rb_ohm")
    print(f"rb: l = {length} um, simulated {simulated:.6g} ohm, by hand {hand:.6g} ohm")
    assert abs(simulated - hand) <= 0.05 * hand, (simulated, hand)


# SG13G2 Process Specification Rev. 1.2, section 2.12: CMIMA and CMIMP
def test_cin_against_process_specification(work):
    path, netlist = extract(work, "cblock_hand.tcl", "cin")
    width, length = device(netlist, "cap_cmim")
    assert (width, length) == (40.0, 40.0), netlist
    hand = 1.5 * width * length + 0.04 * 2 * (width + length)

    simulated = simulate(work, f"""cin extracted by signoff, series capacitance at 5.5 GHz and 27 C
.lib {kit.MODELS}/cornerCAP.lib cap_typ
.include {path}
.temp 27
Xcin top bottom cin
Vtop top 0 dc 0 ac 1
Vbottom bottom 0 dc 0
.control
ac lin 1 5.5e9 5.5e9
let impedance = 1 / i(vbottom)
let femto = -1e15 / (2 * pi * real(frequency) * imag(impedance))
echo "cin_ff $&femto"
.endc
.end
""", "cin_ff")
    print(f"cin: simulated {simulated:.6g} fF, by hand {hand:.6g} fF")
    assert abs(simulated - hand) <= 0.05 * hand, (simulated, hand)
