import os

import klayout.db as db

from common import PYTHON_EXE, ROOT, run

STEP = os.path.join(ROOT, "flow", "gds_layers.py")


def write_mag(folder, name, sections, scale="magscale 1 2"):
    lines = ["magic", "tech ihp-sg13g2", scale, "timestamp 0"]
    for layer, rects in sections.items():
        lines.append(f"<< {layer} >>")
        lines += [f"rect {' '.join(str(value) for value in rect)}" for rect in rects]
    lines.append("<< end >>")
    with open(os.path.join(folder, name + ".mag"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(line for line in lines if line) + "\n")


def write_gds(path, names, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    poly = layout.layer(5, 0)
    cells = {}
    for name in names:
        cells[name] = layout.create_cell(name)
        cells[name].shapes(poly).insert(db.Box(0, 0, 500, 4000))
    if child:
        parent, leaf = child
        cells[parent].insert(db.CellInstArray(cells[leaf].cell_index(), db.Trans(db.Point(10000, 0))))
    layout.write(path)


def layer_boxes(path, cell_name, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    cell = layout.cell(cell_name)
    return sorted(str(polygon.bbox()) for polygon in db.Region(cell.shapes(index)).each())


def step(work, gds):
    return run([PYTHON_EXE, STEP, "--mag-dir", work, gds])


# magscale 1 2 puts 200 units in one um: the rhigh body is 0.5 by 4 um
def test_rhigh_and_rppd(work):
    write_mag(work, "res", {"xpolyres": [(0, 0, 100, 800)], "ppolyres": [(400, 0, 500, 800)]})
    gds = os.path.join(work, "res.gds")
    write_gds(gds, ["res"])
    result = step(work, gds)
    assert result.returncode == 0, result.stderr
    assert "1 rhigh, 1 rppd" in result.stdout, result.stdout
    assert layer_boxes(gds, "res", (7, 0)) == ["(-180,-180;680,4180)"]
    assert layer_boxes(gds, "res", (111, 0)) == ["(-180,-180;680,4180)", "(1820,-180;2680,4180)"]


def test_no_resistor_adds_nothing(work):
    write_mag(work, "plain", {"metal1": [(0, 0, 100, 100)]})
    gds = os.path.join(work, "plain.gds")
    write_gds(gds, ["plain"])
    result = step(work, gds)
    assert result.returncode == 0, result.stderr
    assert layer_boxes(gds, "plain", (7, 0)) == []
    assert layer_boxes(gds, "plain", (111, 0)) == []


def test_layers_go_to_the_cell_that_holds_the_body(work):
    write_mag(work, "top", {"metal1": [(0, 0, 100, 100)]})
    write_mag(work, "leaf", {"xpolyres": [(0, 0, 100, 800)]}, scale="")
    gds = os.path.join(work, "top.gds")
    write_gds(gds, ["top", "leaf"], child=("top", "leaf"))
    result = step(work, gds)
    assert result.returncode == 0, result.stderr
    assert layer_boxes(gds, "leaf", (7, 0)) == ["(-180,-180;1180,8180)"]
    assert layer_boxes(gds, "top", (7, 0)) == []


def test_missing_mag(work):
    gds = os.path.join(work, "lost.gds")
    write_gds(gds, ["lost"])
    result = step(work, gds)
    assert result.returncode != 0 and "no" in result.stderr


def test_garbled_rect(work):
    write_mag(work, "bad", {"xpolyres": [(0, 0, "1O0", 800)]})
    gds = os.path.join(work, "bad.gds")
    write_gds(gds, ["bad"])
    assert step(work, gds).returncode != 0


def test_garbled_scale(work):
    write_mag(work, "bad", {"xpolyres": [(0, 0, 100, 800)]}, scale="magscale 1 x")
    gds = os.path.join(work, "bad.gds")
    write_gds(gds, ["bad"])
    assert step(work, gds).returncode != 0


def test_missing_gds(work):
    assert step(work, os.path.join(work, "none.gds")).returncode != 0
