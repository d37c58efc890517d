"""Bias cell check."""

import json
import math
import sys
import time
from functools import partial
from pathlib import Path

from dibtap.corners import CornerError, model_header
from dibtap.render import environment, stack_devices
from dibtap.sim import SimulationError, parallel_workers, run_deck, run_parallel
from dibtap.sizing.bias_cell import N_OUTPUTS, P_OUTPUTS, ROLES
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"

# Oxide capacitance of the 5 V devices, 3.9 e0 over the models' toxe of 11.6 nm, and a saturated gate's share of it
OXIDE_FF_PER_UM2 = 3.9 * 8.854e-3 / 0.0116
SATURATED_GATE_SHARE = 2 / 3
# vmem must come within about this of its settled value before a held output is within 0.1 %
STARTUP_BAND_V = 0.1

# Testbench reference and array load
REFERENCE = {"model": P_MODEL, "w_um": 4.0, "l_um": 8.0}
HALVES = 2
KNEE = 0.9
STEP_UA = 5.0
# Wells and P memory sources of the array on vmem, an estimate until the tap is extracted
LOAD_CAPACITANCE_PF = 1.0

# Transient, in us and ns
TIMING = {"step_us": 1.0, "step_width_us": 4.0, "off_us": 7.0, "off_width_us": 3.0, "stop_us": 16.0,
          "settle_us": 0.5, "edge_ns": 1.0, "print_ns": 5.0, "max_step_ns": 10.0}
WAVEFORM = "step.txt"

LIMITS = {"vmem_mv": 10.0, "current_pct": 10.0, "step_mv": 1.0, "ipd_na": 100.0, "ring_pct": 20.0, "wake_mv": 1.0}


class BiasError(Exception):
    """A bias check run that failed or gave an unusable figure."""


# Sizing


def cell_devices(sizing):
    """Devices of the bias cell, as the sizing gives them."""
    devices = sizing["devices"]
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise SizingError(f"the sizing has no bias devices {', '.join(missing)} (run make sizing)")
    return {role: devices[role] for role in ROLES}


def design_currents(devices, sizing):
    """Design current of every checked branch in uA, the stacks and replica as the sizing gives them."""
    mirror_n, mirror_p = devices["bias_mirror_n"], devices["bias_mirror_p"]
    unit = mirror_n["unit_current_ua"]
    currents = {f"n_{branch}": count * unit for branch, count in mirror_n["branches"].items() if branch != "input"}
    currents.update({f"p_{branch}": count * unit for branch, count in mirror_p["branches"].items() if branch != "input"})
    table = sizing["bias"]
    currents["vcn_stack"] = table["vcn_stack_current_ua"]
    currents["vcp_stack"] = table["vcp_stack_current_ua"]
    currents["replica"] = table["vmem_replica_current_ua"]
    return currents


# Netlists


def probes(sizing, devices):
    """Devices whose current the testbench prints, each with the number of equal units it stands for."""
    mirror_n, mirror_p = devices["bias_mirror_n"], devices["bias_mirror_p"]
    found = []
    for branch, _ in N_OUTPUTS:
        found.append({"name": f"n_{branch}", "instance": f"xmn{branch}0", "model": mirror_n["model"],
                      "count": mirror_n["branches"][branch], "margin": "mirror"})
    for branch, _ in P_OUTPUTS:
        found.append({"name": f"p_{branch}", "instance": f"xmp{branch}0", "model": mirror_p["model"],
                      "count": mirror_p["branches"][branch], "margin": "mirror"})
    cascode = devices["bias_mirror_cascode"]
    found.append({"name": "mirror_cascode", "instance": "xmncasp0", "model": cascode["model"],
                  "count": cascode["output_units"], "margin": "mirror"})
    found.append({"name": "feed_cascode", "instance": "xcasvcn", "model": devices["bias_feed_cascode"]["model"],
                  "count": 1, "margin": "mirror"})
    follower = devices["bias_follower"]
    found.append({"name": "follower", "instance": "xfollow0", "model": follower["model"],
                  "count": follower["follow_units"], "margin": "regulator"})
    found.append({"name": "pass", "instance": "xpass0", "model": devices["bias_pass"]["model"],
                  "count": devices["bias_pass"]["units"], "margin": "regulator"})

    # Stack currents, read in the stacks themselves
    stack_n, stack_p = stack_devices(sizing["devices"], "n"), stack_devices(sizing["devices"], "p")
    part = "top" if stack_n["top"] else "bottom"
    found.append({"name": "vcn_stack", "instance": f"xvcn{part}0", "model": stack_n[part][0]["model"],
                  "count": len(stack_n[part]), "margin": None})
    found.append({"name": "vcp_stack", "instance": "xvcpbottom0", "model": stack_p["bottom"][0]["model"],
                  "count": len(stack_p["bottom"]), "margin": None})
    return found


