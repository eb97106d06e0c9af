"""Divider bench measurement tests."""

import math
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
    """The bench's own source, sampled: inp and its complement."""
    t = numpy.arange(0.0, start + cycles * period, STEP)
    inp = divider.ring_wave(t, 1.0 / period, low, VDD, start)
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

def test_ring_wave_period_slope_and_levels():
    t, inp, inn = clock_pair(10)
    rises = divider.measure.crossings(t, inp - inn, 0.0, "rise")
    assert numpy.diff(rises) == pytest.approx(PERIOD, abs=2e-13)
    # mid-swing until the start, which leaves upward; the first whole rising crossing a period on
    assert rises[0] == pytest.approx(100e-12 + PERIOD, abs=1e-12)
    assert inp[t < 90e-12] == pytest.approx(0.5, abs=1e-9)
    assert inp.max() == pytest.approx(VDD) and inp.min() == pytest.approx(0.3)
    # slope at mid-swing: a linear edge over a quarter of the period (not a half, not an eighth)
    slope = numpy.gradient(inp, t)[numpy.searchsorted(t, rises[3])]
    assert slope == pytest.approx((VDD - 0.3) / (0.25 * PERIOD), rel=0.01)
    # the levels: left at the top and reached at the bottom 29 % of the period apart
    high = t[(inp > VDD - 1e-6) & (t > 150e-12) & (t < 300e-12)]
    low = t[(inp < 0.3 + 1e-6) & (t > 200e-12) & (t < 350e-12)]
    assert low[0] - high[-1] == pytest.approx(0.2875 * PERIOD, abs=2e-12)


def test_ring_wave_split_start_holds_high_without_a_step():
    t = numpy.arange(0.0, 600e-12, STEP)
    inp = divider.ring_wave(t, 1.0 / PERIOD, 0.3, VDD, 100e-12, split=True)
    assert inp[t < 100e-12] == pytest.approx(VDD)
    assert numpy.abs(numpy.diff(inp)).max() < 0.02      # no jump where the rest ends
    falls = divider.measure.crossings(t, inp, 0.5, "fall")
    assert falls[0] == pytest.approx(100e-12 + 0.5 * PERIOD, abs=1e-12)


def evaluate(expression, time):
    """The deck's B-source expression (cond ? a : b, min, max, sin) evaluated in Python."""
    condition, _, rest = expression.partition(" ? ")
    first, _, second = rest.partition(" : ")
    scope = {"time": time, "sin": math.sin, "min": min, "max": max}
    return eval(first if eval(condition, scope) else second, scope)


@pytest.mark.parametrize("split", [False, True])
def test_source_expression_is_the_ring_wave(split):
    freq, low, start = 2e9, 0.3234, 250e-12
    times = numpy.linspace(0.0, 3e-9, 301)
    wave = divider.ring_wave(times, freq, low, VDD, start, split)
    plus = divider.source_expression(freq, low, VDD, start, split)
    minus = divider.source_expression(freq, low, VDD, start, split, -1)
    assert [evaluate(plus, t) for t in times] == pytest.approx(list(wave), abs=1e-7)
    assert [evaluate(minus, t) for t in times] == pytest.approx(list(low + VDD - wave), abs=1e-7)
    lines = divider.source_lines(freq, low, VDD, start, split)
    assert lines[1] == "Bsrcp srcp 0 v = " + plus and lines[2] == "Bsrcn srcn 0 v = " + minus
    assert "pwl" not in " ".join(lines)                 # no breakpoints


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


# logs

def test_log_failure_signs():
    assert divider.log_failure("Doing analysis\nNo. of Data Rows : 900\n") is None
    passed = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x#t\n"
              "Note: Dynamic gmin stepping completed\n")
    assert divider.log_failure(passed) is None
    assert divider.log_failure(passed + "Warning: singular matrix:  check node y\n") == "singular"
    assert divider.log_failure("run simulation(s) aborted\n") == "aborted"
    assert divider.log_failure(passed + "Error: Transient op failed\n") == "Transient op failed"
    assert divider.log_failure("doAnalyses: TRAN:  Timestep too small\n") == "imestep too small"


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


