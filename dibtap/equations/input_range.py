"""Input range of the class-AB pair."""

import sympy

beta, overdrive, quiescent, signal, shift = sympy.symbols("beta V_gt J i v", positive=True)
n_threshold, p_threshold, modulation_index, full_scale = sympy.symbols("V_tN V_tP m i_fs", positive=True)


def pair_currents():
    """N and P currents of a square-law pair whose gate voltages sum to vmem, against the shift v of the input node.

    A rise v of the shared gate adds v to the N overdrive and takes it from the
    P overdrive, because vmem - V_tN - V_tP = 2 V_gt is fixed.
    """
    n_current = beta / 2 * (overdrive + shift) ** 2
    p_current = beta / 2 * (overdrive - shift) ** 2
    return n_current, p_current


def input_current():
    """Input current against the input node's shift: the difference of the N and P currents."""
    n_current, p_current = pair_currents()
    return sympy.expand(n_current - p_current)


def peak_input():
    """Input at which the P device cuts off (v = V_gt), in terms of the quiescent current J = beta V_gt^2 / 2.

    This is the report's 4 J (section 4.2.1, equations 3 to 5).
    """
    peak = input_current().subs(shift, overdrive)
    return sympy.simplify(peak.subs(beta, 2 * quiescent / overdrive**2))


def currents_against_index():
    """N and P currents at modulation index m = i / peak: J (1 + m)^2 and J (1 - m)^2."""
    n_current, p_current = pair_currents()
    (solution,) = sympy.solve(sympy.Eq(input_current(), modulation_index * peak_input().subs(quiescent, beta * overdrive**2 / 2)), shift)
    values = {shift: solution, beta: 2 * quiescent / overdrive**2}
    return sympy.simplify(n_current.subs(shift, solution).subs(values)), sympy.simplify(p_current.subs(shift, solution).subs(values))


def memory_supply():
    """vmem of the pair at rest, with unequal thresholds."""
    return n_threshold + p_threshold + 2 * overdrive


def quiescent_current():
    """J that puts a full-scale input i_fs at index m: i_fs = 4 J m."""
    (solution,) = sympy.solve(sympy.Eq(full_scale, modulation_index * peak_input()), quiescent)
    return solution


def quiescent_function():
    return sympy.lambdify((full_scale, modulation_index), quiescent_current(), "math")
