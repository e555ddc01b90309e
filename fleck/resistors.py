# ==============================================================================
# resistors.py    res_high_po segment model and array picker
# ==============================================================================

import math
from dataclasses import dataclass

from fleck.errors import SegmentTooShortError, SizingError

KIT_WIDTHS_UM  = (0.35, 0.69, 1.41, 2.85, 5.73)
WIDEST_UM      = 5.73
MIN_LENGTH_UM  = 0.5
LENGTH_GRID_UM = 0.01
DUMMIES        = 2

# ------------------------------------------------------------------------------
# Model constants at tt
# ------------------------------------------------------------------------------
# sky130_fd_pr__res_high_po in the combined library: one head of rhead_ps over
# (weff + 0.1558 um) and a body of rsh over (l + 0.247 um) / weff.

HEAD_OHM_UM         = 345.8312
HEAD_WIDTH_UM       = 0.1558
SHEET_OHM           = 325.0
LENGTH_EXTENSION_UM = 0.247
WIDTH_BIAS_UM       = -0.001
NARROW_KNEE_UM      = 0.69
NARROW_SLOPE        = 0.0672

# The body carries the kit's temperature coefficients about 30 C, so at 27 C
# it reads 0.15% under 325 ohm/sq. The head has none.
BODY_TC1_PER_K      = 0.514e-3
BODY_TC2_PER_K2     = 0.122e-5
BODY_TNOM_C         = 30.0
TEMP_C              = 27.0


def kit_width(width_um):
    for width in KIT_WIDTHS_UM:
        if math.isclose(width_um, width, rel_tol=0, abs_tol=1e-9):
            return width
    raise SizingError(f"res_high_po width {width_um} um is not a kit width {KIT_WIDTHS_UM}")


def device_name(width_um):
    width = kit_width(width_um)
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


# ------------------------------------------------------------------------------
# Segment model
# ------------------------------------------------------------------------------

def effective_width_um(width_um):
    width = kit_width(width_um)
    return width + WIDTH_BIAS_UM - NARROW_SLOPE * max(NARROW_KNEE_UM - width, 0.0)


def head_ohm(width_um):
    return HEAD_OHM_UM / (effective_width_um(width_um) + HEAD_WIDTH_UM)


def body_sheet_ohm():
    delta = TEMP_C - BODY_TNOM_C
    return SHEET_OHM * (1.0 + BODY_TC1_PER_K * delta + BODY_TC2_PER_K2 * delta * delta)


def segment_resistance(width_um, length_um):
    if not (math.isfinite(length_um) and length_um >= 0):
        raise SizingError(f"res_high_po length {length_um} um must not be negative")
    weff = effective_width_um(width_um)
    return head_ohm(width_um) + body_sheet_ohm() * (length_um + LENGTH_EXTENSION_UM) / weff


def exact_length(width_um, ohm):
    """Segment length for a value, off the grid and unchecked against the minimum."""
    if not (math.isfinite(ohm) and ohm > 0):
        raise SizingError(f"res_high_po segment of {ohm} ohm must be positive")
    weff = effective_width_um(width_um)
    return (ohm - head_ohm(width_um)) * weff / body_sheet_ohm() - LENGTH_EXTENSION_UM


def solve_length(width_um, ohm):
    length = exact_length(width_um, ohm)
    snapped = round(round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM, 6)

    if snapped < MIN_LENGTH_UM - 1e-9:
        raise SegmentTooShortError(
            f"a {kit_width(width_um)} um res_high_po segment of {ohm:.3f} ohm needs "
            f"l = {length:.3f} um, under the {MIN_LENGTH_UM} um minimum")
    return snapped


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorArray:
    width_um:    float
    length_um:   float
    count:       int
    segment_ohm: float
    total_ohm:   float
    device:      str
    dummies:     int = DUMMIES


def pick_parallel(target_ohm, width_um, count):
    """Equal segments in parallel, one dummy at each end."""
    if not (math.isfinite(target_ohm) and target_ohm > 0):
        raise SizingError(f"resistor target {target_ohm} ohm must be positive")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SizingError(f"segment count {count!r} must be a whole number of at least 1")

    width = kit_width(width_um)
    length = solve_length(width, target_ohm * count)
    segment = segment_resistance(width, length)
    return ResistorArray(width_um=width, length_um=length, count=count,
                         segment_ohm=segment, total_ohm=segment / count,
                         device=device_name(width))


def pick_series_arm(target_ohm, width_um=WIDEST_UM, count=6):
    if kit_width(width_um) != WIDEST_UM:
        raise SizingError(f"the series arm is built of {WIDEST_UM} um segments, "
                          f"not {width_um} um")
    return pick_parallel(target_ohm, width_um, count)


def pick_shunt_arm(target_ohm, width_um, count):
    # Rp is built of parallel narrow segments, because two 5.73 um heads in
    # series already exceed the shunt leg.
    if not kit_width(width_um) < WIDEST_UM:
        raise SizingError(f"the shunt arm needs a width narrower than {WIDEST_UM} um, "
                          f"not {width_um} um")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise SizingError(f"the shunt arm needs at least 2 parallel segments, not {count!r}")
    return pick_parallel(target_ohm, width_um, count)
