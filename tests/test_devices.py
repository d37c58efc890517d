"""Device characterisation."""

import copy
import json
import tempfile
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dibtap import devices
from dibtap.corners import Corner, model_header
from dibtap.devices import (
    CAPACITOR,
    CASCODE_BODY_V,
    COLUMNS,
    COUPLING_VGS_V,
    CURVE_ROLES,
    MEMORY_ROLES,
    OUTPUT_VDS_V,
    PARAMETERS,
    RESISTOR,
    SWITCH_ROLES,
    SWITCH_VDS_V,
    DeviceError,
    body_biases,
    build_deck,
    characterise,
    coupling_from_figures,
    curves_from_vectors,
    kit_relative,
    load_devices,
    passives_from_figures,
    polarity,
    switches_from_vectors,
)
from dibtap.sim import run_deck
from dibtap.sizing.tables import current_per_um, threshold_v
from dibtap.spec import all_corners, load_spec, models_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASES = Path(__file__).parent / "cases"
FIXTURES = {name: CASES / "devices" / f"{name}.json" for name in ("tt", "ff_hot")}
SIZING_EXAMPLE = CASES / "sizing_example.json"

GATE_V = 1.105
OPERATING_POINTS = [
    ("memory_n", 0.0),
    ("memory_p", 0.0),
    ("cascode_n", 0.0),
    ("cascode_n", 0.6),
    ("cascode_p", 0.0),
    ("cascode_p", 0.6),
]
POINT_NAMES = [f"{role} vsb {body_v:g}" for role, body_v in OPERATING_POINTS]
THRESHOLD_LIMIT_V = 0.010
CURRENT_LIMIT = 0.02

SYNTHETIC_SIZES = {
    "memory_n": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_um": 0.5, "l_um": 4.0},
    "memory_p": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": 2.0, "l_um": 4.0},
    "cascode_n": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_um": 0.8, "l_um": 1.0},
    "cascode_p": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": 1.6, "l_um": 1.5},
    "switch_gate": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_um": 4.0, "l_um": 0.5},
    "switch_dummy": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_um": 2.5, "l_um": 0.6},
    "switch_drain": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w_um": 0.42, "l_um": 0.7},
}
MAGNITUDES = {"id": 1e-6, "gm": 1e-5, "gds": 1e-7, "vth": 0.8, "vdsat": 0.1, "cgg": 1e-15, "cgd": 2e-16}
SCALES = {"id": 1e6, "gm": 1e6, "gds": 1e6, "vth": None, "vdsat": None, "cgg": 1e15, "cgd": 1e15}
NEGATIVE_FOR_PFET = ("id", "vth", "vdsat", "cgd")


def spec():
    return load_spec(SPEC)


def corner_named(name):
    return next(corner for corner in all_corners(spec()) if corner.name == name)


def fixture_sizes(path=FIXTURES["tt"]):
    table = json.loads(path.read_text())
    return {
        role: {key: entry[key] for key in ("model", "w_um", "l_um")}
        for group in ("curves", "switches")
        for role, entry in table[group].items()
    }


def write_copy(tmp_path, change, name="tt"):
    table = json.loads(FIXTURES[name].read_text())
    change(table)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(table))
    return path


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    corners = [corner_named("tt"), corner_named("ff_hot")]
    print("characterising tt and ff_hot into", folder)
    return characterise(corners, models_file(spec()), fixture_sizes(), folder), folder


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_points")
    corner = corner_named("tt")
    models = models_file(spec())
    sizes = fixture_sizes()

    def run(point):
        role, body_v = point
        size = sizes[role]
        sign = -1 if polarity(size["model"]) == "pfet" else 1
        deck = [
            f"Operating point of {role} at Vgs {GATE_V} V and Vsb {body_v} V",
            *model_header(corner, models),
            f"vgate g 0 {sign * GATE_V}",
            f"vdrain d 0 {sign * devices.VDS_V}",
            f"vbody b 0 {-sign * body_v}",
            f"xdevice d g 0 b {size['model']} w={size['w_um']} l={size['l_um']}",
            ".control",
            "set num_threads=1",
            "op",
            f"let op_vth = @m.xdevice.m{size['model']}[vth]",
            f"let op_id = @m.xdevice.m{size['model']}[id]",
            "print op_vth op_id",
            ".endc",
            ".end",
            "",
        ]
        figures = run_deck("\n".join(deck), folder / f"{role}_{body_v:g}", "op", expected=("op_vth", "op_id"))
        return abs(figures["op_vth"][-1]), abs(figures["op_id"][-1])

    print(f"running {len(OPERATING_POINTS)} single-point operating points at tt")
    with ThreadPoolExecutor(len(OPERATING_POINTS)) as pool:
        return dict(zip(OPERATING_POINTS, pool.map(run, OPERATING_POINTS)))


# Fixtures


