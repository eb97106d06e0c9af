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
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
FREF = 250e6
TREF = 1.0 / FREF
FTARGET = 5.0e9
NDIV = 20
TRIM = 16
TREF0 = 1e-9            # first reference edge starts rising here
RELEASE_EDGE = 2        # div_rst falls 200 ps after this reference edge
RELEASE_OFFSET = 200e-12
LOCK_CYCLES = 110       # reference cycles simulated after the pumps turn on
TAIL_CYCLES = 25
MAX_STEP = "2p"


class BenchError(Exception):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


class Deck:
    def __init__(self, workdir, vdd, header, netlist, behavioural):
        self.workdir = pathlib.Path(workdir)
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.behavioural = behavioural

    def core_include(self):
        if not self.behavioural:
            return [f".include {ROOT}/ip/fagus_div.sp", f".include {ROOT}/ip/fagus_core.sp"]
        core = (ROOT / "ip/fagus_core.sp").read_text()
        core = re.sub(r"\bfagus_ring$", "fagus_ring_behav", core, flags=re.M)
        core = re.sub(r"\bfagus_div$", "fagus_div_behav", core, flags=re.M)
        path = self.workdir / "fagus_core_behav.sp"
        path.write_text(core)
        return [f".include {ROOT}/bench/behav/fagus_ring_behav.sp",
                f".include {ROOT}/bench/behav/fagus_div_behav.sp",
                f".include {path}"]

    def write(self, name, title, levels, extra, tstop, vectors):
        """Write one deck of the core with logic levels given as DC values or PWL points."""
        vdd = self.vdd
        lines = [f"* FAGUS loop bench: {title}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        lines += self.core_include()
        lines += ["", "* supply", "Vdd vdd 0 {vdd}", "",
                  "* reference through its source impedance",
                  f"Vref refsrc 0 pulse(0 {{vdd}} {TREF0} 30p 30p {TREF / 2 - 30e-12} {TREF})",
                  "Rref refsrc ref_in 100",
                  "Cw_ref ref_in 0 {cwire}", "", "* logic levels"]
        for pin, value in levels.items():
            if isinstance(value, (int, float)):
                lines.append(f"V{pin} {pin} 0 {value * vdd}")
            else:
                points = " ".join(f"{t} {v * vdd}" for t, v in value)
                lines.append(f"V{pin} {pin} 0 pwl({points})")
            lines.append(f"Cw_{pin} {pin} 0 {{cwire}}")
        lines += ["", "* core and its loads",
                  "xcore ref_in band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0",
                  "+ pump_en frc_up frc_dn hold osc_rst div_rst bias_fast clk_out fb early vi_lo vi_hi",
                  "+ vdd 0 fagus_core",
                  "Cload clk_out 0 20f",
                  "Cw_clk clk_out 0 {cwire}",
                  "Cw_fb fb 0 {cwire}",
                  "Cw_early early 0 {cwire}",
                  "Cw_vi_lo vi_lo 0 {cwire}",
                  "Cw_vi_hi vi_hi 0 {cwire}", ""]
        lines += extra
        out = self.workdir / f"{name}.txt"
        # The kit flip-flops have no DC operating point at cold corners without a shunt on
        # every node. 1 Gohm moves the held vi by less than 0.1 mV in a microsecond.
        lines += [".option rshunt=1e9",
                  ".option method=trap",
                  f".tran 1p {tstop:.6e} 0 {MAX_STEP}",
                  ".control",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "run",
                  f"wrdata {out} {' '.join(vectors)}",
                  "quit",
                  ".endc",
                  ".end", ""]
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path, out

    def run(self, name, title, levels, extra, tstop, vectors):
        path, out = self.write(name, title, levels, extra, tstop, vectors)
        logfile = self.workdir / f"{name}.log"
        log(f"run {name}: {title} ({tstop * 1e9:.0f} ns)")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.workdir,
                                stdout=open(logfile, "w"), stderr=subprocess.STDOUT)
        text = logfile.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit code {result.returncode}, see {logfile}")
        for pattern in ("aborted", "Timestep too small", "timestep too small", "singular matrix",
                        "Error:", "error:", "doAnalyses: TRAN"):
            if pattern in text:
                raise BenchError(f"{name}: '{pattern}' in {logfile}")
        data = measure.read_wrdata(out, ["time"] + list(vectors))
        end = data["time"][-1]
        if end < tstop * (1 - 1e-6):
            raise BenchError(f"{name}: the run ended at {end:.4e} s, before {tstop:.4e} s")
        return data


