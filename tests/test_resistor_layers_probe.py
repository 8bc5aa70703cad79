import os

import klayout.db as db

from test_resistor_layers import (assert_faults, assert_pass, assert_refused, check, faults, rewrite,
                                  run_check, view)
import resistor_layer_cases as cases

NSD_BLOCK = (7, 21)
NBULAY_BLOCK = (32, 21)
THICK_OXIDE = (44, 0)
FULL = (-0.18, -0.18, 1.18, 5.18)      # implant at the limit around cases.BODY


# HELPERS
def write_views(work, case):
    """Writes the .mag view and schematic of a case and returns the path its GDS must take."""
    case.gds = False
    return case.write(work)


def layout_of(case, dbu=cases.DBU, name=None):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name or case.cell)
    for key, rects in case.shapes().items():
        for rect in rects:
            top.shapes(layout.layer(*key)).insert(db.DBox(*rect))
    return layout, top


def save(layout, path):
    layout.write(path)
    return path


def gds_at(work, case, dbu):
    path = write_views(work, case)
    return save(layout_of(case, dbu)[0], path)


def drawn_with(work, case, *shapes):
    """Writes a case whose GDS also holds (layer, rect) shapes on layers the generator does not draw."""
    layout, top = layout_of(case)
    for key, rect in shapes:
        top.shapes(layout.layer(*key)).insert(db.DBox(*rect))
    return save(layout, write_views(work, case))


