"""Device characterisation."""

import json
import math
import os
import shutil
import sys
import tempfile
import time
from functools import partial
from pathlib import Path

import numpy as np

from dibtap.corners import CornerError, model_header
from dibtap.sim import SimulationError, parallel_workers, read_raw, run_deck, run_parallel
from dibtap.spec import SpecError, all_corners, load_spec, models_file

VDS_V = 1.2
OUTPUT_VDS_V = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
GATE_SWEEP_V = (0.0, 2.0, 0.01)
SOURCE_SWEEP_V = (0.2, 2.0, 0.02)
SWITCH_VDS_V = 0.01
CASCODE_BODY_V = tuple(step * 0.125 for step in range(13))
PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd")
COLUMNS = ("id_ua_per_um", "gm_us_per_um", "gds_us_per_um", "vth_v", "vdsat_v", "cgg_ff_per_um", "cgd_ff_per_um")
CURVE_ROLES = ("memory_n", "memory_p", "cascode_n", "cascode_p")
MEMORY_ROLES = ("memory_n", "memory_p")
COUPLING_VGS_V = (0.7, 0.9, 1.1, 1.3, 1.5)
COUPLING_FREQUENCY_HZ = 1e6
SWITCH_ROLES = ("switch_gate", "switch_dummy", "switch_drain")
SWITCH_PARAMETERS = ("id", "cgg", "vth")
SWITCH_COLUMNS = ("source_v", "g_on_us_per_um", "cgg_ff_per_um", "vth_v")
RESISTOR = {"model": "sky130_fd_pr__res_high_po", "w_um": 1.0, "l_um": 10.0}
CAPACITOR = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": 10.0, "l_um": 10.0}
CAPACITOR_FREQUENCY_HZ = 1e6
NATIVE_GATE_OFFSET_V = -0.5


class DeviceError(Exception):
    """A characterisation run or device table that is incomplete or unusable."""


def polarity(model):
    return "pfet" if "__pfet_" in model else "nfet"


def gate_offset(model):
    """Native devices conduct at zero gate voltage, so their sweep starts lower."""
    return NATIVE_GATE_OFFSET_V if model.endswith("_nvt") else 0.0


def body_biases(role):
    return CASCODE_BODY_V if role.startswith("cascode") else (0.0,)


