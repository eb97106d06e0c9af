"""FAGUS simulator runner and ring deck"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

import measure

# A capacitive shunt (0.1 fF on every node, device-internal ones too) moves no DC point; it carried
# the tt settling run through reference edges at 5 ps, where without it the step collapsed. A bench
# that uses it prints its effect on the ring (cshunt_ring_pct).
CSHUNT = 1e-16
RING_STEPS = [("2p", 0), ("1p", 0)]

# The ring's reset state, as shares of vdd (the core's operating point at tt, band 12): with
# osc_rst = 1 stage 1 is pulled apart, n1, p2 and outp sit at the tail, outn near vdd.
RING_NODESET = {"xring.p1": 0.95, "xring.n1": 0.6, "xring.p2": 0.6, "xring.n2": 1.0,
                "xring.tail": 0.6, "outp": 0.6, "outn": 0.95, "nbank": 0.63, "vcm": 0.5}
# The bias's operating point at tt, as shares of vdd (the matched bias: ctatref is the CTAT
# mirror's drain, pctat its gate line one level shift below): without it one in three pump decks,
# and the ring decks at ff_cold, ended their operating point in NaN.
BIAS_NODESET = {"xbias.pcore": 0.476, "xbias.ncore": 0.555, "nb": 0.515, "pb": 0.470,
                "xbias.pctat": 0.330, "xbias.ctatref": 0.613, "xbias.ctatgate": 0.705,
                "xbias.vctat": 0.371, "xbias.startup": 0.029, "xbias.pdrive": 0.515, "ncml": 0.583,
                "xbias.bank": 0.638}
# The ring's keepers give the decks that hold it many DC solutions, and no one way of starting found
# the operating point at every corner and band, so each deck is tried from these starts in turn:
# the codes as they are; the same with the nodesets above; the band bits held at band 0 until the
# ring leaves reset, with the nodesets.
# Two more starts take the operating point of the ring with its loads in reset at band 0 and vi at
# vcm ("snapshot"): as a nodeset, tried second, and as initial conditions that skip the operating
# point ("uic"). The uic start serves only a ring deck, whose every node that snapshot holds, and only
# from the sample's own operating point: a deck that holds the whole core would start its pumps,
# PFD, divider and sampler at 0 V.
# The split start solves the bias alone, then the deck with the bias's four outputs held by sources
# at those levels, and gives the union of the two points as a nodeset. At ss_cold with vdd = 0.735 V
# each half converged from its plain start where the whole deck failed from every other start, and
# the union converged at once (see the crossings notes in doc/failures.md).
STARTS = ("plain", "split", "snapshot", "nodeset", "band0", "uic", "klu", "gmin")
# starts whose deck gives every node's initial condition and skips the operating point
UIC_STARTS = ("uic", "settled")
# The last two starts are the codes as they are with another solver setting: KLU's pivoting order,
# or a smaller gmin. A mismatch seed's draws follow the order of the devices in the netlist, so a
# device added to any cell gives every seed new offsets.
SOLVER_STARTS = {"klu": ".option klu", "gmin": ".option gmin=1e-14"}
# Solver settings tried in turn for an operating point of its own: the same two, and tighter
# tolerances. The ring's MOS loads leave ngspice's gmin and source stepping singular at some corners
# and seeds; another pivoting order or a smaller gmin then converges. None moves the solution: the
# ff_cold point agreed to 1 nV on outn and vcm from the three that converged.
RESET_OPTIONS = ("",) + tuple(SOLVER_STARTS.values()) + (".option abstol=1e-10 vntol=1e-5",)
# The held start: every stage's two outputs held equal by .ic while the operating point is solved,
# then released at t = 0 (no uic). At 0.8 vdd it found the operating points of seeds that no other
# start found (the oscillator bench's ss_cold seed 1, the buffer bench's ff_cold seed 4).
STAGE_NODES = ("xring.p1", "xring.n1", "xring.p2", "xring.n2", "outp", "outn")
EQUAL_SHARE = 0.8
SNAPSHOT_PREFIXES = ("xring.", "xbuf.", "xbias.", "xvref.")
SNAPSHOT_NETS = ("nb", "pb", "ncml", "nbank", "vcm", "vwlo", "vwhi", "outp", "outn")
# the ring's loads in the ring decks alone: in the core the divider holds them in another state
SNAPSHOT_LOADS = ("xcml.", "xsync.", "cml_p", "cml_n", "modout", "rst_sync", "rst_cells")
RING_NETS = ("nb", "pb", "ncml", "nbank", "vcm", "vwlo", "vwhi", "vp", "vi", "outp", "outn",
             "clk_out", "cml_p", "cml_n", "modout", "rst_sync", "rst_cells")
FAILED_RUN = ("aborted", "op failed", "DC solution failed", "Error", "error:", "doAnalyses: TRAN")


class BenchError(Exception):
    pass


class SimulatorStall(Exception):
    pass


class OperatingPointFailure(Exception):
    pass


class RetryLimit(BenchError):
    """A sample whose runs found no operating point more often than its runner allows"""


def log(message):
    print(f"spice: {message}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points) + ")"


def step(at, before, after):
    return [(0, before), (at, before), (at + 20e-12, after)]


def bench_jobs(most=4):
    """ngspice runs a bench starts at once: FAGUS_JOBS where it is set, else at most `most` and no
    more than the cores this process may run on (nproc), so that a two-core machine is not asked
    for four runs a bench."""
    if "FAGUS_JOBS" in os.environ:
        return max(1, int(os.environ["FAGUS_JOBS"]))
    return max(1, min(most, len(os.sched_getaffinity(0))))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_process(args, cwd, stdout, stderr=subprocess.STDOUT):
    """Run one process to its end: its exit code and its own CPU seconds, which stay exact while
    other runs go on at once"""
    process = subprocess.Popen(args, cwd=cwd, stdout=stdout, stderr=stderr)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def op_values(path):
    """node = value lines of ngspice's print all after op"""
    values = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and "#" not in match.group(1) and "branch" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    return values


