"""Sizing flow."""

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from dibtap.devices import DeviceError, characterise
from dibtap.sizing.area import cell_areas_um2
from dibtap.sizing.bias import replica_current_ua, size_bias, stack_roles
from dibtap.sizing.bias_cell import bias_cell, bias_devices
from dibtap.sizing.clock import design as clock_design
from dibtap.sizing.logic import size_logic
from dibtap.sizing.memory import (bus_settling_ns, choose_length, conductance_errors, device_models, half_figures, print_areas,
                                  size_memory, snr_db)
from dibtap.sizing.switches import core_switches, injection_error, size_gate_switch
from dibtap.sizing.tables import DesignError, current_per_um
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, all_corners, load_spec, models_file, nominal_corner

MAX_PASSES = 8
MAX_LENGTH_ROUNDS = 3


# Sizing at the nominal corner


def size_devices(spec, table, say=print):
    """Size the unit devices and switches on the nominal corner's table and return (devices, figures)."""
    memory, figures, point = size_memory(spec, table, say)
    switches, switch_figures = size_gate_switch(spec, table, memory, point, figures["conductance_error"], say)
    widths = dict({role: device["w_um"] for role, device in memory.items()}, **switches)
    devices = {role: {"model": model, "w_um": round(widths[role], 2), "l_um": length}
               for role, (model, length) in device_models(spec).items()}
    return devices, dict(figures, **switch_figures)


def same_sizes(first, second):
    return all(
        first[role]["w_um"] == second[role]["w_um"] and first[role]["model"] == second[role]["model"]
        and first[role]["l_um"] == second[role]["l_um"]
        for role in second
    )


def initial_sizes(spec):
    """Minimum-width starting point, which the first pass replaces."""
    memory, switch = spec["memory"], spec["switch"]
    minimum = spec["layout"]["min_width_um"]
    return {
        "memory_n": {"model": memory["n_model"], "w_um": minimum, "l_um": memory["length_um"]},
        "memory_p": {"model": memory["p_model"], "w_um": minimum, "l_um": memory["length_um"]},
        "cascode_n": {"model": memory["cascode_n_model"], "w_um": minimum, "l_um": memory["cascode_length_um"]},
        "cascode_p": {"model": memory["p_model"], "w_um": minimum, "l_um": memory["cascode_length_um"]},
        "switch_drain": {"model": switch["n_model"], "w_um": switch["drain_width_um"], "l_um": switch["length_um"]},
        "switch_gate": {"model": switch["n_model"], "w_um": minimum, "l_um": switch["length_um"]},
        "switch_dummy": {"model": switch["n_model"], "w_um": minimum, "l_um": switch["length_um"]},
    }


def settle_sizes(spec, folder, say=print):
    """Characterise and size at the nominal corner until the drawn widths are the characterised ones."""
    corner = nominal_corner(spec)
    models = models_file(spec)
    sizes, seen = initial_sizes(spec), []
    for number in range(1, MAX_PASSES + 1):
        say(f"sizing: pass {number} at {corner.name}, characterised at " + ", ".join(
            f"{role} {size['w_um']:g}" for role, size in sizes.items()))
        table = characterise([corner], models, sizes, Path(folder) / f"pass{number}")[corner.name]
        devices, _ = size_devices(spec, table, say=lambda line: None)
        if same_sizes(sizes, devices):
            say(f"sizing: widths settled after {number} pass(es)")
            return devices, number
        if any(same_sizes(previous, devices) for previous in seen):
            raise DesignError("the widths repeat without settling; the sizing cycles between model bins")
        seen.append(sizes)
        sizes = devices
    raise DesignError(f"the widths did not settle in {MAX_PASSES} passes")


# Figures at every corner


