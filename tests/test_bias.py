"""Bias cell and its check."""

import copy
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from dibtap import bias
from dibtap.bias import (LIMITS, TIMING, BiasError, cell_devices, corner_failures, corner_result, design_currents,
                         expected_figures, least_margin, probes, read_waveform, step_figures, window_margin_v, worst_current)
from dibtap.render import bias_values, render_cell
from dibtap.sim import SimulationError, parse_figures
from dibtap.sizing import bias_cell
from dibtap.sizing.bias_cell import ROLES, bias_devices, mirror_split, replica_units
from dibtap.sizing.tables import DesignError
from dibtap.sizing_file import SizingError
from dibtap.spec import load_spec, spec_corners

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "sizing_example.json"
BUILD = ROOT / "build"
SIZING = BUILD / "sizing" / "tap.json"
MIN_WIDTH_UM = 0.42
RELATIVE = 2e-4


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizing():
    return json.loads(EXAMPLE.read_text())


@pytest.fixture(scope="module")
def devices(sizing, spec):
    return bias_devices(sizing, spec)


def subcircuit_lines(text):
    match = re.search(r"^\.subckt sitap_bias [^\n]*\n(.*?)^\.ends", text, re.S | re.M)
    assert match, "no subcircuit sitap_bias"
    return [line for line in match.group(1).splitlines() if line and not line.startswith("*")]


def instances(lines, prefix):
    return [line.split() for line in lines if re.match(rf"{prefix}\d+ ", line)]


# Sizing


def test_mirror_split_gives_every_stack_whole_units():
    print("splitting 5 uA for stacks of 0.1613, 2.5806 and 1.2903 uA")
    units, counts = mirror_split(5.0, {"vcn": 0.1613, "vcp": 2.5806, "replica": 1.2903})
    assert units == 31 and counts == {"vcn": 1, "vcp": 16, "replica": 8}


def test_mirror_split_takes_the_fewest_units():
    print("splitting 5 uA for 2.5 and 1.25 uA")
    assert mirror_split(5.0, {"a": 2.5, "b": 1.25}) == (4, {"a": 2, "b": 1})


def test_mirror_split_without_whole_units_fails():
    print("splitting 5 uA for an eighth of a unit current, which needs 248 input units")
    with pytest.raises(DesignError, match="no split of 5 uA into at most 64 units"):
        mirror_split(5.0, {"vcn": 0.3226 / 8, "vcp": 2.5806})


def test_bias_devices_are_kit_devices_of_legal_size(devices):
    for role in ROLES:
        device = devices[role]
        print(f"{role}: {device['model']} W {device['w_um']} um L {device['l_um']} um")
        assert device["model"] in (bias_cell.N_MODEL, bias_cell.P_MODEL)
        assert device["w_um"] >= MIN_WIDTH_UM and 0.5 <= device["l_um"] <= 20


def test_bias_devices_give_the_sizing_currents(devices, sizing):
    mirror_n, mirror_p = devices["bias_mirror_n"], devices["bias_mirror_p"]
    unit = mirror_n["unit_current_ua"]
    print(f"unit {unit:.5f} uA, N branches {mirror_n['branches']}, P branches {mirror_p['branches']}")
    assert unit * mirror_n["branches"]["input"] == pytest.approx(5.0, rel=1e-5)
    bias_table = sizing["bias"]
    assert mirror_p["branches"]["vcn"] * unit == pytest.approx(bias_table["vcn_stack_current_ua"], rel=RELATIVE)
    assert mirror_n["branches"]["vcp"] * unit == pytest.approx(bias_table["vcp_stack_current_ua"], rel=RELATIVE)
    replica = (mirror_p["branches"]["replica"] - mirror_n["branches"]["shift"]) * unit
    assert replica == pytest.approx(bias_table["vmem_replica_current_ua"], rel=RELATIVE)
    follower = devices["bias_follower"]
    assert mirror_n["branches"]["shift"] * follower["follow_units"] == mirror_n["branches"]["follower"] * follower["shift_units"]



def test_cell_devices_are_the_sizing_roles(sizing, devices):
    stored = copy.deepcopy(sizing)
    stored["devices"]["bias_pass"]["w_um"] = 12.0
    print("reading bias devices from a sizing with the pass device 12 um wide")
    assert cell_devices(stored)["bias_pass"]["w_um"] == 12.0
    print("reading bias devices from a sizing that stores all but one")
    del stored["devices"]["bias_inverter_p"]
    with pytest.raises(SizingError, match="no bias devices bias_inverter_p"):
        cell_devices(stored)


