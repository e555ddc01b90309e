# Test input of tests/test_packages.py: case spice_to_block
from fleck.attenuator.render import render_stage
