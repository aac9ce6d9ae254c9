# ---------------------------------------------------------------------------
#  config.py               read and check config/library.toml
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

DEFAULT = Path("config/library.toml")


class ConfigError(RuntimeError):
    pass


# ===========================================================================
#  Schema
# ===========================================================================

NUMBER  = "a number"
INTEGER = "a whole number"
TEXT    = "a string"
FLAG    = "true or false"

# A key ending in "?" may be left out. A list holds one kind of element.
PAIR = [NUMBER]

SCHEMA = {
    "kit":              TEXT,
    "library":          TEXT,
    "section_nominal":  TEXT,
    "section_mismatch": TEXT,
    "vdd":              NUMBER,
    "netlists?":        TEXT,
    "built_corners":    [TEXT],
    "header_corner":    TEXT,
    "corner": [{
        "name":   TEXT,
        "temp_c": NUMBER,
    }],
    "devices": {
        "temp_c":          NUMBER,
        "instances":       INTEGER,
        "deck_instances":  INTEGER,
        "drain_v":         [NUMBER],
        "body_v":          [NUMBER],
        "sweep_drain_v":   NUMBER,
        "sweep_step_v":    NUMBER,
        "near_threshold":  NUMBER,
        "handle_bound":    NUMBER,
        "merge_above":     NUMBER,
        "carry_share":     NUMBER,
        "carry_errors":    NUMBER,
        "linearity_bound": NUMBER,
        "f_test_alpha":    NUMBER,
        "resampled_fits":  INTEGER,
        "check_bound":     NUMBER,
    },
    "device": [{
        "name":             TEXT,
        "l_levels":         [NUMBER],
        "w_levels":         [NUMBER],
        "full_grid?":       FLAG,
        "held_out":         [PAIR],
        "ci_playback":      [PAIR],
        "cell_geometries":  [PAIR],
        "law_terms":        [TEXT],
        "full_build_only?": FLAG,
    }],
    "cells": {
        "slews":                 INTEGER,
        "slew_min_ns":           NUMBER,
        "slew_max_ns":           NUMBER,
        "loads":                 INTEGER,
        "load_min_ff":           NUMBER,
        "max_output_slew_ns":    NUMBER,
        "null_step_ps":          NUMBER,
        "screen_share":          NUMBER,
        "ci_cells":              [TEXT],
        "search_high_ff":        NUMBER,
        "search_probes":         INTEGER,
        "search_iterations":     INTEGER,
        "search_tolerance":      NUMBER,
        "search_settle_slews":   NUMBER,
        "search_step_ns":        NUMBER,
        "trtol":                 NUMBER,
        "coarse_step_ns":        NUMBER,
        "fine_step_ns":          NUMBER,
        "window_slews":          NUMBER,
        "window_points":         INTEGER,
        "window_ramp_share":     NUMBER,
        "window_delay_share":    NUMBER,
        "grid_first_ps":         NUMBER,
        "grid_growth":           NUMBER,
        "grid_gap_ps":           NUMBER,
        "points_per_job":        INTEGER,
        "capacitance_slew_ns":   NUMBER,
        "capacitance_settle_ns": NUMBER,
        "constraint": {
            "related_slews_ns":           [NUMBER],
            "constrained_slews_ns":       [NUMBER],
            "sensitivity_related_ns":     [NUMBER],
            "sensitivity_constrained_ns": [NUMBER],
            "predicted_half_width_ps":    NUMBER,
            "following_half_width_ps":    NUMBER,
            "setup_mode":           TEXT,
            "hold_mode":            TEXT,
            "window_ns":            NUMBER,
            "widenings":            INTEGER,
            "relaxed_ns":           NUMBER,
            "decided_share":        NUMBER,
            "setup_bracket_ns":     [NUMBER],
            "hold_bracket_ns":      [NUMBER],
            "expansions":           INTEGER,
            "iterations":           INTEGER,
            "tolerance_ps":         NUMBER,
            "offset_step_ps":       NUMBER,
            "settle_share":         NUMBER,
            "noise_ps":             NUMBER,
            "follow_ps":            NUMBER,
            "reductions":           INTEGER,
            "pairs_per_job":        INTEGER,
            "push_out":             {"degrade": NUMBER},
            "disturbance":          {"excursion_share": NUMBER},
        },
        "pulse_width": {
            "slews_ns": [NUMBER],
        },
    },
    "cell": [{
        "name":   TEXT,
        "clock":  TEXT,
        "data":   TEXT,
        "output": TEXT,
        "arcs":   [TEXT],
    }],
    "proof": {
        "samples":     INTEGER,
        "decks":       INTEGER,
        "copies":      INTEGER,
        "bound_share": NUMBER,
        "bound_ps":    NUMBER,
        "confidence":  NUMBER,
        "grid_margin": NUMBER,
        "delay_a": {
            "slew_ns":       NUMBER,
            "load_interval": INTEGER,
            "load_fraction": NUMBER,
        },
        "delay_b": {
            "slew_ns":       NUMBER,
            "load_interval": INTEGER,
            "load_fraction": NUMBER,
        },
        "constraint_a": {
            "related_ns":     NUMBER,
            "constrained_ns": NUMBER,
        },
        "constraint_b": {
            "related_ns":     NUMBER,
            "constrained_ns": NUMBER,
        },
        "constraint_c": {
            "related_ns":     NUMBER,
            "constrained_ns": NUMBER,
        },
        "between": {
            "bound_share":          NUMBER,
            "bound_ps":             NUMBER,
            "constraint_points_ns": [PAIR],
            "pulse_width_slews_ns": [NUMBER],
        },
        "constraint": {
            "bracket_ps":        NUMBER,
            "bracket_ps_per_ns": NUMBER,
            "iterations":   INTEGER,
            "tolerance_ps": NUMBER,
            "expansions":   INTEGER,
        },
    },
}


