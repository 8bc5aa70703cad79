"""Ron, Roff and Coff of the isolated shunt device from ngspice runs of the kit model."""
import argparse
import csv
import math
import os
import re
from dataclasses import dataclass

from sizing import kit

FINGER_UM = 10.0
LENGTH_UM = 0.45
WIDTHS_UM = tuple(float(width) for width in range(50, 601, 10))
CORNERS = ("tt", "ss_hot", "ff_cold")
FREQUENCY_HZ = 5.5e9
BIAS_FRACTION = 0.5
ON_DRAIN_V = 0.01
TABLE = os.path.join(kit.ROOT, "sizing", "devices.csv")
RUNS = os.path.join(kit.ROOT, "build", "sizing", "physics", "device")
COMMAND = "build/venv/bin/python -m sizing.device"
COLUMNS = ("corner", "finger_um", "fingers", "length_um", "width_um", "ron_ohm", "roff_ohm", "coff_ff")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
RAW = re.compile(r"^device_(on|off) (\d+)((?: \S+)*)\s*$")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    corner: str
    finger_um: float
    fingers: int
    length_um: float
    width_um: float
    ron_ohm: float
    roff_ohm: float
    coff_ff: float


# DECK

def fingers_for(width_um, finger_um=FINGER_UM):
    count = width_um / finger_um
    if count < 1 or abs(count - round(count)) > 1e-9:
        raise DeviceError(f"{width_um} um is not a whole number of {finger_um} um fingers")
    return int(round(count))


def deck(corner, widths_um, bias_fraction=BIAS_FRACTION, frequency_hz=FREQUENCY_HZ,
         length_um=LENGTH_UM, finger_um=FINGER_UM):
    lines = [f"sg13_hv_nmos on and off figures at {corner.name}", kit.header(corner)]
    lines.append(f".param bias={bias_fraction:g}*vdd")
    lines.append("Vgon gon 0 {vdd}")
    lines.append("Vgoff goff 0 0")
    for index, width in enumerate(widths_um):
        device = f"w={width:g}u l={length_um:g}u ng={fingers_for(width, finger_um)}"
        lines += [
            f"Xon{index} don{index} gon 0 bon{index} sg13_hv_nmos {device}",
            f"Vdon{index} don{index} 0 {ON_DRAIN_V:g}",
            f"Rbon{index} bon{index} 0 10k",
            f"Xoff{index} doff{index} goff 0 boff{index} sg13_hv_nmos {device}",
            f"Vdoff{index} doff{index} 0 dc {{bias}} ac 1",
            f"Rboff{index} boff{index} 0 10k",
        ]
    lines += [".control", "op"]
    for index in range(len(widths_um)):
        lines.append(f"let on_v{index} = v(don{index})")
        lines.append(f"let on_i{index} = -i(vdon{index})")
        lines.append(f'echo "device_on {index} $&on_v{index} $&on_i{index}"')
    lines.append(f"ac lin 1 {frequency_hz:g} {frequency_hz:g}")
    lines.append("let off_f = real(frequency)")
    for index in range(len(widths_um)):
        lines.append(f"let off_re{index} = real(-i(vdoff{index}))")
        lines.append(f"let off_im{index} = imag(-i(vdoff{index}))")
        lines.append(f'echo "device_off {index} $&off_f $&off_re{index} $&off_im{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(text, count):
    found = {"on": {}, "off": {}}
    for line in text.splitlines():
        match = RAW.match(line.strip())
        if not match:
            if line.startswith("device_"):
                raise DeviceError(f"unreadable line: {line.strip()}")
            continue
        kind, index, rest = match.group(1), int(match.group(2)), match.group(3).split()
        if len(rest) != (2 if kind == "on" else 3) or not all(NUMBER.match(item) for item in rest):
            raise DeviceError(f"unreadable line: {line.strip()}")
        if index in found[kind]:
            raise DeviceError(f"two '{kind}' lines for device {index}")
        found[kind][index] = [float(item) for item in rest]
    for kind, values in found.items():
        missing = sorted(set(range(count)) - set(values))
        if missing or len(values) != count:
            raise DeviceError(f"no '{kind}' line for devices {missing}")
    return found


def figures(on, off):
    volts, amps = on
    frequency, real, imaginary = off
    if volts <= 0 or amps <= 0:
        raise DeviceError(f"on device drew no forward current ({volts} V, {amps} A)")
    if real <= 0 or imaginary <= 0 or frequency <= 0:
        raise DeviceError(f"off device is not a lossy capacitor (Y = {real} + j{imaginary} S at {frequency} Hz)")
    return volts / amps, 1.0 / real, imaginary / (2 * math.pi * frequency) * 1e15


def simulate(corner, widths_um=WIDTHS_UM, folder=RUNS, bias_fraction=BIAS_FRACTION,
             frequency_hz=FREQUENCY_HZ, length_um=LENGTH_UM, finger_um=FINGER_UM):
    """Device rows of one corner, all widths in one deck."""
    text = deck(corner, widths_um, bias_fraction, frequency_hz, length_um, finger_um)
    output = kit.run_deck(text, folder, f"device_{corner.name}")
    found = read_output(output, len(widths_um))
    rows = []
    for index, width in enumerate(widths_um):
        ron, roff, coff = figures(found["on"][index], found["off"][index])
        rows.append(Device(corner.name, finger_um, fingers_for(width, finger_um), length_um,
                           width, ron, roff, coff))
    return rows


# TABLE

def write_devices(path, rows):
    with open(path, "w", encoding="utf-8", newline="") as handle:
        handle.write(f"# generated by `{COMMAND}`, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.corner, f"{row.finger_um:g}", row.fingers, f"{row.length_um:g}",
                             f"{row.width_um:g}", f"{row.ron_ohm:.6g}", f"{row.roff_ohm:.6g}",
                             f"{row.coff_ff:.6g}"])


