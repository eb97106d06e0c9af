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


# runs at once

class Starts:
    def __init__(self, starts):
        self.starts = starts


def test_starts_from_the_one_that_got_through():
    sim = Starts({"ring_band11": ("snapshot", "2p"), "ring_band7": ("plain", "2p"),
                  "ring_band3": ("klu", "1p")})
    starts = pump.spice.STARTS
    assert pump.spice.starts_from(sim, "ring_band11") == starts[starts.index("snapshot"):]
    assert pump.spice.starts_from(sim, "ring_band7") == pump.spice.STARTS
    assert pump.spice.starts_from(sim, "ring_band3") == ("klu", "gmin")
    with pytest.raises(KeyError):
        pump.spice.starts_from(sim, "ring_band9")


def test_a_seed_takes_the_nominal_point_as_its_nodeset():
    body = ["Vvi vi 0 0.35"]
    plain = pump.with_start(body, "plain", 0.7)
    assert plain[:1] == body and plain[-1].startswith(".nodeset ")
    assert "v(xbias.pcore)=" in plain[-1]
    seeded = pump.with_start(body, "klu", 0.7, {"vcm": 0.351, "xcpi.bias": 0.42})
    assert seeded[-1] == ".nodeset v(vcm)=0.351 v(xcpi.bias)=0.42"
    assert not any("xbias.pcore" in line for line in seeded)


def test_runner_counts_each_run_alone_within_its_slots(tmp_path):
    import threading
    deck = tmp_path / "divider.sp"
    deck.write_text("* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n"
                    "quit\n.endc\n.end\n")
    slots = threading.BoundedSemaphore(1)
    runner = pump.Runner(tmp_path, 0.7, "h.sp", "n.sp", slots)
    logfile, text, code, cpu = runner.ngspice("divider", deck)
    assert code == 0 and "v(b) = 7.5" in text.replace("\t", " ").replace("  ", " ")
    assert 0 <= cpu < 5 and runner.cpu == {"divider": cpu}
    runner.ngspice("divider", deck)
    assert runner.cpu["divider"] >= cpu
    assert slots.acquire(blocking=False)            # the slot was given back


# band_search

def halving(f, target, low, high):
    """The search by halves that band_search stands in for."""
    while high - low > 1:
        middle = (low + high) // 2
        if f(middle) < target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(f(band) - target))


def counted(curve):
    seen = []

    def f(band):
        seen.append(band)
        return curve[band]
    return f, seen


# the tt band trials of the bench before band_search (GHz at vi = vcm)
TT = {7: 4.3139, 9: 4.6806, 10: 4.8566, 11: 5.0287}


def test_band_search_at_tt_takes_three_runs():
    f, seen = counted(TT)
    assert pump.band_search(f, 5.0, 0, 15) == 11
    assert seen == [7, 11, 10]


def test_band_search_takes_the_nearer_of_the_pair():
    # pair (10, 11) both ways round: 4.98 is nearer than 5.03, 4.96 is not nearer than 5.03
    curve = [4.0 + 0.1 * k for k in range(10)] + [4.98, 5.03] + [5.2 + 0.1 * k for k in range(4)]
    assert pump.band_search(counted(curve)[0], 5.0, 0, 15) == 10
    curve[10] = 4.96
    assert pump.band_search(counted(curve)[0], 5.0, 0, 15) == 11


def test_band_search_at_the_ends():
    curve = [3.0 + 0.1 * k for k in range(16)]           # tops out at 4.5
    assert pump.band_search(counted(curve)[0], 5.0, 0, 15) == 15
    curve = [5.5 + 0.1 * k for k in range(16)]           # starts above
    assert pump.band_search(counted(curve)[0], 5.0, 0, 15) == 0


def test_band_search_finds_the_pair_halving_finds():
    rng = numpy.random.default_rng(7)
    runs, halved = 0, 0
    for _ in range(2000):
        steps = rng.uniform(0.01, 0.4, 15) * rng.choice([1, 1, 1, 3], 15)
        curve = list(numpy.concatenate(([0.0], numpy.cumsum(steps))) + rng.uniform(1, 5))
        target = rng.uniform(curve[0] - 1, curve[-1] + 1)
        f, seen = counted(curve)
        h, seen_h = counted(curve)
        assert pump.band_search(f, target, 0, 15) == halving(h, target, 0, 15)
        runs += len(set(seen))
        halved += len(set(seen_h))
    assert runs < halved


