"""Hold bench of the memory group."""

import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from dibtap.benches import PENDING, BenchError, apply_misses, listed_misses
from dibtap.corners import CornerError, model_header
from dibtap.render import environment
from dibtap.sim import SimulationError, run_deck
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, nominal_corner

CASES = (
    ("plus", 1, "quiescent"),
    ("minus", -1, "quiescent"),
    ("zero", 0, "quiescent"),
    ("plus_reference", 1, "sampled"),
    ("minus_reference", -1, "sampled"),
)
OPERATING_CASES = (("zero", 0), ("plus", 1), ("minus", -1))
GATES = (("gn", "memory_n", "cascode_n", "memn"), ("gp", "memory_p", "cascode_p", "memp"))
TIMING = {
    "gate_open_ns": 200,
    "tie_ns": 204,
    "input_open_ns": 206,
    "dump_close_ns": 208,
    "edge_ns": 1,
    "step_ns": 0.05,
    "stop_ns": 400,
    "max_step_ns": 0.5,
    "window_ns": (350, 400),
}
OPERATING_DEVICES = (
    ("memory_n", "xmn", "memory_n"),
    ("cascode_n", "xmnc", "cascode_n"),
    ("cascode_p", "xmpc", "cascode_p"),
    ("memory_p", "xmp", "memory_p"),
)
PARAMETERS = ("gm", "gds", "gmbs", "cgg", "cgd", "id")
AGREEMENT_BAND = (0.7, 1.4)
RATIOS = ("conductance_ratio", "injection_ratio", "offset_ratio")
CURRENT_TOLERANCE = 0.05
MISS = "hold_agreement"
VOLTAGE_TOLERANCE_V = 0.010


class HoldError(Exception):
    """A hold run that failed or gave an unusable figure."""


# Conductance relation


def cascode_output_conductance(gds_memory, gm_cascode, gmbs_cascode, gds_cascode):
    return gds_memory * gds_cascode / (gm_cascode + gmbs_cascode + gds_cascode + gds_memory)


def hold_error(held_plus_ua, held_minus_ua, current_ua):
    """Relative error of the held difference, which cancels the common offset."""
    if current_ua <= 0:
        raise HoldError(f"the input current is {current_ua} uA")
    return (held_plus_ua - held_minus_ua) / (2.0 * current_ua) - 1.0


def clock_steps_v(supply_v):
    """Swing of each drain switch track at the hold edge."""
    return {"to_in": -supply_v, "to_dump": supply_v}


# Extracted wiring

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def wiring_capacitance(text):
    """Read every capacitor of an extracted netlist as {(net, net): farad}, both orders."""
    capacitance = defaultdict(float)
    count = 0
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        try:
            value = float(match.group(4)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or value < 0:
            raise HoldError(f"unreadable capacitor line: {line.strip()}")
        first, second = match.group(2), match.group(3)
        capacitance[first, second] += value
        capacitance[second, first] += value
        count += 1
    if count == 0:
        raise HoldError("the extracted netlist has no wiring capacitance")
    return capacitance


def net_total(capacitance, net):
    return sum(value for (first, _), value in capacitance.items() if first == net)


# Decks


def bench_corner(spec, sizing):
    """The specification's nominal corner, which must be the one the sizing was made at."""
    corner = nominal_corner(spec)
    name, temperature, supply = (sizing.get(key) for key in ("corner", "temperature_c", "supply_v"))
    numbers = [value for value in (temperature, supply)
               if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)]
    if not isinstance(name, str) or len(numbers) != 2:
        raise HoldError(f"the sizing has no usable corner, temperature_c and supply_v ({name!r}, {temperature!r}, {supply!r})")
    if name != corner.name or not math.isclose(temperature, corner.temperature_c) or not math.isclose(supply, corner.supply_v):
        raise HoldError(
            f"the sizing was made at {name}, {temperature:g} C, {supply:g} V and the specification's corner is"
            f" {corner.name}, {corner.temperature_c:g} C, {corner.supply_v:g} V (run make sizing)"
        )
    return corner


