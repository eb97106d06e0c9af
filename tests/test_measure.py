"""Waveform measurement tests."""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 1e-12


def square(period, duty, cycles, edge=10e-12, low=0.0, high=0.7, delay=0.0):
    # build trapezoid corners
    corners = [(0.0, low)]
    for k in range(cycles):
        start = delay + k * period
        corners += [
            (start, low),
            (start + edge, high),
            (start + duty * period, high),
            (start + duty * period + edge, low),
        ]
    corners.append((delay + cycles * period, low))
    times, values = zip(*corners)
    t = numpy.arange(0.0, times[-1] + STEP / 2, STEP)
    return t, numpy.interp(t, times, values)


def write_wrdata(path, columns):
    # mimic ngspice: leading space, 8-digit mantissa
    names, data = zip(*columns.items())
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*data):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# read_wrdata

def test_read_ngspice_format(tmp_path):
    # copy of an ngspice 'wrdata' file, trimmed
    path = tmp_path / "rc.txt"
    path.write_text(
        " time            v(in)           v(out)          i(V1)          \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-14  7.00000000e-04  6.99300699e-07 -6.99300699e-07 \n"
        " 2.00000000e-14  1.40000000e-03  2.09720350e-06 -1.39790280e-06 \n"
        " 4.00000000e-14  2.80000000e-03  6.28881747e-06 -2.79371118e-06 \n"
    )
    data = measure.read_wrdata(path, names=["v(out)", "i(V1)"])
    assert list(data) == ["time", "v(in)", "v(out)", "i(V1)"]
    assert data["time"] == pytest.approx([0.0, 1e-14, 2e-14, 4e-14], abs=0)
    assert data["v(in)"][-1] == 2.8e-3
    assert data["i(V1)"][1] == -6.99300699e-07
    assert data["v(out)"].dtype == numpy.float64


def test_read_round_trip_and_measure(tmp_path):
    t, v = square(200e-12, 0.5, 20)
    path = write_wrdata(tmp_path / "ring.txt", {"time": t, "v(ring)": v})
    data = measure.read_wrdata(path, names=["v(ring)"])
    assert len(data["time"]) == len(t)
    assert numpy.max(numpy.abs(data["v(ring)"] - v)) < 1e-8
    assert measure.frequency(data["time"], data["v(ring)"], 0.35) == pytest.approx(5e9, rel=1e-6)


def test_read_blank_trailing_lines(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n\n\n")
    assert measure.read_wrdata(path)["v(a)"] == pytest.approx([1.0, 2.0])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_directory(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path)


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path)


def test_read_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            v(out)          \n")
    with pytest.raises(MeasureError, match="no data rows"):
        measure.read_wrdata(path)


