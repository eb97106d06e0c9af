#!/usr/bin/env python3
"""FAGUS closed-loop bench"""

import argparse
import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import divider  # noqa: E402
import measure  # noqa: E402
from spice import (CSHUNT, RING_STEPS, SNAPSHOT_LOADS, STARTS, BenchError,  # noqa: E402
                   OperatingPointFailure, Simulator, SimulatorStall,
                   band_levels, bits, child_cpu_seconds, logic_sources, mid_swing, node_values,
                   reference_driver,
                   run_process, ring_body, ring_frequency, ring_nodeset, starts_from, step)

ROOT = pathlib.Path.cwd()
FREF = 250e6
TREF = 1.0 / FREF
NDIV = 20
TRIM = 16
TREF0 = 1e-9            # first reference edge starts rising here
PHASE_ERROR = 200e-12   # the first feedback edge comes this late
SETTLE_CYCLES = 80      # whole transistor run (make loop-full), reference cycles after the pumps turn on
CHECK_CYCLES = 10       # transistor check run, reference cycles after the pumps turn on
TAIL_CYCLES = 25
# The first fb edge comes on the 16th ring edge after div_rst falls for N = 20 (two edges in the
# retiming, fourteen in the chain, every corner), 15.3-16.5 ring periods after the release. The
# release is placed 16 periods ahead, so the transistor runs start with a first error within half
# a ring period of PHASE_ERROR (check_first_error_ps).
FB_PERIODS = 16.0
# band sweep: each band's slot, and the part of it left to settle after the code changes (a band
# change settles within 0.25 ns at every corner in the vco bench); the rest gives the band's
# frequency, and holds three rising edges of the slowest band (1.7 GHz at ss_cold)
BAND_SLOT = 3e-9
BAND_SETTLE = 1.5e-9
SWEEP_GROUPS = 4
# ring trials: vi and vp stepped in one run, each step held SEGMENT and counted over its last
# MEASURED share, after the ring has started
RING_START = 2.5e-9
SEGMENT = 2e-9
MEASURED = 0.7
VI_STEP = 0.04
VP_STEP = 0.03

# (maximum step, capacitive shunt) tried in turn when ngspice's time step collapses. The transistor
# runs keep 50 steps a ring cycle; the settling run's oscillator runs at the reference rate, and only
# the PFD, pump and sampler edges need fine steps. At ss_cold the check run's step collapses at 4 ps
# at 33 ns; at 3 ps it ran through, its errors within 3 ps of the 2 ps run's.
SETTLE_STEPS = [("5p", CSHUNT), ("3p", CSHUNT), ("2p", 0)]
CHECK_STEPS = [("4p", CSHUNT), ("3p", CSHUNT), ("2p", CSHUNT)]
# The settling run stops once the means of two successive TAIL_CYCLES windows of the phase error
# agree within SETTLE_AGREE, checked every TAIL_CYCLES reference cycles, or at SETTLE_MAX cycles.
SETTLE_AGREE = 0.5e-12
SETTLE_MAX = 400
# The check run starts from the core's own settled state in reset (reset_state), as initial
# conditions. The whole core's operating point found none at tt from any start, solver setting or
# nodeset (the core without the low vi window comparator, or without fagus_cp_i, converges). A run
# from initial conditions starts ngspice's device-internal nodes at 0 V, which no .ic can name: from
# a partial state that kick upset the bias for tens of ns, so the state is built in three runs, each
# from the last point of the one before. 2 ns at a 4 ps step from the ring's and pumps' own points
# brings every node to its level, 20 ns at 10 ps and 300 ns at 50 ps let it settle (a 50 ps run
# straight from the first collapsed at 30 ps); a run whose step collapses is made again at the next
# finer step. The 300 ns run is tried by gear at 50 ps before the finer steps: by trap, once every
# block of the core drew from a zero-volt source of its own, its step collapsed at 41 ps at 50 ps
# (tt, trouble at the reference buffer's ref_drive, in the uic start's kick) and it went on at 20
# ps, 191 s of CPU; by gear it went through at 50 ps in 64 s, its last point the 20 ps trap run's
# within 0.08 mV on every node (the divider's and sampler's stack nodes; ring, bias and filter
# within 1 uV) and its largest change over the last 10 ns the same to 0.02 uV. Trap at 50 ps stays
# first: where it gets through (ff_cold, ff_hot) the state is the one it always was (by gear at
# ff_cold the largest change over the last 10 ns was 0.451 mV, by trap 0.456). Every node must then
# move less than RESET_SETTLED over the last RESET_TAIL; the slowest are the divider's stack nodes
# between two off devices, which settle by leakage alone (1.135 mV over the last 10 ns of the 300 ns
# run at tt, loop bench of 23 December). From that settled state the kick in the check run is over
# within 2 ns: at tt the pump mirrors' gates were back within 1 mV and the bias within 3 mV long
# before the pumps turn on (7 ns).
# (hold, the (maximum step, integration method) pairs tried in turn)
RESET_STAGES = ((2e-9, (("4p", "trap"), ("2p", "trap"))),
                (20e-9, (("10p", "trap"), ("4p", "trap"))),
                (300e-9, (("50p", "trap"), ("50p", "gear"), ("20p", "trap"), ("10p", "trap"),
                          ("4p", "trap"))))
RESET_TAIL = 10e-9
RESET_SETTLED = 2e-3
RESET_VI = 2e-3
# The pumps' moves in the check run must match the block runs' Ip/Cp and Ii/Ci within MOVE_TOLERANCE,
# judged on at least MOVE_PULSES of net up pulse in all.
MOVE_TOLERANCE = 0.2
MOVE_PULSES = 100e-12
# the pumps' enable step puts charge on vi within 0.5 ns (about 1 fC with the cascoded integral
# pump tried at tt, doc/failures.md); it is not a pulse, so the moves are counted from this long
# after the pumps turn on
ENABLE_SETTLE = 1e-9
# independent ngspice runs of one bench that go on at once, each on one thread
CONCURRENT_RUNS = 3
# Every element of fagus_core on vdd draws from a zero-volt source of its block's own in the
# transistor core runs, and the CML cell from one of its own through a supply port added to the
# divider, so that the check run gives the power by block. The blocks must add up to the core's
# supply power within POWER_AGREE of it; the rest of the bench's supply is the reference buffer.
CORE_SUPPLIES = {"xbias": "bias", "xvref": "vref", "xpfd": "pfd", "xcpp": "cp_p", "xcpi": "cp_i",
                 "Nholdp": "filter", "xlf": "filter", "xwin": "viwin", "xring": "ring",
                 "xbuf": "buffer", "xdiv": "divider", "xsamp": "sampler"}
SUPPLY_SOURCES = sorted(set(CORE_SUPPLIES.values())) + ["cml"]
POWER_BLOCKS = ("ring", "buffer", "cml", "divider_rest", "cp_p", "cp_i", "pfd", "sampler", "bias",
                "vref", "filter", "viwin")
POWER_AGREE = 0.005
# The bank line's filter in fagus_bias (1 Mohm, 5.4 pF) settles in about 5 us, so the settled test
# of the state in reset cannot see its tail: the uic start's kick left nbank 0.42 mV below its
# operating point at tt, and the check run's ring 0.1-0.2 % slow. The state takes these nodes
# from the operating point the reset runs start from.
SLOW_NODES = ("xcore.nbank",)
# the ring's frequency at the check run's start is counted over this long before the pumps turn on
START_WINDOW = 4e-9
# The sampler's SR latch is symmetric and starts at its metastable point: start it with q low.
SAMPLER_IC = {"early": 0.0, "xcore.xsamp.qb": 1.0}


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def code_levels(band, trim=TRIM, ndiv=NDIV):
    levels = {}
    for k, value in zip((3, 2, 1, 0), bits(band, 4)):
        levels[f"band{k}"] = value
    for k, value in zip((4, 3, 2, 1, 0), bits(trim, 5)):
        levels[f"trim{k}"] = value
    for k, value in zip((3, 2, 1, 0), bits(ndiv - 16, 4)):
        levels[f"p{k}"] = value
    return levels


