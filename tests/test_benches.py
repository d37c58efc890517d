"""Benches of the analog core."""

import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dibtap import benches
from dibtap.benches import (BENCHES, CORE_NETLISTS, FIGURES, RUNNING_READ_PERIODS, RUNNING_SETTLE_PERIODS, BenchError,
                            check_hold, check_keeper, check_quiescent, local_deck, main, render_bench, run_bench, supply_values,
                            write_benches)
from dibtap.bias import BiasError, startup_estimate_us
from dibtap.corners import Corner
from dibtap.render import environment
from dibtap.sim import SimulationError
from dibtap.sizing_file import load_sizing
from dibtap.spec import load_spec, models_file, spec_corners

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tap.toml"
EXAMPLE = Path(__file__).parent / "cases" / "sizing_example.json"
BUILD = ROOT / "build"
J_AB_UA = 10.0
SUPPLY_V = 3.3
HOLD = {"held_change_pct": 0.2, "inp_low": 1.0, "inp_high": 1.2, "inn_low": 0.9, "inn_high": 1.1}
TINY = """tiny: divider from the supply
vs top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.control
set num_threads=1
op
LAST
.endc
.end
"""


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(EXAMPLE)


@pytest.fixture(scope="module")
def decks(spec, sizing):
    return {name: render_bench(name, spec, sizing, EXAMPLE.relative_to(ROOT).as_posix()) for name in BENCHES}


def control_block(deck):
    match = re.search(r"^\.control\n(.*?)^\.endc", deck, re.S | re.M)
    assert match, "no .control block"
    return match.group(1).splitlines()


