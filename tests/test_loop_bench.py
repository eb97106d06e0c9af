"""Closed-loop bench function tests."""

import math
import pathlib
import sys
import types

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import blocks  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
from blocks import BlockError  # noqa: E402
from loop import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
VCM = 0.34
STEP = 2e-12
EDGE = 20e-12
TREF = loop.TREF
TREF0 = loop.TREF0
PS = 1e-12
# release and pump turn-on of the settling run (closed_loop, behavioural)
RELEASE = TREF0 + TREF + loop.PHASE_ERROR - TREF / 4
PUMPS_ON = TREF0 + 1.5 * TREF


def wave(t, rises, width, high=VDD, low=0.0, edge=EDGE):
    # trapezoid pulses centred on each rise, crossing mid-level at the rise and at rise + width
    xs, ys = [], []
    for rise in rises:
        xs += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        ys += [low, high, high, low]
    return numpy.interp(t, xs, ys, left=low, right=low)


def step_at(t, at, before, after, rise=200e-12):
    return numpy.interp(t, [at, at + rise], [before, after])


def ref_edges(count):
    return TREF0 + TREF * numpy.arange(count)


# ---------------------------------------------------------------- phase_track and settle_figures

def track_data(errors, vp_move=1e-3, vi_end=0.36):
    """Reference edges 0..n+1; edges 0 and 1 come before the pumps turn on, edge k + 2 has fb at
    errors[k]; fb's edge 1 comes PHASE_ERROR late, after the release."""
    errors = numpy.asarray(errors, dtype=float)
    refs = ref_edges(len(errors) + 2)
    fbs = numpy.concatenate(([refs[1] + loop.PHASE_ERROR], refs[2:] + errors))
    t = numpy.arange(0.0, refs[-1] + 0.6 * TREF, STEP)
    return dict(time=t,
                **{"v(ref_in)": wave(t, refs, TREF / 2),
                   "v(fb)": wave(t, fbs, TREF / 2),
                   "v(xcore.vp)": step_at(t, refs[2] + 0.3e-9, VCM, VCM + vp_move),
                   "v(xcore.vi)": step_at(t, refs[2], 0.30, vi_end, rise=t[-1] / 2 - refs[2])})


def test_phase_track_fb_late_is_positive():
    data = track_data([30 * PS] * 6)
    times, errors, _ = loop.phase_track(data, VDD, RELEASE, PUMPS_ON)
    assert errors == pytest.approx([30 * PS] * 6, abs=1e-3 * PS)
    assert times == pytest.approx(ref_edges(8)[2:], abs=1e-3 * PS)


def test_phase_track_fb_early_is_negative():
    data = track_data([-45 * PS, -20 * PS, -5 * PS])
    _, errors, _ = loop.phase_track(data, VDD, RELEASE, PUMPS_ON)
    assert errors == pytest.approx([-45 * PS, -20 * PS, -5 * PS], abs=1e-3 * PS)


def test_phase_track_drops_edges_before_release_and_pumps():
    data = track_data([10 * PS] * 4)
    # a stray fb pulse before the release
    data["v(fb)"] = numpy.maximum(data["v(fb)"], wave(data["time"], [RELEASE - 0.3e-9], 0.1e-9))
    times, errors, fb = loop.phase_track(data, VDD, RELEASE, PUMPS_ON)
    # fb: edge 1 and the four tracked, not the stray one
    assert fb == pytest.approx([TREF0 + TREF + loop.PHASE_ERROR]
                               + list(ref_edges(6)[2:] + 10 * PS), abs=1e-3 * PS)
    # reference edges 0 and 1 come before the pumps turn on
    assert times[0] == pytest.approx(TREF0 + 2 * TREF, abs=1e-3 * PS)
    assert len(errors) == 4


def test_phase_track_without_fb_fails():
    data = track_data([10 * PS] * 4)
    data["v(fb)"] = numpy.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        loop.phase_track(data, VDD, RELEASE, PUMPS_ON)


def test_phase_track_nan_sample_fails():
    data = track_data([10 * PS] * 4)
    data["v(ref_in)"][100] = float("nan")
    with pytest.raises(MeasureError):
        loop.phase_track(data, VDD, RELEASE, PUMPS_ON)


# first_correction

def correction_case(first, second, vp_move):
    t = numpy.arange(0.0, 20e-9, STEP)
    times = numpy.array([9e-9, 13e-9])
    data = {"time": t, "v(xcore.vp)": step_at(t, 9.2e-9, VCM, VCM + vp_move)}
    return loop.first_correction(data, times, numpy.array([first, second]))


def test_first_correction_late_fb_vp_up_is_one():
    assert correction_case(80 * PS, 50 * PS, 2e-3) == 1


def test_first_correction_late_fb_vp_down_is_zero():
    assert correction_case(80 * PS, 50 * PS, -2e-3) == 0


def test_first_correction_early_fb_vp_down_is_one():
    assert correction_case(-80 * PS, -50 * PS, -2e-3) == 1


def test_first_correction_early_fb_vp_up_is_zero():
    assert correction_case(-80 * PS, -50 * PS, 2e-3) == 0


def test_first_correction_right_sign_growing_is_zero():
    assert correction_case(50 * PS, 80 * PS, 2e-3) == 0
    assert correction_case(-50 * PS, -80 * PS, -2e-3) == 0


def test_first_correction_vp_still_is_zero():
    assert correction_case(80 * PS, 50 * PS, 0.0) == 0


def test_first_correction_one_cycle_fails():
    t = numpy.arange(0.0, 20e-9, STEP)
    data = {"time": t, "v(xcore.vp)": numpy.full_like(t, VCM)}
    with pytest.raises(BenchError):
        loop.first_correction(data, numpy.array([9e-9]), numpy.array([80 * PS]))


