# Test input of tests/test_packages.py: case block_to_block
