"""Tap sizing."""

import json
import tempfile
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from dibtap.devices import load_devices
from dibtap.sizing import bias as bias_sizing, flow, memory
from dibtap.sizing.bias import (
    cascode_window,
    check_bias,
    choose_stack,
    class_ab_current_ua,
    replica_current_ua,
    stack_margins,
    unit_current_ua,
    window_margin_v,
)
from dibtap.sizing.flow import settle_sizes, size, size_devices, write_sizing
from dibtap.sizing.memory import bus_settling_ns, choose_length, least_threshold, memory_overdrive_v
from dibtap.sizing.switches import charge_balance_width_um
from dibtap.sizing.tables import (
    DesignError,
    current_per_um,
    gate_voltage,
    round_width_um,
    row,
    saturation_voltage,
    table_width_um,
    threshold_v,
    transconductance_per_um,
)
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASES = Path(__file__).parent / "cases"
FIXTURES = CASES / "devices"
EXAMPLE = CASES / "sizing_example.json"


def synthetic_curve():
    vgs = np.round(np.arange(0.0, 2.0001, 0.01), 6)
    return {
        "vgs_v": vgs.tolist(),
        "id_ua_per_um": (1e-3 * np.exp(5.0 * vgs)).tolist(),
        "gm_us_per_um": (5e-3 * np.exp(5.0 * vgs)).tolist(),
        "vth_v": (0.6 + 0.1 * vgs).tolist(),
        "vsb_v": [0.0],
    }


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


@pytest.mark.parametrize(
    "width, expected",
    [(0.499999, 0.5), (0.5, 0.5), (0.5001, 0.51), (0.57, 0.57), (0.3, 0.42), (0.42, 0.42), (0.421, 0.43)],
)
def test_round_width(width, expected):
    print(f"rounding {width} um")
    assert round_width_um(width, 0.42) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("error, per_um, expected", [(-0.002, 0.001, 2.0), (-0.001, 0.002, 0.5), (0.001, 0.001, 0.0)])
def test_charge_balance_width(error, per_um, expected):
    print(f"switch width that cancels a conductance error of {error} with {per_um} per um of injection")
    assert charge_balance_width_um(error, per_um) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("per_um", [0.0, -1e-4])
def test_charge_balance_without_injection_fails(per_um):
    print(f"switch width for an injection of {per_um} per um")
    with pytest.raises(DesignError, match="no width cancels"):
        charge_balance_width_um(-0.002, per_um)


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


@pytest.mark.parametrize(
    "value, expected",
    [(1.5, 0.2), (1.3, 0.0), (1.299, -0.001), (1.701, -0.001), (1.65, 0.05)],
)
def test_window_margin(value, expected):
    print(f"margin of {value} V in the window 1.3 to 1.7 V")
    assert window_margin_v(value, (1.3, 1.7)) == pytest.approx(expected, abs=1e-9)


# Body rows


def body_curve():
    """Two body rows: id doubles and vth rises by 0.2 V from Vsb 0 to 1 V."""
    curve = synthetic_curve()
    curve["vsb_v"] = [0.0, 1.0]
    for column in ("id_ua_per_um", "gm_us_per_um"):
        curve[column] = [curve[column], (2 * np.asarray(curve[column])).tolist()]
    curve["vth_v"] = [curve["vth_v"], (np.asarray(curve["vth_v"]) + 0.2).tolist()]
    curve["vdsat_v"] = [[0.1] * 201, [0.3] * 201]
    return curve


def test_row_interpolates_currents_in_log_scale():
    print("reading id half way between two body rows that differ by a factor of 2")
    curve = body_curve()
    assert current_per_um(curve, 1.0, "body", 0.5) == pytest.approx(1e-3 * np.exp(5.0) * np.sqrt(2), rel=1e-6)
    assert saturation_voltage(curve, 1.0, "body", 0.25) == pytest.approx(0.15, abs=1e-9)


def test_body_bias_raises_the_threshold():
    print("reading the threshold at Vsb 0 and 1 V")
    curve = body_curve()
    assert threshold_v(curve, "body", 1.0) > threshold_v(curve, "body", 0.0)


@pytest.mark.parametrize("vsb", [-0.01, 1.01])
def test_body_bias_outside_the_rows_fails(vsb):
    print(f"reading a row at Vsb {vsb} V")
    with pytest.raises(DesignError, match="outside the characterised"):
        row(body_curve(), "id_ua_per_um", vsb)


# Sizing on the fixtures


