# Test input of tests/test_packages.py: case private_attribute
import fleck.spice.post as figures

VALUE = figures._one('1')
