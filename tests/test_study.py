"""Bench cost and settings study."""

import math
from pathlib import Path

import pytest

from dibtap import study
from dibtap.benches import BENCH_RELTOL, BENCHES, ERROR_RELTOL, render_bench
from dibtap.sizing_file import load_sizing
from dibtap.spec import load_spec
from dibtap.study import (SETTINGS, STUDY_CORNERS, TOLERANCES, Setting, StudyError, change, cpu_benches, cpu_document,
                          cpu_rows, deck_key, figures_of, judge, settings_document, study_jobs, study_rows, unsupported,
                          with_values)

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = Path(__file__).parent / "cases" / "sizing_example.json"
SIZING_PATH = EXAMPLE.relative_to(ROOT).as_posix()


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "spec" / "tap.toml")


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(EXAMPLE)


# Tolerance edges
@pytest.mark.parametrize("chosen, kept", [(0.519, True), (0.521, False), (0.481, True), (0.479, False)])
def test_error_moves_within_its_tolerance(chosen, kept):
    print(f"study: twocell error 0.5 -> {chosen}")
    moved, ok = judge("twocell", "error_pct", 0.5, chosen)
    assert moved == pytest.approx(chosen - 0.5)
    assert ok is kept


@pytest.mark.parametrize("reference, chosen, kept", [(-70.0, -70.49, True), (-70.0, -70.51, False),
                                                     (-70.51, -70.0, False), (-70.49, -70.0, True)])
def test_thd_moves_within_half_a_decibel_in_both_directions(reference, chosen, kept):
    assert judge("fft", "thd_db", reference, chosen)[1] is kept


@pytest.mark.parametrize("chosen, kept", [(34.99, True), (35.01, False)])
def test_settling_and_enable_tolerances(chosen, kept):
    assert judge("settle", "t_settle_ns", 34.5, chosen)[1] is kept
    assert judge("enable", "t_first_us", 1.2, 1.2 + (chosen - 34.5) / 25)[1] is kept


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.1"])
def test_unreadable_figure_fails(value):
    with pytest.raises(StudyError):
        change(0.1, value)
    with pytest.raises(StudyError):
        change(value, 0.1)


def test_figure_without_a_tolerance_fails():
    with pytest.raises(StudyError, match="no tolerance"):
        judge("twocell", "error_signed_pct", 0.1, 0.1)


def test_missing_figure_of_a_run_fails():
    with pytest.raises(StudyError, match="sndr_db"):
        figures_of("fft", {"thd_db": -70.0})
    assert figures_of("fft", {"thd_db": -70.0, "sndr_db": 69.0, "other": 1.0}) == {"thd_db": -70.0, "sndr_db": 69.0}


def test_every_studied_bench_has_corners_and_tolerances():
    for setting in SETTINGS:
        for bench in setting.benches:
            assert bench in BENCHES
            assert STUDY_CORNERS[bench][0] == "tt"
            assert any(name == bench for name, _ in TOLERANCES), bench


def test_each_setting_changes_its_benches(spec, sizing):
    jobs, used = study_jobs(spec, sizing, SIZING_PATH)
    for setting in SETTINGS:
        for bench in setting.benches:
            for corner in STUDY_CORNERS[bench]:
                print(f"study: {setting.name} on {bench} at {corner}, the bench uses the {used[(setting.name, bench)]} value")
                assert jobs[(f"{setting.name}:reference", bench, corner)] != jobs[(f"{setting.name}:trial", bench, corner)]
    assert f"reltol={ERROR_RELTOL}" in render_bench("twocell", spec, sizing, SIZING_PATH)
    assert f"reltol={BENCH_RELTOL}" in render_bench("latch", spec, sizing, SIZING_PATH)
    assert used[("reltol", "twocell")] == "reference" and used[("reltol", "latch")] == "trial"
    assert used[("load_bias", "twocell")] == "trial" and used[("lead_periods", "twocell")] == "trial"
    assert "xloadbias" in jobs[("load_bias:reference", "twocell", "tt")]
    assert "xloadbias" not in jobs[("load_bias:trial", "twocell", "tt")]


def test_setting_that_changes_nothing_fails(spec, sizing):
    idle = Setting("idle", "nothing", "a", "a", ("twocell",), with_values(), with_values())
    with pytest.raises(StudyError, match="does not change"):
        study_jobs(spec, sizing, SIZING_PATH, [idle])


def test_bench_that_uses_neither_value_fails(spec, sizing):
    other = Setting("reltol", "tolerance", "1e-3", "1e-2", ("twocell",), with_values(reltol="1e-3"),
                    with_values(reltol="1e-2"))
    with pytest.raises(StudyError, match="neither"):
        study_jobs(spec, sizing, SIZING_PATH, [other])


SETTING = Setting("reltol", "tolerance", "1e-5", "1e-4", ("twocell",), with_values(), with_values())


def fake_results(reference, trial, cpu=10.0):
    return {("reltol:trial", "twocell", corner): {"values": {"error_pct": trial}, "cpu_s": cpu}
            for corner in STUDY_CORNERS["twocell"]} | {
            ("reltol:reference", "twocell", corner): {"values": {"error_pct": reference}, "cpu_s": 2 * cpu}
            for corner in STUDY_CORNERS["twocell"]}


