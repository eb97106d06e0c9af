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


# ---- the move column: cmlwire = 2 minus 1 in the margin's unit, and the step it is read to

def test_report_move_known_and_both_orders():
    assert cml_wire_report.move("cml_wire", "delay_ps", 14.51, 14.78, "ps") == ("+0.27", "0.01 ps")
    assert cml_wire_report.move("cml_wire", "delay_ps", 14.78, 14.51, "ps") == ("-0.27", "0.01 ps")
    assert cml_wire_report.move("cml_wire", "power_mw", 0.5051, 0.5044, "mW") == \
        ("-0.0007", "0.0001 mW")
    assert cml_wire_report.move("cml_wire", "self_osc_ghz", 6.859, 6.827, "GHz") == \
        ("-0.032", "0.001 GHz")
    assert cml_wire_report.move("cml_wire", "delay_ps", 9.99, 10.02, "ps") == ("+0.03", "0.01 ps")
    # a searched margin moves by whole rungs, read to the step toward its bound
    assert cml_wire_report.move("cml_wire", "cell_fmax_ghz", 14, 12, "GHz") == ("-2", "2 GHz")
    assert cml_wire_report.move("cml_wire", "cell_fmax_ghz", 12, 14, "GHz") == ("+2", "2 GHz")
    assert cml_wire_report.move("cml_wire", "min_swing_mv", 70, 50, "mV") == \
        ("-20", "15 mV or 20 mV")
    assert cml_wire_report.move("cml_wire", "min_swing_mv", 50, 70, "mV") == \
        ("+20", "15 mV or 20 mV")
    assert cml_wire_report.move("divider", "fmax_ghz", 6.0, 6.5, "GHz") == ("+0.5", "0.5 GHz")
    assert cml_wire_report.move("divider", "fmin_ghz", 2.5, 2.5, "GHz") == ("0", "0.5 GHz")


def test_report_move_at_the_search_bound():
    moved, step = cml_wire_report.move("divider", "fmax_ghz", 7.0, 7.0, "GHz")
    assert moved == "0 (both at the search's bound; 7.0 reads 7.0 GHz or more)"
    assert step == "0.5 GHz; open above 7.0 GHz"
    moved, _ = cml_wire_report.move("divider", "fmin_ghz", 2.0, 2.0, "GHz")
    assert moved == "0 (both at the search's bound; 2.0 reads 2.0 GHz or less)"
    moved, step = cml_wire_report.move("cml_wire", "cell_fmax_ghz", 20, 20, "GHz")
    assert moved.startswith("0 (both at the search's bound; 20.0 reads 20.0 GHz or more")
    assert step == "2 GHz; open above 20.0 GHz"
    moved, _ = cml_wire_report.move("cml_wire", "cell_fmin_ghz", 0.5, 0.5, "GHz")
    assert moved == "0 (both at the search's bound; 0.5 reads 0.5 GHz or less)"
    moved, _ = cml_wire_report.move("cml_wire", "min_swing_mv", 35, 35, "mV")
    assert moved == "0 (both at the search's bound; 35 reads 35 mV or less)"
    # one of the two at the bound: a move, but open on that side, in both orders
    moved, step = cml_wire_report.move("divider", "fmax_ghz", 7.0, 6.5, "GHz")
    assert moved.startswith("-0.5 (cmlwire = 1 at the search's bound")
    assert "fall may be larger" in moved
    assert step == "0.5 GHz; open above 7.0 GHz"
    moved, _ = cml_wire_report.move("divider", "fmax_ghz", 6.5, 7.0, "GHz")
    assert moved.startswith("+0.5 (cmlwire = 2 at the search's bound")
    assert "rise may be larger" in moved
    moved, _ = cml_wire_report.move("cml_wire", "cell_fmin_ghz", 0.5, 1.0, "GHz")
    assert moved.startswith("+0.5 (cmlwire = 1 at the search's bound, 0.5 reads 0.5 GHz or less")


def test_report_move_no_self_oscillation():
    assert cml_wire_report.move("cml_wire", "self_osc_ghz", 0.0, 0.0, "GHz")[0] == \
        "0 (no self-oscillation at either)"
    assert cml_wire_report.move("cml_wire", "self_osc_ghz", 6.8, 0.0, "GHz")[0] == \
        "n/a (no self-oscillation at cmlwire = 2)"