# the tt band trials of the bench on d306259 (GHz at vi = vcm)
TT_NOW = {7: 4.3727, 10: 4.9355, 11: 5.1133}


def test_band_search_from_the_first_band_at_tt_takes_two_runs():
    f, seen = counted(TT_NOW)
    assert pump.band_search(f, 5.0, 0, 15, pump.FIRST_BAND, pump.BAND_RATIO) == 10
    assert seen == [10, 11]
    f, seen = counted(TT_NOW)
    assert pump.band_search(f, 5.0, 0, 15) == 10
    assert seen == [7, 11, 10]


def test_band_search_from_a_first_band_finds_the_pair_halving_finds():
    rng = numpy.random.default_rng(11)
    for _ in range(2000):
        steps = rng.uniform(0.01, 0.4, 15) * rng.choice([1, 1, 1, 3], 15)
        curve = list(numpy.concatenate(([0.0], numpy.cumsum(steps))) + rng.uniform(1, 5))
        target = rng.uniform(curve[0] - 1, curve[-1] + 1)
        first = int(rng.integers(0, 16))
        ratio = float(rng.uniform(1.005, 1.2))
        f, seen = counted(curve)
        assert pump.band_search(f, target, 0, 15, first, ratio) == halving(
            counted(curve)[0], target, 0, 15)
        assert len(seen) == len(set(seen))


def test_band_search_interpolates_through_two_bands_at_ff_cold():
    # ff_cold trials of the bench (GHz at vi = vcm): from band 10 the ratio sends the search to
    # band 8, above the target, and the line through bands 8 and 10 to band 7, the pair's other end
    curve = {4: 4.0238, 7: 4.7840, 8: 5.0255, 10: 5.4916}
    f, seen = counted(curve)
    assert pump.band_search(f, 5.0, 0, 15, pump.FIRST_BAND, pump.BAND_RATIO) == 8
    assert seen == [10, 8, 7]


def test_band_search_ratio_places_the_second_trial():
    # a geometric bank, 4 % a band from 3.0 GHz at band 0: 5.0 GHz lies between bands 13 and 14
    curve = [3.0 * 1.04 ** k for k in range(16)]
    f, seen = counted(curve)
    assert pump.band_search(f, 5.0, 0, 15, 8, 1.04) == 13
    assert seen == [8, 13, 14]
    with pytest.raises(ValueError):
        pump.band_search(counted(curve)[0], 5.0, 0, 15, 8, 1.0)


def test_band_search_fails_on_a_garbled_frequency():
    curve = dict(TT)
    curve[11] = float("nan")
    with pytest.raises(MeasureError):
        pump.band_search(counted(curve)[0], 5.0, 0, 15)
    with pytest.raises(ValueError):
        pump.band_search(counted(TT)[0], 5.0, 7, 7)


# up_down_pct and window_change_pct

def test_up_down_match_of_unequal_currents():
    # 25.5 uA up against 25.0 uA down is 2 % high; swapped it reads low
    assert pump.up_down_pct(25.5e-6, 25.0e-6) == pytest.approx(2.0, rel=1e-9)
    assert pump.up_down_pct(25.0e-6, 25.5e-6) == pytest.approx(-1.9607843, rel=1e-6)


@pytest.mark.parametrize("up, down", [
    (25e-6, 0.0),
    (-25e-6, 25e-6),
    (25e-6, float("nan")),
    (float("inf"), 25e-6),
])
def test_up_down_match_bad_input_fails(up, down):
    with pytest.raises(MeasureError):
        pump.up_down_pct(up, down)


def test_window_change_takes_the_worst_end_with_its_sign():
    # 10 uA mid-window, 9.7 uA at one end and 10.1 uA at the other: -3 %
    assert pump.window_change_pct(10e-6, [9.7e-6, 10.1e-6]) == pytest.approx(-3.0, rel=1e-9)
    assert pump.window_change_pct(10e-6, [10.1e-6, 9.7e-6]) == pytest.approx(-3.0, rel=1e-9)
    assert pump.window_change_pct(10e-6, [10.4e-6, 9.8e-6]) == pytest.approx(4.0, rel=1e-9)
    assert pump.window_change_pct(10e-6, [9.8e-6, 10.4e-6]) == pytest.approx(4.0, rel=1e-9)


