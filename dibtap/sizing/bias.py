"""Cascode bias and vmem at every corner."""

import itertools

import numpy as np
from scipy.optimize import brentq

from dibtap.equations.headroom import window_function
from dibtap.equations.input_range import peak_input, quiescent, quiescent_function
from dibtap.sizing.tables import DesignError, current_per_um, gate_voltage, saturation_voltage

QUIESCENT = quiescent_function()
PEAK_RATIO = float(peak_input() / quiescent)
WINDOW = window_function()
# Multiples of half the unit current, which the bias mirror gives exactly from ibias
STACK_CURRENTS = (0.5, 1.0, 2.0, 4.0, 8.0)
STACK_TOP_UNITS = (0, 1, 2, 4)
STACK_BOTTOM_UNITS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)
# The chosen vcn stack is drawn four times over at its own current density, which leaves its voltage
# and lets vcn recover from the drain switch edges within the settling budget at the hot corners
STACK_SCALE = {"n": 4, "p": 1}
MARGIN_TIE_V = 0.005


# Currents


def class_ab_current_ua(full_scale_ua, max_modulation_index):
    """Quiescent current J_AB, with the peak input at 4 J_AB for m = 1."""
    return QUIESCENT(full_scale_ua, max_modulation_index)


def unit_current_ua(j_ab_ua, units):
    return j_ab_ua / units


def spec_currents(spec):
    """J_AB and the unit current that the specification's full scale sets."""
    j_ab = class_ab_current_ua(spec["signal"]["full_scale_ua"], spec["memory"]["max_modulation_index"])
    return j_ab, unit_current_ua(j_ab, spec["array"]["units"])


def unit_input_ua(unit_current, modulation_index):
    """Input current of one unit at index m, a share of the half's 4 m J_AB."""
    return PEAK_RATIO * modulation_index * unit_current


def replica_current_ua(replica_units, j_ab_ua, units):
    return replica_units * j_ab_ua / units


# Bias checks


def check_bias(vmem_v, vcn_v, vcp_v, supply_v, where=""):
    prefix = f"{where}: " if where else ""
    if vmem_v > supply_v:
        raise DesignError(f"{prefix}vmem {vmem_v:.3f} V is above the {supply_v} V supply")
    if vcn_v > supply_v:
        raise DesignError(f"{prefix}vcn {vcn_v:.3f} V is above the {supply_v} V supply")
    if vcp_v < 0:
        raise DesignError(f"{prefix}vcp {vcp_v:.3f} V is below ground")


def window_margin_v(value, window):
    """Distance from value to the nearer edge of window, negative outside it."""
    low, high = window
    return min(value - low, high - value)


# Operating points


def input_voltage(table, devices, vmem_v, current_ua, name):
    """Input node voltage of one sampling unit that takes current_ua, from the N and P curves."""
    curves = table["curves"]
    width_n, width_p = devices["memory_n"]["w_um"], devices["memory_p"]["w_um"]
    vgs_n = np.asarray(curves["memory_n"]["vgs_v"])
    vgs_p = np.asarray(curves["memory_p"]["vgs_v"])
    low = max(vgs_n[0], vmem_v - vgs_p[-1])
    high = min(vgs_n[-1], vmem_v - vgs_p[0])

    def balance(voltage):
        sink = current_per_um(curves["memory_n"], voltage, "memory_n") * width_n
        source = current_per_um(curves["memory_p"], vmem_v - voltage, "memory_p") * width_p
        return sink - source - current_ua

    if not low < high or balance(low) * balance(high) > 0:
        raise DesignError(f"{name}: no input voltage carries {current_ua:.3f} uA")
    return float(brentq(balance, low, high, xtol=1e-9))


def state_points(table, devices, vmem_v, plus_v, minus_v, quiescent_v):
    """Gate and drain voltages of the five states that the cascode check simulates."""
    sampled = {"sample_minus": minus_v, "sample_zero": quiescent_v, "sample_plus": plus_v}
    states = {name: (voltage, voltage) for name, voltage in sampled.items()}
    states["hold_plus"] = (plus_v, minus_v)
    states["hold_minus"] = (minus_v, plus_v)
    curves = table["curves"]
    points = {}
    for name, (gate, drain) in states.items():
        points[name] = {
            "gate_v": gate,
            "drain_v": drain,
            "current_n_ua": current_per_um(curves["memory_n"], gate, "memory_n") * devices["memory_n"]["w_um"],
            "current_p_ua": current_per_um(curves["memory_p"], vmem_v - gate, "memory_p") * devices["memory_p"]["w_um"],
        }
    return points


