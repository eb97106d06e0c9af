#!/usr/bin/env python3
"""FAGUS feedback divider bench"""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
CODES = (16, 17, 18, 19, 20)
# codes in the order tried at each frequency: the first miscount ends the trial, and the swallowing
# codes of the CML cell (p0) carry its longest path
CODE_ORDER = (17, 19, 20, 18, 16)

# The ring's low level as a share of vdd near 5 GHz, from the loop bench's ring runs at each corner
# (it swings from its tail voltage to vdd); its edges take about a quarter of the period.
RING_LOW = {"tt": 0.42, "ss_cold": 0.36, "ss_hot": 0.39, "ff_cold": 0.44, "ff_hot": 0.50}
EDGE_SHARE = 0.25
# ring output resistance and the wire to the divider
SOURCE_OHM = 300
SOURCE_WIRE = "1f"
# fb load: the PFD's and the sampler's inputs
FB_LOAD = "2f"

LEAD = 2                # input periods before the release
FB_PERIODS = 2          # whole fb periods counted after the first fb edge
LATENCY = 4             # the first fb edge comes N - LATENCY input periods after the release

# Frequencies tried, highest first. Both searches step along this ladder, outward while a trial
# passes and inward while it fails: first one trial at each start, then the upper search and the
# lower one (the lower first when its start failed), while the CPU budget lasts. Every trial runs
# all five codes.
LADDER = (10.0, 9.0, 8.0, 7.5, 7.0, 6.5, 6.0, 5.5, 5.0, 4.5, 4.0, 3.5, 3.0, 2.5, 2.0, 1.5, 1.0, 0.5)
FMAX_START = 7.0
FMIN_START = 2.0
# CPU seconds: a trial is started only while this much of the corner's budget is left for it
CPU_BUDGET = 470.0
POWER_GHZ = 5.0

# Twenty-five steps a period cap the step (a count needs no finer), and 10 ps at most. The divider's
# time step collapsed with the trapezoidal rule at slow input edges (1-1.5 GHz, ss_cold and ff_hot)
# and, without a capacitive shunt, at maximum steps of 4 ps and more; Gear with the shunt got
# through with the fewest points. At ff_cold, 2 GHz, the shunt itself stopped every method at a
# source corner after 15 ns, and trap without it got through. A run whose step collapses is tried
# again with the next (method, largest maximum step, shunt). The shunt (0.1 fF on every node)
# delays the chain by about 16 ps at tt, 7 GHz: pessimistic for fmax.
CSHUNT = 1e-16
ATTEMPTS = (("gear", 10e-12, CSHUNT), ("trap", 5e-12, 0.0), ("trap", 5e-12, CSHUNT),
            ("trap", 2e-12, 0.0))


class StepCollapse(Exception):
    pass


class NoOperatingPoint(Exception):
    pass


class BenchError(Exception):
    pass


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


def ring_points(freq, low, high, start, tstop, split=False):
    """Trapezoid corners: mid-swing until start (high with split), then a rising edge through
    mid-swing at start and every period after; edges take EDGE_SHARE of the period."""
    period = 1.0 / freq
    edge = EDGE_SHARE * period
    rest = high if split else 0.5 * (low + high)
    points = [(0.0, rest), (start, rest), (start + 0.5 * edge, high)]
    t = start
    while t < tstop:
        points += [(t + 0.5 * period - 0.5 * edge, high), (t + 0.5 * period + 0.5 * edge, low),
                   (t + period - 0.5 * edge, low), (t + period + 0.5 * edge, high)]
        t += period
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def source_lines(freq, low, high, start, tstop, split=False):
    points = ring_points(freq, low, high, start, tstop, split)
    inverted = [(t, low + high - v) for t, v in points]
    return ["* ring-like clock through the ring's output resistance and the wire",
            f"Vsrcp srcp 0 {pwl(points)}",
            f"Vsrcn srcn 0 {pwl(inverted)}",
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
               start_from="mid", nodeset=None):
    """start_from: the source at mid-swing before its first edge ("mid"), the same with a
    nodeset of another code's operating point ("nodeset"), or split at its levels ("split")."""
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
             ""] + source_lines(freq, low, high, start, stop, start_from == "split") + [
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
    if start_from == "nodeset":
        lines += ["", "* operating point of another code as the start"]
        lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(nodeset.items())]
    return finish(lines, stop, method, max_step, cshunt, wrfile,
                  ["v(outp)", "v(outn)", "v(rst)", "v(fb)"])


