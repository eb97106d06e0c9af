"""Known answers for the block measurements that feed the model"""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import blocks  # noqa: E402


def synthetic_table(iu=0.9e-6, ratio=2.5, share=0.25, up_down=0.0, sign=1):
    table = {"up": {}, "dn": {}, "frc_up": {}, "frc_dn": {}}
    for code in blocks.TRIM_CODES:
        ip = iu * (12 + code)
        table["up"][code] = (sign * ip * (1 + up_down), sign * ip / ratio)
        table["dn"][code] = (-sign * ip, -sign * ip / ratio)
        table["frc_up"][code] = (share * ip, 0.0)
        table["frc_dn"][code] = (-share * ip, 0.0)
    return table


def test_pump_figures_recover_unit_ratio_and_force():
    figures = blocks.pump_figures(synthetic_table(iu=0.9e-6, ratio=2.5, share=0.25))
    assert figures["iu_a"] == pytest.approx(0.9e-6, rel=1e-6)
    assert figures["ip_offset_codes"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ratio"] == pytest.approx(2.5, rel=1e-6)
    assert figures["force_share"] == pytest.approx(0.25, rel=1e-6)
    assert figures["ip_a"][16] == pytest.approx(0.9e-6 * 28, rel=1e-6)


def test_pump_figures_tell_a_factor_of_two():
    figures = blocks.pump_figures(synthetic_table(iu=1.8e-6, ratio=5.0, share=0.5))
    assert figures["iu_a"] == pytest.approx(1.8e-6, rel=1e-6)
    assert figures["ratio"] == pytest.approx(5.0, rel=1e-6)
    assert figures["force_share"] == pytest.approx(0.5, rel=1e-6)


def test_pump_figures_give_up_down_mismatch():
    figures = blocks.pump_figures(synthetic_table(up_down=0.04))
    assert figures["up_down_pct"] == pytest.approx(4.0 / 1.02, rel=1e-3)


def test_pump_figures_refuse_a_swapped_sign():
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(synthetic_table(sign=-1))


def test_printed_reads_values_in_order():
    text = "i(vvp) = -1.1e-05\nother = 3\ni(vvp) = 2.5e-06\n"
    assert blocks.printed(text, "i(vvp)") == [-1.1e-05, 2.5e-06]


def test_printed_refuses_a_missing_vector():
    with pytest.raises(blocks.BlockError):
        blocks.printed("i(vvi) = 1e-6\n", "i(vvp)")


def pulse_train(t, starts, width, vdd=0.7, edge=5e-12):
    """Rail-to-rail pulses of one width, each rising at one of starts"""
    v = numpy.zeros_like(t)
    for start in starts:
        v = numpy.maximum(v, vdd * numpy.clip(numpy.minimum((t - start) / edge,
                                                            (start + width + edge - t) / edge), 0, 1))
    return v


def test_pfd_deck_stops_a_tail_after_the_read_edges():
    lines, read = blocks.pfd_reset_deck()
    assert read == pytest.approx(blocks.PFD_FIRST + blocks.PFD_PERIOD)
    tran = [line for line in lines if line.startswith(".tran")]
    assert tran == [f".tran 1p {read + blocks.PFD_TAIL:.4e} 0 1p"]
    # the tail is many times the widest pulse at any corner (37 ps)
    assert blocks.PFD_TAIL > 10 * 37e-12


def test_reset_pulse_reads_the_pair_after_the_start():
    t = numpy.linspace(0, 6e-9, 60001)
    up = pulse_train(t, [1.0e-9, 5.0e-9], 33e-12)
    dn = pulse_train(t, [1.0e-9, 5.0e-9], 35e-12)
    # the start-up pair is wider and is not read
    up = numpy.maximum(up, pulse_train(t, [1.0e-9], 200e-12))
    assert blocks.reset_pulse(t, {"v(up)": up, "v(dn)": dn}, 0.7, 5e-9) == pytest.approx(35e-12,
                                                                                        abs=0.2e-12)


def test_reset_pulse_refuses_a_pulse_that_never_falls():
    t = numpy.linspace(0, 6e-9, 6001)
    up = numpy.where(t > 5.01e-9, 0.7, 0.0)
    dn = pulse_train(t, [5.0e-9], 30e-12)
    with pytest.raises(blocks.BlockError, match="never falls"):
        blocks.reset_pulse(t, {"v(up)": up, "v(dn)": dn}, 0.7, 5e-9)
