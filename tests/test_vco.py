"""Oscillator bench measurement tests."""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import vco  # noqa: E402
from vco import VcoError  # noqa: E402

STEP = 1e-12


def sine(t, f, amplitude, offset, phase=0.0):
    return offset + amplitude * numpy.sin(2 * numpy.pi * f * t + phase)


def chirp(t, f_before, f_after, change):
    """A sine whose frequency jumps at change, with continuous phase."""
    phase = numpy.where(t < change, f_before * t, f_before * change + f_after * (t - change))
    return 0.45 + 0.25 * numpy.sin(2 * numpy.pi * phase)


# ---------------------------------------------------------------- overlap_pct

def test_overlap_known_answer():
    bottoms = [4.0, 4.2, 4.4]
    tops = [4.326, 4.6, 4.7]          # 3.0 % over band 1, 4.55 % over band 2
    value, pair = vco.overlap_pct(bottoms, tops)
    assert value == pytest.approx(3.0, abs=1e-9)
    assert pair == 0


def test_overlap_worst_pair_in_either_order():
    value, pair = vco.overlap_pct([4.0, 4.2, 4.4], [4.5, 4.532, 4.8])
    assert value == pytest.approx(3.0, abs=1e-9)
    assert pair == 1
    value, pair = vco.overlap_pct([4.0, 4.2, 4.4], [4.326, 4.6, 4.8])
    assert pair == 0


def test_overlap_gap_is_negative():
    value, _ = vco.overlap_pct([4.0, 4.2], [4.116, 4.5])
    assert value == pytest.approx(-2.0, abs=1e-9)


def test_overlap_rejects_bad_input():
    with pytest.raises(VcoError):
        vco.overlap_pct([4.0], [4.2])
    with pytest.raises(VcoError):
        vco.overlap_pct([4.0, 4.2], [4.3])
    with pytest.raises(VcoError):
        vco.overlap_pct([4.0, float("nan")], [4.3, 4.5])
    with pytest.raises(VcoError):
        vco.overlap_pct([4.0, 4.2], [3.9, 4.5])       # top below bottom: swapped columns


# ---------------------------------------------------------------- spans_pct, half_steps_pct

def test_spans_known_answer_and_sign():
    below, above = vco.spans_pct([3.8, 4.9], [4.0, 5.0], [4.3, 5.05])
    assert below == pytest.approx([5.0, 2.0])
    assert above == pytest.approx([7.5, 1.0])


def test_spans_reject_bad_input():
    with pytest.raises(VcoError):
        vco.spans_pct([3.8], [4.0, 5.0], [4.3, 5.1])
    with pytest.raises(VcoError):
        vco.spans_pct([3.8], [0.0], [4.3])
    with pytest.raises(VcoError):
        vco.spans_pct([], [], [])


def test_half_steps_take_the_larger_neighbour():
    half = vco.half_steps_pct([4.0, 4.4, 4.5])
    # band 0: step 0.4; band 1: max(0.4, 0.1); band 2: step 0.1
    assert half == pytest.approx([5.0, 50 * 0.4 / 4.4, 50 * 0.1 / 4.5])
    reverse = vco.half_steps_pct([4.0, 4.1, 4.5])
    assert reverse == pytest.approx([50 * 0.1 / 4.0, 50 * 0.4 / 4.1, 50 * 0.4 / 4.5])


def test_half_steps_reject_bad_input():
    with pytest.raises(VcoError):
        vco.half_steps_pct([4.0])
    with pytest.raises(VcoError):
        vco.half_steps_pct([4.0, float("inf")])


# ---------------------------------------------------------------- start_time

def growing(t, grow_at, f=4e9, final=0.3):
    """A differential sine whose swing steps from 5 % to full at grow_at."""
    envelope = numpy.where(t < grow_at, 0.05 * final, final)
    diff = envelope * numpy.sin(2 * numpy.pi * f * t)
    return 0.5 + diff / 2, 0.5 - diff / 2


def test_start_time_known_answer():
    t = numpy.arange(0, 6e-9, STEP)
    outp, outn = growing(t, 2.1e-9)
    # first full-swing cycle begins at the rising zero crossing at 2.25 ns (4 GHz)
    assert vco.start_time(t, outp, outn, 6e-9) == pytest.approx(2.25e-9, abs=2e-12)


