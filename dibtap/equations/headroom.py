"""Memory overdrive from the saturation headroom."""

import sympy

threshold, spread, cascode_overdrive, overdrive, modulation_index = sympy.symbols(
    "V_t V_spread V_gtc V_gt m", positive=True
)


def overdrive_limit():
    """Largest quiescent overdrive V_gt that keeps a cascoded memory saturated at index m.

    A memory that carries J (1 + m)^2 drives the next memory, whose gate and so
    this memory's drain sits at V_t + V_gt (1 - m). The memory needs
    V_gt (1 + m) across it and its cascode V_gtc more, and the lowest threshold
    of the spread sets the drain. Without a cascode or a spread this is the
    report's V_gt <= V_t / 2m (section 4.2.1, equation 6).
    """
    drain = threshold - spread + overdrive * (1 - modulation_index)
    needed = overdrive * (1 + modulation_index) + cascode_overdrive
    (limit,) = sympy.solve(sympy.Eq(drain, needed), overdrive)
    return sympy.simplify(limit)


def overdrive_function():
    return sympy.lambdify((threshold, spread, cascode_overdrive, modulation_index), overdrive_limit(), "math")