def test_report_move_fails_on_garbled_figures():
    # off the ladder its bench walks, or not a number: not a reading the bench prints
    for bench, name, one, two, unit in (("cml_wire", "cell_fmax_ghz", 13.0, 12.0, "GHz"),
                                        ("cml_wire", "min_swing_mv", 70, 60, "mV"),
                                        ("divider", "fmax_ghz", 6.7, 7.0, "GHz"),
                                        ("cml_wire", "delay_ps", float("nan"), 14.0, "ps"),
                                        ("cml_wire", "power_mw", 0.5, float("inf"), "mW")):
        with pytest.raises(cml_wire_report.ReportError):
            cml_wire_report.move(bench, name, one, two, unit)


def test_report_move_divider_fallback_is_named():
    # the divider prints another rung of its ladder when its own search finds none
    moved, _ = cml_wire_report.move("divider", "fmax_ghz", 2.0, 6.5, "GHz")
    assert moved.startswith("+4.5 (cmlwire = 1 off its search's rungs")


def write_runs(root, values, skip=None):
    """command.log files for every corner and wire load, the figures of `values`."""
    for bench in ("divider", "cml_wire"):
        for corner in cml_wire_report.CORNERS:
            for wire in (1, 2):
                folder = root / bench / "spec" / bench / f"{corner}_cmlwire_{wire}.0"
                folder.mkdir(parents=True, exist_ok=True)
                lines = [f"{bench}: a diagnostic"] + [
                    f"{name} = {value[wire - 1]}" for (b, name), value in values.items()
                    if b == bench and (bench, name, corner, wire) != skip]
                (folder / "command.log").write_text("\n".join(lines) + "\n")


VALUES = {("divider", "fmax_ghz"): (7.0, 6.5), ("divider", "fmin_ghz"): (2.0, 2.0),
          ("cml_wire", "cell_fmax_ghz"): (20, 18), ("cml_wire", "cell_fmin_ghz"): (0.5, 0.5),
          ("cml_wire", "self_osc_ghz"): (6.859, 6.827), ("cml_wire", "min_swing_mv"): (70, 70),
          ("cml_wire", "power_mw"): (0.5051, 0.5044), ("cml_wire", "delay_ps"): (14.51, 14.78)}


def test_report_table_has_the_move_column(tmp_path):
    write_runs(tmp_path, VALUES)
    lines = cml_wire_report.table(tmp_path)
    assert lines[2] == "| margin | cmlwire = 1 | cmlwire = 2 | change | move | step of a move |"
    rows = {line.split(" | ")[0]: line.split(" | ") for line in lines[:12] if line.startswith("| ")}
    delay = [v for k, v in rows.items() if "delay" in k][0]
    assert delay[1:5] == ["14.51", "14.78", "+1.9 %", "+0.27"]
    fmax = [v for k, v in rows.items() if "whole chain, highest" in k][0]
    assert fmax[4].startswith("-0.5 (cmlwire = 1 at the search's bound")
    fmin = [v for k, v in rows.items() if "whole chain, lowest" in k][0]
    assert fmin[4] == "0 (both at the search's bound; 2.0 reads 2.0 GHz or less)"
    assert sum(line.startswith("### ") for line in lines) == len(cml_wire_report.CORNERS)


def test_report_table_fails_on_a_missing_or_garbled_figure(tmp_path):
    write_runs(tmp_path, VALUES, skip=("cml_wire", "delay_ps", "ss_hot", 2))
    with pytest.raises(cml_wire_report.ReportError, match="no delay_ps"):
        cml_wire_report.table(tmp_path)
    # a figure line that does not read as a number is no figure
    log = tmp_path / "cml_wire" / "spec" / "cml_wire" / "ss_hot_cmlwire_2.0" / "command.log"
    log.write_text(log.read_text() + "delay_ps = 14.8 ps\n")
    with pytest.raises(cml_wire_report.ReportError, match="no delay_ps"):
        cml_wire_report.table(tmp_path)
    # a cell figure off its ladder
    write_runs(tmp_path, VALUES | {("cml_wire", "cell_fmax_ghz"): (20, 17)})
    with pytest.raises(cml_wire_report.ReportError, match="not a rung"):
        cml_wire_report.table(tmp_path)
    # a run missing altogether
    write_runs(tmp_path, VALUES)
    log.unlink()
    with pytest.raises(cml_wire_report.ReportError, match="no run of cml_wire at ss_hot"):
        cml_wire_report.table(tmp_path)
