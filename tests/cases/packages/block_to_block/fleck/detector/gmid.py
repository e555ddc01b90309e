# Test input of tests/test_packages.py: case block_to_block
from fleck.attenuator.switch_table import csv_rows
