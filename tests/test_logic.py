"""Code logic of the tap."""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dibtap import logic
from dibtap.logic import (HIGH, LOW, OVERLAP_LIMIT_NS, PROBES, SWITCH_EDGE_LIMIT_NS, LogicError, Period, Schedule,
                          Waves, bench_lines, check_levels, check_tails, device_table, edge_failures, edge_times,
                          expected_figures, expected_levels, expected_table, flop_times, lead_failures, margin_failures,
                          output_names, overlap_failures, read_waves, register_margins, samp_leads, slowest_edge,
                          switch_overlaps, tail_table)
from dibtap.render import render_cell
from dibtap.sim import SimulationError, run_deck
from dibtap.sizing import logic as logic_sizing
from dibtap.sizing.logic import size_logic
from dibtap.spec import load_spec, spec_corners

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASE = ROOT / "tests" / "cases" / "logic" / "expected_table.json"
EXAMPLE = ROOT / "tests" / "cases" / "sizing_example.json"
SUPPLY_V = 3.3
BITS = 5
PORTS = ("start p1 a1 p2 en sel c0 c1 c2 c3 c4 c5 samp to_in to_out0 to_out1 to_out2 to_out3 to_out4"
         " to_dump0 to_dump1 to_dump2 to_dump3 to_dump4 direct swap vdd vss")
SCHEDULE = Schedule(1e3 / 3.84)


@pytest.fixture(scope="module")
def sizes():
    return size_logic()


def render(sizes):
    return render_cell("sitap_logic", {"logic": sizes}, "example")


def logic_build(folder, sizes):
    """A build folder with the example sizing and the netlist rendered from sizes."""
    (folder / "netlist").mkdir()
    cell = folder / "netlist" / "sitap_logic.spice"
    cell.write_text(render(sizes))
    return cell


def cell_body(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0)


# Cell


def test_cell_ports(sizes):
    print("reading the port line of sitap_logic")
    line = next(line for line in render(sizes).splitlines() if line.startswith(".subckt sitap_logic "))
    assert line.split()[2:] == PORTS.split()


def test_cell_has_only_3v3_devices_at_least_minimum_width(sizes):
    text = render(sizes)
    devices = [line.split() for line in text.splitlines() if line[:1] == "X"]
    print(f"checking {len(devices)} device lines")
    assert devices
    for words in devices:
        assert words[5] in (logic_sizing.N_MODEL, logic_sizing.P_MODEL), words
        assert float(words[6].removeprefix("w=")) >= 0.42, words
        assert words[7] == "l=0.5", words
    elements = [line for line in text.splitlines() if line and line[0].upper() in "RCLVIEFGHBK"]
    assert elements == [] and " m=" not in text


def test_device_table_counts_every_instance(sizes):
    # Top level 110, seven flip-flops of 24 and six latches of 8
    table = device_table(render(sizes))
    print("device table:", table)
    assert table[logic_sizing.N_MODEL]["count"] == table[logic_sizing.P_MODEL]["count"] == (110 + 7 * 24 + 6 * 8) // 2


def test_drivers_follow_their_load(sizes):
    drivers = sizes["drivers"]
    print({name: (driver["n"], driver["p"]) for name, driver in drivers.items()})
    assert drivers["to_in"]["n"] > drivers["to_out4"]["n"] > drivers["to_out3"]["n"] > drivers["to_out0"]["n"] >= 0.42
    assert drivers["to_out4"] == drivers["to_dump4"]
    assert drivers["direct"]["p"] == pytest.approx(2 * logic_sizing.P_OVER_N * drivers["direct"]["n"], abs=0.011)


def test_latches_open_in_phase_1_only(sizes):
    text = render(sizes)
    print("checking that each code latch is clocked by p1 and feeds the output gates")
    for bit in range(BITS + 1):
        assert f"xlatch_c{bit} code_reg{bit} p1 p1_b code{bit} vdd vss sitap_logic_latch" in text
    for bit in range(BITS):
        assert re.search(rf"^XOUTPUT{bit}_N0 output_b{bit} p2 ", text, re.M)
        assert re.search(rf"^XOUTPUT{bit}_N1 \S+ code{bit} ", text, re.M)


# Expected table


