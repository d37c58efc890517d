"""Breakdown of the two-transfer error."""

import hashlib
import json
import math
import re
import sys
import time
from pathlib import Path

from dibtap.benches import BenchError, local_deck
from dibtap.corners import CornerError, model_header
from dibtap.hold import CASES as HOLD_CASES, TIMING as HOLD_TIMING, hold_error, render as render_hold
from dibtap.predict import PredictError, run_corner as run_chain
from dibtap.sim import SimulationError, run_deck, run_parallel, worker_count
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

# ff_cold sets the margin, tt is the reference point
CORNERS = ("ff_cold", "tt")
COUPLINGS = (("gn", "drain"), ("gp", "drain"), ("gn", "to_in"), ("gp", "to_in"))
# Capacitance added from a memory gate of each half, in fF, at each corner
STEPS_FF = {"ff_cold": (1.0, 2.0), "tt": (1.0,)}
# The slopes from 0 to 1 fF and from 0 to 2 fF must agree this closely, or the per-fF figure is not a constant
LINEARITY_LIMIT = 0.15
# Slopes below this many % per fF are too small for their ratio to mean anything
SLOPE_FLOOR_PCT = 0.005
# Capacitance a unit of the third review's extracted sitap_group, in aF
EXTRACTED_AF = {("gn", "drain"): 11.0, ("gn", "to_in"): 5.5}
TWOCELL_FIGURE = "error_signed_pct"
# Edge of the shaped gate switch drive, as the group chain's
EDGE_NS = 1.0
# Start the shaped edge where the gate line leaves its rail. One started at the line's mid-point opened the switch
# after the keeper had taken the input bus (-4.5 % at ff_cold), and even this start opens it about 0.2 ns after the
# keeper, so the shaped edges also run with the keeper delayed.
EDGE_START = 0.9
# Delay added to the keeper's switches, short of the input switches' opening, alone and beside the shaped edges
KEEPER_DELAY_NS = 0.4
SHAPED_KEEPER_DELAY_NS = 0.7
# A wider dummy than the sized one, for the slope of the error against the dummy's width
DUMMY_UM = 1.15


class BreakdownError(Exception):
    """A breakdown run that failed or gave an unusable figure."""


# Arithmetic


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BreakdownError(f"{what} is not a finite number: {value!r}")
    return float(value)


def switch_parts(real_pct, ideal_pct):
    """Conductance and injection parts of a two-transfer error from the runs with real and ideal gate switches."""
    real = finite(real_pct, "the error with real gate switches")
    ideal = finite(ideal_pct, "the error with ideal gate switches")
    return {"total": real, "conductance": ideal, "injection": real - ideal}


def hold_parts(held, current_ua):
    """Drain-step and dump-node parts of one transfer from the hold bench's held currents.

    The dump-node part is the error with the drain held at its own sampled
    voltage, and the drain step is what the move to the quiescent voltage adds.
    """
    for name, *_ in HOLD_CASES:
        finite(held.get(name), f"the held current of case {name}")
    total = hold_error(held["plus"], held["minus"], current_ua)
    dump_node = hold_error(held["plus_reference"], held["minus_reference"], current_ua)
    return {"total": 100.0 * total, "dump_node": 100.0 * dump_node, "drain_step": 100.0 * (total - dump_node)}


def residual(total_pct, parts_pct):
    """What a total leaves over the sum of its named parts."""
    total = finite(total_pct, "the total")
    if not parts_pct:
        raise BreakdownError("no parts to subtract")
    return total - sum(finite(value, f"the part {name}") for name, value in parts_pct.items())


def slopes(base_pct, shifted_pct):
    """Change of the error per fF from the run without added capacitance to each run with it.

    shifted_pct maps the added capacitance in fF to the error. The slopes
    come back in order of capacitance.
    """
    base = finite(base_pct, "the error without added capacitance")
    if not shifted_pct:
        raise BreakdownError("no run with added capacitance")
    result = []
    for farad_ff in sorted(shifted_pct):
        step = finite(farad_ff, "the added capacitance")
        if step <= 0:
            raise BreakdownError(f"an added capacitance of {step:g} fF gives no slope")
        result.append((step, (finite(shifted_pct[farad_ff], f"the error with {step:g} fF") - base) / step))
    return result


