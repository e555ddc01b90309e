# ==============================================================================
# pi.py    Matched-pi attenuator relations
# ==============================================================================

import math

from fleck.errors import SizingError
from fleck.relations import check_z0


def transmission(step_db):
    if not (math.isfinite(step_db) and step_db > 0):
        raise SizingError(f"attenuation step {step_db} dB must be positive")
    return 10.0 ** (-step_db / 20.0)


def series_resistance(step_db, z0=50.0):
    check_z0(z0)
    t = transmission(step_db)
    return z0 * (1.0 - t * t) / (2.0 * t)


def shunt_leg_resistance(step_db, z0=50.0):
    """Rp + Ron2 of one shunt leg."""
    check_z0(z0)
    t = transmission(step_db)
    return z0 * (1.0 + t) / (1.0 - t)


def through_loss_db(r_series, z0=50.0):
    """Loss of a series resistance between two z0 ports."""
    check_z0(z0)
    if not (math.isfinite(r_series) and r_series >= 0):
        raise SizingError(f"series resistance {r_series} ohm must not be negative")
    return 20.0 * math.log10(1.0 + r_series / (2.0 * z0))
