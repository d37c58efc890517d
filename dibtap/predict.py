"""Prediction against ngspice."""

import json
import math
import resource
import sys
import time
from functools import partial
from pathlib import Path

from dibtap.corners import CornerError, model_header
from dibtap.render import environment
from dibtap.sim import SimulationError, parallel_workers, run_deck, run_parallel
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

FIGURES = (
    ("gm_us", "G_m", "uS"),
    ("quiescent_ua", "quiescent current", "uA"),
    ("conductance_error_pct", "conductance part of the two-transfer error", "%"),
    ("injection_error_pct", "injection part of the two-transfer error", "%"),
)
AGREEMENT_BAND = (0.8, 1.2)
# Known causes of a miss, found by taking the bench's charges apart at tt
MISS_REASONS = {
    "injection_error_pct": "the relation holds each memory's g_m constant and sends one share of the switch's channel"
                           " charge to both gates, while in the bench that share differs between the N and P gates and"
                           " the class-AB g_m swing on the common pedestal adds a term of the opposite sign",
}
UNKNOWN_REASON = "not yet found"
SIGNS = (("plus", 1), ("minus", -1))
GATE_SWITCHES = (("", "ideal"), ("_real", "sitap_gsw"))
SWEEP_POINTS = 5
SWEEP_SHARE = 0.01
TIMING = {
    "edge_ns": 1.0,
    "edge_points": 25,
    "gap_ns": 3.0,
    "advance_ns": 3.0,
    "keeper_lead_ns": 2.0,
    "window_ns": 30.0,
    "step_ns": 0.05,
    "max_step_ns": 0.2,
}


class PredictError(Exception):
    """A prediction run that failed or gave an unusable figure."""


# Comparison


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictError(f"{what} is not a finite number: {value!r}")
    return float(value)


def compare(predicted, simulated, band=AGREEMENT_BAND):
    """Ratio of the simulated figure to the predicted one and its verdict, pass or miss.

    A simulated figure of the opposite sign gives a negative ratio, which is a miss.
    """
    predicted = finite(predicted, "the predicted figure")
    simulated = finite(simulated, "the simulated figure")
    if predicted == 0:
        raise PredictError("the predicted figure is zero, so no ratio can be taken")
    ratio = simulated / predicted
    low, high = band
    return ratio, "pass" if low <= ratio <= high else "miss"


def worst_row(rows):
    """The row whose ratio lies furthest from 1, counting a factor low or high alike.

    A ratio at or below zero is worse than any positive one.
    """
    if not rows:
        raise PredictError("no rows to judge")

    def distance(row):
        ratio = row["ratio"]
        if ratio <= 0:
            return (1, -ratio)
        return (0, max(ratio, 1.0 / ratio))

    return max(rows, key=distance)


def transfer_error_pct(out_plus_ua, out_minus_ua, current_ua, switches="ideal"):
    """Differential error of the two transfers in percent, after checking the sign of each chain."""
    if current_ua <= 0:
        raise PredictError(f"the input current is {current_ua} uA")
    if out_plus_ua <= 0:
        raise PredictError(f"the plus chain with {switches} gate switches delivered {out_plus_ua:.6g} uA into the load,"
                           " not a positive current")
    if out_minus_ua >= 0:
        raise PredictError(f"the minus chain with {switches} gate switches delivered {out_minus_ua:.6g} uA into the load,"
                           " not a negative current")
    return 100.0 * ((out_plus_ua - out_minus_ua) / (2.0 * current_ua) - 1.0)


# Sizing


def prediction(sizing, name):
    """The sizing's predicted figures at one corner."""
    where = f"corners.{name}.prediction"
    point = sizing["corners"].get(name)
    if not isinstance(point, dict):
        raise PredictError(f"the sizing has no corner {name}")
    table = point.get("prediction")
    if not isinstance(table, dict):
        raise PredictError(f"the sizing has no prediction for {name} ({where}, run make sizing)")
    values = {}
    for key, _, _ in FIGURES:
        if key not in table:
            raise PredictError(f"the sizing has no {where}.{key}")
        values[key] = finite(table[key], f"{where}.{key}")
    return values


# Decks


