"""Divider bench measurement tests."""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import divider  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
STEP = 1e-12
PERIOD = 200e-12


def clock_pair(cycles, period=PERIOD, low=0.3, start=100e-12):
    """The bench's own source corners, sampled: inp and its complement."""
    points = divider.ring_points(1.0 / period, low, VDD, start, start + cycles * period)
    times, values = zip(*points)
    t = numpy.arange(0.0, start + cycles * period, STEP)
    inp = numpy.interp(t, times, values)
    return t, inp, low + VDD - inp


def divided(t, ndiv, first, period=PERIOD, counts=None):
    """fb: rises at first, then after each count in counts (input periods; N each by default),
    high for half of each of its periods."""
    rises = [first]
    for count in counts if counts is not None else [ndiv] * 4:
        rises.append(rises[-1] + count * period)
    fb = numpy.zeros_like(t)
    for start, stop in zip(rises, rises[1:] + [rises[-1] + ndiv * period]):
        fb[(t >= start) & (t < start + 0.5 * (stop - start))] = VDD
    return fb


def reset(t, release):
    return numpy.where(t < release, VDD, 0.0)


# codes

def test_ndiv_bits():
    assert divider.ndiv_bits(16) == [0, 0, 0, 0]
    assert divider.ndiv_bits(17) == [0, 0, 0, 1]
    assert divider.ndiv_bits(18) == [0, 0, 1, 0]
    assert divider.ndiv_bits(20) == [0, 1, 0, 0]
    assert divider.ndiv_bits(24) == [1, 0, 0, 0]
    with pytest.raises(divider.BenchError):
        divider.ndiv_bits(15)


# source

def test_ring_points_period_edges_and_levels():
    t, inp, inn = clock_pair(10)
    rises = divider.measure.crossings(t, inp - inn, 0.0, "rise")
    assert numpy.diff(rises) == pytest.approx(PERIOD, abs=2e-13)
    # mid-swing until the start, which leaves upward; the first whole rising crossing a period on
    assert rises[0] == pytest.approx(100e-12 + PERIOD, abs=1e-12)
    assert inp[t < 90e-12] == pytest.approx(0.5, abs=1e-9)
    assert inp.max() == pytest.approx(VDD) and inp.min() == pytest.approx(0.3)
    # 0-100 % edge a quarter of the period
    high = t[(inp > VDD - 1e-6) & (t > 150e-12) & (t < 300e-12)]
    low = t[(inp < 0.3 + 1e-6) & (t > 200e-12) & (t < 350e-12)]
    assert low[0] - high[-1] == pytest.approx(0.25 * PERIOD, abs=2e-12)


def test_trial_timing_holds_latency_and_periods():
    start, release, stop = divider.trial_timing(5e9, 20)
    assert release - start == pytest.approx(2.5 * 200e-12)
    # latency 16 periods, two fb periods of 20, a period and a half to spare
    assert stop - release == pytest.approx((16 + 40 + 1.5) * 200e-12)


# counts

def test_counts_of_a_right_divider():
    t, inp, inn = clock_pair(120)
    release = 100e-12 + 2.5 * PERIOD
    first = 100e-12 + 18 * PERIOD + 30e-12
    latency, periods = divider.fb_counts(t, inp, inn, reset(t, release), divided(t, 20, first),
                                         VDD)
    assert latency == 16
    assert periods == [20, 20, 20, 20]
    assert divider.divides_right(20, latency, periods)


def test_counts_catch_one_missed_edge_and_a_factor_of_two():
    t, inp, inn = clock_pair(150)
    release = 100e-12 + 2.5 * PERIOD
    first = 100e-12 + 14 * PERIOD + 30e-12
    fb = divided(t, 17, first, counts=[17, 18, 17])
    latency, periods = divider.fb_counts(t, inp, inn, reset(t, release), fb, VDD)
    assert periods == [17, 18, 17]
    assert not divider.divides_right(17, latency, periods)
    fb = divided(t, 34, first, counts=[34, 34])
    latency, periods = divider.fb_counts(t, inp, inn, reset(t, release), fb, VDD)
    assert periods == [34, 34]
    assert not divider.divides_right(17, latency, periods)


def test_counts_use_rising_fb_edges():
    # inverted fb: its rising edges fall half an fb period later; the counts stay N, the
    # latency moves by half an fb period
    t, inp, inn = clock_pair(120)
    release = 100e-12 + 2.5 * PERIOD
    first = 100e-12 + 18 * PERIOD + 30e-12
    fb = divided(t, 20, first)
    latency, periods = divider.fb_counts(t, inp, inn, reset(t, release), VDD - fb, VDD)
    assert latency == 26
    assert all(count == 20 for count in periods)