def linearity(slope_points, limit=LINEARITY_LIMIT, floor_pct=SLOPE_FLOOR_PCT):
    """Spread of the slopes against the first one, and whether it lies within the limit.

    A single slope cannot be judged and gives None. Slopes that all lie
    below the floor count as linear, because their ratio is noise.
    """
    values = [finite(value, "a slope") for _, value in slope_points]
    if len(values) < 2:
        return None, None
    first = values[0]
    spread = max(abs(value - first) for value in values)
    if max(abs(value) for value in values) < floor_pct:
        return spread, True
    if first == 0:
        return math.inf, False
    relative = spread / abs(first)
    return relative, relative <= limit


def predicted_shift(slope_table, capacitance_ff):
    """Shift of the two-transfer error from capacitance on the memory gates, from the slopes in % per fF."""
    if not capacitance_ff:
        raise BreakdownError("no capacitance to predict from")
    total = 0.0
    for coupling, farad_ff in capacitance_ff.items():
        if coupling not in slope_table:
            raise BreakdownError(f"no slope for {coupling[0]} to {coupling[1]}")
        total += finite(slope_table[coupling], f"the slope of {coupling[0]} to {coupling[1]}") * finite(
            farad_ff, f"the capacitance of {coupling[0]} to {coupling[1]}")
    return total


# Cells of the variants

IDEAL_SWITCH = """* sitap_gsw: ideal gate switch, bench only
* Written by dibtap.breakdown in place of the rendered cell, so that the gates receive no channel charge
.subckt sitap_gsw in gate phase phase_b vss
.model breakdown_gate_switch sw vt={threshold:g} vh=0.1 ron=100 roff=1e15
sswitch in gate phase vss breakdown_gate_switch
.ends sitap_gsw
"""
SHAPED_LINES = """* straight edges from where the gate line leaves its rail, bench only
bsharp sharp vss v = v(phase, vss) > {threshold:g} ? {supply:g} : 0
aedge sharp shaped breakdown_edge
.model breakdown_edge slew(rise_slope={slope:g} fall_slope={slope:g})
bshaped shaped_b vss v = {supply:g} - v(shaped, vss)
"""
GROUP_INSTANCE = re.compile(r"^(x\S+ .*) sitap_group\s*$", re.M)


def ideal_switch_cell(supply_v):
    return IDEAL_SWITCH.format(threshold=supply_v / 2)


def shaped_switch_cell(switch_text, supply_v, edge_ns):
    """The rendered gate switch driven by straight edges of edge_ns, the dummy by their inverse.

    Each edge starts as the gate line leaves the supply rail, so the switch
    opens no later than the rendered one and the keeper still takes the bus
    after it.
    """
    replaced = switch_text
    for old, new in (("XSW in phase gate ", "XSW in shaped gate "), ("XDUMMY gate phase_b gate ", "XDUMMY gate shaped_b gate ")):
        if replaced.count(old) != 1:
            raise BreakdownError(f"the gate switch's netlist has no single line starting {old.strip()!r}")
        replaced = replaced.replace(old, new)
    if replaced.count(".ends sitap_gsw") != 1:
        raise BreakdownError("the gate switch's netlist has no single .ends sitap_gsw")
    lines = SHAPED_LINES.format(threshold=EDGE_START * supply_v, supply=supply_v, slope=supply_v / (edge_ns * 1e-9))
    return replaced.replace(".ends sitap_gsw", lines + ".ends sitap_gsw")


def dummy_switch_cell(switch_text, width_um):
    """The rendered gate switch with its dummy drawn width_um wide."""
    pattern = re.compile(r"^(XDUMMY gate phase_b gate vss \S+ w=)(\S+)( .*)$", re.M)
    found = pattern.findall(switch_text)
    if len(found) != 1:
        raise BreakdownError("the gate switch's netlist has no single dummy line")
    finite(width_um, "the dummy width")
    return pattern.sub(lambda match: f"{match.group(1)}{width_um:g}{match.group(3)}", switch_text)