def test_window_change_is_relative_to_the_centre():
    # a factor of 2 between centre and ends reads 100 %, not 50 %
    assert pump.window_change_pct(5e-6, [10e-6]) == pytest.approx(100.0, rel=1e-9)
    assert pump.window_change_pct(10e-6, [5e-6]) == pytest.approx(-50.0, rel=1e-9)


@pytest.mark.parametrize("centre, ends", [
    (10e-6, []),
    (0.0, [10e-6]),
    (10e-6, [-9.9e-6, 10e-6]),
    (10e-6, [float("nan"), 10e-6]),
    (float("nan"), [10e-6]),
])
def test_window_change_bad_input_fails(centre, ends):
    with pytest.raises(MeasureError):
        pump.window_change_pct(centre, ends)


# seed_spread_pct

def test_seed_spread_of_known_matches():
    # matches of +2, -2, +4 and -5 % (mean -0.25) have a sample sigma of sqrt(48.75 / 3) and a
    # worst of -5 %
    pairs = [(1.02, 1.0), (0.98, 1.0), (1.04, 1.0), (0.95, 1.0)]
    sigma, worst = pump.seed_spread_pct(pairs)
    assert sigma == pytest.approx(math.sqrt(48.75 / 3), rel=1e-6)
    assert worst == pytest.approx(-5.0, rel=1e-6)


def test_seed_spread_needs_two_seeds():
    with pytest.raises(MeasureError):
        pump.seed_spread_pct([(1.0, 1.0)])


def test_seed_spread_refuses_a_wrong_sign():
    with pytest.raises(MeasureError):
        pump.seed_spread_pct([(1.0, 1.0), (-1.0, 1.0)])


def test_reference_and_feedback_drivers_alike():
    """ref_in and fb each come from a 30 ps source edge through buffers of the same sizes, so
    that the detector's two inputs see the same kind of edge."""
    lines = pump.clock_inputs([0.0], 0.7)

    def sizes(prefix):
        return [" ".join(line.split()[4:]) for line in lines if line.startswith(prefix)]

    assert sizes("Nref") == sizes("Nfb") and len(sizes("Nref")) == 4
    assert not any(line.startswith(("Rref", "Cref")) for line in lines)
    assert pump.FB_LEAD == 0.0


# the filter's values: the bench takes Rp, Cp and Ci from its own AC run of fagus_lf

import types  # noqa: E402

import blocks  # noqa: E402

VDD = 0.7


def filter_print(rp, cp, ci):
    """ngspice's prints of blocks.filter_values' deck: (vp, vi) at 1 kHz, vi at 1 MHz, vp at
    100 GHz."""
    return "\n".join([f"mag(v(vp)) = {abs(pump.filter_impedance(rp, cp, 1e3)):.9e}",
                      f"mag(v(vi)) = {1 / (2 * math.pi * 1e3 * ci):.9e}",
                      f"mag(v(vi)) = {1 / (2 * math.pi * 1e6 * ci):.9e}",
                      f"mag(v(vp)) = {abs(pump.filter_impedance(rp, cp, 1e11)):.9e}"]) + "\n"


def measured_filter(tmp_path, monkeypatch, rp, cp, ci):
    monkeypatch.setattr(blocks, "run_deck", lambda sim, name, lines: filter_print(rp, cp, ci))
    return blocks.filter_values(types.SimpleNamespace(workdir=tmp_path, vdd=VDD, cpu={}))


def lock_data(offsets, stop, step=1e-12):
    """A stand-in for a lock or spur run: ref and fb edges each cycle (fb late by the cycle's
    offset), a charge into vi and into vp over the gap between them, 10 and 25 uA, 30 ps up and dn
    pulses at every edge, vp with a 20 uV ripple and vcm still."""
    t = numpy.arange(0.0, stop, step)
    data = {"time": t, "v(vcm)": numpy.full_like(t, 0.35)}
    data["v(vp)"] = 0.35 + 20e-6 * numpy.cos(2 * math.pi * t / T)
    data["v(ref_in)"] = clock([pump.ref_edge(k) for k in range(len(offsets))], stop, step)[1]
    data["v(fb)"] = clock([pump.ref_edge(k) + d for k, d in enumerate(offsets)], stop, step)[1]
    ivi = numpy.zeros_like(t)
    ip = numpy.zeros_like(t)
    up = numpy.zeros_like(t)
    for k, d in enumerate(offsets):
        edge = pump.ref_edge(k) + 15e-12          # the ref pin's mid-swing crossing
        gap = d + 3e-12                           # a net charge that vanishes 3 ps early
        begin, end = sorted((edge, edge + gap))
        inside = (t >= begin) & (t < end)
        ivi[inside] = 10e-6 * numpy.sign(gap)
        ip[inside] = 25e-6 * numpy.sign(gap)
        up[(t >= edge) & (t < edge + 30e-12)] = VDD
    data.update({"i(vvi)": ivi, "i(vsense_p)": ip, "v(up)": up, "v(dn)": up.copy()})
    return data