def base_levels(band, trim=TRIM, ndiv=NDIV):
    p = ndiv - 16
    levels = {}
    for k, value in zip((3, 2, 1, 0), bits(band, 4)):
        levels[f"band{k}"] = value
    for k, value in zip((4, 3, 2, 1, 0), bits(trim, 5)):
        levels[f"trim{k}"] = value
    for k, value in zip((3, 2, 1, 0), bits(p, 4)):
        levels[f"p{k}"] = value
    levels.update(pump_en=0, frc_up=0, frc_dn=0, hold=0, osc_rst=[(0, 1), (0.5e-9, 1), (0.52e-9, 0)],
                  div_rst=0, bias_fast=0)
    return levels


def ring_frequency(data, vdd, start, stop):
    return measure.frequency(data["time"], data["v(xcore.outp)"], vdd / 2, start, stop)


def sweep_bands(deck, vdd):
    """Step the band code through 0..15 with vi held at vcm; return f per band."""
    slot = 5e-9
    t0 = 2e-9
    levels = base_levels(0)
    levels["hold"] = 1
    for k in range(4):
        width = slot * 2 ** k
        levels[f"band{k}"] = [(0, 0), (t0 + width, 0), (t0 + width + 10e-12, 1)]
        t = t0 + width
        state = 1
        while t < t0 + 16 * slot:
            t += width
            levels[f"band{k}"] += [(t, state), (t + 10e-12, 1 - state)]
            state = 1 - state
    data = deck.run("bands", "band sweep with vi held at vcm", levels, [], t0 + 16 * slot,
                    ["v(xcore.outp)"])
    table = []
    for band in range(16):
        start = t0 + band * slot + 2e-9
        table.append(ring_frequency(data, vdd, start, start + slot - 2.1e-9))
    return table


def settle_vi(deck, vdd, band, ic_vi, name):
    """Ring frequency of one band with vi left floating at a preset voltage."""
    levels = base_levels(band)
    extra = [f".ic v(xcore.vi)={ic_vi:.6f}"]
    data = deck.run(name, f"band {band}, vi preset {ic_vi:.4f} V", levels, extra, 8e-9,
                    ["v(xcore.outp)", "v(xcore.vi)"])
    return ring_frequency(data, vdd, 3e-9, 8e-9), float(data["v(xcore.vi)"][-1])


def find_presets(deck, vdd):
    table = sweep_bands(deck, vdd)
    log("band table GHz: " + " ".join(f"{f / 1e9:.3f}" for f in table))
    band = min(range(16), key=lambda b: abs(table[b] - FTARGET))
    vcm = vdd / 2
    step = 0.04
    vi1 = vcm + (step if table[band] < FTARGET else -step)
    f1, _ = settle_vi(deck, vdd, band, vi1, "preset1")
    gain = (f1 - table[band]) / (vi1 - vcm)
    if gain <= 0:
        raise BenchError(f"ring gain to vi is not positive ({gain:.3e} Hz/V) in band {band}")
    vi2 = vi1 + (FTARGET - f1) / gain
    f2, _ = settle_vi(deck, vdd, band, vi2, "preset2")
    gain2 = (f2 - f1) / (vi2 - vi1) if abs(vi2 - vi1) > 1e-4 else gain
    vi3 = vi2 + (FTARGET - f2) / gain2
    log(f"band {band}: f(vcm) {table[band] / 1e9:.4f} GHz, Kvi {gain / 1e9:.3f} GHz/V, "
        f"vi {vi3:.4f} V (last trial {f2 / 1e9:.4f} GHz at {vi2:.4f} V)")
    return band, vi3, table, gain


def force_step(deck, vdd, band):
    """Ring frequency under the calibration force, up and then down (loop open, vi held)."""
    levels = base_levels(band)
    levels["hold"] = 1
    levels["frc_up"] = [(0, 1), (13e-9, 1), (13.02e-9, 0)]
    levels["frc_dn"] = [(0, 0), (13e-9, 0), (13.02e-9, 1)]
    data = deck.run("force", "calibration force up then down at Ip/4", levels, [], 25e-9,
                    ["v(xcore.outp)", "v(xcore.vp)"])
    f_up = ring_frequency(data, vdd, 9e-9, 13e-9)
    f_down = ring_frequency(data, vdd, 21e-9, 25e-9)
    return f_up, f_down