def stack_point(table, devices, kind, cascode_gate_v, vmem_v, state):
    """Voltages across the memory and the cascode of one side in one state, from the curves.

    The memory drain is found where the cascode's own source-bulk voltage
    gives it the state's current. P voltages are measured down from vmem.
    """
    curves = table["curves"]
    cascode_role = f"cascode_{kind}"
    current = state[f"current_{kind}_ua"]
    density = current / devices[cascode_role]["w_um"]
    biases = curves[cascode_role]["vsb_v"]
    if kind == "n":
        memory_vgs, gate_drive, room = state["gate_v"], cascode_gate_v, state["drain_v"]
    else:
        memory_vgs, gate_drive, room = vmem_v - state["gate_v"], vmem_v - cascode_gate_v, vmem_v - state["drain_v"]

    def body(across):
        return min(max(across, biases[0]), biases[-1])

    def excess(across):
        return across + gate_voltage(curves[cascode_role], density, cascode_role, body(across)) - gate_drive

    # A gate too low to carry the current starves the memory, one too high leaves no cascode drop
    if excess(0.0) >= 0:
        across = 0.0
    elif excess(gate_drive) <= 0:
        across = gate_drive
    else:
        across = brentq(excess, 0.0, gate_drive, xtol=1e-7)
    sweep = curves[cascode_role]["vgs_v"]
    return {
        "current_ua": current,
        "memory_vgs": memory_vgs,
        "memory_vds": across,
        "cascode_vgs": min(max(gate_drive - across, sweep[0]), sweep[-1]),
        "cascode_vds": room - across,
        "body": body(across),
    }


def stack_margins(table, devices, kind, cascode_gate_v, vmem_v, state):
    """Vds - Vdsat of the memory and the cascode of one side in one state, from the curves."""
    curves = table["curves"]
    memory_role, cascode_role = f"memory_{kind}", f"cascode_{kind}"
    point = stack_point(table, devices, kind, cascode_gate_v, vmem_v, state)
    memory_margin = point["memory_vds"] - saturation_voltage(curves[memory_role], point["memory_vgs"], memory_role)
    cascode_margin = point["cascode_vds"] - saturation_voltage(
        curves[cascode_role], point["cascode_vgs"], cascode_role, point["body"])
    return {memory_role: float(memory_margin), cascode_role: float(cascode_margin)}


def state_window(table, devices, kind, vmem_v, state):
    """Both edges of one state's cascode gate window from the headroom relation, measured from the stack's foot.

    The relation's saturation voltages and cascode gate-source voltages are
    read from the curves, each cascode at the body voltage of its own source.
    """
    curves = table["curves"]
    memory_role, cascode_role = f"memory_{kind}", f"cascode_{kind}"
    curve = curves[cascode_role]
    density = state[f"current_{kind}_ua"] / devices[cascode_role]["w_um"]
    biases = curve["vsb_v"]
    if kind == "n":
        memory_vgs, room = state["gate_v"], state["drain_v"]
    else:
        memory_vgs, room = vmem_v - state["gate_v"], vmem_v - state["drain_v"]

    def body(source):
        return min(max(source, biases[0]), biases[-1])

    def cascode_gate(source):
        return gate_voltage(curve, density, cascode_role, body(source))

    def cascode_room(source):
        return room - source - saturation_voltage(curve, cascode_gate(source), cascode_role, body(source))

    # Memory at its saturation edge for the lower edge, cascode at its own for the upper
    memory_saturation = saturation_voltage(curves[memory_role], memory_vgs, memory_role)
    source = 0.0 if cascode_room(0.0) <= 0 else float(brentq(cascode_room, 0.0, room, xtol=1e-7))
    cascode_saturation = room - source
    return WINDOW(memory_saturation, cascode_gate(memory_saturation), room, cascode_saturation, cascode_gate(source))


def cascode_window(table, devices, kind, vmem_v, states, headroom_v, name):
    """Cascode gate voltages that hold the memory and the cascode of one side saturated in every state.

    The window never comes closer to the rails than the headroom that the
    stack's own current source needs. A crossing may have an empty window,
    which comes out reversed, because crossings are printed and never gate.
    """
    low_limit, high_limit = headroom_v, (table["supply_v"] - headroom_v if kind == "n" else vmem_v)
    edges = [state_window(table, devices, kind, vmem_v, state) for state in states.values()]
    if kind == "n":
        low, high = max(edge[0] for edge in edges), min(edge[1] for edge in edges)
    else:
        low, high = vmem_v - min(edge[1] for edge in edges), vmem_v - max(edge[0] for edge in edges)
    low, high = max(low, low_limit), min(high, high_limit)
    if low > high and not table.get("crossing"):
        raise DesignError(f"{name}: no {kind.upper()} cascode gate voltage saturates the stack in every state"
                          f" ({low:.3f} V over {high:.3f} V)")
    return low, high


def stack_voltage(table, devices, kind, stack, vmem_v, name):
    """Gate voltage of a diode-connected stack of memory units, under cascode units where it has any."""
    curves = table["curves"]
    memory_role, cascode_role = f"memory_{kind}", f"cascode_{kind}"
    bottom_density = stack["current_ua"] / (stack["bottom_units"] * devices[memory_role]["w_um"])
    bottom = gate_voltage(curves[memory_role], bottom_density, f"{name} {memory_role} stack")
    top = 0.0
    if stack["top_units"]:
        top_density = stack["current_ua"] / (stack["top_units"] * devices[cascode_role]["w_um"])
        biases = curves[cascode_role]["vsb_v"]
        if bottom > biases[-1]:
            raise DesignError(f"{name}: the {kind.upper()} stack's cascode unit sits beyond the characterised body bias")
        top = gate_voltage(curves[cascode_role], top_density, f"{name} {cascode_role} stack", bottom)
    return bottom + top if kind == "n" else vmem_v - bottom - top