def test_bias_values_are_read_from_the_sizing(sizing, devices):
    print("taking template values from the sizing's devices and bias cell table")
    values = bias_values(sizing)
    assert values["bias"] == devices and values["replica_units"] == 4
    assert values["n_outputs"] == [list(output) for output in bias_cell.N_OUTPUTS]
    assert len(values["stack_n"]["bottom"]) == sizing["devices"]["bias_n_bottom"]["units"]


def test_replica_units_follow_the_sizing_currents(sizing):
    changed = copy.deepcopy(sizing)
    changed["bias"]["vmem_replica_current_ua"] = 6 * changed["bias"]["unit_current_ua"]
    print("replica groups for 4 and 6 unit currents")
    assert replica_units(sizing) == 4 and replica_units(changed) == 6


def test_design_currents_take_the_stacks_from_the_sizing(devices, sizing):
    currents = design_currents(devices, sizing)
    print("design currents:", ", ".join(f"{name} {value:.4f}" for name, value in currents.items()))
    assert currents["vcn_stack"] == sizing["bias"]["vcn_stack_current_ua"]
    assert currents["vcp_stack"] == sizing["bias"]["vcp_stack_current_ua"]
    assert currents["replica"] == sizing["bias"]["vmem_replica_current_ua"]


# Netlist


def test_rendered_cell_is_made_of_kit_units(sizing, spec):
    text = render_cell("sitap_bias", sizing, "tap.json")
    lines = subcircuit_lines(text)
    print(f"rendered sitap_bias with {len(lines)} instances")
    assert re.search(r"^\.subckt sitap_bias ibias en vdd vss vmem vcn vcp$", text, re.M)
    for line in lines:
        words = line.split()
        assert words[0].startswith("X"), f"not an instance: {line}"
        assert not re.search(r"\bm\s*=", line), f"multiplier: {line}"
        if words[0].startswith("XREPLICA"):
            assert words[-1] == "sitap_group"
            continue
        assert words[5] in (bias_cell.N_MODEL, bias_cell.P_MODEL), line
        width = float(re.search(r"\bw=(\S+)", line).group(1))
        assert width >= MIN_WIDTH_UM, line


def test_rendered_cell_has_every_unit(sizing, spec, devices):
    lines = subcircuit_lines(render_cell("sitap_bias", sizing, "tap.json"))
    mirror_n, mirror_p = devices["bias_mirror_n"], devices["bias_mirror_p"]
    expected = {"XMNIN": mirror_n["branches"]["input"], "XMNVCP": mirror_n["branches"]["vcp"],
                "XMNSHIFT": mirror_n["branches"]["shift"], "XMPREPLICA": mirror_p["branches"]["replica"],
                "XMPVCN": mirror_p["branches"]["vcn"], "XREPLICA": 4,
                "XVCNBOTTOM": sizing["devices"]["bias_n_bottom"]["units"],
                "XVCPBOTTOM": sizing["devices"]["bias_p_bottom"]["units"]}
    for prefix, count in expected.items():
        print(f"{prefix}: {count} unit(s)")
        assert len(instances(lines, prefix)) == count


def test_rendered_cell_ties_each_well_to_its_source_rail(sizing, spec):
    lines = subcircuit_lines(render_cell("sitap_bias", sizing, "tap.json"))
    wells = {"XVCPBOTTOM": "vmem", "XFOLLOW": "vmem", "XSHIFT": "replica", "XPASS": "vdd", "XMPREPLICA": "vdd"}
    for prefix, well in wells.items():
        print(f"{prefix} well on {well}")
        found = instances(lines, prefix)
        assert found and all(words[4] == well for words in found)


def test_rendered_replica_groups_sample(sizing, spec):
    lines = subcircuit_lines(render_cell("sitap_bias", sizing, "tap.json"))
    for words in instances(lines, "XREPLICA"):
        print(" ".join(words))
        node = words[1]
        assert words[1:6] == [node] * 5 and words[8:13] == ["vdd", "vss", "vss", "replica", "vss"]


# Limits