def closed_loop(deck, vdd, band, vi):
    release = TREF0 + RELEASE_EDGE * TREF + RELEASE_OFFSET
    pumps_on = TREF0 + (RELEASE_EDGE + 1) * TREF + TREF / 2
    tstop = pumps_on + (LOCK_CYCLES + 0.6) * TREF
    levels = base_levels(band)
    levels["div_rst"] = [(0, 1), (release, 1), (release + 20e-12, 0)]
    levels["pump_en"] = [(0, 0), (pumps_on, 0), (pumps_on + 20e-12, 1)]
    extra = [f".ic v(xcore.vi)={vi:.6f}"]
    vectors = ["v(ref_in)", "v(fb)", "v(xcore.outp)", "v(xcore.vp)", "v(xcore.vi)",
               "v(xcore.up)", "v(xcore.dn)", "i(vdd)"]
    data = deck.run("loop", f"closed loop, band {band}, N = {NDIV}", levels, extra, tstop, vectors)
    return data, release, pumps_on, tstop


def analyse(data, vdd, release, pumps_on, tstop):
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ring_edges = measure.crossings(t, data["v(xcore.outp)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    if len(fb_edges) < TAIL_CYCLES + 5:
        raise BenchError(f"only {len(fb_edges)} feedback edges after the divider's release")

    pairs = measure.phase_errors(ref_edges[ref_edges > pumps_on], fb_edges, TREF)
    if len(pairs) < LOCK_CYCLES - 2:
        raise BenchError(f"only {len(pairs)} reference cycles paired with a feedback edge")
    times = numpy.array([p[0] for p in pairs])
    errors = numpy.array([p[1] for p in pairs])
    tail = errors[-TAIL_CYCLES:]
    residual = float(numpy.max(numpy.abs(tail)))

    counts = measure.counts_per_cycle(ring_edges, fb_edges)
    count_errors = int(numpy.sum(counts != NDIV))
    first_delay_periods = (fb_edges[0] - release) * FTARGET

    # sign of the first correction
    first_error = errors[0]
    vp = data["v(xcore.vp)"]
    before = numpy.interp(times[0] - 0.1e-9, t, vp)
    after = numpy.interp(times[0] + 1.5e-9, t, vp)
    moved_right = (after - before) * first_error > 0
    shrank = abs(errors[1]) < abs(first_error)
    sign_ok = int(bool(moved_right and shrank))

    try:
        settle = measure.settling_time(times, errors, 20e-12) - pumps_on
    except measure.MeasureError:
        settle = None
    power = measure.average_power(t, -data["i(vdd)"], vdd, times[-TAIL_CYCLES], times[-1])
    figures = dict(residual_ps=residual * 1e12, count_errors=count_errors, sign_ok=sign_ok,
                power_mw=power * 1e3, first_error_ps=first_error * 1e12,
                static_phase_ps=float(numpy.mean(tail)) * 1e12,
                first_fb_periods=first_delay_periods,
                vi_final_v=float(data["v(xcore.vi)"][-1]), vp_final_v=float(vp[-1]))
    if settle is None:
        log("the phase error never stayed inside 20 ps")
    else:
        figures["settle_ns"] = settle * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural ring and divider in place of the transistor ones")
    args = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"loop: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2

    deck = Deck(workdir, vdd, header, netlist, args.behavioural)
    try:
        band, vi, table, kvi = find_presets(deck, vdd)
        f_up, f_down = force_step(deck, vdd, band)
        fc_cal = (f_up - f_down) / (math.pi * NDIV)
        log(f"force: up {f_up / 1e9:.4f} GHz, down {f_down / 1e9:.4f} GHz")
        data, release, pumps_on, tstop = closed_loop(deck, vdd, band, vi)
        figures = analyse(data, vdd, release, pumps_on, tstop)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        return 1

    figures.update(preset_band=band, preset_vi_v=vi, kvi_ghz_per_v=kvi / 1e9,
                   fc_cal_mhz=fc_cal / 1e6, force_up_ghz=f_up / 1e9, force_down_ghz=f_down / 1e9,
                   band_low_ghz=min(table) / 1e9, band_high_ghz=max(table) / 1e9)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
