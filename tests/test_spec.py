"""Tap specification."""

from pathlib import Path

import pytest

from dibtap.corners import CornerError, crossing_corners, load_corners
from dibtap.spec import SpecError, all_corners, load_spec, nominal_corner

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "spec" / "tap.toml"
LIMITS = ROOT / "signoff" / "sitap.limits.toml"


def edited(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert text.count(old) == 1, f"the default specification has no single {old!r}"
    path = tmp_path / "tap.toml"
    path.write_text(text.replace(old, new))
    return path


def fails(path, message):
    with pytest.raises(SpecError, match=message) as caught:
        load_spec(path)
    text = str(caught.value)
    assert "\n" not in text, f"the error takes more than one line: {text!r}"
    print("  refused:", text)


def with_corners(tmp_path, old, new):
    """A specification that reads a copy of the corner table with one change."""
    text = LIMITS.read_text()
    assert text.count(old) >= 1, f"the corner table has no {old!r}"
    corners = tmp_path / "corners.toml"
    corners.write_text(text.replace(old, new, 1))
    return edited(tmp_path, 'corners = "signoff/sitap.limits.toml"', f'corners = "{corners}"')


def test_default_spec_loads():
    print("loading", DEFAULT)
    spec = load_spec(DEFAULT)
    assert spec["process"]["corner"] == "tt"
    assert sum(spec["array"]["groups"]) == spec["array"]["units"]


def test_default_spec_has_seven_corners_and_four_crossings():
    print("listing the corners of the default specification")
    spec = load_spec(DEFAULT)
    corners = all_corners(spec)
    names = [corner.name for corner in corners]
    print("  " + ", ".join(names))
    assert names[:7] == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert names[7:] == ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]
    assert [corner.crossing for corner in corners] == [False] * 7 + [True] * 4
    assert nominal_corner(spec).temperature_c == 27 and nominal_corner(spec).supply_v == 3.3
    assert corners[3].res == corners[3].cap == "high" and corners[5].res == "low"


def test_missing_file_fails(tmp_path):
    print("loading a specification that does not exist")
    fails(tmp_path / "absent.toml", "no specification file")


def test_garbled_toml_fails(tmp_path):
    print("loading a specification with a broken line")
    fails(edited(tmp_path, "clock_mhz = 3.84", "clock_mhz = = 3.84"), "not valid TOML")


def test_missing_key_fails(tmp_path):
    print("loading a specification without [process] corner")
    fails(edited(tmp_path, 'corner = "tt"\n', ""), "key corner is missing from \\[process\\]")


def test_unknown_key_fails(tmp_path):
    print("loading a specification with an extra key in [signal]")
    fails(edited(tmp_path, "clock_mhz = 3.84", "clock_mhz = 3.84\ngain = 2"), "unknown key gain in \\[signal\\]")


def test_unknown_section_fails(tmp_path):
    print("loading a specification with an extra section")
    fails(edited(tmp_path, "[layout]", "[extra]\nvalue = 1\n\n[layout]"), "unknown section \\[extra\\]")


@pytest.mark.parametrize("value", ["1.79", "5.51"])
def test_supply_just_out_of_range_fails(tmp_path, value):
    print(f"loading a corner table whose tt supply is {value} V")
    fails(with_corners(tmp_path, "vdd = 3.3", f"vdd = {value}"), "corner tt has a supply of .* out of range")


@pytest.mark.parametrize("value", ["1.8", "5.5"])
def test_supply_at_the_limit_passes(tmp_path, value):
    print(f"loading a corner table whose tt supply is {value} V")
    spec = load_spec(with_corners(tmp_path, "vdd = 3.3", f"vdd = {value}"))
    assert nominal_corner(spec).supply_v == float(value)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("vdd = 3.3", 'vdd = "3.3"', "vdd = '3.3' is not a number"),
        ("temp = 27", "temp = true", "temp = True is not a number"),
        ('process = "tt"', 'process = "xx"', "process 'xx'"),
        ('res = "high"', 'res = "huge"', "res = 'huge'"),
        ("temp = 27\n", "", "has no temp"),
        ('name = "tt_cold"', 'name = "tt"', "corner tt is named twice"),
    ],
    ids=["text supply", "boolean temperature", "unknown process", "unknown resistor corner", "no temperature", "twice"],
)
def test_broken_corner_table_fails(tmp_path, old, new, message):
    print(f"loading a corner table with {new.strip() or 'no ' + old.strip()}")
    fails(with_corners(tmp_path, old, new), message)


def test_missing_corner_table_fails(tmp_path):
    print("loading a specification whose corner table does not exist")
    fails(edited(tmp_path, 'corners = "signoff/sitap.limits.toml"', 'corners = "signoff/nokit.toml"'), "no corner table")


def test_garbled_corner_table_fails(tmp_path):
    print("loading a corner table cut short")
    corners = tmp_path / "corners.toml"
    corners.write_text(LIMITS.read_text()[:300])
    with pytest.raises(CornerError, match="not valid TOML|has no"):
        load_corners(corners)


def test_nominal_corner_not_in_the_table_fails(tmp_path):
    print('loading corner = "tt_warm"')
    fails(edited(tmp_path, 'corner = "tt"', 'corner = "tt_warm"'), "'tt_warm' is not in")


def test_crossings_are_named_by_process_and_temperature():
    print("naming the crossings of sf and fs at -40 and 125 C")
    corners = crossing_corners(["fs", "sf"], [125.0, -40.0], 3.3)
    assert [corner.name for corner in corners] == ["fs_hot", "fs_cold", "sf_hot", "sf_cold"]
    assert all(corner.res == "nom" and corner.crossing for corner in corners)