def raw_first_point(path):
    """Node voltages at the first point of an ASCII raw file, by node name"""
    lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("Variables:")), None)
    if start is None or not any(line.startswith("Values:") for line in lines[start:]):
        raise BenchError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start + 1:]:
        if line.startswith("Values:"):
            break
        names.append(line.split()[1])
    numbers = []
    try:
        for line in lines[start + len(names) + 2:]:
            words = line.split()
            if words:
                numbers.append(float(words[-1]))
            if len(numbers) == len(names):
                break
    except ValueError as error:
        raise BenchError(f"{path}: a garbled value in the first point") from error
    if not names or len(numbers) < len(names):
        raise BenchError(f"{path}: the first point holds {len(numbers)} of {len(names)} values")
    values = {}
    for name, value in zip(names, numbers):
        match = re.fullmatch(r"v\(([^)#]+)\)", name)
        if match:
            values[match.group(1)] = value
    return values


def nodeset_line(values, prefix=""):
    return ".nodeset " + " ".join(f"v({prefix}{node})={value:.6g}" for node, value in values.items())


class Simulator:
    """One sample at one corner: the header (models, corner, seed), the cells' netlist, and the
    CPU seconds and start of every run."""

    # runs of one sample that may find no operating point before the sample fails; None for no limit
    retry_limit = None

    def __init__(self, workdir, vdd, header, netlist):
        self.workdir = pathlib.Path(workdir)
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        self.starts = {}
        self.snapshot = None
        self.snapshot_own = False
        self.snapshot_lock = threading.Lock()
        self.failed_points = 0
        self.split_count = 0
        self.count_lock = threading.Lock()

    def count_failure(self, what):
        """Count one run that found no operating point; past retry_limit the sample fails."""
        with self.count_lock:
            self.failed_points += 1
            if self.retry_limit is not None and self.failed_points > self.retry_limit:
                raise RetryLimit(f"{what}: {self.failed_points} runs of this sample found no "
                                 f"operating point, over its limit of {self.retry_limit}")

    def preamble(self, title, netlist=None):
        return [f"* FAGUS bench: {title}",
                f".include {self.header}",
                f".include {netlist or self.netlist}",
                "",
                "* supply",
                "Vdd vdd 0 {vdd}"]

    def ngspice(self, name, path):
        """Run one deck in batch mode; its log text and exit code"""
        logfile = self.workdir / f"{name}.log"
        with open(logfile, "w") as stream:
            code, cpu = run_process(["ngspice", "-b", str(path)], self.workdir, stream)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return logfile, logfile.read_text(errors="replace"), code, cpu

    def run(self, name, title, build, tstop, attempts, vectors, starts=STARTS, until=None):
        """Run the deck that build(start) writes. Starts answer operating-point failures: each is
        tried at the first maximum step until one gets through the operating point. A run whose
        step collapses after that goes on at the next maximum step from the same start. With
        until = (chunk, done, watched), the run stops at the first multiple of chunk seconds at
        which done(data) is true for the vectors watched, or at tstop."""
        failures = []
        order = starts
        for max_step, cshunt in attempts:
            tried = []
            stalled = None
            for start in order:
                body = self.start_body(build, start)
                if body is None or body in tried:
                    continue
                tried.append(body)
                try:
                    data = self.attempt(name, title, body, tstop, max_step, cshunt, vectors, start,
                                        until)
                except OperatingPointFailure as failure:
                    failures.append(str(failure))
                    self.count_failure(str(failure))
                    log(f"{failure}; next start")
                    continue
                except SimulatorStall as stall:
                    failures.append(str(stall))
                    log(f"{stall}; next maximum step from the {start} start")
                    stalled = start
                    break
                self.starts[name] = (start, max_step)
                log(f"run {name}: the {start} start at maximum step {max_step} got through")
                return data
            if stalled is None:
                # the step does not enter the operating point: no start got one
                break
            order = (stalled,)
        raise BenchError(f"{name}: no attempt got through: " + "; ".join(failures))

    def start_body(self, build, start):
        """The deck for one start, or None where the start does not serve it"""
        if start in ("snapshot", "uic"):
            plain = build("plain")
            if self.snapshot is None and self.ring_prefix(plain) is not None:
                self.take_snapshot()
            lines = self.snapshot_lines(plain, start)
            return plain + lines if lines else None
        if start in SOLVER_STARTS:
            return build("plain") + ["", "* another solver setting for the operating point",
                                     SOLVER_STARTS[start]]
        if start == "split":
            plain = build("plain")
            lines = self.split_lines(plain)
            return plain + lines if lines else None
        return build(start)

    def split_lines(self, body):
        """The split start's nodeset for a deck that holds the bias at its top: the bias's own
        operating point, then the deck's with the bias's outputs held at those levels (its .ic
        holds included); empty where the deck holds no bias or either half finds no point."""
        index = next((k for k, line in enumerate(body) if line.startswith("xbias ")), None)
        if index is None:
            return []
        pins = body[index].split()
        fast, outputs = pins[1], pins[2:6]
        drive = [line for line in body if re.match(rf"^[VB]\S*\s+{re.escape(fast)}\s", line)]
        with self.count_lock:
            self.split_count += 1
            name = f"split{self.split_count}"
        bias = self.solve(f"{name}_bias", drive + [body[index]], prefixes=("xbias.",), nets=outputs)
        if bias is None or any(net not in bias for net in outputs):
            return []
        held = [f"Vsplit_{net} {net} 0 {bias[net]:.9g}" for net in outputs]
        rest = body[:index] + ["* the bias's outputs held at its own point"] + held + body[index + 1:]
        values = self.solve(f"{name}_rest", rest, held=True)
        if values is None:
            return []
        fixed = set()
        for line in body:
            words = line.split()
            if line.startswith((".ic ", ".IC ")):
                fixed |= set(re.findall(r"v\(([^)]+)\)", line, re.I))
            elif words and words[0][:1] in "VBE" and len(words) > 2:
                fixed.add(words[1])
        union = {node: value for node, value in dict(values, **bias).items()
                 if node not in fixed and node not in ("vdd", "0")}
        return ["", "* the bias's point and the rest's, solved apart, as a starting guess",
                nodeset_line(union)]

    @staticmethod
    def ring_prefix(body):
        """'' for a deck that holds the ring at its top, 'xcore.' for one that holds the core"""
        for line in body:
            if line.startswith("xring "):
                return ""
            if line.startswith("xcore "):
                return "xcore."
        return None

    def snapshot_lines(self, body, start):
        """The operating point in reset, named for this deck: a nodeset for the snapshot start, or
        initial conditions for the uic start (which then skips the operating point); empty where
        there is none, or where the start does not serve the deck."""
        prefix = self.ring_prefix(body)
        if not self.snapshot or prefix is None:
            return []
        if start == "uic" and (prefix != "" or not self.snapshot_own):
            return []
        values = {node: value for node, value in self.snapshot.items()
                  if prefix == "" or not node.startswith(SNAPSHOT_LOADS)}
        if start == "snapshot":
            return ["", "* operating point in reset, as a starting guess", nodeset_line(values, prefix)]
        terms = " ".join(f"v({node})={value:.6g}" for node, value in values.items())
        return ["", "* operating point in reset, as initial conditions", ".ic " + terms]

    def take_snapshot(self):
        """take_snapshot_once under a lock, for runs that go on at once"""
        with self.snapshot_lock:
            if self.snapshot is None:
                self.take_snapshot_once()

    def take_snapshot_once(self):
        """The operating point of the ring with its loads in reset, band 0 and vi at vcm (the least
        tail current): every ring, buffer, bias and vref node. A mismatch seed whose own point is
        not found from the plain start is solved again from the same netlist without its offsets as
        a nodeset; the nominal die's values never stand in for the seed's."""
        self.snapshot = {}
        values = self.reset_point(self.netlist, "snapshot")
        text = pathlib.Path(self.netlist).read_text(errors="replace")
        if values is None and "delvtrand" in text:
            nominal = self.workdir / "snapshot_nominal.spice"
            nominal.write_text(re.sub(r"\s+delvtrand=\{[^}]*\}", "", text))
            guess = self.reset_point(nominal, "snapshot_nominal")
            if guess is not None:
                values = self.reset_point(self.netlist, "snapshot_guided", guess)
        if values is None:
            log("no operating point in reset of this sample: the snapshot and uic starts are left out")
            return
        self.snapshot = values
        self.snapshot_own = True
        log(f"operating point in reset kept for {len(values)} ring, buffer, bias and vref nodes")

    def reset_point(self, netlist, name, guess=None):
        """Node voltages of the ring deck in reset from ngspice's op, or None where it fails with
        every solver setting in RESET_OPTIONS"""
        body = ring_body(band_levels(0), "{0.5*vdd}", 0, self.vdd, "plain")
        if guess:
            body += ["", "* the nominal die's point, as a starting guess", nodeset_line(guess)]
        values = self.solve(name, body, netlist, SNAPSHOT_PREFIXES + SNAPSHOT_LOADS, SNAPSHOT_NETS)
        if values is None:
            log(f"no operating point in reset from {netlist}")
        return values

    def solve(self, name, body, netlist=None, prefixes=None, nets=(), held=False):
        """The deck's own operating point, tried with each solver setting of RESET_OPTIONS in turn:
        every node's voltage (those under prefixes, and nets, where given), or None where none
        converges. From ngspice's op, or with held from the first point of a transient, which holds
        the deck's .ic nodes through the operating point as the runs do (the pump bench's band-7
        ring deck at ss_cold with vdd = 0.735 V, its bias held, converged with KLU alone)."""
        for k, option in enumerate(RESET_OPTIONS):
            run = name if k == 0 else f"{name}_{k}"
            values_file = self.workdir / f"{run}.{'raw' if held else 'txt'}"
            values_file.unlink(missing_ok=True)
            path = self.workdir / f"{run}.sp"
            if held:
                analysis = [".option method=trap itl1=1000", ".tran 1p 1p", ".control", "run",
                            "set filetype=ascii", f"write {values_file}"]
            else:
                analysis = [".control", "op", f"print all > {values_file}"]
            path.write_text("\n".join(self.preamble(f"operating point: {name}", netlist) + body + [
                "", option] + analysis + ["quit", ".endc", ".end", ""]))
            logfile, text, _, _ = self.ngspice(run, path)
            if not values_file.exists() or "could not be simulated" in text \
                    or "imestep too small" in text:
                self.count_failure(f"{run}: no operating point, see {logfile}")
                continue
            read = raw_first_point if held else op_values
            values = {node: value for node, value in read(values_file).items()
                      if math.isfinite(value)
                      and (prefixes is None or node.startswith(prefixes) or node in nets)}
            if len(values) >= max(len(nets), 1):
                return values
            self.count_failure(f"{run}: {len(values)} finite node voltages, see {logfile}")
        return None

    def attempt(self, name, title, body, tstop, max_step, cshunt, vectors, start, until=None):
        out = self.workdir / f"{name}.txt"
        shunt = [f".option cshunt={cshunt:g}"] if cshunt else []
        lines = self.preamble(title) + body + [""] + shunt + [
            "* more iterations for the transient's operating point, which the ring needs at ss_cold",
            ".option method=trap itl1=1000",
            f".tran 1p {tstop:.6e} 0 {max_step}" + (" uic" if start in UIC_STARTS else "")]
        write = f"wrdata {out} {' '.join(vectors)}"
        if until is None:
            lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", write, "quit",
                      ".endc"]
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines + [".end", ""]))
        log(f"run {name}: {title} ({tstop * 1e9:.0f} ns, maximum step {max_step}, "
            f"capacitive shunt {cshunt:g} F, {start} start)")
        if until is None:
            logfile, text, code, cpu = self.ngspice(name, path)
            log(f"run {name}: {cpu:.0f} s of CPU")
            self.classify(name, logfile, text, code, max_step, start)
            data = self.read(out, vectors)
        else:
            data, cpu = self.chunked(name, path, out, write, tstop, until, max_step, start)
            log(f"run {name}: {cpu:.0f} s of CPU")
        end = data["time"][-1]
        if until is None and end < tstop * (1 - 1e-6):
            raise BenchError(f"{name}: the run ended at {end:.4e} s, before {tstop:.4e} s")
        return data

    def classify(self, name, logfile, text, code, max_step, start):
        """Raise the failure that a run's log shows, if any"""
        if "Transient op failed" in text or "initial timepoint" in text:
            kept = logfile.with_name(f"{name}.{max_step}.{start}.op.log")
            logfile.replace(kept)
            raise OperatingPointFailure(f"{name}: no operating point, see {kept}")
        if "imestep too small" in text:
            kept = logfile.with_name(f"{name}.{max_step}.log")
            logfile.replace(kept)
            raise SimulatorStall(f"{name}: 'timestep too small' in {kept}")
        if code != 0:
            raise BenchError(f"{name}: ngspice exit code {code}, see {logfile}")
        for pattern in FAILED_RUN:
            if pattern in text:
                raise BenchError(f"{name}: '{pattern}' in {logfile}")

    @staticmethod
    def read(out, vectors):
        return measure.read_wrdata(out, ["time"] + list(vectors))

    def chunked(self, name, path, out, write, tstop, until, max_step, start):
        """One ngspice run driven through its pipe: it stops at each multiple of the chunk, writes
        its vectors, and resumes until done(data) or tstop. Returns the data and CPU seconds."""
        chunk, done, watched = until
        quick = self.workdir / f"{name}_chunk.txt"
        watch = f"wrdata {quick} {' '.join(watched)}"
        logfile = self.workdir / f"{name}.log"
        text = []
        process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.workdir, text=True,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)

        def send(commands, marker):
            process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            process.stdin.flush()
            while True:
                line = process.stdout.readline()
                if not line:
                    return False
                text.append(line)
                if line.strip() == marker:
                    return True

        data = None
        at = min(chunk, tstop)
        commands = ["set wr_singlescale", "set wr_vecnames", f"stop when time > {at:.6e}", "run"]
        try:
            while True:
                alive = send(commands + [watch], f"@chunk{len(text)}")
                logfile.write_text("".join(text))
                if not alive:
                    break
                self.classify(name, logfile, "".join(text), 0, max_step, start)
                data = self.read(quick, watched)
                end = data["time"][-1]
                if end < at * (1 - 1e-6):
                    raise BenchError(f"{name}: the run stopped at {end:.4e} s, before {at:.4e} s")
                if at >= tstop * (1 - 1e-9) or done(data):
                    send([write], f"@last{len(text)}")
                    data = self.read(out, write.split()[2:])
                    break
                at = min(at + chunk, tstop)
                commands = ["delete all", f"stop when time > {at:.6e}", "resume"]
        finally:
            try:
                process.stdin.write("quit\n")
                process.stdin.close()
            except OSError:
                pass
            text.append(process.stdout.read())
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = 0
            cpu = usage.ru_utime + usage.ru_stime
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
            logfile.write_text("".join(text))
        self.classify(name, logfile, "".join(text), 0, max_step, start)
        if data is None or any(vector not in data for vector in write.split()[2:]):
            raise BenchError(f"{name}: ngspice ended before the run was done, see {logfile}")
        return data, cpu


