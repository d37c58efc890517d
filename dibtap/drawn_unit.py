"""Delay line with the drawn memory unit."""

import json
import math
import re
import sys
import tomllib
from pathlib import Path

from dibtap.benches import PENDING, BenchError, apply_misses, listed_misses, run_bench
from dibtap.corners import CornerError
from dibtap.hold import HoldError, wiring_capacitance
from dibtap.sim import SimulationError, run_parallel
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sitap.limits.toml"
BENCH = "twocell"
ROW = "transmission_error"
MISS = "extracted_unit"
UNIT = "sitap_group"
DRAWN_UNIT = "sitap_group_drawn"
GATES = ("gn", "gp")
VARIANTS = ("schematic", "drawn")
# The twocell deck measures these and nothing else
SAVED = ("i(vsensep)", "i(vsensen)", "v(inp)", "v(inn)")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


class DrawnUnitError(Exception):
    """A drawn-unit run that cannot be set up or gave no usable figure."""


# Netlists


def subcircuit_ports(text, name):
    """Port list of the one subcircuit called name in a netlist."""
    found = [match.group(2).split() for match in SUBCIRCUIT.finditer(text) if match.group(1).lower() == name]
    if len(found) != 1:
        raise DrawnUnitError(f"the netlist holds {len(found)} subcircuits {name}, not one")
    return found[0]


def drawn_unit(extracted, schematic):
    """The extracted unit renamed, after a check that its ports are the schematic's in the same order."""
    ports, drawn_ports = subcircuit_ports(schematic, UNIT), subcircuit_ports(extracted, UNIT)
    if drawn_ports != ports:
        raise DrawnUnitError(f"the extracted {UNIT} has ports {' '.join(drawn_ports)}, the schematic {' '.join(ports)}")
    if not re.search(rf"^\.ends\s+{UNIT}\s*$", extracted, re.I | re.M):
        raise DrawnUnitError(f"the extracted {UNIT} has no .ends line")
    if not re.search(r"^X\S*\s.*sky130_fd_pr__", extracted, re.I | re.M):
        raise DrawnUnitError(f"the extracted {UNIT} holds no device of the kit")
    wiring_capacitance(extracted)
    text = re.sub(rf"^(\.subckt\s+){UNIT}\b", rf"\g<1>{DRAWN_UNIT}", extracted, flags=re.I | re.M)
    return re.sub(rf"^(\.ends\s+){UNIT}\b", rf"\g<1>{DRAWN_UNIT}", text, flags=re.I | re.M)


def drawn_half(half, units):
    """The half with every unit instance on the drawn unit, which must be all units of the sizing."""
    pattern = re.compile(rf"^(x\S+\s.*\s){UNIT}\s*$", re.I | re.M)
    text, count = pattern.subn(rf"\g<1>{DRAWN_UNIT}", half)
    if count != units:
        raise DrawnUnitError(f"the half holds {count} instances of {UNIT}, not the sizing's {units} units")
    return text


def drawn_deck(deck, half_path, unit_path):
    """The bench with the half's include replaced by the drawn unit and the half that uses it."""
    lines = deck.splitlines()
    places = [index for index, line in enumerate(lines) if re.match(r'^\.include\s+"[^"]*/sitap_half\.spice"', line)]
    if len(places) != 1:
        raise DrawnUnitError(f"the {BENCH} deck includes sitap_half.spice {len(places)} times, not once")
    index = places[0]
    lines[index:index + 1] = [f'.include "{Path(unit_path).resolve().as_posix()}"',
                              f'.include "{Path(half_path).resolve().as_posix()}"']
    return "\n".join(lines) + "\n"


def lean_deck(deck, saved=SAVED):
    """The bench saving only the vectors it measures.

    A twocell run that keeps every node takes about 1.8 GB, and on a shared
    machine two of them at once were stopped by the out-of-memory killer.
    """
    lines = deck.splitlines()
    places = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line)]
    if len(places) != 1:
        raise DrawnUnitError(f"the {BENCH} deck has {len(places)} tran lines, not one")
    missing = [vector for vector in saved if vector not in deck.replace(lines[places[0]], "")]
    if missing:
        raise DrawnUnitError(f"the {BENCH} deck does not measure {', '.join(missing)}")
    lines.insert(places[0], "save " + " ".join(saved))
    return "\n".join(lines) + "\n"


def gate_couplings(capacitance, gates=GATES):
    """Capacitance in aF from each gate net to every other net, largest first."""
    table = {}
    for gate in gates:
        found = {second: value * 1e18 for (first, second), value in capacitance.items() if first == gate and second != gate}
        if not found:
            raise DrawnUnitError(f"the extracted netlist has no capacitance on {gate}")
        table[gate] = dict(sorted(found.items(), key=lambda item: -item[1]))
    return table


# Judgement


