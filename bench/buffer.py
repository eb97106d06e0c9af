#!/usr/bin/env python3
"""FAGUS output buffer bench"""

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

FTARGET = 5.0e9
TOLERANCE = 0.01            # the ring within 1 % of 5.0 GHz
# The ring leaves reset at 0.5 ns; in the tt runs its duty cycle read 50.29-50.34 % from the first
# clk_out cycle on and its frequency over two periods stayed within 150 ppm from 0.8 ns on.
START = 0.8e-9
CYCLES = 10                 # whole clk_out periods in the duty window
SWEEP_BANDS = (5, 10, 15)
SWEEP_SLOT = 1.1e-9         # per band; the last SWEEP_TAIL of each slot is measured
SWEEP_TAIL = 0.7e-9
RAMP_TIME = 3.0e-9
WINDOW = (0.35, 0.65)       # vi window, shares of vdd
TUNE_RUNS = 4               # runs per sample to bring the ring within TOLERANCE
# The ring deck's operating point is found at some vi and not at a neighbour a fraction of a
# millivolt away (Newton ends in NaN from every start). A run whose operating point fails from
# every start is tried again with vi moved by these offsets, which move the ring by 1-2 MHz.
VI_NUDGES = (0.0, 0.5e-3, -0.5e-3, 1.0e-3, -1.0e-3)
BUFFER_LINE = "xbuf outp outn clk_out vdd 0 fagus_buf"
# A sample's runs try the held start first: the stage outputs held equal at 0.8 vdd for the
# operating point, then released while the ring is still in reset. On band 9 decks at ff_cold the
# plain start failed for the nominal die and all ten seeds at 13-19 s of CPU each, and the held
# start's operating point converged for all eleven in 4-10 s, seed 4 among them, whose ring deck no
# other start or vi nudge got through.
# Where the held start fails, the plain start follows. A run that gets through from it keeps its
# solution at t = 0 (in reset) as the sample's own reset point, and the sample's later runs start
# from that as initial conditions (uic), which skips the operating point. The uic start without a
# kept point first solves the reset point at band 0 and vi = vcm: at ss_cold that failed for seed 1
# with every solver setting, about 35 s an attempt. A uic run's frequency at tt was within 0.05 % of
# the plain start's, as far as two converged operating points of one deck differ.
STARTS_FIRST = ("equal", "plain", "uic") + tuple(s for s in spice.STARTS
                                                if s not in ("plain", "uic"))
STARTS_KEPT = ("uic", "equal") + tuple(s for s in spice.STARTS if s != "uic")
# Runs of one sample that may find no operating point, over all its starts, reset point solves and
# vi nudges; the next such run fails the sample, and so the bench. A failed attempt costs 10-40 s
# of CPU (ss_cold is the slowest), so a sample that finds no state stops within a few CPU minutes.
RETRIES = 10
# ngspice runs at once from this bench (each single-threaded by signoff's .spiceinit): the
# samples are independent once the band is found (FAGUS_JOBS lowers the count on a shared machine)
JOBS = spice.bench_jobs()


def log(message):
    print(f"buffer: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- measurements

def transition_times(t, v, low, high, edge="rise"):
    """Each edge's time from one level to the other: low to high for rise, high to low for fall."""
    if not low < high:
        raise measure.MeasureError(f"low level {low} is not below high level {high}")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, second, edge)
    back = measure.crossings(t, v, first, "fall" if edge == "rise" else "rise")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        # an edge that turns back before the second level is no edge
        if numpy.any((back > start) & (back < later[0])):
            continue
        times.append(later[0] - start)
    if not times:
        raise measure.MeasureError(f"no complete {edge} edge between {low} and {high}")
    return numpy.array(times)


def clock_figures(t, v, vdd, start, stop):
    """Duty cycle at vdd/2 and 20-80 % edges over whole periods between start and stop."""
    rises = measure.crossings(t, v, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < CYCLES + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole periods in the window, "
                                   f"need {CYCLES}")
    inside = (t >= rises[0]) & (t <= rises[-1])
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples in the duty window")
    duty = measure.duty(t, v, vdd / 2, rises[0], rises[-1])
    span = (t >= rises[0] - 0.5 / FTARGET) & (t <= rises[-1])
    rise = transition_times(t[span], v[span], 0.2 * vdd, 0.8 * vdd, "rise")
    fall = transition_times(t[span], v[span], 0.2 * vdd, 0.8 * vdd, "fall")
    return dict(duty_pct=100 * duty, rise_ps=1e12 * float(numpy.max(rise)),
                fall_ps=1e12 * float(numpy.max(fall)), first=float(rises[0]),
                last=float(rises[-1]))


