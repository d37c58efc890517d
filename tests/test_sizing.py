"""Tap sizing."""

import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from dibtap import sizing
from dibtap.devices import load_devices
from dibtap.sizing import (
    DesignError,
    cascode_window_v,
    check_bias,
    class_ab_current_ua,
    current_per_um,
    gate_switch_width_um,
    gate_voltage,
    least_threshold,
    memory_overdrive_v,
    replica_current_ua,
    round_width_um,
    size,
    threshold_v,
    transconductance_per_um,
    unit_current_ua,
    write_sizing,
)
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "devices_tt.json"
EXAMPLE = CASES / "sizing_example.json"


def synthetic_curve():
    vgs = np.round(np.arange(0.0, 2.0001, 0.01), 6)
    return {
        "vgs_v": vgs.tolist(),
        "id_ua_per_um": (1e-3 * np.exp(5.0 * vgs)).tolist(),
        "gm_us_per_um": (5e-3 * np.exp(5.0 * vgs)).tolist(),
        "vth_v": (0.6 + 0.1 * vgs).tolist(),
    }


@pytest.fixture(scope="module")
def sized():
    spec = load_spec(SPEC)
    devices = load_devices(FIXTURE)
    return spec, devices, size(spec, devices, str(SPEC), str(FIXTURE), say=lambda line: None)


# Design equations


def test_class_ab_current():
    print("J_AB for 40 uA full scale at m_max 1 and 0.5")
    assert class_ab_current_ua(40.0, 1.0) == pytest.approx(10.0, rel=1e-9)
    assert class_ab_current_ua(40.0, 0.5) == pytest.approx(20.0, rel=1e-9)


def test_unit_and_replica_currents():
    print("unit and replica currents for 10 uA over 31 units")
    assert unit_current_ua(10.0, 31) == pytest.approx(10.0 / 31, rel=1e-9)
    assert replica_current_ua(4, 10.0, 31) == pytest.approx(40.0 / 31, rel=1e-9)


def test_memory_overdrive():
    print("V_gt for V_t 0.8 V, spread 0.16 V, cascode 0.1 V")
    assert memory_overdrive_v(0.8, 0.16, 0.1, 1.0) == pytest.approx(0.27, abs=1e-9)
    assert memory_overdrive_v(0.8, 0.16, 0.1, 0.5) == pytest.approx(0.54, abs=1e-9)


@pytest.mark.parametrize("threshold", [0.26, 0.25])
def test_no_headroom_fails(threshold):
    print(f"V_gt for V_t {threshold} V, spread 0.16 V, cascode 0.1 V")
    with pytest.raises(DesignError, match="no headroom"):
        memory_overdrive_v(threshold, 0.16, 0.1, 1.0)


def test_just_enough_headroom_passes():
    print("V_gt for V_t 0.261 V, spread 0.16 V, cascode 0.1 V")
    assert memory_overdrive_v(0.261, 0.16, 0.1, 1.0) == pytest.approx(0.0005, abs=1e-9)


def test_least_threshold_in_both_orders():
    print("picking the lower threshold with n lower, then p lower")
    assert least_threshold(0.8, 1.0) == (0.8, "n")
    assert least_threshold(1.0, 0.8) == (0.8, "p")


def test_cascode_window():
    print("cascode window for V_gt 0.27, V_gtc 0.1, V_t 0.8, V_tc 1.13")
    low, high = cascode_window_v(0.27, 0.1, 0.8, 1.13)
    assert low == pytest.approx(1.5, abs=1e-9)
    assert high == pytest.approx(2.2, abs=1e-9)


def test_empty_cascode_window_fails():
    print("cascode window with V_gtc equal to the memory V_t")
    with pytest.raises(DesignError, match="window is empty"):
        cascode_window_v(0.27, 0.8, 0.8, 1.13)


@pytest.mark.parametrize(
    "width, expected",
    [(0.499999, 0.5), (0.5, 0.5), (0.5001, 0.51), (0.57, 0.57), (0.3, 0.42), (0.42, 0.42), (0.421, 0.43)],
)
def test_round_width(width, expected):
    print(f"rounding {width} um")
    assert round_width_um(width, 0.42) == pytest.approx(expected, abs=1e-9)


def test_gate_switch_width():
    print("gate switch width for G_m 150 uS, ratio 0.1, 300 uS/um")
    assert gate_switch_width_um(150.0, 0.1, 300.0) == pytest.approx(5.0, rel=1e-9)


