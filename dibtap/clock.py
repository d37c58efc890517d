"""Clock generator check."""

import json
import math
import sys
import time
from functools import partial
from pathlib import Path

from dibtap.corners import CornerError, model_header
from dibtap.render import environment
from dibtap.sim import SimulationError, parallel_workers, run_deck, run_parallel
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

N_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"

# samp runs to the keeper of the FIR's input bus across all nine taps. The wire is met2 of the least
# width over met1 with a neighbour at the least spacing on each side, from the kit's Magic extraction
# rules (18.7 aF/um to met1 below, 134 aF/um of fringe, 100 aF/um to the neighbours, 125 mohm/sq),
# across nine taps of at most 200 um each along the bus. The keeper is the FIR's, a NOR of nine
# inputs whose slowest input is the one nearest vdd.
FIR_TAPS = 9
TAP_PITCH_UM = 200.0
WIRE = {"width_um": 0.14, "af_per_um": 18.7 + 134.0 + 100.0, "ohm_per_square": 0.125}
SAMP_WIRE = {"ff": round(FIR_TAPS * TAP_PITCH_UM * WIRE["af_per_um"] * 1e-3, 1),
             "ohm": round(FIR_TAPS * TAP_PITCH_UM / WIRE["width_um"] * WIRE["ohm_per_square"], 1), "segments": 3}

# Testbench loads. start clocks the sel and code flip-flops, and the gate
# switches and dummies of both halves have their channels at the memory gates'
# quiescent level.
LOAD = {
    "start_ff": 25.0,
    "logic_ff": 10.0,
    "wiring_ff": 15.0,
    "channel_v": 1.05,
    "switches": 4,
    "switch": {"model": N_MODEL, "w_um": 2.0, "l_um": 0.5},
    "dummy": {"model": N_MODEL, "w_um": 1.0, "l_um": 0.5},
    "samp_wire": SAMP_WIRE,
    "keeper": {"inputs": FIR_TAPS, "n": {"model": N_MODEL, "w_um": 0.42, "l_um": 0.5},
               "p": {"model": P_MODEL, "w_um": 0.84, "l_um": 0.5}, "switch": {"model": N_MODEL, "w_um": 1.75, "l_um": 0.5}},
}
CLOCK_MHZ = 3.84
TIMING = {"delay_ns": 10.0, "edge_ns": 1.0, "off_after_ns": 20.0, "quiet_ns": 20.0, "step_ns": 0.02, "max_step_ns": 0.1}
TAPS = (("low", 0), ("high", 1))

LIMITS = {"keeper_ns": 0.7, "skew_ns": 1.0, "edge_min_ns": 0.5, "edge_max_ns": 2.0, "gate_skew_ns": 0.25,
          "rest_fraction": 0.1}
EDGES = (("start", "rise", "start"), ("a1", "rise", "start"), ("p1", "rise", "start"), ("p2", "fall", "start"),
         ("a1", "fall", "end"), ("p1", "fall", "end"), ("p2", "rise", "end"),
         ("gate", "rise", "start"), ("gate_b", "fall", "start"), ("gate", "fall", "end"), ("gate_b", "rise", "end"),
         ("samp", "rise", "start"), ("samp", "fall", "end"), ("keep", "fall", "start"), ("keep", "rise", "end"))
REST_SIGNALS = ("start", "a1", "p1", "p2", "gate", "gate_b", "samp")
RULES = {
    "keeper_ns": ("a1 end to p1 end over the keeper's turn-on", "ns"),
    "keeper_close_ns": ("keeper closed before p1 ends, with samp on the FIR's wire", "ns"),
    "keeper_order_ns": ("keeper closed after the gate line falls", "ns"),
    "p1_to_p2_ns": ("p1 end to p2 start", "ns"),
    "skew_ns": ("p2 end after the other tap's p1 end and the clock skew", "ns"),
    "p2_to_p1_ns": ("p2 end to p1 and a1 start", "ns"),
    "edge_slow_ns": ("slowest gate or gate_b edge", "ns"),
    "edge_fast_ns": ("fastest gate or gate_b edge", "ns"),
    "gate_skew_ns": ("gate to gate_b skew", "ns"),
    "rest_v": ("outputs at rest with en low", "V"),
}
DELAYS = ("start_ns", "a1_end_ns", "p1_end_ns", "p2_start_ns", "p2_end_ns", "p1_start_ns", "a1_start_ns", "samp_off_ns",
          "keep_on_ns")


