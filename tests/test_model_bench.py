"""Model bench function tests: the parameters it measures at the corner and the gate of its run."""

import importlib.util
import pathlib
import sys
import types

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import loop  # noqa: E402
from blocks import BlockError  # noqa: E402
from loop import BenchError  # noqa: E402


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


run_logic = module("run_logic", ROOT / "model" / "run_logic.py")
sys.modules["run_logic"] = run_logic
rnm_cases = module("rnm_cases", ROOT / "model" / "rnm_cases.py")

VDD = 0.7
PS = 1e-12


# ---------------------------------------------------------------- sampler offset

def test_offset_is_the_midpoint_of_the_flip():
    pairs = [(-4 * PS, 1), (-2 * PS, 1), (0.0, 1), (2 * PS, 1), (4 * PS, 0), (6 * PS, 0)]
    assert blocks.sampler_offset(pairs) == pytest.approx(3 * PS)


def test_offset_takes_the_pairs_in_order_of_the_data_edge():
    pairs = [(6 * PS, 0), (-4 * PS, 1), (4 * PS, 0), (-2 * PS, 1)]
    assert blocks.sampler_offset(pairs) == pytest.approx(1 * PS)


@pytest.mark.parametrize("levels", [[1, 1, 1, 1], [0, 0, 0, 0], [0, 0, 1, 1], [1, 0, 1, 0],
                                    [1, 0, 0, 1]])
def test_offset_needs_one_flip_from_one_to_zero(levels):
    pairs = [(k * 2 * PS, q) for k, q in enumerate(levels)]
    with pytest.raises(BlockError):
        blocks.sampler_offset(pairs)


def test_offset_needs_two_decisions():
    with pytest.raises(BlockError):
        blocks.sampler_offset([(0.0, 1)])


def sampler_waves(offsets, flip, period=4e-9, first=1e-9, edge=20 * PS, step=0.5 * PS):
    """clk rising at first + k period; d rising offsets[k] after it for half a period; q set
    50 ps after the clock edge to whether the data edge came before flip"""
    t = numpy.arange(0.0, first + len(offsets) * period, step)
    clk = numpy.zeros_like(t)
    d = numpy.zeros_like(t)
    q = numpy.zeros_like(t)
    for k, offset in enumerate(offsets):
        edge_at = first + k * period
        clk += numpy.interp(t, [edge_at - edge / 2, edge_at + edge / 2, edge_at + period / 2 - edge / 2,
                                edge_at + period / 2 + edge / 2], [0, VDD, VDD, 0], left=0, right=0)
        rise = edge_at + offset
        d += numpy.interp(t, [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2,
                              rise + period / 2 + edge / 2], [0, VDD, VDD, 0], left=0, right=0)
        q[t >= edge_at + 50 * PS] = VDD if offset <= flip else 0.0
    return t, clk, d, q


def test_decisions_read_from_the_waves():
    offsets = [(-10 + 2 * k) * PS for k in range(11)]
    t, clk, d, q = sampler_waves(offsets, 3 * PS)
    pairs = blocks.sampler_decisions(t, clk, d, q, VDD)
    assert [dt for dt, _ in pairs] == pytest.approx(offsets, abs=0.05 * PS)
    assert [level for _, level in pairs] == [int(o <= 3 * PS) for o in offsets]
    assert blocks.sampler_offset(pairs) == pytest.approx(3 * PS, abs=0.1 * PS)


def test_decision_between_levels_fails():
    t, clk, d, q = sampler_waves([-2 * PS, 2 * PS], 0.0)
    q[:] = 0.5 * VDD
    with pytest.raises(BlockError):
        blocks.sampler_decisions(t, clk, d, q, VDD)


def test_sampler_deck_steps_the_data_edge():
    lines, stop = blocks.sampler_offset_deck(VDD, 3)
    source = next(line for line in lines if line.startswith("Vdat "))
    values = [float(v) for v in source[source.index("(") + 1:-1].split()]
    rises = values[2::8]
    assert rises == pytest.approx([blocks.SAMPLER_FIRST - blocks.SAMPLER_SPAN + k * (
        blocks.SAMPLER_PERIOD + blocks.SAMPLER_STEP) for k in range(3)])
    assert stop == pytest.approx(blocks.SAMPLER_FIRST + 3 * blocks.SAMPLER_PERIOD)
    names = [line.split()[0] for line in lines if line and line[0] in "VNC"]
    assert len(names) == len(set(names))


