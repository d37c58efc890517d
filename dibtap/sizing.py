"""Tap sizing."""

import itertools
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dibtap.bias import BiasError, bias_devices
from dibtap.devices import DeviceError, characterise
from dibtap.equations.cascode_snr import snr_ratio_function, tap_snr_function
from dibtap.equations.charge_injection import relative_error_function
from dibtap.equations.conductance_error import output_conductance_function
from dibtap.equations.constant_gm import width_ratio_function
from dibtap.equations.headroom import overdrive_function, window_function
from dibtap.equations.settling import settling_time
from dibtap.equations.input_range import peak_input, quiescent, quiescent_function
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, all_corners, load_spec, models_file, nominal_corner


class DesignError(Exception):
    """A sizing step that has no solution on the device table."""


OVERDRIVE = overdrive_function()
QUIESCENT = quiescent_function()
PEAK_RATIO = float(peak_input() / quiescent)
WIDTH_RATIO = width_ratio_function()
SNR_RATIO = snr_ratio_function()
WINDOW = window_function()
OUTPUT_CONDUCTANCE = output_conductance_function()
INJECTION = relative_error_function()
TAP_SNR = tap_snr_function()
BOLTZMANN_J_PER_K = 1.380649e-23
REPORT_SNR_RATIO = 0.45
MAX_PASSES = 8
# Multiples of half the unit current, which the bias mirror gives exactly from ibias
STACK_CURRENTS = (0.5, 1.0, 2.0, 4.0, 8.0)
STACK_TOP_UNITS = (0, 1, 2, 4)
STACK_BOTTOM_UNITS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)
# The chosen vcn stack is drawn four times over at its own current density, which leaves its voltage
# and lets vcn recover from the drain switch edges within the settling budget at the hot corners
STACK_SCALE = {"n": 4, "p": 1}
MARGIN_TIE_V = 0.005
BODY_STEP_V = 0.0625
STEP_POINTS = 9
LENGTH_GRID_UM = 0.5
MAX_LENGTH_ROUNDS = 3
# Outline of a drawn device beyond its gate, from the kit generator's prototypes
OUTLINE_LENGTH_UM = 0.95
OUTLINE_WIDTH_UM = 0.7


# Design equations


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


def round_width_um(width_um, min_width_um):
    """Round up to the 0.01 um grid, never under the minimum width."""
    return float(max(min_width_um, np.ceil(width_um * 100.0 - 1e-6) / 100.0))


def table_width_um(width_um, min_width_um, characterised_um):
    """Rounded width, kept at the characterised width when it rounds to one grid step below it.

    A target on a grid line rounds up from one width's table and down from
    the next, so without this the passes alternate between neighbours. The
    drawn width is never narrower than the rounded target.
    """
    rounded = round_width_um(width_um, min_width_um)
    return float(characterised_um) if abs(characterised_um - rounded - 0.01) <= 1e-9 else rounded


def charge_balance_width_um(conductance_error, injection_per_um):
    """Gate switch width whose signal-dependent injection cancels the conductance error of one transfer."""
    if injection_per_um <= 0:
        raise DesignError(f"the injection error per um of switch is {injection_per_um:.3g}, so no width cancels the conductance error")
    return max(0.0, -conductance_error / injection_per_um)


def replica_current_ua(replica_units, j_ab_ua, units):
    return replica_units * j_ab_ua / units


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


# Device table look-ups


def row(curve, column, vsb_v=0.0):
    """One column over the gate sweep at a source-bulk voltage, interpolated between body rows.

    Currents are interpolated in log scale. A body voltage outside the
    characterised rows is refused rather than extrapolated.
    """
    rows = np.asarray(curve[column], dtype=float)
    if rows.ndim == 1:
        rows = rows[np.newaxis, :]
    return blend_body(curve, rows, vsb_v, column == "id_ua_per_um")


