"""Layout of the tap's cells."""

import re
from pathlib import Path

import pytest

from dibtap.layout.cells import PLANS
from dibtap.layout.floorplan import (CellPlan, Device, Row, Stub, check_gate_tracks, kinds_of, order_tracks, place,
                                     shield_gates, shield_pieces)
from dibtap.layout.magic import LayoutError, run_magic
from dibtap.layout.prototype import DeviceKind, draw_prototypes, read_prototype
from dibtap.render import render_cell
from dibtap.sizing_file import load_sizing

EXAMPLE = Path(__file__).parent / "cases" / "sizing_example.json"


def netlist_of(cell, sizing):
    text = render_cell(cell, sizing, "example")
    match = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.S | re.M)
    assert match, f"no subcircuit {cell}"
    ports = match.group(1).split()
    devices = {}
    for line in match.group(2).splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model, *parameters = line.split()
            values = dict(parameter.split("=") for parameter in parameters)
            devices[name] = (model, round(float(values["w"]), 3), float(values["l"]), gate, {drain, source}, bulk)
    return ports, devices


def plan_devices(plan):
    devices = {}
    for row in plan.rows:
        for device in row.devices:
            terminals = {device.left, device.right}
            width = round(device.width, 3)
            devices[device.name] = (device.model, width, device.length, device.gate, terminals, row.ring_net)
    return devices


def nets_of(ports, devices):
    nets = set(ports)
    for _, _, _, gate, terminals, bulk in devices.values():
        nets |= {gate, bulk} | terminals
    return nets


@pytest.mark.parametrize("cell", list(PLANS))
def test_plan_matches_the_netlist(cell):
    sizing = load_sizing(EXAMPLE)
    ports, rendered = netlist_of(cell, sizing)
    plan = PLANS[cell](sizing)
    planned = plan_devices(plan)
    print(f"{cell}: {len(planned)} planned devices against {len(rendered)} in the netlist")
    assert plan.name == cell
    assert plan.ports == ports
    assert sorted(planned) == sorted(rendered)
    for name, device in rendered.items():
        assert planned[name] == device, name
    assert nets_of(plan.ports, planned) == nets_of(ports, rendered)


def stub(net, x, from_below):
    return Stub(net, 0, x, 0.0, from_below, 0)


@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]])
def test_track_order_puts_the_lower_stub_first(nets):
    print("ordering tracks", nets, "with a below meeting b above")
    assert order_tracks(nets, [stub("a", 1.0, True), stub("b", 1.0, False)]) == ["a", "b"]
    assert order_tracks(nets, [stub("b", 1.0, True), stub("a", 1.0, False)]) == ["b", "a"]


def test_track_cycle_fails():
    print("ordering tracks where a and b each meet the other from below")
    stubs = [stub("a", 1.0, True), stub("b", 1.0, False), stub("b", 5.0, True), stub("a", 5.0, False)]
    with pytest.raises(LayoutError, match="cycle among a, b"):
        order_tracks(["a", "b"], stubs)


def test_magic_runs_a_script(tmp_path):
    print("running a Magic script that prints one word")
    assert "dibtap-probe" in run_magic("puts dibtap-probe", tmp_path, "probe")


@pytest.mark.parametrize(
    "body, message",
    [
        ("nokit_command 1 2", 'invalid command name "nokit_command"'),
        ("error {stopped on purpose}", "stopped on purpose"),
        ("quit -noprompt", "Magic did not finish"),
    ],
    ids=["unknown command", "tcl error", "early quit"],
)
def test_failing_magic_script_fails(tmp_path, body, message):
    print("running Magic with", body)
    with pytest.raises(LayoutError, match=message):
        run_magic(body, tmp_path, "probe")
    assert (tmp_path / "probe.log").is_file()


def test_missing_magic_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print("running Magic with it off the PATH")
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        run_magic("puts dibtap-probe", tmp_path, "probe")


