"""Bench cost and settings study."""

import hashlib
import json
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dibtap.benches import (BENCHES, CHECKS, CONFIGURATION, ROOT, BenchError, enable_values, render_bench, run_bench,
                            skew_values, twocell_values)
from dibtap.corners import CornerError
from dibtap.sim import SimulationError, run_parallel, worker_count
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

# CPU budgets of one run at one corner, from the plan's budget table
BUDGET_S = {"fft": 120.0, "code": 10.0}
OTHER_BUDGET_S = 40.0

# How far a figure may move when a setting changes, in the figure's own unit
TOLERANCES = {
    ("twocell", "error_pct"): 0.02,
    ("twocell_skew_high", "error_pct"): 0.02,
    ("twocell_skew_low", "error_pct"): 0.02,
    ("single", "gain_plus"): 0.0002,
    ("single", "gain_minus"): 0.0002,
    ("bus", "share"): 0.0002,
    ("bus", "holding_change_pct"): 0.02,
    ("latch", "held_change_pct"): 0.02,
    ("disabled", "live_change_pct"): 0.02,
    ("hold8", "held_change_pct"): 0.02,
    ("settle", "t_settle_ns"): 0.5,
    ("enable", "t_first_us"): 0.02,
    ("fft", "thd_db"): 0.5,
    ("fft", "sndr_db"): 0.5,
}

# The typical corner and the worst corner of each row on the schematic (doc/core.md), and for the
# delay line also ff_hot, where its first sample after the operating point reads low
STUDY_CORNERS = {
    "twocell": ("tt", "ff_cold", "ff_hot"),
    "twocell_skew_high": ("tt", "ff_hot"),
    "twocell_skew_low": ("tt", "ff_hot"),
    "single": ("tt",),
    "bus": ("tt",),
    "latch": ("tt",),
    "disabled": ("tt",),
    "hold8": ("tt", "ff_hot"),
    "settle": ("tt", "ff_hot"),
    "enable": ("tt", "ss_cold"),
    "fft": ("tt", "ff_hot"),
}


class StudyError(Exception):
    """A study run that failed, or a result that cannot be judged."""


@dataclass
class Setting:
    name: str
    what: str
    reference: str
    trial: str
    benches: tuple
    reference_values: object = field(repr=False)
    trial_values: object = field(repr=False)


def with_values(**changes):
    def values(name, spec, sizing, sizing_path):
        return dict(BENCHES[name](spec, sizing, sizing_path), **changes)
    return values


def enable_periods(periods):
    def values(name, spec, sizing, sizing_path):
        return enable_values(spec, sizing, sizing_path, periods=periods)
    return values


def lead_periods(periods):
    def values(name, spec, sizing, sizing_path):
        if name == "twocell":
            return twocell_values(spec, sizing, sizing_path, lead_periods=periods)
        return skew_values(name.removeprefix("twocell_skew_"))(spec, sizing, sizing_path, lead_periods=periods)
    return values


SETTINGS = [
    Setting("reltol", "relative tolerance of the transient", "1e-5", "1e-4",
            ("twocell", "twocell_skew_high", "twocell_skew_low", "single", "bus", "latch", "disabled", "hold8",
             "settle", "enable"),
            with_values(reltol="1e-5"), with_values(reltol="1e-4")),
    Setting("load_bias", "bias of the following tap that loads the output", "own", "copied", ("twocell", "fft"),
            with_values(load_bias="own"), with_values(load_bias="copied")),
    Setting("lead_periods", "periods that the delay lines sample before the transfer they read", "2", "1",
            ("twocell", "twocell_skew_high", "twocell_skew_low"), lead_periods(2), lead_periods(1)),
    Setting("enable_periods", "clock periods of the enable bench", "12", "10", ("enable",),
            enable_periods(12), enable_periods(10)),
]


def change(reference, chosen):
    """Change of a figure from its reference value, failing on a missing or unreadable one."""
    for value in (reference, chosen):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"a figure of the study is {value!r}")
    return chosen - reference


def judge(bench, figure, reference, chosen, tolerances=TOLERANCES):
    """Return (change, kept) for one figure: kept only if it moves by less than its tolerance."""
    if (bench, figure) not in tolerances:
        raise StudyError(f"no tolerance for {bench}.{figure}")
    moved = change(reference, chosen)
    return moved, abs(moved) < tolerances[(bench, figure)]


def figures_of(bench, values):
    """The judged figures of one run, failing when the run lacks one."""
    wanted = [figure for (name, figure) in TOLERANCES if name == bench]
    missing = [figure for figure in wanted if figure not in values]
    if missing:
        raise StudyError(f"{bench} printed no {', '.join(missing)}")
    return {figure: float(values[figure]) for figure in wanted}


