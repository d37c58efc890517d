"""Measurements on bench waveforms."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dibtap.sim import SimulationError, parse_figures


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def finite_series(times, values, what):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise MeasureError(f"{what}: times and values must be two lists of the same non-zero length")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: the waveform holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: the times do not rise")
    return times, values


def held_samples(times, values, windows):
    """Mean of the waveform over each (start, end) window, one held output each."""
    times, values = finite_series(times, values, "held samples")
    samples = []
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the window {start:g} to {end:g} holds fewer than two points")
        samples.append(float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])))
    return samples


def first_settled(sample_times, samples, band=1e-3, settled_count=3):
    """Time of the first held sample from which every later one lies within band of the settled value.

    The settled value is the mean of the last settled_count samples, which
    must themselves lie within the band, so a record that is still moving
    fails rather than giving a time.
    """
    sample_times, samples = finite_series(sample_times, samples, "settling")
    if samples.size < settled_count + 1:
        raise MeasureError(f"settling needs more than {settled_count} held samples, not {samples.size}")
    settled = float(np.mean(samples[-settled_count:]))
    if settled == 0 or not math.isfinite(settled):
        raise MeasureError("the settled value is zero")
    off = np.abs(samples / settled - 1.0)
    if np.any(off[-settled_count:] > band):
        raise MeasureError(f"the last {settled_count} held samples are not within {band:.2%} of each other")
    outside = np.nonzero(off > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return float(sample_times[first]), settled


def enable_time_us(figures):
    """Time from en rising to the first held output within 0.1 % of its settled value, from the enable bench's figures."""
    try:
        enable = figures["enable_at"][-1]
        indices = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"held(\d+)", name)))
        samples = [figures[f"held{index}"][-1] for index in indices]
        times = [figures[f"held_at{index}"][-1] for index in indices]
    except KeyError as error:
        raise MeasureError(f"the enable bench printed no {error.args[0]}") from None
    if indices != list(range(len(indices))):
        raise MeasureError("the enable bench's held samples are not numbered from 0 without gaps")
    first, _ = first_settled(times, samples)
    return (first - enable) * 1e6


def check_cycles(count, cycles):
    """Fail unless cycles input cycles in count samples make a coherent record, and return cycles as an int."""
    if not float(cycles).is_integer():
        raise MeasureError(f"{cycles:g} cycles in {count} samples is not a whole number")
    cycles = int(cycles)
    if cycles % 2 == 0:
        raise MeasureError(f"{cycles} cycles in {count} samples is even, so half the record repeats")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles share a factor with {count} samples, so the record repeats")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples do not lie between 0 and {count / 2:g}")
    return cycles


def coherent_cycles(count, input_hz, sample_hz):
    """Number of input cycles in a record of count samples, which must sample the sine coherently."""
    if not (math.isfinite(input_hz) and math.isfinite(sample_hz)) or input_hz <= 0 or sample_hz <= 0:
        raise MeasureError(f"the input at {input_hz:g} Hz and the sampling at {sample_hz:g} Hz must be positive")
    exact = count * input_hz / sample_hz
    cycles = round(exact)
    if abs(exact - cycles) > 1e-6:
        raise MeasureError(f"the record holds {exact:.6g} input cycles, not a whole number")
    return check_cycles(count, cycles)