def rc_vp(t, up, dn, ip, rp, cp):
    """vp - vcm of Rp parallel Cp driven by ip (up - dn): trapezoidal steps on t"""
    current = ip * (up - dn)
    x = numpy.zeros_like(t)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        x[k] = (x[k - 1] * (cp / dt - 0.5 / rp) + 0.5 * (current[k] + current[k - 1])) \
            / (cp / dt + 0.5 / rp)
    return x


def test_first_correction_fb_300ps_early_with_rp_cp_is_one():
    # dn from the fb edge 300 ps early to 30 ps after the reference edge, Rp 4 kohm, Cp 0.6 pF
    t = numpy.arange(0.0, 20e-9, 1e-12)
    ref = 9e-9
    dn = wave(t, [ref - 300 * PS], 330 * PS, high=1.0, edge=5e-12)
    up = wave(t, [ref], 30 * PS, high=1.0, edge=5e-12)
    vp = VCM + rc_vp(t, up, dn, 20e-6, 4e3, 0.6e-12)
    data = {"time": t, "v(xcore.vp)": vp}
    assert loop.first_correction(data, numpy.array([ref, ref + TREF]),
                                 numpy.array([-300 * PS, -150 * PS])) == 1


# settle_figures: tails from the last TAIL_CYCLES errors

def start_large_end_small():
    head = numpy.linspace(150, 60, 35) * PS
    tail = numpy.array([4, -2, 3, -1, 2] * 5) * PS
    return numpy.concatenate((head, tail))


def start_small_end_large():
    head = numpy.array([2, -1] * 17 + [2]) * PS
    tail = numpy.linspace(10, 40, 25) * PS
    return numpy.concatenate((head, tail))


def test_settle_figures_tail_is_last_cycles_large_start():
    errors = start_large_end_small()
    figures = loop.settle_figures(track_data(errors), VDD, RELEASE, PUMPS_ON)
    # tail: max |e| 4 ps, mean 1.2 ps
    assert figures["residual_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["settled_offset_ps"] == pytest.approx(1.2, abs=1e-3)
    change = (errors[-25:].mean() - errors[-50:-25].mean()) / PS
    assert figures["settle_window_change_ps"] == pytest.approx(change, abs=1e-3)
    assert figures["settle_cycles"] == 60
    assert figures["settle_first_error_ps"] == pytest.approx(150.0, abs=1e-3)
    # the error stays within 20 ps from reference edge 37 on
    assert figures["settle_ns"] == pytest.approx((TREF0 + 37 * TREF - PUMPS_ON) * 1e9, abs=1e-6)
    assert figures["settle_sign_ok"] == 1
    assert figures["vi_lock_v"] == pytest.approx(0.36, abs=1e-9)


def test_settle_figures_tail_is_last_cycles_large_end():
    errors = start_small_end_large()
    figures = loop.settle_figures(track_data(errors), VDD, RELEASE, PUMPS_ON)
    assert figures["residual_ps"] == pytest.approx(40.0, abs=1e-3)
    assert figures["settled_offset_ps"] == pytest.approx(25.0, abs=1e-3)
    # the window before: 13 errors of 2 ps and 12 of -1 ps
    assert figures["settle_window_change_ps"] == pytest.approx(25.0 - 0.56, abs=1e-3)
    # last error outside 20 ps: no settling time
    assert "settle_ns" not in figures


def test_settle_figures_too_few_cycles_fail():
    with pytest.raises(BenchError):
        loop.settle_figures(track_data([5 * PS] * 49), VDD, RELEASE, PUMPS_ON)


# ---------------------------------------------------------------- check_figures

def counted_data(ndiv, counts, errors, skip=None, low=0.35):
    """fb at errors[k] after reference edge k (edge 0's fb comes before the release), none at
    skip; ring edges spread evenly, counts[m] between fb edges m and m + 1, 30 ps ahead of them."""
    refs = ref_edges(len(errors))
    fbs = [ref + error for k, (ref, error) in enumerate(zip(refs, errors)) if k != skip]
    assert len(counts) == len(fbs) - 1
    tr = TREF / ndiv
    triggers = numpy.array(fbs) - 30 * PS
    ring = [triggers[0] - tr * numpy.arange(4, 0, -1)]
    for m, count in enumerate(counts):
        ring.append(numpy.linspace(triggers[m], triggers[m + 1], count + 1)[:-1])
    ring.append(triggers[-1] + tr * numpy.arange(0, 12))
    ring = numpy.concatenate(ring)
    t = numpy.arange(0.0, refs[-1] + 0.6 * TREF, STEP)
    release = fbs[1] - 12.5 * tr
    supply = numpy.where(t < refs[4] - 0.5e-9, -5e-3, -1e-3)
    data = {"time": t, "v(ref_in)": wave(t, refs, TREF / 2), "v(fb)": wave(t, fbs, TREF / 2),
            "v(xcore.outp)": wave(t, ring, 0.4 * tr, high=VDD, low=low),
            "v(xcore.vp)": step_at(t, refs[2] + 0.3e-9, VCM, VCM + 1e-3 * numpy.sign(errors[2])),
            "i(vdd)": supply}
    data.update(supply_currents(t))
    return data, release


# each block's supply source draws (k + 1) units, and all of them 0.91 mA
UNIT = 0.91e-3 / sum(range(1, len(loop.SUPPLY_SOURCES) + 1))


def supply_currents(t):
    """Block k of loop.SUPPLY_SOURCES at (k + 1) units, and the core's own source at their sum"""
    currents = {f"i(v.xcore.vsup_{block})": numpy.full_like(t, (k + 1) * UNIT)
                for k, block in enumerate(loop.SUPPLY_SOURCES)}
    currents["i(vcore)"] = numpy.full_like(t, 0.91e-3)
    return currents


SHRINKING = [20 * PS] + [e * PS for e in (80, 60, 45, 35, 28, 22, 18, 15, 13, 12)]


@pytest.mark.parametrize("ndiv", [16, 20])
def test_check_figures_clean_counts(ndiv):
    data, release = counted_data(ndiv, [ndiv] * 10, SHRINKING)
    figures = loop.check_figures(data, VDD, release, PUMPS_ON, 10, ndiv)
    assert figures["count_errors"] == 0
    assert figures["cycles_counted"] == 9
    assert figures["sign_ok"] == 1
    assert figures["check_first_error_ps"] == pytest.approx(60.0, abs=1e-3)
    assert figures["check_last_error_ps"] == pytest.approx(12.0, abs=1e-3)
    assert figures["first_fb_periods"] == pytest.approx(12.5, abs=1e-6)
    # 1 mA at 0.7 V from 0.5 ns before the third tracked reference edge, where the average starts
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-9)
    # block k of loop.SUPPLY_SOURCES draws (k + 1) units
    order = loop.SUPPLY_SOURCES
    assert figures["power_ring_mw"] == pytest.approx(0.7e3 * UNIT * (order.index("ring") + 1))
    assert figures["power_cml_mw"] == pytest.approx(0.7e3 * UNIT * (order.index("cml") + 1))
    assert figures["power_divider_rest_mw"] == pytest.approx(0.7e3 * UNIT * (order.index("divider") + 1))
    assert figures["power_blocks_mw"] == pytest.approx(0.7 * 0.91)
    assert figures["power_core_mw"] == pytest.approx(0.7 * 0.91)
    assert figures["power_unassigned_mw"] == pytest.approx(0.7 * 0.09)
    assert math.isfinite(figures["check_start_offset_pct"])