def deck_key(deck, root=ROOT):
    """Key of a deck and of every netlist it includes, so a changed cell runs again."""
    digest = hashlib.sha256(deck.encode())
    for line in deck.splitlines():
        if line.startswith(".include"):
            path = Path(root) / line.split('"')[1]
            try:
                digest.update(path.read_bytes())
            except OSError as error:
                raise StudyError(f"cannot read {path}: {error}") from None
    return digest.hexdigest()[:16]


def run_cached(name, deck, corner, models, folder):
    """Run one deck at one corner, or return the result of the same deck from an earlier run."""
    cache = Path(folder) / "results" / f"{name}_{corner.name}_{deck_key(deck)}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    values, cpu = run_bench(name, deck, corner, models, Path(folder) / "runs" / deck_key(deck))
    result = {"values": {key: float(value) for key, value in values.items()}, "cpu_s": cpu}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(result, indent=1))
    return result


def study_jobs(spec, sizing, sizing_path, settings=SETTINGS):
    """Every deck of the study, and which of the two each bench now uses.

    Each bench at its corners runs once with the setting at its reference
    value and once at its trial value, with every other setting as the
    benches now have it. The bench as written must be one of the two.
    """
    jobs, used = {}, {}
    for setting in settings:
        for bench in setting.benches:
            decks = {side: render_bench(bench, spec, sizing, sizing_path, values(bench, spec, sizing, sizing_path))
                     for side, values in (("reference", setting.reference_values), ("trial", setting.trial_values))}
            if decks["reference"] == decks["trial"]:
                raise StudyError(f"the {setting.name} setting does not change the {bench} bench")
            written = render_bench(bench, spec, sizing, sizing_path)
            sides = [side for side, deck in decks.items() if deck == written]
            if not sides:
                raise StudyError(f"the {bench} bench uses neither value of the {setting.name} setting")
            used[(setting.name, bench)] = sides[0]
            for corner in STUDY_CORNERS[bench]:
                for side, deck in decks.items():
                    jobs[(f"{setting.name}:{side}", bench, corner)] = deck
    return jobs, used


def run_jobs(jobs, spec, folder, say=print):
    """Run every job, each deck that several jobs share once, and return the result of each job."""
    corners = {corner.name: corner for corner in spec_corners(spec)}
    models = models_file(spec)
    unique = {}
    for key, deck in sorted(jobs.items()):
        unique.setdefault((key[1], key[2], deck_key(deck)), (key, deck))

    def one(key, deck):
        _, bench, corner = key
        result = run_cached(bench, deck, corners[corner], models, folder)
        say(f"study: {key[0]} {bench} at {corner}: {result['cpu_s']:.1f} s CPU")
        return result

    found = dict(zip(unique, run_parallel([lambda key=key, deck=deck: one(key, deck) for key, deck in unique.values()])))
    return {key: found[(key[1], key[2], deck_key(deck))] for key, deck in jobs.items()}


def study_rows(results, used, settings=SETTINGS):
    """One row per setting, bench, corner and figure, with the change from the reference to the trial value."""
    rows = []
    for setting in settings:
        for bench in setting.benches:
            for corner in STUDY_CORNERS[bench]:
                reference = results[(f"{setting.name}:reference", bench, corner)]
                trial = results[(f"{setting.name}:trial", bench, corner)]
                reference_figures = figures_of(bench, reference["values"])
                trial_figures = figures_of(bench, trial["values"])
                for figure in trial_figures:
                    moved, within = judge(bench, figure, reference_figures[figure], trial_figures[figure])
                    rows.append({"setting": setting.name, "bench": bench, "corner": corner, "figure": figure,
                                 "reference": reference_figures[figure], "trial": trial_figures[figure],
                                 "change": moved, "tolerance": TOLERANCES[(bench, figure)], "within": within,
                                 "used": used[(setting.name, bench)],
                                 "reference_cpu_s": reference["cpu_s"], "trial_cpu_s": trial["cpu_s"]})
    return rows


def unsupported(rows):
    """Rows of a bench that uses the trial value although a figure moves past its tolerance."""
    return [row for row in rows if row["used"] == "trial" and not row["within"]]


