# ==============================================================================
# network.toml    Test design input of the detector input network
# ==============================================================================

[design]
name = "network_case"
kit  = "sky130A"
cell = "envelope_detector"

[network]
z0_ohm         = 50.0
frequency_ghz  = 2.45
band_start_ghz = 2.40
band_stop_ghz  = 2.50
band_step_mhz  = 10.0
return_loss_db = 10.0
inductor_q     = 30.0
capacitor_q    = 100.0
tolerance      = 0.05
drive_dbm      = -40.0

[detector]
input_capacitance_ff = 60.0

[rt]
width_um     = 2.85
count        = 1
estimate_ohm = 800.0

[search]
start_ohm  = 60.0
stop_ohm   = 3000.0
step_ohm   = 10.0
max_passes = 4
