#!/usr/bin/env python3
"""FAGUS CML 2/3 cell margins, for the report with its wire loads doubled (doc/cml_wire.md)"""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider  # noqa: E402
import measure  # noqa: E402

# Each margin is found by a fixed count of runs: a ladder walked from its first rung while the cell
# divides right, by 2 and by 3 (both must hold), and the first failure ends it.
FMAX_LADDER = (6.5, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)       # GHz, upward
FMIN_LADDER = (2.0, 1.5, 1.0, 0.5)                                  # GHz, downward
SWING_GHZ = 6.5
SWING_LADDER = (0.40, 0.30, 0.20, 0.15, 0.10, 0.07, 0.05, 0.035)   # V peak to peak, each input
DELAY_GHZ = 5.0
SETTLE_PERIODS = 4      # input periods after the release left to settle
OUTPUT_PERIODS = 4      # output periods run after them; the ratio needs at least two
SELF_TIME = 6e-9        # the self-oscillation run; its last SELF_WINDOW is measured
SELF_WINDOW = 4e-9
SELF_EDGES = 3          # fewer output edges than this in the window: no self-oscillation


class WireError(Exception):
    pass


def log(message):
    print(f"cml_wire: {message}", file=sys.stderr, flush=True)


def output_ratio(t, outp, outn, freq, after):
    """Output periods, in input periods, between rising crossings of outp - outn after `after`."""
    edges = measure.crossings(t, numpy.asarray(outp) - numpy.asarray(outn), 0.0, "rise")
    edges = edges[edges > after]
    if edges.size < 2:
        return numpy.array([])
    return numpy.diff(edges) * freq


def divides_by(ratios, divide, tolerance=0.25):
    """True when there are at least two output periods and each is `divide` input periods."""
    ratios = numpy.asarray(ratios, dtype=float)
    return ratios.size >= 2 and bool(numpy.all(numpy.abs(ratios - divide) <= tolerance))


