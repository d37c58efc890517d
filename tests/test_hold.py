"""Hold bench of the memory group."""

import json
import shutil
from pathlib import Path

import pytest

import dibtap.hold
from dibtap.benches import PENDING, listed_misses
from dibtap.hold import (
    MISS,
    RATIOS,
    HoldError,
    agreement_failures,
    cascode_output_conductance,
    characterise_hold,
    check_agreement,
    hand_values,
    hold_error,
    main,
    net_total,
    wiring_capacitance,
)
from dibtap.sizing.bias import unit_input_ua

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SPEC = ROOT / "spec" / "tap.toml"
SIZING = BUILD / "sizing" / "tap.json"
SUPPLY_V = 3.3


def synthetic_points(modulation_index, current_ua, quiescent_v):
    """Square-law pair with equal N and P halves and a cascode gain held constant, where the relation has a closed form."""
    gm_memory, gds_memory, gm_cascode, gds_cascode = 2.5e-6, 1e-8, 5e-6, 1e-7
    transconductance = 2 * gm_memory
    points = {}
    for case, sign in (("plus", 1), ("minus", -1), ("zero", 0)):
        point = {"v_in": quiescent_v + sign * current_ua * 1e-6 / transconductance}
        for side, scale in (("n", 1 + sign * modulation_index), ("p", 1 - sign * modulation_index)):

            # Scale the memory gm with the square root of the current, gds and the cascode with the current
            current_scale = scale**2
            point[f"memory_{side}_gm"] = gm_memory * scale
            point[f"memory_{side}_gds"] = gds_memory * current_scale
            point[f"memory_{side}_cgg"] = 5e-15
            point[f"memory_{side}_cgd"] = 0.0
            point[f"cascode_{side}_gm"] = gm_cascode * current_scale
            point[f"cascode_{side}_gmbs"] = 0.0
            point[f"cascode_{side}_gds"] = gds_cascode * current_scale
        points[case] = point
    return points


def test_input_current_is_four_j_m():
    print("checking the unit input current at m = 0.5")
    assert unit_input_ua(0.3226, 0.5) == pytest.approx(0.6452)


def test_cascode_output_conductance_by_hand():
    print("checking the cascoded output conductance against 1 / (r_o1 + r_o2 + gm r_o1 r_o2)")
    gds_memory, gm_cascode, gds_cascode = 1e-8, 5e-6, 1e-7
    resistance = 1 / gds_memory + 1 / gds_cascode + gm_cascode / (gds_memory * gds_cascode)
    assert cascode_output_conductance(gds_memory, gm_cascode, 0.0, gds_cascode) == pytest.approx(1 / resistance)


def test_hold_error_by_hand():
    print("checking the hold error of a short and a long held difference")
    assert hold_error(0.99, -0.99, 1.0) == pytest.approx(-0.01)
    assert hold_error(1.01, -0.99, 1.0) == pytest.approx(0.0)
    assert hold_error(0.99, -1.01, 1.0) == pytest.approx(0.0)
    with pytest.raises(HoldError):
        hold_error(1.0, -1.0, 0.0)


def test_output_conductance_part_matches_the_closed_form():
    print("checking the hand value against -(1 + m^2) G_out / G_m on a square-law pair")
    modulation_index, current_ua, quiescent_v = 0.5, 0.6452, 1.0
    points = synthetic_points(modulation_index, current_ua, quiescent_v)
    capacitance = wiring_capacitance("Cw0 gn vss 1e-15\nCw1 gp vss 1e-15\n")
    hand = hand_values(points, capacitance, current_ua, quiescent_v, SUPPLY_V)
    output = 2 * cascode_output_conductance(1e-8, 5e-6, 0.0, 1e-7)
    closed_form = -(1 + modulation_index**2) * output / 5e-6
    assert hand["output_conductance"] == pytest.approx(closed_form, rel=0.02)


def test_drain_to_gate_wiring_adds_to_the_conductance_part():
    print("checking that 10 aF from the drain to gn lowers the held difference by C / C_g times gm / G_m")
    modulation_index, current_ua, quiescent_v = 0.5, 0.6452, 1.0
    points = synthetic_points(modulation_index, current_ua, quiescent_v)
    bare = hand_values(points, wiring_capacitance("Cw0 gn vss 2e-15\n"), current_ua, quiescent_v, SUPPLY_V)
    coupled = hand_values(points, wiring_capacitance("Cw0 gn vss 2e-15\nCw1 drain gn 1e-17\n"), current_ua, quiescent_v,
                          SUPPLY_V)
    expected = -0.5 * 1e-17 / (5e-15 + 2e-15 + 1e-17)
    assert coupled["conductance"] - bare["conductance"] == pytest.approx(expected, rel=0.01)


