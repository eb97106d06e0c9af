"""Jitter estimate tests."""

import math
import os
import pathlib
import resource
import sys
import time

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


# ---------------------------------------------------------------- runs at once

FAKE_NGSPICE = '''
import os, sys
deck = open(sys.argv[-1]).read().split()
events = os.environ["FAKE_EVENTS"]
name = os.path.basename(sys.argv[-1])
with open(events, "a") as stream:
    stream.write(f"+{name}\\n")
total = 0
for k in range(int(deck[deck.index("work") + 1])):
    total += k
print(" ".join(deck[deck.index("print") + 1:deck.index("exit")]))
with open(events, "a") as stream:
    stream.write(f"-{name}\\n")
sys.exit(int(deck[deck.index("exit") + 1]))
'''


def fake_runs(tmp_path, monkeypatch, slots):
    """Runs whose 'ngspice' is a stand-in: it counts to the deck's work figure, prints the deck's
    text and exits with the deck's code, and notes its start and end in an events file."""
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    events = tmp_path / "events"
    events.write_text("")
    monkeypatch.setenv("FAKE_EVENTS", str(events))
    cpu = {}
    return noise.Runs(tmp_path, cpu, slots, (sys.executable, str(fake), "-b")), cpu, events


def deck(text, work=200000, code=0):
    return f"work {work} print {text} exit {code}"


def most_at_once(events):
    running, most = 0, 0
    for line in events.read_text().split():
        running += 1 if line.startswith("+") else -1
        most = max(most, running)
    assert running == 0
    return most


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_runs_go_at_most_slots_at_once_and_each_returns_its_own_log(tmp_path, monkeypatch):
    runs, cpu, events = fake_runs(tmp_path, monkeypatch, 2)
    submitted = [runs.submit(f"r{k}", deck(f"value{k} = {k}")) for k in range(6)]
    texts = runs.wait(*submitted)
    runs.finish()
    for k, text in enumerate(texts):
        assert noise.printed_values(text, [f"value{k}"]) == {f"value{k}": k}
    assert most_at_once(events) <= 2
    assert runs.peak <= 2
    assert sorted(cpu) == [f"r{k}" for k in range(6)]
    assert all(seconds >= 0 for seconds in cpu.values())


def test_a_failed_or_garbled_run_fails_when_waited_for(tmp_path, monkeypatch):
    runs, _, _ = fake_runs(tmp_path, monkeypatch, 4)
    good = runs.submit("good", deck("v(out_p) = 1e-6"))
    code = runs.submit("code", deck("v(out_p) = 1e-6", code=1))
    error = runs.submit("error", deck("Error: no such vector onoise_spectrum"))
    assert "v(out_p)" in runs.wait(good)[0]
    with pytest.raises(NoiseError, match="exit code 1"):
        runs.wait(code)
    with pytest.raises(NoiseError, match="Error"):
        runs.wait(error)
    runs.finish()
    with pytest.raises(NoiseError, match="no log"):
        noise.check_run("absent", tmp_path / "absent.log", 0)


def test_a_thread_holds_a_slot_and_no_run_is_reaped_while_it_lives(tmp_path, monkeypatch):
    # the bench's simulator takes a run's CPU as the change of the reaped children's CPU: a run
    # of ours that ends while the thread lives must not add to it before the thread returns
    runs, cpu, events = fake_runs(tmp_path, monkeypatch, 2)
    submitted = {}

    def watch():
        before = children_cpu()
        while "first" not in submitted or submitted["first"]["process"] is None:
            time.sleep(0.01)
        os.waitid(os.P_PID, submitted["first"]["process"].pid, os.WEXITED | os.WNOWAIT)
        return before, children_cpu()

    start = children_cpu()
    job = runs.call("watch", watch)
    first = submitted["first"] = runs.submit("first", deck("first", work=2000000))
    second = runs.submit("second", deck("second", work=2000000))
    before, after = runs.result(job)
    assert after == before
    runs.wait(first, second)
    runs.finish()
    # with the thread alive, the two runs went one at a time
    assert events.read_text().split()[:2] == ["+first.sp", "-first.sp"]
    assert first["reaped"] and second["reaped"]
    assert cpu["first"] > 0
    assert children_cpu() - start == pytest.approx(cpu["first"] + cpu["second"], abs=1e-3)


def test_a_thread_error_is_raised_by_result(tmp_path, monkeypatch):
    runs, _, _ = fake_runs(tmp_path, monkeypatch, 2)

    def fails():
        raise NoiseError("ISF fit residual too large")

    with pytest.raises(NoiseError, match="residual"):
        runs.result(runs.call("isf", fails))
    with pytest.raises(NoiseError):
        noise.Runs(tmp_path, {}, 0)


def test_stop_ends_our_runs_and_reaps_them(tmp_path, monkeypatch):
    runs, cpu, _ = fake_runs(tmp_path, monkeypatch, 2)
    long = runs.submit("long", deck("never printed", work=10 ** 11))
    queued = [runs.submit(f"q{k}", deck("q")) for k in range(3)]
    runs.stop()
    assert long["reaped"] and long["process"].returncode < 0
    assert all(run["process"] is None or run["reaped"] for run in queued)
    assert "long" in cpu


