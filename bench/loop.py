#!/usr/bin/env python3
"""FAGUS closed-loop bench"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from spice import (CSHUNT, RING_STEPS, BenchError, Simulator, band_levels, bits,  # noqa: E402
                   child_cpu_seconds, logic_sources, mid_swing, node_values, ring_body, ring_frequency,
                   ring_nodeset, step)

ROOT = pathlib.Path.cwd()
FREF = 250e6
TREF = 1.0 / FREF
FTARGET = 5.0e9
NDIV = 20
TRIM = 16
TREF0 = 1e-9            # first reference edge starts rising here
PHASE_ERROR = 200e-12   # the first feedback edge comes this late
SETTLE_CYCLES = 80      # settling runs, reference cycles after the pumps turn on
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
TRIAL_TIME = 6e-9

# (maximum step, capacitive shunt) tried in turn when ngspice's time step collapses. The transistor
# runs keep 50 steps a ring cycle; the settling run's oscillator runs at the reference rate, and only
# the PFD, pump and sampler edges need fine steps.
SETTLE_STEPS = [("5p", CSHUNT), ("3p", CSHUNT), ("2p", 0)]
CHECK_STEPS = [("4p", CSHUNT), ("2p", CSHUNT)]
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
    """Step the band code 0..15 with vi and vp at vcm; return f per band."""
    t0 = 2e-9
    levels = code_levels(0)
    for k in range(4):
        width = BAND_SLOT * 2 ** k
        points = [(0, 0)]
        t, state = t0, 0
        while t < t0 + 16 * BAND_SLOT:
            t += width
            points += [(t, state), (t + 10e-12, 1 - state)]
            state = 1 - state
        levels[f"band{k}"] = points
    bands = {name: value for name, value in levels.items() if name.startswith("band")}
    tstop = t0 + 16 * BAND_SLOT
    data = sim.run("bands", "band sweep, vi and vp at vcm",
                   lambda start: ring_body(bands, "{0.5*vdd}", 0, vdd, start), tstop, RING_STEPS,
                   ["v(outp)"])
    table = []
    for band in range(16):
        start = t0 + band * BAND_SLOT + BAND_SETTLE
        table.append(ring_frequency(data, start, t0 + (band + 1) * BAND_SLOT))
    return table


def ring_trial(sim, vdd, band, vi, vp_offset, name, attempts=RING_STEPS):
    data = sim.run(name, f"band {band}, vi {vi:.4f} V, vp = vcm + {vp_offset * 1e3:.0f} mV",
                   lambda start: ring_body(band_levels(band, start), f"{vi:.6f}", vp_offset, vdd,
                                           start),
                   TRIAL_TIME, attempts, ["v(outp)", "v(vcm)"])
    return ring_frequency(data, 2.5e-9, TRIAL_TIME), float(data["v(vcm)"][-1])


def characterise_ring(sim, vdd):
    """Band for 5.0 GHz, the vi that gives it, and the ring's gains there."""
    table = sweep_bands(sim, vdd)
    log("band table GHz: " + " ".join(f"{f / 1e9:.3f}" for f in table))
    band = min(range(16), key=lambda b: abs(table[b] - FTARGET))
    vcm = vdd / 2
    vi1 = vcm + (0.04 if table[band] < FTARGET else -0.04)
    f1, vcm = ring_trial(sim, vdd, band, vi1, 0, "trial1")
    f0, _ = ring_trial(sim, vdd, band, vcm, 0, "trial0")
    kvi = (f1 - f0) / (vi1 - vcm)
    if kvi <= 0:
        raise BenchError(f"the ring's gain to vi is not positive ({kvi:.3e} Hz/V) in band {band}")
    vi2 = vi1 + (FTARGET - f1) / kvi
    if not 0.35 * vdd < vi2 < 0.65 * vdd:
        raise BenchError(f"band {band} needs vi = {vi2:.3f} V for 5.0 GHz, outside the vi window")
    f2, _ = ring_trial(sim, vdd, band, vi2, 0, "trial2")
    kvi = (f2 - f1) / (vi2 - vi1) if abs(vi2 - vi1) > 2e-3 else kvi
    vi_lock = vi2 + (FTARGET - f2) / kvi
    f3, _ = ring_trial(sim, vdd, band, vi2, 0.03, "trial3")
    kvp = (f3 - f2) / 0.03
    shunted, _ = ring_trial(sim, vdd, band, vi2, 0, "trial_cshunt",
                            [(max_step, CSHUNT) for max_step, _ in RING_STEPS])
    log(f"band {band}: f(vcm) {f0 / 1e9:.4f} GHz, Kvi {kvi / 1e9:.3f} GHz/V, "
        f"Kvp {kvp / 1e9:.3f} GHz/V, vi for 5.0 GHz {vi_lock:.4f} V, vcm {vcm:.4f} V, "
        f"capacitive shunt moves the ring {100 * (shunted / f2 - 1):+.3f} %")
    return dict(band=band, table=table, kvi=kvi, kvp=kvp, vi=vi_lock, vcm=vcm, f_trial=f2,
                vi_trial=vi2, cshunt_shift=shunted - f2)


