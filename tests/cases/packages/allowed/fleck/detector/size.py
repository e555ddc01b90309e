# Test input of tests/test_packages.py: case allowed
from fleck.spice import post

VERSION = post.__name__
