"""FAGUS loop model"""

# Oscillator gains are in Hz/V throughout. The phase detector and pump give Ip/(2 pi) per radian and
# the oscillator 2 pi Kv rad/s per volt, so the two factors of 2 pi cancel and
#
#     L(s) = [Kvp Ip Rp / (1 + s/wp) + Kvi Ii / (s Ci)] / (N s)
#     wc = Kvp Ip Rp / N,   wz = Kvi Ii / (Ci Kvp Ip Rp),   wp = 1 / (Rp Cp)
#
# with Kv in Hz/V and every w in rad/s.

import math

import numpy
from scipy import linalg, optimize

FREF = 250e6
NDIV_RANGE = (16, 20)
TRIM_BASE = 12
TRIM_CODES = 32
II_RATIO = 2.5
CAL_WINDOW = 1024
CAL_TARGET = 84
BW_LIMITS_MHZ = (6.0, 12.0)


class LoopError(Exception):
    pass


def nominal(rscale=1.0, cscale=1.0):
    """The typical-corner loop at N = 20 and trim 16, with the passives' spread applied."""
    return dict(kvp_hz_per_v=7.40e9, kvi_hz_per_v=2.16e9, iu_a=25.5e-6 / (TRIM_BASE + 16), trim=16,
                ii_ratio=II_RATIO, rp_ohm=4e3 * rscale, cp_f=0.6e-12 * cscale,
                ci_f=5e-12 * cscale, ndiv=20, fref_hz=FREF)


def _number(params, key):
    try:
        value = float(params[key])
    except KeyError:
        raise LoopError(f"loop parameter {key} is missing") from None
    except (TypeError, ValueError):
        raise LoopError(f"loop parameter {key} is not a number: {params[key]!r}") from None
    if not math.isfinite(value):
        raise LoopError(f"loop parameter {key} is not finite: {value}")
    return value


def _positive(params, key):
    value = _number(params, key)
    if value <= 0:
        raise LoopError(f"loop parameter {key} must be positive, not {value}")
    return value


def pump_currents(params):
    """Ip and Ii: given, or from the unit current and trim code, Ip = Iu (12 + trim), Ii = Ip/2.5"""
    if "ip_a" in params:
        ip = _positive(params, "ip_a")
    else:
        trim = _number(params, "trim")
        if trim != int(trim) or not 0 <= trim < TRIM_CODES:
            raise LoopError(f"trim code must be an integer 0..{TRIM_CODES - 1}, not {trim}")
        ip = _positive(params, "iu_a") * (TRIM_BASE + int(trim))
    if "ii_a" in params:
        ii = _positive(params, "ii_a")
    else:
        ii = ip / _positive(dict(params, ii_ratio=params.get("ii_ratio", II_RATIO)), "ii_ratio")
    return ip, ii


def gains(params):
    """The loop's named quantities in rad/s (wp infinite when Cp is zero)."""
    kvp = _positive(params, "kvp_hz_per_v")
    kvi = _number(params, "kvi_hz_per_v")
    if kvi < 0:
        raise LoopError(f"loop parameter kvi_hz_per_v must not be negative, not {kvi}")
    rp = _positive(params, "rp_ohm")
    cp = _number(params, "cp_f")
    if cp < 0:
        raise LoopError(f"loop parameter cp_f must not be negative, not {cp}")
    ci = _positive(params, "ci_f")
    ndiv = _positive(params, "ndiv")
    ip, ii = pump_currents(params)
    wc = kvp * ip * rp / ndiv
    wz = kvi * ii / (ci * kvp * ip * rp)
    wp = math.inf if cp == 0 else 1.0 / (rp * cp)
    return dict(kvp=kvp, kvi=kvi, ip=ip, ii=ii, rp=rp, cp=cp, ci=ci, ndiv=ndiv,
                fref=_positive(dict(params, fref_hz=params.get("fref_hz", FREF)), "fref_hz"),
                wc=wc, wz=wz, wp=wp)


def _frequencies(f):
    f = numpy.asarray(f, dtype=float)
    if numpy.any(~numpy.isfinite(f)) or numpy.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def proportional_impedance(s, g):
    return g["rp"] / (1 + s / g["wp"])


def open_loop(f, params):
    """L(j 2 pi f)"""
    g = gains(params)
    s = 2j * math.pi * _frequencies(f)
    proportional = g["kvp"] * g["ip"] * proportional_impedance(s, g)
    integral = g["kvi"] * g["ii"] / (s * g["ci"])
    return (proportional + integral) / (g["ndiv"] * s)


def closed_loop(f, params):
    """Reference-to-output phase transfer L/(1+L), per unit of N, and the ring's 1/(1+L)."""
    gain = open_loop(f, params)
    return gain / (1 + gain), 1 / (1 + gain)


