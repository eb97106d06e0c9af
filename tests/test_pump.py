"""Detector and pump bench measurement tests."""

import cmath
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

T = pump.TREF


def pulse_current(amplitude, start, width, stop=10e-9, step=1e-12):
    t = numpy.arange(0.0, stop + step / 2, step)
    return t, numpy.where((t >= start) & (t < start + width), amplitude, 0.0)


# cycle_charge and plateau

def test_charge_of_a_pulse():
    # 10 uA for 30 ps is 300 aC
    t, i = pulse_current(10e-6, 2e-9, 30e-12)
    assert pump.cycle_charge(t, i, 1e-9, 5e-9) == pytest.approx(300e-18, rel=0.05)


def test_charge_keeps_its_sign():
    t, i = pulse_current(-10e-6, 2e-9, 30e-12)
    assert pump.cycle_charge(t, i, 1e-9, 5e-9) == pytest.approx(-300e-18, rel=0.05)


def test_charge_window_ends_interpolated():
    # a constant current over a window that does not fall on samples
    t = numpy.linspace(0.0, 10e-9, 11)
    i = numpy.full_like(t, 2e-6)
    assert pump.cycle_charge(t, i, 1.25e-9, 5.25e-9) == pytest.approx(8e-15, rel=1e-9)


def test_charge_outside_the_run_fails():
    t, i = pulse_current(1e-6, 2e-9, 30e-12, stop=4e-9)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, i, 1e-9, 5e-9)


def test_charge_empty_window_fails():
    t, i = pulse_current(1e-6, 2e-9, 30e-12)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, i, 3e-9, 3e-9)


def test_charge_garbled_input_fails():
    t, i = pulse_current(1e-6, 2e-9, 30e-12)
    i[100] = numpy.nan
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, i, 0.0, 5e-9)


def test_plateau_is_the_mean():
    t, i = pulse_current(25e-6, 1e-9, 1e-9)
    assert pump.plateau(t, i, 1.2e-9, 1.8e-9) == pytest.approx(25e-6, rel=1e-6)


# zero_charge_offset

def test_zero_of_a_line():
    # 10 uA, zero charge 3 ps late
    offsets = [-8e-12, 8e-12, 0.0]
    charges = [10e-6 * (d - 3e-12) for d in offsets]
    zero, slope = pump.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(3e-12, abs=1e-16)
    assert slope == pytest.approx(10e-6, rel=1e-9)


def test_zero_in_either_order_and_sign():
    offsets = [8e-12, -8e-12]
    charges = [10e-6 * (d + 5e-12) for d in offsets]
    zero, _ = pump.zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(-5e-12, abs=1e-16)
    zero, _ = pump.zero_charge_offset(offsets[::-1], charges[::-1])
    assert zero == pytest.approx(-5e-12, abs=1e-16)


def test_zero_needs_charge_rising_with_delay():
    # a swapped up and dn would make the charge fall as fb comes later
    with pytest.raises(MeasureError):
        pump.zero_charge_offset([-8e-12, 8e-12], [1e-16, -1e-16])


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12], [1e-16]),
    ([1e-12, 1e-12], [1e-16, 2e-16]),
    ([1e-12, 2e-12], [1e-16]),
    ([1e-12, float("nan")], [1e-16, 2e-16]),
])
def test_zero_bad_input_fails(offsets, charges):
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, charges)


# fundamentals

def test_fundamental_of_a_cosine_with_drift():
    t = numpy.linspace(0.0, 3 * T, 6001)
    v = 0.35 + 2e-3 * numpy.cos(2 * math.pi * t / T + 0.7) + 1e3 * t
    c = pump.fundamental(t, v, T, T)
    assert abs(c) == pytest.approx(2e-3, rel=0.01)
    assert cmath.phase(c) == pytest.approx(0.7, abs=0.01)


def test_fundamental_of_a_sine_is_a_quarter_behind():
    t = numpy.linspace(0.0, 2 * T, 4001)
    v = 1e-3 * numpy.sin(2 * math.pi * t / T)
    c = pump.fundamental(t, v, 0.0, T)
    assert abs(c) == pytest.approx(1e-3, rel=0.01)
    assert cmath.phase(c) == pytest.approx(-math.pi / 2, abs=0.01)


def test_fundamental_of_a_charge_train():
    # an impulse of charge q once a period has a fundamental of 2 q / T
    t, i = pulse_current(10e-6, 1e-9 + T / 2, 10e-12, stop=1e-9 + T)
    c = pump.current_fundamental(t, i, 1e-9, T)
    assert abs(c) == pytest.approx(2 * 100e-18 / T, rel=0.01)