@pytest.mark.parametrize("ndiv", [16, 20])
def test_check_figures_counts_one_short(ndiv):
    counts = [ndiv] * 10
    counts[5] = ndiv - 1
    data, release = counted_data(ndiv, counts, SHRINKING)
    figures = loop.check_figures(data, VDD, release, PUMPS_ON, 10, ndiv)
    assert figures["count_errors"] == 1


@pytest.mark.parametrize("ndiv", [16, 20])
def test_check_figures_counts_double_cycle(ndiv):
    # no fb after reference edge 6: one cycle of 2N ring edges
    counts = [ndiv] * 9
    counts[5] = 2 * ndiv
    data, release = counted_data(ndiv, counts, SHRINKING, skip=6)
    figures = loop.check_figures(data, VDD, release, PUMPS_ON, 9, ndiv)
    assert figures["count_errors"] == 1
    assert figures["cycles_counted"] == 8


def test_check_figures_count_uses_ndiv():
    # a clean N = 16 run judged at N = 20 miscounts every cycle
    data, release = counted_data(16, [16] * 10, SHRINKING)
    figures = loop.check_figures(data, VDD, release, PUMPS_ON, 10, 20)
    assert figures["count_errors"] == 9


def test_check_figures_too_few_cycles_fail():
    data, release = counted_data(20, [20] * 10, SHRINKING)
    with pytest.raises(BenchError):
        loop.check_figures(data, VDD, release, PUMPS_ON, 12, 20)


# ---------------------------------------------------------------- settled

def windows(first, second, spread=3 * PS):
    wiggle = spread * numpy.array([1, -1] * 12 + [0])
    return numpy.concatenate((first + wiggle, second + wiggle))


def test_settled_means_0p4ps_apart_is_true():
    assert loop.settled(windows(10 * PS, 10.4 * PS))
    assert loop.settled(windows(10.4 * PS, 10 * PS))


def test_settled_means_0p6ps_apart_is_false():
    assert not loop.settled(windows(10 * PS, 10.6 * PS))
    assert not loop.settled(windows(10.6 * PS, 10 * PS))


def test_settled_reads_the_last_two_windows():
    early = numpy.full(25, 80 * PS)
    assert loop.settled(numpy.concatenate((early, windows(10 * PS, 10.2 * PS))))
    assert not loop.settled(numpy.concatenate((windows(10 * PS, 10.2 * PS), early)))


def test_settled_fewer_than_two_windows_is_false():
    assert not loop.settled(numpy.full(49, 5 * PS))
    assert loop.settled(numpy.full(50, 5 * PS))


def test_settled_nan_fails():
    errors = windows(10 * PS, 10 * PS)
    errors[3] = float("nan")
    with pytest.raises(BenchError):
        loop.settled(errors)


def test_settled_two_dimensional_fails():
    with pytest.raises(BenchError):
        loop.settled(numpy.zeros((2, 50)))


# ---------------------------------------------------------------- pump_moves

IP, II = 20e-6, 2e-6
# fagus_lf's parts as drawn (the benches read them from its AC run at the corner)
PASSIVES = dict(rp_ohm=4e3, cp_f=0.6e-12, ci_f=5e-12)
MOVE_ERRORS = [60, -40, 30, 80, -20, 50]


