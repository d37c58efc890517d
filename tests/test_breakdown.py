"""Breakdown of the two-transfer error."""

import math
from pathlib import Path

import pytest

from dibtap.breakdown import (
    COUPLINGS,
    DUMMY_UM,
    LINEARITY_LIMIT,
    SLOPE_FLOOR_PCT,
    STEPS_FF,
    BreakdownError,
    corner_summary,
    delayed_keeper_cell,
    dummy_switch_cell,
    hold_parts,
    linearity,
    main,
    predicted_shift,
    probe_half,
    residual,
    shaped_switch_cell,
    slopes,
    switch_parts,
    variant_deck,
)

CASES = Path(__file__).resolve().parent / "cases" / "breakdown"
HALF = (CASES / "sitap_half.spice").read_text()
GROUP = (CASES / "sitap_group.spice").read_text()
SWITCH = (CASES / "sitap_gsw.spice").read_text()


def synthetic_runs(name, base=-0.87, slope=-0.2):
    """Twocell errors of every variant at one corner, each coupling moving the error by slope per fF."""
    runs = {"real": base, "ideal": -0.30, "edges": -0.75, "edges_keeper": -0.80, "keeper": base + 0.2, f"dummy_{DUMMY_UM:g}um": base + 0.15 * 2.0}
    for gate, node in COUPLINGS:
        for farad_ff in STEPS_FF[name]:
            runs[f"{gate}_{node}_{farad_ff:g}ff"] = base + slope * farad_ff
    return {f"{name}_{label}": {"error_pct": value} for label, value in runs.items()}


# Parts


def test_switch_parts_add_up_to_the_real_error():
    print("checking that conductance and injection add up to the error with real switches")
    parts = switch_parts(-0.87, -0.52)
    assert parts["conductance"] == -0.52
    assert parts["injection"] == pytest.approx(-0.35)
    assert parts["conductance"] + parts["injection"] == pytest.approx(parts["total"])


@pytest.mark.parametrize("real, ideal", [(math.nan, -0.5), (-0.8, None), ("-0.8", -0.5), (True, -0.5)])
def test_switch_parts_refuse_a_garbled_error(real, ideal):
    print(f"checking that switch_parts refuses {real!r} and {ideal!r}")
    with pytest.raises(BreakdownError):
        switch_parts(real, ideal)


def test_hold_parts_split_the_drain_step_from_the_dump_node():
    print("checking the hold bench's parts against a hand calculation")
    held = {"plus": 0.99, "minus": -0.99, "zero": 0.0, "plus_reference": 0.999, "minus_reference": -0.999}
    parts = hold_parts(held, 1.0)
    assert parts["total"] == pytest.approx(-1.0)
    assert parts["dump_node"] == pytest.approx(-0.1)
    assert parts["drain_step"] == pytest.approx(-0.9)


def test_hold_parts_refuse_a_missing_case():
    print("checking that a hold run without its reference case fails")
    held = {"plus": 0.99, "minus": -0.99, "zero": 0.0, "plus_reference": 0.999}
    with pytest.raises(BreakdownError, match="minus_reference"):
        hold_parts(held, 1.0)


def test_residual_subtracts_every_part():
    print("checking the residual of a total over its parts")
    assert residual(-0.87, {"conductance": -0.30, "injection": -0.31}) == pytest.approx(-0.26)


@pytest.mark.parametrize("total, parts", [(-0.87, {}), (math.inf, {"a": 0.1}), (-0.87, {"a": math.nan})])
def test_residual_refuses_missing_or_garbled_parts(total, parts):
    print(f"checking that residual refuses {total!r} over {parts!r}")
    with pytest.raises(BreakdownError):
        residual(total, parts)


# Slopes


def test_slopes_from_two_points():
    print("checking the slope per fF from the base run and two shifted runs, given in either order")
    expected = [(1.0, pytest.approx(-0.2)), (2.0, pytest.approx(-0.21))]
    assert slopes(-0.87, {1.0: -1.07, 2.0: -1.29}) == expected
    assert slopes(-0.87, {2.0: -1.29, 1.0: -1.07}) == expected


@pytest.mark.parametrize("base, shifted", [(-0.87, {}), (-0.87, {0.0: -0.9}), (-0.87, {-1.0: -0.9}),
                                           (None, {1.0: -0.9}), (-0.87, {1.0: math.nan}), (-0.87, {1.0: "x"})])
def test_slopes_refuse_missing_or_garbled_runs(base, shifted):
    print(f"checking that slopes refuses base {base!r} with {shifted!r}")
    with pytest.raises(BreakdownError):
        slopes(base, shifted)


def test_linearity_just_inside_and_just_past_the_limit():
    print(f"checking the linearity limit of {LINEARITY_LIMIT:.0%} on both sides")
    inside = 1.0 + LINEARITY_LIMIT * 0.99
    past = 1.0 + LINEARITY_LIMIT * 1.01
    assert linearity([(1.0, -1.0), (2.0, -inside)]) == (pytest.approx(LINEARITY_LIMIT * 0.99), True)
    assert linearity([(1.0, -1.0), (2.0, -past)])[1] is False


