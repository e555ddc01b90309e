# ==============================================================================
# touchstone.py    Touchstone files and numeric lines of bench output
# ==============================================================================

import numpy as np

from fleck.errors import BenchError
from fleck.text import finite_numbers, read_text


def numbers(line, count, where):
    fields = line.split()
    if len(fields) != count:
        raise BenchError(f"{where}: {len(fields)} fields where {count} are expected")
    return finite_numbers(fields, BenchError, f"{where}: a field")


def text_lines(path, what):
    return read_text(path, what, BenchError).splitlines()


def read_touchstone(path):
    """Frequencies and S matrices of a two-port Touchstone file in RI format."""
    option = None
    rows = []
    for number, line in enumerate(text_lines(path, "Touchstone file"), 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        if text.startswith("#"):
            if option is not None:
                raise BenchError(f"{where}: a second option line")
            option = text[1:].upper().split()
            if option[:3] != ["HZ", "S", "RI"] or len(option) != 5 or option[3] != "R":
                raise BenchError(f"{where}: option line '{text}' is not '# Hz S RI R <z0>'")
            try:
                z0 = float(option[4])
            except ValueError:
                raise BenchError(f"{where}: reference impedance '{option[4]}' is not a number") from None
            continue
        if option is None:
            raise BenchError(f"{where}: data before the option line")
        rows.append(numbers(text, 9, where))
    if option is None:
        raise BenchError(f"{path}: no option line")
    if not rows:
        raise BenchError(f"{path}: no data")

    data = np.array(rows)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    # Touchstone order of a two-port: S11 S21 S12 S22
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return freq, s, z0
