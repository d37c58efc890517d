"""Memory pair, cascodes and memory length."""

import numpy as np

from dibtap.equations.cascode_snr import snr_ratio_function, tap_snr_function
from dibtap.equations.conductance_error import output_conductance_function
from dibtap.equations.constant_gm import width_ratio_function
from dibtap.equations.headroom import overdrive_function
from dibtap.equations.settling import settling_time
from dibtap.sizing.area import cell_areas_um2
from dibtap.sizing.bias import corner_point, spec_currents, stack_point, unit_input_ua
from dibtap.sizing.tables import (DesignError, column_at, current_per_um, drain_gate_capacitance_per_um, gate_voltage,
                                  body_transconductance_per_um, output_conductance_per_um, switch_conductance_per_um,
                                  table_width_um, threshold_v, transconductance_per_um)
from dibtap.spec import nominal_corner

OVERDRIVE = overdrive_function()
WIDTH_RATIO = width_ratio_function()
SNR_RATIO = snr_ratio_function()
OUTPUT_CONDUCTANCE = output_conductance_function()
TAP_SNR = tap_snr_function()
BOLTZMANN_J_PER_K = 1.380649e-23
REPORT_SNR_RATIO = 0.45
STEP_POINTS = 9
LENGTH_GRID_UM = 0.5


def least_threshold(n_threshold_v, p_threshold_v):
    """Return the lower of |V_tN| and |V_tP| with its side, which sets the headroom."""
    if p_threshold_v < n_threshold_v:
        return p_threshold_v, "p"
    return n_threshold_v, "n"


def memory_overdrive_v(threshold_v, spread_v, cascode_overdrive_v, max_modulation_index):
    """Quiescent overdrive V_gt that keeps the cascoded memory saturated at the lowest threshold."""
    overdrive = OVERDRIVE(threshold_v, spread_v, cascode_overdrive_v, max_modulation_index)
    if overdrive <= 0:
        raise DesignError(f"no headroom: the memory overdrive comes out at {overdrive:.3f} V")
    return overdrive


def width_for_current_um(current_ua, current_per_um):
    if current_per_um <= 0:
        raise DesignError(f"the device carries {current_per_um} uA/um at the chosen gate voltage")
    return current_ua / current_per_um


def device_models(spec):
    memory, switch = spec["memory"], spec["switch"]
    return {
        "memory_n": (memory["n_model"], memory["length_um"]),
        "memory_p": (memory["p_model"], memory["length_um"]),
        "cascode_n": (memory["cascode_n_model"], memory["cascode_length_um"]),
        "cascode_p": (memory["p_model"], memory["cascode_length_um"]),
        "switch_drain": (switch["n_model"], switch["length_um"]),
        "switch_gate": (switch["n_model"], switch["length_um"]),
        "switch_dummy": (switch["n_model"], switch["length_um"]),
    }