def schematic(work, text, name="rcell.spice"):
    path = view(work, "netlist", name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def row(count):
    """Bodies of cases.BODY's size, 3 um apart."""
    return [[(3.0 * index, 0.0, 3.0 * index + 1.0, 5.0)] for index in range(count)]


def assert_not_passed(result):
    """Exit 1 with a fault or exit 2 with a message, never a pass or a traceback."""
    assert result.returncode in (1, 2), result.stdout + result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    if result.returncode == 1:
        assert faults(result), result.stdout
    else:
        assert result.stderr.startswith("resistor_layers: "), result.stderr


# IMPLANT SHAPES IN THE GDS
# A hole in nSD over the body leaves rppd in the middle of the resistor
def test_nsd_with_hole_over_body_fails(work):
    pieces = [(-0.18, -0.18, 0.4, 5.18), (0.6, -0.18, 1.18, 5.18),
              (0.4, -0.18, 0.6, 2.4), (0.4, 2.6, 0.6, 5.18)]
    case = cases.Case(missing=("nSD",), extra=tuple((cases.NSD, piece) for piece in pieces))
    assert_faults(check(work, case), "nSD covers it by less than 0.18 um")


def test_nsd_notch_one_step_into_margin_fails(work):
    pieces = [(-0.18, -0.18, 1.18, 2.0), (-0.18 + cases.GRID, 2.0, 1.18, 3.0), (-0.18, 3.0, 1.18, 5.18)]
    case = cases.Case(missing=("nSD",), extra=tuple((cases.NSD, piece) for piece in pieces))
    assert_faults(check(work, case), "nSD covers it by less than 0.18 um")


# Pieces that abut or overlap are one implant on the mask
def test_nsd_of_abutting_pieces_passes(work):
    for pieces in ([(-0.18, -0.18, 1.18, 2.5), (-0.18, 2.5, 1.18, 5.18)],
                   [(-0.18, -0.18, 0.5, 5.18), (0.5, -0.18, 1.18, 5.18)]):
        case = cases.Case(missing=("nSD",), extra=tuple((cases.NSD, piece) for piece in pieces))
        assert_pass(check(work, case))


def test_nsd_of_overlapping_pieces_passes(work):
    pieces = [(-0.18, -0.18, 1.18, 3.0), (-0.18, 2.0, 1.18, 5.18)]
    case = cases.Case(missing=("nSD",), extra=tuple((cases.NSD, piece) for piece in pieces))
    assert_pass(check(work, case))


def test_nsd_as_path_passes(work):
    case = cases.Case(missing=("nSD",))
    layout, top = layout_of(case)
    path = db.DPath([db.DPoint(0.5, -0.18), db.DPoint(0.5, 5.18)], 1.36)
    top.shapes(layout.layer(*cases.NSD)).insert(path)
    assert_pass(run_check(work, [save(layout, write_views(work, case))]))


def placed_in_subcell(case, key, rect):
    """Draws rect in a subcell turned by 90 degrees and moved, so it lands at rect in the top."""
    layout, top = layout_of(case)
    child = layout.create_cell("rimplant")
    placement = db.DTrans(db.DTrans.R90, db.DVector(7.0, -3.0))
    child.shapes(layout.layer(*key)).insert(placement.inverted() * db.DBox(*rect))
    top.insert(db.DCellInstArray(child.cell_index(), placement))
    return layout


def test_nsd_in_gds_subcell_passes(work):
    case = cases.Case(missing=("nSD",))
    layout = placed_in_subcell(case, cases.NSD, FULL)
    assert_pass(run_check(work, [save(layout, write_views(work, case))]))


def test_nbulay_in_gds_subcell_fails(work):
    case = cases.Case()
    layout = placed_in_subcell(case, cases.NBULAY, (0.5, -2.0, 6.0, 7.0))
    assert_faults(run_check(work, [save(layout, write_views(work, case))]), "nBuLay")


# DATATYPES OTHER THAN DRAWING
# nSD:block is no nSD, so without nSD:drawing the body has no n implant
# The body is also reported for lying under nSD:block, so only "no nSD" is looked for
def test_nsd_block_is_not_nsd(work):
    path = drawn_with(work, cases.Case(missing=("nSD",)), (NSD_BLOCK, FULL))
    result = run_check(work, [path])
    assert result.returncode == 1 and "has no nSD" in result.stdout, result.stdout + result.stderr


# The kit's LVS deck leaves out every poly resistor under nSD:block (polyres_exclude of its
# resistor derivations), so the body is lost from the extracted netlist just as over nBuLay.
def test_nsd_block_over_covered_body_fails(work):
    assert_not_passed(run_check(work, [drawn_with(work, cases.Case(), (NSD_BLOCK, FULL))]))


# ThickGateOx is in the same exclusion of the kit's LVS deck
def test_thick_oxide_over_body_fails(work):
    path = drawn_with(work, cases.Case(), (THICK_OXIDE, (-1.0, -1.0, 2.0, 6.0)))
    assert_not_passed(run_check(work, [path]))


def test_nbulay_block_is_not_nbulay(work):
    path = drawn_with(work, cases.Case(), (NBULAY_BLOCK, (-2.0, -2.0, 3.0, 7.0)))
    assert_pass(run_check(work, [path]))


# The kit's LVS deck subtracts nBuLay from the body, which takes nothing from a body that only abuts it
def test_body_abutting_nbulay_passes(work):
    for nbulay in ((1.0, -2.0, 6.0, 7.0), (-6.0, -2.0, 0.0, 7.0), (-2.0, 5.0, 3.0, 9.0)):
        assert_pass(check(work, cases.Case(extra=((cases.NBULAY, nbulay),))))


# BODY SHAPES
# Magic does not connect tiles that meet only at a corner. Its extraction of such a pair
# on this machine gave two rhigh devices, so the schematic holds two.
def test_bodies_touching_at_a_corner_are_two(work):
    case = cases.Case(bodies=[[(0.0, 0.0, 1.0, 5.0)], [(1.0, 5.0, 2.0, 10.0)]])
    assert_pass(check(work, case), bodies=2)


# A body in the top that overlaps one in a subcell is one resistor in silicon
def test_body_overlapping_subcell_body_is_one(work):
    leaf = cases.Case(cell="rleaf", gds=False)
    top = cases.Case(uses=[cases.Use("rleaf", transform=(1, 0, 0.0, 0, 1, 2.0))], leaves={"rleaf": leaf})
    assert_faults(check(work, top), "1 rhigh bodies in the layout, 2 rhigh resistors in the schematic")


# A body 5 nm wide has no width on a 10 nm GDS grid, which must not pass unnoticed
def test_body_lost_to_the_gds_grid_does_not_pass(work):
    case = cases.Case(bodies=[[(0.005, 0.0, 0.01, 5.0)]])
    assert_not_passed(run_check(work, [gds_at(work, case, 0.01)]))


def test_very_long_body_passes(work):
    assert_pass(check(work, cases.Case(bodies=[[(0.0, 0.0, 1.0, 4000.0)]])))


# Magic writes a non-Manhattan tile as a tri line. The triangle on top of this body
# reaches 0.82 um past the implants, so that part of the body is rppd.
def test_triangle_of_body_outside_implants_fails(work):
    path = cases.Case().write(work)
    rewrite(view(work, "mag", "rcell.mag"), "<< xpolyres >>\n", "<< xpolyres >>\ntri 0 1000 200 1200 ne\n")
    assert_not_passed(run_check(work, [path]))


# MAGSCALE AND SUBCELLS
def test_half_lambda_parent_double_lambda_child(work):
    leaf = cases.Case(cell="rleaf", magscale=(2, 1), gds=False)
    top = cases.Case(uses=[cases.Use("rleaf", transform=(1, 0, 3.005, 0, 1, 0.0))], leaves={"rleaf": leaf})
    assert_pass(check(work, top), bodies=2)


def test_double_lambda_parent_half_lambda_child(work):
    leaf = cases.Case(cell="rleaf", bodies=[[(0.005, 0.0, 1.005, 5.0)]], gds=False)
    top = cases.Case(magscale=(2, 1), uses=[cases.Use("rleaf", transform=(1, 0, 3.02, 0, 1, 0.0))],
                     leaves={"rleaf": leaf})
    assert_pass(check(work, top), bodies=2)


def eight_placements():
    turns = [(1, 0, 0, 1), (0, -1, 1, 0), (-1, 0, 0, -1), (0, 1, -1, 0),
             (1, 0, 0, -1), (0, 1, 1, 0), (-1, 0, 0, 1), (0, -1, -1, 0)]
    return [cases.Use("rleaf", f"inst{index}", (a, b, 20.0 * index + 3.0, d, e, 7.0))
            for index, (a, b, d, e) in enumerate(turns, 1)]


# Implants are at the limit around every placed body, so a misplaced one fails
def test_subcell_in_every_orientation_passes(work):
    leaf = cases.Case(cell="rleaf", bodies=[[(0.5, 1.0, 1.5, 6.0)]], gds=False)
    top = cases.Case(cell="rtop", bodies=[], uses=eight_placements(), leaves={"rleaf": leaf})
    assert_pass(check(work, top), bodies=8)


def twice_used(faulty):
    """A subcell placed twice, with nSD left off the placement named by faulty."""
    leaf = cases.Case(cell="rleaf", gds=False)
    uses = [cases.Use("rleaf", "inst1", (1, 0, 10.0, 0, 1, 0.0)), cases.Use("rleaf", "inst2", (-1, 0, 4.0, 0, -1, 20.0))]
    top = cases.Case(cell="rtop", bodies=[], uses=uses, leaves={"rleaf": leaf})
    good = top.placed_bodies()[1 - faulty]
    top.missing = ("nSD",)
    top.extra = ((cases.NSD, (good[0] - 0.18, good[1] - 0.18, good[2] + 0.18, good[3] + 0.18)),)
    return top


def test_subcell_used_twice_passes(work):
    leaf = cases.Case(cell="rleaf", gds=False)
    uses = [cases.Use("rleaf", "inst1", (1, 0, 10.0, 0, 1, 0.0)), cases.Use("rleaf", "inst2", (-1, 0, 4.0, 0, -1, 20.0))]
    top = cases.Case(cell="rtop", bodies=[], uses=uses, leaves={"rleaf": leaf})
    assert_pass(check(work, top), bodies=2)


def test_subcell_used_twice_faulty_placement_found_in_both_orders(work):
    # the first placement lies at x 10 to 11, the second at x 3 to 4
    assert_faults(check(work, twice_used(0)), "body at (10.000, 0.000) has no nSD")
    assert_faults(check(work, twice_used(1)), "body at (3.000, 15.000) has no nSD")


def test_nested_two_levels_with_turns_passes(work):
    leaf = cases.Case(cell="rleaf", gds=False)
    middle = cases.Case(cell="rmid", bodies=[], uses=[cases.Use("rleaf", transform=(0, 1, 10.0, 1, 0, 20.0))],
                        leaves={"rleaf": leaf}, gds=False)
    uses = [cases.Use("rmid", "mid1", (0, 1, -5.0, -1, 0, 30.0)), cases.Use("rmid", "mid2", (-1, 0, 40.0, 0, -1, -3.0))]
    top = cases.Case(cell="rtop", bodies=[], uses=uses, leaves={"rmid": middle})
    assert_pass(check(work, top), bodies=2)


def test_nested_two_levels_one_step_off_fails(work):
    leaf = cases.Case(cell="rleaf", gds=False)
    middle = cases.Case(cell="rmid", bodies=[], uses=[cases.Use("rleaf", transform=(0, 1, 10.0, 1, 0, 20.0))],
                        leaves={"rleaf": leaf}, gds=False)
    top = cases.Case(cell="rtop", bodies=[], uses=[cases.Use("rmid", "mid1", (0, 1, -5.0, -1, 0, 30.0))],
                     leaves={"rmid": middle}, shifts={"pSD": (0.0, cases.GRID)})
    assert_faults(check(work, top), "pSD covers it by less than 0.18 um")


def test_missing_subcell_mag_is_refused(work):
    top = cases.Case(uses=[cases.Use("rleaf")], leaves={"rleaf": cases.Case(cell="rleaf", gds=False)})
    path = top.write(work)
    os.remove(view(work, "mag", "rleaf.mag"))
    assert_refused(work, [path], "rleaf.mag")


# Magic's use line may end with the folder it found the subcell in
def test_use_line_with_library_path_passes(work):
    use = cases.Use("rleaf", transform=(1, 0, 3.0, 0, 1, 0.0))
    top = cases.Case(uses=[use], leaves={"rleaf": cases.Case(cell="rleaf", gds=False)})
    path = top.write(work)
    rewrite(view(work, "mag", "rcell.mag"), "use rleaf inst1\n", f"use rleaf inst1 {os.path.join(work, 'mag')}\n")
    assert_pass(run_check(work, [path]), bodies=2)


def test_transform_with_shear_is_refused(work):
    top = cases.Case(uses=[cases.Use("rleaf")], leaves={"rleaf": cases.Case(cell="rleaf", gds=False)})
    path = top.write(work)
    rewrite(view(work, "mag", "rcell.mag"), "transform 1 0 0 0 1 0", "transform 1 1 0 0 1 0")
    assert_refused(work, [path], "no rotation or mirror")


def test_cell_using_itself_is_refused(work):
    top = cases.Case(uses=[cases.Use("rcell")], leaves={})
    path = write_views(work, cases.Case())
    with open(view(work, "mag", "rcell.mag"), "w", encoding="utf-8") as handle:
        handle.write(cases.mag_text(top))
    save(layout_of(cases.Case())[0], path)
    assert_refused(work, [path], "contains itself")


# GDS DATABASE UNIT AND CELLS
def test_half_nanometre_gds_unit(work):
    assert_pass(run_check(work, [gds_at(work, cases.Case(), 0.0005)]))
    short = cases.Case(shifts={"nSD": (0.0005, 0.0)})
    assert_faults(run_check(work, [gds_at(work, short, 0.0005)]), "nSD covers it by less than")


def test_five_nanometre_gds_unit(work):
    assert_pass(run_check(work, [gds_at(work, cases.Case(), 0.005)]))
    short = cases.Case(shifts={"EXTBlock": (0.0, -0.005)})
    assert_faults(run_check(work, [gds_at(work, short, 0.005)]), "EXTBlock covers it by less than")


def test_gds_cell_named_otherwise_is_refused(work):
    case = cases.Case()
    path = save(layout_of(case, name="RCELL")[0], write_views(work, case))
    assert_refused(work, [path], "no cell rcell")


# A second top cell is no part of the cell checked, whatever it holds
def test_second_top_cell_is_not_read(work):
    case = cases.Case()
    layout, _ = layout_of(case)
    spare = layout.create_cell("rspare")
    spare.shapes(layout.layer(*cases.NBULAY)).insert(db.DBox(-2.0, -2.0, 3.0, 7.0))
    assert_pass(run_check(work, [save(layout, write_views(work, case))]))

    case = cases.Case(missing=("nSD",))
    layout, _ = layout_of(case)
    spare = layout.create_cell("rspare")
    spare.shapes(layout.layer(*cases.NSD)).insert(db.DBox(*FULL))
    assert_faults(run_check(work, [save(layout, write_views(work, case))]), "no nSD")


def test_empty_gds_is_refused(work):
    path = write_views(work, cases.Case())
    open(path, "wb").close()
    assert_refused(work, [path], "rcell.gds")


def test_gds_that_is_a_folder_is_refused(work):
    path = write_views(work, cases.Case())
    os.makedirs(path)
    assert_refused(work, [path], "rcell.gds")


# SCHEMATIC
def test_nested_subcircuit_used_twice(work):
    path = cases.Case(bodies=row(6)).write(work)
    schematic(work, "* rcell\n"
                    ".subckt rinner a b\nXR1 a b 0 rhigh w=1u l=5u\n.ends rinner\n"
                    ".subckt rmid a b\nXR1 a b 0 rhigh w=1u l=5u\nX1 a b rinner\n.ends rmid\n"
                    ".subckt rcell a b\nX1 a b rmid\nX2 a b rmid m=2\n.ends rcell\n")
    assert_pass(run_check(work, [path]), bodies=6)


def test_upper_case_cards(work):
    path = write_views(work, cases.Case())
    save(layout_of(cases.Case())[0], path)
    schematic(work, "* RCELL\n.SUBCKT RCELL A B\nXR1 A B 0 RHIGH W=1U L=5U M=1\n.ENDS RCELL\n")
    assert_pass(run_check(work, [path]))


# ngspice joins continuation lines across a comment line (run on this machine)
def test_instance_over_continuation_lines(work):
    path = cases.Case(bodies=row(2)).write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nXR1 a b\n+ 0 rhigh\n+ w=1u l=5u\n* two in parallel\n+ m=2\n"
                    ".ends rcell\n")
    assert_pass(run_check(work, [path]), bodies=2)