class ClockError(Exception):
    """A clock check that failed to run, gave an unusable figure or broke a rule."""


def device_table(netlist):
    """Every transistor of the rendered cells, one row each, from the netlist text."""
    rows, cell = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            rows.append({"cell": cell, "name": words[0], "model": words[5], "w_um": float(sizes["w"]),
                         "l_um": float(sizes["l"])})
    return rows


def timing(clock_mhz=CLOCK_MHZ, settings=TIMING):
    period = round(1e3 / clock_mhz, 4)
    edge, delay = settings["edge_ns"], settings["delay_ns"]
    off = delay + period + settings["off_after_ns"]
    quiet = off + settings["quiet_ns"]
    return {"period_ns": period, "edge_ns": edge, "delay_ns": delay, "width_ns": round(period / 2 - edge, 4),
            "off_ns": round(off, 4), "quiet_ns": round(quiet, 4), "stop_ns": round(quiet + period, 4),
            "step_ns": settings["step_ns"], "max_step_ns": settings["max_step_ns"]}


def tap_edges(clock):
    """Mid points of the clk edges that start and end phase 1 of each tap, in the first period."""
    rise = clock["delay_ns"] + clock["edge_ns"] / 2
    fall = rise + clock["period_ns"] / 2
    return {"low": (round(rise, 4), round(fall, 4)), "high": (round(fall, 4), round(rise + clock["period_ns"], 4))}


def build_deck(spec, corner, cell_netlist, clock):
    edges = tap_edges(clock)
    taps = [{"name": name, "phase": phase, "start_edge_ns": edges[name][0], "end_edge_ns": edges[name][1]}
            for name, phase in TAPS]
    values = {"corner": corner, "header": model_header(corner, models_file(spec)),
              "cell_netlist": Path(cell_netlist).resolve().as_posix(), "clock": clock, "load": LOAD, "taps": taps,
              "edges": EDGES, "rest_signals": REST_SIGNALS}
    return environment().get_template("benches/clock_check.sp.j2").render(**values)


def expected_figures():
    names = []
    for tap, _ in TAPS:
        for signal, edge, _ in EDGES:
            names += [f"{tap}_{signal}_{edge}_{suffix}" for suffix in ("ns", "low_ns", "high_ns")]
        names += [f"{tap}_{part}" for part in ("clk_ua", "drv_ua", "clk_off_na", "drv_off_na")]
        names += [f"{tap}_{signal}_rest_v" for signal in REST_SIGNALS]
    return names


def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise ClockError(f"no figure {name}")
    value = values[-1]
    if not math.isfinite(value):
        raise ClockError(f"figure {name} is {value}")
    return value


def tap_figures(figures, tap):
    """Delays from the clk edges, gaps, gate edges and currents of one tap."""
    def at(signal, edge, suffix="ns"):
        return figure(figures, f"{tap}_{signal}_{edge}_{suffix}")

    def span(signal, edge):
        return abs(at(signal, edge, "high_ns") - at(signal, edge, "low_ns"))

    return {
        "start_ns": at("start", "rise"),
        "a1_end_ns": at("a1", "fall"),
        "p1_end_ns": at("p1", "fall"),
        "p2_start_ns": at("p2", "rise"),
        "p2_end_ns": at("p2", "fall"),
        "p1_start_ns": at("p1", "rise"),
        "a1_start_ns": at("a1", "rise"),
        # A phase has ended once its line falls through 10 % of the supply, and starts when it rises through it
        "p1_to_p2_gap_ns": at("p2", "rise", "low_ns") - at("p1", "fall", "low_ns"),
        "p2_to_p1_gap_ns": min(at("p1", "rise", "low_ns"), at("a1", "rise", "low_ns")) - at("p2", "fall", "low_ns"),
        "gate_on_ns": at("gate", "rise"),
        "gate_off_ns": at("gate", "fall"),
        "samp_on_ns": at("samp", "rise"),
        "samp_off_ns": at("samp", "fall"),
        "keep_off_ns": at("keep", "fall"),
        "keep_on_ns": at("keep", "rise"),
        "gate_rise_ns": span("gate", "rise"),
        "gate_fall_ns": span("gate", "fall"),
        "gate_b_rise_ns": span("gate_b", "rise"),
        "gate_b_fall_ns": span("gate_b", "fall"),
        "skew_on_ns": at("gate_b", "fall") - at("gate", "rise"),
        "skew_off_ns": at("gate_b", "rise") - at("gate", "fall"),
        "clk_ua": figure(figures, f"{tap}_clk_ua"),
        "drv_ua": figure(figures, f"{tap}_drv_ua"),
        "clk_off_na": figure(figures, f"{tap}_clk_off_na"),
        "drv_off_na": figure(figures, f"{tap}_drv_off_na"),
        "rest_v": {signal: figure(figures, f"{tap}_{signal}_rest_v") for signal in REST_SIGNALS},
    }