def delayed_keeper_cell(keeper_text, delay_ns):
    """The rendered keeper with its bus switches closing about delay_ns later."""
    replaced = keeper_text
    for old, new in (("XKEEP_P inp keep dump ", "XKEEP_P inp keepd dump "), ("XKEEP_N inn keep dump ", "XKEEP_N inn keepd dump ")):
        if replaced.count(old) != 1:
            raise BreakdownError(f"the keeper's netlist has no single line starting {old.strip()!r}")
        replaced = replaced.replace(old, new)
    if replaced.count(".ends sitap_keep") != 1:
        raise BreakdownError("the keeper's netlist has no single .ends sitap_keep")
    delay = finite(delay_ns, "the keeper delay")

    # Delay through a buffered RC, because an ideal delay line stopped the run on a too small time step
    # The RC's output reaches the switches' threshold, about 55 % of the swing, after 0.8 time constants.
    lines = (f"* keeper delayed by about {delay:g} ns, bench only\nebreakdown keepe vss keep vss 1\n"
             f"rbreakdown keepe keepd 10k\ncbreakdown keepd vss {delay * 1e-9 / 0.8 / 10e3 * 1e12:.4g}p\n")
    return replaced.replace(".ends sitap_keep", lines + ".ends sitap_keep")


def probe_half(half_text, group_text, gate, node, farad_ff, units):
    """The half's netlist with farad_ff from gate to node, the drain share spread over every unit."""
    if node not in ("drain", "to_in") or gate not in ("gn", "gp"):
        raise BreakdownError(f"no coupling from {gate} to {node}")
    if half_text.count(".ends sitap_half") != 1:
        raise BreakdownError("the half's netlist has no single .ends sitap_half")
    if node == "to_in":
        line = f"cbreakdown {gate} to_in {farad_ff:g}f\n"
        return half_text.replace(".ends sitap_half", f"* added coupling, bench only\n{line}.ends sitap_half")

    # Give every unit its share in a renamed copy of the group
    half, count = GROUP_INSTANCE.subn(r"\1 sitap_group_probe", half_text)
    if count != units:
        raise BreakdownError(f"the half's netlist has {count} unit instances, not {units}")
    match = re.search(r"^\.subckt sitap_group .*?^\.ends sitap_group\s*$", group_text, re.M | re.S)
    if not match:
        raise BreakdownError("the group's netlist has no sitap_group subcircuit")
    share = f"cbreakdown {gate} drain {farad_ff / units:.6g}f\n"
    probe = match.group(0).replace(".subckt sitap_group ", ".subckt sitap_group_probe ", 1)
    probe = probe.replace(".ends sitap_group", f"* added coupling, bench only\n{share}.ends sitap_group_probe")
    return half + "\n" + probe + "\n"


def variant_deck(deck, replacements):
    """The deck with the include of each named cell pointed at its replacement."""
    lines = deck.splitlines()
    for cell, path in replacements.items():
        pattern = re.compile(rf'^\.include "[^"]*/{cell}\.spice"$')
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BreakdownError(f"the deck includes {cell} {len(found)} times, not once")
        lines[found[0]] = f'.include "{Path(path).resolve().as_posix()}"'
    return "\n".join(lines) + "\n"


# Runs


def twocell_jobs(corners):
    """(name, corner, switches, coupling, farad_ff) of every twocell run."""
    jobs = []
    for name in corners:
        jobs.append((f"{name}_real", name, "real", None, 0.0))
        jobs.append((f"{name}_ideal", name, "ideal", None, 0.0))
        jobs.append((f"{name}_edges", name, "edges", None, 0.0))
        jobs.append((f"{name}_dummy_{DUMMY_UM:g}um", name, "dummy", None, 0.0))
        jobs.append((f"{name}_keeper", name, "keeper", None, 0.0))
        jobs.append((f"{name}_edges_keeper", name, "edges_keeper", None, 0.0))
        for gate, node in COUPLINGS:
            for farad_ff in STEPS_FF[name]:
                jobs.append((f"{name}_{gate}_{node}_{farad_ff:g}ff", name, "real", (gate, node), farad_ff))
    return jobs


