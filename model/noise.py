#!/usr/bin/env python3
"""FAGUS random jitter estimate"""

# ngspice devices are silent in transient and ngspice has no periodic noise analysis, so every
# figure here is an estimate: the ring's impulse sensitivity function (ISF) comes from charge kicks
# in one noiseless transient, the device noise from .noise at bias points taken along its cycle, and
# the loop's other sources from .noise of each block in its locked state, each carried to the output
# by the loop model. Phase noise is single-sideband, L(f) = S_phi(f) / 2.

import argparse
import datetime
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
from time import monotonic, sleep

import numpy

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))
from model import loop  # noqa: E402

BOLTZMANN = 1.380649e-23
F_LOW = 100e3
F_HIGH = 100e6
NDIV = 20
FREF = loop.FREF

# stated sources, not simulated
REFERENCE_FLOOR_DBC = -150.0    # reference phase noise floor at 250 MHz
DIVIDER_FLOOR_PS = 0.5          # divider, buffer and PFD, the budget line

# ISF run: kicks alternate between a stage output and the shared tail, spaced a little over
# four ring periods so that each lands later in the cycle by 1/48 and each set walks the
# whole cycle. The tail takes more charge because it carries the whole tail capacitance.
# At ss_hot a kick's common-mode disturbance takes over two periods to die away.
KICK_NODE = "p2"
KICK_TAIL = "tail"
KICKS = 48
KICK_SPACING = 4 + 1 / KICKS
KICK_CHARGE = {KICK_NODE: 3e-15, KICK_TAIL: 5e-15}
KICK_WIDTH = 1e-12
KICK_START = 3e-9
SETTLE_PERIODS = 2.0            # edges this soon after a kick are left out of the fit
BANK_STEP = 3e-3                # nbank step after the kicks, for df/dnbank
BANK_SETTLE = 0.5e-9
BANK_WINDOW = 1.5e-9
ISF_STEPS = [("2p", 0), ("1p", 0)]   # maximum steps in turn; 1 ps where 2 ps collapses (ff_cold)
PHASE_POINTS = 24               # bias points along the cycle for the device noise

# pumps in lock: the PFD's up and dn pulses with coincident inputs, read on the second reference
# edge; the run stops PFD_TAIL after it. At tt and ss_cold the widths of the first to fourth
# pulses of a four-cycle run agreed within 0.1 fs.
PFD_CYCLES = 2
PFD_TAIL = 0.5e-9
NOISE_SWEEP = "dec 10 1e3 1e10 1"
# the white floor is read at 100 MHz, above the devices' flicker corners and below the roll-off
# that internal node capacitance gives the pumps' and the tail's densities at GHz
WHITE_FREQUENCY = 1e8

# ngspice runs of one estimate at once, the ISF run's thread counted; each run is single-threaded.
# FAGUS_JOBS sets it where given, else 4 at most and no more than the cores this process may run
# on (as the benches' spice.bench_jobs)
PARALLEL_RUNS = (max(1, int(os.environ["FAGUS_JOBS"])) if "FAGUS_JOBS" in os.environ
                 else max(1, min(4, len(os.sched_getaffinity(0)))))
POLL_SECONDS = 0.05

SOURCES = ("ring", "rp", "cp_p", "cp_i", "bias", "vcm", "divider", "reference")
LABELS = dict(ring="ring devices", rp="Rp", cp_p="proportional pump", cp_i="integral pump",
              bias="bias (nbank)", vcm="vcm buffer", divider="divider, buffer, PFD (stated)",
              reference="reference (stated)")


class NoiseError(Exception):
    pass


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- spectra