# ---------------------------------------------------------------- pumps' down/up ratios

def test_dn_ratios_at_the_trim_code():
    table = {"up": {16: (25e-6, 10e-6)}, "dn": {16: (-25.5e-6, -9.9e-6)}}
    ratio_p, ratio_i = blocks.dn_ratios(table, 16)
    assert ratio_p == pytest.approx(1.02)
    assert ratio_i == pytest.approx(0.99)


def test_dn_ratio_with_a_wrong_sign_fails():
    with pytest.raises(BlockError):
        blocks.dn_ratios({"up": {16: (25e-6, 10e-6)}, "dn": {16: (25e-6, -10e-6)}}, 16)


# ---------------------------------------------------------------- drift

HEADER = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n"


def test_header_temperature_and_its_copy():
    assert loop.header_temperature(HEADER) == 25
    other = loop.header_at(HEADER, 55)
    assert loop.header_temperature(other) == 55
    assert other.replace(".temp 55", ".temp 25") == HEADER
    with pytest.raises(BenchError):
        loop.header_temperature("* no temperature\n.param vdd=0.7\n")


@pytest.mark.parametrize("temp, other", [(25, 55), (-40, -10), (125, 95), (27, 57)])
def test_other_temperature_toward_the_middle(temp, other):
    assert loop.other_temperature(temp) == other


def test_analysis_temperature_read_from_the_log():
    text = "Circuit: * x\nDoing analysis at TEMP = 55.000000 and TNOM = 27.000000\n"
    assert loop.analysis_temperature(text) == 55
    assert loop.analysis_temperature(text + text) == 55
    with pytest.raises(BenchError):
        loop.analysis_temperature("Circuit: * x\n")
    with pytest.raises(BenchError):
        loop.analysis_temperature(text + text.replace("55.0", "25.0"))


def test_drift_arithmetic():
    assert loop.drift_ppm_per_c(5e9, 25, 5e9 * (1 + 30 * 136.8e-6), 55) == pytest.approx(136.8)
    assert loop.drift_ppm_per_c(5e9, 125, 5e9 * (1 - 30 * 100e-6), 95) == pytest.approx(100.0)
    with pytest.raises(BenchError):
        loop.drift_ppm_per_c(5e9, 25, 5.1e9, 25)
    with pytest.raises(BenchError):
        loop.drift_ppm_per_c(0.0, 25, 5.1e9, 55)


# ---------------------------------------------------------------- N = 16 gains

def test_step_gains():
    kvi, kvp = loop.step_gains([4.0e9, 4.1e9, 4.34e9], 0.04, 0.03)
    assert kvi == pytest.approx(2.5e9)
    assert kvp == pytest.approx(8e9)
    with pytest.raises(BenchError):
        loop.step_gains([4.0e9, 3.9e9, 4.2e9], 0.04, 0.03)


def test_trial_centre_inside_the_window():
    assert loop.trial_centre(4.0e9, 3.97e9, 0.35, 2.0e9, VDD) == pytest.approx(0.365)
    low = 0.35 * VDD + loop.VI_STEP / 2
    high = 0.65 * VDD - loop.VI_STEP / 2
    assert loop.trial_centre(4.0e9, 4.5e9, 0.35, 2.0e9, VDD) == pytest.approx(low)
    assert loop.trial_centre(4.0e9, 3.5e9, 0.35, 2.0e9, VDD) == pytest.approx(high)


