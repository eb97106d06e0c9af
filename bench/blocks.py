"""FAGUS block measurements for the model: pumps, filter, detector and sampler at the bench's corner"""

import concurrent.futures
import re

import numpy

import measure
import spice

TRIM_CODES = range(32)


class BlockError(Exception):
    pass


def run_deck(sim, name, lines):
    """Write and run one deck with its own control block; return the log text."""
    path = sim.workdir / f"{name}.sp"
    path.write_text("\n".join(sim.preamble(name) + lines + [".end", ""]))
    logfile = sim.workdir / f"{name}.log"
    # ngspice's notes go to stderr, kept apart so that they never split a printed value
    errfile = sim.workdir / f"{name}.err"
    with open(logfile, "w") as stream, open(errfile, "w") as errors:
        code, cpu = spice.run_process(["ngspice", "-b", str(path)], sim.workdir, stream, errors)
    sim.cpu[name] = sim.cpu.get(name, 0.0) + cpu
    text = logfile.read_text(errors="replace")
    both = text + errfile.read_text(errors="replace")
    if code != 0:
        raise BlockError(f"{name}: ngspice exit code {code}, see {logfile}")
    for pattern in ("imestep too small", "aborted", "op failed", "DC solution failed",
                    "no convergence", "Error", "error:"):
        if pattern in both:
            raise BlockError(f"{name}: '{pattern}' in {logfile} or {errfile}")
    return text


def printed(text, name):
    """Every value that ngspice's print wrote for one vector, in order"""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    values = [float(v) for v in pattern.findall(text)]
    if not values:
        raise BlockError(f"no printed value of {name}")
    return values


def bit_levels(prefix, value, width, vdd):
    return {f"{prefix}{k}": vdd * ((value >> k) & 1) for k in range(width)}


# ---------------------------------------------------------------- pumps

# Each pump mode's code sweep is one deck of operating points, each solved from the one before.
# At ff_cold one operating point of the 128 ended in NaN, a different one with each solver
# setting (the cascoded pumps on the matched bias, 21 December), so a deck that fails is run again
# with the bias nodeset, then a smaller gmin, then KLU.
SWEEP_SETTINGS = (("plain", False, []), ("nodeset", True, []),
                  ("gmin", True, [".option gmin=1e-14"]), ("klu", True, [".option klu"]))
PUMP_MODES = ("up", "dn", "frc_up", "frc_dn")


def pump_currents(sim):
    """Ip and Ii for every trim code, up and down, and the quarter force of CP_P up and down, with
    vp and vi held at vcm. Currents are positive into vp and vi. One deck a mode, all at once."""
    vdd = sim.vdd
    lines = ["",
             "* bias and vcm",
             "Vfast fast 0 0",
             "xbias fast nb pb ncml nbank vdd 0 fagus_bias",
             "xvref vcm vwlo vwhi vdd 0 fagus_vref",
             "",
             "* pumps into outputs held at vcm",
             "xcpp up upb dn dnb en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp vdd 0 "
             "fagus_cp_p",
             "xcpi up upb dn dnb en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd 0 fagus_cp_i",
             "Vvp vcm vp 0",
             "Vvi vcm vi 0",
             "",
             "* codes"]
    for pin in ("up", "upb", "dn", "dnb", "en", "frc_up", "frc_dn") + tuple(f"trim{k}" for k in range(5)):
        lines.append(f"V{pin} {pin} 0 0")
    for net in ("nb", "pb", "ncml", "nbank", "vcm", "vp", "vi"):
        lines.append(f"Cw_{net} {net} 0 {{cwire}}")

    def sweep(mode):
        pins = dict(up=0, upb=vdd, dn=0, dnb=vdd, en=vdd, frc_up=0, frc_dn=0)
        if mode == "up":
            pins.update(up=vdd, upb=0)
        elif mode == "dn":
            pins.update(dn=vdd, dnb=0)
        else:
            pins.update(en=0, **{mode: vdd})
        control = [".control"]
        for code in TRIM_CODES:
            levels = dict(pins, **bit_levels("trim", code, 5, vdd))
            control += [f"alter V{pin} dc={value:.6g}" for pin, value in levels.items()]
            control += ["op", "print i(Vvp) i(Vvi)"]
        control += ["quit", ".endc"]
        failures = []
        for setting, nodeset, options in SWEEP_SETTINGS:
            extra = ([".nodeset " + spice.node_values("", spice.BIAS_NODESET, vdd)] if nodeset
                     else []) + options
            name = f"pumps_{mode}" + ("" if setting == "plain" else f"_{setting}")
            try:
                text = run_deck(sim, name, lines + extra + control)
            except BlockError as error:
                failures.append(str(error))
                continue
            # current through Vvp flows from vcm into vp: positive when the pump sinks from vp
            into_vp = -numpy.array(printed(text, "i(vvp)"))
            into_vi = -numpy.array(printed(text, "i(vvi)"))
            if len(into_vp) != len(TRIM_CODES) or len(into_vi) != len(TRIM_CODES):
                raise BlockError(f"{name}: {len(into_vp)} operating points read of "
                                 f"{len(TRIM_CODES)}")
            return {code: (float(ip), float(ii)) for code, ip, ii in zip(TRIM_CODES, into_vp, into_vi)}
        raise BlockError(f"pumps, {mode}: every solver setting failed: " + "; ".join(failures))

    with concurrent.futures.ThreadPoolExecutor(len(PUMP_MODES)) as pool:
        results = dict(zip(PUMP_MODES, pool.map(sweep, PUMP_MODES)))
    return results