def test_clock_kick_on_one_gate_is_a_gain_error_of_its_sign():
    print("checking the injection part for a falling and a rising clock coupled to gn, in both orders")
    modulation_index, current_ua, quiescent_v = 0.5, 0.6452, 1.0
    points = synthetic_points(modulation_index, current_ua, quiescent_v)
    falling = hand_values(points, wiring_capacitance("Cw0 gn to_in 1e-17\n"), current_ua, quiescent_v, SUPPLY_V)
    rising = hand_values(points, wiring_capacitance("Cw0 to_dump gn 1e-17\n"), current_ua, quiescent_v, SUPPLY_V)
    kick = SUPPLY_V * 1e-17 / (5e-15 + 1e-17)
    assert rising["injection"] == pytest.approx(2.5e-6 * kick / (4 * current_ua * 1e-6 / (4 * modulation_index)), rel=0.01)
    assert falling["injection"] == pytest.approx(-rising["injection"])


def test_clock_kick_follows_the_supply():
    print("checking that the kick of to_dump on gn scales with the supply")
    points = synthetic_points(0.5, 0.6452, 1.0)
    capacitance = wiring_capacitance("Cw0 to_dump gn 1e-17\n")
    low = hand_values(points, capacitance, 0.6452, 1.0, 1.8)
    high = hand_values(points, capacitance, 0.6452, 1.0, 3.6)
    assert high["injection"] == pytest.approx(2 * low["injection"])
    assert high["offset_na"] == pytest.approx(2 * low["offset_na"])


def test_offset_includes_the_drain_step_of_the_zero_case():
    print("checking that a zero case sampled 10 mV below the dump voltage adds its step through 10 aF to gn")
    current_ua, quiescent_v = 0.6452, 1.0
    points = synthetic_points(0.5, current_ua, quiescent_v)
    points["zero"]["v_in"] = quiescent_v - 0.01
    capacitance = wiring_capacitance("Cw0 gn vss 2e-15\nCw1 drain gn 1e-17\n")
    hand = hand_values(points, capacitance, current_ua, quiescent_v, SUPPLY_V)
    output = 2 * cascode_output_conductance(1e-8, 5e-6, 0.0, 1e-7)
    coupling = 2.5e-6 * 1e-17 / (5e-15 + 2e-15 + 1e-17)
    expected_na = (output + coupling) * 0.01 * 1e9
    assert hand["offset_na"] == pytest.approx(expected_na, rel=1e-6)


def test_wiring_capacitance_reads_both_orders_and_sums():
    print("reading an extracted netlist's capacitors")
    capacitance = wiring_capacitance("* header\nX1 a b c d model w=1\nCw0 gn drain 1e-17\nCw1 drain gn 2e-17\nC2 gn vss 3e-15\n")
    assert capacitance["gn", "drain"] == pytest.approx(3e-17)
    assert capacitance["drain", "gn"] == pytest.approx(3e-17)
    assert net_total(capacitance, "gn") == pytest.approx(3.03e-15)
    assert capacitance["gn", "gp"] == 0.0


@pytest.mark.parametrize("text", ["Cw0 gn drain abc\n", "Cw0 gn drain\n", "Cw0 gn drain -1e-15\n", "X1 a b c d m\n", ""])
def test_garbled_or_empty_wiring_fails(text):
    print(f"reading a bad netlist: {text.strip() or 'empty'}")
    with pytest.raises(HoldError):
        wiring_capacitance(text)


def in_band():
    return {name: 1.0 for name in RATIOS}


@pytest.mark.parametrize("name", RATIOS)
@pytest.mark.parametrize("value", [0.701, 1.399])
def test_ratio_just_inside_the_band_passes(name, value):
    print(f"checking a {name.replace('_', ' ')} of {value}")
    check_agreement(dict(in_band(), **{name: value}))


