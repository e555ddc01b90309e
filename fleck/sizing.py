# ==============================================================================
# sizing.py    First sizing of one MOS-switched pi stage
# ==============================================================================

import math

from fleck.errors import SizingError
from fleck.relations import parallel, series_resistance, shunt_leg_resistance, through_loss_db
from fleck.resistors import pick_series_arm, pick_shunt_arm
from fleck.switch import measure_ron_per_um

GATE_DEVICE    = "sky130_fd_pr__res_xhigh_po_0p35"
GATE_WIDTH_UM  = 0.35
CENTRE_LIMIT   = 50
CENTRE_TOL_DB  = 1e-9


# ------------------------------------------------------------------------------
# Closed form with the through loss
# ------------------------------------------------------------------------------

def attenuating_step_db(step_db, ron_series_ohm, z0=50.0):
    """Step of the attenuating state that leaves step_db above the through state.

    The through state loses 20 log(1 + (Ron1 || Rs) / (2 Z0)), and Rs itself
    follows from the attenuating step, so the two are solved together.
    """
    if not ron_series_ohm > 0:
        raise SizingError(f"series switch on-resistance {ron_series_ohm!r} ohm must be positive")
    target = step_db
    for _ in range(CENTRE_LIMIT):
        rs = series_resistance(target, z0)
        loss = through_loss_db(parallel(ron_series_ohm, rs), z0)
        following = step_db + loss
        if abs(following - target) < CENTRE_TOL_DB:
            return following, loss
        target = following
    raise SizingError(f"through loss did not settle within {CENTRE_LIMIT} steps")


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def series_fingers(width_um, finger_um):
    fingers = round(width_um / finger_um)
    if fingers < 2 or fingers % 2:
        raise SizingError(f"series switch of {width_um} um in {finger_um} um fingers gives "
                          f"{fingers} fingers; an even count of at least 2 keeps both outer "
                          f"strips on the drain")
    return fingers


def shunt_fingers(ron_um, leg_ohm, fraction, finger_um):
    """Fewest fingers, rounded up to even, that hold Ron2 to the fraction of the leg."""
    if not leg_ohm > 0:
        raise SizingError(f"shunt leg of {leg_ohm!r} ohm must be positive")
    width = ron_um / (fraction * leg_ohm)
    fingers = max(2, math.ceil(width / finger_um - 1e-9))
    return fingers + fingers % 2


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def size_pi_stage(design, run_dir):
    """Design input to design record of one pi stage at tt 27 C."""
    kit      = design["design"]["kit"]
    stage    = design["stage"]
    switch   = design["switch"]
    arrays   = design["resistors"]
    z0       = stage["z0_ohm"]
    length   = switch["length_um"]

    # switch on-resistance per micron from ngspice
    ron_um = measure_ron_per_um(kit=kit, corner="tt", temp_c=27,
                                finger_um=switch["series_finger_um"], length_um=length,
                                run_dir=run_dir)

    # series switch
    m1_fingers = series_fingers(switch["series_width_um"], switch["series_finger_um"])
    m1_width   = m1_fingers * switch["series_finger_um"]
    ron1       = ron_um / m1_width

    # attenuating state sized for the step plus the through loss
    design_step, through = attenuating_step_db(stage["step_db"], ron1, z0)
    rs_target  = series_resistance(design_step, z0)
    leg        = shunt_leg_resistance(design_step, z0)

    # shunt switch and Rp
    m2_fingers = shunt_fingers(ron_um, leg, switch["shunt_ron_fraction"], switch["shunt_finger_um"])
    m2_width   = m2_fingers * switch["shunt_finger_um"]
    ron2       = ron_um / m2_width
    rp_target  = leg - ron2
    if not rp_target > 0:
        raise SizingError(f"Ron2 of {ron2:.2f} ohm leaves no room for Rp in a {leg:.2f} ohm leg")

    # resistor arrays
    rs = pick_series_arm(rs_target, arrays["series_width_um"], arrays["series_count"])
    rp = pick_shunt_arm(rp_target, arrays["shunt_width_um"], arrays["shunt_count"])

    # gate resistors
    gate_length = arrays["gate_length_um"]

    return {
        "design": {
            "name":   design["design"]["name"],
            "cell":   design["design"]["cell"],
            "kit":    kit,
        },
        "stage": {
            "step_db":           stage["step_db"],
            "z0_ohm":            z0,
            "frequency_ghz":     stage["frequency_ghz"],
            "through_loss_db":   through,
            "attenuating_db":    design_step,
            "rs_target_ohm":     rs_target,
            "leg_target_ohm":    leg,
        },
        "switch": {
            "device":            "sky130_fd_pr__nfet_01v8",
            "length_um":         length,
            "ron_um_ohm_um":     ron_um,
            "ron_corner":        "tt 27 C, VGS 1.8 V, VDS 10 mV",
            "series_fingers":    m1_fingers,
            "series_finger_um":  switch["series_finger_um"],
            "series_width_um":   m1_width,
            "series_ron_ohm":    ron1,
            "shunt_fingers":     m2_fingers,
            "shunt_finger_um":   switch["shunt_finger_um"],
            "shunt_width_um":    m2_width,
            "shunt_ron_ohm":     ron2,
            "shunt_ron_fraction": ron2 / leg,
        },
        "rs":   _array(rs, rs_target),
        "rp":   _array(rp, rp_target),
        "gate": {
            "device":    GATE_DEVICE,
            "width_um":  GATE_WIDTH_UM,
            "length_um": gate_length,
        },
    }


def _array(array, target):
    return {
        "device":      array.device,
        "width_um":    array.width_um,
        "length_um":   array.length_um,
        "count":       array.count,
        "dummies":     array.dummies,
        "segment_ohm": array.segment_ohm,
        "total_ohm":   array.total_ohm,
        "target_ohm":  target,
    }
