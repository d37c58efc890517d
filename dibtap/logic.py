"""Code logic check."""

import json
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from dibtap.corners import CornerError, model_header
from dibtap.phases import ADVANCED_END_NS, OUTPUT_END_NS, SAMPLE_END_NS, START_NS, pulses
from dibtap.render import environment
from dibtap.sim import SimulationError, parallel_workers, read_raw, run_deck, run_parallel
from dibtap.sizing.logic import P_MODEL, WIRE_FF, line_loads
from dibtap.sizing_file import SizingError, load_sizing
from dibtap.spec import SpecError, load_spec, models_file, spec_corners

# Timing of start and the controller, after the clk edge
BUFFER_NS = (0.3, 0.6)
CHANGE_NS = 2.0
SKEW_NS = 1.0
EDGE_NS = 1.0
FIRST_NS = 15.0
STEP_NS = 2.0

# Limits
SWITCH_EDGE_LIMIT_NS = 2.0
OVERLAP_LIMIT_NS = EDGE_NS
HIGH = 0.9
LOW = 0.1

# The drain switches sit near the memory's quiescent input voltage
LOAD_BIAS_V = 1.0

# Flip-flop probes: clock edges, bisection ranges and the allowed clock-to-q push-out
PROBE_EDGES_NS = (0.5, 4.5)
PROBE_HIGH_NS = 2.0
PROBE_STOP_NS = 7.0
PROBE_STEP_NS = 0.05
PUSHOUT = 1.1
BISECTIONS = 8
SETUP_RANGE_NS = (-1.0, 2.0)
HOLD_RANGE_NS = (-1.5, 1.0)
SETUP_NOMINAL_NS = 3.0
HOLD_NOMINAL_NS = 1.3
HOLD_FIRST_NS = 1.5
PROBES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


class LogicError(Exception):
    """A logic check that failed to run or gave an unusable figure."""


def ports(bits):
    return (["start", "p1", "a1", "p2", "en", "sel"] + [f"c{bit}" for bit in range(bits + 1)] + ["samp", "to_in"]
            + [f"to_out{bit}" for bit in range(bits)] + [f"to_dump{bit}" for bit in range(bits)] + ["direct", "swap"])


