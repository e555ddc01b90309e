# ==============================================================================
# __init__.py    Matched-pi stages: switch tables, sizing, absorption loop, capacitance and stage report
# ==============================================================================
