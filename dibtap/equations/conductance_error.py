"""Conductance error of the cascoded class-AB memory."""

import sympy

memory_gm, memory_gds, cascode_gm, cascode_gmb, cascode_gds = sympy.symbols("g_m g_ds g_mc g_mbc g_dsc", positive=True)
gate_capacitance, drain_gate_capacitance = sympy.symbols("C_g C_dg", positive=True)
transconductance, quiescent_gds, cascode_gain, modulation_index = sympy.symbols("G_m G_ds A_c m", positive=True)
drain_step, current = sympy.symbols("Delta_V i", real=True)


def output_conductance():
    """Small-signal conductance at the drain of a cascoded memory whose gate is held on C_g.

    Node balance at the memory drain x, with the cascode's gate at AC ground,
    and charge balance on the floating gate, which C_dg couples to x.
    """
    memory_drain, top_drain, gate = sympy.symbols("v_x v_d v_g")
    held_gate = sympy.Eq(gate * (gate_capacitance + drain_gate_capacitance), drain_gate_capacitance * memory_drain)
    cascode_current = cascode_gds * (top_drain - memory_drain) - (cascode_gm + cascode_gmb) * memory_drain
    memory_current = memory_gm * gate + memory_gds * memory_drain
    solution = sympy.solve([held_gate, sympy.Eq(cascode_current, memory_current)], [gate, memory_drain], dict=True)[0]
    return sympy.simplify(cascode_current.subs(solution) / top_drain)


def approximate_output_conductance():
    """The same for a cascode gain A_c = (g_mc + g_mbc) / g_dsc much above one: both terms divided by A_c."""
    coupling = drain_gate_capacitance / (gate_capacitance + drain_gate_capacitance)
    return (memory_gds + memory_gm * coupling) / cascode_gain


def transfer_error():
    """Relative error of one transfer, Delta_i / i, when the drain steps by Delta_V between sampling and holding.

    A held cell sinks i at its own input voltage V_Q + i / G_m while sampling
    and at the next cell's input V_Q - i / G_m while holding, so Delta_V is
    -2 i / G_m and the error is negative.
    """
    return output_conductance() * drain_step / current


def square_law_error():
    """Report equation 24 with the cascode: both the fixed and the signal-dependent terms divided by A_c.

    The N side carries J (1 + m)^2 and the P side J (1 - m)^2, so each g_ds
    scales with its current, each g_m with its root, and each cascode gain with
    the inverse root. The sides are equal at rest (G_ds and g_m = G_m / 2 each).
    """
    coupling = drain_gate_capacitance / (gate_capacitance + drain_gate_capacitance)
    total = 0
    for sign in (1, -1):
        share = 1 + sign * modulation_index
        side_gds = quiescent_gds / 2 * share**2
        side_gm = transconductance / 2 * share
        total += (side_gds + side_gm * coupling) * share / cascode_gain
    return sympy.expand(total * (-2 / transconductance))


def error_terms():
    """Fixed term and the term in m^2 of the square-law error."""
    error = sympy.Poly(square_law_error(), modulation_index)
    return error.coeff_monomial(1), error.coeff_monomial(modulation_index**2)


def output_conductance_function():
    arguments = (memory_gm, memory_gds, cascode_gm, cascode_gmb, cascode_gds, gate_capacitance, drain_gate_capacitance)
    return sympy.lambdify(arguments, output_conductance(), "math")