def test_model_values_carry_the_gains_bands_and_drift():
    ring = dict(band=10, table=[2.8e9 + 0.2e9 * b for b in range(16)])
    params = dict(kvp_hz_per_v=7.4e9, kvi_hz_per_v=2.15e9, kvi_n16_hz_per_v=2.5e9,
                  kvp_n16_hz_per_v=8.5e9)
    extra = dict(pfd_reset_s=33e-12, force_share=0.25)
    own = dict(vref=dict(vcm=0.35, vwlo=0.245, vwhi=0.455), sampler_offset=6.8e-12)
    more = dict(n16=dict(band=5), drift=dict(drift_ppm_per_c=136.8, temp_nom_c=25.0))
    table = {"up": {loop.TRIM: (25e-6, 10e-6)}, "dn": {loop.TRIM: (-25e-6, -10e-6)}}
    values = loop.model_values(ring, params, extra, own, more, table)
    assert (values["kv_band"], values["kv_n16_band"]) == (10, 5)
    assert values["drift_ppm_per_c"] == 136.8 and values["temp_nom_c"] == 25.0
    assert values["band15_hz"] == pytest.approx(5.8e9)
    converted, _ = run_logic.model_parameters("".join(f"{k} = {v}\n" for k, v in values.items()))
    assert converted["kvi_n16_ghz_per_v"] == pytest.approx(2.5)
    assert converted["kvp_ghz_per_v"] == pytest.approx(7.4)
    assert converted["sampler_offset_ps"] == pytest.approx(6.8)
    assert converted["vwlo_v"] == 0.245 and converted["cp_i_dn_ratio"] == 1.0


# ---------------------------------------------------------------- divider at the visited frequencies

def test_divider_frequencies_rounded_outward():
    low, high = loop.divider_frequencies(2.838209, 5.660601)
    assert (low, high) == pytest.approx((2.8e9, 5.7e9))
    assert loop.divider_frequencies(2.838209, 5.660601, 1e6) == pytest.approx((2.838e9, 5.661e9))
    with pytest.raises(BenchError):
        loop.divider_frequencies(5.0, 4.0)


def test_ring_low_level_between_bands():
    table, lows = [3.0e9, 2.0e9, 4.0e9], [0.34, 0.36, 0.30]
    assert loop.ring_low_at(table, lows, 2.5e9) == pytest.approx(0.35)
    assert loop.ring_low_at(table, lows, 5.0e9) == pytest.approx(0.30)


def timing(freq, ndiv, delay, lead=4, release=1e-9):
    """A divider run's ring edges after the release and its first fb edge, delay after ring edge
    ndiv - lead"""
    period = 1 / freq
    clock = release + period / 2 + period * numpy.arange(40)
    return clock, float(clock[ndiv - lead - 1] + delay), ndiv


@pytest.mark.parametrize("delay", [100 * PS, 250 * PS])
def test_divider_delay_from_two_frequencies(delay):
    lead, delays = loop.divider_delay([timing(2.84e9, 20, delay), timing(5.66e9, 20, delay)])
    assert lead == 4
    assert delays == pytest.approx([delay, delay])


@pytest.mark.parametrize("lead", [3, 4, 5])
def test_divider_delay_from_two_ratios(lead):
    # the low frequency at N = 16, the high one at N = 20: the first fb edge follows edge N - lead
    low, high = timing(2.84e9, 16, 120 * PS, lead), timing(5.66e9, 20, 118 * PS, lead)
    found, delays = loop.divider_delay([low, high])
    assert found == lead
    assert delays == pytest.approx([120 * PS, 118 * PS])


def test_divider_delay_needs_two_runs():
    with pytest.raises(BenchError):
        loop.divider_delay([timing(2.84e9, 20, 100 * PS)])


def test_divider_delay_fb_before_every_ring_edge_fails():
    clock = 1e-9 + numpy.arange(40) * 2e-10
    with pytest.raises(BenchError):
        loop.divider_delay([(clock, 0.5e-9, 20), (clock, 3e-9, 16)])


# ---------------------------------------------------------------- the gate

def test_violations_count_read():
    assert run_logic.model_violations({"violations": 3.0}) == 3
    for values in ({}, {"violations": 1.5}, {"violations": -1.0}):
        with pytest.raises(run_logic.ModelRunError):
            run_logic.model_violations(values)


def test_run_logic_fails_after_printing_the_count(monkeypatch, capsys, tmp_path):
    values = dict(false_flags=0, detect_cycles=352, search_fmax_ghz=5.1, search_fmin_ghz=2.8,
                  violations=4, model_violations=4)
    monkeypatch.setattr(run_logic, "run", lambda *args: values)
    monkeypatch.setattr(sys, "argv", ["run_logic.py", str(tmp_path / "p.txt")])
    assert run_logic.main() == 1
    assert "model_violations = 4" in capsys.readouterr().out
    monkeypatch.setattr(run_logic, "run", lambda *args: dict(values, model_violations=0))
    assert run_logic.main() == 0


