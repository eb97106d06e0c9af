#!/usr/bin/env python3
"""FAGUS feedback divider bench"""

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
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path.cwd()
# N = 16..20 in the order tried at each frequency: the first miscount ends the trial, and the
# swallowing codes of the CML cell (p0) carry its longest path
CODE_ORDER = (17, 19, 20, 18, 16)

# The source swings as the ring does at the bench's corner: from its tail voltage to near vdd. One
# run of the ring with its bias, vref and real loads (spice.ring_body, vi and vp at vcm) steps the
# band code through SWING_BANDS, each held SWING_SLOT after the first slot's start at SWING_T0 (the
# ring leaves reset at 0.5 ns), and reads each band's frequency and levels over the slot's last
# SWING_WINDOW, which ends SWING_GUARD before the next band's code steps. Each trial takes the
# levels at its frequency, interpolated between the bands and held beyond the end bands (the divider
# is tried from 2 to 7 GHz, wider than the bank). In the tt run on 613d37c (23 December) the low level
# fell from 0.356 V at band 0 (2.84 GHz) to 0.272 V at band 15 (5.79 GHz), and each cycle's minimum
# was within 0.3 mV of the settled level from the first cycle after the reset or a band step. The
# window holds three periods of band 0 at ss_cold (1.99 GHz at the hold level), so at least two
# whole cycles. The run is 9 ns of the ring, about 20 s of CPU at tt.
SWING_BANDS = (0, 5, 10, 15)
SWING_T0 = 1e-9
SWING_SLOT = 2e-9
SWING_WINDOW = 1.7e-9
SWING_GUARD = 50e-12
# whole ring cycles a band's levels are read over, at least, and the most their minima or maxima
# may spread: more is a ring still settling from reset or a band step
SWING_CYCLES = 2
SWING_SPREAD = 0.02
# The ring-swing run's passes, tried in turn while none finds an operating point: (starts,
# attempts, held). Every start of spice.STARTS, then the same with the 0.1 fF shunt, then the
# oscillator bench's higher start: every deck holds each stage's two outputs equal at 0.8 vdd by .ic
# for the operating point (spice.ring_nodeset's "equal"), released at t = 0 while the ring is in
# reset, from each start that solves an operating point (as the oscillator bench's decks do; the
# uic start would skip it). Last, so that where an earlier start gets through nothing changes. At
# ss_cold with vdd = 0.735 V every start of the first two passes failed (the split start's held
# half with every solver setting), and so did the held outputs from the plain start; from the split
# start they got through (13 s of CPU), as the oscillator bench's sweep does there.
HELD_STARTS = tuple(start for start in spice.STARTS if start not in spice.UIC_STARTS)
SWING_PASSES = ((spice.STARTS, tuple(spice.RING_STEPS), False),
                (spice.STARTS, (("2p", spice.CSHUNT),), False),
                (HELD_STARTS, tuple(spice.RING_STEPS), True))
# The ring's edges take about a quarter of the period.
EDGE_SHARE = 0.25
# The source is a clipped sine, mid + half * clip(CLIP * sin), whose slope at mid-swing is that of a
# linear edge over EDGE_SHARE of the period; it reaches its levels 29 % of the period apart. A PWL
# trapezoid put a simulator breakpoint at each of its corners, and at ff_cold the step at one of
# them (the start of a rising edge, 15.69 ns into the 2 GHz trial) failed at every size: the
# failure moved with the corners when they were shifted by 0.3 ps, and came with the CML cell
# alone or the reset retiming alone on the source. An expression of time has no breakpoints.
CLIP = 1.0 / (math.pi * EDGE_SHARE)
# ring output resistance and the wire to the divider
SOURCE_OHM = 300
SOURCE_WIRE = "1f"
# fb load: the PFD's and the sampler's inputs
FB_LOAD = "2f"

LEAD = 2                # input periods before the release
FB_PERIODS = 2          # whole fb periods counted after the first fb edge
LATENCY = 4             # the first fb edge comes N - LATENCY input periods after the release

# Frequencies tried, highest first. Each limit is searched from its start along this ladder by a
# fixed count of trials, so the figures never depend on the machine's speed or load: one trial at
# the start, then outward (away from the other limit) while a trial passes, at most the first count
# of further steps, or inward while it fails, at most the second. The search stops at its first
# change of result. Every trial runs all five codes and ends at the first miscount. Two trials a
# corner when both starts pass, five at most; a 2 GHz trial costs about twice a 7 GHz one. With the
# steered CML cell a cmlwire value took 7.4-8.0 CPU minutes at tt, ss_cold, ss_hot and ff_hot and 22
# at ff_cold, where every run is retried at a finer step.
LADDER = (10.0, 9.0, 8.0, 7.5, 7.0, 6.5, 6.0, 5.5, 5.0, 4.5, 4.0, 3.5, 3.0, 2.5, 2.0, 1.5, 1.0, 0.5)
FMAX_START = 7.0
FMIN_START = 2.0
# (outward, inward) steps: no margin step beyond either start (7.5 GHz would add about 125 s, 1.5 GHz
# about 300 s); inward, fmax down to 6.0 GHz (the doubled-wire limit) and fmin up to 2.5 GHz
UPPER_STEPS = (0, 2)
LOWER_STEPS = (0, 1)
POWER_GHZ = 5.0

