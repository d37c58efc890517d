"""Tap sizing."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dibtap.devices import SWITCH_SOURCE_V, DeviceError, characterise, load_devices
from dibtap.equations.headroom import overdrive_function
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, nominal_corner


class DesignError(Exception):
    """A sizing step that has no solution on the device table."""


OVERDRIVE = overdrive_function()


# Design equations


def class_ab_current_ua(full_scale_ua, max_modulation_index):
    """Quiescent current J_AB, with the peak input at 4 J_AB for m = 1."""
    return full_scale_ua / (4.0 * max_modulation_index)


def unit_current_ua(j_ab_ua, units):
    return j_ab_ua / units


def least_threshold(n_threshold_v, p_threshold_v):
    """Return the lower of |V_tN| and |V_tP| with its side, which sets the headroom."""
    if p_threshold_v < n_threshold_v:
        return p_threshold_v, "p"
    return n_threshold_v, "n"


def memory_overdrive_v(threshold_v, spread_v, cascode_overdrive_v, max_modulation_index):
    """Quiescent overdrive V_gt that keeps the cascoded memory saturated at the lowest threshold."""
    overdrive = OVERDRIVE(threshold_v, spread_v, cascode_overdrive_v, max_modulation_index)
    if overdrive <= 0:
        raise DesignError(f"no headroom: the memory overdrive comes out at {overdrive:.3f} V")
    return overdrive


def width_for_current_um(current_ua, current_per_um):
    if current_per_um <= 0:
        raise DesignError(f"the device carries {current_per_um} uA/um at the chosen gate voltage")
    return current_ua / current_per_um


def round_width_um(width_um, min_width_um):
    """Round up to the 0.01 um grid, never under the minimum width."""
    return max(min_width_um, math.ceil(width_um * 100.0 - 1e-6) / 100.0)


def cascode_window_v(overdrive_v, cascode_overdrive_v, memory_threshold_v, cascode_threshold_v):
    """Cascode gate window at m = 0, measured from the memory source rail."""
    low = overdrive_v + cascode_overdrive_v + cascode_threshold_v
    high = overdrive_v + memory_threshold_v + cascode_threshold_v
    if low >= high:
        raise DesignError(f"the cascode gate window is empty ({low:.3f} V to {high:.3f} V)")
    return low, high


def gate_switch_width_um(transconductance_us, resistance_ratio, conductance_per_um):
    """Width whose on-resistance is resistance_ratio / G_m."""
    return transconductance_us / resistance_ratio / conductance_per_um


def replica_current_ua(replica_units, j_ab_ua, units):
    return replica_units * j_ab_ua / units


def check_bias(vmem_v, vcn_v, vcp_v, supply_v):
    if vmem_v > supply_v:
        raise DesignError(f"vmem {vmem_v:.3f} V is above the {supply_v} V supply")
    if vcn_v > supply_v:
        raise DesignError(f"vcn {vcn_v:.3f} V is above the {supply_v} V supply")
    if vcp_v < 0:
        raise DesignError(f"vcp {vcp_v:.3f} V is below ground")


# Device table look-ups


def current_per_um(curve, vgs_v, name):
    """Interpolate id in log scale, only inside the swept range."""
    vgs = np.asarray(curve["vgs_v"])
    if not vgs[0] <= vgs_v <= vgs[-1]:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V is outside the sweep ({vgs[0]} to {vgs[-1]} V)")
    return float(np.exp(np.interp(vgs_v, vgs, np.log(curve["id_ua_per_um"]))))


def gate_voltage(curve, current_ua_per_um, name):
    """Invert id(Vgs), only inside the swept range."""
    currents = np.asarray(curve["id_ua_per_um"])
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


def transconductance_per_um(curve, vgs_v, name):
    vgs = np.asarray(curve["vgs_v"])
    if not vgs[0] <= vgs_v <= vgs[-1]:
        raise DesignError(f"{name}: |Vgs| {vgs_v:.3f} V is outside the sweep")
    return float(np.interp(vgs_v, vgs, curve["gm_us_per_um"]))


def threshold_v(curve, name):
    """Threshold read where |Vgs| equals it."""
    vgs = np.asarray(curve["vgs_v"])
    vth = np.asarray(curve["vth_v"])
    margin = vgs - vth
    if not margin[0] < 0 < margin[-1] or np.any(np.diff(margin) <= 0):
        raise DesignError(f"{name}: the sweep does not cross the threshold")
    return float(np.interp(0.0, margin, vth))


# Sizing


def size(spec, devices, spec_path="", devices_path="", say=print):
    """Size one half of the tap and return the sizing table."""
    signal, array, memory, switch = spec["signal"], spec["array"], spec["memory"], spec["switch"]
    minimum = spec["layout"]["min_width_um"]
    units = array["units"]
    curves = devices["curves"]
    for name in ("nfet_memory", "pfet_memory", "nfet_cascode_body", "pfet_cascode_body"):
        if name not in curves:
            raise DesignError(f"the device table has no {name} curve")

    def show(label, value, unit=""):
        say(f"  {label:<34} {value:>9.4f} {unit}")

    # Set the currents
    say("sizing: currents")
    j_ab = class_ab_current_ua(signal["full_scale_ua"], memory["max_modulation_index"])
    unit_current = unit_current_ua(j_ab, units)
    replica = replica_current_ua(array["replica_units"], j_ab, units)
    show("J_AB", j_ab, "uA")
    show("unit current", unit_current, "uA")
    show(f"vmem replica current ({array['replica_units']} units)", replica, "uA")

    # Read the thresholds
    say("sizing: thresholds")
    vtn = threshold_v(curves["nfet_memory"], "nfet_memory")
    vtp = threshold_v(curves["pfet_memory"], "pfet_memory")
    vtcn = threshold_v(curves["nfet_cascode_body"], "nfet_cascode_body")
    vtcp = threshold_v(curves["pfet_cascode_body"], "pfet_cascode_body")
    show("V_tN memory", vtn, "V")
    show("|V_tP| memory", vtp, "V")
    show("V_tc N cascode, Vsb 1 V", vtcn, "V")
    show("|V_tc| P cascode, Vsb 1 V", vtcp, "V")

    # Set the overdrives
    say("sizing: overdrives")
    cascode_overdrive = memory["cascode_overdrive_v"]
    lowest, side = least_threshold(vtn, vtp)
    overdrive = memory_overdrive_v(lowest, memory["threshold_spread_v"], cascode_overdrive, memory["max_modulation_index"])
    show(f"V_gt memory (from V_t{side.upper()})", overdrive, "V")
    show("V_gtc cascode", cascode_overdrive, "V")

    # Size the memory pair
    say("sizing: memory")
    widths = {}
    gate_voltages = {}
    transconductance = 0.0
    for role, curve_name, threshold in (("memory_n", "nfet_memory", vtn), ("memory_p", "pfet_memory", vtp)):
        curve = curves[curve_name]
        total = width_for_current_um(j_ab, current_per_um(curve, threshold + overdrive, curve_name))
        widths[role] = round_width_um(total / units, minimum)
        gate_voltages[role] = gate_voltage(curve, j_ab / (widths[role] * units), curve_name)
        gm = transconductance_per_um(curve, gate_voltages[role], curve_name) * widths[role] * units
        transconductance += gm
        show(f"{role} total width at J_AB", total, "um")
        show(f"{role} |Vgs| at J_AB", gate_voltages[role], "V")
        show(f"{role} gm at J_AB", gm, "uS")

    # Size the cascodes
    say("sizing: cascodes")
    for role, curve_name, threshold in (("cascode_n", "nfet_cascode_body", vtcn), ("cascode_p", "pfet_cascode_body", vtcp)):
        density = current_per_um(curves[curve_name], threshold + cascode_overdrive, curve_name)
        widths[role] = round_width_um(width_for_current_um(unit_current, density), minimum)
        show(f"{role} unit width, unrounded", width_for_current_um(unit_current, density), "um")

    # Set the bias voltages
    say("sizing: bias")
    vgsn = gate_voltages["memory_n"]
    vmem = vgsn + gate_voltages["memory_p"]
    n_window = cascode_window_v(overdrive, cascode_overdrive, vtn, vtcn)
    p_offsets = cascode_window_v(overdrive, cascode_overdrive, vtp, vtcp)
    p_window = (vmem - p_offsets[1], vmem - p_offsets[0])
    vcn = sum(n_window) / 2.0
    vcp = sum(p_window) / 2.0
    check_bias(vmem, vcn, vcp, nominal_corner(spec).supply_v)
    show("input quiescent (V_gsN)", vgsn, "V")
    show("vmem (V_gsN + |V_gsP|)", vmem, "V")
    show("vcn window low", n_window[0], "V")
    show("vcn window high", n_window[1], "V")
    show("vcn", vcn, "V")
    show("vcp window low", p_window[0], "V")
    show("vcp window high", p_window[1], "V")
    show("vcp", vcp, "V")

    # Size the switches
    say("sizing: switches")
    conductance = devices["switch"]["g_on_us_per_um"]
    gate_width = round_width_um(
        gate_switch_width_um(transconductance, switch["gate_resistance_ratio"], conductance), minimum
    )
    widths["switch_drain"] = switch["drain_width_um"]
    widths["switch_gate"] = gate_width
    widths["switch_dummy"] = round_width_um(gate_width / 2.0, minimum)
    show("G_m = gm_N + gm_P", transconductance, "uS")
    show("gate switch on-conductance", conductance, "uS/um")
    show("gate switch on-resistance", 1e3 / (gate_width * conductance), "kohm")

    # Collect the devices
    models = {
        "memory_n": (memory["n_model"], memory["length_um"]),
        "memory_p": (memory["p_model"], memory["length_um"]),
        "cascode_n": (memory["n_model"], memory["cascode_length_um"]),
        "cascode_p": (memory["p_model"], memory["cascode_length_um"]),
        "switch_drain": (switch["n_model"], switch["length_um"]),
        "switch_gate": (switch["n_model"], switch["length_um"]),
        "switch_dummy": (switch["n_model"], switch["length_um"]),
    }
    devices_out = {
        role: {"model": model, "w_um": widths[role], "l_um": length} for role, (model, length) in models.items()
    }
    say(f"sizing: devices ({units} units, widths per unit, gate switches per half)")
    say(f"  {'device':<14} {'model':<30} {'W um':>6} {'L um':>6}")
    for role, device in devices_out.items():
        say(f"  {role:<14} {device['model']:<30} {device['w_um']:>6.2f} {device['l_um']:>6.2f}")

    def four(value):
        return round(value, 4)

    return {
        "generator": f"dibtap.sizing from {spec_path} and {devices_path}",
        "corner": spec["process"]["corner"],
        "temperature_c": nominal_corner(spec).temperature_c,
        "supply_v": nominal_corner(spec).supply_v,
        "units": units,
        "groups": list(array["groups"]),
        "bias": {
            "j_ab_ua": four(j_ab),
            "unit_current_ua": four(unit_current),
            "overdrive_v": four(overdrive),
            "cascode_overdrive_v": cascode_overdrive,
            "vmem_v": four(vmem),
            "vcn_v": four(vcn),
            "vcp_v": four(vcp),
            "input_quiescent_v": four(vgsn),
            "vmem_replica_current_ua": four(replica),
        },
        "windows": {"vcn_v": [four(value) for value in n_window], "vcp_v": [four(value) for value in p_window]},
        "operating_point": {
            "vtn_v": four(vtn),
            "vtp_v": four(vtp),
            "vtcn_v": four(vtcn),
            "vtcp_v": four(vtcp),
            "vgsp_v": four(gate_voltages["memory_p"]),
            "gm_total_us": four(transconductance),
        },
        "devices": devices_out,
    }


def table_matches(devices, spec):
    process, memory, switch = spec["process"], spec["memory"], spec["switch"]
    curves = devices.get("curves", {})
    expected = {
        "nfet_memory": (memory["n_model"], memory["length_um"]),
        "pfet_memory": (memory["p_model"], memory["length_um"]),
        "nfet_cascode_body": (memory["n_model"], memory["cascode_length_um"]),
        "pfet_cascode_body": (memory["p_model"], memory["cascode_length_um"]),
    }
    return (
        devices.get("corner") == process["corner"]
        and devices.get("temperature_c") == nominal_corner(spec).temperature_c
        and devices.get("models") == process["models"]
        and all(
            name in curves and (curves[name]["model"], curves[name]["l_um"]) == pair for name, pair in expected.items()
        )
        and (devices["switch"]["model"], devices["switch"]["l_um"]) == (switch["n_model"], switch["length_um"])
        and devices["switch"].get("vgs_v") == round(nominal_corner(spec).supply_v - SWITCH_SOURCE_V, 6)
    )


def device_table(spec, spec_path, build):
    """Load the corner's device table, characterising first if it is missing, stale or for another spec."""
    path = Path(build) / "devices" / f"{spec['process']['corner']}.json"
    reason = None
    if not path.is_file():
        reason = "missing"
    elif path.stat().st_mtime < Path(spec_path).stat().st_mtime:
        reason = "older than the specification"
    else:
        try:
            if not table_matches(load_devices(path), spec):
                reason = "made for another specification"
        except DeviceError as error:
            reason = f"unusable ({error})"
    if reason:
        print(f"sizing: device table {path} is {reason}, characterising")
        characterise(spec, path.parent, f"dibtap.devices from {spec_path}")
    return path, load_devices(path)


def write_sizing(sizing, target):
    """Write through a checked temporary file, so a bad table never replaces a good one."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(sizing, indent=2) + "\n")
    try:
        load_sizing(temporary)
    except SizingError:
        temporary.unlink()
        raise
    os.replace(temporary, target)


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 2:
        print("usage: python -m dibtap.sizing SPEC BUILD", file=sys.stderr)
        return 2
    spec_path, build = arguments
    try:
        spec = load_spec(spec_path)
        devices_path, devices = device_table(spec, spec_path, build)
        print(f"sizing: {spec_path} at {nominal_corner(spec).describe()} on {devices_path}")
        sizing = size(spec, devices, spec_path, devices_path.as_posix())
        target = Path(build) / "sizing" / "tap.json"
        write_sizing(sizing, target)
    except (SpecError, DeviceError, DesignError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