def test_missing_prototype_gds_fails(tmp_path):
    kind = DeviceKind("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5, "top")
    print("reading a prototype GDS that does not exist")
    with pytest.raises(LayoutError, match="Magic wrote no prototype"):
        read_prototype(kind, tmp_path / f"{kind.cell}.gds")


def test_unknown_model_fails_to_draw(tmp_path):
    kind = DeviceKind("nokit_nfet", 1.0, 0.5, "top")
    print("drawing a prototype of nokit_nfet")
    with pytest.raises(LayoutError, match="nokit_nfet"):
        draw_prototypes([kind], tmp_path)
    assert not any(tmp_path.glob("*.gds"))


def gate_plan(ring_net="vss"):
    rows = [Row([Device("XMN", "n", 1.0, 1.0, "vss", "gn", "memn"), Device("XS", "n", 1.0, 1.0, "memn", "clk", "in")],
                ring_net, ring_net, "up"),
            Row([Device("XMP", "p", 1.0, 1.0, "memp", "gp", "vmem")], "nwell", "vmem", "down")]
    return CellPlan("probe", rows, ["gn", "gp"], clock_nets=("clk",), shield_net="vss", gate_nets=("gn", "gp"))


def test_gate_tracks_lie_between_shields():
    plan = gate_plan()
    first, second = plan.rows
    print("ordering the channel under the first row, between the rows and over the top row")
    assert shield_gates(plan, ["gn", "vcn", "vss", "clk"], None, first) == ["clk", "vss", "vcn", "vss#2", "gn"]
    assert shield_gates(plan, ["gn", "vss", "clk"], None, first) == ["clk", "vss", "gn"]
    assert shield_gates(plan, ["vss", "memn", "in"], first, second) == ["vss", "memn", "in", "vss#2"]
    assert shield_gates(plan, ["memn", "in"], first, second) == ["vss", "memn", "in", "vss#2"]
    assert shield_gates(plan, ["vcp", "gp"], second, None) == ["vcp", "vss", "gp", "vss#2"]


def test_plan_without_gate_nets_keeps_its_order():
    plan = gate_plan()
    plan.gate_nets = ()
    print("ordering a channel of a cell with no memory gates")
    assert shield_gates(plan, ["gn", "vcn", "vss", "clk"], None, plan.rows[0]) == ["gn", "vcn", "vss", "clk"]


@pytest.mark.parametrize("case", ["ring", "clock", "between"])
def test_unshieldable_gate_track_fails(case):
    plan = gate_plan("vmem" if case == "ring" else "vss")
    first, second = plan.rows
    print("ordering gate tracks where", case, "leaves them unshielded")
    with pytest.raises(LayoutError, match="gate tracks gn"):
        if case == "ring":
            shield_gates(plan, ["gn", "vss", "clk"], None, first)
        elif case == "clock":
            shield_gates(plan, ["gn", "clk"], second, None)
        else:
            shield_gates(plan, ["gn", "memn"], first, second)


def track_stub(net, x, start, track_y):
    return Stub(net, 0, x, start, True, 0, track_y=track_y)


@pytest.mark.parametrize("order", [["vss", "gn", "vss#2"], ["vss#2", "gn", "vss"]])
def test_shielded_gate_track_passes(order):
    plan = gate_plan()
    track_y = {(0, net): 1.0 + 0.7 * index for index, net in enumerate(order)}
    extents = {key: (0.0, 5.0) for key in track_y}
    print("checking a gate track between shields, in the order", order)
    check_gate_tracks(plan, [track_stub("vss", 0.3, 0.0, 3.0), track_stub("gn", 2.0, 3.0, 1.7)], track_y, extents)


@pytest.mark.parametrize("order", [["vss", "gn", "in"], ["in", "gn", "vss"]])
def test_gate_track_beside_another_net_fails(order):
    plan = gate_plan()
    track_y = {(0, net): 1.0 + 0.7 * index for index, net in enumerate(order)}
    extents = {key: (0.0, 5.0) for key in track_y}
    print("checking a gate track beside in, in the order", order)
    with pytest.raises(LayoutError, match="gn lies beside in"):
        check_gate_tracks(plan, [], track_y, extents)


def test_stub_across_a_gate_track_fails():
    plan = gate_plan()
    track_y = {(0, "vss"): 1.0, (0, "gn"): 1.7, (0, "vss#2"): 2.4}
    extents = {key: (0.0, 5.0) for key in track_y}
    print("checking a gate track that the stub of clk crosses")
    with pytest.raises(LayoutError, match="stub of clk crosses gate track gn"):
        check_gate_tracks(plan, [track_stub("clk", 4.0, 3.0, 1.0)], track_y, extents)


def test_shield_pieces_leave_room_for_other_stubs():
    plan = gate_plan()
    track_y = {(0, "vss"): 1.0}
    extents = {(0, "vss"): (0.0, 10.0)}
    stubs = [track_stub("in", 4.0, 3.0, 0.3), track_stub("vss", 6.0, 3.0, 1.0), track_stub("clk", 9.5, 3.0, 0.3)]
    print("laying first metal on a shield track that in and clk cross")
    pieces = [box for layer, box in shield_pieces(plan, stubs, track_y, extents) if layer == "metal1"]
    vias = [box for layer, box in shield_pieces(plan, stubs, track_y, extents) if layer == "via1"]
    reach = 0.16 + 0.14
    assert [(round(box.left, 3), round(box.right, 3)) for box in pieces] == [(0.0, 4.0 - reach),
                                                                             (4.0 + reach, 9.5 - reach)]
    assert len(vias) == 2
    assert all(piece.left < via.left and via.right < piece.right for piece, via in zip(pieces, vias))


def test_drawn_group_shields_its_gate_tracks(tmp_path):
    sizing = load_sizing(EXAMPLE)
    plan = PLANS["sitap_group"](sizing)
    print("placing sitap_group of the example sizing")
    place(plan, draw_prototypes(kinds_of(plan), tmp_path))
    tracks = sorted((box.bottom, box) for layer, box in plan.shapes if layer == "metal2")
    labels = {net: box.bottom for net, box in plan.labels}
    for gate in ("gn", "gp"):
        below = [box for bottom, box in tracks if bottom < labels[gate]][-1]
        above = [box for bottom, box in tracks if bottom > labels[gate]]
        print(f"  {gate} at {labels[gate]} um, the track below spans {below.left} to {below.right} um")
        assert below.right > plan.outline.right - 1.0
        if gate == "gp":
            assert above[0].right > plan.outline.right - 1.0
