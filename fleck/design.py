# ==============================================================================
# design.py    Design file reader and kit lookup
# ==============================================================================

import math
import os
import re
import tomllib
from pathlib import Path

from fleck.errors import DesignError, KitError, SizingError
from fleck.resistors import KIT_WIDTHS_UM, WIDEST_UM, kit_width

MODEL_LIBRARY          = Path("libs.tech", "combined", "sky130.lib.spice")
MIN_GATE_LENGTH_UM     = 0.15
MIN_FINGER_WIDTH_UM    = 0.42
MAX_SHUNT_RON_FRACTION = 0.1
MIN_GATE_RESISTOR_UM   = 1.0
MIN_BODY_RESISTOR_UM   = 5.0
MIN_INVERTER_WIDTH_UM  = 0.6
MAX_INVERTER_WIDTH_UM  = 5.0

_NAME     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_KIT_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_-]*\Z")


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_root(kit):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit} cannot be found")
    if not isinstance(kit, str) or not _KIT_NAME.match(kit):
        raise KitError(f"kit name {kit!r} is not a plain directory name")

    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({path})")
    return path


def model_library(kit):
    path = kit_root(kit) / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"kit {kit} has no combined model library ({path})")
    return path


# ------------------------------------------------------------------------------
# Value rules
# ------------------------------------------------------------------------------
# Each rule returns the value to keep, or raises ValueError with the rule text.

def name_rule(value):
    if not _NAME.match(value):
        raise ValueError("must be a name of letters, digits and underscores")
    return value


def kit_name_rule(value):
    if not _KIT_NAME.match(value):
        raise ValueError("must be a plain directory name under PDK_ROOT")
    return value


def any_rule(value):
    return value


def positive_rule(value):
    if not value > 0:
        raise ValueError("must be positive")
    return value


def at_least_rule(limit):
    def rule(value):
        if not value >= limit:
            raise ValueError(f"must be at least {limit}")
        return value
    return rule


def rising_powers_rule(value):
    if len(value) < 2:
        raise ValueError("must hold at least two powers")
    if not all(isinstance(power, int) and not isinstance(power, bool) for power in value):
        raise ValueError("must hold whole dBm values")
    if any(b <= a for a, b in zip(value, value[1:])):
        raise ValueError("must rise")
    return value


def shunt_ron_fraction_rule(value):
    if not 0 < value <= MAX_SHUNT_RON_FRACTION:
        raise ValueError(f"must satisfy 0 < x <= {MAX_SHUNT_RON_FRACTION}")
    return value


def step_fraction_rule(value):
    if not 0 < value < 1:
        raise ValueError("must satisfy 0 < x < 1")
    return value


def kit_width_rule(value):
    try:
        return kit_width(value)
    except SizingError:
        raise ValueError(f"must be a kit width {KIT_WIDTHS_UM}") from None


def narrow_kit_width_rule(value):
    width = kit_width_rule(value)
    if not width < WIDEST_UM:
        raise ValueError(f"must be a kit width narrower than {WIDEST_UM}")
    return width


# The inverter layout holds its contacts and gate pads for one contact row
# of the generator, which these widths keep.
def inverter_width_rule(value):
    if not MIN_INVERTER_WIDTH_UM <= value <= MAX_INVERTER_WIDTH_UM:
        raise ValueError(f"must lie from {MIN_INVERTER_WIDTH_UM} to {MAX_INVERTER_WIDTH_UM} um")
    return value


# ------------------------------------------------------------------------------
# Design file layout
# ------------------------------------------------------------------------------

DESIGN_TABLE = {
    "name":                   (str,   name_rule),
    "kit":                    (str,   kit_name_rule),
    "cell":                   (str,   name_rule),
}

SCHEMA = {
    "design":                 DESIGN_TABLE,
    "stage": {
        "step_db":            (float, positive_rule),
        "z0_ohm":             (float, positive_rule),
        "frequency_ghz":      (float, positive_rule),
    },
    "switch": {
        "length_um":          (float, at_least_rule(MIN_GATE_LENGTH_UM)),
        "series_width_min_um": (float, positive_rule),
        "series_width_max_um": (float, positive_rule),
        "series_finger_um":   (float, at_least_rule(MIN_FINGER_WIDTH_UM)),
        "shunt_ron_fraction": (float, shunt_ron_fraction_rule),
        "shunt_finger_um":    (float, at_least_rule(MIN_FINGER_WIDTH_UM)),
    },
    "loop": {
        "width_budget_db":    (float, positive_rule),
        "centre_tol_db":      (float, positive_rule),
        "match_db":           (float, positive_rule),
        "max_iterations":     (int,   at_least_rule(1)),
        "max_step_fraction":  (float, step_fraction_rule),
    },
    "resistors": {
        "series_width_um":    (float, kit_width_rule),
        "series_count":       (int,   at_least_rule(1)),
        "shunt_width_um":     (float, narrow_kit_width_rule),
        "shunt_count":        (int,   at_least_rule(2)),
        "gate_length_um":     (float, at_least_rule(MIN_GATE_RESISTOR_UM)),
        "body_length_um":     (float, at_least_rule(MIN_BODY_RESISTOR_UM)),
    },
}