def blend_body(curve, rows, vsb_v, logarithmic=False):
    """Interpolate rows that run along the curve's body voltages."""
    biases = np.asarray(curve["vsb_v"], dtype=float)
    if not biases[0] - 1e-9 <= vsb_v <= biases[-1] + 1e-9:
        raise DesignError(f"Vsb {vsb_v:.3f} V is outside the characterised {biases[0]} to {biases[-1]} V")
    if biases.size == 1:
        return rows[0]
    values = np.log(rows) if logarithmic else rows
    upper = int(np.clip(np.searchsorted(biases, vsb_v), 1, biases.size - 1))
    weight = (vsb_v - biases[upper - 1]) / (biases[upper] - biases[upper - 1])
    blended = values[upper - 1] + weight * (values[upper] - values[upper - 1])
    return np.exp(blended) if logarithmic else blended


def inside_sweep(curve, vgs_v, name):
    vgs = np.asarray(curve["vgs_v"])
    if not vgs[0] <= vgs_v <= vgs[-1]:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V is outside the sweep ({vgs[0]} to {vgs[-1]} V)")
    return vgs


def current_per_um(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.exp(np.interp(vgs_v, vgs, np.log(row(curve, "id_ua_per_um", vsb_v)))))


def gate_voltage(curve, current_ua_per_um, name, vsb_v=0.0):
    """Invert id(Vgs), only inside the swept range."""
    currents = row(curve, "id_ua_per_um", vsb_v)
    if np.any(np.diff(currents) <= 0):
        raise DesignError(f"{name}: id does not rise along the sweep")
    if not currents[0] <= current_ua_per_um <= currents[-1]:
        raise DesignError(f"{name}: {current_ua_per_um:.4g} uA/um is outside the sweep")
    vgs = np.asarray(curve["vgs_v"])
    target = np.log(current_ua_per_um)

    def excess(value):
        return np.interp(value, vgs, np.log(currents)) - target

    if excess(vgs[0]) == 0:
        return float(vgs[0])
    return float(brentq(excess, vgs[0], vgs[-1], xtol=1e-9))


def transconductance_per_um(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, "gm_us_per_um", vsb_v)))


def saturation_voltage(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, "vdsat_v", vsb_v)))


def threshold_v(curve, name, vsb_v=0.0):
    """Threshold read where |Vgs| equals it."""
    vgs = np.asarray(curve["vgs_v"])
    margin = vgs - row(curve, "vth_v", vsb_v)
    if not margin[0] < 0 < margin[-1] or np.any(np.diff(margin) <= 0):
        raise DesignError(f"{name}: the sweep does not cross the threshold")
    return float(np.interp(0.0, margin, row(curve, "vth_v", vsb_v)))


def output_conductance_per_um(curve, vgs_v, vds_v, name, vsb_v=0.0):
    """gds at the device's own drain voltage, interpolated in log scale between the characterised drain voltages."""
    vgs = inside_sweep(curve, vgs_v, name)
    drains = np.asarray(curve["gds_vds_v"], dtype=float)
    if not drains[0] - 1e-9 <= vds_v <= drains[-1] + 1e-9:
        raise DesignError(f"{name}: |Vds| {vds_v:.3f} V is outside the characterised {drains[0]} to {drains[-1]} V")
    table = np.asarray(curve["gds_by_vds_us_per_um"], dtype=float)
    at_drain = [np.interp(vgs_v, vgs, blend_body(curve, table[:, step, :], vsb_v, True)) for step in range(drains.size)]
    return float(np.exp(np.interp(vds_v, drains, np.log(at_drain))))


def drain_gate_capacitance_per_um(curve, vgs_v, vds_v, name):
    """C_dg of a memory, from AC gate current, interpolated over |Vgs| and |Vds|."""
    gates = np.asarray(curve["cdg_vgs_v"], dtype=float)
    drains = np.asarray(curve["cdg_vds_v"], dtype=float)
    if not gates[0] <= vgs_v <= gates[-1] or not drains[0] - 1e-9 <= vds_v <= drains[-1] + 1e-9:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V, |Vds| {vds_v:.3f} V is outside the coupling table")
    table = np.asarray(curve["cdg_ff_per_um"], dtype=float)
    at_gate = [np.interp(vds_v, drains, values) for values in table]
    return float(np.interp(vgs_v, gates, at_gate))