def _magnitude(f, params):
    return float(abs(closed_loop(f, params)[0]))


def bandwidth_hz(params, f_low=1e3, f_high=1e10):
    """Highest frequency where |L/(1+L)| is 1/sqrt(2)."""
    grid = numpy.geomspace(f_low, f_high, 4001)
    level = 1 / math.sqrt(2)
    above = numpy.flatnonzero(numpy.abs(closed_loop(grid, params)[0]) >= level)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("no -3 dB point of the closed loop inside 1 kHz-10 GHz")
    k = above[-1]
    return optimize.brentq(lambda f: _magnitude(f, params) - level, grid[k], grid[k + 1],
                           xtol=1e-6, rtol=1e-12)


def peaking_db(params, f_low=1e3, f_high=1e10):
    """Largest |L/(1+L)| in dB (0 when the response never rises above 1)."""
    grid = numpy.geomspace(f_low, f_high, 4001)
    magnitude = numpy.abs(closed_loop(grid, params)[0])
    k = int(numpy.argmax(magnitude))
    if 0 < k < grid.size - 1:
        best = optimize.minimize_scalar(lambda x: -_magnitude(math.exp(x), params),
                                        bounds=(math.log(grid[k - 1]), math.log(grid[k + 1])),
                                        method="bounded", options=dict(xatol=1e-9))
        peak = max(magnitude[k], -best.fun)
    else:
        peak = magnitude[k]
    return max(0.0, 20 * math.log10(peak))


# ---------------------------------------------------------------- gain calibration

def calibration_count(params, trim, ndiv, window=CAL_WINDOW):
    """Expected count difference of the force up and down at Ip/4: W Kvp Ip Rp / (2 N fref)."""
    g = gains(dict(params, trim=trim, ndiv=ndiv))
    return window * g["kvp"] * g["ip"] * g["rp"] / (2 * ndiv * g["fref"])


def trim_search(counts, target=CAL_TARGET):
    """Trim code the logic keeps: codes upward from 0, the first whose count reaches target, or
    the one below when that is closer. Returns (code, reached)."""
    counts = [float(c) for c in counts]
    if not counts or any(not math.isfinite(c) for c in counts):
        raise LoopError("calibration counts must be a non-empty list of finite numbers")
    for code, count in enumerate(counts):
        if count >= target:
            if code > 0 and target - counts[code - 1] < count - target:
                return code - 1, True
            return code, True
    return len(counts) - 1, False


def trimmed(params, ndiv, window=CAL_WINDOW, target=CAL_TARGET):
    """Loop parameters at this N with the trim code the calibration picks."""
    counts = [calibration_count(params, code, ndiv, window) for code in range(TRIM_CODES)]
    code, reached = trim_search(counts, target)
    trimmed_params = {k: v for k, v in params.items() if k not in ("ip_a", "ii_a")}
    trimmed_params.update(trim=code, ndiv=ndiv)
    return trimmed_params, code, reached, counts[code]


def figures(params):
    """Bandwidth, peaking, trim and fc after trim at N = 16 and N = 20.

    Gains measured at 5.0 GHz serve both ratios unless kvp_n16_hz_per_v / kvi_n16_hz_per_v
    (or _n20_) are given.
    """
    if "iu_a" not in params:
        raise LoopError("loop parameter iu_a is missing: figures after trim need the unit current")
    result = {}
    bandwidths = {}
    for ndiv in NDIV_RANGE:
        at_n = dict(params)
        for key in ("kvp", "kvi"):
            override = f"{key}_n{ndiv}_hz_per_v"
            if override in params:
                at_n[f"{key}_hz_per_v"] = params[override]
        loop, code, reached, count = trimmed(at_n, ndiv)
        g = gains(loop)
        bandwidth = bandwidth_hz(loop)
        bandwidths[ndiv] = bandwidth
        result.update({f"bw_n{ndiv}_mhz": bandwidth / 1e6,
                       f"peaking_n{ndiv}_db": peaking_db(loop),
                       f"trim_n{ndiv}": code,
                       f"cal_fail_n{ndiv}": int(not reached),
                       f"cal_count_n{ndiv}": count,
                       f"fc_n{ndiv}_mhz": g["wc"] / (2 * math.pi) / 1e6,
                       f"wc_wz_n{ndiv}": g["wc"] / g["wz"] if g["wz"] > 0 else math.inf,
                       f"wp_wc_n{ndiv}": g["wp"] / g["wc"]})
    centre = sum(BW_LIMITS_MHZ) / 2
    result["bw_mhz"] = max((b / 1e6 for b in bandwidths.values()), key=lambda b: abs(b - centre))
    result["bw_low_mhz"] = min(bandwidths.values()) / 1e6
    result["bw_high_mhz"] = max(bandwidths.values()) / 1e6
    result["peaking_db"] = max(result[f"peaking_n{n}_db"] for n in NDIV_RANGE)
    result["trim"] = result["trim_n20"]
    result["fc_mhz"] = result["fc_n20_mhz"]
    return result