def passing_result():
    return {
        "vmem_v": 2.27, "vmem_predicted_v": 2.27, "vmem_error_mv": 0.0,
        "vcn_v": 1.5, "vcn_window_v": [1.0, 2.0], "vcn_margin_v": 0.5,
        "vcp_v": 0.5, "vcp_window_v": [0.25, 0.75], "vcp_margin_v": 0.25,
        "currents": {"n_vcp": {"ua": 2.58, "design_ua": 2.58, "error_pct": 0.0},
                     "replica": {"ua": 1.29, "design_ua": 1.29, "error_pct": 0.0}},
        "saturation_margins_v": {"n_vcp": 0.2, "p_replica": 0.5},
        "step_mv": 0.3, "ring_pct": 0.0, "wake_mv": 0.0, "ipd_na": 1.0, "ibias_pd_v": 3.3,
    }


def judged(**changes):
    result = passing_result()
    for key, value in changes.items():
        if key in ("vcn_v", "vcp_v"):
            gate = key[:3]
            result[key] = value
            result[f"{gate}_margin_v"] = window_margin_v(value, result[f"{gate}_window_v"])
        elif key == "current_pct":
            result["currents"]["replica"]["error_pct"] = value
        elif key == "margin_v":
            result["saturation_margins_v"]["n_vcp"] = value
        else:
            result[key] = value
    print("judging", ", ".join(f"{key} = {value}" for key, value in changes.items()))
    return corner_failures("tt", result)


def test_passing_corner_has_no_failure():
    assert judged() == []


LIMIT_CASES = [
    ("vmem_error_mv", LIMITS["vmem_mv"]),
    ("vmem_error_mv", -LIMITS["vmem_mv"]),
    ("current_pct", LIMITS["current_pct"]),
    ("current_pct", -LIMITS["current_pct"]),
    ("step_mv", LIMITS["step_mv"]),
    ("step_mv", -LIMITS["step_mv"]),
    ("ring_pct", LIMITS["ring_pct"]),
    ("wake_mv", LIMITS["wake_mv"]),
    ("wake_mv", -LIMITS["wake_mv"]),
    ("ipd_na", LIMITS["ipd_na"]),
]


@pytest.mark.parametrize("key, limit", LIMIT_CASES)
def test_figure_just_inside_its_limit_passes(key, limit):
    assert judged(**{key: limit * 0.999}) == []


@pytest.mark.parametrize("key, limit", LIMIT_CASES)
def test_figure_just_outside_its_limit_fails(key, limit):
    failures = judged(**{key: limit * 1.001})
    assert len(failures) == 1 and failures[0].startswith("tt: ")


@pytest.mark.parametrize("key, value, fails", [
    ("vcn_v", 1.0001, False), ("vcn_v", 0.9999, True), ("vcn_v", 1.9999, False), ("vcn_v", 2.0001, True),
    ("vcp_v", 0.2501, False), ("vcp_v", 0.2499, True), ("vcp_v", 0.7499, False), ("vcp_v", 0.7501, True),
])
def test_cascode_gate_at_the_edges_of_its_window(key, value, fails):
    failures = judged(**{key: value})
    assert bool(failures) == fails
    if fails:
        assert "outside its window" in failures[0]


@pytest.mark.parametrize("margin, fails", [(0.001, False), (0.0, True), (-0.001, True)])
def test_mirror_output_at_the_edge_of_saturation(margin, fails):
    failures = judged(margin_v=margin)
    assert bool(failures) == fails
    if fails:
        assert "n_vcp is out of saturation" in failures[0]


def test_every_broken_limit_is_listed():
    failures = judged(vmem_error_mv=12.0, step_mv=1.5, ipd_na=200.0)
    assert len(failures) == 3


@pytest.mark.parametrize("order", [("n_vcp", "replica"), ("replica", "n_vcp")])
def test_worst_current_in_both_orders(order):
    currents = {order[0]: {"error_pct": -3.0}, order[1]: {"error_pct": 7.0}}
    print(f"picking the worst of -3 % and +7 %, entered in the order {order}")
    assert worst_current(currents) == (7.0, order[1])


@pytest.mark.parametrize("order", [("n_vcp", "replica"), ("replica", "n_vcp")])
def test_worst_current_takes_the_magnitude_in_both_orders(order):
    currents = {order[0]: {"error_pct": -8.0}, order[1]: {"error_pct": 7.0}}
    print(f"picking the worst of -8 % and +7 %, entered in the order {order}")
    assert worst_current(currents) == (8.0, order[0])


