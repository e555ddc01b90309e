# Test input of tests/test_packages.py: case allowed
from fleck.spice.post import _one
