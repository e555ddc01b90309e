# ==============================================================================
# record_new.toml    Design record with the hand model of the resizing
# ==============================================================================
# The supply terms give a root sum of 3 nA and the offset terms one of 4 mV.

[mismatch]
corner          = "tt_27c"
sigmas          = 5.0
supply_na       = 28.0
supply_sigma_na = 3.0
supply_bound_na = 43.0
supply_limit_na = 40.0
offset_sigma_mv = 4.0
offset_bound_mv = 20.0
offset_limit_mv = 50.0

[mismatch.supply_terms_na]
MB0 = 2.4
MB2 = 0.6
M1  = 1.2
M2  = 1.2

[mismatch.offset_terms_mv]
M1  = 2.0
M2  = 2.0
MP1 = 1.6
MP2 = 1.6
RO  = 1.2
RR  = 1.2
