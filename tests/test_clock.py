"""Clock generator and its check."""

import copy
import json
import re
from pathlib import Path

import pytest

from dibtap import clock
from dibtap.clock import (EDGES, LIMITS, REST_SIGNALS, RULES, TAPS, ClockError, device_table, expected_figures, margins,
                          tap_figures, verdict, worst)
from dibtap.phases import ADVANCED_END_NS, OUTPUT_END_NS, SAMPLE_END_NS, START_NS
from dibtap.render import render_cell
from dibtap.sim import SimulationError, parse_figures
from dibtap.sizing.clock import design
from dibtap.sizing.tables import DesignError
from dibtap.spec import load_spec, spec_corners

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASES = Path(__file__).parent / "cases" / "clock"
EXAMPLE = Path(__file__).parent / "cases" / "sizing_example.json"
LOG = CASES / "clock_tt.txt"
SUPPLY_V = 3.3
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}

# Times of a tap that keeps every rule: mid point, then the 10 % and 90 % points, in ns from the edge
TIMES = {
    ("start", "rise"): (0.5, 0.4, 0.6),
    ("a1", "rise"): (4.5, 4.4, 4.6),
    ("p1", "rise"): (4.5, 4.4, 4.6),
    ("p2", "fall"): (3.5, 3.6, 3.4),
    ("a1", "fall"): (0.5, 0.6, 0.4),
    ("p1", "fall"): (1.5, 1.6, 1.4),
    ("p2", "rise"): (4.5, 4.4, 4.6),
    ("gate", "rise"): (5.0, 4.5, 5.5),
    ("gate_b", "fall"): (5.0, 5.5, 4.5),
    ("gate", "fall"): (0.9, 1.4, 0.4),
    ("gate_b", "rise"): (0.9, 0.4, 1.4),
    ("samp", "rise"): (5.3, 5.2, 5.4),
    ("samp", "fall"): (1.0, 1.1, 0.9),
    ("keep", "fall"): (5.5, 5.6, 5.4),
    ("keep", "rise"): (1.1, 1.0, 1.2),
}


def raw(changes=None):
    """Printed figures of both taps, as run_deck returns them."""
    figures = {}
    for tap, _ in TAPS:
        for (signal, edge), (mid, low, high) in TIMES.items():
            figures[f"{tap}_{signal}_{edge}_ns"] = [mid]
            figures[f"{tap}_{signal}_{edge}_low_ns"] = [low]
            figures[f"{tap}_{signal}_{edge}_high_ns"] = [high]
        figures.update({f"{tap}_clk_ua": [3.0], f"{tap}_drv_ua": [0.9], f"{tap}_clk_off_na": [2.0],
                        f"{tap}_drv_off_na": [0.1]})
        figures.update({f"{tap}_{signal}_rest_v": [SUPPLY_V if signal == "gate_b" else 0.0] for signal in REST_SIGNALS})
    figures.update({key: [value] for key, value in (changes or {}).items()})
    return figures


def both(figures):
    return {tap: tap_figures(figures, tap) for tap, _ in TAPS}


def passing():
    return both(raw())


def clock_build(folder, values):
    """A build folder with a sizing whose clock table is values, and the netlist rendered from it."""
    sizing = dict(json.loads(EXAMPLE.read_text()), clock=values)
    path = folder / "tap.json"
    path.write_text(json.dumps(sizing))
    (folder / "netlist").mkdir()
    (folder / "netlist" / "sitap_clk.spice").write_text(render_cell("sitap_clk", sizing, path.as_posix()))
    return path


# The cell


@pytest.fixture(scope="module")
def values():
    return design()


@pytest.fixture(scope="module")
def netlist(values):
    return render_cell("sitap_clk", {"clock": values}, "example")


def test_design_orders_the_taps(values):
    taps = values["taps"]
    print(f"delay line of {len(values['delay_line'])} stages, taps {taps}")
    assert 0 < taps["sample_end"] < taps["output_end"] < taps["late"] == len(values["delay_line"])
    assert all(tap % 2 == 0 for tap in taps.values())


def test_design_scales_the_stage_length():
    print("stages of 0.318 ns at 1 um and 0.762 ns at 2 um: 0.636 ns takes two of 1 um, 3.048 ns four of 2 um")
    line = design({"short": 0.636, "long": 3.048, "longer": 3.1})
    assert line["delay_line"].count("delay_short") == 2 and line["gates"]["delay_short"]["n"]["l_um"] == pytest.approx(1.0)
    assert line["delay_line"].count("delay_long") == 4 and line["gates"]["delay_long"]["n"]["l_um"] == pytest.approx(2.0)
    assert line["delay_line"].count("delay_longer") == 6 and line["gates"]["delay_longer"]["p"]["l_um"] < 2.0
    assert line["taps"] == {"short": 2, "long": 6, "longer": 12}