def pump_figures(table):
    """Unit current, ratio and force share from the code sweep"""
    codes = numpy.array(list(TRIM_CODES), dtype=float)
    ip_up = numpy.array([table["up"][c][0] for c in TRIM_CODES])
    ip_dn = -numpy.array([table["dn"][c][0] for c in TRIM_CODES])
    ii_up = numpy.array([table["up"][c][1] for c in TRIM_CODES])
    ii_dn = -numpy.array([table["dn"][c][1] for c in TRIM_CODES])
    force_up = numpy.array([table["frc_up"][c][0] for c in TRIM_CODES])
    force_dn = -numpy.array([table["frc_dn"][c][0] for c in TRIM_CODES])
    ip = 0.5 * (ip_up + ip_dn)
    ii = 0.5 * (ii_up + ii_dn)
    if numpy.any(ip <= 0) or numpy.any(ii <= 0):
        raise BlockError("a pump current has the wrong sign")
    slope, offset = numpy.polyfit(codes, ip, 1)
    return dict(ip_a=ip, ii_a=ii, force_a=0.5 * (force_up + force_dn),
                iu_a=float(slope), ip_offset_codes=float(offset / slope - 12),
                ratio=float(numpy.mean(ip / ii)), force_share=float(numpy.mean(0.5 * (force_up + force_dn) / ip)),
                up_down_pct=float(100 * numpy.max(numpy.abs(ip_up - ip_dn) / ip)))


# ---------------------------------------------------------------- filter

def filter_values(sim):
    """Rp, Cp and Ci from the impedances of fagus_lf at vp and vi, with vcm held and the hold open"""
    lines = ["",
             "* filter, hold open, vcm from a source",
             "Vvcm vcm 0 {0.5*vdd}",
             "Vhold hold 0 0",
             "Vholdb holdb 0 {vdd}",
             "xlf vp vi vcm hold holdb vdd 0 fagus_lf",
             "Ivp 0 vp dc 0 ac 1",
             "Ivi 0 vi dc 0 ac 1",
             "",
             ".control",
             "op",
             "ac lin 1 1e3 1e3",
             "print mag(v(vp)) mag(v(vi))",
             "ac lin 1 1e6 1e6",
             "print mag(v(vi))",
             "ac lin 1 1e11 1e11",
             "print mag(v(vp))",
             "quit",
             ".endc"]
    # both current sources drive at once; the two ports share only vcm, which a source holds
    text = run_deck(sim, "filter", lines)
    vp_values, vi_values = printed(text, "mag(v(vp))"), printed(text, "mag(v(vi))")
    if len(vp_values) != 2 or len(vi_values) != 2:
        raise BlockError(f"filter: {len(vp_values)} values of mag(v(vp)) and {len(vi_values)} of "
                         "mag(v(vi)) printed, 2 of each expected")
    rp, vp_high = vp_values
    vi_1meg = vi_values[1]
    return dict(rp_ohm=rp, cp_f=1 / (2 * numpy.pi * 1e11 * vp_high),
                ci_f=1 / (2 * numpy.pi * 1e6 * vi_1meg))


# ---------------------------------------------------------------- detector and sampler