# ---------------------------------------------------------------- core decks

def core_text(behavioural, ring):
    """fagus_core, or its settling-run form with the behavioural oscillator and divider."""
    text = (ROOT / "ip/fagus_core.sp").read_text()
    if not behavioural:
        return text
    text = re.sub(r"^(xring|xbuf|xdiv) .*\n", "", text, flags=re.M)
    model = (f"xvco vp vi div_rst fb vdd vss fagus_vco_behav f0={FTARGET} vi0={ring['vi']:.6f} "
             f"vp0={ring['vcm']:.6f} kvi={ring['kvi']:.6e} kvp={ring['kvp']:.6e} ndiv={NDIV}\n"
             "Rout_p outp vss 1meg\nRout_n outn vss 1meg\nRclk clk_out vss 1meg\n")
    return text.replace(".ends fagus_core", model + ".ends fagus_core")


def core_body(sim, name, levels, ics, behavioural, ring, start="plain"):
    path = sim.workdir / f"{name}_core.sp"
    path.write_text(core_text(behavioural, ring))
    body = []
    if behavioural:
        body.append(f".include {ROOT}/bench/behav/fagus_vco_behav.sp")
    else:
        body.append(f".include {ROOT}/ip/fagus_div.sp")
    body += [f".include {path}",
             "",
             "* reference through its source impedance and line",
             f"Vref refsrc 0 pulse(0 {{vdd}} {TREF0} 30p 30p {TREF / 2 - 30e-12} {TREF})",
             "Rref refsrc ref_in 200",
             "Cref ref_in 0 10f"]
    body += logic_sources(levels, sim.vdd)
    body += ["",
             "* core and its loads",
             "xcore ref_in band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0",
             "+ pump_en frc_up frc_dn hold osc_rst div_rst bias_fast clk_out fb early vi_lo vi_hi",
             "+ vdd 0 fagus_core",
             "Cload clk_out 0 20f"]
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("clk_out", "fb", "early", "vi_lo", "vi_hi")]
    ic = node_values("", SAMPLER_IC, sim.vdd)
    if ics:
        ic += " " + " ".join(f"v({node})={value:.6f}" for node, value in ics.items())
    body.append(".ic " + ic)
    if not behavioural:
        body += ring_nodeset("xcore.", start, sim.vdd)
    return body


