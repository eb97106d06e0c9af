#!/usr/bin/env python3
"""FAGUS tuning curves: the oscillator bench's band table at tt and at the corners that bound the
range, frequency against vi over the vi window"""

import argparse
import math
import pathlib
import re
import sys

BANDS = 16
TARGETS_GHZ = (4.0, 5.0)
HEADER = re.compile(r"^vco:\s+band\s+low GHz\s+hold GHz\s+high GHz\s+below %\s+above %\s+half step %\s*$")
ROW = re.compile(r"^vco:\s+(\d+)" + r"\s+(\S+)" * 6 + r"\s*$")
WINDOW = re.compile(r"^vco: band (\d+): hold .*; vwlo (\S+) V, vcm (\S+) V, vwhi (\S+) V$")
FIGURE = re.compile(r"^(fmin_ghz|fmax_ghz) = (\S+)$", flags=re.M)
# the table prints four decimals; the figures six significant digits
TABLE_ROUNDING_GHZ = 1e-4


class TuningError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TuningError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TuningError(f"{what}: {value} is not finite")
    return value


def parse_log(text, source="log"):
    """Band table and vi window of one vco bench log.

    Returns dict(bands=[(low, hold, high) GHz] for bands 0-15, vwlo, vcm, vwhi in V).
    The table must stand once, with one row for each band in order right below its header."""
    lines = text.splitlines()
    headers = [k for k, line in enumerate(lines) if HEADER.match(line)]
    if len(headers) != 1:
        raise TuningError(f"{source}: {len(headers)} band table headers, not one")
    bands = []
    for band in range(BANDS):
        k = headers[0] + 1 + band
        if k >= len(lines):
            raise TuningError(f"{source}: the band table ends before band {band}")
        found = ROW.match(lines[k])
        if not found:
            raise TuningError(f"{source}: line {k + 1} is not a row of the band table (band {band} "
                              f"expected): {lines[k]!r}")
        if int(found.group(1)) != band:
            raise TuningError(f"{source}: line {k + 1} is band {found.group(1)}, band {band} expected")
        values = [number(found.group(n), f"{source}: band {band} column {n}") for n in range(2, 8)]
        low, hold, high = values[:3]
        if not 0 < low < hold < high:
            raise TuningError(f"{source}: band {band} does not rise with vi: {low} {hold} {high} GHz")
        bands.append((low, hold, high))
    # a row after the sixteenth would be a band the plot leaves out
    k = headers[0] + 1 + BANDS
    if k < len(lines) and ROW.match(lines[k]):
        raise TuningError(f"{source}: the band table has more than {BANDS} rows")
    windows = [WINDOW.match(line) for line in lines]
    windows = [w for w in windows if w]
    if len(windows) != 1:
        raise TuningError(f"{source}: {len(windows)} lines giving vwlo, vcm and vwhi, not one")
    vwlo, vcm, vwhi = (number(windows[0].group(n), f"{source}: {name}")
                       for n, name in ((2, "vwlo"), (3, "vcm"), (4, "vwhi")))
    if not 0 < vwlo < vcm < vwhi:
        raise TuningError(f"{source}: vi window not in order: vwlo {vwlo}, vcm {vcm}, vwhi {vwhi} V")
    # the bench's own range figures must be the table's ends
    figures = dict()
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise TuningError(f"{source}: {name} printed twice")
        figures[name] = number(value, f"{source}: {name}")
    for name, table in (("fmin_ghz", bands[0][0]), ("fmax_ghz", bands[-1][2])):
        if name not in figures:
            raise TuningError(f"{source}: no {name} figure")
        if abs(figures[name] - table) > TABLE_ROUNDING_GHZ:
            raise TuningError(f"{source}: {name} = {figures[name]} but the band table gives {table}")
    return dict(bands=bands, vwlo=vwlo, vcm=vcm, vwhi=vwhi)


def read_run(folder):
    """One corner's run folder of the vco bench: its corner (the header's first line, which must
    be the folder's name) and its parsed log."""
    folder = pathlib.Path(folder)
    try:
        header = (folder / "header.spice").read_text().splitlines()
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise TuningError(f"{folder}: {error.strerror}: {error.filename}") from None
    found = re.match(r"^\* (\w+)\s*$", header[0]) if header else None
    if not found:
        raise TuningError(f"{folder}/header.spice: no corner name on its first line")
    corner = found.group(1)
    if corner != folder.name:
        raise TuningError(f"{folder}: the header is corner {corner}, the folder {folder.name}")
    return corner, parse_log(text, f"{corner}/command.log")