def predict_corner(spec, devices, table, point):
    """The relations' figures for a half at one corner: gm, quiescent current, errors of two transfers, settling and SNR."""
    units = spec["array"]["units"]
    transconductance, capacitance = half_figures(table, devices, point, units)
    quiescent = units * current_per_um(table["curves"]["memory_n"], point["input_quiescent_v"], "memory_n") \
        * devices["memory_n"]["w_um"]
    conductance = sum(conductance_errors(table, devices, point, spec).values())
    ratio = devices["switch_dummy"]["w_um"] / devices["switch_gate"]["w_um"]
    injection = 2 * injection_error(table, devices, point, devices["switch_gate"]["w_um"], ratio,
                                    spec["switch"]["charge_to_gate"], units)
    return {
        "gm_us": transconductance,
        "quiescent_ua": quiescent,
        "gate_capacitance_ff": capacitance,
        "conductance_error_pct": 100 * conductance,
        "injection_error_pct": 100 * injection,
        "error_pct": 100 * (conductance + injection),
        "settling_ns": bus_settling_ns(spec, table, devices, point, units),
        "snr_db": snr_db(spec, table, devices, point, units),
    }


def print_predictions(spec, predictions, say=print):
    budget = spec["budget"]["error_per_transfer_pct"]
    say("sizing: relations at every corner (per half; errors of two transfers, differential, at m ="
        f" {spec['signal']['modulation_index']})")
    say(f"  {'corner':<8} {'G_m uS':>7} {'J_AB uA':>8} {'C_g fF':>7} {'cond. %':>8} {'inj. %':>7} {'total %':>8}"
        f" {'settle ns':>9} {'SNR dB':>7}")
    for name, figures in predictions.items():
        over = abs(figures["error_pct"]) / 2 > budget
        say(f"  {name:<8} {figures['gm_us']:>7.1f} {figures['quiescent_ua']:>8.3f} {figures['gate_capacitance_ff']:>7.1f}"
            f" {figures['conductance_error_pct']:>8.4f} {figures['injection_error_pct']:>7.4f} {figures['error_pct']:>8.4f}"
            f" {figures['settling_ns']:>9.1f} {figures['snr_db']:>7.1f}{'  over the error budget' if over else ''}")
    say(f"  the error budget is {budget} % a transfer for conductance and injection together")


def print_corners(points, say=print):
    say("sizing: bias at every corner (predicted from the device tables, m = plus and minus the specification's index)")
    say(f"  {'corner':<8} {'vmem':>6} {'in 0':>6} {'in -':>6} {'in +':>6} {'vcn':>6} {'window':>13} {'margin':>6}"
        f" {'vcp':>6} {'window':>13} {'margin':>6}")
    for name, point in points.items():
        label = f"{name}*" if point["crossing"] else name
        vcn_low, vcn_high = point["vcn_window_v"]
        vcp_low, vcp_high = point["vcp_window_v"]
        say(f"  {label:<8} {point['vmem_v']:>6.3f} {point['input_quiescent_v']:>6.3f} {point['input_minus_v']:>6.3f}"
            f" {point['input_plus_v']:>6.3f} {point['vcn_v']:>6.3f} {vcn_low:>6.3f}-{vcn_high:<6.3f}"
            f" {point['vcn_margin_v']:>6.3f} {point['vcp_v']:>6.3f} {vcp_low:>6.3f}-{vcp_high:<6.3f} {point['vcp_margin_v']:>6.3f}")
    say("  * a crossing outside the specification's corners, printed only")


def four(value):
    return round(float(value), 4)


def check_characterised(tables, devices):
    """Refuse tables characterised at other sizes than the drawn ones."""
    for name, table in tables.items():
        for role, curve in table["curves"].items():
            drawn = devices[role]
            if (curve["model"], curve["w_um"], curve["l_um"]) != (drawn["model"], drawn["w_um"], drawn["l_um"]):
                raise DesignError(f"{name}: {role} was characterised at W = {curve['w_um']} um, L = {curve['l_um']} um,"
                                  f" not the drawn {drawn['w_um']} um, {drawn['l_um']} um")