@pytest.mark.parametrize("name", sorted(FIXTURES))
def test_fixture_loads(name):
    print("loading", FIXTURES[name])
    table = load_devices(FIXTURES[name])
    assert table["corner"] == name
    assert table["generator"].startswith("python -m dibtap.devices")
    assert set(table["curves"]) == set(CURVE_ROLES) and set(table["switches"]) == set(SWITCH_ROLES)


@pytest.mark.parametrize("name", sorted(FIXTURES))
def test_fixture_is_at_the_drawn_sizes(name):
    drawn = json.loads(SIZING_EXAMPLE.read_text())["devices"]
    table = load_devices(FIXTURES[name])
    print(f"comparing the sizes of {name} with {SIZING_EXAMPLE.name}")
    for group in ("curves", "switches"):
        for role, entry in table[group].items():
            assert "w_um" in entry and "l_um" in entry, f"{role} has no drawn size"
            assert entry["model"] == drawn[role]["model"], role
            assert entry["w_um"] == pytest.approx(drawn[role]["w_um"]), role
            assert entry["l_um"] == pytest.approx(drawn[role]["l_um"]), role


@pytest.mark.parametrize("name", sorted(FIXTURES))
def test_fixture_cascodes_have_seven_body_rows(name):
    table = load_devices(FIXTURES[name])
    print(f"counting the body rows of {name}")
    for role, curve in table["curves"].items():
        rows = len(CASCODE_BODY_V) if role.startswith("cascode") else 1
        assert len(curve["vsb_v"]) == rows, role
        if rows > 1:
            assert curve["vsb_v"] == pytest.approx(list(CASCODE_BODY_V)), role
        for column in COLUMNS:
            assert len(curve[column]) == rows, f"{role} {column}"
            assert all(len(values) == len(curve["vgs_v"]) for values in curve[column]), f"{role} {column}"


# Broken tables


def test_missing_table_fails(tmp_path):
    print("loading a device table that does not exist")
    with pytest.raises(DeviceError, match="no device table"):
        load_devices(tmp_path / "tt.json")


def test_garbled_table_fails(tmp_path):
    print("loading a device table cut short")
    path = tmp_path / "tt.json"
    path.write_text(FIXTURES["tt"].read_text()[:500])
    with pytest.raises(DeviceError, match="not valid JSON"):
        load_devices(path)


def test_list_at_the_top_level_fails(tmp_path):
    print("loading a device table that is a list")
    path = tmp_path / "tt.json"
    path.write_text("[]\n")
    with pytest.raises(DeviceError, match="top level is not a table"):
        load_devices(path)


def swap_gate_points(table):
    sweep = table["curves"]["memory_p"]["vgs_v"]
    sweep[1], sweep[2] = sweep[2], sweep[1]


def swap_body_rows(table):
    biases = table["curves"]["cascode_n"]["vsb_v"]
    biases[2], biases[3] = biases[3], biases[2]


def swap_source_points(table):
    sweep = table["switches"]["switch_gate"]["source_v"]
    sweep[1], sweep[2] = sweep[2], sweep[1]


BROKEN_TABLES = {
    "missing column": (lambda t: t["curves"]["memory_n"].pop("gm_us_per_um"), "memory_n has no gm_us_per_um"),
    "missing switch": (lambda t: t["switches"].pop("switch_dummy"), "no switch switch_dummy"),
    "nan in a curve": (lambda t: t["curves"]["cascode_n"]["id_ua_per_um"][3].__setitem__(4, math.nan),
                       "cascode_n holds NaN"),
    "nan in a source sweep": (lambda t: t["switches"]["switch_gate"]["source_v"].__setitem__(3, math.nan),
                              "switch_gate"),
    "unequal rows": (lambda t: t["curves"]["cascode_p"]["cgg_ff_per_um"][5].pop(), "cascode_p .*unequal"),
    "missing row": (lambda t: t["curves"]["cascode_n"]["gds_us_per_um"].pop(), "cascode_n .*unequal"),
    "text in a column": (lambda t: t["curves"]["memory_n"]["vth_v"][0].__setitem__(0, "abc"),
                         "memory_n holds a value that is not a number"),
    "falling gate sweep": (swap_gate_points, "memory_p has a gate or body voltage that does not rise"),
    "falling body bias": (swap_body_rows, "cascode_n has a gate or body voltage that does not rise"),
    "falling source sweep": (swap_source_points, "switch_gate"),
    "zero conductance": (lambda t: t["switches"]["switch_drain"]["g_on_us_per_um"].__setitem__(0, 0.0),
                         "switch_drain has a conductance that is not a positive number"),
    "negative conductance": (lambda t: t["switches"]["switch_gate"]["g_on_us_per_um"].__setitem__(4, -1.0),
                             "switch_gate has a conductance that is not a positive number"),
    "missing ohm": (lambda t: t["passives"]["resistor"].pop("ohm"), "resistor ohm"),
    "missing ohm_per_square": (lambda t: t["passives"]["resistor"].pop("ohm_per_square"), "resistor ohm_per_square"),
    "missing ff": (lambda t: t["passives"]["capacitor"].pop("ff"), "capacitor ff"),
    "missing ff_per_um2": (lambda t: t["passives"]["capacitor"].pop("ff_per_um2"), "capacitor ff_per_um2"),
    "passive not a table": (lambda t: t["passives"].__setitem__("resistor", []), "resistor"),
    "missing gds against Vds": (lambda t: t["curves"]["cascode_p"].pop("gds_by_vds_us_per_um"),
                                "cascode_p has no usable output conductance"),
    "short gds row": (lambda t: t["curves"]["cascode_n"]["gds_by_vds_us_per_um"][2][1].pop(),
                      "cascode_n has no usable output conductance"),
    "falling drain voltages": (lambda t: t["curves"]["memory_n"]["gds_vds_v"].reverse(),
                               "memory_n has drain voltages that do not rise"),
    "missing coupling": (lambda t: t["curves"]["memory_p"].pop("cdg_ff_per_um"),
                         "memory_p has no usable drain-to-gate capacitance"),
    "zero coupling": (lambda t: t["curves"]["memory_n"]["cdg_ff_per_um"][1].__setitem__(2, 0.0),
                      "memory_n has a drain-to-gate capacitance table of the wrong shape"),
    "missing switch capacitance": (lambda t: t["switches"]["switch_gate"].pop("cgg_ff_per_um"),
                                   "switch_gate has no usable conductance, capacitance or threshold"),
    "nan switch threshold": (lambda t: t["switches"]["switch_dummy"]["vth_v"].__setitem__(2, math.nan),
                             "switch_dummy has a capacitance or threshold that is not a usable number"),
}


