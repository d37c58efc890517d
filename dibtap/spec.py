"""Tap specification."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dibtap.corners import PROCESSES, CornerError, crossing_corners, load_corners


class SpecError(Exception):
    """A specification that is missing, unreadable or out of range."""


@dataclass(frozen=True)
class Key:
    kind: str
    low: float = None
    high: float = None
    prefix: str = None


# Known keys, with inclusive ranges
KEYS = {
    "process": {
        "models": Key("text"),
        "corners": Key("text"),
        "corner": Key("text"),
        "crossings": Key("texts"),
        "crossing_temperatures_c": Key("numbers", -40.0, 125.0),
    },
    "signal": {
        "full_scale_ua": Key("number", 0.1, 1000.0),
        "modulation_index": Key("number", 0.01, 1.0),
        "clock_mhz": Key("number", 0.001, 100.0),
    },
    "array": {
        "units": Key("integer", 1, 1024),
        "groups": Key("integers", 1, 1024),
        "replica_units": Key("integer", 1, 64),
        "bus_taps": Key("integer", 1, 16),
        "bus_load_ff": Key("number", 0.0, 100000.0),
        "dump_units": Key("integer", 1, 1024),
        "keeper_units": Key("integer", 1, 64),
        "keeper_p_length_um": Key("number", 0.5, 20.0),
        "keeper_cap_side_um": Key("number", 0.5, 20.0),
    },
    "memory": {
        "n_model": Key("model", prefix="sky130_fd_pr__nfet_"),
        "p_model": Key("model", prefix="sky130_fd_pr__pfet_"),
        "cascode_n_model": Key("model", prefix="sky130_fd_pr__nfet_"),
        "length_um": Key("number", 0.5, 20.0),
        "max_length_um": Key("number", 0.5, 20.0),
        "cascode_length_um": Key("number", 0.5, 20.0),
        "cascode_overdrive_v": Key("number", 0.02, 0.5),
        "threshold_spread_v": Key("number", 0.0, 0.5),
        "max_modulation_index": Key("number", 0.01, 1.0),
        "bias_headroom_v": Key("number", 0.0, 1.0),
        "input_node_ff": Key("number", 0.0, 10000.0),
        "noise_factor": Key("number", 0.1, 10.0),
    },
    "switch": {
        "n_model": Key("model", prefix="sky130_fd_pr__nfet_"),
        "length_um": Key("number", 0.5, 20.0),
        "drain_width_um": Key("number", 0.42, 100.0),
        "charge_to_gate": Key("number", 0.0, 1.0),
        "max_gate_width_um": Key("number", 0.42, 100.0),
        "keeper_kohm": Key("number", 0.01, 1000.0),
    },
    "bias": {
        "ibias_ua": Key("number", 0.1, 100.0),
    },
    "budget": {
        "error_per_transfer_pct": Key("number", 0.001, 10.0),
        "settling_ns": Key("number", 1.0, 1000.0),
        "snr_db": Key("number", 0.0, 120.0),
        "area_um2": Key("number", 100.0, 1e6),
    },
    "layout": {
        "min_width_um": Key("number", 0.1, 10.0),
        "packing_factor": Key("number", 1.0, 100.0),
    },
}
MODEL_NAME = re.compile(r"^[a-z0-9_]+$")
NATIVE_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
NATIVE_LENGTHS_UM = (0.5, 0.9)
SUPPLY_RANGE_V = (1.8, 5.5)


def _check_value(where, key, value):
    is_number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if key.kind in ("text", "model"):
        if not isinstance(value, str) or not value.strip():
            raise SpecError(f"{where} must be a non-empty string, not {value!r}")
        if key.kind == "model" and not (value.startswith(key.prefix) and MODEL_NAME.match(value)):
            raise SpecError(f"{where} = {value!r} is not a {key.prefix}* model name")
        return
    if key.kind in ("integers", "numbers", "texts"):
        single = {"integers": "integer", "numbers": "number", "texts": "text"}[key.kind]
        if not isinstance(value, list) or not value:
            raise SpecError(f"{where} must be a non-empty list of {single}s, not {value!r}")
        for item in value:
            _check_value(f"{where} item", Key(single, key.low, key.high), item)
        return
    if key.kind == "integer" and not (isinstance(value, int) and not isinstance(value, bool)):
        raise SpecError(f"{where} must be an integer, not {value!r}")
    if key.kind == "number" and not (is_number and math.isfinite(value)):
        raise SpecError(f"{where} must be a finite number, not {value!r}")
    if not key.low <= value <= key.high:
        raise SpecError(f"{where} = {value} is out of range ({key.low} to {key.high})")


def models_file(spec):
    """Return the model library path with environment variables expanded."""
    text = spec["process"]["models"]
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise SpecError(f"[process] models = {text!r} names an unset environment variable")
    return Path(expanded)


def spec_corners(spec):
    """The specification's corners, in the order of its corner table."""
    return load_corners(spec["process"]["corners"])