def _kind(value):
    if isinstance(value, bool):
        return f"{str(value).lower()}"
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, (list, dict)):
        return "a list" if isinstance(value, list) else "a table"
    return f"{value!r}"


def _describe(spec):
    if isinstance(spec, list):
        return f"a list of {_describe(spec[0])}s" if not isinstance(spec[0], (list, dict)) \
            else "a list"
    if isinstance(spec, dict):
        return "a table"
    return spec


def _fits(value, spec):
    if spec == NUMBER:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if spec == INTEGER:
        return isinstance(value, int) and not isinstance(value, bool)
    if spec == TEXT:
        return isinstance(value, str)
    if spec == FLAG:
        return isinstance(value, bool)
    raise ConfigError(f"the schema holds an unknown type {spec!r}")


def check(value, spec, where, path):
    # One line for the first fault: file, key and the type it must have.
    if isinstance(spec, dict):
        if not isinstance(value, dict):
            raise ConfigError(f"{path}: {where or 'the file'} must be a table, not "
                              f"{_kind(value)}")
        for key, inner in spec.items():
            name = key.rstrip("?")
            label = f"{where}.{name}" if where else name
            if name not in value:
                if key.endswith("?"):
                    continue
                raise ConfigError(f"{path}: key {label} is missing, it must be "
                                  f"{_describe(inner)}")
            check(value[name], inner, label, path)
        known = {key.rstrip("?") for key in spec}
        for name in value:
            if name not in known:
                label = f"{where}.{name}" if where else name
                raise ConfigError(f"{path}: key {label} is not a key of the configuration")
    elif isinstance(spec, list):
        if not isinstance(value, list):
            raise ConfigError(f"{path}: {where} must be {_describe(spec)}, not {_kind(value)}")
        for index, item in enumerate(value):
            check(item, spec[0], f"{where}[{index}]", path)
    elif not _fits(value, spec):
        raise ConfigError(f"{path}: {where} must be {spec}, not {_kind(value)}")


# ===========================================================================
#  Values
# ===========================================================================