def size_memory(spec, table, say=print):
    """Size the memory pair and its cascodes on the nominal corner's table.

    Returns the memory and cascode devices, their figures with the
    conductance error of one transfer at mid-window cascode bias, and that
    bias point.
    """
    memory = spec["memory"]
    minimum = spec["layout"]["min_width_um"]
    units = spec["array"]["units"]
    curves = table["curves"]

    def show(label, value, unit=""):
        say(f"  {label:<34} {value:>9.4f} {unit}")

    # Set the currents
    j_ab, unit_current = spec_currents(spec)

    # Read the thresholds and set the overdrives
    vtn = threshold_v(curves["memory_n"], "memory_n")
    vtp = threshold_v(curves["memory_p"], "memory_p")
    cascode_overdrive = memory["cascode_overdrive_v"]
    lowest, side = least_threshold(vtn, vtp)
    overdrive = memory_overdrive_v(lowest, memory["threshold_spread_v"], cascode_overdrive, memory["max_modulation_index"])
    show("V_tN memory", vtn, "V")
    show("|V_tP| memory", vtp, "V")
    show(f"V_gt memory (from V_t{side.upper()})", overdrive, "V")
    snr_ratio = SNR_RATIO(lowest, cascode_overdrive)
    say(f"  {'SNR cascoded / plain class AB':<34} {snr_ratio:>9.4f}   (the report gives {REPORT_SNR_RATIO} for its process)")

    # Size the memory pair at equal beta, the P width from the constant-gm ratio
    densities = {role: current_per_um(curves[role], threshold + overdrive, role)
                 for role, threshold in (("memory_n", vtn), ("memory_p", vtp))}
    ratio = WIDTH_RATIO(densities["memory_n"], densities["memory_p"])
    totals = {"memory_n": width_for_current_um(j_ab, densities["memory_n"])}
    totals["memory_p"] = totals["memory_n"] * ratio
    show("W_P / W_N for equal beta", ratio)
    widths, gate_voltages, transconductance = {}, {}, 0.0
    for role in ("memory_n", "memory_p"):
        curve = curves[role]
        widths[role] = table_width_um(totals[role] / units, minimum, curve["w_um"])
        gate_voltages[role] = gate_voltage(curve, unit_current / widths[role], role)
        transconductance += transconductance_per_um(curve, gate_voltages[role], role) * widths[role] * units
        show(f"{role} |Vgs| at J_AB", gate_voltages[role], "V")

    # Size the cascodes at the memory drain of the headroom limit
    drain = overdrive * (1.0 + memory["max_modulation_index"])
    for role, memory_role in (("cascode_n", "memory_n"), ("cascode_p", "memory_p")):
        curve = curves[role]
        threshold = threshold_v(curve, role, drain)
        density = current_per_um(curve, threshold + cascode_overdrive, role, drain)
        widths[role] = table_width_um(width_for_current_um(unit_current, density), minimum, curve["w_um"])
        show(f"|V_tc| {role} at Vsb {drain:.2f} V", threshold, "V")

    show("G_m = gm_N + gm_P", transconductance, "uS")

    # Bias the cascodes mid-window and read the conductance error of one transfer
    devices = {role: {"model": model, "w_um": round(widths[role], 2), "l_um": length}
               for role, (model, length) in device_models(spec).items() if role in widths}
    point = corner_point(spec, devices, table)
    for kind in ("n", "p"):
        point[f"vc{kind}_v"] = sum(point[f"vc{kind}_window_v"]) / 2.0
    conductance_error = sum(conductance_errors(table, devices, point, spec).values()) / 2.0
    show("conductance error per transfer", 100 * conductance_error, "%")

    figures = {
        "j_ab_ua": j_ab,
        "unit_current_ua": unit_current,
        "overdrive_v": overdrive,
        "vtn_v": vtn,
        "vtp_v": vtp,
        "vgsn_v": gate_voltages["memory_n"],
        "vgsp_v": gate_voltages["memory_p"],
        "gm_total_us": transconductance,
        "conductance_error": conductance_error,
        "width_ratio": ratio,
        "snr_ratio": snr_ratio,
    }
    return devices, figures, point


# Figures of a half


def memory_side(table, devices, kind, gate_v, vmem_v):
    """gm and C_g of one memory unit at a gate voltage, with the drain at the curves' Vds."""
    role = f"memory_{kind}"
    curve = table["curves"][role]
    vgs = gate_v if kind == "n" else vmem_v - gate_v
    width = devices[role]["w_um"]
    return {
        "gm_us": transconductance_per_um(curve, vgs, role) * width,
        "cgg_ff": column_at(curve, "cgg_ff_per_um", vgs, role) * width,
    }


