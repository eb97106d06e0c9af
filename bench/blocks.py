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

def pfd_reset_width(sim):
    """Width of the up and dn overlap pulse with ref and fb edges together"""
    vdd = sim.vdd
    period = 4e-9
    lines = ["",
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
             f".tran 1p {1e-9 + 3 * period:.4e} 0 1p",
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             "run",
             f"wrdata {sim.workdir}/pfd.txt v(up) v(dn)",
             "quit",
             ".endc"]
    run_deck(sim, "pfd", lines)
    data = measure.read_wrdata(sim.workdir / "pfd.txt", ["time", "v(up)", "v(dn)"])
    t = data["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(t, data[name], vdd / 2, "rise")
        falls = measure.crossings(t, data[name], vdd / 2, "fall")
        rises = rises[rises > 1e-9 + period]
        if len(rises) == 0:
            raise BlockError(f"pfd: no {name} pulse")
        later = falls[falls > rises[0]]
        if len(later) == 0:
            raise BlockError(f"pfd: {name} never falls")
        widths.append(later[0] - rises[0])
    return float(max(widths))