# Twenty-five steps a period cap the step (a count needs no finer), and 10 ps at most. A run whose
# step collapses is tried again with the next (method, largest maximum step, shunt). With the PWL
# source the trapezoidal rule collapsed at its corners and Gear with the shunt went first. On the
# clipped sine, with the CML cell's status inverter weakened (see the cell), trap at 5 ps gets
# through at ff_hot and at 2 GHz; at ff_cold, 7 GHz, it collapses on the CMOS edges of the
# converter and the reset retiming (so do 4 ps, trap with trtol = 1, and Gear at 5.7 ps with the
# shunt) and trap at 2 ps gets through. With the steered CML cell it collapses at ff_cold at 2 GHz
# too. In a scratch deck at 2 GHz the cell alone on the same source got through at 5 ps, and the
# cell into its converter did not. The shunt (0.1 fF on every node) delays the chain by about
# 16 ps at tt, 7 GHz: pessimistic for fmax. A collapse is Newton failing at every step down to
# 1e-23 s, not the step control ("Timestep too small ... trouble with node outp", outp only the
# first free node ngspice names; the message goes to stderr, which the bench's log holds): at tt,
# N = 17 at 2 GHz collapses at 10 ps 0.55 ns in, on a sine source as on the clipped one, and
# 4 ps collapsed at ff_cold 5.38 ns into N = 17's 7 GHz run. Trap at 3 ps, 48 steps of a 7 GHz
# period, gets N = 17 through at ff_cold at 7 and 2 GHz with the counts of 2 ps and its fb edges
# 0.6-0.7 ps from theirs, 65-75 ps from the nearest input edge, in 34 s and 81 s of CPU against
# 59 s and 129 s at 2 ps.
CSHUNT = 1e-16
ATTEMPTS = (("trap", 5e-12, 0.0), ("trap", 3e-12, 0.0), ("trap", 2e-12, 0.0),
            ("gear", 10e-12, CSHUNT), ("trap", 5e-12, CSHUNT))

# Solver settings for a trial deck's operating point, tried in turn where the default finds none:
# KLU's pivoting order, a smaller gmin, tighter tolerances (spice.RESET_OPTIONS); none moves the
# solution. At ss_cold on de8df8d (23 December) N = 18's deck at the 2 GHz levels found no point
# with the default solver from its own point at the 7 GHz levels as the guess (55 s), and one with
# each of the other three in 1-6 s; the same deck with its levels 20 uV away converged with the
# default solver in 1 s.
SOLVERS = spice.RESET_OPTIONS

# ngspice runs at once from this bench (each single-threaded by signoff's .spiceinit): the two
# searches, their codes and the power run are independent (FAGUS_JOBS lowers the count on a shared
# machine)
JOBS = spice.bench_jobs()


class StepCollapse(Exception):
    pass


class NoOperatingPoint(Exception):
    pass


class BenchError(Exception):
    pass


class Cancelled(Exception):
    """A run stopped because a code before it in its trial divided wrong."""


def log(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ndiv_bits(ndiv):
    """p3 p2 p1 p0 for N = 16 + p0 + 2 p1 + 4 p2 + 8 p3"""
    if not 16 <= ndiv <= 31:
        raise BenchError(f"N = {ndiv} outside 16..31")
    code = ndiv - 16
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def source_timing(freq, low, high, start, split=False):
    """(mid-swing, half swing, end of the rest, level at rest): the source rests at mid-swing until
    start (with split, at high until the sine first reaches high), then rises through mid-swing at
    start and every period after."""
    mid, half = 0.5 * (low + high), 0.5 * (high - low)
    if split:
        return mid, half, start + math.asin(1.0 / CLIP) / (2 * math.pi * freq), high
    return mid, half, start, mid


def ring_wave(t, freq, low, high, start, split=False):
    """The source's voltage at times t, as the deck's expression gives it."""
    mid, half, rest_end, rest = source_timing(freq, low, high, start, split)
    t = numpy.asarray(t, dtype=float)
    wave = mid + half * numpy.clip(CLIP * numpy.sin(2 * math.pi * freq * (t - start)), -1.0, 1.0)
    return numpy.where(t < rest_end, rest, wave)


def source_expression(freq, low, high, start, split=False, sign=1):
    """ngspice B-source expression of ring_wave (sign -1: the complement, low + high - v)."""
    mid, half, rest_end, rest = source_timing(freq, low, high, start, split)
    if sign < 0:
        rest = low + high - rest
    plus = "+" if sign > 0 else "-"
    return (f"time < {rest_end:.9e} ? {rest:.9g} : {mid:.9g} {plus} {half:.9g} * "
            f"max(-1, min(1, {CLIP:.9g} * sin({2 * math.pi * freq:.9e} * (time - {start:.9e}))))")


def source_lines(freq, low, high, start, split=False):
    return ["* ring-like clock through the ring's output resistance and the wire",
            f"Bsrcp srcp 0 v = {source_expression(freq, low, high, start, split)}",
            f"Bsrcn srcn 0 v = {source_expression(freq, low, high, start, split, -1)}",
            f"Rsrcp srcp outp {SOURCE_OHM}",
            f"Rsrcn srcn outn {SOURCE_OHM}",
            f"Cw_outp outp 0 {SOURCE_WIRE}",
            f"Cw_outn outn 0 {SOURCE_WIRE}"]


def bias_lines():
    lines = ["* bias, fast off", "Vlow low 0 0", "xbias low nb pb ncml nbank vdd 0 fagus_bias"]
    return lines + [f"Cw_{net} {net} 0 {{cwire}}" for net in ("nb", "pb", "ncml", "nbank")]


def trial_timing(freq, ndiv):
    """(first rising edge, release, stop): the release comes half a period after a rising edge of
    outp, and the run holds the latency and FB_PERIODS fb periods with a period to spare."""
    period = 1.0 / freq
    start = 0.5 * period
    release = start + (LEAD + 0.5) * period
    stop = release + (ndiv - LATENCY + FB_PERIODS * ndiv + 1.5) * period
    return start, release, stop


def trial_deck(header, netlist, freq, ndiv, low, high, wrfile, method, max_step, cshunt,
               start_from="mid", nodeset=None, analyses=("op", "run"), solver=""):
    """start_from: the source at mid-swing before its first edge ("mid"), the same with a
    nodeset of another code's operating point ("nodeset") or of the code's own at other levels
    ("carried"), or split at its levels ("split"). nodeset: node voltages given as the starting
    guess, with any start. analyses: as finish. solver: an option line for the operating point
    (one of SOLVERS)."""
    start, release, stop = trial_timing(freq, ndiv)
    pins = " ".join("high" if bit else "low" for bit in ndiv_bits(ndiv))
    lines = [f"* FAGUS divider bench: N = {ndiv} at {freq * 1e-9:g} GHz",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'ip' / 'fagus_div.sp'}",
             "",
             "* supply",
             "Vdd vdd 0 {vdd}",
             "Vhigh high 0 {vdd}",
             ""] + source_lines(freq, low, high, start, start_from == "split") + [
             ""] + bias_lines() + [
             "",
             "* reset, released half a period after a rising edge",
             f"Vrst rst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0)",
             "Cw_rst rst 0 {cwire}",
             "",
             "* divider, fb into the PFD's and the sampler's inputs",
             f"xdiv outp outn {pins} rst ncml fb vdd 0 fagus_div",
             f"Cfb fb 0 {FB_LOAD}",
             "Cw_fb fb 0 {cwire}"]
    if nodeset:
        lines += ["", "* an operating point as the starting guess"]
        lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(nodeset.items())]
    if solver:
        if solver not in SOLVERS:
            raise BenchError(f"unknown solver setting {solver!r}")
        lines += ["", "* another solver setting for the operating point", solver]
    return finish(lines, stop, method, max_step, cshunt, wrfile,
                  ["v(outp)", "v(outn)", "v(rst)", "v(fb)"], analyses)