def test_fundamental_outside_the_run_fails():
    t = numpy.linspace(0.0, T, 101)
    with pytest.raises(MeasureError):
        pump.fundamental(t, numpy.zeros_like(t), 0.5 * T, T)
    with pytest.raises(MeasureError):
        pump.current_fundamental(t, numpy.zeros_like(t), 0.5 * T, T)


# spur

def test_spur_of_one_path():
    # 1 mV through 1 GHz/V at 250 MHz: deviation 1 MHz, sideband 1e6 / 5e8
    assert pump.spur_dbc(1e9, 1e-3, 0, 0, 250e6) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)


def test_spur_adds_paths_with_their_phases():
    alone = pump.spur_dbc(1e9, 1e-3, 0, 0, 250e6)
    same = pump.spur_dbc(1e9, 1e-3, 1e9, 1e-3, 250e6)
    opposite = pump.spur_dbc(1e9, 1e-3, 1e9, -0.5e-3, 250e6)
    assert same == pytest.approx(alone + 20 * math.log10(2), abs=1e-9)
    assert opposite == pytest.approx(alone - 20 * math.log10(2), abs=1e-9)
    quadrature = pump.spur_dbc(1e9, 1e-3, 1e9, 1e-3j, 250e6)
    assert quadrature == pytest.approx(alone + 10 * math.log10(2), abs=1e-9)


def test_spur_without_ripple_fails():
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, 0, 1e9, 0, 250e6)
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e9, float("nan"), 1e9, 0, 250e6)


def test_filter_impedance():
    assert pump.filter_impedance(4e3, 0.6e-12, 0.0) == pytest.approx(4e3)
    high = pump.filter_impedance(4e3, 0.6e-12, 1e12)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e12 * 0.6e-12), rel=1e-3)
    assert cmath.phase(high) == pytest.approx(-math.pi / 2, abs=1e-3)


# pin offsets and the worst seed

def clock(edges, stop, step=1e-12, edge=30e-12, high=0.7):
    t = numpy.arange(0.0, stop, step)
    v = numpy.zeros_like(t)
    for rise in edges:
        v = numpy.maximum(v, numpy.clip((t - rise) / edge, 0, 1)
                          * numpy.clip((rise + T / 2 + edge - t) / edge, 0, 1) * high)
    return t, v


def test_pin_offsets_fb_late_is_positive():
    refs = [pump.ref_edge(k) for k in range(3)]
    delays = [5e-12, -7e-12, 300e-12]
    t, ref = clock(refs, 13e-9)
    _, fb = clock([r + d for r, d in zip(refs, delays)], 13e-9)
    found = pump.pin_offsets({"time": t, "v(ref_in)": ref, "v(fb)": fb}, 0.7, range(3))
    for k, delay in enumerate(delays):
        assert found[k][1] == pytest.approx(delay, abs=0.1e-12)
        assert found[k][0] == pytest.approx(refs[k] + 15e-12, abs=0.1e-12)


def test_pin_offsets_missing_fb_fails():
    refs = [pump.ref_edge(k) for k in range(3)]
    t, ref = clock(refs, 13e-9)
    _, fb = clock(refs[:2], 13e-9)
    with pytest.raises(pump.BenchError):
        pump.pin_offsets({"time": t, "v(ref_in)": ref, "v(fb)": fb}, 0.7, range(3))


def test_worst_static_phase_in_either_order():
    assert measure.worst([3e-12, -9e-12, 5e-12]) == -9e-12
    assert measure.worst([5e-12, -9e-12, 3e-12][::-1]) == -9e-12
    assert measure.worst([9e-12, -3e-12]) == 9e-12


# pulse_width

def test_pulse_width_of_the_first_pulse_after():
    t, v = clock([1e-9, 5e-9], 9e-9)
    # rises at 15 ps, falls at T/2 + 15 ps after each start
    assert pump.pulse_width(t, v, 0.35, 2e-9) == pytest.approx(T / 2, abs=0.1e-12)
    t, i = pulse_current(0.7, 2e-9, 33e-12)
    assert pump.pulse_width(t, i, 0.35, 1e-9) == pytest.approx(33e-12, abs=1.1e-12)


def test_pulse_width_without_pulse_fails():
    t, i = pulse_current(0.7, 2e-9, 33e-12)
    with pytest.raises(MeasureError):
        pump.pulse_width(t, i, 0.35, 3e-9)
    t, i = pulse_current(0.7, 9.5e-9, 1e-9)
    with pytest.raises(MeasureError):
        pump.pulse_width(t, i, 0.35, 9e-9)
