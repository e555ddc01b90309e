# ==============================================================================
# detect_log.py    Synthetic logs of the detect and noise benches
# ==============================================================================

RUNS   = ("base", "half", "tight")
OFFSET = 9e-3


def held_log(rectified=360e-12, far=-9e-12, base=1e-13, rout=25e6, gm=3e-7, dgate=8e-6,
             changes=None, runs=RUNS, extra=""):
    """A log of the held bench. The corrected rectified current at the first
    hold is the given one in every run, the net current at the second hold is
    far in the first run, and each run of changes moves the change of OUT by
    that fraction through its second hold. Each phase carries a linear part
    of +-35 pA and +-15 uV that the two phases cancel."""
    changes = changes or {}
    near = base + rectified
    settled = OFFSET * near / (near - far)
    lines = ["vout_q_v = 0.8222", "vgate_q_v = 0.3654", f"rout_ohm = {rout:.6e}",
             f"hold1_base_a = {base:.6e}", f"hold1_gm_s = {gm:.6e}",
             f"hold2_offset_v = {OFFSET:.9e}", "hold2_base_a = -3.6e-10",
             f"hold2_gm_s = {gm:.6e}"]
    for phase, sign in (("0", 1), ("180", -1)):
        lines.append(f"gate_{phase}_v = 0.01348")
    for run in runs:
        target = settled * (1 + changes.get(run, 0.0))
        far_run = near - OFFSET * near / target
        for phase, sign in (("0", 1), ("180", -1)):
            for hold, current in ((1, near), (2, far_run)):
                lines.append(f"ihold_{hold}_{run}_{phase}_a = "
                             f"{current - gm * dgate + sign * 35e-12:.12e}")
                lines.append(f"dgate_{hold}_{run}_{phase}_v = {dgate + sign * 15e-6:.12e}")
    return "\n".join(lines) + "\n" + extra