def sweep_bands(sim, vdd):
    """Step the band code through every band with vi and vp at vcm, in SWEEP_GROUPS runs at once;
    return f per band and the ring's low level (outp's least voltage) per band over the same
    window."""
    t0 = 2e-9

    def sweep(bands, name):
        # each run holds band 0 until the ring is nearly out of reset: the ring decks at the higher
        # bands find no operating point at ff_cold, and the band change settles within 0.25 ns
        levels = {}
        for k in range(4):
            points = [(0, 0), (0.2e-9, 0), (0.2e-9 + 10e-12, (bands[0] >> k) & 1)]
            for slot in range(1, len(bands)):
                at = t0 + slot * BAND_SLOT
                points += [(at, (bands[slot - 1] >> k) & 1), (at + 10e-12, (bands[slot] >> k) & 1)]
            levels[f"band{k}"] = points
        data = sim.run(name, f"bands {bands[0]}-{bands[-1]}, vi and vp at vcm",
                       lambda start: ring_body(levels, "{0.5*vdd}", 0, vdd, start),
                       t0 + len(bands) * BAND_SLOT, RING_STEPS, ["v(outp)"])
        windows = [(t0 + slot * BAND_SLOT + BAND_SETTLE, t0 + (slot + 1) * BAND_SLOT)
                   for slot in range(len(bands))]
        t, outp = data["time"], data["v(outp)"]
        return [(ring_frequency(data, start, stop),
                 float(numpy.min(outp[(t >= start) & (t <= stop)]))) for start, stop in windows]

    groups = [list(range(first, first + 16 // SWEEP_GROUPS)) for first in range(0, 16, 16 // SWEEP_GROUPS)]
    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        parts = [pool.submit(sweep, bands, f"bands{bands[0]}") for bands in groups]
        pairs = [pair for part in parts for pair in part.result()]
    return [f for f, _ in pairs], [low for _, low in pairs]


def ring_steps(sim, vdd, band, steps, name, attempts=RING_STEPS, starts=STARTS, segment=SEGMENT):
    """The ring in one band through (vi, vp offset) steps, each held segment after the start: the
    frequency at each step, and vcm."""
    vi_points, vp_points = [], []
    for k, (vi, vp_offset) in enumerate(steps):
        begin = RING_START + k * segment if k else 0
        end = RING_START + (k + 1) * segment - 20e-12
        for points, value in ((vi_points, vi), (vp_points, vp_offset)):
            points += [(begin, value), (end, value)]
    tstop = RING_START + len(steps) * segment

    def source(points):
        return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"

    def build(start):
        body = ring_body(band_levels(band, start), source(vi_points), 0, vdd, start)
        return [line if not line.startswith("Vvp ") else f"Vvp vp vcm {source(vp_points)}"
                for line in body]

    title = f"band {band}, " + ", ".join(f"vi {vi:.4f} V vp {vp * 1e3:+.0f} mV" for vi, vp in steps)
    data = sim.run(name, title, build, tstop, attempts, ["v(outp)", "v(vcm)"], starts)
    frequencies = [ring_frequency(data, RING_START + (k + 1 - MEASURED) * segment,
                                  RING_START + (k + 1) * segment)
                   for k in range(len(steps))]
    return frequencies, float(data["v(vcm)"][-1])


def nearest_band(f, target):
    """The band whose frequency at vi = vcm is nearest the target, found by halves as f rises with
    the band; f(band) measures one band."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if f(middle) < target:
            low = middle + 1
        else:
            high = middle
    if low > 0 and abs(f(low - 1) - target) < abs(f(low) - target):
        return low - 1
    return low


def characterise_ring(sim, vdd, ndiv=NDIV, table=True, shunt=True):
    """Band for N times the reference, the vi that gives it, and the ring's gains there. With
    table, every band's frequency at vi = vcm from one sweep; without, a search by halves. With
    shunt, the capacitive shunt's effect on the ring at the lock point as well, which the
    transistor check run takes out of its starting vi."""
    target = ndiv * FREF
    vcm = vdd / 2
    lows = None
    if table:
        frequencies, lows = sweep_bands(sim, vdd)
        log("band table GHz: " + " ".join(f"{f / 1e9:.3f}" for f in frequencies))
        log("ring low level V: " + " ".join(f"{low:.3f}" for low in lows))
        band = min(range(16), key=lambda b: abs(frequencies[b] - target))
        measured = dict(enumerate(frequencies))
        starts = STARTS
    else:
        measured = {}

        def at_vcm(b):
            if b not in measured:
                # every band after the first from the start that got the first through
                order = starts_from(sim, f"band{next(iter(measured))}") if measured else STARTS
                measured[b] = ring_steps(sim, vdd, b, [(vcm, 0)], f"band{b}", starts=order)[0][0]
                log(f"band {b}: {measured[b] / 1e9:.4f} GHz at vi = vcm")
            return measured[b]

        band = nearest_band(at_vcm, target)
        starts = starts_from(sim, f"band{next(iter(measured))}")
    vi1 = vcm + (VI_STEP if measured[band] < target else -VI_STEP)
    (f0, f1), vcm = ring_steps(sim, vdd, band, [(vcm, 0), (vi1, 0)], "trial_vi", starts=starts)
    starts = starts_from(sim, "trial_vi")
    kvi = (f1 - f0) / (vi1 - vcm)
    if kvi <= 0:
        raise BenchError(f"the ring's gain to vi is not positive ({kvi:.3e} Hz/V) in band {band}")
    vi2 = vi1 + (target - f1) / kvi
    if not 0.35 * vdd < vi2 < 0.65 * vdd:
        raise BenchError(f"band {band} needs vi = {vi2:.3f} V for {target / 1e9:.1f} GHz, "
                         "outside the vi window")

    # the lock trial and the shunt's trial at once: both need only vi2
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        locking = pool.submit(ring_steps, sim, vdd, band, [(vi2, 0), (vi2, VP_STEP)],
                              "trial_lock", starts=starts)
        shunting = pool.submit(ring_steps, sim, vdd, band, [(vi2, 0)], "trial_cshunt",
                               [(max_step, CSHUNT) for max_step, _ in RING_STEPS],
                               starts) if shunt else None
        (f2, f3), _ = locking.result()
        shunted = shunting.result()[0][0] if shunting else None
    kvi = (f2 - f1) / (vi2 - vi1) if abs(vi2 - vi1) > 2e-3 else kvi
    vi_lock = vi2 + (target - f2) / kvi
    kvp = (f3 - f2) / VP_STEP
    shift = None if shunted is None else shunted - f2
    log(f"band {band}: f(vcm) {f0 / 1e9:.4f} GHz, Kvi {kvi / 1e9:.3f} GHz/V, "
        f"Kvp {kvp / 1e9:.3f} GHz/V, vi for {target / 1e9:.1f} GHz {vi_lock:.4f} V, vcm {vcm:.4f} V"
        + ("" if shift is None else
           f", capacitive shunt moves the ring {100 * shift / f2:+.3f} %"))
    return dict(band=band, table=[measured[b] for b in sorted(measured)], kvi=kvi, kvp=kvp,
                vi=vi_lock, vcm=vcm, f_trial=f2, vi_trial=vi2, cshunt_shift=shift,
                ndiv=ndiv, ftarget=target, lows=lows, starts=starts)


# ---------------------------------------------------------------- core decks

def fb_periods(ndiv):
    """Ring periods the release is placed ahead of the first fb edge. With the steered CML cell
    the first fb edge came 15.44-16.33 ring periods after the release at N = 20 (clean-clone CI
    run on 4732ad8) and 11.85-12.00 at N = 16 (tt, ff_hot), against 15.5-16.4 at N = 20 with the
    cell before it, so N - 5 leaves the first error 200 ps late or more at every corner run."""
    return ndiv - 5.0


def split_supplies(text, subckt, blocks, supply="vdd"):
    """subckt's elements in text, each on its block's own supply node (vdd_BLOCK) fed from the
    supply by a zero-volt source Vsup_BLOCK. An element on the supply with no block fails."""
    lines = text.splitlines()
    try:
        first = lines.index(next(line for line in lines if line.lower().startswith(f".subckt {subckt} ")))
        last = lines.index(f".ends {subckt}", first)
    except (StopIteration, ValueError):
        raise BenchError(f"no subcircuit {subckt} to split the supply of") from None
    used = set()
    for k in range(first + 1, last):
        fields = lines[k].split()
        if not fields or fields[0][0] in "*.+" or supply not in fields[1:]:
            continue
        if fields[0] not in blocks:
            raise BenchError(f"{subckt}: {fields[0]} is on {supply} but has no block of the power split")
        block = blocks[fields[0]]
        used.add(block)
        lines[k] = " ".join(f"{supply}_{block}" if field == supply else field for field in fields)
    missing = set(blocks) - {line.split()[0] for line in lines[first + 1:last] if line.split()}
    if missing:
        raise BenchError(f"{subckt}: no element {', '.join(sorted(missing))} for the power split")
    sources = [f"Vsup_{block} {supply} {supply}_{block} 0" for block in sorted(used)]
    return "\n".join(lines[:last] + sources + lines[last:]) + "\n"


def divider_text():
    """fagus_div with the CML cell on a supply port of its own, vdd_cml, after vss"""
    text = (ROOT / "ip/fagus_div.sp").read_text()
    header = re.compile(r"^(\.subckt fagus_div .* vdd vss)$", re.M)
    cell = re.compile(r"^(Xcml .*) vdd vss fagus_div_cml23$", re.M)
    if len(header.findall(text)) != 1 or len(cell.findall(text)) != 1:
        raise BenchError("ip/fagus_div.sp: no subcircuit line or CML cell line of the form the "
                         "power split takes")
    return cell.sub(r"\1 vdd_cml vss fagus_div_cml23", header.sub(r"\1 vdd_cml", text))


def core_text(behavioural, ring):
    """fagus_core with a supply source a block, or its settling-run form with the behavioural
    oscillator and divider."""
    text = (ROOT / "ip/fagus_core.sp").read_text()
    if not behavioural:
        text = split_supplies(text, "fagus_core", CORE_SUPPLIES)
        text, count = re.subn(r"^(xdiv .* vss) fagus_div$", r"\1 vdd_cml fagus_div", text, flags=re.M)
        if count != 1:
            raise BenchError("ip/fagus_core.sp: no divider line of the form the power split takes")
        return text.replace(".ends fagus_core", "Vsup_cml vdd vdd_cml 0\n.ends fagus_core")
    text = re.sub(r"^(xring|xbuf|xdiv) .*\n", "", text, flags=re.M)
    model = (f"xvco vp vi div_rst fb vdd vss fagus_vco_behav f0={ring['ftarget']} "
             f"vi0={ring['vi']:.6f} vp0={ring['vcm']:.6f} kvi={ring['kvi']:.6e} "
             f"kvp={ring['kvp']:.6e} ndiv={ring['ndiv']}\n"
             "Rout_p outp vss 1meg\nRout_n outn vss 1meg\nRclk clk_out vss 1meg\n")
    return text.replace(".ends fagus_core", model + ".ends fagus_core")


def core_body(sim, name, levels, ics, behavioural, ring, start="plain", reference=True):
    path = sim.workdir / f"{name}_core.sp"
    path.write_text(core_text(behavioural, ring))
    body = []
    if behavioural:
        body.append(f".include {ROOT}/bench/behav/fagus_vco_behav.sp")
    else:
        divider_path = sim.workdir / f"{name}_div.sp"
        divider_path.write_text(divider_text())
        body.append(f".include {divider_path}")
    source = (f"pulse(0 {{vdd}} {TREF0} 30p 30p {TREF / 2 - 30e-12} {TREF})" if reference else "0")
    body += [f".include {path}"]
    body += reference_driver(source)
    body += logic_sources(levels, sim.vdd)
    body += ["",
             "* core and its loads",
             "xcore ref_in band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0",
             "+ pump_en frc_up frc_dn hold osc_rst div_rst bias_fast clk_out fb early vi_lo vi_hi",
             f"+ {'vdd' if behavioural else 'vdd_core'} 0 fagus_core",
             "Cload clk_out 0 20f"]
    if not behavioural:
        body += ["Vcore vdd vdd_core 0"]
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_out", "fb", "early", "vi_lo", "vi_hi")]
    ic = node_values("", SAMPLER_IC, sim.vdd)
    if ics:
        ic += " " + " ".join(f"v({node})={value:.6f}" for node, value in ics.items())
    body.append(".ic " + ic)
    if not behavioural:
        body += ring_nodeset("xcore.", start, sim.vdd)
    return body


def reset_levels(ring):
    """The core's codes in reset: ring and divider held, pumps off, loop open"""
    return dict(code_levels(ring["band"], ndiv=ring["ndiv"]), frc_up=0, frc_dn=0, hold=0,
                bias_fast=0, osc_rst=1, div_rst=1, pump_en=0)


def pump_point(sim, ring, vi):
    """The operating point of the bias, vcm and both pumps as they sit in the core in reset: pumps
    disabled, up and dn idle, vi held at its lock level and vp on Rp to vcm"""
    levels = dict(code_levels(ring["band"], ndiv=ring["ndiv"]), up=0, upb=1, dn=0, dnb=1,
                  pump_en=0, frc_up=0, frc_dn=0, hold=0, holdb=1, bias_fast=0)
    body = logic_sources(levels, sim.vdd) + [
        "",
        "* bias, vcm, pumps and filter as in the core, vi held",
        "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
        "xvref vcm vwlo vwhi vdd 0 fagus_vref",
        "xcpp up upb dn dnb pump_en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp vdd 0 "
        "fagus_cp_p",
        "xcpi up upb dn dnb pump_en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd 0 fagus_cp_i",
        "xlf vp vi vcm hold holdb vdd 0 fagus_lf",
        f"Vvi vi 0 {vi:.6f}"]
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("nb", "pb", "vcm", "vp", "vi")]
    values = sim.solve("pump_point", body, prefixes=("xcpp.", "xcpi.", "xbias.", "xvref."),
                       nets=("nb", "pb", "vcm", "vp", "vwlo", "vwhi"))
    if values is None:
        raise BenchError("pump_point: no operating point of the pumps in reset")
    return {f"xcore.{node}": value for node, value in values.items()}


def reset_state(sim, ring, vi, name="reset"):
    """The whole transistor core's own settled state in reset, with vi at its lock level: the core
    held in reset with the reference low, from the ring's and the pumps' own operating points in
    reset. A short run at a fine step brings every other node to its level, and a long one from
    its last point lets every node settle. Node voltages at the last point, and the largest change
    of any node over the last RESET_TAIL."""
    if sim.snapshot is None:
        sim.take_snapshot()
    if not sim.snapshot:
        raise BenchError(f"{name}: no operating point of the ring in reset to start from")
    start = {f"xcore.{node}": value for node, value in sim.snapshot.items()
             if not node.startswith(SNAPSHOT_LOADS)}
    start.update(pump_point(sim, ring, vi))
    first = dict(start)
    body = core_body(sim, name, reset_levels(ring), {"xcore.vi": vi}, False, ring,
                     reference=False)
    skip = {"xcore.vi"} | set(SAMPLER_IC)
    for k, (hold, attempts) in enumerate(RESET_STAGES):
        for max_step, method in attempts:
            try:
                last = hold_run(sim, f"{name}{k}", body, start, skip, hold, max_step, method)
                break
            except SimulatorStall as stall:
                log(f"{stall}; the same run by the next step and method")
        else:
            raise BenchError(f"{name}{k}: the step collapsed at every maximum step and method of "
                             f"{attempts}")
        start = {node: values[-1] for node, values in last.items()}
    drift = {node: float(numpy.max(v) - numpy.min(v)) for node, v in last.items()}
    worst = max(drift, key=drift.get)
    for node in SLOW_NODES:
        if node not in first or node not in last:
            raise BenchError(f"{name}: no operating point or last value of {node}")
        log(f"{name}: {node} {(last[node][-1] - first[node]) * 1e3:+.3f} mV from its operating "
            "point after the reset runs; set to it")
    log(f"{name}: {len(last)} nodes; the largest change over the last {RESET_TAIL * 1e9:.0f} ns "
        f"is {drift[worst] * 1e3:.3f} mV ({worst})")
    if drift[worst] > RESET_SETTLED:
        raise BenchError(f"{name}: {worst} still moves {drift[worst] * 1e3:.2f} mV over the last "
                         f"{RESET_TAIL * 1e9:.0f} ns")
    state = {node: float(values[-1]) for node, values in last.items()}
    state.update({node: first[node] for node in SLOW_NODES})
    return state, drift[worst]


def hold_run(sim, name, body, start, skip, hold, max_step, method="trap"):
    """The core held in reset for hold seconds from initial conditions start (uic), with the
    capacitive shunt, integrated by method (trap or gear): every node's voltage over the last
    RESET_TAIL (device-internal nodes, which ngspice cannot preset, left out)"""
    if method not in ("trap", "gear"):
        raise BenchError(f"{name}: no integration method {method!r}")
    raw = sim.workdir / f"{name}.raw"
    raw.unlink(missing_ok=True)
    path = sim.workdir / f"{name}.sp"
    tail = min(RESET_TAIL, hold / 2)
    path.write_text("\n".join(sim.preamble("core held in reset") + body + [
        ] + state_lines(start, skip) + [
        f".option cshunt={CSHUNT:g}", f".option method={method} itl1=1000",
        f".tran 1p {hold:.4e} {hold - tail:.4e} {max_step} uic",
        ".control", "set filetype=ascii", "run", f"write {raw}", "quit", ".endc", ".end", ""]))
    logfile, text, code, cpu = sim.ngspice(name, path)
    log(f"run {name}: core held in reset for {hold * 1e9:.0f} ns at maximum step {max_step} "
        f"({method}), {cpu:.0f} s of CPU")
    try:
        sim.classify(name, logfile, text, code, max_step, "uic")
    except OperatingPointFailure as failure:
        raise BenchError(str(failure)) from None
    data = read_raw(raw)
    nodes = {vector[2:-1]: values for vector, values in data.items()
             if vector.startswith("v(") and "#" not in vector}
    if "xcore.vi" not in nodes:
        raise BenchError(f"{name}: no core node voltages in {raw}")
    if "time" not in data or data["time"][-1] < hold * (1 - 1e-6):
        raise BenchError(f"{name}: the run did not reach {hold:.4e} s, see {logfile}")
    return nodes


def state_lines(state, skip):
    """Node voltages as initial conditions, but for the nodes in skip. Device-internal nodes cannot
    be named in .ic: they start at 0 V, and from a settled state their kick was over within about
    2 ns at tt, before the pumps turn on."""
    terms = " ".join(f"v({node})={value:.6g}" for node, value in state.items() if node not in skip)
    return ["", "* the core's own state in reset, as initial conditions", ".ic " + terms]


def closed_loop(sim, ring, behavioural, vi, cycles, name, state=None, until=None, starts=STARTS):
    """Loop from preset codes and vi, the first feedback edge PHASE_ERROR after a reference edge."""
    first_edge = TREF0 + TREF + PHASE_ERROR
    if behavioural:
        # the model's first edge comes a quarter feedback period after the release
        release = first_edge - TREF / 4
    else:
        release = first_edge - fb_periods(ring["ndiv"]) / ring["ftarget"]
        # start the transistor ring at the lock point of its own deck, capacitive shunt included
        vi -= ring["cshunt_shift"] / ring["kvi"]
    pumps_on = TREF0 + 1.5 * TREF
    tstop = pumps_on + (cycles + 0.6) * TREF
    levels = dict(reset_levels(ring), osc_rst=step(0.5e-9, 1, 0), div_rst=step(release, 1, 0),
                  pump_en=step(pumps_on, 0, 1))
    ics = {"xcore.vi": vi}
    skip = set(ics) | set(SAMPLER_IC)

    def build(start):
        if start == "settled":
            return core_body(sim, name, levels, ics, behavioural, ring) + state_lines(state, skip)
        return core_body(sim, name, dict(levels, **band_levels(ring["band"], start)), ics,
                         behavioural, ring, start)

    vectors = ["v(ref_in)", "v(fb)", "v(xcore.vp)", "v(xcore.vi)", "v(xcore.vcm)", "v(xcore.up)",
               "v(xcore.dn)", "i(vdd)"]
    if not behavioural:
        vectors.append("v(xcore.outp)")
        vectors += ["i(vcore)"] + [f"i(v.xcore.vsup_{block})" for block in SUPPLY_SOURCES]
    title = ("settling run, behavioural oscillator and divider" if behavioural
             else f"transistor run of {cycles} reference cycles")
    data = sim.run(name, f"{title}, band {ring['band']}, N = {ring['ndiv']}", build, tstop,
                   SETTLE_STEPS if behavioural else CHECK_STEPS, vectors, starts, until)
    return data, release, pumps_on


def force_step(sim, ring):
    """vp under the calibration force at Ip/4, up then down, with the loop open and vi held."""
    levels = dict(code_levels(ring["band"], ndiv=ring["ndiv"]), pump_en=0, hold=1, bias_fast=0,
                  osc_rst=1, div_rst=1, frc_up=step(15e-9, 1, 0), frc_dn=step(15e-9, 0, 1))
    data = sim.run("force", "calibration force up then down at Ip/4",
                   lambda start: core_body(sim, "force", levels, {}, True, ring), 30e-9,
                   SETTLE_STEPS, ["v(xcore.vp)"])
    t, vp = data["time"], data["v(xcore.vp)"]
    vp_up = float(numpy.mean(vp[(t > 12e-9) & (t < 15e-9)]))
    vp_down = float(numpy.mean(vp[t > 27e-9]))
    return vp_up, vp_down


# ---------------------------------------------------------------- measurements

def read_raw(path):
    """Vectors of an ngspice raw file written with filetype=ascii"""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror or error})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ascii raw file") from None
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise BenchError(f"{path}: value does not parse: {line.strip()!r}") from None
    if points < 1 or len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = numpy.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def phase_track(data, vdd, release, pumps_on):
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    pairs = measure.phase_errors(ref_edges[ref_edges > pumps_on], fb_edges, TREF)
    times = numpy.array([p[0] for p in pairs])
    errors = numpy.array([p[1] for p in pairs])
    return times, errors, fb_edges


