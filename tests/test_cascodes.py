"""Cascode saturation check."""

import json
import shutil
from pathlib import Path

import pytest

from dibtap import cascodes
from dibtap.cascodes import CASCODES, STATES, CheckError, expected_figures, margins, verdict, worst
from dibtap.sizing_file import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
BUILD = ROOT / "build"
SIZING = BUILD / "sizing" / "tap.json"
REPORT = BUILD / "cascodes" / "report.json"


def figures_with(vds, vdsat):
    return {f"{state}_{device}_{suffix}": [value] for state in STATES for device in ("memory_n", "cascode_n", "cascode_p", "memory_p")
            for suffix, value in (("vds", vds), ("vdsat", vdsat))}


def test_margin_is_vds_less_vdsat():
    print("reading margins from figures of Vds 0.5 V and Vdsat 0.2 V")
    found = margins(figures_with(0.5, 0.2))
    assert len(found) == len(STATES) * 4
    assert all(value == pytest.approx(0.3) for value in found.values())


def test_margin_takes_the_last_printed_value():
    figures = figures_with(0.5, 0.2)
    figures["hold_plus_cascode_n_vds"] = [0.9, 0.25]
    print("reading a figure printed twice")
    assert margins(figures)["hold_plus", "cascode_n"] == pytest.approx(0.05)


@pytest.mark.parametrize("key", ["sample_zero_cascode_p_vdsat", "hold_minus_memory_n_vds"])
def test_missing_figure_fails(key):
    figures = figures_with(0.5, 0.2)
    del figures[key]
    print("reading margins without", key)
    with pytest.raises(CheckError, match=f"no figure {key}"):
        margins(figures)


def test_empty_figure_fails():
    figures = figures_with(0.5, 0.2)
    figures["hold_plus_cascode_p_vds"] = []
    print("reading margins with an empty figure")
    with pytest.raises(CheckError, match="hold_plus_cascode_p_vds"):
        margins(figures)


@pytest.mark.parametrize("order", [("hold_plus", "sample_minus"), ("sample_minus", "hold_plus")])
def test_worst_picks_the_least_in_both_orders(order):
    found = {(order[0], "cascode_n"): 0.08, (order[1], "cascode_n"): 0.03, ("hold_plus", "memory_n"): -0.5}
    print("picking the least cascode margin of 80 and 30 mV, entered in the order", order)
    assert worst(found, CASCODES) == (0.03, order[1], "cascode_n")


def test_worst_of_nothing_fails():
    print("picking the least margin of a device that has none")
    with pytest.raises(CheckError, match="no margin"):
        worst({("hold_plus", "memory_n"): 0.1}, CASCODES)


@pytest.mark.parametrize("margin, fails", [(0.001, False), (0.0, True), (-0.001, True)])
def test_verdict_at_a_specification_corner(margin, fails):
    print(f"judging a specification corner whose worst margin is {margin * 1e3:.0f} mV")
    failures, misses = verdict({"tt": (False, [(0.2, "sample_zero", "memory_n"), (margin, "hold_plus", "cascode_n")])})
    assert bool(failures) == fails and not misses
    if fails:
        assert failures[0].startswith("tt: cascode_n out of saturation in hold_plus")


def test_verdict_lists_a_crossing_as_a_miss():
    print("judging a crossing out of saturation by 1 mV and a specification corner in by 1 mV")
    failures, misses = verdict({
        "fs_hot": (True, [(-0.001, "sample_plus", "cascode_p")]),
        "ff_hot": (False, [(0.001, "hold_plus", "memory_n")]),
    })
    assert failures == [] and misses == ["fs_hot: cascode_p out of saturation in sample_plus by 1 mV"]


def test_expected_figures_cover_every_state_and_device():
    names = expected_figures()
    print(f"{len(names)} figures expected from each corner")
    assert len(names) == 4 + 3 + len(STATES) * 4 * 2 and len(set(names)) == len(names)


def test_missing_netlist_fails(tmp_path, capsys):
    print("running the check on a build without the group's netlist")
    assert cascodes.main([str(SPEC), str(SIZING), str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no netlist" in error[0]


def test_sizing_without_a_corner_fails(tmp_path, capsys):
    (tmp_path / "netlist").mkdir()
    shutil.copy(BUILD / "netlist" / "sitap_group.spice", tmp_path / "netlist")
    sizing = json.loads(SIZING.read_text())
    del sizing["corners"]["fs_hot"]
    path = tmp_path / "tap.json"
    path.write_text(json.dumps(sizing))
    print("running the check on a sizing without fs_hot")
    assert cascodes.main([str(SPEC), str(path), str(tmp_path)]) == 1
    assert "no bias for fs_hot" in capsys.readouterr().err


# The run of make tap


@pytest.fixture(scope="module")
def report():
    if not REPORT.is_file():
        pytest.fail(f"no report {REPORT}: run make tap first")
    return json.loads(REPORT.read_text())


def test_every_specification_corner_is_saturated(report):
    for name, result in report["corners"].items():
        print(f"{name}: worst cascode {result['worst_cascode']['margin_v'] * 1e3:.0f} mV,"
              f" worst memory {result['worst_memory']['margin_v'] * 1e3:.0f} mV")
    assert report["failures"] == []
    assert len([name for name, result in report["corners"].items() if not result["crossing"]]) == 7


def test_simulated_margins_agree_with_the_sizing_at_tt(report):
    """Second calculation: the sizing's margins come from the device tables, the check's from the rendered cell."""
    predicted = load_sizing(SIZING)["corners"]["tt"]
    simulated = report["corners"]["tt"]
    for key in ("vmem_v", "vcn_v", "vcp_v"):
        print(f"{key}: simulated {simulated['figures'][key]:.4f} V, predicted {predicted[key]:.4f} V")
        assert simulated["figures"][key] == pytest.approx(predicted[key], abs=0.015)
    for place, value in simulated["margins"].items():
        expected = predicted["saturation_margins_v"][place]
        print(f"{place}: simulated {value * 1e3:.0f} mV, predicted {expected * 1e3:.0f} mV")
        assert value == pytest.approx(expected, abs=0.025)
