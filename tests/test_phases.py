"""Phase and bit lines of a tap."""

import math

import pytest

from dibtap.phases import PhaseError, Timing, tap_lines

SUPPLY_V = 3.3
BITS = 5
FIRST_NS = 1.0
NOMINAL = Timing(period_ns=1e3 / 3.84)
SHORTEST = Timing(period_ns=32.0)
TIMINGS = {"3.84 MHz": NOMINAL, "32 ns": SHORTEST}
PATTERNS = {
    "every period": ([True] * 4, [0b011111] * 4),
    "mixed plus": ([True, False, True, True, False], [0b010101, 0b001010, 0b011111, 0b000000, 0b010000]),
    "mixed minus": ([True, True, False, True], [0b110101, 0b101010, 0b100001, 0b111111]),
    "late start": ([False, True, False, True], [0b000011, 0b011100, 0b000011, 0b011100]),
}
RUNS = [(timing, pattern, phase) for timing in TIMINGS for pattern in PATTERNS for phase in (0, 1)]


def run_id(run):
    timing, pattern, phase = run
    return f"{timing}-{pattern}-phase{phase}"


def lines_of(timing, pattern, phase, skew_ns=0.0):
    clock = Timing(period_ns=TIMINGS[timing].period_ns, skew_ns=skew_ns)
    samples, codes = PATTERNS[pattern]
    return tap_lines(clock, phase, samples, codes, SUPPLY_V)


def parse(wave):
    assert wave.startswith("pwl(") and wave.endswith(")"), wave
    words = wave[4:-1].split()
    assert len(words) % 2 == 0, wave
    return [(float(time.removesuffix("n")), float(level)) for time, level in zip(words[::2], words[1::2])]


def on_spans(points):
    """Open intervals over which the line is above 0 V, so its switch may conduct."""
    spans = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if low > 0 or high > 0:
            if spans and spans[-1][1] == start:
                spans[-1] = (spans[-1][0], end)
            else:
                spans.append((start, end))
    if points[-1][1] > 0:
        spans.append((points[-1][0], math.inf))
    return spans


def high_spans(points):
    """Closed intervals over which the line sits at the supply."""
    spans = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if low == SUPPLY_V and high == SUPPLY_V:
            if spans and spans[-1][1] == start:
                spans[-1] = (spans[-1][0], end)
            else:
                spans.append((start, end))
    if points[-1][1] == SUPPLY_V:
        spans.append((points[-1][0], math.inf))
    return spans


def edges(points, rising):
    return [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if (high > low) == rising and high != low]


def overlaps(first, second, allowed_ns=0.0):
    """Pairs of spans that overlap by more than allowed_ns."""
    return [(a, b) for a in first for b in second if min(a[1], b[1]) - max(a[0], b[0]) > allowed_ns + 1e-6]


def covered(window, spans):
    return any(start <= window[0] and window[1] <= end for start, end in spans)


# Waveform shape


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_every_line_has_rising_times(run):
    lines, _ = lines_of(*run)
    print(f"{run_id(run)}: checking the time order of {len(lines)} lines")
    for name, wave in lines.items():
        if wave.startswith("dc"):
            continue
        times = [time for time, _ in parse(wave)]
        backwards = [(earlier, later) for earlier, later in zip(times, times[1:]) if not later > earlier]
        assert not backwards, f"{name}: times not rising at {backwards[:3]}"


@pytest.mark.parametrize("periods", (12, 65))
@pytest.mark.parametrize("phase", (0, 1))
def test_long_run_keeps_rising_times(phase, periods):
    samples = [True] + [False] * (periods - 1)
    codes = [code % 32 for code in range(periods)]
    lines, stop = tap_lines(NOMINAL, phase, samples, codes, SUPPLY_V)
    print(f"phase {phase}: {periods} periods up to {stop:.0f} ns, checking the time order of every line")
    for name, wave in lines.items():
        if wave.startswith("dc"):
            continue
        times = [time for time, _ in parse(wave)]
        backwards = [(earlier, later) for earlier, later in zip(times, times[1:]) if not later > earlier]
        assert not backwards, f"{name}: times not rising at {backwards[:3]}"