def closed_loop(sim, ring, behavioural, vi, cycles, name):
    """Loop from preset codes and vi, the first feedback edge PHASE_ERROR after a reference edge."""
    first_edge = TREF0 + TREF + PHASE_ERROR
    if behavioural:
        # the model's first edge comes a quarter feedback period after the release
        release = first_edge - TREF / 4
    else:
        release = first_edge - FB_PERIODS / FTARGET
        # start the transistor ring at the lock point of its own deck, capacitive shunt included
        vi -= ring["cshunt_shift"] / ring["kvi"]
    pumps_on = TREF0 + 1.5 * TREF
    tstop = pumps_on + (cycles + 0.6) * TREF
    levels = dict(code_levels(ring["band"]), frc_up=0, frc_dn=0, hold=0, bias_fast=0,
                  osc_rst=step(0.5e-9, 1, 0), div_rst=step(release, 1, 0),
                  pump_en=step(pumps_on, 0, 1))

    def build(start):
        return core_body(sim, name, dict(levels, **band_levels(ring["band"], start)),
                         {"xcore.vi": vi}, behavioural, ring, start)

    vectors = ["v(ref_in)", "v(fb)", "v(xcore.vp)", "v(xcore.vi)", "v(xcore.up)", "v(xcore.dn)",
               "i(vdd)"]
    if not behavioural:
        vectors.append("v(xcore.outp)")
    title = ("settling run, behavioural oscillator and divider" if behavioural
             else f"transistor run of {cycles} reference cycles")
    data = sim.run(name, f"{title}, band {ring['band']}, N = {NDIV}", build, tstop,
                   SETTLE_STEPS if behavioural else CHECK_STEPS, vectors)
    return data, release, pumps_on


def force_step(sim, ring):
    """vp under the calibration force at Ip/4, up then down, with the loop open and vi held."""
    levels = dict(code_levels(ring["band"]), pump_en=0, hold=1, bias_fast=0, osc_rst=1, div_rst=1,
                  frc_up=step(15e-9, 1, 0), frc_dn=step(15e-9, 0, 1))
    data = sim.run("force", "calibration force up then down at Ip/4",
                   lambda start: core_body(sim, "force", levels, {}, True, ring), 30e-9,
                   SETTLE_STEPS, ["v(xcore.vp)"])
    t, vp = data["time"], data["v(xcore.vp)"]
    vp_up = float(numpy.mean(vp[(t > 12e-9) & (t < 15e-9)]))
    vp_down = float(numpy.mean(vp[t > 27e-9]))
    return vp_up, vp_down


# ---------------------------------------------------------------- measurements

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
    before = numpy.interp(times[0] - 0.1e-9, t, vp)
    after = numpy.interp(times[0] + 1.5e-9, t, vp)
    moved_right = (after - before) * errors[0] > 0
    shrank = abs(errors[1]) < abs(errors[0])
    return int(bool(moved_right and shrank))


def settle_figures(data, vdd, release, pumps_on, cycles):
    times, errors, _ = phase_track(data, vdd, release, pumps_on)
    if len(errors) < cycles - 2:
        raise BenchError(f"settling run: only {len(errors)} reference cycles with a feedback edge")
    tail = errors[-TAIL_CYCLES:]
    figures = dict(residual_ps=float(numpy.max(numpy.abs(tail))) * 1e12,
                   static_phase_ps=float(numpy.mean(tail)) * 1e12,
                   settle_first_error_ps=errors[0] * 1e12,
                   settle_sign_ok=first_correction(data, times, errors),
                   vi_lock_v=float(numpy.mean(data["v(xcore.vi)"][-50:])))
    try:
        figures["settle_ns"] = (measure.settling_time(times, errors, 20e-12) - pumps_on) * 1e9
    except measure.MeasureError:
        log("settling run: the phase error never stayed inside 20 ps")
    return figures


def check_figures(data, vdd, release, pumps_on, cycles):
    times, errors, fb_edges = phase_track(data, vdd, release, pumps_on)
    if len(errors) < cycles - 1:
        raise BenchError(f"transistor run: only {len(errors)} reference cycles with a feedback edge")
    t = data["time"]
    outp = data["v(xcore.outp)"]
    ring_edges = measure.crossings(t, outp, mid_swing(t, outp, times[0], times[-1]), "rise")
    counts = measure.counts_per_cycle(ring_edges, fb_edges)
    power = measure.average_power(t, -data["i(vdd)"], vdd, times[2], times[-1])
    return dict(count_errors=int(numpy.sum(counts != NDIV)), cycles_counted=len(counts),
                sign_ok=first_correction(data, times, errors), power_mw=power * 1e3,
                check_first_error_ps=errors[0] * 1e12, check_last_error_ps=errors[-1] * 1e12,
                first_fb_periods=(fb_edges[0] - release) * FTARGET)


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