def corner_point(spec, devices, table):
    """Replica vmem, input voltages and both cascode windows at one corner."""
    name = table["corner"]
    curves = table["curves"]
    _, unit_current = spec_currents(spec)
    current = unit_input_ua(unit_current, spec["signal"]["modulation_index"])
    headroom = spec["memory"]["bias_headroom_v"]

    # Replica at the array's current density
    vgsn = gate_voltage(curves["memory_n"], unit_current / devices["memory_n"]["w_um"], "memory_n")
    vgsp = gate_voltage(curves["memory_p"], unit_current / devices["memory_p"]["w_um"], "memory_p")
    vmem = vgsn + vgsp

    # Sampling voltages at plus and minus m, and the five states
    plus = input_voltage(table, devices, vmem, current, name)
    minus = input_voltage(table, devices, vmem, -current, name)
    states = state_points(table, devices, vmem, plus, minus, vgsn)
    return {
        "corner": name,
        "crossing": bool(table.get("crossing")),
        "vmem_v": vmem,
        "input_quiescent_v": vgsn,
        "input_plus_v": plus,
        "input_minus_v": minus,
        "states": states,
        "vcn_window_v": cascode_window(table, devices, "n", vmem, states, headroom, name),
        "vcp_window_v": cascode_window(table, devices, "p", vmem, states, headroom, name),
    }


# Cascode gate stacks


def stack_candidates(unit_current):
    for fraction, top, bottom in itertools.product(STACK_CURRENTS, STACK_TOP_UNITS, STACK_BOTTOM_UNITS):
        yield {"current_ua": fraction * unit_current, "top_units": top, "bottom_units": bottom}


def choose_stack(kind, candidates, devices, tables, points):
    """The stack whose gate voltage stays deepest inside its window at every corner given."""
    best, best_margin = None, None
    for stack in candidates:
        margins = []
        try:
            for name, table in tables.items():
                point = points[name]
                voltage = stack_voltage(table, devices, kind, stack, point["vmem_v"], name)
                margins.append(window_margin_v(voltage, point[f"vc{kind}_window_v"]))
        except DesignError:
            continue
        margin = min(margins)
        size = stack["top_units"] + stack["bottom_units"]
        if best is None or margin > best_margin + MARGIN_TIE_V or (
            margin > best_margin - MARGIN_TIE_V and size < best["top_units"] + best["bottom_units"]
        ):
            best, best_margin = stack, margin
    if best is None:
        raise DesignError(f"no {kind.upper()} cascode bias stack has a gate voltage at every corner")
    return best, best_margin


def size_bias(spec, devices, tables, say=print):
    """Choose both cascode bias stacks on the specification's corners and return the per-corner bias."""
    points = {name: corner_point(spec, devices, table) for name, table in tables.items()}
    spec_tables = {name: table for name, table in tables.items() if not table.get("crossing")}
    _, unit_current = spec_currents(spec)
    stacks = {}
    for kind in ("n", "p"):
        stacks[kind], margin = choose_stack(kind, stack_candidates(unit_current), devices, spec_tables, points)
        stacks[kind] = {key: value * STACK_SCALE[kind] for key, value in stacks[kind].items()}
        say(f"sizing: vc{kind} stack of {stacks[kind]['bottom_units']} memory and {stacks[kind]['top_units']} cascode"
            f" unit(s) at {stacks[kind]['current_ua']:.4f} uA, least predicted margin {margin * 1e3:.0f} mV")

    # Bias that the chosen stacks give at every corner
    for name, point in points.items():
        for kind in ("n", "p"):
            voltage = stack_voltage(tables[name], devices, kind, stacks[kind], point["vmem_v"], name)
            point[f"vc{kind}_v"] = voltage
            point[f"vc{kind}_margin_v"] = window_margin_v(voltage, point[f"vc{kind}_window_v"])
        point["saturation_margins_v"] = {
            f"{state_name}.{role}": value
            for state_name, state in point["states"].items()
            for kind in ("n", "p")
            for role, value in stack_margins(tables[name], devices, kind, point[f"vc{kind}_v"], point["vmem_v"], state).items()
        }
        if not point["crossing"]:
            check_bias(point["vmem_v"], point["vcn_v"], point["vcp_v"], tables[name]["supply_v"], name)
    return stacks, points


def stack_roles(stacks, devices):
    """Devices of the cascode gate stacks, made of the memory and cascode units."""
    roles = {}
    for kind in ("n", "p"):
        for part, role in (("bottom", f"memory_{kind}"), ("top", f"cascode_{kind}")):
            if stacks[kind][f"{part}_units"]:
                roles[f"bias_{kind}_{part}"] = dict(devices[role], units=stacks[kind][f"{part}_units"])
    return roles
