import re

from sizing import kit, sizes, switch

DESIGN = "designs/spst.sizes"


def raises(function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except switch.SwitchError as problem:
        return str(problem)
    raise AssertionError(f"{function.__name__}{arguments} did not raise")


def test_passives_match_the_kit_models(work):
    corner = kit.load_corners()["tt"]
    lines = []
    for index, kohm in enumerate((2, 400)):
        width, length = switch.rhigh_size(kohm)
        lines.append(f"Xr{index} r{index} 0 0 rhigh w={width:g}u l={length:g}u\nVr{index} r{index} 0 1")
    side = switch.cmim_side(4.0)
    lines.append(f"Xc c 0 cap_cmim w={side:g}u l={side:g}u\nVc c 0 dc 0 ac 1")
    deck = ("passives at tt\n" + kit.header(corner) + "\n".join(lines) + "\n.control\nop\n"
            'echo "ohms $&@vr0[i] $&@vr1[i]"\nac lin 1 1e6 1e6\n'
            'let farads = imag(-i(vc))/(2*pi*1e6)\necho "farads $&farads"\n.endc\n.end\n')
    output = kit.run_deck(deck, work)
    currents = [float(value) for value in re.search(r"^ohms (\S+) (\S+)$", output, re.M).groups()]
    for kohm, current in zip((2, 400), currents):
        assert abs(1 / -current / (kohm * 1e3) - 1) < 0.01, (kohm, 1 / -current)
    farads = float(re.search(r"^farads (\S+)$", output, re.M).group(1))
    assert abs(farads / 4e-12 - 1) < 0.01, farads


def test_plate_by_hand(work):
    # 51.6 um square: 1.5 fF/um2 x 2663 um2 + 40 aF/um x 206.4 um = 4.003 pF
    side = switch.cmim_side(4.0)
    assert abs(side - 51.6) < 0.05, side
    assert "under 5 um" in raises(switch.cmim_side, 0.02)
    assert "positive" in raises(switch.cmim_side, 0)
    assert "shorter than 1 um" in raises(switch.rhigh_size, 0.5)


def test_faults_change_the_devices_only(work):
    values = sizes.read(DESIGN)
    intact = switch.netlist(values)
    halved = switch.netlist(values, fault="halved_width")
    opened = switch.netlist(values, fault="middle_open")
    fingers = int(values["device_fingers"])
    devices = [line for line in intact.splitlines() if line.startswith("XM")]
    assert len(devices) == 3 and all(f"ng={fingers} " in line + " " for line in devices), devices
    assert [line for line in halved.splitlines() if line.startswith("XM")] == \
        [line.replace(f"ng={fingers}", f"ng={fingers // 2}").replace(
            f"w={values['device_finger_um'] * fingers:g}u", f"w={values['device_finger_um'] * fingers / 2:g}u")
         for line in devices]
    assert "XM2 m2open " in opened and "XM2 c " in intact
    assert sorted(intact.splitlines()) == sorted(opened.replace("XM2 m2open ", "XM2 c ").splitlines())
    assert "unknown fault" in raises(switch.netlist, values, fault="nokit")
    odd = dict(values, device_fingers=values["device_fingers"] + 1)
    assert "even finger count" in raises(switch.netlist, odd, fault="halved_width")