def load(sizing, point):
    """Array load on vmem: both halves at J_AB and the dump replica's units, down to a knee below the predicted vmem."""
    table = sizing["bias"]
    rest = HALVES * table["j_ab_ua"] + sizing.get("dump_units", sizing["units"]) * table["unit_current_ua"]
    return {"rest_ua": round(rest, 6), "step_ua": STEP_UA, "capacitance_pf": LOAD_CAPACITANCE_PF,
            "knee_v": round(KNEE * point["vmem_v"], 4)}


def build_deck(job):
    sizing = job["sizing"]
    return environment().get_template("benches/bias_check.sp.j2").render(
        corner=job["corner"], header=model_header(job["corner"], job["models"]),
        sizing_path=Path(job["sizing_path"]).as_posix(),
        group_netlist=Path(job["netlists"]["group"]).resolve().as_posix(),
        bias_netlist=Path(job["netlists"]["bias"]).resolve().as_posix(),
        ibias_ua=job["ibias_ua"], reference=REFERENCE, load=load(sizing, job["point"]), timing=TIMING, waveform=WAVEFORM,
        probes=probes(sizing, job["devices"]), replica_units=job["replica_units"],
        replica_model=sizing["devices"]["memory_n"]["model"])


# Start-up


def startup_estimate_us(devices, result, supply_v, band_v=STARTUP_BAND_V):
    """Hand estimate of the time from en rising until vmem lies within band_v of its settled value.

    The P mirror's gates first fall from vdd on the N mirror's current. The
    follower's sink then slews the Miller capacitance, in accumulation, from
    about zero to vmem less band_v less drive. Returns the total and both parts.
    """
    mirror = devices["bias_mirror_p"]
    gates_f = SATURATED_GATE_SHARE * OXIDE_FF_PER_UM2 * mirror["w_um"] * mirror["l_um"] * sum(mirror["branches"].values()) * 1e-15
    mirror_us = gates_f * (supply_v - result["pgate_v"]) / (result["currents"]["n_mirror_p"]["ua"] * 1e-6) * 1e6
    compensation = devices["bias_compensation"]
    miller_f = OXIDE_FF_PER_UM2 * compensation["w_um"] * compensation["l_um"] * compensation["units"] * 1e-15
    swing_v = result["vmem_v"] - band_v - result["drive_v"]
    if not (mirror_us > 0 and swing_v > 0):
        raise BiasError(f"no start-up estimate from pgate {result['pgate_v']:.3f} V, vmem {result['vmem_v']:.3f} V"
                        f" and drive {result['drive_v']:.3f} V")
    slew_us = miller_f * swing_v / (result["currents"]["n_follower"]["ua"] * 1e-6) * 1e6
    return mirror_us + slew_us, mirror_us, slew_us


# Figures


def expected_figures(probe_list):
    names = ["vmem_v", "replica_v", "vcn_v", "vcp_v", "ibias_v", "drive_v", "pgate_v", "reference_ua", "supply_ua", "replica_ua",
             "step_mv", "ipd_na", "ibias_pd_v", "vmem_pd_v"]
    for probe in probe_list:
        names.append(f"{probe['name']}_ua")
        if probe["margin"]:
            names.append(f"{probe['name']}_margin_v")
    return names