class SlottedSimulator(Simulator):
    """The simulator runner with its ngspice runs held to a shared count of slots."""

    def __init__(self, workdir, vdd, header, netlist, slots):
        super().__init__(workdir, vdd, header, netlist)
        self.slots = slots

    def ngspice(self, name, path):
        with self.slots:
            return super().ngspice(name, path)


def starts_from(sim, name):
    """The starts from the one that got run name through: every start before it found no
    operating point, and a deck with the same operating point finds none from them either. At
    ff_cold the plain, snapshot and nodeset starts failed every ring deck that the band0 start
    then got through, about 16 s of CPU a deck."""
    start, _ = sim.starts[name]
    return STARTS[STARTS.index(start):]


def reference_driver(source, pin="ref_in"):
    """The reference's source: a 30 ps edge (or a level) through a CMOS buffer of the size of the
    divider's fb buffer, so that the detector's two inputs see the same kind of edge and its
    offset is its own and the pumps'."""
    return ["",
            "* reference: 30 ps source edges through a buffer the size of the divider's fb buffer",
            f"Vref refsrc 0 {source}",
            f"Nref1_n ref_drive refsrc 0 0 nmos_rvt nfin=2 l=21n",
            f"Nref1_p ref_drive refsrc vdd vdd pmos_rvt nfin=3 l=21n",
            f"Nref2_n {pin} ref_drive 0 0 nmos_rvt nfin=4 l=21n",
            f"Nref2_p {pin} ref_drive vdd vdd pmos_rvt nfin=6 l=21n",
            "Cw_ref_drive ref_drive 0 {cwire}",
            f"Cw_{pin} {pin} 0 {{cwire}}"]