@pytest.mark.parametrize("order", [("n_vcp", "p_vcn"), ("p_vcn", "n_vcp")])
def test_least_margin_in_both_orders(order):
    print(f"picking the least margin of 300 and 120 mV, entered in the order {order}")
    assert least_margin({order[0]: 0.3, order[1]: 0.12}) == (0.12, order[1])


def test_nothing_to_pick_fails():
    print("picking from empty tables")
    with pytest.raises(BiasError, match="no branch currents"):
        worst_current({})
    with pytest.raises(BiasError, match="no saturation margins"):
        least_margin({})


# Figures


def synthetic_waveform(dip_v=0.08, tau_us=0.05, ring=False, level_v=2.27, step_v=0.0003, wake_v=0.0):
    """A step response: a dip and its recovery at the step, a peak and its recovery at the release."""
    times, values = [], []
    start, release = TIMING["step_us"], TIMING["step_us"] + TIMING["step_width_us"]
    woken = TIMING["off_us"] + TIMING["off_width_us"] + 2
    count = 4000
    for index in range(count + 1):
        time_us = TIMING["stop_us"] * index / count
        value = level_v
        if start <= time_us < release:
            age = (time_us - start) / tau_us
            shape = math.exp(-age / 3) * math.cos(age) if ring else math.exp(-age)
            value -= step_v + dip_v * shape
        elif release <= time_us < TIMING["off_us"]:
            value += dip_v * math.exp(-(time_us - release) / tau_us)
        elif time_us >= woken:
            value += wake_v
        elif time_us >= TIMING["off_us"]:
            value = 0.0
        times.append(time_us * 1e-6)
        values.append(value)
    return times, values


def test_step_figures_of_a_clean_step():
    figures = step_figures(*synthetic_waveform())
    print(", ".join(f"{key} {value:.3f}" for key, value in figures.items()))
    assert figures["dip_mv"] == pytest.approx(80.3, abs=0.2)
    assert figures["settled_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["ring_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["wake_mv"] == pytest.approx(0.0, abs=1e-9)


def test_step_figures_see_ringing():
    figures = step_figures(*synthetic_waveform(ring=True))
    print(", ".join(f"{key} {value:.3f}" for key, value in figures.items()))
    assert figures["ring_pct"] > 20


def test_step_figures_see_a_failed_wake_up():
    figures = step_figures(*synthetic_waveform(wake_v=-0.02))
    print(f"wake {figures['wake_mv']:.2f} mV")
    assert figures["wake_mv"] == pytest.approx(-20.0, abs=0.01)


def test_simulated_stable_and_ringing_steps():
    stable = step_figures(*read_waveform(CASES / "bias" / "step_stable_tt.txt"))
    ringing = step_figures(*read_waveform(CASES / "bias" / "step_ringing_tt.txt"))
    print(f"stable: dip {stable['dip_mv']:.1f} mV, ring {stable['ring_pct']:.1f} %, wake {stable['wake_mv']:.3f} mV")
    print(f"ringing (one Miller unit, 5 pF load): dip {ringing['dip_mv']:.1f} mV, ring {ringing['ring_pct']:.1f} %")
    assert stable["ring_pct"] < 1 and abs(stable["wake_mv"]) < 0.01 and abs(stable["settled_mv"]) < 1
    assert ringing["ring_pct"] > LIMITS["ring_pct"]


def write_waveform(tmp_path, text):
    path = tmp_path / "step.txt"
    path.write_text(text)
    return path


def good_waveform_text():
    times, values = synthetic_waveform()
    return " time            v(vmem)        \n" + "".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values))


def test_waveform_reads_back(tmp_path):
    times, values = read_waveform(write_waveform(tmp_path, good_waveform_text()))
    print(f"read {len(times)} points")
    assert len(times) == 4001 and values[0] == pytest.approx(2.27)


