"""Clock and controller lines of the benches."""

EDGE_NS = 1.0
FIRST_EDGE_NS = 5.0
CONTROLLER_DELAY_NS = 2.0
BITS = 6


class StimulusError(Exception):
    """A stimulus that the benches cannot draw."""


def clock(period_ns, skew_ns=0.0, first_edge_ns=FIRST_EDGE_NS, high_ns=None):
    """clk as a pulse, low until its first rising edge, high for high_ns (half the period unless given)."""
    high_ns = period_ns / 2 if high_ns is None else high_ns
    if not (period_ns > 4 * EDGE_NS and 2 * EDGE_NS < high_ns < period_ns - 2 * EDGE_NS):
        raise StimulusError(f"a clock period of {period_ns} ns high for {high_ns} ns is too short for {EDGE_NS} ns edges")
    high = high_ns - EDGE_NS
    return (f"pulse(0 {{vdd}} {first_edge_ns + skew_ns:.4f}n {EDGE_NS:g}n {EDGE_NS:g}n {high:.4f}n"
            f" {period_ns:.4f}n)")


def clock_periods(period_ns, periods, first_edge_ns=FIRST_EDGE_NS):
    """clk as a PWL of whole periods, like clock(), then held low."""
    return clock_bursts(period_ns, [(first_edge_ns, periods)])


def clock_bursts(period_ns, bursts):
    """clk as a PWL of bursts of whole periods, each given as its first rising edge and its count, held low between them."""
    if not period_ns > 4 * EDGE_NS or not bursts:
        raise StimulusError(f"no clock of {len(bursts)} bursts of {period_ns} ns periods with {EDGE_NS} ns edges")
    points = [(0.0, 0)]
    quiet_from = 0.0
    for first_edge_ns, periods in bursts:
        if periods < 1:
            raise StimulusError(f"no clock of {periods} periods of {period_ns} ns with {EDGE_NS} ns edges")
        if first_edge_ns < quiet_from:
            raise StimulusError(f"a clock burst at {first_edge_ns} ns starts before the one before it ends at {quiet_from} ns")
        for k in range(periods):
            rise = first_edge_ns + k * period_ns
            fall = rise + period_ns / 2
            points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
        quiet_from = first_edge_ns + periods * period_ns
    return "pwl(" + " ".join(f"{time:.4f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def start_edges(period_ns, phase, periods, first_edge_ns=FIRST_EDGE_NS):
    """The clk edges that start phase 1 of each period: rising for phase low, falling for phase high."""
    offset = period_ns / 2 if phase else 0.0
    return [first_edge_ns + offset + k * period_ns for k in range(periods)]


def line(values, edges, delay_ns=CONTROLLER_DELAY_NS):
    """PWL of a controller line that holds values[k] at edges[k], changing delay_ns after the edge before.

    The controller presents each value one period ahead, so the value for
    period k appears delay_ns after the edge that starts period k - 1.
    """
    if len(values) != len(edges) or not values:
        raise StimulusError("one value a period is needed")
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        change = edges[k - 1] + delay_ns
        if values[k] != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE_NS, values[k])]
    return "pwl(" + " ".join(f"{time:.4f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def controls(period_ns, phase, samples, codes, delay_ns=CONTROLLER_DELAY_NS):
    """sel and c0 to c5 of one tap, the code c5 c4..c0 as an integer a period, from the controller's clock."""
    if len(samples) != len(codes):
        raise StimulusError("one code a period is needed")
    for code in codes:
        if not 0 <= code < 2 ** BITS:
            raise StimulusError(f"code {code} does not fit {BITS} bits")
    edges = start_edges(period_ns, phase, len(samples))
    lines = {"sel": line([bool(value) for value in samples], edges, delay_ns)}
    for bit in range(BITS):
        lines[f"c{bit}"] = line([bool(code >> bit & 1) for code in codes], edges, delay_ns)
    return lines