@pytest.mark.parametrize("limit, expected, tried, says", [
    (8.0, 7.5, [7.0, 7.5], "count of 1 outward"),       # passes on: the count ends it
    (7.0, 7.0, [7.0, 7.5], "7.5 GHz, the next"),
    (6.5, 6.5, [7.0, 6.5], "7 GHz, the next"),
    (6.0, 6.0, [7.0, 6.5, 6.0], "6.5 GHz, the next"),
    (5.5, None, [7.0, 6.5, 6.0], "no frequency"),        # two inward steps, then it stops
])
def test_upper_search_by_count(limit, expected, tried, says):
    seen = []
    found, results, note = divider.search(passing_below(limit, seen), LADDER, 7.0, True, 1, 2)
    assert found == expected
    assert seen == tried
    assert results == {f: f <= limit for f in tried}
    assert says in note


@pytest.mark.parametrize("limit, expected, tried, says", [
    (8.0, 7.0, [7.0], "count of 0 outward"),
    (6.0, 6.0, [7.0, 6.5, 6.0], "6.5 GHz, the next"),
])
def test_upper_search_with_the_bench_counts(limit, expected, tried, says):
    seen = []
    found, _, note = divider.search(passing_below(limit, seen), LADDER, divider.FMAX_START, True,
                                    *divider.UPPER_STEPS)
    assert (found, seen) == (expected, tried)
    assert says in note


@pytest.mark.parametrize("limit, expected, tried, says", [
    (1.0, 2.0, [2.0], "count of 0 outward"),
    (2.0, 2.0, [2.0], "count of 0 outward"),
    (2.5, 2.5, [2.0, 2.5], "2 GHz, the next"),
    (3.0, None, [2.0, 2.5], "no frequency"),
])
def test_lower_search_by_count(limit, expected, tried, says):
    seen = []
    found, results, note = divider.search(passing_above(limit, seen), LADDER, 2.0, False, 0, 1)
    assert found == expected
    assert seen == tried
    assert results == {f: f >= limit for f in tried}
    assert says in note


def test_the_bench_counts_bound_the_trials():
    # every trial passes (fails): each search makes its start and its outward (inward) count
    for outcome, pick in ((True, 0), (False, 1)):
        seen = []
        divider.search(lambda ghz: seen.append(ghz) or outcome, LADDER, divider.FMAX_START, True,
                       *divider.UPPER_STEPS)
        assert len(seen) == 1 + divider.UPPER_STEPS[pick]
        seen = []
        divider.search(lambda ghz: seen.append(ghz) or outcome, LADDER, divider.FMIN_START,
                       False, *divider.LOWER_STEPS)
        assert len(seen) == 1 + divider.LOWER_STEPS[pick]


def test_search_takes_the_first_change_of_result():
    # a pass, a fail and a pass again outward: the fail ends the search (both orders of the ladder)
    seen = []
    found, _, _ = divider.search(lambda ghz: seen.append(ghz) or ghz != 7.5, LADDER, 7.0, True,
                                 3, 0)
    assert (found, seen) == (7.0, [7.0, 7.5])
    seen = []
    found, _, _ = divider.search(lambda ghz: seen.append(ghz) or ghz != 1.5, LADDER, 2.0, False,
                                 3, 0)
    assert (found, seen) == (2.0, [2.0, 1.5])
    # a fail, a fail, a pass inward: the pass ends it
    seen = []
    found, _, note = divider.search(lambda ghz: seen.append(ghz) or ghz <= 6.0, LADDER, 7.0, True,
                                    0, 5)
    assert (found, seen) == (6.0, [7.0, 6.5, 6.0])
    assert "6.5 GHz, the next" in note


