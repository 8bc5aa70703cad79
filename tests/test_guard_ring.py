import os
import re
import sys

from common import PYTHON_EXE, ROOT, magic, run

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import guard_ring_cases as cases  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "guard_ring.py")


def drawn_shunt_cells():
    with open(os.path.join(ROOT, "designs", "primitives.tcl"), encoding="utf-8") as handle:
        return re.findall(r"^gintar::shunt (\w+)", handle.read(), re.M)


def check(work, devices, cells=("dut",), order=None):
    path = cases.write_case(os.path.join(work, "case.gds"), devices, order=order)
    return run([PYTHON_EXE, CHECK, path, *cells])


def findings(result):
    """(rule, x, y) of every FAIL line, in the order printed."""
    found = []
    for line in result.stdout.splitlines():
        match = re.match(r"FAIL \S+ (\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: ", line)
        if match:
            found.append((match.group(1), float(match.group(2)), float(match.group(3))))
        elif line.startswith("FAIL"):
            raise AssertionError(f"unparsed line: {line}")
    return found


def figure(result, label):
    match = re.search(rf"^  {re.escape(label)} .*?(?:width|by) ([\d.]+) um", result.stdout, re.M)
    assert match, f"no {label} figure in:\n{result.stdout}"
    return float(match.group(1))


