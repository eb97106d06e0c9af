"""Measurements of the CML cell's margin bench and its report, on signals with known answers."""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import cml_wire  # noqa: E402
import cml_wire_report  # noqa: E402
import measure  # noqa: E402

T = numpy.linspace(0, 10e-9, 200001)


def clock(freq, delay=0.0):
    """differential clock: p - n = sin, rising through zero at delay + k / freq"""
    wave = numpy.sin(2 * numpy.pi * freq * (T - delay))
    return 0.5 + 0.2 * wave, 0.5 - 0.2 * wave


def test_output_ratio_divide_by_two_and_three():
    for divide in (2, 3):
        outp, outn = clock(5e9 / divide)
        ratios = cml_wire.output_ratio(T, outp, outn, 5e9, 1e-9)
        assert ratios == pytest.approx(divide, abs=1e-3)
        assert cml_wire.divides_by(ratios, divide)
        assert not cml_wire.divides_by(ratios, 5 - divide)


def test_output_ratio_swapped_outputs_same_period():
    outp, outn = clock(2.5e9)
    assert cml_wire.output_ratio(T, outn, outp, 5e9, 1e-9) == pytest.approx(2, abs=1e-3)


def test_divides_by_needs_two_periods_and_every_one_right():
    assert not cml_wire.divides_by([2.0], 2)
    assert not cml_wire.divides_by([], 2)
    assert not cml_wire.divides_by([2.0, 3.0, 2.0], 2)
    assert not cml_wire.divides_by([3.0, 2.0], 2)
    assert cml_wire.divides_by([2.1, 1.9], 2)


def test_clock_to_output_known_delay():
    inp, inn = clock(5e9)
    outp, outn = clock(2.5e9, delay=30e-12)
    assert cml_wire.clock_to_output(T, inp, inn, outp, outn, 1e-9) == pytest.approx(30e-12, abs=0.2e-12)
    # a factor of two in the delay shows
    outp, outn = clock(2.5e9, delay=60e-12)
    assert cml_wire.clock_to_output(T, inp, inn, outp, outn, 1e-9) == pytest.approx(60e-12, abs=0.2e-12)


def test_clock_to_output_fails_without_output():
    inp, inn = clock(5e9)
    flat = numpy.full_like(T, 0.5)
    with pytest.raises(measure.MeasureError):
        cml_wire.clock_to_output(T, inp, inn, flat, flat, 1e-9)


def test_self_frequency_and_none():
    outp, outn = clock(7e9)
    assert cml_wire.self_frequency(T, outp, outn, 2e-9, 10e-9) == pytest.approx(7e9, rel=1e-3)
    flat = numpy.full_like(T, 0.5)
    assert cml_wire.self_frequency(T, flat, flat, 2e-9, 10e-9) == 0.0


def test_walk_stops_at_first_failure_both_orders():
    best, tried = cml_wire.walk((6.5, 8, 9, 10), lambda f: f <= 8)
    assert best == 8 and tried == {6.5: True, 8: True, 9: False}
    best, tried = cml_wire.walk((2.0, 1.5, 1.0), lambda f: f >= 1.5)
    assert best == 1.5 and tried == {2.0: True, 1.5: True, 1.0: False}
    best, tried = cml_wire.walk((6.5, 8), lambda f: False)
    assert best is None and tried == {6.5: False}
    best, _ = cml_wire.walk((6.5, 8), lambda f: True)
    assert best == 8


def test_report_reads_figures_and_fails_on_none(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cml_wire: a diagnostic\nself_osc_ghz = 6.25\ndelay_ps = 21.5\n")
    assert cml_wire_report.figures(log) == {"self_osc_ghz": 6.25, "delay_ps": 21.5}
    log.write_text("cml_wire: FAILED: no attempt got through\n")
    with pytest.raises(cml_wire_report.ReportError):
        cml_wire_report.figures(log)
    log.write_text("delay_ps = 21.5\ndelay_ps = 22\n")
    with pytest.raises(cml_wire_report.ReportError):
        cml_wire_report.figures(log)
    with pytest.raises(cml_wire_report.ReportError):
        cml_wire_report.figures(tmp_path / "missing.log")


def test_report_run_folder_names(tmp_path):
    base = tmp_path / "cml_wire" / "spec" / "cml_wire"
    for name in ("tt", "tt_cmlwire_2"):
        (base / name).mkdir(parents=True)
        (base / name / "command.log").write_text("x = 1\n")
    assert cml_wire_report.run_folder(tmp_path, "cml_wire", "tt", 1).name == "tt"
    assert cml_wire_report.run_folder(tmp_path, "cml_wire", "tt", 2).name == "tt_cmlwire_2"
    for name in ("ss_cold_cmlwire_1.0", "ss_cold_cmlwire_2.0"):
        (base / name).mkdir(parents=True)
        (base / name / "command.log").write_text("x = 1\n")
    assert cml_wire_report.run_folder(tmp_path, "cml_wire", "ss_cold", 1).name == "ss_cold_cmlwire_1.0"
    assert cml_wire_report.run_folder(tmp_path, "cml_wire", "ss_cold", 2).name == "ss_cold_cmlwire_2.0"
    with pytest.raises(cml_wire_report.ReportError):
        cml_wire_report.run_folder(tmp_path, "cml_wire", "ff_hot", 2)


def test_report_change_sign():
    assert cml_wire_report.change(10.0, 9.0) == "-10.0 %"
    assert cml_wire_report.change(9.0, 10.0) == "+11.1 %"
    assert cml_wire_report.change(0.0, 0.0) == ""