def hand_case():
    case = json.loads(CASE.read_text())
    periods = [Period(entry["sample"], int(entry["code"], 2), entry["enabled"]) for entry in case["periods"]]
    return case, periods


def test_expected_table_matches_the_hand_table():
    case, periods = hand_case()
    table = expected_table(periods)
    print(f"comparing {len(table)} rows with {CASE.name}")
    assert len(table) == len(case["rows"])
    for (index, phase, levels), row in zip(table, case["rows"]):
        assert (index, phase) == (row["period"], row["phase"])
        assert levels == {name: int(name in row["high"]) for name in output_names(BITS)}, row


def test_tail_table_matches_the_hand_table():
    case, periods = hand_case()
    rows = tail_table(periods)
    print("tail rows:", rows)
    assert [index for index, _ in rows] == [row["period"] for row in case["tails"]]
    for (_, levels), row in zip(rows, case["tails"]):
        names = [name for name in output_names(BITS) if name not in ("samp", "to_in")]
        assert levels == {name: int(name in row["high"]) for name in names}


def test_every_drain_is_dumped_with_en_low_whatever_the_code():
    print("checking all 64 codes, both sel values and both phases with en low")
    for code in range(64):
        for sample in (False, True):
            for phase in (1, 2):
                levels = expected_levels(Period(sample, code, enabled=False), phase)
                assert all(levels[f"to_dump{bit}"] for bit in range(BITS))
                assert sum(levels.values()) == BITS


@pytest.mark.parametrize("code, phase", [(64, 1), (-1, 2), (0, 3)])
def test_impossible_row_fails(code, phase):
    print(f"asking for code {code} in phase {phase}")
    with pytest.raises(LogicError):
        expected_levels(Period(True, code), phase)


# Bench lines


def level(wave, time_ns):
    words = wave.removeprefix("pwl(").removesuffix(")").split()
    times = [float(word.removesuffix("n")) for word in words[::2]]
    return float(np.interp(time_ns, times, [float(word) for word in words[1::2]]))


def test_sel_and_c_lead_by_a_period_and_en_does_not():
    sequence = logic.SEQUENCE
    lines, stop = bench_lines(sequence, SCHEDULE, SUPPLY_V)
    print(f"checking the registered lines over {len(sequence)} periods up to {stop:.1f} ns")
    for index, period in enumerate(sequence):
        edge = SCHEDULE.start_edge(index) + logic.EDGE_NS / 2
        assert level(lines["sel"], edge) == SUPPLY_V * period.sample
        assert level(lines["c5"], edge) == SUPPLY_V * (period.code >> 5 & 1)
        assert level(lines["c2"], edge) == SUPPLY_V * (period.code >> 2 & 1)
        for phase in (1, 2):
            assert level(lines["en"], SCHEDULE.phase_middle(index, phase)) == SUPPLY_V * period.enabled
            assert level(lines[f"p{phase}"], SCHEDULE.phase_middle(index, phase)) == SUPPLY_V
            assert level(lines[f"p{3 - phase}"], SCHEDULE.phase_middle(index, phase)) == 0


def test_data_changes_two_ns_after_start():
    lines, _ = bench_lines(logic.SEQUENCE, SCHEDULE, SUPPLY_V)
    start = SCHEDULE.start_edge(1) + 0.5
    print(f"start crosses half at {start:.2f} ns")
    assert level(lines["start"], start) == pytest.approx(SUPPLY_V / 2, abs=0.01)
    assert level(lines["sel"], start + logic.CHANGE_NS) == pytest.approx(SUPPLY_V / 2, abs=0.01)


# Level and tail checks


def flat_waves(table, schedule, change=None):
    """Waves that hold each expected level at each row's time, with one (name, row, volts) changed."""
    times = [schedule.phase_middle(index, phase) for index, phase, _ in table]
    values = {name: np.array([SUPPLY_V * levels[name] for *_, levels in table], dtype=float)
              for name in output_names(BITS)}
    if change:
        name, row, volts = change
        values[name][row] = volts
    return Waves(np.array(times), values)