def power_deck(header, netlist, freq, low, high, wrfile, method, max_step, cshunt):
    """The CML cell alone on its own supply, reset at first, then dividing by 2."""
    return cell_deck(header, netlist, freq, low, high, wrfile, method, max_step, cshunt,
                     f"CML cell power at {freq * 1e-9:g} GHz")


def cell_deck(header, netlist, freq, low, high, wrfile, method, max_step, cshunt, title, divide=2,
              periods=12, source=None, converter=False):
    """The CML cell alone on its own supply, reset for 2.5 input periods, then dividing by 2
    (p and modin low) or 3 (both high) for `periods` periods. source: the source's lines in place
    of the clipped sine from low to high; converter: the CML-to-CMOS converter as its load."""
    period = 1.0 / freq
    start, release = 0.5 * period, 2.5 * period
    stop = release + periods * period
    pins = "low low" if divide == 2 else "high high"
    lines = [f"* FAGUS divider bench: {title}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supplies",
             "Vdd vdd 0 {vdd}",
             "Vddcml vddcml 0 {vdd}"]
    if divide != 2:
        lines.append("Vhigh high 0 {vdd}")
    lines += [""] + (source or source_lines(freq, low, high, start)) + [""] + bias_lines() + [
             "",
             "* reset",
             f"Vrst rst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0)",
             "Cw_rst rst 0 {cwire}",
             "",
             f"* CML cell, p and modin {'low: divides by 2' if divide == 2 else 'high: divides by 3'}",
             f"xcml outp outn {pins} rst ncml cmlp cmln modout vddcml 0 fagus_div_cml23",
             "Cw_cmlp cmlp 0 {cwire}",
             "Cw_cmln cmln 0 {cwire}",
             "Cw_modout modout 0 {cwire}"]
    if converter:
        lines += ["", "* its load in the chain: the CML-to-CMOS converter",
                  "xc2s cmlp cmln c2s c2sb vdd 0 fagus_c2s",
                  "Cw_c2s c2s 0 {cwire}",
                  "Cw_c2sb c2sb 0 {cwire}"]
    vectors = ["v(outp)", "v(outn)", "v(rst)", "v(cmlp)", "v(cmln)", "i(vddcml)"]
    return finish(lines, stop, method, max_step, cshunt, wrfile, vectors), release, stop


