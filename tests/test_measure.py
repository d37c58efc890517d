"""Waveform measurements."""

import math

import numpy as np
import pytest

from dibtap.measure import MeasureError, first_settled, held_samples


def settling_record(errors):
    times = np.arange(len(errors)) * 0.26
    return times, 20.0 * (1.0 + np.asarray(errors))


@pytest.mark.parametrize("error, expected", [(0.00099, 0.26), (0.00101, 0.52)])
def test_first_sample_within_the_band(error, expected):
    times, samples = settling_record([0.5, error, 0.0, 0.0, 0.0, 0.0])
    print(f"settling a record whose second sample is off by {error:.3%}")
    time, settled = first_settled(times, samples)
    assert time == pytest.approx(expected) and settled == pytest.approx(20.0)


def test_late_excursion_moves_the_time():
    times, samples = settling_record([0.5, 0.0, 0.0, 0.002, 0.0, 0.0, 0.0])
    print("settling a record that leaves the band once after settling early")
    assert first_settled(times, samples)[0] == pytest.approx(4 * 0.26)


def test_record_settled_from_the_start():
    times, samples = settling_record([0.0] * 5)
    print("settling a record that starts settled")
    assert first_settled(times, samples)[0] == 0.0


def test_record_still_moving_fails():
    times, samples = settling_record([0.5, 0.2, 0.1, 0.05, 0.02, 0.01])
    print("settling a record whose last samples still move by 1 to 5 %")
    with pytest.raises(MeasureError, match="not within"):
        first_settled(times, samples)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1.0], [1.0], "same non-zero length"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 1.0, 1.0, 1.0], "NaN"),
    ([0.0, 2.0, 1.0, 3.0, 4.0], [1.0] * 5, "do not rise"),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], "more than 3"),
    ([], [], "same non-zero length"),
])
def test_garbled_record_fails(times, values, message):
    print("settling a garbled record:", times, values)
    with pytest.raises(MeasureError, match=message):
        first_settled(times, values)


def test_held_samples_average_each_window():
    times = np.linspace(0.0, 10.0, 1001)
    values = np.where(times < 5.0, 1.0, 3.0)
    print("averaging a step over a window before and one after it")
    assert held_samples(times, values, [(1.0, 4.0), (6.0, 9.0)]) == pytest.approx([1.0, 3.0])


def test_window_without_points_fails():
    print("averaging over a window beyond the record")
    with pytest.raises(MeasureError, match="fewer than two points"):
        held_samples([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [(5.0, 6.0)])
