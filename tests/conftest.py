"""Shared set-up of the own tests: import paths, the work folder and the listed misses."""
import os
import re
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
MISSES = os.path.join(TESTS, "misses")
MISS_NAME = re.compile(r"test_\w+\.test_\w+")

LISTED = pytest.StashKey[dict]()
MATCHED = pytest.StashKey[set]()
NARROWED = pytest.StashKey[bool]()

for folder in (ROOT, TESTS):
    if folder not in sys.path:
        sys.path.insert(0, folder)


# MISSES FILE
def read_misses(path):
    """Maps each test that a misses file lists to the reason given for it."""
    misses = {}
    if not os.path.exists(path):
        return misses
    shown = os.path.relpath(path)
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            words = text.split(None, 1)
            name = words[0]
            reason = words[1].strip() if len(words) > 1 else ""
            if not MISS_NAME.fullmatch(name):
                raise pytest.UsageError(f"{shown}:{number}: '{name}' is not of the form test_file.test_function")
            if not reason:
                raise pytest.UsageError(f"{shown}:{number}: {name} has no reason")
            if name in misses:
                raise pytest.UsageError(f"{shown}:{number}: {name} is listed twice")
            misses[name] = reason
    return misses


def miss_name(item):
    return f"{item.path.stem}.{getattr(item, 'originalname', item.name)}"


# FIXTURES
@pytest.fixture
def work(tmp_path):
    return str(tmp_path)


# HOOKS
def pytest_configure(config):
    config.stash[LISTED] = read_misses(MISSES)
    config.stash[MATCHED] = set()
    config.stash[NARROWED] = False


def pytest_collection_modifyitems(config, items):
    misses = config.stash[LISTED]
    for item in items:
        name = miss_name(item)
        if name in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[name], strict=False))
            config.stash[MATCHED].add(name)


def pytest_deselected(items):
    if items:
        items[0].config.stash[NARROWED] = True


def whole_suite(config):
    """Tells whether the run collects every test of this folder."""
    if config.stash[NARROWED]:
        return False
    for option in ("keyword", "markexpr", "deselect", "ignore", "ignore_glob"):
        if config.getoption(option, None):
            return False
    for argument in config.args:
        path, _, part = argument.partition("::")
        if part:
            return False
        folder = os.path.abspath(os.path.join(config.invocation_params.dir, path))
        if os.path.commonpath([folder, TESTS]) != folder:
            return False
    return True


# A collection error already fails the run, and its module's tests would look
# unknown here, so the check waits for a clean collection.
def pytest_collection_finish(session):
    config = session.config
    if session.testsfailed or not whole_suite(config):
        return
    unknown = sorted(set(config.stash[LISTED]) - config.stash[MATCHED])
    if unknown:
        raise pytest.UsageError(f"{os.path.relpath(MISSES)} lists tests that do not exist: {', '.join(unknown)}")