def test_start_time_at_once():
    t = numpy.arange(0, 6e-9, STEP)
    outp, outn = growing(t, -1.0)
    # full swing from the first cycle, which begins at the first rising crossing after t = 0
    assert vco.start_time(t, outp, outn, 6e-9) == pytest.approx(0.25e-9, abs=2e-12)


def test_start_time_in_phase_mode_fails():
    t = numpy.arange(0, 6e-9, STEP)
    common = sine(t, 4e9, 0.15, 0.5)
    # a small differential ripple on a large in-phase swing
    ripple = 0.01 * numpy.sin(2 * numpy.pi * 4e9 * t)
    with pytest.raises(VcoError):
        vco.start_time(t, common + ripple, common - ripple, 6e-9)


def test_start_time_no_oscillation_fails():
    t = numpy.arange(0, 6e-9, STEP)
    with pytest.raises(VcoError):
        vco.start_time(t, numpy.full_like(t, 0.5), numpy.full_like(t, 0.5), 6e-9)


def test_start_time_still_growing_fails():
    t = numpy.arange(0, 6e-9, STEP)
    outp, outn = growing(t, 5.5e-9)
    with pytest.raises(VcoError):
        vco.start_time(t, outp, outn, 6e-9)


# ---------------------------------------------------------------- settle_time

def test_settle_time_of_a_clean_jump():
    t = numpy.arange(0, 12e-9, STEP)
    v = chirp(t, 4.0e9, 4.2e9, 2.0e-9)
    seconds, final = vco.settle_time(t, v, 2.0e-9, 12e-9)
    assert final == pytest.approx(4.2e9, rel=1e-4)
    # settled from the first rising edge after the change: within one period of it
    assert 0.0 <= seconds <= 1 / 4.2e9 + 2e-12


def test_settle_time_of_an_exponential_approach():
    t = numpy.arange(0, 14e-9, STEP)
    change, tau = 2.0e-9, 1.0e-9
    f = numpy.where(t < change, 4.0e9, 4.2e9 - 0.2e9 * numpy.exp(-(t - change) / tau))
    phase = numpy.concatenate(([0.0], numpy.cumsum(f[1:] * numpy.diff(t))))
    v = 0.45 + 0.25 * numpy.sin(2 * numpy.pi * phase)
    seconds, _ = vco.settle_time(t, v, change, 14e-9)
    # inside 0.1 % of 4.2 GHz when 0.2 exp(-x/tau) < 0.0042, x = tau ln(47.6) = 3.86 ns;
    # four-period runs and edge times round it by about a run
    assert 3.0e-9 < seconds < 4.9e-9


def test_settle_time_not_settled_fails():
    t = numpy.arange(0, 12e-9, STEP)
    change = 2.0e-9
    f = numpy.where(t < change, 4.0e9, 4.0e9 + 0.02e9 * (t - change) / 1e-9)   # keeps drifting
    phase = numpy.concatenate(([0.0], numpy.cumsum(f[1:] * numpy.diff(t))))
    v = 0.45 + 0.25 * numpy.sin(2 * numpy.pi * phase)
    with pytest.raises(VcoError):
        vco.settle_time(t, v, change, 12e-9)


def test_settle_time_without_edges_fails():
    t = numpy.arange(0, 12e-9, STEP)
    with pytest.raises(Exception):
        vco.settle_time(t, numpy.full_like(t, 0.4), 2e-9, 12e-9)


# ---------------------------------------------------------------- schedule

def test_schedule_holds_vi_over_every_band_change():
    slots, stop = vco.schedule()
    assert len(slots) == 3 * vco.BANDS
    for before, after in zip(slots[:-1], slots[1:]):
        assert after[2] == pytest.approx(before[2] + before[3] + before[4])
        if after[0] != before[0]:
            assert after[0] == before[0] + 1
            assert after[1] == before[1]
    assert stop == pytest.approx(slots[-1][2] + slots[-1][3] + slots[-1][4])


def test_band_sources_follow_the_code():
    slots, _ = vco.schedule()
    points = vco.band_sources(slots, 0.7)
    for band, level, start, settle, count in slots:
        middle = start + settle + count / 2
        code = 0
        for k in range(4):
            times, values = zip(*points[f"band{k}"])
            code |= int(round(numpy.interp(middle, times, values))) << k
        assert code == band
        times, values = zip(*points["vi_select"])
        assert numpy.interp(middle, times, values) == {"low": -1, "hold": 0, "high": 1}[level]


