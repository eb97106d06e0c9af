#!/usr/bin/env python3
"""FAGUS detector and pump bench"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import resource
import subprocess
import sys
import threading

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
FTARGET = 5.0e9
TRIM = 16
TRIM_TOP = 31
TREF0 = 1e-9            # first reference edge starts rising here
# Rp, Cp and Ci are fagus_lf's own at the corner, from blocks.filter_values' AC run in this bench's
# folder: the spur reads vp through Rp || Cp and vi's ripple through Ci.

# Lock runs: vi held at its lock level by a source, vp on the real filter. Each reference cycle
# has its own fb offset (at the fb source, ahead of the divider's output buffer): cycle 0 warms the
# detector up, cycles 1-3 give the net charge into vi at three offsets, cycles 4 and 5 hold up
# and then dn on for 300 ps so that the pump currents can be read on their plateaus.
LOCK_OFFSETS = (0.0, -8e-12, 8e-12, 0.0, 300e-12, -300e-12)
CHARGE_CYCLES = (1, 2, 3)
UP_CYCLE, DN_CYCLE = 4, 5
PLATEAU = (150e-12, 280e-12)        # after the leading edge of a long pulse
SPUR_CYCLES = 4                     # spur run: cycles at the lock offset, the last one measured
# fb source edge ahead of the ref source edge: none, because ref and fb pass through alike buffers
FB_LEAD = 0.0
# The net charge is the small difference of two 300 aC pulses: at the default reltol it moved by
# 10 aC (1 ps) between maximum steps of 1 and 4 ps; at 1e-4 it holds within a few aC.
RELTOL = 1e-4
LOCK_STEPS = [("4p", 0), ("2p", 0), ("4p", spice.CSHUNT)]
STATIC_STEPS = [("50p", 0), ("10p", 0)]
# static decks: time in each up/dn state, read over its last nanosecond. The integral pump's
# current creeps for about 3 ns after a step (its dump buffer and uncoupled cascode lines): at
# 3 ns its window change read 1.3 % at tt where the DC sweep gives 0.2 %.
STATE_TIME = 6e-9
# ngspice runs at once from this bench (each single-threaded by signoff's .spiceinit); the lock
# runs of the nominal die and the seeds are independent, and so are the static runs and the ring's
# (FAGUS_JOBS lowers the count on a shared machine)
JOBS = spice.bench_jobs()
# ring runs: a band search (band_search) at vi = vcm, then one run at the band found with vi and
# vp stepped for the gains
TRIAL_TIME = 4e-9
# The band search's first trial, and the ratio of adjacent bands that places its second: band 10
# is the band nearest 5.0 GHz at vi = vcm at tt (4.94 GHz), and f(b + 1) / f(b) is 1.036-1.044
# over bands 7-11 of the oscillator bench's tt sweep. From the middle band the search took three
# runs at tt (7, 11, 10) where this takes two (10, 11), and at ff_cold three either way (7, 11, 8
# against 10, 8, 7); any search that ends on the pair around 5.0 GHz picks the same band from the
# same trial decks.
FIRST_BAND = 10
BAND_RATIO = 1.04
RING_START = 2e-9
SEGMENT = 2e-9
VI_STEP = 0.04
VP_STEP = 0.02
# the windows the pumps must serve: vp within vcm +/- 0.15 V, vi between fagus_vref's taps
VP_WINDOW = 0.15
VI_WINDOW = (0.35, 0.65)            # shares of vdd


# The bias's operating point, as shares of vdd (tt), given to every pump deck as a nodeset: from
# nothing the operating point failed in about a third of the decks (one mismatch seed at tt left
# the beta multiplier at NaN), and each failed try cost CPU.
BIAS_NODESET = dict(spice.BIAS_NODESET, vcm=0.497, nbank=0.637)


def with_start(body, start, vdd, guess=None):
    """The deck with the bias nodeset, whichever start Simulator.run asks for, or with the nominal
    die's operating point in the lock deck (guess) as its nodeset instead."""
    if guess:
        return body + ["", "* the nominal die's operating point, as a starting guess",
                       spice.nodeset_line(guess)]
    return body + [".nodeset " + spice.node_values("", BIAS_NODESET, vdd)]


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- measurements

def cycle_charge(t, current, start, stop):
    """Charge of a current over [start, stop], trapezoids with the window ends interpolated."""
    t, current = measure._series(t, current)
    if not start < stop:
        raise measure.MeasureError(f"window start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, t, current)], current[inside],
                                [numpy.interp(stop, t, current)]))
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)))