def test_read_no_header(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.00000000e+00  1.0\n 1.00000000e-12  2.0\n")
    with pytest.raises(MeasureError, match="no header"):
        measure.read_wrdata(path)


def test_read_garbled_row(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2.0x\n 2e-12 3\n")
    with pytest.raises(MeasureError, match=r":3: row does not parse"):
        measure.read_wrdata(path)


def test_read_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 2\n 2e-12 3 4\n")
    with pytest.raises(MeasureError, match=r":3: 2 columns, header names 3"):
        measure.read_wrdata(path)


def test_read_every_row_too_long(tmp_path):
    path = tmp_path / "long.txt"
    path.write_text(" time v(a)\n 0 1 9\n 1e-12 2 9\n")
    with pytest.raises(MeasureError, match="3 columns, header names 2"):
        measure.read_wrdata(path)


def test_read_missing_name(tmp_path):
    path = write_wrdata(tmp_path / "names.txt", {"time": [0.0, 1e-12], "v(a)": [0.0, 1.0]})
    with pytest.raises(MeasureError, match=r"'v\(fb\)' missing"):
        measure.read_wrdata(path, names=["v(a)", "v(fb)"])


def test_read_time_backwards(tmp_path):
    path = write_wrdata(
        tmp_path / "back.txt", {"time": [0.0, 2e-12, 1e-12], "v(a)": [0.0, 1.0, 2.0]}
    )
    with pytest.raises(MeasureError, match="time goes backwards at data row 3"):
        measure.read_wrdata(path)


def test_read_not_a_number(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 nan\n")
    with pytest.raises(MeasureError, match="non-finite"):
        measure.read_wrdata(path)


def test_read_repeated_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) v(a)\n 0 1 1\n")
    with pytest.raises(MeasureError, match="repeated"):
        measure.read_wrdata(path)


# crossings

def test_crossings_sine():
    frequency = 1e9
    t = numpy.arange(0.0, 5e-9 + STEP / 2, STEP)
    v = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * frequency * t + 0.1)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    start = -0.1 / (2 * numpy.pi * frequency)
    assert rises == pytest.approx(start + numpy.arange(1, 6) * 1e-9, abs=1e-15)
    assert falls == pytest.approx(start + numpy.arange(0, 5) * 1e-9 + 0.5e-9, abs=1e-15)


def test_crossings_default_is_rise():
    t, v = square(200e-12, 0.3, 3)
    assert measure.crossings(t, v, 0.35) == pytest.approx(
        measure.crossings(t, v, 0.35, edge="rise"), abs=0
    )


def test_crossings_asymmetric_wave():
    # slow rise over 80 %, fast fall over 20 %
    period = 1e-9
    corners = []
    for k in range(3):
        corners += [(k * period, 0.0), (k * period + 0.8 * period, 1.0)]
    corners.append((3 * period, 0.0))
    times, values = zip(*corners)
    t = numpy.arange(0.0, 3e-9 + STEP / 2, STEP)
    v = numpy.interp(t, times, values)
    rises = measure.crossings(t, v, 0.25, "rise")
    falls = measure.crossings(t, v, 0.25, "fall")
    assert rises == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9], abs=1e-16)
    assert falls == pytest.approx([0.95e-9, 1.95e-9, 2.95e-9], abs=1e-16)


def test_crossings_interpolate_between_samples():
    rises = measure.crossings([0.0, 1e-9], [0.0, 1.0], 0.25, "rise")
    assert rises == pytest.approx([0.25e-9], abs=1e-21)
    assert measure.crossings([0.0, 1e-9], [0.0, 1.0], 0.25, "fall").size == 0


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_crossings_empty_waveform():
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)


def test_crossings_length_mismatch():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# frequency

def test_frequency_five_gigahertz():
    t, v = square(200e-12, 0.5, 50)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5.0e9, rel=1e-9)


def test_frequency_window():
    # 4 GHz for 10 ns, then 5 GHz
    t1, v1 = square(250e-12, 0.5, 40)
    t2, v2 = square(200e-12, 0.5, 50)
    t = numpy.concatenate((t1, t2[1:] + t1[-1]))
    v = numpy.concatenate((v1, v2[1:]))
    assert measure.frequency(t, v, 0.35, stop=9.9e-9) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(t, v, 0.35, start=10.1e-9) == pytest.approx(5e9, rel=1e-9)


def test_frequency_too_few_crossings():
    t, v = square(200e-12, 0.5, 2)
    with pytest.raises(MeasureError, match="2 rising"):
        measure.frequency(t, v, 0.35)


def test_frequency_flat_signal():
    t = numpy.arange(0.0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        measure.frequency(t, numpy.full_like(t, 0.7), 0.35)


# duty

def test_duty_thirty_percent():
    t, v = square(200e-12, 0.3, 20)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.30, abs=1e-9)


def test_duty_inverted_is_seventy_percent():
    t, v = square(200e-12, 0.3, 20)
    assert measure.duty(t, 0.7 - v, 0.35) == pytest.approx(0.70, abs=1e-9)


def test_duty_window():
    # 30 % for 4 ns, then 60 %
    t1, v1 = square(200e-12, 0.3, 20)
    t2, v2 = square(200e-12, 0.6, 20)
    t = numpy.concatenate((t1, t2[1:] + t1[-1]))
    v = numpy.concatenate((v1, v2[1:]))
    assert measure.duty(t, v, 0.35, start=4.1e-9) == pytest.approx(0.60, abs=1e-9)
    assert measure.duty(t, v, 0.35, stop=3.9e-9) == pytest.approx(0.30, abs=1e-9)


