"""Area estimate of every cell."""

import json
from pathlib import Path

import pytest

from dibtap.sizing.area import PARTS, cell_areas_um2, flat_outline_um2, part_outlines_um2, read_cells, scaled
from dibtap.sizing.tables import DesignError

CASES = Path(__file__).parent / "cases"
SMALL_TAP = CASES / "area" / "small_tap.spice"
EXAMPLE = CASES / "sizing_example.json"

# Outlines of the small tap by part, from the three outlines that its header gives
HAND_OUTLINES_UM2 = {
    "sitap_half": 2 * 2 * 4.0,
    "sitap_dump": 9.0,
    "sitap_bias": 9.0 + 4.0,
    "sitap_cross": 2.25,
    "sitap_clk": 4.0,
    "sitap_gdrv": 2.25,
    "sitap_logic": 9.0,
    "sitap_keep": 4.0,
    "sitap": 2.25,
}


def small_library(change=lambda text: text):
    return read_cells(change(SMALL_TAP.read_text()))


def test_small_tap_matches_the_hand_sum():
    parts = part_outlines_um2(small_library())
    print("outline by part:", parts)
    assert parts == pytest.approx(HAND_OUTLINES_UM2)
    assert sum(parts.values()) == pytest.approx(61.75)


def test_example_crossing_and_keeper_match_the_hand_sum():
    areas = cell_areas_um2(json.loads(EXAMPLE.read_text()), 5.0)
    # Four crossing switches of 6.72/0.5, and the keeper's two NOR stages of 0.84 and 0.42, two switches of 1.75/0.5,
    # its reference's P diode of 0.42/9, four N units of 0.43/4.5 and a P capacitor of 14/14
    cross = 5.0 * 4 * (0.5 + 0.95) * (6.72 + 0.7)
    keeper = 5.0 * (2 * (0.5 + 0.95) * ((0.84 + 0.7) + (0.42 + 0.7) + (1.75 + 0.7)) + (9.0 + 0.95) * (0.42 + 0.7)
                    + 4 * (4.5 + 0.95) * (0.43 + 0.7) + (14.0 + 0.95) * (14.0 + 0.7))
    print(f"crossing {areas['sitap_cross']:.3f} um2 against {cross:.3f}, keeper {areas['sitap_keep']:.3f} against {keeper:.3f}")
    assert areas["sitap_cross"] == pytest.approx(cross) and areas["sitap_keep"] == pytest.approx(keeper)
    assert set(PARTS) <= set(areas)


def test_every_cell_of_the_example_counts():
    sizing = json.loads(EXAMPLE.read_text())
    areas = cell_areas_um2(sizing, 1.0)
    print("outline by part of the example:", {name: round(value, 1) for name, value in areas.items()})
    assert all(areas[part] > 0 for part in PARTS)
    assert areas["sitap_bias"] > areas["sitap_half"] > areas["sitap_dump"]


def test_a_longer_memory_grows_only_the_memory_units():
    sizing = json.loads(EXAMPLE.read_text())
    longer = scaled(sizing, 1.5)
    devices, changed = sizing["devices"], longer["devices"]
    print("scaling the memory units and their stacks by 1.5")
    for role in ("memory_n", "memory_p", "bias_n_bottom", "bias_p_bottom"):
        assert changed[role]["l_um"] == pytest.approx(1.5 * devices[role]["l_um"])
        assert changed[role]["w_um"] == pytest.approx(1.5 * devices[role]["w_um"])
    for role in ("cascode_n", "switch_gate", "bias_decoupling", "bias_mirror_p"):
        assert changed[role] == devices[role]
    base, grown = cell_areas_um2(sizing, 1.0), cell_areas_um2(sizing, 1.0, 1.5)
    assert grown["sitap_half"] > base["sitap_half"] and grown["sitap_logic"] == pytest.approx(base["sitap_logic"])


def test_keeper_inside_the_tap_counts_once():
    text = SMALL_TAP.read_text().replace("XSAMP samp clk", "xkeep inp dump vss sitap_keep\nXSAMP samp clk")
    parts = part_outlines_um2(read_cells(text))
    print("keeper placed by the tap:", parts["sitap_keep"])
    assert parts["sitap_keep"] == pytest.approx(4.0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt sitap_bias ibias vdd vss", ".subckt sitap_bias_old ibias vdd vss"),
     "no subcircuit sitap_bias, which sitap_core places"),
    (lambda text: text.replace("xlogic clk vdd vss sitap_logic\n", ""), "the tap places no sitap_logic"),
    (lambda text: text.replace("w=2.3 l=2.05\nXREPLICA0", "w=wide l=2.05\nXREPLICA0"), "unreadable parameter w=wide"),
    (lambda text: text.replace("w=0.8 l=0.55\n.ends sitap_cross", "w=0.8\n.ends sitap_cross"), "XCROSS has no positive w and l"),
    (lambda text: text.replace("w=1.3 l=1.05\n.ends sitap_clk", "w=-1.3 l=1.05\n.ends sitap_clk"), "XINV has no positive w and l"),
    (lambda text: text.replace("XREP dump", "C1 dump vss 1p\nXREP dump"), "an element the estimate cannot size"),
    (lambda text: text.replace("XKEEP inp dump dump vss sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=1.05", "XKEEP inp dump w=1"),
     "neither a device nor a subcircuit instance"),
])
def test_missing_or_garbled_cell_fails(change, message):
    print(f"estimating a small tap that must fail with '{message}'")
    with pytest.raises(DesignError, match=message):
        part_outlines_um2(small_library(change))


def test_a_cell_that_places_itself_fails():
    library = read_cells(".subckt a x\nxb x b\n.ends a\n.subckt b x\nxa x a\n.ends b\n")
    print("estimating a cell that places itself through another")
    with pytest.raises(DesignError, match="places itself"):
        flat_outline_um2(library, "a")


def test_sizing_without_the_logic_table_fails():
    sizing = json.loads(EXAMPLE.read_text())
    del sizing["logic"]
    print("estimating from a sizing without the logic's sizes")
    with pytest.raises(DesignError, match="sitap_logic does not render from the sizing: KeyError"):
        cell_areas_um2(sizing, 5.0)
