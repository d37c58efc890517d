"""Operating point of the rendered memory group."""

import json
from pathlib import Path

import pytest

from dibtap.hold import OPERATING_DEVICES, HoldError, check_quiescent, quiescent_point

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SPEC = ROOT / "spec" / "tap.toml"
SIZING = BUILD / "sizing" / "tap.json"
NETLIST = BUILD / "netlist" / "sitap_group.spice"
UNIT_UA = 0.3226
QUIESCENT_V = 1.0294


def point(current_scale=1.0, offset_v=0.0):
    figures = {f"{name}_id": UNIT_UA * 1e-6 * current_scale for name, _, _ in OPERATING_DEVICES}
    figures["v_in"] = QUIESCENT_V + offset_v
    return figures


@pytest.mark.parametrize("scale", [0.9501, 1.0499])
def test_current_just_inside_five_percent_passes(scale):
    print(f"checking a stack current of {scale} times the unit current")
    check_quiescent(point(current_scale=scale), UNIT_UA, QUIESCENT_V)


@pytest.mark.parametrize("scale", [0.9499, 1.0501])
def test_current_just_outside_five_percent_fails(scale):
    print(f"checking a stack current of {scale} times the unit current")
    with pytest.raises(HoldError, match="memory_n current"):
        check_quiescent(point(current_scale=scale), UNIT_UA, QUIESCENT_V)


@pytest.mark.parametrize("offset_v", [-0.0099, 0.0099])
def test_voltage_just_inside_ten_millivolts_passes(offset_v):
    print(f"checking an input voltage {offset_v * 1e3:+.1f} mV from the sized one")
    check_quiescent(point(offset_v=offset_v), UNIT_UA, QUIESCENT_V)


@pytest.mark.parametrize("offset_v", [-0.0101, 0.0101])
def test_voltage_just_outside_ten_millivolts_fails(offset_v):
    print(f"checking an input voltage {offset_v * 1e3:+.1f} mV from the sized one")
    with pytest.raises(HoldError, match="input voltage"):
        check_quiescent(point(offset_v=offset_v), UNIT_UA, QUIESCENT_V)


@pytest.mark.parametrize("name", [f"{device}_id" for device, _, _ in OPERATING_DEVICES] + ["v_in"])
def test_missing_or_garbled_figure_fails(name):
    print(f"checking a point without a usable {name}")
    for value in (None, float("nan"), "0.3226"):
        figures = point()
        if value is None:
            del figures[name]
        else:
            figures[name] = value
        with pytest.raises(HoldError, match="no usable"):
            check_quiescent(figures, UNIT_UA, QUIESCENT_V)


def test_missing_netlist_fails(tmp_path):
    print("running the operating point on a netlist that does not exist")
    with pytest.raises(HoldError, match="no netlist"):
        quiescent_point(SPEC, SIZING, tmp_path / "sitap_group.spice", tmp_path)


def test_rendered_group_carries_the_unit_current_at_the_sized_voltage(tmp_path):
    bias = json.loads(SIZING.read_text())["bias"]
    print(f"running sitap_group at zero input against {bias['unit_current_ua']} uA and {bias['input_quiescent_v']} V")
    figures = quiescent_point(SPEC, SIZING, NETLIST, tmp_path)
    for name, _, _ in OPERATING_DEVICES:
        current_ua = figures[f"{name}_id"] * 1e6
        print(f"  {name} {current_ua:.4f} uA ({current_ua / bias['unit_current_ua'] - 1:+.1%})")
    print(f"  v(in) {figures['v_in']:.4f} V ({(figures['v_in'] - bias['input_quiescent_v']) * 1e3:+.1f} mV)")
    check_quiescent(figures, bias["unit_current_ua"], bias["input_quiescent_v"])