def pulse_data(errors_ps, scale=1.0, swap=False, reset=30 * PS):
    """PFD pulses for each reference edge (up from ref, dn from fb, both reset 30 ps after the
    later edge); vp and vi follow the pumps at scale times IP and II."""
    t = numpy.arange(0.0, TREF0 + (len(errors_ps) + 2) * TREF, 1e-12)
    refs = TREF0 + TREF * (1 + numpy.arange(len(errors_ps)))
    up = numpy.zeros_like(t)
    dn = numpy.zeros_like(t)
    for ref, error in zip(refs, numpy.asarray(errors_ps) * PS):
        fb = ref + error
        stop = max(ref, fb) + reset
        up = numpy.maximum(up, wave(t, [ref], stop - ref, high=VDD, edge=5e-12))
        dn = numpy.maximum(dn, wave(t, [fb], stop - fb, high=VDD, edge=5e-12))
    net = (up - dn) / VDD
    vp = VCM + rc_vp(t, net, 0 * net, scale * IP, PASSIVES["rp_ohm"], PASSIVES["cp_f"])
    charge = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (net[1:] + net[:-1]) * numpy.diff(t))))
    vi = 0.35 + scale * II / PASSIVES["ci_f"] * charge
    if swap:
        up, dn = dn, up
    data = {"time": t, "v(xcore.up)": up, "v(xcore.dn)": dn, "v(xcore.vp)": vp,
            "v(xcore.vi)": vi, "v(xcore.vcm)": numpy.full_like(t, VCM)}
    return data, refs


def test_pump_moves_match_the_pumps():
    data, refs = pulse_data(MOVE_ERRORS)
    moves = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES)
    assert moves["vp_move_ratio"] == pytest.approx(1.0, rel=0.02)
    assert moves["vi_move_ratio"] == pytest.approx(1.0, rel=0.02)
    assert moves["net_up_ps"] == pytest.approx(sum(abs(e) for e in MOVE_ERRORS), rel=0.02)


def test_pump_moves_half_current_is_half():
    data, refs = pulse_data(MOVE_ERRORS, scale=0.5)
    moves = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES)
    assert moves["vp_move_ratio"] == pytest.approx(0.5, rel=0.02)
    assert moves["vi_move_ratio"] == pytest.approx(0.5, rel=0.02)


def test_pump_moves_swapped_up_dn_is_negative():
    data, refs = pulse_data(MOVE_ERRORS, swap=True)
    moves = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES)
    assert moves["vp_move_ratio"] == pytest.approx(-1.0, rel=0.02)
    assert moves["vi_move_ratio"] == pytest.approx(-1.0, rel=0.02)


def test_pump_moves_leave_out_the_enable_step():
    # a 0.5 mV step on vi 0.2 ns after the pumps turn on, 1.5 ns before the first ring edge:
    # counted as the first cycle's charge without pumps_on, left out with it
    data, refs = pulse_data(MOVE_ERRORS)
    pumps_on = refs[0] - TREF / 2
    step = 0.5e-3 * (data["time"] > pumps_on + 0.2e-9)
    data["v(xcore.vi)"] = data["v(xcore.vi)"] + step
    moves = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES, pumps_on)
    assert moves["vi_move_ratio"] == pytest.approx(1.0, rel=0.02)
    counted = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES)
    assert abs(counted["vi_move_ratio"] - 1.0) > 0.1


def test_pump_moves_a_cycle_that_starts_after_its_edge_is_left_out():
    # pumps turned on after the first edge: that cycle is not counted, the others still are
    data, refs = pulse_data(MOVE_ERRORS)
    moves = loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES, refs[0] + 0.5e-9)
    assert moves["net_up_ps"] == pytest.approx(sum(abs(e) for e in MOVE_ERRORS[1:]), rel=0.02)


def test_pump_moves_no_pulses_fail():
    data, refs = pulse_data(MOVE_ERRORS)
    data["v(xcore.up)"] = numpy.zeros_like(data["time"])
    data["v(xcore.dn)"] = numpy.zeros_like(data["time"])
    with pytest.raises(BenchError):
        loop.pump_moves(data, VDD, refs, dict(ip=IP, ii=II), PASSIVES)


def test_pump_moves_edges_outside_the_run_fail():
    data, refs = pulse_data(MOVE_ERRORS)
    with pytest.raises(BenchError):
        loop.pump_moves(data, VDD, refs + 1e-6, dict(ip=IP, ii=II), PASSIVES)


# ---------------------------------------------------------------- read_raw

RAW_HEAD = ["Title: * FAGUS bench: core held in reset until it settles",
            "Date: Thu Jan  1 00:00:00  2026",
            "Plotname: Transient Analysis",
            "Flags: real",
            "No. Variables: 3",
            "No. Points: 3",
            "Variables:",
            "\t0\ttime\ttime",
            "\t1\tv(xcore.vi)\tvoltage",
            "\t2\ti(vdd)\tcurrent",
            "Values:"]
RAW_POINTS = [(0.0, 0.35, -1e-3), (1e-12, 0.351, -1.5e-3), (3e-12, 0.3525, -2e-3)]


