import os

from common import ROOT, run, MAGICRC

from sizing import sizes

DESIGN = os.path.join(ROOT, "designs", "spst.sizes")


def magic_read(work, paths):
    env = {"PDK": "ihp-sg13g2", "GINTAR_ROOT": ROOT, "GINTAR_WORK": work,
           "DESIGN_SCRIPT": os.path.join(ROOT, "tests", "cases", "sizes_read.tcl"),
           "SIZES_FILES": " ".join(paths)}
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                  os.path.join(ROOT, "flow", "batch.tcl")], env=env)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout.splitlines()


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def test_design_sizes_read_alike_in_tcl_and_python(work):
    python = sizes.read(DESIGN)
    lines = [line.split() for line in magic_read(work, [DESIGN]) if line.startswith("sizes ")]
    tcl = {words[2]: words[3] for words in lines}
    assert set(tcl) == set(python), (sorted(tcl), sorted(python))
    for name, value in python.items():
        if isinstance(value, float):
            assert float(tcl[name]) == value, (name, tcl[name], value)
        else:
            assert tcl[name] == value, (name, tcl[name], value)


def test_garbled_and_repeated_lines_refused_by_both(work):
    cases = {
        "three_words.sizes": "block_pf 4 pF\n",
        "one_word.sizes": "block_pf\n",
        "capital.sizes": "Block_pf 4\n",
        "twice.sizes": "block_pf 4\nblock_pf 5\n",
    }
    paths = [write(work, name, text) for name, text in cases.items()]
    for path in paths:
        try:
            sizes.read(path)
        except sizes.SizesError:
            continue
        raise AssertionError(f"sizing/sizes.py accepted {os.path.basename(path)}")
    output = magic_read(work, paths)
    refused = {line.split()[1] for line in output if line.startswith("refused ")}
    assert refused == set(paths), output


def test_missing_file_refused_by_both(work):
    missing = os.path.join(work, "none.sizes")
    try:
        sizes.read(missing)
    except sizes.SizesError:
        pass
    else:
        raise AssertionError("a missing size file was read")
    output = magic_read(work, [missing])
    assert any(line.startswith(f"refused {missing}") for line in output), output


def test_written_file_reads_back(work):
    path = os.path.join(work, "out.sizes")
    values = {"device_fingers": 40.0, "spiral_k": 0.35, "note": "draft"}
    sizes.write(path, values, "generated for a test")
    assert sizes.read(path) == values
