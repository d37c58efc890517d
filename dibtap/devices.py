"""Device characterisation."""

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from dibtap.sim import SimulationError, read_raw, run_deck
from dibtap.corners import model_header
from dibtap.spec import SpecError, load_spec, models_file, nominal_corner

WIDTH_UM = 10.0
VDS_V = 1.2
BODY_BIAS_V = 1.0
SWEEP = (0.0, 2.0, 0.01)
SWITCH_SOURCE_V = 1.1
SWITCH_VDS_V = 0.01
PARAMETERS = ("id", "gm", "gds", "vth", "cgg", "cgd")
COLUMNS = ("vgs_v", "id_ua_per_um", "gm_us_per_um", "gds_us_per_um", "vth_v", "cgg_ff_per_um", "cgd_ff_per_um")
SWITCH_KEYS = ("g_on_us_per_um", "gds_us_per_um")


class DeviceError(Exception):
    """A characterisation run or device table that is incomplete or unusable."""


def curve_plan(spec):
    """Return (name, model, polarity, length, source-to-bulk bias) for every swept device."""
    memory = spec["memory"]
    plan = []
    for polarity, model in (("nfet", memory["n_model"]), ("pfet", memory["p_model"])):
        plan.append((f"{polarity}_memory", model, polarity, memory["length_um"], 0.0))
        plan.append((f"{polarity}_cascode", model, polarity, memory["cascode_length_um"], 0.0))
        plan.append((f"{polarity}_cascode_body", model, polarity, memory["cascode_length_um"], BODY_BIAS_V))
    return plan


def probe(instance, model, parameter):
    return f"@m.{instance}.m{model}[{parameter}]"


def build_deck(spec, models):
    corner = nominal_corner(spec)
    switch = spec["switch"]
    start, stop, step = SWEEP
    lines = [
        f"Device characterisation at {corner.describe()}",
        *model_header(corner, models),
        "",
        "* gate sweep, pfet side mirrored below ground",
        "vgate gn 0 0",
        "egate gp 0 gn 0 -1",
        f"vdn dn 0 {VDS_V}",
        f"vdp dp 0 {-VDS_V}",
        f"vbn bn 0 {-BODY_BIAS_V}",
        f"vbp bp 0 {BODY_BIAS_V}",
    ]

    # Place the swept devices
    for name, model, polarity, length, body in curve_plan(spec):
        side = polarity[0]
        bulk = f"b{side}" if body else "0"
        lines.append(f"x{name} d{side} g{side} 0 {bulk} {model} w={WIDTH_UM} l={length}")

    # Place the gate switch, fully on
    supply = corner.supply_v
    lines += [
        "",
        "* gate switch at the input quiescent voltage",
        f"vsg sg 0 {supply}",
        f"vss ss 0 {SWITCH_SOURCE_V}",
        f"vsd sd 0 {SWITCH_SOURCE_V + SWITCH_VDS_V}",
        f"xswitch sd sg ss 0 {switch['n_model']} w={WIDTH_UM} l={switch['length_um']}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let switch_id = {probe('xswitch', switch['n_model'], 'id')}",
        f"let switch_gds = {probe('xswitch', switch['n_model'], 'gds')}",
        "print switch_id",
        "print switch_gds",
    ]

    # Sweep every device in one pass
    saves = []
    lets = []
    names = ["vgs"]
    for name, model, _, _, _ in curve_plan(spec):
        for parameter in PARAMETERS:
            saves.append(probe(f"x{name}", model, parameter))
            lets.append(f"let {name}_{parameter} = {saves[-1]}")
            names.append(f"{name}_{parameter}")
    lines += [f"save v(gn) {' '.join(saves)}", f"dc vgate {start} {stop} {step}", "let vgs = v(gn)"]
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


def curves_from_vectors(plan, vectors):
    """Turn raw vectors (SI units, W = 10 um) into per-um curves, failing on gaps or NaN."""
    if "vgs" not in vectors:
        raise DeviceError("no vector vgs")
    vgs = np.asarray(vectors["vgs"], dtype=float)
    curves = {}
    for name, model, polarity, length, body in plan:
        curve = {"model": model, "l_um": length, "vsb_v": body, "vgs_v": [round(value, 6) for value in vgs.tolist()]}
        for parameter, column in zip(PARAMETERS, COLUMNS[1:]):
            key = f"{name}_{parameter}"
            if key not in vectors:
                raise DeviceError(f"no vector {key}")
            values = np.asarray(vectors[key], dtype=float)
            if values.shape != vgs.shape:
                raise DeviceError(f"vector {key} has {values.size} points, not {vgs.size}")
            if not np.all(np.isfinite(values)):
                raise DeviceError(f"vector {key} holds NaN or infinite values")

            # Store magnitudes per um, so both polarities read alike
            if parameter in ("id", "vth", "cgd"):
                values = np.abs(values)
            scale = 1.0 if parameter == "vth" else (1e6 if parameter in ("id", "gm", "gds") else 1e15) / WIDTH_UM
            curve[column] = significant(values * scale)
        curves[name] = curve
    return curves


def switch_from_figures(spec, figures):
    for key in ("switch_id", "switch_gds"):
        values = figures.get(key)
        if not values or not all(math.isfinite(value) for value in values):
            raise DeviceError(f"no usable value for {key}")
    return {
        "model": spec["switch"]["n_model"],
        "l_um": spec["switch"]["length_um"],
        "vgs_v": round(nominal_corner(spec).supply_v - SWITCH_SOURCE_V, 6),
        "vds_v": SWITCH_VDS_V,
        "vsb_v": SWITCH_SOURCE_V,
        "g_on_us_per_um": significant([abs(figures["switch_id"][-1]) / SWITCH_VDS_V * 1e6 / WIDTH_UM])[0],
        "gds_us_per_um": significant([figures["switch_gds"][-1] * 1e6 / WIDTH_UM])[0],
    }