def number(text, where):
    if not NUMBER.match(text.strip()):
        raise DeviceError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DeviceError(f"{where}: '{text}' is not a finite number")
    return value


def read_devices(path):
    """Device table keyed by (corner, width in um)."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as problem:
        raise DeviceError(f"{path}: {problem.strerror}") from problem
    if not lines:
        raise DeviceError(f"{path}: no header line")
    reader = csv.DictReader(lines)
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise DeviceError(f"{path}: missing columns {', '.join(missing)}")
    table = {}
    for number_line, record in enumerate(reader, 2):
        where = f"{path}: row {number_line}"
        if None in record or any(record[name] is None for name in COLUMNS):
            raise DeviceError(f"{where}: wrong number of fields")
        corner = record["corner"].strip()
        if not corner:
            raise DeviceError(f"{where}: no corner name")
        values = {name: number(record[name], f"{where}, {name}") for name in COLUMNS[1:]}
        for name in COLUMNS[1:]:
            if not values[name] > 0:
                raise DeviceError(f"{where}: {name} {record[name].strip()} is not positive")
        fingers = values["fingers"]
        if fingers != int(fingers) or fingers < 1:
            raise DeviceError(f"{where}: finger count {record['fingers']} is not a positive whole number")
        if abs(values["finger_um"] * fingers - values["width_um"]) > 1e-6 * values["width_um"]:
            raise DeviceError(f"{where}: {int(fingers)} fingers of {record['finger_um']} um are not {record['width_um']} um")
        row = Device(corner, values["finger_um"], int(fingers), values["length_um"], values["width_um"],
                     values["ron_ohm"], values["roff_ohm"], values["coff_ff"])
        key = (corner, round(row.width_um, 6))
        if key in table:
            raise DeviceError(f"{where}: {corner} at {row.width_um:g} um given twice")
        table[key] = row
    if not table:
        raise DeviceError(f"{path}: no rows")
    return table


def device(table, corner, width_um):
    """The row of one corner at exactly this width."""
    key = (corner, round(float(width_um), 6))
    if key not in table:
        widths = sorted(width for name, width in table if name == corner)
        if not widths:
            raise DeviceError(f"no rows for corner '{corner}'")
        raise DeviceError(f"no {corner} row at {width_um} um (table holds {widths[0]:g} to {widths[-1]:g} um)")
    return table[key]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing.device")
    parser.add_argument("--output", default=TABLE)
    parser.add_argument("--folder", default=RUNS)
    parser.add_argument("--bias-fraction", type=float, default=BIAS_FRACTION)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    options = parser.parse_args(argv)
    corners = kit.load_corners()
    rows = []
    for name in options.corners:
        if name not in corners:
            raise DeviceError(f"no corner '{name}' in {kit.LIMITS}")
        rows += simulate(corners[name], folder=options.folder, bias_fraction=options.bias_fraction)
    write_devices(options.output, rows)
    for row in rows:
        if row.width_um == 300:
            print(f"{row.corner}: {row.width_um:g} um, Ron {row.ron_ohm:.4g} ohm, "
                  f"Roff {row.roff_ohm:.4g} ohm, Coff {row.coff_ff:.4g} fF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
