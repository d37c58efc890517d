"""Tap specification."""

from pathlib import Path

import pytest

from dibtap.spec import SpecError, load_spec

DEFAULT = Path(__file__).resolve().parent.parent / "spec" / "tap.toml"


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


def test_default_spec_loads():
    print("loading", DEFAULT)
    spec = load_spec(DEFAULT)
    assert spec["process"]["corner"] == "tt"
    assert sum(spec["array"]["groups"]) == spec["array"]["units"]


def test_missing_file_fails(tmp_path):
    print("loading a specification that does not exist")
    fails(tmp_path / "absent.toml", "no specification file")


def test_garbled_toml_fails(tmp_path):
    print("loading a specification with a broken line")
    fails(edited(tmp_path, "supply_v = 3.3", "supply_v = = 3.3"), "not valid TOML")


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
    print(f"loading supply_v = {value}")
    fails(edited(tmp_path, "supply_v = 3.3", f"supply_v = {value}"), "supply_v .* out of range")


@pytest.mark.parametrize("value", ["1.8", "5.5"])
def test_supply_at_the_limit_passes(tmp_path, value):
    print(f"loading supply_v = {value}")
    spec = load_spec(edited(tmp_path, "supply_v = 3.3", f"supply_v = {value}"))
    assert spec["process"]["supply_v"] == float(value)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("supply_v = 3.3", 'supply_v = "3.3"', "supply_v must be a finite number"),
        ("supply_v = 3.3", "supply_v = true", "supply_v must be a finite number"),
        ("supply_v = 3.3", "supply_v = nan", "supply_v must be a finite number"),
        ("units = 31", "units = 31.0", "units must be an integer"),
        ("groups = [1, 2, 4, 8, 16]", "groups = [1, 2, 4, 8, 16.0]", "groups item must be an integer"),
        ('corner = "tt"', "corner = 1", "corner must be a non-empty string"),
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


def test_corner_not_in_the_library_fails(tmp_path):
    print('loading corner = "xx"')
    fails(edited(tmp_path, 'corner = "tt"', 'corner = "xx"'), "corner 'xx' is not a section")


def test_other_library_corner_passes(tmp_path):
    print('loading corner = "ff"')
    assert load_spec(edited(tmp_path, 'corner = "tt"', 'corner = "ff"'))["process"]["corner"] == "ff"


def test_kit_that_does_not_exist_fails(tmp_path):
    print("loading models from a nokit folder")
    path = edited(tmp_path, "$PDK_ROOT/sky130A/", "$PDK_ROOT/nokit/")
    fails(path, "no model library .*nokit")


def test_unset_environment_variable_fails(tmp_path, monkeypatch):
    print("loading models from an unset variable")
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    fails(edited(tmp_path, "$PDK_ROOT/", "$NOKIT_ROOT/"), "unset environment variable")