def read_waveform(path):
    """Time and vmem columns of the transient, checked for shape and finite values."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"no waveform {path}")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["time", "v(vmem)"]:
        raise BiasError(f"{path}: the header is not 'time v(vmem)'")
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            pair = [float(word) for word in words]
        except ValueError:
            raise BiasError(f"{path}: line {number} is not two numbers: {line.strip()}") from None
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise BiasError(f"{path}: line {number} is not two finite numbers: {line.strip()}")
        if times and pair[0] < times[-1]:
            raise BiasError(f"{path}: time falls at line {number}")
        times.append(pair[0])
        values.append(pair[1])
    if not times or times[-1] < 0.999 * TIMING["stop_us"] * 1e-6:
        raise BiasError(f"{path}: the transient does not reach {TIMING['stop_us']:g} us")
    return times, values


def window(times, values, start_us, stop_us):
    """Points from start_us up to, not including, stop_us."""
    found = [(time_s, value) for time_s, value in zip(times, values) if start_us * 1e-6 <= time_s < stop_us * 1e-6]
    if len(found) < 2:
        raise BiasError(f"the waveform has fewer than 2 points from {start_us:g} to {stop_us:g} us")
    return found


def mean(points):
    return sum(value for _, value in points) / len(points)


def step_figures(times, values, timing=TIMING):
    """Dip, ringing and settled change of vmem for the load step, and its return after power-down.

    Ringing is the overshoot past the settled value after the dip, or the
    undershoot after the release peak, as a share of the dip or the peak.
    """
    start, width, settle = timing["step_us"], timing["step_width_us"], timing["settle_us"]
    release = start + width
    before = mean(window(times, values, start - settle, start))
    on = window(times, values, start, release)
    after = mean(window(times, values, release - settle, release))
    low_time, low = min(on, key=lambda point: point[1])
    recovered = max(value for time_s, value in on if time_s >= low_time)

    off = window(times, values, release, timing["off_us"])
    rest = mean(window(times, values, timing["off_us"] - settle, timing["off_us"]))
    high_time, high = max(off, key=lambda point: point[1])
    fallen = min(value for time_s, value in off if time_s >= high_time)

    woken = mean(window(times, values, timing["stop_us"] - settle, timing["stop_us"]))
    dip, peak = before - low, high - after
    overshoot, undershoot = max(0.0, recovered - after), max(0.0, rest - fallen)
    ring = max(overshoot / dip if dip > 0 else 0.0, undershoot / peak if peak > 0 else 0.0)
    return {
        "dip_mv": 1e3 * dip,
        "peak_mv": 1e3 * peak,
        "overshoot_mv": 1e3 * overshoot,
        "undershoot_mv": 1e3 * undershoot,
        "ring_pct": 100 * ring,
        "settled_mv": 1e3 * (before - after),
        "wake_mv": 1e3 * (woken - before),
    }


def window_margin_v(value, bounds):
    """Distance inside a window, negative outside."""
    low, high = bounds
    return min(value - low, high - value)


def corner_result(figures, waveform, point, design, probe_list):
    """Figures of one corner from ngspice's printed figures and its waveform."""
    values = {}
    for name in expected_figures(probe_list):
        if not figures.get(name):
            raise BiasError(f"no figure {name}")
        values[name] = figures[name][-1]
    for key in ("vmem_v", "vcn_window_v", "vcp_window_v"):
        if key not in point:
            raise BiasError(f"the sizing has no {key} for this corner")
    currents = {}
    for name, target in design.items():
        measured = values[f"{name}_ua"]
        currents[name] = {"ua": measured, "design_ua": target, "error_pct": 100 * (measured / target - 1)}
    margins = {kind: {probe["name"]: values[f"{probe['name']}_margin_v"] for probe in probe_list if probe["margin"] == kind}
               for kind in ("mirror", "regulator")}
    result = {
        "vmem_v": values["vmem_v"],
        "vmem_predicted_v": point["vmem_v"],
        "vmem_error_mv": 1e3 * (values["vmem_v"] - point["vmem_v"]),
        "replica_v": values["replica_v"],
        "follower_offset_mv": 1e3 * (values["vmem_v"] - values["replica_v"]),
        "vcn_v": values["vcn_v"],
        "vcn_window_v": list(point["vcn_window_v"]),
        "vcn_margin_v": window_margin_v(values["vcn_v"], point["vcn_window_v"]),
        "vcp_v": values["vcp_v"],
        "vcp_window_v": list(point["vcp_window_v"]),
        "vcp_margin_v": window_margin_v(values["vcp_v"], point["vcp_window_v"]),
        "drive_v": values["drive_v"],
        "pgate_v": values["pgate_v"],
        "ibias_v": values["ibias_v"],
        "reference_ua": values["reference_ua"],
        "supply_ua": values["supply_ua"],
        "currents": currents,
        "saturation_margins_v": margins["mirror"],
        "regulator_margins_v": margins["regulator"],
        "step_mv": values["step_mv"],
        "ipd_na": values["ipd_na"],
        "ibias_pd_v": values["ibias_pd_v"],
        "vmem_pd_v": values["vmem_pd_v"],
    }
    result.update(step_figures(*waveform))
    return result