@pytest.mark.parametrize("change, message", BROKEN_TABLES.values(), ids=BROKEN_TABLES.keys())
def test_broken_table_fails(tmp_path, change, message):
    path = write_copy(tmp_path, change)
    print("loading a broken table, expecting:", message)
    with pytest.raises(DeviceError, match=message):
        load_devices(path)


# Vectors to tables


def synthetic_vectors(points=5):
    ramp = np.linspace(1.0, 2.0, points)
    vectors = {"vgs": np.linspace(0.0, 2.0, points)}
    for role in CURVE_ROLES:
        pfet = polarity(SYNTHETIC_SIZES[role]["model"]) == "pfet"
        for index in range(len(body_biases(role))):
            for parameter in PARAMETERS:
                sign = -1.0 if pfet and parameter in NEGATIVE_FOR_PFET else 1.0
                vectors[f"{role}_{index}_{parameter}"] = sign * MAGNITUDES[parameter] * (index + 1) * ramp
            for step in range(len(OUTPUT_VDS_V)):
                vectors[f"{role}_{index}_d{step}_gds"] = MAGNITUDES["gds"] * (index + 1) * (len(OUTPUT_VDS_V) + 1 - step) * ramp
    return vectors


@pytest.fixture
def two_body_rows(monkeypatch):
    monkeypatch.setattr(devices, "CASCODE_BODY_V", (0.0, 1.0))


def test_curves_are_scaled_by_the_drawn_width(two_body_rows):
    vectors = synthetic_vectors()
    print("turning synthetic vectors with 2 cascode body rows into per-um curves")
    curves = curves_from_vectors(SYNTHETIC_SIZES, vectors)
    for role in CURVE_ROLES:
        curve = curves[role]
        width = SYNTHETIC_SIZES[role]["w_um"]
        assert curve["w_um"] == width and curve["model"] == SYNTHETIC_SIZES[role]["model"]
        assert curve["vsb_v"] == ([0.0, 1.0] if role.startswith("cascode") else [0.0])
        for parameter, column in zip(PARAMETERS, COLUMNS):
            assert len(curve[column]) == len(curve["vsb_v"]), f"{role} {column}"
            for index, values in enumerate(curve[column]):
                magnitude = np.abs(vectors[f"{role}_{index}_{parameter}"])
                scale = SCALES[parameter]
                expected = magnitude if scale is None else magnitude * scale / width
                np.testing.assert_allclose(values, expected, rtol=1e-5, err_msg=f"{role} row {index} {column}")
        assert curve["gds_vds_v"] == list(OUTPUT_VDS_V) + [devices.VDS_V]
        for index, rows in enumerate(curve["gds_by_vds_us_per_um"]):
            assert len(rows) == len(OUTPUT_VDS_V) + 1
            np.testing.assert_allclose(rows[0], vectors[f"{role}_{index}_d0_gds"] * 1e6 / width, rtol=1e-5)
            assert rows[-1] == curve["gds_us_per_um"][index]