def jitter_seconds(f, s_phi, f0, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter of a one-sided phase noise density S_phi (rad^2/Hz) over f_low..f_high"""
    f = numpy.asarray(f, dtype=float)
    s_phi = numpy.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two or more points")
    if numpy.any(~numpy.isfinite(f)) or numpy.any(~numpy.isfinite(s_phi)):
        raise NoiseError("non-finite frequency or density")
    if numpy.any(numpy.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if numpy.any(s_phi < 0):
        raise NoiseError("negative noise density")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or not f_low < f_high:
        raise NoiseError(f"integration band {f_low:g}-{f_high:g} Hz outside {f[0]:g}-{f[-1]:g} Hz")
    if not f0 > 0:
        raise NoiseError(f"carrier must be positive, not {f0}")
    # integrate on a log grid, the density interpolated log-log where it is positive
    grid = numpy.geomspace(f_low, f_high, 2001)
    floor = numpy.maximum(s_phi, 1e-300)
    density = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(f), numpy.log(floor)))
    steps = numpy.diff(numpy.log(grid))
    variance = float(numpy.sum(0.5 * (density[1:] * grid[1:] + density[:-1] * grid[:-1]) * steps))
    return math.sqrt(variance) / (2 * math.pi * f0)


def dbc(s_phi):
    return 10 * numpy.log10(numpy.maximum(numpy.asarray(s_phi, dtype=float), 1e-300) / 2)


def log_interp(f, f_data, s_data):
    """Density at f, log-log between the simulated points and flat beyond them."""
    f_data = numpy.asarray(f_data, dtype=float)
    s_data = numpy.maximum(numpy.asarray(s_data, dtype=float), 1e-300)
    return numpy.exp(numpy.interp(numpy.log(f), numpy.log(f_data), numpy.log(s_data)))


# ---------------------------------------------------------------- impulse sensitivity

def crossings(t, v, level, band, edge):
    """Crossings of level with hysteresis: a crossing counts only after the waveform has been
    band beyond level on the other side, so that a kick landing on an edge adds none."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    times = []
    armed = False
    below = v < level - band
    candidates = set(numpy.flatnonzero((v[:-1] < level) & (v[1:] >= level)).tolist())
    for k in range(len(v) - 1):
        if below[k]:
            armed = True
        if armed and k in candidates:
            times.append(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
            armed = False
    return numpy.array(times)


def edge_series(t, waves, start):
    """Rising and falling mid-swing crossings of each waveform after start."""
    series = []
    for v in waves:
        window = v[t >= start]
        if window.size < 2:
            raise NoiseError(f"no samples after {start:.3e} s")
        low, high = float(window.min()), float(window.max())
        level = 0.5 * (low + high)
        for edge in ("rise", "fall"):
            found = crossings(t, v, level, 0.2 * (high - low), edge)
            series.append(found[found >= start])
    return series


def fit_kicks(series, kick_times, period_guess, settle=SETTLE_PERIODS):
    """Least-squares edge timing: each series is a line of one period with its own offset, shifted
    by one step per kick. Edges from just before a kick to settle periods after it are left out.
    Returns the period, the offsets, the shift each kick leaves (s, positive = later edges),
    and the rms residual."""
    kick_times = numpy.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size == 0 or numpy.any(numpy.diff(kick_times) <= 0):
        raise NoiseError("kick times must be a rising, non-empty list")
    if not period_guess > 0:
        raise NoiseError(f"period guess must be positive, not {period_guess}")
    rows, times = [], []
    count = len(series)
    for index, edges in enumerate(series):
        edges = numpy.asarray(edges, dtype=float)
        if edges.size < 3:
            raise NoiseError(f"edge series {index} has {edges.size} edges")
        if numpy.any(numpy.diff(edges) < 0.5 * period_guess) or numpy.any(
                numpy.diff(edges) > 1.5 * period_guess):
            raise NoiseError(f"edge series {index} skips or repeats an edge")
        for cycle, time in enumerate(edges):
            # an edge that meets a kick's own pulse is left out too
            since = time - kick_times
            if numpy.any((since > -0.1 * period_guess) & (since < settle * period_guess)):
                continue
            row = numpy.zeros(count + 1 + kick_times.size)
            row[index] = 1
            row[count] = cycle
            row[count + 1:] = since > 0
            rows.append(row)
            times.append(time)
    matrix = numpy.array(rows)
    times = numpy.array(times)
    # every kick needs an edge on each side of it
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("kicks too close together or outside the run: the fit is underdetermined")
    solution = numpy.linalg.lstsq(matrix, times, rcond=None)[0]
    residual = times - matrix @ solution
    return dict(period=float(solution[count]), offsets=solution[:count],
                shifts=solution[count + 1:], residual=float(numpy.sqrt(numpy.mean(residual ** 2))))


def kick_phases(fit, kick_times, reference=0):
    """Phase of each kick in the cycle (0..1) from the undisturbed edge line of one series,
    moved by the shifts of the kicks before it."""
    shifts = numpy.concatenate(([0.0], numpy.cumsum(fit["shifts"])[:-1]))
    origin = fit["offsets"][reference] + shifts
    return numpy.mod((numpy.asarray(kick_times) - origin) / fit["period"], 1.0)


def isf_from_kicks(fit, charges):
    """Phase advance per unit charge (rad/C) of each kick: Gamma / qmax."""
    charges = numpy.asarray(charges, dtype=float)
    if charges.shape != fit["shifts"].shape or numpy.any(charges == 0):
        raise NoiseError("one non-zero charge for each kick")
    return -2 * math.pi * fit["shifts"] / fit["period"] / charges


def periodic(phases, values, grid):
    """Values at the grid's phases, linear between samples around the cycle."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape:
        raise NoiseError("need four or more samples of the cycle, one value each")
    order = numpy.argsort(phases)
    return numpy.interp(grid, phases[order], values[order], period=1.0)


def isf_summary(phases, h, points=240):
    """rms and mean of an ISF sampled at scattered phases"""
    grid = (numpy.arange(points) + 0.5) / points
    on_grid = periodic(phases, h, grid)
    return math.sqrt(float(numpy.mean(on_grid ** 2))), float(numpy.mean(on_grid))


def cyclostationary_phase_noise(f, grid_h, white, flicker):
    """S_phi(f) of one noise source along the cycle (rad^2/Hz).

    grid_h: charge sensitivity (rad/C) at the grid's phases; white: white current density (A^2/Hz)
    at those phases; flicker: the rest of the density, shape (phases, frequencies). White noise
    reaches the phase through the whole ISF, the slow part through its mean (Hajimiri and Lee):
        S_phi = { mean(h^2 S_w) + [mean(h sqrt(S_fl))]^2 } / (2 pi f)^2
    """
    f = numpy.asarray(f, dtype=float)
    white_part = float(numpy.mean(grid_h ** 2 * white))
    slow_part = numpy.mean(grid_h[:, None] * numpy.sqrt(numpy.maximum(flicker, 0)), axis=0) ** 2
    return (white_part + slow_part) / (2 * math.pi * f) ** 2


# ---------------------------------------------------------------- netlists and runs

def read_corner(header):
    """.temp and .param values of a corner header"""
    text = pathlib.Path(header).read_text()
    values = {}
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".temp"):
            values["temp"] = float(stripped.split()[1])
        elif stripped.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", stripped):
                values[name] = float(value)
    for name in ("temp", "rscale", "cscale", "cwire"):
        if name not in values:
            raise NoiseError(f"{header}: no {name} in the corner header")
    return values


def subcircuit(netlist_text, name):
    """Element lines of one subcircuit, continuation lines joined, comments dropped."""
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt") and lower.split()[1] == name:
            inside = True
            lines.append(line)
            continue
        if inside:
            if lower.startswith(".ends"):
                return lines
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise NoiseError(f"no complete subcircuit {name} in the netlist")


def transistors(lines):
    """(name, drain, gate, source, bulk, model and sizes) of each device of a subcircuit"""
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if fields[0][0] in "Nn" and len(fields) >= 6:
            devices.append(dict(name=fields[0], d=fields[1], g=fields[2], s=fields[3], b=fields[4],
                                rest=" ".join(fields[5:])))
        elif fields[0][0] in "Rr":
            devices.append(dict(name=fields[0], d=fields[1], s=fields[2], g=None, b=None,
                                rest=" ".join(fields[3:])))
    return devices


def ring_groups(netlist_text, node=KICK_NODE, tail=KICK_TAIL):
    """The ring's noise groups: devices from node up to vdd, from node down to the tail, and the
    tail network (every channel below the tail down to vss)."""
    lines = subcircuit(netlist_text, "fagus_ring")
    devices = transistors(lines)
    channels = [d for d in devices if d["d"] != d["s"]]

    def between(a, b):
        return [d for d in channels if {d["d"], d["s"]} == {a, b}]

    up, down = between(node, "vdd"), between(node, tail)
    if not up or not down:
        raise NoiseError(f"no devices from {node} to vdd and to {tail} in fagus_ring")
    # stage nodes have a pull-up; the tail network stops at them and at the rails
    stops = {"vdd", "vss"} | {x for d in channels for x in (d["d"], d["s"])
                              if "vdd" in (d["d"], d["s"]) and x != "vdd"}
    inside, queue = {tail}, [tail]
    while queue:
        here = queue.pop()
        for d in channels:
            ends = (d["d"], d["s"])
            if here in ends:
                other = ends[1] if ends[0] == here else ends[0]
                if other not in stops and other not in inside:
                    inside.add(other)
                    queue.append(other)
    network = [d for d in channels if {d["d"], d["s"]} <= inside | {"vss"}]
    terminals = {x for group in (up, down, network) for d in group
                 for x in (d["d"], d["g"], d["s"], d["b"]) if x is not None}
    held = terminals - inside - {"vdd", "vss"}
    return dict(ports=lines[0].split()[2:], up=up, down=down, tail=network,
                internal=inside - {tail}, held=held | {node, tail})


def ring_nodes(groups, ring, vdd):
    """Each held node of the noise groups: a fixed level (codes, reset, vi) or the vector that
    traces it in the ISF run."""
    bench = load_bench()
    body = bench.ring_body(bench.band_levels(ring["band"]), "0", 0, vdd, "plain")
    instance = [line for line in body if line.startswith("xring ")]
    if len(instance) != 1:
        raise NoiseError("the ring bench's body has no single xring instance")
    outer = dict(zip(groups["ports"], instance[0].split()[1:-1]))
    bands = bench.band_levels(ring["band"])
    fixed, traced = {}, {}
    for node in sorted(groups["held"]):
        name = outer.get(node)
        if name in bands:
            fixed[node] = bands[name] * vdd
        elif name == "osc_rst":
            fixed[node] = 0.0
        elif name == "vi":
            fixed[node] = ring["vi"]
        elif name is not None:
            traced[node] = f"v({name})"
        else:
            traced[node] = f"v(xring.{node})"
    return fixed, traced


def check_run(name, logfile, code):
    """The log of an ended run; fail on any sign of a failed analysis."""
    try:
        log_text = pathlib.Path(logfile).read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{name}: no log ({error})") from error
    if code != 0:
        raise NoiseError(f"{name}: ngspice exit code {code}, see {logfile}")
    # a singular-matrix warning or a failed gmin step that the next method recovers from is no
    # failure; a failed operating point or transient is
    for pattern in ("Error", "error:", "aborted", "imestep too small", "op failed",
                    "solution failed", "Unknown model type",
                    "no convergence", " nan"):
        if pattern in log_text:
            raise NoiseError(f"{name}: '{pattern}' in {logfile}")
    return log_text


class Runs:
    """ngspice runs started at once, at most slots at a time, a live thread (the ISF run's) taking
    one slot. Each run's CPU is its own process's, from wait4.

    An ended run is reaped only once no thread is alive: the bench's simulator takes a run's CPU as
    the change of every reaped child's CPU over it, and a run of ours reaped meanwhile would add
    to it."""

    def __init__(self, workdir, cpu, slots=None, command=("ngspice", "-b")):
        slots = PARALLEL_RUNS if slots is None else slots
        if slots < 1:
            raise NoiseError(f"at least one run at a time, not {slots}")
        self.workdir = pathlib.Path(workdir)
        self.cpu = cpu
        self.slots = slots
        self.command = tuple(command)
        self.queued, self.running, self.ended, self.threads = [], [], [], []
        self.peak = 0

    def submit(self, name, text):
        """Queue a deck; it starts as soon as a slot is free. Returns its run."""
        path = self.workdir / f"{name}.sp"
        path.write_text(text)
        run = dict(name=name, path=path, logfile=path.with_suffix(".log"), process=None,
                   code=None, reaped=False)
        self.queued.append(run)
        self.poll()
        return run

    def call(self, name, function, *args):
        """function(*args) in a thread that holds a slot while it runs. Returns its job."""
        job = dict(name=name, result=None, error=None)

        def body():
            try:
                job["result"] = function(*args)
            except BaseException as error:  # raised again by result()
                job["error"] = error

        job["thread"] = threading.Thread(target=body, name=f"noise-{name}", daemon=True)
        self.threads.append(job["thread"])
        job["thread"].start()
        return job

    def threads_alive(self):
        return any(thread.is_alive() for thread in self.threads)

    def busy(self):
        return len(self.running) + sum(thread.is_alive() for thread in self.threads)

    def poll(self):
        """Note the runs that ended, reap them where no thread is alive, start queued ones."""
        for run in list(self.running):
            info = os.waitid(os.P_PID, run["process"].pid, os.WEXITED | os.WNOHANG | os.WNOWAIT)
            if info is not None:
                run["code"] = info.si_status if info.si_code == os.CLD_EXITED else -info.si_status
                self.running.remove(run)
                self.ended.append(run)
        if not self.threads_alive():
            for run in self.ended:
                self.reap(run)
            self.ended = []
        while self.queued and self.busy() < self.slots:
            run = self.queued.pop(0)
            with open(run["logfile"], "w") as stream:
                run["process"] = subprocess.Popen(self.command + (str(run["path"]),),
                                                  cwd=self.workdir, stdout=stream,
                                                  stderr=subprocess.STDOUT)
            self.running.append(run)
            self.peak = max(self.peak, self.busy())

    def reap(self, run):
        _, status, usage = os.wait4(run["process"].pid, 0)
        run["process"].returncode = os.waitstatus_to_exitcode(status)
        run["reaped"] = True
        seconds = usage.ru_utime + usage.ru_stime
        self.cpu[run["name"]] = self.cpu.get(run["name"], 0.0) + seconds
        log(f"run {run['name']}: {seconds:.1f} s of CPU")

    def wait(self, *runs):
        """Log texts of these runs once they have ended, checked; the others go on meanwhile."""
        while any(run["code"] is None for run in runs):
            sleep(POLL_SECONDS)
            self.poll()
        return [check_run(run["name"], run["logfile"], run["code"]) for run in runs]

    def result(self, job):
        """The thread's return value once it has ended; its exception raised here."""
        while job["thread"].is_alive():
            sleep(POLL_SECONDS)
            self.poll()
        job["thread"].join()
        self.poll()
        if job["error"] is not None:
            raise job["error"]
        return job["result"]

    def finish(self):
        """Wait for every run and thread, and reap every run."""
        while self.queued or self.running or self.threads_alive():
            sleep(POLL_SECONDS)
            self.poll()
        self.poll()

    def stop(self):
        """After a failure: end our runs still going, by their own ids, and wait for the threads."""
        self.queued = []
        for run in self.running:
            run["process"].kill()
        for thread in self.threads:
            thread.join()
        for run in self.running + self.ended:
            if not run["reaped"]:
                self.reap(run)
        self.running, self.ended = [], []


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale"""
    path = pathlib.Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from error
    if table.size == 0 or table.shape[1] != len(header):
        raise NoiseError(f"{path}: {table.shape} values under {len(header)} names")
    if numpy.any(~numpy.isfinite(table)):
        raise NoiseError(f"{path}: non-finite value")
    columns = {key: table[:, k] for k, key in enumerate(header)}
    for name in names:
        if name not in columns:
            raise NoiseError(f"{path}: no column {name}")
    return columns


def printed_values(log_text, names):
    """Values that ngspice printed as 'name = value'"""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, flags=re.M)
        if not found:
            raise NoiseError(f"ngspice printed no value of {name}")
        values[name] = float(found[-1])
    return values


def preamble(title, header, netlist, vdd):
    return [f"* FAGUS noise estimate: {title}", f".include {header}", f".include {netlist}", "",
            "* supply", f"Vdd vdd 0 {vdd:.6g}"]


def levels(values, vdd):
    lines = ["", "* logic levels"]
    for pin, value in values.items():
        lines += [f"V{pin} {pin} 0 {value * vdd:.6g}", f"Cw_{pin} {pin} 0 {{cwire}}"]
    return lines


def noise_control(output, files):
    """.control block: the sweep, then the noise densities written out"""
    return [".control", "set wr_singlescale", "set wr_vecnames", f"noise {output} Vnoise_in "
            f"{NOISE_SWEEP}", "setplot noise1"] + [
        f"wrdata {path} {' '.join(vectors)}" for path, vectors in files] + [
        "quit", ".endc", ".end", ""]


NOISE_INPUT = ["", "* reference input of the noise sweep, not connected",
               "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]


# ---------------------------------------------------------------- ring

def load_bench():
    """bench/loop.py under its own module name (model/loop.py holds the name loop)"""
    name = "fagus_loop_bench"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, REPOSITORY / "bench" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def kick_schedule(period):
    """(time, node, charge) of each kick. Each node's kicks alternate in sign, so that the shifts
    they leave cancel and the kicks keep walking through the cycle."""
    kicks = []
    for k in range(KICKS):
        node = KICK_NODE if k % 2 == 0 else KICK_TAIL
        sign = 1 if (k // 2) % 2 == 0 else -1
        kicks.append((KICK_START + k * KICK_SPACING * period, node, sign * KICK_CHARGE[node]))
    return kicks


def kick_source(node, kicks):
    """Triangle current pulses into the node, charge q each"""
    points = ["0 0"]
    for time, target, charge in kicks:
        if target == node:
            peak = charge / KICK_WIDTH
            points += [f"{time - KICK_WIDTH:.6e} 0", f"{time:.6e} {peak:.6g}",
                       f"{time + KICK_WIDTH:.6e} 0"]
    return f"Ikick_{node} 0 xring.{node} pwl(" + " ".join(points) + ")"


def isf_run(sim, vdd, ring, traced):
    """The ring at 5.0 GHz with its real loads and bias, kicked, then nbank stepped."""
    bench = load_bench()
    period = 1 / (NDIV * FREF)
    kicks = kick_schedule(period)
    bank_time = kicks[-1][0] + 4 * period
    tstop = bank_time + BANK_SETTLE + BANK_WINDOW

    def build(start):
        body = bench.ring_body(bench.band_levels(ring["band"], start), f"{ring['vi']:.6f}", 0, vdd,
                               start)
        bias_line = "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias"
        if bias_line not in body:
            raise NoiseError("the ring bench's body has no bias line to step nbank through")
        body[body.index(bias_line)] = "xbias bias_fast nb pb ncml nbank_bias vdd 0 fagus_bias"
        body += ["", "* charge kicks, and a step of nbank after them",
                 kick_source(KICK_NODE, kicks), kick_source(KICK_TAIL, kicks),
                 f"Vbank_step nbank nbank_bias pwl(0 0 {bank_time:.6e} 0 "
                 f"{bank_time + 20e-12:.6e} {BANK_STEP:.6g})"]
        return body

    vectors = ["v(outp)", "v(outn)"] + sorted(set(traced) - {"v(outp)", "v(outn)"})
    # The uic start would set nbank but not the bias output behind the step source, which then
    # starts at 0 V behind the 5.4 us nbank filter: at ff_cold the ring ran at 2.85 GHz.
    starts = tuple(start for start in bench.STARTS if start != "uic")
    data = sim.run("isf", f"ISF: {KICKS} charge kicks, band {ring['band']}, vi {ring['vi']:.4f} V",
                   build, tstop, ISF_STEPS, vectors, starts)
    return data, kicks, bank_time


def ring_isf(data, kicks, bank_time):
    """ISF of the kicked node and of the tail, the bias along one undisturbed cycle, df/dnbank."""
    period = 1 / (NDIV * FREF)
    t = data["time"]
    series = edge_series(t, [data["v(outp)"], data["v(outn)"]], KICK_START - 3 * period)
    before_step = [s[s < bank_time] for s in series]
    kick_times = numpy.array([k[0] for k in kicks])
    fit = fit_kicks(before_step, kick_times, period)
    log(f"ISF fit: period {fit['period'] * 1e12:.3f} ps, residual {fit['residual'] * 1e15:.1f} fs")
    if fit["residual"] > 0.05 * numpy.median(numpy.abs(fit["shifts"])):
        raise NoiseError(f"ISF fit residual {fit['residual'] * 1e15:.1f} fs is over 5 % of the "
                         f"typical kick shift")
    phases = kick_phases(fit, kick_times)
    h = isf_from_kicks(fit, [k[2] for k in kicks])
    node = numpy.array([k[1] == KICK_NODE for k in kicks])

    # frequency after the nbank step
    after = series[0][series[0] > bank_time + BANK_SETTLE]
    if after.size < 4:
        raise NoiseError("too few edges after the nbank step")
    period_after = numpy.polyfit(numpy.arange(after.size), after, 1)[0]
    kbank = float((1 / period_after - 1 / fit["period"]) / BANK_STEP)
    return dict(period=fit["period"], residual=fit["residual"], phases=phases, h=h, node=node,
                origin=fit["offsets"][0], kbank=kbank)


def bias_points(data, isf, names, points=PHASE_POINTS):
    """Node voltages at evenly spaced phases of the undisturbed cycle just before the first kick."""
    period = isf["period"]
    cycles = math.floor((KICK_START - 0.5 * period - isf["origin"]) / period) - 1
    start = isf["origin"] + cycles * period
    phases = numpy.arange(points) / points
    times = start + phases * period
    table = {}
    for name, vector in names.items():
        table[name] = numpy.interp(times, data["time"], data[vector])
    return phases, table


def device_line(device, name, nodes):
    d, s = nodes[device["d"]], nodes[device["s"]]
    if device["g"] is None:
        return f"{name} {d} {s} {device['rest']}"
    return f"{name} {d} {nodes[device['g']]} {s} {nodes[device['b']]} {device['rest']}"


def ring_noise_deck(groups, phases, voltages, fixed, header, netlist, vdd):
    """Every group's devices at every bias point, terminals held, the current into the group's
    own node sensed. One noise sweep; each device's own density is read out."""
    lines = preamble("ring devices at bias points along the cycle", header, netlist, vdd)
    lines += NOISE_INPUT
    senses, names = [], {}
    for k in range(len(phases)):
        lines += ["", f"* bias point {k}, phase {phases[k]:.4f}"]
        held = {}
        for node, values in voltages.items():
            held[node] = f"h{k}_{node}"
            lines.append(f"Vh{k}_{node} h{k}_{node} 0 {values[k]:.6f}")
        for node, value in fixed.items():
            held[node] = f"h{k}_{node}"
            lines.append(f"Vh{k}_{node} h{k}_{node} 0 {value:.6f}")
        held.update(vdd="vdd", vss="0")
        for group in ("up", "down", "tail"):
            sensed = f"s{k}_{group}"
            own = KICK_TAIL if group == "tail" else KICK_NODE
            nodes = dict(held)
            nodes[own] = sensed
            for node in groups["internal"]:
                nodes[node] = f"i{k}_{node}"
            lines.append(f"Vs{k}_{group} {sensed} 0 {voltages[own][k]:.6f}")
            senses.append(f"Vs{k}_{group}")
            for device in groups[group]:
                name = f"{device['name']}_{group}_{k}"
                names.setdefault((k, group), []).append(name.lower())
                lines.append(device_line(device, name, nodes))
    # one output, the sum of every sensed current, 1 V per A
    lines += ["", "* sensed currents summed, 1 V per A"]
    previous = "0"
    for index, sense in enumerate(senses):
        lines.append(f"Hsum{index} sum{index} {previous} {sense} 1")
        previous = f"sum{index}"
    lines.append(f"Rsum {previous} 0 1meg")
    vectors = sorted({f"onoise_{n}" for group in names.values() for n in group})
    return lines, f"v({previous})", names, vectors


def submit_ring_noise(runs, header, netlist, vdd, groups, fixed, traced, data, isf):
    """The noise sweep of the ring's groups at the bias points; returns what read_ring_noise needs."""
    phases, voltages = bias_points(data, isf, traced)
    lines, output, names, vectors = ring_noise_deck(groups, phases, voltages, fixed, header,
                                                    netlist, vdd)
    out = runs.workdir / "ring_noise.txt"
    # wrdata takes a few hundred vectors at once; split to keep lines short
    files = []
    for k in range(0, len(vectors), 60):
        files.append((out.with_name(f"ring_noise_{k // 60}.txt"), vectors[k:k + 60]))
    run = runs.submit("ring_noise", "\n".join(lines + noise_control(output, files)))
    return dict(run=run, phases=phases, names=names, files=files)


def read_ring_noise(runs, pending):
    """Phases, frequencies and each group's summed density at each bias point"""
    runs.wait(pending["run"])
    columns = {}
    for path, chunk in pending["files"]:
        columns.update(read_table(path, ["frequency"] + chunk))
    f = columns["frequency"]
    density = {}
    for (k, group), members in pending["names"].items():
        density[(k, group)] = sum(columns[f"onoise_{n}"] ** 2 for n in members)
    return pending["phases"], f, density


def ring_phase_noise(f, isf, phases, f_data, density, stage_nodes=6):
    """Free-running ring S_phi(f) from the ISFs and the groups' densities along the cycle."""
    grid = (numpy.arange(240) + 0.5) / 240
    node_h = periodic(isf["phases"][isf["node"]], isf["h"][isf["node"]], grid)
    tail_h = periodic(isf["phases"][~isf["node"]], isf["h"][~isf["node"]], grid)
    white_index = int(numpy.argmin(numpy.abs(numpy.log(f_data / WHITE_FREQUENCY))))
    result = {}
    for group, h, count in (("up", node_h, stage_nodes), ("down", node_h - tail_h, stage_nodes),
                            ("tail", tail_h, 1)):
        samples = numpy.array([density[(k, group)] for k in range(len(phases))])
        white = samples[:, white_index]
        slow = samples - white[:, None]
        white_grid = periodic(phases, white, grid)
        slow_grid = numpy.array([periodic(phases, slow[:, j], grid) for j in range(len(f_data))]).T
        slow_at_f = numpy.array([log_interp(f, f_data, numpy.maximum(row, 1e-300))
                                 for row in slow_grid])
        result[group] = count * cyclostationary_phase_noise(f, h, white_grid, slow_at_f)
    return result


# ---------------------------------------------------------------- loop blocks

def pump_deck(title, header, netlist, vdd, ring, trim, up, dn, analysis):
    lines = preamble(title, header, netlist, vdd)
    values = dict(up=up, upb=1 - up, dn=dn, dnb=1 - dn, en=1, frc_up=0, frc_dn=0, bias_fast=0)
    for k in range(5):
        values[f"trim{k}"] = float((trim >> k) & 1)
    lines += levels(values, vdd)
    lines += ["", "* bias, and vcm, vp and vi held at their lock values",
              "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
              f"Vvcm vcm 0 {ring['vcm']:.6f}",
              f"Vsense_p vp 0 {ring['vcm']:.6f}",
              f"Vsense_i vi 0 {ring['vi']:.6f}",
              "Hout_p out_p 0 Vsense_p 1",
              "Hout_i out_i 0 Vsense_i 1",
              "Rout_p out_p 0 1meg",
              "Rout_i out_i 0 1meg",
              "",
              "* pumps",
              "xcpp up upb dn dnb en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp"
              " vdd 0 fagus_cp_p",
              "xcpi up upb dn dnb en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd 0 fagus_cp_i"]
    lines += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("nb", "pb", "ncml", "nbank", "vcm", "vp", "vi")]
    return lines + NOISE_INPUT + analysis


def submit_pump_currents(runs, header, netlist, vdd, ring, trim):
    """Operating points with up alone and dn alone, at this trim"""
    submitted = []
    for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        analysis = [".control", "op", "print v(out_p) v(out_i)", "quit", ".endc", ".end", ""]
        text = "\n".join(pump_deck(f"pump currents, {state}, trim {trim}", header, netlist, vdd,
                                   ring, trim, up, dn, analysis))
        submitted.append(runs.submit(f"pump_{state}_{trim}", text))
    return submitted


def pump_currents_from(up_log, dn_log):
    """Ip and Ii from the printed currents into vp and vi (positive into the node)"""
    names = ["v(out_p)", "v(out_i)"]
    up, dn = printed_values(up_log, names), printed_values(dn_log, names)
    ip = 0.5 * (up["v(out_p)"] - dn["v(out_p)"])
    ii = 0.5 * (up["v(out_i)"] - dn["v(out_i)"])
    if not (ip > 0 and ii > 0):
        raise NoiseError(f"pump currents have the wrong sign: Ip {ip:.3e} A, Ii {ii:.3e} A")
    return ip, ii


def submit_pump_noise(runs, header, netlist, vdd, ring, trim):
    """Output current densities of both pumps with both switches on and with both off"""
    submitted = {}
    for state, on in (("on", 1), ("off", 0)):
        for pump in ("p", "i"):
            name = f"pump_noise_{pump}_{state}"
            path = runs.workdir / f"{name}.txt"
            analysis = noise_control(f"v(out_{pump})", [(path, ["onoise_spectrum"])])
            text = "\n".join(pump_deck(f"pump noise, {state}, trim {trim}", header, netlist, vdd,
                                       ring, trim, on, on, analysis))
            submitted[(pump, state)] = (runs.submit(name, text), path)
    return submitted


def read_pump_noise(runs, submitted):
    runs.wait(*(run for run, _ in submitted.values()))
    densities = {}
    for key, (_, path) in submitted.items():
        columns = read_table(path, ["frequency", "onoise_spectrum"])
        densities[key] = (columns["frequency"], columns["onoise_spectrum"] ** 2)
    return densities


def measure_module():
    """bench/measure.py, which the bench's path puts on sys.path"""
    load_bench()
    import measure
    return measure


def pfd_stop():
    return 1e-9 + (PFD_CYCLES - 1) / FREF + PFD_TAIL


# solver settings tried in turn where the PFD deck finds no operating point (ss_cold, after the
# ring's lock vi moved by 0.1 mV)
PFD_OPTIONS = ("", "bias nodeset", ".option klu", ".option gmin=1e-14")


def submit_pfd(runs, header, netlist, vdd, ring, trim, attempt=0):
    """Up and dn with coincident inputs, driving both pumps"""
    period = 1 / FREF
    values = dict(en=1, frc_up=0, frc_dn=0, bias_fast=0)
    for k in range(5):
        values[f"trim{k}"] = float((trim >> k) & 1)
    lines = preamble("PFD pulses in lock", header, netlist, vdd) + levels(values, vdd)
    lines += ["", "* reference and feedback from one edge, each through its source impedance",
              f"Vclock clock 0 pulse(0 {vdd:.6g} 1n 30p 30p {period / 2 - 30e-12:.6e} "
              f"{period:.6e})",
              "Rref clock ref 200", "Cref ref 0 10f", "Rfb clock fb 200", "Cfb fb 0 10f",
              "", "* detector into both pumps, vp and vi held",
              "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
              f"Vvcm vcm 0 {ring['vcm']:.6f}", f"Vvp vp 0 {ring['vcm']:.6f}",
              f"Vvi vi 0 {ring['vi']:.6f}",
              "xpfd ref fb up upb dn dnb vdd 0 fagus_pfd",
              "xcpp up upb dn dnb en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp"
              " vdd 0 fagus_cp_p",
              "xcpi up upb dn dnb en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd 0 fagus_cp_i"]
    lines += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("nb", "pb", "ncml", "nbank", "vcm", "vp", "vi",
                                                  "up", "upb", "dn", "dnb", "ref", "fb")]
    name = "pfd" if attempt == 0 else f"pfd_{attempt}"
    out = runs.workdir / f"{name}.txt"
    if PFD_OPTIONS[attempt] == "bias nodeset":
        load_bench()
        import spice
        lines.append(".nodeset " + spice.node_values("", spice.BIAS_NODESET, vdd))
    else:
        lines.append(PFD_OPTIONS[attempt])
    lines += ["", ".option method=trap", f".tran 1p {pfd_stop():.6e} 0 2p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out} v(up) v(dn)", "quit", ".endc", ".end", ""]
    return runs.submit(name, "\n".join(lines)), out, (header, netlist, vdd, ring, trim, attempt)


def pfd_widths(data, vdd):
    """Widths of the up and dn pulses on the last reference edge of the PFD run"""
    if data["time"][-1] < pfd_stop() * (1 - 1e-6):
        raise NoiseError("pfd: the run ended early")
    edge = 1e-9 + (PFD_CYCLES - 1) / FREF
    measure = measure_module()
    widths = {}
    for name in ("up", "dn"):
        t, v = data["time"], data[f"v({name})"]
        rises = measure.crossings(t, v, vdd / 2, "rise")
        falls = measure.crossings(t, v, vdd / 2, "fall")
        last = rises[rises > edge - 0.5e-9]
        if last.size == 0:
            raise NoiseError(f"pfd: no {name} pulse in the last cycle")
        after = falls[falls > last[0]]
        if after.size == 0:
            raise NoiseError(f"pfd: {name} pulse does not end")
        widths[name] = float(after[0] - last[0])
    return widths


def read_pfd(runs, submitted, vdd):
    run, out, args = submitted
    try:
        runs.wait(run)
    except NoiseError:
        text = pathlib.Path(run["logfile"]).read_text(errors="replace")
        attempt = args[-1] + 1
        if "op failed" not in text or attempt >= len(PFD_OPTIONS):
            raise
        log(f"pfd: no operating point; again with '{PFD_OPTIONS[attempt]}'")
        return read_pfd(runs, submit_pfd(runs, *args[:-1], attempt), vdd)
    measure = measure_module()
    try:
        data = measure.read_wrdata(out, ["time", "v(up)", "v(dn)"])
    except measure.MeasureError as error:
        raise NoiseError(f"pfd: {error}") from error
    return pfd_widths(data, vdd)


def submit_node_noise(runs, name, title, header, netlist, vdd, body, output):
    path = runs.workdir / f"{name}.txt"
    lines = preamble(title, header, netlist, vdd) + body + NOISE_INPUT
    lines += noise_control(output, [(path, ["onoise_spectrum"])])
    return runs.submit(name, "\n".join(lines)), path


def read_node_noise(runs, submitted):
    run, path = submitted
    runs.wait(run)
    columns = read_table(path, ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"] ** 2


def submit_bias_noise(runs, header, netlist, vdd):
    """Voltage noise of nbank, the bank's gate line, with the ring's filter in place"""
    body = levels(dict(bias_fast=0), vdd) + [
        "", "* bias alone; the ring's bank gates add little to its 5.4 pF",
        "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias"]
    body += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("nb", "pb", "ncml", "nbank")]
    return submit_node_noise(runs, "bias_noise", "nbank noise", header, netlist, vdd, body,
                             "v(nbank)")


def submit_vcm_noise(runs, header, netlist, vdd):
    """Voltage noise of vcm, the return of Rp"""
    body = ["", "* vcm buffer", "xvref vcm vwlo vwhi vdd 0 fagus_vref"]
    body += [f"Cw_{n} {n} 0 {{cwire}}" for n in ("vcm", "vwlo", "vwhi")]
    return submit_node_noise(runs, "vcm_noise", "vcm noise", header, netlist, vdd, body, "v(vcm)")


# ---------------------------------------------------------------- loop transfers

def output_phase_noise(f, params, inputs):
    """Each source's S_phi at the output (rad^2/Hz), carried by the loop at these parameters.

    inputs: ring and bias as free-running S_phi; rp and vcm as voltage densities in series with
    Rp; cp_p and cp_i as current densities into vp and vi; reference and divider as S_phi at the
    reference.
    """
    g = loop.gains(params)
    s = 2j * math.pi * f
    forward, ring = loop.closed_loop(f, params)
    ring2 = numpy.abs(ring) ** 2
    vco_p = (g["kvp"] / f) ** 2    # |2 pi Kvp / s|^2
    vco_i = (g["kvi"] / f) ** 2
    zp = loop.proportional_impedance(s, g)
    filter_p = numpy.abs(zp / g["rp"]) ** 2
    out = {}
    out["ring"] = inputs["ring"] * ring2
    out["bias"] = inputs["bias"] * ring2
    out["rp"] = inputs["rp"] * filter_p * vco_p * ring2
    out["vcm"] = inputs["vcm"] * filter_p * vco_p * ring2
    out["cp_p"] = inputs["cp_p"] * numpy.abs(zp) ** 2 * vco_p * ring2
    out["cp_i"] = inputs["cp_i"] * vco_i / numpy.abs(s * g["ci"]) ** 2 * ring2
    reference_gain = g["ndiv"] ** 2 * numpy.abs(forward) ** 2
    out["reference"] = inputs["reference"] * reference_gain
    out["divider"] = inputs["divider"] * reference_gain
    return out


def divider_floor(f, params, jitter_s=DIVIDER_FLOOR_PS * 1e-12):
    """Flat S_phi at the reference that gives the stated divider, buffer and PFD jitter"""
    g = loop.gains(params)
    unit = g["ndiv"] ** 2 * numpy.abs(loop.closed_loop(f, params)[0]) ** 2
    f0 = g["ndiv"] * g["fref"]
    return numpy.full_like(f, (jitter_s / jitter_seconds(f, unit, f0)) ** 2)


# ---------------------------------------------------------------- budget

LOOP_KEYS = ("kvp_hz_per_v", "kvi_hz_per_v", "iu_a", "ii_ratio", "rp_ohm", "cp_f", "ci_f", "ndiv",
             "fref_hz")


def measured_loop(header, ring, ip16, ii16):
    """Loop parameters at this corner: the ring's gains, the pumps' unit current and Ip/Ii from
    their operating point at trim 16, and the filter's passives with the corner's spread."""
    corner = read_corner(header)
    return dict(kvp_hz_per_v=ring["kvp"], kvi_hz_per_v=ring["kvi"],
                iu_a=ip16 / (loop.TRIM_BASE + 16), ii_ratio=ip16 / ii16,
                rp_ohm=4e3 * corner["rscale"], cp_f=0.6e-12 * corner["cscale"],
                ci_f=5e-12 * corner["cscale"], ndiv=NDIV, fref_hz=FREF)


def estimate(header, netlist, vdd, workdir, ring, params=None, sim=None):
    """Jitter estimate at one corner. ring: band, vi, kvp, kvi, vcm from the ring's own runs;
    params: loop parameters that replace the ones measured here (where they hold every one of
    LOOP_KEYS, the pumps are not measured at trim 16). Returns (figures, spectra)."""
    for key in ("band", "vi", "kvp", "kvi", "vcm"):
        if key not in ring:
            raise NoiseError(f"ring characterisation has no {key}")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if sim is None:
        sim = load_bench().Simulator(workdir, vdd, header, netlist)
    # ngspice reads .spiceinit from its working folder: a new work folder takes the caller's
    init = workdir / ".spiceinit"
    for folder in (pathlib.Path(sim.workdir), workdir.parent):
        if not init.exists() and (folder / ".spiceinit").is_file():
            init.write_text((folder / ".spiceinit").read_text())
    cpu = {}
    runs = Runs(workdir, cpu)
    started = monotonic()
    try:
        figures, spectra = estimate_runs(runs, header, netlist, vdd, ring, params, sim)
        runs.finish()
    except BaseException:
        runs.stop()
        raise
    figures["cpu_noise_s"] = sum(cpu.values())
    log(f"{len(cpu)} runs, at most {runs.peak} at once: {figures['cpu_noise_s']:.0f} s of CPU "
        f"in {monotonic() - started:.0f} s")
    spectra["cpu"] = cpu
    return figures, spectra


def estimate_runs(runs, header, netlist, vdd, ring, params, sim):
    """The estimate's runs in the order their inputs allow, and the budget from them"""
    corner = read_corner(header)
    figures = {}
    groups = ring_groups(pathlib.Path(netlist).read_text())
    fixed, traced = ring_nodes(groups, ring, vdd)

    # ISF transient through the bench's simulator, in a thread, the other runs meanwhile
    def kicked():
        before = sum(sim.cpu.values())
        result = isf_run(sim, vdd, ring, traced.values())
        return result, sum(sim.cpu.values()) - before

    isf_job = runs.call("isf", kicked)

    # pump gain at trim 16, then the loop after trim at N = 20
    at16 = None
    if not (params and all(key in params for key in LOOP_KEYS)):
        at16 = submit_pump_currents(runs, header, netlist, vdd, ring, 16)
    bias_noise = submit_bias_noise(runs, header, netlist, vdd)
    vcm_noise = submit_vcm_noise(runs, header, netlist, vdd)
    if at16 is None:
        loop_params = dict(params)
        ip16 = params["iu_a"] * (loop.TRIM_BASE + 16)
        ii16 = ip16 / params["ii_ratio"]
    else:
        ip16, ii16 = pump_currents_from(*runs.wait(*at16))
        loop_params = measured_loop(header, ring, ip16, ii16)
        loop_params.update(params or {})
    trimmed, trim, reached, _ = loop.trimmed(loop_params, NDIV)
    if not reached:
        log(f"the calibration reaches no target count; trim {trim} kept")
    at_trim = None
    if not (at16 is not None and trim == 16):
        at_trim = submit_pump_currents(runs, header, netlist, vdd, ring, trim)
    pfd = submit_pfd(runs, header, netlist, vdd, ring, trim)
    pump_noise = submit_pump_noise(runs, header, netlist, vdd, ring, trim)
    ip, ii = (ip16, ii16) if at_trim is None else pump_currents_from(*runs.wait(*at_trim))
    log(f"pumps: Ip {ip16 * 1e6:.2f} uA and Ii {ii16 * 1e6:.2f} uA at trim 16; trim {trim} "
        f"gives Ip {ip * 1e6:.2f} uA, Ii {ii * 1e6:.2f} uA")
    figures.update(noise_trim=trim, noise_bw_mhz=loop.bandwidth_hz(trimmed) / 1e6,
                   noise_peaking_db=loop.peaking_db(trimmed), noise_ip_ua=ip * 1e6,
                   noise_ii_ua=ii * 1e6, noise_iu_ua=loop_params["iu_a"] * 1e6,
                   noise_ip_ii_ratio=ip16 / ii16)

    # ring: ISF from the kicks, device noise at bias points along the cycle
    (data, kicks, bank_time), runs.cpu["isf"] = runs.result(isf_job)
    isf = ring_isf(data, kicks, bank_time)
    node_rms, node_dc = isf_summary(isf["phases"][isf["node"]], isf["h"][isf["node"]])
    tail_rms, tail_dc = isf_summary(isf["phases"][~isf["node"]], isf["h"][~isf["node"]])
    log(f"ISF (Gamma/qmax): {KICK_NODE} rms {node_rms * 1e-15:.4f} rad/fC, mean "
        f"{node_dc * 1e-15:+.4f} rad/fC; tail rms {tail_rms * 1e-15:.4f} rad/fC, mean "
        f"{tail_dc * 1e-15:+.4f} rad/fC; df/dnbank {isf['kbank'] / 1e9:.2f} GHz/V")
    figures.update(isf_node_rms_rad_per_fc=node_rms * 1e-15, isf_node_dc_rad_per_fc=node_dc * 1e-15,
                   isf_tail_rms_rad_per_fc=tail_rms * 1e-15, isf_tail_dc_rad_per_fc=tail_dc * 1e-15,
                   isf_fit_residual_fs=isf["residual"] * 1e15, ring_ghz=1 / isf["period"] / 1e9,
                   kbank_ghz_per_v=isf["kbank"] / 1e9)
    ring_noise = submit_ring_noise(runs, header, netlist, vdd, groups, fixed, traced, data, isf)

    # loop blocks
    widths = read_pfd(runs, pfd, vdd)
    duty = {name: width * FREF for name, width in widths.items()}
    both = min(duty.values())
    pumps = read_pump_noise(runs, pump_noise)
    f_bias, s_bias = read_node_noise(runs, bias_noise)
    f_vcm, s_vcm = read_node_noise(runs, vcm_noise)
    figures.update(noise_pfd_up_ps=widths["up"] * 1e12, noise_pfd_dn_ps=widths["dn"] * 1e12)
    phases, f_ring, density = read_ring_noise(runs, ring_noise)

    # densities on one grid
    f = numpy.geomspace(1e4, 1e9, 501)
    ring_parts = ring_phase_noise(f, isf, phases, f_ring, density)
    inputs = dict(ring=sum(ring_parts.values()))
    inputs["bias"] = isf["kbank"] ** 2 * log_interp(f, f_bias, s_bias) / f ** 2
    temperature = corner["temp"] + 273.15
    inputs["rp"] = numpy.full_like(f, 4 * BOLTZMANN * temperature * trimmed["rp_ohm"])
    inputs["vcm"] = log_interp(f, f_vcm, s_vcm)
    for pump in ("p", "i"):
        f_on, s_on = pumps[(pump, "on")]
        f_off, s_off = pumps[(pump, "off")]
        white_index = int(numpy.argmin(numpy.abs(numpy.log(f_on / WHITE_FREQUENCY))))
        white = s_on[white_index]
        slow = numpy.maximum(s_on - white, 0)
        # gated by the pulses: white noise by the duty, slow noise by its square
        gated = both * white + both ** 2 * slow + (1 - both) * s_off
        inputs[f"cp_{pump}"] = log_interp(f, f_on, gated)
    inputs["reference"] = numpy.full_like(f, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10))
    inputs["divider"] = divider_floor(f, trimmed)
    out = output_phase_noise(f, trimmed, inputs)

    f0 = NDIV * FREF
    total = 0.0
    for source in SOURCES:
        jitter = jitter_seconds(f, out[source], f0) * 1e12
        figures[f"jitter_{source}_ps"] = jitter
        total += jitter ** 2
    figures["jitter_pumps_ps"] = math.hypot(figures["jitter_cp_p_ps"], figures["jitter_cp_i_ps"])
    figures["jitter_ps"] = math.sqrt(total)
    for group, part in ring_parts.items():
        figures[f"jitter_ring_{group}_ps"] = jitter_seconds(f, part * numpy.abs(
            loop.closed_loop(f, trimmed)[1]) ** 2, f0) * 1e12
    figures["ring_pn_1mhz_dbc"] = float(dbc(numpy.interp(1e6, f, inputs["ring"])))
    figures["pn_1mhz_dbc"] = float(dbc(numpy.interp(1e6, f, sum(out.values()))))
    figures["noise_pump_duty_pct"] = 100 * both
    log("every jitter figure is an estimate: simulated sensitivities and device noise, not a "
        "noisy transient")
    spectra = dict(f=f, output=out, free_ring=inputs["ring"], ring_parts=ring_parts,
                   params=trimmed, isf=isf)
    return figures, spectra