@pytest.mark.parametrize("delay_ns", [0.0, -1.0, 0.4])
def test_design_refuses_a_segment_without_room(delay_ns):
    print(f"sizing a segment of {delay_ns} ns")
    with pytest.raises(DesignError, match="segment"):
        design({"sample_end": delay_ns})


def test_cells_have_the_agreed_ports(netlist):
    headers = [line.split()[1:] for line in netlist.splitlines() if line.startswith(".subckt")]
    print("subcircuits:", headers)
    assert headers == [["sitap_clk", "clk", "phase", "en", "start", "p1", "a1", "p2", "vdd", "vss"],
                       ["sitap_gdrv", "a1", "en", "gate", "gate_b", "samp", "vdd", "vss"]]


def test_cells_use_only_the_3v3_devices(netlist, values):
    rows = device_table(netlist)
    print(f"{len(rows)} transistors, widths {min(row['w_um'] for row in rows)} to {max(row['w_um'] for row in rows)} um")
    assert rows and {row["model"] for row in rows} == MODELS
    assert all(row["w_um"] >= 0.42 and row["l_um"] >= 0.5 for row in rows)
    elements = [line for line in netlist.splitlines() if line and line[0] not in "*.+"]
    assert all(line.startswith("X") for line in elements)
    assert not re.search(r"\bm\s*=", netlist)


def test_every_internal_node_is_driven_and_used(netlist):
    for cell in netlist.split(".ends")[:-1]:
        header = next(line.split() for line in cell.splitlines() if line.startswith(".subckt"))
        devices = [line.split() for line in cell.splitlines() if line.startswith("X")]
        channels = [node for words in devices for node in (words[1], words[3])]
        gates = [words[2] for words in devices]
        internal = set(channels + gates) - set(header[2:])
        print(f"{header[1]}: {len(devices)} transistors, {len(internal)} internal nodes")
        for node in internal:
            assert node in channels, f"{header[1]}: {node} is driven by nothing"
            assert channels.count(node) + gates.count(node) >= 2, f"{header[1]}: {node} reaches one terminal only"


# Figures and rules


def test_passing_taps_keep_every_rule():
    found = margins(passing(), SUPPLY_V)
    for tap, rules in found.items():
        print(tap, {rule: round(value, 3) for rule, value in rules.items()})
    assert verdict({"tt": found}) == []
    assert found["low"]["keeper_ns"] == pytest.approx(1.0 - LIMITS["keeper_ns"])
    assert found["low"]["skew_ns"] == pytest.approx(2.0 - LIMITS["skew_ns"])


CASES_BY_RULE = [
    # rule, changed figures of the low tap, at the limit
    ("keeper_ns", lambda step: {"low_p1_fall_ns": 0.5 + LIMITS["keeper_ns"] + step}),
    ("keeper_close_ns", lambda step: {"low_keep_rise_ns": 1.5 - step}),
    ("keeper_order_ns", lambda step: {"low_keep_rise_ns": 0.9 + step}),
    ("p1_to_p2_ns", lambda step: {"low_p2_rise_low_ns": 1.6 + step}),
    ("skew_ns", lambda step: {"low_p2_fall_ns": 1.5 + LIMITS["skew_ns"] + step}),
    ("p2_to_p1_ns", lambda step: {"low_p2_fall_low_ns": 4.4 - step}),
    ("edge_slow_ns", lambda step: {"low_gate_b_fall_low_ns": 4.5 + LIMITS["edge_max_ns"] - step}),
    ("edge_fast_ns", lambda step: {"low_gate_rise_high_ns": 4.5 + LIMITS["edge_min_ns"] + step}),
    ("gate_skew_ns", lambda step: {"low_gate_b_rise_ns": 0.9 - LIMITS["gate_skew_ns"] + step}),
    ("gate_skew_ns", lambda step: {"low_gate_b_fall_ns": 5.0 + LIMITS["gate_skew_ns"] - step}),
    ("rest_v", lambda step: {"low_p2_rest_v": LIMITS["rest_fraction"] * SUPPLY_V - step}),
    ("rest_v", lambda step: {"low_gate_b_rest_v": SUPPLY_V * (1 - LIMITS["rest_fraction"]) + step}),
]