def test_curve_units():
    vectors = synthetic_vectors()
    print("reading one point of memory_p in uA/um, fF/um and V")
    curve = curves_from_vectors(SYNTHETIC_SIZES, vectors)["memory_p"]
    assert curve["id_ua_per_um"][0][-1] == pytest.approx(2e-6 * 1e6 / 2.0, rel=1e-6)
    assert curve["cgg_ff_per_um"][0][-1] == pytest.approx(2e-15 * 1e15 / 2.0, rel=1e-6)
    assert curve["vth_v"][0][-1] == pytest.approx(1.6, rel=1e-6)
    assert curve["vdsat_v"][0][-1] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("missing", ["vgs", "memory_n_0_id", "cascode_p_1_cgd", "cascode_n_1_d3_gds"])
def test_curves_without_a_vector_fail(two_body_rows, missing):
    vectors = synthetic_vectors()
    del vectors[missing]
    print("turning vectors without", missing)
    with pytest.raises(DeviceError, match=f"no vector {missing}"):
        curves_from_vectors(SYNTHETIC_SIZES, vectors)


def test_curves_with_a_nan_fail(two_body_rows):
    vectors = synthetic_vectors()
    vectors["cascode_n_1_gm"][2] = math.nan
    print("turning vectors with a NaN in cascode_n_1_gm")
    with pytest.raises(DeviceError, match="cascode_n_1_gm holds NaN"):
        curves_from_vectors(SYNTHETIC_SIZES, vectors)


def switch_vectors(points=4):
    vectors = {"vsource": np.linspace(0.2, 2.0, points)}
    for index, role in enumerate(SWITCH_ROLES):
        vectors[f"{role}_id"] = -1e-6 * (index + 1) * np.linspace(2.0, 1.0, points)
        vectors[f"{role}_cgg"] = 1e-15 * (index + 1) * np.linspace(1.2, 1.0, points)
        vectors[f"{role}_vth"] = np.linspace(0.8, 1.1, points)
    return vectors


def test_switches_from_vectors():
    vectors = switch_vectors()
    print("turning synthetic switch currents into on-conductance per um")
    switches = switches_from_vectors(SYNTHETIC_SIZES, vectors)
    assert set(switches) == set(SWITCH_ROLES)
    for role in SWITCH_ROLES:
        switch = switches[role]
        width = SYNTHETIC_SIZES[role]["w_um"]
        assert switch["w_um"] == width and switch["l_um"] == SYNTHETIC_SIZES[role]["l_um"]
        assert switch["vds_v"] == SWITCH_VDS_V
        assert switch["source_v"] == pytest.approx(vectors["vsource"].tolist())
        expected = np.abs(vectors[f"{role}_id"]) / SWITCH_VDS_V * 1e6 / width
        np.testing.assert_allclose(switch["g_on_us_per_um"], expected, rtol=1e-5, err_msg=role)
        np.testing.assert_allclose(switch["cgg_ff_per_um"], vectors[f"{role}_cgg"] * 1e15 / width, rtol=1e-5, err_msg=role)
        np.testing.assert_allclose(switch["vth_v"], vectors[f"{role}_vth"], rtol=1e-5, err_msg=role)


BROKEN_SWITCH_VECTORS = {
    "no source": (lambda v: v.pop("vsource"), "no vector vsource"),
    "no current": (lambda v: v.pop("switch_dummy_id"), "no vector switch_dummy_id"),
    "nan current": (lambda v: v["switch_gate_id"].__setitem__(1, math.nan), "switch_gate_id holds NaN"),
    "zero current": (lambda v: v["switch_drain_id"].__setitem__(slice(None), 0.0), "switch_drain"),
    "no capacitance": (lambda v: v.pop("switch_gate_cgg"), "no vector switch_gate_cgg"),
    "nan threshold": (lambda v: v["switch_dummy_vth"].__setitem__(0, math.nan), "switch_dummy_vth holds NaN"),
}


def coupling_figures():
    drains = len(OUTPUT_VDS_V) + 1
    return {f"cdg_{role}_{row}_{step}": [0.1 * (row + 1) + 0.01 * step]
            for role in MEMORY_ROLES for row in range(len(COUPLING_VGS_V)) for step in range(drains)}


def test_coupling_is_scaled_by_the_drawn_width():
    curves = {role: {} for role in MEMORY_ROLES}
    print("turning synthetic drain-to-gate capacitances into fF per um")
    coupling_from_figures(SYNTHETIC_SIZES, coupling_figures(), curves)
    for role in MEMORY_ROLES:
        width = SYNTHETIC_SIZES[role]["w_um"]
        assert curves[role]["cdg_vgs_v"] == list(COUPLING_VGS_V)
        assert curves[role]["cdg_ff_per_um"][1][2] == pytest.approx(0.22 / width, rel=1e-6)


@pytest.mark.parametrize("value", [None, math.nan, 0.0])
def test_coupling_without_a_usable_figure_fails(value):
    figures = coupling_figures()
    if value is None:
        del figures["cdg_memory_p_2_3"]
    else:
        figures["cdg_memory_p_2_3"] = [value]
    print(f"turning capacitances with cdg_memory_p_2_3 = {value}")
    with pytest.raises(DeviceError, match="memory_p at row 2, step 3"):
        coupling_from_figures(SYNTHETIC_SIZES, figures, {role: {} for role in MEMORY_ROLES})