def conductance_errors(table, devices, point, spec):
    """Relative error of each holding sign from the cascoded output conductance relation, for one transfer.

    The drain steps from the sampled input voltage to the other sign's. The
    conductance is integrated along that step, because the cascode's gain
    falls steeply as its drain nears the end of the step.
    """
    _, unit_current = spec_currents(spec)
    current = unit_input_ua(unit_current, spec["signal"]["modulation_index"])
    errors = {}
    for name, sign in (("hold_plus", 1.0), ("hold_minus", -1.0)):
        state = point["states"][name]
        drains = np.linspace(state["gate_v"], state["drain_v"], STEP_POINTS)
        conductances = [output_conductance_us(table, devices, point, dict(state, drain_v=drain)) for drain in drains]
        step = float(np.sum((drains[1:] - drains[:-1]) * (np.asarray(conductances[1:]) + conductances[:-1]) / 2))
        errors[name] = step / (sign * current)
    return errors


def output_conductance_us(table, devices, point, state):
    """Output conductance of one holding unit, N and P sides, each device at its own gate, drain and body voltage."""
    curves = table["curves"]
    total = 0.0
    for kind in ("n", "p"):
        memory_role, cascode_role = f"memory_{kind}", f"cascode_{kind}"
        stack = stack_point(table, devices, kind, point[f"vc{kind}_v"], point["vmem_v"], state)
        memory = memory_side(table, devices, kind, state["gate_v"], point["vmem_v"])
        memory_width, cascode_width = devices[memory_role]["w_um"], devices[cascode_role]["w_um"]
        memory_gds = output_conductance_per_um(curves[memory_role], stack["memory_vgs"], stack["memory_vds"], memory_role)
        coupling = drain_gate_capacitance_per_um(curves[memory_role], stack["memory_vgs"], stack["memory_vds"], memory_role)
        cascode = curves[cascode_role]
        cascode_gm = transconductance_per_um(cascode, stack["cascode_vgs"], cascode_role, stack["body"])
        cascode_gmb = body_transconductance_per_um(cascode, stack["cascode_vgs"], cascode_role, stack["body"])
        cascode_gds = output_conductance_per_um(cascode, stack["cascode_vgs"], stack["cascode_vds"], cascode_role,
                                                stack["body"])
        total += OUTPUT_CONDUCTANCE(
            memory["gm_us"], memory_gds * memory_width, cascode_gm * cascode_width, cascode_gmb * cascode_width,
            cascode_gds * cascode_width, memory["cgg_ff"], coupling * memory_width,
        )
    return total


def half_figures(table, devices, point, units):
    """G_m and C_g of a half at rest."""
    sides = [memory_side(table, devices, kind, point["input_quiescent_v"], point["vmem_v"]) for kind in ("n", "p")]
    return units * sum(side["gm_us"] for side in sides), units * sum(side["cgg_ff"] for side in sides)


def settling_ns(spec, table, devices, point, units, switch_width_um, scale=1.0):
    """Settling of a half to 0.1 % through both gate switches, at the highest input voltage, with C_g scaled."""
    transconductance, capacitance = half_figures(table, devices, point, units)
    conductance = 2 * switch_width_um * switch_conductance_per_um(
        table["switches"]["switch_gate"], point["input_plus_v"], "switch_gate")
    return 1e9 * settling_time(transconductance * 1e-6, conductance * 1e-6, capacitance * scale * 1e-15,
                               spec["memory"]["input_node_ff"] * 1e-15)


def bus_capacitance_ff(spec):
    """Input node of a half on the FIR's bus: its own drains and wiring, and the load of the other taps."""
    return spec["memory"]["input_node_ff"] + spec["array"]["bus_load_ff"]


def bus_settling_ns(spec, table, devices, point, units):
    """Settling of a half to 0.1 % on the FIR's input bus, through both gate switches at the highest input voltage."""
    transconductance, capacitance = half_figures(table, devices, point, units)
    conductance = 2 * devices["switch_gate"]["w_um"] * switch_conductance_per_um(
        table["switches"]["switch_gate"], point["input_plus_v"], "switch_gate")
    return 1e9 * settling_time(transconductance * 1e-6, conductance * 1e-6, capacitance * 1e-15,
                               bus_capacitance_ff(spec) * 1e-15)