@pytest.mark.parametrize("volts, fails", [(HIGH * SUPPLY_V + 0.01, False), (HIGH * SUPPLY_V - 0.01, True)])
def test_high_level_just_inside_and_outside(volts, fails):
    table = expected_table(logic.SEQUENCE)
    print(f"to_in at {volts:.3f} V in phase 1 of period 0")
    failures = check_levels(flat_waves(table, SCHEDULE, ("to_in", 0, volts)), table, SCHEDULE, SUPPLY_V)
    assert bool(failures) == fails
    if fails:
        assert failures == [f"to_in reads {volts:.2f} V in phase 1 of period 0, not high"]


@pytest.mark.parametrize("volts, fails", [(LOW * SUPPLY_V - 0.01, False), (LOW * SUPPLY_V + 0.01, True)])
def test_low_level_just_inside_and_outside(volts, fails):
    table = expected_table(logic.SEQUENCE)
    row = next(number for number, (index, phase, _) in enumerate(table) if (index, phase) == (4, 2))
    print(f"to_out4 at {volts:.3f} V in phase 2 of the en-low period")
    failures = check_levels(flat_waves(table, SCHEDULE, ("to_out4", row, volts)), table, SCHEDULE, SUPPLY_V)
    assert bool(failures) == fails


def tail_waves(name, volts, index=2):
    """Every tail line at its previous level except a short bump of one line inside the window of period index."""
    begin, end = SCHEDULE.tail(index)
    times = np.array([0.0, begin + 1.0, begin + 1.5, begin + 2.0, SCHEDULE.stop(len(logic.SEQUENCE))])
    values = {}
    rows = dict(tail_table(logic.SEQUENCE))
    for line in output_names(BITS):
        expected = rows[index].get(line, 0)
        values[line] = np.full(times.size, SUPPLY_V * expected)
    values[name] = values[name].copy()
    values[name][2] = volts
    return Waves(times, values)


@pytest.mark.parametrize("volts, fails", [(LOW * SUPPLY_V - 0.01, False), (LOW * SUPPLY_V + 0.01, True)])
def test_output_rising_in_the_previous_phase_2_just_inside_and_outside(volts, fails):
    # The phase 2 before period 2 has code 100000, so to_out2 must stay low although period 2 sets it
    rows = [row for row in tail_table(logic.SEQUENCE) if row[0] == 2]
    print(f"to_out2 bumps to {volts:.3f} V before the phase 2 of period 1 ends")
    figures, failures = check_tails(tail_waves("to_out2", volts), rows, SCHEDULE, SUPPLY_V)
    assert bool(failures) == fails
    assert figures["tail_low_max_v"] == pytest.approx(volts)
    if fails:
        assert failures[0].startswith("to_out2 rises to")


@pytest.mark.parametrize("volts, fails", [(HIGH * SUPPLY_V + 0.01, False), (HIGH * SUPPLY_V - 0.01, True)])
def test_dump_falling_in_the_previous_phase_2_just_inside_and_outside(volts, fails):
    rows = [row for row in tail_table(logic.SEQUENCE) if row[0] == 2]
    print(f"to_dump2 dips to {volts:.3f} V before the phase 2 of period 1 ends")
    figures, failures = check_tails(tail_waves("to_dump2", volts), rows, SCHEDULE, SUPPLY_V)
    assert bool(failures) == fails
    assert figures["tail_high_min_v"] == pytest.approx(volts)


# Overlaps


def step_waves(lines, stop_ns=100.0):
    """Waves of lines that are high over given intervals, with 1 ps edges.

    A dump line that is not given is the exact complement of its group's other switches.
    """
    times = np.arange(0.0, stop_ns, 0.001)

    def high(name):
        mask = np.zeros(times.size, dtype=bool)
        for begin, end in lines.get(name, []):
            mask |= (times >= begin) & (times < end)
        return mask

    values = {"to_in": high("to_in")}
    for bit in range(BITS):
        values[f"to_out{bit}"] = high(f"to_out{bit}")
        values[f"to_dump{bit}"] = (high(f"to_dump{bit}") if f"to_dump{bit}" in lines
                                   else ~(values["to_in"] | values[f"to_out{bit}"]))
    return Waves(times, {name: SUPPLY_V * mask.astype(float) for name, mask in values.items()})


def dumps_except(bit, intervals):
    return {f"to_dump{bit}": intervals}