def wave(supply_v, start_high, *toggles_ns, edge_points=1):
    """Piecewise-linear phase that starts high or low and toggles at each time, with edges of edge_ns.

    Each edge is a straight ramp through edge_points steps.
    """
    edge = TIMING["edge_ns"]
    level = supply_v if start_high else 0.0
    points = [f"0 {level:g}"]
    for toggle in toggles_ns:
        points.append(f"{toggle:g}n {level:g}")
        target = 0.0 if level else supply_v
        for step in range(1, edge_points + 1):
            share = step / edge_points
            points.append(f"{round(toggle + share * edge, 4):g}n {level + share * (target - level):g}")
        level = target
    return f"pwl({' '.join(points)})"


def phases(clock_mhz, supply_v):
    """Phase waves and read times of the two transfers.

    Each interval fills half a clock period less one edge and the gap. The gate
    switches open advance_ns before their cell's drain switch, and the keepers
    close in between. The real gate switches take the gate phases, and their
    dummies the inverse, with the same edge.
    """
    edge, gap, advance, lead = (TIMING[key] for key in ("edge_ns", "gap_ns", "advance_ns", "keeper_lead_ns"))

    # Break the real switches' edges into short ramps
    # Every corner of a PWL wave is a time point, so the steps stay short through the edge. The
    # injected charge needs steps of about 0.04 ns there, and the rest of the run does not.
    points = TIMING["edge_points"]

    window = TIMING["window_ns"]
    interval = round(1e3 / (2.0 * clock_mhz) - edge - gap, 1)
    if interval < 2 * window:
        raise PredictError(f"an interval of {interval:g} ns at {clock_mhz:g} MHz is too short for the bench")
    end_1 = interval
    start_2 = round(end_1 + edge + gap, 3)
    end_2 = round(start_2 + interval, 3)
    start_3 = round(end_2 + edge + gap, 3)
    end_3 = round(start_3 + interval, 3)
    waves = {
        "to_in_a": wave(supply_v, True, end_1),
        "gate_a": wave(supply_v, True, round(end_1 - advance, 3)),
        "switch_a": wave(supply_v, True, round(end_1 - advance, 3), edge_points=points),
        "dummy_a": wave(supply_v, False, round(end_1 - advance, 3), edge_points=points),
        "keep_input": wave(supply_v, False, round(end_1 - lead, 3)),
        "to_out_a": wave(supply_v, False, start_2, end_2),
        "to_dump_a": wave(supply_v, False, start_3),
        "to_in_b": wave(supply_v, True, end_2),
        "gate_b": wave(supply_v, True, round(end_2 - advance, 3)),
        "switch_b": wave(supply_v, True, round(end_2 - advance, 3), edge_points=points),
        "dummy_b": wave(supply_v, False, round(end_2 - advance, 3), edge_points=points),
        "keep_bus": wave(supply_v, False, round(end_2 - lead, 3)),
        "to_out_b": wave(supply_v, False, start_3),
    }
    reads = {name: f"{round(time_ns, 3):g}n" for name, time_ns in (
        ("sampled_at", end_1 - window / 2),
        ("bus_at", end_2 - window / 2),
        ("load_at", end_3 - window / 2),
        ("window_from", end_3 - window),
        ("stop", end_3),
    )}
    times = {"interval_ns": interval, "end_1": end_1, "start_2": start_2, "end_2": end_2, "start_3": start_3,
             "end_3": end_3}
    return times, waves, reads


def sweep_ua(input_ua):
    """Start, stop and step of the G_m sweep, centred on zero input."""
    step = round(SWEEP_SHARE * input_ua, 7)
    half = (SWEEP_POINTS - 1) // 2
    return round(-half * step, 7), round(half * step, 7), step


def input_current_ua(spec, sizing):
    """Unit input current at the specification's modulation index, as the deck writes it."""
    return round(unit_input_ua(sizing["bias"]["unit_current_ua"], spec["signal"]["modulation_index"]), 6)


def switch_netlist(cell_netlist):
    """The gate switch's netlist, which must lie beside the group's."""
    path = Path(cell_netlist).with_name("sitap_gsw.spice")
    if not path.is_file():
        raise PredictError(f"no netlist {path} (run make netlists)")
    return path


