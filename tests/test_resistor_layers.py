import os
import re
import sys

from common import PYTHON_EXE, ROOT, run

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import resistor_layer_cases as cases  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "resistor_layers.py")
SUMMARY = re.compile(r"resistor_layers: (\w+): (\d+) rhigh bodies, (\d+) faults")


def run_check(work, paths, flags=()):
    return run([PYTHON_EXE, CHECK, "--mag-dir", os.path.join(work, "mag"),
                "--netlist-dir", os.path.join(work, "netlist"), *flags, *paths], timeout=60)


def check(work, *items, flags=()):
    return run_check(work, [item.write(work) for item in items], flags)


def faults(result):
    """Fault lines of every cell, without the cell summaries."""
    found = []
    for line in result.stdout.splitlines():
        if SUMMARY.fullmatch(line):
            continue
        match = re.fullmatch(r"resistor_layers: (\w+): (.+)", line)
        assert match, f"unparsed line: {line}"
        found.append(match.group(2))
    return found


def summaries(result):
    return [(match.group(1), int(match.group(2)), int(match.group(3)))
            for match in SUMMARY.finditer(result.stdout)]


def assert_pass(result, bodies=1):
    assert result.returncode == 0, result.stdout + result.stderr
    assert faults(result) == [], result.stdout
    assert [item[1:] for item in summaries(result)] == [(bodies, 0)], result.stdout


def assert_faults(result, *words):
    """Exit 1 with exactly one fault, which holds every word given."""
    assert result.returncode == 1, result.stdout + result.stderr
    found = faults(result)
    assert len(found) == 1, result.stdout
    for word in words:
        assert word in found[0], found


def figures(result):
    lines = [line for line in result.stdout.splitlines() if not line.startswith("resistor_layers: ")]
    assert len(lines) == 2, result.stdout
    first = re.fullmatch(r"faults = (\d+)", lines[0])
    second = re.fullmatch(r"bodies = (\d+)", lines[1])
    assert first and second, result.stdout
    return int(first.group(1)), int(second.group(1))


def assert_refused(work, paths, *words):
    """Exit 2 in both modes, with a message and no figure."""
    for flags in ((), ("--figure",)):
        result = run_check(work, paths, flags)
        assert result.returncode == 2, (flags, result.stdout + result.stderr)
        assert "faults =" not in result.stdout, result.stdout
        assert result.stderr.startswith("resistor_layers: "), result.stderr
        for word in words:
            assert word in result.stderr, result.stderr


def rewrite(path, old, new):
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    assert old in text, f"{old!r} not in {path}"
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text.replace(old, new, 1))


def view(work, folder, name):
    return os.path.join(work, folder, name)


# CLEAN BODIES
def test_clean_body_passes(work):
    assert_pass(check(work, cases.Case()))


def test_serpentine_is_one_body(work):
    result = check(work, cases.Case(bodies=[list(cases.SERPENTINE)]))
    assert_pass(result, bodies=1)


def test_body_in_lambda_units_passes(work):
    # no magscale line, so one unit is 0.01 um
    assert_pass(check(work, cases.Case(magscale=None)))


# MISSING IMPLANTS
def test_body_without_nsd_fails(work):
    assert_faults(check(work, cases.Case(missing=("nSD",))), "no nSD")


def test_body_without_psd_fails(work):
    assert_faults(check(work, cases.Case(missing=("pSD",))), "no pSD")


def test_body_without_extblock_fails(work):
    assert_faults(check(work, cases.Case(missing=("EXTBlock",))), "no EXTBlock")


def test_body_without_salblock_fails(work):
    assert_faults(check(work, cases.Case(missing=("SalBlock",))), "no SalBlock")


def test_body_without_resistor_marker_fails(work):
    assert_faults(check(work, cases.Case(missing=("RES",))), "no RES")


def test_salblock_one_step_short_fails(work):
    result = check(work, cases.Case(shifts={"SalBlock": (0.0, cases.GRID)}))
    assert_faults(result, "SalBlock leaves part of it bare")


# ENCLOSURE, RHI.C AND RHI.E
def test_nsd_one_step_short_on_the_left_fails(work):
    result = check(work, cases.Case(shifts={"nSD": (cases.GRID, 0.0)}))
    assert_faults(result, "nSD covers it by less than 0.18 um")


def test_psd_one_step_short_on_the_right_fails(work):
    result = check(work, cases.Case(shifts={"pSD": (-cases.GRID, 0.0)}))
    assert_faults(result, "pSD covers it by less than 0.18 um")


def test_extblock_one_step_short_on_top_fails(work):
    result = check(work, cases.Case(shifts={"EXTBlock": (0.0, -cases.GRID)}))
    assert_faults(result, "EXTBlock covers it by less than 0.18 um")


def test_enclosure_of_exactly_the_limit_passes(work):
    assert_pass(check(work, cases.Case(margin=0.18)))


def test_shifted_implants_at_the_limit_pass(work):
    # 0.185 um drawn and moved one grid step, so one side of each is at 0.18 um
    shifts = {"nSD": (cases.GRID, 0.0), "pSD": (0.0, cases.GRID), "EXTBlock": (-cases.GRID, -cases.GRID)}
    assert_pass(check(work, cases.Case(margin=0.185, shifts=shifts)))