def worst_current(currents):
    """The branch furthest from its design current, as (absolute error in %, name)."""
    if not currents:
        raise BiasError("no branch currents")
    return max((abs(entry["error_pct"]), name) for name, entry in currents.items())


def least_margin(margins):
    """The device nearest the edge of saturation, as (margin in V, name)."""
    if not margins:
        raise BiasError("no saturation margins")
    return min((value, name) for name, value in margins.items())


def corner_failures(name, result, limits=LIMITS):
    """Every limit that one corner's figures break, one line each."""
    failures = []
    if abs(result["vmem_error_mv"]) > limits["vmem_mv"]:
        failures.append(f"{name}: vmem {result['vmem_v']:.4f} V is {result['vmem_error_mv']:+.1f} mV from the"
                        f" predicted {result['vmem_predicted_v']:.4f} V")
    for gate in ("vcn", "vcp"):
        if result[f"{gate}_margin_v"] < 0:
            low, high = result[f"{gate}_window_v"]
            failures.append(f"{name}: {gate} {result[f'{gate}_v']:.4f} V is outside its window {low:.4f} to {high:.4f} V")
    error, branch = worst_current(result["currents"])
    if error > limits["current_pct"]:
        entry = result["currents"][branch]
        failures.append(f"{name}: {branch} carries {entry['ua']:.4f} uA against {entry['design_ua']:.4f} uA"
                        f" ({entry['error_pct']:+.1f} %)")
    margin, device = least_margin(result["saturation_margins_v"])
    if margin <= 0:
        failures.append(f"{name}: {device} is out of saturation by {-margin * 1e3:.0f} mV")
    if abs(result["step_mv"]) > limits["step_mv"]:
        failures.append(f"{name}: a {STEP_UA:g} uA load step moves vmem by {result['step_mv']:.3f} mV")
    if result["ring_pct"] > limits["ring_pct"]:
        failures.append(f"{name}: vmem rings by {result['ring_pct']:.0f} % of its dip after a load step")
    if abs(result["wake_mv"]) > limits["wake_mv"]:
        failures.append(f"{name}: after power-down vmem settles {result['wake_mv']:+.2f} mV from its earlier value")
    if result["ipd_na"] > limits["ipd_na"]:
        failures.append(f"{name}: the power-down current is {result['ipd_na']:.1f} nA")
    return failures


# Runs


def check_corner(job):
    """Run one corner in its own folder, and return its figures and the CPU time of its ngspice process."""
    usage = {}
    folder = Path(job["folder"]) / job["corner"].name
    try:
        probe_list = probes(job["sizing"], job["devices"])
        waveform = folder / WAVEFORM
        if waveform.exists():
            waveform.unlink()
        figures = run_deck(build_deck(job), folder, "bias", expected_figures(probe_list), usage)
        result = corner_result(figures, read_waveform(waveform), job["point"],
                               design_currents(job["devices"], job["sizing"]), probe_list)
    except (SimulationError, CornerError, BiasError) as error:
        raise BiasError(f"{job['corner'].name}: {error}") from None
    result["cpu_s"] = usage["cpu_s"]
    return result


def corner_jobs(spec, sizing, sizing_path, devices, netlists, folder, corners):
    return [{"sizing": sizing, "sizing_path": str(sizing_path), "devices": devices,
             "replica_units": sizing["bias_cell"]["replica_units"], "netlists": netlists, "corner": corner,
             "models": models_file(spec), "ibias_ua": spec["bias"]["ibias_ua"],
             "point": sizing["corners"][corner.name], "folder": str(folder)} for corner in corners]


def print_devices(devices, say=print):
    say(f"  {'role':<20} {'model':<30} {'W um':>6} {'L um':>6}  units")
    for role, device in devices.items():
        if "branches" in device:
            units = ", ".join(f"{name} {count}" for name, count in device["branches"].items())
        else:
            units = ", ".join(f"{key.removesuffix('_units')} {value}" for key, value in device.items()
                              if key.endswith("_units") or key == "units") or "1"
        say(f"  {role:<20} {device['model']:<30} {device['w_um']:>6.2f} {device['l_um']:>6.2f}  {units}")