def body_transconductance_per_um(curve, vgs_v, name, vsb_v):
    """gmb from the change of current between body voltages at a fixed gate voltage."""
    biases = curve["vsb_v"]
    low, high = max(biases[0], vsb_v - BODY_STEP_V), min(biases[-1], vsb_v + BODY_STEP_V)
    if high <= low:
        raise DesignError(f"{name}: only one body voltage is characterised")
    return (current_per_um(curve, vgs_v, name, low) - current_per_um(curve, vgs_v, name, high)) / (high - low)


def column_at(curve, column, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, column, vsb_v)))


def switch_column(switch, column, source_v, name):
    source = np.asarray(switch["source_v"])
    if not source[0] <= source_v <= source[-1]:
        raise DesignError(f"{name}: source {source_v:.3f} V is outside the sweep ({source[0]} to {source[-1]} V)")
    return float(np.interp(source_v, source, switch[column]))


def switch_body_slope(switch, source_v, name):
    """d V_t / d V_s of the switch at its source voltage."""
    switch_column(switch, "vth_v", source_v, name)
    return float(np.interp(source_v, switch["source_v"], np.gradient(switch["vth_v"], switch["source_v"])))


def switch_conductance_per_um(switch, source_v, name):
    source = np.asarray(switch["source_v"])
    if not source[0] <= source_v <= source[-1]:
        raise DesignError(f"{name}: source {source_v:.3f} V is outside the sweep ({source[0]} to {source[-1]} V)")
    return float(np.interp(source_v, source, switch["g_on_us_per_um"]))


# Error, settling, noise and area figures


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


def injection_error(table, devices, point, switch_width_um, dummy_ratio, split, units):
    """Relative error of one transfer from the gate switches' charge, summed over the N and P gates."""
    switch = table["switches"]["switch_gate"]
    source = point["input_quiescent_v"]
    channel = switch_column(switch, "cgg_ff_per_um", source, "switch_gate") * switch_width_um
    slope = switch_body_slope(switch, source, "switch_gate")
    sides = [memory_side(table, devices, kind, source, point["vmem_v"]) for kind in ("n", "p")]
    transconductance = units * sum(side["gm_us"] for side in sides)
    return sum(INJECTION(units * side["gm_us"], transconductance, units * side["cgg_ff"], channel, slope, split,
                         dummy_ratio) for side in sides)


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


def settling_width_um(spec, table, devices, point, units):
    """Narrowest gate switch on the 0.01 um grid that settles within the budget, or the widest tried."""
    budget = spec["budget"]["settling_ns"]
    for width in np.arange(spec["layout"]["min_width_um"], 20.0, 0.01):
        if settling_ns(spec, table, devices, point, units, width) <= budget:
            return float(round(width, 2))
    raise DesignError(f"{table['corner']}: no gate switch up to 20 um settles within {budget} ns")


def snr_db(spec, table, devices, point, units, scale=1.0):
    _, capacitance = half_figures(table, devices, point, units)
    overdrive = point["input_quiescent_v"] - threshold_v(table["curves"]["memory_n"], "memory_n")
    kelvin = table["temperature_c"] + 273.15
    ratio = TAP_SNR(spec["signal"]["modulation_index"], overdrive, capacitance * scale * 1e-15,
                    spec["memory"]["noise_factor"], BOLTZMANN_J_PER_K * kelvin)
    return 10 * np.log10(ratio)


def outline_area_um2(devices, spec, scale=1.0):
    """Summed outlines of every device of the tap, with the memory W and L scaled together."""
    units = 2 * spec["array"]["units"] + spec["array"]["replica_units"]

    def outline(device, factor=1.0):
        return (device["l_um"] * factor + OUTLINE_LENGTH_UM) * (device["w_um"] * factor + OUTLINE_WIDTH_UM)

    group = outline(devices["memory_n"], scale) + outline(devices["memory_p"], scale) + outline(devices["cascode_n"]) \
        + outline(devices["cascode_p"]) + 3 * outline(devices["switch_drain"])
    return units * group + 4 * (outline(devices["switch_gate"]) + outline(devices["switch_dummy"]))


