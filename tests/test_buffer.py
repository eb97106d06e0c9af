"""Buffer bench measurement tests."""

import math
import time
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import buffer  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.1e-12
VDD = 0.7


def clock(period, duty, cycles, rise=10e-12, fall=10e-12, delay=50e-12):
    """Trapezoid clock from 0 to VDD with linear edges."""
    corners = [(0.0, 0.0)]
    for k in range(cycles):
        start = delay + k * period
        corners += [(start, 0.0), (start + rise, VDD), (start + duty * period, VDD),
                    (start + duty * period + fall, 0.0)]
    corners.append((delay + cycles * period + 20e-12, 0.0))
    times, values = zip(*corners)
    t = numpy.arange(0.0, times[-1], STEP)
    return t, numpy.interp(t, times, values)


# transition_times

def test_rise_and_fall_times_apart():
    # linear edges: 20-80 % takes 60 % of the edge
    t, v = clock(200e-12, 0.5, 4, rise=10e-12, fall=20e-12)
    rise = buffer.transition_times(t, v, 0.2 * VDD, 0.8 * VDD, "rise")
    fall = buffer.transition_times(t, v, 0.2 * VDD, 0.8 * VDD, "fall")
    assert rise == pytest.approx([6e-12] * 4, rel=1e-3)
    assert fall == pytest.approx([12e-12] * 4, rel=1e-3)


def test_edge_that_turns_back_is_skipped():
    # a runt pulse to half swing, then one whole edge
    t = numpy.arange(0.0, 100e-12, STEP)
    v = numpy.interp(t, [0, 10e-12, 20e-12, 30e-12, 50e-12, 60e-12],
                     [0, 0.5 * VDD, 0, 0, VDD, VDD])
    rise = buffer.transition_times(t, v, 0.2 * VDD, 0.8 * VDD, "rise")
    assert rise == pytest.approx([12e-12], rel=1e-3)


def test_flat_signal_has_no_edge():
    t = numpy.arange(0.0, 100e-12, STEP)
    with pytest.raises(MeasureError):
        buffer.transition_times(t, numpy.full(t.size, VDD), 0.2 * VDD, 0.8 * VDD, "rise")


def test_levels_out_of_order():
    t, v = clock(200e-12, 0.5, 2)
    with pytest.raises(MeasureError):
        buffer.transition_times(t, v, 0.8 * VDD, 0.2 * VDD, "rise")


# clock_figures