@pytest.mark.parametrize("case, change, message", [
    ("no header", lambda text: text.split("\n", 1)[1], "header"),
    ("a garbled line", lambda text: text.replace(" 2.27000000e+00 \n", " 2.27O00000e+00 \n", 1), "not two numbers"),
    ("a missing column", lambda text: text.replace(" 2.27000000e+00 \n", "\n", 1), "not two finite numbers"),
    ("nan", lambda text: text.replace(" 2.27000000e+00 \n", " nan \n", 1), "not two finite numbers"),
    ("a short run", lambda text: "\n".join(text.split("\n")[:2000]), "does not reach"),
    ("falling time", lambda text: text.replace(" 4.00000000e-09 ", " 9.00000000e-09 ", 1), "time falls"),
    ("nothing", lambda text: "", "header"),
])
def test_unusable_waveform_fails(tmp_path, case, change, message):
    print("reading a waveform with", case)
    with pytest.raises(BiasError, match=message):
        read_waveform(write_waveform(tmp_path, change(good_waveform_text())))


def test_missing_waveform_fails(tmp_path):
    print("reading a waveform that was never written")
    with pytest.raises(BiasError, match="no waveform"):
        read_waveform(tmp_path / "step.txt")


def printed_figures(sizing, devices):
    probe_list = probes(sizing, devices)
    return probe_list, {name: [1.0] for name in expected_figures(probe_list)}


def test_corner_result_from_complete_figures(sizing, devices):
    probe_list, figures = printed_figures(sizing, devices)
    result = corner_result(figures, synthetic_waveform(), sizing["corners"]["tt"], design_currents(devices, sizing),
                           probe_list)
    print(f"vmem error {result['vmem_error_mv']:.1f} mV, {len(result['currents'])} currents,"
          f" {len(result['saturation_margins_v'])} mirror margins")
    assert set(result["saturation_margins_v"]) >= {"n_vcp", "p_replica", "mirror_cascode", "feed_cascode"}
    assert set(result["regulator_margins_v"]) == {"follower", "pass"}


@pytest.mark.parametrize("name", ["vmem_v", "step_mv", "ipd_na", "n_vcp_ua", "p_replica_margin_v", "replica_ua"])
def test_missing_figure_fails(sizing, devices, name):
    probe_list, figures = printed_figures(sizing, devices)
    del figures[name]
    print("judging figures without", name)
    with pytest.raises(BiasError, match=f"no figure {name}"):
        corner_result(figures, synthetic_waveform(), sizing["corners"]["tt"], design_currents(devices, sizing),
                      probe_list)


def test_empty_figure_fails(sizing, devices):
    probe_list, figures = printed_figures(sizing, devices)
    figures["vcp_v"] = []
    print("judging figures with vcp_v printed empty")
    with pytest.raises(BiasError, match="no figure vcp_v"):
        corner_result(figures, synthetic_waveform(), sizing["corners"]["tt"], design_currents(devices, sizing),
                      probe_list)


def test_garbled_figure_fails(sizing, devices):
    names = expected_figures(probes(sizing, devices))
    print("parsing ngspice output whose ipd_na line is garbled")
    with pytest.raises(SimulationError, match="ipd_na"):
        parse_figures("vmem_v = 2.27\nipd_na = 1.2e-3x\n", names)


def test_point_without_a_window_fails(sizing, devices):
    probe_list, figures = printed_figures(sizing, devices)
    point = dict(sizing["corners"]["tt"])
    del point["vcp_window_v"]
    print("judging a corner whose sizing has no vcp window")
    with pytest.raises(BiasError, match="vcp_window_v"):
        corner_result(figures, synthetic_waveform(), point, design_currents(devices, sizing), probe_list)


# Command


def fake_corner(job):
    result = passing_result()
    result.update({"cpu_s": 0.0, "vcn_v": 1.5, "follower_offset_mv": 0.0, "ibias_v": 2.0, "supply_ua": 36.0,
                   "regulator_margins_v": {"follower": 0.5, "pass": 0.2}, "dip_mv": 80.0})
    if job["corner"].name == "ff_hot":
        result["step_mv"] = 1.2
    return result


def build_with_group(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "sitap_group.spice").write_text("* stand-in\n")
    (tmp_path / "netlist" / "sitap_bias.spice").write_text("* stand-in\n")
    return tmp_path


def test_command_fails_in_one_line_and_writes_the_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bias, "check_corner", fake_corner)
    print("running the command with stand-in corners, ff_hot moving vmem by 1.2 mV for the step")
    assert bias.main([str(SPEC), str(EXAMPLE), str(build_with_group(tmp_path))]) == 1
    captured = capsys.readouterr()
    error = captured.err.strip().splitlines()
    assert len(error) == 1 and "ff_hot: a 5 uA load step moves vmem by 1.200 mV" in error[0]
    report = json.loads((tmp_path / "bias" / "report.json").read_text())
    assert len(report["corners"]) == 7 and len(report["failures"]) == 1