@pytest.mark.parametrize("rule, change", CASES_BY_RULE)
@pytest.mark.parametrize("step, fails", [(0.002, False), (-0.002, True)])
def test_each_rule_just_inside_and_just_outside(rule, change, step, fails):
    changes = change(step)
    print(f"{rule}: {changes}, {'outside' if fails else 'inside'} by 2 ps or 2 mV")
    found = margins(both(raw(changes)), SUPPLY_V)
    assert found["low"][rule] == pytest.approx(step, abs=1e-9)
    lines = verdict({"tt": found})
    assert bool(lines) == fails
    if fails:
        assert lines == [f"tt phase low: {RULES[rule][0]} misses by 0.002 {RULES[rule][1]}"]


def test_skew_rule_compares_with_the_other_tap():
    print("the high tap's phase 1 ends late, so only the low tap's phase 2 is too early")
    found = margins(both(raw({"high_p1_fall_ns": 2.6})), SUPPLY_V)
    assert found["low"]["skew_ns"] == pytest.approx(-0.1) and found["high"]["skew_ns"] == pytest.approx(1.0)
    assert verdict({"ss_hot": found}) == [f"ss_hot phase low: {RULES['skew_ns'][0]} misses by 0.100 ns"]


@pytest.mark.parametrize("first, second", [("p1", "a1"), ("a1", "p1")])
def test_start_gap_takes_the_earlier_start_in_both_orders(first, second):
    print(f"{first} starts at 4.0 ns and {second} at 4.3 ns, both at 10 %")
    found = tap_figures(raw({f"low_{first}_rise_low_ns": 4.0, f"low_{second}_rise_low_ns": 4.3}), "low")
    assert found["p2_to_p1_gap_ns"] == pytest.approx(0.4)


@pytest.mark.parametrize("slow, fast", [("gate_rise", "gate_b_fall"), ("gate_b_fall", "gate_rise")])
def test_edges_take_the_slowest_and_fastest_in_both_orders(slow, fast):
    taps = passing()
    taps["low"][f"{slow}_ns"], taps["low"][f"{fast}_ns"] = 1.9, 0.6
    print(f"{slow} of 1.9 ns and {fast} of 0.6 ns")
    found = margins(taps, SUPPLY_V)["low"]
    assert found["edge_slow_ns"] == pytest.approx(0.1) and found["edge_fast_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("large, small", [("skew_on_ns", "skew_off_ns"), ("skew_off_ns", "skew_on_ns")])
def test_gate_skew_takes_the_larger_of_either_sign(large, small):
    taps = passing()
    taps["low"][large], taps["low"][small] = -0.2, 0.1
    print(f"{large} of -0.2 ns and {small} of +0.1 ns")
    assert margins(taps, SUPPLY_V)["low"]["gate_skew_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")])
def test_worst_picks_the_least_margin_in_both_orders(order):
    fine = margins(passing(), SUPPLY_V)
    tight = copy.deepcopy(fine)
    tight["high"]["keeper_ns"] = 0.05
    results = {order[0]: fine, order[1]: tight}
    print("corners in the order", order, "with the high tap of", order[1], "0.05 ns inside the keeper rule")
    assert worst(results)["keeper_ns"] == (0.05, order[1], "high")


def test_verdict_lists_the_most_broken_first():
    fine = margins(passing(), SUPPLY_V)
    first, second = copy.deepcopy(fine), copy.deepcopy(fine)
    first["low"]["gate_skew_ns"] = -0.01
    second["high"]["keeper_ns"] = -0.2
    print("two corners, each with one rule broken")
    lines = verdict({"tt": first, "ff_cold": second})
    assert [line.split(":")[0] for line in lines] == ["ff_cold phase high", "tt phase low"]


# Printed figures


def test_expected_figures_are_unique():
    names = expected_figures()
    print(f"{len(names)} figures expected from each corner")
    assert len(names) == len(set(names)) == len(TAPS) * (len(EDGES) * 3 + 4 + len(REST_SIGNALS))


def test_saved_run_reads_and_keeps_every_rule():
    figures = parse_figures(LOG.read_text(), expected_figures())
    taps = both(figures)
    print({tap: {key: round(found[key], 3) for key in ("a1_end_ns", "p1_end_ns", "p2_end_ns")} for tap, found in taps.items()})
    assert verdict({"tt": margins(taps, SUPPLY_V)}) == []


@pytest.mark.parametrize("name", ["low_p1_fall_ns", "high_gate_b_rise_low_ns", "low_clk_ua", "high_gate_b_rest_v"])
def test_missing_figure_fails(name):
    figures = raw()
    del figures[name]
    print("reading the figures without", name)
    with pytest.raises(ClockError, match=f"no figure {name}"):
        both(figures)


def test_empty_or_infinite_figure_fails():
    print("reading an empty and an infinite figure")
    figures = raw()
    figures["low_a1_fall_ns"] = []
    with pytest.raises(ClockError, match="no figure"):
        both(figures)
    with pytest.raises(ClockError, match="inf"):
        both(raw({"high_p2_rise_ns": float("inf")}))


