"""Loop model tests."""

import math
import pathlib
import sys

import numpy
import pytest
from scipy import signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402
from model.loop import LoopError  # noqa: E402


def second_order(fn_hz, zeta, ndiv=20):
    """A loop with no Cp: L = wn^2 (1 + 2 zeta s / wn) / s^2."""
    wn = 2 * math.pi * fn_hz
    kvp, rp, ci = 7e9, 4e3, 5e-12
    ip = 2 * zeta * wn * ndiv / (kvp * rp)
    ii = ip / 2.5
    kvi = wn ** 2 * ndiv * ci / ii
    return dict(kvp_hz_per_v=kvp, kvi_hz_per_v=kvi, ip_a=ip, ii_a=ii, rp_ohm=rp, cp_f=0.0,
                ci_f=ci, ndiv=ndiv, fref_hz=250e6)


def bandwidth_closed_form(fn_hz, zeta):
    b = 1 + 2 * zeta ** 2
    return fn_hz * math.sqrt(b + math.sqrt(b ** 2 + 1))


def peaking_closed_form(zeta):
    # |H|^2 = (1 + 4 z^2 u) / ((1 - u)^2 + 4 z^2 u), u = (w/wn)^2, largest at u*
    u = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    return 10 * math.log10((1 + 4 * zeta ** 2 * u) / ((1 - u) ** 2 + 4 * zeta ** 2 * u))


# ---------------------------------------------------------------- transfer

def test_open_loop_matches_the_equation_at_one_frequency():
    params = loop.nominal()
    f = 3e6
    s = 2j * math.pi * f
    ip = 25.5e-6
    zp = 4e3 / (1 + s * 4e3 * 0.6e-12)
    expected = (7.40e9 * ip * zp + 2.16e9 * (ip / 2.5) / (s * 5e-12)) / (20 * s)
    assert loop.open_loop([f], params)[0] == pytest.approx(expected, rel=1e-12)


def test_named_quantities():
    g = loop.gains(loop.nominal())
    ip = 25.5e-6
    assert g["wc"] == pytest.approx(7.40e9 * ip * 4e3 / 20)
    assert g["wz"] == pytest.approx(2.16e9 * (ip / 2.5) / (5e-12 * 7.40e9 * ip * 4e3))
    assert g["wp"] == pytest.approx(1 / (4e3 * 0.6e-12))


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_second_order_bandwidth_and_peaking(zeta):
    params = second_order(1e6, zeta)
    assert loop.bandwidth_hz(params) == pytest.approx(bandwidth_closed_form(1e6, zeta), rel=1e-5)
    assert loop.peaking_db(params) == pytest.approx(peaking_closed_form(zeta), abs=1e-4)


def test_transfers_add_to_one():
    f = numpy.geomspace(1e4, 1e9, 50)
    forward, ring = loop.closed_loop(f, loop.nominal())
    assert numpy.allclose(forward + ring, 1)
    assert abs(forward[0]) == pytest.approx(1, abs=1e-3)
    assert abs(ring[-1]) == pytest.approx(1, abs=1e-3)


def test_hand_check_of_the_plan():
    # fc 6.5 MHz, wc/wz 8, wp/wc 10: f-3dB 1.21-1.45 fc, peaking <= 1.2 dB
    wc = 2 * math.pi * 6.5e6
    kvp, rp, ndiv = 7e9, 4e3, 18
    ip = wc * ndiv / (kvp * rp)
    ci = 5e-12
    ii = ip / 2.5
    kvi = (wc / 8) * ci * kvp * ip * rp / ii
    params = dict(kvp_hz_per_v=kvp, kvi_hz_per_v=kvi, ip_a=ip, ii_a=ii, rp_ohm=rp,
                  cp_f=1 / (rp * 10 * wc), ci_f=ci, ndiv=ndiv)
    assert 1.21 <= loop.bandwidth_hz(params) / 6.5e6 <= 1.45
    assert loop.peaking_db(params) <= 1.2


# ---------------------------------------------------------------- calibration

def test_calibration_count_against_the_formula():
    params = loop.nominal()
    ip = params["iu_a"] * (12 + 20)
    count = loop.calibration_count(params, 20, 18)
    assert count == pytest.approx(1024 * 7.40e9 * ip * 4e3 / (2 * 18 * 250e6), rel=1e-12)
    fc = loop.gains(dict(params, trim=20, ndiv=18))["wc"] / (2 * math.pi)
    assert count == pytest.approx(math.pi * 1024 * fc / 250e6, rel=1e-12)
    # target 84 at W = 1024 is fc = 6.53 MHz
    assert 84 * 250e6 / (math.pi * 1024) == pytest.approx(6.527e6, rel=1e-3)


def test_trim_stops_at_the_first_code_at_target_when_it_is_closer():
    assert loop.trim_search([70, 78, 83.0, 84.6, 90]) == (3, True)


def test_trim_takes_the_code_below_when_that_is_closer():
    assert loop.trim_search([70, 78, 83.8, 85.0, 90]) == (2, True)


def test_trim_keeps_the_code_at_target_on_a_tie():
    assert loop.trim_search([70, 83.0, 85.0]) == (2, True)


def test_trim_at_code_zero_and_out_of_reach():
    assert loop.trim_search([90, 95]) == (0, True)
    assert loop.trim_search([10, 20, 30]) == (2, False)


def test_trim_follows_the_unit_current():
    params = loop.nominal()
    # unit current chosen so that 12 + 18 = 30 units put the count exactly on target
    kvp, rp = 7.40e9, 4e3
    params["iu_a"] = 84 * 2 * 20 * 250e6 / (1024 * kvp * rp * 30)
    _, code, reached, count = loop.trimmed(params, 20)
    assert (code, reached) == (18, True)
    assert count == pytest.approx(84)
    _, code16, _, _ = loop.trimmed(params, 16)
    assert code16 == 12