@pytest.mark.parametrize("late_ns, fails", [(OVERLAP_LIMIT_NS - 0.01, False), (OVERLAP_LIMIT_NS + 0.01, True)])
def test_dump_overlap_just_inside_and_outside(late_ns, fails):
    lines = dumps_except(3, [(0.0, 20.0 + late_ns), (40.0, 100.0)])
    lines["to_in"] = [(20.0, 40.0)]
    print(f"to_dump3 opens {late_ns:.2f} ns after to_in closes")
    overlap, gap, crossing = switch_overlaps(step_waves(lines), SUPPLY_V, BITS, 0.0, 100.0)
    assert overlap[3] == pytest.approx(late_ns, abs=0.006)
    failures = overlap_failures(overlap, gap, crossing)
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith("to_dump3 overlaps")


@pytest.mark.parametrize("late_ns, fails", [(OVERLAP_LIMIT_NS - 0.01, False), (OVERLAP_LIMIT_NS + 0.01, True)])
def test_gap_just_inside_and_outside(late_ns, fails):
    lines = dumps_except(1, [(0.0, 20.0), (60.0 + late_ns, 100.0)])
    lines["to_out1"] = [(20.0, 60.0)]
    print(f"to_dump1 closes {late_ns:.2f} ns after to_out1 opens")
    overlap, gap, crossing = switch_overlaps(step_waves(lines), SUPPLY_V, BITS, 0.0, 100.0)
    assert gap[1] == pytest.approx(late_ns, abs=0.006)
    assert bool(overlap_failures(overlap, gap, crossing)) == fails


def test_input_and_output_switches_closed_together_fail():
    lines = dumps_except(0, [(0.0, 20.0), (30.0, 100.0)])
    lines["to_in"] = [(20.0, 25.05)]
    lines["to_out0"] = [(25.0, 30.0)]
    print("to_in still closed 50 ps into to_out0")
    failures = overlap_failures(*switch_overlaps(step_waves(lines), SUPPLY_V, BITS, 0.0, 100.0))
    assert failures == ["to_in and to_out0 are both high for 0.050 ns"]


@pytest.mark.parametrize("values", [{0: 0.5, 3: 1.2}, {0: 1.2, 3: 0.5}])
def test_worst_overlap_in_both_orders(values):
    print("overlaps", values)
    failures = overlap_failures(values, {0: 0.0, 3: 0.0}, {0: 0.0, 3: 0.0})
    bit = max(values, key=values.get)
    assert failures == [f"to_dump{bit} overlaps to_in or to_out{bit} for 1.20 ns, over {OVERLAP_LIMIT_NS:g} ns"]


@pytest.mark.parametrize("values", [{1: 0.2, 4: 1.1}, {1: 1.1, 4: 0.2}])
def test_worst_gap_in_both_orders(values):
    print("gaps", values)
    failures = overlap_failures({1: 0.0, 4: 0.0}, values, {1: 0.0, 4: 0.0})
    assert failures[0].startswith(f"group {max(values, key=values.get)} has no drain switch closed for 1.10 ns")


# Edges


def test_edge_times_of_a_linear_ramp():
    times = np.array([0.0, 10.0, 11.0, 30.0, 32.0, 50.0])
    values = np.array([0.0, 0.0, SUPPLY_V, SUPPLY_V, 0.0, 0.0])
    rises, falls = edge_times(times, values, SUPPLY_V)
    print("rises", rises, "falls", falls)
    assert rises == [pytest.approx(0.8)] and falls == [pytest.approx(1.6)]


def test_a_glitch_is_not_an_edge():
    times = np.array([0.0, 10.0, 10.5, 11.0, 30.0])
    values = np.array([0.0, 0.0, 0.5 * SUPPLY_V, 0.0, 0.0])
    print("a pulse to half the supply")
    assert edge_times(times, values, SUPPLY_V) == ([], [])


def test_line_without_both_edges_fails():
    waves = Waves(np.array([0.0, 10.0, 11.0]), {"to_in": np.array([0.0, 0.0, SUPPLY_V])})
    print("a line that only rises")
    with pytest.raises(LogicError, match="to_in has no full rising and falling edge"):
        logic.worst_edges(waves, ["to_in"], SUPPLY_V)


