# ==============================================================================
# __init__.py    ngspice runs and kept sessions, corner headers, extraction and bench post scripts
# ==============================================================================