@pytest.fixture(scope="module")
def tables():
    return {name: load_devices(FIXTURES / f"{name}.json") for name in ("tt", "ff_hot")}


def fixture_spec(tables):
    """The specification at the memory length the fixtures were characterised at."""
    return flow.with_length(load_spec(SPEC), tables["tt"]["curves"]["memory_n"]["l_um"])


@pytest.fixture(scope="module")
def sized(tables):
    spec = fixture_spec(tables)
    return spec, size(spec, tables, 1, str(SPEC), say=lambda line: None, shortest_um=4.0)[0]


def test_fixtures_are_at_the_drawn_widths(sized, tables):
    print("checking that the fixtures were characterised at the widths the sizing draws")
    _, sizing = sized
    for table in tables.values():
        for role, curve in table["curves"].items():
            assert curve["w_um"] == sizing["devices"][role]["w_um"], role


def test_widths_are_at_least_the_minimum(sized):
    _, sizing = sized
    print("widths:", {role: device["w_um"] for role, device in sizing["devices"].items()})
    assert all(device["w_um"] >= 0.42 for device in sizing["devices"].values() if "fet" in device["model"])


def test_vmem_is_the_sum_of_the_gate_voltages(sized, tables):
    spec, sizing = sized
    curves = tables["tt"]["curves"]
    unit = sizing["bias"]["unit_current_ua"]
    vgsn = gate_voltage(curves["memory_n"], unit / sizing["devices"]["memory_n"]["w_um"], "memory_n")
    vgsp = gate_voltage(curves["memory_p"], unit / sizing["devices"]["memory_p"]["w_um"], "memory_p")
    print(f"vmem {sizing['bias']['vmem_v']} V against {vgsn:.4f} + {vgsp:.4f} V")
    assert sizing["bias"]["vmem_v"] == pytest.approx(vgsn + vgsp, abs=2e-4)
    assert sizing["bias"]["input_quiescent_v"] == pytest.approx(vgsn, abs=2e-4)


def test_cascode_gates_sit_inside_their_windows_at_every_corner(sized):
    _, sizing = sized
    for name, point in sizing["corners"].items():
        print(f"{name}: vcn {point['vcn_v']} in {point['vcn_window_v']}, vcp {point['vcp_v']} in {point['vcp_window_v']}")
        assert point["vcn_window_v"][0] < point["vcn_v"] < point["vcn_window_v"][1]
        assert point["vcp_window_v"][0] < point["vcp_v"] < point["vcp_window_v"][1]
        assert all(value > 0 for value in point["saturation_margins_v"].values())


def test_window_edges_are_where_a_margin_reaches_zero(tables, sized):
    spec, sizing = sized
    point = sizing["corners"]["tt"]
    devices = sizing["devices"]
    states = point["states"]
    print("reading the stack margins at both edges of the tt vcn window")
    low, high = point["vcn_window_v"]
    at_low = min(stack_margins(tables["tt"], devices, "n", low, point["vmem_v"], state)["memory_n"] for state in states.values())
    at_high = min(stack_margins(tables["tt"], devices, "n", high, point["vmem_v"], state)["cascode_n"] for state in states.values())
    assert at_low == pytest.approx(0.0, abs=1e-3) and at_high == pytest.approx(0.0, abs=1e-3)
    window = cascode_window(tables["tt"], devices, "p", point["vmem_v"], states, 0.25, "tt")
    assert window == pytest.approx(point["vcp_window_v"], abs=1e-3)


def test_table_at_another_width_fails(tables):
    spec = fixture_spec(tables)
    wide = json.loads(json.dumps(tables))
    wide["ff_hot"]["curves"]["memory_p"]["w_um"] = 10.0
    print("sizing on an ff_hot table whose P memory was characterised at 10 um")
    with pytest.raises(DesignError, match="ff_hot: memory_p was characterised at W = 10.0 um"):
        size(spec, wide, 1, say=lambda line: None)


def test_sizing_output_passes_the_reader(sized, tmp_path):
    _, sizing = sized
    path = tmp_path / "tap.json"
    print("writing and reading back the sizing table")
    write_sizing(sizing, path)
    assert load_sizing(path)["corners"].keys() == {"tt", "ff_hot"}


def test_sizing_without_headroom_fails(tables):
    spec = fixture_spec(tables)
    spec["memory"]["threshold_spread_v"] = 0.9
    print("sizing with a threshold spread of 0.9 V")
    with pytest.raises(DesignError, match="no headroom"):
        size_devices(spec, tables["tt"], say=lambda line: None)


# Stack choice