def print_devices(devices, say=print):
    say(f"sizing: devices (widths per unit, stacks in units)")
    say(f"  {'device':<14} {'model':<30} {'W um':>6} {'L um':>6} {'units':>5}")
    for role, device in devices.items():
        say(f"  {role:<14} {device['model']:<30} {device['w_um']:>6.2f} {device['l_um']:>6.2f} {device.get('units', 1):>5}")


def sizing_table(spec, spec_path, corner, passes, figures, points, predictions, stacks, devices):
    """The sizing output of the analog core, with devices as the shared table that the cells below add to."""
    point = points[corner.name]
    array = spec["array"]
    nominal_prediction = predictions[corner.name]
    return {
        "generator": f"dibtap.sizing from {spec_path}",
        "corner": corner.name,
        "temperature_c": corner.temperature_c,
        "supply_v": corner.supply_v,
        "units": array["units"],
        "groups": list(array["groups"]),
        "bus_taps": array["bus_taps"],
        "dump_units": array["dump_units"],
        "keeper_units": array["keeper_units"],
        "passes": passes,
        "bias": {
            "j_ab_ua": four(figures["j_ab_ua"]),
            "unit_current_ua": four(figures["unit_current_ua"]),
            "overdrive_v": four(figures["overdrive_v"]),
            "cascode_overdrive_v": spec["memory"]["cascode_overdrive_v"],
            "vmem_v": four(point["vmem_v"]),
            "vcn_v": four(point["vcn_v"]),
            "vcp_v": four(point["vcp_v"]),
            "input_quiescent_v": four(point["input_quiescent_v"]),
            "vmem_replica_current_ua": four(replica_current_ua(array["replica_units"], figures["j_ab_ua"], array["units"])),
            "vcn_stack_current_ua": four(stacks["n"]["current_ua"]),
            "vcp_stack_current_ua": four(stacks["p"]["current_ua"]),
        },
        "operating_point": {
            "vtn_v": four(figures["vtn_v"]),
            "vtp_v": four(figures["vtp_v"]),
            "vgsp_v": four(figures["vgsp_v"]),
            "gm_total_us": four(figures["gm_total_us"]),
            "gate_switch_g_on_us_per_um": four(figures["gate_switch_g_on_us_per_um"]),
            "width_ratio_p_to_n": four(figures["width_ratio"]),
            "cascode_snr_ratio": four(figures["snr_ratio"]),
        },
        "switch": {
            "conductance_error_per_transfer_pct": four(100 * figures["conductance_error"]),
            "injection_per_um_pct": four(100 * figures["injection_per_um"]),
            "charge_balance_width_um": four(figures["charge_width_um"]),
            "settling_width_um": four(figures["settling_width_um"]),
            "charge_to_gate": spec["switch"]["charge_to_gate"],
        },
        "budget": {
            "memory_length_um": devices["memory_n"]["l_um"],
            "gate_capacitance_pf": four(nominal_prediction["gate_capacitance_ff"] / 1e3),
            "snr_db": four(nominal_prediction["snr_db"]),
            "settling_ns": four(max(prediction["settling_ns"] for prediction in predictions.values())),
            "error_per_transfer_pct": four(max(abs(prediction["error_pct"]) / 2 for prediction in predictions.values())),
        },
        "corners": {name: rounded(point, four) for name, point in points.items()},
        "devices": devices,
    }