def test_linearity_judges_unequal_slopes_in_both_orders():
    print("checking that a larger and a smaller second slope are judged alike")
    assert linearity([(1.0, 0.1), (2.0, 0.13)])[1] is False
    assert linearity([(1.0, 0.1), (2.0, 0.07)])[1] is False
    assert linearity([(1.0, 0.1), (2.0, 0.11)])[1] is True
    assert linearity([(1.0, 0.1), (2.0, 0.09)])[1] is True


def test_linearity_of_tiny_slopes_and_of_one_slope():
    print("checking slopes under the floor and a single slope")
    assert linearity([(1.0, SLOPE_FLOOR_PCT * 0.5), (2.0, -SLOPE_FLOOR_PCT * 0.5)])[1] is True
    assert linearity([(1.0, SLOPE_FLOOR_PCT * 0.5), (2.0, -SLOPE_FLOOR_PCT * 1.5)])[1] is False
    assert linearity([(1.0, -0.2)]) == (None, None)
    with pytest.raises(BreakdownError):
        linearity([(1.0, -0.2), (2.0, math.nan)])


def test_predicted_shift_sums_every_coupling():
    print("checking the predicted shift from two couplings")
    table = {("gn", "drain"): -2.0, ("gn", "to_in"): 0.5, ("gp", "drain"): 9.0}
    assert predicted_shift(table, {("gn", "drain"): 0.341, ("gn", "to_in"): 0.1705}) == pytest.approx(-0.59675)


@pytest.mark.parametrize("table, capacitance", [
    ({("gn", "drain"): -2.0}, {}),
    ({("gn", "drain"): -2.0}, {("gn", "to_in"): 0.17}),
    ({("gn", "drain"): math.nan}, {("gn", "drain"): 0.34}),
    ({("gn", "drain"): -2.0}, {("gn", "drain"): None}),
])
def test_predicted_shift_refuses_missing_or_garbled_input(table, capacitance):
    print(f"checking that predicted_shift refuses {table!r} with {capacitance!r}")
    with pytest.raises(BreakdownError):
        predicted_shift(table, capacitance)


def test_corner_summary_parts_add_up():
    print("checking that the parts of a corner add up to its totals and the slopes come out of the runs")
    chain = {"error_pct_sitap_gsw": -0.57, "error_pct_ideal": -0.27}
    hold = {"drain_step": -0.054, "dump_node": 0.0}
    summary = corner_summary("ff_cold", synthetic_runs("ff_cold"), chain, hold, 1.0)
    parts = summary["parts"]
    assert parts["tap_conductance"] + parts["tap_injection"] == pytest.approx(parts["tap_total"])
    assert parts["shaped_late_injection"] + parts["generator_edges"] + parts["tap_conductance"] == pytest.approx(
        parts["tap_total"])
    assert parts["shaped_injection"] == pytest.approx(-0.45)
    assert parts["group_conductance"] + parts["tap_conductance_over_group"] == pytest.approx(parts["tap_conductance"])
    assert parts["group_injection"] + parts["tap_injection_over_group"] == pytest.approx(parts["tap_injection"])
    assert summary["dummy_per_um"] == pytest.approx(2.0)
    assert parts["keeper_delay"] == pytest.approx(0.2)
    for key, item in summary["sensitivity"].items():
        assert item["per_ff"] == pytest.approx(-0.2), key
        assert item["linear"] is True
    assert summary["extracted_shift"] == pytest.approx(-0.2 * 31 * (11.0 + 5.5) / 1e3)


def test_corner_summary_refuses_a_missing_or_garbled_run():
    print("checking that a corner without one of its runs, or with a garbled one, fails")
    chain = {"error_pct_sitap_gsw": -0.57, "error_pct_ideal": -0.27}
    hold = {"drain_step": -0.054, "dump_node": 0.0}
    runs = synthetic_runs("tt")
    del runs["tt_edges"]
    with pytest.raises(BreakdownError, match="no twocell run tt_edges"):
        corner_summary("tt", runs, chain, hold, 1.0)
    runs = synthetic_runs("tt")
    runs["tt_gp_to_in_1ff"]["error_pct"] = math.nan
    with pytest.raises(BreakdownError, match="gp_to_in"):
        corner_summary("tt", runs, chain, hold, 1.0)
    with pytest.raises(BreakdownError, match="no slope"):
        corner_summary("tt", synthetic_runs("tt"), chain, hold, DUMMY_UM)


# Netlists


def test_shaped_switch_cell_drives_both_devices_from_the_shaped_edge():
    print("checking the gate switch driven by straight edges")
    text = shaped_switch_cell(SWITCH, 3.3, 1.0)
    assert "XSW in shaped gate " in text and "XDUMMY gate shaped_b gate " in text
    assert "rise_slope=3.3e+09" in text and "> 2.97 ?" in text
    assert text.index("aedge") < text.index(".ends sitap_gsw")
    with pytest.raises(BreakdownError):
        shaped_switch_cell(SWITCH.replace("XSW in phase gate", "XSW in other gate"), 3.3, 1.0)