def budget(header, netlist, vdd, workdir, ring, params=None, sim=None):
    """Figures of the jitter estimate at one corner (see estimate)."""
    return estimate(header, netlist, vdd, workdir, ring, params, sim)[0]


def plot_phase_noise(spectra, path, corner, run):
    """Output phase noise by source, as a small PNG labelled with its corner and run"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    f = spectra["f"]
    figure, axes = pyplot.subplots(figsize=(8.0, 4.6), dpi=90)
    total = sum(spectra["output"].values())
    f0 = spectra["params"]["ndiv"] * spectra["params"]["fref_hz"]
    for source in SOURCES:
        jitter = jitter_seconds(f, spectra["output"][source], f0) * 1e12
        axes.semilogx(f, dbc(spectra["output"][source]), lw=1,
                      label=f"{LABELS[source]}: {jitter:.2f} ps")
    axes.semilogx(f, dbc(total), "k", lw=2,
                  label=f"total: {jitter_seconds(f, total, f0) * 1e12:.2f} ps")
    axes.axvspan(F_LOW, F_HIGH, color="0.93", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz); shaded: the 100 kHz-100 MHz integration band",
                    fontsize=9)
    axes.set_ylabel("L(f) (dBc/Hz)")
    figure.suptitle(f"FAGUS phase noise by source at {corner}, N = 20 (5.0 GHz): an ESTIMATE\n"
                    f"{run}", fontsize=9)
    axes.grid(True, which="major", lw=0.4)
    # the legend beside the axes, where it hides no curve; jitter of each source over the band
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                title="rms jitter, 100 kHz-100 MHz", title_fontsize=7)
    axes.text(1.03, 0.12, "An estimate: ISF from charge\nkicks in a noiseless transient,\n"
              "device .noise at bias points\nalong the cycle, loop model;\nno noisy transient.",
              transform=axes.transAxes, fontsize=7, va="bottom")
    figure.subplots_adjust(left=0.09, right=0.64, top=0.86, bottom=0.12)
    figure.savefig(path)
    pyplot.close(figure)


def run_label(corner):
    """The plot's run: this bench at this corner, the commit it ran on and the day (UTC)"""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                cwd=REPOSITORY, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = ""
    day = datetime.datetime.now(datetime.timezone.utc)
    return (f"noise_plot bench (model/noise.py), corner {corner}, commit {commit or 'unknown'}, "
            f"{day.day} {day:%B %Y}")


def main():
    parser = argparse.ArgumentParser(description="FAGUS random jitter estimate at one corner")
    parser.add_argument("--plot", metavar="FOLDER",
                        help="write the phase noise by source to FOLDER/phase_noise_CORNER.png")
    options = parser.parse_args()
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        # the corner that signoff runs the bench at names the plot; there is no default
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    if not re.fullmatch(r"\w+", corner):
        print(f"noise: SIGNOFF_CORNER {corner!r} is no corner name", file=sys.stderr)
        return 2
    plot = None
    if options.plot:
        if not pathlib.Path(options.plot).is_dir():
            print(f"noise: no folder {options.plot} for the plot", file=sys.stderr)
            return 2
        plot = pathlib.Path(options.plot) / f"phase_noise_{corner}.png"
    bench = load_bench()
    try:
        sim = bench.Simulator(workdir, vdd, header, netlist)
        ring = bench.characterise_ring(sim, vdd, shunt=False)
        figures, spectra = estimate(header, netlist, vdd, workdir, ring, sim=sim)
    except (NoiseError, loop.LoopError, bench.BenchError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1
    if plot is not None:
        run = run_label(corner)
        plot_phase_noise(spectra, plot, corner, run)
        log(f"wrote {plot}: {run}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