def test_every_start_keeps_the_stage_pairs_equal():
    # no start replaces the equal pairs by initial conditions of its own
    assert "plain" in vco.STARTS
    assert not set(vco.STARTS) & {"uic", "settled"}
    slots, _ = vco.schedule()
    for start in ("plain", "nodeset", "band0"):
        body = vco.deck_body(slots, 0.7, start)
        assert not any(" uic" in line for line in body)
        (ic,) = [line for line in body if line.startswith(".ic ")]
        terms = dict(term.split("=") for term in ic.split()[1:])
        assert set(terms) == {f"v({node})" for node in vco.spice.STAGE_NODES}
        assert len(set(terms.values())) == 1


# ---------------------------------------------------------------- step_seconds

def test_step_seconds_known_answers():
    assert vco.step_seconds("3p") == pytest.approx(3e-12)
    assert vco.step_seconds("0.5n") == pytest.approx(5e-10)
    assert vco.step_seconds("2e-12") == pytest.approx(2e-12)
    assert vco.step_seconds("200f") == pytest.approx(2e-13)
    # the finer of two steps reads smaller
    assert vco.step_seconds("1p") < vco.step_seconds("2p")


def test_step_seconds_rejects_garbled_steps():
    for text in ("", "p", "3x", "three", "-2p", "0p", "2", None):
        with pytest.raises(VcoError):
            vco.step_seconds(text)


def test_attempts_keep_fifty_steps_a_cycle_at_the_top_of_the_bank():
    # 6.83 GHz, the highest frequency of the bank at any corner (ff_cold, clean-clone CI run on
    # ca64355), and a margin to 7.0 GHz
    first = vco.step_seconds(vco.ATTEMPTS[0][0])
    assert 1 / (7.0e9 * first) >= vco.STEPS_PER_CYCLE
    steps = [vco.step_seconds(step) for step, _ in vco.ATTEMPTS]
    assert steps == sorted(steps, reverse=True)


# ---------------------------------------------------------------- spread_pct, seed_margins_pct

def test_spread_known_answer():
    # mean 5.0, sample standard deviation 0.1
    assert vco.spread_pct([4.9, 5.0, 5.1]) == pytest.approx(2.0, rel=1e-9)
    assert vco.spread_pct([5.0e9, 5.0e9]) == pytest.approx(0.0, abs=1e-12)


def test_spread_uses_the_sample_deviation():
    # two values 2 % apart: a population deviation would read half of this
    assert vco.spread_pct([4.95, 5.05]) == pytest.approx(100 * 0.1 / 2 ** 0.5 / 5.0, rel=1e-9)


def test_spread_rejects_bad_input():
    with pytest.raises(VcoError):
        vco.spread_pct([5.0])
    with pytest.raises(VcoError):
        vco.spread_pct([])
    with pytest.raises(VcoError):
        vco.spread_pct([5.0, float("nan")])
    with pytest.raises(VcoError):
        vco.spread_pct([5.0, -5.0])
    with pytest.raises(VcoError):
        vco.spread_pct([[5.0, 5.1], [5.0, 5.1]])


def test_seed_margins_known_answer():
    low, low_seed, high, high_seed = vco.seed_margins_pct([3.6e9, 3.8e9], [5.3e9, 5.5e9])
    assert low == pytest.approx(5.0)
    assert low_seed == 1
    assert high == pytest.approx(6.0)
    assert high_seed == 0


def test_seed_margins_worst_in_either_order():
    low, low_seed, high, high_seed = vco.seed_margins_pct([3.8e9, 3.6e9], [5.5e9, 5.3e9])
    assert (low, low_seed) == (pytest.approx(5.0), 0)
    assert (high, high_seed) == (pytest.approx(6.0), 1)


def test_seed_margins_missed_range_is_negative():
    low, _, high, _ = vco.seed_margins_pct([4.1e9], [4.9e9])
    assert low == pytest.approx(-2.5)
    assert high == pytest.approx(-2.0)


def test_seed_margins_reject_bad_input():
    with pytest.raises(VcoError):
        vco.seed_margins_pct([3.6e9], [5.3e9, 5.5e9])
    with pytest.raises(VcoError):
        vco.seed_margins_pct([], [])
    with pytest.raises(VcoError):
        vco.seed_margins_pct([3.6e9, float("nan")], [5.3e9, 5.5e9])
    with pytest.raises(VcoError):
        vco.seed_margins_pct([5.3e9], [3.6e9])       # swapped columns