def test_commented_rhigh_is_not_counted(work):
    path = cases.Case().write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nXR1 a b 0 rhigh w=1u l=5u\n* XR2 a b 0 rhigh w=1u l=5u\n"
                    "*XR3 a b 0 rhigh\nXR4 a b 0 rppd w=1u l=5u ; rhigh\n.ends rcell\n")
    assert_pass(run_check(work, [path]))


# ngspice ends a line at " $ " and at "//" (run on this machine), so this device is rppd
# and the schematic holds no rhigh for the body.
def test_dollar_comment_naming_rhigh_is_not_the_model(work):
    path = cases.Case().write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nXR1 a b 0 rppd w=1u l=5u $ formerly rhigh\n.ends rcell\n")
    assert_faults(run_check(work, [path]), "1 rhigh bodies in the layout, 0 rhigh resistors")


def test_end_of_line_comments_after_rhigh(work):
    path = cases.Case().write(work)
    for comment in ("$ m=2", "// m=2"):
        schematic(work, f"* rcell\n.subckt rcell a b\nXR1 a b 0 rhigh w=1u l=5u {comment}\n.ends rcell\n")
        assert_pass(run_check(work, [path]))


# ngspice takes "m = 2" as m=2 (run on this machine)
def test_spaces_around_equals(work):
    path = cases.Case(bodies=row(2)).write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nXR1 a b 0 rhigh w = 1u l = 5u m = 2\n.ends rcell\n")
    assert_pass(run_check(work, [path]), bodies=2)


