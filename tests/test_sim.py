"""ngspice runs."""

import os
import threading
import time
from pathlib import Path

import pytest

from dibtap.sim import (SimulationError, models_path, parallel_workers, parse_figures, read_raw, run_deck, run_parallel,
                        worker_count)

DIVIDER = """Resistor divider
v1 top 0 2
r1 top mid 1k
{elements}
.control
set num_threads=1
op
let half = v(mid)
print half
{extra}
.endc
.end
"""


def divider(elements="r2 mid 0 3k", extra=""):
    return DIVIDER.format(elements=elements, extra=extra)


def test_parse_figures_reads_every_value_in_order():
    text = (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "switch_id = 2.9e-05\n"
        "  gain=-3\n"
        "switch_id = .5E+1\n"
    )
    print("parsing", text.count("\n"), "lines")
    assert parse_figures(text) == {"switch_id": [2.9e-05, 5.0], "gain": [-3.0]}


def test_divider_runs(tmp_path):
    print("running a 1k/3k divider from 2 V")
    figures = run_deck(divider(), tmp_path, "divider", expected=("half",))
    assert figures["half"] == [pytest.approx(1.5, rel=1e-6)]
    assert (tmp_path / "divider.log").is_file()


def test_run_starts_in_the_kits_compatibility_mode(tmp_path):
    print("running the divider and reading the compatibility modes that ngspice reports")
    run_deck(divider(), tmp_path, "divider", expected=("half",))
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().splitlines()
    assert "Compatibility modes selected: hs a" in (tmp_path / "divider.log").read_text()


def test_missing_figure_fails(tmp_path):
    print("running the divider and expecting a figure it does not print")
    with pytest.raises(SimulationError, match="no value printed for quarter"):
        run_deck(divider(), tmp_path, "divider", expected=("half", "quarter"))


def test_garbled_figure_alone_fails(tmp_path):
    print("running a deck whose only line for the expected figure is garbled")
    deck = divider(extra='echo "third = abc"')
    with pytest.raises(SimulationError, match="third"):
        run_deck(deck, tmp_path, "divider", expected=("half", "third"))


def test_garbled_figure_beside_a_good_one_fails(tmp_path):
    print("running a deck that prints half once as a number and once as garbage")
    deck = divider(extra='echo "half = abc"')
    with pytest.raises(SimulationError, match="half"):
        run_deck(deck, tmp_path, "divider", expected=("half",))


@pytest.mark.parametrize(
    "elements",
    [
        "r2 mid 0 3k\nfoo bar baz",
        "r2 mid 0 {3k*(2}",
        "r2 mid 0 3k\nm1 mid mid 0 0 nokit_nfet w=1 l=1",
        "r2 mid 0 3k\nx1 mid mid 0 0 nokit_nfet w=1 l=1",
    ],
    ids=["unknown element", "broken expression", "unknown model", "unknown subcircuit"],
)
def test_broken_deck_fails(tmp_path, elements):
    print("running a divider with", elements.splitlines()[-1])
    with pytest.raises(SimulationError, match="ngspice"):
        run_deck(divider(elements), tmp_path, "divider", expected=("half",))


def test_ignored_element_line_fails(tmp_path):
    print("running a divider whose lower resistor has no value")
    with pytest.raises(SimulationError):
        run_deck(divider("r2 mid 0\nr3 mid 0 1meg"), tmp_path, "divider", expected=("half",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    print("running the divider with ngspice off the PATH")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck(divider(), tmp_path / "run", "divider", expected=("half",))


def test_models_path_finds_the_kit():
    print("finding the model library of the default kit")
    assert models_path().name == "sky130.lib.spice"


def test_models_path_of_a_missing_kit_fails():
    print("finding the model library of nokit")
    with pytest.raises(SimulationError, match="no model library .*nokit"):
        models_path("nokit")


def test_models_path_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("finding the model library with PDK_ROOT unset")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        models_path()


def test_missing_raw_file_fails(tmp_path):
    print("reading a raw file that does not exist")
    with pytest.raises(SimulationError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")


def test_worker_count_follows_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 5}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    print("counting workers with 2 of 8 cores in the affinity mask")
    assert worker_count() == 2


def test_worker_count_is_never_below_one(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(), raising=False)
    print("counting workers with an empty affinity mask")
    assert worker_count() == 1
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    print("counting workers with no affinity call and no CPU count")
    assert worker_count() == 1


def test_worker_count_without_an_affinity_call_uses_the_cpu_count(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    print("counting workers with no affinity call on 3 CPUs")
    assert worker_count() == 3


def test_no_runner_counts_cpus_itself():
    package = Path(__file__).resolve().parent.parent / "dibtap"
    sources = sorted(package.rglob("*.py"))
    print("looking for cpu_count in", len(sources), "modules")
    assert sources
    callers = [path.name for path in sources if path.name != "sim.py" and "cpu_count" in path.read_text()]
    assert callers == []


def test_parallel_workers_stay_within_the_runs_and_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 5}, raising=False)
    print("sizing pools for 1, 2 and 7 runs on 2 cores")
    assert [parallel_workers(runs) for runs in (0, 1, 2, 7)] == [1, 1, 2, 2]


def test_parallel_runs_keep_the_calls_order():
    def call(index, delay):
        def run():
            time.sleep(delay)
            return index
        return run

    print("running three calls that end in reverse order on 3 workers")
    assert run_parallel([call(0, 0.06), call(1, 0.03), call(2, 0.0)], workers=3) == [0, 1, 2]
    assert run_parallel([]) == []


@pytest.mark.parametrize("failing", [0, 2])
def test_a_failed_run_fails_the_set_after_every_run_ends(failing):
    ended = []
    lock = threading.Lock()

    def call(index):
        def run():
            time.sleep(0.02 * (3 - index))
            with lock:
                ended.append(index)
            if index == failing:
                raise SimulationError(f"run {index} failed")
            return index
        return run

    print(f"running three calls of which call {failing} fails")
    with pytest.raises(SimulationError, match=f"run {failing} failed"):
        run_parallel([call(index) for index in range(3)], workers=2)
    assert sorted(ended) == [0, 1, 2]


def test_the_first_failure_in_order_is_raised():
    def fail(message, delay):
        def run():
            time.sleep(delay)
            raise SimulationError(message)
        return run

    print("running two failing calls, the later one ending first")
    with pytest.raises(SimulationError, match="first"):
        run_parallel([fail("first", 0.05), fail("second", 0.0)], workers=2)


def test_no_module_builds_a_pool_of_its_own():
    package = Path(__file__).resolve().parent.parent / "dibtap"
    sources = sorted(package.rglob("*.py"))
    print("looking for executors in", len(sources), "modules")
    assert sources
    builders = [path.name for path in sources if path.name != "sim.py" and "Executor" in path.read_text()]
    assert builders == []