def ring_periods(t, v, start, stop):
    """Middle time and frequency of each ring period between start and stop, counted at mid-swing."""
    level = spice.mid_swing(t, v, start, stop)
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} rising crossings between {start:.3e} s and "
                                   f"{stop:.3e} s, need 2")
    return 0.5 * (rises[1:] + rises[:-1]), 1.0 / numpy.diff(rises)


def band_for_target(bands, frequencies, target):
    """Fractional band where the piecewise-linear band table reaches target; outside the table, the
    end segment extended."""
    bands = numpy.asarray(bands, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if bands.size < 2 or bands.size != frequencies.size:
        raise measure.MeasureError("need at least two bands with a frequency each")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise measure.MeasureError(f"the band table does not rise: {frequencies}")
    k = int(numpy.clip(numpy.searchsorted(frequencies, target) - 1, 0, bands.size - 2))
    slope = (frequencies[k + 1] - frequencies[k]) / (bands[k + 1] - bands[k])
    return float(bands[k] + (target - frequencies[k]) / slope), float(slope)


def vi_for_target(vi, frequencies, target):
    """vi where a rising f(vi) curve reaches target, and the local gain; None when the curve does
    not reach it."""
    vi = numpy.asarray(vi, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if vi.size < 2 or vi.size != frequencies.size:
        raise measure.MeasureError("need at least two points of f(vi)")
    gain = float(numpy.polyfit(vi, frequencies, 1)[0])
    if gain <= 0:
        raise measure.MeasureError(f"the ring's gain to vi is not positive ({gain:.3e} Hz/V)")
    if not frequencies.min() <= target <= frequencies.max():
        return None, gain
    order = numpy.argsort(frequencies)
    return float(numpy.interp(target, frequencies[order], vi[order])), gain


def nudged_name(name, offset):
    """A run's name with its vi nudge in millivolts, where it has one"""
    return name if offset == 0 else f"{name}_vi{offset * 1e3:+.1f}mV"


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    return measure.worst(duties, key=lambda duty: abs(duty - 50.0))


# ---------------------------------------------------------------- decks

def retune_gain(previous, latest, searched):
    """Hz/V to retune a sample by: the slope of its own last two runs where both were in one band
    and their vi differ by at least 1 mV and the slope is positive, else the searched gain. Under
    mismatch a sample's gain can be several times the nominal one (seed 2 at ff_cold, 7.4 against
    2.6 GHz/V), and the searched gain overshot it each way."""
    if previous is not None and previous[0] == latest[0] and abs(latest[1] - previous[1]) >= 1e-3:
        slope = (latest[2] - previous[2]) / (latest[1] - previous[1])
        if slope > 0:
            return slope
    return searched


def initial_solution(text):
    """Node voltages of the last 'Initial Transient Solution' table in an ngspice log (branch
    currents left out)."""
    head = text.rfind("Initial Transient Solution")
    if head < 0:
        raise measure.MeasureError("no initial transient solution in the log")
    values = {}
    for line in text[head:].splitlines()[1:]:
        fields = line.split()
        if not fields:
            if values:
                break
            continue
        if set(line.strip()) <= set("- ") or fields[0] == "Node":
            continue
        if len(fields) != 2:
            raise measure.MeasureError(f"not a node and its voltage: {line!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise measure.MeasureError(f"not a voltage: {line!r}") from error
        if "#" in fields[0]:
            continue
        if not numpy.isfinite(value):
            raise measure.MeasureError(f"non-finite voltage: {line!r}")
        values[fields[0]] = value
    if not values:
        raise measure.MeasureError("an empty initial transient solution")
    return values


class Runner(spice.SlottedSimulator):
    """The simulator runner with its ngspice runs held to a shared count of slots."""

    retry_limit = RETRIES

    def keep_reset_point(self, name):
        """After a run that solved its operating point (in reset: osc_rst is high at t = 0), keep
        that solution as the sample's own reset point for the uic start, where it has none yet.
        The held start's solution has the stage outputs pinned, so it is not a reset point."""
        start = self.starts[name][0]
        if self.snapshot_own or start in spice.UIC_STARTS or start == "equal":
            return
        text = (self.workdir / f"{name}.log").read_text(errors="replace")
        values = {node: value for node, value in initial_solution(text).items()
                  if node.startswith(spice.SNAPSHOT_PREFIXES + spice.SNAPSHOT_LOADS)
                  or node in spice.SNAPSHOT_NETS}
        missing = [net for net in spice.SNAPSHOT_NETS if net not in values]
        if missing:
            log(f"{name}: no reset point kept, the solution lacks {', '.join(missing)}")
            return
        with self.snapshot_lock:
            self.snapshot = values
            self.snapshot_own = True
        log(f"{name}: its operating point in reset ({start} start) kept for {len(values)} nodes")


class Bench:
    def __init__(self, workdir, vdd, header, netlist, jobs=JOBS):
        self.workdir = pathlib.Path(workdir)
        self.vdd = vdd
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.slots = threading.BoundedSemaphore(jobs)
        self.sim = Runner(self.workdir, vdd, header, netlist, self.slots)
        self.mismatch_netlist = None

    def mismatch_cells(self):
        """The cells with delvtrand on every transistor, written once before the seeds start."""
        if self.mismatch_netlist is None:
            text, count = mismatch.with_mismatch(self.netlist)
            self.mismatch_netlist = self.workdir / "cells_mismatch.spice"
            self.mismatch_netlist.write_text(text)
            log(f"threshold mismatch on {count} transistors")
        return self.mismatch_netlist

    def sample(self, seed):
        """Simulator for the nominal circuit (seed 0) or one mismatch seed: delvtrand on every
        transistor of every cell in the deck. Each seed works in a folder of its own, since its
        reset point's decks have the same names as every other sample's."""
        if seed == 0:
            return self.sim
        workdir = self.workdir / f"seed{seed}"
        workdir.mkdir(exist_ok=True)
        header = workdir / f"header_seed{seed}.spice"
        header.write_text(mismatch.header_with_seed(self.header, seed))
        return Runner(workdir, self.vdd, header, self.mismatch_cells(), self.slots)

    def body(self, bands, vi_source, start):
        """The loop bench's ring with its real loads, the buffer on a supply of its own."""
        body = spice.ring_body(bands, vi_source, 0, self.vdd, start)
        if body.count(BUFFER_LINE) != 1:
            raise spice.BenchError("the ring deck does not hold the buffer line this bench expects")
        body[body.index(BUFFER_LINE)] = "xbuf outp outn clk_out vbuf 0 fagus_buf"
        return body + ["", "* buffer supply", "Vbuf vbuf 0 {vdd}"]

    def run(self, sim, name, title, build, tstop, vectors):
        """sim.run on build(start, offset) with vi moved by each of VI_NUDGES in turn until the
        operating point is found; returns the data and the offset used."""
        failures = []
        for offset in VI_NUDGES:
            label = nudged_name(name, offset)
            starts = STARTS_KEPT if sim.snapshot_own else STARTS_FIRST
            try:
                data = sim.run(label, title, lambda start: build(start, offset), tstop,
                               spice.RING_STEPS, vectors, starts=starts)
                sim.keep_reset_point(label)
                return data, offset
            except spice.BenchError as error:
                if isinstance(error, spice.RetryLimit) or "no operating point" not in str(error):
                    raise
                failures.append(str(error))
                log(f"{label}: no operating point from any start")
        raise spice.BenchError("; ".join(failures))

    def sweep(self):
        """A few bands in turn, vi at vcm: the band table, coarse."""
        levels = {}
        for k in range(4):
            values = [(band >> k) & 1 for band in SWEEP_BANDS]
            points = [(0, values[0])]
            for slot in range(1, len(values)):
                at = START + slot * SWEEP_SLOT
                points += [(at, values[slot - 1]), (at + 10e-12, values[slot])]
            levels[f"band{k}"] = points
        tstop = START + len(SWEEP_BANDS) * SWEEP_SLOT
        data, _ = self.run(self.sim, "sweep",
                           "bands " + " ".join(map(str, SWEEP_BANDS)) + ", vi at vcm",
                           lambda start, offset: self.body(levels, f"{{0.5*vdd{offset:+g}}}",
                                                           start),
                           tstop, ["v(outp)"])
        table = []
        for slot in range(len(SWEEP_BANDS)):
            stop = START + (slot + 1) * SWEEP_SLOT
            _, frequency = ring_periods(data["time"], data["v(outp)"], stop - SWEEP_TAIL, stop)
            table.append(float(numpy.mean(frequency)))
        log("bands " + ", ".join(f"{b}: {f / 1e9:.3f} GHz" for b, f in zip(SWEEP_BANDS, table)))
        return table

    def ramp(self, band):
        """vi ramped across its window in one band: f(vi)."""
        low, high = (share * self.vdd for share in WINDOW)
        stop = START + RAMP_TIME

        def build(start, offset):
            source = (f"pwl(0 {low + offset:.6f} {START:.6e} {low + offset:.6f} "
                      f"{stop:.6e} {high + offset:.6f})")
            return self.body(spice.band_levels(band, start), source, start)

        data, offset = self.run(self.sim, f"ramp{band}",
                                f"band {band}, vi ramped {low:.3f}-{high:.3f} V", build, stop,
                                ["v(outp)"])
        middle, frequency = ring_periods(data["time"], data["v(outp)"], START, stop)
        vi = low + offset + (high - low) * (middle - START) / RAMP_TIME
        return vi, frequency

    def search(self):
        """Band and vi for 5.0 GHz, and the gains that retune a mismatch sample."""
        table = self.sweep()
        fraction, band_step = band_for_target(SWEEP_BANDS, table, FTARGET)
        band = int(numpy.clip(round(fraction), 0, 15))
        tried = set()
        while band not in tried:
            tried.add(band)
            vi_curve, f_curve = self.ramp(band)
            vi, kvi = vi_for_target(vi_curve, f_curve, FTARGET)
            log(f"band {band}: {f_curve.min() / 1e9:.3f}-{f_curve.max() / 1e9:.3f} GHz over the vi "
                f"window, Kvi {kvi / 1e9:.3f} GHz/V")
            if vi is not None:
                return dict(band=band, vi=vi, kvi=kvi, band_step=band_step)
            below = f_curve.max() < FTARGET
            if (below and band == 15) or (not below and band == 0):
                break
            band += 1 if below else -1
        raise spice.BenchError("no band reaches 5.0 GHz inside the vi window")

    def run_clock(self, sim, name, band, vi):
        """The ring's frequency; the clock's figures too when the ring is within TOLERANCE."""
        stop = START + (CYCLES + 1.5) / FTARGET
        data, offset = self.run(
            sim, name, f"band {band}, vi {vi:.4f} V",
            lambda start, offset: self.body(spice.band_levels(band, start), f"{vi + offset:.6f}",
                                            start),
            stop, ["v(outp)", "v(outn)", "v(clk_out)", "i(vbuf)"])
        t = data["time"]
        result = dict(frequency=spice.ring_frequency(data, START, stop), vi=vi + offset,
                      start=sim.starts[nudged_name(name, offset)][0],
                      failed_points=sim.failed_points)
        if abs(result["frequency"] / FTARGET - 1) > TOLERANCE:
            return result
        result.update(clock_figures(t, data["v(clk_out)"], self.vdd, START, stop))
        power = measure.average_power(t, -data["i(vbuf)"], self.vdd, result["first"],
                                      result["last"])
        crossing = measure.duty(t, data["v(outp)"] - data["v(outn)"], 0.0, START, stop)
        return dict(result, power_mw=1e3 * power, ring_duty_pct=100 * crossing)

    def tuned(self, seed, ring):
        """One sample's clock with its ring brought within TOLERANCE of 5.0 GHz: vi moved by the
        searched gain, and the band too where vi would leave its window. A retune that asks for a
        band and vi already run (the end of the bank, vi at the end of its window) fails at once."""
        sim = self.sample(seed)
        name = f"seed{seed}" if seed else "nominal"
        band, vi = ring["band"], ring["vi"]
        low, high = (share * self.vdd for share in WINDOW)
        previous = None
        runs = set()
        for attempt in range(TUNE_RUNS):
            runs.add((band, round(vi, 6)))
            result = self.run_clock(sim, f"{name}_{attempt}", band, vi)
            needed = FTARGET - result["frequency"]
            if "duty_pct" in result:
                log(f"{name}: band {band}, vi {vi:.4f} V, ring {result['frequency'] / 1e9:.4f} GHz, "
                    f"duty {result['duty_pct']:.2f} % (ring crossing "
                    f"{result['ring_duty_pct']:.2f} %), edges {result['rise_ps']:.1f}/"
                    f"{result['fall_ps']:.1f} ps, buffer {result['power_mw']:.3f} mW; {result['start']} "
                    f"start, {result['failed_points']} failed operating points")
                return dict(result, band=band)
            log(f"{name}: band {band}, vi {vi:.4f} V, ring {result['frequency'] / 1e9:.4f} GHz; "
                "retune")
            gain = retune_gain(previous, (band, vi, result["frequency"]), ring["kvi"])
            previous = (band, vi, result["frequency"])
            moved = vi + needed / gain
            if not low <= moved <= high:
                steps = int(round(needed / ring["band_step"])) or int(numpy.sign(needed))
                steps = int(numpy.clip(band + steps, 0, 15)) - band
                moved = vi + (needed - steps * ring["band_step"]) / gain
                band += steps
            vi = float(numpy.clip(moved, low, high))
            # the same band and vi again would give the same deck and the same frequency
            if (band, round(vi, 6)) in runs:
                raise spice.BenchError(f"{name}: the ring stayed {-100 * needed / FTARGET:+.2f} % "
                                      f"from 5.0 GHz and the retune asks for band {band}, vi "
                                      f"{vi:.4f} V again")
        raise spice.BenchError(f"{name}: the ring stayed {-100 * needed / FTARGET:+.2f} % from "
                              f"5.0 GHz after {TUNE_RUNS} runs")


def tune_all(bench, ring, seeds, jobs=JOBS):
    """Every sample tuned, jobs at a time, in the order of seeds. After the first failure no other
    sample starts, and that failure is raised."""
    failed = threading.Event()

    def tune(seed):
        if failed.is_set():
            return None
        try:
            return bench.tuned(seed, ring)
        except Exception:
            failed.set()
            raise

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(tune, seed) for seed in seeds]
    errors = [future.exception() for future in futures]
    if any(errors):
        dropped = [seed for seed, future, error in zip(seeds, futures, errors)
                   if error is None and future.result() is None]
        if dropped:
            log("after a failed sample, not run: "
                + ", ".join(f"seed {seed}" if seed else "nominal" for seed in dropped))
        raise next(error for error in errors if error is not None)
    return [future.result() for future in futures]


def main():
    try:
        bench = Bench(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                      os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"buffer: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    try:
        ring = bench.search()
        bench.mismatch_cells()
        results = tune_all(bench, ring, (0,) + mismatch.SEEDS)
    except (spice.BenchError, measure.MeasureError, mismatch.MismatchError) as error:
        print(f"buffer: FAILED: {error}", file=sys.stderr)
        return 1

    nominal = results[0]
    log("starts: " + ", ".join(f"{'seed ' + str(seed) if seed else 'nominal'} {result['start']}"
                               for seed, result in zip((0,) + mismatch.SEEDS, results)))
    duties = [result["duty_pct"] for result in results]
    figures = dict(duty_pct=worst_duty(duties), duty_min_pct=min(duties), duty_max_pct=max(duties),
                   duty_nominal_pct=nominal["duty_pct"],
                   rise_ps=max(result["rise_ps"] for result in results),
                   fall_ps=max(result["fall_ps"] for result in results),
                   power_mw=nominal["power_mw"], freq_ghz=nominal["frequency"] / 1e9,
                   band=nominal["band"], vi_v=nominal["vi"], cpu_s=spice.child_cpu_seconds())
    log("duty_pct: the farthest from 50 % of the nominal run and the mismatch seeds; rise_ps and "
        "fall_ps: the slowest over them; power_mw, freq_ghz, band, vi_v: the nominal run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
