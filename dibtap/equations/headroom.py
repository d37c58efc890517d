"""Saturation headroom of the cascoded memory."""

import sympy

threshold, spread, cascode_overdrive, overdrive, modulation_index = sympy.symbols(
    "V_t V_spread V_gtc V_gt m", positive=True
)
cascode_threshold, memory_supply = sympy.symbols("V_tc V_mem", positive=True)
memory_saturation, cascode_saturation, drain, cascode_gate = sympy.symbols("V_dsat V_dsatc V_d V_c", positive=True)


def overdrive_limit():
    """Largest quiescent overdrive V_gt that keeps a cascoded memory saturated at index m.

    A memory that carries J (1 + m)^2 drives the next memory, whose gate and so
    this memory's drain sits at V_t + V_gt (1 - m). The memory needs
    V_gt (1 + m) across it and its cascode V_gtc more, and the lowest threshold
    of the spread sets the drain. Without a cascode or a spread this is the
    report's V_gt <= V_t / 2m (section 4.2.1, equation 6).
    """
    drain_voltage = threshold - spread + overdrive * (1 - modulation_index)
    needed = overdrive * (1 + modulation_index) + cascode_overdrive
    (limit,) = sympy.solve(sympy.Eq(drain_voltage, needed), overdrive)
    return sympy.simplify(limit)


def overdrive_function():
    return sympy.lambdify((threshold, spread, cascode_overdrive, modulation_index), overdrive_limit(), "math")


def window_edges():
    """Lower and upper cascode gate voltage of an N stack, measured from the stack's foot.

    The cascode carries the state's current, so its gate sits V_tc + V_gtc above
    its source, the memory drain. At the lower edge the memory is at the edge
    of saturation (its drain at V_dsat), at the upper edge the cascode is (its
    drain V_d at V_dsatc above its source). V_tc is taken at the source's own
    body voltage.
    """
    source = sympy.Symbol("V_s")
    gate = source + cascode_threshold + cascode_overdrive
    (low,) = [gate.subs(source, value) for value in sympy.solve(sympy.Eq(source, memory_saturation), source)]
    (high,) = [gate.subs(source, value) for value in sympy.solve(sympy.Eq(drain - source, cascode_saturation), source)]
    return sympy.simplify(low), sympy.simplify(high)


def square_law_substitution():
    """Square-law values in a state at index m: the memory carries J (1 + m)^2 and drives a drain at V_t + V_gt (1 - m)."""
    return {
        memory_saturation: overdrive * (1 + modulation_index),
        cascode_saturation: cascode_overdrive,
        drain: threshold + overdrive * (1 - modulation_index),
    }


def n_window():
    """Report equation 34: V_gt (1 + m) + V_gtc + V_tc < vcn < V_t + V_gt (1 - m) + V_tc."""
    return tuple(sympy.expand(edge.subs(square_law_substitution())) for edge in window_edges())


def p_window():
    """Report equation 35, the P stack mirrored from vmem: vmem minus the N window's edges, swapped."""
    low, high = n_window()
    return sympy.expand(memory_supply - high), sympy.expand(memory_supply - low)


def window_width():
    """Width of either window, which is V_t - V_gtc - 2 m V_gt (report equations 36 and 37)."""
    low, high = n_window()
    return sympy.expand(high - low)


def window_function():
    """Edges from table values: (V_dsat, V_tc + V_gtc at the lower edge, V_d, V_dsatc, V_tc + V_gtc at the upper edge)."""
    low, high = window_edges()
    lower_gate, upper_gate = sympy.symbols("V_gsc_low V_gsc_high")
    low = low.subs(cascode_threshold, lower_gate - cascode_overdrive)
    high = high.subs(cascode_threshold, upper_gate - cascode_overdrive)
    return sympy.lambdify((memory_saturation, lower_gate, drain, cascode_saturation, upper_gate), (low, high), "math")