def clock_to_output(t, inp, inn, outp, outn, after):
    """Mean delay from each rising crossing of the output (outp - outn) back to the latest rising
    crossing of the input (inp - inn) before it."""
    clock = measure.crossings(t, numpy.asarray(inp) - numpy.asarray(inn), 0.0, "rise")
    out = measure.crossings(t, numpy.asarray(outp) - numpy.asarray(outn), 0.0, "rise")
    out = out[out > after]
    delays = []
    for edge in out:
        before = clock[clock < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasureError("no output edge follows an input edge")
    return float(numpy.mean(delays))


def self_frequency(t, outp, outn, start, stop, least=SELF_EDGES):
    """Frequency of outp - outn between start and stop, or 0.0 with fewer than `least` rising
    crossings (the cell does not oscillate)."""
    edges = measure.crossings(t, numpy.asarray(outp) - numpy.asarray(outn), 0.0, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < least:
        return 0.0
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def walk(ladder, passes):
    """The last rung of the ladder that passes, walking from the first while they pass, or None
    when the first fails; and the rungs tried."""
    tried, best = {}, None
    for rung in ladder:
        tried[rung] = bool(passes(rung))
        if not tried[rung]:
            break
        best = rung
    return best, tried


class Cell:
    def __init__(self, bench):
        self.bench = bench
        # the swing ladder's and the self-oscillation's mid level: the ring's at SWING_GHZ
        self.mid = 0.5 * sum(bench.levels(SWING_GHZ * 1e9))

    def run(self, name, freq, divide, low, high, source=None, periods=None):
        bench = self.bench
        if periods is None:
            periods = SETTLE_PERIODS + OUTPUT_PERIODS * divide + 1

        def build(method, cap, cshunt, start):
            return divider.cell_deck(bench.header, bench.netlist, freq, low, high, f"{name}.txt",
                                     method, bench.max_step(freq, cap), cshunt, name, divide,
                                     periods, source, converter=True)[0]
        _, release, stop = divider.cell_deck(bench.header, bench.netlist, freq, low, high,
                                             f"{name}.txt", *divider.ATTEMPTS[0], name, divide,
                                             periods, source, converter=True)
        vectors = ["v(outp)", "v(outn)", "v(rst)", "v(cmlp)", "v(cmln)", "i(vddcml)"]
        data, _ = bench.simulate(name, build, stop, vectors)
        return data, release, stop

    def divides(self, ghz, low, high, tag):
        """Divides right by 2 and by 3 at ghz with the source from low to high."""
        freq = ghz * 1e9
        for divide in (2, 3):
            name = f"{tag}_{ghz:g}ghz_by{divide}".replace(".", "p")
            data, release, _ = self.run(name, freq, divide, low, high)
            ratios = output_ratio(data["time"], data["v(cmlp)"], data["v(cmln)"], freq,
                                  release + SETTLE_PERIODS / freq)
            right = divides_by(ratios, divide)
            log(f"{name}: output periods {numpy.round(ratios, 2).tolist()} input periods: "
                f"{'right' if right else 'WRONG'}")
            if not right:
                return False
        return True

    def swing(self, volts):
        return self.divides(SWING_GHZ, self.mid - volts / 2, self.mid + volts / 2,
                            f"swing{volts * 1e3:.0f}mv")

    def self_oscillation(self):
        """Both inputs held at the ring's mid level: the cell's own frequency after the reset."""
        source = ["* both inputs at the ring's mid level through the source resistance",
                  f"Vsrc src 0 {self.mid:.6g}",
                  f"Rsrcp src outp {divider.SOURCE_OHM}",
                  f"Rsrcn src outn {divider.SOURCE_OHM}",
                  f"Cw_outp outp 0 {divider.SOURCE_WIRE}",
                  f"Cw_outn outn 0 {divider.SOURCE_WIRE}"]
        # a 10 GHz frame: release at 0.25 ns, SELF_TIME in all
        freq = 10e9
        periods = round(SELF_TIME * freq) - 2.5
        data, _, stop = self.run("self", freq, 2, self.mid, self.mid, source, periods)
        return self_frequency(data["time"], data["v(cmlp)"], data["v(cmln)"],
                              stop - SELF_WINDOW, stop)

    def delay_and_power(self):
        freq = DELAY_GHZ * 1e9
        data, release, stop = self.run("delay", freq, 2, *self.bench.levels(freq))
        t = data["time"]
        first = release + SETTLE_PERIODS / freq
        last = first + numpy.floor((stop - first) * freq) / freq
        delay = clock_to_output(t, data["v(outp)"], data["v(outn)"], data["v(cmlp)"],
                                data["v(cmln)"], first)
        power = divider.cml_power(t, data["i(vddcml)"], self.bench.vdd, first, last)
        return delay, power


def main():
    start_cpu = divider.child_cpu_seconds()
    workdir, header, netlist, corner, vdd, cmlwire = divider.environment("cml_wire")
    try:
        # the source's levels at each frequency are the ring's at the corner (divider.Swing)
        swing, _ = divider.measured_swing(workdir, header, netlist, vdd)
        bench = divider.Bench(workdir, header, netlist, vdd, swing)
        log(f"corner {corner}, vdd {vdd:g} V, cmlwire {cmlwire}: the CML cell into the converter, "
            f"clipped sine at the ring's levels through {divider.SOURCE_OHM} ohm")
        cell = Cell(bench)
        self_ghz = cell.self_oscillation() * 1e-9
        delay, power = cell.delay_and_power()
        fmax, tried_high = walk(FMAX_LADDER, lambda f: cell.divides(f, *bench.levels(f * 1e9),
                                                                    "fmax"))
        fmin, tried_low = walk(FMIN_LADDER, lambda f: cell.divides(f, *bench.levels(f * 1e9),
                                                                   "fmin"))
        swing, tried_swing = walk(SWING_LADDER, cell.swing)
    except (divider.BenchError, divider.spice.BenchError, measure.MeasureError) as error:
        log(f"FAILED: {error}")
        return 1
    for label, tried in (("GHz up", tried_high), ("GHz down", tried_low), ("V at 6.5 GHz", tried_swing)):
        log(f"{label}: " + ", ".join(f"{k:g} {'right' if ok else 'WRONG'}" for k, ok in tried.items()))
    if fmax is None or fmin is None or swing is None:
        log("FAILED: the first rung of a ladder does not divide right")
        return 1
    print(f"self_osc_ghz = {self_ghz:.4g}")
    print(f"cell_fmax_ghz = {fmax:g}")
    print(f"cell_fmin_ghz = {fmin:g}")
    print(f"min_swing_mv = {swing * 1e3:.4g}")
    print(f"delay_ps = {delay * 1e12:.4g}")
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"cpu_s = {divider.child_cpu_seconds() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