def test_unknown_crossing_fails(tmp_path):
    print('loading crossings = ["sf", "xx"]')
    fails(edited(tmp_path, 'crossings = ["sf", "fs"]', 'crossings = ["sf", "xx"]'), "crossings: 'xx'")


@pytest.mark.parametrize("length, passes", [("0.5", True), ("0.9", True), ("0.49", False), ("0.91", False), ("1.0", False)])
def test_native_cascode_only_inside_its_bins(tmp_path, length, passes):
    print(f"loading a native N cascode at L = {length} um")
    path = edited(tmp_path, 'cascode_n_model = "sky130_fd_pr__nfet_g5v0d10v5"', 'cascode_n_model = "sky130_fd_pr__nfet_03v3_nvt"')
    text = path.read_text().replace("cascode_length_um = 1.0", f"cascode_length_um = {length}")
    path.write_text(text)
    if passes:
        assert load_spec(path)["memory"]["cascode_n_model"] == "sky130_fd_pr__nfet_03v3_nvt"
    else:
        fails(path, "has no model for cascode_length_um|out of range")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("modulation_index = 0.5", 'modulation_index = "0.5"', "modulation_index must be a finite number"),
        ("modulation_index = 0.5", "modulation_index = true", "modulation_index must be a finite number"),
        ("modulation_index = 0.5", "modulation_index = nan", "modulation_index must be a finite number"),
        ("units = 31", "units = 31.0", "units must be an integer"),
        ("groups = [1, 2, 4, 8, 16]", "groups = [1, 2, 4, 8, 16.0]", "groups item must be an integer"),
        ('corner = "tt"', "corner = 1", "corner must be a non-empty string"),
        ("crossing_temperatures_c = [-40.0, 125.0]", "crossing_temperatures_c = [-40.0, 126.0]", "out of range"),
    ],
)
def test_wrong_type_fails(tmp_path, old, new, message):
    print(f"loading {new}")
    fails(edited(tmp_path, old, new), message)


def test_groups_not_adding_up_fails(tmp_path):
    print("loading groups that add up to 30 of 31 units")
    fails(edited(tmp_path, "groups = [1, 2, 4, 8, 16]", "groups = [1, 2, 4, 8, 15]"), "groups add up to 30")


@pytest.mark.parametrize(
    "old, new",
    [
        ('n_model = "sky130_fd_pr__nfet_g5v0d10v5"\np_model', 'n_model = "nokit_nfet"\np_model'),
        ('p_model = "sky130_fd_pr__pfet_g5v0d10v5"', 'p_model = "sky130_fd_pr__nfet_g5v0d10v5"'),
    ],
)
def test_model_without_the_kit_prefix_fails(tmp_path, old, new):
    print(f"loading {new.splitlines()[0]}")
    fails(edited(tmp_path, old, new), "is not a sky130_fd_pr__[np]fet_\\* model name")


def test_modulation_above_its_maximum_fails(tmp_path):
    print("loading modulation_index 0.5 with max_modulation_index 0.49")
    fails(
        edited(tmp_path, "max_modulation_index = 1.0", "max_modulation_index = 0.49"),
        "modulation_index is above",
    )


def test_other_nominal_corner_passes(tmp_path):
    print('loading corner = "ff_hot"')
    spec = load_spec(edited(tmp_path, 'corner = "tt"', 'corner = "ff_hot"'))
    assert nominal_corner(spec).process == "ff" and nominal_corner(spec).temperature_c == 125


def test_kit_that_does_not_exist_fails(tmp_path):
    print("loading models from a nokit folder")
    path = edited(tmp_path, "$PDK_ROOT/sky130A/", "$PDK_ROOT/nokit/")
    fails(path, "no model library .*nokit")


def test_unset_environment_variable_fails(tmp_path, monkeypatch):
    print("loading models from an unset variable")
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    fails(edited(tmp_path, "$PDK_ROOT/", "$NOKIT_ROOT/"), "unset environment variable")


@pytest.mark.parametrize("length, passes", [("3.99", False), ("4.0", True)])
def test_longest_memory_at_least_the_shortest(tmp_path, length, passes):
    path = edited(tmp_path, "max_length_um = 8.0", f"max_length_um = {length}")
    print(f"loading a specification whose memory may grow from 4.0 to {length} um")
    if passes:
        assert load_spec(path)["memory"]["max_length_um"] == float(length)
    else:
        fails(path, "max_length_um is under length_um")


@pytest.mark.parametrize("width, passes", [("0.83", False), ("0.84", True)])
def test_widest_gate_switch_leaves_room_for_its_dummy(tmp_path, width, passes):
    path = edited(tmp_path, "max_gate_width_um = 2.0", f"max_gate_width_um = {width}")
    print(f"loading a specification whose gate switch may be {width} um wide")
    if passes:
        assert load_spec(path)["switch"]["max_gate_width_um"] == float(width)
    else:
        fails(path, "no room for a half-size dummy")


@pytest.mark.parametrize("old, new, message", [
    ("settling_ns = 35.0", "settling_ns = 0.5", r"\[budget\] settling_ns = 0.5 is out of range"),
    ("charge_to_gate = 0.58", "charge_to_gate = 1.5", r"\[switch\] charge_to_gate = 1.5 is out of range"),
    ("packing_factor = 5.0", 'packing_factor = "five"', r"\[layout\] packing_factor must be a finite number"),
])
def test_budget_and_design_figures_are_checked(tmp_path, old, new, message):
    print(f"loading a specification with {new}")
    fails(edited(tmp_path, old, new), message)