# Sizing at the nominal corner


def size_devices(spec, table, say=print):
    """Size the unit devices and switches on the nominal corner's table and return (devices, figures)."""
    memory, switch = spec["memory"], spec["switch"]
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
    partial = {role: {"model": model, "w_um": round(widths[role], 2), "l_um": length}
               for role, (model, length) in device_models(spec).items() if role in widths}
    point = corner_point(spec, partial, table)
    for kind in ("n", "p"):
        point[f"vc{kind}_v"] = sum(point[f"vc{kind}_window_v"]) / 2.0
    conductance_error = sum(conductance_errors(table, partial, point, spec).values()) / 2.0
    show("conductance error per transfer", 100 * conductance_error, "%")

    # Size the gate switch by its charge, then bound its on-resistance by settling
    switch_table = table["switches"]["switch_gate"]
    per_um = injection_error(table, partial, point, switch_table["w_um"], 0.5, switch["charge_to_gate"], units)
    per_um /= switch_table["w_um"]
    charge_width = charge_balance_width_um(conductance_error, per_um)
    settle_width = settling_width_um(spec, table, partial, point, units)
    widths["switch_gate"] = round_width_um(max(min(charge_width, switch["max_gate_width_um"]), 2 * minimum, settle_width),
                                           minimum)
    widths["switch_dummy"] = round_width_um(widths["switch_gate"] / 2.0, minimum)
    widths["switch_drain"] = switch["drain_width_um"]
    show("injection error per um of switch", 100 * per_um, "%")
    show("switch width cancelling the error", charge_width, "um")
    show("switch width for the settling budget", settle_width, "um")
    conductance = switch_conductance_per_um(switch_table, point["input_plus_v"], "switch_gate")
    show("gate switch on-resistance", 1e3 / (widths["switch_gate"] * conductance), "kohm")

    models = device_models(spec)
    devices = {role: {"model": model, "w_um": round(widths[role], 2), "l_um": length} for role, (model, length) in models.items()}
    figures = {
        "j_ab_ua": j_ab,
        "unit_current_ua": unit_current,
        "overdrive_v": overdrive,
        "vtn_v": vtn,
        "vtp_v": vtp,
        "vgsn_v": gate_voltages["memory_n"],
        "vgsp_v": gate_voltages["memory_p"],
        "gm_total_us": transconductance,
        "gate_switch_g_on_us_per_um": conductance,
        "conductance_error": conductance_error,
        "injection_per_um": per_um,
        "charge_width_um": charge_width,
        "settling_width_um": settle_width,
        "width_ratio": ratio,
        "snr_ratio": snr_ratio,
    }
    return devices, figures


def same_sizes(first, second):
    return all(
        first[role]["w_um"] == second[role]["w_um"] and first[role]["model"] == second[role]["model"]
        and first[role]["l_um"] == second[role]["l_um"]
        for role in second
    )


def initial_sizes(spec):
    """Minimum-width starting point, which the first pass replaces."""
    memory, switch = spec["memory"], spec["switch"]
    minimum = spec["layout"]["min_width_um"]
    return {
        "memory_n": {"model": memory["n_model"], "w_um": minimum, "l_um": memory["length_um"]},
        "memory_p": {"model": memory["p_model"], "w_um": minimum, "l_um": memory["length_um"]},
        "cascode_n": {"model": memory["cascode_n_model"], "w_um": minimum, "l_um": memory["cascode_length_um"]},
        "cascode_p": {"model": memory["p_model"], "w_um": minimum, "l_um": memory["cascode_length_um"]},
        "switch_drain": {"model": switch["n_model"], "w_um": switch["drain_width_um"], "l_um": switch["length_um"]},
        "switch_gate": {"model": switch["n_model"], "w_um": minimum, "l_um": switch["length_um"]},
        "switch_dummy": {"model": switch["n_model"], "w_um": minimum, "l_um": switch["length_um"]},
    }