def test_search_at_the_edge_of_the_ladder():
    found, results, note = divider.search(lambda ghz: True, LADDER, 9.0, True, 3, 0)
    assert found == 10.0 and sorted(results) == [9.0, 10.0]
    assert "edge of the searched range" in note
    found, _, note = divider.search(lambda ghz: True, LADDER, 0.5, False, 2, 0)
    assert found == 0.5 and "edge of the searched range" in note


def test_search_fails_on_a_garbled_trial():
    with pytest.raises(divider.BenchError):
        divider.search(lambda ghz: None, LADDER, 7.0, True, 1, 2)
    with pytest.raises(divider.BenchError):
        divider.search(lambda ghz: "right", LADDER, 7.0, True, 1, 2)
    found, _, _ = divider.search(lambda ghz: numpy.bool_(True), LADDER, 7.0, True, 0, 0)
    assert found == 7.0


def test_search_rejects_a_bad_ladder_or_count():
    with pytest.raises(ValueError):
        divider.search(lambda ghz: True, (1.0, 2.0), 1.0, True, 1, 1)
    with pytest.raises(ValueError):
        divider.search(lambda ghz: True, LADDER, 7.25, True, 1, 1)
    with pytest.raises(ValueError):
        divider.search(lambda ghz: True, LADDER, 7.0, True, -1, 1)


# decks

def test_trial_deck_analyses():
    both = divider.trial_deck("h.sp", "n.sp", 7e9, 17, 0.3, VDD, "n17.txt", "trap", 5e-12, 0)
    run = divider.trial_deck("h.sp", "n.sp", 7e9, 17, 0.3, VDD, "n17.txt", "trap", 5e-12, 0,
                             analyses=("run",))
    point = divider.trial_deck("h.sp", "n.sp", 7e9, 17, 0.3, VDD, "n17.txt", "trap", 5e-12, 0,
                               analyses=("op",))
    control = [line for line in run.splitlines() if line in ("op", "run")]
    assert [line for line in both.splitlines() if line in ("op", "run")] == ["op", "run"]
    assert control == ["run"] and "wrdata n17.txt" in run and "n17.op" not in run
    assert [line for line in point.splitlines() if line in ("op", "run")] == ["op"]
    assert "print all > n17.op" in point and "wrdata" not in point
    # the rest of the deck is the same
    strip = lambda text: [line for line in text.splitlines()
                          if line not in ("op", "run") and not line.startswith(("print", "wrdata"))]
    assert strip(both) == strip(run) == strip(point)


def test_a_trial_s_later_codes_start_from_the_attempt_that_got_through(tmp_path):
    """A collapse at the first attempt sends the runs of the same key, after the one that got
    through, to the attempt that did; another key and runs without one start from the first."""
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, 0.3, jobs=1)
    tried = []

    def attempt(name, text, stop, vectors, halt=None):
        tried.append((name, text))
        if text == ATTEMPT_TEXT(divider.ATTEMPTS[0]):
            raise divider.StepCollapse(f"{name}: collapsed")
        return {"time": [stop]}, 1.0

    ATTEMPT_TEXT = lambda attempt: f"{attempt[0]} {attempt[1]:g} {attempt[2]:g}"
    bench.attempt = attempt
    build = lambda method, cap, cshunt, start: ATTEMPT_TEXT((method, cap, cshunt))
    bench.simulate("n17_7ghz", build, 1e-9, [], key=7e9)
    assert [text for _, text in tried] == [ATTEMPT_TEXT(a) for a in divider.ATTEMPTS[:2]]
    assert bench.through == {7e9: 1}
    tried.clear()
    bench.simulate("n19_7ghz", build, 1e-9, [], key=7e9)
    assert [text for _, text in tried] == [ATTEMPT_TEXT(divider.ATTEMPTS[1])]
    for name, key in (("n17_2ghz", 2e9), ("power", None)):
        tried.clear()
        bench.simulate(name, build, 1e-9, [], key=key)
        assert [text for _, text in tried] == [ATTEMPT_TEXT(a) for a in divider.ATTEMPTS[:2]]
    assert bench.through == {7e9: 1, 2e9: 1}