# ---------------------------------------------------------------- pumps and PFD

def test_pump_currents_from_printed_values():
    up = "v(out_p) = 2.7108e-05\nv(out_i) = 1.0809e-05\n"
    dn = "v(out_p) = -2.7460e-05\nv(out_i) = -1.0979e-05\n"
    ip, ii = noise.pump_currents_from(up, dn)
    assert ip == pytest.approx(27.284e-6)
    assert ii == pytest.approx(10.894e-6)
    with pytest.raises(NoiseError, match="wrong sign"):
        noise.pump_currents_from(dn, up)
    with pytest.raises(NoiseError):
        noise.pump_currents_from(up, "v(out_p) = -2.7e-05\n")


def pulses(t, edges, width, vdd=0.7, ramp=5e-12):
    """0 to vdd pulses of the given width at mid-swing, linear ramps"""
    v = numpy.zeros_like(t)
    for edge in edges:
        rise = numpy.clip((t - edge) / ramp + 0.5, 0, 1)
        fall = numpy.clip((t - edge - width) / ramp + 0.5, 0, 1)
        v = numpy.maximum(v, vdd * (rise - fall))
    return v


def test_pfd_widths_read_the_pulse_on_the_last_edge():
    t = numpy.arange(0, noise.pfd_stop() + 0.05e-12, 0.1e-12)
    edges = [1e-9 + k / noise.FREF + 70e-12 for k in range(noise.PFD_CYCLES)]
    # the first pulse differs: only the last counts
    up = numpy.maximum(pulses(t, edges[:1], 50e-12), pulses(t, edges[1:], 34.6e-12))
    dn = numpy.maximum(pulses(t, edges[:1], 50e-12), pulses(t, edges[1:], 31.7e-12))
    widths = noise.pfd_widths({"time": t, "v(up)": up, "v(dn)": dn}, 0.7)
    assert widths["up"] == pytest.approx(34.6e-12, abs=0.01e-12)
    assert widths["dn"] == pytest.approx(31.7e-12, abs=0.01e-12)
    with pytest.raises(NoiseError, match="no dn pulse"):
        noise.pfd_widths({"time": t, "v(up)": up, "v(dn)": pulses(t, edges[:1], 50e-12)}, 0.7)
    short = t < noise.pfd_stop() - 0.2e-9
    with pytest.raises(NoiseError, match="ended early"):
        noise.pfd_widths({"time": t[short], "v(up)": up[short], "v(dn)": dn[short]}, 0.7)


def test_pfd_run_stops_after_the_second_edge():
    assert noise.PFD_CYCLES == 2
    assert noise.pfd_stop() == pytest.approx(1e-9 + 4e-9 + noise.PFD_TAIL)


# ---------------------------------------------------------------- the noise_plot bench

def bench_environment(monkeypatch, tmp_path, corner):
    for name, value in dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                            SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="0.7").items():
        monkeypatch.setenv(name, value)
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_bench_takes_its_corner_from_signoff_and_guesses_none(tmp_path, monkeypatch):
    # each refusal comes before any simulation
    monkeypatch.setattr(noise, "load_bench", lambda: pytest.fail("the bench went on"))
    bench_environment(monkeypatch, tmp_path, None)
    monkeypatch.setattr(sys, "argv", ["noise.py", "--plot", str(tmp_path)])
    assert noise.main() == 2
    bench_environment(monkeypatch, tmp_path, "../tt")
    assert noise.main() == 2
    bench_environment(monkeypatch, tmp_path, "ss_cold")
    monkeypatch.setattr(sys, "argv", ["noise.py", "--plot", str(tmp_path / "absent")])
    assert noise.main() == 2


def test_plot_is_named_and_labelled_with_its_corner(tmp_path, monkeypatch):
    f = numpy.geomspace(1e4, 1e9, 101)
    params = loop_params()
    output = {source: numpy.full_like(f, 1e-13) for source in noise.SOURCES}
    spectra = dict(f=f, output=output, params=loop.gains(params) | dict(fref_hz=noise.FREF,
                                                                        ndiv=noise.NDIV))
    titles = []
    from matplotlib.figure import Figure
    original = Figure.suptitle
    monkeypatch.setattr(Figure, "suptitle",
                        lambda figure, text, **kw: titles.append(text) or original(figure, text, **kw))
    path = tmp_path / "phase_noise_ss_cold.png"
    run = noise.run_label("ss_cold")
    noise.plot_phase_noise(spectra, path, "ss_cold", run)
    assert path.stat().st_size > 10000
    assert "at ss_cold" in titles[0] and "ESTIMATE" in titles[0] and run in titles[0]
    assert run.startswith("noise_plot bench (model/noise.py), corner ss_cold, commit ")
    assert "/" not in run.split("model/noise.py")[1]