@pytest.mark.parametrize("name", RATIOS)
@pytest.mark.parametrize("value", [0.699, 1.401, float("nan"), None, "1.0"])
def test_ratio_outside_the_band_or_unusable_fails(name, value):
    print(f"checking a {name.replace('_', ' ')} of {value!r}")
    with pytest.raises(HoldError, match=name.replace("_", " ")):
        check_agreement(dict(in_band(), **{name: value}))


@pytest.mark.parametrize("name", RATIOS)
def test_missing_ratio_fails(name):
    print(f"checking figures without the {name.replace('_', ' ')}")
    figures = in_band()
    del figures[name]
    with pytest.raises(HoldError, match=name.replace("_", " ")):
        check_agreement(figures)


def test_every_failing_ratio_is_reported():
    print("checking figures with a conductance ratio of 1.65 and no injection ratio")
    failures = agreement_failures(dict(in_band(), conductance_ratio=1.65, injection_ratio=None))
    assert len(failures) == 2
    assert failures[0].startswith("the conductance ratio is 1.650")
    assert failures[1].startswith("no usable injection ratio")
    assert agreement_failures(in_band()) == []


def test_ratio_outside_the_band_stops_the_command(monkeypatch, capsys):
    print("running the command on figures whose offset ratio is 1.5")

    # Replace the simulation by a result that fails the product check
    def characterise(*arguments):
        check_agreement(dict(in_band(), offset_ratio=1.5))

    monkeypatch.setattr(dibtap.hold, "characterise_hold", characterise)
    assert main([str(SPEC), str(SIZING), str(BUILD)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("hold: the offset ratio is 1.500")


def test_wrong_arguments_fail(capsys):
    print("running the command with the old two arguments")
    assert main([str(SIZING), str(BUILD)]) == 2
    assert "usage: python -m dibtap.hold SPEC SIZING BUILD" in capsys.readouterr().err


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    print("running the hold bench with no extracted netlist")
    shutil.copytree(BUILD / "netlist", tmp_path / "netlist")
    assert main([str(SPEC), str(SIZING), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("hold: no netlist") and "extracted" in error[0]


def test_missing_specification_fails(tmp_path, capsys):
    print("running the hold bench with no specification")
    assert main([str(tmp_path / "absent.toml"), str(SIZING), str(BUILD)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no specification file" in error[0]


def test_sizing_from_another_corner_fails(tmp_path, capsys):
    print("running the hold bench on a sizing made at 1.8 V")
    sizing = json.loads(SIZING.read_text())
    sizing["supply_v"] = 1.8
    path = tmp_path / "tap.json"
    path.write_text(json.dumps(sizing))
    assert main([str(SPEC), str(path), str(BUILD)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "the sizing was made at" in error[0]


@pytest.mark.parametrize("key", ["corner", "temperature_c", "supply_v"])
def test_sizing_without_its_corner_fails(tmp_path, capsys, key):
    print(f"running the hold bench on a sizing without {key}")
    sizing = json.loads(SIZING.read_text())
    del sizing[key]
    path = tmp_path / "tap.json"
    path.write_text(json.dumps(sizing))
    assert main([str(SPEC), str(path), str(BUILD)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and ("no usable corner" in error[0] or "no bias table for the nominal corner" in error[0])


def test_extracted_hold_error_agrees_with_the_hand_value(tmp_path):
    print("running the hold bench on the extracted sitap_group at the nominal corner")
    for folder in ("netlist", "extracted"):
        (tmp_path / folder).mkdir()
        shutil.copy(BUILD / folder / "sitap_group.spice", tmp_path / folder)
    result = characterise_hold(SPEC, SIZING, tmp_path)
    print(f"  held {result['held_ua']['plus']:.6f} and {result['held_ua']['minus']:.6f} uA at {result['quiescent_v']:.4f} V")
    print(f"  conductance ratio {result['conductance_ratio']}, injection ratio {result['injection_ratio']},"
          f" offset ratio {result['offset_ratio']}")

    # A listed miss must still miss
    if MISS in listed_misses(PENDING):
        assert agreement_failures(result)
    else:
        check_agreement(result)

    # Check that the bench held the drain at its own zero-input voltage
    deck = (tmp_path / "hold" / "extracted" / "group_hold.sp").read_text()
    assert "alter vdump_plus dc = sampled_zero" in deck and "alter vout_plus dc = sampled_zero" in deck
    assert ".lib" not in deck