def size(spec, tables, passes=1, spec_path="", say=print, shortest_um=None):
    """Size the tap on the nominal table and bias it at every corner; return the sizing table and the chosen memory length."""
    corner = nominal_corner(spec)
    if corner.name not in tables:
        raise DesignError(f"no device table for the nominal corner {corner.name}")
    nominal = tables[corner.name]
    say(f"sizing: devices at {corner.describe()}")
    devices, figures = size_devices(spec, nominal, say)
    check_characterised(tables, devices)

    # Bias every corner and predict its figures
    stacks, points = size_bias(spec, devices, tables, say)
    print_corners(points, say)
    predictions = {name: predict_corner(spec, devices, tables[name], point)
                   for name, point in points.items() if not point["crossing"]}
    print_predictions(spec, predictions, say)
    for name, prediction in predictions.items():
        points[name]["prediction"] = prediction

    # Add the stacks and the crossing and keeper switches
    devices.update(stack_roles(stacks, devices))
    devices.update(core_switches(spec, nominal, points[corner.name]))
    print_devices(devices, say)
    sizing = sizing_table(spec, spec_path, corner, passes, figures, points, predictions, stacks, devices)

    # Size the bias cell, the clock generator and the logic
    devices.update(bias_devices(sizing, spec))
    sizing["bias_cell"] = bias_cell(sizing)
    sizing["clock"] = clock_design()
    drain = devices["switch_drain"]
    sizing["logic"] = size_logic(tuple(sizing["groups"]), drain["w_um"], drain["l_um"])

    # Choose the memory length and estimate the area of every cell
    shortest = spec["memory"]["length_um"] if shortest_um is None else shortest_um
    chosen_length, candidates = choose_length(spec, sizing, tables, points, shortest, say)
    areas = cell_areas_um2(sizing, spec["layout"]["packing_factor"])
    print_areas(areas, candidates, spec, say)
    sizing["budget"].update(area_um2=four(sum(areas.values())), area_cells_um2=rounded(areas, four),
                            length_candidates=rounded(candidates, four))
    return sizing, chosen_length


# Output


def rounded(value, four):
    """Round every number of a nested table, keeping its shape."""
    if isinstance(value, dict):
        return {key: rounded(item, four) for key, item in value.items() if key != "corner"}
    if isinstance(value, (list, tuple)):
        return [rounded(item, four) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    return four(value)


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


def with_length(spec, length_um):
    changed = dict(spec, memory=dict(spec["memory"], length_um=length_um))
    return changed


def run(spec_path, build, say=print):
    """Characterise and size in a scratch folder, and copy the results into build only when all succeeded.

    The memory length is chosen against the budgets on the tables of one
    length, so a new choice is characterised and sized again. A failed run
    leaves its scratch folder in place, so the logs that its error names can
    still be read.
    """
    spec = load_spec(spec_path)
    corners = all_corners(spec)
    scratch = Path(tempfile.mkdtemp(prefix="dibtap-sizing-"))
    shortest = spec["memory"]["length_um"]
    try:
        length, tried = shortest, []
        for number in range(1, MAX_LENGTH_ROUNDS + 1):
            say(f"sizing: round {number} with memory length {length:g} um")
            tried.append(length)
            round_spec = with_length(spec, length)
            round_folder = scratch / f"round{number}"
            devices, passes = settle_sizes(round_spec, round_folder / "passes", say)
            tables = characterise(corners, models_file(spec), devices, round_folder / "devices",
                                  f"dibtap.sizing from {spec_path}")
            sizing, chosen = size(round_spec, tables, passes, spec_path, say, shortest)
            if chosen == length:
                break
            if chosen in tried:
                raise DesignError(f"the memory length choice returns to {chosen:g} um after {', '.join(f'{value:g}' for value in tried)}")
            length = chosen
        else:
            raise DesignError(f"the memory length did not settle in {MAX_LENGTH_ROUNDS} rounds")

        # Keep the tables and the sizing
        build = Path(build)
        target = build / "devices"
        build.mkdir(parents=True, exist_ok=True)
        write_sizing(sizing, scratch / "tap.json")
        if target.exists():
            shutil.rmtree(target)
        shutil.copytree(round_folder / "devices", target)
        write_sizing(sizing, build / "sizing" / "tap.json")
    except (DeviceError, DesignError, SizingError) as error:
        raise type(error)(f"{error} (runs kept in {scratch})") from None
    shutil.rmtree(scratch, ignore_errors=True)
    return sizing


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 2:
        print("usage: python -m dibtap.sizing SPEC BUILD", file=sys.stderr)
        return 2
    spec_path, build = arguments
    try:
        run(spec_path, build)
    except (SpecError, DeviceError, DesignError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {Path(build) / 'sizing' / 'tap.json'}")
    return 0