def power_deck(header, netlist, freq, low, high, wrfile, method, max_step, cshunt):
    """The CML cell alone on its own supply, reset at first, then dividing by 2."""
    period = 1.0 / freq
    start, release = 0.5 * period, 2.5 * period
    stop = release + 12 * period
    lines = [f"* FAGUS divider bench: CML cell power at {freq * 1e-9:g} GHz",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supplies",
             "Vdd vdd 0 {vdd}",
             "Vddcml vddcml 0 {vdd}",
             ""] + source_lines(freq, low, high, start, stop) + [""] + bias_lines() + [
             "",
             "* reset",
             f"Vrst rst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 10e-12:.6e} 0)",
             "Cw_rst rst 0 {cwire}",
             "",
             "* CML cell, p and modin low: divides by 2",
             "xcml outp outn low low rst ncml cmlp cmln modout vddcml 0 fagus_div_cml23",
             "Cw_cmlp cmlp 0 {cwire}",
             "Cw_cmln cmln 0 {cwire}",
             "Cw_modout modout 0 {cwire}"]
    vectors = ["v(outp)", "v(outn)", "v(rst)", "v(cmlp)", "v(cmln)", "i(vddcml)"]
    return finish(lines, stop, method, max_step, cshunt, wrfile, vectors), release, stop