@pytest.mark.parametrize("garbled", ["low_p1_fall_ns = 1.7.3", "low_p1_fall_ns = nan", "low_p1_fall_ns = (1.7, 0.2)"])
def test_garbled_figure_in_the_log_fails(garbled):
    text = re.sub(r"^low_p1_fall_ns = .*$", garbled, LOG.read_text(), count=1, flags=re.M)
    print("reading the saved run with the line", garbled)
    with pytest.raises(SimulationError, match="unreadable figure line"):
        parse_figures(text, expected_figures())


def test_log_without_a_figure_fails():
    text = re.sub(r"^high_gate_fall_high_ns = .*$\n", "", LOG.read_text(), count=1, flags=re.M)
    print("reading the saved run without high_gate_fall_high_ns")
    with pytest.raises(ClockError, match="no figure high_gate_fall_high_ns"):
        both(parse_figures(text, expected_figures()))


# Command line


def test_usage_without_arguments(capsys):
    print("running without a build folder")
    assert clock.main([str(SPEC)]) == 2
    assert "usage" in capsys.readouterr().err


def test_missing_kit_fails_on_one_line(tmp_path, capsys):
    text = SPEC.read_text().replace("sky130A", "nokit").replace(
        '"signoff/sitap.limits.toml"', f'"{(ROOT / "signoff" / "sitap.limits.toml").as_posix()}"')
    spec = tmp_path / "nokit.toml"
    spec.write_text(text)
    print("running on the kit nokit")
    assert clock.main([str(spec), str(EXAMPLE), str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nokit" in error[0]


def test_unknown_corner_fails(tmp_path):
    print("asking for the corner xx_warm")
    with pytest.raises(ClockError, match="no corner xx_warm"):
        clock.run(SPEC, EXAMPLE, tmp_path, names=["xx_warm"])


def test_missing_netlist_fails_on_one_line(tmp_path, capsys):
    print("running on a build without the rendered sitap_clk")
    assert clock.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "sitap_clk.spice (run make netlists)" in error[0]


def test_broken_netlist_fails(tmp_path):
    spec = load_spec(SPEC)
    corner = next(corner for corner in spec_corners(spec) if corner.name == "tt")
    netlist = tmp_path / "sitap_clk.spice"
    netlist.write_text(".subckt sitap_clk clk phase en start p1 a1 p2 vdd vss\n.ends sitap_clk\n")
    print("simulating an empty generator at tt")
    with pytest.raises(ClockError, match="^tt: "):
        clock.check_corner(spec, corner, netlist, clock.timing(), tmp_path / "runs")


# One real run


def test_real_run_at_tt(tmp_path):
    print("simulating the generator and driver at tt")
    lines = []
    sizing = clock_build(tmp_path, design())
    report = clock.run(SPEC, sizing, tmp_path, names=["tt"], say=lambda line: (print(line), lines.append(line)))
    assert report["failures"] == []
    assert json.loads((tmp_path / "clock" / "report.json").read_text())["corners"]["tt"]["cpu_s"] > 0
    stand_in = {"a1_end_ns": ADVANCED_END_NS, "p1_end_ns": SAMPLE_END_NS, "p2_end_ns": OUTPUT_END_NS,
                "p2_start_ns": START_NS, "p1_start_ns": START_NS, "a1_start_ns": START_NS}
    for tap, found in report["corners"]["tt"]["taps"].items():
        for key, expected in stand_in.items():
            print(f"phase {tap}: {key} {found[key]:.3f} ns against {expected} ns of the phase lines")
            assert abs(found[key] - expected) < 0.4
        assert found["start_ns"] < found["a1_end_ns"] + 0.15 and found["clk_ua"] > 0 and found["drv_ua"] > 0
    assert any(line.startswith("  tt ") for line in lines)


def test_short_first_segment_fails_on_one_line(tmp_path, monkeypatch, capsys):
    run = clock.run
    sizing = clock_build(tmp_path, design({"sample_end": 0.45, "output_end": 2.0, "late": 1.0}))
    monkeypatch.setattr(clock, "run", lambda spec, sizing, build: run(spec, sizing, build, names=["tt"]))
    print("simulating at tt a generator whose phase 1 ends about 0.45 ns after its advanced phase 1, before the keeper closes")
    assert clock.main([str(SPEC), str(sizing), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    print(error)
    assert len(error) == 1 and re.match(r"clock: FAIL tt phase (low|high): keeper closed before p1 ends.* misses by \d\.\d+ ns",
                                        error[0])
    assert json.loads((tmp_path / "clock" / "report.json").read_text())["failures"]
