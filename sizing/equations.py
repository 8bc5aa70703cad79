"""Equations (1) to (3) of the E-band switch paper: n shunt devices at one node, no line."""
import math

Z0 = 50.0


def s21(stages, admittance, z0=Z0):
    return 2.0 / (2.0 + z0 * stages * admittance)


def isolation(stages, ron, z0=Z0):
    return 2.0 / (2.0 + z0 * stages / ron)


def isolation_approx(stages, ron, z0=Z0):
    return 2.0 * ron / (z0 * stages)


def insertion(stages, roff, coff, frequency, z0=Z0):
    omega = 2.0 * math.pi * frequency
    return 2.0 / math.hypot(2.0 + z0 * stages / roff, z0 * stages * omega * coff)


def db(magnitude):
    return 20.0 * math.log10(abs(magnitude))
