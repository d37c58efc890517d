"""SNR penalty of the cascoded class-AB memory."""

import sympy

from dibtap.equations.headroom import cascode_overdrive, modulation_index, overdrive_limit, spread, threshold

gate_capacitance, noise_factor, boltzmann_temperature = sympy.symbols("C_g m_th kT", positive=True)


def signal_to_noise(overdrive):
    """SNR of a class-AB memory at index m: signal power (m V_gt)^2 against (8/3) m_th kT / C_g (report equation 38)."""
    return (modulation_index * overdrive) ** 2 / (sympy.Rational(8, 3) * noise_factor * boltzmann_temperature / gate_capacitance)


def snr_ratio():
    """SNR of the cascoded memory over the plain one, each at its largest overdrive for the same threshold and m.

    The report's equations 36 and 37 are missing from its text, so both
    overdrives come from the headroom relation: with the cascode's V_gtc, and
    with none for the plain memory.
    """
    cascoded = overdrive_limit().subs(spread, 0)
    plain = cascoded.subs(cascode_overdrive, 0)
    return sympy.simplify(signal_to_noise(cascoded) / signal_to_noise(plain))


def snr_ratio_function():
    return sympy.lambdify((threshold, cascode_overdrive), snr_ratio(), "math")
