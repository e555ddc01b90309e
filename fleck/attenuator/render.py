# ==============================================================================
# render.py    Stage, block and bench views from a design record
# ==============================================================================

import math
from pathlib import Path
from types import SimpleNamespace

import jinja2

from fleck.attenuator.switch import diffusion
from fleck.errors import DesignError
from fleck.record import write_atomic
from fleck.render import environment
from fleck.spice.extract import extractor


def stage_context(record, record_name, gds_out):
    switch = record["switch"]
    for table in ("rs", "rp"):
        if record[table]["count"] < 1:
            raise DesignError(f"{record_name}: {table}.count must be at least 1")
    for key in ("series_fingers", "shunt_fingers"):
        fingers = switch[key]
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise DesignError(f"{record_name}: switch.{key} = {fingers!r} must be even and at least 2")
    def areas(finger_um, fingers):
        return " ".join(f"{key}={value:.4f}" for key, value in diffusion(finger_um, fingers).items())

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
        "series_diffusion": areas(switch["series_finger_um"], switch["series_fingers"]),
        "shunt_diffusion":  areas(switch["shunt_finger_um"], switch["shunt_fingers"]),
        "rs":               SimpleNamespace(**record["rs"]),
        "rp":               SimpleNamespace(**record["rp"]),
        "gate":             SimpleNamespace(**record["gate"]),
        "body":             SimpleNamespace(**record["body"]),
    }


def _render(record, record_name, gds_out, templates):
    env = environment()
    context = stage_context(record, record_name, gds_out)
    try:
        return [env.get_template(name).render(**context) for name in templates]
    except jinja2.TemplateError as error:
        raise DesignError(f"{record_name}: template failed ({error})") from None


def schematic_text(record, record_name):
    return _render(record, record_name, "", ["pi_stage.spice.j2"])[0]


def render_stage(record, record_name, schematic_path, layout_path, gds_out):
    """Both files are rendered before either is written."""
    schematic, layout = _render(record, record_name, gds_out,
                                ["pi_stage.spice.j2", "pi_stage.tcl.j2"])
    return write_atomic(schematic_path, schematic), write_atomic(layout_path, layout)


# ------------------------------------------------------------------------------
# Two-stage block
# ------------------------------------------------------------------------------

def stage_extractor(config, cell, kit, work):
    """Function from a stage record to the netlist extracted from its layout."""
    return extractor(config, cell, kit, work, render_stage)


def block_context(design, design_name, stage_gds, gds_out):
    return {
        "cell":        design["design"]["cell"],
        "design_name": design_name,
        "stage":       design["block"]["stage"],
        "stage_gds":   stage_gds,
        "gds_out":     gds_out,
        "inverter":    SimpleNamespace(**design["inverter"]),
    }


def render_block(design, design_name, schematic_path, layout_path, stage_gds, gds_out):
    """Both files are rendered before either is written."""
    env = environment()
    context = block_context(design, design_name, stage_gds, gds_out)
    try:
        schematic, layout = [env.get_template(name).render(**context)
                             for name in ("step_attenuator.spice.j2", "step_attenuator.tcl.j2")]
    except jinja2.TemplateError as error:
        raise DesignError(f"{design_name}: template failed ({error})") from None
    return write_atomic(schematic_path, schematic), write_atomic(layout_path, layout)


BENCHES = ("sparam", "supply", "compression")


def bench_context(design, design_name, sweep="bench"):
    """sweep names the table whose frequency sweep the sparam deck takes."""
    bench = design["bench"]
    frequency = bench["frequency_ghz"] * 1e9
    return {
        "cell":        design["design"]["cell"],
        "design_name": design_name,
        "z0_ohm":      bench["z0_ohm"],
        "start_hz":    f"{design[sweep]['sweep_start_ghz'] * 1e9:.6g}",
        "stop_hz":     f"{design[sweep]['sweep_stop_ghz'] * 1e9:.6g}",
        "points":      design[sweep]["sweep_points"],
        "states":      [SimpleNamespace(code=f"{b1}{b0}", b1=b1, b0=b0)
                        for b1 in (0, 1) for b0 in (0, 1)],
        "frequency_hz": f"{frequency:.6g}",
        "powers":      [SimpleNamespace(dbm=dbm, amplitude_v=source_amplitude(dbm, bench["z0_ohm"]))
                        for dbm in bench["powers_dbm"]],
        "steps_per_cycle": bench["steps_per_cycle"],
        "measured_cycles": bench["measured_cycles"],
        "step_s":      f"{1.0 / frequency / bench['steps_per_cycle']:.6g}",
        "stop_s":      f"{(bench['settle_cycles'] + bench['measured_cycles']) / frequency:.6g}",
    }


def source_amplitude(dbm, z0):
    """Open-circuit peak voltage of a z0 source whose available power is dbm."""
    return math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (dbm / 10.0))


def render_benches(design, design_name, folder):
    """Every bench is rendered before any is written."""
    env = environment()
    context = bench_context(design, design_name)
    try:
        decks = {name: env.get_template(f"{name}.sp.j2").render(**context) for name in BENCHES}
    except jinja2.TemplateError as error:
        raise DesignError(f"{design_name}: bench template failed ({error})") from None
    return [write_atomic(Path(folder) / f"{name}.sp", deck) for name, deck in decks.items()]


def render_plot_deck(design, design_name, folder):
    """The sparam deck with the wide sweep of the datasheet plots."""
    env = environment()
    context = bench_context(design, design_name, sweep="plot")
    try:
        deck = env.get_template("sparam.sp.j2").render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{design_name}: bench template failed ({error})") from None
    return write_atomic(Path(folder) / "sparam.sp", deck)
