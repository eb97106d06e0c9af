#!/usr/bin/env python3
"""FAGUS oscillator bench"""

import concurrent.futures
import os
import pathlib
import sys
import threading

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402

BANDS = 16
VI_LEVELS = ("low", "hold", "high")
# one slot: the time after a step for the ring to settle, then the time it is counted; lower
# bands run slower and are counted longer, so every window holds at least four periods. On the
# tt and ss_cold sweeps with 1.0 and 0.4 ns, a count of the same whole pairs of periods (the
# divider's load makes every other period 0.6-0.8 per mille longer) begun 0.4 ns after a band change
# or 0.25 ns after a vi change read within 14 ppm of the one begun at 1.0 or 0.4 ns.
SETTLE_BAND = 0.4e-9
SETTLE_VI = 0.25e-9
COUNT = {0: 2.6e-9, 2: 2.0e-9, 4: 1.4e-9, 8: 1.0e-9}
# the start (DR-8): rst low throughout, every stage's two outputs set equal by .ic, band 0 at the
# bottom of the vi window (the least current); only the loads' asymmetry (the retiming clock hangs
# on outp alone) pulls the ring out of its in-phase mode. The first slot is long enough to start
# and then be counted.
START_SLOT = 6.0e-9
START_SHARE = 0.6          # every stage node at this share of vdd
# The keepers and the buffer's current comparators leave the operating point hard to find from
# some starts (ss_cold found none from the first): the starts are tried in turn, all with the
# stage pairs equal; the second adds a nodeset of the tail and the bias, the third starts higher.
START_NODESET = {"xring.tail": 0.35, "nbank": 0.63, "vcm": 0.5}
# No start from initial conditions: those would replace the equal stage pairs and skip the
# operating point that the start figure begins from.
STARTS = tuple(start for start in spice.STARTS if start not in ("uic", "settled"))
START_HIGH = spice.EQUAL_SHARE
FULL_SWING = 0.9          # started once every cycle holds this share of the final swing
# the band change counted for settling: 7 -> 8 with vi held (the slots run in a snake, so vi is the
# same either side of every band change); counted against the mean of the slot's last FINAL seconds
# (on the tt and ss_cold sweeps with an 8.0 ns slot, its first 4.0 or 4.5 ns read the same settling
# time and the final frequency within 4 ppm; 3.5 ns left too little after the settling)
SETTLE_FROM = 7
SETTLE_SLOT = 4.5e-9
SETTLE_FINAL = 2.5e-9
SETTLE_TOLERANCE = 1e-3
SETTLE_PERIODS = 4
REFERENCE_PERIOD = 4e-9
POWER_TARGET = 5.0e9
EDGE = 20e-12
# The time step sits at its maximum through the whole sweep, so the maximum step sets the CPU.
# 2.8 ps gives 51 steps a cycle at 7.0 GHz, over the 50 that a frequency needs; the top of the bank
# is 6.83 GHz at ff_cold (clean-clone CI run on ca64355, 22 December), where 3 ps gave 48.8 steps
# and the whole sweep ran again at 2 ps (10.4-11.9 CPU minutes, against 3.8-4.7 at the other
# corners). Against 2 ps, 3 ps moved a 5.0 GHz ring by -106 ppm (tt, the buffer bench's deck).
# A sweep whose top frequency has fewer than STEPS_PER_CYCLE steps is run again at a finer step.
ATTEMPTS = [("2.8p", 0), ("2p", 0), ("1p", 0)]
STEPS_PER_CYCLE = 50
# Each mismatch seed gets one short run on its own operating point, from the same start as the
# sweep: the 5.0 GHz band at the hold level, then the two ends of the bank (band 15 with vi high,
# band 0 with vi low), with the sweep's settling and count times. The nominal die through the same
# run at tt read band 11's hold level, band 15 high and band 0 low within 0.05 % of the sweep.
SEED_START = 1.0e-9
SEED_SETTLE_LOW = 0.4e-9
# A seed's starts: the split start comes second, the higher start third. At ss_cold three seeds of
# ten found no operating point from the plain start; one of them (seed 1) found none from the
# nodeset start nor from its own reset point with any solver setting (about 470 s of CPU) and got
# through from the higher one.
# In this order the ten seeds took 289 s of CPU at ss_cold, against 1353 s, and read the same.
# With vdd = 0.735 V at ss_cold seed 1 found no point from any start but the split one.
SEED_STARTS = ("plain", "split", "band0", "nodeset", "klu", "gmin", "snapshot")
BANK_LOW = 4.0e9
BANK_HIGH = 5.0e9
# ngspice runs at once for the seeds (FAGUS_JOBS lowers the count on a shared machine)
JOBS = spice.bench_jobs()