def device_table(netlist):
    """Count and summed width of every model in sitap_logic, each subcircuit counted once an instance."""
    cells, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], {"devices": [], "instances": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("X"):
            current["devices"].append((words[5], float(words[6].removeprefix("w="))))
        elif current is not None and words[0].startswith("x"):
            current["instances"].append(words[-1])

    def flatten(name):
        table = {}
        for model, width in cells[name]["devices"]:
            count, total = table.get(model, (0, 0.0))
            table[model] = (count + 1, total + width)
        for child in cells[name]["instances"]:
            for model, (count, total) in flatten(child).items():
                before = table.get(model, (0, 0.0))
                table[model] = (before[0] + count, before[1] + total)
        return table

    return {model: {"count": count, "width_um": round(total, 2)} for model, (count, total) in flatten("sitap_logic").items()}


# Sequence and expected levels


@dataclass(frozen=True)
class Period:
    sample: bool
    code: int
    enabled: bool = True


# A sampling period, a hold with a sign change, a code change, a second sign change, en low with every line
# asked for, and a period after en returns
SEQUENCE = (
    Period(True, 0b011111),
    Period(False, 0b100000),
    Period(True, 0b010101),
    Period(False, 0b101010),
    Period(True, 0b111111, enabled=False),
    Period(True, 0b001100),
)


def output_names(bits):
    return ["samp", "to_in"] + [f"to_out{bit}" for bit in range(bits)] + [f"to_dump{bit}" for bit in range(bits)] \
        + ["direct", "swap"]


def expected_levels(period, phase, bits=5):
    """Level of every output line in the middle of phase 1 or phase 2 of a period."""
    if phase not in (1, 2):
        raise LogicError(f"no phase {phase}")
    if not 0 <= period.code < 2 ** (bits + 1):
        raise LogicError(f"code {period.code} does not fit {bits + 1} bits")
    enabled = period.enabled
    sampling = phase == 1 and period.sample and enabled
    negative = bool(period.code >> bits & 1)
    levels = {"samp": sampling, "to_in": sampling}
    for bit in range(bits):
        output = phase == 2 and bool(period.code >> bit & 1) and enabled
        levels[f"to_out{bit}"] = output
        levels[f"to_dump{bit}"] = not (sampling or output)
    levels["direct"] = negative and enabled
    levels["swap"] = not negative and enabled
    return {name: int(value) for name, value in levels.items()}


def expected_table(sequence, bits=5):
    """Rows of (period index, phase, levels) for the middle of every phase."""
    return [(index, phase, expected_levels(period, phase, bits)) for index, period in enumerate(sequence)
            for phase in (1, 2)]


def tail_table(sequence, bits=5):
    """Rows of (period index, levels) for the end of the previous phase 2, while the new code is registered.

    The output, dump and crossing lines must keep the previous period's code until its phase 2 ends. A period
    next to an en change is left out, because en acts at once.
    """
    rows = []
    for index in range(1, len(sequence)):
        previous, current = sequence[index - 1], sequence[index]
        if previous.enabled and current.enabled:
            levels = expected_levels(previous, 2, bits)
            rows.append((index, {name: value for name, value in levels.items() if name not in ("samp", "to_in")}))
    return rows


# Bench timing


@dataclass(frozen=True)
class Schedule:
    period_ns: float
    first_ns: float = FIRST_NS

    @property
    def half_ns(self):
        return self.period_ns / 2

    def edge(self, index):
        """Start of the clk edge that begins phase 1 of a period."""
        return self.first_ns + index * self.period_ns

    def start_edge(self, index):
        return self.edge(index) + BUFFER_NS[1]

    def change(self, index):
        return self.start_edge(index) + CHANGE_NS

    def phase_middle(self, index, phase):
        if phase == 1:
            return self.edge(index) + (START_NS + EDGE_NS + self.half_ns + SAMPLE_END_NS) / 2
        return self.edge(index) + self.half_ns + (START_NS + EDGE_NS + self.half_ns + OUTPUT_END_NS) / 2

    def tail(self, index):
        return self.edge(index), self.edge(index) + OUTPUT_END_NS

    def stop(self, periods):
        return self.edge(periods) + EDGE_NS


def level_intervals(values, changes, stop):
    """High intervals of a line that takes values[k] from changes[k - 1] (or 0) until changes[k]."""
    intervals, begin = [], None
    edges = [0.0] + list(changes[:len(values) - 1]) + [stop]
    for index, value in enumerate(values):
        if value and begin is None:
            begin = edges[index]
        if not value and begin is not None:
            intervals.append((begin, edges[index]))
            begin = None
    if begin is not None:
        intervals.append((begin, stop))
    return intervals


def bench_lines(sequence, schedule, supply_v, bits=5):
    """PWL text of every input line of the cell over the sequence.

    sel and c are presented one period ahead and registered at the start edge. en is not registered, so it
    takes each period's value at that period's own change time.
    """
    periods = len(sequence)
    stop = schedule.stop(periods)
    half = schedule.half_ns
    edges = [schedule.edge(index) for index in range(periods)]
    lines = {
        "start": [(edge + BUFFER_NS[1], edge + half + BUFFER_NS[1]) for edge in edges],
        "p1": [(edge + START_NS, edge + half + SAMPLE_END_NS) for edge in edges],
        "a1": [(edge + START_NS, edge + half + ADVANCED_END_NS) for edge in edges],
        "p2": [(edge + half + START_NS, edge + schedule.period_ns + OUTPUT_END_NS) for edge in edges],
    }
    registered = [schedule.change(index) for index in range(periods)]
    lines["en"] = level_intervals([period.enabled for period in sequence], registered[1:], stop)
    lines["sel"] = level_intervals([period.sample for period in sequence], registered, stop)
    for bit in range(bits + 1):
        lines[f"c{bit}"] = level_intervals([period.code >> bit & 1 for period in sequence], registered, stop)
    return {name: pulses(intervals, EDGE_NS, supply_v, bool(intervals) and intervals[0][0] == 0.0)
            for name, intervals in lines.items()}, stop


def probe_settings(supply_v):
    """Data sources of the four flip-flop copies.

    A setup probe changes its data s before the second clock edge, a hold probe h after it, each away from the
    value that the first edge captured. The bench bisects s and h for the least value at which the new (setup)
    or old (hold) value is captured with the clock-to-q delay pushed out by under 10 %.
    """
    edge = PROBE_EDGES_NS[1] + EDGE_NS / 2
    settings = []
    for name in PROBES:
        kind, direction = name.split("_")
        rising = direction == "rise"
        if kind == "setup":
            first, captured_high = rising, rising
            delay, width = (edge - EDGE_NS / 2, -1.0), (100.0, 0.0)
            low, high, nominal = *SETUP_RANGE_NS, SETUP_NOMINAL_NS
        else:
            first, captured_high = not rising, not rising
            delay, width = (HOLD_FIRST_NS, 0.0), (edge - HOLD_FIRST_NS - 1.5 * EDGE_NS, 1.0)
            low, high, nominal = *HOLD_RANGE_NS, HOLD_NOMINAL_NS
        levels = f"0 {supply_v}" if first else f"{supply_v} 0"
        settings.append({
            "name": name,
            "levels": levels,
            "delay_ns": f"{delay[0]:g} + ({delay[1]:g}) * ($middle_{name})",
            "width_ns": f"{width[0]:g} + ({width[1]:g}) * ($middle_{name})",
            "nominal": f"pulse({levels} {delay[0] + delay[1] * nominal:g}n {EDGE_NS:g}n {EDGE_NS:g}n"
                       f" {width[0] + width[1] * nominal:g}n 200n)",
            "low_ns": low,
            "high_ns": high,
            "direction": "rise" if captured_high else "fall",
            "compare": "gt" if captured_high else "lt",
        })
    return settings


def probe_clock(supply_v):
    points = [(start, start + PROBE_HIGH_NS) for start in PROBE_EDGES_NS]
    return pulses(points, EDGE_NS, supply_v)


def build_deck(spec, corner, cell_netlist, sizes, sequence=SEQUENCE):
    bits = sizes["bits"]
    schedule = Schedule(1e3 / spec["signal"]["clock_mhz"])
    lines, stop = bench_lines(sequence, schedule, corner.supply_v, bits)
    disabled = [index for index, period in enumerate(sequence) if not period.enabled]
    enabled = [index for index in range(1, len(sequence) - 1)
               if all(sequence[other].enabled for other in (index - 1, index, index + 1))]
    if not disabled or len(enabled) < 1:
        raise LogicError("the sequence needs an en-low period and an enabled period between enabled ones")
    loads = {}
    for name, devices in line_loads(spec["array"]["groups"], spec["switch"]["drain_width_um"],
                                    spec["switch"]["length_um"]).items():
        rows = []
        for model, width, length, count in devices:
            p_type = model == P_MODEL
            rows.append({"role": "p" if p_type else "n", "model": model, "w_um": width, "l_um": length,
                         "count": count, "terminal": "vdd" if p_type else ("0" if name == "samp" else "bias"),
                         "body": "vdd" if p_type else "0"})
        loads[name] = {"devices": rows, "wire_ff": WIRE_FF}
    values = {
        "corner": corner,
        "header": model_header(corner, models_file(spec)),
        "cell_netlist": Path(cell_netlist).resolve().as_posix(),
        "load_bias_v": LOAD_BIAS_V,
        "lines": lines,
        "ports": ports(bits),
        "loads": loads,
        "probe_clock": probe_clock(corner.supply_v),
        "probes": probe_settings(corner.supply_v),
        "probe_edge_ns": PROBE_EDGES_NS[1] + EDGE_NS / 2,
        "probe_end_ns": PROBE_STOP_NS - 0.5,
        "probe_stop_ns": PROBE_STOP_NS,
        "probe_step_ns": PROBE_STEP_NS,
        "pushout": PUSHOUT,
        "edge_ns": EDGE_NS,
        "bisections": BISECTIONS,
        "half_v": corner.supply_v / 2,
        "step_ns": STEP_NS,
        "stop_ns": round(stop, 4),
        "supply_window": (round(schedule.edge(enabled[0]), 4), round(schedule.edge(enabled[-1] + 1), 4)),
        "disabled_window": (round(schedule.change(disabled[0]) + 5 * EDGE_NS, 4),
                            round(schedule.change(disabled[0] + 1), 4)),
        "saves": list(lines) + output_names(bits),
    }
    return environment().get_template("benches/logic_check.sp.j2").render(**values), schedule


# Waveform checks


@dataclass
class Waves:
    time_ns: np.ndarray
    values: dict

    def at(self, name, time_ns):
        return float(np.interp(time_ns, self.time_ns, self.line(name)))

    def line(self, name):
        if name not in self.values:
            raise LogicError(f"no waveform {name}")
        return self.values[name]

    def window(self, name, begin_ns, end_ns):
        """Values inside a window, with both ends interpolated."""
        values = self.line(name)
        inside = (self.time_ns > begin_ns) & (self.time_ns < end_ns)
        ends = np.interp([begin_ns, end_ns], self.time_ns, values)
        return np.concatenate([ends[:1], values[inside], ends[1:]])


def read_waves(path, names):
    raw = read_raw(path)
    available = {name.lower(): name for name in raw.get_trace_names()}

    def vector(name):
        for candidate in (name, f"v({name})"):
            if candidate in available:
                values = np.real(np.asarray(raw.get_trace(available[candidate]).get_wave(), dtype=complex))
                return values.astype(float)
        raise LogicError(f"{path}: no vector {name}")

    time_ns = np.abs(vector("time")) * 1e9
    values = {name: vector(name) for name in names}
    if time_ns.size < 2 or np.any(np.diff(time_ns) < 0):
        raise LogicError(f"{path}: the time axis is empty or runs backwards")
    for name, line in values.items():
        if line.shape != time_ns.shape or not np.all(np.isfinite(line)):
            raise LogicError(f"{path}: vector {name} is not a finite waveform on the time axis")
    return Waves(time_ns, values)


def reads(value, expected, supply_v):
    return value > HIGH * supply_v if expected else value < LOW * supply_v


def describe_level(expected):
    return "high" if expected else "low"


def check_levels(waves, table, schedule, supply_v):
    """Lines that differ from the expected table in the middle of a phase."""
    failures = []
    for index, phase, levels in table:
        at = schedule.phase_middle(index, phase)
        for name, expected in levels.items():
            value = waves.at(name, at)
            if not reads(value, expected, supply_v):
                failures.append(f"{name} reads {value:.2f} V in phase {phase} of period {index},"
                                f" not {describe_level(expected)}")
    return failures


def check_tails(waves, rows, schedule, supply_v):
    """The worst level of the lines that must stay low and high through the previous phase 2, and the failures."""
    failures, worst_low, worst_high = [], 0.0, supply_v
    for index, levels in rows:
        begin, end = schedule.tail(index)
        for name, expected in levels.items():
            values = waves.window(name, begin, end)
            value = float(values.min() if expected else values.max())
            if expected:
                worst_high = min(worst_high, value)
            else:
                worst_low = max(worst_low, value)
            if not reads(value, expected, supply_v):
                moved = "falls" if expected else "rises"
                failures.append(f"{name} {moved} to {value:.2f} V while the phase 2 before period {index} lasts")
    return {"tail_low_max_v": worst_low, "tail_high_min_v": worst_high}, failures


def longest_run(mask, step_ns):
    """Length of the longest run of True in a mask sampled every step_ns."""
    padded = np.concatenate([[False], np.asarray(mask, dtype=bool), [False]])
    changes = np.flatnonzero(padded[1:] != padded[:-1])
    if changes.size == 0:
        return 0.0
    return float((changes[1::2] - changes[::2]).max() * step_ns)


def switch_overlaps(waves, supply_v, bits, begin_ns, end_ns, step_ns=0.005):
    """Longest times, over every group, that a drain has its dump and another switch closed, or none closed."""
    grid = np.arange(begin_ns, end_ns, step_ns)

    def high(name):
        return np.interp(grid, waves.time_ns, waves.line(name)) > supply_v / 2

    to_in = high("to_in")
    overlap, gap, crossing = {}, {}, {}
    for bit in range(bits):
        output, dump = high(f"to_out{bit}"), high(f"to_dump{bit}")
        busy = to_in | output
        overlap[bit] = longest_run(dump & busy, step_ns)
        gap[bit] = longest_run(~dump & ~busy, step_ns)
        crossing[bit] = longest_run(to_in & output, step_ns)
    return overlap, gap, crossing


def crossings(time_ns, values, level):
    """Times at which a waveform crosses a level, and whether each crossing rises."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    left, right = values[index], values[index + 1]
    times = time_ns[index] + (level - left) * (time_ns[index + 1] - time_ns[index]) / (right - left)
    return times, above[index + 1]


def edge_times(time_ns, values, supply_v):
    """10 to 90 % times of every full rising and falling edge, as two lists."""
    events = []
    for level, name in ((LOW * supply_v, "low"), (HIGH * supply_v, "high")):
        times, rising = crossings(time_ns, values, level)
        events += [(float(moment), name, bool(up)) for moment, up in zip(times, rising)]
    events.sort()
    rises, falls, pending = [], [], None
    for moment, level, rising in events:
        if rising and level == "low":
            pending = ("rise", moment)
        elif not rising and level == "high":
            pending = ("fall", moment)
        elif pending and pending[0] == "rise" and rising and level == "high":
            rises.append(moment - pending[1])
            pending = None
        elif pending and pending[0] == "fall" and not rising and level == "low":
            falls.append(moment - pending[1])
            pending = None
        else:
            pending = None
    return rises, falls


def worst_edges(waves, names, supply_v):
    """Slowest rising and falling 10 to 90 % time of each line."""
    result = {}
    for name in names:
        rises, falls = edge_times(waves.time_ns, waves.line(name), supply_v)
        if not rises or not falls:
            raise LogicError(f"{name} has no full rising and falling edge")
        result[name] = {"rise_ns": max(rises), "fall_ns": max(falls)}
    return result


def samp_leads(waves, supply_v, window_ns=5.0):
    """Time by which samp falls ahead of to_in at the end of every sampling phase 1.

    A to_in fall with no samp fall in the window before it gives minus the window.
    """
    input_times, input_rising = crossings(waves.time_ns, waves.line("to_in"), supply_v / 2)
    samp_times, samp_rising = crossings(waves.time_ns, waves.line("samp"), supply_v / 2)
    samp_falls = samp_times[~samp_rising]
    leads = []
    for moment in input_times[~input_rising]:
        earlier = samp_falls[(samp_falls <= moment) & (samp_falls > moment - window_ns)]
        leads.append(float(moment - earlier.max()) if earlier.size else -window_ns)
    return leads


def flop_times(figures):
    """Setup and hold times of the flip-flop copies, with their bounds, from the printed figures."""
    times = {}
    for probe in PROBES:
        kind = probe.split("_")[0]
        low, high = SETUP_RANGE_NS if kind == "setup" else HOLD_RANGE_NS
        values = {}
        for key in (f"flop_{probe}_ns", f"flop_{probe}_low_ns", f"flop_delay_{probe}_ns"):
            if not figures.get(key):
                raise LogicError(f"no figure {key}")
            values[key] = figures[key][-1]
        passing, failing = values[f"flop_{probe}_ns"], values[f"flop_{probe}_low_ns"]
        if not low <= failing < passing <= high:
            raise LogicError(f"the {probe} bisection ended outside its range ({failing:g} to {passing:g} ns)")
        if passing >= high:
            raise LogicError(f"the {probe} flip-flop copy captured at no offset up to {high:g} ns")
        times[probe] = {"time_ns": passing, "resolution_ns": passing - failing, "delay_ns": values[f"flop_delay_{probe}_ns"]}
    return times


def register_margins(times, period_ns):
    """Setup and hold times to the clk edge and the controller's margins against them.

    start follows clk by BUFFER_NS, so setup counts from its earliest and hold from its latest edge. The
    controller changes sel and c CHANGE_NS after its own clk edge, which may lead the tap's by SKEW_NS.
    """
    setup = max(times["setup_rise"]["time_ns"], times["setup_fall"]["time_ns"]) - BUFFER_NS[0]
    hold = max(times["hold_rise"]["time_ns"], times["hold_fall"]["time_ns"]) + BUFFER_NS[1]
    return {
        "setup_to_clk_ns": setup,
        "hold_to_clk_ns": hold,
        "setup_margin_ns": period_ns - CHANGE_NS - SKEW_NS - setup,
        "hold_margin_ns": CHANGE_NS - SKEW_NS - hold,
    }


# Corner runs


def expected_figures():
    return (["supply_a", "disabled_supply_a"]
            + [f"flop_{kind}{probe}_ns" for probe in PROBES for kind in ("", "delay_")]
            + [f"flop_{probe}_low_ns" for probe in PROBES])


def worst(values):
    """The key and value of the largest entry."""
    if not values:
        raise LogicError("no value to pick the worst from")
    return max(values.items(), key=lambda item: item[1])


def overlap_failures(overlap, gap, crossing, limit_ns=OVERLAP_LIMIT_NS):
    failures = []
    bit, value = worst(overlap)
    if value > limit_ns:
        failures.append(f"to_dump{bit} overlaps to_in or to_out{bit} for {value:.2f} ns, over {limit_ns:g} ns")
    bit, value = worst(gap)
    if value > limit_ns:
        failures.append(f"group {bit} has no drain switch closed for {value:.2f} ns, over {limit_ns:g} ns")
    bit, value = worst(crossing)
    if value > 0:
        failures.append(f"to_in and to_out{bit} are both high for {value:.3f} ns")
    return failures


def slowest_edge(edges, names):
    """The slowest 10 to 90 % time among the named lines, and its line."""
    missing = [name for name in names if name not in edges]
    if missing:
        raise LogicError(f"no edge time of {', '.join(missing)}")
    return worst({name: max(edges[name].values()) for name in names})[::-1]


def edge_failures(slowest, limit_ns=SWITCH_EDGE_LIMIT_NS):
    value, name = slowest
    return [f"{name} takes {value:.2f} ns from 10 to 90 %, over {limit_ns:g} ns"] if value > limit_ns else []


def lead_failures(leads, sampling):
    failures = []
    if len(leads) != sampling:
        failures.append(f"to_in falls {len(leads)} times for {sampling} sampling periods")
    if leads and min(leads) <= 0:
        failures.append(f"samp falls {min(leads):.2f} ns ahead of to_in, not before it")
    return failures


def margin_failures(margins):
    return [f"{kind} margin {margins[f'{kind}_margin_ns']:.2f} ns" for kind in ("setup", "hold")
            if margins[f"{kind}_margin_ns"] <= 0]


def switch_lines(bits):
    return ["to_in"] + [f"{kind}{bit}" for kind in ("to_out", "to_dump") for bit in range(bits)]


def analyse(waves, figures, schedule, supply_v, bits=5, sequence=SEQUENCE):
    """Figures and failures of one corner's run."""
    failures = check_levels(waves, expected_table(sequence, bits), schedule, supply_v)
    tails, tail_failures = check_tails(waves, tail_table(sequence, bits), schedule, supply_v)
    failures += tail_failures

    # Drains with their dump and another switch closed, or none
    overlap, gap, crossing = switch_overlaps(waves, supply_v, bits, schedule.edge(0), schedule.stop(len(sequence)))
    failures += overlap_failures(overlap, gap, crossing)

    # Edges into the loads
    edges = worst_edges(waves, output_names(bits), supply_v)
    slowest = slowest_edge(edges, switch_lines(bits))
    failures += edge_failures(slowest)

    # samp ahead of to_in
    leads = samp_leads(waves, supply_v)
    failures += lead_failures(leads, sum(period.sample and period.enabled for period in sequence))

    # Registers
    times = flop_times(figures)
    margins = register_margins(times, schedule.period_ns)
    failures += margin_failures(margins)

    result = {
        "levels_checked": sum(len(levels) for *_, levels in expected_table(sequence, bits)),
        "overlap_ns": worst(overlap)[1],
        "gap_ns": worst(gap)[1],
        "input_output_overlap_ns": worst(crossing)[1],
        "switch_edge_ns": slowest[0],
        "slowest_switch_line": slowest[1],
        "edges": edges,
        "samp_lead_ns": min(leads) if leads else None,
        "flop": times,
        "supply_ua": -1e6 * figures["supply_a"][-1],
        "disabled_supply_ua": -1e6 * figures["disabled_supply_a"][-1],
    }
    result.update(tails)
    result.update(margins)
    return result, failures


def check_corner(spec, corner, cell_netlist, sizes, folder):
    run_folder = Path(folder) / corner.name
    usage = {}
    try:
        deck, schedule = build_deck(spec, corner, cell_netlist, sizes)
        (run_folder / "logic.raw").unlink(missing_ok=True)
        figures = run_deck(deck, run_folder, "logic", expected_figures(), usage)

        # Catch a failed measurement, which ngspice reports without an error
        if "failed!" in (run_folder / "logic.log").read_text():
            raise LogicError(f"a measurement failed, see {run_folder / 'logic.log'}")
        waves = read_waves(run_folder / "logic.raw", ["start", "p1", "a1", "p2", "en"] + output_names(sizes["bits"]))
        result, failures = analyse(waves, figures, schedule, corner.supply_v, sizes["bits"])
    except (SimulationError, CornerError, LogicError) as error:
        raise LogicError(f"{corner.name}: {error}") from None
    result["cpu_s"] = usage["cpu_s"]
    result["failures"] = failures
    return result


def run(spec_path, sizing_path, build, say=print):
    spec = load_spec(spec_path)
    sizes = load_sizing(sizing_path)["logic"]
    cell = Path(build) / "netlist" / "sitap_logic.spice"
    if not cell.is_file():
        raise LogicError(f"no netlist {cell} (run make netlists)")
    say(f"logic: read {cell}")
    corners = spec_corners(spec)
    folder = Path(build) / "logic"

    # Simulate every corner in parallel
    workers = parallel_workers(len(corners))
    say(f"logic: simulating sitap_logic at {len(corners)} corners on {workers} worker(s) in {folder}")
    started = time.monotonic()
    found = run_parallel([partial(check_corner, spec, corner, cell, sizes, folder) for corner in corners], workers)
    results = {corner.name: result for corner, result in zip(corners, found)}
    say(f"logic: took {time.monotonic() - started:.1f} s")

    # Print the table
    say(f"  {'corner':<8} {'edge':>6} {'overlap':>8} {'gap':>6} {'lead':>6} {'setup':>6} {'hold':>6}"
        f" {'hold m':>7} {'supply':>7} {'off':>6} {'cpu':>5} {'fails':>5}")
    say(f"  {'':<8} {'ns':>6} {'ns':>8} {'ns':>6} {'ns':>6} {'ns':>6} {'ns':>6} {'ns':>7} {'uA':>7} {'uA':>6} {'s':>5}")
    columns = (("switch_edge_ns", 6), ("overlap_ns", 8), ("gap_ns", 6), ("samp_lead_ns", 6), ("setup_to_clk_ns", 6),
               ("hold_to_clk_ns", 6), ("hold_margin_ns", 7), ("supply_ua", 7), ("disabled_supply_ua", 6))
    for name, result in results.items():
        cells = " ".join(f"{result[key]:>{width}.2f}" if result[key] is not None else f"{'-':>{width}}"
                         for key, width in columns)
        say(f"  {name:<8} {cells} {result['cpu_s']:>5.1f} {len(result['failures']):>5}")
    say("  edge: slowest 10 to 90 % of to_in, to_out and to_dump; setup and hold to clk; hold m: margin against a change"
        f" {CHANGE_NS:g} ns after the controller's clk with {SKEW_NS:g} ns of skew; off: en low, clocks running")

    # Judge and report
    failures = [f"{name}: {line}" for name, result in results.items() for line in result["failures"]]
    report = {"generator": f"dibtap.logic from {spec_path} and {sizing_path}", "cell": str(cell), "sizes": sizes,
              "devices": device_table(cell.read_text()), "corners": results, "failures": failures}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=2) + "\n")
    for line in failures:
        say(f"logic: FAIL {line}")
    say(f"logic: wrote {folder / 'report.json'}")
    if failures:
        corners_failing = sorted({line.split(":")[0] for line in failures})
        raise LogicError(f"{len(failures)} check(s) fail at {', '.join(corners_failing)}, first {failures[0]}")
    return report


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 3:
        print("usage: python -m dibtap.logic SPEC SIZING BUILD", file=sys.stderr)
        return 2
    try:
        run(*arguments)
    except (LogicError, SpecError, CornerError, SizingError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