def logic_sources(levels, vdd):
    lines = ["", "* logic levels"]
    for pin, value in levels.items():
        source = f"{value * vdd:.6g}" if isinstance(value, (int, float)) else pwl(value, vdd)
        lines += [f"V{pin} {pin} 0 {source}", f"Cw_{pin} {pin} 0 {{cwire}}"]
    return lines


def band_levels(band, start="plain"):
    """Band bits; from the band0 start they switch while the ring is still in reset."""
    if start == "band0":
        return {f"band{k}": step(0.2e-9, 0, value) if value else 0
                for k, value in zip((3, 2, 1, 0), bits(band, 4))}
    return {f"band{k}": value for k, value in zip((3, 2, 1, 0), bits(band, 4))}


def node_values(prefix, shares, vdd):
    """.ic or .nodeset terms from shares of vdd"""
    return " ".join(f"v({prefix}{node})={share * vdd:.6f}" for node, share in shares.items())


def equal_outputs(share, vdd, prefix=""):
    """The .ic line that holds every stage's two outputs at share of vdd"""
    return ".ic " + node_values(prefix, dict.fromkeys(STAGE_NODES, share), vdd)


def ring_nodeset(prefix, start, vdd):
    if start == "plain":
        return []
    if start == "equal":
        return ["", "* stage outputs held equal for the operating point, released at t = 0",
                equal_outputs(EQUAL_SHARE, vdd, prefix)]
    return [".nodeset " + node_values(prefix, dict(BIAS_NODESET, **RING_NODESET), vdd)]