def test_missing_bias_netlist_fails(tmp_path, capsys):
    build_with_group(tmp_path)
    (tmp_path / "netlist" / "sitap_bias.spice").unlink()
    print("running the command on a build without the rendered sitap_bias")
    assert bias.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "sitap_bias.spice (run make netlists)" in error[0]


def test_wrong_arguments_fail(capsys):
    print("running the command with two arguments")
    assert bias.main([str(SPEC), str(EXAMPLE)]) == 2


def test_missing_group_netlist_fails(tmp_path, capsys):
    print("running the command on a build without sitap_group")
    assert bias.main([str(SPEC), str(EXAMPLE), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no netlist" in error[0]


def test_sizing_without_a_corner_fails(tmp_path, capsys):
    sizing = json.loads(EXAMPLE.read_text())
    del sizing["corners"]["ss_hot"]
    path = tmp_path / "tap.json"
    path.write_text(json.dumps(sizing))
    print("running the command on a sizing without ss_hot")
    assert bias.main([str(SPEC), str(path), str(build_with_group(tmp_path))]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no bias for ss_hot" in error[0]


def test_unknown_kit_fails(tmp_path, capsys):
    text = SPEC.read_text().replace("$PDK_ROOT/sky130A/", "$PDK_ROOT/nokit/")
    text = text.replace('corners = "signoff/', f'corners = "{ROOT.as_posix()}/signoff/')
    path = tmp_path / "tap.toml"
    path.write_text(text)
    print("running the command on a specification that names the kit nokit")
    assert bias.main([str(path), str(EXAMPLE), str(build_with_group(tmp_path))]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "nokit" in error[0]


# The real testbench


def test_testbench_at_tt_meets_every_limit(tmp_path, spec):
    for path in (SIZING, BUILD / "netlist" / "sitap_group.spice"):
        if not path.is_file():
            pytest.fail(f"no {path}: run make netlists first")
    sizing = json.loads(SIZING.read_text())
    devices = cell_devices(sizing)
    (tmp_path / "netlist").mkdir()
    group = shutil.copy(BUILD / "netlist" / "sitap_group.spice", tmp_path / "netlist")
    netlist = tmp_path / "netlist" / "sitap_bias.spice"
    netlist.write_text(render_cell("sitap_bias", sizing, SIZING.as_posix()))
    corner = next(corner for corner in spec_corners(spec) if corner.name == "tt")
    print(f"running the bias testbench at {corner.describe()} in {tmp_path}")
    job = bias.corner_jobs(spec, sizing, SIZING, devices, {"group": str(group), "bias": str(netlist)},
                           tmp_path / "bias", [corner])[0]
    result = bias.check_corner(job)

    print(f"  vmem {result['vmem_v']:.4f} V, {result['vmem_error_mv']:+.2f} mV from the prediction,"
          f" follower offset {result['follower_offset_mv']:+.2f} mV")
    print(f"  vcn {result['vcn_v']:.4f} V, {result['vcn_margin_v'] * 1e3:.0f} mV inside {result['vcn_window_v']}")
    print(f"  vcp {result['vcp_v']:.4f} V, {result['vcp_margin_v'] * 1e3:.0f} mV inside {result['vcp_window_v']}")
    for name, entry in result["currents"].items():
        print(f"  {name}: {entry['ua']:.4f} uA against {entry['design_ua']:.4f} uA ({entry['error_pct']:+.2f} %)")
    print(f"  step {result['step_mv']:.3f} mV static, dip {result['dip_mv']:.1f} mV, ring {result['ring_pct']:.1f} %,"
          f" wake {result['wake_mv']:+.3f} mV")
    print(f"  power-down {result['ipd_na']:.2f} nA, ibias pin {result['ibias_pd_v']:.3f} V; {result['cpu_s']:.1f} s of CPU")
    assert corner_failures("tt", result) == []
    assert result["ibias_pd_v"] == pytest.approx(corner.supply_v, abs=0.01)
    assert result["reference_ua"] == pytest.approx(spec["bias"]["ibias_ua"], rel=1e-3)