def first_correction(data, times, errors):
    """1 when the pumps' first move of vp has the sign that shrinks the first error, and it shrinks."""
    if len(errors) < 2:
        raise BenchError("fewer than two reference cycles with a feedback edge")
    t, vp = data["time"], data["v(xcore.vp)"]
    # before the first pulse, which starts at the earlier of the two edges
    before = numpy.interp(min(times[0], times[0] + errors[0]) - 0.1e-9, t, vp)
    after = numpy.interp(times[0] + 1.5e-9, t, vp)
    moved_right = (after - before) * errors[0] > 0
    shrank = abs(errors[1]) < abs(errors[0])
    return int(bool(moved_right and shrank))


def settled(errors, window=TAIL_CYCLES, agree=SETTLE_AGREE):
    """True once the means of the last two windows of phase errors differ by less than agree"""
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or not numpy.all(numpy.isfinite(errors)):
        raise BenchError("phase errors must be a flat list of finite numbers")
    if errors.size < 2 * window:
        return False
    return bool(abs(errors[-window:].mean() - errors[-2 * window:-window].mean()) < agree)


def settle_figures(data, vdd, release, pumps_on):
    times, errors, _ = phase_track(data, vdd, release, pumps_on)
    if len(errors) < 2 * TAIL_CYCLES:
        raise BenchError(f"settling run: only {len(errors)} reference cycles with a feedback edge")
    tail = errors[-TAIL_CYCLES:]
    figures = dict(residual_ps=float(numpy.max(numpy.abs(tail))) * 1e12,
                   settled_offset_ps=float(numpy.mean(tail)) * 1e12,
                   settle_window_change_ps=float(tail.mean() - errors[-2 * TAIL_CYCLES:-TAIL_CYCLES].mean()) * 1e12,
                   settle_cycles=len(errors),
                   settle_first_error_ps=errors[0] * 1e12,
                   settle_sign_ok=first_correction(data, times, errors),
                   vi_lock_v=float(numpy.mean(data["v(xcore.vi)"][data["time"] > times[-1]])))
    try:
        figures["settle_ns"] = (measure.settling_time(times, errors, 20e-12) - pumps_on) * 1e9
    except measure.MeasureError:
        log("settling run: the phase error never stayed inside 20 ps")
    return figures


