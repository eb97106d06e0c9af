"""Waveform measurements."""

import math
import re
import warnings

import numpy


class MeasureError(Exception):
    pass


def read_wrdata(path, names=None):
    # read header
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty file or blank header line")
            if header[0] != "time":
                raise MeasureError(
                    f"{path}: no header (first line starts with {header[0]!r}, not 'time');"
                    " write with 'set wr_singlescale' and 'set wr_vecnames'"
                )
            if len(set(header)) != len(header):
                raise MeasureError(f"{path}: repeated vector names in header {header}")
            # parse rows, fast path
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", UserWarning)
                    table = numpy.loadtxt(handle, ndmin=2, comments=None, dtype=float)
            except ValueError:
                table = None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error.reason})") from error
    # locate the bad row
    if table is None:
        _raise_bad_row(path, len(header))
    if table.size == 0:
        raise MeasureError(f"{path}: header but no data rows")
    if table.shape[1] != len(header):
        raise MeasureError(
            f"{path}: rows have {table.shape[1]} columns, header names {len(header)}"
        )
    if not numpy.all(numpy.isfinite(table)):
        row, column = numpy.argwhere(~numpy.isfinite(table))[0]
        raise MeasureError(
            f"{path}: non-finite value in {header[column]!r} at data row {row + 1}"
        )
    # check time order
    steps = numpy.diff(table[:, 0])
    if numpy.any(steps < 0):
        row = int(numpy.argmax(steps < 0)) + 2
        raise MeasureError(f"{path}: time goes backwards at data row {row}")
    vectors = {name: table[:, index].copy() for index, name in enumerate(header)}
    # check requested names
    for name in names or ():
        if name not in vectors:
            raise MeasureError(
                f"{path}: vector {name!r} missing (file has {', '.join(header)})"
            )
    return vectors


def _raise_bad_row(path, width):
    with open(path, encoding="ascii") as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, header names {width}"
                )
            try:
                [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: row does not parse: {line.strip()!r}") from error
    raise MeasureError(f"{path}: rows do not parse")


def _series(t, v):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size == 0:
        raise MeasureError("empty waveform")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasureError("non-finite sample in waveform")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasureError("time goes backwards in waveform")
    return t, v


def _edges(edges, what):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} edges are not a flat list")
    if edges.size == 0:
        raise MeasureError(f"no {what} edges")
    if not numpy.all(numpy.isfinite(edges)):
        raise MeasureError(f"non-finite {what} edge")
    if numpy.any(numpy.diff(edges) < 0):
        raise MeasureError(f"{what} edges are not in time order")
    return edges


def _window(edges, start, stop):
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    if low > high:
        raise MeasureError(f"window start {start} is after stop {stop}")
    return edges[(edges >= low) & (edges <= high)]


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v)
    # classify samples against level
    above = v >= level
    if edge == "rise":
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])
    # interpolate inside each step
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None):
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 3:
        raise MeasureError(
            f"{rises.size} rising crossings of {level} in window, need 3 for a frequency"
        )
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(t, v, level, start=None, stop=None):
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasureError(
            f"{max(rises.size - 1, 0)} full periods in window, need 2 for a duty cycle"
        )
    # pair each period with its fall
    index = numpy.searchsorted(falls, rises[:-1], side="left")
    if numpy.any(index >= falls.size):
        raise MeasureError("period without a falling crossing")
    high = falls[index] - rises[:-1]
    period = numpy.diff(rises)
    if numpy.any(high > period):
        raise MeasureError("period without a falling crossing")
    return float(numpy.mean(high / period))


def phase_errors(ref_edges, fb_edges, period):
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"reference period must be positive, not {period}")
    # find nearest feedback edge
    after = numpy.minimum(numpy.searchsorted(fb_edges, ref_edges), fb_edges.size - 1)
    before = numpy.maximum(after - 1, 0)
    late = numpy.abs(fb_edges[after] - ref_edges) < numpy.abs(fb_edges[before] - ref_edges)
    nearest = numpy.where(late, after, before)
    errors = fb_edges[nearest] - ref_edges
    # keep matched edges
    return [
        (float(ref), float(error))
        for ref, error in zip(ref_edges, errors)
        if abs(error) <= period / 2
    ]


def counts_per_cycle(clock_edges, fb_edges):
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} feedback edges, need 2 for a cycle count")
    fb_edges = _edges(fb_edges, "feedback")
    clock_edges = _edges(clock_edges, "clock")
    # a partial first cycle would read as a miscount
    if clock_edges[0] > fb_edges[0]:
        raise MeasureError(
            "clock edges start after the first feedback edge; drop that feedback edge"
        )
    # count edges in [fb_k, fb_k+1)
    positions = numpy.searchsorted(clock_edges, fb_edges, side="left")
    return numpy.diff(positions).astype(int)


def settling_time(times, errors, tolerance):
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError(f"times and errors shapes differ: {times.shape} and {errors.shape}")
    if times.size == 0:
        raise MeasureError("no errors to settle")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(errors))):
        raise MeasureError("non-finite time or error")
    if not (math.isfinite(tolerance) and tolerance >= 0):
        raise MeasureError(f"tolerance must be non-negative, not {tolerance}")
    # find last excursion
    outside = numpy.flatnonzero(numpy.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        raise MeasureError(
            f"not settled: last error {errors[-1]:.4g} is outside +/-{tolerance:.4g}"
        )
    return float(times[outside[-1] + 1])


def average_power(t, current, vdd, start, stop):
    t, current = _series(t, current)
    if not start < stop:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window [{start}, {stop}] lies outside the waveform [{t[0]}, {t[-1]}]"
        )
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"{numpy.count_nonzero(inside)} samples in window, need 2")
    # add window ends by interpolation
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(
        ([numpy.interp(start, t, current)], current[inside], [numpy.interp(stop, t, current)])
    )
    # integrate by trapezoids
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    return float(vdd * charge / (stop - start))


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise MeasureError("no values to choose the worst from")
    keys = [key(value) for value in values]
    if any(isinstance(k, float) and math.isnan(k) for k in keys):
        raise MeasureError("NaN among the values")
    return values[max(range(len(values)), key=keys.__getitem__)]


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    """Figures printed as 'name = number', one a line. Any other non-empty line, a name printed
    twice or no figure at all is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"line {number} is not 'name = number': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise MeasureError(f"{name} is printed twice")
        figures[name] = value
    if not figures:
        raise MeasureError("no figure printed")
    return figures
