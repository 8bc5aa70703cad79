import os
import shutil
import subprocess
import sys

import pytest

from conftest import read_misses

TESTS = os.path.dirname(os.path.abspath(__file__))

SAMPLE = """
def test_holds(work):
    assert work


def test_breaks(work):
    assert False, "planted failure"


def test_mends(work):
    assert True
"""


def write(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


# Builds a throwaway tests folder with the project's conftest and runs pytest
# on it in a child process. The child gets its own base temp folder, so that it
# never cleans up the folders of the run that started it.
def run_sample(work, misses=None, arguments=("tests",)):
    folder = os.path.join(work, "tests")
    os.makedirs(folder)
    shutil.copy(os.path.join(TESTS, "conftest.py"), folder)
    write(os.path.join(folder, "test_sample.py"), SAMPLE)
    if misses is not None:
        write(os.path.join(folder, "misses"), misses)
    env = {key: value for key, value in os.environ.items() if not key.startswith("PYTEST_")}
    command = [sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rfExX",
               "--rootdir", work, "--basetemp", os.path.join(work, "temp"), *arguments]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


# READER
def test_reader_takes_comments_blanks_and_long_reasons(work):
    path = write(os.path.join(work, "misses"),
                 "# known failures\n\n"
                 "test_sample.test_breaks  planted failure in the sample\n"
                 "   test_sample.test_mends passes again\n")
    assert read_misses(path) == {
        "test_sample.test_breaks": "planted failure in the sample",
        "test_sample.test_mends": "passes again",
    }


def test_reader_without_file_lists_nothing(work):
    assert read_misses(os.path.join(work, "misses")) == {}


def test_reader_refuses_garbled_lines(work):
    garbled = {
        "sample.test_breaks planted": "not of the form",
        "test_sample:test_breaks planted": "not of the form",
        "test_sample.test_breaks.extra planted": "not of the form",
        "test_breaks planted": "not of the form",
        "test_sample.test_breaks": "has no reason",
        "test_sample.test_breaks planted\ntest_sample.test_breaks again": "listed twice",
    }
    for text, message in garbled.items():
        path = write(os.path.join(work, "misses"), "# header\n" + text + "\n")
        with pytest.raises(pytest.UsageError, match=message) as caught:
            read_misses(path)
        assert "misses:2" in str(caught.value) or "misses:3" in str(caught.value)


# WHOLE RUNS
def test_sample_without_misses_fails_on_its_planted_failure(work):
    code, output = run_sample(work)
    assert code == 1, output
    assert "1 failed, 2 passed" in output, output


def test_listed_failure_is_xfailed_and_listed_pass_is_xpassed(work):
    code, output = run_sample(work, "test_sample.test_breaks planted failure\n"
                                    "test_sample.test_mends fixed upstream\n")
    assert code == 0, output
    assert "XFAIL tests/test_sample.py::test_breaks - planted failure" in output, output
    assert "XPASS tests/test_sample.py::test_mends - fixed upstream" in output, output
    assert "1 passed, 1 xfailed, 1 xpassed" in output, output


def test_unknown_name_fails_whole_run(work):
    code, output = run_sample(work, "test_sample.test_breaks planted failure\n"
                                    "test_sample.test_gone renamed long ago\n")
    assert code == pytest.ExitCode.USAGE_ERROR, output
    assert "lists tests that do not exist: test_sample.test_gone" in output, output


def test_unknown_name_is_ignored_when_tests_are_selected(work):
    misses = "test_sample.test_breaks planted failure\ntest_sample.test_gone renamed long ago\n"
    code, output = run_sample(os.path.join(work, "by_keyword"), misses, ("-k", "holds or breaks", "tests"))
    assert code == 0, output
    assert "1 passed, 1 deselected, 1 xfailed" in output, output
    code, output = run_sample(os.path.join(work, "by_node"), misses, ("tests/test_sample.py::test_holds",))
    assert code == 0, output
    assert "1 passed" in output, output


def test_garbled_misses_fails_run(work):
    code, output = run_sample(work, "test_sample.test_breaks planted failure\ntest_breaks planted\n")
    assert code == pytest.ExitCode.USAGE_ERROR, output
    assert "misses:2: 'test_breaks' is not of the form test_file.test_function" in output, output