def settle_sizes(spec, folder, say=print):
    """Characterise and size at the nominal corner until the drawn widths are the characterised ones."""
    corner = nominal_corner(spec)
    models = models_file(spec)
    sizes, seen = initial_sizes(spec), []
    for number in range(1, MAX_PASSES + 1):
        say(f"sizing: pass {number} at {corner.name}, characterised at " + ", ".join(
            f"{role} {size['w_um']:g}" for role, size in sizes.items()))
        table = characterise([corner], models, sizes, Path(folder) / f"pass{number}")[corner.name]
        devices, _ = size_devices(spec, table, say=lambda line: None)
        if same_sizes(sizes, devices):
            say(f"sizing: widths settled after {number} pass(es)")
            return devices, number
        if any(same_sizes(previous, devices) for previous in seen):
            raise DesignError("the widths repeat without settling; the sizing cycles between model bins")
        seen.append(sizes)
        sizes = devices
    raise DesignError(f"the widths did not settle in {MAX_PASSES} passes")


# Bias at every corner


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


def core_switches(spec, table, point):
    """Crossing and keeper switches, the keeper's logic devices, and the P diode and capacitor of its reference.

    A crossing switch passes a whole half's output, so it is as wide as the
    largest group's drain switches together. The keeper's on-resistance is
    set at the input's quiescent voltage.
    """
    switch, minimum = spec["switch"], spec["layout"]["min_width_um"]
    model, length = switch["n_model"], switch["length_um"]
    conductance = switch_conductance_per_um(table["switches"]["switch_drain"], point["input_quiescent_v"], "switch_drain")
    return {
        "switch_cross": {"model": model, "w_um": round_width_um(switch["drain_width_um"] * max(spec["array"]["groups"]), minimum),
                         "l_um": length},
        "switch_keep": {"model": model, "w_um": round_width_um(1e3 / (switch["keeper_kohm"] * conductance), minimum),
                        "l_um": length},
        "logic_n": {"model": model, "w_um": minimum, "l_um": length},
        "logic_p": {"model": spec["memory"]["p_model"], "w_um": round_width_um(2 * minimum, minimum), "l_um": length},
        "keeper_ref_p": {"model": spec["memory"]["p_model"], "w_um": minimum, "l_um": spec["array"]["keeper_p_length_um"]},
        "keeper_cap_p": {"model": spec["memory"]["p_model"], "w_um": spec["array"]["keeper_cap_side_um"],
                         "l_um": spec["array"]["keeper_cap_side_um"]},
    }


def predict_corner(spec, devices, table, point):
    """The relations' figures for a half at one corner: gm, quiescent current, errors of two transfers, settling and SNR."""
    units = spec["array"]["units"]
    transconductance, capacitance = half_figures(table, devices, point, units)
    quiescent = units * current_per_um(table["curves"]["memory_n"], point["input_quiescent_v"], "memory_n") \
        * devices["memory_n"]["w_um"]
    conductance = sum(conductance_errors(table, devices, point, spec).values())
    ratio = devices["switch_dummy"]["w_um"] / devices["switch_gate"]["w_um"]
    injection = 2 * injection_error(table, devices, point, devices["switch_gate"]["w_um"], ratio,
                                    spec["switch"]["charge_to_gate"], units)
    return {
        "gm_us": transconductance,
        "quiescent_ua": quiescent,
        "gate_capacitance_ff": capacitance,
        "conductance_error_pct": 100 * conductance,
        "injection_error_pct": 100 * injection,
        "error_pct": 100 * (conductance + injection),
        "settling_ns": settling_ns(spec, table, devices, point, units, devices["switch_gate"]["w_um"]),
        "snr_db": snr_db(spec, table, devices, point, units),
    }


