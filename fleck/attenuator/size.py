# ==============================================================================
# sizing.py    Sizing of one MOS-switched pi stage over the corners
# ==============================================================================

import math
from pathlib import Path

from fleck.attenuator.loop import (LoopSettings, REFERENCE, STATES, absorb, centred_error,
                                   centred_worst_error, corner_figures, expected_figures, loop_deck,
                                   lumped_jacobian, measure_commands, parameterise, s_parameters,
                                   share_commands, worst_corner)
from fleck.attenuator.pi import series_resistance, shunt_leg_resistance, through_loss_db
from fleck.attenuator.render import schematic_text
from fleck.attenuator.switch_table import ron_per_um
from fleck.errors import MatchLimitError, SegmentTooShortError, SimulationError, SizingError
from fleck.relations import parallel
from fleck.resistors import MIN_LENGTH_UM, exact_length, pick_series_arm, pick_shunt_arm
from fleck.spice.corners import locked_corners
from fleck.spice.session import CornerSessions, Session

GATE_DEVICE    = "sky130_fd_pr__res_xhigh_po_0p35"
GATE_WIDTH_UM  = 0.35
SWITCH_DEVICE  = "sky130_fd_pr__nfet_01v8"
CENTRE_LIMIT   = 50
CENTRE_TOL_DB  = 1e-9
SHUNT_CHOICES  = 3
MIN_SERIES     = 4
SHARE_ROUNDS   = 4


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


def closed_form(step_db, ron1, ron2, z0=50.0):
    """Rs, Rp, leg, attenuating step and through loss of one stage."""
    design_step, through = attenuating_step_db(step_db, ron1, z0)
    rs = series_resistance(design_step, z0)
    leg = shunt_leg_resistance(design_step, z0)
    rp = leg - ron2
    if not rp > 0:
        raise SizingError(f"Ron2 of {ron2:.2f} ohm leaves no room for Rp in a {leg:.2f} ohm leg")
    return {"rs": rs, "rp": rp, "leg": leg, "attenuating_db": design_step, "through_db": through}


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
# Stage model in ngspice
# ------------------------------------------------------------------------------

def check_lengths(arrays, x):
    """Named error for a loop value that needs a segment under the minimum length."""
    for name, key, value in (("Rs", "rs", x[0]), ("Rp", "rp", x[1])):
        array = arrays[key]
        length = exact_length(array["width_um"], value * array["count"])
        if length < MIN_LENGTH_UM:
            raise SegmentTooShortError(f"the loop asks for {name} = {value:.3f} ohm, which needs "
                                       f"segments of l = {length:.3f} um, under the "
                                       f"{MIN_LENGTH_UM} um minimum")