def raw_lines():
    lines = list(RAW_HEAD)
    for k, point in enumerate(RAW_POINTS):
        lines.append(f" {k}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
        lines.append("")
    return lines


def test_read_raw_values(tmp_path):
    path = tmp_path / "reset.raw"
    path.write_text("\n".join(raw_lines()) + "\n")
    vectors = loop.read_raw(path)
    assert list(vectors) == ["time", "v(xcore.vi)", "i(vdd)"]
    assert vectors["time"] == pytest.approx([0.0, 1e-12, 3e-12], abs=0)
    assert vectors["v(xcore.vi)"] == pytest.approx([0.35, 0.351, 0.3525], abs=0)
    assert vectors["i(vdd)"] == pytest.approx([-1e-3, -1.5e-3, -2e-3], abs=0)


def test_read_raw_truncated_fails(tmp_path):
    path = tmp_path / "reset.raw"
    path.write_text("\n".join(raw_lines()[:-3]) + "\n")
    with pytest.raises(BenchError):
        loop.read_raw(path)


def test_read_raw_without_values_line_fails(tmp_path):
    path = tmp_path / "reset.raw"
    path.write_text("\n".join(line for line in raw_lines() if line != "Values:") + "\n")
    with pytest.raises(BenchError):
        loop.read_raw(path)


def test_read_raw_non_number_fails(tmp_path):
    lines = raw_lines()
    lines[-3] = "\tnot-a-number"
    path = tmp_path / "reset.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        loop.read_raw(path)


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        loop.read_raw(tmp_path / "none.raw")


# ---------------------------------------------------------------- nearest_band

TABLE = [3.0e9 + 0.12e9 * b + 0.004e9 * b * b for b in range(16)]


def measured_band(target):
    asked = set()

    def f(band):
        asked.add(band)
        return TABLE[band]

    return loop.nearest_band(f, target), asked


@pytest.mark.parametrize("band, share, expected", [
    (6, 0.3, 6), (6, 0.7, 7),      # middle: nearer the lower, then the upper
    (0, 0.3, 0), (0, 0.7, 1),      # bottom end
    (14, 0.3, 14), (14, 0.7, 15),  # top end
])
def test_nearest_band_between_neighbours(band, share, expected):
    target = TABLE[band] + share * (TABLE[band + 1] - TABLE[band])
    found, asked = measured_band(target)
    assert found == expected
    assert len(asked) <= 6


def test_nearest_band_outside_the_table():
    assert measured_band(TABLE[0] - 0.2e9)[0] == 0
    assert measured_band(TABLE[15] + 0.2e9)[0] == 15


def test_nearest_band_measures_at_most_six_bands():
    for target in numpy.linspace(TABLE[0] - 0.1e9, TABLE[15] + 0.1e9, 97):
        found, asked = measured_band(target)
        assert len(asked) <= 6
        assert found == min(range(16), key=lambda b: abs(TABLE[b] - target))


# fb_periods

def test_fb_periods():
    assert loop.fb_periods(20) == 15
    assert loop.fb_periods(16) == 11


# ---------------------------------------------------------------- spice.mid_swing

def test_mid_swing_of_tail_to_vdd():
    t = numpy.arange(0.0, 2e-9, STEP)
    v = wave(t, 0.2e-9 * numpy.arange(10), 0.1e-9, high=0.7, low=0.3)
    assert spice.mid_swing(t, v, 0.1e-9, 1.9e-9) == pytest.approx(0.5, abs=1e-12)


def test_mid_swing_reads_only_its_window():
    t = numpy.arange(0.0, 2e-9, STEP)
    v = numpy.where(t < 1e-9, 1.0, 0.3 + 0.4 * (t > 1.5e-9))
    assert spice.mid_swing(t, v, 1.1e-9, 1.9e-9) == pytest.approx(0.5, abs=1e-12)


def test_mid_swing_empty_window_fails():
    t = numpy.arange(0.0, 2e-9, STEP)
    with pytest.raises(spice.BenchError):
        spice.mid_swing(t, numpy.zeros_like(t), 3e-9, 4e-9)


# ---------------------------------------------------------------- blocks with run_deck replaced

def stand_in(tmp_path):
    return types.SimpleNamespace(workdir=tmp_path, vdd=VDD, cpu={})


RP, CP, CI = 3.8e3, 0.55e-12, 5.2e-12


def filter_print(rp=RP, cp=CP, ci=CI, last=True):
    # print order of filter_values' deck: (vp, vi) at 1 kHz, vi at 1 MHz, vp at 100 GHz
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             f"mag(v(vp)) = {abs(pump.filter_impedance(rp, cp, 1e3)):.9e}",
             f"mag(v(vi)) = {1 / (2 * math.pi * 1e3 * ci):.9e}",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             f"mag(v(vi)) = {1 / (2 * math.pi * 1e6 * ci):.9e}"]
    if last:
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                  f"mag(v(vp)) = {abs(pump.filter_impedance(rp, cp, 1e11)):.9e}"]
    return "\n".join(lines) + "\n"


def test_filter_values_known_parts(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda sim, name, lines: filter_print())
    values = blocks.filter_values(stand_in(tmp_path))
    assert values["rp_ohm"] == pytest.approx(RP, rel=1e-6)
    assert values["cp_f"] == pytest.approx(CP, rel=1e-5)
    assert values["ci_f"] == pytest.approx(CI, rel=1e-6)


def test_filter_values_without_prints_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda sim, name, lines: "Doing analysis\n")
    with pytest.raises(BlockError):
        blocks.filter_values(stand_in(tmp_path))


def test_filter_values_missing_last_print_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda sim, name, lines: filter_print(last=False))
    with pytest.raises(BlockError):
        blocks.filter_values(stand_in(tmp_path))


def pfd_writer(first, up_width, dn_width, dn_falls=True):
    """A run_deck stand-in that writes pfd.txt: up and dn pulses 20 ps after ref edges at 1, 5
    and 9 ns; the first pair first wide, the rest as given"""
    def run(sim, name, lines):
        t = numpy.arange(0.0, 13e-9, 1e-12)
        later = [5.02e-9, 9.02e-9]
        up = wave(t, [1.02e-9], first)
        if up_width:
            up = numpy.maximum(up, wave(t, later, up_width))
        if dn_falls:
            dn = numpy.maximum(wave(t, [1.02e-9], first), wave(t, later, dn_width))
        else:
            dn = numpy.maximum(wave(t, [1.02e-9], first), step_at(t, 5.01e-9, 0, VDD, 20e-12))
        rows = "\n".join(f" {a:.8e}  {b:.8e}  {c:.8e}" for a, b, c in zip(t, up, dn))
        (sim.workdir / "pfd.txt").write_text(" time v(up) v(dn)\n" + rows + "\n")
        return ""
    return run