def power_spectrum(samples, cycles):
    """One-sided power of each bin with DC set to zero, and cycles as an int, once the fundamental at bin cycles is checked."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError(f"a spectrum needs at least 8 samples, not {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the samples hold NaN or infinite values")
    count = samples.size
    cycles = check_cycles(count, cycles)

    # Double every bin but DC and Nyquist, which have no mirror image
    power = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0

    # A fundamental below 1e-10 of the record's rms is rounding, so it counts as zero
    fundamental = power[cycles]
    if fundamental <= 1e-20 * np.mean(samples**2):
        raise MeasureError("the fundamental is zero")
    if np.any(np.delete(power, [0, cycles]) >= fundamental):
        raise MeasureError(f"the fundamental at bin {cycles} is not the largest bin")
    return power, cycles


def harmonic_bins(count, cycles, highest=10):
    """Folded bins of the 2nd to the highest harmonic, without DC, the fundamental or repeats."""
    bins = set()
    for harmonic in range(2, highest + 1):
        index = harmonic * cycles % count
        bins.add(count - index if index > count / 2 else index)
    return sorted(bins - {0, cycles})


def thd_db(samples, cycles):
    """Power of the 2nd to the 10th harmonics against the fundamental at bin cycles, in dB."""
    power, cycles = power_spectrum(samples, cycles)
    distortion = float(np.sum(power[harmonic_bins(np.size(samples), cycles)]))
    if distortion == 0:
        raise MeasureError("the harmonics hold no power, so THD has no finite value")
    return 10 * math.log10(distortion / power[cycles])


def sndr_db(samples, cycles):
    """Power of the fundamental at bin cycles against every other bin but DC, in dB."""
    power, cycles = power_spectrum(samples, cycles)
    rest = float(np.sum(np.delete(power, [0, cycles])))
    if rest == 0:
        raise MeasureError("no bin but the fundamental holds power, so SNDR has no finite value")
    return 10 * math.log10(power[cycles] / rest)


def fft_figures(figures):
    """THD and SNDR of the fft bench's held samples."""
    try:
        input_hz = figures["input_hz"][-1]
        sample_hz = figures["sample_hz"][-1]
    except KeyError as error:
        raise MeasureError(f"the fft bench printed no {error.args[0]}") from None
    indices = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"held(\d+)", name)))
    if not indices:
        raise MeasureError("the fft bench printed no held samples")
    if indices != list(range(len(indices))):
        raise MeasureError("the fft bench's held samples are not numbered from 0 without gaps")
    samples = [figures[f"held{index}"][-1] for index in indices]
    cycles = coherent_cycles(len(samples), input_hz, sample_hz)
    return {"thd_db": thd_db(samples, cycles), "sndr_db": sndr_db(samples, cycles)}


def settling_time_ns(times, values, start, end, band=1e-3):
    """Time from start to the waveform's last exit from band of the step, with the final value read at end.

    Only the window from start to end is read, so the pedestal that follows
    the gate switch opening at end never counts as unsettled signal.
    """
    times, values = finite_series(times, values, "settling")
    if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
        raise MeasureError(f"the settling window {start:g} to {end:g} must end after it starts")
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"the settling window {start:g} to {end:g} lies outside the record")
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"the settling band {band:g} must be positive")
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the settling window {start:g} to {end:g} holds fewer than two points")

    # Read the step at both edges of the window
    initial = float(np.interp(start, times, values))
    final = float(np.interp(end, times, values))
    if final == initial:
        raise MeasureError("the waveform does not step between the window's edges")
    limit = band * abs(final - initial)

    # Find the last sample outside the band
    strictly = (times > start) & (times < end)
    window_times = np.concatenate([[start], times[strictly], [end]])
    deviation = np.concatenate([[initial], values[strictly], [final]]) - final
    outside = np.nonzero(np.abs(deviation) > limit)[0]
    if outside.size == 0:
        return 0.0

    # Interpolate the crossing into the band after it
    last = int(outside[-1])
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - math.copysign(limit, before)) / (before - after)
    crossing = window_times[last] + fraction * (window_times[last + 1] - window_times[last])
    return float(crossing - start) * 1e9


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"the waveform file {path} is empty")

    # Check the header
    names = lines[0][1]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"the waveform file {path} has no header line of names")
    if len(set(names)) != len(names):
        raise MeasureError(f"the waveform file {path} names a column twice")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"line {number} of {path} holds {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number} of {path} holds a field that is not a number") from None
    if not rows:
        raise MeasureError(f"the waveform file {path} holds no rows")
    columns = np.array(rows).T
    return {name: columns[index] for index, name in enumerate(names)}


