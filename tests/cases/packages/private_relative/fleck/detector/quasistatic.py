# Test input of tests/test_packages.py: case private_relative
from ..spice.post import _one
