# ==============================================================================
# text.py    Finite numbers and text files read with named errors
# ==============================================================================
# The error class is the caller's, so that each reader keeps its own named
# error and its own messages.

import math
from pathlib import Path

NOT_NUMBER = "is not a number"
NOT_FINITE = "is not finite"


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def finite_number(text, error, subject, not_number=NOT_NUMBER, not_finite=NOT_FINITE):
    """The float of a text, or error("<subject> <reason>") where it is not
    a finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{subject} {not_number}") from None
    if not math.isfinite(value):
        raise error(f"{subject} {not_finite}")
    return value


def finite_numbers(fields, error, subject, not_number=NOT_NUMBER, not_finite=NOT_FINITE):
    """The floats of a line's fields. A field that does not parse fails the
    line as not a number, even where another field is not finite."""
    try:
        values = [float(field) for field in fields]
    except (TypeError, ValueError):
        raise error(f"{subject} {not_number}") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"{subject} {not_finite}")
    return values


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_text(path, what, error):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: {what} cannot be read ({problem})") from None