# ---------------------------------------------------------------- phase step

def phase_step_response(t, params, step_s, offset_hz=0.0):
    """Feedback edge minus reference edge, in seconds, after the reference edges move earlier by
    step_s at t = 0 (the first reference edge, so the error there is step_s). With offset_hz, the
    oscillator starts that far from N times the reference, as vi would put it there.

    Sampled form: each reference edge puts the charges Ip e and Ii e on Cp and Ci at once (the pulse
    is short against the reference period), and the filter and oscillator states are carried
    exactly between edges by the matrix exponential. Between edges the error is the feedback
    edge's timing as it would fall at that instant.
    """
    g = gains(params)
    t = numpy.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or numpy.any(~numpy.isfinite(t)) or numpy.any(t < 0):
        raise LoopError("times must be a non-empty list of finite, non-negative seconds")
    if numpy.any(numpy.diff(t) < 0):
        raise LoopError("times must be in order")
    if not math.isfinite(step_s):
        raise LoopError(f"phase step must be finite, not {step_s}")
    if not math.isfinite(offset_hz):
        raise LoopError(f"frequency offset must be finite, not {offset_hz}")
    period = 1.0 / g["fref"]
    scale = 1.0 / (g["ndiv"] * g["fref"])
    # states: vp (about vcm), vi (about lock), feedback timing error in seconds
    if g["cp"] > 0:
        a = numpy.array([[-1 / (g["rp"] * g["cp"]), 0, 0],
                         [0, 0, 0],
                         [-g["kvp"] * scale, -g["kvi"] * scale, 0]])
        kick = numpy.array([g["ip"] / g["cp"], g["ii"] / g["ci"], 0.0])
    else:
        # no Cp: vp is Ip Rp only while the pump is on, so its charge moves the edge at once
        a = numpy.array([[0, 0, 0],
                         [0, 0, 0],
                         [0, -g["kvi"] * scale, 0]])
        kick = numpy.array([0.0, g["ii"] / g["ci"], -g["kvp"] * g["ip"] * g["rp"] * scale])
    one_cycle = linalg.expm(a * period)

    # states just before each edge
    edges = int(math.floor(t[-1] / period + 1e-3)) + 1
    before = numpy.empty((edges, 3))
    if offset_hz and g["kvi"] == 0:
        raise LoopError("a frequency offset needs a gain to vi, and kvi_hz_per_v is 0")
    state = numpy.array([0.0, offset_hz / g["kvi"] if offset_hz else 0.0, step_s])
    for k in range(edges):
        before[k] = state
        state = one_cycle @ (state + kick * state[2])

    # the sampled error at an edge (measured edges land within a thousandth of a period of
    # k/fref), the carried state between edges
    errors = numpy.empty_like(t)
    for index, time in enumerate(t):
        k = int(math.floor(time / period + 1e-3))
        since = time - k * period
        if since <= 1e-3 * period:
            errors[index] = before[k, 2]
        else:
            after = before[k] + kick * before[k, 2]
            errors[index] = (linalg.expm(a * since) @ after)[2]
    return errors


def sampled_step_errors(cycles, params, step_s, offset_hz=0.0):
    """Phase error at each of the first reference edges after the step."""
    if int(cycles) != cycles or cycles < 1:
        raise LoopError(f"cycles must be a positive integer, not {cycles}")
    g = gains(params)
    return phase_step_response(numpy.arange(int(cycles)) / g["fref"], params, step_s, offset_hz)


def step_error_pct(model_errors, measured_errors):
    """Largest difference of two step responses as a share of the largest measured error."""
    model_errors = numpy.asarray(model_errors, dtype=float)
    measured_errors = numpy.asarray(measured_errors, dtype=float)
    if model_errors.shape != measured_errors.shape or model_errors.size == 0:
        raise LoopError(f"responses differ in length: {model_errors.shape}, "
                        f"{measured_errors.shape}")
    if numpy.any(~numpy.isfinite(model_errors)) or numpy.any(~numpy.isfinite(measured_errors)):
        raise LoopError("non-finite value in a step response")
    largest = float(numpy.max(numpy.abs(measured_errors)))
    if largest == 0:
        raise LoopError("the measured step response is zero throughout")
    return 100 * float(numpy.max(numpy.abs(model_errors - measured_errors))) / largest
