"""Own test runner: every test_* function in tests/test_*.py."""
import importlib.util
import os
import sys
import tempfile
import time
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_misses(path):
    misses = {}
    if not os.path.exists(path):
        return misses
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            line = line.strip()
            if line and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                misses[name] = reason.strip()
    return misses


def collect(folder):
    for file_name in sorted(os.listdir(folder)):
        if not (file_name.startswith("test_") and file_name.endswith(".py")):
            continue
        path = os.path.join(folder, file_name)
        spec = importlib.util.spec_from_file_location(file_name[:-3], path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        for name in sorted(dir(module)):
            if name.startswith("test_") and callable(getattr(module, name)):
                yield f"{file_name[:-3]}.{name}", getattr(module, name)


def main(argv):
    folder = os.path.join(ROOT, "tests")
    sys.path.insert(0, folder)
    sys.path.insert(1, ROOT)
    misses = read_misses(os.path.join(folder, "misses"))
    selected = argv[1:]
    passed, failed, unlisted, listed = 0, 0, [], []
    for name, function in collect(folder):
        if selected and not any(word in name for word in selected):
            continue
        start = time.monotonic()
        with tempfile.TemporaryDirectory(prefix="gintar_test_") as work:
            try:
                function(work)
                outcome, detail = "pass", ""
            except Exception as problem:  # a test's own failure or a crash alike
                outcome = "fail"
                detail = "".join(traceback.format_exception_only(type(problem), problem)).strip()
        seconds = time.monotonic() - start
        if outcome == "pass":
            passed += 1
            print(f"PASS {name} ({seconds:.1f} s)")
            if name in misses:
                print(f"     {name} passes but stands in tests/misses")
                unlisted.append(name)
        else:
            failed += 1
            if name in misses:
                listed.append(name)
                print(f"MISS {name}: {detail} (listed: {misses[name]})")
            else:
                unlisted.append(name)
                print(f"FAIL {name}: {detail}")
    for name in misses:
        if name not in listed and name not in unlisted and not selected:
            print(f"tests/misses names {name}, which did not run")
            unlisted.append(name)
    if listed:
        print(f"listed misses, which do not fail CI: {', '.join(listed)}")
    print(f"{passed} passed, {failed} failed")
    return 1 if unlisted or passed + failed == 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