@pytest.mark.parametrize("slowest_ns, fails", [(SWITCH_EDGE_LIMIT_NS - 0.01, False), (SWITCH_EDGE_LIMIT_NS + 0.01, True)])
def test_switch_edge_just_inside_and_outside(slowest_ns, fails):
    print(f"slowest edge {slowest_ns:.2f} ns")
    assert bool(edge_failures((slowest_ns, "to_dump4"))) == fails


@pytest.mark.parametrize("order", [("to_in", "to_out2"), ("to_out2", "to_in")])
def test_slowest_edge_in_both_orders(order):
    edges = {order[0]: {"rise_ns": 0.6, "fall_ns": 0.5}, order[1]: {"rise_ns": 0.7, "fall_ns": 1.3}}
    print("edges entered in the order", order)
    assert slowest_edge(edges, list(order)) == (1.3, order[1])


def test_slowest_edge_of_a_missing_line_fails():
    print("asking for the edge of a line that was not measured")
    with pytest.raises(LogicError, match="to_dump0"):
        slowest_edge({"to_in": {"rise_ns": 0.5, "fall_ns": 0.5}}, ["to_in", "to_dump0"])


# samp ahead of to_in


def lead_waves(lead_ns):
    corners = np.array([0.0, 10.0, 10.001, 50.0, 50.001, 100.0])
    levels = np.array([0.0, 0.0, SUPPLY_V, SUPPLY_V, 0.0, 0.0])
    times = np.arange(0.0, 100.0, 0.001)
    return Waves(times, {"samp": np.interp(times, corners, levels), "to_in": np.interp(times - lead_ns, corners, levels)})


@pytest.mark.parametrize("lead_ns, fails", [(0.01, False), (-0.01, True)])
def test_samp_lead_just_inside_and_outside(lead_ns, fails):
    leads = samp_leads(lead_waves(lead_ns), SUPPLY_V)
    print(f"to_in falls {lead_ns:+.2f} ns after samp, leads {leads}")
    assert len(leads) == 1
    assert bool(lead_failures(leads, 1)) == fails


def test_missing_sampling_period_fails():
    print("one to_in fall for two sampling periods")
    assert lead_failures([1.2], 2) == ["to_in falls 1 times for 2 sampling periods"]


# Registers


def flop_figures(**changes):
    figures = {}
    for probe in PROBES:
        figures[f"flop_{probe}_ns"] = [0.1]
        figures[f"flop_{probe}_low_ns"] = [0.09]
        figures[f"flop_delay_{probe}_ns"] = [0.4]
    for key, value in changes.items():
        figures[key] = [value] if value is not None else []
    return figures


@pytest.mark.parametrize("key", [f"flop_{PROBES[1]}_ns", f"flop_{PROBES[2]}_low_ns", f"flop_delay_{PROBES[3]}_ns"])
def test_missing_flop_figure_fails(key):
    figures = flop_figures()
    del figures[key]
    print("reading the flip-flop figures without", key)
    with pytest.raises(LogicError, match=f"no figure {key}"):
        flop_times(figures)


def test_empty_flop_figure_fails():
    print("reading a flip-flop figure with no value")
    with pytest.raises(LogicError, match="flop_hold_rise_ns"):
        flop_times(flop_figures(flop_hold_rise_ns=None))


def test_flop_that_never_captures_fails():
    high = logic.SETUP_RANGE_NS[1]
    print(f"a setup bisection that ends at the top of its range, {high} ns")
    with pytest.raises(LogicError, match="captured at no offset"):
        flop_times(flop_figures(flop_setup_fall_ns=high, flop_setup_fall_low_ns=high - 0.01))


def test_bisection_outside_its_range_fails():
    print("a hold bisection whose bounds are reversed")
    with pytest.raises(LogicError, match="outside its range"):
        flop_times(flop_figures(flop_hold_fall_ns=0.1, flop_hold_fall_low_ns=0.2))


