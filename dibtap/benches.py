"""Benches of the tap's analog core."""

import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dibtap.corners import CornerError, model_header
from dibtap.phases import PhaseError, Timing, tap_lines
from dibtap.render import control_ports, environment
from dibtap.sim import SimulationError, run_deck
from dibtap.sizing import unit_input_ua
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

ROOT = Path(__file__).resolve().parent.parent
CORE_NETLISTS = ("sitap_group", "sitap_gsw", "sitap_half", "sitap_dump", "sitap_cross", "sitap_keep", "sitap_bias",
                 "sitap_core")
REFERENCE = {"model": "sky130_fd_pr__pfet_g5v0d10v5", "w_um": 2.0, "l_um": 2.0}
FULL_CODE = 0b011111
TIMING = {"step_ns": 0.05, "max_step_ns": 0.5, "window_ns": 20.0}
NEGATIVE_CODE = 0b111111
FIGURES = {
    "twocell": ("error_pct", "error_signed_pct"),
    "supply": ("iq_ua", "ipd_na"),
    "single": ("gain_plus", "gain_minus"),
    "bus": ("share", "holding_change_pct"),
    "core_dc": ("half_a_ua", "half_b_ua"),
    "hold8": ("held_change_pct", "inp_low", "inp_high", "inn_low", "inn_high"),
}
HOLD_PERIODS = 8
CHECKS = {"core_dc": None, "hold8": ("tt", "ss_cold", "ff_hot"), "single": ("tt",), "bus": ("tt",)}
CONFIGURATION = ROOT / "signoff" / "sitap.toml"
QUIESCENT_TOLERANCE = 0.10
# A long hold may cost no more than the transmission error allows two transfers
HOLD_LIMIT_PCT = 1.0


class BenchError(Exception):
    """A bench that cannot be written or run, or that printed no usable figure."""


def half_current_ua(spec, sizing):
    """Signal current of a half at the specification's index: 4 m J_AB."""
    return round(unit_input_ua(sizing["bias"]["unit_current_ua"], spec["signal"]["modulation_index"]) * sizing["units"], 6)


def common_values(spec, sizing, sizing_path):
    return {
        "sizing_path": Path(sizing_path).as_posix(),
        "includes": [f"build/netlist/{cell}.spice" for cell in CORE_NETLISTS],
        "ibias_ua": spec["bias"]["ibias_ua"],
        "reference": REFERENCE,
        "modulation_index": spec["signal"]["modulation_index"],
        "current_ua": half_current_ua(spec, sizing),
        "quiescent_v": sizing["bias"]["input_quiescent_v"],
        "control_ports": control_ports(sizing["groups"]),
        "step_ns": TIMING["step_ns"],
        "max_step_ns": TIMING["max_step_ns"],
    }


def timing(spec):
    return Timing(period_ns=1e3 / spec["signal"]["clock_mhz"])


def twocell_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """Two taps at code +31: the first samples while clk is high, the second while it is low."""
    clock = timing(spec)
    periods = 2
    first, _ = tap_lines(clock, 0, [True] * periods, [FULL_CODE] * periods, supply_v)
    second, _ = tap_lines(clock, 1, [True] * periods, [FULL_CODE] * periods, supply_v)

    # The second tap holds the first period's sample into the load from 1.5 periods on
    read = 1.5 * clock.period_ns
    return dict(common_values(spec, sizing, sizing_path), code="011111", taps={"1": first, "2": second},
                stop_ns=round(read + 1.0, 3), window_ns=(round(read - TIMING["window_ns"], 3), round(read, 3)))


def supply_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """One tap sampling every period at zero input, averaged over the third period."""
    clock = timing(spec)
    periods = 3
    lines, _ = tap_lines(clock, 0, [True] * periods, [FULL_CODE] * periods, supply_v)
    start = 2 * clock.period_ns
    return dict(common_values(spec, sizing, sizing_path), code="011111", lines=lines,
                stop_ns=round(start + clock.period_ns, 3), window_ns=(round(start, 3), round(start + clock.period_ns, 3)))


def single_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """One tap at +1 and one at -1, each sampling once and read at the end of its phase 2."""
    clock = timing(spec)
    taps, codes = {}, {}
    for name, code in (("plus", FULL_CODE), ("minus", NEGATIVE_CODE)):
        taps[name], _ = tap_lines(clock, 0, [True], [code], supply_v)
        codes[name] = format(code, "06b")
    read = clock.period_ns
    return dict(common_values(spec, sizing, sizing_path), taps=taps, codes=codes, stop_ns=round(read + 1.0, 3),
                window_ns=(round(read - TIMING["window_ns"], 3), round(read, 3)))