class VcoError(Exception):
    pass


def log(message):
    print(f"vco: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- measurements

def overlap_pct(bottoms, tops):
    """Least overlap of adjacent bands, (top of k - bottom of k+1) / bottom of k+1, in %;
    returns (value, k) for the worst pair."""
    bottoms = numpy.asarray(bottoms, dtype=float)
    tops = numpy.asarray(tops, dtype=float)
    if bottoms.ndim != 1 or bottoms.shape != tops.shape or bottoms.size < 2:
        raise VcoError("overlap needs two equal lists of at least two bands")
    if not (numpy.all(numpy.isfinite(bottoms)) and numpy.all(numpy.isfinite(tops))):
        raise VcoError("non-finite band frequency")
    if numpy.any(bottoms <= 0) or numpy.any(tops <= bottoms):
        raise VcoError("a band whose top is not above its bottom")
    overlaps = 100 * (tops[:-1] - bottoms[1:]) / bottoms[1:]
    worst = int(numpy.argmin(overlaps))
    return float(overlaps[worst]), worst


def spans_pct(lows, holds, highs):
    """Each band's reach below and above its hold level, in % of the hold level."""
    lows, holds, highs = (numpy.asarray(x, dtype=float) for x in (lows, holds, highs))
    if not (lows.shape == holds.shape == highs.shape) or lows.ndim != 1 or lows.size == 0:
        raise VcoError("spans need three equal lists")
    if not all(numpy.all(numpy.isfinite(x)) for x in (lows, holds, highs)):
        raise VcoError("non-finite band frequency")
    if numpy.any(holds <= 0):
        raise VcoError("hold level frequency not positive")
    return 100 * (holds - lows) / holds, 100 * (highs - holds) / holds


def half_steps_pct(holds):
    """Half the larger step to either neighbour at the hold level, in % of the band's hold level."""
    holds = numpy.asarray(holds, dtype=float)
    if holds.ndim != 1 or holds.size < 2 or not numpy.all(numpy.isfinite(holds)):
        raise VcoError("half steps need at least two finite hold levels")
    steps = numpy.abs(numpy.diff(holds))
    larger = numpy.maximum(numpy.concatenate(([steps[0]], steps)),
                           numpy.concatenate((steps, [steps[-1]])))
    return 50 * larger / holds


def start_time(t, outp, outn, stop, share=FULL_SWING, tail=5):
    """Time from the start of the run until every cycle of outp - outn swings at least share of
    the swing of its last tail cycles before stop; the swing must be differential."""
    t, outp = measure._series(t, outp)
    _, outn = measure._series(t, outn)
    keep = t <= stop
    t, diff = t[keep], outp[keep] - outn[keep]
    rises = measure.crossings(t, diff, 0.0, "rise")
    if rises.size < tail + 2:
        raise VcoError(f"outp - outn crosses zero {rises.size} times: the ring did not start "
                       "in its differential mode")
    swings = []
    for begin, end in zip(rises[:-1], rises[1:]):
        cycle = diff[(t >= begin) & (t <= end)]
        swings.append(float(cycle.max() - cycle.min()) if cycle.size else 0.0)
    swings = numpy.array(swings)
    final = float(numpy.median(swings[-tail:]))
    if numpy.any(numpy.abs(swings[-tail:] / final - 1) > 1 - share):
        raise VcoError("the swing is not steady at the end of the start slot")
    common = outp[keep] + outn[keep]
    if final <= 0 or final < 0.5 * float(numpy.ptp(common[t > rises[-tail - 1]])):
        raise VcoError(f"differential swing {final:.3f} V is smaller than the common-mode one")
    low = numpy.flatnonzero(swings < share * final)
    if low.size == 0:
        return float(rises[0]) - float(t[0])
    if low[-1] >= swings.size - tail:
        raise VcoError("the swing is still growing at the end of the start slot")
    return float(rises[low[-1] + 1]) - float(t[0])


def settle_time(t, v, change, stop, tolerance=SETTLE_TOLERANCE, periods=SETTLE_PERIODS,
                final=SETTLE_FINAL):
    """Time from change until the frequency, counted over runs of periods periods from each rising
    edge, stays within tolerance of its mean over the last final seconds before stop: the start of
    the first run from which every run is inside. Runs that begin before the change count too, so
    a ring that is settled one period after the change reads one period."""
    t, v = measure._series(t, v)
    if not change < stop - final:
        raise VcoError("settling window shorter than its final part")
    level = spice.mid_swing(t, v, change, stop)
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises <= stop]
    before = numpy.flatnonzero(rises < change)
    if before.size < periods or rises.size - before.size < 2 * periods + 2:
        raise VcoError("too few rising edges either side of the band change")
    rises = rises[before[-periods]:]
    runs = periods / (rises[periods:] - rises[:-periods])
    last = rises[rises >= stop - final]
    if last.size < 3:
        raise VcoError("fewer than three edges in the final part of the settling window")
    f_final = (last.size - 1) / (last[-1] - last[0])
    outside = numpy.flatnonzero(numpy.abs(runs / f_final - 1) > tolerance)
    if outside.size == 0:
        raise VcoError("the band change does not move the frequency")
    settled = rises[outside[-1] + 1]
    if settled + periods / f_final >= stop - final:
        raise VcoError("the frequency is not settled before the final part of its window")
    return max(float(settled) - change, 0.0), f_final