@pytest.mark.parametrize("change, message", BROKEN_SWITCH_VECTORS.values(), ids=BROKEN_SWITCH_VECTORS.keys())
def test_switches_from_broken_vectors_fail(change, message):
    vectors = switch_vectors()
    change(vectors)
    print("turning broken switch vectors, expecting:", message)
    with pytest.raises(DeviceError, match=message):
        switches_from_vectors(SYNTHETIC_SIZES, vectors)


def test_passives_from_figures():
    figures = {"resistor_ohm": [3600.0], "resistor_ohm_per_square": [360.0], "capacitor_ff": [206.0]}
    print("reading the passives from", figures)
    passives = passives_from_figures(figures)
    assert passives["resistor"]["model"] == RESISTOR["model"]
    assert passives["resistor"]["ohm"] == pytest.approx(3600.0)
    assert passives["resistor"]["ohm_per_square"] == pytest.approx(360.0)
    assert passives["capacitor"]["model"] == CAPACITOR["model"]
    assert passives["capacitor"]["ff"] == pytest.approx(206.0)
    assert passives["capacitor"]["ff_per_um2"] == pytest.approx(206.0 / (CAPACITOR["w_um"] * CAPACITOR["l_um"]))


BROKEN_FIGURES = {
    "no capacitor_ff": ("capacitor_ff", None),
    "empty resistor_ohm": ("resistor_ohm", []),
    "zero resistor_ohm_per_square": ("resistor_ohm_per_square", [0.0]),
    "negative capacitor_ff": ("capacitor_ff", [-206.0]),
    "nan resistor_ohm": ("resistor_ohm", [math.nan]),
}


@pytest.mark.parametrize("key, value", BROKEN_FIGURES.values(), ids=BROKEN_FIGURES.keys())
def test_passives_from_broken_figures_fail(key, value):
    figures = {"resistor_ohm": [3600.0], "resistor_ohm_per_square": [360.0], "capacitor_ff": [206.0]}
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    print(f"reading the passives with {key} = {value}")
    with pytest.raises(DeviceError, match=f"no usable value for {key}"):
        passives_from_figures(figures)


# Deck


@pytest.fixture(scope="module")
def ff_hot_deck():
    models = models_file(spec())
    return build_deck(corner_named("ff_hot"), models, SYNTHETIC_SIZES).splitlines(), models


def test_deck_includes_the_models_once(ff_hot_deck):
    lines, models = ff_hot_deck
    print(f"checking the model includes of a deck of {len(lines)} lines at ff_hot")
    fet_models = [line for line in lines if "models_fet.spice" in line]
    fet_parameters = [line for line in lines if "parameters_fet_" in line]
    assert fet_models == [f".include {models.parent / 'continuous' / 'models_fet.spice'}"]
    assert fet_parameters == [f".include {models.parent / 'continuous' / 'parameters_fet_ff.spice'}"]
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_deck_sweeps_once(ff_hot_deck):
    lines, _ = ff_hot_deck
    sweeps = [line for line in lines if line.lower().startswith("dc ")]
    print("sweeps:", sweeps)
    assert len(sweeps) == 2
    assert sum(line.startswith("dc vgate ") for line in sweeps) == 1
    assert sum(line.startswith("dc vsource ") for line in sweeps) == 1
    assert "set num_threads=1" in lines


def test_deck_draws_every_device_at_its_size(ff_hot_deck):
    lines, _ = ff_hot_deck
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x") and " sky130_fd_pr__" in line}
    print(f"checking {len(instances)} instances against their drawn sizes")
    expected = {f"x{role}_{index}": role for role in CURVE_ROLES for index in range(len(body_biases(role)))}
    expected.update({f"x{role}_{index}_d{step}": role for role in CURVE_ROLES for index in range(len(body_biases(role)))
                     for step in range(len(OUTPUT_VDS_V))})
    expected.update({f"xc_{role}_{row}_{step}": role for role in MEMORY_ROLES for row in range(len(COUPLING_VGS_V))
                     for step in range(len(OUTPUT_VDS_V) + 1)})
    expected.update({f"x{role}": role for role in SWITCH_ROLES})
    assert set(expected) <= set(instances)
    assert len([name for name in instances if name not in ("xres", "xcap")]) == len(expected)
    for name, role in expected.items():
        words = instances[name]
        size = SYNTHETIC_SIZES[role]
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        assert size["model"] in words, name
        assert float(settings["w"]) == size["w_um"] and float(settings["l"]) == size["l_um"], name