def bus_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """B samples the bus in the first period and A in the second, while the other holds; both are read after each."""
    clock = timing(spec)
    period = clock.period_ns
    current = half_current_ua(spec, sizing)
    a_lines, _ = tap_lines(clock, 0, [False, True], [FULL_CODE] * 2, supply_v)
    b_lines, _ = tap_lines(clock, 0, [True, False], [FULL_CODE] * 2, supply_v)
    windows = [(round(end - TIMING["window_ns"], 3), round(end, 3)) for end in (period, 2 * period)]
    reads = [("b_first", "b", windows[0]), ("b_second", "b", windows[1]), ("a_second", "a", windows[1])]
    return dict(common_values(spec, sizing, sizing_path), taps={"a": a_lines, "b": b_lines}, reads=reads,
                first_ua=current, second_ua=round(current / 2, 6), step_ns=round(0.75 * period, 3),
                bench_step_ns=TIMING["step_ns"], stop_ns=round(2 * period + 1.0, 3))


def core_dc_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """Every unit of both halves, for the sum of their N memory currents."""
    units = [f"xg{bit}_{unit}" for bit, group in enumerate(sizing["groups"]) for unit in range(group)]
    return dict(common_values(spec, sizing, sizing_path), units=units, model_n=sizing["devices"]["memory_n"]["model"])


def hold8_values(spec, sizing, sizing_path, supply_v="{vdd}"):
    """One sample, then HOLD_PERIODS periods with sel low, read in the first and the last phase 2."""
    clock = timing(spec)
    period = clock.period_ns
    periods = HOLD_PERIODS + 1
    lines, _ = tap_lines(clock, 0, [True] + [False] * HOLD_PERIODS, [FULL_CODE] * periods, supply_v)
    first = (round(period - TIMING["window_ns"], 3), round(period, 3))
    last = (round(periods * period - TIMING["window_ns"], 3), round(periods * period, 3))
    return dict(common_values(spec, sizing, sizing_path), code="011111", holds=HOLD_PERIODS, lines=lines,
                first=first, last=last, stop_ns=round(periods * period + 1.0, 3))


BENCHES = {"twocell": twocell_values, "supply": supply_values, "single": single_values, "bus": bus_values,
           "core_dc": core_dc_values, "hold8": hold8_values}


def render_bench(name, spec, sizing, sizing_path):
    values = BENCHES[name](spec, sizing, sizing_path)
    return environment().get_template(f"benches/{name}.sp.j2").render(**values)


def write_benches(spec_path, sizing_path, build):
    """Render every bench into BUILD/benches, as signoff runs them."""
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    folder = Path(build) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        target = folder / f"{name}.sp"
        target.write_text(render_bench(name, spec, sizing, sizing_path))
        print(f"benches: wrote {target}")
        written.append(target)
    return written


def local_deck(deck, corner, models, root=ROOT):
    """The deck as signoff would run it: the corner's supply and models, and the cells from the build."""
    lines = deck.replace("{vdd}", f"{corner.supply_v:g}").splitlines()
    title, body = lines[0], lines[1:]
    body = [f'.include "{(root / line.split(chr(34))[1]).as_posix()}"' if line.startswith(".include") else line
            for line in body]
    return "\n".join([title, *model_header(corner, models), *body]) + "\n"


def run_bench(name, deck, corner, models, folder):
    """Run one bench at one corner and return its figures and the CPU seconds of its ngspice run."""
    usage = {}
    figures = run_deck(local_deck(deck, corner, models), Path(folder) / name / corner.name, name, FIGURES[name], usage)
    values = {}
    for figure in FIGURES[name]:
        value = figures[figure][-1]
        if not math.isfinite(value):
            raise BenchError(f"{name} at {corner.name}: {figure} is {value}")
        values[figure] = value
    return values, usage["cpu_s"]


def check_quiescent(values, j_ab_ua, corner, tolerance=QUIESCENT_TOLERANCE):
    """Failures of a corner whose halves carry J_AB outside the tolerance."""
    failures = []
    for half in ("a", "b"):
        current = values[f"half_{half}_ua"]
        if not current > 0 or abs(current / j_ab_ua - 1) > tolerance:
            failures.append(f"core_dc at {corner}: half {half} carries {current:.3f} uA against J_AB {j_ab_ua:g} uA"
                            f" (limit {tolerance:.0%})")
    return failures