# ---------------------------------------------------------------- seed_schedule

def test_seed_schedule_slots_follow_one_another():
    slots, tstop = vco.seed_schedule(14)
    assert [(band, level) for band, level, *_ in slots] == [(14, "hold"), (15, "high"), (0, "low")]
    for (_, _, start, settle, count), following in zip(slots, slots[1:] + [(0, 0, tstop, 0, 0)]):
        assert start + settle + count == pytest.approx(following[2])
    assert slots[0][3] == vco.SEED_START
    assert slots[2][4] == vco.count_time(0)


# ---------------------------------------------------------------- split start

RAW = """Title: split test
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\tv(xbias.pcore)\tvoltage
\t3\tv(xbias.nm1#dint)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t4.410000e-01
\t3.463000e-01
\t1.000000e-01
\t-2.000000e-03

 1\t1.000000e-12
\t4.500000e-01
\t3.500000e-01
\t1.100000e-01
\t-2.100000e-03
"""


def test_raw_first_point_known_answer(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW)
    values = vco.spice.raw_first_point(path)
    # the first point only, node voltages only, no device-internal node
    assert values == {"outp": pytest.approx(0.441), "xbias.pcore": pytest.approx(0.3463)}


def test_raw_first_point_rejects_garbled_files(tmp_path):
    path = tmp_path / "point.raw"
    for text in ("", "Title: x\nValues:\n 0\t0\n", RAW.replace("\t3.463000e-01", "\tgarbled"),
                 RAW.split("\t4.410000e-01")[0]):
        path.write_text(text)
        with pytest.raises(vco.spice.BenchError):
            vco.spice.raw_first_point(path)


class SplitSimulator(vco.spice.Simulator):
    """Answers the split start's two solves from fixed points and keeps the decks"""

    def __init__(self, bias, rest):
        super().__init__(".", 0.7, "header.spice", "cells.spice")
        self.bias, self.rest, self.decks = bias, rest, {}

    def solve(self, name, body, netlist=None, prefixes=None, nets=(), held=False):
        self.decks["rest" if held else "bias"] = body
        return self.rest if held else self.bias


def test_split_start_nodeset_is_the_union_of_both_points():
    body = ["Vbias_fast bias_fast 0 0", "Vband0 band0 0 0.7",
            "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
            "xring vp vi band3 band2 band1 band0 nbank osc_rst outp outn vdd 0 fagus_ring",
            ".ic v(outp)=0.42 v(outn)=0.42"]
    bias = {"xbias.pcore": 0.35, "nb": 0.37, "pb": 0.345, "ncml": 0.41, "nbank": 0.465}
    rest = {"nbank": 0.465, "outp": 0.42, "outn": 0.42, "xring.tail": 0.21, "band0": 0.7}
    sim = SplitSimulator(bias, rest)
    lines = sim.start_body(lambda start: list(body), "split")
    assert lines[:len(body)] == body
    (nodeset,) = [line for line in lines if line.startswith(".nodeset ")]
    terms = dict(term.split("=") for term in nodeset.split()[1:])
    # held .ic nodes and source-driven nets stay out; the bias's own and the ring's nodes are in
    assert set(terms) == {"v(xbias.pcore)", "v(nb)", "v(pb)", "v(ncml)", "v(nbank)", "v(xring.tail)"}
    assert float(terms["v(xring.tail)"]) == pytest.approx(0.21)
    # the bias alone is solved with its fast input, and the rest with its outputs held at its point
    assert sim.decks["bias"] == ["Vbias_fast bias_fast 0 0", body[2]]
    assert not any(line.startswith("xbias ") for line in sim.decks["rest"])
    assert "Vsplit_ncml ncml 0 0.41" in sim.decks["rest"]


def test_split_start_serves_only_decks_with_the_bias_and_both_points():
    body = ["xring vp vi band3 band2 band1 band0 nbank osc_rst outp outn vdd 0 fagus_ring"]
    assert SplitSimulator({}, {}).start_body(lambda start: list(body), "split") is None
    body.append("xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias")
    assert SplitSimulator(None, {"outp": 0.4}).start_body(lambda start: list(body), "split") is None
    assert SplitSimulator({"nb": 0.4}, None).start_body(lambda start: list(body), "split") is None