def chain_names():
    return [f"{name}{suffix}" for suffix, _ in GATE_SWITCHES for name, _ in SIGNS]


def build_deck(spec, sizing, sizing_path, cell_netlist, corner):
    point = sizing["corners"][corner.name]
    switch_cell = switch_netlist(cell_netlist)
    input_ua = input_current_ua(spec, sizing)
    start, stop, step = sweep_ua(input_ua)
    times, waves, reads = phases(spec["signal"]["clock_mhz"], corner.supply_v)
    values = dict(
        times,
        waves=waves,
        reads=reads,
        step_ns=TIMING["step_ns"],
        max_step_ns=TIMING["max_step_ns"],
        corner=corner,
        header=model_header(corner, models_file(spec)),
        sizing_path=Path(sizing_path).as_posix(),
        cell_netlist=Path(cell_netlist).resolve().as_posix(),
        switch_netlist=switch_cell.resolve().as_posix(),
        units=sizing["units"],
        supply_v=corner.supply_v,
        vmem_v=point["vmem_v"],
        vcn_v=point["vcn_v"],
        vcp_v=point["vcp_v"],
        quiescent_v=point["input_quiescent_v"],
        model_n=sizing["devices"]["memory_n"]["model"],
        sweep_start_ua=start,
        sweep_stop_ua=stop,
        sweep_step_ua=step,
        chains=[{"name": f"{name}{suffix}", "current_ua": sign * input_ua, "switches": switches}
                for suffix, switches in GATE_SWITCHES for name, sign in SIGNS],
    )
    return environment().get_template("benches/group_predict.sp.j2").render(**values)


def expected_figures():
    names = ["quiescent_ua_unit", "input_v", "sweep_points", "gm_us_unit"]
    for name in chain_names():
        names += [f"sampled_v_{name}", f"bus_v_{name}", f"load_v_{name}", f"out_ua_{name}"]
    return names


def simulated_figures(figures, units, input_ua):
    """The four figures of a half from one corner's printed figures.

    Every unit of a half is the same cell in parallel with the others, so the
    unit's G_m and quiescent current are scaled by the unit count exactly. The
    injection part is what the real gate switches add to the ideal chains' error.
    """
    values = {}
    for name in expected_figures():
        printed = figures.get(name)
        if not printed:
            raise PredictError(f"ngspice printed no {name}")
        values[name] = finite(printed[-1], f"the printed {name}")
    if values["sweep_points"] != SWEEP_POINTS:
        raise PredictError(f"the G_m sweep has {values['sweep_points']:g} points, not {SWEEP_POINTS}")
    if values["gm_us_unit"] <= 0 or values["quiescent_ua_unit"] <= 0:
        raise PredictError(f"the unit has G_m {values['gm_us_unit']:.4g} uS and current {values['quiescent_ua_unit']:.4g} uA")
    errors = {switches: transfer_error_pct(values[f"out_ua_plus{suffix}"], values[f"out_ua_minus{suffix}"], input_ua,
                                           switches)
              for suffix, switches in GATE_SWITCHES}
    simulated = {
        "gm_us": values["gm_us_unit"] * units,
        "quiescent_ua": values["quiescent_ua_unit"] * units,
        "conductance_error_pct": errors["ideal"],
        "injection_error_pct": errors["sitap_gsw"] - errors["ideal"],
    }
    values.update({f"error_pct_{switches}": error for switches, error in errors.items()})
    return simulated, values


def run_corner(spec, sizing, sizing_path, cell_netlist, corner, folder, say=print):
    started = time.monotonic()
    input_ua = input_current_ua(spec, sizing)
    try:
        deck = build_deck(spec, sizing, sizing_path, cell_netlist, corner)
        printed = run_deck(deck, Path(folder) / corner.name, "group_predict", expected_figures())
        simulated, values = simulated_figures(printed, sizing["units"], input_ua)
    except (SimulationError, CornerError, PredictError) as error:
        raise PredictError(f"{corner.name}: {error}") from None
    say(f"predict: {corner.name} done in {time.monotonic() - started:.1f} s")
    return {"simulated": simulated, "unit": values, "input_ua": input_ua}


# Table