class StageBench:
    """The stage's four states at every corner, one ngspice process per corner."""

    def __init__(self, kit, cell, netlist, arrays, frequency_hz, run_root, corners, values):
        self.arrays = arrays
        self.frequency_hz = frequency_hz
        stage, self.found = parameterise(netlist, arrays["rs"]["device"], arrays["rp"]["device"],
                                         SWITCH_DEVICE)
        decks = {c.name: loop_deck(kit, c, stage, cell, values, frequency_hz) for c in corners}
        self.sessions = CornerSessions(decks, run_root)
        self.values = dict(values)

    def lengths(self, x):
        rs, rp = x
        return (exact_length(self.arrays["rs"]["width_um"], rs * self.arrays["rs"]["count"]),
                exact_length(self.arrays["rp"]["width_um"], rp * self.arrays["rp"]["count"]))

    def check(self, x):
        check_lengths(self.arrays, x)

    def measure(self, x=None, lengths=None, fingers=None):
        values = dict(self.values)
        rs_l, rp_l = lengths if lengths is not None else self.lengths(x)
        values.update(rs_l=rs_l, rp_l=rp_l)
        if fingers is not None:
            values.update(m1_m=fingers[0], m2_m=fingers[1])
        figures = self.sessions.command(measure_commands(values, self.frequency_hz),
                                        expect=expected_figures())
        return {name: s_parameters(f) for name, f in figures.items()}

    def shunt_share(self, lengths, fingers=None):
        """Share of the input shunt leg taken by the switch at each corner."""
        values = dict(self.values, rs_l=lengths[0], rp_l=lengths[1])
        if fingers is not None:
            values.update(m1_m=fingers[0], m2_m=fingers[1])
        figures = self.sessions.command(share_commands(values), expect=["shunt_share"])
        shares = {name: f["shunt_share"] for name, f in figures.items()}
        for name, share in shares.items():
            if not 0 < share < 1:
                raise SimulationError(f"the shunt leg share at {name} came out at {share}")
        return shares

    def close(self):
        self.sessions.close()


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def corner_report(sparams, step_db, shares):
    report = {}
    for name, sp in sparams.items():
        f = corner_figures(sp, step_db)
        row = {"step_error_db": f.step_error_db, "shunt_share": shares[name]}
        row.update({f"error_{s}_db": f.error_db[s] for s in ("01", "10", "11")})
        row["loss_00_db"] = f.loss_db["00"]
        row.update({f"return_{s}_db": f.return_db[s] for s in STATES})
        row["phase_spread_deg"] = f.phase_spread_deg
        report[name] = row
    return report


def pass_report(sparams, step_db, result, start, arrays, loads, shares):
    """Figures of one pass; start is the closed-form (Rs, Rp) that the moves count from."""
    figures = {name: corner_figures(sp, step_db) for name, sp in sparams.items()}
    worst = worst_corner(figures)
    share_corner = max(shares, key=shares.get)
    return {
        "iterations":          result.iterations,
        "library_loads":       loads,
        "start_rs_ohm":        float(start[0]),
        "start_rp_ohm":        float(start[1]),
        "rs_ohm":              float(result.x[0]),
        "rp_ohm":              float(result.x[1]),
        "rs_moved_pct":        100.0 * float(result.x[0] / start[0] - 1.0),
        "rp_moved_pct":        100.0 * float(result.x[1] / start[1] - 1.0),
        "rs_length_um":        arrays["rs"].length_um,
        "rp_length_um":        arrays["rp"].length_um,
        "bounded_steps":       result.bounded,
        "kept_slopes":         result.kept_slope,
        "centred_error_db":    float(centred_error(figures)),
        "worst_corner":        worst,
        "worst_step_error_db": figures[worst].step_error_db,
        "worst_return_db":     min(f.return_db[s] for f in figures.values() for s in STATES),
        "worst_phase_deg":     max(f.phase_spread_deg for f in figures.values()),
        "match_limited":       result.match_limited,
        "reflection_11_re":    sparams[REFERENCE]["11"]["s11"].real,
        "reflection_11_im":    sparams[REFERENCE]["11"]["s11"].imag,
        "shunt_share":         shares[share_corner],
        "shunt_share_corner":  share_corner,
        "corners":             corner_report(sparams, step_db, shares),
    }


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def _arrays_dict(rs, rp):
    return {"rs": {"device": rs.device, "width_um": rs.width_um, "count": rs.count},
            "rp": {"device": rp.device, "width_um": rp.width_um, "count": rp.count}}


def size_pi_stage(design, run_dir, table, extract=None, corners=None):
    """Design input to design record: widths, centred loop and extraction pass.

    The extraction pass moves Rp, so the shunt switch is held to its fraction
    of the leg once more with the final Rp, and widened from the width search
    on when it takes more.
    """
    fraction = design["switch"]["shunt_ron_fraction"]
    shunt_least, taken = 2, []
    for _ in range(SHARE_ROUNDS):
        record = _size_once(design, run_dir, table, extract, corners, shunt_least)
        switch = record["switch"]
        taken.append((switch["shunt_fingers"], switch["shunt_ron_fraction"]))
        if extract is None or switch["shunt_ron_fraction"] <= fraction:
            switch["final_shunt_rounds"] = len(taken)
            return record
        shunt_least = more_shunt_fingers(switch["shunt_fingers"], switch["shunt_ron_fraction"],
                                         fraction)
    raise SizingError(f"with the final Rp the shunt switch still takes more than {fraction:.0%} "
                      f"of the leg after {SHARE_ROUNDS} rounds: " +
                      ", ".join(f"{n} fingers {s:.1%}" for n, s in taken))


