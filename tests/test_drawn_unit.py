"""Delay line with the drawn memory unit."""

import math

import pytest

from dibtap.drawn_unit import (DrawnUnitError, drawn_deck, drawn_half, drawn_unit, gate_couplings, judge, lean_deck, main,
                               row_limit)
from dibtap.hold import HoldError, wiring_capacitance

PORTS = "in out dump gn gp vcn vcp to_in to_out to_dump vmem vss"
SCHEMATIC = f""".subckt sitap_group {PORTS}
XMN memn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=4.5
.ends sitap_group
"""
EXTRACTED = f"""* sitap_group, extracted by Magic
.subckt sitap_group {PORTS}
X0 memn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=4.5
Cw0 drain gn 1.1e-18
Cw1 gn vss 2.4e-15
Cw2 gp vmem 1.5e-15
Cw3 vcp gp 4e-17
.ends sitap_group
"""
HALF = """.subckt sitap_half in out dump
xg0_0 in out dump gn gp vcn vcp to_in to_out0 to_dump0 vmem vss sitap_group
xg1_0 in out dump gn gp vcn vcp to_in to_out1 to_dump1 vmem vss sitap_group
xg1_1 in out dump gn gp vcn vcp to_in to_out1 to_dump1 vmem vss sitap_group
.ends sitap_half
"""
DECK = """* twocell: two taps
.include "build/netlist/sitap_group.spice"
.include "build/netlist/sitap_half.spice"
.include "build/netlist/sitap.spice"
.end
"""
LIMITS = """[[spec]]
name = "transmission_error"
figure = "twocell.error_pct"
max = 1.0
"""


def test_extracted_unit_is_renamed():
    print("renaming the extracted unit after checking its ports")
    text = drawn_unit(EXTRACTED, SCHEMATIC)
    assert f".subckt sitap_group_drawn {PORTS}" in text
    assert ".ends sitap_group_drawn" in text
    assert "Cw0 drain gn 1.1e-18" in text


@pytest.mark.parametrize("extracted, message", [
    (EXTRACTED.replace("gn gp vcn", "gp gn vcn", 1), "has ports"),
    (EXTRACTED.replace(".subckt sitap_group", ".subckt nokit_group"), "0 subcircuits"),
    (EXTRACTED.replace(".ends sitap_group", ""), "no .ends"),
    (EXTRACTED.replace("X0 memn gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.43 l=4.5\n", ""), "no device"),
], ids=["swapped ports", "no subcircuit", "no ends", "no device"])
def test_unusable_extracted_unit_fails(extracted, message):
    print("reading an extracted unit that is", message)
    with pytest.raises(DrawnUnitError, match=message):
        drawn_unit(extracted, SCHEMATIC)


def test_garbled_capacitor_fails():
    print("reading an extracted unit with a capacitor value that is not a number")
    with pytest.raises(HoldError, match="unreadable capacitor"):
        drawn_unit(EXTRACTED.replace("1.1e-18", "1.1x-18"), SCHEMATIC)


def test_every_unit_of_the_half_is_drawn():
    print("putting the drawn unit into each of three units")
    text = drawn_half(HALF, 3)
    assert text.count("sitap_group_drawn") == 3
    with pytest.raises(DrawnUnitError, match="3 instances"):
        drawn_half(HALF, 31)


def test_deck_takes_the_drawn_half(tmp_path):
    print("replacing the half's include of a twocell deck")
    deck = drawn_deck(DECK, tmp_path / "half.spice", tmp_path / "unit.spice")
    lines = deck.splitlines()
    assert f'.include "{(tmp_path / "unit.spice").as_posix()}"' in lines
    assert f'.include "{(tmp_path / "half.spice").as_posix()}"' in lines
    assert not any("netlist/sitap_half.spice" in line for line in lines)
    assert '.include "build/netlist/sitap_group.spice"' in lines


@pytest.mark.parametrize("count", [0, 2])
def test_deck_without_one_half_include_fails(tmp_path, count):
    print("replacing the half's include in a deck that has", count)
    deck = DECK.replace('.include "build/netlist/sitap_half.spice"\n', "")
    deck += '.include "build/netlist/sitap_half.spice"\n' * count
    with pytest.raises(DrawnUnitError, match=f"{count} times"):
        drawn_deck(deck, tmp_path / "half.spice", tmp_path / "unit.spice")