def test_bias_at_the_limits_passes():
    print("bias with vmem and vcn at the supply and vcp at ground")
    check_bias(3.3, 3.3, 0.0, 3.3)


@pytest.mark.parametrize(
    "vmem, vcn, vcp, message",
    [(3.301, 1.8, 0.2, "vmem"), (2.3, 3.301, 0.2, "vcn"), (2.3, 1.8, -0.001, "vcp")],
)
def test_bias_just_past_a_limit_fails(vmem, vcn, vcp, message):
    print(f"bias vmem {vmem}, vcn {vcn}, vcp {vcp} on 3.3 V")
    with pytest.raises(DesignError, match=message):
        check_bias(vmem, vcn, vcp, 3.3)


# Device table look-ups


def test_current_per_um_on_an_exponential():
    print("reading id at 1.0 V and 1.234 V on a synthetic curve")
    curve = synthetic_curve()
    assert current_per_um(curve, 1.0, "synthetic") == pytest.approx(1e-3 * np.exp(5.0), rel=1e-6)
    assert current_per_um(curve, 1.234, "synthetic") == pytest.approx(1e-3 * np.exp(6.17), rel=1e-6)


def test_gate_voltage_round_trip():
    print("inverting id at 0.83 V and 1.5 V")
    curve = synthetic_curve()
    for vgs in (0.83, 1.5):
        assert gate_voltage(curve, current_per_um(curve, vgs, "synthetic"), "synthetic") == pytest.approx(vgs, abs=1e-6)


def test_threshold_where_vgs_meets_vth():
    print("reading the threshold of vth = 0.6 + 0.1 Vgs")
    assert threshold_v(synthetic_curve(), "synthetic") == pytest.approx(0.6 / 0.9, abs=1e-6)


def test_threshold_outside_the_sweep_fails():
    print("reading a threshold above the sweep")
    curve = dict(synthetic_curve(), vth_v=[2.5] * 201)
    with pytest.raises(DesignError, match="does not cross"):
        threshold_v(curve, "synthetic")


def test_transconductance_per_um():
    print("reading gm at 1.0 V")
    assert transconductance_per_um(synthetic_curve(), 1.0, "synthetic") == pytest.approx(5e-3 * np.exp(5.0), rel=1e-3)


@pytest.mark.parametrize("vgs", [-0.001, 2.001])
def test_look_up_outside_the_sweep_fails(vgs):
    print(f"reading id and gm at {vgs} V")
    curve = synthetic_curve()
    with pytest.raises(DesignError, match="outside the sweep"):
        current_per_um(curve, vgs, "synthetic")
    with pytest.raises(DesignError, match="outside the sweep"):
        transconductance_per_um(curve, vgs, "synthetic")


@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_gate_voltage_outside_the_sweep_fails(scale):
    curve = synthetic_curve()
    current = curve["id_ua_per_um"][0 if scale < 1 else -1] * scale
    print(f"inverting {current:.4g} uA/um")
    with pytest.raises(DesignError, match="outside the sweep"):
        gate_voltage(curve, current, "synthetic")


def test_gate_voltage_on_a_falling_current_fails():
    print("inverting a curve whose id falls at one point")
    curve = synthetic_curve()
    curve["id_ua_per_um"][100] = curve["id_ua_per_um"][99]
    with pytest.raises(DesignError, match="does not rise"):
        gate_voltage(curve, 1.0, "synthetic")


# Sizing on the fixture


def test_widths_are_at_least_the_minimum(sized):
    _, _, result = sized
    print("widths:", ", ".join(f"{role} {device['w_um']}" for role, device in result["devices"].items()))
    assert all(device["w_um"] >= 0.42 for device in result["devices"].values())


def test_vmem_is_the_sum_of_the_gate_voltages(sized):
    _, _, result = sized
    bias, point = result["bias"], result["operating_point"]
    print(f"vmem {bias['vmem_v']} V from {bias['input_quiescent_v']} V and {point['vgsp_v']} V")
    assert bias["vmem_v"] == pytest.approx(bias["input_quiescent_v"] + point["vgsp_v"], abs=1e-3)


def test_cascode_gates_sit_inside_their_windows(sized):
    _, _, result = sized
    for key in ("vcn_v", "vcp_v"):
        low, high = result["windows"][key]
        print(f"{key} {result['bias'][key]} V in {low} V to {high} V")
        assert low < result["bias"][key] < high