def margins(taps, supply_v, limits=LIMITS):
    """Margin of every rule for both taps; a rule holds while its margin is above zero."""
    result = {}
    for tap, other in (("low", "high"), ("high", "low")):
        found, peer = taps[tap], taps[other]
        edges = [found[name] for name in ("gate_rise_ns", "gate_fall_ns", "gate_b_rise_ns", "gate_b_fall_ns")]
        rest = found["rest_v"]
        highest = max(value for signal, value in rest.items() if signal != "gate_b")
        result[tap] = {
            "keeper_ns": found["p1_end_ns"] - found["a1_end_ns"] - limits["keeper_ns"],
            "keeper_close_ns": found["p1_end_ns"] - found["keep_on_ns"],
            "keeper_order_ns": found["keep_on_ns"] - found["gate_off_ns"],
            "p1_to_p2_ns": found["p1_to_p2_gap_ns"],
            "skew_ns": found["p2_end_ns"] - peer["p1_end_ns"] - limits["skew_ns"],
            "p2_to_p1_ns": found["p2_to_p1_gap_ns"],
            "edge_slow_ns": limits["edge_max_ns"] - max(edges),
            "edge_fast_ns": min(edges) - limits["edge_min_ns"],
            "gate_skew_ns": limits["gate_skew_ns"] - max(abs(found["skew_on_ns"]), abs(found["skew_off_ns"])),
            "rest_v": limits["rest_fraction"] * supply_v - max(highest, supply_v - rest["gate_b"]),
        }
    return result


def worst(results):
    """Least margin of each rule over corners and taps, as (margin, corner, tap)."""
    least = {}
    for corner, by_tap in results.items():
        for tap, found in by_tap.items():
            for rule, margin in found.items():
                if rule not in least or margin < least[rule][0]:
                    least[rule] = (margin, corner, tap)
    return least


def verdict(results):
    """Broken rules, the most broken first; results maps a corner to its margins by tap."""
    broken = sorted((margin, corner, tap, rule) for corner, by_tap in results.items() for tap, found in by_tap.items()
                    for rule, margin in found.items() if not margin > 0)
    lines = []
    for margin, corner, tap, rule in broken:
        text, unit = RULES[rule]
        lines.append(f"{corner} phase {tap}: {text} misses by {-margin:.3f} {unit}")
    return lines


def check_corner(spec, corner, cell_netlist, clock, folder):
    usage = {}
    try:
        deck = build_deck(spec, corner, cell_netlist, clock)
        figures = run_deck(deck, Path(folder) / corner.name, "clock", expected_figures(), usage)
        taps = {tap: tap_figures(figures, tap) for tap, _ in TAPS}
    except (SimulationError, CornerError, ClockError) as error:
        raise ClockError(f"{corner.name}: {error}") from None
    return {"cpu_s": round(usage["cpu_s"], 2), "taps": taps, "margins": margins(taps, corner.supply_v)}


