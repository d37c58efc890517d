"""Device characterisation."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from dibtap import devices
from dibtap.devices import (
    COLUMNS,
    PARAMETERS,
    DeviceError,
    build_deck,
    characterise,
    check_table,
    curve_plan,
    curves_from_vectors,
    load_devices,
    switch_from_figures,
)
from dibtap.sizing import threshold_v
from dibtap.spec import load_spec, models_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
FIXTURE = Path(__file__).parent / "cases" / "devices_tt.json"


def write_copy(tmp_path, change):
    table = json.loads(FIXTURE.read_text())
    change(table)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(table))
    return path


def swap_first_gate_voltages(table):
    curve = table["curves"]["pfet_memory"]
    curve["vgs_v"][1], curve["vgs_v"][2] = curve["vgs_v"][2], curve["vgs_v"][1]


def vectors_for(plan, points=5):
    vectors = {"vgs": np.linspace(0.0, 2.0, points)}
    for name, *_ in plan:
        for parameter in PARAMETERS:
            vectors[f"{name}_{parameter}"] = np.linspace(1e-9, 1e-5, points)
    return vectors


def test_fixture_loads():
    print("loading", FIXTURE)
    table = load_devices(FIXTURE)
    assert table["corner"] == "tt"
    assert table["generator"].startswith("python -m dibtap.devices spec/tap.toml ")
    assert {name for name, *_ in curve_plan(load_spec(SPEC))} <= set(table["curves"])
    assert len(table["curves"]["nfet_memory"]["vgs_v"]) < 100, "the fixture is not thinned"


def test_missing_table_fails(tmp_path):
    print("loading a device table that does not exist")
    with pytest.raises(DeviceError, match="no device table"):
        load_devices(tmp_path / "tt.json")


def test_garbled_table_fails(tmp_path):
    print("loading a device table cut short")
    path = tmp_path / "tt.json"
    path.write_text(FIXTURE.read_text()[:500])
    with pytest.raises(DeviceError, match="not valid JSON"):
        load_devices(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t: t["curves"]["nfet_memory"].pop("gm_us_per_um"), "nfet_memory has no gm_us_per_um"),
        (lambda t: t.pop("switch"), "no switch"),
        (lambda t: t["curves"]["nfet_cascode"]["id_ua_per_um"].__setitem__(3, math.nan), "NaN or infinite"),
        (lambda t: t["curves"]["pfet_cascode"]["cgg_ff_per_um"].pop(), "unequal or too few"),
        (lambda t: t["curves"]["nfet_memory"]["vth_v"].__setitem__(0, "abc"), "not a number"),
        (swap_first_gate_voltages, "does not rise"),
        (lambda t: t["switch"].update(g_on_us_per_um=0.0), "g_on_us_per_um = 0.0 is not a positive"),
        (lambda t: t["switch"].update(gds_us_per_um=-1.0), "gds_us_per_um = -1.0 is not a positive"),
    ],
    ids=[
        "missing column", "missing switch", "nan", "unequal columns", "text", "falling vgs", "zero g_on", "negative gds"
    ],
)
def test_broken_table_fails(tmp_path, change, message):
    path = write_copy(tmp_path, change)
    print("loading a broken table, expecting:", message)
    with pytest.raises(DeviceError, match=message):
        load_devices(path)


def test_check_table_refuses_a_list():
    print("checking a table that is a list")
    with pytest.raises(DeviceError, match="top level is not a table"):
        check_table([], "list")


def test_curves_from_complete_vectors():
    plan = curve_plan(load_spec(SPEC))
    print(f"turning {len(plan)} synthetic curves into per-um columns")
    curves = curves_from_vectors(plan, vectors_for(plan))
    curve = curves["pfet_memory"]
    assert set(COLUMNS) <= set(curve)
    assert curve["id_ua_per_um"][-1] == pytest.approx(1e-5 * 1e6 / 10.0)
    assert curve["cgg_ff_per_um"][-1] == pytest.approx(1e-5 * 1e15 / 10.0)
    assert curve["vth_v"][-1] == pytest.approx(1e-5)


@pytest.mark.parametrize("missing", ["vgs", "pfet_cascode_body_cgd"])
def test_curves_from_vectors_missing_a_vector_fails(missing):
    plan = curve_plan(load_spec(SPEC))
    vectors = vectors_for(plan)
    del vectors[missing]
    print("turning vectors without", missing)
    with pytest.raises(DeviceError, match=f"no vector {missing}"):
        curves_from_vectors(plan, vectors)


def test_curves_from_vectors_with_nan_fails():
    plan = curve_plan(load_spec(SPEC))
    vectors = vectors_for(plan)
    vectors["nfet_memory_gm"][2] = math.nan
    print("turning vectors with a NaN in nfet_memory_gm")
    with pytest.raises(DeviceError, match="nfet_memory_gm holds NaN"):
        curves_from_vectors(plan, vectors)


@pytest.mark.parametrize(
    "figures",
    [{"switch_id": [1e-5]}, {"switch_id": [1e-5], "switch_gds": []}, {"switch_id": [math.nan], "switch_gds": [1e-3]}],
    ids=["missing gds", "empty gds", "nan id"],
)
def test_switch_without_usable_figures_fails(figures):
    print("reading the switch from", figures)
    with pytest.raises(DeviceError, match="no usable value"):
        switch_from_figures(load_spec(SPEC), figures)


def test_deck_loads_the_models_once():
    spec = load_spec(SPEC)
    deck = build_deck(spec, models_file(spec))
    lines = deck.splitlines()
    print(f"checking a deck of {len(lines)} lines")
    fets = [line for line in lines if "models_fet.spice" in line]
    sweeps = [line for line in lines if line.lower().startswith("dc ")]
    assert len(fets) == 1 and sum("parameters_fet_tt.spice" in line for line in lines) == 1
    assert sweeps == ["dc vgate 0.0 2.0 0.01"]
    assert "set num_threads=1" in lines


def test_main_without_fixture_path_fails(tmp_path, capsys):
    print("running the command line with --fixture and no path")
    assert devices.main([str(SPEC), str(tmp_path), "--fixture"]) == 2
    assert "--fixture needs a path" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_characterisation_at_tt(tmp_path):
    print("characterising at tt into", tmp_path)
    spec = load_spec(SPEC)
    table = characterise(spec, tmp_path)
    assert load_devices(tmp_path / "tt.json")["curves"].keys() == table["curves"].keys()
    vtn = threshold_v(table["curves"]["nfet_memory"], "nfet_memory")
    vtp = threshold_v(table["curves"]["pfet_memory"], "pfet_memory")
    print(f"V_tN {vtn:.3f} V, |V_tP| {vtp:.3f} V, g_on {table['switch']['g_on_us_per_um']} uS/um")
    assert 0.6 < vtn < 1.0
    assert 0.8 < vtp < 1.3