@pytest.mark.parametrize("order", [(0.12, 0.25), (0.25, 0.12)])
def test_setup_takes_the_worse_edge_in_both_orders(order):
    times = flop_times(flop_figures(flop_setup_rise_ns=order[0], flop_setup_rise_low_ns=order[0] - 0.01,
                                    flop_setup_fall_ns=order[1], flop_setup_fall_low_ns=order[1] - 0.01))
    margins = register_margins(times, SCHEDULE.period_ns)
    print("setup times", order, "give", margins["setup_to_clk_ns"])
    assert margins["setup_to_clk_ns"] == pytest.approx(0.25 - logic.BUFFER_NS[0])


@pytest.mark.parametrize("order", [(-0.2, 0.05), (0.05, -0.2)])
def test_hold_takes_the_worse_edge_in_both_orders(order):
    times = flop_times(flop_figures(flop_hold_rise_ns=order[0], flop_hold_rise_low_ns=order[0] - 0.01,
                                    flop_hold_fall_ns=order[1], flop_hold_fall_low_ns=order[1] - 0.01))
    margins = register_margins(times, SCHEDULE.period_ns)
    print("hold times", order, "give", margins["hold_to_clk_ns"])
    assert margins["hold_to_clk_ns"] == pytest.approx(0.05 + logic.BUFFER_NS[1])


@pytest.mark.parametrize("offset_ns, fails", [(-0.01, False), (0.01, True)])
def test_hold_margin_just_inside_and_outside(offset_ns, fails):
    # A flip-flop hold of CHANGE - SKEW - latest buffer leaves no margin
    hold = logic.CHANGE_NS - logic.SKEW_NS - logic.BUFFER_NS[1] + offset_ns
    times = flop_times(flop_figures(flop_hold_rise_ns=hold, flop_hold_rise_low_ns=hold - 0.01,
                                    flop_hold_fall_ns=hold - 0.1, flop_hold_fall_low_ns=hold - 0.11))
    margins = register_margins(times, SCHEDULE.period_ns)
    print(f"flip-flop hold {hold:.2f} ns gives a margin of {margins['hold_margin_ns']:.3f} ns")
    assert bool(margin_failures(margins)) == fails


@pytest.mark.parametrize("offset_ns, fails", [(-0.01, False), (0.01, True)])
def test_setup_margin_just_inside_and_outside(offset_ns, fails):
    margins = {"hold_margin_ns": 0.4, "setup_margin_ns": -offset_ns}
    print("setup margin", margins["setup_margin_ns"])
    assert margin_failures(margins) == ([f"setup margin {-offset_ns:.2f} ns"] if fails else [])


# Runs that cannot be read


def figure_deck(lines):
    echoes = "\n".join(f'echo "{line}"' for line in lines)
    return f"Figures only\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n{echoes}\n.endc\n.end\n"


def test_garbled_figure_fails(tmp_path):
    lines = [f"{name} = 0.1" for name in expected_figures() if name != "flop_hold_rise_ns"] + ["flop_hold_rise_ns = 1.2.3"]
    print("running a deck that garbles flop_hold_rise_ns")
    with pytest.raises(SimulationError, match="flop_hold_rise_ns"):
        run_deck(figure_deck(lines), tmp_path, "logic", expected_figures())


def test_unprinted_figure_fails(tmp_path):
    lines = [f"{name} = 0.1" for name in expected_figures() if name != "disabled_supply_a"]
    print("running a deck that never prints disabled_supply_a")
    with pytest.raises(SimulationError, match="disabled_supply_a"):
        run_deck(figure_deck(lines), tmp_path, "logic", expected_figures())


def test_missing_vector_fails(tmp_path):
    deck = ("Raw file\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\nset num_threads=1\nset filetype=binary\n"
            "tran 0.1n 2n\nwrite waves.raw v(a)\n.endc\n.end\n")
    run_deck(deck, tmp_path, "waves")
    path = tmp_path / "waves.raw"
    print("reading a vector that the raw file lacks")
    with pytest.raises(LogicError, match="no vector to_in"):
        read_waves(path, ["a", "to_in"])


class FakeRaw:
    def __init__(self, vectors):
        self.vectors = vectors

    def get_trace_names(self):
        return list(self.vectors)

    def get_trace(self, name):
        vector = self.vectors[name]
        return type("Trace", (), {"get_wave": lambda self: vector})()