def pump_moves(data, vdd, ref_edges, pumps, passives, pumps_on=None):
    """How far vp and vi move per second of net up pulse in each reference cycle, against Ip/Cp
    and Ii/Ci from the block runs: the ratios, fitted over the cycles through the origin. The
    charge into vp counts what left through Rp: Cp dvp/dt = i - (vp - vcm)/Rp. With pumps_on,
    no cycle starts before ENABLE_SETTLE after it, so the enable step is not counted as pulse."""
    t = data["time"]
    net = (data["v(xcore.up)"] - data["v(xcore.dn)"]) / vdd
    vp, vi, vcm = data["v(xcore.vp)"], data["v(xcore.vi)"], data["v(xcore.vcm)"]
    leak = (vp - vcm) / passives["rp_ohm"]
    pulses, into_vp, into_vi = [], [], []
    for edge in ref_edges:
        start, stop = edge - TREF / 2, edge + TREF / 2
        if pumps_on is not None:
            start = max(start, pumps_on + ENABLE_SETTLE)
        if start < t[0] or stop > t[-1] or start >= edge:
            continue
        inside = (t >= start) & (t <= stop)
        times = numpy.concatenate(([start], t[inside], [stop]))

        def integral(v):
            values = numpy.interp(times, t, v)
            return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)))

        def move(v):
            return float(numpy.interp(stop, t, v) - numpy.interp(start, t, v))

        pulses.append(integral(net))
        into_vp.append(passives["cp_f"] * move(vp) + integral(leak))
        into_vi.append(passives["ci_f"] * move(vi))
    pulses = numpy.array(pulses)
    if pulses.size == 0 or numpy.sum(numpy.abs(pulses)) < MOVE_PULSES:
        raise BenchError(f"check run: net up pulses of {numpy.sum(numpy.abs(pulses)) * 1e12:.0f} ps "
                         "in all, too few to judge the pumps' moves")
    weight = float(numpy.sum(pulses ** 2))
    return dict(vp_move_ratio=float(numpy.dot(into_vp, pulses)) / (pumps["ip"] * weight),
                vi_move_ratio=float(numpy.dot(into_vi, pulses)) / (pumps["ii"] * weight),
                net_up_ps=float(numpy.sum(numpy.abs(pulses))) * 1e12)


def check_figures(data, vdd, release, pumps_on, cycles, ndiv):
    times, errors, fb_edges = phase_track(data, vdd, release, pumps_on)
    if len(errors) < cycles - 1:
        raise BenchError(f"transistor run: only {len(errors)} reference cycles with a feedback edge")
    t = data["time"]
    outp = data["v(xcore.outp)"]
    ring_edges = measure.crossings(t, outp, mid_swing(t, outp, times[0], times[-1]), "rise")
    counts = measure.counts_per_cycle(ring_edges, fb_edges)
    power = measure.average_power(t, -data["i(vdd)"], vdd, times[2], times[-1])
    supplies = {}
    for block in SUPPLY_SOURCES:
        name = f"i(v.xcore.vsup_{block})"
        if name not in data:
            raise BenchError(f"transistor run: no vector {name}")
        supplies[block] = measure.average_power(t, data[name], vdd, times[2], times[-1])
    if "i(vcore)" not in data:
        raise BenchError("transistor run: no vector i(vcore)")
    core = measure.average_power(t, data["i(vcore)"], vdd, times[2], times[-1])
    return dict(count_errors=int(numpy.sum(counts != ndiv)), cycles_counted=len(counts),
                sign_ok=first_correction(data, times, errors), power_mw=power * 1e3,
                check_first_error_ps=errors[0] * 1e12, check_last_error_ps=errors[-1] * 1e12,
                first_fb_periods=(fb_edges[0] - release) * ndiv * FREF,
                check_start_offset_pct=start_offset_pct(t, outp, pumps_on, ndiv),
                **block_powers(supplies, core, power))