def step_seconds(text):
    """A maximum step as the decks write it ("3p", "0.5n", "2e-12") in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        value = float(text[:-1]) * scale[text[-1]] if text[-1:] in scale else float(text)
    except (ValueError, TypeError) as error:
        raise VcoError(f"not a time step: {text!r}") from error
    if not 0 < value < 1e-9:
        raise VcoError(f"time step {text!r} is not between 0 and 1 ns")
    return value


def spread_pct(frequencies):
    """Sample standard deviation of the frequencies over their mean, in %."""
    values = numpy.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise VcoError("a spread needs at least two frequencies")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise VcoError("a frequency that is not finite and positive")
    return float(100 * numpy.std(values, ddof=1) / numpy.mean(values))


def seed_margins_pct(lows, highs, low_limit=BANK_LOW, high_limit=BANK_HIGH):
    """Each seed's margin beyond the range: how far its lowest frequency lies below low_limit and
    its highest above high_limit, in % of the limit. Returns the least of each and the index of
    the seed that sets it: (low margin, seed, high margin, seed)."""
    lows = numpy.asarray(lows, dtype=float)
    highs = numpy.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.shape != highs.shape or lows.size == 0:
        raise VcoError("margins need two equal lists of seeds")
    if not (numpy.all(numpy.isfinite(lows)) and numpy.all(numpy.isfinite(highs))):
        raise VcoError("non-finite frequency among the seeds")
    if numpy.any(lows <= 0) or numpy.any(highs <= lows):
        raise VcoError("a seed whose highest frequency is not above its lowest")
    below = 100 * (low_limit - lows) / low_limit
    above = 100 * (highs - high_limit) / high_limit
    low_seed, high_seed = int(numpy.argmin(below)), int(numpy.argmin(above))
    return float(below[low_seed]), low_seed, float(above[high_seed]), high_seed


# ---------------------------------------------------------------- schedule and deck

def count_time(band):
    return COUNT[max(k for k in COUNT if k <= band)]


def schedule():
    """Slots in time order: (band, vi level, start, settle, count). Bands rise; vi runs up the
    window in even bands and down it in odd ones, so vi is held over every band change."""
    slots, t = [], 0.0
    for band in range(BANDS):
        levels = VI_LEVELS if band % 2 == 0 else VI_LEVELS[::-1]
        for index, level in enumerate(levels):
            if band == 0 and index == 0:
                settle, count = START_SLOT - count_time(0), count_time(0)
            elif band == SETTLE_FROM + 1 and index == 0:
                settle, count = SETTLE_SLOT - count_time(band), count_time(band)
            else:
                settle = SETTLE_BAND if index == 0 else SETTLE_VI
                count = count_time(band)
            slots.append((band, level, t, settle, count))
            t += settle + count
    return slots, t


def seed_schedule(band):
    """The short run of a mismatch seed: band at the hold level, band 15 with vi high, band 0 with
    vi low, as slots like schedule()'s."""
    slots, t = [], 0.0
    for slot_band, level, settle in ((band, "hold", SEED_START), (BANDS - 1, "high", SETTLE_BAND),
                                     (0, "low", SEED_SETTLE_LOW)):
        count = count_time(slot_band)
        slots.append((slot_band, level, t, settle, count))
        t += settle + count
    return slots, t