def finish(lines, stop, method, max_step, cshunt, wrfile, vectors):
    lines += ["",
              "* a capacitive shunt carries the time step through the latches' edges",
              f".option cshunt={cshunt:g}" if cshunt else "* (no shunt)",
              f".option method={method} itl1=1000",
              f".tran 1p {stop:.6e} 0 {max_step:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"print all > {pathlib.Path(wrfile).stem}.op",
              "run",
              f"wrdata {wrfile} {' '.join(vectors)}",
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


def search(trial, ladder, start, upward):
    """Step along a ladder of frequencies (GHz, highest first) for the limit: outward from start
    while the trials pass, inward while they fail, taking the passing range as one stretch.
    trial(f) returns True (divides right), False, or None (no CPU budget left). upward: the limit
    is the highest passing frequency, else the lowest.
    Returns (limit or None, {f: passed}, note)."""
    ladder = list(ladder)
    if sorted(ladder, reverse=True) != ladder or len(set(ladder)) != len(ladder):
        raise ValueError("ladder must be strictly falling")
    if start not in ladder:
        raise ValueError(f"start {start} not on the ladder")
    # order[0] is the far end of the range
    order = ladder if upward else ladder[::-1]
    index, tried, passing, failing = order.index(start), {}, None, None
    while 0 <= index < len(order):
        result = trial(order[index])
        if result is None:
            break
        tried[order[index]] = bool(result)
        if result:
            passing = index
            if failing is not None:
                break
            index -= 1
        else:
            failing = index
            if passing is not None:
                break
            index += 1
    if passing is None:
        return None, tried, "no frequency tried divided right"
    limit = order[passing]
    if failing is not None and failing == passing - 1:
        note = f"{order[failing]:g} GHz, the next frequency beyond it, failed"
    elif passing == 0:
        note = f"edge of the searched range, {limit:g} GHz: the limit lies at or beyond it"
    else:
        note = (f"search stopped by the CPU budget: {order[passing - 1]:g} GHz and beyond not "
                f"tried, the limit lies at or beyond {limit:g} GHz")
    return limit, tried, note


# ---------------------------------------------------------------- simulation

class Bench:
    def __init__(self, workdir, header, netlist, vdd, low):
        self.workdir = pathlib.Path(workdir)
        self.header, self.netlist = header, netlist
        self.vdd, self.low = vdd, low
        self.cpu = 0.0
        self.work = 0.0         # simulated input periods times steps a period, for the estimate
        self.results = {}
        self.nodeset = None     # a trial deck's operating point, the start for the others

    @staticmethod
    def max_step(freq, cap):
        return min(cap, 1.0 / freq / 25)

    @staticmethod
    def effort(freq, periods):
        """Cost model of a run: steps a period (the first cap) plus about 20 at the edges."""
        return periods * (1.0 / freq / Bench.max_step(freq, ATTEMPTS[0][1]) + 20)

    def estimate(self, effort):
        rate = self.cpu / self.work if self.work else 0.004
        return rate * effort

    def simulate(self, name, build, stop, vectors, starts=("mid",)):
        """Run the deck build(method, max_step, start) writes with the first attempt that gets
        through: a failed operating point moves on to the next start, a collapsed step to the
        next (method, step)."""
        failures = []
        for method, cap, cshunt in ATTEMPTS:
            for start in starts:
                try:
                    return self.attempt(name, build(method, cap, cshunt, start), stop, vectors)
                except NoOperatingPoint as failure:
                    failures.append(str(failure))
                    log(f"{failure}; next start")
                except StepCollapse as collapse:
                    failures.append(str(collapse))
                    log(f"{collapse}; next attempt")
                    break
            else:
                break
        raise BenchError(f"{name}: no attempt got through: " + "; ".join(failures))

    def attempt(self, name, text, stop, vectors):
        path = self.workdir / f"{name}.sp"
        logfile = self.workdir / f"{name}.log"
        path.write_text(text)
        before = child_cpu_seconds()
        with open(logfile, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                    stdout=stream, stderr=subprocess.STDOUT)
        cpu = child_cpu_seconds() - before
        self.cpu += cpu
        report = logfile.read_text(errors="replace")
        if "op failed" in report or "initial timepoint" in report or "DC solution failed" in report:
            kept = logfile.with_name(f"{name}.op_failed.log")
            logfile.replace(kept)
            raise NoOperatingPoint(f"{name}: no operating point, see {kept}")
        if "imestep too small" in report:
            kept = logfile.with_name(f"{name}.collapsed.log")
            logfile.replace(kept)
            raise StepCollapse(f"{name}: 'timestep too small' in {kept}")
        for pattern in ("imestep too small", "Transient op failed", "initial timepoint",
                        "aborted", "singular", "DC solution failed", "Error", "error:"):
            if pattern in report:
                raise BenchError(f"{name}: '{pattern}' in {logfile}")
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit code {result.returncode}, see {logfile}")
        data = measure.read_wrdata(self.workdir / f"{name}.txt", ["time"] + vectors)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the run ended at {data['time'][-1]:.4e} s, "
                             f"before {stop:.4e} s")
        return data, cpu

    def run_code(self, freq, ndiv):
        name = f"n{ndiv}_{freq * 1e-9:g}ghz".replace(".", "p")
        def build(method, cap, cshunt, start):
            return trial_deck(self.header, self.netlist, freq, ndiv, self.low, self.vdd,
                              f"{name}.txt", method, self.max_step(freq, cap), cshunt, start,
                              self.nodeset)
        _, _, stop = trial_timing(freq, ndiv)
        starts = ("mid", "nodeset", "split") if self.nodeset else ("mid", "split")
        data, cpu = self.simulate(name, build, stop, ["v(outp)", "v(outn)", "v(rst)", "v(fb)"],
                                  starts)
        if self.nodeset is None:
            self.nodeset = operating_point((self.workdir / f"{name}.op").read_text())
        self.work += self.effort(freq, stop * freq)
        latency, periods = fb_counts(data["time"], data["v(outp)"], data["v(outn)"],
                                     data["v(rst)"], data["v(fb)"], self.vdd)
        right = divides_right(ndiv, latency, periods)
        log(f"{freq * 1e-9:g} GHz, N = {ndiv}: first fb edge {latency} input periods after the "
            f"release, fb periods {periods}: {'right' if right else 'WRONG'} ({cpu:.0f} s)")
        return right

    def trial_effort(self, freq):
        return sum(self.effort(freq, trial_timing(freq, n)[2] * freq) for n in CODES)

    def trial(self, ghz, budget=CPU_BUDGET):
        """All five codes at ghz, stopping at the first miscount; None when the estimate of the
        whole trial does not fit in the budget left. Each frequency is tried once."""
        if ghz in self.results:
            return self.results[ghz]
        result = self.new_trial(ghz, budget)
        if result is not None:
            self.results[ghz] = result
        return result

    def new_trial(self, ghz, budget):
        freq = ghz * 1e9
        need = self.estimate(self.trial_effort(freq))
        if self.cpu + need > budget:
            log(f"{ghz:g} GHz not tried: about {need:.0f} s of CPU, {budget - self.cpu:.0f} s left")
            return None
        for ndiv in CODE_ORDER:
            if not self.run_code(freq, ndiv):
                log(f"{ghz:g} GHz: divides WRONG (N = {ndiv})")
                return False
        log(f"{ghz:g} GHz: every N divides right")
        return True

    def power(self, freq):
        def build(method, cap, cshunt, start):
            return power_deck(self.header, self.netlist, freq, self.low, self.vdd, "power.txt",
                              method, self.max_step(freq, cap), cshunt)[0]
        _, release, stop = power_deck(self.header, self.netlist, freq, self.low, self.vdd,
                                      "power.txt", *ATTEMPTS[0])
        vectors = ["v(outp)", "v(outn)", "v(rst)", "v(cmlp)", "v(cmln)", "i(vddcml)"]
        data, cpu = self.simulate("power", build, stop, vectors)
        t = data["time"]
        # whole periods after the release settles
        first = release + 4.0 / freq
        last = first + numpy.floor((stop - first) * freq) / freq
        halves = measure.crossings(t, data["v(cmlp)"] - data["v(cmln)"], 0.0, "rise")
        halves = halves[halves > first]
        if halves.size < 2:
            raise BenchError("power: the CML cell does not divide")
        ratio = float(numpy.mean(numpy.diff(halves))) * freq
        log(f"power: CML cell output period {ratio:.3f} input periods ({cpu:.0f} s)")
        return cml_power(t, data["i(vddcml)"], self.vdd, first, last)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    start_cpu = child_cpu_seconds()
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        cmlwire = os.environ.get("SIGNOFF_CMLWIRE", "1")
    except KeyError as missing:
        sys.exit(f"divider: {missing} is not set (run through signoff)")
    if corner not in RING_LOW:
        sys.exit(f"divider: no ring low level for corner {corner}")
    spiceinit = pathlib.Path(workdir) / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                             "set numdgt=10\nosdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi\n")
    low = RING_LOW[corner] * vdd
    log(f"corner {corner}, vdd {vdd:g} V, cmlwire {cmlwire}: source {low:.3f}-{vdd:.3f} V, edges "
        f"{EDGE_SHARE:.0%} of the period, {SOURCE_OHM} ohm and {SOURCE_WIRE}F; fb load "
        f"{FB_LOAD}F + wire; N = 16..20; {FB_PERIODS} fb periods after the first fb edge")
    bench = Bench(workdir, header, netlist, vdd, low)
    try:
        power = bench.power(POWER_GHZ * 1e9)
        # one trial at each start whatever it costs, then the searches while the budget lasts
        bench.trial(FMAX_START, budget=float("inf"))
        bench.trial(FMIN_START, budget=float("inf"))
        # a start that fails is searched first (inward, toward a frequency that divides right)
        searches = {"upper": (FMAX_START, True), "lower": (FMIN_START, False)}
        order = ["lower", "upper"] if bench.results.get(FMIN_START) is False else ["upper", "lower"]
        found = {side: search(bench.trial, LADDER, searches[side][0], upward=searches[side][1])
                 for side in order}
        fmax, _, note_high = found["upper"]
        fmin, _, note_low = found["lower"]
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
        log("FAILED: no frequency tried divides right")
        print(f"power_mw = {power * 1e3:.4g}")
        print(f"cpu_s = {child_cpu_seconds() - start_cpu:.1f}")
        return 1
    print(f"fmax_ghz = {fmax:g}")
    print(f"fmin_ghz = {fmin:g}")
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"cpu_s = {child_cpu_seconds() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