def start_offset_pct(t, outp, pumps_on, ndiv):
    """The ring's frequency over START_WINDOW before the pumps turn on, in % from N times the
    reference"""
    start = pumps_on - START_WINDOW
    frequency = measure.frequency(t, outp, mid_swing(t, outp, start, pumps_on), start, pumps_on)
    return 100 * (frequency / (ndiv * FREF) - 1)


def block_powers(supplies, core, total):
    """Power by block in mW from each block's supply source (W; the CML cell's source is its own,
    and the divider's feeds the rest of the divider), with their sum, the core's own supply source
    and the bench's rest (the reference buffer) against the total. The blocks must add up to the
    core within POWER_AGREE of it."""
    supplies = dict(supplies)
    missing = set(SUPPLY_SOURCES) - set(supplies)
    if missing:
        raise BenchError(f"no supply current of {', '.join(sorted(missing))}")
    if not all(math.isfinite(value) for value in list(supplies.values()) + [core, total]):
        raise BenchError("a supply power is not a finite number")
    supplies["divider_rest"] = supplies.pop("divider")
    blocks = {f"power_{block}_mw": supplies[block] * 1e3 for block in POWER_BLOCKS}
    listed = sum(blocks.values()) / 1e3
    if core <= 0 or abs(listed - core) > POWER_AGREE * core:
        raise BenchError(f"the blocks' power, {listed * 1e3:.4f} mW, is not the core's, "
                         f"{core * 1e3:.4f} mW")
    if not 0 <= total - core <= 0.1 * total:
        raise BenchError(f"the core draws {core * 1e3:.4f} mW of the bench's {total * 1e3:.4f} mW")
    return dict(blocks, power_blocks_mw=listed * 1e3, power_core_mw=core * 1e3,
                power_unassigned_mw=(total - listed) * 1e3)


# ---------------------------------------------------------------- the model

def load_model():
    """model/loop.py and model/noise.py, by path: the model folder is not a package"""
    import importlib.util
    modules = {}
    for name in ("loop", "noise"):
        spec = importlib.util.spec_from_file_location(f"fagus_model_{name}",
                                                      ROOT / "model" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[spec.name] = module
        spec.loader.exec_module(module)
        modules[name] = module
    return modules


def measure_blocks(sim):
    """The pumps' currents over the trim codes, the filter's values and the PFD's reset pulse,
    each measured on the blocks' transistors at this corner"""
    table = blocks.pump_currents(sim)
    pumps = dict(blocks.pump_figures(table), table=table)
    passives = blocks.filter_values(sim)
    reset = blocks.pfd_reset_width(sim)
    log(f"pumps: Ip {pumps['ip_a'][TRIM] * 1e6:.2f} uA at trim {TRIM}, unit "
        f"{pumps['iu_a'] * 1e9:.1f} nA a code, Ip/Ii {pumps['ratio']:.3f}, force share "
        f"{pumps['force_share']:.4f}, up/down within {pumps['up_down_pct']:.2f} %; filter Rp "
        f"{passives['rp_ohm']:.1f} ohm, Cp {passives['cp_f'] * 1e15:.1f} fF, Ci "
        f"{passives['ci_f'] * 1e12:.3f} pF; PFD reset {reset * 1e12:.1f} ps")
    return pumps, passives, reset


# ---------------------------------------------------------------- the model bench's own runs

# The ring's drift: the lock band at the lock vi at the corner's temperature and OTHER_TEMP_STEP
# toward the middle of the specified range, each counted over MEASURED of a DRIFT_SEGMENT (about
# 20 periods at 5 GHz, against the 7 of a gain trial's SEGMENT).
TEMP_RANGE = (-40.0, 125.0)
OTHER_TEMP_STEP = 30.0
DRIFT_SEGMENT = 6e-9
# The transistor divider runs at the lowest and highest ring frequencies the divider counts at in
# the logic's run on the model, rounded outward to DIV_ROUND: those of SEARCH and CAL, and of the
# closed loop's acquisition, where at tt the ring reached 5.66 GHz in LOCK_WAIT against 5.15 GHz
# in SEARCH and CAL (first run of this bench, commit dab010c, 23 December). The acquisition's peak
# follows the divider's delay, which the last model run takes from the divider runs: at tt it rose
# from 5.6606 to 5.6623 GHz with 101.8 ps in place of the default 80 ps (commit 3aa97a5), past a
# range rounded to 1 MHz, so the range is rounded to 100 MHz.
DIV_ROUND = 100e6
# the model's divider range left open in the run that finds those frequencies
OPEN_RANGE_HZ = (0.0, 1e12)
# The logic runs on the model at both ends of the divide ratio: at N = 16 the calibration and the
# acquisition visit lower frequencies than at N = 20 (at ff_hot the N = 16 loop locks in band 0 and
# its divider counted at 3.82 GHz, below the N = 20 run's lowest, 3.95 GHz; logic bench of 23
# December on the corner files from commit 6675367)
NDIV_LOW = 16


def header_temperature(text):
    """The temperature of a header: its last .temp line, the one ngspice takes"""
    temps = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not temps:
        raise BenchError("the header has no .temp line")
    return float(temps[-1])


def header_at(text, temp):
    """The header with every .temp line set to temp"""
    header_temperature(text)
    return re.sub(r"^(\s*\.temp\s+)[-+0-9.eE]+(\s*)$", lambda m: f"{m.group(1)}{temp:g}{m.group(2)}",
                  text, flags=re.M | re.I)


def other_temperature(temp):
    """OTHER_TEMP_STEP toward the middle of TEMP_RANGE: up from cold and typical, down from hot"""
    middle = 0.5 * sum(TEMP_RANGE)
    return temp + OTHER_TEMP_STEP if temp < middle else temp - OTHER_TEMP_STEP


def analysis_temperature(text):
    """The temperature an ngspice log says its analysis ran at; every analysis of the log must
    give the same one, and a log that gives none fails"""
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)}
    if len(temps) != 1:
        raise BenchError(f"the log gives {len(temps)} analysis temperatures, 1 expected")
    return temps.pop()


def drift_ppm_per_c(f_nom, temp_nom, f_other, temp_other):
    """Fractional frequency change per degree, in ppm/C, from the frequencies at two temperatures"""
    if not (f_nom > 0 and f_other > 0) or temp_other == temp_nom:
        raise BenchError(f"drift: frequencies {f_nom:.4g} and {f_other:.4g} Hz at {temp_nom:g} and "
                         f"{temp_other:g} C give no drift")
    return (f_other / f_nom - 1.0) / (temp_other - temp_nom) * 1e6


def ring_drift(sim, ring):
    """The ring in the lock band at the lock vi at the corner's temperature and at the other, the
    deck the same but for the header's .temp: frequencies, temperatures (each as the log reports
    it) and the drift"""
    text = pathlib.Path(sim.header).read_text()
    temp_nom = header_temperature(text)
    temp_other = other_temperature(temp_nom)
    folder = sim.workdir / "other_temperature"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(text, temp_other))
    other = Simulator(folder, sim.vdd, str(header), sim.netlist)
    steps = [(ring["vi"], 0)]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(ring_steps, each, sim.vdd, ring["band"], steps, "drift",
                            starts=ring["starts"], segment=DRIFT_SEGMENT) for each in (sim, other)]
        (f_nom,), _ = runs[0].result()
        (f_other,), _ = runs[1].result()
    sim.cpu.update({f"other_temperature_{name}": cpu for name, cpu in other.cpu.items()})
    reported = [analysis_temperature((each.workdir / "drift.log").read_text(errors="replace"))
                for each in (sim, other)]
    if reported != [temp_nom, temp_other]:
        raise BenchError(f"drift runs: ngspice reports {reported[0]:g} and {reported[1]:g} C, "
                         f"{temp_nom:g} and {temp_other:g} C asked")
    drift = drift_ppm_per_c(f_nom, temp_nom, f_other, temp_other)
    log(f"drift: band {ring['band']} at vi {ring['vi']:.4f} V: {f_nom / 1e9:.4f} GHz at "
        f"{reported[0]:g} C, {f_other / 1e9:.4f} GHz at {reported[1]:g} C (temperatures as each "
        f"run's log reports them): {drift:+.1f} ppm/C")
    return dict(drift_ppm_per_c=drift, temp_nom_c=temp_nom, temp_other_c=temp_other,
                f_nom=f_nom, f_other=f_other)


def step_gains(frequencies, vi_step, vp_step):
    """Kvi and Kvp from a trial's three steps: vi, vi + vi_step, then vp + vp_step there"""
    f0, f1, f2 = frequencies
    kvi, kvp = (f1 - f0) / vi_step, (f2 - f1) / vp_step
    if not (kvi > 0 and kvp > 0):
        raise BenchError(f"ring trial: Kvi {kvi:.3e} and Kvp {kvp:.3e} Hz/V must be positive")
    return kvi, kvp


def trial_centre(target, f_band, vcm, kvi, vdd, half_step=VI_STEP / 2):
    """The vi that the N = 20 gain puts the band at target with, held inside the vi window by half
    a step"""
    centre = vcm + (target - f_band) / kvi
    return min(max(centre, 0.35 * vdd + half_step), 0.65 * vdd - half_step)


