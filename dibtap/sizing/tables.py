"""Device table look-ups."""

import numpy as np
from scipy.optimize import brentq

BODY_STEP_V = 0.0625


class DesignError(Exception):
    """A sizing step that has no solution on the device table."""


def round_width_um(width_um, min_width_um):
    """Round up to the 0.01 um grid, never under the minimum width."""
    return float(max(min_width_um, np.ceil(width_um * 100.0 - 1e-6) / 100.0))


def table_width_um(width_um, min_width_um, characterised_um):
    """Rounded width, kept at the characterised width when it rounds to one grid step below it.

    A target on a grid line rounds up from one width's table and down from
    the next, so without this the passes alternate between neighbours. The
    drawn width is never narrower than the rounded target.
    """
    rounded = round_width_um(width_um, min_width_um)
    return float(characterised_um) if abs(characterised_um - rounded - 0.01) <= 1e-9 else rounded


def row(curve, column, vsb_v=0.0):
    """One column over the gate sweep at a source-bulk voltage, interpolated between body rows.

    Currents are interpolated in log scale. A body voltage outside the
    characterised rows is refused rather than extrapolated.
    """
    rows = np.asarray(curve[column], dtype=float)
    if rows.ndim == 1:
        rows = rows[np.newaxis, :]
    return blend_body(curve, rows, vsb_v, column == "id_ua_per_um")


def blend_body(curve, rows, vsb_v, logarithmic=False):
    """Interpolate rows that run along the curve's body voltages."""
    biases = np.asarray(curve["vsb_v"], dtype=float)
    if not biases[0] - 1e-9 <= vsb_v <= biases[-1] + 1e-9:
        raise DesignError(f"Vsb {vsb_v:.3f} V is outside the characterised {biases[0]} to {biases[-1]} V")
    if biases.size == 1:
        return rows[0]
    values = np.log(rows) if logarithmic else rows
    upper = int(np.clip(np.searchsorted(biases, vsb_v), 1, biases.size - 1))
    weight = (vsb_v - biases[upper - 1]) / (biases[upper] - biases[upper - 1])
    blended = values[upper - 1] + weight * (values[upper] - values[upper - 1])
    return np.exp(blended) if logarithmic else blended


def inside_sweep(curve, vgs_v, name):
    vgs = np.asarray(curve["vgs_v"])
    if not vgs[0] <= vgs_v <= vgs[-1]:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V is outside the sweep ({vgs[0]} to {vgs[-1]} V)")
    return vgs


def current_per_um(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.exp(np.interp(vgs_v, vgs, np.log(row(curve, "id_ua_per_um", vsb_v)))))


def gate_voltage(curve, current_ua_per_um, name, vsb_v=0.0):
    """Invert id(Vgs), only inside the swept range."""
    currents = row(curve, "id_ua_per_um", vsb_v)
    if np.any(np.diff(currents) <= 0):
        raise DesignError(f"{name}: id does not rise along the sweep")
    if not currents[0] <= current_ua_per_um <= currents[-1]:
        raise DesignError(f"{name}: {current_ua_per_um:.4g} uA/um is outside the sweep")
    vgs = np.asarray(curve["vgs_v"])
    target = np.log(current_ua_per_um)

    def excess(value):
        return np.interp(value, vgs, np.log(currents)) - target

    if excess(vgs[0]) == 0:
        return float(vgs[0])
    return float(brentq(excess, vgs[0], vgs[-1], xtol=1e-9))


def transconductance_per_um(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, "gm_us_per_um", vsb_v)))


def saturation_voltage(curve, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, "vdsat_v", vsb_v)))


def threshold_v(curve, name, vsb_v=0.0):
    """Threshold read where |Vgs| equals it."""
    vgs = np.asarray(curve["vgs_v"])
    margin = vgs - row(curve, "vth_v", vsb_v)
    if not margin[0] < 0 < margin[-1] or np.any(np.diff(margin) <= 0):
        raise DesignError(f"{name}: the sweep does not cross the threshold")
    return float(np.interp(0.0, margin, row(curve, "vth_v", vsb_v)))


def output_conductance_per_um(curve, vgs_v, vds_v, name, vsb_v=0.0):
    """gds at the device's own drain voltage, interpolated in log scale between the characterised drain voltages."""
    vgs = inside_sweep(curve, vgs_v, name)
    drains = np.asarray(curve["gds_vds_v"], dtype=float)
    if not drains[0] - 1e-9 <= vds_v <= drains[-1] + 1e-9:
        raise DesignError(f"{name}: |Vds| {vds_v:.3f} V is outside the characterised {drains[0]} to {drains[-1]} V")
    table = np.asarray(curve["gds_by_vds_us_per_um"], dtype=float)
    at_drain = [np.interp(vgs_v, vgs, blend_body(curve, table[:, step, :], vsb_v, True)) for step in range(drains.size)]
    return float(np.exp(np.interp(vds_v, drains, np.log(at_drain))))


def drain_gate_capacitance_per_um(curve, vgs_v, vds_v, name):
    """C_dg of a memory, from AC gate current, interpolated over |Vgs| and |Vds|."""
    gates = np.asarray(curve["cdg_vgs_v"], dtype=float)
    drains = np.asarray(curve["cdg_vds_v"], dtype=float)
    if not gates[0] <= vgs_v <= gates[-1] or not drains[0] - 1e-9 <= vds_v <= drains[-1] + 1e-9:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V, |Vds| {vds_v:.3f} V is outside the coupling table")
    table = np.asarray(curve["cdg_ff_per_um"], dtype=float)
    at_gate = [np.interp(vds_v, drains, values) for values in table]
    return float(np.interp(vgs_v, gates, at_gate))


def body_transconductance_per_um(curve, vgs_v, name, vsb_v):
    """gmb from the change of current between body voltages at a fixed gate voltage."""
    biases = curve["vsb_v"]
    low, high = max(biases[0], vsb_v - BODY_STEP_V), min(biases[-1], vsb_v + BODY_STEP_V)
    if high <= low:
        raise DesignError(f"{name}: only one body voltage is characterised")
    return (current_per_um(curve, vgs_v, name, low) - current_per_um(curve, vgs_v, name, high)) / (high - low)


def column_at(curve, column, vgs_v, name, vsb_v=0.0):
    vgs = inside_sweep(curve, vgs_v, name)
    return float(np.interp(vgs_v, vgs, row(curve, column, vsb_v)))


def switch_column(switch, column, source_v, name):
    source = np.asarray(switch["source_v"])
    if not source[0] <= source_v <= source[-1]:
        raise DesignError(f"{name}: source {source_v:.3f} V is outside the sweep ({source[0]} to {source[-1]} V)")
    return float(np.interp(source_v, source, switch[column]))


def switch_body_slope(switch, source_v, name):
    """d V_t / d V_s of the switch at its source voltage."""
    switch_column(switch, "vth_v", source_v, name)
    return float(np.interp(source_v, switch["source_v"], np.gradient(switch["vth_v"], switch["source_v"])))


def switch_conductance_per_um(switch, source_v, name):
    source = np.asarray(switch["source_v"])
    if not source[0] <= source_v <= source[-1]:
        raise DesignError(f"{name}: source {source_v:.3f} V is outside the sweep ({source[0]} to {source[-1]} V)")
    return float(np.interp(source_v, source, switch["g_on_us_per_um"]))
