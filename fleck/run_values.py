# ==============================================================================
# run_values.py    Values file of a sign-off run
# ==============================================================================

import csv
import re

from fleck.text import read_text

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE  = re.compile(r"(\S+) sample (\d+)")


def value_lines(path, error):
    """(where, fields) of each line below the header of a run's spec/values.csv."""
    lines = list(csv.reader(read_text(path, "values file", error).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise error(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise error(f"{where}: {len(fields)} fields where {len(VALUES_HEADER)} are due")
        yield where, fields