def print_results(results, say=print):
    first = next(iter(results.values()))
    say(f"  {'corner':<8} {'vmem V':>7} {'pred mV':>7} {'vcn V':>6} {'in mV':>5} {'vcp V':>6} {'in mV':>5}"
        f" {'worst I %':>19} {'step mV':>7} {'dip mV':>6} {'ring %':>6} {'wake mV':>7} {'ipd nA':>7}"
        f" {'ibias pd':>8} {'CPU s':>5}")
    for name, result in results.items():
        error, branch = worst_current(result["currents"])
        signed = result["currents"][branch]["error_pct"]
        say(f"  {name:<8} {result['vmem_v']:>7.4f} {result['vmem_error_mv']:>+7.2f} {result['vcn_v']:>6.3f}"
            f" {result['vcn_margin_v'] * 1e3:>5.0f} {result['vcp_v']:>6.3f} {result['vcp_margin_v'] * 1e3:>5.0f}"
            f" {signed:>+6.2f} {branch:>12} {result['step_mv']:>7.3f} {result['dip_mv']:>6.1f}"
            f" {result['ring_pct']:>6.1f} {result['wake_mv']:>+7.3f} {result['ipd_na']:>7.2f}"
            f" {result['ibias_pd_v']:>8.3f} {result['cpu_s']:>5.1f}")
    say("  pred: vmem less the sizing's prediction; in: distance inside the sizing's window")
    say("  branch currents in uA")
    say(f"  {'branch':<14} {'design':>8} " + " ".join(f"{name:>8}" for name in results))
    for branch, entry in first["currents"].items():
        say(f"  {branch:<14} {entry['design_ua']:>8.4f} "
            + " ".join(f"{result['currents'][branch]['ua']:>8.4f}" for result in results.values()))
    say("  saturation margins Vds - Vdsat in mV, mirror outputs then regulator")
    for kind in ("saturation_margins_v", "regulator_margins_v"):
        for device in first[kind]:
            say(f"  {device:<14} {'':>8} " + " ".join(f"{result[kind][device] * 1e3:>8.0f}" for result in results.values()))
    say(f"  {'follower mV':<14} {'':>8} " + " ".join(f"{result['follower_offset_mv']:>+8.2f}" for result in results.values()))
    say(f"  {'ibias V':<14} {'':>8} " + " ".join(f"{result['ibias_v']:>8.3f}" for result in results.values()))
    say(f"  {'supply uA':<14} {'':>8} " + " ".join(f"{result['supply_ua']:>8.2f}" for result in results.values()))


def run(spec_path, sizing_path, build, say=print):
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    build = Path(build)
    group = build / "netlist" / "sitap_group.spice"
    if not group.is_file():
        raise BiasError(f"no netlist {group} (run make netlists)")
    try:
        corners = spec_corners(spec)
    except CornerError as error:
        raise BiasError(str(error)) from None
    missing = [corner.name for corner in corners if corner.name not in sizing["corners"]]
    if missing:
        raise BiasError(f"the sizing has no bias for {', '.join(missing)}")

    # Read the rendered cell
    devices = cell_devices(sizing)
    netlist = build / "netlist" / "sitap_bias.spice"
    if not netlist.is_file():
        raise BiasError(f"no netlist {netlist} (run make netlists)")
    print_devices(devices, say)

    # Simulate every corner in parallel
    folder = build / "bias"
    jobs = corner_jobs(spec, sizing, sizing_path, devices, {"group": str(group), "bias": str(netlist)}, folder, corners)
    workers = parallel_workers(len(jobs))
    say(f"bias: simulating sitap_bias at {len(jobs)} corners on {workers} worker(s) in {folder}")
    started = time.monotonic()
    found = run_parallel([partial(check_corner, job) for job in jobs], workers)
    results = {corner.name: result for corner, result in zip(corners, found)}
    say(f"bias: took {time.monotonic() - started:.1f} s, {sum(result['cpu_s'] for result in results.values()):.1f} s of CPU")
    print_results(results, say)

    # Judge every corner
    failures = [line for name, result in results.items() for line in corner_failures(name, result)]
    report = {"generator": f"dibtap.bias from {spec_path} and {sizing_path}", "devices": devices, "limits": LIMITS,
              "load": {name: load(sizing, sizing["corners"][name]) for name in results}, "corners": results,
              "failures": failures}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    for line in failures:
        say(f"bias: FAIL {line}")
    say(f"bias: wrote {folder / 'report.json'}")
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise BiasError(f"{failures[0]}{more}")
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.bias SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        run(*arguments)
    except (BiasError, SpecError, SizingError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
