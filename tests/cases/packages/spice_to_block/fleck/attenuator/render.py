# Test input of tests/test_packages.py: case spice_to_block
def render_stage(record):
    return record