BROKEN_SIZES = {
    "missing role": (lambda s: s.pop("switch_dummy"), "no size for switch_dummy"),
    "missing model": (lambda s: s["memory_n"].pop("model"), "no size for memory_n"),
    "zero width": (lambda s: s["memory_p"].update(w_um=0.0), "memory_p w_um = 0.0 is not a positive number"),
    "negative width": (lambda s: s["cascode_n"].update(w_um=-0.42), "cascode_n w_um = -0.42 is not a positive"),
    "text width": (lambda s: s["switch_gate"].update(w_um="4"), "switch_gate w_um = '4' is not a positive"),
    "zero length": (lambda s: s["cascode_p"].update(l_um=0), "cascode_p l_um = 0 is not a positive number"),
}


@pytest.mark.parametrize("change, message", BROKEN_SIZES.values(), ids=BROKEN_SIZES.keys())
def test_deck_with_broken_sizes_fails(change, message):
    sizes = copy.deepcopy(SYNTHETIC_SIZES)
    change(sizes)
    print("building a deck from broken sizes, expecting:", message)
    with pytest.raises(DeviceError, match=message):
        build_deck(corner_named("tt"), models_file(spec()), sizes)


# Kit paths


@pytest.mark.parametrize("root_suffix", ["", "/"], ids=["plain root", "root with slash"])
def test_path_under_the_kit_is_relative(monkeypatch, tmp_path, root_suffix):
    root = tmp_path / "pdk"
    monkeypatch.setenv("PDK_ROOT", str(root) + root_suffix)
    path = root / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    print("naming", path, "from PDK_ROOT", os.environ["PDK_ROOT"])
    assert kit_relative(path) == "$PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice"


@pytest.mark.parametrize("folder", ["elsewhere", "pdk2"])
def test_path_outside_the_kit_is_unchanged(monkeypatch, tmp_path, folder):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    path = tmp_path / folder / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    print("naming", path, "from outside PDK_ROOT")
    assert kit_relative(path) == str(path)