def test_delayed_keeper_cell_moves_both_bus_switches():
    print("checking that both keeper switches take the delayed line")
    keeper = (CASES / "sitap_keep.spice").read_text()
    text = delayed_keeper_cell(keeper, 0.4)
    assert "XKEEP_P inp keepd dump " in text and "XKEEP_N inn keepd dump " in text
    assert "cbreakdown keepd vss 0.05p" in text and text.index("rbreakdown") < text.index(".ends sitap_keep")
    with pytest.raises(BreakdownError):
        delayed_keeper_cell(keeper.replace("XKEEP_N", "XOTHER"), 0.4)
    with pytest.raises(BreakdownError):
        delayed_keeper_cell(keeper, None)


def test_dummy_switch_cell_changes_the_dummy_alone():
    print("checking that the dummy variant widens the dummy and leaves the switch")
    text = dummy_switch_cell(SWITCH, 1.15)
    assert "XDUMMY gate phase_b gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=0.5" in text
    assert "XSW in phase gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5" in text
    with pytest.raises(BreakdownError):
        dummy_switch_cell(SWITCH.replace("XDUMMY", "XOTHER"), 1.15)
    with pytest.raises(BreakdownError):
        dummy_switch_cell(SWITCH, math.nan)


def test_probe_half_spreads_the_drain_coupling_over_every_unit():
    print("checking that each unit of the probe half carries its share of the drain coupling")
    text = probe_half(HALF, GROUP, "gn", "drain", 1.5, 3)
    assert text.count("vss sitap_group_probe\n") == 3
    assert ".subckt sitap_group_probe " in text
    assert "cbreakdown gn drain 0.5f" in text
    assert ".ends sitap_group_probe" in text


def test_probe_half_puts_the_phase_coupling_on_the_half():
    print("checking that the to_in coupling is one capacitor inside the half")
    text = probe_half(HALF, GROUP, "gp", "to_in", 2.0, 3)
    assert "cbreakdown gp to_in 2f\n.ends sitap_half" in text
    assert "sitap_group_probe" not in text


@pytest.mark.parametrize("half, group, gate, node, units", [
    (HALF, GROUP, "gn", "drain", 31),
    (HALF.replace(".ends sitap_half", ""), GROUP, "gn", "to_in", 3),
    (HALF, GROUP.replace(".subckt sitap_group", ".subckt other"), "gn", "drain", 3),
    (HALF, GROUP, "gn", "dump", 3),
    (HALF, GROUP, "vcn", "drain", 3),
])
def test_probe_half_refuses_netlists_it_cannot_place(half, group, gate, node, units):
    print(f"checking that probe_half refuses {gate} to {node} over {units} units in a changed netlist")
    with pytest.raises(BreakdownError):
        probe_half(half, group, gate, node, 1.0, units)


def test_variant_deck_points_one_include_at_its_replacement(tmp_path):
    print("checking that the variant deck includes the replaced cell and keeps the others")
    deck = 'title\n.include "/x/build/netlist/sitap_gsw.spice"\n.include "/x/build/netlist/sitap_half.spice"\n.end'
    text = variant_deck(deck, {"sitap_gsw": tmp_path / "sitap_gsw.spice"})
    assert f'.include "{(tmp_path / "sitap_gsw.spice").as_posix()}"' in text
    assert '.include "/x/build/netlist/sitap_half.spice"' in text
    with pytest.raises(BreakdownError, match="0 times"):
        variant_deck(deck, {"sitap_group": tmp_path / "sitap_group.spice"})
    with pytest.raises(BreakdownError, match="2 times"):
        variant_deck(deck + '\n.include "/y/sitap_gsw.spice"', {"sitap_gsw": tmp_path / "sitap_gsw.spice"})


def test_main_fails_without_a_build(tmp_path, capsys):
    print("checking that the breakdown fails on a build with no twocell deck")
    root = Path(__file__).resolve().parent.parent
    assert main([str(root / "spec" / "tap.toml"), str(root / "tests" / "cases" / "sizing_example.json"),
                 str(tmp_path)]) == 1
    assert "breakdown:" in capsys.readouterr().err
    assert main([]) == 2
    assert main(["a", "b", "c", "--other"]) == 2


def test_dummy_runs_need_a_known_corner(tmp_path, capsys):
    print("checking that the dummy runs fail without a corner or with one the specification lacks")
    root = Path(__file__).resolve().parent.parent
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "twocell.sp").write_text("* twocell\n.end\n")
    arguments = [str(root / "spec" / "tap.toml"), str(root / "tests" / "cases" / "sizing_example.json"), str(tmp_path),
                 "--dummy"]
    assert main(arguments) == 1
    assert main(arguments + ["warm"]) == 1
    assert "warm" in capsys.readouterr().err