def test_pfd_reset_width_takes_the_wider_up(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", pfd_writer(80e-12, 42e-12, 35e-12))
    assert blocks.pfd_reset_width(stand_in(tmp_path)) == pytest.approx(42e-12, abs=0.1e-12)


def test_pfd_reset_width_takes_the_wider_dn(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", pfd_writer(80e-12, 35e-12, 42e-12))
    assert blocks.pfd_reset_width(stand_in(tmp_path)) == pytest.approx(42e-12, abs=0.1e-12)


def test_pfd_reset_width_pulse_that_never_falls_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", pfd_writer(80e-12, 35e-12, 42e-12, dn_falls=False))
    with pytest.raises(BlockError):
        blocks.pfd_reset_width(stand_in(tmp_path))


def test_pfd_reset_width_no_pulse_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", pfd_writer(80e-12, 0.0, 42e-12))
    with pytest.raises(BlockError):
        blocks.pfd_reset_width(stand_in(tmp_path))


# ---------------------------------------------------------------- pump: ripple to spur

def test_spur_of_vp_alone():
    # 1 mV on 1 GHz/V at 250 MHz: 20 log10(1e6 / 5e8)
    assert pump.spur_dbc(1e9, 1e-3, 0, 0, 250e6) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)


def test_spur_of_vi_alone():
    # 2 mV on 0.5 GHz/V at 250 MHz
    assert pump.spur_dbc(0, 0, 0.5e9, 2e-3 * 1j, 250e6) == pytest.approx(20 * math.log10(2e-3),
                                                                          abs=1e-9)


def test_spur_of_both_adds_phasors():
    alone = 20 * math.log10(1e6 / 5e8)
    assert pump.spur_dbc(1e9, 1e-3, 2e9, 0.5e-3, 250e6) == pytest.approx(alone + 20 * math.log10(2),
                                                                          abs=1e-9)
    assert pump.spur_dbc(1e9, 1e-3, 1e9, 1e-3j, 250e6) == pytest.approx(
        alone + 10 * math.log10(2), abs=1e-9)
    assert pump.spur_dbc(1e9, 1e-3, 1e9, -0.5e-3, 250e6) == pytest.approx(
        alone - 20 * math.log10(2), abs=1e-9)


def test_spur_scales_with_the_reference():
    low = pump.spur_dbc(1e9, 1e-3, 0, 0, 125e6)
    high = pump.spur_dbc(1e9, 1e-3, 0, 0, 250e6)
    assert low - high == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_spur_of_cancelling_paths_fails():
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, 1e-3, 2e9, -0.5e-3, 250e6)


def test_spur_garbled_input_fails():
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, float("nan"), 0, 0, 250e6)
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, 1e-3, 0, 0, 0.0)


def test_filter_impedance_closed_form():
    rp, cp = 4e3, 0.6e-12
    corner = 1 / (2 * math.pi * rp * cp)
    assert pump.filter_impedance(rp, cp, 0.0) == pytest.approx(rp)
    at_corner = pump.filter_impedance(rp, cp, corner)
    assert abs(at_corner) == pytest.approx(rp / math.sqrt(2), rel=1e-12)
    assert math.degrees(math.atan2(at_corner.imag, at_corner.real)) == pytest.approx(-45, abs=1e-9)
    high = pump.filter_impedance(rp, cp, 1e12)
    assert high == pytest.approx(1 / (2j * math.pi * 1e12 * cp), rel=1e-4)


# ---------------------------------------------------------------- ring characterisation

class RingRuns:
    """ring_steps as a ring of f = 3.9 GHz + band * 0.1 GHz + 2.5 GHz/V (vi - vcm) + 8 GHz/V vp,
    recording each run's name and starts; the first band run got through from band0"""

    def __init__(self):
        self.runs = {}
        self.starts = {}

    def __call__(self, sim, vdd, band, steps, name, attempts=spice.RING_STEPS,
                 starts=spice.STARTS):
        self.runs[name] = (tuple(starts), attempts)
        self.starts[name] = ("band0" if not self.starts else starts[0], attempts[0][0])
        shunt = 0.99 if attempts[0][1] else 1.0
        return [shunt * (3.9e9 + band * 0.1e9 + 2.5e9 * (vi - vdd / 2) + 8e9 * vp)
                for vi, vp in steps], vdd / 2


def test_ring_characterisation_keeps_the_start_that_got_through(monkeypatch):
    runs = RingRuns()
    monkeypatch.setattr(loop, "ring_steps", runs)
    sim = types.SimpleNamespace(starts=runs.starts)
    ring = loop.characterise_ring(sim, VDD, 20, table=False)
    assert ring["band"] == 11
    assert ring["kvi"] == pytest.approx(2.5e9) and ring["kvp"] == pytest.approx(8e9)
    assert ring["vi"] == pytest.approx(VDD / 2)
    assert ring["cshunt_shift"] == pytest.approx(-0.01 * 5e9)
    bands = [name for name in runs.runs if name.startswith("band")]
    assert runs.runs[bands[0]][0] == spice.STARTS
    from_band0 = spice.STARTS[spice.STARTS.index("band0"):]
    for name in bands[1:] + ["trial_vi", "trial_lock", "trial_cshunt"]:
        assert runs.runs[name][0] == from_band0, name
    assert runs.runs["trial_cshunt"][1][0][1] == spice.CSHUNT


def test_ring_characterisation_without_the_shunt_runs_no_shunt_trial(monkeypatch):
    runs = RingRuns()
    monkeypatch.setattr(loop, "ring_steps", runs)
    sim = types.SimpleNamespace(starts=runs.starts)
    ring = loop.characterise_ring(sim, VDD, 16, table=False, shunt=False)
    assert "trial_cshunt" not in runs.runs
    assert ring["cshunt_shift"] is None
    assert ring["band"] == 1 and ring["ftarget"] == 4e9


# ---------------------------------------------------------------- power by block

def powers(scale=1.0):
    supplies = {block: (k + 1) * 1e-5 for k, block in enumerate(loop.SUPPLY_SOURCES)}
    return supplies, scale * sum(supplies.values())