def nominal_corner(spec):
    name = spec["process"]["corner"]
    for corner in spec_corners(spec):
        if corner.name == name:
            return corner
    raise SpecError(f"[process] corner {name!r} is not in {spec['process']['corners']}")


def all_corners(spec):
    """The specification's corners, then the crossings outside it."""
    corners = spec_corners(spec)
    process = spec["process"]
    crossings = crossing_corners(process["crossings"], process["crossing_temperatures_c"], nominal_corner(spec).supply_v)
    return corners + crossings


def library_sections(path):
    pattern = re.compile(r"^\.lib\s+(\S+)\s*$", re.I)
    with open(path, errors="replace") as handle:
        return {match.group(1).lower() for match in map(pattern.match, handle) if match}


def load_spec(path):
    """Read a tap specification and check every section and key."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no specification file")
    try:
        spec = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        message = " ".join(str(error).split())
        raise SpecError(f"{path}: not valid TOML: {message}") from None

    # Check sections and keys against the table
    for section in spec:
        if section not in KEYS:
            raise SpecError(f"{path}: unknown section [{section}]")
    for section, keys in KEYS.items():
        table = spec.get(section)
        if not isinstance(table, dict):
            raise SpecError(f"{path}: section [{section}] is missing")
        for name in table:
            if name not in keys:
                raise SpecError(f"{path}: unknown key {name} in [{section}]")
        for name, key in keys.items():
            if name not in table:
                raise SpecError(f"{path}: key {name} is missing from [{section}]")
            try:
                _check_value(f"[{section}] {name}", key, table[name])
            except SpecError as error:
                raise SpecError(f"{path}: {error}") from None

    # Check the keys against each other
    if sum(spec["array"]["groups"]) != spec["array"]["units"]:
        raise SpecError(
            f"{path}: [array] groups add up to {sum(spec['array']['groups'])}, not units = {spec['array']['units']}"
        )
    if spec["signal"]["modulation_index"] > spec["memory"]["max_modulation_index"]:
        raise SpecError(f"{path}: [signal] modulation_index is above [memory] max_modulation_index")
    if spec["switch"]["drain_width_um"] < spec["layout"]["min_width_um"]:
        raise SpecError(f"{path}: [switch] drain_width_um is under [layout] min_width_um")
    if spec["switch"]["max_gate_width_um"] < 2 * spec["layout"]["min_width_um"]:
        raise SpecError(f"{path}: [switch] max_gate_width_um leaves no room for a half-size dummy of the minimum width")
    memory = spec["memory"]
    if memory["max_length_um"] < memory["length_um"]:
        raise SpecError(f"{path}: [memory] max_length_um is under length_um")
    low, high = NATIVE_LENGTHS_UM
    if memory["cascode_n_model"] == NATIVE_MODEL and not low <= memory["cascode_length_um"] <= high:
        raise SpecError(
            f"{path}: [memory] cascode_n_model {NATIVE_MODEL} has no model for cascode_length_um ="
            f" {memory['cascode_length_um']} (only {low} to {high} um)"
        )
    for process in spec["process"]["crossings"]:
        if process not in PROCESSES:
            raise SpecError(f"{path}: [process] crossings: {process!r} is not one of {', '.join(PROCESSES)}")

    # Check the model library and the corner table
    try:
        models = models_file(spec)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
    if not models.is_file():
        raise SpecError(f"{path}: [process] models: no model library {models}")
    sections = library_sections(models)
    try:
        corners = all_corners(spec)
    except (CornerError, SpecError) as error:
        raise SpecError(f"{path}: [process] corners: {error}") from None
    for corner in corners:
        if corner.process not in sections:
            raise SpecError(f"{path}: [process] corner {corner.name} uses {corner.process!r}, not a section of {models}")
        if not SUPPLY_RANGE_V[0] <= corner.supply_v <= SUPPLY_RANGE_V[1]:
            raise SpecError(f"{path}: [process] corner {corner.name} has a supply of {corner.supply_v} V, out of range"
                            f" ({SUPPLY_RANGE_V[0]} to {SUPPLY_RANGE_V[1]})")
    return spec