def test_attempts_go_finer_without_the_shunt_before_any_with_it():
    plain = [(method, cap) for method, cap, cshunt in divider.ATTEMPTS if not cshunt]
    assert plain == [("trap", 5e-12), ("trap", 3e-12), ("trap", 2e-12)]
    assert divider.ATTEMPTS[:3] == tuple((m, c, 0.0) for m, c in plain)
    # 3 ps: about 48 steps of a 7 GHz period, and the cap, not the period, sets it from 2 to 7 GHz
    for ghz in (2.0, 7.0):
        assert divider.Bench.max_step(ghz * 1e9, 3e-12) == 3e-12
    assert round(1 / 7e9 / 3e-12) == 48


def test_a_run_through_at_the_first_attempt_moves_no_later_run(tmp_path):
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, 0.3, jobs=1)
    tried = []

    def attempt(name, text, stop, vectors, halt=None):
        tried.append(text)
        return {"time": [stop]}, 1.0

    bench.attempt = attempt
    for name in ("n17_7ghz", "n19_7ghz"):
        bench.simulate(name, lambda method, cap, cshunt, start: cap, 1e-9, [], key=7e9)
    assert tried == [divider.ATTEMPTS[0][1]] * 2 and bench.through == {}


# trials: codes at once, read in CODE_ORDER

def bench_with(outcomes, tmp_path):
    """A Bench whose codes give outcomes[ndiv] (True, False or an exception) without ngspice."""
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, 0.3, jobs=4)
    ran = []

    def run_code(freq, ndiv, halt=None):
        ran.append(ndiv)
        outcome = outcomes.get(ndiv, True)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    bench.run_code = run_code
    return bench, ran


def test_trial_passes_when_every_code_divides(tmp_path):
    bench, ran = bench_with({}, tmp_path)
    assert bench.trial(7.0) is True
    assert ran[0] == divider.CODE_ORDER[0] and sorted(ran) == [16, 17, 18, 19, 20]
    assert bench.trial(7.0) is True and len(ran) == 5          # tried once
    assert bench.results == {7.0: True}


def test_trial_stops_at_a_first_code_miscount(tmp_path):
    bench, ran = bench_with({divider.CODE_ORDER[0]: False}, tmp_path)
    assert bench.trial(2.0) is False
    assert ran == [divider.CODE_ORDER[0]]


@pytest.mark.parametrize("order", [(19, 18), (18, 19)])
def test_trial_reads_codes_in_order(tmp_path, order):
    # an error at one code and a miscount at another: the one earlier in CODE_ORDER decides
    first, second = order
    bench, _ = bench_with({first: False, second: divider.BenchError("no attempt")}, tmp_path)
    if divider.CODE_ORDER.index(first) < divider.CODE_ORDER.index(second):
        assert bench.trial(7.0) is False
    else:
        with pytest.raises(divider.BenchError):
            bench.trial(7.0)


def test_stop_kills_the_run_in_flight_and_refuses_the_next(tmp_path):
    halt = divider.Stop()
    process = halt.start(["sleep", "30"])
    halt.stop()
    assert process.wait(timeout=5) == -9
    with pytest.raises(divider.Cancelled):
        halt.start(["true"])


def test_trial_deck_takes_a_nodeset_with_any_start():
    guess = {"outp": 0.5, "xdiv.q": 0.7}
    for start in ("mid", "nodeset", "split"):
        deck = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                                  start, guess, ("run",))
        assert ".nodeset v(outp)=0.5" in deck and ".nodeset v(xdiv.q)=0.7" in deck
    plain = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0)
    assert ".nodeset" not in plain
    split = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                               "split")
    assert split != plain and "time < " in split


# a divider that divides right nowhere

