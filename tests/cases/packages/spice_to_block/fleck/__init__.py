# Test input of tests/test_packages.py: case spice_to_block