def pulse_width(t, v, level, after):
    """Width of the first pulse that rises through level after a time."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasureError(f"no pulse after {after:.4e} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError(f"the pulse rising at {rises[0]:.4e} s does not fall")
    return float(falls[0] - rises[0])


def plateau(t, current, start, stop):
    """Mean of a current over a window where it holds still."""
    return cycle_charge(t, current, start, stop) / (stop - start)


def zero_charge_offset(offsets, charges):
    """Offset at which the straight line through (offset, charge) crosses zero, and its slope."""
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2:
        raise measure.MeasureError("need at least two (offset, charge) pairs of equal length")
    if not (numpy.all(numpy.isfinite(offsets)) and numpy.all(numpy.isfinite(charges))):
        raise measure.MeasureError("non-finite offset or charge")
    if numpy.ptp(offsets) <= 0:
        raise measure.MeasureError("the offsets do not differ")
    slope, intercept = numpy.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise measure.MeasureError(f"charge does not rise with the fb delay (slope {slope:.3e} A)")
    return float(-intercept / slope), float(slope)


def fundamental(t, v, start, period):
    """Complex amplitude c of the fundamental of v over one period from start, v ~ Re(c e^jwt):
    the straight line from the first to the last sample is taken out first, so that a slow drift
    does not read as ripple."""
    t, v = measure._series(t, v)
    stop = start + period
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"period [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    grid = numpy.linspace(start, stop, 4097)
    values = numpy.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * (grid - start) / period)
    phase = numpy.exp(-2j * math.pi * (grid - start) / period)
    product = values * phase
    integral = numpy.sum(0.5 * (product[1:] + product[:-1]) * numpy.diff(grid))
    return complex(2 * integral / period)


def current_fundamental(t, current, start, period):
    """Complex amplitude of a current's fundamental over one period; no line is taken out."""
    t, current = measure._series(t, current)
    stop = start + period
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"period [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    grid = numpy.linspace(start, stop, 4097)
    values = numpy.interp(grid, t, current)
    product = values * numpy.exp(-2j * math.pi * (grid - start) / period)
    integral = numpy.sum(0.5 * (product[1:] + product[:-1]) * numpy.diff(grid))
    return complex(2 * integral / period)


def spur_dbc(kvp, vp1, kvi, vi1, fref):
    """Reference sideband of narrowband FM from the ripples' fundamentals (complex, volts) through
    the ring's gains (Hz/V), summed with their phases."""
    deviation = abs(kvp * vp1 + kvi * vi1)
    if not (math.isfinite(deviation) and fref > 0):
        raise measure.MeasureError("non-finite ripple or gain")
    if deviation == 0:
        raise measure.MeasureError("no ripple at all: the run cannot have pumped")
    return 20 * math.log10(deviation / (2 * fref))


def filter_impedance(rp, cp, frequency):
    """vp's impedance to an ideal vcm: Rp parallel Cp."""
    return rp / (1 + 2j * math.pi * frequency * rp * cp)