def project_instances(deck):
    """Subcircuit instances of the project's cells, as (line, cell)."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = [word for word in words if "=" not in word][-1]
        if cell.startswith("sitap"):
            found.append((line, cell))
    return found


# Quiescent check


@pytest.mark.parametrize(
    "half_a, half_b, failing",
    [
        (10.99, 10.99, []),
        (9.01, 9.01, []),
        (11.01, 11.01, ["a", "b"]),
        (8.99, 8.99, ["a", "b"]),
        (10.0, 11.5, ["b"]),
        (11.5, 10.0, ["a"]),
        (10.0, 8.5, ["b"]),
        (8.5, 10.0, ["a"]),
        (math.nan, 10.0, ["a"]),
    ],
)
def test_check_quiescent(half_a, half_b, failing):
    print(f"halves of {half_a} and {half_b} uA against J_AB {J_AB_UA} uA, expecting {failing or 'no'} failure")
    failures = check_quiescent({"half_a_ua": half_a, "half_b_ua": half_b}, J_AB_UA, "tt")
    assert len(failures) == len(failing), failures
    for half, failure in zip(failing, failures):
        assert f"half {half} " in failure and "tt" in failure


@pytest.mark.parametrize(
    "keeper_v, keeper_ua, failing",
    [
        (1.05, 1.2, []),
        (1.149, 1.2, []),
        (0.951, 1.2, []),
        (1.151, 1.2, ["holds the bus"]),
        (0.949, 1.2, ["holds the bus"]),
        (1.05, 3.0, []),
        (1.05, 3.01, ["draws"]),
        (1.05, 0.0, ["draws"]),
        (1.2, 3.5, ["holds the bus", "draws"]),
        (math.nan, 1.2, ["holds the bus"]),
        (1.05, math.nan, ["draws"]),
    ],
)
def test_check_keeper(keeper_v, keeper_ua, failing):
    print(f"keeper at {keeper_v} V and {keeper_ua} uA beside a sampling input at 1.05 V, expecting {failing or 'no'} failure")
    failures = check_keeper({"input_v": 1.05, "keeper_v": keeper_v, "keeper_ua": keeper_ua}, "ss_hot")
    assert len(failures) == len(failing), failures
    for text, failure in zip(failing, failures):
        assert text in failure and "ss_hot" in failure


# Hold check


@pytest.mark.parametrize(
    "changes, failing",
    [
        ({"held_change_pct": 0.99}, None),
        ({"held_change_pct": -0.99}, None),
        ({"held_change_pct": 1.01}, "held output"),
        ({"held_change_pct": -1.01}, "held output"),
        ({"held_change_pct": math.nan}, "held output"),
        ({"inp_low": -0.001}, "inp"),
        ({"inp_high": SUPPLY_V + 0.001}, "inp"),
        ({"inn_low": -0.001}, "inn"),
        ({"inn_high": SUPPLY_V + 0.001}, "inn"),
    ],
)
def test_check_hold(changes, failing):
    print(f"hold figures with {changes}, expecting {failing or 'no'} failure")
    failures = check_hold(dict(HOLD, **changes), SUPPLY_V, "ss_cold")
    if failing is None:
        assert failures == []
    else:
        assert len(failures) == 1 and failing in failures[0] and "ss_cold" in failures[0], failures


# Rendered decks


@pytest.mark.parametrize("name", BENCHES)
def test_deck_has_title_and_supply(decks, name):
    lines = decks[name].splitlines()
    print(f"{name}: title '{lines[0]}'")
    assert lines[0].strip() and not lines[0].startswith(".") and name in lines[0]
    supplies = [line for line in lines if re.match(r"^v\S* vdd 0 ", line, re.I)]
    assert supplies == ["vvdd vdd 0 {vdd}"]


@pytest.mark.parametrize("name", BENCHES)
def test_deck_includes_every_core_netlist(decks, name):
    included = [line.split('"')[1] for line in decks[name].splitlines() if line.startswith(".include")]
    cells = {cell for _, cell in project_instances(decks[name])}
    print(f"{name}: {len(included)} includes, instances of {', '.join(sorted(cells))}")
    assert included == [f"build/netlist/{cell}.spice" for cell in CORE_NETLISTS]
    assert cells <= set(CORE_NETLISTS)


@pytest.mark.parametrize("name", BENCHES)
def test_deck_has_no_multiplier_on_project_cells(decks, name):
    instances = project_instances(decks[name])
    print(f"{name}: {len(instances)} instances of project cells")
    assert instances
    for line, _ in instances:
        assert not re.search(r"\bm\s*=", line, re.I), line


@pytest.mark.parametrize("name", BENCHES)
def test_deck_prints_every_figure_with_one_thread(decks, name):
    control = control_block(decks[name])
    printed = {word for line in control if line.split()[:1] == ["print"] for word in line.split()[1:]}
    print(f"{name}: prints {', '.join(sorted(printed))}")
    assert set(FIGURES[name]) <= printed
    assert "set num_threads=1" in [line.strip() for line in control]


def test_write_benches_writes_every_deck(tmp_path):
    print(f"writing every bench from {EXAMPLE.name} into {tmp_path}")
    written = write_benches(SPEC, EXAMPLE, tmp_path)
    assert sorted(path.name for path in written) == sorted(f"{name}.sp" for name in BENCHES)
    assert all(path.read_text().startswith("* ") for path in written)


# Local deck


def test_local_deck_adds_models_supply_and_paths(decks, monkeypatch, tmp_path):
    header = ["* models of nokit", ".temp 27"]
    monkeypatch.setattr(benches, "model_header", lambda corner, models, seed=None: header)
    corner = Corner("fake", "tt", 27.0, 3.0)
    deck = local_deck(decks["supply"], corner, tmp_path / "nokit.lib.spice", root=tmp_path)
    lines = deck.splitlines()
    print(f"supply deck at 3 V with {len(header)} model lines and root {tmp_path}")
    assert lines[0] == decks["supply"].splitlines()[0]
    assert lines[1:3] == header
    assert "{vdd}" not in deck and "vvdd vdd 0 3" in lines
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert includes == [(tmp_path / "build" / "netlist" / f"{cell}.spice").as_posix() for cell in CORE_NETLISTS]


# Runs of a tiny deck


@pytest.fixture
def tiny_bench(monkeypatch):
    monkeypatch.setattr(benches, "model_header", lambda corner, models, seed=None: [])
    monkeypatch.setitem(FIGURES, "tiny", ("level",))
    return Corner("fake", "tt", 27.0, 2.0)


def test_run_bench_reads_a_figure(tiny_bench, tmp_path):
    deck = TINY.replace("LAST", "let level = v(mid)\nprint level")
    values, cpu = run_bench("tiny", deck, tiny_bench, tmp_path / "nokit.lib.spice", tmp_path)
    print(f"tiny divider from 2 V: level {values['level']:g} V in {cpu:.2f} s CPU")
    assert values == {"level": pytest.approx(1.0, rel=1e-6)}
    assert cpu >= 0


@pytest.mark.parametrize(
    "last",
    ['echo "level = nan"', "let level = log(v(mid) - v(mid))\nprint level", "let other = v(mid)\nprint other"],
    ids=["nan", "minus infinity", "no figure"],
)
def test_run_bench_refuses_a_bad_figure(tiny_bench, tmp_path, last):
    print(f"tiny divider ending with {last.splitlines()[-1]!r}")
    with pytest.raises((BenchError, SimulationError)):
        run_bench("tiny", TINY.replace("LAST", last), tiny_bench, tmp_path / "nokit.lib.spice", tmp_path)


@pytest.mark.parametrize("first, second, worse", [(3.0, 7.0, 7.0), (7.0, 3.0, 7.0), (4.0, 4.0, 4.0)])
def test_worse_of_two_figures(tiny_bench, tmp_path, first, second, worse):
    picked = environment().from_string('{% import "benches/tap.j2" as bench %}{{ bench.worse("level", "first", "second") }}')
    last = f"let first = {first}\nlet second = {second}\n{picked.render()}\nprint level"
    print(f"tiny divider picking the worse of {first:g} and {second:g}")
    values, _ = run_bench("tiny", TINY.replace("LAST", last), tiny_bench, tmp_path / "nokit.lib.spice", tmp_path)
    assert values == {"level": worse}


def test_worse_of_a_missing_figure_fails(tiny_bench, tmp_path):
    picked = environment().from_string('{% import "benches/tap.j2" as bench %}{{ bench.worse("level", "first", "second") }}')
    last = f"let first = 3\n{picked.render()}\nprint level"
    print("tiny divider picking the worse of a figure and one never measured")
    with pytest.raises((BenchError, SimulationError)):
        run_bench("tiny", TINY.replace("LAST", last), tiny_bench, tmp_path / "nokit.lib.spice", tmp_path)


# Supply timing


def test_supply_reads_the_running_clock_over_whole_periods(spec, sizing):
    values = supply_values(spec, sizing, EXAMPLE.relative_to(ROOT).as_posix())
    period = 1e3 / spec["signal"]["clock_mhz"]
    start, end = values["running_ns"]
    points = [(float(time), level != "0") for time, level in re.findall(r"([0-9.]+)n (\{vdd\}|0)", values["clock"])]
    rises = [time for (time, high), (_, next_high) in zip(points, points[1:]) if not high and next_high]
    print(f"running window {start} to {end} ns, clk rising at {len(rises)} edges")

    # Check that clk is stopped while en is low until the stopped window is read
    assert values["disable_ns"] < values["powerdown_ns"][0] and values["stop_ns"] == end
    assert not [rise for rise in rises if values["disable_ns"] < rise < values["powerdown_ns"][1]]

    # Check the settling time and the whole periods of the running window
    restart = min(rise for rise in rises if rise >= values["powerdown_ns"][1])
    assert (start - restart) / period == pytest.approx(RUNNING_SETTLE_PERIODS + 0.25, abs=1e-4)
    assert (end - start) / period == pytest.approx(RUNNING_READ_PERIODS, abs=1e-4)
    assert len([rise for rise in rises if start < rise < end]) == RUNNING_READ_PERIODS
    assert max(rises) < end


# Command line


@pytest.mark.parametrize("arguments", [[], ["spec/tap.toml"], ["spec/tap.toml", "sizing.json"]])
def test_main_needs_three_arguments(arguments, capsys):
    print(f"main with {arguments}")
    assert main(arguments) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [["nobench"], ["supply", "nocorner"], ["nobench", "tt"]])
def test_main_refuses_unknown_bench_or_corner(extra, tmp_path, capsys):
    print(f"main with {extra}")
    assert main([str(SPEC), str(EXAMPLE), str(tmp_path), *extra]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("benches: "), errors


# Supply bench at tt


def run_copied_bench(name, spec, monkeypatch, tmp_path):
    """Run one bench at tt on a copy of the build, which a running sign-off may rewrite."""
    files = [BUILD / "sizing" / "tap.json", *(BUILD / "netlist" / f"{cell}.spice" for cell in CORE_NETLISTS)]
    missing = [path.as_posix() for path in files if not path.is_file()]
    assert not missing, f"build incomplete, run make tap first: {', '.join(missing)}"
    for path in files:
        target = tmp_path / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    sizing_path = tmp_path / "build" / "sizing" / "tap.json"

    # Render and run against the copy
    deck = render_bench(name, spec, load_sizing(sizing_path), sizing_path.as_posix())
    original = benches.local_deck
    monkeypatch.setattr(benches, "local_deck", lambda text, corner, models, seed=None: original(text, corner, models, root=tmp_path, seed=seed))
    corner = next(corner for corner in spec_corners(spec) if corner.name == "tt")
    print(f"running {name} at {corner.describe()} in {tmp_path}")
    return run_bench(name, deck, corner, models_file(spec), tmp_path / "runs")


def test_supply_at_tt(spec, monkeypatch, tmp_path):
    values, cpu = run_copied_bench("supply", spec, monkeypatch, tmp_path)
    print(f"supply at tt: iq_ua {values['iq_ua']:.3f}, ipd_na {values['ipd_na']:.4g} (stopped {values['ipd_stopped_na']:.4g},"
          f" running {values['ipd_running_na']:.4g}) ({cpu:.1f} s CPU)")
    assert 20.0 < values["iq_ua"] < 80.0
    assert values["ipd_na"] < 100.0
    assert values["ipd_na"] == max(values["ipd_stopped_na"], values["ipd_running_na"])
    assert values["ipd_stopped_na"] != values["ipd_running_na"]


# Own rows


VALUES_HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "".join(f"{line}\n" for line in lines))
    return path


def configuration(tmp_path):
    path = tmp_path / "sitap.toml"
    path.write_text('[[spec]]\nname = "single_gain_plus"\nfigure = "single.gain_plus"\nmin = 0.995\nmax = 1.005\n'
                    'corners = ["tt"]\n\n[[spec]]\nname = "skewed"\nfigure = "twocell_skew.error_low_first_pct"\n'
                    'max = 1.0\ncorners = ["tt", "ff_hot"]\n')
    return path


@pytest.mark.parametrize("gain, fails", [(0.995, False), (1.005, False), (0.9949, True), (1.0051, True)])
def test_own_row_at_its_limits(tmp_path, gain, fails):
    print(f"judging single_gain_plus = {gain} against 0.995 to 1.005")
    path = values_file(tmp_path, [f"single_gain_plus,tt,{gain},,schematic", "skewed,tt,0.5,%,schematic",
                                  "skewed,ff_hot,0.9,%,schematic"])
    if fails:
        with pytest.raises(BenchError, match="single_gain_plus at tt"):
            benches.judge_rows(path, configuration(tmp_path), say=lambda line: None)
    else:
        assert benches.judge_rows(path, configuration(tmp_path), say=lambda line: None) == 2


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_every_corner_of_a_row_is_judged_in_both_orders(tmp_path, order):
    values = {"tt": 0.5, "ff_hot": 1.2}
    lines = ["single_gain_plus,tt,1.0,,schematic"] + [f"skewed,{corner},{values[corner]},%,schematic" for corner in order]
    print("judging a skewed row that misses at ff_hot, its corners listed in the order", order)
    with pytest.raises(BenchError, match="skewed at ff_hot"):
        benches.judge_rows(values_file(tmp_path, lines), configuration(tmp_path), say=lambda line: None)


def test_corner_missing_from_the_values_fails(tmp_path):
    print("judging a skewed row that signoff measured only at tt")
    path = values_file(tmp_path, ["single_gain_plus,tt,1.0,,schematic", "skewed,tt,0.5,%,schematic"])
    with pytest.raises(BenchError, match="skewed at ff_hot: None"):
        benches.judge_rows(path, configuration(tmp_path), say=lambda line: None)


def pending_file(tmp_path, names):
    path = tmp_path / "pending"
    lines = ["dibtap:miss:*                        a listed miss, named with its reason"]
    path.write_text("\n".join(lines + [f"dibtap:miss:{name:<24} a row of the test that misses" for name in names]) + "\n")
    return path


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_listed_miss_is_printed_not_failed(tmp_path, order):
    values = {"tt": 0.5, "ff_hot": 1.2}
    lines = ["single_gain_plus,tt,1.0,,schematic"] + [f"skewed,{corner},{values[corner]},%,schematic" for corner in order]
    printed = []
    misses = benches.listed_misses(pending_file(tmp_path, ["skewed"]))
    print("judging a skewed row listed as a miss, which misses at ff_hot, corners in the order", order)
    assert misses == {"skewed"}
    assert benches.judge_rows(values_file(tmp_path, lines), configuration(tmp_path), printed.append, misses) == 2
    assert any("listed miss: skewed at ff_hot" in line for line in printed)


def test_listed_miss_that_is_met_fails(tmp_path):
    lines = ["single_gain_plus,tt,1.0,,schematic", "skewed,tt,0.5,%,schematic", "skewed,ff_hot,0.9,%,schematic"]
    print("judging a skewed row listed as a miss that meets its limit at both corners")
    with pytest.raises(BenchError, match="remove its row dibtap:miss:skewed"):
        benches.judge_rows(values_file(tmp_path, lines), configuration(tmp_path), lambda line: None, {"skewed"})


def test_listed_miss_does_not_cover_another_row(tmp_path):
    lines = ["single_gain_plus,tt,0.9,,schematic", "skewed,tt,0.5,%,schematic", "skewed,ff_hot,1.2,%,schematic"]
    print("judging a missed gain while only the skewed row is listed as a miss")
    with pytest.raises(BenchError, match="single_gain_plus at tt"):
        benches.judge_rows(values_file(tmp_path, lines), configuration(tmp_path), lambda line: None, {"skewed"})


def test_missing_pending_list_fails(tmp_path):
    print("reading the misses of a pending list that is not there")
    with pytest.raises(BenchError, match="pending"):
        benches.listed_misses(tmp_path / "pending")


@pytest.mark.parametrize("line", ["single_gain_plus,tt,abc,,schematic", "single_gain_plus"])
def test_garbled_values_fail(tmp_path, line):
    print("judging a values file with the line", repr(line))
    with pytest.raises(BenchError, match="unreadable line"):
        benches.judge_rows(values_file(tmp_path, [line]), configuration(tmp_path), say=lambda line: None)


def test_missing_values_fail(tmp_path):
    print("judging without a values file")
    with pytest.raises(BenchError, match="run signoff run"):
        benches.judge_rows(tmp_path / "values.csv", configuration(tmp_path))


def test_judge_command_reads_the_values(tmp_path, monkeypatch, capsys):
    path = values_file(tmp_path, ["single_gain_plus,tt,1.0,,schematic", "skewed,tt,0.5,%,schematic",
                                  "skewed,ff_hot,0.9,%,schematic"])
    monkeypatch.setattr(benches, "CONFIGURATION", configuration(tmp_path))
    monkeypatch.setattr(benches, "PENDING", pending_file(tmp_path, []))
    path.write_text(path.read_text() + "enable_time,tt,1.5,us,schematic\n")
    print("running python -m dibtap.benches --judge on stand-in values")
    assert main(["--judge", str(path), str(SPEC), str(EXAMPLE), str(bias_report(tmp_path))]) == 0
    assert "the 2 own rows of the configuration are met" in capsys.readouterr().out
    assert main(["--judge", str(path)]) == 2


# Settle checks at tt


@pytest.mark.parametrize("normal, long, fails", [(25.0, 27.5, False), (25.0, 27.6, True), (27.6, 25.0, True),
                                                 (27.5, 25.0, False)])
def test_doubled_phase1_agreement(normal, long, fails):
    print(f"settle reads {normal} ns, and {long} ns with phase 1 doubled")
    failures = benches.check_settle(normal, long, predicted_ns=25.0)
    assert ("settle_doubled_phase1" in failures) == fails
    assert "settle_prediction" not in failures


@pytest.mark.parametrize("normal, fails", [(37.4, False), (37.6, True), (16.7, False), (16.6, True), (50.0, True)])
def test_settle_against_the_relations(normal, fails):
    print(f"settle reads {normal} ns against 25 ns from the relations")
    failures = benches.check_settle(normal, normal, predicted_ns=25.0)
    assert ("settle_prediction" in failures) == fails



# Enable time against the start-up estimate


def bias_report(tmp_path, pgate_v=2.01, drive_v=1.24):
    path = tmp_path / "bias_report.json"
    result = {"vmem_v": 2.2687, "drive_v": drive_v, "pgate_v": pgate_v,
              "currents": {"n_mirror_p": {"ua": 1.2915}, "n_follower": {"ua": 0.3250}}}
    path.write_text(json.dumps({"corners": {"tt": result}}))
    return path


def test_start_up_estimate_by_hand(tmp_path):
    sizing = load_sizing(EXAMPLE)
    result = json.loads(bias_report(tmp_path).read_text())["corners"]["tt"]
    total, mirror, slew = startup_estimate_us(sizing["devices"], result, 3.3)
    # 22 P mirror gates of 1 x 12 um at 2/3 of 2.977 fF/um2 fall 1.29 V on 1.2915 uA, then one 8 x 4 um
    # Miller unit slews 2.2687 - 0.1 - 1.24 V on 0.325 uA
    mirror_hand = 22 * 12 * 2.977 * 2 / 3 * 1e-15 * 1.29 / 1.2915e-6 * 1e6
    slew_hand = 32 * 2.977e-15 * 0.9287 / 0.325e-6 * 1e6
    print(f"start-up estimate {mirror:.3f} + {slew:.3f} us against {mirror_hand:.3f} + {slew_hand:.3f} us from the formula")
    assert mirror == pytest.approx(mirror_hand, rel=1e-3) and slew == pytest.approx(slew_hand, rel=1e-3)
    assert total == pytest.approx(mirror + slew)


def test_start_up_estimate_without_a_swing_fails(tmp_path):
    sizing = load_sizing(EXAMPLE)
    result = json.loads(bias_report(tmp_path, drive_v=2.3).read_text())["corners"]["tt"]
    print("estimating the start-up with drive above vmem")
    with pytest.raises(BiasError, match="no start-up estimate"):
        startup_estimate_us(sizing["devices"], result, 3.3)


@pytest.mark.parametrize("measured, fails", [(1.49, False), (1.51, True), (0.67, False), (0.66, True)])
def test_enable_against_its_estimate(measured, fails):
    print(f"enable reads {measured} us against an estimate of 1 us")
    assert (benches.check_enable_estimate(measured, 1.0) is not None) == fails


@pytest.mark.parametrize("measured, misses, message", [
    (1.2, set(), None), (9.0, set(), "start-up estimate"), (9.0, {"enable_estimate"}, None),
    (1.2, {"enable_estimate"}, "remove its row")])
def test_compare_enable(tmp_path, measured, misses, message):
    values = values_file(tmp_path, [f"enable_time,tt,{measured},us,schematic"])
    print(f"comparing an enable time of {measured} us, misses {sorted(misses)}")
    if message:
        with pytest.raises(BenchError, match=message):
            benches.compare_enable(values, SPEC, EXAMPLE, bias_report(tmp_path), misses, say=lambda line: None)
    else:
        benches.compare_enable(values, SPEC, EXAMPLE, bias_report(tmp_path), misses, say=lambda line: None)


@pytest.mark.parametrize("lines, report, message", [
    (["enable_time,ss_cold,2.0,us,schematic"], True, "no enable_time at tt"),
    (["enable_time,tt,1.5,us,schematic"], False, "no bias result at tt")])
def test_compare_enable_with_missing_input_fails(tmp_path, lines, report, message):
    values = values_file(tmp_path, lines)
    path = bias_report(tmp_path) if report else tmp_path / "missing.json"
    print("comparing the enable time with", lines, "and", path.name)
    with pytest.raises(BenchError, match=message):
        benches.compare_enable(values, SPEC, EXAMPLE, path, say=lambda line: None)


@pytest.mark.parametrize("settled, expected", [(0.0, 0.456), (0.2, 0.716), (0.54, 0.977)])
def test_first_read_after_the_references_settle(settled, expected):
    # en rises at 330.5 ns, sampling phases start every 260.4 ns from 5 ns, each read at the end of its phase 2
    spec = load_spec(SPEC)
    print(f"first read-out after a start-up of {settled} us")
    assert benches.first_read_after_us(spec, settled) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("found, misses, left", [
    ({"settle_prediction": ["off"]}, set(), ["off"]),
    ({"settle_prediction": ["off"]}, {"settle_prediction"}, []),
    ({}, {"settle_prediction"}, ["settle_prediction passes, so remove its row dibtap:miss:settle_prediction"]),
    ({}, {"enable_estimate"}, [])])
def test_listed_misses_of_the_settle_checks(found, misses, left):
    printed = []
    print("settle checks that found", found, "with the misses", sorted(misses))
    assert benches.apply_misses(found, ["settle_doubled_phase1", "settle_prediction"], misses, printed.append) == left
    assert bool(printed) == bool(found and misses)


# Noise against the hand kT/C value


@pytest.mark.parametrize("ratio, fails", [(0.69, True), (0.71, False), (1.39, False), (1.41, True), (2.0, True),
                                          (math.nan, True)])
def test_noise_against_the_hand_value(ratio, fails):
    hand_v2 = 6.5e-9
    noise_uv = math.sqrt(ratio * hand_v2) * 1e6 if math.isfinite(ratio) else math.nan
    print(f"noise of {noise_uv:.2f} uV a half, {ratio} times the power of the hand value")
    failure = benches.check_noise_hand(noise_uv, hand_v2)
    assert (failure is not None) == fails
    if fails:
        assert "noise at tt" in failure


@pytest.mark.parametrize("ratio, fails", [
    (0.79, True), (0.81, False), (1.24, False), (1.26, True), (math.sqrt(2), True), (math.nan, True)])
def test_static_spread_against_the_hand_value(ratio, fails):
    print(f"static spread {ratio} times the hand value")
    failure = benches.check_static(20.0 * ratio, 20.0)
    assert (failure is not None) == fails


STATIC_AMPLITUDE_NA = 30.0


@pytest.fixture(scope="module")
def static_deck(spec, sizing):
    return benches.render_static(spec, sizing, EXAMPLE.relative_to(ROOT).as_posix(), STATIC_AMPLITUDE_NA)


def test_static_deck_passes_the_generic_checks(static_deck):
    decks = {"ktc_static": static_deck}
    print("static check deck from the example sizing through the checks of every bench deck")
    test_deck_has_title_and_supply(decks, "ktc_static")
    test_deck_includes_every_core_netlist(decks, "ktc_static")
    test_deck_has_no_multiplier_on_project_cells(decks, "ktc_static")
    test_deck_prints_every_figure_with_one_thread(decks, "ktc_static")


def test_static_deck_samples_and_reads_every_period(spec, sizing, static_deck):
    values = benches.static_values(spec, sizing, EXAMPLE.as_posix(), STATIC_AMPLITUDE_NA)
    period = benches.period_ns(spec)
    printed = [line.split()[1] for line in control_block(static_deck) if line.strip().startswith("print held")]
    print(f"{len(printed)} held samples printed, windows {values['windows'][:2]} ...")
    assert printed == [f"held{index}" for index in range(benches.STATIC_SAMPLES)]
    assert len(re.findall(r"trrandom\(2 2n 0 30n 0\)", static_deck)) == 2
    assert re.search(r"^\.option seed=1$", static_deck, re.M)
    for index, (start, end) in enumerate(values["windows"]):
        # Phase 2 runs from half a period plus 4.5 ns to a period plus 3.5 ns after the sampling edge
        assert index * period + period / 2 + 4.5 < start < end < (index + 1) * period + 3.5
    assert values["stop_ns"] > values["windows"][-1][1]


def test_static_amplitude_from_the_noise_run():
    # 2 x (78 uV)^2 through two flat transfers of 1e5 V^2/A^2 up to 1 GHz. The source's density
    # 2 sigma^2 T sinc^2(f T) with T = 2 ns integrates over 0 to 1 GHz (x = f T from 0 to 2) to
    # 2 sigma^2 x 0.47497: the integral of sinc^2 from 0 to 2 is Si(4 pi) / pi, with Si(4 pi) = 1.49216
    # from a table of the sine integral
    amplitude = benches.static_amplitude_na({"noise_uv": 78.0}, Path(__file__).parent / "cases" / "noise")
    expected = math.sqrt(2 * 78e-6**2 / (2 * 2 * 1e5 * 0.47497)) * 1e9
    print(f"noise amplitude {amplitude:.2f} nA against {expected:.2f} nA from the closed form")
    assert amplitude == pytest.approx(expected, rel=0.03)


def test_static_amplitude_without_the_noise_run_fails(tmp_path):
    print("sizing the trnoise source from a folder without the noise run")
    with pytest.raises(BenchError, match="ktc_static: no waveform file"):
        benches.static_amplitude_na({"noise_uv": 78.0}, tmp_path)


def test_noise_deck_probes_every_gate_switch(decks):
    deck = decks["noise"]
    print("test currents and held nodes of the noise deck")
    for half, node in (("a", "inp"), ("b", "inn")):
        assert f"itest_in_{half} 0 {node} dc 0 ac 0" in deck
        for side in ("n", "p"):
            assert f"itest_{side}{half} {node} xcore.xhalf_{half}.g{side} dc 0 ac 0" in deck
            assert f"alter eheld_{side}{half} gain=$&weight_{side}_{half}" in deck
            assert f"wrdata transfer_{side}{half}.txt" in deck
    assert "set sqrnoise" in deck and "print all > noise_totals.txt" in deck
    assert re.search(r"^noise v\(held_a, held_b\) itest_in_a dec 20 1000 1e\+10 1$", deck, re.M)


@pytest.mark.parametrize("found, misses, left", [
    ({"noise_hand": ["off"], "ktc_static": []}, set(), ["off"]),
    ({"noise_hand": ["off"], "ktc_static": ["wide"]}, {"noise_hand", "ktc_static"}, []),
    ({"noise_hand": [], "ktc_static": ["wide"]}, {"noise_hand", "ktc_static"},
     ["noise_hand passes, so remove its row dibtap:miss:noise_hand"])])
def test_listed_misses_of_the_noise_checks(found, misses, left):
    print("noise checks that found", found, "with the misses", sorted(misses))
    assert benches.apply_misses(found, ["noise_hand", "ktc_static"], misses, lambda line: None) == left


def test_noise_checks_hold_both_figures_to_the_hand_value(spec, sizing, monkeypatch, tmp_path):
    # In closed form at 27 C: (2/3) k 300.15 K / 419.6864 fF = 6.5832e-9 V^2, 81.14 uV a half, and the held
    # differential current sqrt(2 x 6.5832e-9) x 140.1925 uS = 16.086 nA
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "noise.sp").write_text("* noise\n")
    runs = {"noise": {"snr_db": 61.3, "noise_uv": 81.14 * math.sqrt(2.4), "switch_share": 0.14,
                      "kit_switch_ratio": 0.4, "held_noise_na": 24.4, "noise_factor": 1.6, "noise_capacitance_ff": 331.0},
            "ktc_static": {"held_std_na": 16.086 * 1.1, "samples": 40}}
    monkeypatch.setattr(benches, "run_bench", lambda name, deck, corner, models, folder: (runs[name], 1.0))
    monkeypatch.setattr(benches, "static_amplitude_na", lambda noise, folder: 31.0)
    printed = []
    failures, report = benches.noise_checks(spec, sizing, EXAMPLE.as_posix(), tmp_path, printed.append)
    print("\n".join(printed))
    assert failures["noise_hand"] and "2.40 times" in failures["noise_hand"][0] and failures["ktc_static"] == []
    assert report["noise"]["tt"]["hand_uv"] == pytest.approx(81.14, rel=1e-3)
    assert report["ktc_static"]["tt"]["hand_na"] == pytest.approx(16.086, rel=1e-3)
    assert "trrandom(2 2n 0 31n 0)" in (tmp_path / "benches" / "ktc_static.sp").read_text()
    assert any("cascode SNR ratio 0.7636 against the report's 0.45" in line for line in printed)
    assert any("m_th 1.60 against 1, the loop's noise bandwidth as C_g 331 fF against 420 fF" in line for line in printed)


def stand_in_run(name, deck, corner, models, folder):
    """Figures of each checked bench as a run that meets every check would give them."""
    values = {"core_dc": {"half_a_ua": 10.0, "half_b_ua": 10.0, "input_v": 1.05, "keeper_v": 1.04, "keeper_ua": 1.2},
              "hold8": HOLD, "settle": {"t_settle_ns": 30.0},
              "settle_long": {"t_settle_ns": 30.5},
              "noise": {"snr_db": 61.3, "noise_uv": 81.14, "switch_share": 0.14, "kit_switch_ratio": 0.4,
                        "held_noise_na": 24.4, "noise_factor": 1.6, "noise_capacitance_ff": 331.0},
              "ktc_static": {"held_std_na": 16.1, "samples": 40}}
    return values[name], 1.0


@pytest.mark.parametrize("noise_uv, misses, message", [
    (81.14, set(), None), (81.14 * 1.5, set(), "noise at tt reads"), (81.14 * 1.5, {"noise_hand"}, None)])
def test_run_checks_adds_the_noise_checks(monkeypatch, tmp_path, noise_uv, misses, message):
    (tmp_path / "benches").mkdir()
    for name in [*benches.CHECKS, "noise"]:
        (tmp_path / "benches" / f"{name}.sp").write_text(f"* {name}\n")

    def run(name, deck, corner, models, folder):
        values, cpu = stand_in_run(name, deck, corner, models, folder)
        return (dict(values, noise_uv=noise_uv) if name == "noise" else values), cpu

    monkeypatch.setattr(benches, "run_bench", run)
    monkeypatch.setattr(benches, "static_amplitude_na", lambda noise, folder: 31.0)
    printed = []
    print(f"make benches with stand-in runs, noise of {noise_uv:.1f} uV a half, misses {sorted(misses)}")
    if message:
        with pytest.raises(BenchError, match=message):
            benches.run_checks(SPEC, EXAMPLE, tmp_path, printed.append, misses)
        return
    report = benches.run_checks(SPEC, EXAMPLE, tmp_path, printed.append, misses)
    written = json.loads((tmp_path / "core" / "report.json").read_text())
    assert report["noise"]["tt"]["snr_db"] == 61.3 and written["benches"]["ktc_static"]["tt"]["samples"] == 40
    assert any(line.startswith("  ktc_static  tt") for line in printed)
    assert any("listed miss: noise at tt" in line for line in printed) == bool(misses)


# Code benches


def pwl_level(wave, time_ns, supply=SUPPLY_V):
    """Level of a rendered pwl(...) or dc line at time_ns, as 0 or 1."""
    match = re.search(r"pwl\(([^)]*)\)", wave)
    if not match:
        value = wave.split()[-1]
        return float(supply if value == "{vdd}" else value) / supply
    words = match.group(1).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [supply if word == "{vdd}" else float(word) for word in words[1::2]]
    return float(np.interp(time_ns, times, levels)) / supply


def test_code_deck_holds_every_code_in_its_slot(spec, sizing):
    values = BENCHES["code"](spec, sizing, EXAMPLE.as_posix())
    bits = list(range(len(sizing["groups"])))
    print(f"{len(values['slots'])} slots from {values['slots'][0]} to {values['slots'][-1]} ns")
    assert len(values["slots"]) == 64
    for code, (start, end) in enumerate(values["slots"]):
        expected = benches.line_levels(code, bits)
        for name, level in zip(values["order"], expected):
            for time in (start, end):
                assert pwl_level(values["lines"][name], time) == float(level), (code, name, time)


def test_code_deck_samples_then_releases_in_order(spec, sizing):
    values = BENCHES["code"](spec, sizing, EXAMPLE.as_posix())
    lines = values["lines"]

    def falls(name):
        return min(time for time in np.arange(10.0, values["slots"][0][0], 0.25) if pwl_level(lines[name], time) < 0.5)

    print(f"gate opens at {falls('gate')} ns, the input switches at {falls('to_in')} ns")
    assert pwl_level(lines["gate"], 50.0) == 1.0 and pwl_level(lines["to_in"], 50.0) == 1.0
    assert pwl_level(lines["to_dump0"], 50.0) == 0.0 and pwl_level(lines["gate_b"], 50.0) == 0.0
    assert falls("gate") + benches.GATE_LEAD_NS <= falls("to_in") < values["slots"][0][0]


@pytest.mark.parametrize("code, levels", [
    (0b000000, [0, 1, 0] + [0] * 5 + [1] * 5 + [0, 1]),
    (0b011111, [0, 1, 0] + [1] * 5 + [0] * 5 + [0, 1]),
    (0b100101, [0, 1, 0] + [1, 0, 1, 0, 0] + [0, 1, 0, 1, 1] + [1, 0])])
def test_line_levels(code, levels):
    print(f"lines of code {code:06b}")
    assert benches.line_levels(code, range(5)) == [bool(level) for level in levels]


@pytest.mark.parametrize("name, sampled, first", [("code_registers", [True] + [False] * 64, 1),
                                                   ("code_resample", [True] * 64, 0)])
def test_long_code_forms_step_the_controller(spec, sizing, name, sampled, first):
    values = BENCHES[name](spec, sizing, EXAMPLE.as_posix())
    edges = benches.start_edges(benches.period_ns(spec), 0, len(sampled))
    period = benches.period_ns(spec)
    print(f"{name}: {len(values['slots'])} reads, the first {values['slots'][0]} ns")
    assert len(values["slots"]) == 64 and values["stop_ns"] > values["slots"][-1][1]
    for period_index, sample in enumerate(sampled):
        # The controller presents each period's value 2 ns after the edge before
        at = edges[period_index] - period / 2
        assert pwl_level(values["tap"]["lines"]["sel"], max(at, 0.0)) == float(sample)
    for code, (start, end) in enumerate(values["slots"]):
        assert end == pytest.approx(edges[0] + (code + first + 1) * period)
        at = edges[code + first] - period / 2
        bits = [pwl_level(values["tap"]["lines"][f"c{bit}"], max(at, 0.0)) for bit in range(6)]
        assert sum(int(bit) << index for index, bit in enumerate(bits)) == code


@pytest.mark.parametrize("registers, resample, failing", [
    (0.10, 0.10, []), (0.1499, 0.10, []), (0.1501, 0.10, ["code_registers"]), (0.10, 0.0499, ["code_resample"]),
    (0.0499, 0.1501, ["code_registers", "code_resample"])])
def test_long_code_forms_within_a_twentieth_of_an_lsb(registers, resample, failing):
    inl = {"code": 0.10, "code_registers": registers, "code_resample": resample}
    failures = benches.check_code_forms(inl)
    print(f"code 0.10 LSB against {registers} and {resample}: {failures}")
    assert [failure.split()[0] for failure in failures] == failing


# Bus step


def pwl_points(wave):
    """(time in ns, value) points of a rendered pwl(...) source with unit suffixes."""
    scale = {"n": 1e-9, "u": 1e-6, "": 1.0}
    words = re.search(r"pwl\(([^)]*)\)", wave).group(1).split()
    value = [float(word.rstrip("nu")) * scale[word[-1] if word[-1] in "nu" else ""] for word in words]
    return [(value[index] * 1e9 if words[index].endswith("n") else value[index], value[index + 1])
            for index in range(0, len(words), 2)]


def source_line(deck, name):
    lines = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name}: {lines}"
    return lines[0]


def test_bus_step_deck_steps_at_the_edge_that_starts_the_second_sampling_phase(spec, sizing, decks):
    values = BENCHES["bus_step"](spec, sizing, EXAMPLE.as_posix())
    deck = decks["bus_step"]
    period = benches.period_ns(spec)
    edge = benches.start_edges(period, 0, 2)[1]
    current = benches.half_current_ua(spec, sizing) * 1e-6
    print(f"bus_step: step at {values['input_step_ns']} ns, second rising clk edge at {edge:.4f} ns, read {values['window_ns']}")

    # Check the clock's second rising edge and the step's 1 ns edge on both lines
    delay, period_text = re.search(r"pulse\(0 \{vdd\} ([0-9.]+)n 1n 1n [0-9.]+n ([0-9.]+)n\)", values["clock"]).groups()
    assert float(delay) + float(period_text) == pytest.approx(edge, abs=1e-3)
    for name, sign in (("iinp", 1), ("iinn", -1)):
        points = pwl_points(source_line(deck, name))
        times, levels = [time for time, _ in points], [level for _, level in points]
        for time, level in ((values["ramp_ns"][1] + 1.0, -sign * current), (edge - 0.01, -sign * current),
                            (edge + 1.01, sign * current), (values["stop_ns"], sign * current)):
            assert float(np.interp(time, times, levels)) == pytest.approx(level, rel=1e-6), (name, time)
        assert float(np.interp(edge + 0.5, times, levels)) == pytest.approx(0.0, abs=current * 1e-3)

    # Check that the tap samples in both periods and that the read lies in the second period's phase 2
    assert pwl_level(values["tap"]["lines"]["sel"], edge) == 1.0
    start, end = values["window_ns"]
    assert edge + period / 2 + 4.5 < start < end < edge + period + 3.5 and end < values["stop_ns"]
    assert f"meas tran inp_high_v max v(inp) from={values['input_step_ns']}n" in deck
    assert f"meas tran inn_low_v min v(inn) from={values['input_step_ns']}n" in deck


def test_bus_step_rows_name_its_figures_at_three_corners():
    rows = [row for row in tomllib.loads(benches.CONFIGURATION.read_text())["spec"] if row["figure"].startswith("bus_step.")]
    print("bus_step rows:", ", ".join(f"{row['name']} ({row['figure']})" for row in rows))
    assert sorted(row["figure"].split(".")[1] for row in rows) == sorted(FIGURES["bus_step"])
    for row in rows:
        assert row["stretch"] and row["corners"] == ["tt", "ss_cold", "ff_hot"] and row["reason"]


def own_row_values(tmp_path, changes):
    """A values file that meets every own row of the configuration at every corner it names, with changes."""
    lines = []
    for row in tomllib.loads(benches.CONFIGURATION.read_text())["spec"]:
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        value = (low + high) / 2 if math.isfinite(low) and math.isfinite(high) else (high if math.isfinite(high) else low)
        for corner in row["corners"]:
            lines.append(f"{row['name']},{corner},{changes.get((row['name'], corner), value)},,schematic")
    return values_file(tmp_path, lines)


@pytest.mark.parametrize("name, corner, value, fails", [
    ("bus_step", "ss_cold", 0.5, False), ("bus_step", "ss_cold", 0.501, True),
    ("bus_step", "ff_hot", -0.5, False), ("bus_step", "ff_hot", -0.501, True),
    ("bus_step_inp_high", "tt", 3.3, False), ("bus_step_inp_high", "tt", 3.301, True),
    ("bus_step_inn_low", "ss_cold", 0.0, False), ("bus_step_inn_low", "ss_cold", -0.001, True)])
def test_judge_holds_the_bus_step_rows(tmp_path, name, corner, value, fails):
    path = own_row_values(tmp_path, {(name, corner): value})
    print(f"judging the configuration's own rows with {name} = {value} at {corner}")
    if fails:
        with pytest.raises(BenchError, match=f"{name} at {corner}"):
            benches.judge_rows(path, benches.CONFIGURATION, say=lambda line: None)
    else:
        printed = []
        benches.judge_rows(path, benches.CONFIGURATION, say=printed.append)
        assert sum(line.split()[0].startswith("bus_step") for line in printed) == 15


def test_judge_fails_a_bus_step_corner_that_signoff_did_not_measure(tmp_path):
    path = own_row_values(tmp_path, {})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if line != "bus_step,ff_hot,0.0,,schematic"))
    print("judging the configuration's own rows without bus_step at ff_hot")
    with pytest.raises(BenchError, match="bus_step at ff_hot: None"):
        benches.judge_rows(path, benches.CONFIGURATION, say=lambda line: None)


@pytest.mark.parametrize("misses", [set(), {"bus_step"}])
def test_judge_prints_a_listed_bus_step_miss(tmp_path, misses):
    path = own_row_values(tmp_path, {("bus_step", "ff_hot"): 0.516})
    printed = []
    print(f"judging bus_step = 0.516 % at ff_hot with the misses {sorted(misses)}")
    if not misses:
        with pytest.raises(BenchError, match="bus_step at ff_hot: 0.516"):
            benches.judge_rows(path, benches.CONFIGURATION, printed.append, misses)
        return
    benches.judge_rows(path, benches.CONFIGURATION, printed.append, misses)
    assert [line.strip() for line in printed if "listed miss" in line] == [
        "listed miss: bus_step at ff_hot: 0.516, outside -0.5 to 0.5"]


def test_bus_step_at_tt(spec, monkeypatch, tmp_path):
    values, cpu = run_copied_bench("bus_step", spec, monkeypatch, tmp_path)
    print("bus_step at tt: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()) + f" ({cpu:.1f} s CPU)")
    assert -0.5 <= values["error_pct"] <= 0.5
    for node in ("inp", "inn"):
        assert 0.0 <= values[f"{node}_low_v"] < values[f"{node}_high_v"] <= SUPPLY_V


def test_settle_deck_loads_both_bus_lines(decks, spec):
    load = spec["array"]["bus_load_ff"]
    print(f"settle and its long form carry {load} fF on inp and inn")
    for name in ("settle", "settle_long"):
        assert f"cbusp inp 0 {load}f" in decks[name] and f"cbusn inn 0 {load}f" in decks[name]