def test_memory_pair_carries_the_class_ab_current(sized):
    spec, devices, result = sized
    units = result["units"]
    gates = {"memory_n": result["bias"]["input_quiescent_v"], "memory_p": result["operating_point"]["vgsp_v"]}
    transconductance = 0.0
    for role, curve_name in (("memory_n", "nfet_memory"), ("memory_p", "pfet_memory")):
        curve = devices["curves"][curve_name]
        width = result["devices"][role]["w_um"] * units
        current = current_per_um(curve, gates[role], curve_name) * width
        print(f"{role} carries {current:.3f} uA over {width:.2f} um")
        assert current == pytest.approx(result["bias"]["j_ab_ua"], rel=2e-3)
        transconductance += transconductance_per_um(curve, gates[role], curve_name) * width
    print(f"G_m {transconductance:.3f} uS against {result['operating_point']['gm_total_us']} uS")
    assert result["operating_point"]["gm_total_us"] == pytest.approx(transconductance, rel=2e-3)


def test_thresholds_come_from_the_fixture(sized):
    _, _, result = sized
    point = result["operating_point"]
    print(f"V_tN {point['vtn_v']} V, |V_tP| {point['vtp_v']} V, overdrive {result['bias']['overdrive_v']} V")
    lowest = min(point["vtn_v"], point["vtp_v"])
    assert result["bias"]["overdrive_v"] == pytest.approx((lowest - 0.16 - 0.1) / 2, abs=2e-4)


def test_sizing_output_passes_the_reader(sized, tmp_path):
    _, _, result = sized
    target = tmp_path / "sizing" / "tap.json"
    print("writing and reading", target)
    write_sizing(result, target)
    assert load_sizing(target)["devices"] == result["devices"]


def test_sizing_without_headroom_fails():
    print("sizing with a 0.5 V spread and 0.5 V cascode overdrive")
    spec = load_spec(SPEC)
    spec["memory"] = dict(spec["memory"], threshold_spread_v=0.5, cascode_overdrive_v=0.5)
    with pytest.raises(DesignError, match="no headroom"):
        size(spec, load_devices(FIXTURE), say=lambda line: None)


def test_sizing_without_a_curve_fails():
    print("sizing on a table without the pfet memory curve")
    devices = load_devices(FIXTURE)
    del devices["curves"]["pfet_memory"]
    with pytest.raises(DesignError, match="no pfet_memory curve"):
        size(load_spec(SPEC), devices, say=lambda line: None)


# Command line and output file


def test_bad_spec_fails_in_one_line(tmp_path, capsys):
    spec_path = tmp_path / "tap.toml"
    spec_path.write_text(SPEC.read_text().replace('corner = "tt"\n', ""))
    build = tmp_path / "build"
    print("sizing from a specification without a corner")
    assert sizing.main([str(spec_path), str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("sizing: "), error
    assert not build.exists()


def test_good_spec_sizes_on_a_fresh_table(tmp_path, capsys):
    spec_path = tmp_path / "tap.toml"
    shutil.copy(SPEC, spec_path)
    table = tmp_path / "build" / "devices" / "tt.json"
    table.parent.mkdir(parents=True)
    shutil.copy(FIXTURE, table)

    # Date the table after the specification, so no characterisation is started
    stamp = spec_path.stat().st_mtime + 10
    os.utime(table, (stamp, stamp))

    print("sizing from a copy of the default specification on the fixture")
    assert sizing.main([str(spec_path), str(tmp_path / "build")]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    assert "characterising" not in output.out
    assert not (table.parent / "tt").exists()
    written = load_sizing(tmp_path / "build" / "sizing" / "tap.json")
    assert written["corner"] == "tt" and written["units"] == 31


def test_bad_table_never_replaces_a_good_file(tmp_path):
    target = tmp_path / "tap.json"
    shutil.copy(EXAMPLE, target)
    good = target.read_text()
    bad = json.loads(good)
    bad["devices"]["memory_n"]["w_um"] = 0.41
    print("writing a sizing with a 0.41 um device over a good file")
    with pytest.raises(SizingError, match="under 0.42 um"):
        write_sizing(bad, target)
    assert target.read_text() == good
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tap.json"]


def test_headroom_reduces_to_the_report_without_cascode_or_spread():
    import sympy

    from dibtap.equations.headroom import cascode_overdrive, modulation_index, overdrive_limit, spread, threshold

    print("checking V_gt <= V_t / 2m with no cascode and no threshold spread")
    limit = overdrive_limit().subs({cascode_overdrive: 0, spread: 0})
    assert sympy.simplify(limit - threshold / (2 * modulation_index)) == 0
