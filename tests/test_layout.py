"""Layout of the tap's cells."""

import re
from pathlib import Path

import pytest

from dibtap.layout.cells import PLANS
from dibtap.layout.floorplan import Stub, order_tracks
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
