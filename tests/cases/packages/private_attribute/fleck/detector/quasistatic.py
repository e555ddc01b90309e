# Test input of tests/test_packages.py: case private_attribute
from fleck.spice import post

VALUE = post._one('1')