# The PFD's inputs rise together every PFD_PERIOD from PFD_FIRST; the overlap pulse is read at the
# second pair of edges (the first follows the start), and the run stops PFD_TAIL after that pair:
# the pulse was 29-37 ps at the five corners (clean-clone CI run on 80db739), and a pulse that has
# not fallen by then fails the run. The run went on for two more periods before, unread: 13 ns at
# a 1 ps step against 6 ns, with the same points up to the pulse.
PFD_PERIOD = 4e-9
PFD_FIRST = 1e-9
PFD_TAIL = 1e-9


def pfd_reset_deck():
    """The PFD with ref and fb rising together, through their source impedance: the deck's lines up
    to its control block's run, and the time the read edge pair starts"""
    period = PFD_PERIOD
    read = PFD_FIRST + period
    return ["",
            "* ref and fb together, through their source impedance",
            f"Vref refsrc 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12} {period})",
            f"Vfb fbsrc 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12} {period})",
            "Rref refsrc ref 200",
            "Rfb fbsrc fb 200",
            "Cref ref 0 2f",
            "Cfb fb 0 2f",
            "xpfd ref fb up upb dn dnb vdd 0 fagus_pfd",
            "Cup up 0 2f", "Cdn dn 0 2f", "Cupb upb 0 2f", "Cdnb dnb 0 2f",
            ".option method=trap",
            f".tran 1p {read + PFD_TAIL:.4e} 0 1p",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            "run"], read


def reset_pulse(t, waves, vdd, after):
    """The widest of the up and dn pulses that rise first after `after`"""
    widths = []
    for name, v in waves.items():
        rises = measure.crossings(t, v, vdd / 2, "rise")
        falls = measure.crossings(t, v, vdd / 2, "fall")
        rises = rises[rises > after]
        if len(rises) == 0:
            raise BlockError(f"pfd: no {name} pulse")
        later = falls[falls > rises[0]]
        if len(later) == 0:
            raise BlockError(f"pfd: {name} never falls")
        widths.append(later[0] - rises[0])
    return float(max(widths))


def pfd_reset_width(sim):
    """Width of the up and dn overlap pulse with ref and fb edges together"""
    lines, read = pfd_reset_deck()
    lines += [f"wrdata {sim.workdir}/pfd.txt v(up) v(dn)", "quit", ".endc"]
    run_deck(sim, "pfd", lines)
    data = measure.read_wrdata(sim.workdir / "pfd.txt", ["time", "v(up)", "v(dn)"])
    return reset_pulse(data["time"], {name: data[name] for name in ("v(up)", "v(dn)")}, sim.vdd,
                       read)


# The data edge is stepped across the clock edge by SAMPLER_STEP a reference cycle, from
# -SAMPLER_SPAN to +SAMPLER_SPAN; the StrongARM latch precharges while clk is low (2 ns with its
# 1-fin devices), so each cycle takes the reference's 4 ns. q is read SAMPLER_READ after each
# clock edge, with the SR latch holding the decision through the precharge.
SAMPLER_PERIOD = 4e-9
SAMPLER_STEP = 2e-12
SAMPLER_SPAN = 40e-12
SAMPLER_READ = 1.5e-9
SAMPLER_FIRST = 1e-9


def data_driver(source, pin="d"):
    """The data edge's source through the same buffer as the reference's, its devices renamed"""
    lines = spice.reference_driver(source, pin)
    return (["", "* data: the same source edges and buffer as the reference"]
            + [line.replace("ref", "dat") for line in lines[2:]])


def sampler_offset_deck(vdd, cycles):
    """The sampler with the reference's clock on clk and the data edge at d stepped across it:
    in cycle k the data source's edge comes -SAMPLER_SPAN + k SAMPLER_STEP after the clock
    source's, and falls half a period later"""
    clock = (f"pulse(0 {{vdd}} {SAMPLER_FIRST:.6e} 30p 30p {SAMPLER_PERIOD / 2 - 30e-12:.6e} "
             f"{SAMPLER_PERIOD:.6e})")
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = SAMPLER_FIRST + k * SAMPLER_PERIOD - SAMPLER_SPAN + k * SAMPLER_STEP
        fall = rise + SAMPLER_PERIOD / 2
        points += [(rise, 0.0), (rise + 30e-12, vdd), (fall, vdd), (fall + 30e-12, 0.0)]
    data = "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"
    stop = SAMPLER_FIRST + cycles * SAMPLER_PERIOD
    return (spice.reference_driver(clock, "clk") + data_driver(data, "d") + [
        "",
        "* sampler into the logic's input, its SR latch started with q low",
        "xsamp clk d q vdd 0 fagus_sampler",
        "Cq q 0 2f",
        "Cw_q q 0 {cwire}",
        f".ic v(q)=0 v(xsamp.qb)={vdd:.6g}",
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 2p",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run"]), stop