def test_no_division_figures_fail_both_limits():
    # the bench's own searches, every trial wrong: 7.0, 6.5, 6.0 down and 2.0, 2.5 up
    results = {}
    for start, upward, steps in ((divider.FMAX_START, True, divider.UPPER_STEPS),
                                 (divider.FMIN_START, False, divider.LOWER_STEPS)):
        found, tried, _ = divider.search(lambda ghz: False, LADDER, start, upward, *steps)
        assert found is None
        results.update(tried)
    assert sorted(results) == [2.0, 2.5, 6.0, 6.5, 7.0]
    fmax, fmin = divider.no_division_figures(results)
    assert (fmax, fmin) == (1.5, 7.5)
    assert fmax < min(results) and fmin > max(results)
    assert fmax < 6.0 and fmin > 2.5          # both rows fail, at either wire load


def test_no_division_figures_in_either_order_and_at_the_ladder_ends():
    forward = {2.0: False, 7.0: False}
    backward = {7.0: False, 2.0: False}
    assert divider.no_division_figures(forward) == divider.no_division_figures(backward) == (1.5, 7.5)
    assert divider.no_division_figures({0.5: False, 4.0: False}) == (0.0, 4.5)
    assert divider.no_division_figures({10.0: False, 3.0: False}) == (2.5, 11.0)
    assert divider.no_division_figures({5.0: False}) == (4.5, 5.5)


def test_no_division_figures_refuse_a_pass_or_no_trial():
    with pytest.raises(divider.BenchError):
        divider.no_division_figures({})
    with pytest.raises(divider.BenchError):
        divider.no_division_figures({2.0: False, 7.0: True})
    with pytest.raises(divider.BenchError):
        divider.no_division_figures({2.0: True, 7.0: False})


# the source's swing from the ring's band run

RING_STEP = 2e-12


def ring_run(rows, stop=None, flat=None):
    """A stand-in for the ring's band run: in each slot outp a sine at that band's frequency between
    its low and high levels, outn its complement; flat: a slot whose ring stands still."""
    stop = stop or divider.SWING_T0 + len(rows) * divider.SWING_SLOT
    t = numpy.arange(0.0, stop + RING_STEP / 2, RING_STEP)
    outp = numpy.full_like(t, 0.5 * VDD)
    outn = numpy.full_like(t, 0.5 * VDD)
    for k, (freq, low, high) in enumerate(rows):
        begin = divider.SWING_T0 + k * divider.SWING_SLOT if k else 0.0
        end = divider.SWING_T0 + (k + 1) * divider.SWING_SLOT
        inside = (t >= begin) & (t < end)
        if k == flat:
            outp[inside] = outn[inside] = low
            continue
        wave = numpy.sin(2 * math.pi * freq * t[inside])
        outp[inside] = 0.5 * (low + high) + 0.5 * (high - low) * wave
        outn[inside] = 0.5 * (low + high) - 0.5 * (high - low) * wave
    return {"time": t, "v(outp)": outp, "v(outn)": outn}


BANDS = [(3.3e9, 0.31, 0.69), (4.1e9, 0.30, 0.69), (4.9e9, 0.29, 0.695), (5.7e9, 0.27, 0.70)]


def test_swing_rows_read_each_band():
    rows = divider.swing_rows(ring_run(BANDS))
    assert len(rows) == len(divider.SWING_BANDS) == len(BANDS)
    for (freq, low, high), (want_f, want_low, want_high) in zip(rows, BANDS):
        assert freq == pytest.approx(want_f, rel=2e-3)
        assert low == pytest.approx(want_low, abs=1e-3)
        assert high == pytest.approx(want_high, abs=1e-3)


def test_swing_interpolates_in_frequency_and_holds_at_the_ends():
    swing = divider.Swing(BANDS, VDD)
    assert swing(2e9) == pytest.approx((0.31, 0.69))             # below the bank: band 0's
    assert swing(7e9) == pytest.approx((0.27, 0.70))             # above it: band 15's
    assert swing(4.1e9) == pytest.approx((0.30, 0.69))
    assert swing(5.3e9) == pytest.approx((0.28, 0.6975))         # halfway between two bands
    low, high = swing(3.7e9)
    assert low == pytest.approx(0.305) and high == pytest.approx(0.69)