# ---------------------------------------------------------------- ring with its real loads

def ring_body(bands, vi_source, vp_offset, vdd, start):
    """Ring, buffer and the divider's input stages, on the real bias and vcm in the loop's state."""
    body = logic_sources(dict(bands, osc_rst=step(0.5e-9, 1, 0), bias_fast=0, p0=0, low=0), vdd)
    body += ["",
             "* bias and vcm as in the core",
             "xbias bias_fast nb pb ncml nbank vdd 0 fagus_bias",
             "xvref vcm vwlo vwhi vdd 0 fagus_vref",
             f"Vvp vp vcm {vp_offset:.6g}",
             f"Vvi vi 0 {vi_source}",
             ""]
    return body + ring_and_loads("vdd") + ring_nodeset("", start, vdd)


def ring_and_loads(ring_supply):
    """The ring on ring_supply and its loads, the wire load on every net between them."""
    body = ["* ring and its loads: buffer into 20 fF, the CML cell and the divider's reset retiming",
            f"xring vp vi band3 band2 band1 band0 nbank osc_rst outp outn {ring_supply} 0 fagus_ring",
            "xbuf outp outn clk_out vdd 0 fagus_buf",
            "Cload clk_out 0 20f",
            "xcml outp outn p0 low low ncml cml_p cml_n modout vdd 0 fagus_div_cml23",
            "xsync outp low rst_sync rst_cells vdd 0 fagus_div_sync",
            ""]
    return body + [f"Cw_{net} {net} 0 {{cwire}}" for net in RING_NETS]


def mid_swing(t, v, start, stop):
    """The ring swings from its tail voltage to vdd, not rail to rail: count at mid-swing."""
    window = v[(t >= start) & (t <= stop)]
    if len(window) < 2:
        raise BenchError(f"no samples between {start:.3e} s and {stop:.3e} s")
    return 0.5 * (float(window.min()) + float(window.max()))


def ring_frequency(data, start, stop):
    t, v = data["time"], data["v(outp)"]
    return measure.frequency(t, v, mid_swing(t, v, start, stop), start, stop)
