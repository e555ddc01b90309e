# Test input of tests/test_packages.py: case unknown_package
