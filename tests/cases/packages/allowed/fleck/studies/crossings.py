# Test input of tests/test_packages.py: case allowed
from fleck.attenuator.size import size_stage
from fleck.detector import size
