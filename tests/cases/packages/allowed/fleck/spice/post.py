# Test input of tests/test_packages.py: case allowed
from fleck.design import read


def _one(text):
    return read(text)


def figure(text):
    return _one(text)