def probe(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def check_sizes(sizes):
    """Sizes are {role: {"model", "w_um", "l_um"}} for every curve and switch role."""
    if not isinstance(sizes, dict):
        raise DeviceError("the device sizes are not a table")
    for role in CURVE_ROLES + SWITCH_ROLES:
        size = sizes.get(role)
        if not isinstance(size, dict) or not isinstance(size.get("model"), str):
            raise DeviceError(f"no size for {role}")
        for key in ("w_um", "l_um"):
            value = size.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise DeviceError(f"{role} {key} = {value!r} is not a positive number")


def build_deck(corner, models, sizes):
    """One deck that sweeps every device of one corner at its drawn size."""
    check_sizes(sizes)
    lines = [f"Device characterisation at {corner.describe()}", *model_header(corner, models), ""]

    # Gate sweep, pfet side mirrored below ground
    lines += ["* gate sweep", "vgate gn 0 0", "egate gp 0 gn 0 -1", f"vdn dn 0 {VDS_V}", f"vdp dp 0 {-VDS_V}",
              f"vnative gnative gn {NATIVE_GATE_OFFSET_V}"]
    for index, body in enumerate(CASCODE_BODY_V):
        lines += [f"vbn{index} bn{index} 0 {-body}", f"vbp{index} bp{index} 0 {body}"]
    for step, drain in enumerate(OUTPUT_VDS_V):
        lines += [f"vdn{step} dn{step} 0 {drain}", f"vdp{step} dp{step} 0 {-drain}"]
    saves, lets, names = [], [], ["vgs"]
    for role in CURVE_ROLES:
        size = sizes[role]
        side = polarity(size["model"])[0]
        gate = "gnative" if gate_offset(size["model"]) else f"g{side}"
        for index, body in enumerate(body_biases(role)):
            instance = f"x{role}_{index}"
            bulk = f"b{side}{CASCODE_BODY_V.index(body)}"
            lines.append(f"{instance} d{side} {gate} 0 {bulk} {size['model']} w={size['w_um']} l={size['l_um']}")
            for parameter in PARAMETERS:
                saves.append(probe(instance, size["model"], parameter))
                lets.append(f"let {role}_{index}_{parameter} = {saves[-1]}")
                names.append(f"{role}_{index}_{parameter}")

            # Output conductance at lower drain voltages, where the stack operates
            for step in range(len(OUTPUT_VDS_V)):
                extra = f"{instance}_d{step}"
                lines.append(f"{extra} d{side}{step} {gate} 0 {bulk} {size['model']} w={size['w_um']} l={size['l_um']}")
                saves.append(probe(extra, size["model"], "gds"))
                lets.append(f"let {role}_{index}_d{step}_gds = {saves[-1]}")
                names.append(f"{role}_{index}_d{step}_gds")

    # Drain-to-gate capacitance of the memories, from the gate current with the drain driven
    coupling_names = []
    lines += ["", "* drain-to-gate capacitance, 1 V AC on each drain"]
    for role in MEMORY_ROLES:
        size = sizes[role]
        sign = -1 if polarity(size["model"]) == "pfet" else 1
        for row, gate in enumerate(COUPLING_VGS_V):
            for step, drain in enumerate(OUTPUT_VDS_V + (VDS_V,)):
                name = f"{role}_{row}_{step}"
                lines += [f"vcg_{name} cg_{name} 0 {sign * gate}", f"vcd_{name} cd_{name} 0 dc {sign * drain} ac 1",
                          f"xc_{name} cd_{name} cg_{name} 0 0 {size['model']} w={size['w_um']} l={size['l_um']}"]
                coupling_names.append(name)

    # Switches fully on, source swept
    lines += ["", "* switches at a gate of the supply", f"vsgate sg 0 {corner.supply_v}", "vsource ss 0 0",
              "esdrain sdx 0 ss 0 1", f"vsdrain sd sdx {SWITCH_VDS_V}"]
    switch_saves, switch_names = [], ["vsource"]
    for role in SWITCH_ROLES:
        size = sizes[role]
        lines.append(f"x{role} sd sg ss 0 {size['model']} w={size['w_um']} l={size['l_um']}")
        for parameter in SWITCH_PARAMETERS:
            switch_saves.append(probe(f"x{role}", size["model"], parameter))
            switch_names.append(f"{role}_{parameter}")

    # Passives
    resistor_ohm_per_square = RESISTOR["l_um"] / RESISTOR["w_um"]
    lines += [
        "",
        "* poly resistor and MIM capacitor",
        "vres ra 0 1",
        f"xres ra 0 0 {RESISTOR['model']} w={RESISTOR['w_um']} l={RESISTOR['l_um']}",
        "vcap ca 0 dc 0 ac 1",
        f"xcap ca 0 {CAPACITOR['model']} w={CAPACITOR['w_um']} l={CAPACITOR['l_um']}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let resistor_ohm = -1 / i(vres)",
        f"let resistor_ohm_per_square = resistor_ohm / {resistor_ohm_per_square}",
        "print resistor_ohm resistor_ohm_per_square",
        f"ac lin 1 {CAPACITOR_FREQUENCY_HZ:g} {CAPACITOR_FREQUENCY_HZ:g}",
        f"let capacitor_ff = 1e15 * abs(imag(i(vcap))) / (2 * 3.14159265358979 * {CAPACITOR_FREQUENCY_HZ:g})",
        "print capacitor_ff",
    ]
    for name in coupling_names:
        lines += [f"let cdg_{name} = 1e15 * abs(imag(i(vcg_{name}))) / (2 * 3.14159265358979 * {COUPLING_FREQUENCY_HZ:g})",
                  f"print cdg_{name}"]
    lines += [
        f"save v(ss) {' '.join(switch_saves)}",
        f"dc vsource {SOURCE_SWEEP_V[0]} {SOURCE_SWEEP_V[1]} {SOURCE_SWEEP_V[2]}",
        "let vsource = v(ss)",
    ]
    lines += [f"let {name} = {save}" for name, save in zip(switch_names[1:], switch_saves)]
    lines += [f"write switches.raw {' '.join(switch_names)}"]
    lines += [f"save v(gn) {' '.join(saves)}",
              f"dc vgate {GATE_SWEEP_V[0]} {GATE_SWEEP_V[1]} {GATE_SWEEP_V[2]}",
              "let vgs = v(gn)"]
    lines += lets
    lines += [f"write devices.raw {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines)


def trace(raw, name):
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in raw.get_trace_names():
            return np.real(np.asarray(raw.get_trace(candidate).get_wave(), dtype=complex))
    raise DeviceError(f"no vector {name} in the raw file")


def significant(values, digits=6):
    return [float(f"{value:.{digits}g}") for value in np.asarray(values, dtype=float).tolist()]


def finite_vector(vectors, key, length):
    if key not in vectors:
        raise DeviceError(f"no vector {key}")
    values = np.asarray(vectors[key], dtype=float)
    if values.shape != (length,):
        raise DeviceError(f"vector {key} has {values.size} points, not {length}")
    if not np.all(np.isfinite(values)):
        raise DeviceError(f"vector {key} holds NaN or infinite values")
    return values


def curves_from_vectors(sizes, vectors):
    """Turn raw vectors (SI units, drawn widths) into per-um curves, one row per body bias."""
    if "vgs" not in vectors:
        raise DeviceError("no vector vgs")
    vgs = np.asarray(vectors["vgs"], dtype=float)
    curves = {}
    for role in CURVE_ROLES:
        size = sizes[role]
        biases = body_biases(role)
        offset = gate_offset(size["model"])
        curve = {"model": size["model"], "w_um": size["w_um"], "l_um": size["l_um"], "vsb_v": list(biases),
                 "vgs_v": [round(value + offset, 6) for value in vgs.tolist()]}
        for parameter, column in zip(PARAMETERS, COLUMNS):
            rows = []
            for index in range(len(biases)):
                values = finite_vector(vectors, f"{role}_{index}_{parameter}", vgs.size)

                # Store magnitudes per um, so both polarities read alike, but keep the sign of an N threshold,
                # which a native device takes below zero
                if parameter in ("id", "vdsat", "cgd") or (parameter == "vth" and polarity(size["model"]) == "pfet"):
                    values = np.abs(values)
                if parameter in ("vth", "vdsat"):
                    scale = 1.0
                elif parameter in ("id", "gm", "gds"):
                    scale = 1e6 / size["w_um"]
                else:
                    scale = 1e15 / size["w_um"]
                rows.append(significant(values * scale))
            curve[column] = rows
        curve["gds_vds_v"] = list(OUTPUT_VDS_V) + [VDS_V]
        curve["gds_by_vds_us_per_um"] = [
            [significant(finite_vector(vectors, f"{role}_{index}_d{step}_gds", vgs.size) * 1e6 / size["w_um"])
             for step in range(len(OUTPUT_VDS_V))] + [curve["gds_us_per_um"][index]]
            for index in range(len(biases))
        ]
        curves[role] = curve
    return curves


def switches_from_vectors(sizes, vectors):
    if "vsource" not in vectors:
        raise DeviceError("no vector vsource")
    source = np.asarray(vectors["vsource"], dtype=float)
    switches = {}
    for role in SWITCH_ROLES:
        size = sizes[role]
        current = np.abs(finite_vector(vectors, f"{role}_id", source.size))
        if not np.all(current > 0):
            raise DeviceError(f"switch {role} does not conduct over the whole source sweep")
        switches[role] = {
            "model": size["model"], "w_um": size["w_um"], "l_um": size["l_um"], "vds_v": SWITCH_VDS_V,
            "source_v": [round(value, 6) for value in source.tolist()],
            "g_on_us_per_um": significant(current / SWITCH_VDS_V * 1e6 / size["w_um"]),
            "cgg_ff_per_um": significant(np.abs(finite_vector(vectors, f"{role}_cgg", source.size)) * 1e15 / size["w_um"]),
            "vth_v": significant(finite_vector(vectors, f"{role}_vth", source.size)),
        }
    return switches


def coupling_from_figures(sizes, figures, curves):
    """Add each memory's drain-to-gate capacitance per um against |Vgs| and |Vds| to its curve."""
    drains = OUTPUT_VDS_V + (VDS_V,)
    for role in MEMORY_ROLES:
        rows = []
        for row in range(len(COUPLING_VGS_V)):
            values = []
            for step in range(len(drains)):
                found = figures.get(f"cdg_{role}_{row}_{step}")
                if not found or not math.isfinite(found[-1]) or not found[-1] > 0:
                    raise DeviceError(f"no usable drain-to-gate capacitance for {role} at row {row}, step {step}")
                values.append(found[-1] / sizes[role]["w_um"])
            rows.append(significant(values))
        curves[role].update(cdg_vgs_v=list(COUPLING_VGS_V), cdg_vds_v=list(drains), cdg_ff_per_um=rows)


def passives_from_figures(figures):
    for key in ("resistor_ohm", "resistor_ohm_per_square", "capacitor_ff"):
        values = figures.get(key)
        if not values or not all(math.isfinite(value) and value > 0 for value in values):
            raise DeviceError(f"no usable value for {key}")
    area = CAPACITOR["w_um"] * CAPACITOR["l_um"]
    return {
        "resistor": dict(RESISTOR, ohm=significant([figures["resistor_ohm"][-1]])[0],
                         ohm_per_square=significant([figures["resistor_ohm_per_square"][-1]])[0]),
        "capacitor": dict(CAPACITOR, ff=significant([figures["capacitor_ff"][-1]])[0],
                          ff_per_um2=significant([figures["capacitor_ff"][-1] / area])[0]),
    }


def kit_relative(path):
    """Name a kit file from $PDK_ROOT, so a table does not carry this machine's path."""
    root = os.environ.get("PDK_ROOT")
    text = Path(path).as_posix()
    if root and text.startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT" + text[len(root.rstrip("/")):]
    return text


def characterise_corner(corner, models, sizes, folder, generator="dibtap.devices"):
    """Run every sweep of one corner in one ngspice process and write CORNER.json beside its run folder."""
    try:
        return measure_corner(corner, models, sizes, Path(folder), generator)
    except (SimulationError, CornerError, DeviceError) as error:
        raise DeviceError(f"{corner.name}: {error}") from None


def measure_corner(corner, models, sizes, folder, generator):
    run_folder = folder / corner.name
    deck = build_deck(corner, models, sizes)
    figures = run_deck(deck, run_folder, "devices", expected=("resistor_ohm", "resistor_ohm_per_square", "capacitor_ff"))
    raw = read_raw(run_folder / "devices.raw")
    switch_raw = read_raw(run_folder / "switches.raw")
    names = ["vgs"] + [f"{role}_{index}_{parameter}" for role in CURVE_ROLES
                       for index in range(len(body_biases(role))) for parameter in PARAMETERS]
    names += [f"{role}_{index}_d{step}_gds" for role in CURVE_ROLES
              for index in range(len(body_biases(role))) for step in range(len(OUTPUT_VDS_V))]
    vectors = {name: trace(raw, name) for name in names}
    switch_names = ["vsource"] + [f"{role}_{parameter}" for role in SWITCH_ROLES for parameter in SWITCH_PARAMETERS]
    switch_vectors = {name: trace(switch_raw, name) for name in switch_names}
    table = {
        "generator": generator,
        "corner": corner.name,
        "process": corner.process,
        "temperature_c": corner.temperature_c,
        "supply_v": corner.supply_v,
        "res": corner.res,
        "cap": corner.cap,
        "crossing": corner.crossing,
        "models": kit_relative(models),
        "vds_v": VDS_V,
        "magnitudes": "id, vdsat and cgd are magnitudes, pfet voltages and thresholds are |Vgs|, |Vds| and |Vth|, per um of drawn width",
        "curves": curves_from_vectors(sizes, vectors),
        "switches": switches_from_vectors(sizes, switch_vectors),
        "passives": passives_from_figures(figures),
    }
    coupling_from_figures(sizes, figures, table["curves"])
    check_table(table, "characterisation")
    target = folder / f"{corner.name}.json"
    target.write_text(json.dumps(table, indent=1) + "\n")
    return table


def characterise(corners, models, sizes, folder, generator="dibtap.devices"):
    """Characterise every corner in parallel, one ngspice process each, and return {name: table}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = parallel_workers(len(corners))
    names = ", ".join(corner.name for corner in corners)
    print(f"devices: characterising {len(corners)} corner(s) on {workers} worker(s): {names}")
    started = time.monotonic()
    found = run_parallel([partial(characterise_corner, corner, models, sizes, folder, generator) for corner in corners],
                         workers)
    tables = {corner.name: table for corner, table in zip(corners, found)}
    print(f"devices: {len(corners)} corner(s) took {time.monotonic() - started:.1f} s")
    return tables


def check_table(table, where):
    if not isinstance(table, dict):
        raise DeviceError(f"{where}: the top level is not a table")
    for key in ("corner", "process", "temperature_c", "supply_v", "curves", "switches", "passives"):
        if key not in table:
            raise DeviceError(f"{where}: no {key}")
    curves = table["curves"]
    if not isinstance(curves, dict):
        raise DeviceError(f"{where}: no curves")
    for role in CURVE_ROLES:
        curve = curves.get(role)
        if not isinstance(curve, dict):
            raise DeviceError(f"{where}: no curve {role}")
        for key in ("model", "w_um", "l_um", "vsb_v", "vgs_v") + COLUMNS:
            if key not in curve:
                raise DeviceError(f"{where}: curve {role} has no {key}")
        lengths = {len(item) for column in COLUMNS if isinstance(curve[column], list)
                   for item in curve[column] if isinstance(item, list)}
        if len(lengths) > 1:
            raise DeviceError(f"{where}: curve {role} has columns of unequal or too few points")
        try:
            vgs = np.asarray(curve["vgs_v"], dtype=float)
            vsb = np.asarray(curve["vsb_v"], dtype=float)
            columns = [np.asarray(curve[column], dtype=float) for column in COLUMNS]
        except (TypeError, ValueError):
            raise DeviceError(f"{where}: curve {role} holds a value that is not a number") from None
        if vgs.ndim != 1 or vgs.size < 2 or vsb.ndim != 1 or vsb.size < 1:
            raise DeviceError(f"{where}: curve {role} has too few points")
        if any(column.shape != (vsb.size, vgs.size) for column in columns):
            raise DeviceError(f"{where}: curve {role} has columns of unequal or too few points")
        if not all(np.all(np.isfinite(column)) for column in columns + [vgs, vsb]):
            raise DeviceError(f"{where}: curve {role} holds NaN or infinite values")
        if np.any(np.diff(vgs) <= 0) or np.any(np.diff(vsb) <= 0):
            raise DeviceError(f"{where}: curve {role} has a gate or body voltage that does not rise")
        try:
            drains = np.asarray(curve["gds_vds_v"], dtype=float)
            output = np.asarray(curve["gds_by_vds_us_per_um"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise DeviceError(f"{where}: curve {role} has no usable output conductance against Vds") from None
        if drains.ndim != 1 or drains.size < 2 or np.any(np.diff(drains) <= 0) or not np.all(np.isfinite(drains)):
            raise DeviceError(f"{where}: curve {role} has drain voltages that do not rise")
        if output.shape != (vsb.size, drains.size, vgs.size) or not np.all(np.isfinite(output)):
            raise DeviceError(f"{where}: curve {role} has an output conductance table of the wrong shape or with NaN")
        if role in MEMORY_ROLES:
            try:
                gates = np.asarray(curve["cdg_vgs_v"], dtype=float)
                coupling_drains = np.asarray(curve["cdg_vds_v"], dtype=float)
                coupling = np.asarray(curve["cdg_ff_per_um"], dtype=float)
            except (KeyError, TypeError, ValueError):
                raise DeviceError(f"{where}: curve {role} has no usable drain-to-gate capacitance") from None
            if gates.ndim != 1 or gates.size < 2 or np.any(np.diff(gates) <= 0) or coupling_drains.ndim != 1 \
                    or coupling_drains.size < 2 or np.any(np.diff(coupling_drains) <= 0):
                raise DeviceError(f"{where}: curve {role} has coupling voltages that do not rise")
            if coupling.shape != (gates.size, coupling_drains.size) or not np.all(np.isfinite(coupling)) \
                    or not np.all(coupling > 0):
                raise DeviceError(f"{where}: curve {role} has a drain-to-gate capacitance table of the wrong shape")
    switches = table["switches"]
    for role in SWITCH_ROLES:
        switch = switches.get(role) if isinstance(switches, dict) else None
        if not isinstance(switch, dict):
            raise DeviceError(f"{where}: no switch {role}")
        try:
            source = np.asarray(switch["source_v"], dtype=float)
            conductance = np.asarray(switch["g_on_us_per_um"], dtype=float)
            capacitance = np.asarray(switch["cgg_ff_per_um"], dtype=float)
            threshold = np.asarray(switch["vth_v"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise DeviceError(f"{where}: switch {role} has no usable conductance, capacitance or threshold curve") from None
        if source.ndim != 1 or source.size < 2 or any(column.shape != source.shape for column in (conductance, capacitance, threshold)):
            raise DeviceError(f"{where}: switch {role} has columns of unequal or too few points")
        if not np.all(np.isfinite(capacitance)) or not np.all(capacitance > 0) or not np.all(np.isfinite(threshold)):
            raise DeviceError(f"{where}: switch {role} has a capacitance or threshold that is not a usable number")
        if not np.all(np.isfinite(source)) or np.any(np.diff(source) <= 0):
            raise DeviceError(f"{where}: switch {role} has a source voltage that does not rise")
        if not np.all(np.isfinite(conductance)) or not np.all(conductance > 0):
            raise DeviceError(f"{where}: switch {role} has a conductance that is not a positive number")
    passives = table["passives"]
    for name, keys in (("resistor", ("ohm", "ohm_per_square")), ("capacitor", ("ff", "ff_per_um2"))):
        passive = passives.get(name) if isinstance(passives, dict) else None
        if not isinstance(passive, dict):
            raise DeviceError(f"{where}: no {name} table")
        for key in keys:
            value = passive.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
                raise DeviceError(f"{where}: {name} {key} = {value!r} is not a positive number")


def load_devices(path):
    """Read and check a device table."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no device table")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: not valid JSON: {error}") from None
    check_table(table, str(path))
    return table


def thin(table, every, generator):
    """Keep every n-th gate and source point, for a small test fixture."""
    thinned = dict(table, generator=generator, curves={}, switches={})
    for role, curve in table["curves"].items():
        thinned["curves"][role] = dict(curve, vgs_v=curve["vgs_v"][::every],
                                       **{column: [row[::every] for row in curve[column]] for column in COLUMNS},
                                       gds_by_vds_us_per_um=[[values[::every] for values in rows]
                                                             for rows in curve["gds_by_vds_us_per_um"]])
    for role, switch in table["switches"].items():
        thinned["switches"][role] = dict(switch, **{key: switch[key][::every] for key in SWITCH_COLUMNS})
    return thinned


def print_table(table):
    print(f"devices: {table['corner']} ({table['process']}, {table['temperature_c']:g} C)")
    print(f"  {'curve':<10} {'W um':>5} {'L um':>5} {'Vsb V':>5} {'|Vth| V':>8} {'id uA/um':>9} {'at |Vgs| V':>10}")
    for role, curve in table["curves"].items():
        for row, body in enumerate(curve["vsb_v"]):
            vth = float(np.median(curve["vth_v"][row]))
            vgs = vth + 0.2
            current = float(np.interp(vgs, curve["vgs_v"], curve["id_ua_per_um"][row]))
            print(f"  {role:<10} {curve['w_um']:>5.2f} {curve['l_um']:>5.2f} {body:>5.2f} {vth:>8.3f} {current:>9.4f} {vgs:>10.3f}")
    passives = table["passives"]
    print(f"  resistor {passives['resistor']['ohm_per_square']:.1f} ohm/sq, MIM {passives['capacitor']['ff_per_um2']:.3f} fF/um2")


def main(argv=None):
    """Characterise the drawn sizes of a sizing file at some corners and write thinned tables as test fixtures."""
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 4:
        print("usage: python -m dibtap.devices SPEC SIZING FOLDER CORNER[,CORNER...]", file=sys.stderr)
        return 2
    spec_path, sizing_path, folder, wanted = arguments
    scratch = Path(tempfile.mkdtemp(prefix="dibtap-devices-"))
    try:
        spec = load_spec(spec_path)
        sizing = json.loads(Path(sizing_path).read_text())
        known = {corner.name: corner for corner in all_corners(spec)}
        unknown = [name for name in wanted.split(",") if name not in known]
        if unknown:
            raise DeviceError(f"no corner named {', '.join(unknown)}")
        corners = [known[name] for name in wanted.split(",")]
        command = " ".join(["python -m dibtap.devices", *arguments])
        tables = characterise(corners, models_file(spec), sizing["devices"], scratch, f"{command} (every 2nd point)")
    except (SpecError, DeviceError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"devices: {error} (runs kept in {scratch})", file=sys.stderr)
        return 1
    shutil.rmtree(scratch, ignore_errors=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, table in tables.items():
        print_table(table)
        target = Path(folder) / f"{name}.json"
        target.write_text(json.dumps(thin(table, 2, table["generator"]), separators=(",", ":")) + "\n")
        print(f"devices: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