def test_gate_couplings_in_both_orders():
    print("reading the gate couplings of capacitors written in either order")
    couplings = gate_couplings(wiring_capacitance(EXTRACTED))
    assert couplings["gn"] == pytest.approx({"vss": 2400.0, "drain": 1.1})
    assert list(couplings["gn"]) == ["vss", "drain"]
    assert couplings["gp"] == pytest.approx({"vmem": 1500.0, "vcp": 40.0})


def test_gate_without_capacitance_fails():
    print("reading the gate couplings of a netlist with nothing on gp")
    with pytest.raises(DrawnUnitError, match="no capacitance on gp"):
        gate_couplings(wiring_capacitance("Cw0 gn vss 1e-15\n"))


@pytest.mark.parametrize("drawn, fails", [(1.0001, True), (-1.0001, True), (0.9999, False), (-0.9999, False)])
def test_limit_of_the_drawn_error(drawn, fails):
    print(f"judging a drawn error of {drawn} % against 1 %")
    failures, worst = judge({"tt": {"schematic": -0.1, "drawn": drawn}}, 1.0)
    assert worst == "tt"
    assert bool(failures) == fails


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    print("picking the worst corner with the corners in the order", order)
    values = {"tt": {"schematic": -0.1, "drawn": -0.4}, "ff_cold": {"schematic": -0.9, "drawn": 0.6}}
    failures, worst = judge({name: values[name] for name in order}, 1.0)
    assert worst == "ff_cold"
    assert failures == []


@pytest.mark.parametrize("errors", [{"schematic": -0.1}, {"schematic": -0.1, "drawn": math.nan},
                                    {"schematic": None, "drawn": 0.2}, {"schematic": True, "drawn": 0.2}])
def test_missing_or_garbled_error_fails(errors):
    print("judging a corner whose figures are", errors)
    with pytest.raises(DrawnUnitError, match="no usable"):
        judge({"tt": errors}, 1.0)


def test_no_corner_fails():
    print("judging a run with no corner")
    with pytest.raises(DrawnUnitError, match="no corner"):
        judge({}, 1.0)


def test_limit_is_read_from_the_specification(tmp_path):
    print("reading the transmission error limit from a limits file")
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert row_limit(path) == 1.0


@pytest.mark.parametrize("text", ["", LIMITS.replace("max = 1.0", "max = true"), LIMITS.replace("1.0", "-1.0"),
                                  LIMITS + LIMITS, "[[spec]\nname = 1"],
                         ids=["no row", "bool", "negative", "twice", "garbled"])
def test_unusable_limit_fails(tmp_path, text):
    print("reading a limits file with", text[:30].replace("\n", " "))
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DrawnUnitError):
        row_limit(path)


def test_missing_files_fail(tmp_path, capsys):
    print("running the drawn unit on an empty build folder")
    assert main(["spec/tap.toml", "tests/cases/sizing_example.json", str(tmp_path)]) == 1
    assert "no bench" in capsys.readouterr().err


def test_wrong_argument_count_fails():
    print("running the drawn unit with two arguments")
    assert main(["spec/tap.toml", "build"]) == 2


CONTROL = """.control
tran 0.05n 400n 0 2n
meas tran outp_a avg i(vsensep) from=380n to=400n
meas tran outn_a avg i(vsensen) from=380n to=400n
meas tran inp_low min v(inp) from=13n
meas tran inn_low min v(inn) from=13n
.endc
"""


def test_lean_deck_saves_only_what_it_measures():
    print("adding a save line before the transient of a twocell control block")
    lines = lean_deck(DECK.replace(".end\n", CONTROL + ".end\n")).splitlines()
    index = lines.index("save i(vsensep) i(vsensen) v(inp) v(inn)")
    assert lines[index + 1].startswith("tran ")


@pytest.mark.parametrize("control, message", [("", "0 tran lines"), (CONTROL.replace("i(vsensen)", "i(vnokit)"),
                                                                      "does not measure i\\(vsensen\\)")],
                         ids=["no transient", "other measurement"])
def test_deck_that_lean_deck_cannot_read_fails(control, message):
    print("adding a save line to a deck with", message)
    with pytest.raises(DrawnUnitError, match=message):
        lean_deck(DECK.replace(".end\n", control + ".end\n"))
