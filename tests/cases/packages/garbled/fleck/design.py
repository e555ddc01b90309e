# Test input of tests/test_packages.py: case garbled
def read(path:
    return path
