# ==============================================================================
# tables.py    CSV tables of device figures over the locked corners
# ==============================================================================

import csv
import io

from fleck.errors import DesignError
from fleck.text import NOT_NUMBER, finite_number


def csv_text(columns, rows):
    """CSV text of a column line and rows of formatted fields."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return stream.getvalue()


def table_number(text, where, column):
    return finite_number(text, DesignError, f"{where}: {column} = {text!r}", not_finite=NOT_NUMBER)


def csv_rows(path, text, required, what):
    """(line number, where, fields) of each row under the column line of a CSV
    table, whose lines starting with # are comments."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise DesignError(f"{path}: {what} has no column line")
    columns = next(csv.reader([lines[0][1]]))
    missing = [column for column in required if column not in columns]
    if missing:
        raise DesignError(f"{path}: {what} misses column {', '.join(missing)}")
    for number, line in lines[1:]:
        where = f"{path} line {number}"
        fields = next(csv.reader([line]))
        if len(fields) != len(columns):
            raise DesignError(f"{where}: {len(fields)} fields where the column line has "
                              f"{len(columns)}")
        yield number, where, dict(zip(columns, (field.strip() for field in fields)))