def twocell_run(job, deck, corner, models, netlists, folder, units):
    label, _, switches, coupling, farad_ff = job
    cells = Path(folder) / "cells" / label
    cells.mkdir(parents=True, exist_ok=True)
    replacements = {}
    if switches in ("keeper", "edges_keeper"):
        path = cells / "sitap_keep.spice"
        delay = KEEPER_DELAY_NS if switches == "keeper" else SHAPED_KEEPER_DELAY_NS
        path.write_text(delayed_keeper_cell((netlists / "sitap_keep.spice").read_text(), delay))
        replacements["sitap_keep"] = path
    if switches not in ("real", "keeper"):
        path = cells / "sitap_gsw.spice"
        rendered = (netlists / "sitap_gsw.spice").read_text()
        cells_text = {"ideal": lambda: ideal_switch_cell(corner.supply_v),
                      "edges": lambda: shaped_switch_cell(rendered, corner.supply_v, EDGE_NS),
                      "edges_keeper": lambda: shaped_switch_cell(rendered, corner.supply_v, EDGE_NS),
                      "dummy": lambda: dummy_switch_cell(rendered, DUMMY_UM)}
        path.write_text(cells_text[switches]())
        replacements["sitap_gsw"] = path
    if coupling is not None:
        path = cells / "sitap_half.spice"
        path.write_text(probe_half((netlists / "sitap_half.spice").read_text(),
                                   (netlists / "sitap_group.spice").read_text(), *coupling, farad_ff, units))
        replacements["sitap_half"] = path
    text = variant_deck(local_deck(deck, corner, models), replacements)

    # Reuse a finished run whose deck and cells are the same as this one's
    run_folder = Path(folder) / "twocell" / label
    digest = hashlib.sha256("".join([text] + [Path(path).read_text() for path in replacements.values()])
                            .encode()).hexdigest()
    done = run_folder / "result.json"
    if done.is_file():
        result = json.loads(done.read_text())
        if result.get("digest") == digest:
            print(f"breakdown: twocell {label}: {result['error_pct']:+.4f} % from the finished run in {run_folder}",
                  flush=True)
            return {"error_pct": finite(result["error_pct"], f"the stored error of {label}"), "cpu_s": result["cpu_s"]}
    done.unlink(missing_ok=True)
    usage = {}
    started = time.monotonic()
    figures = run_deck(text, run_folder, "twocell", ("error_pct", TWOCELL_FIGURE), usage)
    error = finite(figures[TWOCELL_FIGURE][-1], f"the twocell error of {label}")
    print(f"breakdown: twocell {label}: {error:+.4f} % ({usage['cpu_s']:.1f} s CPU, {time.monotonic() - started:.0f} s)",
          flush=True)
    result = {"error_pct": error, "cpu_s": round(usage["cpu_s"], 1)}
    done.write_text(json.dumps(dict(result, digest=digest)) + "\n")
    return result


def hold_run(spec, sizing, sizing_path, cell_netlist, corner, folder):
    """The hold bench of hold.py on the rendered group at one corner's biases."""
    point = sizing["corners"][corner.name]
    current = unit_input_ua(sizing["bias"]["unit_current_ua"], spec["signal"]["modulation_index"])
    cases = [{"name": name, "current_ua": round(sign * current, 6), "dump": dump} for name, sign, dump in HOLD_CASES]
    values = dict(
        HOLD_TIMING,
        corner=corner.describe(),
        model_lines=model_header(corner, models_file(spec)),
        sizing_path=Path(sizing_path).as_posix(),
        cell_netlist=Path(cell_netlist).resolve().as_posix(),
        supply_v=corner.supply_v,
        vmem_v=point["vmem_v"],
        vcn_v=point["vcn_v"],
        vcp_v=point["vcp_v"],
        start_v=point["input_quiescent_v"],
        cases=cases,
    )
    expected = [f"held_ua_{name}" for name, *_ in HOLD_CASES] + [f"sampled_{name}" for name, *_ in HOLD_CASES]
    figures = run_deck(render_hold("group_hold.sp.j2", values), Path(folder) / "hold" / corner.name, "group_hold",
                       expected)
    held = {name: figures[f"held_ua_{name}"][-1] for name, *_ in HOLD_CASES}
    parts = hold_parts(held, round(current, 6))
    step_mv = 1e3 * (figures["sampled_zero"][-1] - figures["sampled_plus"][-1])
    print(f"breakdown: hold at {corner.name}: drain step {parts['drain_step']:+.4f} %, dump node"
          f" {parts['dump_node']:+.4f} % a transfer", flush=True)
    return dict(parts, held_ua=held, plus_step_mv=step_mv)