def row_limit(limits_path=LIMITS, row=ROW):
    """The greatest two-transfer error that the specification allows, in percent."""
    try:
        rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DrawnUnitError(f"{limits_path}: {error}") from None
    found = [entry.get("max") for entry in rows if entry.get("name") == row]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)) or not found[0] > 0:
        raise DrawnUnitError(f"{limits_path}: no single usable max for the row {row}")
    return float(found[0])


def judge(results, limit):
    """Failures of the drawn unit, one per corner outside the limit, and the worst corner.

    results maps a corner to {variant: signed error in percent}. A corner
    with a missing or non-finite figure is a failure.
    """
    if not results:
        raise DrawnUnitError("no corner was run")
    failures, worst = [], None
    for corner, errors in results.items():
        for variant in VARIANTS:
            value = errors.get(variant)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DrawnUnitError(f"{BENCH} at {corner} gave no usable {variant} error: {value!r}")
        drawn = errors["drawn"]
        if worst is None or abs(drawn) > abs(results[worst]["drawn"]):
            worst = corner
        if not abs(drawn) <= limit:
            failures.append(f"{BENCH} with the drawn {UNIT} reads {drawn:+.3f} % at {corner}, against"
                            f" {errors['schematic']:+.3f} % on the schematic (limit {limit:g} %)")
    return failures, worst


# Runs


def run_corners(spec_path, sizing_path, build, say=print):
    spec = load_spec(spec_path)
    sizing = load_sizing(sizing_path)
    build = Path(build)
    extracted_path = build / "extracted" / f"{UNIT}.spice"
    paths = {"bench": build / "benches" / f"{BENCH}.sp", "schematic unit": build / "netlist" / f"{UNIT}.spice",
             "half": build / "netlist" / "sitap_half.spice", "extracted unit": extracted_path}
    for what, path in paths.items():
        if not path.is_file():
            raise DrawnUnitError(f"no {what} {path} (run make drawn-unit)")
    extracted = extracted_path.read_text()

    # Write the drawn unit, its half and the bench
    folder = build / "drawn_unit"
    folder.mkdir(parents=True, exist_ok=True)
    unit_path, half_path = folder / f"{DRAWN_UNIT}.spice", folder / "sitap_half_drawn.spice"
    unit_path.write_text(drawn_unit(extracted, paths["schematic unit"].read_text()))
    half_path.write_text(drawn_half(paths["half"].read_text(), sizing["units"]))
    deck = paths["bench"].read_text()
    decks = {"schematic": lean_deck(deck), "drawn": lean_deck(drawn_deck(deck, half_path, unit_path))}
    couplings = gate_couplings(wiring_capacitance(extracted))
    limit = row_limit()

    # Run both variants at every corner
    corners = spec_corners(spec)
    jobs = [(corner, variant) for corner in corners for variant in VARIANTS]
    say(f"drawn-unit: running {BENCH} on the schematic and the drawn {UNIT} at {len(corners)} corners in {folder}")
    runs = run_parallel([lambda job=job: run_bench(BENCH, decks[job[1]], job[0], models_file(spec), folder / job[1])
                         for job in jobs])
    results, cpu = {}, {}
    for (corner, variant), (values, seconds) in zip(jobs, runs):
        results.setdefault(corner.name, {})[variant] = values["error_signed_pct"]
        cpu.setdefault(corner.name, {})[variant] = round(seconds, 1)

    # Print the couplings and the errors
    for gate, found in couplings.items():
        say(f"  coupling from {gate}: " + ", ".join(f"{net} {value:.2f} aF" for net, value in found.items()))
    say(f"  {'corner':<8} {'schematic %':>12} {'drawn %':>10} {'change %':>9} {'CPU s':>12}")
    for name, errors in results.items():
        say(f"  {name:<8} {errors['schematic']:>+12.4f} {errors['drawn']:>+10.4f}"
            f" {errors['drawn'] - errors['schematic']:>+9.4f} {cpu[name]['schematic']:>6.0f} {cpu[name]['drawn']:>5.0f}")
    failures, worst = judge(results, limit)
    say(f"  worst drawn error {results[worst]['drawn']:+.4f} % at {worst} (limit {limit:g} %)")
    report = {"generator": f"dibtap.drawn_unit from {spec_path}, {sizing_path} and {extracted_path.as_posix()}",
              "limit_pct": limit, "worst_corner": worst, "error_signed_pct": results, "cpu_s": cpu,
              "gate_couplings_af": couplings, "failures": failures}
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    say(f"drawn-unit: wrote {folder / 'report.json'}")
    return failures


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.drawn_unit SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        failures = run_corners(*arguments)
        failures = apply_misses({MISS: failures}, [MISS], listed_misses(PENDING))
    except (DrawnUnitError, HoldError, BenchError, SimulationError, SizingError, SpecError, CornerError) as error:
        print(f"drawn-unit: {error}", file=sys.stderr)
        return 1
    if failures:
        print("drawn-unit: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