def block_parameters(sim, ring):
    """The model's parameters at this corner, each measured on the blocks' transistors here."""
    pumps = blocks.pump_figures(blocks.pump_currents(sim))
    passives = blocks.filter_values(sim)
    reset = blocks.pfd_reset_width(sim)
    ip16 = float(pumps["ip_a"][TRIM])
    log(f"pumps: Ip {ip16 * 1e6:.2f} uA at trim {TRIM}, unit {pumps['iu_a'] * 1e9:.1f} nA a code, "
        f"Ip/Ii {pumps['ratio']:.3f}, force share {pumps['force_share']:.4f}, up/down within "
        f"{pumps['up_down_pct']:.2f} %; filter Rp {passives['rp_ohm']:.1f} ohm, Cp "
        f"{passives['cp_f'] * 1e15:.1f} fF, Ci {passives['ci_f'] * 1e12:.3f} pF; PFD reset "
        f"{reset * 1e12:.1f} ps")
    # the model's pumps follow Ip = Iu (12 + trim); Iu is taken where the loop bench runs
    params = dict(kvp_hz_per_v=ring["kvp"], kvi_hz_per_v=ring["kvi"], iu_a=ip16 / (12 + TRIM),
                  trim=TRIM, ii_ratio=pumps["ratio"], rp_ohm=passives["rp_ohm"],
                  cp_f=passives["cp_f"], ci_f=passives["ci_f"], ndiv=NDIV, fref_hz=FREF)
    extra = dict(pfd_reset_s=reset, force_share=pumps["force_share"],
                 pump_up_down_pct=pumps["up_down_pct"], ip_offset_codes=pumps["ip_offset_codes"])
    return params, extra


def step_agreement(model, params, errors):
    """Largest difference between the model's phase-step response and a transistor run's errors,
    started from the run's own first error, in % of the run's largest error."""
    predicted = model["loop"].sampled_step_errors(len(errors), params, float(errors[0]))
    return model["loop"].step_error_pct(predicted, errors), predicted


def two_runs(sim, ring):
    """The specification's two-run form: behavioural settling, then ten transistor cycles.
    Returns the figures and the phase errors of both runs."""
    vdd = sim.vdd
    data, release, pumps_on = closed_loop(sim, ring, True, ring["vi"], SETTLE_CYCLES, "settle")
    settled = settle_figures(data, vdd, release, pumps_on, SETTLE_CYCLES)
    _, settle_errors, _ = phase_track(data, vdd, release, pumps_on)
    log(f"settling run: residual {settled['residual_ps']:.2f} ps, vi {settled['vi_lock_v']:.4f} V")

    data, release, pumps_on = closed_loop(sim, ring, False, settled["vi_lock_v"], CHECK_CYCLES,
                                          "check")
    checked = check_figures(data, vdd, release, pumps_on, CHECK_CYCLES)
    _, check_errors, _ = phase_track(data, vdd, release, pumps_on)
    log("residual_ps, static_phase_ps, settle_*: settling run (behavioural oscillator and "
        "divider, every other block transistors)")
    log("count_errors, sign_ok, power_mw, check_*: transistor run of ten reference cycles")
    return dict(settled, **checked), settle_errors, check_errors


def whole_transistor_run(sim, ring):
    """The whole transistor loop from the same presets, settling and holding lock."""
    vdd = sim.vdd
    data, release, pumps_on = closed_loop(sim, ring, False, ring["vi"], SETTLE_CYCLES, "full")
    figures = settle_figures(data, vdd, release, pumps_on, SETTLE_CYCLES)
    checked = check_figures(data, vdd, release, pumps_on, SETTLE_CYCLES)
    figures.update(checked)
    _, errors, _ = phase_track(data, vdd, release, pumps_on)
    log("every figure: whole transistor run")
    return figures, errors