def test_included_rhigh_subcircuit(work):
    path = cases.Case().write(work)
    schematic(work, "* stand-in for the kit's resistor\n.subckt rhigh 1 2 bn w=1e-6 l=1e-6 m=1\n"
                    "XR1 1 2 bn rppd w=1e-6 l=1e-6\n.ends rhigh\n", "rmodels.spice")
    schematic(work, "* rcell\n.include 'rmodels.spice'\n.subckt rcell a b\nXR1 a b 0 rhigh w=1u l=5u\n"
                    ".ends rcell\n")
    assert_pass(run_check(work, [path]))


# m=0 leaves no resistor for the drawn body
def test_rhigh_with_m0_does_not_pass(work):
    assert_not_passed(check(work, cases.Case(rhigh=(0,))))


# ngspice refuses "R1 a b rhigh" with the kit's subcircuit (unknown parameter rhigh), so it is no rhigh
def test_r_card_is_not_the_kit_rhigh(work):
    path = cases.Case().write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nR1 a b rhigh w=1u l=5u\n.ends rcell\n")
    assert_faults(run_check(work, [path]), "1 rhigh bodies in the layout, 0 rhigh resistors")


def leaf_schematic(work, name="rleaf.spice"):
    schematic(work, "* rleaf\n.subckt rleaf a b\nXR1 a b 0 rhigh w=1u l=5u\n.ends rleaf\n", name)