@pytest.mark.parametrize("used", ["trial", "reference"])
def test_study_rows_and_document(used):
    rows = study_rows(fake_results(0.14, 0.15), {("reltol", "twocell"): used}, [SETTING])
    assert [row["corner"] for row in rows] == list(STUDY_CORNERS["twocell"])
    assert all(row["within"] and row["change"] == pytest.approx(0.01) for row in rows)
    assert unsupported(rows) == []
    text = settings_document(rows, [SETTING], "abc1234", 2)
    assert "abc1234" in text
    assert f"| reltol | twocell | tt | error_pct | 0.14 | 0.15 | +0.01 | 0.02 | yes | {used} | 20.0 | 10.0 |" in text


@pytest.mark.parametrize("reference, trial", [(0.14, 0.17), (0.17, 0.14)])
def test_trial_past_its_tolerance_is_supported_only_as_reference(reference, trial):
    rows = study_rows(fake_results(reference, trial), {("reltol", "twocell"): "trial"}, [SETTING])
    print(f"study: error {reference} at the reference, {trial} at the trial")
    assert not any(row["within"] for row in rows) and len(unsupported(rows)) == len(rows)
    kept = study_rows(fake_results(reference, trial), {("reltol", "twocell"): "reference"}, [SETTING])
    assert unsupported(kept) == []


def test_study_rows_without_a_run_fail():
    results = fake_results(0.14, 0.15)
    del results[("reltol:reference", "twocell", "ff_cold")]
    with pytest.raises(KeyError):
        study_rows(results, {("reltol", "twocell"): "trial"}, [SETTING])


def test_cpu_rows_against_the_budgets():
    rows = cpu_rows({"fft": {"cpu_s": 240.0}, "code": {"cpu_s": 5.0}, "twocell": {"cpu_s": 80.0}})
    assert [(row["budget_s"], row["ratio"]) for row in rows] == [(120.0, 2.0), (10.0, 0.5), (40.0, 2.0)]
    text = cpu_document(rows, "abc1234", 2)
    assert "| fft | 240.0 | 120 | 2.00 |" in text and "Sum of one run of every bench: 325 s" in text


@pytest.mark.parametrize("cpu", [0.0, -1.0, math.nan, None])
def test_cpu_rows_without_a_time_fail(cpu):
    with pytest.raises(StudyError):
        cpu_rows({"twocell": {"cpu_s": cpu}})


def test_cpu_benches_follow_the_configuration(tmp_path):
    names = cpu_benches()
    assert names[:2] == ["twocell", "supply"] and "fft" in names and "hold8" in names
    assert len(names) == len(set(names))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(StudyError):
        cpu_benches(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('name = "sitap"\n')
    with pytest.raises(StudyError, match="no bench"):
        cpu_benches(empty)
    with pytest.raises(StudyError):
        cpu_benches(tmp_path / "missing.toml")


def test_copied_load_bias_follows_the_driving_tap(spec, sizing):
    for name, driver in (("twocell", "xtap2"), ("fft", "xtap")):
        deck = render_bench(name, spec, sizing, SIZING_PATH)
        for node in ("vmem", "vcn", "vcp"):
            assert f"e{node}load {node}load 0 {driver}.xcore.{node} 0 1" in deck
        assert "xloadbias" not in deck and "xrefload" not in deck
        own = render_bench(name, spec, sizing, SIZING_PATH, dict(BENCHES[name](spec, sizing, SIZING_PATH), load_bias="own"))
        assert "xloadbias ibiasload" in own and "xrefload ibiasload" in own


def test_main_needs_a_known_study(capsys):
    assert study.main(["spec", "sizing", "build", "other"]) == 2
    assert "usage" in capsys.readouterr().err


def test_deck_key_follows_the_included_netlists(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a\n.ends\n")
    deck = 'title\n.include "cell.spice"\n.end\n'
    first = deck_key(deck, tmp_path)
    assert deck_key(deck, tmp_path) == first
    (tmp_path / "cell.spice").write_text(".subckt cell a b\n.ends\n")
    assert deck_key(deck, tmp_path) != first
    with pytest.raises(StudyError, match="cannot read"):
        deck_key('title\n.include "missing.spice"\n.end\n', tmp_path)


def test_lead_in_of_the_delay_lines(spec, sizing):
    jobs, _ = study_jobs(spec, sizing, SIZING_PATH)
    for bench in ("twocell", "twocell_skew_high", "twocell_skew_low"):
        shorter, longer = jobs[("lead_periods:trial", bench, "tt")], jobs[("lead_periods:reference", bench, "tt")]
        stop = [float(line.split()[2].rstrip("n")) for deck in (shorter, longer) for line in deck.splitlines()
                if line.startswith("tran ")]
        print(f"study: {bench} stops at {stop[0]:.1f} ns, and {stop[1]:.1f} ns with one more period")
        assert stop[1] - stop[0] == pytest.approx(1e3 / spec["signal"]["clock_mhz"], abs=0.01)