def test_block_powers_add_up():
    supplies, core = powers()
    figures = loop.block_powers(supplies, core, core + 2e-5)
    assert figures["power_divider_rest_mw"] == pytest.approx(1e-2 * (loop.SUPPLY_SOURCES.index("divider") + 1))
    assert figures["power_buffer_mw"] == pytest.approx(1e-2 * (loop.SUPPLY_SOURCES.index("buffer") + 1))
    assert figures["power_blocks_mw"] == pytest.approx(core * 1e3)
    assert figures["power_unassigned_mw"] == pytest.approx(2e-2)
    assert len([name for name in figures if name.startswith("power_")]) == len(loop.POWER_BLOCKS) + 3


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_block_powers_not_the_core_fail(scale):
    # a block left out of the split, or one counted twice, leaves the sum 1 % off the core's source
    supplies, core = powers(scale)
    with pytest.raises(BenchError):
        loop.block_powers(supplies, core, core * 1.05)


def test_block_powers_missing_or_garbled_fail():
    supplies, core = powers()
    del supplies["ring"]
    with pytest.raises(BenchError):
        loop.block_powers(supplies, core, core)
    supplies, core = powers()
    supplies["bias"] = float("nan")
    with pytest.raises(BenchError):
        loop.block_powers(supplies, core, core)


def test_block_powers_core_above_the_total_fail():
    supplies, core = powers()
    with pytest.raises(BenchError):
        loop.block_powers(supplies, core, core * 0.9)


def test_check_figures_missing_supply_vector_fail():
    data, release = counted_data(20, [20] * 10, SHRINKING)
    del data["i(v.xcore.vsup_cml)"]
    with pytest.raises(BenchError):
        loop.check_figures(data, VDD, release, PUMPS_ON, 10, 20)


def test_split_supplies_moves_each_element():
    text = ("* test\n.subckt top a b vdd vss\nx1 a n vdd vss inv\nN2 b a vdd vdd pmos_rvt nfin=2\n"
            "N3 b a vss vss nmos_rvt nfin=2\nR1 vdd a 1k\n.ends top\n")
    split = loop.split_supplies(text, "top", {"x1": "one", "N2": "two", "R1": "one"})
    lines = split.splitlines()
    assert "x1 a n vdd_one vss inv" in lines
    assert "N2 b a vdd_two vdd_two pmos_rvt nfin=2" in lines
    assert "R1 vdd_one a 1k" in lines
    assert "N3 b a vss vss nmos_rvt nfin=2" in lines
    assert ".subckt top a b vdd vss" in lines
    assert lines.index("Vsup_one vdd vdd_one 0") < lines.index(".ends top")
    assert "Vsup_two vdd vdd_two 0" in lines


def test_split_supplies_unlisted_or_absent_element_fail():
    text = ".subckt top a vdd vss\nx1 a vdd vss inv\nR1 vdd a 1k\n.ends top\n"
    with pytest.raises(BenchError):
        loop.split_supplies(text, "top", {"x1": "one"})
    with pytest.raises(BenchError):
        loop.split_supplies(text, "top", {"x1": "one", "R1": "one", "x9": "two"})
    with pytest.raises(BenchError):
        loop.split_supplies(text, "other", {"x1": "one", "R1": "one"})


def test_core_text_every_block_on_its_own_source():
    text = loop.core_text(False, None)
    body = [line for line in text.splitlines() if line and line[0] not in "*.+V"]
    assert all("vdd" not in line.split() for line in body)
    for block in loop.SUPPLY_SOURCES:
        assert f"Vsup_{block} vdd vdd_{block} 0" in text
    assert any(line.startswith("xdiv ") and line.endswith("fb vdd_divider vss vdd_cml fagus_div")
               for line in text.splitlines())
    divider = loop.divider_text()
    assert "vdd_cml vss fagus_div_cml23" in divider
    assert any(line.startswith(".subckt fagus_div ") and line.endswith(" vdd vss vdd_cml")
               for line in divider.splitlines())


# ---------------------------------------------------------------- the check run's start

def ring_wave(frequency, stop=8e-9):
    t = numpy.arange(0.0, stop, 1e-12)
    rises = numpy.arange(0.3e-9, stop, 1 / frequency)
    return t, wave(t, rises, 0.5 / frequency, high=VDD, low=0.3, edge=20e-12)


@pytest.mark.parametrize("share", [-2e-3, 1e-3])
def test_start_offset_pct_known_frequency(share):
    t, outp = ring_wave(20 * 250e6 * (1 + share))
    assert loop.start_offset_pct(t, outp, PUMPS_ON, 20) == pytest.approx(100 * share, abs=0.01)
    # the same ring judged at N = 16 is 25 % fast
    assert loop.start_offset_pct(t, outp, PUMPS_ON, 16) == pytest.approx(100 * (1.25 * (1 + share) - 1),
                                                                       abs=0.02)


def test_start_offset_pct_flat_ring_fail():
    t = numpy.arange(0.0, 8e-9, 1e-12)
    with pytest.raises((BenchError, loop.measure.MeasureError)):
        loop.start_offset_pct(t, numpy.full_like(t, 0.35), PUMPS_ON, 20)


# ---------------------------------------------------------------- hold_run

