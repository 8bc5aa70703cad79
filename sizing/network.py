from dataclasses import dataclass

import numpy as np
import skrf
from skrf.network import a2s

from sizing import device as device_table

Z0 = 50.0
STATES = ("pass", "block")      # devices off, devices on


class DevicesError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    corner: str
    width_um: float
    ron: float        # ohm, on
    roff: float       # ohm, off drain admittance at 5.5 GHz
    coff: float       # F, same
    finger_um: float = 0.0
    fingers: int = 0
    length_um: float = 0.0

    def admittance(self, omega, state):
        omega = np.asarray(omega, dtype=float)
        if state == "block":
            return np.full(omega.shape, 1.0 / self.ron, dtype=complex)
        if state == "pass":
            return 1.0 / self.roff + 1j * omega * self.coff
        raise ValueError(f"unknown state '{state}'")


@dataclass(frozen=True)
class Ladder:
    """n equal shunt devices with a series inductor between neighbours."""
    device: Device
    stages: int
    inductance: float = 0.0     # H, each section
    resistance: float = 0.0     # ohm, each section

    @property
    def line_inductance(self):
        return (self.stages - 1) * self.inductance

    def abcd(self, omega, state):
        shunt_device = shunt(self.device.admittance(omega, state))
        section = series(self.resistance + 1j * omega * self.inductance)
        matrices = [shunt_device]
        for _ in range(self.stages - 1):
            matrices += [section, shunt_device]
        return cascade(matrices)


@dataclass(frozen=True)
class Hybrid:
    """Three devices on a coupled pair: M1 at end a, M2 at the centre tap, M3 at end b.

    The halves share the tap, so the pair is a three-terminal element. With self
    L, mutual M = k L, series aiding from a to b, I1 in half a and I2 in half b,

        Va - Vt = (R + jw L) I1 + jw M I2 = (R + jw (L + M)) I1 - jw M (I1 - I2)
        Vt - Vb = jw M I1 + (R + jw L) I2 = (R + jw (L + M)) I2 + jw M (I1 - I2)

    and I1 - I2 is the current into M2. That is a T of two arms R + jw (L + M)
    and a centre branch -jw M in series with M2, with the same impedance matrix
    as the pair, so the T is exact at every frequency and every k. The negative
    inductance is no physical part, which is why the ngspice decks use L, L and K.
    """
    device: Device
    inductance: float           # H, self inductance of each half
    coupling: float = 0.0
    resistance: float = 0.0     # ohm, each half

    @property
    def stages(self):
        return 3

    @property
    def mutual(self):
        return self.coupling * self.inductance

    @property
    def line_inductance(self):
        return 2.0 * self.inductance * (1.0 + self.coupling)

    def abcd(self, omega, state):
        admittance = self.device.admittance(omega, state)
        arm = series(self.resistance + 1j * omega * (self.inductance + self.mutual))
        centre = 1.0 / (1.0 / admittance - 1j * omega * self.mutual)
        return cascade([shunt(admittance), arm, shunt(centre), arm, shunt(admittance)])


@dataclass(frozen=True)
class Response:
    network: skrf.Network

    @property
    def s21(self):
        return self.network.s[:, 1, 0]

    @property
    def s11(self):
        return self.network.s[:, 0, 0]

    @property
    def s21_db(self):
        return self.network.s_db[:, 1, 0]

    @property
    def s11_db(self):
        return self.network.s_db[:, 0, 0]


# ELEMENTS
def shunt(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1.0
    matrix[..., 1, 0] = admittance
    matrix[..., 1, 1] = 1.0
    return matrix


def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1.0
    matrix[..., 0, 1] = impedance
    matrix[..., 1, 1] = 1.0
    return matrix


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.matmul(total, matrix)
    return total


# S-PARAMETERS
def frequency_axis(frequencies):
    return skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")


def two_port(network, frequencies, state, name=None):
    axis = frequency_axis(frequencies)
    s = a2s(network.abcd(axis.w, state), Z0)
    return skrf.Network(frequency=axis, s=s, z0=Z0, name=name or state)


def response(network, frequencies, state):
    return Response(two_port(network, frequencies, state))


def responses(network, frequencies):
    return {state: response(network, frequencies, state) for state in STATES}


def s11_magnitude(network, frequencies, state="pass"):
    """|S11| alone, for the searches, without building an skrf.Network."""
    omega = 2.0 * np.pi * np.asarray(frequencies, dtype=float)
    return np.abs(a2s(network.abcd(omega, state), Z0)[:, 0, 0])


def db(value):
    return 20.0 * np.log10(np.abs(value))


# DEVICE TABLE
def read_devices(path):
    """Rows of the device table keyed by (corner, width_um), read by sizing/device.py."""
    try:
        rows = device_table.read_devices(path)
    except device_table.DeviceError as problem:
        raise DevicesError(str(problem)) from problem
    return {(row.corner, row.width_um): Device(row.corner, row.width_um, row.ron_ohm, row.roff_ohm,
                                              row.coff_ff * 1e-15, row.finger_um, row.fingers, row.length_um)
            for row in rows.values()}


def corner_devices(devices, corner, source="device table"):
    """The devices of one corner, narrowest first."""
    chosen = sorted((device for (name, _), device in devices.items() if name == corner),
                    key=lambda device: device.width_um)
    if not chosen:
        raise DevicesError(f"{source}: no rows at corner {corner}")
    return chosen
