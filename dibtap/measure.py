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


def main(argv=None):
    """Print a figure that a bench's own output needs computed, for signoff's post step."""
    arguments = list(sys.argv[1:] if argv is None else argv)
    if not arguments or arguments[0] != "enable" or len(arguments) > 2:
        print("usage: python -m dibtap.measure enable [LOG]", file=sys.stderr)
        return 2
    log = Path(arguments[1]) if len(arguments) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"no log {log}")
        figure = enable_time_us(parse_figures(log.read_text()))
    except (MeasureError, SimulationError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"t_first_us = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