def test_a_ring_that_stands_still_in_a_band_is_refused():
    with pytest.raises(MeasureError):
        divider.swing_rows(ring_run(BANDS, flat=2))


def test_a_short_or_garbled_ring_run_is_refused():
    short = ring_run(BANDS, stop=divider.SWING_T0 + 3.5 * divider.SWING_SLOT)
    with pytest.raises(MeasureError):
        divider.swing_rows(short)
    data = ring_run(BANDS)
    del data["v(outn)"]
    with pytest.raises(MeasureError):
        divider.swing_rows(data)
    data = ring_run(BANDS)
    data["v(outp)"][500] = numpy.nan
    with pytest.raises(MeasureError):
        divider.swing_rows(data)


@pytest.mark.parametrize("rows", [
    [],
    BANDS[:1],                                                    # one band: nothing to span
    [(3.3e9, 0.31), (4.1e9, 0.30)],                               # no high level
    [BANDS[0], (float("nan"), 0.30, 0.69)],
    [BANDS[0], (3.3e9, 0.30, 0.69)],                              # two bands at one frequency
    [BANDS[1], BANDS[0]],                                         # frequency falls with the band
    [BANDS[0], (4.1e9, 0.69, 0.30)],                              # low above high
    [BANDS[0], (4.1e9, -0.01, 0.69)],
    [BANDS[0], (4.1e9, 0.30, 0.9)],                               # high far above vdd
    "unmeasured",
])
def test_a_malformed_swing_is_refused(rows):
    with pytest.raises(divider.BenchError):
        divider.Swing(rows, VDD)


def test_bench_takes_a_number_or_a_swing(tmp_path):
    plain = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, 0.3)
    assert plain.levels(2e9) == plain.levels(7e9) == (0.3, VDD)
    measured = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, divider.Swing(BANDS, VDD))
    assert measured.levels(5.3e9) == pytest.approx((0.28, 0.6975))
    lows = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, lambda freq: 0.25 + 1e-11 * freq)
    assert lows.levels(5e9) == pytest.approx((0.30, VDD))
    broken = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, lambda freq: float("nan"))
    with pytest.raises(divider.BenchError):
        broken.levels(5e9)


def test_each_trial_takes_the_levels_at_its_frequency(tmp_path):
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, divider.Swing(BANDS, VDD))
    bench.point = lambda *args: {}
    decks = {}

    def simulate(name, build, stop, vectors, starts=("mid",), halt=None, key=None):
        decks[name] = build("trap", 5e-12, 0.0, starts[0])
        raise divider.BenchError("stand-in: no ngspice")

    bench.simulate = simulate
    for ghz in (2.0, 5.3, 7.0):
        with pytest.raises(divider.BenchError):
            bench.run_code(ghz * 1e9, 17)
        low, high = divider.Swing(BANDS, VDD)(ghz * 1e9)
        start, _, _ = divider.trial_timing(ghz * 1e9, 17)
        name = f"n17_{ghz:g}ghz".replace(".", "p")
        assert divider.source_expression(ghz * 1e9, low, high, start) in decks[name]


def test_a_ring_still_settling_is_refused():
    data = ring_run(BANDS)
    t = data["time"]
    # band 10's slot: the low level falls by 60 mV through its read window
    stop = divider.SWING_T0 + 3 * divider.SWING_SLOT
    inside = (t > stop - divider.SWING_SLOT) & (t < stop)
    drift = 0.06 * (t - (stop - divider.SWING_SLOT)) / divider.SWING_SLOT
    data["v(outp)"] = numpy.where(inside, data["v(outp)"] - drift, data["v(outp)"])
    with pytest.raises(MeasureError):
        divider.swing_rows(data)


# the ring-swing run's starts