def finish(lines, stop, method, max_step, cshunt, wrfile, vectors, analyses=("op", "run")):
    """The deck's options, transient and control: analyses "op" (the operating point printed to
    the .op file beside wrfile) and "run" (the transient, written to wrfile)."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    if "op" in analyses:
        control += ["op", f"print all > {pathlib.Path(wrfile).stem}.op"]
    if "run" in analyses:
        control += ["run", f"wrdata {wrfile} {' '.join(vectors)}"]
    lines += ["",
              "* a capacitive shunt carries the time step through the latches' edges",
              f".option cshunt={cshunt:g}" if cshunt else "* (no shunt)",
              f".option method={method} itl1=1000",
              f".tran 1p {stop:.6e} 0 {max_step:.3g}",
              ".control"] + control + [
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurements

def fb_counts(t, inp, inn, rst, fb, vdd):
    """Input periods from the release to the first fb edge, and in each fb period after it.
    Input periods are rising crossings of inp - inn; fb edges rising crossings of vdd/2."""
    waves = [numpy.asarray(w, dtype=float) for w in (t, inp, inn, rst, fb)]
    if len({w.shape for w in waves}) != 1:
        raise measure.MeasureError("waveform lengths differ")
    t, inp, inn, rst, fb = waves
    releases = measure.crossings(t, rst, vdd / 2, "fall")
    if releases.size != 1:
        raise measure.MeasureError(f"{releases.size} falling edges of rst, need 1")
    release = releases[0]
    clock = measure.crossings(t, inp - inn, 0.0, "rise")
    clock = clock[clock > release]
    edges = measure.crossings(t, fb, vdd / 2, "rise")
    edges = edges[edges > release]
    if clock.size == 0:
        raise measure.MeasureError("no input edge after the release")
    latency = int(numpy.searchsorted(clock, edges[0])) if edges.size else None
    periods = [int(k) for k in numpy.diff(numpy.searchsorted(clock, edges))]
    return latency, periods


def operating_point(text, skip=("vdd", "high", "low", "srcp", "srcn", "rst", "fb")):
    """Node voltages from ngspice's 'print all' of an operating point: plain node names only,
    without device-internal nodes, branch currents and the nodes the bench drives."""
    nodes = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep or "#" in name or name.startswith("n.") or name in skip:
            continue
        try:
            nodes[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"operating point line does not parse: {line!r}") from error
    if not nodes:
        raise measure.MeasureError("no node voltages in the operating point")
    return nodes


def divides_right(ndiv, latency, periods, need=FB_PERIODS):
    """True when at least `need` whole fb periods follow the first fb edge and each holds N input
    periods."""
    if need < 1:
        raise ValueError("need at least one fb period")
    if latency is None or len(periods) < need:
        return False
    return all(count == ndiv for count in periods)


def cml_power(t, current, vdd, start, stop):
    """Average power drawn from the CML cell's own supply (ngspice gives the source's current
    into its + node, negative when it delivers)."""
    return -measure.average_power(t, current, vdd, start, stop)


# ---------------------------------------------------------------- the source's swing from the ring

def ring_levels(t, v, start, stop, cycles=SWING_CYCLES, spread=SWING_SPREAD):
    """(low, high) of a ring output over [start, stop]: the means of the minimum and the maximum of
    each whole cycle between rising crossings of mid-swing; at least `cycles` whole cycles, whose
    minima (maxima) lie within `spread` volts of each other."""
    t, v = measure._series(t, v)
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples between {start:.4e} and {stop:.4e} s")
    mid = 0.5 * (float(v[inside].min()) + float(v[inside].max()))
    rises = measure.crossings(t, v, mid, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole cycles between {start:.4e} "
                                   f"and {stop:.4e} s, need {cycles}: the ring does not oscillate "
                                   "there")
    lows, highs = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        cycle = v[(t >= begin) & (t <= end)]
        lows.append(float(cycle.min()))
        highs.append(float(cycle.max()))
    moved = max(numpy.ptp(lows), numpy.ptp(highs))
    if moved > spread:
        raise measure.MeasureError(f"the ring's levels move by {moved * 1e3:.1f} mV over "
                                   f"{len(lows)} cycles between {start:.4e} and {stop:.4e} s, "
                                   f"more than {spread * 1e3:.0f} mV: not settled")
    return float(numpy.mean(lows)), float(numpy.mean(highs))


def swing_rows(data, bands=SWING_BANDS, t0=SWING_T0, slot=SWING_SLOT, window=SWING_WINDOW,
               guard=SWING_GUARD):
    """(frequency, low, high) of each band of the ring's band run, in band order: the frequency of
    outp, the levels the means of outp's and outn's."""
    for vector in ("time", "v(outp)", "v(outn)"):
        if vector not in data:
            raise measure.MeasureError(f"the ring run holds no {vector}")
    t = data["time"]
    rows = []
    for k, _ in enumerate(bands):
        stop = t0 + (k + 1) * slot - guard
        start = stop - window
        if t[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"the ring run ends at {t[-1]:.4e} s, before {stop:.4e} s")
        freq = measure.frequency(t, data["v(outp)"], 0.5 * sum(ring_levels(t, data["v(outp)"],
                                                                            start, stop)),
                                 start, stop)
        levels = [ring_levels(t, data[name], start, stop) for name in ("v(outp)", "v(outn)")]
        rows.append((float(freq), 0.5 * (levels[0][0] + levels[1][0]),
                     0.5 * (levels[0][1] + levels[1][1])))
    return rows


class Swing:
    """The source's levels at a frequency from the ring's bands, (frequency, low, high) rows in band
    order: interpolated in frequency between the bands and held beyond the end bands."""

    def __init__(self, rows, vdd):
        try:
            table = numpy.array(rows, dtype=float)
        except (TypeError, ValueError) as error:
            raise BenchError(f"ring swing rows do not read as numbers: {rows!r}") from error
        if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2:
            raise BenchError(f"ring swing needs two bands or more of (frequency, low, high), got "
                             f"shape {table.shape}")
        if not numpy.all(numpy.isfinite(table)):
            raise BenchError("a ring swing value is not finite")
        self.freq, self.low, self.high = table.T
        if numpy.any(numpy.diff(self.freq) <= 0):
            raise BenchError("the ring's frequency does not rise with the band: "
                             + ", ".join(f"{f * 1e-9:.3f}" for f in self.freq) + " GHz")
        if (numpy.any(self.freq <= 0) or numpy.any(self.low <= 0)
                or numpy.any(self.high > 1.1 * vdd) or numpy.any(self.low >= self.high)):
            raise BenchError("a ring swing outside 0 < low < high <= 1.1 vdd: " + ", ".join(
                f"{lo:.3f}-{hi:.3f} V" for lo, hi in zip(self.low, self.high)))

    def __call__(self, freq):
        return (float(numpy.interp(freq, self.freq, self.low)),
                float(numpy.interp(freq, self.freq, self.high)))


def swing_band_levels():
    """The band bits of the ring-swing run: band SWING_BANDS[0] from 0.2 ns, while the ring is in
    reset (the loop bench's band sweep: its ring decks at the higher bands found no operating point
    at ff_cold otherwise), then each next band at the start of its slot."""
    levels = {}
    for k in range(4):
        points = [(0, 0), (0.2e-9, 0), (0.2e-9 + 10e-12, (SWING_BANDS[0] >> k) & 1)]
        for slot in range(1, len(SWING_BANDS)):
            at = SWING_T0 + slot * SWING_SLOT
            points += [(at, (SWING_BANDS[slot - 1] >> k) & 1),
                       (at + 10e-12, (SWING_BANDS[slot] >> k) & 1)]
        levels[f"band{k}"] = points
    return levels


def swing_body(vdd, start, held=False):
    """The ring-swing deck from one start (vi and vp at vcm); with held, each stage's two outputs
    held equal for the operating point."""
    body = spice.ring_body(swing_band_levels(), "{0.5*vdd}", 0, vdd, start)
    return body + (spice.ring_nodeset("", "equal", vdd) if held else [])


def ring_swing(workdir, header, netlist, vdd, passes=SWING_PASSES):
    """The ring at the corner through SWING_BANDS in one run (vi and vp at vcm): its Swing, its
    rows and the run's CPU seconds. The passes are tried in turn while a pass finds no operating
    point from any of its starts (SWING_PASSES)."""
    sim = spice.Simulator(workdir, vdd, header, netlist)
    tstop = SWING_T0 + len(SWING_BANDS) * SWING_SLOT
    title = ("the ring's swing, bands " + " ".join(str(b) for b in SWING_BANDS)
             + ", vi and vp at vcm")
    vectors = ["v(outp)", "v(outn)"]
    data = None
    for k, (starts, attempts, held) in enumerate(passes):
        try:
            data = sim.run("ring_swing", title, lambda start: swing_body(vdd, start, held), tstop,
                           list(attempts), vectors, starts=starts)
            break
        except spice.BenchError as error:
            if "no operating point" not in str(error) or k == len(passes) - 1:
                raise
        later_starts, later_attempts, later_held = passes[k + 1]
        log(f"ring_swing: no operating point from any start; run again from the "
            f"{', '.join(later_starts)} starts with {later_attempts[0][1]:g} F on every node"
            + (", each stage's two outputs held equal at "
               f"{spice.EQUAL_SHARE:g} vdd for the operating point" if later_held else ""))
    rows = swing_rows(data)
    return Swing(rows, vdd), rows, sum(sim.cpu.values())


def search(trial, ladder, start, upward, outward, inward):
    """Step along a ladder of frequencies (GHz, highest first) for a limit, by a count of trials:
    the start, then outward (toward the ladder's far end) while the trials pass, at most `outward`
    steps, or inward while they fail, at most `inward` steps; the first change of result ends it.
    trial(f) returns True (divides right) or False. upward: the limit is the highest passing
    frequency, else the lowest. Returns (limit or None, {f: passed}, note)."""
    ladder = list(ladder)
    if sorted(ladder, reverse=True) != ladder or len(set(ladder)) != len(ladder):
        raise ValueError("ladder must be strictly falling")
    if start not in ladder:
        raise ValueError(f"start {start} not on the ladder")
    if outward < 0 or inward < 0:
        raise ValueError("step counts must not be negative")
    # order[0] is the far end of the range
    order = ladder if upward else ladder[::-1]

    def judged(ghz):
        result = trial(ghz)
        if not isinstance(result, (bool, numpy.bool_)):
            raise BenchError(f"trial at {ghz:g} GHz returned {result!r}, not True or False")
        return bool(result)

    index = order.index(start)
    tried = {start: judged(start)}
    step, count = (-1, outward) if tried[start] else (1, inward)
    while count > 0 and 0 <= index + step < len(order):
        index += step
        count -= 1
        tried[order[index]] = judged(order[index])
        if tried[order[index]] != tried[start]:
            break
    passing = [order.index(f) for f, ok in tried.items() if ok]
    if not passing:
        return None, tried, "no frequency tried divided right"
    best = min(passing)
    limit = order[best]
    if best > 0 and order[best - 1] in tried:
        note = f"{order[best - 1]:g} GHz, the next frequency beyond it, failed"
    elif best == 0:
        note = f"edge of the searched range, {limit:g} GHz: the limit lies at or beyond it"
    else:
        note = (f"the search's count of {outward} outward step(s) reached: {order[best - 1]:g} GHz "
                f"not tried, the limit lies at or beyond {limit:g} GHz")
    return limit, tried, note


def no_division_figures(results, ladder=LADDER):
    """(fmax, fmin) for a divider that divided right at no frequency tried ({GHz: passed}): the
    ladder's rung below the lowest frequency tried (0 below the ladder's end) and its rung above
    the highest (one top step beyond its end), so that both limits fail."""
    if not results:
        raise BenchError("no frequency was tried")
    if any(results.values()):
        raise BenchError("a frequency tried divided right")
    ladder = sorted(ladder)
    lowest, highest = min(results), max(results)
    below = [f for f in ladder if f < lowest]
    above = [f for f in ladder if f > highest]
    fmax = below[-1] if below else 0.0
    fmin = above[0] if above else highest + (ladder[-1] - ladder[-2])
    return fmax, fmin


# ---------------------------------------------------------------- simulation

def log_failure(report):
    """The first sign of a failed run in an ngspice log, or None. A 'singular matrix' warning
    counts only when no gmin or source stepping completed after it: ngspice warns so inside gmin
    stepping that then finds the operating point (a bias device's internal node, at tt and
    ss_cold); an operating point not found shows as 'op failed' or 'DC solution failed'."""
    for pattern in ("imestep too small", "Transient op failed", "initial timepoint", "aborted",
                    "DC solution failed", "Error", "error:"):
        if pattern in report:
            return pattern
    last = report.rfind("singular")
    if last >= 0 and "stepping completed" not in report[last:]:
        return "singular"
    return None



class Stop:
    """A code's stop within its trial: once set, it kills the code's run in flight and starts no
    other."""

    def __init__(self):
        self.lock = threading.Lock()
        self.set = False
        self.pid = None

    def start(self, argv, **options):
        with self.lock:
            if self.set:
                raise Cancelled("stopped before its run started")
            process = subprocess.Popen(argv, **options)
            self.pid = process.pid
            return process

    def finished(self):
        with self.lock:
            self.pid = None

    def stop(self):
        with self.lock:
            self.set = True
            if self.pid is not None:
                try:
                    os.kill(self.pid, 9)
                except ProcessLookupError:
                    pass


class Bench:
    def __init__(self, workdir, header, netlist, vdd, low, jobs=JOBS):
        """low: the source's low level, a number (volts; its high level is vdd) or a callable of
        the frequency in Hz that gives the low level or (low, high), as Swing does."""
        self.workdir = pathlib.Path(workdir)
        self.header, self.netlist = header, netlist
        self.vdd, self.low = vdd, low
        self.cpu = 0.0
        self.results = {}
        self.lock = threading.Lock()
        self.slots = threading.BoundedSemaphore(jobs)
        self.trials = {}        # GHz: Future of the trial's result
        self.points = {}        # (N, start, solver, levels): a trial deck's point, or None
        self.point_locks = {}
        self.waves = {}         # (Hz, N): a trial run's waveforms
        # Hz: the attempt (index in ATTEMPTS) that got through after a collapse at that frequency.
        # At ff_cold every code collapsed at 5 ps in the trials at 7 and 2 GHz (0.81 ns and 2.77 ns
        # in) and got through at a finer step, the later codes each after the first code had: the
        # trial's later codes go to that step at once, to the deck that got them through.
        self.through = {}

    def levels(self, freq):
        """The source's (low, high) at freq."""
        if not callable(self.low):
            return float(self.low), self.vdd
        levels = self.low(freq)
        if isinstance(levels, tuple):
            low, high = levels
        else:
            low, high = levels, self.vdd
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise BenchError(f"source levels {low!r}-{high!r} V at {freq * 1e-9:g} GHz")
        return float(low), float(high)

    @staticmethod
    def max_step(freq, cap):
        return min(cap, 1.0 / freq / 25)

    def simulate(self, name, build, stop, vectors, starts=("mid",), halt=None, key=None):
        """Run the deck build(method, max_step, start) writes with the first attempt that gets
        through: a failed operating point moves on to the next start, a collapsed step to the
        next (method, step). A start whose operating point failed is not tried again at another
        step: the method, the step and the capacitive shunt leave the operating point as it is.
        key: the runs that share it (a trial's codes, at one frequency and its levels) start from
        the attempt that got through after a collapse in the first of them to get through."""
        failures = []
        no_point = set()
        with self.lock:
            first = self.through.get(key, 0) if key is not None else 0
        if first:
            method, cap, cshunt = ATTEMPTS[first]
            log(f"{name}: from {method} at {cap:g} s with {cshunt:g} F, where an earlier code of "
                "its trial collapsed before")
        for k, (method, cap, cshunt) in enumerate(ATTEMPTS):
            if k < first:
                continue
            for start in starts:
                if start in no_point:
                    continue
                try:
                    result = self.attempt(name, build(method, cap, cshunt, start), stop, vectors,
                                          halt)
                    if key is not None and k:
                        with self.lock:
                            self.through.setdefault(key, k)
                    return result
                except NoOperatingPoint as failure:
                    no_point.add(start)
                    failures.append(str(failure))
                    log(f"{failure}; next start")
                except StepCollapse as collapse:
                    failures.append(str(collapse))
                    log(f"{collapse}; next attempt")
                    break
            else:
                break
        raise BenchError(f"{name}: no attempt got through: " + "; ".join(failures))

    def ngspice(self, name, text, halt=None):
        """Run a deck in its own ngspice, holding one of the bench's slots: the log's text, the
        exit code and the CPU of that process alone."""
        path = self.workdir / f"{name}.sp"
        logfile = self.workdir / f"{name}.log"
        path.write_text(text)
        halt = halt or Stop()
        with self.slots, open(logfile, "w") as stream:
            process = halt.start(["ngspice", "-b", path.name], cwd=self.workdir, stdout=stream,
                                 stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            halt.finished()
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu += cpu
        if halt.set:
            raise Cancelled(f"{name}: stopped, an earlier code of its trial divided wrong")
        return logfile.read_text(errors="replace"), process.returncode, cpu

    def attempt(self, name, text, stop, vectors, halt=None):
        logfile = self.workdir / f"{name}.log"
        report, code, cpu = self.ngspice(name, text, halt)
        if "op failed" in report or "initial timepoint" in report or "DC solution failed" in report:
            kept = logfile.with_name(f"{name}.op_failed.log")
            logfile.replace(kept)
            raise NoOperatingPoint(f"{name}: no operating point, see {kept}")
        if "imestep too small" in report:
            kept = logfile.with_name(f"{name}.collapsed.log")
            logfile.replace(kept)
            raise StepCollapse(f"{name}: 'timestep too small' in {kept}")
        failure = log_failure(report)
        if failure:
            raise BenchError(f"{name}: '{failure}' in {logfile}")
        if code != 0:
            raise BenchError(f"{name}: ngspice exit code {code}, see {logfile}")
        data = measure.read_wrdata(self.workdir / f"{name}.txt", ["time"] + vectors)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the run ended at {data['time'][-1]:.4e} s, "
                             f"before {stop:.4e} s")
        return data, cpu

    # A trial deck's operating point depends on the source's levels (it rests at its start level,
    # rst is high; the step, method and shunt do not enter it). Each code's is solved once at the
    # reference levels, those of FMAX_START, in an op-only run, and its trials there start from the
    # first (start, solver) that has one. At other levels (the ring's swing follows the band) each
    # code's is solved again, first from its point at the reference levels as the guess (the
    # "carried" start) with each solver in turn, then from the starts as at the reference levels.
    # Every trial deck takes the point found, and its solver, as its starting guess.

    def reference(self, freq):
        """True where the source's levels at freq are those at FMAX_START."""
        return self.levels(freq) == self.levels(FMAX_START * 1e9)

    def point(self, ndiv, start, freq=None, solver=""):
        """Node voltages of code ndiv's trial deck from start with a solver setting, at the
        source's levels at freq (FMAX_START's by default), or None where it has no operating point;
        solved once for each (code, start, solver, levels)."""
        freq = FMAX_START * 1e9 if freq is None else freq
        key = (ndiv, start, solver, self.levels(freq))
        with self.lock:
            lock = self.point_locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.points:
                self.points[key] = self.solve_point(ndiv, start, freq, solver)
            return self.points[key]

    def nodeset(self):
        """The nodeset start's guess: the operating point of the first code from mid-swing."""
        return self.point(CODE_ORDER[0], "mid")

    def carried(self, ndiv):
        """Code ndiv's point at the reference levels, from the first (start, solver) of its trial
        order there that has one, or None."""
        for start, solver in self.start_order(ndiv, FMAX_START * 1e9):
            values = self.point(ndiv, start, None, solver)
            if values is not None:
                return values
        return None

    def guess(self, ndiv, start, freq):
        """The starting guess a start gives code ndiv's deck at freq: the first code's point (the
        nodeset start), the code's own point at the reference levels (carried), or None."""
        if start == "nodeset":
            return self.nodeset()
        if start == "carried":
            return self.carried(ndiv)
        return None

    def solve_point(self, ndiv, start, freq, solver=""):
        guess = self.guess(ndiv, start, freq)
        if start in ("nodeset", "carried") and guess is None:
            return None
        name = f"op_n{ndiv}_{start}"
        if solver:
            name += f"_s{SOLVERS.index(solver)}"
        if not self.reference(freq):
            name += f"_{freq * 1e-9:g}ghz".replace(".", "p")
        method, cap, cshunt = ATTEMPTS[0]
        text = trial_deck(self.header, self.netlist, freq, ndiv, *self.levels(freq), f"{name}.txt",
                          method, self.max_step(freq, cap), cshunt, start, guess, ("op",), solver)
        report, _, cpu = self.ngspice(name, text)
        values_file = self.workdir / f"{name}.op"
        where = f"N = {ndiv} at the {freq * 1e-9:g} GHz levels"
        how = f"the {start} start" + (f" with '{solver}'" if solver else "")
        if ("op failed" in report or "DC solution failed" in report
                or "could not be simulated" in report or not values_file.exists()):
            log(f"{where}: no operating point from {how} ({cpu:.0f} s)")
            return None
        values = operating_point(values_file.read_text())
        if not all(math.isfinite(v) for v in values.values()):
            log(f"{where}: the operating point from {how} is not finite")
            return None
        log(f"{where}: operating point from {how} ({cpu:.1f} s)")
        return values

    def start_order(self, ndiv, freq):
        """(start, solver) pairs for code ndiv's decks at freq, in the order tried. At the reference
        levels the starts with the default solver, then with each other solver: from mid-swing
        alone N = 18's operating point failed at ss_cold at every frequency, at about 140 s of CPU
        each time, so the codes after the first start from its point as a nodeset. At other levels
        the code's reference point carried with each solver, then the starts with the default."""
        order = ("nodeset", "mid", "split")
        if ndiv == CODE_ORDER[0]:
            order = ("mid", "nodeset", "split")
        pairs = [(start, "") for start in order]
        if self.reference(freq):
            return pairs + [(start, solver) for solver in SOLVERS[1:] for start in order]
        return [("carried", solver) for solver in SOLVERS] + pairs

    def trial_starts(self, ndiv, freq):
        """The (start, solver) pairs for code ndiv's trial decks at freq, from the first whose
        operating point converges: a collapsed step goes back to that one, so no later pair is
        needed then."""
        order = self.start_order(ndiv, freq)
        for k, (start, solver) in enumerate(order):
            if self.point(ndiv, start, freq, solver) is not None:
                return order[k:]
        return order

    def run_code(self, freq, ndiv, halt=None):
        name = f"n{ndiv}_{freq * 1e-9:g}ghz".replace(".", "p")
        starts = self.trial_starts(ndiv, freq)
        # The pair that found the code's operating point takes that point as its nodeset, so the
        # transient's own converges at once to the same solution. N = 17 at 7 GHz, tt: 19.6 s of
        # CPU, against 22.5 s through gmin stepping again and 29.1 s with the operating point
        # solved twice (an op before the run, as the decks did), with the same 1488 points.
        own = self.point(ndiv, starts[0][0], freq, starts[0][1])
        low, high = self.levels(freq)

        def build(method, cap, cshunt, pair):
            start, solver = pair
            if pair == starts[0] and own:
                guess = own
            else:
                guess = self.guess(ndiv, start, freq)
            return trial_deck(self.header, self.netlist, freq, ndiv, low, high, f"{name}.txt",
                              method, self.max_step(freq, cap), cshunt, start, guess, ("run",),
                              solver)
        _, _, stop = trial_timing(freq, ndiv)
        data, cpu = self.simulate(name, build, stop, ["v(outp)", "v(outn)", "v(rst)", "v(fb)"],
                                  starts, halt, freq)
        self.waves[(freq, ndiv)] = data
        latency, periods = fb_counts(data["time"], data["v(outp)"], data["v(outn)"],
                                     data["v(rst)"], data["v(fb)"], self.vdd)
        right = divides_right(ndiv, latency, periods)
        log(f"{freq * 1e-9:g} GHz, N = {ndiv}: first fb edge {latency} input periods after the "
            f"release, fb periods {periods}: {'right' if right else 'WRONG'} ({cpu:.0f} s)")
        return right

    def trial(self, ghz, codes=CODE_ORDER):
        """The codes (all five unless given) at ghz, stopping at the first miscount. Each
        frequency is tried once for each set of codes."""
        key = ghz if tuple(codes) == CODE_ORDER else (ghz, tuple(codes))
        with self.lock:
            job = self.trials.get(key)
            owner = job is None
            if owner:
                job = self.trials[key] = concurrent.futures.Future()
        if owner:
            try:
                job.set_result(self.new_trial(ghz, tuple(codes)))
            except BaseException as error:
                job.set_exception(error)
                raise
            self.results[key] = job.result()
        return job.result()

    def new_trial(self, ghz, codes=CODE_ORDER):
        """The first code alone (CODE_ORDER puts the one most likely to miscount first), then the
        others at once. A code's miscount or failure stops the codes after it in the order;
        the result is read in that order, so it is the one a run of the codes in turn gives."""
        freq = ghz * 1e9
        first, rest = codes[0], codes[1:]
        if not self.run_code(freq, first):
            log(f"{ghz:g} GHz: divides WRONG (N = {first})")
            return False
        if not rest:
            log(f"{ghz:g} GHz: N = {first} divides right")
            return True
        halts = [Stop() for _ in rest]

        def stop_after(k):
            def done(job):
                if job.exception() is not None or not job.result():
                    for halt in halts[k + 1:]:
                        halt.stop()
            return done

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(rest)) as pool:
            jobs = []
            for k, ndiv in enumerate(rest):
                jobs.append(pool.submit(self.run_code, freq, ndiv, halts[k]))
                jobs[-1].add_done_callback(stop_after(k))
            for ndiv, job in zip(rest, jobs):
                if not job.result():
                    log(f"{ghz:g} GHz: divides WRONG (N = {ndiv})")
                    return False
        log(f"{ghz:g} GHz: every N divides right")
        return True

    def power(self, freq):
        low, high = self.levels(freq)

        def build(method, cap, cshunt, start):
            return power_deck(self.header, self.netlist, freq, low, high, "power.txt",
                              method, self.max_step(freq, cap), cshunt)[0]
        _, release, stop = power_deck(self.header, self.netlist, freq, low, high,
                                      "power.txt", *ATTEMPTS[0])
        vectors = ["v(outp)", "v(outn)", "v(rst)", "v(cmlp)", "v(cmln)", "i(vddcml)"]
        data, cpu = self.simulate("power", build, stop, vectors)
        t = data["time"]
        # whole periods after the release settles
        first = release + 4.0 / freq
        last = first + numpy.floor((stop - first) * freq) / freq
        halves = measure.crossings(t, data["v(cmlp)"] - data["v(cmln)"], 0.0, "rise")
        halves = halves[halves > first]
        # a cell that stops dividing still draws its current: the searches judge the division
        if halves.size < 2:
            log(f"power: the CML cell gives no output period ({cpu:.0f} s)")
        else:
            ratio = float(numpy.mean(numpy.diff(halves))) * freq
            log(f"power: CML cell output period {ratio:.3f} input periods ({cpu:.0f} s)")
        return cml_power(t, data["i(vddcml)"], self.vdd, first, last)