def model_figures(sim, ring, model, params, extra):
    """The model at this corner: loop after trim, jitter estimate, and the logic on the
    real-number models (cold start, monitor)."""
    figures = model["loop"].figures(params)
    noise = model["noise"].budget(sim.header, sim.netlist, sim.vdd, sim.workdir / "noise", ring,
                                  params, sim)
    figures.update(noise)
    figures.update(run_logic(sim, ring, params, extra))
    return figures


def run_logic(sim, ring, params, extra):
    """fagus_ctrl on the real-number models with this corner's parameters"""
    values = dict(params, vcm_v=ring["vcm"], pfd_reset_s=extra["pfd_reset_s"],
                  force_share=extra["force_share"])
    for band, frequency in enumerate(ring["table"]):
        values[f"band{band}_hz"] = frequency
    path = sim.workdir / "model_params.txt"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))
    logfile = sim.workdir / "logic_model.log"
    log(f"logic on the model: {path}")
    before = child_cpu_seconds()
    with open(logfile, "w") as stream:
        result = subprocess.run([sys.executable, str(ROOT / "model/run_logic.py"), str(path)],
                                cwd=sim.workdir, stdout=subprocess.PIPE, stderr=stream, text=True)
    sim.cpu["logic"] = child_cpu_seconds() - before
    if result.returncode != 0:
        raise BenchError(f"the logic on the model failed (exit {result.returncode}), see {logfile}")
    figures = measure.parse_figures(result.stdout)
    for name in ("detect_cycles", "false_flags"):
        if name not in figures:
            raise BenchError(f"the logic on the model printed no {name}, see {logfile}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="FAGUS closed-loop bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--full", action="store_true",
                      help="settle the whole transistor loop in place of the two-run form")
    mode.add_argument("--model", action="store_true",
                      help="measure the blocks and run the model only (the model bench)")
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
        ring = characterise_ring(sim, vdd)
        params, extra = block_parameters(sim, ring)
        if options.model:
            figures = model_figures(sim, ring, model, params, extra)
        elif options.full:
            figures, errors = whole_transistor_run(sim, ring)
            figures["step_error_pct"], _ = step_agreement(model, params, errors)
        else:
            vp_up, vp_down = force_step(sim, ring)
            log(f"force: vp {vp_up:.4f} V up, {vp_down:.4f} V down")
            figures, settle_errors, errors = two_runs(sim, ring)
            figures.update(fc_cal_mhz=ring["kvp"] * (vp_up - vp_down) / (math.pi * NDIV) / 1e6,
                           force_vp_up_v=vp_up, force_vp_down_v=vp_down)
            figures["step_error_pct"], predicted = step_agreement(model, params, errors)
            figures["settle_step_error_pct"], _ = step_agreement(model, params, settle_errors)
            log(f"step_error_pct: the model at this corner's measured blocks and trim {TRIM} "
                f"against the transistor run's {len(errors)} reference cycles; "
                "settle_step_error_pct: the same against the settling run")
            log("transistor run errors ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
            log("model errors ps:          " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
    except (BenchError, measure.MeasureError, blocks.BlockError) + model_errors as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        return 1

    figures.update(preset_band=ring["band"], preset_vi_v=ring["vi"], kvi_ghz_per_v=ring["kvi"] / 1e9,
                   kvp_ghz_per_v=ring["kvp"] / 1e9, cshunt_ring_pct=100 * ring["cshunt_shift"] / ring["f_trial"],
                   band_low_ghz=min(ring["table"]) / 1e9, band_high_ghz=max(ring["table"]) / 1e9,
                   pfd_reset_ps=extra["pfd_reset_s"] * 1e12, iu_na=params["iu_a"] * 1e9,
                   ip_ii_ratio=params["ii_ratio"], rp_ohm=params["rp_ohm"], cp_ff=params["cp_f"] * 1e15,
                   ci_pf=params["ci_f"] * 1e12)
    figures.update({f"cpu_{name}_s": seconds for name, seconds in sim.cpu.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
