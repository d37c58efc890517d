"""Settling of the sampling memory."""

import cmath
import math

import numpy as np
import sympy
from scipy.optimize import brentq

transconductance, switch_conductance, gate_capacitance, drain_capacitance = sympy.symbols("g_m g_s C_g C_d", positive=True)
frequency = sympy.Symbol("s")


def transfer():
    """Held current over input current of a sampling memory (report figure 5 and equation 25).

    The input current charges the drain node C_d, the switch g_s carries it
    on to the gate C_g, and the memory sinks g_m v_g from the drain node.
    """
    drain, gate, current = sympy.symbols("v_d v_g i_i")
    node_balance = [
        sympy.Eq(current, frequency * drain_capacitance * drain + switch_conductance * (drain - gate) + transconductance * gate),
        sympy.Eq(switch_conductance * (drain - gate), frequency * gate_capacitance * gate),
    ]
    solution = sympy.solve(node_balance, [drain, gate], dict=True)[0]
    return sympy.simplify(transconductance * solution[gate] / current)


def natural_frequency():
    """omega_o = sqrt(g_m g_s / (C_g C_d)), report equation 26 in radians."""
    denominator = sympy.Poly(sympy.denom(sympy.together(transfer())), frequency)
    leading, _, constant = denominator.all_coeffs()
    return sympy.sqrt(sympy.simplify(constant / leading))


def quality_factor():
    """Q = sqrt(g_m C_g C_d / g_s) / (C_g + C_d), report equation 27."""
    leading, middle, constant = sympy.Poly(sympy.denom(sympy.together(transfer())), frequency).all_coeffs()
    return sympy.simplify(sympy.sqrt(constant * leading) / middle)


def poles(gm_s, switch_s, gate_f, drain_f):
    """Both poles in 1/s of the transfer at the given values."""
    leading = gate_f * drain_f / switch_s
    middle = gate_f + drain_f
    root = cmath.sqrt(middle**2 - 4 * leading * gm_s)
    return (-middle + root) / (2 * leading), (-middle - root) / (2 * leading)


def step_error(time_s, first, second):
    """Error of the unit step response at time t, for distinct poles."""
    value = (second * cmath.exp(first * time_s) - first * cmath.exp(second * time_s)) / (second - first)
    return value.real


def settling_time(gm_s, switch_s, gate_f, drain_f, accuracy=1e-3):
    """Time after which the step response stays within accuracy of its final value."""
    values = (gm_s, switch_s, gate_f, drain_f, accuracy)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"settling needs positive finite values, not {values}")
    first, second = poles(gm_s, switch_s, gate_f, drain_f)
    if abs(first - second) < 1e-9 * abs(first):
        second = first * (1 + 1e-6)
    slowest = min(abs(first.real), abs(second.real))
    times = np.linspace(0.0, 4 * math.log(1 / accuracy) / slowest, 20001)
    errors = np.array([abs(step_error(time, first, second)) - accuracy for time in times])
    outside = np.nonzero(errors > 0)[0]
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError("the step response has not settled within the window")
    return float(brentq(lambda time: abs(step_error(time, first, second)) - accuracy, times[last], times[last + 1]))
