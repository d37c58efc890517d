"""Charge injection of the gate switch and its dummy."""

import sympy

channel_capacitance, overlap_capacitance, dummy_ratio, split = sympy.symbols("C_ch C_ov r f", positive=True)
high, low, quiescent_gate, threshold, body_slope = sympy.symbols("V_H V_L V_X V_t0 gamma", positive=True)
gate_capacitance, memory_gm, transconductance, current = sympy.symbols("C_g g_m G_m i", real=True)


def gate_charge():
    """Charge that reaches one held memory gate when its switch opens and its dummy closes.

    The switch's channel holds C_ch (V_H - V_x - V_t) of electrons at the
    sampled gate voltage V_x = V_X + i / G_m (report equation 28), with the
    threshold raised by gamma per volt of source. A share f of it goes to the
    gate, and the gate-side overlap couples the clock's fall. The dummy, both
    terminals on the gate, takes r times the channel charge back and couples
    the opposite edge through its two overlaps.
    """
    sampled = quiescent_gate + current / transconductance
    channel = channel_capacitance * (high - sampled - threshold - body_slope * (sampled - quiescent_gate))
    clock = high - low
    switch = -split * channel - overlap_capacitance * clock
    dummy = dummy_ratio * channel + 2 * dummy_ratio * overlap_capacitance * clock
    return sympy.expand(switch + dummy)


def current_error():
    """Change of the held current when the charge lands on a gate of C_g that drives g_m (report equation 33)."""
    return sympy.expand(memory_gm * gate_charge() / gate_capacitance)


def error_terms():
    """Constant term and the coefficient of i, which is the relative error of one transfer."""
    error = sympy.Poly(current_error(), current)
    return error.coeff_monomial(1), error.coeff_monomial(current)


def relative_error():
    """Relative error of one side: g_m (f - r) C_ch (1 + gamma) / (G_m C_g), zero for a dummy of ratio f."""
    return sympy.factor(error_terms()[1])


def relative_error_function():
    arguments = (memory_gm, transconductance, gate_capacitance, channel_capacitance, body_slope, split, dummy_ratio)
    return sympy.lambdify(arguments, relative_error(), "math")


def offset_function():
    arguments = (memory_gm, gate_capacitance, channel_capacitance, overlap_capacitance, high, low, quiescent_gate,
                 threshold, split, dummy_ratio)
    return sympy.lambdify(arguments, error_terms()[0], "math")
