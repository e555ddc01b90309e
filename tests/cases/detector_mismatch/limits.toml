# ==============================================================================
# limits.toml    Locked rows of the detector mismatch tests
# ==============================================================================

[[spec]]
name   = "supply_current"
figure = "bias.idd_na"
max    = 40.0
unit   = "nA"
about  = "Current from VDD with IBIAS at 10 nA, no RF input"

[[spec]]
name   = "conversion"
figure = "detect.dv_out_mv"
min    = 2.0
unit   = "mV"
about  = "Settled change of OUT for a -40 dBm tone"

[[spec]]
name    = "conversion_mismatch"
figure  = "detect.dv_out_mv"
min     = 2.0
unit    = "mV"
samples = 30
about   = "Conversion in each of 30 fixed-seed mismatch samples"

[[spec]]
name    = "offset_mismatch"
figure  = "bias.offset_mv"
max     = 50.0
unit    = "mV"
samples = 30
about   = "Magnitude of OUT minus REF in each of 30 mismatch samples"

[[spec]]
name    = "sensitivity"
figure  = "noise.mds_dbm"
max     = -45.0
unit    = "dBm"
samples = 30
stretch = true
about   = "Input power for 12 dB output SNR"