def environment(bench):
    """signoff's settings for a command bench (SIGNOFF_*) and a .spiceinit in its folder:
    (workdir, header, netlist, corner, vdd, cmlwire)."""
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        cmlwire = os.environ.get("SIGNOFF_CMLWIRE", "1")
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set (run through signoff)")
    spiceinit = pathlib.Path(workdir) / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                             "set numdgt=10\nosdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi\n")
    return workdir, header, netlist, corner, vdd, cmlwire


def measured_swing(workdir, header, netlist, vdd):
    """The ring's swing at the corner (ring_swing), logged band by band: (Swing, CPU seconds)."""
    swing, rows, cpu = ring_swing(workdir, header, netlist, vdd)
    for band, (freq, low, high) in zip(SWING_BANDS, rows):
        log(f"ring band {band}: {freq * 1e-9:.3f} GHz, {low:.4f}-{high:.4f} V "
            f"({low / vdd:.3f}-{high / vdd:.3f} vdd)")
    log(f"ring swing run: {cpu:.1f} s of CPU")
    return swing, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    start_cpu = child_cpu_seconds()
    workdir, header, netlist, corner, vdd, cmlwire = environment("divider")
    try:
        swing, ring_cpu = measured_swing(workdir, header, netlist, vdd)
    except (BenchError, spice.BenchError, measure.MeasureError) as error:
        log(f"FAILED: the ring's swing: {error}")
        return 1
    ends = [swing(FMIN_START * 1e9), swing(FMAX_START * 1e9)]
    log(f"corner {corner}, vdd {vdd:g} V, cmlwire {cmlwire}: clipped sine at the ring's levels, "
        f"{ends[0][0]:.3f}-{ends[0][1]:.3f} V at {FMIN_START:g} GHz to {ends[1][0]:.3f}-"
        f"{ends[1][1]:.3f} V at {FMAX_START:g} GHz, mid-swing slope of an edge over "
        f"{EDGE_SHARE:.0%} of the period, {SOURCE_OHM} ohm and {SOURCE_WIRE}F; fb load "
        f"{FB_LOAD}F + wire; N = 16..20; {FB_PERIODS} fb periods after the first fb edge")
    bench = Bench(workdir, header, netlist, vdd, swing)
    # the power run and both searches at once, each search from its start by its count of steps
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        power_job = pool.submit(bench.power, POWER_GHZ * 1e9)
        upper_job = pool.submit(search, bench.trial, LADDER, FMAX_START, True, *UPPER_STEPS)
        lower_job = pool.submit(search, bench.trial, LADDER, FMIN_START, False, *LOWER_STEPS)
        try:
            power = power_job.result()
            fmax, _, note_high = upper_job.result()
            fmin, _, note_low = lower_job.result()
        except (BenchError, measure.MeasureError) as error:
            log(f"FAILED: {error}")
            return 1
    passed = sorted(f for f, ok in bench.results.items() if ok)
    text = ", ".join(f"{f:g} {'right' if ok else 'WRONG'}"
                     for f, ok in sorted(bench.results.items()))
    log(f"GHz tried: {text}")
    # a search that found no passing frequency of its own falls back on the other's: the
    # highest (lowest) frequency measured right, never one that was not measured
    if fmax is None and passed:
        fmax = passed[-1]
        note_high = "the upper search found none; highest frequency measured right"
    if fmin is None and passed:
        fmin = passed[0]
        note_low = "the lower search found none; lowest frequency measured right"
    log(f"fmax {fmax} GHz: {note_high}")
    log(f"fmin {fmin} GHz: {note_low}")
    if fmax is None or fmin is None:
        fmax, fmin = no_division_figures(bench.results)
        log(f"no frequency tried divides right: fmax {fmax:g} GHz, below every frequency tried, "
            f"and fmin {fmin:g} GHz, above every one")
    print(f"fmax_ghz = {fmax:g}")
    print(f"fmin_ghz = {fmin:g}")
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"ring_low_min_v = {min(swing.low):.4f}")
    print(f"ring_low_max_v = {max(swing.low):.4f}")
    print(f"ring_high_min_v = {min(swing.high):.4f}")
    # the ring's run is counted in cpu_s (every ngspice run is a child of this process)
    print(f"cpu_ring_s = {ring_cpu:.1f}")
    print(f"cpu_s = {child_cpu_seconds() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