def _size_once(design, run_dir, table, extract, corners, shunt_least):
    kit      = design["design"]["kit"]
    cell     = design["design"]["cell"]
    stage    = design["stage"]
    switch   = design["switch"]
    arrays   = design["resistors"]
    loop     = design["loop"]
    z0       = stage["z0_ohm"]
    step_db  = stage["step_db"]
    freq     = stage["frequency_ghz"] * 1e9
    corners  = corners or locked_corners()
    run_dir  = Path(run_dir)
    settings = LoopSettings(loop["centre_tol_db"], loop["match_db"], loop["max_iterations"],
                            loop["max_step_fraction"])
    loads0   = Session.loads

    # Ron per micron from the switch tables
    ron_um = {c.name: ron_per_um(table, c.name) for c in corners}
    ron_tt = ron_um[REFERENCE]
    wf1, wf2 = switch["series_finger_um"], switch["shunt_finger_um"]

    def candidate(n1, n2):
        ron1, ron2 = ron_tt / (n1 * wf1), ron_tt / (n2 * wf2)
        return closed_form(step_db, ron1, ron2, z0)

    # Ron2 budget at tt 27 C, as the plan states it
    def shunt_floor(n1):
        leg = candidate(n1, 2)["leg"]
        return shunt_fingers(ron_tt, leg, switch["shunt_ron_fraction"], wf2)

    # Provisional record for the schematic in the loop
    n1_max = series_fingers(switch["series_width_max_um"], wf1)
    n1_min = max(MIN_SERIES, series_fingers(switch["series_width_min_um"], wf1))
    first = candidate(n1_max, shunt_floor(n1_max))
    rs_arr = pick_series_arm(first["rs"], arrays["series_width_um"], arrays["series_count"])
    rp_arr = pick_shunt_arm(first["rp"], arrays["shunt_width_um"], arrays["shunt_count"])
    record = stage_record(design, ron_tt, n1_max, shunt_floor(n1_max), first, rs_arr, rp_arr)
    shape = _arrays_dict(rs_arr, rp_arr)
    values = {"rs_l": rs_arr.length_um, "rp_l": rp_arr.length_um,
              "m1_m": n1_max, "m2_m": shunt_floor(n1_max)}

    bench = StageBench(kit, cell, schematic_text(record, "the provisional record"), shape, freq,
                       run_dir / "schematic", corners, values)
    fraction = switch["shunt_ron_fraction"]
    rounds = []
    try:
        for _ in range(SHARE_ROUNDS):
            # Widths for the step spread
            search = []
            for n1 in range(n1_min, n1_max + 1, 2):
                floor = max(shunt_floor(n1), shunt_least)
                for n2 in range(floor, floor + 2 * SHUNT_CHOICES, 2):
                    start = candidate(n1, n2)
                    sp = bench.measure((start["rs"], start["rp"]), fingers=(n1, n2))
                    figures = {name: corner_figures(s, step_db) for name, s in sp.items()}
                    search.append((n1, n2, centred_worst_error(figures)))
            passing = [s for s in search if s[2] < loop["width_budget_db"]]
            if not passing:
                best = min(search, key=lambda s: s[2])
                raise SizingError(f"no series width from {n1_min * wf1:g} to {n1_max * wf1:g} um "
                                  f"holds the centred "
                                  f"step error under {loop['width_budget_db']} dB; the best is "
                                  f"{best[2]:.3f} dB at {best[0]} and {best[1]} fingers")
            n1, n2, width_error = min(passing, key=lambda s: (s[0] * wf1 + 2 * s[1] * wf2, s[2]))

            # Schematic loop
            start = candidate(n1, n2)
            x0 = (start["rs"], start["rp"])
            ron1, ron2 = ron_tt / (n1 * wf1), ron_tt / (n2 * wf2)
            jacobian = lumped_jacobian(*x0, ron1, ron2, step_db, freq, z0)
            fingers = (n1, n2)
            result = absorb(lambda x: bench.measure(x, fingers=fingers), x0, jacobian, step_db,
                            settings, bench.check)
            require_match(result, "schematic", settings)
            rs_arr = pick_series_arm(result.x[0], arrays["series_width_um"], arrays["series_count"])
            rp_arr = pick_shunt_arm(result.x[1], arrays["shunt_width_um"], arrays["shunt_count"])
            lengths = (rs_arr.length_um, rp_arr.length_um)
            snapped = bench.measure(lengths=lengths, fingers=fingers)
            shares = bench.shunt_share(lengths, fingers)
            schematic_pass = pass_report(snapped, step_db, result, x0,
                                         {"rs": rs_arr, "rp": rp_arr}, Session.loads - loads0,
                                         shares)
            rounds.append((n2, shares[REFERENCE]))
            if shares[REFERENCE] <= fraction:
                break
            shunt_least = more_shunt_fingers(n2, shares[REFERENCE], fraction)
        else:
            raise SizingError(f"the shunt switch still takes more than {fraction:.0%} of the leg "
                              f"at {REFERENCE} after {SHARE_ROUNDS} rounds: " +
                              ", ".join(f"{n} fingers {s:.1%}" for n, s in rounds))
    finally:
        bench.close()

    record = stage_record(design, ron_tt, n1, n2, start, rs_arr, rp_arr)
    record["loop"] = {"schematic": schematic_pass}
    if extract is not None:
        # Extraction pass: the loop again on the extracted stage. Its share of the
        # shunt leg includes the contacts and wiring, and is reported, not held.
        result, rs_arr, rp_arr, final, shares, redrawn = _extracted_pass(
            extract, record, "extracted", kit, cell, shape, freq, run_dir, corners,
            dict(values, m1_m=n1, m2_m=n2), (rs_arr, rp_arr), result.jacobian, step_db,
            settings, arrays)
        extracted_pass = pass_report(final, step_db, result, x0, {"rs": rs_arr, "rp": rp_arr},
                                     Session.loads - loads0, shares)
        extracted_pass["redrawn"] = redrawn
        record = stage_record(design, ron_tt, n1, n2, start, rs_arr, rp_arr)
        record["loop"] = {"schematic": schematic_pass, "extracted": extracted_pass}

    record["switch"]["width_search_error_db"] = width_error
    record["switch"]["width_search_points"] = len(search)
    record["switch"]["shunt_rounds"] = len(rounds)
    return record