def test_stack_choice_takes_the_deepest_margin_in_both_orders(monkeypatch):
    voltages = {1: {"tt": 1.50, "hot": 1.40}, 2: {"tt": 1.60, "hot": 1.45}}
    points = {"tt": {"vmem_v": 2.2, "vcn_window_v": (1.30, 1.70)}, "hot": {"vmem_v": 2.0, "vcn_window_v": (1.35, 1.60)}}
    monkeypatch.setattr(bias_sizing, "stack_voltage", lambda table, devices, kind, stack, vmem, name: voltages[stack["bottom_units"]][name])
    for order in ((1, 2), (2, 1)):
        candidates = [{"current_ua": 0.1, "top_units": 1, "bottom_units": units} for units in order]
        print(f"choosing between stacks {order}: least margins 50 mV and 100 mV")
        best, margin = choose_stack("n", candidates, {}, {"tt": {}, "hot": {}}, points)
        assert best["bottom_units"] == 2 and margin == pytest.approx(0.10)


def test_stack_choice_prefers_the_smaller_stack_on_a_tie(monkeypatch):
    points = {"tt": {"vmem_v": 2.2, "vcn_window_v": (1.30, 1.70)}}
    monkeypatch.setattr(bias_sizing, "stack_voltage",
                        lambda table, devices, kind, stack, vmem, name: 1.5 + 0.001 * stack["bottom_units"])
    candidates = [{"current_ua": 0.1, "top_units": 1, "bottom_units": units} for units in (4, 1, 2)]
    print("choosing among three stacks whose margins lie within 5 mV")
    assert choose_stack("n", candidates, {}, {"tt": {}}, points)[0]["bottom_units"] == 1


def test_stack_choice_with_no_usable_stack_fails(monkeypatch):
    def refuse(*arguments):
        raise DesignError("outside the sweep")

    monkeypatch.setattr(bias_sizing, "stack_voltage", refuse)
    print("choosing among stacks that all leave the sweep")
    with pytest.raises(DesignError, match="no P cascode bias stack"):
        choose_stack("p", [{"current_ua": 0.1, "top_units": 0, "bottom_units": 1}], {}, {"tt": {}},
                     {"tt": {"vmem_v": 2.2, "vcp_window_v": (0.3, 0.6)}})


# Settling the widths


def fake_pass(monkeypatch, widths):
    """Each pass returns the next memory_p width of the list."""
    sequence = iter(widths)

    def fake_size(spec, table, say):
        devices = flow.initial_sizes(spec)
        devices["memory_p"] = dict(devices["memory_p"], w_um=next(sequence))
        return devices, {}

    monkeypatch.setattr(flow, "characterise", lambda corners, models, sizes, folder: {corners[0].name: {}})
    monkeypatch.setattr(flow, "size_devices", fake_size)


def test_widths_settle_when_a_pass_repeats_its_input(monkeypatch, tmp_path):
    fake_pass(monkeypatch, [0.9, 1.07, 1.07])
    print("settling widths that go 0.42, 0.9, 1.07, 1.07")
    devices, passes = settle_sizes(load_spec(SPEC), tmp_path, say=lambda line: None)
    assert devices["memory_p"]["w_um"] == 1.07 and passes == 3


def test_widths_that_cycle_fail(monkeypatch, tmp_path):
    fake_pass(monkeypatch, [0.9, 1.07, 0.9, 1.07])
    print("settling widths that cycle between 0.9 and 1.07 um")
    with pytest.raises(DesignError, match="repeat without settling"):
        settle_sizes(load_spec(SPEC), tmp_path, say=lambda line: None)


# Command line and output file