# Tables


def corner_summary(name, twocell, chain, hold, dummy_um):
    """Parts of one corner's two-transfer error."""
    def error(label):
        run = twocell.get(f"{name}_{label}")
        if not isinstance(run, dict):
            raise BreakdownError(f"no twocell run {name}_{label}")
        return finite(run.get("error_pct"), f"the twocell error of {name}_{label}")

    tap = switch_parts(error("real"), error("ideal"))
    group = switch_parts(chain["error_pct_sitap_gsw"], chain["error_pct_ideal"])
    shaped = switch_parts(error("edges"), error("ideal"))
    shaped_late = switch_parts(error("edges_keeper"), error("ideal"))
    rows = {
        "tap_total": tap["total"],
        "tap_conductance": tap["conductance"],
        "tap_injection": tap["injection"],
        "shaped_injection": shaped["injection"],
        "shaped_late_injection": shaped_late["injection"],
        "generator_edges": residual(tap["total"], {"shaped": shaped_late["total"]}),
        "keeper_delay": residual(error("keeper"), {"real": tap["total"]}),
        "group_conductance": group["conductance"],
        "group_injection": group["injection"],
        "tap_conductance_over_group": residual(tap["conductance"], {"group": group["conductance"]}),
        "tap_injection_over_group": residual(tap["injection"], {"group": group["injection"]}),
        "hold_drain_step": hold["drain_step"],
        "hold_dump_node": hold["dump_node"],
    }

    # Slopes against the dummy's width and the added coupling
    widened = finite(DUMMY_UM - finite(dummy_um, "the sized dummy width"), "the dummy's widening")
    (_, dummy_slope), = slopes(tap["total"], {widened: error(f"dummy_{DUMMY_UM:g}um")})
    sensitivity = {}
    for gate, node in COUPLINGS:
        shifted = {farad_ff: error(f"{gate}_{node}_{farad_ff:g}ff") for farad_ff in STEPS_FF[name]}
        points = slopes(tap["total"], shifted)
        spread, linear = linearity(points)
        sensitivity[f"{gate}_{node}"] = {"slopes": points, "per_ff": points[0][1], "spread": spread, "linear": linear}
    table = {(gate, node): sensitivity[f"{gate}_{node}"]["per_ff"] for gate, node in COUPLINGS}
    extracted = predicted_shift(table, {coupling: 31 * farad_af / 1e3 for coupling, farad_af in EXTRACTED_AF.items()})
    return {"parts": rows, "sensitivity": sensitivity, "extracted_shift": extracted, "dummy_per_um": dummy_slope}


PART_LABELS = (
    ("tap_total", "two-transfer error, real gate switches", "twocell"),
    ("tap_conductance", "with ideal gate switches (conductance part)", "twocell"),
    ("tap_injection", "injection part (real less ideal)", "twocell"),
    ("shaped_injection", "injection part with 1 ns edges from where the gate line leaves its rail", "twocell"),
    ("shaped_late_injection", f"the same with the keeper {SHAPED_KEEPER_DELAY_NS:g} ns later", "twocell"),
    ("generator_edges", "real less shaped edges, keeper later", "twocell"),
    ("keeper_delay", f"change with the keeper {KEEPER_DELAY_NS:g} ns later", "twocell"),
    ("group_conductance", "conductance part, group chain", "group_predict"),
    ("group_injection", "injection part, group chain", "group_predict"),
    ("tap_conductance_over_group", "conductance, tap less group chain", "twocell, group_predict"),
    ("tap_injection_over_group", "injection, tap less group chain", "twocell, group_predict"),
    ("hold_drain_step", "drain-step part of one transfer", "group_hold"),
    ("hold_dump_node", "dump-node part of one transfer", "group_hold"),
)


