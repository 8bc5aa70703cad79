import os
import re

from common import ROOT, magic


def test_options_refused_and_accepted(work):
    result = magic(os.path.join(ROOT, "tests", "cases", "options.tcl"), work)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = [line for line in result.stdout.splitlines() if re.match(r"(not )?ok ", line)]
    failures = [line for line in lines if line.startswith("not ok")]
    assert len(lines) == 21, f"expected 21 cases, saw {len(lines)}"
    assert not failures, "\n".join(failures)


def test_schematic_from_options(work):
    result = magic(os.path.join(ROOT, "tests", "cases", "schematic.tcl"), work)
    assert result.returncode == 0, result.stderr[-2000:]
    with open(os.path.join(work, "netlist", "probe.spice"), encoding="utf-8") as handle:
        text = handle.read()
    assert ".subckt probe line gate gnd bulk well" in text, text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == ["XM1 line gate gnd bulk sg13_hv_nmos w=17.5u l=0.5u ng=7"], devices
    assert os.path.isfile(os.path.join(work, "mag", "probe.mag"))


def test_script_error_stops_magic(work):
    script = os.path.join(work, "broken.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write("no_such_command\n")
    result = magic(script, work)
    assert result.returncode != 0, "a Tcl error in a design script must fail the batch run"