def test_bad_spec_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    spec_path = tmp_path / "tap.toml"
    spec_path.write_text(SPEC.read_text().replace('corner = "tt"\n', ""))
    build = tmp_path / "build"
    print("sizing from a specification without a corner")
    assert flow.main([str(spec_path), str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("sizing: "), error
    assert not build.exists()


def no_solution_spec(tmp_path):
    spec_path = tmp_path / "tap.toml"
    text = SPEC.read_text().replace("threshold_spread_v = 0.16", "threshold_spread_v = 0.5")
    spec_path.write_text(text.replace("cascode_overdrive_v = 0.1", "cascode_overdrive_v = 0.5"))
    return spec_path


def test_spec_without_a_solution_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    build = tmp_path / "build"
    print("sizing from a specification that the reader takes but that has no headroom")
    assert flow.main([str(no_solution_spec(tmp_path)), str(build)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "no headroom" in error, error
    assert not build.exists()


def test_failed_run_never_replaces_a_good_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    build = tmp_path / "build"
    target = build / "sizing" / "tap.json"
    target.parent.mkdir(parents=True)
    shutil.copy(EXAMPLE, target)
    good = target.read_text()
    print("sizing without a solution over a build that holds a good sizing")
    assert flow.main([str(no_solution_spec(tmp_path)), str(build)]) == 1
    assert target.read_text() == good
    assert sorted(path.name for path in build.rglob("*")) == ["sizing", "tap.json"]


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


def test_crossing_without_a_window_gets_an_empty_one(tables, sized):
    _, sizing = sized
    point = sizing["corners"]["ff_hot"]
    table = dict(tables["ff_hot"], crossing=True)
    print("asking for a vcp window at ff_hot that must stay 0.6 V above ground, first as a crossing, then as a corner")
    window = cascode_window(table, sizing["devices"], "p", point["vmem_v"], point["states"], 0.6, "ff_hot")
    assert window[0] > window[1]
    with pytest.raises(DesignError, match="ff_hot: no P cascode gate voltage saturates the stack"):
        cascode_window(tables["ff_hot"], sizing["devices"], "p", point["vmem_v"], point["states"], 0.6, "ff_hot")


def test_sizing_follows_the_full_scale_input(tables):
    spec = fixture_spec(tables)
    print("sizing at 40 uA and 80 uA full scale on the tt fixture")
    base, base_figures = size_devices(spec, tables["tt"], say=lambda line: None)
    spec["signal"]["full_scale_ua"] = 80.0
    doubled, doubled_figures = size_devices(spec, tables["tt"], say=lambda line: None)
    assert doubled_figures["j_ab_ua"] == pytest.approx(2 * base_figures["j_ab_ua"])
    assert doubled["memory_p"]["w_um"] == pytest.approx(2 * base["memory_p"]["w_um"], abs=0.02)
    assert doubled_figures["width_ratio"] == pytest.approx(base_figures["width_ratio"])


# Relations that move the sizing


def test_more_charge_on_the_gate_narrows_the_switch(tables):
    spec = fixture_spec(tables)
    print("sizing the gate switch with 58 % and 66 % of its channel charge reaching the gate")
    _, figures = size_devices(spec, tables["tt"], say=lambda line: None)
    spec["switch"]["charge_to_gate"] = 0.66
    _, doubled = size_devices(spec, tables["tt"], say=lambda line: None)
    print(f"  cancelling widths {figures['charge_width_um']:.3f} and {doubled['charge_width_um']:.3f} um")
    assert doubled["injection_per_um"] == pytest.approx(2 * figures["injection_per_um"], rel=0.02)
    assert doubled["charge_width_um"] == pytest.approx(figures["charge_width_um"] / 2, rel=0.02)


def test_widest_switch_caps_the_charge_balance(tables):
    spec = fixture_spec(tables)
    spec["switch"]["max_gate_width_um"] = 1.0
    print("sizing the gate switch with its width capped at 1 um")
    devices, figures = size_devices(spec, tables["tt"], say=lambda line: None)
    assert figures["charge_width_um"] > 1.0
    assert devices["switch_gate"]["w_um"] == 1.0 and devices["switch_dummy"]["w_um"] == 0.5


def test_tighter_settling_budget_shortens_the_memory(tables, sized):
    spec, sizing_table = sized
    points = {name: dict(point, crossing=False) for name, point in sizing_table["corners"].items()}
    print("choosing the memory length at settling budgets of 35 ns and 27 ns")
    loose, _ = choose_length(spec, sizing_table, tables, points, 4.0, say=lambda line: None)
    spec = dict(spec, budget=dict(spec["budget"], settling_ns=27.0))
    tight, candidates = choose_length(spec, sizing_table, tables, points, 4.0, say=lambda line: None)
    print(f"  chosen {loose} and {tight} um")
    assert tight < loose
    assert all(candidate["settling_ns"] > 27.0 for candidate in candidates if candidate["length_um"] > tight)


def fake_settling(monkeypatch, values):
    """Settling by corner and length scale, and an area that grows with the scale."""
    monkeypatch.setattr(memory, "settling_ns", lambda spec, table, devices, point, units, width, scale=1.0:
                        values[table["corner"]] * scale)
    monkeypatch.setattr(memory, "cell_areas_um2", lambda sizing, packing_factor, scale=1.0: {"sitap_half": 1000.0 * scale})
    monkeypatch.setattr(memory, "snr_db", lambda *arguments, **options: 60.0)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_length_choice_takes_the_slowest_corner_in_both_orders(monkeypatch, order):
    fake_settling(monkeypatch, {"tt": 20.0, "ff_hot": 25.0})
    spec = load_spec(SPEC)
    sizing = {"devices": {"memory_n": {"l_um": 4.0}, "switch_gate": {"w_um": 1.0}}}
    tables = {name: {"corner": name} for name in order}
    print(f"choosing a length with corners in the order {order}, settling 20 and 25 ns at L = 4 um")
    length, candidates = choose_length(spec, sizing, tables, {name: {} for name in order}, 4.0, say=lambda line: None)
    assert candidates[0]["settling_ns"] == pytest.approx(25.0)
    assert length == 4.5 and candidates[1]["settling_ns"] == pytest.approx(25.0 * (4.5 / 4.0) ** 2)


@pytest.mark.parametrize("budget, expected", [(30.0 * (4.5 / 4.0) ** 2, 4.5), (30.0 * (4.5 / 4.0) ** 2 - 1e-6, 4.0)])
def test_length_choice_at_the_settling_budget(monkeypatch, budget, expected):
    fake_settling(monkeypatch, {"tt": 30.0})
    spec = load_spec(SPEC)
    spec = dict(spec, budget=dict(spec["budget"], settling_ns=budget))
    sizing = {"devices": {"memory_n": {"l_um": 4.0}, "switch_gate": {"w_um": 1.0}}}
    print(f"choosing a length at a settling budget of {budget:.6f} ns")
    length, _ = choose_length(spec, sizing, {"tt": {"corner": "tt"}}, {"tt": {}}, 4.0, say=lambda line: None)
    assert length == expected


def test_length_choice_keeps_the_shortest_when_nothing_fits(monkeypatch):
    fake_settling(monkeypatch, {"tt": 50.0})
    lines = []
    sizing = {"devices": {"memory_n": {"l_um": 4.0}, "switch_gate": {"w_um": 1.0}}}
    print("choosing a length when even 4 um settles in 50 ns against 35 ns")
    length, candidates = choose_length(load_spec(SPEC), sizing, {"tt": {"corner": "tt"}}, {"tt": {}}, 4.0, say=lines.append)
    assert length == 4.0 and not any(candidate["fits"] for candidate in candidates)
    assert any("no memory length meets" in line for line in lines)


@pytest.mark.parametrize("area_um2", [1.0, 1e6])
def test_area_budget_does_not_bound_the_memory_length(monkeypatch, area_um2):
    fake_settling(monkeypatch, {"tt": 20.0})
    spec = load_spec(SPEC)
    spec = dict(spec, budget=dict(spec["budget"], area_um2=area_um2))
    sizing = {"devices": {"memory_n": {"l_um": 4.0}, "switch_gate": {"w_um": 1.0}}}
    print(f"choosing a length against an area budget of {area_um2:g} um2, settling 20 ns at 4 um")
    length, candidates = choose_length(spec, sizing, {"tt": {"corner": "tt"}}, {"tt": {}}, 4.0, say=lambda line: None)
    assert length == 5.0 and candidates[2]["area_um2"] == pytest.approx(1250.0)


@pytest.mark.parametrize("width, characterised, expected", [
    (1.0601, 1.06, 1.07), (1.0599, 1.07, 1.07), (1.0499, 1.07, 1.05), (1.0701, 1.06, 1.08), (1.06, 1.06, 1.06),
    (0.4201, 0.42, 0.43), (0.3, 0.42, 0.42)])
def test_width_kept_one_grid_step_above_its_target(width, characterised, expected):
    print(f"drawing a target of {width} um from a table characterised at {characterised} um")
    assert table_width_um(width, 0.42, characterised) == pytest.approx(expected, abs=1e-9)


def test_bus_load_slows_the_predicted_settling(sized, tables):
    spec, sizing_table = sized
    devices, point = sizing_table["devices"], sizing_table["corners"]["tt"]
    loaded = bus_settling_ns(spec, tables["tt"], devices, point, spec["array"]["units"])
    light = dict(spec, array=dict(spec["array"], bus_load_ff=0.0))
    alone = bus_settling_ns(light, tables["tt"], devices, point, spec["array"]["units"])
    print(f"settling at tt: {loaded:.1f} ns with {spec['array']['bus_load_ff']} fF of bus, {alone:.1f} ns without")
    assert loaded > 1.2 * alone
    assert sizing_table["corners"]["tt"]["prediction"]["settling_ns"] == pytest.approx(loaded, rel=1e-3)