# ngspice reads ".inc" as ".include" (run on this machine)
def test_short_include_card(work):
    path = cases.Case().write(work)
    leaf_schematic(work)
    schematic(work, "* rcell\n.inc rleaf.spice\n.subckt rcell a b\nX1 a b rleaf\n.ends rcell\n")
    assert_pass(run_check(work, [path]))


# ngspice loads one section of a library with ".lib file section" (run on this machine)
def test_lib_section(work):
    path = cases.Case().write(work)
    schematic(work, "* sections\n.lib typ\n.subckt rleaf a b\nXR1 a b 0 rhigh w=1u l=5u\n.ends rleaf\n.endl typ\n",
              "rleaf.lib")
    schematic(work, "* rcell\n.lib rleaf.lib typ\n.subckt rcell a b\nX1 a b rleaf\n.ends rcell\n")
    assert_pass(run_check(work, [path]))


def test_file_including_itself_through_dot_folder_is_refused(work):
    path = cases.Case().write(work)
    schematic(work, "* rcell\n.include ./rcell.spice\n.subckt rcell a b\nXR1 a b 0 rhigh w=1u l=5u\n.ends rcell\n")
    assert_refused(work, [path], "rcell.spice")


def test_instance_without_model_is_refused(work):
    path = cases.Case().write(work)
    schematic(work, "* rcell\n.subckt rcell a b\nXR1 w=1u\n.ends rcell\n")
    assert_refused(work, [path], "has no model")


