# ==============================================================================
# relations.py    Two-port ABCD networks and S-parameters
# ==============================================================================

import math

import numpy as np

from fleck.errors import SizingError


def check_z0(z0):
    if not (math.isfinite(z0) and z0 > 0):
        raise SizingError(f"reference impedance z0 = {z0} ohm must be positive")


def parallel(*resistances):
    if not resistances:
        raise SizingError("parallel() needs at least one resistance")
    conductance = 0.0
    for r in resistances:
        if math.isnan(r) or r < 0:
            raise SizingError(f"resistance {r} ohm must not be negative")
        if r == 0:
            return 0.0
        conductance += 1.0 / r
    return math.inf if conductance == 0 else 1.0 / conductance


# ------------------------------------------------------------------------------
# ABCD networks
# ------------------------------------------------------------------------------
# Scalars give a 2x2 matrix, frequency arrays a ...x2x2 stack.

def _abcd(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(*(np.asarray(x, dtype=complex) for x in (a, b, c, d)))
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def series_abcd(z):
    return _abcd(1.0, z, 0.0, 1.0)


def shunt_abcd(y):
    return _abcd(1.0, 0.0, y, 1.0)


def cascade(*abcd):
    if not abcd:
        raise SizingError("cascade() needs at least one network")
    total = np.asarray(abcd[0], dtype=complex)
    for network in abcd[1:]:
        total = np.matmul(total, np.asarray(network, dtype=complex))
    return total


def _admittance(z):
    z = np.asarray(z, dtype=complex)
    if np.any(z == 0):
        raise SizingError("a shunt leg of zero impedance shorts the port")
    return np.where(np.isinf(z), 0.0, 1.0 / np.where(np.isinf(z), 1.0, z))


def pi_abcd(z_series, z_shunt_in, z_shunt_out):
    """Shunt leg, series arm, shunt leg; an infinite leg is open."""
    return cascade(shunt_abcd(_admittance(z_shunt_in)),
                   series_abcd(z_series),
                   shunt_abcd(_admittance(z_shunt_out)))


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def abcd_to_s(abcd, z0=50.0):
    check_z0(z0)
    abcd = np.asarray(abcd, dtype=complex)
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    c, d = abcd[..., 1, 0], abcd[..., 1, 1]

    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2.0 * (a * d - b * c) / denominator
    s21 = 2.0 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def s21_db(abcd, z0=50.0):
    s21 = abcd_to_s(abcd, z0)[..., 1, 0]
    return 20.0 * np.log10(np.abs(s21))