def choose_length(spec, devices, tables, points, shortest_um, say=print):
    """Longest memory on the grid whose settling and area stay within budget, with W and L scaled together.

    A longer memory at the same W/L keeps gm and the overdrive and raises C_g
    with L squared, which buys SNR, matching and less injection against
    settling and area.
    """
    budget = spec["budget"]
    units = spec["array"]["units"]
    length = devices["memory_n"]["l_um"]
    nominal = nominal_corner(spec).name
    candidates = []
    for candidate in np.arange(shortest_um, spec["memory"]["max_length_um"] + 1e-9, LENGTH_GRID_UM):
        scale = candidate / length
        settling = max(settling_ns(spec, tables[name], devices, points[name], units, devices["switch_gate"]["w_um"], scale**2)
                       for name, table in tables.items() if not table.get("crossing"))
        area = spec["layout"]["packing_factor"] * outline_area_um2(devices, spec, scale)
        snr = snr_db(spec, tables[nominal], devices, points[nominal], units, scale**2)
        fits = settling <= budget["settling_ns"] and area <= budget["area_um2"]
        candidates.append({"length_um": round(float(candidate), 2), "settling_ns": settling, "area_um2": area,
                           "snr_db": snr, "fits": fits})
    fitting = [candidate for candidate in candidates if candidate["fits"]]
    chosen = fitting[-1] if fitting else candidates[0]
    say(f"sizing: memory length against the budgets of {budget['settling_ns']:g} ns, {budget['area_um2']:g} um2 and"
        f" {budget['snr_db']:g} dB, scaled from L = {length:g} um")
    say(f"  {'L um':>5} {'settling ns':>11} {'area um2':>9} {'SNR dB':>7}")
    for candidate in candidates:
        mark = " chosen" if candidate is chosen else ""
        say(f"  {candidate['length_um']:>5.2f} {candidate['settling_ns']:>11.1f} {candidate['area_um2']:>9.0f}"
            f" {candidate['snr_db']:>7.1f}{mark}")
    if not fitting:
        say("sizing: no memory length meets both the settling and the area budget, so the shortest is kept")
    return chosen["length_um"], candidates


def print_predictions(spec, predictions, say=print):
    budget = spec["budget"]["error_per_transfer_pct"]
    say("sizing: relations at every corner (per half; errors of two transfers, differential, at m ="
        f" {spec['signal']['modulation_index']})")
    say(f"  {'corner':<8} {'G_m uS':>7} {'J_AB uA':>8} {'C_g fF':>7} {'cond. %':>8} {'inj. %':>7} {'total %':>8}"
        f" {'settle ns':>9} {'SNR dB':>7}")
    for name, figures in predictions.items():
        over = abs(figures["error_pct"]) / 2 > budget
        say(f"  {name:<8} {figures['gm_us']:>7.1f} {figures['quiescent_ua']:>8.3f} {figures['gate_capacitance_ff']:>7.1f}"
            f" {figures['conductance_error_pct']:>8.4f} {figures['injection_error_pct']:>7.4f} {figures['error_pct']:>8.4f}"
            f" {figures['settling_ns']:>9.1f} {figures['snr_db']:>7.1f}{'  over the error budget' if over else ''}")
    say(f"  the error budget is {budget} % a transfer for conductance and injection together")


def print_corners(points, say=print):
    say("sizing: bias at every corner (predicted from the device tables, m = plus and minus the specification's index)")
    say(f"  {'corner':<8} {'vmem':>6} {'in 0':>6} {'in -':>6} {'in +':>6} {'vcn':>6} {'window':>13} {'margin':>6}"
        f" {'vcp':>6} {'window':>13} {'margin':>6}")
    for name, point in points.items():
        label = f"{name}*" if point["crossing"] else name
        vcn_low, vcn_high = point["vcn_window_v"]
        vcp_low, vcp_high = point["vcp_window_v"]
        say(f"  {label:<8} {point['vmem_v']:>6.3f} {point['input_quiescent_v']:>6.3f} {point['input_minus_v']:>6.3f}"
            f" {point['input_plus_v']:>6.3f} {point['vcn_v']:>6.3f} {vcn_low:>6.3f}-{vcn_high:<6.3f}"
            f" {point['vcn_margin_v']:>6.3f} {point['vcp_v']:>6.3f} {vcp_low:>6.3f}-{vcp_high:<6.3f} {point['vcp_margin_v']:>6.3f}")
    say("  * a crossing outside the specification's corners, printed only")