def require_match(result, where, settings):
    """Named error for a loop that stopped on a reactive reflection."""
    if result.match_limited:
        s11 = result.sparams[REFERENCE]["11"]["s11"]
        raise MatchLimitError(
            f"on the {where} the 11 state at {REFERENCE} reflects {s11.real:+.4f}{s11.imag:+.4f}j; "
            f"its imaginary part alone misses the {settings.match_db:g} dB match, and Rs and Rp "
            f"cannot remove a reactive reflection (Rs {result.x[0]:.3f} ohm, "
            f"Rp {result.x[1]:.3f} ohm)")


def more_shunt_fingers(fingers, share, fraction):
    """Even finger count that brings the measured share of the leg to the fraction.

    The loop holds the whole leg for the match, so the share goes as one over
    the finger count.
    """
    if not (0 < share < 1 and 0 < fraction < 1):
        raise SizingError(f"a shunt share of {share} against {fraction} cannot be scaled")
    wanted = math.ceil(fingers * share / fraction - 1e-9)
    return max(fingers + 2, wanted + wanted % 2)


def _extracted_pass(extract, record, tag, kit, cell, shape, freq, run_dir, corners, values,
                    drawn, jacobian, step_db, settings, arrays):
    """Loop on the extracted stage; a stage whose lengths move is redrawn and checked."""
    rs_arr, rp_arr = drawn
    netlist = extract(record, tag)
    bench = StageBench(kit, cell, netlist, shape, freq, run_dir / "extracted", corners,
                       dict(values, rs_l=rs_arr.length_um, rp_l=rp_arr.length_um))
    try:
        x1 = (rs_arr.total_ohm, rp_arr.total_ohm)
        result = absorb(bench.measure, x1, jacobian, step_db, settings, bench.check)
        rs_new = pick_series_arm(result.x[0], arrays["series_width_um"], arrays["series_count"])
        rp_new = pick_shunt_arm(result.x[1], arrays["shunt_width_um"], arrays["shunt_count"])
        lengths = (rs_new.length_um, rp_new.length_um)
        redrawn = lengths != (rs_arr.length_um, rp_arr.length_um)
        if not redrawn:
            return result, rs_new, rp_new, bench.measure(lengths=lengths), \
                bench.shunt_share(lengths), False
    finally:
        bench.close()

    # The lengths moved, so the redrawn stage is extracted and checked once more.
    redrawn_record = dict(record, rs=_array(rs_new, record["rs"]["target_ohm"]),
                          rp=_array(rp_new, record["rp"]["target_ohm"]))
    netlist = extract(redrawn_record, f"{tag}_confirmed")
    bench = StageBench(kit, cell, netlist, shape, freq, run_dir / "confirmed", corners,
                       dict(values, rs_l=lengths[0], rp_l=lengths[1]))
    try:
        return result, rs_new, rp_new, bench.measure(lengths=lengths), \
            bench.shunt_share(lengths), True
    finally:
        bench.close()