def band_sources(slots, vdd):
    """Band bits and the vi selector (-1 low, 0 hold, +1 high) as PWL points."""
    points = {f"band{k}": [(0.0, (slots[0][0] >> k) & 1)] for k in range(4)}
    select = {"low": -1, "hold": 0, "high": 1}
    points["vi_select"] = [(0.0, select[slots[0][1]])]
    for band, level, start, _, _ in slots[1:]:
        for k in range(4):
            name = f"band{k}"
            value = (band >> k) & 1
            if value != points[name][-1][1]:
                points[name] += [(start, points[name][-1][1]), (start + EDGE, value)]
        if select[level] != points["vi_select"][-1][1]:
            points["vi_select"] += [(start, points["vi_select"][-1][1]), (start + EDGE, select[level])]
    return points


def deck_body(slots, vdd, start="plain"):
    """The sweep deck; start is one of spice.STARTS (see START_NODESET)."""
    points = band_sources(slots, vdd)
    select = points.pop("vi_select")
    body = spice.logic_sources(dict(points, osc_rst=0, bias_fast=0, p0=0, low=0), vdd)
    body += ["",
             "* bias and vcm as in the core",
             "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
             "xvref vcm vwlo vwhi vdd 0 fagus_vref",
             "Vvp vp vcm 0",
             "",
             "* vi from a source on the window taps and vcm: hold is vi = vcm, as the filter's hold",
             "Vselect vi_select 0 " + "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in select) + ")",
             "Bvi vi 0 v = v(vcm) + max(v(vi_select), 0) * (v(vwhi) - v(vcm))",
             "+ + max(-v(vi_select), 0) * (v(vwlo) - v(vcm))",
             "",
             "* the ring on its own supply, for its current",
             "Vring vdd_ring 0 {vdd}"]
    body += spice.ring_and_loads("vdd_ring")
    # the start: each stage's outputs equal, rst low; the operating point holds them there
    share = START_HIGH if start == "band0" else START_SHARE
    body.append(spice.equal_outputs(share, vdd))
    if start != "plain":
        body.append(".nodeset " + spice.node_values("", START_NODESET, vdd))
    return body


class OscillatorSimulator(spice.Simulator):
    def preamble(self, title, netlist=None):
        lines = super().preamble(title, netlist)
        lines[0] = f"* FAGUS oscillator bench: {title}"
        return lines


# ---------------------------------------------------------------- figures

def sweep_table(data, slots):
    """The ring's frequency in each slot's count window, by (band, vi level)."""
    table = {}
    for band, level, start, settle, count in slots:
        begin, end = start + settle, start + settle + count
        table[band, level] = spice.ring_frequency(data, begin, end)
    return table