def test_duty_one_period_too_few():
    t, v = square(200e-12, 0.3, 20)
    with pytest.raises(MeasureError, match="1 full periods"):
        measure.duty(t, v, 0.35, start=1.0e-9, stop=1.3e-9)


# phase_errors

REFERENCE = 4e-9


def test_phase_error_late_feedback():
    ref = numpy.arange(10) * REFERENCE
    pairs = measure.phase_errors(ref, ref + 20e-12, REFERENCE)
    assert len(pairs) == 10
    assert [time for time, _ in pairs] == pytest.approx(list(ref), abs=0)
    assert [error for _, error in pairs] == pytest.approx([20e-12] * 10, abs=1e-18)


def test_phase_error_early_feedback():
    ref = 1e-9 + numpy.arange(10) * REFERENCE
    pairs = measure.phase_errors(ref, ref - 20e-12, REFERENCE)
    assert [error for _, error in pairs] == pytest.approx([-20e-12] * 10, abs=1e-18)


def test_phase_error_unmatched_skipped():
    ref = numpy.arange(6) * REFERENCE
    fb = ref + numpy.array([5e-12, -5e-12, 0.0, 2.5e-9, 10e-12, 0.0])
    fb = numpy.delete(fb, 5)
    pairs = measure.phase_errors(ref, fb, REFERENCE)
    assert [time for time, _ in pairs] == pytest.approx([0.0, 4e-9, 8e-9, 16e-9], abs=0)
    assert [error for _, error in pairs] == pytest.approx(
        [5e-12, -5e-12, 0.0, 10e-12], abs=1e-18
    )


def test_phase_error_empty():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], REFERENCE)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [], REFERENCE)


# counts_per_cycle

def test_counts_twenty_with_one_nineteen():
    ring = 50e-12 + numpy.arange(200) * 200e-12
    divisions = [20, 20, 20, 19, 20, 20, 20]
    index = numpy.concatenate(([0], numpy.cumsum(divisions)))
    fb = ring[index] + 30e-12
    counts = measure.counts_per_cycle(ring, fb)
    assert counts.dtype.kind == "i"
    assert list(counts) == divisions
    assert list(numpy.flatnonzero(counts != 20)) == [3]


def test_counts_include_start_exclude_end():
    # [ring 0, ring 16 + 100 ps) holds 17 edges, [.., ring 32) holds 15
    ring = numpy.arange(100) * 200e-12
    fb = [ring[0], ring[16] + 100e-12, ring[32]]
    assert list(measure.counts_per_cycle(ring, fb)) == [17, 15]


def test_counts_too_few_fb_edges():
    ring = numpy.arange(100) * 200e-12
    with pytest.raises(MeasureError, match="1 feedback"):
        measure.counts_per_cycle(ring, [1e-9])


def test_counts_no_clock_edges():
    with pytest.raises(MeasureError):
        measure.counts_per_cycle([], [1e-9, 5e-9])


def test_counts_clock_starts_late():
    ring = 1e-9 + numpy.arange(100) * 200e-12
    with pytest.raises(MeasureError, match="start after"):
        measure.counts_per_cycle(ring, [0.5e-9, 4.5e-9, 8.5e-9])


# settling_time

def test_settling_decaying_sequence():
    times = numpy.arange(20) * REFERENCE
    errors = 100e-12 * (-0.5) ** numpy.arange(20)
    # |error| <= 1 ps from k = 7
    assert measure.settling_time(times, errors, 1e-12) == pytest.approx(7 * REFERENCE)


def test_settling_uses_last_excursion():
    times = numpy.arange(8) * REFERENCE
    errors = [50e-12, 2e-12, -3e-12, -20e-12, 4e-12, -1e-12, 0.5e-12, 0.0]
    assert measure.settling_time(times, errors, 5e-12) == pytest.approx(4 * REFERENCE)