def stage_record(design, ron_tt, n1, n2, start, rs, rp):
    switch, stage, arrays = design["switch"], design["stage"], design["resistors"]
    wf1, wf2 = switch["series_finger_um"], switch["shunt_finger_um"]
    ron1, ron2 = ron_tt / (n1 * wf1), ron_tt / (n2 * wf2)
    return {
        "design": {
            "name":   design["design"]["name"],
            "cell":   design["design"]["cell"],
            "kit":    design["design"]["kit"],
        },
        "stage": {
            "step_db":           stage["step_db"],
            "z0_ohm":            stage["z0_ohm"],
            "frequency_ghz":     stage["frequency_ghz"],
            "through_loss_db":   start["through_db"],
            "attenuating_db":    start["attenuating_db"],
            "rs_target_ohm":     start["rs"],
            "leg_target_ohm":    start["leg"],
        },
        "switch": {
            "device":            SWITCH_DEVICE,
            "length_um":         switch["length_um"],
            "ron_um_ohm_um":     ron_tt,
            "ron_corner":        "tt 27 C, VGS 1.8 V, VDS 10 mV, from the switch table",
            "series_fingers":    n1,
            "series_finger_um":  wf1,
            "series_width_um":   n1 * wf1,
            "series_ron_ohm":    ron1,
            "shunt_fingers":     n2,
            "shunt_finger_um":   wf2,
            "shunt_width_um":    n2 * wf2,
            "shunt_ron_ohm":     ron2,
            "shunt_ron_fraction": ron2 / (rp.total_ohm + ron2),
        },
        "rs":   _array(rs, start["rs"]),
        "rp":   _array(rp, start["rp"]),
        "gate": {
            "device":    GATE_DEVICE,
            "width_um":  GATE_WIDTH_UM,
            "length_um": arrays["gate_length_um"],
        },
        "body": {
            "device":    GATE_DEVICE,
            "width_um":  GATE_WIDTH_UM,
            "length_um": arrays["body_length_um"],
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
