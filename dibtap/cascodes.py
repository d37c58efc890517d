"""Cascode saturation check at every corner."""

import json
import sys
import time
from functools import partial
from pathlib import Path

from dibtap.corners import CornerError, model_header
from dibtap.render import environment, stack_devices
from dibtap.sim import SimulationError, parallel_workers, run_deck, run_parallel
from dibtap.sizing.bias import unit_input_ua
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, all_corners, load_spec, models_file

DEVICES = (
    ("memory_n", "xmn", "memory_n"),
    ("cascode_n", "xmnc", "cascode_n"),
    ("cascode_p", "xmpc", "cascode_p"),
    ("memory_p", "xmp", "memory_p"),
)
CASCODES = ("cascode_n", "cascode_p")
SAMPLING = (("sample_minus", -1), ("sample_zero", 0), ("sample_plus", 1))
HOLDING = (("hold_plus", "sample_plus", "sample_minus"), ("hold_minus", "sample_minus", "sample_plus"))
STATES = tuple(name for name, _ in SAMPLING) + tuple(name for name, *_ in HOLDING)


class CheckError(Exception):
    """A check run that failed or gave an unusable figure."""


def margins(figures, states=STATES, devices=tuple(name for name, *_ in DEVICES)):
    """Vds - Vdsat of every device in every state, from the printed figures."""
    result = {}
    for state in states:
        for device in devices:
            values = []
            for suffix in ("vds", "vdsat"):
                key = f"{state}_{device}_{suffix}"
                if not figures.get(key):
                    raise CheckError(f"no figure {key}")
                values.append(figures[key][-1])
            result[state, device] = values[0] - values[1]
    return result


def worst(margins_by_place, devices):
    """The least margin among the given devices, with its state and device."""
    places = [(value, state, device) for (state, device), value in margins_by_place.items() if device in devices]
    if not places:
        raise CheckError(f"no margin for {', '.join(devices)}")
    return min(places)


def verdict(results):
    """Failures at the specification's corners and misses at the crossings.

    results maps a corner to (crossing, [(margin, state, device), ...]); any
    place at or below zero is out of saturation.
    """
    failures, misses = [], []
    for name, (crossing, places) in results.items():
        for margin, state, device in places:
            if margin <= 0:
                line = f"{name}: {device} out of saturation in {state} by {-margin * 1e3:.0f} mV"
                (misses if crossing else failures).append(line)
    return failures, misses


def build_deck(spec, sizing, sizing_path, cell_netlist, corner):
    bias = sizing["bias"]
    devices = sizing["devices"]
    input_ua = unit_input_ua(bias["unit_current_ua"], spec["signal"]["modulation_index"])
    values = {
        "corner": corner,
        "header": model_header(corner, models_file(spec)),
        "sizing_path": Path(sizing_path).as_posix(),
        "cell_netlist": Path(cell_netlist).resolve().as_posix(),
        "quiescent_v": sizing["corners"][corner.name]["input_quiescent_v"],
        "replica_units": spec["array"]["replica_units"],
        "replica_current_ua": spec["array"]["replica_units"] * bias["unit_current_ua"],
        "stack_n": dict(stack_devices(devices, "n"), current_ua=bias["vcn_stack_current_ua"]),
        "stack_p": dict(stack_devices(devices, "p"), current_ua=bias["vcp_stack_current_ua"]),
        "input_ua": round(input_ua, 6),
        "sampling": [{"name": name, "current_ua": round(sign * input_ua, 6)} for name, sign in SAMPLING],
        "holding": [{"name": name, "held": held, "far": far} for name, held, far in HOLDING],
        "devices": [{"name": name, "instance": instance, "model": devices[role]["model"]} for name, instance, role in DEVICES],
    }
    return environment().get_template("benches/cascode_check.sp.j2").render(**values)


def bias_figures():
    return ["vmem_v", "vcn_v", "vcp_v", "unit_current_ua"] + [f"{name}_input_v" for name, _ in SAMPLING]


def expected_figures():
    return bias_figures() + [f"{state}_{device}_{suffix}" for state in STATES for device, *_ in DEVICES
                             for suffix in ("vds", "vdsat")]