def ring_n16(sim, ring, ndiv=16):
    """Kvi and Kvp in the band nearest N = 16 times the reference in the band table, from one
    trial: vi stepped by VI_STEP about the vi the N = 20 gain gives for the target, then vp by
    VP_STEP"""
    target = ndiv * FREF
    band = min(range(16), key=lambda b: abs(ring["table"][b] - target))
    centre = trial_centre(target, ring["table"][band], ring["vcm"], ring["kvi"], sim.vdd)
    vi0, vi1 = centre - VI_STEP / 2, centre + VI_STEP / 2
    frequencies, _ = ring_steps(sim, sim.vdd, band, [(vi0, 0), (vi1, 0), (vi1, VP_STEP)],
                                "trial_n16", starts=ring["starts"])
    kvi, kvp = step_gains(frequencies, VI_STEP, VP_STEP)
    vi = vi0 + (target - frequencies[0]) / kvi
    log(f"N = {ndiv}: band {band}, {frequencies[0] / 1e9:.4f} and {frequencies[1] / 1e9:.4f} GHz at vi "
        f"{vi0:.4f} and {vi1:.4f} V, {frequencies[2] / 1e9:.4f} GHz with vp {VP_STEP * 1e3:+.0f} mV: "
        f"Kvi {kvi / 1e9:.3f} GHz/V, Kvp {kvp / 1e9:.3f} GHz/V, vi for {target / 1e9:.1f} GHz "
        f"{vi:.4f} V")
    return dict(band=band, kvi=kvi, kvp=kvp, vi=vi)


def model_block_runs(sim):
    """fagus_vref's operating point and the sampler's offset at this corner"""
    vref = blocks.vref_point(sim)
    offset, pairs = blocks.sampler_offset_run(sim)
    log(f"vref: vcm {vref['vcm']:.4f} V, vwlo {vref['vwlo']:.4f} V, vwhi {vref['vwhi']:.4f} V "
        "(operating point)")
    log("sampler: d edge after clk edge ps : q = " + " ".join(f"{dt * 1e12:+.1f}:{q}" for dt, q in pairs))
    log(f"sampler: q flips at a data edge {offset * 1e12:+.2f} ps after the clock edge")
    return dict(vref=vref, sampler_offset=offset)


def model_ring_runs(sim, ring):
    """The N = 16 band's gains and the drift, at once"""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        n16 = pool.submit(ring_n16, sim, ring)
        drift = pool.submit(ring_drift, sim, ring)
        return dict(n16=n16.result(), drift=drift.result())


def model_values(ring, params, extra, own, more, pumps_table):
    """The real-number model's parameters at this corner (SI names where they carry units)"""
    up_down = blocks.dn_ratios(pumps_table, TRIM)
    values = dict(params, pfd_reset_s=extra["pfd_reset_s"], force_share=extra["force_share"],
                  vcm_v=own["vref"]["vcm"], vwlo_v=own["vref"]["vwlo"], vwhi_v=own["vref"]["vwhi"],
                  cp_dn_ratio=up_down[0], cp_i_dn_ratio=up_down[1],
                  sampler_offset_s=own["sampler_offset"], kv_band=ring["band"],
                  kv_n16_band=more["n16"]["band"],
                  drift_ppm_per_c=more["drift"]["drift_ppm_per_c"],
                  temp_nom_c=more["drift"]["temp_nom_c"])
    for band, frequency in enumerate(ring["table"]):
        values[f"band{band}_hz"] = frequency
    return values


def model_figures_printed(values, ring, more):
    """The model's parameters measured by this bench, as figures to hold against the block
    benches"""
    drift = more["drift"]
    return dict(vcm_v=values["vcm_v"], vwlo_v=values["vwlo_v"], vwhi_v=values["vwhi_v"],
                vcm_ring_v=ring["vcm"], cp_dn_ratio=values["cp_dn_ratio"],
                cp_i_dn_ratio=values["cp_i_dn_ratio"],
                sampler_offset_ps=values["sampler_offset_s"] * 1e12,
                band_n16=more["n16"]["band"], kvi_n16_ghz_per_v=more["n16"]["kvi"] / 1e9,
                kvp_n16_ghz_per_v=more["n16"]["kvp"] / 1e9, vi_n16_v=more["n16"]["vi"],
                drift_ppm_per_c=drift["drift_ppm_per_c"], temp_nom_c=drift["temp_nom_c"],
                temp_other_c=drift["temp_other_c"], drift_f_nom_ghz=drift["f_nom"] / 1e9,
                drift_f_other_ghz=drift["f_other"] / 1e9)


def block_parameters(ring, measured):
    """The model's parameters at this corner from the ring runs and the block runs"""
    pumps, passives, reset = measured
    ip16 = float(pumps["ip_a"][TRIM])
    # the model's pumps follow Ip = Iu (12 + trim); Iu is taken where the loop bench runs
    params = dict(kvp_hz_per_v=ring["kvp"], kvi_hz_per_v=ring["kvi"], iu_a=ip16 / (12 + TRIM),
                  trim=TRIM, ii_ratio=pumps["ratio"], rp_ohm=passives["rp_ohm"],
                  cp_f=passives["cp_f"], ci_f=passives["ci_f"], ndiv=ring["ndiv"], fref_hz=FREF)
    extra = dict(pfd_reset_s=reset, force_share=pumps["force_share"],
                 pump_up_down_pct=pumps["up_down_pct"], ip_offset_codes=pumps["ip_offset_codes"],
                 pumps=dict(ip=ip16, ii=float(pumps["ii_a"][TRIM])), passives=passives)
    return params, extra


def step_agreement(model, params, errors, offset_hz=0.0):
    """Largest difference between the model's phase-step response and a transistor run's errors,
    started from the run's own first error (and, with offset_hz, its oscillator that far off
    frequency), in % of the run's largest error."""
    predicted = model["loop"].sampled_step_errors(len(errors), params, float(errors[0]), offset_hz)
    return model["loop"].step_error_pct(predicted, errors), predicted


def settling_run(sim, ring):
    """The behavioural settling run, from the preset band and vi, until settled"""
    vdd = sim.vdd
    first_edge = TREF0 + TREF + PHASE_ERROR
    release = first_edge - TREF / 4
    pumps_on = TREF0 + 1.5 * TREF

    def done(data):
        return settled(phase_track(data, vdd, release, pumps_on)[1])

    data, release, pumps_on = closed_loop(sim, ring, True, ring["vi"], SETTLE_MAX, "settle",
                                          until=(TAIL_CYCLES * TREF, done, ["v(ref_in)", "v(fb)"]))
    figures = settle_figures(data, vdd, release, pumps_on)
    if not settled(phase_track(data, vdd, release, pumps_on)[1]):
        raise BenchError(f"settling run: not settled after {SETTLE_MAX} reference cycles (the last "
                         f"two windows' means differ by {figures['settle_window_change_ps']:.2f} ps)")
    return data, release, pumps_on, figures


def check_at(sim, ring, vi, suffix=""):
    """The core's settled state in reset at vi, then the ten-cycle transistor check run from it"""
    shift = ring["cshunt_shift"] / ring["kvi"]
    state, drift = reset_state(sim, ring, vi - shift, "reset" + suffix)
    data, release, pumps_on = closed_loop(sim, ring, False, vi, CHECK_CYCLES, "check" + suffix,
                                          state=state, starts=("settled",))
    return data, release, pumps_on, drift, "check" + suffix


def two_runs(sim, ring, extra, pool):
    """The specification's two-run form: behavioural settling, then ten transistor cycles started
    in lock from the core's own state. The check run starts at the lock vi of the ring runs and
    goes on beside the settling run and the force run; where the settling run's vi differs from
    it by more than RESET_VI, the check run is made again at the settled vi. Returns the figures
    and the phase errors of both runs."""
    vdd = sim.vdd
    settling = pool.submit(settling_run, sim, ring)
    forcing = pool.submit(force_step, sim, ring)
    checking = pool.submit(check_at, sim, ring, ring["vi"])
    data, release, pumps_on, settled_figures = settling.result()
    _, settle_errors, _ = phase_track(data, vdd, release, pumps_on)
    log(f"settling run: settled after {settled_figures['settle_cycles']} reference cycles, "
        f"residual {settled_figures['residual_ps']:.2f} ps, offset "
        f"{settled_figures['settled_offset_ps']:.2f} ps, vi {settled_figures['vi_lock_v']:.4f} V")
    vp_up, vp_down = forcing.result()
    log(f"force: vp {vp_up:.4f} V up, {vp_down:.4f} V down")
    data, release, pumps_on, drift, name = checking.result()

    # the check run started at the ring runs' lock vi; where the settled vi differs by more than
    # RESET_VI, the state in reset and the check run are made again there
    vi = settled_figures["vi_lock_v"]
    log(f"check run: vi {ring['vi']:.4f} V from the ring runs, {vi:.4f} V settled "
        f"({(vi - ring['vi']) * 1e3:+.2f} mV)")
    if abs(vi - ring["vi"]) > RESET_VI:
        log(f"check run: more than {RESET_VI * 1e3:.0f} mV from the settled vi; made again there")
        data, release, pumps_on, drift, name = check_at(sim, ring, vi, "_settled")
    else:
        vi = ring["vi"]
    checked = check_figures(data, vdd, release, pumps_on, CHECK_CYCLES, ring["ndiv"])
    times, check_errors, _ = phase_track(data, vdd, release, pumps_on)
    moves = pump_moves(data, vdd, times, extra["pumps"], extra["passives"], pumps_on)
    start, max_step = sim.starts[name]
    log(f"check run: started from the core's own state in reset ({start} start, maximum step "
        f"{max_step}); vp moved {moves['vp_move_ratio']:.3f} and vi {moves['vi_move_ratio']:.3f} "
        f"times Ip/Cp and Ii/Ci over {moves['net_up_ps']:.0f} ps of net up pulse")
    # vi as the pumps turn on, against its initial condition: the kick of the internal nodes
    kick = float(numpy.interp(pumps_on, data["time"], data["v(xcore.vi)"]) - data["v(xcore.vi)"][0])
    checked.update(moves, reset_drift_mv=drift * 1e3, check_vi_kick_mv=kick * 1e3, check_vi_v=vi,
                   fc_cal_mhz=ring["kvp"] * (vp_up - vp_down) / (math.pi * ring["ndiv"]) / 1e6,
                   force_vp_up_v=vp_up, force_vp_down_v=vp_down)
    for name in ("vp_move_ratio", "vi_move_ratio"):
        if abs(moves[name] - 1) > MOVE_TOLERANCE:
            raise BenchError(f"check run: {name} is {moves[name]:.3f}, more than "
                             f"{100 * MOVE_TOLERANCE:.0f} % from the block runs' current")
    log("residual_ps, settled_offset_ps, settle_*: settling run (behavioural oscillator and "
        "divider, every other block transistors)")
    log("count_errors, sign_ok, power_mw, check_*, *_move_ratio: transistor run of ten reference "
        "cycles")
    return dict(settled_figures, **checked), settle_errors, check_errors