def snr_db(spec, table, devices, point, units, scale=1.0):
    _, capacitance = half_figures(table, devices, point, units)
    overdrive = point["input_quiescent_v"] - threshold_v(table["curves"]["memory_n"], "memory_n")
    kelvin = table["temperature_c"] + 273.15
    ratio = TAP_SNR(spec["signal"]["modulation_index"], overdrive, capacitance * scale * 1e-15,
                    spec["memory"]["noise_factor"], BOLTZMANN_J_PER_K * kelvin)
    return 10 * np.log10(ratio)


# Memory length


def choose_length(spec, sizing, tables, points, shortest_um, say=print):
    """Longest memory on the grid whose settling stays within budget, with W and L scaled together.

    A longer memory at the same W/L keeps gm and the overdrive and raises C_g
    with L squared, which buys SNR, matching and less injection against
    settling. The area of every cell is printed beside each length but does
    not bound it, because the cells that the length leaves alone already take
    more than the area budget.
    """
    budget = spec["budget"]
    units = spec["array"]["units"]
    devices = sizing["devices"]
    length = devices["memory_n"]["l_um"]
    nominal = nominal_corner(spec).name
    candidates = []
    for candidate in np.arange(shortest_um, spec["memory"]["max_length_um"] + 1e-9, LENGTH_GRID_UM):
        scale = candidate / length
        settling = max(settling_ns(spec, tables[name], devices, points[name], units, devices["switch_gate"]["w_um"], scale**2)
                       for name, table in tables.items() if not table.get("crossing"))
        area = sum(cell_areas_um2(sizing, spec["layout"]["packing_factor"], scale).values())
        snr = snr_db(spec, tables[nominal], devices, points[nominal], units, scale**2)
        fits = settling <= budget["settling_ns"]
        candidates.append({"length_um": round(float(candidate), 2), "settling_ns": settling, "area_um2": area,
                           "snr_db": snr, "fits": fits})
    fitting = [candidate for candidate in candidates if candidate["fits"]]
    chosen = fitting[-1] if fitting else candidates[0]
    say(f"sizing: memory length against the settling budget of {budget['settling_ns']:g} ns, scaled from L = {length:g} um,"
        f" with the area of every cell (budget {budget['area_um2']:g} um2) and the SNR (budget {budget['snr_db']:g} dB)")
    say(f"  {'L um':>5} {'settling ns':>11} {'area um2':>9} {'SNR dB':>7}")
    for candidate in candidates:
        mark = " chosen" if candidate is chosen else ""
        say(f"  {candidate['length_um']:>5.2f} {candidate['settling_ns']:>11.1f} {candidate['area_um2']:>9.0f}"
            f" {candidate['snr_db']:>7.1f}{mark}")
    if not fitting:
        say("sizing: no memory length meets the settling budget, so the shortest is kept")
    return chosen["length_um"], candidates


def print_areas(areas, candidates, spec, say=print):
    """Area of every cell at the length sized in this round, against the budget."""
    budget = spec["budget"]["area_um2"]
    say(f"sizing: area of every cell at L = {spec['memory']['length_um']:g} um (summed device outlines times the packing"
        f" factor {spec['layout']['packing_factor']:g})")
    for name, area in sorted(areas.items(), key=lambda item: -item[1]):
        say(f"  {name:<12} {area:>9.0f} um2")
    say(f"  {'total':<12} {sum(areas.values()):>9.0f} um2 against the budget of {budget:g} um2")
    least = min(candidates, key=lambda candidate: candidate["area_um2"])
    if least["area_um2"] > budget:
        say(f"sizing: no memory length meets the area budget, the least area is {least['area_um2']:.0f} um2"
            f" at L = {least['length_um']:g} um")