@pytest.mark.parametrize("vectors, message", [
    ({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, float("nan"), 1.0]}, "not a finite waveform"),
    ({"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.0]}, "not a finite waveform"),
    ({"time": [0.0, 2e-9, 1e-9], "v(a)": [0.0, 1.0, 1.0]}, "runs backwards"),
])
def test_unusable_waveform_fails(monkeypatch, vectors, message):
    monkeypatch.setattr(logic, "read_raw", lambda path: FakeRaw(vectors))
    print("reading", vectors)
    with pytest.raises(LogicError, match=message):
        read_waves("logic.raw", ["a"])


def test_missing_raw_file_fails(tmp_path):
    print("reading a raw file that was never written")
    with pytest.raises(SimulationError, match="no raw file"):
        read_waves(tmp_path / "logic.raw", ["a"])


# Command line


def test_usage(capsys):
    print("running without a build folder")
    assert logic.main([str(SPEC)]) == 2
    assert "usage" in capsys.readouterr().err


def test_wrong_kit_fails_in_one_line(tmp_path, capsys):
    text = SPEC.read_text().replace("$PDK_ROOT/sky130A/", "$PDK_ROOT/nokit/")
    assert "nokit" in text
    spec = tmp_path / "tap.toml"
    spec.write_text(text.replace('"signoff/', f'"{ROOT.as_posix()}/signoff/'))
    print("running the check on a specification that names the kit nokit")
    assert logic.main([str(spec), str(EXAMPLE), str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nokit" in error[0]


def fake_result(failures):
    return {"switch_edge_ns": 0.8, "overlap_ns": 0.2, "gap_ns": 0.1, "samp_lead_ns": 1.3, "setup_to_clk_ns": 0.0,
            "hold_to_clk_ns": 0.6, "hold_margin_ns": 0.4, "supply_ua": 11.0, "disabled_supply_ua": 4.0,
            "cpu_s": 1.0, "failures": failures}


def test_failing_corner_fails_in_one_line(tmp_path, capsys, monkeypatch):
    def check(spec, corner, cell, sizes, folder):
        return fake_result(["hold margin -0.05 ns"] if corner.name == "ss_hot" else [])

    monkeypatch.setattr(logic, "check_corner", check)
    logic_build(tmp_path, size_logic())
    print("running the check with ss_hot failing its hold margin")
    assert logic.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["logic: 1 check(s) fail at ss_hot, first ss_hot: hold margin -0.05 ns"]
    report = json.loads((tmp_path / "logic" / "report.json").read_text())
    assert report["failures"] == ["ss_hot: hold margin -0.05 ns"] and len(report["corners"]) == 7


def test_missing_netlist_fails_in_one_line(tmp_path, capsys):
    print("running the check on a build without the rendered sitap_logic")
    assert logic.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "sitap_logic.spice (run make netlists)" in error[0]


def test_corner_that_cannot_run_fails_in_one_line(tmp_path, capsys, monkeypatch):
    def check(spec, corner, cell, sizes, folder):
        if corner.name == "ff_cold":
            raise LogicError("ff_cold: ngspice exited with 1")
        return fake_result([])

    monkeypatch.setattr(logic, "check_corner", check)
    logic_build(tmp_path, size_logic())
    print("running the check with ff_cold failing to run")
    assert logic.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["logic: ff_cold: ngspice exited with 1"]


# One real run


def test_real_run_at_tt(tmp_path, sizes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spec = load_spec(SPEC)
    corner = next(corner for corner in spec_corners(spec) if corner.name == "tt")
    cell = logic_build(tmp_path, sizes)
    print(f"simulating {cell} at tt")
    result = logic.check_corner(spec, corner, cell, sizes, tmp_path / "logic")
    for key in ("switch_edge_ns", "overlap_ns", "gap_ns", "samp_lead_ns", "setup_to_clk_ns", "hold_to_clk_ns",
                "hold_margin_ns", "tail_low_max_v", "tail_high_min_v", "supply_ua", "disabled_supply_ua", "cpu_s"):
        print(f"  {key} = {result[key]:.3f}")
    for name, edges in result["edges"].items():
        print(f"  {name}: rise {edges['rise_ns']:.2f} ns, fall {edges['fall_ns']:.2f} ns")
    assert result["failures"] == []
    assert result["levels_checked"] == len(logic.SEQUENCE) * 2 * len(output_names(BITS))