def _magnitudes(*currents):
    values = numpy.asarray(currents, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("non-finite pump current")
    if numpy.any(values <= 0):
        raise measure.MeasureError("a pump current is not positive: a pump or its sign is wrong")
    return values


def up_down_pct(up, down):
    """Up/down match of one pump, 100 (Iup/Idn - 1), from the two magnitudes."""
    up, down = _magnitudes(up, down)
    return float(100 * (up / down - 1))


def seed_spread_pct(pairs):
    """Sigma and worst of the up/down match over mismatch seeds, in percent (DR-9 asks a sigma of
    at most 7 %): pairs holds each seed's (up, down) magnitudes."""
    matches = numpy.array([up_down_pct(up, down) for up, down in pairs])
    if matches.size < 2:
        raise measure.MeasureError("fewer than two seeds to spread the up/down match over")
    return float(numpy.std(matches, ddof=1)), float(matches[numpy.argmax(numpy.abs(matches))])


def window_change_pct(centre, ends):
    """Worst change of a current over its window, in percent of its value at the centre, with its
    sign: centre is the magnitude mid-window, ends those at the window's ends."""
    centre = float(_magnitudes(centre)[0])
    ends = _magnitudes(*ends)
    if ends.size == 0:
        raise measure.MeasureError("no current at the window's ends")
    return measure.worst(100 * (ends / centre - 1))


# ---------------------------------------------------------------- decks

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def ref_edge(k):
    return TREF0 + k * TREF


def pump_body(levels, vdd, vp_net="vp", vi_net="vi"):
    """Bias, vcm, detector, both pumps, filter and hold switch as in fagus_core. The pumps' outputs
    reach vp and vi through zero-volt sources that read their currents."""
    body = spice.logic_sources(levels, vdd)
    body += ["",
             "* bias and references (the same instance order in every deck)",
             "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
             "xvref vcm vwlo vwhi vdd 0 fagus_vref",
             "",
             "* detector and pumps",
             "xpfd ref_in fb up upb dn dnb vdd 0 fagus_pfd",
             "xcpp up upb dn dnb pump_en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm",
             "+ vp_pump vdd 0 fagus_cp_p",
             "xcpi up upb dn dnb pump_en trim4 trim3 trim2 trim1 trim0 nb pb vi_pump vdd 0",
             "+ fagus_cp_i",
             f"Vsense_p vp_pump {vp_net} 0",
             f"Vsense_i vi_pump {vi_net} 0",
             "",
             "* filter and its hold",
             "xlf vp vi vcm hold holdb vdd 0 fagus_lf",
             "Nholdp holdb hold vdd vdd pmos_rvt nfin=2 l=42n",
             "Nholdn holdb hold 0 0 nmos_rvt nfin=2 l=42n",
             ""]
    for net in ("nb", "pb", "ncml", "nbank", "vcm", "vwlo", "vwhi", "up", "upb", "dn", "dnb", "vp",
                "vi", "holdb", "vp_pump", "vi_pump"):
        body.append(f"Cw_{net} {net} 0 {{cwire}}")
    return body


def clock_inputs(offsets, vdd):
    """ref through its driver, as the loop bench feeds it; fb from a 30 ps pulse through
    a copy of the divider's fb buffer, each cycle at its own offset; the sampler's input gates."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = ref_edge(k) + offset - FB_LEAD
        points += [(rise, 0.0), (rise + 30e-12, vdd), (rise + TREF / 2, vdd),
                   (rise + TREF / 2 + 30e-12, 0.0)]
    lines = spice.reference_driver(
        f"pulse(0 {{vdd}} {TREF0} 30p 30p {TREF / 2 - 30e-12} {TREF})")
    return lines + [
            "",
            "* feedback: 30 ps edges into the divider's fb buffer",
            f"Vfb fbsrc 0 {pwl(points)}",
            "Nfb1_n fb_b fbsrc 0 0 nmos_rvt nfin=2 l=21n",
            "Nfb1_p fb_b fbsrc vdd vdd pmos_rvt nfin=3 l=21n",
            "Nfb2_n fb fb_b 0 0 nmos_rvt nfin=4 l=21n",
            "Nfb2_p fb fb_b vdd vdd pmos_rvt nfin=6 l=21n",
            "",
            "* the phase sampler's input gates as two inverters: clk on ref_in, d on fb",
            "Nsample_clk_n sample_clk ref_in 0 0 nmos_rvt nfin=4 l=21n",
            "Nsample_clk_p sample_clk ref_in vdd vdd pmos_rvt nfin=4 l=21n",
            "Nsample_d_n sample_d fb 0 0 nmos_rvt nfin=6 l=21n",
            "Nsample_d_p sample_d fb vdd vdd pmos_rvt nfin=2 l=21n",
            "Cw_sample_clk sample_clk 0 {cwire}",
            "Cw_sample_d sample_d 0 {cwire}",
            "Cw_fb_b fb_b 0 {cwire}",
            "Cw_fb fb 0 {cwire}"]


def trim_levels(code):
    return {f"trim{k}": bit for k, bit in zip((4, 3, 2, 1, 0), spice.bits(code, 5))}


def lock_body(vi_lock, offsets, vdd):
    levels = dict(trim_levels(TRIM), pump_en=1, hold=0, frc_up=0, frc_dn=0, bias_fast=0)
    body = pump_body(levels, vdd)
    body += ["", "* vi held at its lock level: the source's current is the charge into vi",
             f"Vvi vi 0 {vi_lock:.6f}",
             f".option reltol={RELTOL:g}"]
    return body + clock_inputs(offsets, vdd)


def static_body(levels, states, vp_held, vdd, vp_offset=0.0, vi_level=None):
    """Pumps driven by sources through a list of (up, dn) states, the detector idle; when vp_held,
    vp held at vcm + vp_offset and vi at vi_level (vcm if None), else vp on its filter and vi on
    its hold switch."""
    def steps(index):
        points = [(0.0, states[0][index] * vdd)]
        for k in range(1, len(states)):
            at = k * STATE_TIME
            points += [(at, states[k - 1][index] * vdd), (at + 20e-12, states[k][index] * vdd)]
        return pwl(points)

    body = pump_body(levels, vdd, vp_net="vp_drive", vi_net="vi_drive")
    body += ["",
             "* the detector stays idle; the pumps take their up and dn from sources",
             "Vref ref_in 0 0",
             "Vfb fb 0 0",
             f"Vup up_drive 0 {steps(0)}",
             f"Vdn dn_drive 0 {steps(1)}",
             "xupi up_drive upb_drive vdd 0 inverter_pair",
             "xdni dn_drive dnb_drive vdd 0 inverter_pair",
             "Cw_upb_drive upb_drive 0 {cwire}",
             "Cw_dnb_drive dnb_drive 0 {cwire}"]
    # the detector's outputs are cut from the pumps here; its own nets stay loaded
    body = [line.replace("xcpp up upb dn dnb", "xcpp up_drive upb_drive dn_drive dnb_drive")
            .replace("xcpi up upb dn dnb", "xcpi up_drive upb_drive dn_drive dnb_drive")
            for line in body]
    if vp_held:
        vi_source = "Vvi vi_drive vcm 0" if vi_level is None else f"Vvi vi_drive 0 {vi_level:.6f}"
        body += [f"Vvp vp_drive vcm {vp_offset:.6f}", "Rvp vp_drive vp 1",
                 vi_source, "Rvi vi_drive vi 1"]
    else:
        body += ["Rvp vp_drive vp 1", "Rvi vi_drive vi 1"]
    body += ["",
             ".subckt inverter_pair in out vdd vss",
             "* the complement of a level, as the detector's output stage makes it",
             "Nn out in vss vss nmos_rvt nfin=4 l=21n",
             "Np out in vdd vdd pmos_rvt nfin=4 l=21n",
             ".ends inverter_pair"]
    return body


# ---------------------------------------------------------------- ring

# At ss_cold the ring's MOS loads (drain, source and bulk on one rail) left singular internal
# nodes and no operating point from any start; 0.1 fF on every node gets one and moves the ring
# by about 0.2 % (the loop bench's cshunt_ring_pct). Once a ring run needs it, the rest use it.
RING_SHUNTED = [("2p", spice.CSHUNT)]


def ring_run(sim, name, title, build, tstop, vectors, state, starts=spice.STARTS):
    if not state.get("shunt"):
        try:
            return sim.run(name, title, build, tstop, spice.RING_STEPS, vectors, starts)
        except spice.BenchError as error:
            if "no operating point" not in str(error):
                raise
            log(f"{name}: no operating point without a shunt; this and later ring runs take one")
            state["shunt"] = True
    return sim.run(name, title, build, tstop, RING_SHUNTED, vectors, starts)


def ring_frequency_at(sim, vdd, band, name, state, starts=spice.STARTS):
    data = ring_run(sim, name, f"band {band}, vi and vp at vcm",
                    lambda start: spice.ring_body(spice.band_levels(band, start), "{0.5*vdd}", 0, vdd,
                                                 start),
                    TRIAL_TIME, ["v(outp)", "v(vcm)"], state, starts)
    return spice.ring_frequency(data, RING_START, TRIAL_TIME)


def band_search(f, target, low, high, first=None, ratio=None):
    """The band nearest target among the adjacent pair (b, b + 1) with f(b) < target <= f(b + 1),
    or the nearer of the two end bands where target lies outside, for f rising with the band.
    This is the pair a search by halves finds; the band tried next comes from the straight line
    through the frequencies measured nearest the pair (the middle while fewer than two are),
    which saved one 4 ns ring run of the four (tt) and of the five (ss_cold) that halving took.
    With first, the search tries that band first; with ratio (f(b + 1) / f(b), above 1), the band
    after a single measured one is where that ratio reaches target from it."""
    if high - low < 1:
        raise ValueError("need at least two bands")
    if ratio is not None and not ratio > 1:
        raise ValueError(f"band ratio {ratio} is not above 1")
    first_band, last = low, high
    measured = {}

    def measure_band(band):
        if band not in measured:
            measured[band] = f(band)
            if not math.isfinite(measured[band]):
                raise measure.MeasureError(f"band {band}: frequency {measured[band]}")
        return measured[band]

    while high - low > 1:
        guess = (low + high) // 2
        known = sorted(measured)
        if not known and first is not None:
            guess = first
        elif len(known) == 1 and ratio is not None and measured[known[0]] > 0:
            guess = known[0] + round(math.log(target / measured[known[0]]) / math.log(ratio))
        elif len(known) >= 2:
            # the two measured bands nearest the pair (every measured band lies outside it or
            # at its ends); from the ends alone the two could be one band, as at ff_cold with
            # bands 10 and 8 measured and the pair (0, 8), which sent the search to band 4
            a, b = sorted(known, key=lambda k: (max(low - k, k - high), k))[:2]
            if measured[a] != measured[b]:
                guess = round(a + (target - measured[a]) * (b - a) / (measured[b] - measured[a]))
        guess = min(max(guess, low + 1), high - 1)
        if measure_band(guess) < target:
            low = guess
        else:
            high = guess
    if not first_band <= low < high <= last:
        raise ValueError("the search left its range")
    return min((low, high), key=lambda band: abs(measure_band(band) - target))


def ring_gains(sim, vdd):
    """Band nearest 5.0 GHz at vi = vcm (band_search), then vi and vp stepped in one run at that
    band: Kvi, Kvp and the vi for 5.0 GHz."""
    measured, state = {}, {}

    def f(band):
        if band not in measured:
            # every band after the first from the start that got the first through
            starts = spice.starts_from(sim, f"ring_band{next(iter(measured))}") if measured \
                else spice.STARTS
            measured[band] = ring_frequency_at(sim, vdd, band, f"ring_band{band}", state, starts)
            log(f"band {band}: {measured[band] / 1e9:.4f} GHz at vi = vcm")
        return measured[band]

    band = band_search(f, FTARGET, 0, 15, FIRST_BAND, BAND_RATIO)

    sign = 1 if f(band) < FTARGET else -1
    vi_step = sign * VI_STEP
    segments = [(0.0, 0.0), (vi_step, 0.0), (vi_step, VP_STEP), (vi_step, -VP_STEP)]

    def source(index):
        points = []
        for k, levels in enumerate(segments):
            at = RING_START + (k - 1) * SEGMENT if k else 0.0
            if k:
                points.append((at, segments[k - 1][index]))
                at += 10e-12
            points.append((at, levels[index]))
        return points

    vi_points = " ".join(f"{t:.6e} {0.5 * vdd + v:.6f}" for t, v in source(0))
    vp_points = " ".join(f"{t:.6e} {v:g}" for t, v in source(1))
    tstop = RING_START + (len(segments) - 1) * SEGMENT + SEGMENT

    def build(start):
        body = spice.ring_body(spice.band_levels(band, start), f"pwl({vi_points})", 0, vdd, start)
        return [f"Vvp vp vcm pwl({vp_points})" if line.startswith("Vvp ") else line
                for line in body]

    # f at vi = vcm comes from the band search; the first segment only lets the ring start
    freqs = [f(band)]
    levels = list(segments)
    try:
        # at t = 0 this deck is the band's trial deck (vi at vcm, vp offset 0): the same starts fail
        data = ring_run(sim, "ring_gains", f"band {band}, vi and vp stepped", build, tstop,
                        ["v(outp)", "v(vcm)", "v(vi)", "v(vp)"], state,
                        spice.starts_from(sim, f"ring_band{band}"))
        for k in range(1, len(segments)):
            stop = RING_START + k * SEGMENT
            freqs.append(spice.ring_frequency(data, stop - 0.7 * SEGMENT, stop))
    except spice.BenchError as error:
        # The same ring at the same band and start found no operating point in this deck at
        # ss_cold while the band trial did: each step then gets a trial deck of its own.
        # The first time step from the operating point failed at ss_cold for one step level
        # and not for levels a tenth either side, so a failed step is tried there.
        log(f"ring_gains: {error}; one trial a step instead")
        for k, (vi, vp) in enumerate(segments[1:], start=1):
            for scale in (1.0, 0.9, 1.1):
                vi_k, vp_k = (vi * scale, vp) if k == 1 else (vi, vp * scale)
                title = f"band {band}, vi vcm{vi_k:+.4f} V, vp vcm{vp_k:+.4f} V"
                try:
                    data = ring_run(sim, f"ring_step{k}", title,
                                    lambda start, vi=vi_k, vp=vp_k: spice.ring_body(
                                        spice.band_levels(band, start), f"{0.5 * vdd + vi:.6f}",
                                        vp, vdd, start),
                                    TRIAL_TIME, ["v(outp)", "v(vcm)"], state)
                    break
                except spice.BenchError as failure:
                    if scale == 1.1:
                        raise
                    log(f"ring_step{k}: {failure}; the level {scale - 1:+.0%} off next")
            levels[k] = (vi_k, vp_k)
            freqs.append(spice.ring_frequency(data, RING_START, TRIAL_TIME))
    vcm = float(data["v(vcm)"][-1])
    vi_step = levels[1][0]
    kvi = (freqs[1] - freqs[0]) / vi_step
    kvp = (freqs[2] - freqs[3]) / (levels[2][1] - levels[3][1])
    if kvi <= 0 or kvp <= 0:
        raise BenchError(f"band {band}: ring gains not positive "
                         f"(Kvi {kvi:.3e}, Kvp {kvp:.3e} Hz/V)")
    vi_lock = 0.5 * vdd + vi_step + (FTARGET - freqs[1]) / kvi
    if not 0.35 * vdd < vi_lock < 0.65 * vdd:
        raise BenchError(f"band {band} needs vi = {vi_lock:.3f} V for 5.0 GHz, "
                         "outside the vi window")
    log(f"band {band}: f {freqs[0] / 1e9:.4f} GHz at vi = vcm, Kvi {kvi / 1e9:.3f} GHz/V, "
        f"Kvp {kvp / 1e9:.3f} GHz/V, vi for 5.0 GHz {vi_lock:.4f} V, vcm {vcm:.4f} V")
    return dict(band=band, kvi=kvi, kvp=kvp, vi=vi_lock, vcm=vcm, f_vcm=freqs[0],
                shunt=int(bool(state.get("shunt"))))


# ---------------------------------------------------------------- pump runs

def pin_offsets(data, vdd, cycles):
    """(ref edge, fb-to-ref offset) at the detector's pins for each listed cycle."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    pairs = measure.phase_errors(ref_edges, fb_edges, TREF)
    offsets = {}
    for k in cycles:
        near = [(ref, error) for ref, error in pairs if abs(ref - ref_edge(k)) < 0.2 * TREF]
        if len(near) != 1:
            raise BenchError(f"cycle {k}: {len(near)} reference edges matched to an fb edge")
        offsets[k] = near[0]
    return offsets


def lock_run(sim, name, vi_lock, vdd, lf, guess=None):
    """lf: the filter's rp_ohm, cp_f and ci_f at the corner (blocks.filter_values)."""
    offsets = LOCK_OFFSETS
    tstop = ref_edge(len(offsets) - 1) + 0.4e-9
    data = sim.run(name, "detector and pumps at fixed fb offsets, vi held",
                   lambda start: with_start(lock_body(vi_lock, offsets, vdd), start, vdd, guess),
                   tstop,
                   LOCK_STEPS, ["v(ref_in)", "v(fb)", "v(vp)", "v(vcm)", "i(vvi)", "i(vsense_p)",
                               "v(up)", "v(dn)"])
    t = data["time"]
    edges = pin_offsets(data, vdd, range(len(offsets)))
    pins = {k: error for k, (_, error) in edges.items()}
    # vp from its pump current through Rp || Cp and from vcm's ripple through Rp and Cp: the
    # cycles before each one differ, so vp itself is not yet periodic there
    impedance = filter_impedance(lf["rp_ohm"], lf["cp_f"], FREF)
    divider = impedance / lf["rp_ohm"]
    charges, fundamentals_p, fundamentals_i = [], [], []
    for k in CHARGE_CYCLES:
        start = ref_edge(k) - 1e-9
        charges.append(cycle_charge(t, data["i(vvi)"], start, start + TREF))
        fundamentals_p.append(current_fundamental(t, data["i(vsense_p)"], start, TREF) * impedance
                              + fundamental(t, data["v(vcm)"], start, TREF) * divider)
        fundamentals_i.append(current_fundamental(t, data["i(vvi)"], start, TREF))
    offsets_at_pins = [pins[k] for k in CHARGE_CYCLES]
    lock_offset, slope = zero_charge_offset(offsets_at_pins, charges)
    # the complex fundamentals, fitted against the offset and read at the lock offset
    def at_lock(values):
        real = numpy.polyval(numpy.polyfit(offsets_at_pins, numpy.real(values), 1), lock_offset)
        imag = numpy.polyval(numpy.polyfit(offsets_at_pins, numpy.imag(values), 1), lock_offset)
        return complex(real, imag)

    up_start = edges[UP_CYCLE][0]
    dn_start = edges[DN_CYCLE][0] + pins[DN_CYCLE]
    currents = dict(
        ii_up=plateau(t, data["i(vvi)"], up_start + PLATEAU[0], up_start + PLATEAU[1]),
        ii_dn=-plateau(t, data["i(vvi)"], dn_start + PLATEAU[0], dn_start + PLATEAU[1]),
        ip_up=plateau(t, data["i(vsense_p)"], up_start + PLATEAU[0], up_start + PLATEAU[1]),
        ip_dn=-plateau(t, data["i(vsense_p)"], dn_start + PLATEAU[0], dn_start + PLATEAU[1]))
    vp1 = at_lock(fundamentals_p)
    vi1 = at_lock(fundamentals_i) / (2j * math.pi * FREF * lf["ci_f"])
    delay = float(numpy.mean([pins[k] - LOCK_OFFSETS[k] for k in CHARGE_CYCLES]))
    # the detector's reset pulse: the shorter of up and dn in the cycle nearest zero offset
    near = min(CHARGE_CYCLES, key=lambda k: abs(pins[k]))
    widths = [pulse_width(t, data[name], vdd / 2, edges[near][0] - 0.2e-9)
              for name in ("v(up)", "v(dn)")]
    return dict(offset=lock_offset, slope=slope, charges=charges, pins=offsets_at_pins,
                vp1=vp1, vi1=vi1, delay=delay, reset_width=min(widths), **currents)


def spur_run(sim, vi_lock, source_offset, vdd, lf, guess=None):
    """Cycles at the lock offset; vp's ripple read over the last, vi's from the charge into it
    through the filter's Ci (lf["ci_f"], blocks.filter_values)."""
    offsets = (source_offset,) * SPUR_CYCLES
    last = SPUR_CYCLES - 1
    tstop = ref_edge(last) + 3.3e-9
    data = sim.run("spur", "detector and pumps in lock, vi held",
                   lambda start: with_start(lock_body(vi_lock, offsets, vdd), start, vdd, guess),
                   tstop,
                   LOCK_STEPS, ["v(ref_in)", "v(fb)", "v(vp)", "v(vcm)", "i(vvi)"])
    t = data["time"]
    start = ref_edge(last) - 0.8e-9
    vp1 = fundamental(t, data["v(vp)"], start, TREF)
    vi1 = current_fundamental(t, data["i(vvi)"], start, TREF) / (2j * math.pi * FREF * lf["ci_f"])
    charge = cycle_charge(t, data["i(vvi)"], start, start + TREF)
    pins = {k: error for k, (_, error) in pin_offsets(data, vdd, [last]).items()}
    vp_mean = cycle_charge(t, data["v(vp)"] - data["v(vcm)"], start, start + TREF) / TREF
    return dict(vp1=vp1, vi1=vi1, charge=charge, pin=pins[last], vp_offset=vp_mean)


def currents_run(sim, vdd, name="currents", vp_offset=0.0, vi_level=None):
    """Ip and Ii at trim 16 into vp and vi held at vcm (or at vcm + vp_offset and vi_level): idle,
    up, dn."""
    levels = dict(trim_levels(TRIM), pump_en=1, hold=0, frc_up=0, frc_dn=0, bias_fast=0)
    states = [(0, 0), (1, 0), (0, 1)]
    where = "vcm" if vi_level is None else f"vcm{vp_offset:+.3f} V and {vi_level:.4f} V"
    data = sim.run(name, f"pump currents into vp and vi held at {where}",
                   lambda start: with_start(static_body(levels, states, True, vdd, vp_offset,
                                                        vi_level), start, vdd),
                   len(states) * STATE_TIME,
                   STATIC_STEPS, ["i(vsense_p)", "i(vsense_i)"])
    t = data["time"]
    values = []
    for k in range(len(states)):
        stop = (k + 1) * STATE_TIME
        values.append((plateau(t, data["i(vsense_p)"], stop - 1e-9, stop),
                       plateau(t, data["i(vsense_i)"], stop - 1e-9, stop)))
    (p0, i0), (p_up, i_up), (p_dn, i_dn) = values
    return dict(ip_up=p_up - p0, ip_dn=p0 - p_dn, ii_up=i_up - i0, ii_dn=i0 - i_dn,
                ip_idle=p0, ii_idle=i0)


def force_run(sim, vdd):
    """vcm and vp at the top code, loop open and vi held: idle, force up, force down."""
    t1, t2, tstop = 6e-9, 20e-9, 34e-9
    levels = dict(trim_levels(TRIM_TOP), pump_en=0, hold=1, bias_fast=0,
                  frc_up=[(0, 0), (t1, 0), (t1 + 20e-12, 1), (t2, 1), (t2 + 20e-12, 0)],
                  frc_dn=[(0, 0), (t2, 0), (t2 + 20e-12, 1)])
    data = sim.run("force", "calibration force at the top code, up then down",
                   lambda start: with_start(static_body(levels, [(0, 0)], False, vdd), start, vdd),
                   tstop, STATIC_STEPS,
                   ["v(vcm)", "v(vp)", "v(vi)"])
    t = data["time"]

    def mean(name, stop):
        return plateau(t, data[name], stop - 1e-9, stop)

    return {state: (mean("v(vcm)", stop), mean("v(vp)", stop))
            for state, stop in (("idle", t1), ("up", t2), ("down", tstop))}


# ---------------------------------------------------------------- main

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Runner(spice.Simulator):
    """The simulator runner with its ngspice runs held to a shared count of slots. Each run's CPU
    is read from its own process, so runs in other threads do not count in it."""

    def __init__(self, workdir, vdd, header, netlist, slots):
        super().__init__(workdir, vdd, header, netlist)
        self.slots = slots

    def ngspice(self, name, path):
        logfile = self.workdir / f"{name}.log"
        with self.slots, open(logfile, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.workdir,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return logfile, logfile.read_text(errors="replace"), process.returncode, cpu


def seeded_simulator(sim, seed, netlist_path):
    header = pathlib.Path(sim.header).read_text()
    path = sim.workdir / f"header_seed{seed}.sp"
    path.write_text(mismatch.header_with_seed(header, seed))
    return Runner(sim.workdir, sim.vdd, str(path), str(netlist_path), sim.slots)


def seed_run(sim, seed, netlist_path, vi_lock, vdd, lf, guess):
    """One mismatch seed's lock run, and the CPU of its runs."""
    seeded = seeded_simulator(sim, seed, netlist_path)
    result = lock_run(seeded, f"lock_seed{seed}", vi_lock, vdd, lf, guess)
    return result, sum(seeded.cpu.values())


def lock_guess(sim, vi_lock, vdd):
    """The nominal die's operating point in the lock deck (the same at t = 0 in the spur deck):
    their starting guess, and the seeds'. From the bias nodeset alone seed 1 at tt found no
    operating point (17 s of CPU lost before its klu start, 67 s as an op alone); from the
    nominal point it converged at once (0.2 s) to the klu start's point within 0.2 uV."""
    body = with_start(lock_body(vi_lock, LOCK_OFFSETS, vdd), "plain", vdd)
    values = sim.solve("lock_op", body)
    if values is None:
        log("no operating point of the nominal lock deck: the seeds start from the bias nodeset")
    return values


def main():
    parser = argparse.ArgumentParser(description="FAGUS detector and pump bench")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS),
                        help="mismatch seeds to run, from the first (design runs only)")
    parser.add_argument("--ring", nargs=4, type=float, metavar=("BAND", "KVI", "KVP", "VI"),
                        help="ring results of an earlier run at this corner (design runs only)")
    options = parser.parse_args()
    try:
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        slots = threading.BoundedSemaphore(JOBS)
        sim = Runner(workdir, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     slots)
        # a runner of their own for the static runs and for the lock runs: a runner tries first
        # the start that got its last run through, so the ring's starts do not hang on theirs
        static = Runner(workdir, vdd, sim.header, sim.netlist, slots)
        locks = Runner(workdir, vdd, sim.header, sim.netlist, slots)
    except KeyError as missing:
        print(f"pump: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    figures = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(mismatch.SEEDS) + 4)
    try:
        # the ring's runs, the pump currents and the force at once
        currents_job = pool.submit(currents_run, static, vdd)
        # the window's low and high ends: vp and vi at once, as the two pumps are apart
        window_jobs = [pool.submit(currents_run, static, vdd, f"currents_{end}", sign * VP_WINDOW,
                                   share * vdd)
                       for end, sign, share in (("low", -1, VI_WINDOW[0]),
                                                ("high", 1, VI_WINDOW[1]))]
        force_job = pool.submit(force_run, static, vdd)
        # the filter's Rp, Cp and Ci at the corner, from its own AC run
        filter_job = pool.submit(blocks.filter_values, static)
        if options.ring:
            band, kvi, kvp, vi = options.ring
            ring = dict(band=int(band), kvi=kvi, kvp=kvp, vi=vi, shunt=0)
            log("ring gains given on the command line: a design run, not a bench result")
        else:
            ring = ring_gains(sim, vdd)
        figures.update(band=ring["band"], ring_cshunt=ring["shunt"],
                       kvi_ghz_per_v=ring["kvi"] / 1e9,
                       kvp_ghz_per_v=ring["kvp"] / 1e9, vi_lock_v=ring["vi"])

        lf = filter_job.result()
        figures.update(rp_ohm=lf["rp_ohm"], cp_ff=lf["cp_f"] * 1e15, ci_pf=lf["ci_f"] * 1e12)
        log(f"filter at the corner: Rp {lf['rp_ohm']:.1f} ohm, Cp {lf['cp_f'] * 1e15:.1f} fF, "
            f"Ci {lf['ci_f'] * 1e12:.3f} pF")

        # the nominal lock run, then its spur run; the seeds' lock runs beside them, all from the
        # nominal lock deck's operating point
        guess = lock_guess(locks, ring["vi"], vdd)
        nominal_job = pool.submit(lock_run, locks, "lock", ring["vi"], vdd, lf, guess)
        text = pathlib.Path(sim.netlist).read_text()
        netlist_mm, count = mismatch.with_mismatch(text)
        netlist_path = workdir / "netlist_mismatch.sp"
        netlist_path.write_text(netlist_mm)
        log(f"mismatch: threshold offsets on {count} transistor lines of the netlist")
        seed_jobs = [(seed, pool.submit(seed_run, sim, seed, netlist_path, ring["vi"], vdd, lf,
                                        guess))
                     for seed in mismatch.SEEDS[:options.seeds]]
        nominal = nominal_job.result()
        log(f"nominal: lock offset {nominal['offset'] * 1e12:.2f} ps, charges (aC) "
            + " ".join(f"{q * 1e18:.1f}" for q in nominal["charges"]) + " at pin offsets (ps) "
            + " ".join(f"{d * 1e12:.1f}" for d in nominal["pins"]))
        spur_job = pool.submit(spur_run, locks, ring["vi"], nominal["offset"] - nominal["delay"],
                               vdd, lf, guess)

        currents = currents_job.result()
        ip = 0.5 * (currents["ip_up"] + currents["ip_dn"])
        ii = 0.5 * (currents["ii_up"] + currents["ii_dn"])
        figures.update(ip_ua=ip * 1e6, ii_ua=ii * 1e6, ip_over_ii=ip / ii,
                       ip_up_dn_pct=up_down_pct(currents["ip_up"], currents["ip_dn"]),
                       ii_up_dn_pct=up_down_pct(currents["ii_up"], currents["ii_dn"]))

        # each current over its window, and the up/down match at the centre and both ends
        ends = [job.result() for job in window_jobs]
        for pump_name in ("ip", "ii"):
            for side in ("up", "dn"):
                change = window_change_pct(currents[f"{pump_name}_{side}"],
                                           [end[f"{pump_name}_{side}"] for end in ends])
                figures[f"{pump_name}_{side}_window_change_pct"] = change
            figures[f"{pump_name}_window_change_pct"] = measure.worst(
                [figures[f"{pump_name}_{side}_window_change_pct"] for side in ("up", "dn")])
            figures[f"{pump_name}_updown_pct"] = measure.worst(
                [up_down_pct(point[f"{pump_name}_up"], point[f"{pump_name}_dn"])
                 for point in [currents] + ends])
        for end, point in zip(("low", "high"), ends):
            log(f"window {end}: Ip up {point['ip_up'] * 1e6:.3f} dn {point['ip_dn'] * 1e6:.3f} uA, "
                f"Ii up {point['ii_up'] * 1e6:.3f} dn {point['ii_dn'] * 1e6:.3f} uA")

        levels = force_job.result()
        vcm_idle = levels["idle"][0]
        shifts = [levels[s][0] - vcm_idle for s in ("up", "down")]
        figures.update(vcm_shift_mv=1e3 * max(abs(s) for s in shifts),
                       vcm_shift_up_mv=1e3 * shifts[0], vcm_shift_down_mv=1e3 * shifts[1],
                       force_vp_up_mv=1e3 * (levels["up"][1] - levels["up"][0]),
                       force_vp_down_mv=1e3 * (levels["down"][1] - levels["down"][0]))

        spur = spur_job.result()
        figures.update(
            spur_nominal_dbc=spur_dbc(ring["kvp"], spur["vp1"], ring["kvi"], spur["vi1"], FREF),
            spur_vp_ripple_uv=1e6 * abs(spur["vp1"]), spur_vi_ripple_uv=1e6 * abs(spur["vi1"]),
            spur_vp_dbc=spur_dbc(ring["kvp"], spur["vp1"], 0, 0, FREF),
            spur_vi_dbc=spur_dbc(0, 0, ring["kvi"], spur["vi1"], FREF),
            spur_nominal_from_currents_dbc=spur_dbc(ring["kvp"], nominal["vp1"], ring["kvi"],
                                                     nominal["vi1"], FREF),
            spur_run_residual_ps=1e12 * spur["charge"] / (nominal["slope"]),
            spur_run_vp_offset_mv=1e3 * spur["vp_offset"])

        runs = [("nominal", nominal)]
        for seed, job in seed_jobs:
            result, cpu = job.result()
            locks.cpu[f"seed{seed}"] = cpu
            log(f"seed {seed}: lock offset {result['offset'] * 1e12:.2f} ps, "
                f"Ip {0.5e6 * (result['ip_up'] + result['ip_dn']):.2f} uA, "
                f"Ii {0.5e6 * (result['ii_up'] + result['ii_dn']):.2f} uA")
            runs.append((f"seed{seed}", result))

        # Both rows take the worst of the nominal run and the seeds. A seed's spur comes from its
        # lock run: vp's ripple from the pump current through Rp || Cp plus vcm's ripple through
        # the filter, read at the lock offset, since vp is not yet periodic in those cycles; the
        # nominal one also from a periodic run at its lock offset (spur_nominal_dbc).
        offsets = [result["offset"] for _, result in runs]
        worst = measure.worst(offsets)
        ratios = [(r["ip_up"] + r["ip_dn"]) / (r["ii_up"] + r["ii_dn"]) for _, r in runs]
        spurs = [spur_dbc(ring["kvp"], r["vp1"], ring["kvi"], r["vi1"], FREF) for _, r in runs]
        figures.update(reset_width_ps=nominal["reset_width"] * 1e12,
                       reset_width_seed_low_ps=min(r["reset_width"] for _, r in runs) * 1e12,
                       reset_width_seed_high_ps=max(r["reset_width"] for _, r in runs) * 1e12)
        figures.update(static_phase_ps=abs(worst) * 1e12, static_phase_signed_ps=worst * 1e12,
                       static_phase_nominal_ps=nominal["offset"] * 1e12,
                       static_phase_seed_sigma_ps=float(numpy.std(offsets[1:], ddof=1)) * 1e12
                       if len(offsets) > 2 else 0.0,
                       spur_seeds_worst_dbc=max(spurs),
                       spur_dbc=max([figures["spur_nominal_dbc"]] + spurs),
                       ratio_nominal_lock=ratios[0],
                       ratio_seed_sigma_pct=100 * float(numpy.std(ratios[1:], ddof=1)
                                                        / numpy.mean(ratios[1:]))
                       if len(ratios) > 2 else 0.0,
                       ii_up_dn_seed_worst_pct=100 * max(abs(r["ii_up"] / r["ii_dn"] - 1)
                                                         for _, r in runs))
        # each pump's up/down spread over the seeds alone, the nominal die left out (DR-9)
        if len(runs) > 2:
            for pump_name in ("ip", "ii"):
                sigma, worst_seed = seed_spread_pct([(r[f"{pump_name}_up"], r[f"{pump_name}_dn"])
                                                     for _, r in runs[1:]])
                figures[f"{pump_name}_up_dn_seed_sigma_pct"] = sigma
                figures[f"{pump_name}_up_dn_seed_signed_worst_pct"] = worst_seed
    except (BenchError, spice.BenchError, blocks.BlockError, measure.MeasureError,
            mismatch.MismatchError) as error:
        print(f"pump: FAILED: {error}", file=sys.stderr)
        pool.shutdown(cancel_futures=True)
        return 1
    pool.shutdown()

    for runner in (sim, static, locks):
        figures.update({f"cpu_{name}_s": seconds for name, seconds in runner.cpu.items()})
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