def whole_transistor_run(sim, ring):
    """The whole transistor loop from the same presets, settling and holding lock."""
    vdd = sim.vdd
    data, release, pumps_on = closed_loop(sim, ring, False, ring["vi"], SETTLE_CYCLES, "full")
    figures = settle_figures(data, vdd, release, pumps_on)
    checked = check_figures(data, vdd, release, pumps_on, SETTLE_CYCLES, ring["ndiv"])
    figures.update(checked)
    _, errors, _ = phase_track(data, vdd, release, pumps_on)
    log("every figure: whole transistor run")
    return figures, errors


def model_figures(sim, ring, model, params, values, pool):
    """The model at this corner: loop after trim, jitter estimate, and the logic on the
    real-number models (cold start, monitor) with the divider run at the frequencies it visits;
    the logic runs beside the jitter estimate."""
    figures = model["loop"].figures(params)
    logic = pool.submit(run_logic, sim, ring, values)
    figures.update(model["noise"].budget(sim.header, sim.netlist, sim.vdd, sim.workdir / "noise",
                                         ring, params, sim))
    figures.update(logic.result())
    return figures


def run_note(corner):
    """The parameter file's first line: the bench, corner, commit and day of the run"""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"# model bench (bench/loop.py --model), corner {corner}, commit {commit or 'unknown'}, {day}\n"


