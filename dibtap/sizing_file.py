"""Sizing file reader."""

import json
import math
from pathlib import Path

DEVICE_ROLES = (
    "memory_n",
    "memory_p",
    "cascode_n",
    "cascode_p",
    "switch_drain",
    "switch_gate",
    "switch_dummy",
)
STACK_ROLES = ("bias_n_bottom", "bias_p_bottom")
STACK_TOP_ROLES = ("bias_n_top", "bias_p_top")
CORNER_KEYS = ("vmem_v", "vcn_v", "vcp_v", "input_quiescent_v", "vcn_margin_v", "vcp_margin_v")
BIAS_KEYS = ("j_ab_ua", "unit_current_ua", "vmem_v", "vcn_v", "vcp_v", "input_quiescent_v")
MIN_WIDTH_UM = 0.42
CELL_TABLES = {"bias_cell": ("roles", "replica_units", "n_outputs", "p_outputs"), "clock": ("gates", "delay_line", "taps"),
               "logic": ("bits", "gates", "drivers")}


class SizingError(Exception):
    """A sizing file that is missing, unreadable or incomplete."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} is not a finite number: {value!r}")
    return float(value)


def check_device(path, role, device):
    if not isinstance(device, dict):
        raise SizingError(f"{path}: device {role} is missing")
    if not isinstance(device.get("model"), str) or not device["model"].startswith("sky130_fd_pr__"):
        raise SizingError(f"{path}: device {role} has no kit model")
    width = _number(device.get("w_um"), f"{path}: {role}.w_um")
    length = _number(device.get("l_um"), f"{path}: {role}.l_um")
    if width < MIN_WIDTH_UM - 1e-9:
        raise SizingError(f"{path}: {role} is {width} um wide, under {MIN_WIDTH_UM} um")
    if length <= 0:
        raise SizingError(f"{path}: {role} has length {length} um")
    if role in STACK_ROLES + STACK_TOP_ROLES:
        count = device.get("units")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizingError(f"{path}: {role} has no positive whole number of units")


def load_sizing(path):
    """Read and check a sizing file written by dibtap.sizing."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing file (run make sizing)")
    try:
        sizing = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON: {error}") from None
    if not isinstance(sizing, dict):
        raise SizingError(f"{path}: the top level is not a table")

    # Check the device table
    devices = sizing.get("devices")
    if not isinstance(devices, dict):
        raise SizingError(f"{path}: no devices table")
    for role in DEVICE_ROLES + STACK_ROLES + tuple(role for role in STACK_TOP_ROLES if role in devices):
        check_device(path, role, devices.get(role))

    # Check the tables of the bias cell, the clock generator and the logic
    for name, keys in CELL_TABLES.items():
        table = sizing.get(name)
        if not isinstance(table, dict) or any(key not in table for key in keys):
            raise SizingError(f"{path}: no {name} table with {', '.join(keys)} (run make sizing)")
    roles = sizing["bias_cell"]["roles"]
    if not isinstance(roles, list) or not roles:
        raise SizingError(f"{path}: bias_cell.roles is not a list of devices")
    for role in roles:
        check_device(path, role, devices.get(role))

    # Check the bias table
    bias = sizing.get("bias")
    if not isinstance(bias, dict):
        raise SizingError(f"{path}: no bias table")
    for key in BIAS_KEYS:
        _number(bias.get(key), f"{path}: bias.{key}")

    # Check the bias at every corner
    corners = sizing.get("corners")
    if not isinstance(corners, dict) or sizing.get("corner") not in corners:
        raise SizingError(f"{path}: no bias table for the nominal corner")
    for name, point in corners.items():
        if not isinstance(point, dict):
            raise SizingError(f"{path}: corner {name} is not a table")
        for key in CORNER_KEYS:
            _number(point.get(key), f"{path}: corners.{name}.{key}")

    units = sizing.get("units")
    if not isinstance(units, int) or units < 1:
        raise SizingError(f"{path}: units is not a positive integer")
    return sizing