# BODY COUNT
def two_bodies():
    return [[cases.BODY], [(3.0, 0.0, 4.0, 5.0)]]


def test_two_bodies_one_schematic_rhigh_fails(work):
    result = check(work, cases.Case(bodies=two_bodies(), rhigh=(1,)))
    assert_faults(result, "2 rhigh bodies in the layout, 1 rhigh resistors in the schematic")


def test_one_body_two_schematic_rhigh_fails(work):
    result = check(work, cases.Case(rhigh=(1, 1)))
    assert_faults(result, "1 rhigh bodies in the layout, 2 rhigh resistors in the schematic")


def test_rhigh_with_m2_counts_twice(work):
    assert_pass(check(work, cases.Case(bodies=two_bodies(), rhigh=(2,))), bodies=2)
    assert_faults(check(work, cases.Case(rhigh=(2,))), "1 rhigh bodies in the layout, 2 rhigh")


def test_schematic_with_upper_case_m_counts_twice(work):
    # SPICE reads parameter names in either case
    case = cases.Case(bodies=two_bodies(), rhigh=(2,))
    path = case.write(work)
    rewrite(view(work, "netlist", "rcell.spice"), "m=2", "M=2")
    assert_pass(run_check(work, [path]), bodies=2)


# ONE FAULTY BODY OF TWO
def one_nsd(faulty):
    # nSD around the other body only
    left, bottom, right, top = cases.outline(two_bodies()[1 - faulty])
    nsd = (left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
    return cases.Case(bodies=two_bodies(), missing=("nSD",), extra=((cases.NSD, nsd),))


def test_first_body_without_nsd_is_found(work):
    assert_faults(check(work, one_nsd(0)), "body at (0.000, 0.000) has no nSD")


def test_second_body_without_nsd_is_found(work):
    assert_faults(check(work, one_nsd(1)), "body at (3.000, 0.000) has no nSD")


# BURIED LAYER
def test_body_one_step_into_nbulay_fails(work):
    nbulay = (1.0 - cases.GRID, -2.0, 6.0, 7.0)
    result = check(work, cases.Case(extra=((cases.NBULAY, nbulay),)))
    assert_faults(result, "nBuLay")


# The spiral's inductor marker is one of the layers the kit's LVS deck drops resistors under
def test_body_one_step_under_inductor_marker_fails(work):
    marker = (-3.0, 5.0 - cases.GRID, 4.0, 9.0)
    result = check(work, cases.Case(extra=(((27, 0), marker),)))
    assert_faults(result, "lies over IND")


def test_body_one_step_off_inductor_marker_passes(work):
    marker = (-3.0, 5.0 + cases.GRID, 4.0, 9.0)
    assert_pass(check(work, cases.Case(extra=(((27, 0), marker),))))


def test_body_one_step_off_nbulay_passes(work):
    nbulay = (1.0 + cases.GRID, -2.0, 6.0, 7.0)
    assert_pass(check(work, cases.Case(extra=((cases.NBULAY, nbulay),))))


# SEVERAL CELLS
def test_fault_total_is_the_same_in_both_orders(work):
    one = cases.Case(cell="rone", missing=("nSD",))
    three = cases.Case(cell="rthree", missing=("pSD", "EXTBlock"), rhigh=(1, 1))
    paths = [one.write(work), three.write(work)]
    for order in (paths, paths[::-1]):
        result = run_check(work, order)
        assert result.returncode == 1, result.stdout + result.stderr
        assert sorted(summaries(result)) == [("rone", 1, 1), ("rthree", 1, 3)], result.stdout
        result = run_check(work, order, ("--figure",))
        assert result.returncode == 0, result.stdout + result.stderr
        assert figures(result) == (4, 2), result.stdout


# SUBCELLS
def rotated(nsd_at_leaf):
    # turned by 90 degrees and moved to (20, 10), the leaf's body lies at x 15 to 20, y 10 to 11
    leaf = cases.Case(cell="rleaf", gds=False)
    use = cases.Use("rleaf", transform=(0, -1, 20.0, 1, 0, 10.0))
    top = cases.Case(cell="rtop", bodies=[], uses=[use], leaves={"rleaf": leaf})
    if nsd_at_leaf:
        top.missing = ("nSD",)
        top.extra = ((cases.NSD, (-0.18, -0.18, 1.18, 5.18)),)
    return top


def test_subcell_body_judged_at_its_placement(work):
    assert cases.transformed(cases.BODY, (0, -1, 20.0, 1, 0, 10.0)) == (15.0, 10.0, 20.0, 11.0)
    assert_pass(check(work, rotated(False)))


def test_subcell_implant_at_unplaced_body_fails(work):
    assert_faults(check(work, rotated(True)), "no nSD", "(15.000, 10.000)")


def test_mirrored_subcell_body_judged_at_its_placement(work):
    # mirrored and turned, x' = y + 10 and y' = x + 20, so the body lies at x 10 to 15, y 20 to 21
    transform = (0, 1, 10.0, 1, 0, 20.0)
    assert cases.transformed(cases.BODY, transform) == (10.0, 20.0, 15.0, 21.0)
    leaf = cases.Case(cell="rleaf", gds=False)
    top = cases.Case(cell="rtop", bodies=[], uses=[cases.Use("rleaf", transform=transform)],
                     leaves={"rleaf": leaf})
    assert_pass(check(work, top))


# EXTRACTED NETLISTS
def extracted(work, cell, models):
    path = view(work, "netlist", f"{cell}_extracted.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(cases.extracted_text(cell, models))
    return path


def test_extracted_rhigh_matches(work):
    path = cases.Case().write(work)
    assert_pass(run_check(work, [path], ("--extracted", extracted(work, "rcell", ["rhigh"]))))


def test_extracted_as_rppd_fails(work):
    path = cases.Case().write(work)
    result = run_check(work, [path], ("--extracted", extracted(work, "rcell", ["rppd"])))
    assert_faults(result, "0 rhigh devices extracted")


def test_extracted_of_another_cell_is_refused(work):
    path = cases.Case().write(work)
    other = extracted(work, "rother", ["rhigh"])
    assert_refused(work, ["--extracted", other, path], "holds none of the cells checked")


# FIGURE MODE
def test_figure_of_a_faulty_cell(work):
    result = check(work, cases.Case(missing=("nSD", "pSD")), flags=("--figure",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result) == (2, 1)


def test_figure_of_a_clean_cell(work):
    result = check(work, cases.Case(), flags=("--figure",))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result) == (0, 1)


def test_figure_on_bad_input_is_refused(work):
    path = cases.Case().write(work)
    os.remove(view(work, "netlist", "rcell.spice"))
    result = run_check(work, [path], ("--figure",))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "faults =" not in result.stdout and "bodies =" not in result.stdout, result.stdout
    assert result.stderr.strip(), "no message"


# BAD INPUTS
def test_missing_mag_is_refused(work):
    path = cases.Case().write(work)
    os.remove(view(work, "mag", "rcell.mag"))
    assert_refused(work, [path], "rcell.mag")


def test_mag_without_magic_line_is_refused(work):
    path = cases.Case().write(work)
    rewrite(view(work, "mag", "rcell.mag"), "magic\n", "")
    assert_refused(work, [path], "is not a Magic layout")


def test_garbled_rect_is_refused(work):
    path = cases.Case().write(work)
    rewrite(view(work, "mag", "rcell.mag"), "rect 0 0 200 1000", "rect 0 0 200 1O00")
    assert_refused(work, [path], "unreadable rect line")


def test_short_rect_is_refused(work):
    path = cases.Case().write(work)
    rewrite(view(work, "mag", "rcell.mag"), "rect 0 0 200 1000", "rect 0 0 200")
    assert_refused(work, [path], "unreadable rect line")


def test_missing_gds_is_refused(work):
    cases.Case().write(work)
    assert_refused(work, [view(work, "gds", "rmissing.gds")], "rmissing.gds")


def test_gds_that_is_not_gds_is_refused(work):
    path = cases.Case().write(work)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("not a stream file\n")
    assert_refused(work, [path], "rcell.gds")


def test_truncated_gds_is_refused(work):
    path = cases.Case().write(work)
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2])
    assert_refused(work, [path], "rcell.gds")