def bench_values(spec, sizing, sizing_path, cell_netlist):
    corner = bench_corner(spec, sizing)
    bias = sizing["bias"]
    return {
        "corner": corner.describe(),
        "model_lines": model_header(corner, models_file(spec)),
        "sizing_path": Path(sizing_path).as_posix(),
        "cell_netlist": Path(cell_netlist).resolve().as_posix(),
        "supply_v": corner.supply_v,
        "vmem_v": bias["vmem_v"],
        "vcn_v": bias["vcn_v"],
        "vcp_v": bias["vcp_v"],
        "start_v": bias["input_quiescent_v"],
    }


def render(template, values):
    return environment().get_template(f"benches/{template}").render(**values)


def run_hold(spec, sizing, sizing_path, cell_netlist, folder):
    """Sample plus, minus and zero input on the cell netlist and return the held currents and sampled voltages."""
    current = unit_input_ua(sizing["bias"]["unit_current_ua"], spec["signal"]["modulation_index"])
    cases = [{"name": name, "current_ua": round(sign * current, 6), "dump": dump} for name, sign, dump in CASES]
    values = dict(bench_values(spec, sizing, sizing_path, cell_netlist), cases=cases, **TIMING)
    expected = [f"held_ua_{name}" for name, *_ in CASES] + [f"sampled_{name}" for name, *_ in CASES]
    print(f"hold: running the hold bench on {cell_netlist} in {folder}")
    figures = run_deck(render("group_hold.sp.j2", values), folder, "group_hold", expected)
    held = {name: figures[f"held_ua_{name}"][-1] for name, *_ in CASES}
    sampled = {name: figures[f"sampled_{name}"][-1] for name, *_ in CASES}
    return current, held, sampled


def run_operating_point(spec, sizing, sizing_path, cell_netlist, folder, cases):
    """Read the stack's small-signal values in the sampling state, one point for each (name, input uA) case."""
    devices = [
        {"name": name, "instance": instance, "model": sizing["devices"][role]["model"]}
        for name, instance, role in OPERATING_DEVICES
    ]
    cases = [{"name": name, "current_ua": round(current, 6)} for name, current in cases]
    values = dict(bench_values(spec, sizing, sizing_path, cell_netlist), devices=devices, parameters=PARAMETERS,
                  cases=cases)
    names = ["v_in"] + [f"{name}_{parameter}" for name, _, _ in OPERATING_DEVICES for parameter in PARAMETERS]
    expected = [f"{case['name']}_{name}" for case in cases for name in names]
    print(f"hold: running the operating points on {cell_netlist} in {folder}")
    figures = run_deck(render("group_op.sp.j2", values), folder, "group_op", expected)
    return {
        case["name"]: {
            name: figures[f"{case['name']}_{name}"][-1] if name == "v_in" else abs(figures[f"{case['name']}_{name}"][-1])
            for name in names
        }
        for case in cases
    }