# Order of the phases at each clock edge


@pytest.mark.parametrize("skews", [(0.0, 0.0), (1.0, 0.0), (0.0, 1.0)], ids=["no skew", "phase0 late", "phase1 late"])
@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("timing", TIMINGS)
def test_phases_end_in_order_at_every_edge(timing, pattern, skews):
    half = TIMINGS[timing].period_ns / 2
    ends = {}
    for phase, skew in zip((0, 1), skews):
        lines, _ = lines_of(timing, pattern, phase, skew)
        groups = {"gate": ["gate"], "to_in": ["to_in"], "to_out": [f"to_out{bit}" for bit in range(BITS)]}
        for group, names in groups.items():
            for name in names:
                for start, _ in edges(parse(lines[name]), rising=False):
                    # Skip the operating-point sample at the start, which is no handover
                    if start == FIRST_NS:
                        continue
                    ends.setdefault(math.floor(start / half), {}).setdefault(group, []).append(start)
    print(f"{timing}, {pattern}, skews {skews} ns: ordering the ends at {len(ends)} edges")

    # Check gate, then to_in, then to_out
    compared = 0
    for edge, found in sorted(ends.items()):
        if "gate" in found and "to_in" in found:
            assert max(found["gate"]) < min(found["to_in"]), f"edge {edge}: gate ends after to_in, {found}"
            compared += 1
        if "to_in" in found and "to_out" in found:
            assert max(found["to_in"]) < min(found["to_out"]), f"edge {edge}: to_in ends after to_out, {found}"
            compared += 1
    assert compared, "no edge had two phases ending"


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_output_starts_after_sampling_ended(run):
    lines, _ = lines_of(*run)
    sampling = on_spans(parse(lines["to_in"])) + on_spans(parse(lines["gate"]))
    print(f"{run_id(run)}: to_out of every group against to_in and gate")
    for bit in range(BITS):
        output = on_spans(parse(lines[f"to_out{bit}"]))
        assert not overlaps(output, sampling), f"to_out{bit} overlaps sampling: {overlaps(output, sampling)[:2]}"


# Gate switch dummy and samp


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_dummy_switches_on_the_gate_edges(run):
    lines, stop = lines_of(*run)
    gate, dummy = parse(lines["gate"]), parse(lines["gate_b"])
    print(f"{run_id(run)}: gate_b edges against gate edges up to {stop:.1f} ns")

    # Drop the dummy's fall at the end of the run, after every bench has stopped
    dummy_rises = [edge for edge in edges(dummy, rising=True) if edge[0] < stop - 1.0]
    dummy_falls = [edge for edge in edges(dummy, rising=False) if edge[0] < stop - 1.0]
    assert dummy_rises == edges(gate, rising=False)
    assert dummy_falls == edges(gate, rising=True)
    assert dummy[0][1] == SUPPLY_V - gate[0][1]


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_samp_is_the_advanced_phase(run):
    lines, _ = lines_of(*run)
    print(f"{run_id(run)}: samp against gate")
    assert lines["samp"] == lines["gate"]