def test_cell_not_in_gds_is_refused(work):
    cases.Case(cell="rother").write(work)
    cases.Case().write(work)
    path = view(work, "gds", "rcell.gds")
    os.replace(view(work, "gds", "rother.gds"), path)
    assert_refused(work, [path], "no cell rcell")


def test_missing_schematic_is_refused(work):
    path = cases.Case().write(work)
    os.remove(view(work, "netlist", "rcell.spice"))
    assert_refused(work, [path], "rcell.spice")


def test_schematic_without_the_subckt_is_refused(work):
    path = cases.Case().write(work)
    schematic = view(work, "netlist", "rcell.spice")
    rewrite(schematic, ".subckt rcell", ".subckt rsomething")
    rewrite(schematic, ".ends rcell", ".ends rsomething")
    assert_refused(work, [path], "no subcircuit rcell")


def test_subckt_without_ends_is_refused(work):
    path = cases.Case().write(work)
    rewrite(view(work, "netlist", "rcell.spice"), ".ends rcell\n", "")
    assert_refused(work, [path], "has no .ends")


def test_fractional_m_is_refused(work):
    assert_refused(work, [cases.Case(rhigh=(1.5,)).write(work)], "m=1.5")


def test_arrayed_subcell_is_refused(work):
    top = rotated(False)
    top.uses[0].array = True
    assert_refused(work, [top.write(work)], "arrayed subcell inst1")


def test_missing_included_file_is_refused(work):
    path = rotated(False).write(work)
    os.remove(view(work, "netlist", "rleaf.spice"))
    assert_refused(work, [path], "rleaf.spice")


def test_no_gds_is_refused(work):
    cases.Case().write(work)
    assert_refused(work, [], "no GDS given")
