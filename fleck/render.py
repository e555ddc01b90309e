# ==============================================================================
# render.py    Template environment of the netlists, benches and scripts
# ==============================================================================

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)