def test_clock_figures_known_duty_and_edges():
    # 45 % at vdd/2 with a fast rise and slow fall: (0.45 * 200 + 10 - 5) / 200 = 47.5 %
    t, v = clock(200e-12, 0.45, 14, rise=10e-12, fall=20e-12)
    figures = buffer.clock_figures(t, v, VDD, 0.0, t[-1])
    assert figures["duty_pct"] == pytest.approx(47.5, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(6.0, rel=1e-3)
    assert figures["fall_ps"] == pytest.approx(12.0, rel=1e-3)


def test_clock_figures_need_ten_periods():
    t, v = clock(200e-12, 0.5, 9)
    with pytest.raises(MeasureError):
        buffer.clock_figures(t, v, VDD, 0.0, t[-1])


def test_clock_figures_garbled_input():
    t, v = clock(200e-12, 0.5, 14)
    v[100] = math.nan
    with pytest.raises(MeasureError):
        buffer.clock_figures(t, v, VDD, 0.0, t[-1])


# ring_periods

def test_ring_periods_of_a_sine():
    # ring-like swing from 0.29 V to vdd at 5.0 GHz, counted at mid-swing
    t = numpy.arange(0.0, 2e-9, STEP)
    v = 0.495 + 0.205 * numpy.sin(2 * math.pi * 5e9 * t)
    middle, frequency = buffer.ring_periods(t, v, 0.1e-9, 1.9e-9)
    assert frequency == pytest.approx(numpy.full(frequency.size, 5e9), rel=1e-4)
    assert numpy.all(numpy.diff(middle) == pytest.approx(200e-12, rel=1e-4))


def test_ring_periods_need_two_edges():
    t = numpy.arange(0.0, 1e-9, STEP)
    v = 0.495 + 0.205 * numpy.sin(2 * math.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        buffer.ring_periods(t, v, 0.0, 0.5e-9)


# band_for_target

def test_band_between_table_points():
    band, step = buffer.band_for_target([5, 10, 15], [4.0e9, 5.0e9, 5.5e9], 4.5e9)
    assert band == pytest.approx(7.5)
    assert step == pytest.approx(0.2e9)


def test_band_above_the_table_extends_the_top_segment():
    band, step = buffer.band_for_target([5, 10, 15], [4.0e9, 5.0e9, 5.5e9], 5.7e9)
    assert band == pytest.approx(17.0)
    assert step == pytest.approx(0.1e9)


def test_band_table_that_falls():
    with pytest.raises(MeasureError):
        buffer.band_for_target([5, 10, 15], [5.5e9, 5.0e9, 4.0e9], 4.5e9)


def test_band_table_lengths_differ():
    with pytest.raises(MeasureError):
        buffer.band_for_target([5, 10, 15], [4.0e9, 5.0e9], 4.5e9)


# vi_for_target

def test_vi_on_a_linear_curve():
    vi = numpy.linspace(0.245, 0.455, 20)
    frequency = 4.8e9 + 2.0e9 * (vi - 0.245)
    found, gain = buffer.vi_for_target(vi, frequency, 5.1e9)
    assert found == pytest.approx(0.395, abs=1e-6)
    assert gain == pytest.approx(2.0e9, rel=1e-6)


def test_vi_out_of_reach():
    vi = numpy.linspace(0.245, 0.455, 20)
    found, gain = buffer.vi_for_target(vi, 4.8e9 + 2.0e9 * (vi - 0.245), 5.5e9)
    assert found is None
    assert gain == pytest.approx(2.0e9, rel=1e-6)


def test_vi_with_falling_gain():
    vi = numpy.linspace(0.245, 0.455, 20)
    with pytest.raises(MeasureError):
        buffer.vi_for_target(vi, 5.2e9 - 2.0e9 * (vi - 0.245), 5.0e9)


# worst_duty

def test_worst_duty_above_and_below_in_both_orders():
    assert buffer.worst_duty([49.0, 52.5, 48.0]) == 52.5
    assert buffer.worst_duty([52.5, 47.0, 50.0]) == 47.0
    assert buffer.worst_duty([47.0, 52.5, 50.0]) == 47.0


def test_worst_duty_of_nothing():
    with pytest.raises(MeasureError):
        buffer.worst_duty([])


def test_worst_duty_with_nan():
    with pytest.raises(MeasureError):
        buffer.worst_duty([50.0, math.nan])


def test_retune_gain_takes_the_samples_own_slope():
    # two runs of one band 65.5 mV apart, 0.48 GHz apart: 7.35 GHz/V, not the searched 2.6
    gain = buffer.retune_gain((9, 0.3689, 5.1721e9), (9, 0.3034, 4.6904e9), 2.625e9)
    assert gain == pytest.approx(7.354e9, rel=1e-3)
    # the same pair in the other order gives the same slope
    assert buffer.retune_gain((9, 0.3034, 4.6904e9), (9, 0.3689, 5.1721e9), 2.625e9) == \
        pytest.approx(gain)


def test_retune_gain_falls_back_to_the_searched_gain():
    assert buffer.retune_gain(None, (9, 0.30, 4.69e9), 2.6e9) == 2.6e9
    # another band, too small a vi step, or a slope that is not positive
    assert buffer.retune_gain((8, 0.30, 4.9e9), (9, 0.31, 5.0e9), 2.6e9) == 2.6e9
    assert buffer.retune_gain((9, 0.3000, 4.9e9), (9, 0.3005, 5.0e9), 2.6e9) == 2.6e9
    assert buffer.retune_gain((9, 0.30, 5.1e9), (9, 0.31, 5.0e9), 2.6e9) == 2.6e9


# tuned, tune_all

class StubRing:
    """A sample whose ring runs at f = base + kvi (vi - 0.35) + step (band - 11), capped at fmax."""

    def __init__(self, base, kvi=2.0e9, step=0.18e9, fmax=math.inf):
        self.base, self.kvi, self.step, self.fmax = base, kvi, step, fmax
        self.runs = []

    def run_clock(self, sim, name, band, vi):
        self.runs.append((band, round(vi, 6)))
        frequency = min(self.base + self.kvi * (vi - 0.35) + self.step * (band - 11), self.fmax)
        result = dict(frequency=frequency, vi=vi, start="equal", failed_points=0)
        if abs(frequency / buffer.FTARGET - 1) <= buffer.TOLERANCE:
            result.update(duty_pct=50.0, ring_duty_pct=50.0, rise_ps=5.0, fall_ps=5.0,
                          power_mw=0.4)
        return result


def stub_bench(ring):
    bench = buffer.Bench.__new__(buffer.Bench)
    bench.vdd = VDD
    bench.sample = lambda seed: None
    bench.run_clock = ring.run_clock
    return bench


RING = dict(band=11, vi=0.35, kvi=2.0e9, band_step=0.18e9)


def test_tuned_moves_vi_by_the_gain():
    # 4.9 GHz at the searched point: vi up by 0.1 GHz / 2 GHz/V = 50 mV, one retune
    ring = StubRing(4.9e9)
    result = buffer.Bench.tuned(stub_bench(ring), 3, RING)
    assert ring.runs == [(11, 0.35), (11, 0.4)]
    assert result["band"] == 11 and result["frequency"] == pytest.approx(5.0e9)


def test_tuned_moves_the_band_down_when_vi_would_leave_the_window():
    # 5.4 GHz: vi would fall 200 mV, below 0.245 V; two bands down (0.36 GHz), vi by -20 mV
    ring = StubRing(5.4e9)
    result = buffer.Bench.tuned(stub_bench(ring), 3, RING)
    assert ring.runs == [(11, 0.35), (9, 0.33)]
    assert result["band"] == 9


def test_tuned_stops_when_the_retune_repeats_a_run():
    # the ring tops out at 4.8 GHz: band 15 at the top of the window twice would be the same deck
    ring = StubRing(4.0e9, fmax=4.8e9)
    with pytest.raises(buffer.spice.BenchError, match="again"):
        buffer.Bench.tuned(stub_bench(ring), 3, RING)
    assert len(ring.runs) == len(set(ring.runs)) < buffer.TUNE_RUNS
    assert ring.runs[-1] == (15, round(0.65 * VDD, 6))


class StubBench:
    def __init__(self, fail=()):
        self.fail = fail
        self.started = []

    def tuned(self, seed, ring):
        self.started.append(seed)
        time.sleep(0.01 * (5 - seed))       # later seeds finish first
        if seed in self.fail:
            raise buffer.spice.BenchError(f"seed {seed} failed")
        return dict(seed=seed, duty_pct=50.0 + seed)


def test_tune_all_returns_the_samples_in_seed_order():
    results = buffer.tune_all(StubBench(), RING, (0, 1, 2, 3, 4), jobs=3)
    assert [r["seed"] for r in results] == [0, 1, 2, 3, 4]


def test_tune_all_raises_the_failure_and_drops_samples_not_started():
    bench = StubBench(fail=(1,))
    with pytest.raises(buffer.spice.BenchError, match="seed 1 failed"):
        buffer.tune_all(bench, RING, (0, 1, 2, 3, 4), jobs=1)
    assert bench.started == [0, 1]


# initial_solution

LOG = """Note: Starting source stepping
Note: Source stepping completed
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xring.tail                            0.399691
outn                                  0.602973
xbias.boost_n                      6.16161e-08
vdd#branch                         -0.00168666

No. of Data Rows : 16
"""


def test_initial_solution_known_answer():
    values = buffer.initial_solution(LOG)
    assert values == {"vdd": 0.7, "xring.tail": 0.399691, "outn": 0.602973,
                      "xbias.boost_n": 6.16161e-08}


def test_initial_solution_takes_the_last_table():
    second = LOG.replace("0.399691", "0.412").replace("0.602973", "0.59")
    values = buffer.initial_solution(LOG + second)
    assert values["xring.tail"] == 0.412 and values["outn"] == 0.59


def test_initial_solution_missing_or_garbled():
    with pytest.raises(MeasureError):
        buffer.initial_solution("Note: Starting source stepping\nop simulation(s) aborted\n")
    with pytest.raises(MeasureError):
        buffer.initial_solution(LOG.replace("0.602973", "0.60x"))
    with pytest.raises(MeasureError):
        buffer.initial_solution(LOG.replace("0.602973", "nan"))
    with pytest.raises(MeasureError):
        buffer.initial_solution(LOG.replace("outn                                  0.602973",
                                            "outn  0.6  0.7"))
    with pytest.raises(MeasureError):
        buffer.initial_solution("Initial Transient Solution\n------\n\n")


def reset_log(nets):
    rows = "".join(f"{net:<30}{0.1 + 0.01 * k:>12.6g}\n" for k, net in enumerate(nets))
    return ("Initial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n"
            "----                                   -------\n"
            + rows + "vdd#branch                         -0.00168666\n\n")


def test_keep_reset_point_after_a_solved_run(tmp_path):
    sim = buffer.Runner(tmp_path, VDD, "header", "cells", buffer.threading.BoundedSemaphore(1))
    nets = list(buffer.spice.SNAPSHOT_NETS) + ["xring.tail", "xbuf.a", "vdd", "band0"]
    (tmp_path / "seed1_0.log").write_text(reset_log(nets))
    sim.starts["seed1_0"] = ("plain", "2p")
    sim.keep_reset_point("seed1_0")
    assert sim.snapshot_own
    # the ring's, buffer's, bias's and vref's nodes and the listed nets, not the supply or the codes
    assert set(sim.snapshot) == set(buffer.spice.SNAPSHOT_NETS) | {"xring.tail", "xbuf.a"}
    assert sim.snapshot["xring.tail"] == pytest.approx(0.1 + 0.01 * nets.index("xring.tail"))


def test_keep_reset_point_not_from_initial_conditions_held_outputs_nor_incomplete(tmp_path):
    # uic skips the operating point; the held start's solution at t = 0 has the stage outputs
    # pinned at 0.8 vdd; the last run's log lacks a net
    sim = buffer.Runner(tmp_path, VDD, "header", "cells", buffer.threading.BoundedSemaphore(1))
    nets = list(buffer.spice.SNAPSHOT_NETS)
    for name, start, logged in (("a", "uic", nets), ("c", "equal", nets), ("b", "nodeset", nets[1:])):
        (tmp_path / f"{name}.log").write_text(reset_log(logged))
        sim.starts[name] = (start, "2p")
        sim.keep_reset_point(name)
        assert not sim.snapshot_own and sim.snapshot is None


# starts and retries

def test_held_start_comes_first():
    assert buffer.STARTS_FIRST[0] == "equal"
    assert buffer.STARTS_KEPT[:2] == ("uic", "equal")
    for starts in (buffer.STARTS_FIRST, buffer.STARTS_KEPT):
        assert len(set(starts)) == len(starts)
        assert set(starts) == set(buffer.spice.STARTS) | {"equal"}


def test_equal_outputs_known_answer():
    line = buffer.spice.equal_outputs(0.8, 0.7)
    assert line == (".ic v(xring.p1)=0.560000 v(xring.n1)=0.560000 v(xring.p2)=0.560000 "
                    "v(xring.n2)=0.560000 v(outp)=0.560000 v(outn)=0.560000")
    assert buffer.spice.equal_outputs(0.6, 0.735, "xcore.").split()[1] == "v(xcore.xring.p1)=0.441000"


def test_held_start_deck_holds_every_stage_pair_at_0p8_vdd():
    body = buffer.spice.ring_body(buffer.spice.band_levels(9), "0.35", 0, 0.735, "equal")
    (ic,) = [line for line in body if line.startswith(".ic ")]
    terms = dict(term.split("=") for term in ic.split()[1:])
    assert set(terms) == {f"v({node})" for node in buffer.spice.STAGE_NODES}
    assert [float(value) for value in terms.values()] == pytest.approx([0.588] * 6)
    assert not any(line.startswith(".nodeset") for line in body)
    # released at t = 0: the transient solves its operating point (no uic)
    assert "equal" not in buffer.spice.UIC_STARTS
    plain = buffer.spice.ring_body(buffer.spice.band_levels(9), "0.35", 0, 0.735, "plain")
    assert not any(line.startswith((".ic", ".nodeset")) for line in plain)


def test_nudged_name_known_answers():
    assert buffer.nudged_name("seed4_0", 0.0) == "seed4_0"
    assert buffer.nudged_name("seed4_0", 0.5e-3) == "seed4_0_vi+0.5mV"
    assert buffer.nudged_name("seed4_0", -1.0e-3) == "seed4_0_vi-1.0mV"


def test_retry_limit_counts_failed_operating_points(tmp_path):
    sim = buffer.Runner(tmp_path, VDD, "header", "cells", buffer.threading.BoundedSemaphore(1))
    assert sim.retry_limit == buffer.RETRIES
    for k in range(buffer.RETRIES):
        sim.count_failure(f"run {k}")
    assert sim.failed_points == buffer.RETRIES
    with pytest.raises(buffer.spice.RetryLimit, match="seed4_0"):
        sim.count_failure("seed4_0")
    # the shared runner has no limit unless a bench sets one
    plain = buffer.spice.Simulator(tmp_path, VDD, "header", "cells")
    for k in range(3 * buffer.RETRIES):
        plain.count_failure(f"run {k}")


class FailingSim:
    """A sample whose every start finds no operating point, counted as the runner counts them."""

    def __init__(self, tmp_path):
        self.runner = buffer.Runner(tmp_path, VDD, "header", "cells",
                                    buffer.threading.BoundedSemaphore(1))
        self.snapshot_own = False
        self.failed_points = 0
        self.labels = []

    def run(self, label, title, build, tstop, attempts, vectors, starts):
        for start in starts:
            self.labels.append((label, start))
            self.runner.count_failure(f"{label}: no operating point ({start} start)")
        raise buffer.spice.BenchError(f"{label}: no attempt got through: no operating point")


def test_run_stops_at_the_retry_limit_and_fails(tmp_path):
    bench = buffer.Bench.__new__(buffer.Bench)
    sim = FailingSim(tmp_path)
    with pytest.raises(buffer.spice.RetryLimit):
        bench.run(sim, "seed4_0", "band 9", lambda start, offset: [], 3e-9, ["v(outp)"])
    # every start of the first vi, then the nudges until the count runs out; never past it
    assert len(sim.labels) == buffer.RETRIES + 1
    assert sim.labels[0] == ("seed4_0", "equal")
    assert sim.labels[len(buffer.STARTS_FIRST)][0] == "seed4_0_vi+0.5mV"