def test_counts_use_the_input_in_the_right_sense():
    # swapped inputs: rising crossings move half a period, the first count moves by one or none
    t, inp, inn = clock_pair(120)
    release = 100e-12 + 2.5 * PERIOD
    first = 100e-12 + 18 * PERIOD + 30e-12
    latency, _ = divider.fb_counts(t, inn, inp, reset(t, release), divided(t, 20, first), VDD)
    assert latency == 16
    first = 100e-12 + 18 * PERIOD + 130e-12
    latency, _ = divider.fb_counts(t, inp, inn, reset(t, release), divided(t, 20, first), VDD)
    latency_swapped, _ = divider.fb_counts(t, inn, inp, reset(t, release),
                                           divided(t, 20, first), VDD)
    assert (latency, latency_swapped) == (16, 17)


def test_too_few_fb_periods_do_not_pass():
    assert not divider.divides_right(20, 16, [20])
    assert not divider.divides_right(20, None, [])
    assert divider.divides_right(20, 16, [20, 20])
    with pytest.raises(ValueError):
        divider.divides_right(20, 16, [20], need=0)


def test_counts_fail_on_missing_or_garbled_input():
    t, inp, inn = clock_pair(60)
    fb = divided(t, 16, 100e-12 + 10 * PERIOD)
    with pytest.raises(MeasureError):
        divider.fb_counts(t, inp, inn, numpy.zeros_like(t), fb, VDD)        # no release
    rst = reset(t, 500e-12)
    with pytest.raises(MeasureError):
        divider.fb_counts(t, inp[:-5], inn, rst, fb, VDD)                   # shapes differ
    garbled = inp.copy()
    garbled[100] = numpy.nan
    with pytest.raises(MeasureError):
        divider.fb_counts(t, garbled, inn, rst, fb, VDD)
    stuck = numpy.full_like(t, 0.5)
    with pytest.raises(MeasureError):
        divider.fb_counts(t, stuck, stuck, rst, fb, VDD)                    # no input edge
    # no fb edge: not a measurement error, a divider that does not divide
    latency, periods = divider.fb_counts(t, inp, inn, rst, numpy.full_like(t, VDD), VDD)
    assert latency is None and periods == []
    assert not divider.divides_right(16, latency, periods)


# power

def test_cml_power_sign_and_value():
    t = numpy.linspace(0.0, 1e-9, 1001)
    current = numpy.full_like(t, -1e-3)      # the source delivers 1 mA
    assert divider.cml_power(t, current, VDD, 0.2e-9, 0.8e-9) == pytest.approx(0.7e-3)
    with pytest.raises(MeasureError):
        divider.cml_power(t, current, VDD, 0.2e-9, 2e-9)


# search

LADDER = divider.LADDER


def passing_below(limit, seen):
    def trial(ghz):
        seen.append(ghz)
        return ghz <= limit
    return trial


def passing_above(limit, seen):
    def trial(ghz):
        seen.append(ghz)
        return ghz >= limit
    return trial


@pytest.mark.parametrize("limit, expected, tried", [
    (8.0, 8.0, [7.0, 7.5, 8.0, 9.0]),
    (6.5, 6.5, [7.0, 6.5]),
    (12.0, 10.0, [7.0, 7.5, 8.0, 9.0, 10.0]),
])
def test_upper_search(limit, expected, tried):
    seen = []
    found, results, note = divider.search(passing_below(limit, seen), LADDER, 7.0, upward=True)
    assert found == expected
    assert seen == tried
    if limit > 10.0:
        assert "edge of the searched range" in note
    else:
        assert "failed" in note


@pytest.mark.parametrize("limit, expected, tried", [
    (1.0, 1.0, [2.0, 1.5, 1.0, 0.5]),
    (2.5, 2.5, [2.0, 2.5]),
    (0.1, 0.5, [2.0, 1.5, 1.0, 0.5]),
])
def test_lower_search(limit, expected, tried):
    seen = []
    found, results, note = divider.search(passing_above(limit, seen), LADDER, 2.0, upward=False)
    assert found == expected
    assert seen == tried
    assert all(results[f] == (f >= limit) for f in tried)


def test_search_stopped_by_budget_says_so():
    def trial(ghz):
        return True if ghz >= 2.0 else None
    found, results, note = divider.search(trial, LADDER, 2.0, upward=False)
    assert found == 2.0
    assert results == {2.0: True}
    assert "CPU budget" in note and "1.5" in note


def test_search_with_nothing_passing():
    found, _, note = divider.search(lambda ghz: False, LADDER, 7.0, upward=True)
    assert found is None
    assert "no frequency" in note


def test_search_rejects_a_bad_ladder():
    with pytest.raises(ValueError):
        divider.search(lambda ghz: True, (1.0, 2.0), 1.0, upward=True)
    with pytest.raises(ValueError):
        divider.search(lambda ghz: True, LADDER, 7.25, upward=True)