def markdown(summary, command):
    names = list(summary)
    lines = [
        "# Breakdown of the two-transfer error",
        "",
        f"This file is generated by `{command}`.",
        "",
        "| Part (%) | Bench | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for key, label, bench in PART_LABELS:
        lines.append(f"| {label} | {bench} | " + " | ".join(f"{summary[name]['parts'][key]:+.4f}" for name in names) + " |")
    lines += ["", "| Added from | to | " + " | ".join(f"{name} % per fF" for name in names) + " | slopes at 1 and 2 fF agree |",
              "|---|---|" + "---|" * len(names) + "---|"]
    for gate, node in COUPLINGS:
        key = f"{gate}_{node}"
        verdicts = []
        for name in names:
            linear = summary[name]["sensitivity"][key]["linear"]
            if linear is not None:
                spread = summary[name]["sensitivity"][key]["spread"]
                verdicts.append(f"{name}: {'yes' if linear else 'no'} ({spread:.3f})")
        lines.append(f"| `{gate}` | `{node}` | "
                     + " | ".join(f"{summary[name]['sensitivity'][key]['per_ff']:+.4f}" for name in names)
                     + f" | {', '.join(verdicts) or 'not run'} |")
    lines += ["", f"Slope against the dummy's width, from the sized width to {DUMMY_UM:g} um: "
              + ", ".join(f"{name} {summary[name]['dummy_per_um']:+.3f} % per um" for name in names) + "."]
    lines += ["", "Shift predicted for the third review's extracted unit (11 aF from the drain and 5.5 aF from `to_in`"
              " to `gn`, a unit of 31): " + ", ".join(f"{name} {summary[name]['extracted_shift']:+.3f} %" for name in names)
              + "."]
    return "\n".join(lines) + "\n"


def run(spec_path, sizing_path, build, corners=CORNERS):
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    build = Path(build)
    netlists = build / "netlist"
    deck_path = build / "benches" / "twocell.sp"
    for path, remedy in ((deck_path, "make decks"), (netlists / "sitap_half.spice", "make netlists"),
                         (netlists / "sitap_group.spice", "make netlists")):
        if not path.is_file():
            raise BreakdownError(f"no {path} (run {remedy})")
    known = {corner.name: corner for corner in spec_corners(spec)}
    missing = [name for name in corners if name not in known or name not in sizing["corners"]]
    if missing:
        raise BreakdownError(f"no corner {', '.join(missing)} in the specification or the sizing")
    folder = build / "breakdown"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "breakdown.json"):
        (folder / name).unlink(missing_ok=True)
    deck = deck_path.read_text()
    models = models_file(spec)
    units = sizing["units"]

    # Run the group benches, then every twocell variant
    workers = max(1, worker_count())
    started = time.monotonic()
    print(f"breakdown: group benches at {', '.join(corners)} on {workers} worker(s) in {folder}", flush=True)
    cell_netlist = netlists / "sitap_group.spice"
    chains = dict(zip(corners, run_parallel(
        [lambda name=name: run_chain(spec, sizing, sizing_path, cell_netlist, known[name], folder / "chain", print)
         for name in corners], workers)))
    holds = dict(zip(corners, run_parallel(
        [lambda name=name: hold_run(spec, sizing, sizing_path, cell_netlist, known[name], folder) for name in corners],
        workers)))
    jobs = twocell_jobs(corners)
    print(f"breakdown: {len(jobs)} twocell runs on {workers} worker(s)", flush=True)
    results = dict(zip([job[0] for job in jobs], run_parallel(
        [lambda job=job: twocell_run(job, deck, known[job[1]], models, netlists, folder, units) for job in jobs], workers)))

    # Take each corner apart
    dummy_um = sizing["devices"]["switch_dummy"]["w_um"]
    summary = {name: corner_summary(name, results, chains[name]["unit"], holds[name], dummy_um) for name in corners}
    command = f"python -m dibtap.breakdown {Path(spec_path).as_posix()} {Path(sizing_path).as_posix()} {build.as_posix()}"
    text = markdown(summary, command)
    report = {
        "generator": command,
        "twocell": results,
        "chain": {name: chains[name]["unit"] for name in corners},
        "hold": holds,
        "summary": {name: {**value, "sensitivity": {key: dict(item, slopes=[list(pair) for pair in item["slopes"]])
                                                   for key, item in value["sensitivity"].items()}}
                    for name, value in summary.items()},
        "cpu_s": round(sum(result["cpu_s"] for result in results.values()), 1),
    }
    (folder / "breakdown.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "table.md").write_text(text)
    print(text.rstrip())
    print(f"breakdown: took {time.monotonic() - started:.0f} s, twocell runs {report['cpu_s']:.0f} s of CPU;"
          f" wrote {folder / 'table.md'} and {folder / 'breakdown.json'}")
    bent = [f"{name} {key}" for name, value in summary.items() for key, item in value["sensitivity"].items()
            if item["linear"] is False]
    if bent:
        raise BreakdownError(f"the slopes at 1 and 2 fF disagree by more than {LINEARITY_LIMIT:.0%}: {', '.join(bent)}")
    return report


def run_dummy(spec_path, sizing_path, build, corners):
    """The error with the sized and the widened dummy at further corners, and its slope against the width."""
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    build = Path(build)
    netlists = build / "netlist"
    deck_path = build / "benches" / "twocell.sp"
    if not deck_path.is_file():
        raise BreakdownError(f"no {deck_path} (run make decks)")
    known = {corner.name: corner for corner in spec_corners(spec)}
    missing = [name for name in corners if name not in known]
    if not corners or missing:
        raise BreakdownError(f"no corner {', '.join(missing) or 'named'} in the specification")
    deck = deck_path.read_text()
    folder = build / "breakdown"
    jobs = [job for name in corners for job in ((f"{name}_real", name, "real", None, 0.0),
                                                 (f"{name}_dummy_{DUMMY_UM:g}um", name, "dummy", None, 0.0))]
    print(f"breakdown: {len(jobs)} twocell runs with the sized and the widened dummy", flush=True)
    results = dict(zip([job[0] for job in jobs], run_parallel(
        [lambda job=job: twocell_run(job, deck, known[job[1]], models_file(spec), netlists, folder, sizing["units"])
         for job in jobs])))
    widened = DUMMY_UM - sizing["devices"]["switch_dummy"]["w_um"]
    found = {}
    for name in corners:
        (_, slope), = slopes(results[f"{name}_real"]["error_pct"], {widened: results[f"{name}_dummy_{DUMMY_UM:g}um"]["error_pct"]})
        found[name] = {"error_pct": results[f"{name}_real"]["error_pct"], "dummy_per_um": slope}
        print(f"breakdown: {name}: {found[name]['error_pct']:+.4f} % with the sized dummy, {slope:+.3f} % per um of dummy")
    (folder / "dummy.json").write_text(json.dumps({"generator": f"python -m dibtap.breakdown {spec_path} {sizing_path}"
                                                                f" {build.as_posix()} --dummy {' '.join(corners)}",
                                                   "corners": found}, indent=2) + "\n")
    return found


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) < 3 or (len(arguments) > 3 and arguments[3] != "--dummy"):
        print("usage: python -m dibtap.breakdown SPEC SIZING BUILD [--dummy CORNER ...]", file=sys.stderr)
        return 2
    try:
        if len(arguments) > 3:
            run_dummy(*arguments[:3], arguments[4:])
        else:
            run(*arguments)
    except (BreakdownError, BenchError, PredictError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