LOGIC_OUTPUT = """false_flags = 0
detect_cycles = 352
search_fmax_ghz = 5.14758
search_fmin_ghz = 2.83821
count_fmin_ghz = 2.83821
count_fmax_ghz = 5.6606
count_fmin_state = 2
count_fmax_state = 5
model_violations = {count}
"""


def fake_logic(monkeypatch, tmp_path, text, code):
    def run(args, cwd, printed, stream):
        printed.write(text)
        printed.flush()
        return code, 1.0
    monkeypatch.setattr(loop, "run_process", run)
    return types.SimpleNamespace(workdir=tmp_path, cpu={})


def test_bench_takes_a_fired_assertion_as_a_figure(monkeypatch, tmp_path):
    sim = fake_logic(monkeypatch, tmp_path, LOGIC_OUTPUT.format(count=7), 1)
    assert loop.logic_run(sim, tmp_path / "p.txt", "x", 20)["model_violations"] == 7


@pytest.mark.parametrize("text, code", [
    (LOGIC_OUTPUT.format(count=0), 1),
    ("", 1),
    (LOGIC_OUTPUT.format(count=0).replace("count_fmax_ghz = 5.6606\n", ""), 0),
    (LOGIC_OUTPUT.format(count=0).replace("model_violations = 0\n", ""), 0)])
def test_bench_fails_a_logic_run_it_cannot_read(monkeypatch, tmp_path, text, code):
    sim = fake_logic(monkeypatch, tmp_path, text, code)
    with pytest.raises(BenchError):
        loop.logic_run(sim, tmp_path / "p.txt", "x", 20)


# ---------------------------------------------------------------- generated parameter files

OUTCOME = ("# model_violations = {count}: {count} model assertions on this file and 0 divider "
           "miscounts at the visited frequencies\n")
PARAMS = ("# model bench (bench/loop.py --model), corner ss_cold, commit 3aa97a5c1d2e, 2026-12-23\n"
          "kvp_hz_per_v = 5.5e9\nndiv = 20\ntrim = 16\ndiv_fmin_hz = 1.7e9\nkv_band = 12\n"
          + OUTCOME.format(count=0))


def test_case_file_first_line_and_names():
    corner, text = rnm_cases.case_text(PARAMS)
    lines = text.splitlines()
    assert corner == "ss_cold"
    assert lines[0] == ("# generated by model/rnm_cases.py (make rnm-cases) from the model bench run "
                        "at ss_cold, commit 3aa97a5c1d2e, 2026-12-23: do not edit")
    assert lines[1:] == ["kvp_ghz_per_v = 5.5", "div_fmin_ghz = 1.7", "kv_band = 12"]


@pytest.mark.parametrize("first", [
    "# model bench (bench/loop.py --model), corner tt, commit 3aa97a5c1d2e-dirty, 2026-12-23",
    "# model bench (bench/loop.py --model), corner tt, commit unknown, 2026-12-23",
    "kvp_hz_per_v = 5.5e9", ""])
def test_case_file_needs_a_clean_run(first):
    with pytest.raises(rnm_cases.CaseError):
        rnm_cases.case_text(first + "\n" + PARAMS.split("\n", 1)[1])


@pytest.mark.parametrize("text", [PARAMS.replace(OUTCOME.format(count=0), ""),
                                  PARAMS.replace(OUTCOME.format(count=0), OUTCOME.format(count=2))])
def test_case_file_needs_a_run_that_passed(text):
    with pytest.raises(rnm_cases.CaseError):
        rnm_cases.case_text(text)


def test_case_file_from_a_folder(tmp_path):
    folder = tmp_path / "spec" / "model" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text(PARAMS)
    assert rnm_cases.parameter_files([tmp_path]) == [folder / "model_params.txt"]
    with pytest.raises(rnm_cases.CaseError):
        rnm_cases.parameter_files([tmp_path / "none"])