def test_settling_inside_from_start():
    times = numpy.arange(4) * REFERENCE + 1e-9
    assert measure.settling_time(times, [1e-12, -1e-12, 0.0, 1e-12], 5e-12) == 1e-9


def test_settling_not_settled():
    times = numpy.arange(5) * REFERENCE
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(times, [9e-12, 1e-12, 1e-12, 1e-12, -9e-12], 5e-12)


def test_settling_empty():
    with pytest.raises(MeasureError):
        measure.settling_time([], [], 5e-12)


# average_power

def test_power_constant_current():
    t = numpy.linspace(0.0, 10e-9, 101)
    current = numpy.full_like(t, 1e-3)
    assert measure.average_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3, rel=1e-12)


def test_power_keeps_sign():
    t = numpy.linspace(0.0, 10e-9, 101)
    power = measure.average_power(t, numpy.full_like(t, -1e-3), 0.7, 0.0, 10e-9)
    assert power == pytest.approx(-0.7e-3, rel=1e-12)


def test_power_ramp_window_between_samples():
    # 0 to 2 mA over 10 ns, uneven samples; mean over 2.05-6.05 ns is 0.81 mA
    t = numpy.array([0.0, 1e-9, 1.5e-9, 4e-9, 4.1e-9, 7e-9, 10e-9])
    current = 2e-3 * t / 10e-9
    power = measure.average_power(t, current, 0.7, 2.05e-9, 6.05e-9)
    assert power == pytest.approx(0.7 * 0.81e-3, rel=1e-12)


def test_power_pulse_current():
    # 10 mA for 25 % of each period, 0.2 mA otherwise
    t, v = square(1e-9, 0.25, 8, edge=1e-15, high=1.0)
    current = 0.2e-3 + 9.8e-3 * v
    power = measure.average_power(t, current, 0.7, 1e-9, 7e-9)
    assert power == pytest.approx(0.7 * (0.25 * 10e-3 + 0.75 * 0.2e-3), rel=1e-3)


def test_power_window_too_short():
    t = numpy.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError, match="1 samples"):
        measure.average_power(t, numpy.ones_like(t), 0.7, 4.5e-9, 5.5e-9)


def test_power_window_outside():
    t = numpy.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.average_power(t, numpy.ones_like(t), 0.7, 5e-9, 20e-9)


# worst

def test_worst_both_orders():
    assert measure.worst([12e-12, -30e-12, 5e-12]) == -30e-12
    assert measure.worst([5e-12, -30e-12, 12e-12]) == -30e-12
    assert measure.worst([-2.0, 3.0]) == 3.0
    assert measure.worst([3.0, -2.0]) == 3.0


def test_worst_with_key():
    pairs = [(0.0, 5e-12), (4e-9, -9e-12), (8e-9, 1e-12)]
    assert measure.worst(pairs, key=lambda pair: abs(pair[1])) == (4e-9, -9e-12)
    assert measure.worst(pairs[::-1], key=lambda pair: abs(pair[1])) == (4e-9, -9e-12)


def test_worst_empty():
    with pytest.raises(MeasureError):
        measure.worst([])


def test_worst_nan():
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# figures printed by a helper program

def test_parse_figures_reads_each_name():
    figures = measure.parse_figures("detect_cycles = 612\nfalse_flags = 0\n\nsearch_fmax_ghz = 5.21e0\n")
    assert figures == {"detect_cycles": 612.0, "false_flags": 0.0, "search_fmax_ghz": 5.21}


def test_parse_figures_keeps_sign_and_exponent():
    figures = measure.parse_figures("a = -1.5e-3\nb = +.25\n")
    assert figures["a"] == pytest.approx(-1.5e-3)
    assert figures["b"] == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["", "\n\n", "detect_cycles = many\n", "detect_cycles 612\n",
                                  "false_flags = 0\nfalse_flags = 1\n", "x = 1\nnoise here\n"])
def test_parse_figures_refuses_garbled_output(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(text)