def table_rows(predicted, simulated, band=AGREEMENT_BAND):
    rows = []
    for name in predicted:
        for key, label, unit in FIGURES:
            ratio, verdict = compare(predicted[name][key], simulated[name][key], band)
            rows.append({"corner": name, "figure": key, "label": label, "unit": unit, "predicted": predicted[name][key],
                         "simulated": simulated[name][key], "ratio": ratio, "verdict": verdict})
    return rows


def markdown(rows, command, band=AGREEMENT_BAND):
    low, high = band
    lines = [
        "# Predicted and simulated figures of sitap_group and sitap_gsw",
        "",
        f"This file is generated by `{command}`.",
        "",
        "The injection part is the two-transfer error of the chains with sitap_gsw gate switches less that of the"
        " chains with ideal ones.",
        "",
        "| Corner | Figure | Predicted | Simulated | Ratio | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['label']} ({row['unit']}) | {row['predicted']:.4g} | {row['simulated']:.4g}"
                     f" | {row['ratio']:.3f} | {row['verdict']} |")
    missed = sorted({row["figure"] for row in rows if row["verdict"] == "miss"}, key=[key for key, _, _ in FIGURES].index)
    if missed:
        lines += ["", "Reasons for the misses:", ""]
        labels = {key: label for key, label, _ in FIGURES}
        lines += [f"- {labels[key]}: {MISS_REASONS.get(key, UNKNOWN_REASON)}." for key in missed]
    worst = worst_row(rows)
    misses = sum(row["verdict"] == "miss" for row in rows)
    lines += [
        "",
        f"A ratio of simulated to predicted outside {low} to {high} is a miss. {misses} of {len(rows)} rows miss.",
        f"The furthest from the prediction is the {worst['label']} at {worst['corner']}, with a ratio of"
        f" {worst['ratio']:.3f}.",
    ]
    return "\n".join(lines) + "\n"


# Run


def run(spec_path, sizing_path, build, say=print):
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    cell_netlist = Path(build) / "netlist" / "sitap_group.spice"
    if not cell_netlist.is_file():
        raise PredictError(f"no netlist {cell_netlist} (run make netlists)")
    switch_netlist(cell_netlist)
    corners = spec_corners(spec)

    # Check the bias, the predictions and the phases before simulating
    missing = [corner.name for corner in corners if corner.name not in sizing["corners"]]
    if missing:
        raise PredictError(f"the sizing has no bias for {', '.join(missing)}")
    predicted = {corner.name: prediction(sizing, corner.name) for corner in corners}
    phases(spec["signal"]["clock_mhz"], corners[0].supply_v)

    # Simulate every corner in parallel
    folder = Path(build) / "predict"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "table.json"):
        (folder / name).unlink(missing_ok=True)
    workers = parallel_workers(len(corners))
    say(f"predict: simulating sitap_group and sitap_gsw at {len(corners)} corners on {workers} worker(s) in {folder}")
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = run_parallel([partial(run_corner, spec, sizing, sizing_path, cell_netlist, corner, folder, say)
                          for corner in corners], workers)
    results = {corner.name: result for corner, result in zip(corners, found)}
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    say(f"predict: took {time.monotonic() - started:.1f} s, {cpu:.1f} s of ngspice CPU in all")

    # Compare and write the table
    simulated = {corner.name: results[corner.name]["simulated"] for corner in corners}
    rows = table_rows(predicted, simulated)
    command = f"python -m dibtap.predict {Path(spec_path).as_posix()} {Path(sizing_path).as_posix()} {Path(build).as_posix()}"
    text = markdown(rows, command)
    report = {
        "generator": command,
        "band": list(AGREEMENT_BAND),
        "modulation_index": spec["signal"]["modulation_index"],
        "units": sizing["units"],
        "rows": rows,
        "corners": {name: {"unit": results[name]["unit"], "input_ua": results[name]["input_ua"]} for name in simulated},
    }
    (folder / "table.md").write_text(text)
    (folder / "table.json").write_text(json.dumps(report, indent=2) + "\n")
    say(text.rstrip())
    say(f"predict: wrote {folder / 'table.md'} and {folder / 'table.json'}")
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.predict SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        run(*arguments)
    except (PredictError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