def sweep_figures(data, slots, vdd):
    t = data["time"]
    table = sweep_table(data, slots)
    lows = [table[b, "low"] for b in range(BANDS)]
    holds = [table[b, "hold"] for b in range(BANDS)]
    highs = [table[b, "high"] for b in range(BANDS)]
    for band in range(BANDS):
        if not lows[band] < holds[band] < highs[band]:
            raise VcoError(f"band {band} does not rise with vi: {lows[band] / 1e9:.4f} "
                           f"{holds[band] / 1e9:.4f} {highs[band] / 1e9:.4f} GHz")
    overlap, pair = overlap_pct(lows, highs)
    below, above = spans_pct(lows, holds, highs)
    half = half_steps_pct(holds)
    log("band  low GHz  hold GHz  high GHz  below %  above %  half step %")
    for band in range(BANDS):
        log(f"{band:4d}  {lows[band] / 1e9:7.4f}  {holds[band] / 1e9:8.4f}  {highs[band] / 1e9:8.4f}"
            f"  {below[band]:7.2f}  {above[band]:7.2f}  {half[band]:10.2f}")
    log(f"least overlap between bands {pair} and {pair + 1}")
    # DR-5 asks of each band a span either side of its hold level of half a step plus the drift of
    # a 60 C change; this bench runs at one temperature, so span_margin_pct_min leaves the drift out
    log("span_margin_pct_min: least over bands of the smaller span less half a step (no drift)")
    vwlo = float(numpy.mean(data["v(vwlo)"]))
    vwhi = float(numpy.mean(data["v(vwhi)"]))
    near = min(range(BANDS), key=lambda b: abs(holds[b] - POWER_TARGET))
    kvi = (highs[near] - lows[near]) / (vwhi - vwlo)
    # ring supply power in the hold slot nearest 5 GHz
    band, level, start, settle, count = next(s for s in slots if s[:2] == (near, "hold"))
    power = measure.average_power(t, -data["i(vring)"], vdd, start + settle, start + settle + count)
    log(f"band {near}: hold {holds[near] / 1e9:.4f} GHz, Kvi over the window "
        f"{kvi / 1e9:.3f} GHz/V, ring power {power * 1e3:.3f} mW; vwlo {vwlo:.4f} V, "
        f"vcm {float(numpy.mean(data['v(vcm)'])):.4f} V, vwhi {vwhi:.4f} V")
    return dict(fmin_ghz=lows[0] / 1e9, fmax_ghz=highs[-1] / 1e9, overlap_pct=overlap,
                hold_low_ghz=min(holds) / 1e9, hold_high_ghz=max(holds) / 1e9,
                span_below_pct_min=float(below.min()), span_above_pct_min=float(above.min()),
                span_margin_pct_min=float((numpy.minimum(below, above) - half).min()),
                half_step_pct_max=float(half.max()), power_band=near, power_mw=power * 1e3,
                kvi_ghz_per_v=kvi / 1e9)


def settle_figures(data, slots):
    band, level, start, settle, count = next(s for s in slots
                                             if s[0] == SETTLE_FROM + 1 and s[3] > SETTLE_BAND)
    seconds, f_final = settle_time(data["time"], data["v(outp)"], start, start + settle + count)
    nbank = data["v(nbank)"]
    t = data["time"]
    before = float(numpy.interp(start, t, nbank))
    moved = float(numpy.max(numpy.abs(nbank[(t >= start) & (t <= start + settle + count)] - before)))
    log(f"band {SETTLE_FROM} -> {band} at vi {level}: settled to "
        f"{100 * SETTLE_TOLERANCE:.1f} % of {f_final / 1e9:.4f} GHz in {seconds * 1e9:.3f} ns; "
        f"nbank moved {moved * 1e6:.0f} uV")
    return dict(band_settle_ns=seconds * 1e9, band_settle_cycles=seconds / REFERENCE_PERIOD)


def run_sweep(sim, name, title, slots, tstop, vectors, starts=STARTS):
    """One deck over slots at the first maximum step whose top frequency gets STEPS_PER_CYCLE
    steps a cycle; the data and the step."""
    attempts = ATTEMPTS
    while True:
        data = sim.run(name, title, lambda start: deck_body(slots, sim.vdd, start), tstop,
                       attempts, vectors, starts=starts)
        step = sim.starts[name][1]
        top = max(sweep_table(data, slots).values())
        steps = 1 / (top * step_seconds(step))
        finer = [attempt for attempt in attempts if step_seconds(attempt[0]) < step_seconds(step)]
        if steps >= STEPS_PER_CYCLE or not finer:
            break
        log(f"{name}: {steps:.1f} steps a cycle at {top / 1e9:.3f} GHz at maximum step {step}: "
            "again at a finer step")
        attempts = finer
    if steps < STEPS_PER_CYCLE:
        raise VcoError(f"{name}: {steps:.1f} steps a cycle at {top / 1e9:.3f} GHz, fewer than "
                       f"{STEPS_PER_CYCLE}")
    return data, step, steps, top


class SlotSimulator(OscillatorSimulator, spice.SlottedSimulator):
    """The oscillator bench's runner with its ngspice runs held to a shared count of slots."""


