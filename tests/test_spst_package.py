import os
import re

import pytest

from common import ROOT, magic

OPTIONS = os.path.join(ROOT, "tests", "cases", "spst_options.tcl")
GROUPS = {"refused": 17, "accepted": 5, "schematic": 8}
CASE = re.compile(r"(not ok|ok) (\w+)\.(\w+)")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    work = str(tmp_path_factory.mktemp("spst_options"))
    result = magic(OPTIONS, work)
    assert result.returncode == 0, result.stderr[-2000:]
    found = [(match.group(1) == "ok", match.group(2), line) for line in result.stdout.splitlines()
             if (match := CASE.match(line))]
    assert found, "the case script printed no results"
    return found


def test_case_count(cases):
    counts = {group: sum(1 for _, name, _ in cases if name == group) for group in GROUPS}
    assert counts == GROUPS
    assert len(cases) == sum(GROUPS.values())


@pytest.mark.parametrize("group", sorted(GROUPS))
def test_group(cases, group):
    failures = [line for passed, name, line in cases if name == group and not passed]
    assert not failures, "\n".join(failures)