def hand_values(points, capacitance, current_ua, quiescent_v, supply_v):
    """Conductance and injection parts of the hold error and the offset, from the sampling points and the wiring.

    At each sign the drain steps from the sampled input voltage to the dump
    voltage. The step reaches the held current through the cascoded output
    conductance and through the capacitance from the drain to each held gate.
    """
    current = current_ua * 1e-6
    steps = {}
    kicks = {}
    for case in ("plus", "minus", "zero"):
        point = points[case]
        step = quiescent_v - point["v_in"]
        output = 0.0
        coupling = 0.0
        kicks[case] = 0.0
        for gate, memory, cascode, middle in GATES:
            output += cascode_output_conductance(
                point[f"{memory}_gds"], point[f"{cascode}_gm"], point[f"{cascode}_gmbs"], point[f"{cascode}_gds"]
            )
            gain = (point[f"{cascode}_gm"] + point[f"{cascode}_gmbs"] + point[f"{cascode}_gds"]) / point[f"{cascode}_gds"]
            total = point[f"{memory}_cgg"] + net_total(capacitance, gate)

            # The drain and input wires reach the gate directly, the memory drain only through the cascode
            direct = capacitance[gate, "drain"] + capacitance[gate, "in"]
            through = (point[f"{memory}_cgd"] + capacitance[gate, middle]) / gain
            coupling += point[f"{memory}_gm"] * (direct + through) / total
            clock = sum(step_v * capacitance[gate, line] for line, step_v in clock_steps_v(supply_v).items()) / total

            # A rising P gate lowers the P current, which adds to the sink like a rising N gate
            kicks[case] += point[f"{memory}_gm"] * clock
        steps[case] = ((output + coupling) * step, output * step)
    conductance = hold_error(steps["plus"][0], steps["minus"][0], current) + 1.0
    output_only = hold_error(steps["plus"][1], steps["minus"][1], current) + 1.0
    injection = hold_error(kicks["plus"], kicks["minus"], current) + 1.0
    return {
        "conductance": conductance,
        "output_conductance": output_only,
        "injection": injection,
        "offset_na": (kicks["zero"] + steps["zero"][0]) * 1e9,
        "offset_step_na": steps["zero"][0] * 1e9,
    }


# Checks


def number(figures, name, what):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HoldError(f"no usable {what}: {value!r}")
    return float(value)


def agreement_failures(figures):
    """One message for each ratio of a simulated part to its hand value that is missing or outside the agreement band."""
    low, high = AGREEMENT_BAND
    failures = []
    for name in RATIOS:
        figure = name.replace("_", " ")
        try:
            ratio = number(figures, name, figure)
        except HoldError as error:
            failures.append(str(error))
            continue
        if not low <= ratio <= high:
            failures.append(f"the {figure} is {ratio:.3f}, outside {low} to {high}")
    return failures


def check_agreement(figures):
    """Fail unless every ratio of a simulated part to its hand value lies in the agreement band."""
    failures = agreement_failures(figures)
    if failures:
        raise HoldError(failures[0])


def check_quiescent(point, unit_current_ua, quiescent_v):
    """Fail unless the zero-input point carries the unit current and sits at the sized input voltage."""
    for name, _, _ in OPERATING_DEVICES:
        current_ua = number(point, f"{name}_id", f"{name} current") * 1e6
        deviation = current_ua / unit_current_ua - 1.0
        if abs(deviation) > CURRENT_TOLERANCE:
            raise HoldError(
                f"the {name} current at zero input is {current_ua:.4f} uA, {deviation:+.1%} from the unit current of"
                f" {unit_current_ua} uA (limit {CURRENT_TOLERANCE:.0%})"
            )
    voltage = number(point, "v_in", "input voltage")
    offset_mv = (voltage - quiescent_v) * 1e3
    if abs(offset_mv) > VOLTAGE_TOLERANCE_V * 1e3:
        raise HoldError(
            f"the input voltage at zero input is {voltage:.4f} V, {offset_mv:+.1f} mV from the sized {quiescent_v} V"
            f" (limit {VOLTAGE_TOLERANCE_V * 1e3:g} mV)"
        )


def quiescent_point(spec_path, sizing_path, cell_netlist, folder):
    """Operating point of a cell netlist at zero input with the sized biases."""
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    if not Path(cell_netlist).is_file():
        raise HoldError(f"no netlist {cell_netlist} (run make netlists)")
    return run_operating_point(spec, sizing, sizing_path, cell_netlist, folder, [("zero", 0.0)])["zero"]


# Characterisation