def check_values(data, path):
    # Rules between keys and on counts, which a type alone cannot hold.
    def fail(text):
        raise ConfigError(f"{path}: {text}")

    counts = [("devices.instances", data["devices"]["instances"], 1),
              ("devices.deck_instances", data["devices"]["deck_instances"], 1),
              ("devices.resampled_fits", data["devices"]["resampled_fits"], 2),
              ("cells.slews", data["cells"]["slews"], 2),
              ("cells.loads", data["cells"]["loads"], 2),
              ("cells.search_probes", data["cells"]["search_probes"], 1),
              ("cells.search_iterations", data["cells"]["search_iterations"], 1),
              ("cells.window_points", data["cells"]["window_points"], 1),
              ("cells.points_per_job", data["cells"]["points_per_job"], 1),
              ("proof.decks", data["proof"]["decks"], 1),
              ("proof.copies", data["proof"]["copies"], 1),
              ("proof.samples", data["proof"]["samples"], 2),
              ("proof.constraint.iterations", data["proof"]["constraint"]["iterations"], 1),
              ("proof.constraint.expansions", data["proof"]["constraint"]["expansions"], 0)]
    for name, value, least in counts:
        if value < least:
            fail(f"{name} is {value}, at least {least} is needed")
    if not data["proof"]["constraint"]["bracket_ps_per_ns"] >= 0:
        fail(f"proof.constraint.bracket_ps_per_ns is "
             f"{data['proof']['constraint']['bracket_ps_per_ns']}, it must not be negative")
    for name in ("bracket_ps", "tolerance_ps"):
        if not data["proof"]["constraint"][name] > 0:
            fail(f"proof.constraint.{name} is {data['proof']['constraint'][name]}, it must "
                 f"be above 0")
    devices, proof = data["devices"], data["proof"]
    if devices["instances"] % devices["deck_instances"]:
        fail(f"devices.instances {devices['instances']} does not fill decks of "
             f"{devices['deck_instances']}")
    if proof["decks"] * proof["copies"] != proof["samples"]:
        fail(f"proof.samples {proof['samples']} is not proof.decks {proof['decks']} times "
             f"proof.copies {proof['copies']}")
    corners = [entry["name"] for entry in data["corner"]]
    if len(set(corners)) != len(corners):
        fail("a corner is named twice")
    for name in [*data["built_corners"], data["header_corner"]]:
        if name not in corners:
            fail(f"corner {name} is built or read but has no [[corner]] entry")
    for entry in data["device"]:
        for key in ("l_levels", "w_levels"):
            if len(entry[key]) != 3:
                fail(f"device {entry['name']} {key} holds {len(entry[key])} levels, not 3")

    # constraint and pulse width axes
    constraint = data["cells"]["constraint"]
    axes = [(f"cells.constraint.{name}", constraint[name])
            for name in ("related_slews_ns", "constrained_slews_ns", "sensitivity_related_ns",
                         "sensitivity_constrained_ns")]
    axes.append(("cells.pulse_width.slews_ns", data["cells"]["pulse_width"]["slews_ns"]))
    for name, axis in axes:
        if len(axis) < 2 or any(not 0 < first < second for first, second in zip(axis, axis[1:])):
            fail(f"{name} must hold two or more slews that rise from above 0, not {axis}")
    for kind in ("related", "constrained"):
        table = constraint[f"{kind}_slews_ns"]
        simulated = constraint[f"sensitivity_{kind}_ns"]
        lacking = [value for value in simulated if value not in table]
        if lacking or simulated[0] != table[0] or simulated[-1] != table[-1]:
            fail(f"cells.constraint.sensitivity_{kind}_ns {simulated} must be slews of "
                 f"{kind}_slews_ns with its first and last")
    for name in ("predicted_half_width_ps", "following_half_width_ps"):
        if not constraint[name] > 0:
            fail(f"cells.constraint.{name} is {constraint[name]}, it must be above 0")
    between = proof["between"]
    for name in ("bound_share", "bound_ps"):
        if not between[name] > 0:
            fail(f"proof.between.{name} is {between[name]}, it must be above 0")
    for point in between["constraint_points_ns"]:
        if len(point) != 2:
            fail(f"proof.between.constraint_points_ns holds {point}, not a pair of slews")


# ===========================================================================
#  Reading
# ===========================================================================

def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {path} cannot be read: {error}") from error
    check(data, SCHEMA, "", path)
    check_values(data, path)
    return data


def corner(config, name):
    for entry in config["corner"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"corner {name} is not in the configuration")


def cell(config, name):
    for entry in config["cell"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"cell {name} is not in the configuration")


def device(config, name):
    for entry in config["device"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"device {name} is not in the configuration")
