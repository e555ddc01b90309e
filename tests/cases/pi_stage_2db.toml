# ==============================================================================
# pi_stage_2db.toml    2 dB MOS-switched pi stage
# ==============================================================================

[design]
name = "pi_stage_2db"
kit  = "sky130A"
cell = "pi_stage"

[stage]
step_db       = 2.0
z0_ohm        = 50.0
frequency_ghz = 2.45

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# The width search runs up to 120 um, above the 60 um that it picks in a
# search up to 320 um, and gives the same record at less cost.

[switch]
length_um           = 0.15
series_width_min_um = 20.0
series_width_max_um = 120.0
series_finger_um    = 5.0
shunt_ron_fraction  = 0.1
shunt_finger_um     = 5.0

# ------------------------------------------------------------------------------
# Absorption loop
# ------------------------------------------------------------------------------
# The series switch is the narrowest whose centred step error over the nine
# corners stays under the width budget; the loop then centres the 8 dB step
# and matches the input at tt 27 C.

[loop]
width_budget_db   = 0.3
centre_tol_db     = 0.05
match_db          = 20.0
max_iterations    = 8
max_step_fraction = 0.2

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

[resistors]
series_width_um = 5.73
series_count    = 10
shunt_width_um  = 2.85
shunt_count     = 2
gate_length_um  = 4.0
body_length_um  = 10.0