def print_tables(results, say):
    say(f"  {'corner':<8} {'phase':<5} " + " ".join(f"{name[:-3].replace('_', ' '):>9}" for name in DELAYS))
    for name, result in results.items():
        for tap, found in result["taps"].items():
            say(f"  {name:<8} {tap:<5} " + " ".join(f"{found[key]:>9.3f}" for key in DELAYS))
    say("  ns from the 50 % point of the clk edge to the 50 % point of each line")
    rules = list(RULES)
    say(f"  {'corner':<8} {'phase':<5} " + " ".join(f"{rule.rsplit('_', 1)[0].replace('_', ' '):>12}" for rule in rules))
    for name, result in results.items():
        for tap, found in result["margins"].items():
            say(f"  {name:<8} {tap:<5} " + " ".join(f"{found[rule]:>12.3f}" for rule in rules))
    say("  margin of each rule, ns (rest in V), above zero where it holds")
    columns = ("gate_rise_ns", "gate_fall_ns", "gate_b_rise_ns", "gate_b_fall_ns", "skew_on_ns", "skew_off_ns",
               "gate_on_ns", "gate_off_ns")
    say(f"  {'corner':<8} {'phase':<5} " + " ".join(f"{key[:-3].replace('_', ' '):>11}" for key in columns)
        + f" {'clk uA':>8} {'drv uA':>8} {'off nA':>8} {'cpu s':>6}")
    for name, result in results.items():
        for tap, found in result["taps"].items():
            say(f"  {name:<8} {tap:<5} " + " ".join(f"{found[key]:>11.3f}" for key in columns)
                + f" {found['clk_ua']:>8.3f} {found['drv_ua']:>8.3f} {found['clk_off_na'] + found['drv_off_na']:>8.2f}"
                  f" {result['cpu_s']:>6.1f}")
    say("  gate edges 10 to 90 % and skew of gate_b at 50 % in ns, supply current of each tap's generator and driver")


def run(spec_path, sizing_path, build, names=None, say=print):
    spec = load_spec(spec_path)
    corners = spec_corners(spec)
    if names is not None:
        unknown = sorted(set(names) - {corner.name for corner in corners})
        if unknown:
            raise ClockError(f"no corner {', '.join(unknown)} in {spec['process']['corners']}")
        corners = [corner for corner in corners if corner.name in names]
    build = Path(build)

    # Read the rendered cell
    values = load_sizing(sizing_path)["clock"]
    cell_netlist = build / "netlist" / "sitap_clk.spice"
    if not cell_netlist.is_file():
        raise ClockError(f"no netlist {cell_netlist} (run make netlists)")
    say(f"clock: read {cell_netlist}, delay line of {len(values['delay_line'])} stages with taps {values['taps']}")

    # Simulate every corner in parallel
    folder = build / "clock"
    clock = timing()
    workers = parallel_workers(len(corners))
    say(f"clock: simulating sitap_clk and sitap_gdrv at {len(corners)} corner(s) on {workers} worker(s) in {folder}")
    started = time.monotonic()
    found = run_parallel([partial(check_corner, spec, corner, cell_netlist, clock, folder) for corner in corners], workers)
    results = {corner.name: result for corner, result in zip(corners, found)}
    say(f"clock: took {time.monotonic() - started:.1f} s")
    print_tables(results, say)

    # Judge and write the report
    by_corner = {name: result["margins"] for name, result in results.items()}
    failures = verdict(by_corner)
    least = worst(by_corner)
    report = {
        "generator": f"dibtap.clock from {spec_path} and {sizing_path}",
        "netlist": cell_netlist.as_posix(),
        "clock_mhz": CLOCK_MHZ,
        "limits": LIMITS,
        "loads": LOAD,
        "devices": device_table(cell_netlist.read_text()),
        "delay_line": {"stages": values["delay_line"], "taps": values["taps"]},
        "corners": results,
        "worst": {rule: {"margin": margin, "corner": corner, "phase": tap} for rule, (margin, corner, tap) in least.items()},
        "failures": failures,
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    for rule, (margin, corner, tap) in least.items():
        text, unit = RULES[rule]
        say(f"clock: least margin of {text}: {margin:+.3f} {unit} at {corner} phase {tap}")
    say(f"clock: wrote {folder / 'report.json'}")
    if failures:
        more = f" and {len(failures) - 1} more" if len(failures) > 1 else ""
        raise ClockError(f"FAIL {failures[0]}{more}")
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.clock SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        run(*arguments)
    except (ClockError, SpecError, CornerError, SizingError) as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