def characterise_hold(spec_path, sizing_path, build):
    build = Path(build)
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    extracted = build / "extracted" / "sitap_group.spice"
    schematic = build / "netlist" / "sitap_group.spice"
    for path, remedy in ((extracted, "run signoff extract signoff/sitap.toml sitap_group"), (schematic, "run make netlists")):
        if not path.is_file():
            raise HoldError(f"no netlist {path} ({remedy})")

    # Simulate the extracted cell and read the schematic's operating points
    folder = build / "hold"
    corner = bench_corner(spec, sizing)
    target = folder / "sitap_group.json"
    target.unlink(missing_ok=True)
    capacitance = wiring_capacitance(extracted.read_text())
    current, held, sampled = run_hold(spec, sizing, sizing_path, extracted, folder / "extracted")
    cases = [(name, sign * current) for name, sign in OPERATING_CASES]
    points = run_operating_point(spec, sizing, sizing_path, schematic, folder / "schematic", cases)
    supply = corner.supply_v
    quiescent = sampled["zero"]
    hand = hand_values(points, capacitance, current, quiescent, supply)

    # Split the hold error into its conductance and injection parts
    total = hold_error(held["plus"], held["minus"], current)
    injection = hold_error(held["plus_reference"], held["minus_reference"], current)
    conductance = total - injection

    # A part whose hand value is zero has no ratio, which fails below
    def ratio(simulated, name):
        return simulated / hand[name] if hand[name] != 0 else None

    modulation_index = spec["signal"]["modulation_index"]
    result = {
        "generator": f"dibtap.hold from {Path(spec_path).as_posix()}, {Path(sizing_path).as_posix()}"
                     f" and {extracted.as_posix()}",
        "corner": corner.name,
        "temperature_c": corner.temperature_c,
        "supply_v": supply,
        "modulation_index": modulation_index,
        "input_current_ua": current,
        "quiescent_v": quiescent,
        "held_ua": held,
        "sampled_v": sampled,
        "offset_na": held["zero"] * 1e3,
        "hold_error": total,
        "conductance_error": conductance,
        "injection_error": injection,
        "hand": hand,
        "conductance_ratio": ratio(conductance, "conductance"),
        "injection_ratio": ratio(injection, "injection"),
        "offset_ratio": ratio(held["zero"] * 1e3, "offset_na"),
    }

    # Print the table
    def shown(value):
        return f"{value:>7.3f}" if value is not None else f"{'none':>7}"

    print(f"hold: sitap_group at {corner.describe()}, {supply:g} V, m = {modulation_index}, i = {current:.4f} uA,"
          f" held at {quiescent:.4f} V")
    print(f"  {'figure':<28} {'extracted':>11} {'hand':>11} {'ratio':>7}")
    print(f"  {'held, plus input uA':<28} {held['plus']:>11.6f}")
    print(f"  {'held, minus input uA':<28} {held['minus']:>11.6f}")
    print(f"  {'offset nA':<28} {result['offset_na']:>11.3f} {hand['offset_na']:>11.3f} {shown(result['offset_ratio'])}")
    print(f"  {'  of which drain step':<28} {'':>11} {hand['offset_step_na']:>11.3f}")
    print(f"  {'hold error %':<28} {total * 100:>11.4f}")
    print(f"  {'conductance part %':<28} {conductance * 100:>11.4f} {hand['conductance'] * 100:>11.4f}"
          f" {shown(result['conductance_ratio'])}")
    print(f"  {'  of which output conductance':<28} {'':>11} {hand['output_conductance'] * 100:>11.4f}")
    print(f"  {'injection part %':<28} {injection * 100:>11.4f} {hand['injection'] * 100:>11.4f}"
          f" {shown(result['injection_ratio'])}")

    # Write the figures only when they agree with the hand values or the disagreement is a listed miss
    failures = apply_misses({MISS: agreement_failures(result)}, [MISS], listed_misses(PENDING))
    if failures:
        raise HoldError("; ".join(failures))
    target.write_text(json.dumps(result, indent=2) + "\n")
    print(f"hold: wrote {target}")
    return result


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.hold SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        characterise_hold(*arguments)
    except (HoldError, BenchError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