def commit_name():
    """The commit of the working tree, marked when it holds changes that are not committed."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def settings_document(rows, settings, commit, cores):
    lines = ["# Bench settings study", "",
             f"This file is generated by `python -m dibtap.study spec/tap.toml build/sizing/tap.json build settings`"
             f" at commit {commit}, with up to {cores} runs in parallel, one ngspice thread each. A result already held"
             " for the same deck and netlists is reused.", "",
             "Each setting below was run at a reference and at a cheaper trial value, alone, with every other setting"
             " as the benches now have it, at the typical corner and at the worst corner of the bench's row on the"
             " schematic. A bench uses the trial value only where every figure moves by less than its tolerance at"
             " every corner, and keeps the reference value otherwise.", "",
             "| Setting | What it sets | Reference | Trial |", "|---|---|---|---|"]
    lines += [f"| {setting.name} | {setting.what} | {setting.reference} | {setting.trial} |" for setting in settings]
    lines += ["", "| Setting | Bench | Corner | Figure | Reference | Trial | Change | Tolerance | Within | Bench uses"
              " | CPU reference s | CPU trial s |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['setting']} | {row['bench']} | {row['corner']} | {row['figure']} | {row['reference']:.6g}"
                     f" | {row['trial']:.6g} | {row['change']:+.3g} | {row['tolerance']:g} | {'yes' if row['within'] else 'no'}"
                     f" | {row['used']} | {row['reference_cpu_s']:.1f} | {row['trial_cpu_s']:.1f} |")
    return "\n".join(lines) + "\n"


def cpu_benches(configuration=CONFIGURATION):
    """The benches that signoff runs, then the checks of make benches."""
    try:
        config = tomllib.loads(Path(configuration).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {configuration}: {error}") from None
    names = [bench["name"] for bench in config.get("bench", [])]
    if not names:
        raise StudyError(f"{configuration} lists no bench")
    return names + [name for name in CHECKS if name not in names]


def budget_s(bench):
    return BUDGET_S.get(bench, OTHER_BUDGET_S)


def cpu_rows(results):
    rows = []
    for bench, result in results.items():
        cpu = result["cpu_s"]
        if not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu <= 0:
            raise StudyError(f"{bench} has no CPU time")
        rows.append({"bench": bench, "cpu_s": cpu, "budget_s": budget_s(bench), "ratio": cpu / budget_s(bench)})
    return rows


def cpu_document(rows, commit, cores):
    lines = ["# Bench CPU at tt", "",
             f"This file is generated by `python -m dibtap.study spec/tap.toml build/sizing/tap.json build cpu` at commit"
             f" {commit}. Each bench ran once at tt on one ngspice thread, up to {cores} runs in parallel, so a figure"
             " carries some slowdown from the runs beside it. A result that the settings study holds for the same deck"
             " and netlists is reused. The budgets are those of the plan for one run at one corner.", "",
             "| Bench | CPU s | Budget s | Ratio |", "|---|---|---|---|"]
    lines += [f"| {row['bench']} | {row['cpu_s']:.1f} | {row['budget_s']:g} | {row['ratio']:.2f} |" for row in rows]
    lines += ["", f"Sum of one run of every bench: {sum(row['cpu_s'] for row in rows):.0f} s of CPU."]
    return "\n".join(lines) + "\n"


def run_cpu_table(spec, sizing, sizing_path, build, say=print):
    jobs = {("cpu", bench, "tt"): render_bench(bench, spec, sizing, sizing_path) for bench in cpu_benches()}
    results = run_jobs(jobs, spec, Path(build) / "study", say)
    return cpu_rows({bench: results[("cpu", bench, "tt")] for _, bench, _ in sorted(jobs, key=lambda key: key[1])})


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 4 or arguments[3] not in ("settings", "cpu"):
        print("usage: python -m dibtap.study SPEC SIZING BUILD settings|cpu", file=sys.stderr)
        return 2
    spec_path, sizing_path, build, what = arguments
    try:
        spec = load_spec(spec_path)
        sizing = load_sizing(sizing_path)
        commit = commit_name()
        if what == "cpu":
            rows = run_cpu_table(spec, sizing, sizing_path, build)
            target = ROOT / "doc" / "bench_cpu.md"
            target.write_text(cpu_document(rows, commit, worker_count()))
        else:
            jobs, used = study_jobs(spec, sizing, sizing_path)
            rows = study_rows(run_jobs(jobs, spec, Path(build) / "study"), used)
            target = ROOT / "doc" / "settings_study.md"
            target.write_text(settings_document(rows, SETTINGS, commit, worker_count()))
            for row in rows:
                if not row["within"]:
                    print(f"study: the {row['setting']} trial moves {row['bench']}.{row['figure']} at {row['corner']} by"
                          f" {row['change']:+.3g}, past {row['tolerance']:g}; the bench uses the {row['used']} value")
            lost = unsupported(rows)
            for row in lost:
                print(f"study: {row['bench']} uses the {row['setting']} trial value against the study", file=sys.stderr)
            if lost:
                print(f"study: wrote {target}", file=sys.stderr)
                return 1
        print(f"study: wrote {target}")
    except (StudyError, BenchError, SimulationError, SizingError, SpecError, CornerError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