def check_corner(spec, sizing, sizing_path, cell_netlist, corner, folder):
    try:
        deck = build_deck(spec, sizing, sizing_path, cell_netlist, corner)
        figures = run_deck(deck, Path(folder) / corner.name, "cascodes", expected_figures())
    except (SimulationError, CornerError) as error:
        raise CheckError(f"{corner.name}: {error}") from None
    found = margins(figures)
    least = worst(found, CASCODES)
    return {
        "crossing": corner.crossing,
        "margins": {f"{state}.{device}": value for (state, device), value in found.items()},
        "worst_cascode": {"margin_v": least[0], "state": least[1], "device": least[2]},
        "worst_memory": dict(zip(("margin_v", "state", "device"), worst(found, ("memory_n", "memory_p")))),
        "figures": {key: figures[key][-1] for key in bias_figures()},
    }


def run(spec_path, sizing_path, build, say=print):
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    cell_netlist = Path(build) / "netlist" / "sitap_group.spice"
    if not cell_netlist.is_file():
        raise CheckError(f"no netlist {cell_netlist} (run make netlists)")
    corners = all_corners(spec)
    missing = [corner.name for corner in corners if corner.name not in sizing["corners"]]
    if missing:
        raise CheckError(f"the sizing has no bias for {', '.join(missing)}")
    folder = Path(build) / "cascodes"

    # Simulate every corner in parallel
    workers = parallel_workers(len(corners))
    say(f"cascodes: simulating sitap_group at {len(corners)} corners on {workers} worker(s) in {folder}")
    started = time.monotonic()
    found = run_parallel([partial(check_corner, spec, sizing, sizing_path, cell_netlist, corner, folder) for corner in corners],
                         workers)
    results = {corner.name: result for corner, result in zip(corners, found)}
    say(f"cascodes: took {time.monotonic() - started:.1f} s")

    # Print the table
    say(f"  {'corner':<8} {'vmem':>6} {'vcn':>6} {'vcp':>6} " + " ".join(
        f"{state.replace('sample_', 's ').replace('hold_', 'h '):>15}" for state in STATES))
    say(f"  {'':<8} {'':>6} {'':>6} {'':>6} " + " ".join(f"{'N / P mV':>15}" for _ in STATES))
    for name, result in results.items():
        cells = []
        for state in STATES:
            cells.append(f"{result['margins'][f'{state}.cascode_n'] * 1e3:>7.0f}/{result['margins'][f'{state}.cascode_p'] * 1e3:<7.0f}")
        figures = result["figures"]
        label = f"{name}*" if result["crossing"] else name
        say(f"  {label:<8} {figures['vmem_v']:>6.3f} {figures['vcn_v']:>6.3f} {figures['vcp_v']:>6.3f} " + " ".join(cells))
    say("  cascode Vds - Vdsat per state; * a crossing outside the specification's corners")
    say(f"  {'corner':<8} {'worst cascode':>36} {'worst memory':>36}")
    for name, result in results.items():
        cascode, memory = result["worst_cascode"], result["worst_memory"]
        say(f"  {name:<8} {cascode['margin_v'] * 1e3:>8.0f} mV {cascode['device']:>10} {cascode['state']:>12}"
            f" {memory['margin_v'] * 1e3:>8.0f} mV {memory['device']:>10} {memory['state']:>12}")

    # Judge the specification's corners, list the crossings
    summary = {
        name: (result["crossing"], [(result[key]["margin_v"], result[key]["state"], result[key]["device"])
                                    for key in ("worst_cascode", "worst_memory")])
        for name, result in results.items()
    }
    failures, misses = verdict(summary)
    report = {"generator": f"dibtap.cascodes from {spec_path} and {sizing_path}", "corners": results,
              "failures": failures, "misses": misses}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    for line in misses:
        say(f"cascodes: miss at a crossing, {line}")
    for line in failures:
        say(f"cascodes: FAIL {line}")
    say(f"cascodes: wrote {folder / 'report.json'}")
    if failures:
        raise CheckError(f"{len(failures)} device(s) out of saturation at the specification's corners")
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.cascodes SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        run(*arguments)
    except (CheckError, SpecError, SizingError) as error:
        print(f"cascodes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
