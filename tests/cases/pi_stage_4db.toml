# ==============================================================================
# pi_stage_4db.toml    Reference 4 dB MOS-switched pi stage
# ==============================================================================

[design]
name = "pi_stage_4db"
kit  = "sky130A"
cell = "pi_stage"

[stage]
step_db       = 4.0
z0_ohm        = 50.0
frequency_ghz = 2.45

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

[switch]
length_um          = 0.15
series_width_um    = 160.0
series_finger_um   = 5.0
shunt_ron_fraction = 0.1
shunt_finger_um    = 5.0

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

[resistors]
series_width_um = 5.73
series_count    = 6
shunt_width_um  = 2.85
shunt_count     = 2
gate_length_um  = 4.0
