"""SNR penalty of the cascoded class-AB memory."""

import sympy

from dibtap.equations.headroom import cascode_overdrive, modulation_index, overdrive_limit, spread, threshold

gate_capacitance, noise_factor, boltzmann_temperature = sympy.symbols("C_g m_th kT", positive=True)


def signal_to_noise(overdrive):
    """SNR of a class-AB memory at index m: (m V_gt)^2 against its sampled noise (2/3) m_th kT / C_g (report equation 38)."""
    return (modulation_index * overdrive) ** 2 / (sympy.Rational(2, 3) * noise_factor * boltzmann_temperature / gate_capacitance)


def cascoded_full_scale_snr():
    """Report equation 38 at m = 1 with the largest overdrive: (V_t - V_gtc)^2 / ((8/3) m_th kT / C_g)."""
    return sympy.simplify(signal_to_noise(overdrive_limit().subs(spread, 0)).subs(modulation_index, 1))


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


def tap_snr():
    """SNR of the differential tap for a sine of peak index m, signal power over noise power.

    The halves' peak signals add to 2 m V_gt, whose sine carries half its
    peak squared, and the halves' independent noise powers add. The result is
    the report's peak-based figure of one memory.
    """
    overdrive = sympy.Symbol("V_gt", positive=True)
    noise = (modulation_index * overdrive) ** 2 / signal_to_noise(overdrive)
    return sympy.simplify((2 * modulation_index * overdrive) ** 2 / 2 / (2 * noise))


def tap_snr_function():
    overdrive = sympy.Symbol("V_gt", positive=True)
    return sympy.lambdify((modulation_index, overdrive, gate_capacitance, noise_factor, boltzmann_temperature), tap_snr(), "math")
