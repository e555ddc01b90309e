# ==============================================================================
# signoff.toml    Sign-off rows of the detector mismatch tests
# ==============================================================================

include = "tests/cases/detector_mismatch/limits.toml"

# ------------------------------------------------------------------------------
# Rows of the project's own
# ------------------------------------------------------------------------------

[[spec]]
name    = "bandwidth_mismatch"
figure  = "baseband.bandwidth_khz"
min     = 10.0
unit    = "kHz"
samples = 30
about   = "Envelope bandwidth in each of 30 fixed-seed mismatch samples"

[[spec]]
name    = "supply_current_mismatch"
figure  = "bias.idd_na"
max     = 40.0
unit    = "nA"
samples = 30
about   = "Current from VDD in each of 30 fixed-seed mismatch samples"