BLOCK_SCHEMA = {
    "design":                 DESIGN_TABLE,
    "block": {
        "stage":              (str,   name_rule),
    },
    "inverter": {
        "length_um":          (float, at_least_rule(MIN_GATE_LENGTH_UM)),
        "nfet_width_um":      (float, inverter_width_rule),
        "pfet_width_um":      (float, inverter_width_rule),
    },
    "bench": {
        "z0_ohm":             (float, positive_rule),
        "frequency_ghz":      (float, positive_rule),
        "sweep_start_ghz":    (float, positive_rule),
        "sweep_stop_ghz":     (float, positive_rule),
        "sweep_points":       (int,   at_least_rule(2)),
        "powers_dbm":         (list,  rising_powers_rule),
        "settle_cycles":      (int,   at_least_rule(1)),
        "measured_cycles":    (int,   at_least_rule(1)),
        "steps_per_cycle":    (int,   at_least_rule(20)),
    },
    "plot": {
        "sweep_start_ghz":    (float, positive_rule),
        "sweep_stop_ghz":     (float, positive_rule),
        "sweep_points":       (int,   at_least_rule(2)),
    },
}


def _typed(value, kind):
    if isinstance(value, bool):
        return None
    if kind is float and isinstance(value, (int, float)):
        value = float(value)
        return value if math.isfinite(value) else None
    return value if isinstance(value, kind) else None


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def read_toml(path, what):
    """TOML file as a dict; a missing, unreadable or garbled file is a DesignError."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"{path}: {what} not found") from None
    except OSError as error:
        raise DesignError(f"{path}: {what} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def spec_entries(path, seen=()):
    """[[spec]] rows of a signoff configuration and the files it includes,
    each with the path of the file that holds it."""
    path = Path(path)
    if path in seen:
        raise DesignError(f"{path}: included twice")
    data = read_toml(path, "configuration")

    # Included paths are relative to the project's root, as signoff reads them
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    entries = [(path, entry) for entry in data.get("spec", [])]
    for include in includes:
        entries += spec_entries(include, (*seen, path))
    return entries


def read_tables(path, raw, schema):
    for table in raw:
        if table not in schema:
            raise DesignError(f"{path}: unknown table or key [{table}]")
    design = {}
    for table, keys in schema.items():
        section = raw.get(table)
        if section is None:
            raise DesignError(f"{path}: missing table [{table}]")
        if not isinstance(section, dict):
            raise DesignError(f"{path}: {table} must be a table")

        # Keys
        for key in section:
            if key not in keys:
                raise DesignError(f"{path}: unknown key {table}.{key}")
        values = {}
        for key, (kind, rule) in keys.items():
            if key not in section:
                raise DesignError(f"{path}: missing key {table}.{key}")
            value = _typed(section[key], kind)
            if value is None:
                raise DesignError(f"{path}: {table}.{key} = {section[key]!r} "
                                  f"must be of type {kind.__name__}")
            try:
                values[key] = rule(value)
            except ValueError as error:
                raise DesignError(f"{path}: {table}.{key} = {value!r} {error}") from None
        design[table] = values
    return design


def require_kit(path, design):
    try:
        model_library(design["design"]["kit"])
    except KitError as error:
        raise KitError(f"{path}: design.kit: {error}") from None


def load_design(path):
    path = Path(path)
    design = read_tables(path, read_toml(path, "design file"), SCHEMA)

    # Whole fingers
    switch = design["switch"]
    for key in ("series_width_min_um", "series_width_max_um"):
        fingers = switch[key] / switch["series_finger_um"]
        if fingers < 1 or abs(fingers - round(fingers)) > 1e-6:
            raise DesignError(f"{path}: switch.{key} = {switch[key]!r} must be a whole number "
                              f"of series_finger_um ({switch['series_finger_um']!r})")
    if switch["series_width_min_um"] > switch["series_width_max_um"]:
        raise DesignError(f"{path}: switch.series_width_min_um = {switch['series_width_min_um']!r} "
                          f"exceeds series_width_max_um = {switch['series_width_max_um']!r}")

    require_kit(path, design)
    return design


def load_block(path):
    path = Path(path)
    design = read_tables(path, read_toml(path, "block design file"), BLOCK_SCHEMA)

    centre = design["bench"]["frequency_ghz"]
    for table in ("bench", "plot"):
        _check_sweep(path, table, design[table], centre)
    require_kit(path, design)
    return design


def _check_sweep(path, table, sweep, centre):
    """A sweep of the sparam deck must hold a point at the centre frequency."""
    start, stop, points = sweep["sweep_start_ghz"], sweep["sweep_stop_ghz"], sweep["sweep_points"]
    if not start < centre < stop:
        raise DesignError(f"{path}: bench.frequency_ghz = {centre!r} must lie inside the "
                          f"{table} sweep ({start!r} to {stop!r})")
    steps = (centre - start) / (stop - start) * (points - 1)
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{path}: the {table} sweep of {points} points from {start!r} to "
                          f"{stop!r} GHz has no point at bench.frequency_ghz = {centre!r}")