def size(spec, tables, passes=1, spec_path="", say=print, shortest_um=None):
    """Size the tap on the nominal table and bias it at every corner; return the sizing table and the chosen memory length."""
    corner = nominal_corner(spec)
    if corner.name not in tables:
        raise DesignError(f"no device table for the nominal corner {corner.name}")
    nominal = tables[corner.name]
    say(f"sizing: devices at {corner.describe()}")
    devices, figures = size_devices(spec, nominal, say)
    for name, table in tables.items():
        for role, curve in table["curves"].items():
            drawn = devices[role]
            if (curve["model"], curve["w_um"], curve["l_um"]) != (drawn["model"], drawn["w_um"], drawn["l_um"]):
                raise DesignError(f"{name}: {role} was characterised at W = {curve['w_um']} um, L = {curve['l_um']} um,"
                                  f" not the drawn {drawn['w_um']} um, {drawn['l_um']} um")

    stacks, points = size_bias(spec, devices, tables, say)
    print_corners(points, say)
    predictions = {name: predict_corner(spec, devices, tables[name], point)
                   for name, point in points.items() if not point["crossing"]}
    print_predictions(spec, predictions, say)
    for name, prediction in predictions.items():
        points[name]["prediction"] = prediction
    shortest = spec["memory"]["length_um"] if shortest_um is None else shortest_um
    chosen_length, candidates = choose_length(spec, devices, tables, points, shortest, say)

    # Add the stack devices, made of the memory and cascode units
    for kind in ("n", "p"):
        for part, role in (("bottom", f"memory_{kind}"), ("top", f"cascode_{kind}")):
            if stacks[kind][f"{part}_units"]:
                devices[f"bias_{kind}_{part}"] = dict(devices[role], units=stacks[kind][f"{part}_units"])
    devices.update(core_switches(spec, nominal, points[corner.name]))
    say(f"sizing: devices (widths per unit, stacks in units)")
    say(f"  {'device':<14} {'model':<30} {'W um':>6} {'L um':>6} {'units':>5}")
    for role, device in devices.items():
        say(f"  {role:<14} {device['model']:<30} {device['w_um']:>6.2f} {device['l_um']:>6.2f} {device.get('units', 1):>5}")

    def four(value):
        return round(float(value), 4)

    point = points[corner.name]
    array = spec["array"]
    nominal_prediction = predictions[corner.name]
    sizing = {
        "generator": f"dibtap.sizing from {spec_path}",
        "corner": corner.name,
        "temperature_c": corner.temperature_c,
        "supply_v": corner.supply_v,
        "units": array["units"],
        "groups": list(array["groups"]),
        "bus_taps": array["bus_taps"],
        "dump_units": array["dump_units"],
        "keeper_units": array["keeper_units"],
        "passes": passes,
        "bias": {
            "j_ab_ua": four(figures["j_ab_ua"]),
            "unit_current_ua": four(figures["unit_current_ua"]),
            "overdrive_v": four(figures["overdrive_v"]),
            "cascode_overdrive_v": spec["memory"]["cascode_overdrive_v"],
            "vmem_v": four(point["vmem_v"]),
            "vcn_v": four(point["vcn_v"]),
            "vcp_v": four(point["vcp_v"]),
            "input_quiescent_v": four(point["input_quiescent_v"]),
            "vmem_replica_current_ua": four(replica_current_ua(array["replica_units"], figures["j_ab_ua"], array["units"])),
            "vcn_stack_current_ua": four(stacks["n"]["current_ua"]),
            "vcp_stack_current_ua": four(stacks["p"]["current_ua"]),
        },
        "operating_point": {
            "vtn_v": four(figures["vtn_v"]),
            "vtp_v": four(figures["vtp_v"]),
            "vgsp_v": four(figures["vgsp_v"]),
            "gm_total_us": four(figures["gm_total_us"]),
            "gate_switch_g_on_us_per_um": four(figures["gate_switch_g_on_us_per_um"]),
            "width_ratio_p_to_n": four(figures["width_ratio"]),
            "cascode_snr_ratio": four(figures["snr_ratio"]),
        },
        "switch": {
            "conductance_error_per_transfer_pct": four(100 * figures["conductance_error"]),
            "injection_per_um_pct": four(100 * figures["injection_per_um"]),
            "charge_balance_width_um": four(figures["charge_width_um"]),
            "settling_width_um": four(figures["settling_width_um"]),
            "charge_to_gate": spec["switch"]["charge_to_gate"],
        },
        "budget": {
            "memory_length_um": devices["memory_n"]["l_um"],
            "gate_capacitance_pf": four(nominal_prediction["gate_capacitance_ff"] / 1e3),
            "snr_db": four(nominal_prediction["snr_db"]),
            "settling_ns": four(max(prediction["settling_ns"] for prediction in predictions.values())),
            "area_um2": four(spec["layout"]["packing_factor"] * outline_area_um2(devices, spec)),
            "error_per_transfer_pct": four(max(abs(prediction["error_pct"]) / 2 for prediction in predictions.values())),
            "length_candidates": rounded(candidates, four),
        },
        "corners": {name: rounded(point, four) for name, point in points.items()},
        "devices": devices,
    }

    # Size the bias cell's mirrors, regulator and switches from the currents just set
    try:
        devices.update(bias_devices(sizing, spec))
    except BiasError as error:
        raise DesignError(str(error)) from None
    return sizing, chosen_length