def test_path_without_a_kit_root_is_unchanged(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = tmp_path / "pdk" / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    print("naming", path, "with PDK_ROOT unset")
    assert kit_relative(path) == str(path)


def test_characterised_table_names_its_models_from_the_kit_root(characterised):
    tables, _ = characterised
    print("models of the tt table:", tables["tt"]["models"])
    assert tables["tt"]["models"] == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


# Table against single operating points


@pytest.mark.parametrize("role, body_v", OPERATING_POINTS, ids=POINT_NAMES)
def test_threshold_agrees_with_the_operating_point(characterised, operating_points, role, body_v):
    tables, _ = characterised
    table_v = threshold_v(tables["tt"]["curves"][role], role, body_v)
    op_v, _ = operating_points[(role, body_v)]
    difference = table_v - op_v
    print(f"{role} at Vsb {body_v} V: |Vth| table {table_v:.4f} V, op {op_v:.4f} V, {1e3 * difference:+.2f} mV")
    assert 0.3 < op_v < 1.5
    assert abs(difference) < THRESHOLD_LIMIT_V


@pytest.mark.parametrize("role, body_v", OPERATING_POINTS, ids=POINT_NAMES)
def test_current_agrees_with_the_operating_point(characterised, operating_points, role, body_v):
    tables, _ = characterised
    curve = tables["tt"]["curves"][role]
    sweep = np.asarray(curve["vgs_v"])
    assert not np.any(np.isclose(sweep, GATE_V, atol=1e-6)), "the gate voltage must lie between sweep points"
    if body_v:
        assert body_v not in curve["vsb_v"], "the body bias must lie between rows"
    table_ua = current_per_um(curve, GATE_V, role, body_v) * curve["w_um"]
    _, op_a = operating_points[(role, body_v)]
    op_ua = op_a * 1e6
    error = table_ua / op_ua - 1
    print(f"{role} at |Vgs| {GATE_V} V, Vsb {body_v} V: id table {table_ua:.5g} uA, op {op_ua:.5g} uA,"
          f" {100 * error:+.2f} %")
    assert op_ua > 1e-3
    assert abs(error) < CURRENT_LIMIT


# Body effect


def body_effect_tables(characterised):
    tables, _ = characterised
    return {"tt run": tables["tt"], **{f"{name} fixture": load_devices(path) for name, path in FIXTURES.items()}}


@pytest.mark.parametrize("source", ["tt run", "tt fixture", "ff_hot fixture"])
@pytest.mark.parametrize("role", ["cascode_n", "cascode_p"])
def test_body_bias_raises_the_threshold(characterised, source, role):
    curve = body_effect_tables(characterised)[source]["curves"][role]
    unbiased = threshold_v(curve, role, 0.0)
    biased = threshold_v(curve, role, 1.0)
    print(f"{source} {role}: |Vth| {unbiased:.4f} V at Vsb 0, {biased:.4f} V at Vsb 1.0 V")
    assert biased > unbiased + 0.05


# Passives against the kit


def kit_text(name):
    return (models_file(spec()).parent / "continuous" / name).read_text()


def kit_numbers(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, f"no {what} in the kit's files"
    return [float(group) for group in match.groups()]


def parameter(text, name):
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    return kit_numbers(text, rf"^\.param\s+{name}\s*=\s*\{{\s*{number}", name)[0]


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name} in the kit's files"
    return match.group(0)


def test_capacitor_agrees_with_the_kit(characterised):
    tables, _ = characterised
    table = tables["tt"]
    capacitor = table["passives"]["capacitor"]
    parameters = kit_text(f"parameters_cap_{table['cap']}.spice")
    block = subcircuit(kit_text("models_capacitors.spice"), capacitor["model"])

    # Check the area formula the hand value follows
    for formula in ("wc = {w+sw_cap_mim_dw*1e6}", "lc = {l+sw_cap_mim_dw*1e6}", "carea = {sw_cap_mim_ca*wc*lc"):
        assert formula in block, f"the MIM subcircuit has no {formula}"

    area_f_per_um2 = parameter(parameters, "sw_cap_mim_ca")
    shrink_um = parameter(parameters, "sw_cap_mim_dw") * 1e6
    width, length = capacitor["w_um"], capacitor["l_um"]
    hand = area_f_per_um2 * 1e15 * (width + shrink_um) * (length + shrink_um) / (width * length)
    error = capacitor["ff_per_um2"] / hand - 1
    print(f"MIM at tt: {capacitor['ff_per_um2']:.4f} fF/um2, hand {hand:.4f} fF/um2, {100 * error:+.2f} %")
    assert abs(error) < 0.02


def test_resistor_agrees_with_the_kit(characterised):
    tables, _ = characterised
    table = tables["tt"]
    resistor = table["passives"]["resistor"]
    parameters = kit_text(f"parameters_res_{table['res']}.spice")
    block = subcircuit(kit_text("models_resistors.spice"), resistor["model"])

    # Read the geometry of the subcircuit
    sheet = parameter(parameters, "sw_sky130_fd_pr__res_high_po_rs")
    head_factor = parameter(parameters, "sw_poly_head_res")
    poly_cd = parameter(kit_text(f"parameters_fet_{table['process']}.spice"), "sw_polycd")
    width_offset = kit_numbers(block, r"rbody_dw\s*=\s*\{([-+]?[0-9.]+)\+sw_polycd\*2e6\}", "rbody_dw")[0]
    head_sheet = kit_numbers(block, r"rhead_ps\s*=\s*([0-9.]+)", "rhead_ps")[0]
    narrow, narrow_limit = kit_numbers(
        block, r"weff\s*=\s*\{w\+rbody_dw-([0-9.]+)\*max\(([0-9.]+)-w,0\)\+2\*sw_polycd\}", "weff"
    )
    length_offset = kit_numbers(block, r"leff\s*=\s*\{l\+([0-9.]+)\}", "leff")[0]
    head_width, head_length = kit_numbers(
        block, r"^rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{weff\+([0-9.]+)\}\s+l\s*=\s*([0-9.]+)", "rhead"
    )
    assert re.search(r"^rbody\s+rb\s+r1\s+rbody_model\s+w\s*=\s*\{weff\}\s+l\s*=\s*\{leff\}", block, re.MULTILINE)
    assert "rsh = {sw_sky130_fd_pr__res_high_po_rs*" in block and "rsh = {rhead_ps*sw_poly_head_res*" in block

    # Body and head in series, without the body's temperature coefficient (0.15 % at 27 C)
    width, length = resistor["w_um"], resistor["l_um"]
    effective_width = width + width_offset + poly_cd * 2e6 - narrow * max(narrow_limit - width, 0.0) + 2 * poly_cd
    body = sheet * (length + length_offset) / effective_width
    head = head_sheet * head_factor * head_length / (effective_width + head_width)
    hand = body + head
    error = resistor["ohm"] / hand - 1
    print(f"high_po at tt: {resistor['ohm']:.1f} ohm, hand {hand:.1f} ohm (body {body:.1f}, head {head:.1f}),"
          f" {100 * error:+.2f} %")
    assert abs(error) < 0.03


# Corner lists


def test_characterise_returns_one_table_per_corner(characterised):
    tables, folder = characterised
    print("tables:", sorted(tables), "in", folder)
    assert sorted(tables) == ["ff_hot", "tt"]
    for name, table in tables.items():
        corner = corner_named(name)
        assert table["corner"] == name and table["process"] == corner.process
        assert table["temperature_c"] == corner.temperature_c
        assert load_devices(folder / f"{name}.json") == table


def test_characterise_runs_the_corners_in_parallel(monkeypatch, tmp_path):
    corners = [corner_named("tt"), corner_named("ff_hot")]
    meeting = threading.Barrier(len(corners), timeout=10)

    # Block each corner until every corner has started
    def meet(corner, models, sizes, folder, generator):
        try:
            meeting.wait()
        except threading.BrokenBarrierError:
            raise AssertionError(f"{corner.name} ran alone") from None
        return {"corner": corner.name}

    monkeypatch.setattr(devices, "characterise_corner", meet)
    print("characterising tt and ff_hot, each waiting for the other")
    tables = characterise(corners, models_file(spec()), fixture_sizes(), tmp_path)
    assert tables == {"tt": {"corner": "tt"}, "ff_hot": {"corner": "ff_hot"}}


def nokit_sizes():
    sizes = fixture_sizes()
    sizes["memory_n"] = dict(sizes["memory_n"], model="sky130_fd_pr__nfet_nokit")
    return sizes


def test_failing_corner_is_named(tmp_path):
    print("characterising tt with the made-up model sky130_fd_pr__nfet_nokit")
    with pytest.raises(DeviceError, match=r"^tt: "):
        characterise([corner_named("tt")], models_file(spec()), nokit_sizes(), tmp_path)


def test_failing_corner_among_good_ones_is_named(tmp_path):
    corners = [corner_named("tt"), Corner("nokit_hot", "nokit", 125.0, 3.3)]
    print("characterising tt and a corner of the made-up process nokit")
    with pytest.raises(DeviceError, match=r"^nokit_hot: no model file .*parameters_fet_nokit"):
        characterise(corners, models_file(spec()), fixture_sizes(), tmp_path)


# Command line


@pytest.fixture
def sizing_file(tmp_path):
    def write(sizes):
        path = tmp_path / "sizing.json"
        path.write_text(json.dumps({"devices": sizes}))
        return path

    return write


@pytest.mark.parametrize("count", [0, 3, 5])
def test_main_with_a_wrong_argument_count_fails(tmp_path, monkeypatch, capsys, sizing_file, count):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    target = tmp_path / "fixtures"
    arguments = [str(SPEC), str(sizing_file(fixture_sizes())), str(target), "tt", "ff_hot"][:count]
    print(f"running the command line with {count} arguments")
    assert devices.main(arguments) == 2
    assert "usage:" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize(
    "corners, broken, message",
    [("nocorner", False, "no corner named nocorner"), ("tt,nocorner", False, "nocorner"), ("tt", True, "tt: ")],
    ids=["unknown corner", "unknown corner in a list", "corner that fails"],
)
def test_main_failure_writes_nothing(tmp_path, monkeypatch, capsys, sizing_file, corners, broken, message):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    target = tmp_path / "fixtures"
    sizing = sizing_file(nokit_sizes() if broken else fixture_sizes())
    print(f"running the command line at {corners}, expecting: {message}")
    assert devices.main([str(SPEC), str(sizing), str(target), corners]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]
    assert not target.exists()


def test_main_failure_keeps_the_log_it_names(tmp_path, monkeypatch, capsys, sizing_file):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    target = tmp_path / "fixtures"
    print("running the command line at tt with the made-up model sky130_fd_pr__nfet_nokit")
    assert devices.main([str(SPEC), str(sizing_file(nokit_sizes())), str(target), "tt"]) == 1
    error = capsys.readouterr().err
    logs = re.findall(r"see (\S+\.log)", error)
    assert logs, f"the error names no log: {error.strip()}"
    assert all(Path(log).is_file() for log in logs), f"the log named in the error is gone: {logs}"


# Native cascode


def native_sizes():
    sizes = fixture_sizes()
    sizes["cascode_n"] = {"model": "sky130_fd_pr__nfet_03v3_nvt", "w_um": 0.42, "l_um": 0.6}
    return sizes


def test_native_cascode_is_swept_from_below_zero():
    print("writing a deck with a native N cascode at L = 0.6 um")
    lines = build_deck(corner_named("tt"), models_file(spec()), native_sizes()).splitlines()
    assert "vnative gnative gn -0.5" in lines
    native = [line for line in lines if line.startswith("xcascode_n")]
    assert native and all(line.split()[2] == "gnative" for line in native)
    assert all(line.split()[2] == "gn" for line in lines if line.startswith("xmemory_n"))


def test_native_curve_carries_its_own_gate_voltages():
    sizes = dict(SYNTHETIC_SIZES, cascode_n={"model": "sky130_fd_pr__nfet_03v3_nvt", "w_um": 0.42, "l_um": 0.6})
    print("turning synthetic vectors of a native cascode into curves")
    curves = curves_from_vectors(sizes, synthetic_vectors())
    assert curves["cascode_n"]["vgs_v"][0] == pytest.approx(-0.5)
    assert curves["memory_n"]["vgs_v"][0] == pytest.approx(0.0)


def test_native_cascode_characterises_at_tt(tmp_path):
    print("characterising a native N cascode at L = 0.6 um at tt")
    table = characterise([corner_named("tt")], models_file(spec()), native_sizes(), tmp_path)["tt"]
    curve = table["curves"]["cascode_n"]
    threshold = threshold_v(curve, "cascode_n")
    print(f"native threshold {threshold:.3f} V at Vsb 0")
    assert -0.3 < threshold < 0.3
    assert threshold_v(curve, "cascode_n", 1.0) > threshold