def test_figures_after_trim():
    result = loop.figures(loop.nominal())
    assert result["trim_n20"] == 18 and result["trim_n16"] == 12
    assert 6.0 < result["fc_mhz"] < 7.0
    assert result["bw_low_mhz"] <= result["bw_mhz"] <= result["bw_high_mhz"]
    assert result["peaking_db"] == max(result["peaking_n16_db"], result["peaking_n20_db"])


@pytest.mark.parametrize("faster", [16, 20])
def test_bw_is_the_one_farther_from_the_centre(faster):
    params = loop.nominal()
    # a larger Kvi at one ratio raises that ratio's bandwidth past 9 MHz
    params[f"kvi_n{faster}_hz_per_v"] = 6e9
    result = loop.figures(params)
    other = 36 - faster
    assert result[f"bw_n{faster}_mhz"] > result[f"bw_n{other}_mhz"]
    far = max((result["bw_n16_mhz"], result["bw_n20_mhz"]), key=lambda b: abs(b - 9))
    assert result["bw_mhz"] == far
    assert result["peaking_db"] == result[f"peaking_n{faster}_db"]


# ---------------------------------------------------------------- phase step

def test_proportional_loop_step_decays_by_one_minus_wc_over_fref():
    # Cp small against the period: each edge's charge moves the next edge by Kvp Ip Rp e / (N fref)
    ip = 0.25 * 20 * 250e6 / (7e9 * 4e3)
    params = dict(kvp_hz_per_v=7e9, kvi_hz_per_v=0.0, ip_a=ip, ii_a=1e-9, rp_ohm=4e3, cp_f=1e-15,
                  ci_f=5e-12, ndiv=20, fref_hz=250e6)
    errors = loop.sampled_step_errors(8, params, 100e-12)
    assert errors == pytest.approx(100e-12 * 0.75 ** numpy.arange(8), rel=1e-6)


def test_step_sign_and_continuous_limit():
    params = loop.nominal()
    params["trim"] = 18
    times = numpy.arange(0, 2e-6, 4e-9)
    errors = loop.phase_step_response(times, params, 200e-12)
    assert errors[0] == pytest.approx(200e-12)
    assert errors[1] < errors[0]
    # continuous form: e = step / (1 + L), over s^2 (1 + s/wp): s^2 (1 + s/wp) + A s + C (1 + s/wp)
    g = loop.gains(params)
    a = g["kvp"] * g["ip"] * g["rp"] / g["ndiv"]
    c = g["kvi"] * g["ii"] / (g["ci"] * g["ndiv"])
    numerator = [1 / g["wp"], 1, 0, 0]
    denominator = [1 / g["wp"], 1, a + c / g["wp"], c]
    system = signal.lti(numerator, denominator)
    _, continuous = signal.step(system, T=times)
    continuous *= 200e-12
    assert numpy.max(numpy.abs(errors - continuous)) < 0.08 * 200e-12


@pytest.mark.parametrize("offset", [-5e6, 2e6])
def test_frequency_offset_moves_the_next_edge_by_offset_over_n_fref(offset):
    # vi alone carries the offset between edges: the next edge moves by -offset T / (N fref)
    params = loop.nominal()
    g = loop.gains(params)
    plain = loop.sampled_step_errors(3, params, 100e-12)
    shifted = loop.sampled_step_errors(3, params, 100e-12, offset)
    assert shifted[0] == pytest.approx(plain[0], abs=1e-18)
    move = -offset / (g["ndiv"] * g["fref"]) / g["fref"]
    assert shifted[1] - plain[1] == pytest.approx(move, rel=1e-6)
    # a slow ring holds the edges late, a fast one early
    assert (shifted[2] - plain[2]) * offset < 0


def test_frequency_offset_without_vi_gain_fail():
    params = dict(loop.nominal(), kvi_hz_per_v=0.0)
    with pytest.raises(LoopError):
        loop.sampled_step_errors(3, params, 100e-12, 1e6)
    with pytest.raises(LoopError):
        loop.sampled_step_errors(3, loop.nominal(), 100e-12, float("nan"))


def test_step_error_pct():
    measured = numpy.array([200, 150, 100, 50, 0]) * 1e-12
    model = numpy.array([200, 140, 100, 55, 0]) * 1e-12
    assert loop.step_error_pct(model, measured) == pytest.approx(5.0)
    assert loop.step_error_pct(measured, model) == pytest.approx(5.0)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("change", [
    dict(kvp_hz_per_v=None), dict(kvp_hz_per_v="fast"), dict(rp_ohm=-4e3), dict(ci_f=float("nan")),
    dict(trim=32), dict(trim=3.5), dict(ndiv=0), dict(iu_a=None)])
def test_bad_parameters_fail(change):
    params = loop.nominal()
    for key, value in change.items():
        if value is None:
            del params[key]
        else:
            params[key] = value
    with pytest.raises(LoopError):
        loop.figures(params) if "iu_a" in change else loop.open_loop([1e6], params)


def test_bad_inputs_fail():
    with pytest.raises(LoopError):
        loop.open_loop([0.0, 1e6], loop.nominal())
    with pytest.raises(LoopError):
        loop.trim_search([])
    with pytest.raises(LoopError):
        loop.trim_search([1, float("nan")])
    with pytest.raises(LoopError):
        loop.phase_step_response([1e-9, 0.0], dict(loop.nominal()), 1e-12)
    with pytest.raises(LoopError):
        loop.step_error_pct([1e-12, 2e-12], [1e-12])
    with pytest.raises(LoopError):
        loop.step_error_pct([1e-12], [0.0])
