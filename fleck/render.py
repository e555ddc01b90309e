# ==============================================================================
# render.py    Schematic and layout script from a design record
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import jinja2

from fleck.errors import DesignError
from fleck.record import write_atomic

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def stage_context(record, record_name, gds_out):
    switch = record["switch"]
    for table in ("rs", "rp"):
        if record[table]["count"] < 1:
            raise DesignError(f"{record_name}: {table}.count must be at least 1")
    for key in ("series_fingers", "shunt_fingers"):
        fingers = switch[key]
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise DesignError(f"{record_name}: switch.{key} = {fingers!r} must be even and at least 2")
    return {
        "cell":             record["design"]["cell"],
        "record_name":      record_name,
        "gds_out":          gds_out,
        "step_db":          record["stage"]["step_db"],
        "switch_length_um": switch["length_um"],
        "series_fingers":   switch["series_fingers"],
        "series_finger_um": switch["series_finger_um"],
        "shunt_fingers":    switch["shunt_fingers"],
        "shunt_finger_um":  switch["shunt_finger_um"],
        "rs":               SimpleNamespace(**record["rs"]),
        "rp":               SimpleNamespace(**record["rp"]),
        "gate":             SimpleNamespace(**record["gate"]),
    }


def render_stage(record, record_name, schematic_path, layout_path, gds_out):
    """Both files are rendered before either is written."""
    env = environment()
    context = stage_context(record, record_name, gds_out)
    try:
        schematic = env.get_template("pi_stage.spice.j2").render(**context)
        layout = env.get_template("pi_stage.tcl.j2").render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{record_name}: template failed ({error})") from None
    return write_atomic(schematic_path, schematic), write_atomic(layout_path, layout)
