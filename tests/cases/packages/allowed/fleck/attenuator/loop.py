# Test input of tests/test_packages.py: case allowed
from . import size
from .size import _width


def run():
    return size._width() + _width()
