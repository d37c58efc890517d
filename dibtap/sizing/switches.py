"""Gate, crossing and keeper switches."""

import numpy as np

from dibtap.equations.charge_injection import relative_error_function
from dibtap.sizing.memory import memory_side, settling_ns
from dibtap.sizing.tables import DesignError, round_width_um, switch_body_slope, switch_column, switch_conductance_per_um

INJECTION = relative_error_function()


def charge_balance_width_um(conductance_error, injection_per_um):
    """Gate switch width whose signal-dependent injection cancels the conductance error of one transfer."""
    if injection_per_um <= 0:
        raise DesignError(f"the injection error per um of switch is {injection_per_um:.3g}, so no width cancels the conductance error")
    return max(0.0, -conductance_error / injection_per_um)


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


def settling_width_um(spec, table, devices, point, units):
    """Narrowest gate switch on the 0.01 um grid that settles within the budget, or the widest tried."""
    budget = spec["budget"]["settling_ns"]
    for width in np.arange(spec["layout"]["min_width_um"], 20.0, 0.01):
        if settling_ns(spec, table, devices, point, units, width) <= budget:
            return float(round(width, 2))
    raise DesignError(f"{table['corner']}: no gate switch up to 20 um settles within {budget} ns")


def size_gate_switch(spec, table, devices, point, conductance_error, say=print):
    """Size the gate switch and its dummy by their charge on the nominal table, and bound the on-resistance by settling.

    Returns the switch widths and their figures.
    """
    switch = spec["switch"]
    minimum = spec["layout"]["min_width_um"]
    units = spec["array"]["units"]
    widths = {}

    def show(label, value, unit=""):
        say(f"  {label:<34} {value:>9.4f} {unit}")

    # Size the gate switch by its charge, then bound its on-resistance by settling
    switch_table = table["switches"]["switch_gate"]
    per_um = injection_error(table, devices, point, switch_table["w_um"], 0.5, switch["charge_to_gate"], units)
    per_um /= switch_table["w_um"]
    charge_width = charge_balance_width_um(conductance_error, per_um)
    settle_width = settling_width_um(spec, table, devices, point, units)
    widths["switch_gate"] = round_width_um(max(min(charge_width, switch["max_gate_width_um"]), 2 * minimum, settle_width),
                                           minimum)
    widths["switch_dummy"] = round_width_um(widths["switch_gate"] / 2.0, minimum)
    widths["switch_drain"] = switch["drain_width_um"]
    show("injection error per um of switch", 100 * per_um, "%")
    show("switch width cancelling the error", charge_width, "um")
    show("switch width for the settling budget", settle_width, "um")
    conductance = switch_conductance_per_um(switch_table, point["input_plus_v"], "switch_gate")
    show("gate switch on-resistance", 1e3 / (widths["switch_gate"] * conductance), "kohm")

    figures = {
        "gate_switch_g_on_us_per_um": conductance,
        "injection_per_um": per_um,
        "charge_width_um": charge_width,
        "settling_width_um": settle_width,
    }
    return widths, figures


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