def write_parameters(path, values, note):
    path.write_text(note + "".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


def logic_run(sim, path, tag, ndiv):
    """model/run_logic.py on one parameter file at N = ndiv: its figures. A run whose model
    assertions fired exits 1 after printing its figures, model_violations among them; any other
    failure, or a figure missing, fails the bench."""
    logfile = sim.workdir / f"logic_{tag}.log"
    output = sim.workdir / f"logic_{tag}.txt"
    log(f"logic on the model: {path.name}, N = {ndiv}")
    with open(logfile, "w") as stream, open(output, "w") as printed:
        code, sim.cpu[f"logic_{tag}"] = run_process(
            [sys.executable, str(ROOT / "model/run_logic.py"), str(path), "--ndiv", str(ndiv),
             "--work", str(sim.workdir / f"logic_{tag}")], sim.workdir, printed, stream)
    text = output.read_text()
    figures = measure.parse_figures(text) if text.strip() else {}
    if "model_violations" not in figures or (code != 0 and not figures["model_violations"]):
        raise BenchError(f"the logic on the model failed (exit {code}), see {logfile}")
    for name in ("detect_cycles", "false_flags", "search_fmin_ghz", "search_fmax_ghz",
                 "count_fmin_ghz", "count_fmax_ghz", "count_fmin_state", "count_fmax_state"):
        if name not in figures:
            raise BenchError(f"the logic on the model printed no {name}, see {logfile}")
    if figures["model_violations"]:
        log(f"logic on the model, {path.name}: {figures['model_violations']:.0f} model assertions "
            f"fired, see {logfile}")
    return figures


def divider_frequencies(fmin_ghz, fmax_ghz, step=DIV_ROUND):
    """The lowest and highest visited frequencies, rounded outward to step, in Hz"""
    if not 0 < fmin_ghz <= fmax_ghz:
        raise BenchError(f"visited frequencies {fmin_ghz} to {fmax_ghz} GHz are not a range")
    return (math.floor(fmin_ghz * 1e9 / step) * step, math.ceil(fmax_ghz * 1e9 / step) * step)


def ring_low_at(table, lows, frequency):
    """The ring's low level at a frequency, linear in frequency between the band sweep's bands
    (the end band's level beyond them)"""
    order = numpy.argsort(table)
    return float(numpy.interp(frequency, numpy.asarray(table)[order], numpy.asarray(lows)[order]))


def fb_timing(data, vdd):
    """The ring's rising edges after the release and fb's first rising edge after it"""
    t = data["time"]
    releases = measure.crossings(t, data["v(rst)"], vdd / 2, "fall")
    if releases.size != 1:
        raise BenchError(f"divider run: {releases.size} releases, 1 expected")
    clock = measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    clock, fb = clock[clock > releases[0]], fb[fb > releases[0]]
    if clock.size == 0 or fb.size == 0:
        raise BenchError("divider run: no ring or fb edge after the release")
    return clock, float(fb[0])


def divider_delay(timings):
    """The lead and the divider's delay at each run, from runs (ring edges after the release, first
    fb edge after it, N) at two frequencies: the first fb edge follows ring edge N - lead, and of the
    leads that put a ring edge before fb in every run, the one whose delays are most nearly equal,
    as a delay that does not depend on the period would be"""
    if len(timings) < 2:
        raise BenchError("the divider's delay needs runs at two frequencies")
    before = [(int(numpy.searchsorted(clock, fb)), ndiv) for clock, fb, ndiv in timings]
    if min(count for count, _ in before) < 1:
        raise BenchError("divider run: fb rose before the first ring edge after the release")
    # a lead keeps edge N - lead within the edges before fb in every run
    leads = range(max(ndiv - count for count, ndiv in before), min(ndiv for _, ndiv in before))
    best = None
    for lead in leads:
        delays = [fb - clock[ndiv - lead - 1] for clock, fb, ndiv in timings]
        spread = max(delays) - min(delays)
        if best is None or spread < best[0]:
            best = (spread, lead, delays)
    if best is None:
        raise BenchError("divider run: no ring edge the first fb edge follows in every run")
    return best[1], best[2]


def divider_runs(sim, ring, frequencies):
    """The transistor divider at each (frequency, N) of frequencies, on the ring's low level there
    from the band sweep: {label: (divides right, low level, fb timing)}"""

    def one(label, frequency, ndiv):
        low = ring_low_at(ring["table"], ring["lows"], frequency)
        folder = sim.workdir / f"divider_{label}"
        folder.mkdir(exist_ok=True)
        bench = divider.Bench(folder, sim.header, sim.netlist, sim.vdd, low, jobs=1)
        log(f"divider: N = {ndiv} at {frequency / 1e9:.3f} GHz, source {low:.3f}-{sim.vdd:.3f} V")
        ghz = frequency / 1e9
        right = bench.trial(ghz, codes=(ndiv,))
        sim.cpu[f"divider_{label}"] = bench.cpu
        # the delay only from a run that divides right
        return right, low, (*fb_timing(bench.waves[(ghz * 1e9, ndiv)], sim.vdd), ndiv) if right else None

    with concurrent.futures.ThreadPoolExecutor(len(frequencies)) as pool:
        jobs = {label: pool.submit(one, label, f, n) for label, (f, n) in frequencies.items()}
        return {label: job.result() for label, job in jobs.items()}


def run_logic(sim, ring, values):
    """fagus_ctrl on the real-number models with this corner's parameters, at both ends of the
    divide ratio (N = 16 and the loop bench's N). First runs, with the model's divider range left
    open, give the frequencies the divider counts at (SEARCH, CAL and the acquisition); the
    transistor divider runs at the lowest and the highest of them over both ratios, each at the N
    of the run that reached it, and a miscount counts into model_violations; the last runs are on
    the whole parameter set (model_params.txt), the divider's measured range and delay in it. The
    monitor's figures come from the run at the loop bench's N."""
    note = run_note(os.environ.get("SIGNOFF_CORNER", "unknown"))
    ratios = sorted({NDIV_LOW, ring["ndiv"]})
    search = sim.workdir / "model_params_search.txt"
    write_parameters(search, dict(values, div_fmin_hz=OPEN_RANGE_HZ[0], div_fmax_hz=OPEN_RANGE_HZ[1]),
                     note)
    with concurrent.futures.ThreadPoolExecutor(len(ratios)) as pool:
        firsts = dict(zip(ratios, pool.map(lambda n: logic_run(sim, search, f"search_n{n}", n),
                                           ratios)))
    for ndiv, first in firsts.items():
        log(f"divider: at N = {ndiv} the model's divider counts from {first['count_fmin_ghz']:.4f} "
            f"GHz (state {first['count_fmin_state']:.0f}) to {first['count_fmax_ghz']:.4f} GHz "
            f"(state {first['count_fmax_state']:.0f}); SEARCH and CAL visit "
            f"{first['search_fmin_ghz']:.4f} to {first['search_fmax_ghz']:.4f} GHz")
    n_low = min(ratios, key=lambda n: firsts[n]["count_fmin_ghz"])
    n_high = max(ratios, key=lambda n: firsts[n]["count_fmax_ghz"])
    low, high = divider_frequencies(firsts[n_low]["count_fmin_ghz"],
                                    firsts[n_high]["count_fmax_ghz"])
    ends = {"low": (low, n_low), "high": (high, n_high)}
    runs = divider_runs(sim, ring, ends)
    right = [f for label, (f, _) in ends.items() if runs[label][0]]
    miscounts = 2 - len(right)
    for label, (f, ndiv) in ends.items():
        if not runs[label][0]:
            log(f"divider: N = {ndiv} miscounts at {f / 1e9:.3f} GHz, the {label}est frequency the "
                "divider counts at on the model: counted into model_violations")
    final = dict(values)
    if right:
        final.update(div_fmin_hz=min(right), div_fmax_hz=max(right))
    else:
        # nothing measured right: a range no frequency is in
        final.update(div_fmin_hz=0.0, div_fmax_hz=0.0)
    figures = dict(div_low_ghz=low / 1e9, div_high_ghz=high / 1e9, div_low_ndiv=n_low,
                   div_high_ndiv=n_high, div_low_right=int(runs["low"][0]),
                   div_high_right=int(runs["high"][0]),
                   div_low_source_v=runs["low"][1], div_high_source_v=runs["high"][1],
                   div_fmin_ghz=final["div_fmin_hz"] / 1e9, div_fmax_ghz=final["div_fmax_hz"] / 1e9,
                   div_miscounts=miscounts,
                   search_model_violations=sum(f["model_violations"] for f in firsts.values()))
    if not miscounts:
        lead, delays = divider_delay([runs["low"][2], runs["high"][2]])
        final["div_delay_s"] = float(numpy.mean(delays))
        final["div_first_lead"] = lead
        figures.update(div_first_lead=lead, div_delay_low_ps=delays[0] * 1e12,
                       div_delay_high_ps=delays[1] * 1e12, div_delay_ps=final["div_delay_s"] * 1e12)
        log(f"divider: the first fb edge follows the ring's (N - {lead})th rising edge after the "
            f"release, {delays[0] * 1e12:.1f} ps after it at {low / 1e9:.3f} GHz (N = {n_low}) and "
            f"{delays[1] * 1e12:.1f} ps at {high / 1e9:.3f} GHz (N = {n_high}); div_delay_ps is "
            "their mean")
    else:
        log("divider: no delay taken from a run that miscounts; the model keeps its default")
    path = sim.workdir / "model_params.txt"
    write_parameters(path, final, note)
    with concurrent.futures.ThreadPoolExecutor(len(ratios)) as pool:
        lasts = dict(zip(ratios, pool.map(lambda n: logic_run(sim, path, f"model_n{n}", n),
                                          ratios)))
    figures.update(lasts[ring["ndiv"]])
    fired = {n: lasts[n]["model_violations"] for n in ratios}
    figures.update({f"model_violations_n{n}": count for n, count in fired.items()})
    figures["model_violations"] = sum(fired.values()) + miscounts
    outcome = (f"model_violations = {figures['model_violations']:.0f}: "
               + ", ".join(f"{count:.0f} model assertions at N = {n}" for n, count in fired.items())
               + f" on this file and {miscounts} divider miscounts at the visited frequencies")
    log(outcome)
    # the outcome as the file's last line, which model/rnm_cases.py reads
    with open(path, "a") as stream:
        stream.write(f"# {outcome}\n")
    return figures


def main():
    parser = argparse.ArgumentParser(description="FAGUS closed-loop bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--full", action="store_true",
                      help="settle the whole transistor loop in place of the two-run form")
    mode.add_argument("--model", action="store_true",
                      help="measure the blocks and run the model only (the model bench)")
    parser.add_argument("--ndiv", type=int, default=NDIV, choices=range(16, 21),
                        help="divide ratio of the loop runs (preset, release and count follow it)")
    options = parser.parse_args()
    try:
        sim = Simulator(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"loop: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    vdd = sim.vdd
    model = load_model()
    model_errors = (model["loop"].LoopError, model["noise"].NoiseError)
    try:
        with concurrent.futures.ThreadPoolExecutor(CONCURRENT_RUNS) as pool:
            ringing = pool.submit(characterise_ring, sim, vdd, options.ndiv, options.model,
                                  not options.model)
            measured = measure_blocks(sim)
            own = model_block_runs(sim) if options.model else None
            ring = ringing.result()
            params, extra = block_parameters(ring, measured)
            if options.model:
                more = model_ring_runs(sim, ring)
                params.update(kvi_n16_hz_per_v=more["n16"]["kvi"], kvp_n16_hz_per_v=more["n16"]["kvp"])
                values = model_values(ring, params, extra, own, more, measured[0]["table"])
                figures = model_figures(sim, ring, model, params, values, pool)
                figures.update(model_figures_printed(values, ring, more))
            elif options.full:
                figures, errors = whole_transistor_run(sim, ring)
                figures["step_error_pct"], _ = step_agreement(model, params, errors)
            else:
                figures, settle_errors, errors = two_runs(sim, ring, extra, pool)
                figures["step_error_pct"], predicted = step_agreement(model, params, errors)
                figures["settle_step_error_pct"], _ = step_agreement(model, params, settle_errors)
                offset = figures["check_start_offset_pct"] / 100 * ring["ftarget"]
                figures["step_error_offset_pct"], offset_predicted = step_agreement(
                    model, params, errors, offset)
                log(f"step_error_pct: the model at this corner's measured blocks and trim {TRIM} "
                    f"against the transistor run's {len(errors)} reference cycles; "
                    f"settle_step_error_pct: the same against the settling run's "
                    f"{len(settle_errors)}")
                log("transistor run errors ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
                log("model errors ps:          " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
                log(f"model errors ps, ring {figures['check_start_offset_pct']:+.3f} % off at the "
                    "start: " + " ".join(f"{e * 1e12:.1f}" for e in offset_predicted))
                log("step_error_pct (the row model_agreement): the model started on frequency; "
                    "step_error_offset_pct: the model given the check run's start offset, "
                    f"check_start_offset_pct, the ring's frequency over the {START_WINDOW * 1e9:.0f} "
                    "ns before the pumps turn on against N times the reference")
                log("power_*_mw: the check run's supply power by block over the same cycles as "
                    "power_mw; power_unassigned_mw is the bench's reference buffer")
    except (BenchError, measure.MeasureError, blocks.BlockError,
            divider.BenchError) + model_errors as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        return 1

    figures.update(ndiv=ring["ndiv"], preset_band=ring["band"], preset_vi_v=ring["vi"],
                   kvi_ghz_per_v=ring["kvi"] / 1e9, kvp_ghz_per_v=ring["kvp"] / 1e9,
                   pfd_reset_ps=extra["pfd_reset_s"] * 1e12, iu_na=params["iu_a"] * 1e9,
                   ip_ii_ratio=params["ii_ratio"], rp_ohm=params["rp_ohm"],
                   cp_ff=params["cp_f"] * 1e15, ci_pf=params["ci_f"] * 1e12)
    if ring["cshunt_shift"] is not None:
        figures["cshunt_ring_pct"] = 100 * ring["cshunt_shift"] / ring["f_trial"]
    if options.model:
        figures.update(band_low_ghz=min(ring["table"]) / 1e9, band_high_ghz=max(ring["table"]) / 1e9)
    figures.update({f"cpu_{name}_s": seconds for name, seconds in sim.cpu.items()})
    # the bench's whole CPU: every ngspice, logic and noise run is a reaped child by now (the per-run
    # figures above may count a run twice, as the noise runner's total holds its ISF run)
    figures["cpu_s"] = child_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A fired assertion is a figure, not a failed simulation: the bench prints every figure and
    # exits 0, and the row model_assertions (signoff/fagus.toml) fails at this corner. Exiting 1
    # would leave every row of the bench without a value, so that a planted fault the model's
    # assertions see (Ci written 0.5 pF: vi leaves its window as the loop rings) could not fail
    # the row that judges it (peaking; clean-clone CI run on 983f0ce, 23 December).
    if options.model and figures["model_violations"]:
        log(f"model_violations = {figures['model_violations']:.0f} (model assertions and divider "
            "miscounts, see the log above): the row model_assertions fails at this corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