class FakeRunner:
    """Simulator.run's stand-in: builds the deck from the plain start and returns the run's data."""

    def __init__(self, data):
        self.data = data
        self.decks = []

    def run(self, name, title, build, tstop, steps, vectors, starts=None):
        self.decks.append(build("plain"))
        return {name: self.data[name] for name in ["time"] + vectors}


def test_spur_run_reads_vi_through_the_ci_it_is_given(tmp_path, monkeypatch):
    nominal = measured_filter(tmp_path, monkeypatch, 4e3, 0.6e-12, 5e-12)
    fault = measured_filter(tmp_path, monkeypatch, 4e3, 0.6e-12, 0.5e-12)
    assert nominal["ci_f"] == pytest.approx(5e-12, rel=1e-6)
    assert fault["ci_f"] == pytest.approx(0.5e-12, rel=1e-6)
    data = lock_data((2e-12,) * pump.SPUR_CYCLES, pump.ref_edge(pump.SPUR_CYCLES - 1) + 3.4e-9)
    runner = FakeRunner(data)
    spur = pump.spur_run(runner, 0.38, 2e-12, VDD, nominal)
    faulty = pump.spur_run(runner, 0.38, 2e-12, VDD, fault)
    # vi's ripple is the charge train's fundamental through 1 / (j w Ci): ten times with a tenth
    start = pump.ref_edge(pump.SPUR_CYCLES - 1) - 0.8e-9
    current = pump.current_fundamental(data["time"], data["i(vvi)"], start, T)
    assert spur["vi1"] == pytest.approx(current / (2j * math.pi * pump.FREF * 5e-12), rel=1e-5)
    assert abs(faulty["vi1"]) == pytest.approx(10 * abs(spur["vi1"]), rel=1e-5)
    # vp's ripple is read from vp itself, whatever the filter's values
    assert faulty["vp1"] == spur["vp1"]
    assert abs(spur["vp1"]) == pytest.approx(20e-6, rel=0.01)
    assert pump.spur_dbc(7e9, 0, 2e9, faulty["vi1"], pump.FREF) == pytest.approx(
        pump.spur_dbc(7e9, 0, 2e9, spur["vi1"], pump.FREF) + 20, abs=1e-6)


def test_lock_run_reads_vp_and_vi_through_the_filter_it_is_given(tmp_path, monkeypatch):
    data = lock_data(pump.LOCK_OFFSETS, pump.ref_edge(len(pump.LOCK_OFFSETS) - 1) + 0.5e-9)
    runner = FakeRunner({**data})
    first = measured_filter(tmp_path, monkeypatch, 4e3, 0.6e-12, 5e-12)
    second = measured_filter(tmp_path, monkeypatch, 3.2e3, 0.45e-12, 0.5e-12)
    a = pump.lock_run(runner, "lock", 0.38, VDD, first)
    b = pump.lock_run(runner, "lock", 0.38, VDD, second)
    # the same run read through two filters: the currents and offsets are the run's, the ripples
    # follow Rp || Cp and Ci (vcm is still, so vp's ripple is the pump's current through Rp || Cp)
    assert a["offset"] == b["offset"] == pytest.approx(-3e-12, abs=0.2e-12)
    assert a["ii_up"] == b["ii_up"] == pytest.approx(10e-6, rel=1e-3)
    ratio = (pump.filter_impedance(3.2e3, 0.45e-12, pump.FREF)
             / pump.filter_impedance(4e3, 0.6e-12, pump.FREF))
    assert b["vp1"] / a["vp1"] == pytest.approx(ratio, rel=1e-5)
    assert b["vi1"] / a["vi1"] == pytest.approx(10, rel=1e-5)


def test_the_bench_holds_no_typed_in_filter():
    for name in ("RP", "CP", "CI"):
        assert not hasattr(pump, name)

