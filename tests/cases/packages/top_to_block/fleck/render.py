# Test input of tests/test_packages.py: case top_to_block
from fleck.attenuator.switch import diffusion