def hold_sim(tmp_path, end, log_text="No. of Data Rows : 3\n"):
    """A runner whose ngspice writes a raw file of three points ending at end, and the log given"""
    decks = []

    def ngspice(name, path):
        decks.append(path.read_text())
        raw = tmp_path / f"{name}.raw"
        times = [0.0, end / 2, end]
        lines = ["Title: * FAGUS bench: core held in reset", "Plotname: Transient Analysis",
                 "Flags: real", "No. Variables: 4", "No. Points: 3", "Variables:",
                 "\t0\ttime\ttime", "\t1\tv(xcore.vi)\tvoltage", "\t2\tv(xcore.vp)\tvoltage",
                 "\t3\tv(xcore.xring.n#dint)\tvoltage", "Values:"]
        for k, t in enumerate(times):
            lines += [f" {k}\t{t:.15e}", "\t3.8e-01", f"\t{0.35 + 1e-4 * k:.15e}", "\t1.0e-01", ""]
        raw.write_text("\n".join(lines) + "\n")
        logfile = tmp_path / f"{name}.log"
        logfile.write_text(log_text)
        return logfile, log_text, 0, 1.0

    sim = types.SimpleNamespace(
        workdir=tmp_path, ngspice=ngspice, preamble=lambda title: [f"* {title}"],
        classify=lambda *args: spice.Simulator.classify(None, *args))
    return sim, decks


def test_hold_run_gear_deck_and_nodes(tmp_path):
    sim, decks = hold_sim(tmp_path, 300e-9)
    nodes = loop.hold_run(sim, "reset2", [], {"xcore.vp": 0.35}, set(), 300e-9, "50p", "gear")
    assert ".option method=gear itl1=1000" in decks[0]
    assert ".tran 1p 3.0000e-07 2.9000e-07 50p uic" in decks[0]
    assert sorted(nodes) == ["xcore.vi", "xcore.vp"]
    assert nodes["xcore.vp"][-1] == pytest.approx(0.3502)


def test_hold_run_trap_is_the_default(tmp_path):
    sim, decks = hold_sim(tmp_path, 20e-9)
    loop.hold_run(sim, "reset1", [], {}, set(), 20e-9, "10p")
    assert ".option method=trap itl1=1000" in decks[0]


def test_hold_run_unknown_method_fails(tmp_path):
    sim, decks = hold_sim(tmp_path, 20e-9)
    with pytest.raises(BenchError):
        loop.hold_run(sim, "reset1", [], {}, set(), 20e-9, "10p", "euler")
    assert not decks


def test_hold_run_short_of_its_hold_fails(tmp_path):
    # a run that ends early with exit code 0 is never a state
    sim, _ = hold_sim(tmp_path, 150e-9)
    with pytest.raises(BenchError):
        loop.hold_run(sim, "reset2", [], {}, set(), 300e-9, "50p", "gear")


def test_hold_run_collapsed_step_stalls(tmp_path):
    sim, _ = hold_sim(tmp_path, 300e-9, "doAnalyses: TRAN:  Timestep too small; time = 4.1e-11\n")
    with pytest.raises(spice.SimulatorStall):
        loop.hold_run(sim, "reset2", [], {}, set(), 300e-9, "50p", "gear")


def test_reset_stages_try_gear_at_50p_after_trap():
    assert [stage[0] for stage in loop.RESET_STAGES] == [2e-9, 20e-9, 300e-9]
    for _, attempts in loop.RESET_STAGES:
        assert attempts[0][1] == "trap"
        assert all(method in ("trap", "gear") for _, method in attempts)
    assert loop.RESET_STAGES[-1][1][:3] == (("50p", "trap"), ("50p", "gear"), ("20p", "trap"))


def test_reset_state_goes_on_by_gear_where_trap_collapses(tmp_path, monkeypatch):
    """The third run collapses by trap at 50 ps: the next attempt is gear at 50 ps, and the state
    is its last point"""
    calls = []

    def hold_run(sim, name, body, start, skip, hold, max_step, method="trap"):
        calls.append((name, max_step, method))
        if name == "reset2" and method == "trap":
            raise spice.SimulatorStall(f"{name}: 'timestep too small'")
        level = {"trap": 0.35, "gear": 0.36}[method]
        return {"xcore.vi": numpy.array([0.38, 0.38]), "xcore.vp": numpy.array([level, level]),
                "xcore.nbank": numpy.array([0.45, 0.45])}

    sim = types.SimpleNamespace(snapshot={"outp": 0.4, "xcml.a": 0.1}, take_snapshot=None,
                                vdd=VDD)
    monkeypatch.setattr(loop, "hold_run", hold_run)
    monkeypatch.setattr(loop, "pump_point", lambda sim, ring, vi: {"xcore.nbank": 0.45})
    monkeypatch.setattr(loop, "core_body", lambda *args, **kwargs: [])
    state, drift = loop.reset_state(sim, {"band": 10, "ndiv": 20}, 0.38)
    assert calls == [("reset0", "4p", "trap"), ("reset1", "10p", "trap"),
                     ("reset2", "50p", "trap"), ("reset2", "50p", "gear")]
    assert state["xcore.vp"] == pytest.approx(0.36)
    assert drift == pytest.approx(0.0)


def test_reset_state_keeps_trap_where_it_gets_through(tmp_path, monkeypatch):
    calls = []

    def hold_run(sim, name, body, start, skip, hold, max_step, method="trap"):
        calls.append((name, max_step, method))
        return {"xcore.vi": numpy.array([0.38, 0.38]), "xcore.nbank": numpy.array([0.45, 0.45])}

    sim = types.SimpleNamespace(snapshot={"outp": 0.4}, take_snapshot=None, vdd=VDD)
    monkeypatch.setattr(loop, "hold_run", hold_run)
    monkeypatch.setattr(loop, "pump_point", lambda sim, ring, vi: {"xcore.nbank": 0.45})
    monkeypatch.setattr(loop, "core_body", lambda *args, **kwargs: [])
    loop.reset_state(sim, {"band": 10, "ndiv": 20}, 0.38)
    assert [method for _, _, method in calls] == ["trap", "trap", "trap"]
    assert calls[-1] == ("reset2", "50p", "trap")
