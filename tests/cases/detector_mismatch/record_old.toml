# ==============================================================================
# record_old.toml    Design record from before the resizing
# ==============================================================================

[offset]
sigma_mv = 4.0
bound_mv = 20.0
rounds   = 4
