"""Jitter estimate tests."""

import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import loop, noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

PERIOD = 200e-12


# ---------------------------------------------------------------- integration

def test_flat_spectrum_integrates_to_known_jitter():
    # L = -100 dBc/Hz flat over 100 kHz-100 MHz at 5 GHz: sqrt(2e-10 * 99.9e6) / (2 pi 5e9)
    f = numpy.geomspace(1e4, 1e9, 200)
    s_phi = numpy.full_like(f, 2e-10)
    expected = math.sqrt(2e-10 * (100e6 - 100e3)) / (2 * math.pi * 5e9)
    assert noise.jitter_seconds(f, s_phi, 5e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(4.4988e-12, rel=1e-4)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = numpy.geomspace(1e4, 1e9, 300)
    s_phi = 1e2 / f ** 2
    expected = math.sqrt(1e2 * (1 / 100e3 - 1 / 100e6)) / (2 * math.pi * 5e9)
    assert noise.jitter_seconds(f, s_phi, 5e9) == pytest.approx(expected, rel=1e-4)


def test_dbc_is_half_the_phase_density():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


@pytest.mark.parametrize("f, s_phi", [
    ([1e4, 1e9], [1e-10]),
    ([1e9, 1e4], [1e-10, 1e-10]),
    ([1e4, 1e9], [1e-10, -1e-10]),
    ([1e4, 1e9], [1e-10, float("nan")]),
    ([1e6, 1e9], [1e-10, 1e-10]),
])
def test_bad_spectra_fail(f, s_phi):
    with pytest.raises(NoiseError):
        noise.jitter_seconds(numpy.array(f), numpy.array(s_phi), 5e9)


# ---------------------------------------------------------------- impulse sensitivity

def known_isf(x):
    """rad/C: a mean of -0.01 rad/fC and a swing of 0.03 rad/fC"""
    return (-0.01 + 0.03 * numpy.sin(2 * math.pi * x)) * 1e15


def synthetic_edges(kicks, period=PERIOD, count=4, stop=None):
    """Edge series of a ring whose kicks shift its edges by -h q T / (2 pi)."""
    stop = stop or kicks[-1][0] + 4 * period
    offsets = [10e-12, 60e-12, 110e-12, 160e-12][:count]
    series = []
    for offset in offsets:
        edges = []
        time = offset
        while time < stop:
            shift = 0.0
            origin = offsets[0]
            for kick_time, charge in kicks:
                if kick_time < time:
                    phase = ((kick_time - origin - shift) / period) % 1
                    shift += -known_isf(phase) * charge * period / (2 * math.pi)
            edges.append(time + shift)
            time += period
        series.append(numpy.array(edges))
    return series


def schedule(count=24, charge=3e-15):
    return [(1e-9 + k * (3 + 1 / count) * PERIOD, charge * (1 if (k // 1) % 2 == 0 else -1))
            for k in range(count)]


def test_isf_from_a_synthetic_phase_record():
    kicks = schedule()
    series = synthetic_edges(kicks)
    fit = noise.fit_kicks(series, [k[0] for k in kicks], PERIOD)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-9)
    phases = noise.kick_phases(fit, [k[0] for k in kicks])
    h = noise.isf_from_kicks(fit, [k[1] for k in kicks])
    assert h == pytest.approx(known_isf(phases), rel=1e-6, abs=1e9)
    rms, mean = noise.isf_summary(phases, h)
    assert mean == pytest.approx(-0.01e15, rel=0.02)
    assert rms == pytest.approx(math.sqrt(0.01 ** 2 + 0.03 ** 2 / 2) * 1e15, rel=0.02)


def test_isf_sign_follows_the_edge_shift():
    # a positive kick that makes later edges come earlier is a positive sensitivity
    kicks = [(1e-9, 3e-15)]
    fit = dict(period=PERIOD, offsets=numpy.zeros(1), shifts=numpy.array([-1e-12]))
    assert noise.isf_from_kicks(fit, [k[1] for k in kicks])[0] > 0


def test_fit_fails_on_a_missing_edge_or_a_kick_with_no_edges_after_it():
    kicks = schedule(6)
    series = synthetic_edges(kicks)
    broken = [numpy.delete(series[0], 5)] + series[1:]
    with pytest.raises(NoiseError):
        noise.fit_kicks(broken, [k[0] for k in kicks], PERIOD)
    late = [k[0] for k in kicks] + [series[0][-1] + PERIOD]
    with pytest.raises(NoiseError):
        noise.fit_kicks(series, late, PERIOD)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(noise.fit_kicks(series, [k[0] for k in kicks], PERIOD), [1e-15])


def test_crossings_ignore_a_glitch_on_an_edge():
    t = numpy.linspace(0, 1e-9, 10001)
    v = 0.5 + 0.2 * numpy.sin(2 * math.pi * 5e9 * t)
    # a glitch across the level just after the rising crossing at 200 ps
    glitch = (t > 200.5e-12) & (t < 201.5e-12)
    v[glitch] = 0.49
    rises = noise.crossings(t, v, 0.5, 0.05, "rise")
    falls = noise.crossings(t, v, 0.5, 0.05, "fall")
    assert rises == pytest.approx(numpy.arange(1, 5) * 200e-12, abs=0.2e-12)
    assert falls == pytest.approx(numpy.arange(0, 5) * 200e-12 + 100e-12, abs=0.2e-12)


def test_cyclostationary_noise_known_answers():
    f = numpy.array([1e6, 1e7])
    grid_h = numpy.full(8, 2e13)
    white = numpy.full(8, 1e-22)
    none = numpy.zeros((8, 2))
    expected = 2e13 ** 2 * 1e-22 / (2 * math.pi * f) ** 2
    assert noise.cyclostationary_phase_noise(f, grid_h, white, none) == pytest.approx(expected)
    # slow noise through an ISF of zero mean reaches no phase
    swing = 2e13 * numpy.sin(2 * math.pi * numpy.arange(8) / 8)
    slow = numpy.full((8, 2), 1e-20)
    assert noise.cyclostationary_phase_noise(f, swing, numpy.zeros(8), slow) == pytest.approx(
        [0, 0], abs=1e-30)
    # and through a constant one as FM
    assert noise.cyclostationary_phase_noise(f, grid_h, numpy.zeros(8), slow) == pytest.approx(
        2e13 ** 2 * 1e-20 / (2 * math.pi * f) ** 2)


# ---------------------------------------------------------------- loop transfers

def loop_params():
    params = loop.nominal()
    params["trim"] = 18
    return params


def test_reference_gains_n_squared_in_band_and_ring_passes_out_of_band():
    f = numpy.array([1e3, 1e9])
    flat = numpy.ones(2)
    inputs = {source: flat for source in noise.SOURCES}
    out = noise.output_phase_noise(f, loop_params(), inputs)
    assert out["reference"][0] == pytest.approx(400, rel=1e-3)
    assert out["ring"][1] == pytest.approx(1, rel=1e-3)
    assert out["ring"][0] < 1e-6


def test_rp_noise_out_of_band_is_the_free_oscillator_fm():
    # above the loop and below wp: S_phi = Kvp^2 S_v / f^2
    f = numpy.array([5e8])
    params = dict(loop_params(), cp_f=0.0)
    inputs = {source: numpy.zeros(1) for source in noise.SOURCES}
    inputs["rp"] = numpy.array([1e-16])
    out = noise.output_phase_noise(f, params, inputs)
    assert out["rp"][0] == pytest.approx(7.40e9 ** 2 * 1e-16 / 5e8 ** 2, rel=1e-3)


def test_divider_floor_gives_the_stated_jitter():
    f = numpy.geomspace(1e4, 1e9, 400)
    params = loop_params()
    floor = noise.divider_floor(f, params)
    inputs = {source: numpy.zeros_like(f) for source in noise.SOURCES}
    inputs["divider"] = floor
    out = noise.output_phase_noise(f, params, inputs)
    assert noise.jitter_seconds(f, out["divider"], 5e9) == pytest.approx(0.5e-12, rel=1e-9)


# ---------------------------------------------------------------- netlists and logs

RING = """* a small ring
.subckt fagus_ring vp vi band0 nbank rst outp outn vdd vss
Nmain_p2 p2 p1 tail vss nmos_slvt nfin=4 l=42n
NPmain_p2 p2 p1 vdd vdd pmos_lvt nfin=2 l=42n
Nkeep_p2 p2 n2 tail vss nmos_slvt nfin=2 l=42n
+ 
NPkeep_p2 p2 n2 vdd vdd pmos_lvt nfin=1 l=42n
Nload_p2 vss p2 vss vss nmos_rvt nfin=4 l=42n
Nmain_p1 p1 outp tail vss nmos_slvt nfin=4 l=42n
NPmain_p1 p1 outp vdd vdd pmos_lvt nfin=2 l=42n
Nswitch tail band0 drain0 vss nmos_lvt nfin=2 l=21n
Nbank drain0 nbank vss vss nmos_rvt nfin=2 l=42n
Nvi tail vi deg_i vss nmos_slvt nfin=2 l=42n
Rvi deg_i vss {1k*rscale}
Cw_p2 p2 vss {cwire}
.ends fagus_ring
"""


def test_ring_groups_of_a_small_ring():
    groups = noise.ring_groups(RING)
    assert sorted(d["name"] for d in groups["up"]) == ["NPkeep_p2", "NPmain_p2"]
    assert sorted(d["name"] for d in groups["down"]) == ["Nkeep_p2", "Nmain_p2"]
    assert sorted(d["name"] for d in groups["tail"]) == ["Nbank", "Nswitch", "Nvi", "Rvi"]
    assert groups["internal"] == {"drain0", "deg_i"}
    assert {"p1", "p2", "n2", "tail", "nbank", "band0", "vi"} <= groups["held"]


def test_missing_subcircuit_or_node_fails():
    with pytest.raises(NoiseError):
        noise.ring_groups(RING.replace("fagus_ring", "other_ring"))
    with pytest.raises(NoiseError):
        noise.ring_groups(RING.replace(".ends fagus_ring", ""))
    with pytest.raises(NoiseError):
        noise.ring_groups(RING, node="p7")


def test_corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.include x.pm\n.option seed=1\n.temp 125\n.param vdd=0.665\n"
                      ".param rscale=1.2\n.param cscale=1.1\n.param cwire=0.165e-15\n")
    assert noise.read_corner(header) == dict(temp=125.0, vdd=0.665, rscale=1.2, cscale=1.1,
                                             cwire=0.165e-15)
    header.write_text("* garbled\n.temp 125\n.param vdd=0.665\n")
    with pytest.raises(NoiseError):
        noise.read_corner(header)


def test_printed_values_and_tables(tmp_path):
    assert noise.printed_values("v(out_p) = 2.5e-05\n", ["v(out_p)"]) == {"v(out_p)": 2.5e-05}
    with pytest.raises(NoiseError):
        noise.printed_values("v(out_p) = 2.5e-05\n", ["v(out_i)"])
    table = tmp_path / "noise.txt"
    table.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 2e-12\n")
    assert noise.read_table(table, ["onoise_spectrum"])["onoise_spectrum"][1] == 2e-12
    with pytest.raises(NoiseError):
        noise.read_table(table, ["onoise_x"])
    table.write_text("frequency onoise_spectrum\n1e3 1e-12 5\n")
    with pytest.raises(NoiseError):
        noise.read_table(table, [])
    with pytest.raises(NoiseError):
        noise.read_table(tmp_path / "absent.txt", [])


def test_estimate_needs_the_whole_ring_characterisation(tmp_path):
    with pytest.raises(NoiseError):
        noise.estimate("header", "netlist", 0.7, tmp_path, dict(band=11, vi=0.35, kvp=7e9), {})


def test_kicks_alternate_in_sign_and_walk_the_cycle():
    kicks = noise.kick_schedule(PERIOD)
    assert len(kicks) == noise.KICKS
    for node in (noise.KICK_NODE, noise.KICK_TAIL):
        charges = [k[2] for k in kicks if k[1] == node]
        assert sum(charges) == pytest.approx(0, abs=1e-20)
        assert all(a * b < 0 for a, b in zip(charges[::2], charges[1::2]))
        times = numpy.array([k[0] for k in kicks if k[1] == node])
        phases = numpy.mod((times - times[0]) / PERIOD, 1)
        assert numpy.sort(phases) == pytest.approx(numpy.arange(phases.size) / phases.size)