def test_ring_swing_tries_the_held_start_after_every_other():
    spice = divider.spice
    assert divider.SWING_PASSES[0] == (spice.STARTS, tuple(spice.RING_STEPS), False)
    assert divider.SWING_PASSES[1] == (spice.STARTS, (("2p", spice.CSHUNT),), False)
    assert divider.SWING_PASSES[-1] == (divider.HELD_STARTS, tuple(spice.RING_STEPS), True)
    # the held pass: the same starts in the same order, less those that skip the operating point
    assert divider.HELD_STARTS == tuple(s for s in spice.STARTS if s not in ("uic", "settled"))
    assert divider.HELD_STARTS[:2] == ("plain", "split")


@pytest.mark.parametrize("start", ["plain", "nodeset"])
def test_ring_swing_held_deck_is_the_deck_with_the_stage_pairs_at_0p8_vdd(start):
    body = divider.swing_body(0.735, start)
    held = divider.swing_body(0.735, start, held=True)
    assert not any(line.startswith(".ic") for line in body)
    assert held[:len(body)] == body
    (ic,) = [line for line in held if line.startswith(".ic ")]
    assert ic == divider.spice.equal_outputs(0.8, 0.735)
    terms = dict(term.split("=") for term in ic.split()[1:])
    assert set(terms) == {f"v({node})" for node in divider.spice.STAGE_NODES}
    assert [float(value) for value in terms.values()] == pytest.approx([0.588] * 6)


def test_ring_swing_split_start_carries_the_held_outputs(tmp_path):
    # the split start builds on the plain deck: with held, its deck holds the stage pairs too
    sim = divider.spice.Simulator(tmp_path, 0.735, "h.sp", "n.sp")
    sim.split_lines = lambda body: ["", "* split", ".nodeset v(nb)=0.38"]
    deck = sim.start_body(lambda start: divider.swing_body(0.735, start, True), "split")
    assert divider.spice.equal_outputs(0.8, 0.735) in deck
    assert deck[-1] == ".nodeset v(nb)=0.38"


@pytest.mark.parametrize("through, tried", [(0, 1), (1, 2), (2, 3)])
def test_ring_swing_stops_at_the_first_pass_that_gets_through(tmp_path, monkeypatch, through,
                                                               tried):
    calls = []

    def run(sim, name, title, build, tstop, attempts, vectors, starts=None, until=None):
        held = any(line.startswith(".ic ") for line in build("plain"))
        calls.append((tuple(starts), tuple(attempts), held))
        if len(calls) <= through:
            raise divider.spice.BenchError(f"{name}: no attempt got through: {name}: no operating "
                                           "point, see a log")
        return ring_run(BANDS)

    monkeypatch.setattr(divider.spice.Simulator, "run", run)
    swing, rows, _ = divider.ring_swing(tmp_path, "h.sp", "n.sp", VDD)
    assert calls == list(divider.SWING_PASSES[:tried])
    assert len(rows) == len(BANDS)


def test_ring_swing_fails_after_its_last_pass_or_on_another_error(tmp_path, monkeypatch):
    calls = []

    def run(sim, name, title, build, tstop, attempts, vectors, starts=None, until=None):
        calls.append(starts)
        raise divider.spice.BenchError(f"{name}: no attempt got through: no operating point")

    monkeypatch.setattr(divider.spice.Simulator, "run", run)
    with pytest.raises(divider.spice.BenchError):
        divider.ring_swing(tmp_path, "h.sp", "n.sp", VDD)
    assert len(calls) == len(divider.SWING_PASSES)

    def collapse(sim, name, *args, **kwargs):
        calls.append(name)
        raise divider.spice.BenchError(f"{name}: ngspice exit code 1")

    calls.clear()
    monkeypatch.setattr(divider.spice.Simulator, "run", collapse)
    with pytest.raises(divider.spice.BenchError):
        divider.ring_swing(tmp_path, "h.sp", "n.sp", VDD)
    assert len(calls) == 1


# operating points at the levels of each frequency