def seed_figures(sim, band, nominal_hold):
    """The short run of every mismatch seed, each from its own operating point, jobs at a time:
    the spread of the hold level in band over the seeds and the worst seed's margins."""
    netlist = sim.workdir / "cells_mismatch.spice"
    text, count = mismatch.with_mismatch(pathlib.Path(sim.netlist).read_text())
    netlist.write_text(text)
    header = pathlib.Path(sim.header).read_text()
    log(f"threshold mismatch on {count} transistors; seeds {mismatch.SEEDS[0]}-"
        f"{mismatch.SEEDS[-1]} in band {band}, then band 15 with vi high and band 0 with vi low")
    slots, tstop = seed_schedule(band)
    gate = threading.BoundedSemaphore(JOBS)

    def run(seed):
        workdir = sim.workdir / f"seed{seed}"
        workdir.mkdir(exist_ok=True)
        seed_header = workdir / f"header_seed{seed}.spice"
        seed_header.write_text(mismatch.header_with_seed(header, seed))
        runner = SlotSimulator(workdir, sim.vdd, seed_header, netlist, gate)
        data, step, _, _ = run_sweep(runner, "seed", f"seed {seed}: band {band} at the hold "
                                     "level, band 15 vi high, band 0 vi low", slots, tstop,
                                     ["v(outp)", "v(outn)"], SEED_STARTS)
        table = sweep_table(data, slots)
        cpu = sum(runner.cpu.values())
        log(f"seed {seed}: band {band} hold {table[band, 'hold'] / 1e9:.4f} GHz "
            f"({100 * (table[band, 'hold'] / nominal_hold - 1):+.2f} % from the nominal sweep), "
            f"band 15 high {table[BANDS - 1, 'high'] / 1e9:.4f} GHz, band 0 low "
            f"{table[0, 'low'] / 1e9:.4f} GHz; {runner.starts['seed'][0]} start, step {step}, "
            f"{cpu:.0f} s of CPU")
        return table, cpu

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(run, mismatch.SEEDS))
    holds = [table[band, "hold"] for table, _ in results]
    lows = [table[0, "low"] for table, _ in results]
    highs = [table[BANDS - 1, "high"] for table, _ in results]
    low_margin, low_seed, high_margin, high_seed = seed_margins_pct(lows, highs)
    shifts = [100 * (hold / nominal_hold - 1) for hold in holds]
    worst = measure.worst(shifts)
    log(f"ring_spread_pct: standard deviation of band {band}'s hold level over seeds "
        f"{mismatch.SEEDS[0]}-{mismatch.SEEDS[-1]}; farthest from the nominal sweep "
        f"{worst:+.2f} % (seed {mismatch.SEEDS[shifts.index(worst)]})")
    log(f"worst seed margins: band 0 low {low_margin:.2f} % below {BANK_LOW / 1e9:.1f} GHz "
        f"(seed {mismatch.SEEDS[low_seed]}), band 15 high {high_margin:.2f} % above "
        f"{BANK_HIGH / 1e9:.1f} GHz (seed {mismatch.SEEDS[high_seed]})")
    for seed, (_, cpu) in zip(mismatch.SEEDS, results):
        sim.cpu[f"seed{seed}"] = cpu
    return dict(ring_spread_pct=spread_pct(holds), ring_seed_worst_pct=worst,
                worst_seed_margin_low_pct=low_margin, worst_seed_margin_high_pct=high_margin)


def main():
    try:
        sim = OscillatorSimulator(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"vco: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    vdd = sim.vdd
    slots, tstop = schedule()
    vectors = ["v(outp)", "v(outn)", "v(nbank)", "v(vcm)", "v(vwlo)", "v(vwhi)", "i(vring)"]
    try:
        data, step, steps, top = run_sweep(sim, "sweep", "16 bands over the vi window, start "
                                           "from outp = outn", slots, tstop, vectors)
        log(f"maximum step {step}: {steps:.1f} steps a cycle at the top frequency, "
            f"{top / 1e9:.4f} GHz")
        figures = sweep_figures(data, slots, vdd)
        figures["start_ns"] = start_time(data["time"], data["v(outp)"], data["v(outn)"],
                                         START_SLOT) * 1e9
        log(f"start from each stage's outputs equal, band 0, vi low: full swing after "
            f"{figures['start_ns']:.3f} ns")
        figures.update(settle_figures(data, slots))
        band = figures["power_band"]
        figures.update(seed_figures(sim, band, sweep_table(data, slots)[band, "hold"]))
    except (spice.BenchError, measure.MeasureError, mismatch.MismatchError, VcoError) as error:
        print(f"vco: FAILED: {error}", file=sys.stderr)
        return 1
    # the bench's whole CPU: every ngspice run is a reaped child by now
    figures["cpu_s"] = spice.child_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