def check_hold(values, supply_v, corner, limit_pct=HOLD_LIMIT_PCT):
    """Failures of a long hold whose held output moved or whose input left the rails."""
    failures = []
    if not abs(values["held_change_pct"]) <= limit_pct:
        failures.append(f"hold8 at {corner}: the held output moved by {values['held_change_pct']:+.4f} % (limit {limit_pct} %)")
    for node in ("inp", "inn"):
        if not (values[f"{node}_low"] >= 0 and values[f"{node}_high"] <= supply_v):
            failures.append(f"hold8 at {corner}: {node} ran from {values[node + '_low']:.3f} to {values[node + '_high']:.3f} V,"
                            f" outside 0 to {supply_v:g} V")
    return failures


def own_rows(configuration=CONFIGURATION):
    """The project's own rows of the sign-off configuration, as {figure: (min, max)}."""
    try:
        rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{configuration}: {error}") from None
    limits = {}
    for row in rows:
        if not isinstance(row, dict) or "figure" not in row or not ("min" in row or "max" in row):
            raise BenchError(f"{configuration}: a [[spec]] row without a figure or a limit")
        limits[row["figure"]] = (row.get("min", -math.inf), row.get("max", math.inf))
    return limits


def check_rows(name, values, limits, corner):
    """Failures of a bench's figures against the rows that name them; a bench with no row fails."""
    failures, judged = [], 0
    for figure, (low, high) in limits.items():
        bench, key = figure.split(".", 1)
        if bench != name:
            continue
        judged += 1
        value = values.get(key)
        if value is None or not low <= value <= high:
            failures.append(f"{name} at {corner}: {key} is {value}, outside {low} to {high}")
    if not judged:
        failures.append(f"{name} at {corner}: no row of the configuration names its figures")
    return failures


def run_checks(spec_path, sizing_path, build, say=print):
    """The DC check of J_AB at every corner, the long hold at the extreme corners, and the project's own rows at tt."""
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    corners = {corner.name: corner for corner in spec_corners(spec)}
    folder = Path(build) / "core"
    decks = {name: (Path(build) / "benches" / f"{name}.sp").read_text() for name in CHECKS}
    jobs = [(name, corners[corner]) for name, wanted in CHECKS.items() for corner in (wanted or corners)]
    say(f"benches: running {', '.join(CHECKS)} in {len(jobs)} runs in {folder}")
    with ThreadPoolExecutor(max(1, min(len(jobs), os.cpu_count() or 1))) as pool:
        results = list(pool.map(lambda job: run_bench(job[0], decks[job[0]], job[1], models_file(spec), folder), jobs))

    # Judge and print
    failures, report = [], {}
    limits = own_rows()
    for (name, corner), (values, cpu) in zip(jobs, results):
        if name == "core_dc":
            failures += check_quiescent(values, sizing["bias"]["j_ab_ua"], corner.name)
        elif name == "hold8":
            failures += check_hold(values, corner.supply_v, corner.name)
        else:
            failures += check_rows(name, values, limits, corner.name)
        report.setdefault(name, {})[corner.name] = dict(values, cpu_s=round(cpu, 2))
        say(f"  {name:<8} {corner.name:<8} " + ", ".join(f"{key} {value:.4g}" for key, value in values.items())
            + f" ({cpu:.1f} s CPU)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"generator": f"dibtap.benches from {spec_path} and {sizing_path}",
                                                    "failures": failures, "benches": report}, indent=2) + "\n")
    say(f"benches: wrote {folder / 'report.json'}")
    if failures:
        raise BenchError("; ".join(failures))
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) < 3:
        print("usage: python -m dibtap.benches SPEC SIZING BUILD [BENCH CORNER ...]", file=sys.stderr)
        return 2
    spec_path, sizing_path, build = arguments[:3]
    try:
        write_benches(spec_path, sizing_path, build)
        if len(arguments) == 3:
            run_checks(spec_path, sizing_path, build)
            return 0

        # Run one bench at the corners named, while designing
        spec = load_spec(spec_path)
        corners = {corner.name: corner for corner in spec_corners(spec)}
        name, wanted = arguments[3], arguments[4:] or ["tt"]
        if name not in BENCHES or any(corner not in corners for corner in wanted):
            raise BenchError(f"no bench {name} or no corner among {', '.join(wanted)}")
        deck = (Path(build) / "benches" / f"{name}.sp").read_text()
        jobs = [corners[corner] for corner in wanted]
        with ThreadPoolExecutor(max(1, min(len(jobs), os.cpu_count() or 1))) as pool:
            results = list(pool.map(lambda corner: run_bench(name, deck, corner, models_file(spec),
                                                             Path(build) / "benches" / "runs"), jobs))
        for corner, (values, cpu) in zip(jobs, results):
            print(f"benches: {name} at {corner.name}: "
                  + ", ".join(f"{key} = {value:.5g}" for key, value in values.items()) + f" ({cpu:.1f} s CPU)")
    except (BenchError, PhaseError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