# Groups and the dump


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_clear_group_dumps_in_phase_two(run):
    timing, pattern, phase = run
    samples, codes = PATTERNS[pattern]
    lines, _ = lines_of(*run)
    full = [code | 0b011111 for code in codes]
    reference, _ = tap_lines(TIMINGS[timing], phase, samples, full, SUPPLY_V)
    windows = high_spans(parse(reference["to_out0"]))
    assert len(windows) == len(samples)
    print(f"{run_id(run)}: clear groups over {len(windows)} phase 2 windows")

    # Check each period's clear bits
    for period, (code, window) in enumerate(zip(codes, windows)):
        for bit in range(BITS):
            if code >> bit & 1:
                continue
            output = on_spans(parse(lines[f"to_out{bit}"]))
            assert not overlaps(output, [window]), f"period {period}: to_out{bit} rises with its bit clear"
            dump = high_spans(parse(lines[f"to_dump{bit}"]))
            assert covered(window, dump), f"period {period}: to_dump{bit} is not high over phase 2 {window}"


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_group_has_one_connection_at_a_time(run):
    lines, _ = lines_of(*run)
    sampling = on_spans(parse(lines["to_in"]))
    print(f"{run_id(run)}: to_in, to_out and to_dump of {BITS} groups")
    for bit in range(BITS):
        output = on_spans(parse(lines[f"to_out{bit}"]))
        dump = on_spans(parse(lines[f"to_dump{bit}"]))
        assert not overlaps(sampling, output), f"group {bit} on input and output: {overlaps(sampling, output)[:2]}"
        # The dump switches over on the same edge as the input and output switches, so one edge may overlap
        edge = TIMINGS[run[0]].edge_ns
        assert not overlaps(dump, sampling, edge), f"group {bit} on dump while sampling: {overlaps(dump, sampling, edge)[:2]}"
        assert not overlaps(dump, output, edge), f"group {bit} on dump while outputting: {overlaps(dump, output, edge)[:2]}"


# Sign crossing


@pytest.mark.parametrize("run", RUNS, ids=run_id)
def test_crossing_follows_the_sign(run):
    _, pattern, _ = run
    negative = PATTERNS[pattern][1][0] >> BITS & 1
    lines, _ = lines_of(*run)
    levels = {name: float(lines[name].removeprefix("dc ")) for name in ("direct", "swap")}
    print(f"{run_id(run)}: c5 = {negative}, direct {levels['direct']} V, swap {levels['swap']} V")
    assert levels == ({"direct": SUPPLY_V, "swap": 0.0} if negative else {"direct": 0.0, "swap": SUPPLY_V})


# First period


@pytest.mark.parametrize("phase", (0, 1))
@pytest.mark.parametrize("timing", TIMINGS)
def test_tap_holding_first_samples_only_the_first_nanosecond(timing, phase):
    for samples in ([False, True, False], [False, False]):
        lines, _ = tap_lines(TIMINGS[timing], phase, samples, [0b000101] * len(samples), SUPPLY_V)
        print(f"{timing}, phase {phase}, samples {samples}: the start of to_in and gate")
        for name in ("to_in", "gate"):
            points = parse(lines[name])
            spans = on_spans(points)
            assert points[0] == (0.0, SUPPLY_V)
            assert edges(points, rising=False)[0][0] == FIRST_NS
            assert spans[0] == (0.0, FIRST_NS + TIMINGS[timing].edge_ns)
            assert len(spans) == samples.count(True) + 1
            if len(spans) > 1:
                assert spans[1][0] > TIMINGS[timing].period_ns


# Refused timings


@pytest.mark.parametrize(
    "samples, codes",
    [
        ([True, True], [0b011111, 64]),
        ([True, True], [-1, 0b000001]),
        ([True, True], [0b011111, 0b111111]),
        ([True, False], [0b000001, 0b100001]),
        ([True, True], [0b011111]),
        ([True], [0b011111, 0b011111]),
        ([], []),
    ],
    ids=["code 64", "code -1", "sign changes", "sign changes in a hold", "fewer codes", "more codes", "empty"],
)
def test_impossible_run_raises(samples, codes):
    print(f"samples {samples}, codes {codes}")
    with pytest.raises(PhaseError):
        tap_lines(NOMINAL, 0, samples, codes, SUPPLY_V)


def test_short_period_raises():
    print("a 32 ns period is accepted, 31.9 ns and a zero edge are refused")
    Timing(period_ns=32.0)
    with pytest.raises(PhaseError):
        Timing(period_ns=31.9)
    with pytest.raises(PhaseError):
        Timing(period_ns=260.0, edge_ns=0.0)
