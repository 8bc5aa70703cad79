import os

import numpy as np
import pytest

from common import ROOT
from sizing import driver, largesignal
from sizing import sizes as size_file

SIZES = os.path.join(ROOT, "designs", "lshift.sizes")
RATED_LENGTH_UM = 0.6           # hv devices that carry channel current at a large drain voltage


def chosen():
    return size_file.read(SIZES)


def netlist(work, changes=None, form=None):
    sizes = driver.form_sizes(chosen(), form or chosen()["supply_form"])
    sizes.update(changes or {})
    return driver.write_netlist(sizes, work)


# SCHEMATIC WRITER

@pytest.mark.parametrize("form", ["diode", "rail", "drop", "split"])
def test_every_form_is_written(work, form):
    text = netlist(work, form=form)
    assert ".subckt gintar_lshift in ctl ctl_b vddl vdd vss" in text
    assert f"{form} supply form" in text.splitlines()[0]
    assert len(driver.devices(text)) >= 14


def test_python_and_tcl_read_the_same_sizes(work):
    text = netlist(work)
    read = chosen()
    devices = {device.label: device for device in driver.devices(text)}
    assert devices["Mn1"].width_um == read["pulldown_um"]
    assert devices["Mpc2"].width_um == read["outer_pmos_um"]
    assert devices["Mpd"].length_um == read["diode_length_um"]


def test_hv_devices_keep_the_rated_length(work):
    for device in driver.devices(netlist(work)):
        if device.kind.startswith("hv"):
            assert device.length_um >= RATED_LENGTH_UM, device


def test_long_gate_is_split_into_equal_segments(work):
    text = netlist(work, {"bleeder_length_um": 50.0})
    segments = [device for device in driver.devices(text) if device.label.startswith("Mnl_s")]
    assert [device.length_um for device in segments] == pytest.approx([50.0 / 3] * 3, rel=1e-4)
    assert segments[0].drain == "vr" and segments[-1].source == "vss"
    assert segments[0].source == segments[1].drain


def test_reservoir_is_repeated_plates(work):
    plates = driver.plates(netlist(work, {"reservoir_pf": 20.0}))
    reservoir = [plate for plate in plates if plate[0].startswith("Cr")]
    assert len(reservoir) == 3
    total = sum(1.5e-3 * w * l + 0.04e-3 * 2 * (w + l) for _, w, l in reservoir)
    assert total == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("changes, message", [
    ({"supply_form": "ladder"}, "supply_form"),
    ({"pulldown_um": 0.0}, "not a positive number"),
    ({"pulldown_um": -2.0}, "not a positive number"),
    ({"pass_um": 5.0}, "not used"),
])
def test_bad_sizes_are_refused(work, changes, message):
    sizes = chosen()
    sizes.update(changes)
    with pytest.raises(driver.DriverError, match=message):
        driver.write_netlist(sizes, work)


def test_missing_size_is_refused(work):
    sizes = chosen()
    del sizes["reservoir_pf"]
    with pytest.raises(driver.DriverError, match="needs reservoir_pf"):
        driver.write_netlist(sizes, work)


def test_missing_size_file_is_refused(work):
    with pytest.raises(size_file.SizesError):
        size_file.read(os.path.join(work, "none.sizes"))


# MEASUREMENTS

def waves(columns, stop=10e-9, points=1001):
    times = np.linspace(0, stop, points)
    return largesignal.Waves(times, {name: function(times) for name, function in columns.items()})


def test_terminal_peaks_take_the_larger_magnitude_in_either_order():
    terminals = {"device": ("v(d)", "v(g)", "0")}
    for gate, expected in ((lambda t: 3.1 * np.sin(2e9 * t) + 0.1, 3.2), (lambda t: -3.1 * np.sin(2e9 * t) - 0.1, 3.2)):
        found = driver.terminal_peaks(waves({"v(d)": lambda t: 0 * t, "v(g)": gate}), 0.0, 10e-9, terminals)
        assert found["device vgs"] == pytest.approx(expected, rel=2e-3)
        assert found["device vgd"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("output", ["", "levels 1 2 3\n", "levels 1 2 x 4 5\n", "levels 1 2 3 4 5\nlevels 1 2 3 4 5\n",
                                    "levels 1 2 nan 4 5\n"])
def test_unreadable_operating_point_fails(output):
    with pytest.raises(driver.DriverError):
        driver.numbers(output, "levels", 5)


def test_sweep_with_a_wrong_header_fails(work):
    path = os.path.join(work, "up.txt")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" v-sweep v(out)\n0 0\n0.5 1\n1 3\n")
    with pytest.raises(driver.DriverError):
        driver.read_sweep(path)


def test_peaks_pick_the_largest_of_one_group():
    peaks = driver.Peaks({"switch M1 vgd block": 3.1, "driver Mp1 vgs pass": 3.4, "switch M2 vds pass": 3.2})
    assert peaks.largest("switch") == (3.2, "switch M2 vds pass")
    assert peaks.largest("driver") == (3.4, "driver Mp1 vgs pass")
    with pytest.raises(driver.DriverError):
        peaks.largest("clamp")


def test_fractional_floor_stack_is_refused(work):
    sizes = driver.form_sizes(chosen(), "split")
    sizes["floor_diodes"] = 3.5
    with pytest.raises(driver.DriverError, match="whole number"):
        driver.write_netlist(sizes, work)
