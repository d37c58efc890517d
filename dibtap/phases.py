"""Ideal phase and bit lines."""

from dataclasses import dataclass

# Delays after each clock edge: every phase ends first, and every phase starts later
# Phase 1 ends 4 ns after the advanced phase 1, once the keeper of a nine-tap bus has closed
ADVANCED_END_NS = 0.5
SAMPLE_END_NS = 4.5
OUTPUT_END_NS = 6.5
START_NS = 7.5
INITIAL_SAMPLE_NS = 1.0


class PhaseError(Exception):
    """A timing that the lines cannot follow."""


@dataclass(frozen=True)
class Timing:
    period_ns: float
    edge_ns: float = 1.0
    skew_ns: float = 0.0

    def __post_init__(self):
        if not self.edge_ns > 0 or self.period_ns / 2 < START_NS + self.edge_ns + OUTPUT_END_NS + 1.0:
            raise PhaseError(f"a period of {self.period_ns} ns with {self.edge_ns} ns edges leaves no phase")


def pulses(intervals, edge_ns, supply_v, start_high=False):
    """PWL text of a line that is high over each (start, end) interval, each edge edge_ns long.

    The high level may be a number or the text {vdd}, which the bench's runner fills in.
    """
    points = [(0.0, supply_v if start_high else 0)]
    for start, end in intervals:
        if start > 0 or not start_high:
            points += [(start, 0), (start + edge_ns, supply_v)]
        points += [(end, supply_v), (end + edge_ns, 0)]
        start_high = False
    points = [(round(time, 4), level) for time, level in points]
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PhaseError(f"the intervals {intervals} overlap or run backwards")
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def complement(intervals, stop_ns, shortest_ns=0.0):
    """Intervals of the opposite line, whose edges fall exactly on the line's own edges.

    A gap shorter than shortest_ns is left out, as no pulse fits both its edges in it.
    """
    gaps, cursor = [], 0.0
    for start, end in sorted(intervals):
        if start - cursor > shortest_ns or (start > cursor == 0.0):
            gaps.append((cursor, start))
        cursor = max(cursor, end)
    if stop_ns - cursor > shortest_ns:
        gaps.append((cursor, stop_ns))
    return gaps


def tap_lines(timing, phase, samples, codes, supply_v, bits=5):
    """PWL lines of one tap over len(samples) periods.

    samples[k] says whether the tap samples in period k, and codes[k] is the
    6-bit code (c5 the sign) held through that period's phase 2. A tap that
    samples in period 0 starts the run sampling, so its gates have a DC
    operating point. phase 1 selects the clock's low half for sampling.
    """
    period, edge, skew = timing.period_ns, timing.edge_ns, timing.skew_ns
    if len(samples) != len(codes):
        raise PhaseError("one code a period is needed")
    if not samples:
        raise PhaseError("no period to lay out")
    half = period / 2
    first = half if phase else 0.0
    sample, advanced, output = [], [], {bit: [] for bit in range(bits)}
    signs = []
    for k, (sampling, code) in enumerate(zip(samples, codes)):
        if not 0 <= code < 2 ** (bits + 1):
            raise PhaseError(f"code {code} does not fit {bits + 1} bits")
        begin = first + k * period + skew
        if sampling:
            start = 0.0 if k == 0 else begin + START_NS
            sample.append((start, begin + half + SAMPLE_END_NS))
            advanced.append((start, begin + half + ADVANCED_END_NS))
        for bit in range(bits):
            if code >> bit & 1:
                output[bit].append((begin + half + START_NS, begin + period + OUTPUT_END_NS))
        signs.append((begin + half + START_NS, begin + period + OUTPUT_END_NS, code >> bits & 1))
    stop = first + len(samples) * period + period

    # A tap that holds in the first period samples for the first nanosecond, so its gates have an operating point
    if not samples[0]:
        sample.insert(0, (0.0, INITIAL_SAMPLE_NS))
        advanced.insert(0, (0.0, INITIAL_SAMPLE_NS))

    # Dump each group's drain whenever it is neither sampling nor output, switching over on the same edges
    # A drain left open even for the few nanoseconds between phases slews its stack out of saturation,
    # and the step in the current drawn from vmem then upsets the held P gates.
    lines = {
        "to_in": pulses(sample, edge, supply_v, bool(sample) and sample[0][0] == 0.0),
        "gate": pulses(advanced, edge, supply_v, bool(advanced) and advanced[0][0] == 0.0),
        "samp": pulses(advanced, edge, supply_v, bool(advanced) and advanced[0][0] == 0.0),
    }
    lines["gate_b"] = pulses(complement(advanced, stop), edge, supply_v, not (advanced and advanced[0][0] == 0.0))
    for bit in range(bits):
        lines[f"to_out{bit}"] = pulses(output[bit], edge, supply_v)
        busy = sorted(sample + output[bit])
        lines[f"to_dump{bit}"] = pulses(complement(busy, stop, 2 * edge), edge, supply_v, not (busy and busy[0][0] == 0.0))

    # Hold the crossing for the whole run; the benches use one sign a run
    if len({sign for *_, sign in signs}) > 1:
        raise PhaseError("the sign changes within a run")
    negative = bool(signs[0][2]) if signs else False
    lines["direct"] = f"dc {supply_v if negative else 0}"
    lines["swap"] = f"dc {0 if negative else supply_v}"
    return lines, stop