# EXTRACTED NETLISTS
def extracted_file(work, text):
    return schematic(work, text, "rcell_extracted.spice")


# The kit's KLayout LVS deck writes rhigh with the prefix R (globals, device prefixes)
def test_extracted_r_cards_of_kit_deck(work):
    path = cases.Case().write(work)
    netlist = extracted_file(work, "* rcell\n.subckt rcell a b sub\nR$1 a b sub rhigh w=1u l=5u\n.ends rcell\n")
    assert_pass(run_check(work, [path], ("--extracted", netlist)))


def test_extracted_upper_case(work):
    path = cases.Case().write(work)
    netlist = extracted_file(work, "* RCELL\n.SUBCKT RCELL A B SUB\nX0 A B SUB RHIGH W=1U L=5U\n.ENDS RCELL\n")
    assert_pass(run_check(work, [path], ("--extracted", netlist)))


# As Magic's ext2spice wrote a pair of rhigh bodies on this machine
def test_extracted_in_magic_format(work):
    path = cases.Case(bodies=row(2)).write(work)
    netlist = extracted_file(work, "* NGSPICE file created from rcell.ext - technology: ihp-sg13g2\n\n"
                                   ".subckt rcell\n"
                                   "X0 a_40000_400000# a_40000_180000# sub rhigh l=0.95m w=0.25m\n"
                                   "X1 a_0_200000# a_0_n20000# sub rhigh l=0.95m w=0.25m\n.ends\n")
    assert_pass(run_check(work, [path], ("--extracted", netlist)), bodies=2)


def several_subcircuits(work):
    return extracted_file(work, "* rcell\n"
                                ".subckt rother a b sub\nX0 a b sub rhigh\nX1 a b sub rhigh\nX2 a b sub rhigh\n"
                                ".ends rother\n"
                                ".subckt rhalf a b sub\nX0 a b sub rhigh w=1u l=5u\n.ends rhalf\n"
                                ".subckt rcell a b sub\nX1 a b sub rhalf\n.ends rcell\n")


def test_extracted_with_several_subcircuits(work):
    path = cases.Case().write(work)
    assert_pass(run_check(work, [path], ("--extracted", several_subcircuits(work))))


def test_extracted_fewer_than_bodies_fails(work):
    path = cases.Case(bodies=row(2)).write(work)
    result = run_check(work, [path], ("--extracted", several_subcircuits(work)))
    assert_faults(result, "2 rhigh bodies in the layout, 1 rhigh devices extracted")


def test_garbled_extracted_is_refused(work):
    path = cases.Case().write(work)
    netlist = extracted_file(work, "* rcell\n.subckt rcell a b sub\nX0 a b sub rhigh\n")
    assert_refused(work, ["--extracted", netlist, path], "has no .ends")