def bounding_corners(runs):
    """(worst fmin corner, worst fmax corner): the highest band 0 low and the lowest band 15 high.
    Ties go to the first name in alphabetical order, whatever order the runs come in."""
    if not runs:
        raise TuningError("no runs")
    names = sorted(runs)
    fmin = max(names, key=lambda c: (runs[c]["bands"][0][0], -names.index(c)))
    fmax = min(names, key=lambda c: (runs[c]["bands"][-1][2], names.index(c)))
    return fmin, fmax


def spread(values, gap):
    """Label heights: the values in order, moved apart to at least gap, each as near its own as the
    others allow"""
    order = sorted(range(len(values)), key=lambda k: values[k])
    placed = [values[k] for k in order]
    for k in range(1, len(placed)):
        placed[k] = max(placed[k], placed[k - 1] + gap)
    # centre the pushed-up stack on the values it stands for
    shift = (sum(placed) - sum(values)) / len(values)
    placed = [p - shift for p in placed]
    for k in range(1, len(placed)):
        placed[k] = max(placed[k], placed[k - 1] + gap)
    heights = [0.0] * len(values)
    for k, p in zip(order, placed):
        heights[k] = p
    return heights


def plot(runs, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    if "tt" not in runs:
        raise TuningError("no tt run")
    fmin, fmax = bounding_corners(runs)
    roles = {"tt": ["typical"]}
    roles.setdefault(fmin, []).append(
        f"highest fmin, {runs[fmin]['bands'][0][0]:.2f} GHz\n(band 0, vi low)")
    roles.setdefault(fmax, []).append(
        f"lowest fmax, {runs[fmax]['bands'][-1][2]:.2f} GHz\n(band 15, vi high)")
    corners = list(roles)
    figure, axes = pyplot.subplots(1, len(corners), figsize=(9.0, 5.6), dpi=80, sharey=True,
                                   squeeze=False)
    low = min(runs[c]["bands"][0][0] for c in corners)
    high = max(runs[c]["bands"][-1][2] for c in corners)
    margin = 0.04 * (high - low)
    colours = pyplot.get_cmap("viridis")
    for axis, corner in zip(axes[0], corners):
        run = runs[corner]
        vi = (run["vwlo"], run["vcm"], run["vwhi"])
        ends = spread([points[-1] for points in run["bands"]], 0.03 * (high - low))
        for band, points in enumerate(run["bands"]):
            colour = colours(0.9 * band / (BANDS - 1))
            axis.plot(vi, points, "o-", color=colour, lw=1.2, ms=3)
            axis.text(vi[-1] + 0.004, ends[band], str(band), fontsize=7, va="center", color=colour)
        for target in TARGETS_GHZ:
            axis.axhline(target, color="red", lw=0.8, ls="--")
        axis.axvline(run["vcm"], color="0.6", lw=0.6, ls=":")
        axis.set_xlim(vi[0] - 0.01, vi[-1] + 0.03)
        axis.set_ylim(low - margin, high + margin)
        axis.set_title(f"{corner}: " + "; ".join(roles[corner]), fontsize=8)
        axis.set_xlabel(f"vi (V): vwlo {run['vwlo']:.3f}, vcm {run['vcm']:.3f}, "
                        f"vwhi {run['vwhi']:.3f}", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0][0].set_ylabel("ring frequency (GHz); labels: band", fontsize=8)
    axes[0][0].plot([], [], color="red", lw=0.8, ls="--", label="4.0 and 5.0 GHz")
    axes[0][0].plot([], [], color="0.6", lw=0.6, ls=":", label="hold level, vi = vcm")
    axes[0][0].legend(loc="upper left", fontsize=7)
    figure.suptitle("FAGUS ring tuning curves: 16 bands over the vi window (vi low, hold at vcm, "
                    f"high)\n{caption}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="the vco bench's run folders, one per corner")
    parser.add_argument("--run", required=True,
                        help='the run, as bench, commit and day: "oscillator bench, clean-clone CI '
                             'run on 603c7ea, 23 December 2026"')
    parser.add_argument("--out", required=True, help="the PNG to write")
    options = parser.parse_args()
    # the caption names the run, never a machine's path
    if "/" in options.run or "\\" in options.run:
        print("plot_tuning: --run names the bench, commit and day, not a path", file=sys.stderr)
        return 2
    try:
        runs = {}
        for folder in options.folders:
            corner, run = read_run(folder)
            if corner in runs:
                raise TuningError(f"corner {corner} given twice")
            runs[corner] = run
        corners = plot(runs, options.out, options.run)
    except TuningError as error:
        print(f"plot_tuning: FAILED: {error}", file=sys.stderr)
        return 1
    for corner in sorted(runs):
        bands = runs[corner]["bands"]
        print(f"plot_tuning: {corner}: band 0 low {bands[0][0]:.4f} GHz, band 15 high "
              f"{bands[-1][2]:.4f} GHz")
    print(f"plot_tuning: drew {', '.join(corners)} in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
