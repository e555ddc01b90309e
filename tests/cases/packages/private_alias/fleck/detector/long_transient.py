# Test input of tests/test_packages.py: case private_alias
from fleck.spice.ngspice import _ERROR as ERROR_LINE
