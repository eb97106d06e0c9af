#!/usr/bin/env python3
"""FAGUS logic on the real-number model: frequency-monitor figures for one parameter set."""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
# BIAS_WAIT is shortened from 6250 to 256 reference cycles: no figure here depends on it
BIAS_WAIT = 256
FIGURES = ("false_flags", "detect_cycles", "search_fmax_ghz", "search_fmin_ghz")

# block-bench names in SI units, and the model's name and scale for each
SI_NAMES = {"kvp_hz_per_v": ("kvp_ghz_per_v", 1e-9), "kvi_hz_per_v": ("kvi_ghz_per_v", 1e-9),
            "iu_a": ("iu_ua", 1e6), "rp_ohm": ("rp_kohm", 1e-3), "cp_f": ("cp_pf", 1e12),
            "ci_f": ("ci_pf", 1e12), "pfd_reset_s": ("pfd_reset_ps", 1e12),
            "force_share": ("force_fraction", 1.0), "fref_hz": ("fref_mhz", 1e-6),
            "kvp_n16_hz_per_v": ("kvp_n16_ghz_per_v", 1e-9),
            "kvi_n16_hz_per_v": ("kvi_n16_ghz_per_v", 1e-9),
            "sampler_offset_s": ("sampler_offset_ps", 1e12), "div_delay_s": ("div_delay_ps", 1e12),
            "div_fmin_hz": ("div_fmin_ghz", 1e-9), "div_fmax_hz": ("div_fmax_ghz", 1e-9)}
SI_NAMES.update({f"band{band}_hz": (f"band{band}_ghz", 1e-9) for band in range(16)})
# the logic sets the trim itself
IGNORED = ("trim",)


class ModelRunError(Exception):
    pass


def log(message):
    print(f"run_logic: {message}", file=sys.stderr, flush=True)


def sources():
    rnm = ROOT / "model" / "rnm"
    # the logic first: it carries no timescale and takes the default
    return (sorted((ROOT / "rtl").glob("*.sv")) + [rnm / "fagus_rnm_pkg.sv"]
            + sorted(rnm.glob("fagus_*_rnm.sv")) + [ROOT / "model" / "fagus_model_tb.sv"])


def parse_output(text):
    """The run's figures from its `name = value` lines; a run that did not lock or left a
    figure out fails."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise ModelRunError(f"{name.strip()} is not a number: {value!r}") from error
    if values.get("locked") != 1:
        raise ModelRunError("no lock from reset (band_fail %s, cal_fail %s)"
                            % (values.get("band_fail"), values.get("cal_fail")))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ModelRunError(f"the run printed no {', '.join(missing)}")
    return values


def model_violations(values):
    """The count of model assertions that fired in a run that printed its figures; a run that
    printed none, or not a whole number, fails."""
    if "violations" not in values:
        raise ModelRunError("the run printed no violations count")
    count = values["violations"]
    if count != int(count) or count < 0:
        raise ModelRunError(f"violations is not a count: {count}")
    return int(count)


def model_parameters(text):
    """The model's parameters from `name = value` lines, block-bench SI names converted, and
    the divide ratio if the file gives one."""
    values, ndiv = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            number_value = None
        if not equals or not name.isidentifier() or number_value is None \
                or not math.isfinite(number_value):
            raise ModelRunError(f"parameter line {number} is not `name = number`: {line!r}")
        if name == "ndiv":
            ndiv = int(number_value)
        elif name in SI_NAMES:
            model_name, scale = SI_NAMES[name]
            values[model_name] = number_value * scale
        elif name not in IGNORED:
            values[name] = number_value
    return values, ndiv


def build(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelRunError(f"{tool} is not installed")
    (work / "timescale.f").write_text("+timescale+1ps/1fs\n")
    program = work / "fagus_model_tb.vvp"
    command = ["iverilog", "-g2012", "-f", str(work / "timescale.f"),
               f"-Pfagus_model_tb.BIAS_WAIT={BIAS_WAIT}", "-s", "fagus_model_tb",
               "-o", str(program)] + [str(path) for path in sources()]
    built = subprocess.run(command, capture_output=True, text=True, check=False)
    if built.returncode != 0:
        raise ModelRunError(f"iverilog failed:\n{built.stderr}")
    return program


def run(params, ndiv=None, quiet=4096, step=0.005, work=None):
    """Reset to LOCKED on the model with params, then the monitor figures, as a dict. N is
    ndiv, else the file's ndiv, else 20."""
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise ModelRunError(f"no parameter file {params}")
    values, file_ndiv = model_parameters(params.read_text())
    ndiv = ndiv or file_ndiv or 20
    work = pathlib.Path(work or tempfile.mkdtemp(prefix="fagus_model_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = build(work)
    model_file = work / "rnm_params.txt"
    model_file.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))

    log(f"running N = {ndiv} on {params.name}")
    command = ["vvp", "-n", str(program), f"+rnm={model_file}", f"+ndiv={ndiv}",
               f"+quiet={quiet}", f"+step={step}"]
    finished = subprocess.run(command, capture_output=True, text=True, check=False)
    (work / "run_logic.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise ModelRunError(f"vvp exit {finished.returncode}:\n{finished.stderr[-2000:]}")
    values = parse_output(finished.stdout)
    values["model_violations"] = model_violations(values)
    if values["model_violations"]:
        log(f"{values['model_violations']} model assertions fired; see {work}/run_logic.log")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file (name = value lines)")
    parser.add_argument("--ndiv", type=int, help="divide ratio (default: the file's ndiv, or 20)")
    parser.add_argument("--quiet", type=int, default=4096,
                        help="locked reference cycles watched for false flags")
    parser.add_argument("--step", type=float, default=0.005, help="ring step, a fraction")
    parser.add_argument("--work", help="folder for the build and log")
    args = parser.parse_args()

    try:
        work = args.work
        if not work and os.environ.get("SIGNOFF_DIR"):
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic_model"
        values = run(args.params, args.ndiv, args.quiet, args.step, work)
    except ModelRunError as error:
        log(f"FAILED: {error}")
        return 1
    for name in FIGURES + ("detect_cycles_up", "detect_cycles_down", "lock_cycles", "band",
                           "trim", "cal_meas", "cal_fail", "count_fmin_ghz", "count_fmax_ghz",
                           "count_fmin_state", "count_fmax_state", "divider_range_violations",
                           "model_violations"):
        if name in values:
            print(f"{name} = {values[name]:g}")
    # a fired assertion fails the run, after its figures are printed
    if values["model_violations"]:
        log(f"FAILED: {values['model_violations']} model assertions fired")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