# Output


def rounded(value, four):
    """Round every number of a nested table, keeping its shape."""
    if isinstance(value, dict):
        return {key: rounded(item, four) for key, item in value.items() if key != "corner"}
    if isinstance(value, (list, tuple)):
        return [rounded(item, four) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    return four(value)


def write_sizing(sizing, target):
    """Write through a checked temporary file, so a bad table never replaces a good one."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(sizing, indent=2) + "\n")
    try:
        load_sizing(temporary)
    except SizingError:
        temporary.unlink()
        raise
    os.replace(temporary, target)


def with_length(spec, length_um):
    changed = dict(spec, memory=dict(spec["memory"], length_um=length_um))
    return changed


def run(spec_path, build, say=print):
    """Characterise and size in a scratch folder, and copy the results into build only when all succeeded.

    The memory length is chosen against the budgets on the tables of one
    length, so a new choice is characterised and sized again. A failed run
    leaves its scratch folder in place, so the logs that its error names can
    still be read.
    """
    spec = load_spec(spec_path)
    corners = all_corners(spec)
    scratch = Path(tempfile.mkdtemp(prefix="dibtap-sizing-"))
    shortest = spec["memory"]["length_um"]
    try:
        length, tried = shortest, []
        for number in range(1, MAX_LENGTH_ROUNDS + 1):
            say(f"sizing: round {number} with memory length {length:g} um")
            tried.append(length)
            round_spec = with_length(spec, length)
            round_folder = scratch / f"round{number}"
            devices, passes = settle_sizes(round_spec, round_folder / "passes", say)
            tables = characterise(corners, models_file(spec), devices, round_folder / "devices",
                                  f"dibtap.sizing from {spec_path}")
            sizing, chosen = size(round_spec, tables, passes, spec_path, say, shortest)
            if chosen == length:
                break
            if chosen in tried:
                raise DesignError(f"the memory length choice returns to {chosen:g} um after {', '.join(f'{value:g}' for value in tried)}")
            length = chosen
        else:
            raise DesignError(f"the memory length did not settle in {MAX_LENGTH_ROUNDS} rounds")

        # Keep the tables and the sizing
        build = Path(build)
        target = build / "devices"
        build.mkdir(parents=True, exist_ok=True)
        write_sizing(sizing, scratch / "tap.json")
        if target.exists():
            shutil.rmtree(target)
        shutil.copytree(round_folder / "devices", target)
        write_sizing(sizing, build / "sizing" / "tap.json")
    except (DeviceError, DesignError, SizingError) as error:
        raise type(error)(f"{error} (runs kept in {scratch})") from None
    shutil.rmtree(scratch, ignore_errors=True)
    return sizing


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 2:
        print("usage: python -m dibtap.sizing SPEC BUILD", file=sys.stderr)
        return 2
    spec_path, build = arguments
    try:
        run(spec_path, build)
    except (SpecError, DeviceError, DesignError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {Path(build) / 'sizing' / 'tap.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