def test_start_order_at_the_reference_levels_and_away_from_them(tmp_path):
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, divider.Swing(BANDS, VDD))
    first, other = divider.CODE_ORDER[0], divider.CODE_ORDER[1]
    # 7 GHz and 6.5 GHz lie above band 15: the same (held) levels as FMAX_START
    assert bench.reference(7e9) and bench.reference(6.5e9) and not bench.reference(2e9)
    assert bench.start_order(first, 7e9)[:3] == [("mid", ""), ("nodeset", ""), ("split", "")]
    assert bench.start_order(other, 7e9)[:3] == [("nodeset", ""), ("mid", ""), ("split", "")]
    assert bench.start_order(other, 7e9)[3:6] == [(s, ".option klu")
                                                   for s in ("nodeset", "mid", "split")]
    assert len(bench.start_order(other, 7e9)) == 3 * len(divider.SOLVERS)
    away = bench.start_order(other, 2e9)
    assert away[:len(divider.SOLVERS)] == [("carried", s) for s in divider.SOLVERS]
    assert away[len(divider.SOLVERS):] == [("nodeset", ""), ("mid", ""), ("split", "")]
    # a plain number: every frequency at the reference levels, as before
    plain = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, 0.3)
    assert plain.reference(2e9) and plain.start_order(other, 2e9) == bench.start_order(other, 7e9)


def test_a_code_away_from_the_reference_levels_takes_its_carried_point(tmp_path):
    # N = 18 at ss_cold on de8df8d: the default solver found no point from the carried guess,
    # KLU did; the trial starts from (carried, KLU) with that point
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, divider.Swing(BANDS, VDD))
    solved = []

    def solve_point(ndiv, start, freq, solver=""):
        solved.append((ndiv, start, round(freq * 1e-9, 3), solver))
        if start == "carried" and not solver:
            return None
        if bench.reference(freq) and start == "nodeset" and not solver and ndiv == 18:
            return None
        return {"xdiv.q": 0.1 + 0.01 * ndiv, "guess": bench.guess(ndiv, start, freq)}

    bench.solve_point = solve_point
    starts = bench.trial_starts(18, 2e9)
    assert starts[0] == ("carried", ".option klu")
    own = bench.point(18, "carried", 2e9, ".option klu")
    # the guess it was solved from: N = 18's point at the reference levels, from the mid start
    assert own["guess"] == bench.point(18, "mid", None, "")
    assert (18, "nodeset", 7.0, "") in solved and (18, "mid", 7.0, "") in solved
    # each (code, start, solver, levels) is solved once
    bench.trial_starts(18, 2e9)
    assert len(solved) == len(set(solved))


def test_a_start_with_no_guess_is_not_solved(tmp_path):
    bench = divider.Bench(tmp_path, "h.sp", "n.sp", VDD, divider.Swing(BANDS, VDD))
    ran = []
    bench.ngspice = lambda name, text, halt=None: ran.append(name) or ("", 0, 0.0)
    bench.carried = lambda ndiv: None
    assert bench.solve_point(18, "carried", 2e9, ".option klu") is None
    assert ran == []


def test_trial_deck_takes_a_solver_setting():
    deck = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                              "carried", {"outp": 0.5}, ("op",), ".option klu")
    lines = deck.splitlines()
    assert ".option klu" in lines and ".nodeset v(outp)=0.5" in lines
    assert lines.index(".option klu") < next(k for k, line in enumerate(lines)
                                             if line.startswith(".tran"))
    plain = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                               "carried", {"outp": 0.5}, ("op",))
    assert ".option klu" not in plain
    # the carried start rests the source at mid-swing, as the mid start does
    mid = divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                             "mid", {"outp": 0.5}, ("op",))
    assert plain == mid
    with pytest.raises(divider.BenchError):
        divider.trial_deck("h.sp", "n.sp", 2e9, 18, 0.3, VDD, "n18.txt", "trap", 5e-12, 0,
                           "mid", None, ("op",), ".option reltol=1")
