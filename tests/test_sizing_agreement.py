import os
import random
import sys

from common import ROOT

sys.path.insert(0, ROOT)

from sizing import agreement, equations, ideal, ideal_spice, network, sweeps  # noqa: E402
from sizing.network import Device, Hybrid, Ladder  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
DEVICES = os.path.join(ROOT, "sizing", "devices.csv")
STAND_IN = os.path.join(CASES, "sizing_devices_standin.csv")
WRDATA = os.path.join(CASES, "sizing_wrdata.txt")
WRDATA_COLUMNS = ["s21db_n1_pass", "s11db_n1_pass"]
WRDATA_FREQUENCIES = [4.0e9, 5.5e9, 7.0e9]


def raises(error, function, *arguments):
    try:
        function(*arguments)
    except error as problem:
        return str(problem)
    raise AssertionError(f"{function.__name__} did not raise {error.__name__}")


def one_key(values):
    return {("stage", "n2", "pass", "s21_db"): values}


def write(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def wrdata_lines():
    with open(WRDATA, encoding="utf-8") as handle:
        return handle.read().splitlines()


# LIMIT
def test_limit_exactly_passes(work):
    # 0.4 - 0.3 is 0.10000000000000003 in binary
    for python_db, spice_db in ((-20.0, -20.1), (-0.3, -0.4), (-0.4, -0.3)):
        result = agreement.compare(one_key([(5.5e9, python_db)]), one_key([(5.5e9, spice_db)]))
        assert result.passed, result.summary()


def test_limit_just_past_fails(work):
    for python_db, spice_db in ((-20.0, -20.1001), (-20.1001, -20.0)):
        result = agreement.compare(one_key([(5.5e9, python_db)]), one_key([(5.5e9, spice_db)]))
        assert not result.passed, result.summary()


# WORST POINT
def test_worst_point_in_any_order(work):
    frequencies = [4.0e9 + 0.05e9 * index for index in range(61)]
    offsets = [0.001 * (index % 7) for index in range(61)]
    offsets[37] = 0.0625
    python = [(frequency, -1.0 - 0.01 * index) for index, frequency in enumerate(frequencies)]
    spice = [(frequency, value + offset) for (frequency, value), offset in zip(python, offsets)]
    worst_frequency = frequencies[37]
    generator = random.Random(5)
    for first, second in ((python, spice), (spice, python)):
        for order in ("as given", "reversed", "shuffled"):
            left, right = list(first), list(second)
            if order == "reversed":
                left.reverse()
            elif order == "shuffled":
                generator.shuffle(left)
                generator.shuffle(right)
            points = {("coupling", "k0.3", "block", "s11_db"): left, ("stage", "n2", "pass", "s21_db"): right}
            other = {("coupling", "k0.3", "block", "s11_db"): right, ("stage", "n2", "pass", "s21_db"): left}
            result = agreement.compare(points, other)
            assert result.worst.frequency == worst_frequency, (order, result.summary())
            assert abs(result.worst.difference - 0.0625) < 1e-12, result.summary()
            assert result.passed


def test_worst_point_names_its_network(work):
    frequencies = [5.0e9, 5.5e9, 6.0e9]
    python = {("stage", label, state, quantity): [(frequency, -3.0) for frequency in frequencies]
              for label in ("n1", "n2") for state in ("pass", "block") for quantity in ("s21_db", "s11_db")}
    spice = {key: list(values) for key, values in python.items()}
    spice[("stage", "n2", "block", "s11_db")] = [(6.0e9, -3.0), (5.0e9, -3.0), (5.5e9, -3.2)]
    result = agreement.compare(python, spice)
    worst = result.worst
    assert (worst.sweep, worst.network, worst.state, worst.quantity, worst.frequency) == \
        ("stage", "n2", "block", "s11_db", 5.5e9), result.summary()
    assert not result.passed
    assert "| stage | n2 | block | s11_db | 5.500 |" in result.table()


# STRUCTURE
def test_missing_frequency_fails(work):
    python = one_key([(5.0e9, -1.0), (5.5e9, -1.0), (6.0e9, -1.0)])
    message = raises(agreement.AgreementError, agreement.compare, python,
                     one_key([(5.0e9, -1.0), (6.0e9, -1.0)]))
    assert "5.500000 GHz" in message, message
    raises(agreement.AgreementError, agreement.compare, one_key([(5.0e9, -1.0), (6.0e9, -1.0)]),
           one_key([(5.0e9, -1.0), (5.5e9, -1.0), (6.0e9, -1.0)]))
    raises(agreement.AgreementError, agreement.compare, python, {})


def test_duplicated_frequency_fails(work):
    python = one_key([(5.0e9, -1.0), (5.5e9, -1.0), (6.0e9, -1.0)])
    spice = one_key([(5.0e9, -1.0), (5.5e9, -1.0), (5.5e9, -1.0), (6.0e9, -1.0)])
    message = raises(agreement.AgreementError, agreement.compare, python, spice)
    assert "twice" in message, message
    raises(agreement.AgreementError, agreement.compare, spice, python)


def test_wrdata_reads(work):
    data = ideal_spice.parse(WRDATA, WRDATA_COLUMNS, WRDATA_FREQUENCIES)
    assert data["s11db_n1_pass"] == [(4.0e9, -18.0), (5.5e9, -17.0), (7.0e9, -16.0)], data


def test_missing_output_file_fails(work):
    raises(ideal_spice.SpiceOutputError, ideal_spice.parse, os.path.join(work, "no_such.txt"),
           WRDATA_COLUMNS, WRDATA_FREQUENCIES)


def test_garbled_output_fails(work):
    lines = wrdata_lines()
    variants = {
        "garbled": lines[:2] + [" 5.50000000e+09 -3.3000x000e-01 -1.70000000e+01"] + lines[3:],
        "short_line": lines[:2] + [" 5.50000000e+09 -3.30000000e-01"] + lines[3:],
        "nan": lines[:2] + [" 5.50000000e+09 nan -1.70000000e+01"] + lines[3:],
        "no_column": [" frequency       s21db_n1_pass   s11db_n1_block"] + lines[1:],
        "fewer_points": lines[:3],
        "missing_frequency": lines[:2] + [" 5.60000000e+09 -3.30000000e-01 -1.70000000e+01"] + lines[3:],
        "empty": [],
    }
    for name, text in variants.items():
        path = write(work, f"{name}.txt", "\n".join(text) + "\n")
        raises(ideal_spice.SpiceOutputError, ideal_spice.parse, path, WRDATA_COLUMNS, WRDATA_FREQUENCIES)


def test_device_table_refused(work):
    raises(network.DevicesError, network.read_devices, os.path.join(work, "no_such.csv"))
    with open(STAND_IN, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    assert len(network.read_devices(STAND_IN)) == len(lines) - 1
    variants = {
        "no_column": [lines[0].replace(",coff_ff", "")] + [line.rsplit(",", 1)[0] for line in lines[1:]],
        "not_number": lines[:5] + [lines[5].replace(",0.45,", ",0.4x5,")] + lines[6:],
        "short_row": lines[:5] + [lines[5].rsplit(",", 1)[0]] + lines[6:],
        "twice": lines + [lines[3]],
        "width": lines[:5] + [lines[5].replace("tt,10,", "tt,11,", 1)] + lines[6:],
        "heading_only": lines[:1],
    }
    for name, text in variants.items():
        path = write(work, f"{name}.csv", "\n".join(text) + "\n")
        raises(network.DevicesError, network.read_devices, path)


# HAND CALCULATIONS
def test_equation_two_by_hand(work):
    # Two 10 ohm devices at one node: |S21| = 2 / (2 + 50 * 2 / 10) = 1/6
    expected = -15.563
    assert abs(equations.db(equations.isolation(2, 10.0)) - expected) < 1e-3
    device = Device("hand", 100.0, ron=10.0, roff=1e6, coff=1e-15)
    response = network.response(Ladder(device, 2), [5.5e9], "block")
    assert abs(response.s21_db[0] - expected) < 1e-3, response.s21_db


def test_equation_three_by_hand(work):
    # Three off devices of 2 kohm and 100 fF at 5.5 GHz, no line:
    # 2 + 50 * 3 / 2000 = 2.075, 50 * 3 * 2 pi 5.5e9 * 100e-15 = 0.51836,
    # |S21| = 2 / hypot(2.075, 0.51836) = 0.93512, -0.5827 dB
    expected = -0.5827
    assert abs(equations.db(equations.insertion(3, 2000.0, 100e-15, 5.5e9)) - expected) < 1e-3
    device = Device("hand", 300.0, ron=5.0, roff=2000.0, coff=100e-15)
    response = network.response(Ladder(device, 3), [5.5e9], "pass")
    assert abs(response.s21_db[0] - expected) < 1e-3, response.s21_db


def test_uncoupled_hybrid_is_three_stage_ladder(work):
    device = network.corner_devices(network.read_devices(STAND_IN), "tt")[25]
    frequencies = [4.0e9, 5.5e9, 7.0e9]
    for state in network.STATES:
        ladder = network.response(Ladder(device, 3, 0.4e-9, 0.5), frequencies, state)
        hybrid = network.response(Hybrid(device, 0.4e-9, 0.0, 0.5), frequencies, state)
        assert abs(ladder.s21 - hybrid.s21).max() < 1e-12
        assert abs(ladder.s11 - hybrid.s11).max() < 1e-12


# PYTHON AND NGSPICE
def test_ideal_sweeps_agree(work):
    assert os.path.exists(DEVICES), "sizing/devices.csv is not there"
    study = ideal.run(DEVICES, work)
    assert [choice.stages for choice in study.stages.choices] == [1, 2, 3, 4]
    assert [point.coupling for point in study.coupling.points] == [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    networks = len(study.stages.networks) + len(study.coupling.networks)
    assert study.agreement.count == networks * 2 * 2 * 61, study.agreement.count
    assert study.agreement.passed, study.agreement.summary()


def test_series_resistance_agrees(work):
    device = network.corner_devices(network.read_devices(STAND_IN), "tt")[10]
    networks = {"n3": Ladder(device, 3, 0.45e-9, 1.5), "k0.3": Hybrid(device, 0.4e-9, 0.3, 1.5)}
    frequencies = [4.0e9 + 0.25e9 * index for index in range(13)]
    spice = {("check",) + key: values for key, values in
             ideal_spice.simulate("series resistance", networks, frequencies, work, "resistance").items()}
    python = ideal.python_points("check", networks, frequencies)
    result = agreement.compare(python, spice)
    assert result.passed and result.worst.difference < 1e-4, result.summary()


def test_stage_width_is_least_that_isolates(work):
    devices = network.read_devices(STAND_IN)
    with open(STAND_IN, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    reversed_path = write(work, "reversed.csv", "\n".join([lines[0]] + lines[:0:-1]) + "\n")
    first = sweeps.stage_sweep(devices, stages=(3,))
    second = sweeps.stage_sweep(network.read_devices(reversed_path), stages=(3,))
    chosen = first.choices[0]
    assert chosen.network.device.width_um == second.choices[0].network.device.width_um
    assert not chosen.limited_by_table
    assert chosen.isolation_corner_db >= sweeps.ISOLATION_TARGET_DB

    # the next narrower width, matched the same way, falls short of the target
    slow = {device.width_um: device for device in network.corner_devices(devices, "ss_hot")}
    narrower = max(width for width in slow if width < chosen.network.device.width_um)
    typical = {device.width_um: device for device in network.corner_devices(devices, "tt")}
    match = sweeps.match_section(typical[narrower], 3)
    isolation = sweeps.isolation_db(network.Ladder(slow[narrower], 3, match.inductance), [sweeps.CENTRE])[0]
    assert isolation < sweeps.ISOLATION_TARGET_DB, (narrower, isolation)


def test_grouped_table_keeps_the_worst_network_in_either_order(work):
    small = agreement.Point("stage", "n2", "pass", "s21_db", 5.5e9, -0.40, -0.41)
    large = agreement.Point("stage", "n3", "pass", "s21_db", 5.6e9, -0.40, -0.45)
    other = agreement.Point("stage", "n3", "block", "s21_db", 5.6e9, -40.0, -40.0)
    for rows in ([small, large, other], [other, large, small]):
        table = agreement.Agreement(0.1, large, rows, 3).grouped_table()
        lines = [line for line in table.splitlines() if line.startswith("| stage | pass")]
        assert len(lines) == 1 and "| n3 |" in lines[0] and "5.600" in lines[0], table
