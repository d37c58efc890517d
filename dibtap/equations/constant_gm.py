"""Constant total transconductance of the class-AB pair."""

import sympy

n_beta, p_beta, overdrive, shift = sympy.symbols("beta_N beta_P V_gt v", positive=True)
n_density, p_density = sympy.symbols("k_N k_P", positive=True)


def total_transconductance():
    """g_mN + g_mP against the input node's shift v, for square-law devices of unequal beta."""
    n_current = n_beta / 2 * (overdrive + shift) ** 2
    p_current = p_beta / 2 * (overdrive - shift) ** 2
    return sympy.expand(sympy.diff(n_current, shift) - sympy.diff(p_current, shift))


def transconductance_slope():
    """d G_m / d v, which is zero for every v only when beta_N equals beta_P (report equations 10 to 15)."""
    return sympy.simplify(sympy.diff(total_transconductance(), shift))


def width_ratio():
    """W_P per um of W_N that makes beta_N equal beta_P, from each device's current per um at the same overdrive."""
    p_width = sympy.symbols("W_P", positive=True)
    (solution,) = sympy.solve(sympy.Eq(n_density, p_density * p_width), p_width)
    return solution


def width_ratio_function():
    return sympy.lambdify((n_density, p_density), width_ratio(), "math")
