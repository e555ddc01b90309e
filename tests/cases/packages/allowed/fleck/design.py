# Test input of tests/test_packages.py: case allowed
def _rule(value):
    return value


def read(path):
    return _rule(path)
