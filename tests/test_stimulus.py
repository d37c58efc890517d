"""Bench stimuli."""

import re

import pytest

from dibtap.stimulus import StimulusError, clock, clock_bursts, clock_periods


def pwl_points(text):
    values = re.findall(r"([0-9.]+)n (\{vdd\}|0)", text)
    return [(float(time), level != "0") for time, level in values]


@pytest.mark.parametrize("periods", [1, 3])
def test_clock_of_whole_periods_ends_low(periods):
    print(f"clk of {periods} period(s) of 260.4 ns")
    points = pwl_points(clock_periods(260.4, periods))
    rises = [points[i][0] for i in range(1, len(points)) if points[i][1] and not points[i - 1][1]]
    assert len(rises) == periods and rises[0] == pytest.approx(6.0)
    assert not points[-1][1]
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("period, periods", [(4.0, 3), (260.4, 0)])
def test_impossible_clock_of_whole_periods_fails(period, periods):
    print(f"clk of {periods} period(s) of {period} ns")
    with pytest.raises(StimulusError):
        clock_periods(period, periods)


def test_clock_in_two_bursts_stays_low_between_them():
    print("clk of 3 periods of 260.4 ns from 5 ns, then 2 periods from 2000 ns")
    points = pwl_points(clock_bursts(260.4, [(5.0, 3), (2000.0, 2)]))
    rises = [points[i][0] for i in range(1, len(points)) if points[i][1] and not points[i - 1][1]]
    assert rises == pytest.approx([6.0, 266.4, 526.8, 2001.0, 2261.4])
    assert not any(high for time, high in points if 5.0 + 3 * 260.4 <= time <= 2000.0)
    assert not points[-1][1]
    assert clock_periods(260.4, 3) == clock_bursts(260.4, [(5.0, 3)])


@pytest.mark.parametrize("bursts", [[], [(5.0, 3), (700.0, 2)], [(5.0, 3), (2000.0, 0)]],
                         ids=["no burst", "overlapping", "empty burst"])
def test_impossible_clock_bursts_fail(bursts):
    print(f"clk in bursts {bursts} of 260.4 ns periods")
    with pytest.raises(StimulusError):
        clock_bursts(260.4, bursts)


def test_clock_with_a_long_high_half():
    print("clk of 390.6 ns, high for 260.4 ns")
    text = clock(390.6, high_ns=260.4)
    assert text.startswith("pulse(0 {vdd} 5.0000n 1n 1n 259.4000n 390.6000n)")


@pytest.mark.parametrize("high", [2.0, 388.6])
def test_clock_high_half_too_near_an_edge_fails(high):
    print(f"clk of 390.6 ns, high for {high} ns")
    with pytest.raises(StimulusError):
        clock(390.6, high_ns=high)