def assert_pass(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("guard_ring: PASS"), result.stdout


def assert_only(result, rule, x=None, y=None):
    assert result.returncode == 1, result.stdout + result.stderr
    found = findings(result)
    assert [item[0] for item in found] == [rule], result.stdout
    if x is not None:
        assert abs(found[0][1] - x) < 0.01 and abs(found[0][2] - y) < 0.01, found


# CORRECT DEVICE
def test_correct_device_passes(work):
    result = check(work, [cases.Device()])
    assert_pass(result)
    assert figure(result, "p+ ring") == 0.5
    assert figure(result, "n+ ring") == 0.5
    assert figure(result, "NWell-nBuLay") == 1.74
    assert figure(result, "nBuLay") == 2.36


# OPEN RINGS
def test_pring_gap_of_activ_space_is_open(work):
    # Act.b (0.21 um) is the smallest gap that can be drawn in Activ
    ring = cases.Ring(0.6, cuts=(("top", 3.0, 0.21),))
    result = check(work, [cases.Device(p_rings=[ring])])
    # top side of the ring starts at x = -1.1 and spans y = 2.6 to 3.1
    assert_only(result, "pring.closed", -1.1 + 3.0 + 0.105, 2.85)


def test_pring_gap_of_one_grid_step_is_open(work):
    ring = cases.Ring(0.6, cuts=(("left", 1.5, cases.GRID),))
    result = check(work, [cases.Device(p_rings=[ring])])
    assert_only(result, "pring.closed", -0.85, -1.1 + 1.5 + 0.0025)


def test_pring_cut_in_psd_only_is_open(work):
    # the Activ stays closed but 0.31 um of it (pSD.b) is n+
    ring = cases.Ring(0.6, implant_cuts=(("bottom", 2.0, 0.31),))
    result = check(work, [cases.Device(p_rings=[ring])])
    assert result.returncode == 1, result.stdout
    assert [item[0] for item in findings(result)][0] == "pring.closed", result.stdout


def test_nring_gap_of_activ_space_is_open(work):
    ring = cases.Ring(0.62, cuts=(("right", 1.0, 0.21),))
    result = check(work, [cases.Device(n_ring=ring)])
    # right side of the n+ ring spans x = 6.34 to 6.84 and starts at y = -2.84
    assert_only(result, "nring.closed", 6.59, -2.84 + 1.0 + 0.105)


def test_nwell_ring_cut_is_open(work):
    # NWell and the n+ ring are cut at the same place, so the p-well meets the substrate
    device = cases.Device(nwell_cuts=(("right", 1.0, 0.62),),
                          n_ring=cases.Ring(0.62, cuts=(("right", 0.38, 0.62),)))
    result = check(work, [device])
    assert result.returncode == 1, result.stdout
    assert sorted(item[0] for item in findings(result)) == ["nmosi.d", "nring.closed"], result.stdout


# RING WIDTHS AND CONTACTS
def test_pring_width_one_step_under_limit_fails(work):
    narrow = cases.Ring(0.6, width=(0.5, 0.295, 0.5, 0.5))
    result = check(work, [cases.Device(p_rings=[narrow])])
    assert_only(result, "pring.width")


def test_pring_width_at_limit_passes(work):
    result = check(work, [cases.Device(p_rings=[cases.Ring(0.6, width=(0.3,) * 4)])])
    assert_pass(result)
    assert figure(result, "p+ ring") == 0.3


def test_narrowest_side_is_reported_in_both_orders(work):
    for widths in ((0.4, 0.5, 0.6, 0.5), (0.6, 0.5, 0.4, 0.5)):
        result = check(work, [cases.Device(p_rings=[cases.Ring(0.6, width=widths)])])
        assert_pass(result)
        assert figure(result, "p+ ring") == 0.4, widths


def test_pring_without_contact_fails(work):
    result = check(work, [cases.Device(p_rings=[cases.Ring(0.6, contacts="none")])])
    assert_only(result, "pring.contact")


def test_tie_reach_just_past_limit_fails(work):
    # one Cont on the left side ends 0.33 um inside the ring's outer edge, and the
    # ring is the device length plus 2.2 um long, so the right end lies at length + 1.87
    passing = cases.Device(length=4.13, p_rings=[cases.Ring(0.6, contacts="one")])
    assert_pass(check(work, [passing]))
    failing = cases.Device(length=4.135, p_rings=[cases.Ring(0.6, contacts="one")])
    assert_only(check(work, [failing]), "pring.contact")


def test_nring_without_contact_fails(work):
    result = check(work, [cases.Device(n_ring=cases.Ring(0.62, contacts="none"))])
    assert_only(result, "nring.contact")


def test_pring_in_nwell_fails(work):
    # the NWell ring reaches 0.1 um over the p+ ring
    result = check(work, [cases.Device(nwell_gap=-0.1, n_ring=cases.Ring(0.72))])
    assert result.returncode == 1, result.stdout
    assert "pring.pwell" in [item[0] for item in findings(result)], result.stdout


def test_nring_off_nwell_fails(work):
    # the n+ ring starts 0.1 um inside the p-well
    result = check(work, [cases.Device(n_ring=cases.Ring(-0.1))])
    assert result.returncode == 1, result.stdout
    assert "nring.nwell" in [item[0] for item in findings(result)], result.stdout


def test_nwell_nbl_ring_one_step_under_limit_fails(work):
    thin = cases.Device(nwell_width=0.615, n_ring=cases.Ring(0.1, width=(0.3,) * 4))
    assert_only(check(work, [thin]), "nmosi.d")
    wide = cases.Device(nwell_width=0.62, n_ring=cases.Ring(0.1, width=(0.3,) * 4))
    result = check(work, [wide])
    assert_pass(result)
    assert figure(result, "NWell-nBuLay") == 0.62


def test_passing_nwell_ring_counts_in_both_orders(work):
    # a narrow inner ring with a wide one outside it, and the reverse
    for inner, outer in ((0.5, 1.74), (1.74, 0.5)):
        device = cases.Device(nwell_width=inner, extra_nwell=((1.0, outer),),
                              n_ring=cases.Ring(0.1, width=(0.3,) * 4), nbl=(6.0,) * 4)
        result = check(work, [device])
        assert_pass(result)
        assert figure(result, "NWell-nBuLay") == 1.74, (inner, outer)


# BURIED LAYER
def compact(margin):
    # NWell 0.39 um from the p+ ring (nmosi.c) and the n+ ring close inside it,
    # so that nBuLay at the nmosi.b minimum still lies under the whole n+ ring
    return cases.Device(nwell_gap=0.39, nwell_width=1.2, n_ring=cases.Ring(0.05), nbl=(margin,) * 4)


def test_nbl_enclosure_at_minimum_passes(work):
    result = check(work, [compact(1.24)])
    assert_pass(result)
    assert figure(result, "nBuLay") == 1.24


def test_nbl_enclosure_one_step_short_fails(work):
    assert_only(check(work, [compact(1.235)]), "nmosi.b")


def test_nbl_enclosure_smallest_side_in_both_orders(work):
    for margins in ((1.5, 2.36, 2.0, 2.36), (2.0, 2.36, 1.5, 2.36)):
        device = cases.Device(nwell_gap=0.39, nwell_width=1.0, n_ring=cases.Ring(0.05), nbl=margins)
        result = check(work, [device])
        assert_pass(result)
        assert figure(result, "nBuLay") == 1.5, margins


def test_nbl_one_step_short_of_device_fails(work):
    # nBuLay ends one grid step inside the device's right edge (x = 4.0)
    margin = -(0.6 + 0.5 + cases.GRID)
    result = check(work, [cases.Device(nbl=(2.36, 2.36, margin, 2.36))])
    assert result.returncode == 1, result.stdout
    found = findings(result)
    cover = [item for item in found if item[0] == "nbl.cover"]
    assert cover and abs(cover[0][1] - 3.9975) < 0.01, result.stdout


def test_no_nbl_fails(work):
    result = check(work, [cases.Device(nbl=None)])
    assert result.returncode == 1, result.stdout
    assert "nbl.cover" in [item[0] for item in findings(result)], result.stdout


def region(*rect):
    import klayout.db as db
    return db.Region(cases.box(*rect))


def wide_pwell(**changes):
    # NWell 3 um out from the p+ ring, leaving room for shapes in the isolated p-well
    return cases.Device(nwell_gap=3.0, nbl=(4.74,) * 4, **changes)


def test_nbl_in_two_parts_leaves_pwell_on_substrate(work):
    # an nBuLay island under the device and its p+ ring, and a frame under the NWell ring
    island = region(-2.34, -2.34, 6.34, 4.34)
    frame = cases.frame((-7.84, -7.84, 11.84, 9.84), (1.74,) * 4)
    device = cases.Device(nwell_gap=5.0, nbl=None, extra=((cases.NBULAY, island + frame),))
    result = check(work, [device])
    assert_only(result, "nbl.cover")
    assert "of the isolated p-well lie off nBuLay" in result.stdout


def test_nbl_hole_in_pwell_fails(work):
    result = check(work, [wide_pwell(remove=((cases.NBULAY, region(1.2, 4.1, 2.8, 5.7)),))])
    assert_only(result, "nbl.cover", 2.0, 4.9)


def test_nbl_block_across_pwell_fails(work):
    result = check(work, [wide_pwell(extra=((cases.NBULAY_BLOCK, region(-4.0, 4.1, 8.0, 4.6)),))])
    assert_only(result, "nbl.cover", 2.0, 4.35)


def test_nring_on_unconnected_nwell_fails(work):
    # the only n+ ring sits on a second NWell ring over an nBuLay frame of its own,
    # across p-substrate from the isolation ring
    first = cases.frame((-2.84, -2.84, 6.84, 4.84), (0.5,) * 4)
    outer = (-8.58, -8.58, 12.58, 10.58)
    second = cases.frame(outer, (0.5,) * 4)
    device = cases.Device(
        n_ring=cases.Ring(0.62, contacts="none"), extra_nwell=((4.0, 1.74),),
        remove=((cases.ACTIV, first),),
        extra=((cases.ACTIV, second), (cases.CONT, cases.contacts(outer, (0.5,) * 4, "all", second)),
               (cases.NBULAY, cases.frame((-9.2, -9.2, 13.2, 11.2), (1.74,) * 4))))
    assert_only(check(work, [device]), "nring.nwell")


def test_nwell_under_a_finger_fails(work):
    device = cases.Device(extra=((cases.NWELL, region(2.2, 0.5, 3.2, 1.5)),))
    assert_only(check(work, [device]), "device.pwell", 2.7, 1.0)


def test_device_on_nwell_island_is_found(work):
    second = ((cases.ACTIV, region(5.2, 0.0, 6.6, 2.0)), (cases.GATPOLY, region(5.7, -0.2, 6.15, 2.2)),
              (cases.NWELL, region(4.9, -0.3, 6.9, 2.3)))
    result = check(work, [cases.Device(p_rings=[cases.Ring(3.0)], extra=second)])
    assert result.returncode == 1, result.stdout
    assert "device.pwell" in [item[0] for item in findings(result)], result.stdout
    assert "(2 devices," in result.stdout, result.stdout


def test_gatpoly_across_rings_opens_them(work):
    # no source/drain implant reaches the Activ under poly
    result = check(work, [cases.Device(extra=((cases.GATPOLY, region(1.0, -3.0, 1.45, 0.0)),))])
    rules = [item[0] for item in findings(result)]
    assert result.returncode == 1, result.stdout
    assert "pring.closed" in rules and "nring.closed" in rules, result.stdout


def test_cont_off_the_ring_does_not_count(work):
    # the cut overlaps the ring's inner edge by one grid step
    device = cases.Device(p_rings=[cases.Ring(0.6, contacts="none")],
                          extra=((cases.CONT, region(1.0, -0.605, 1.16, -0.445)),))
    assert_only(check(work, [device]), "pring.contact")


def test_nbl_generated_under_wide_nwell_counts(work):
    # drawn nBuLay stops 1.6 um into a 4 um NWell ring, and the n+ ring lies in the
    # ring's middle, on the nBuLay that NWell wider than 3 um generates
    device = cases.Device(nwell_width=4.0, n_ring=cases.Ring(1.75), nbl=(2.22,) * 4)
    result = check(work, [device])
    assert_pass(result)
    # generated nBuLay ends 1 um inside the NWell ring's outer edge: 0.62 + 4.0 - 1.0
    assert figure(result, "nBuLay") == 3.62
    narrow = cases.Device(nwell_width=2.0, n_ring=cases.Ring(0.75), nbl=(1.22,) * 4)
    result = check(work, [narrow])
    assert result.returncode == 1, result.stdout
    assert "nbl.cover" in [item[0] for item in findings(result)], result.stdout


# SEVERAL DEVICES AND NO DEVICE
def two_devices(faulty):
    gap = cases.Ring(0.6, cuts=(("top", 3.0, 0.21),))
    devices = [cases.Device(x=0.0), cases.Device(x=30.0)]
    devices[faulty].p_rings = [gap]
    return devices


def test_second_device_faulty(work):
    result = check(work, two_devices(1))
    assert_only(result, "pring.closed", 30.0 - 1.1 + 3.105, 2.85)
    assert "dut FAIL (2 devices, 1 finding)" in result.stdout


def test_first_device_faulty(work):
    result = check(work, two_devices(0), order=[1, 0])
    assert_only(result, "pring.closed", -1.1 + 3.105, 2.85)
    assert "dut FAIL (2 devices, 1 finding)" in result.stdout


def test_devices_far_apart_pass(work):
    # figures are searched near each device, not over the extent of a layer
    result = check(work, [cases.Device(x=-2100000.0), cases.Device(x=2100000.0)])
    assert_pass(result)
    assert figure(result, "nBuLay") == 2.36


def test_cell_without_device_fails(work):
    result = check(work, [cases.Device(gates=False)])
    assert_only(result, "device")


# INPUTS
def test_empty_cell_fails(work):
    result = check(work, [])
    assert_only(result, "device")
    assert "the cell is empty" in result.stdout


def test_coordinates_past_range_fail_cleanly(work):
    # the NWell ring ends 0.5 um short of the largest coordinate at 1 nm
    result = check(work, [cases.Device(x=2147475.685)])
    assert result.returncode == 2, result.stdout + result.stderr
    assert "coordinate range" in result.stderr, result.stderr


def test_missing_file_fails(work):
    result = run([PYTHON_EXE, CHECK, os.path.join(work, "none.gds"), "dut"])
    assert result.returncode == 2, result.stdout
    assert "no such file" in result.stderr


def test_unknown_cell_fails(work):
    result = check(work, [cases.Device()], cells=("dut", "nosuchcell"))
    assert result.returncode == 2, result.stdout
    assert "no cell nosuchcell" in result.stderr


def test_garbled_file_fails(work):
    path = cases.write_case(os.path.join(work, "case.gds"), [cases.Device()])
    with open(path, "rb") as handle:
        data = bytearray(handle.read())
    data[100:400] = bytes(range(256)) + bytes(44)
    with open(path, "wb") as handle:
        handle.write(data)
    result = run([PYTHON_EXE, CHECK, path, "dut"])
    assert result.returncode == 2, result.stdout + result.stderr


def test_no_cell_named_fails(work):
    path = cases.write_case(os.path.join(work, "case.gds"), [cases.Device()])
    result = run([PYTHON_EXE, CHECK, path])
    assert result.returncode != 0, result.stdout


# DRAWN SHUNT CELLS
def test_make_checks_every_drawn_shunt(work):
    with open(os.path.join(ROOT, "Makefile"), encoding="utf-8") as handle:
        listed = re.search(r"^SHUNT_CELLS := (.*)$", handle.read(), re.M)
    assert listed, "no SHUNT_CELLS in the Makefile"
    assert sorted(listed.group(1).split()) == sorted(drawn_shunt_cells())


def test_drawn_shunt_cells_pass(work):
    result = magic(os.path.join(ROOT, "tests", "cases", "shunt_views.tcl"), work)
    assert result.returncode == 0, result.stderr[-2000:]
    cells = drawn_shunt_cells()
    assert len(cells) == 5, cells
    for cell in cells:
        outcome = run([PYTHON_EXE, CHECK, os.path.join(work, "gds", cell + ".gds"), cell])
        assert_pass(outcome)
        # both tap rings are 0.5 um wide (ring), the NWell ring is 2 x 0.62 + 0.5 =
        # 1.74 um (ntap_enclosure on both sides of the n+ ring), and nBuLay reaches
        # 0.62 + 1.74 = 2.36 um past the p+ ring (pring_nwell plus the NWell ring)
        assert figure(outcome, "p+ ring") == 0.5, cell
        assert figure(outcome, "n+ ring") == 0.5, cell
        assert figure(outcome, "NWell-nBuLay") == 1.74, cell
        assert figure(outcome, "nBuLay") == 2.36, cell
