# Test input of tests/test_packages.py: case private_alias