def characterise(spec, folder, generator="dibtap.devices"):
    """Run every sweep at the spec's corner in one ngspice process and write <corner>.json."""
    folder = Path(folder)
    corner = spec["process"]["corner"]
    run_folder = folder / corner
    deck = build_deck(spec, models_file(spec))

    # Run ngspice once
    print(f"devices: running ngspice at {nominal_corner(spec).describe()} in {run_folder}")
    started = time.monotonic()
    try:
        figures = run_deck(deck, run_folder, "devices", expected=("switch_id", "switch_gds"))
        raw = read_raw(run_folder / "devices.raw")
    except SimulationError as error:
        raise DeviceError(str(error)) from None
    elapsed = time.monotonic() - started
    print(f"devices: ngspice took {elapsed:.1f} s")

    # Collect the curves
    names = ["vgs"] + [f"{name}_{parameter}" for name, *_ in curve_plan(spec) for parameter in PARAMETERS]
    vectors = {name: trace(raw, name) for name in names}
    table = {
        "generator": generator,
        "corner": corner,
        "temperature_c": nominal_corner(spec).temperature_c,
        "models": spec["process"]["models"],
        "width_um": WIDTH_UM,
        "vds_v": VDS_V,
        "magnitudes": "id, vth and cgd are magnitudes, pfet voltages are |Vgs| and |Vds|",
        "curves": curves_from_vectors(curve_plan(spec), vectors),
        "switch": switch_from_figures(spec, figures),
    }
    check_table(table, "characterisation")
    target = folder / f"{corner}.json"
    target.write_text(json.dumps(table, indent=1) + "\n")
    print(f"devices: wrote {target}")
    return table


def check_table(table, where):
    if not isinstance(table, dict):
        raise DeviceError(f"{where}: the top level is not a table")
    for key in ("corner", "temperature_c", "curves", "switch"):
        if key not in table:
            raise DeviceError(f"{where}: no {key}")
    curves = table["curves"]
    if not isinstance(curves, dict) or not curves:
        raise DeviceError(f"{where}: no curves")
    for name, curve in curves.items():
        for key in ("model", "l_um", "vsb_v") + COLUMNS:
            if key not in curve:
                raise DeviceError(f"{where}: curve {name} has no {key}")
        try:
            columns = [np.asarray(curve[column], dtype=float) for column in COLUMNS]
        except (TypeError, ValueError):
            raise DeviceError(f"{where}: curve {name} holds a value that is not a number") from None
        if any(column.ndim != 1 or column.size != columns[0].size for column in columns) or columns[0].size < 2:
            raise DeviceError(f"{where}: curve {name} has columns of unequal or too few points")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise DeviceError(f"{where}: curve {name} holds NaN or infinite values")
        if np.any(np.diff(columns[0]) <= 0):
            raise DeviceError(f"{where}: curve {name} has a gate voltage that does not rise")
    for key in SWITCH_KEYS + ("model", "l_um"):
        if key not in table["switch"]:
            raise DeviceError(f"{where}: switch has no {key}")
    for key in SWITCH_KEYS:
        value = table["switch"][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DeviceError(f"{where}: switch {key} = {value!r} is not a positive number")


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
    """Keep every n-th sweep point, for a small test fixture."""
    thinned = dict(table, generator=generator, curves={})
    for name, curve in table["curves"].items():
        thinned["curves"][name] = {
            key: (value[::every] if key in COLUMNS else value) for key, value in curve.items()
        }
    return thinned


def print_table(table):
    print(f"{'curve':<20} {'L um':>5} {'Vsb V':>5} {'|Vth| V':>8} {'id uA/um':>9} {'gm uS/um':>9} {'at |Vgs| V':>10}")
    for name, curve in table["curves"].items():
        vth = float(np.median(curve["vth_v"]))
        vgs = vth + 0.2
        id_per_um = float(np.interp(vgs, curve["vgs_v"], curve["id_ua_per_um"]))
        gm_per_um = float(np.interp(vgs, curve["vgs_v"], curve["gm_us_per_um"]))
        print(f"{name:<20} {curve['l_um']:>5.2f} {curve['vsb_v']:>5.2f} {vth:>8.3f} {id_per_um:>9.4f} {gm_per_um:>9.3f} {vgs:>10.3f}")
    switch = table["switch"]
    print(f"{'switch':<20} {switch['l_um']:>5.2f}  g_on {switch['g_on_us_per_um']:.1f} uS/um at Vgs {switch['vgs_v']:.2f} V")


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    fixture = None
    if "--fixture" in arguments:
        index = arguments.index("--fixture")
        fixture = arguments[index + 1 : index + 2]
        del arguments[index : index + 2]
        if not fixture:
            print("devices: --fixture needs a path", file=sys.stderr)
            return 2
    if len(arguments) != 2:
        print("usage: python -m dibtap.devices SPEC BUILD [--fixture PATH]", file=sys.stderr)
        return 2
    spec_path, build = arguments
    try:
        spec = load_spec(spec_path)
        table = characterise(spec, Path(build) / "devices", f"dibtap.devices from {spec_path}")
    except (SpecError, DeviceError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print_table(table)

    # Write the thinned test fixture
    if fixture:
        command = " ".join(["python -m dibtap.devices", spec_path, build, "--fixture", fixture[0]])
        thinned = thin(table, 5, f"{command} (every 5th sweep point)")
        Path(fixture[0]).write_text(json.dumps(thinned, indent=1) + "\n")
        print(f"devices: wrote {fixture[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
