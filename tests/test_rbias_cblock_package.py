import os
import re

from common import ROOT, magic

RBIAS = os.path.join(ROOT, "tests", "cases", "rbias_options.tcl")
CBLOCK = os.path.join(ROOT, "tests", "cases", "cblock_options.tcl")

RBIAS_GROUPS = {"refused": 29, "accepted": 10, "user_line": 1, "schematic": 10, "ports": 3,
                "port_class": 1, "wide_fold": 2}
CBLOCK_GROUPS = {"refused": 14, "accepted": 4, "area_message": 1, "schematic": 6, "ports": 2,
                 "port_class": 1, "top_metal": 12}

CASE = re.compile(r"(not ok|ok) (\w+)\.(\w+)")


# HELPERS
def run_cases(script, work):
    """Runs a case script and returns its results as (passed, group, line)."""
    result = magic(script, work)
    assert result.returncode == 0, result.stderr[-2000:]
    cases = []
    for line in result.stdout.splitlines():
        match = CASE.match(line)
        if match:
            cases.append((match.group(1) == "ok", match.group(2), line))
    assert cases, "the case script printed no results"
    return cases


def check_group(script, work, group, count):
    lines = [(passed, line) for passed, name, line in run_cases(script, work) if name == group]
    failures = [line for passed, line in lines if not passed]
    assert len(lines) == count, f"expected {count} {group} cases, saw {len(lines)}"
    assert not failures, "\n".join(failures)


def check_totals(script, work, groups):
    cases = run_cases(script, work)
    unknown = sorted({name for _, name, _ in cases} - set(groups))
    assert not unknown, f"cases in groups that no test counts: {unknown}"
    assert len(cases) == sum(groups.values()), f"expected {sum(groups.values())} cases, saw {len(cases)}"


# RBIAS
def test_rbias_case_count(work):
    check_totals(RBIAS, work, RBIAS_GROUPS)


def test_rbias_refused(work):
    check_group(RBIAS, work, "refused", RBIAS_GROUPS["refused"])


def test_rbias_accepted(work):
    check_group(RBIAS, work, "accepted", RBIAS_GROUPS["accepted"])


def test_rbias_user_line(work):
    check_group(RBIAS, work, "user_line", RBIAS_GROUPS["user_line"])


def test_rbias_schematic(work):
    check_group(RBIAS, work, "schematic", RBIAS_GROUPS["schematic"])


def test_rbias_ports(work):
    check_group(RBIAS, work, "ports", RBIAS_GROUPS["ports"])


def test_rbias_port_class(work):
    check_group(RBIAS, work, "port_class", RBIAS_GROUPS["port_class"])


def test_rbias_wide_fold(work):
    check_group(RBIAS, work, "wide_fold", RBIAS_GROUPS["wide_fold"])


# CBLOCK
def test_cblock_case_count(work):
    check_totals(CBLOCK, work, CBLOCK_GROUPS)


def test_cblock_refused(work):
    check_group(CBLOCK, work, "refused", CBLOCK_GROUPS["refused"])


def test_cblock_accepted(work):
    check_group(CBLOCK, work, "accepted", CBLOCK_GROUPS["accepted"])


def test_cblock_area_message(work):
    check_group(CBLOCK, work, "area_message", CBLOCK_GROUPS["area_message"])


def test_cblock_schematic(work):
    check_group(CBLOCK, work, "schematic", CBLOCK_GROUPS["schematic"])


def test_cblock_ports(work):
    check_group(CBLOCK, work, "ports", CBLOCK_GROUPS["ports"])


def test_cblock_port_class(work):
    check_group(CBLOCK, work, "port_class", CBLOCK_GROUPS["port_class"])


def test_cblock_top_metal(work):
    check_group(CBLOCK, work, "top_metal", CBLOCK_GROUPS["top_metal"])


# MISSING OUTPUT
def test_script_without_results_fails(work):
    script = os.path.join(work, "silent.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write("puts quiet\n")
    try:
        check_group(script, work, "refused", 1)
    except AssertionError:
        return
    raise AssertionError("a script that printed no case lines was passed")


def test_garbled_script_fails(work):
    script = os.path.join(work, "garbled.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write("puts {ok refused.first}\ngintar::rbias\n")
    try:
        check_group(script, work, "refused", 1)
    except AssertionError:
        return
    raise AssertionError("a script that stopped on a Tcl error was passed")