def settle_figures(figures, waveform):
    """Worst settling time of the settle bench's gate waveforms."""
    try:
        start = figures["settle_start"][-1]
        end = figures["settle_end"][-1]
    except KeyError as error:
        raise MeasureError(f"the settle bench printed no {error.args[0]}") from None
    if "time" not in waveform:
        raise MeasureError("the waveform has no time column")
    gates = [name for name in waveform if name != "time"]
    if not gates:
        raise MeasureError("the waveform has no column but time")
    times = []
    for name in gates:
        try:
            times.append(settling_time_ns(waveform["time"], waveform[name], start, end))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return {"t_settle_ns": max(times)}


def coefficient(code, magnitude_bits=5):
    """Signed coefficient of a sign-magnitude code, in steps: the top bit is the sign."""
    magnitude = code & (2**magnitude_bits - 1)
    return -magnitude if code >> magnitude_bits & 1 else magnitude


def inl_lsb(outputs, magnitude_bits=5):
    """Worst deviation of the outputs from the line through the two full-scale codes, in steps of that line, and its code.

    outputs maps every code of the sign and magnitude bits to the tap's
    output. The line's step must be positive, so a tap that inverts fails
    rather than giving a small INL.
    """
    count = 2 ** (magnitude_bits + 1)
    codes = sorted(outputs)
    if codes != list(range(count)):
        missing = sorted(set(range(count)) - set(codes))
        raise MeasureError(f"the codes are not 0 to {count - 1} once each (missing {missing[:4]}, found {len(codes)})")
    values = np.array([outputs[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("an output is NaN or infinite")
    full = 2**magnitude_bits - 1
    plus, minus = outputs[full], outputs[count - 1]
    step = (plus - minus) / (2 * full)
    if not step > 0:
        raise MeasureError(f"the output at +{full} ({plus:.6g}) does not lie above the one at -{full} ({minus:.6g})")
    middle = (plus + minus) / 2
    deviation = (values - middle - step * np.array([coefficient(code, magnitude_bits) for code in codes])) / step
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), codes[worst]


def code_figures(figures, magnitude_bits=5):
    """INL of the code bench's outputs, printed as code0 to code63."""
    outputs = {}
    for name, values in figures.items():
        match = re.fullmatch(r"code(\d+)", name)
        if match:
            if len(values) != 1:
                raise MeasureError(f"the code bench printed {name} {len(values)} times")
            outputs[int(match.group(1))] = values[0]
    if not outputs:
        raise MeasureError("the code bench printed no outputs")
    inl, worst = inl_lsb(outputs, magnitude_bits)
    return {"inl_lsb": inl, "inl_code": worst}


USAGE = "usage: python -m dibtap.measure enable [LOG] | fft [LOG] | settle [LOG [WAVEFORM]] | code [LOG]"
MOST_ARGUMENTS = {"enable": 2, "fft": 2, "settle": 3, "code": 2}
EXPECTED = {"enable": (), "fft": ("input_hz", "sample_hz"), "settle": ("settle_start", "settle_end"),
            "code": tuple(f"code{code}" for code in range(64))}


def main(argv=None):
    """Print the figures that a bench's own output needs computed, for signoff's post step."""
    arguments = list(sys.argv[1:] if argv is None else argv)
    if not arguments or arguments[0] not in MOST_ARGUMENTS or len(arguments) > MOST_ARGUMENTS[arguments[0]]:
        print(USAGE, file=sys.stderr)
        return 2
    kind, paths = arguments[0], arguments[1:]
    log = Path(paths[0]) if paths else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"no log {log}")
        figures = parse_figures(log.read_text(), EXPECTED[kind])
        if kind == "enable":
            results = {"t_first_us": enable_time_us(figures)}
        elif kind == "fft":
            results = fft_figures(figures)
        elif kind == "code":
            results = code_figures(figures)
        else:
            waveform = Path(paths[1]) if len(paths) == 2 else log.parent / "settle_gate.txt"
            results = settle_figures(figures, read_waveform(waveform))
    except (MeasureError, SimulationError, OSError, UnicodeDecodeError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
