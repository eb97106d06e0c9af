#!/usr/bin/env python3
"""FAGUS lock transient plot"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

TREF = 4e-9
TITLES = {
    "settle": "settling run of the loop bench until settled (schematic pumps, PFD,\nfilter and bias; behavioural oscillator and divider)",
    "check": "check run of the loop bench (whole transistor core, ten cycles\nfrom its settled state in reset)",
    "full": "whole transistor loop (make loop-full), schematic",
}


def main():
    if len(sys.argv) not in (3, 4) or sys.argv[3:] and sys.argv[3] not in TITLES:
        print("usage: plot_lock.py RUN_FOLDER OUTPUT.png [settle|check|full]", file=sys.stderr)
        return 2
    run = pathlib.Path(sys.argv[1])
    which = sys.argv[3] if len(sys.argv) == 4 else "settle"
    data = measure.read_wrdata(run / f"{which}.txt", ["time", "v(ref_in)", "v(fb)", "v(xcore.vp)",
                                                      "v(xcore.vi)"])
    t = data["time"]
    vdd = float(numpy.max(data["v(ref_in)"]))

    # phase error per reference cycle
    ref_edges = measure.crossings(t, data["v(ref_in)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    pairs = measure.phase_errors(ref_edges, fb_edges, TREF)
    times = numpy.array([p[0] for p in pairs])
    errors = numpy.array([p[1] for p in pairs])

    print(f"plot_lock: {len(pairs)} reference cycles from {run}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.plot(t * 1e9, data["v(xcore.vp)"], label="vp", linewidth=0.6)
    top.plot(t * 1e9, data["v(xcore.vi)"], label="vi", linewidth=1.2)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(times * 1e9, errors * 1e12, ".-", markersize=3, linewidth=0.6)
    bottom.axhspan(-20, 20, color="green", alpha=0.1)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"FAGUS at {run.name}: {TITLES[which]}", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"plot_lock: wrote {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
