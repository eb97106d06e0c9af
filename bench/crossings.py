#!/usr/bin/env python3
"""`make crossings`: each block's shortest bench once at the crossings of the specification's
ranges that no corner holds, through `signoff sim --at`, and doc/crossings.md from signoff's own
tables of those runs (spec/table.md), failures too."""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys

CONFIG = "signoff/fagus.toml"
# name: (what it is, corner, --at settings). The corners hold slow transistors at low supply and
# fast ones at high supply, each with its own passives; these cross them.
CROSSINGS = {
    "slow_cold_high_supply": ("slow and cold transistors at the high supply (0.735 V)",
                              "ss_cold", ["vdd=0.735"]),
    "fast_hot_low_supply": ("fast and hot transistors at the low supply (0.665 V)",
                            "ff_hot", ["vdd=0.665"]),
    "slow_devices_fast_passives": ("slow transistors (ss_hot) with fast passives and wire loads",
                                   "ss_hot", ["rscale=0.8", "cscale=0.9", "cwire=1.35e-16"]),
    "fast_devices_slow_passives": ("fast transistors (ff_cold) with slow passives and wire loads",
                                   "ff_cold", ["rscale=1.2", "cscale=1.1", "cwire=1.65e-16"]),
}
# each block's shortest bench
BENCHES = {"bias": "bias", "ring": "vco", "pumps and PFD": "pump", "buffer": "buffer",
           "divider": "divider"}
# signoff refuses --at for a parameter that the bench's own deck never names, and the bias deck
# names no passive scale (its cell does), so the bias runs at the supply crossings only
SUPPLY_ONLY = {"bias"}


def run_folder(root):
    """The runs' folder as the report names it: a folder of the clone by its path, and any other
    as outside the clone, so that no machine's path goes into the committed report"""
    if root.is_absolute():
        try:
            return str(root.resolve().relative_to(pathlib.Path.cwd().resolve()))
        except ValueError:
            return "a run folder outside the clone"
    return str(root)


def runs():
    for crossing, (_, corner, settings) in CROSSINGS.items():
        for block, bench in BENCHES.items():
            if bench in SUPPLY_ONLY and not all(s.startswith("vdd=") for s in settings):
                continue
            yield crossing, block, bench, corner, settings


def simulate(root, crossing, bench, corner, settings):
    out = root / f"{bench}.{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    with open(root / f"{bench}.{crossing}.log", "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    # kept beside the run, so a report written later from --root names each run's own exit
    # with the commit it ran on and the day
    (root / f"{bench}.{crossing}.exit").write_text(
        f"{result.returncode} {commit_name()} {datetime.date.today().isoformat()}\n")
    return result.returncode


def commit_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return commit + ("+uncommitted" if dirty else "")


def kept_code(root, crossing, bench):
    """(exit code, commit, day) that a run in --root left, or None where it left none."""
    path = root / f"{bench}.{crossing}.exit"
    fields = path.read_text().split() if path.exists() else []
    if len(fields) != 3 or not fields[0].lstrip("-").isdigit():
        return None
    return int(fields[0]), fields[1], fields[2]


def section(root, crossing, block, bench, code):
    table = root / f"{bench}.{crossing}" / "spec" / "table.md"
    log = root / f"{bench}.{crossing}.log"
    exit_text = ("no exit code kept" if code is None
                 else f"signoff sim exit {code[0]}, commit {code[1]}, {code[2]}")
    lines = [f"#### {block}: bench {bench} ({exit_text})", ""]
    if not log.exists():
        return lines + ["Not run.", ""]
    if table.exists():
        lines += table.read_text().rstrip("\n").splitlines()
    else:
        lines.append("No table: the run left none. The last lines signoff printed:")
        lines += ["", "```"] + log.read_text(errors="replace").splitlines()[-3:] + ["```"]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("build/crossings"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/crossings.md"))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in --root; a run that is "
                             "not there is reported as not run")
    parser.add_argument("--bench", action="append", choices=sorted(set(BENCHES.values())),
                        help="run only this bench's crossings (repeatable); the report takes the "
                             "others from the runs already in --root")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="run only this crossing (repeatable); the report takes the others "
                             "from the runs already in --root")
    args = parser.parse_args()
    args.root.mkdir(parents=True, exist_ok=True)
    todo = list(runs())
    chosen = [] if args.report_only else [
        r for r in todo
        if (not args.bench or r[2] in args.bench) and (not args.crossing or r[0] in args.crossing)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda r: simulate(args.root, r[0], r[2], r[3], r[4]), chosen))
    codes = [kept_code(args.root, r[0], r[2]) for r in todo]
    text = ["# Crossings", "",
            "Generated by bench/crossings.py (`make crossings`) on "
            f"{datetime.date.today().isoformat()}, commit {commit_name()}, from the runs in "
            f"{run_folder(args.root)}; each run's heading names the commit it ran on. Edit the "
            "generator, not this file.",
            "Each block's shortest bench ran once, from the schematic, at each crossing of the",
            "specification's ranges below, through `signoff sim --at`. The tables are signoff's own",
            "(spec/table.md of each run); a row not met or not measured is a failure at that crossing.",
            "signoff refuses rscale, cscale and cwire for the bias bench, whose own deck never names",
            "them though the fagus_bias cell it includes scales with them, so the bias runs at the",
            "supply crossings only (signoff/pending, crossing_bias_passives, gives its start at the",
            "passive crossings from its deck). Slow and cold at the low supply, and fast and hot at the high supply,",
            "are the ss_cold and ff_hot corners that CI runs.", ""]
    for crossing, (what, corner, settings) in CROSSINGS.items():
        text += [f"## {crossing}: {what}", "",
                 f"Corner {corner} with {', '.join(settings)}.", ""]
        for (name, block, bench, _, _), code in zip(todo, codes):
            if name == crossing:
                text += section(args.root, crossing, block, bench, code)
    args.out.write_text("\n".join(text))
    failed = sum(1 for code in codes if code and code[0])
    missing = sum(1 for code in codes if code is None)
    print(f"crossings: {len(codes)} runs, {failed} with a non-zero exit, {missing} with no kept "
          f"exit code; see {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