def sampler_decisions(t, clk, d, q, vdd):
    """(d edge minus clk edge, q after that clock edge) for each clock edge that has a data
    edge within half a period of it"""
    clock = measure.crossings(t, clk, vdd / 2, "rise")
    data = measure.crossings(t, d, vdd / 2, "rise")
    pairs = []
    for edge in clock:
        if edge + SAMPLER_READ > t[-1] or data.size == 0:
            continue
        nearest = data[numpy.argmin(numpy.abs(data - edge))]
        if abs(nearest - edge) > SAMPLER_PERIOD / 4:
            continue
        level = float(numpy.interp(edge + SAMPLER_READ, t, q))
        if min(level, vdd - level) > 0.1 * vdd:
            raise BlockError(f"sampler: q at {level:.3f} V {SAMPLER_READ * 1e9:.1f} ns after the "
                             f"clock edge at {edge * 1e9:.3f} ns, not a logic level")
        pairs.append((float(nearest - edge), int(level > vdd / 2)))
    return pairs


def sampler_offset(pairs):
    """The data edge's time after the clock edge at which q flips: q is 1 (d seen high) for
    data edges up to the offset and 0 after it, as in fagus_sampler_rnm. The decisions, in order
    of the data edge, must flip from 1 to 0 exactly once; the offset is the midpoint of the last
    1 and the first 0."""
    if len(pairs) < 2:
        raise BlockError(f"sampler: {len(pairs)} decisions, at least 2 needed")
    pairs = sorted(pairs)
    levels = [q for _, q in pairs]
    flips = [k for k in range(1, len(levels)) if levels[k] != levels[k - 1]]
    if len(flips) != 1 or levels[0] != 1:
        raise BlockError("sampler: q does not flip once from 1 to 0 as the data edge moves later: "
                         + " ".join(f"{dt * 1e12:+.1f}:{q}" for dt, q in pairs))
    k = flips[0]
    return 0.5 * (pairs[k - 1][0] + pairs[k][0])


def sampler_offset_run(sim):
    """The sampler's offset at this corner: one run with the data edge stepped across the clock
    edge (sampler_offset_deck), in seconds; and the decisions"""
    cycles = int(round(2 * SAMPLER_SPAN / SAMPLER_STEP)) + 1
    lines, _ = sampler_offset_deck(sim.vdd, cycles)
    lines += [f"wrdata {sim.workdir}/sampler.txt v(clk) v(d) v(q)", "quit", ".endc"]
    run_deck(sim, "sampler", lines)
    data = measure.read_wrdata(sim.workdir / "sampler.txt", ["time", "v(clk)", "v(d)", "v(q)"])
    pairs = sampler_decisions(data["time"], data["v(clk)"], data["v(d)"], data["v(q)"], sim.vdd)
    if len(pairs) != cycles:
        raise BlockError(f"sampler: {len(pairs)} decisions read of {cycles} cycles")
    return sampler_offset(pairs), pairs


# ---------------------------------------------------------------- references and pump ratios

def vref_point(sim):
    """vcm, vwlo and vwhi from fagus_vref's operating point at this corner, unloaded but for the
    wire"""
    lines = ["", "* reference ladder and vcm buffer",
             "xvref vcm vwlo vwhi vdd 0 fagus_vref"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("vcm", "vwlo", "vwhi")]
    values = sim.solve("vref", lines, prefixes=("xvref.",), nets=("vcm", "vwlo", "vwhi"))
    if values is None or any(net not in values for net in ("vcm", "vwlo", "vwhi")):
        raise BlockError("vref: no operating point of fagus_vref")
    return {net: values[net] for net in ("vcm", "vwlo", "vwhi")}


def dn_ratios(table, code):
    """Each pump's down current over its up current at one trim code, from pump_currents' table
    (currents positive into the output): (proportional, integral)"""
    ratios = []
    for k, name in enumerate(("proportional", "integral")):
        up, dn = table["up"][code][k], -table["dn"][code][k]
        if up <= 0 or dn <= 0:
            raise BlockError(f"{name} pump at trim {code}: up {up:.3e} A and down {dn:.3e} A "
                             "must both be positive")
        ratios.append(dn / up)
    return tuple(ratios)
