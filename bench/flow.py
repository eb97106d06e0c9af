#!/usr/bin/env python3
"""FAGUS flow bench: fagus_ctrl through the stock OpenROAD flow, and the routed design's figures."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from spice import child_cpu_seconds  # noqa: E402

TOOLS = ("make", "yosys", "openroad", "klayout")
DESIGN = pathlib.Path("asap7") / "fagus_ctrl" / "base"
SCENES = ("slow", "fast")
CLOCKS = ("ref_clk", "fb")


class FlowBenchError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowBenchError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowBenchError(f"{what} is not a finite number: {text!r}")
    return value


def parse_figures(text, source="the report"):
    """The routed design's figures that flow/report.tcl writes, one a line, closed by `end`.

    Returns {"slack": {(scene, check): ps}, and one entry for each count or size}. Every line must
    parse, and every scene and count must be there."""
    figures = {"slack": {}}
    counts = ("cells", "antenna_nets", "unrouted_nets")
    sizes = ("cell_area_um2", "core_area_um2")
    ended = False
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"{source} line {line_number}"
        if not fields:
            continue
        if ended:
            raise FlowBenchError(f"{where} follows `end`: {line!r}")
        if fields == ["end"]:
            ended = True
        elif fields[0] == "slack" and len(fields) == 4 and fields[2] in ("setup", "hold"):
            figures["slack"][(fields[1], fields[2])] = number(fields[3], where)
        elif fields[0] in counts and len(fields) == 2 and re.fullmatch(r"\d+", fields[1]):
            figures[fields[0]] = int(fields[1])
        elif fields[0] in sizes and len(fields) == 2:
            figures[fields[0]] = number(fields[1], where)
        else:
            raise FlowBenchError(f"{where} is not a figure: {line!r}")
    if not ended:
        raise FlowBenchError(f"{source} has no `end` line: the report was cut short")
    missing = [f"slack {scene} {check}" for scene in SCENES for check in ("setup", "hold")
               if (scene, check) not in figures["slack"]]
    missing += [name for name in counts + sizes if name not in figures]
    if missing:
        raise FlowBenchError(f"{source} lacks {', '.join(missing)}")
    return figures


def parse_drc(text, source="the DRC report"):
    """The detailed router's violations in its DRC report: one `violation type:` a violation."""
    count = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"srcs: |bbox = \(.*\) on Layer \S+$", stripped):
            raise FlowBenchError(f"{source} line {line_number} is not read: {line!r}")
    return count


def parse_skew(text, source="the skew report"):
    """The tree's skew of each clock from OpenSTA's report_clock_skew, setup then hold: the
    reported skew less the clock uncertainty, that is the latency difference after CRPR (ps).

    Returns {(clock, "setup" or "hold"): ps}; every clock must have both."""
    skews, clock, parts = {}, None, {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        where = f"{source} line {line_number}"
        if not stripped or set(stripped) == {"-"}:
            continue
        heading = re.fullmatch(r"Clock (\S+)", stripped)
        if heading:
            clock, parts = heading.group(1), {}
            continue
        match = re.fullmatch(r"(-?\d+(?:\.\d+)?) (source latency|target latency|clock uncertainty|CRPR"
                             r"|setup skew|hold skew)(?: .*)?", stripped)
        if not match or clock is None:
            raise FlowBenchError(f"{where} is not read: {line!r}")
        value, part = float(match.group(1)), match.group(2)
        if part.endswith("skew"):
            if "clock uncertainty" not in parts:
                raise FlowBenchError(f"{where}: {clock} has no clock uncertainty line")
            key = (clock, part.split()[0])
            if key in skews:
                raise FlowBenchError(f"{where}: a second {part} for {clock}")
            skews[key] = value - parts["clock uncertainty"]
            clock = None
        else:
            parts[part] = value
    missing = [f"{clock} {check}" for clock in CLOCKS for check in ("setup", "hold")
               if (clock, check) not in skews]
    if missing:
        raise FlowBenchError(f"{source} lacks the skew of {', '.join(missing)}")
    return skews


def parse_check_setup(text):
    """The lines of OpenSTA's check_setup -verbose: each names something left untimed."""
    return sum(1 for line in text.splitlines() if line.strip())


def worst(figures, check):
    """The worst slack of one check over both corners (ps)."""
    return min(figures["slack"][(scene, check)] for scene in SCENES)


def run_flow(work):
    """flow/run.sh in work, its output in work/flow.log."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if not os.environ.get("FLOW_HOME") or not pathlib.Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        missing.append("the OpenROAD flow ($FLOW_HOME)")
    if missing:
        raise FlowBenchError(f"not installed: {', '.join(missing)}")
    log(f"running the flow, output in {work / 'flow.log'}")
    with open(work / "flow.log", "w") as output:
        finished = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                                  stdout=output, stderr=subprocess.STDOUT, check=False)
    if finished.returncode:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowBenchError("the flow stopped (exit %d):\n%s" % (finished.returncode, "\n".join(tail)))


def read_reports(work):
    reports = work / "reports" / DESIGN
    paths = {"figures": reports / "fagus_flow.rpt", "drc": reports / "5_route_drc.rpt",
             "skew": reports / "fagus_skew.rpt", "untimed": reports / "fagus_check_setup.rpt"}
    for path in paths.values():
        if not path.is_file():
            raise FlowBenchError(f"no report {path}")
    figures = parse_figures(paths["figures"].read_text(), str(paths["figures"]))
    figures["drc"] = parse_drc(paths["drc"].read_text(), str(paths["drc"]))
    figures["skew"] = parse_skew(paths["skew"].read_text(), str(paths["skew"]))
    figures["untimed"] = parse_check_setup(paths["untimed"].read_text())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder to work in (default: $SIGNOFF_DIR or a new one)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder, run nothing")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fagus_flow_")
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.reports_only:
            run_flow(work)
        figures = read_reports(work)
    except FlowBenchError as error:
        log(f"FAILED: {error}")
        return 1

    for scene in SCENES:
        log("%s corner: setup slack %.1f ps, hold slack %.1f ps"
            % (scene, figures["slack"][(scene, "setup")], figures["slack"][(scene, "hold")]))
    violations = figures["drc"] + figures["antenna_nets"] + figures["unrouted_nets"]
    log(f"violations: {figures['drc']} DRC, {figures['antenna_nets']} antenna nets, "
        f"{figures['unrouted_nets']} unrouted nets")

    print(f"setup_slack_ns = {worst(figures, 'setup') / 1000:.4f}")
    print(f"hold_slack_ns = {worst(figures, 'hold') / 1000:.4f}")
    for scene in SCENES:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{scene}_ns = {figures['slack'][(scene, check)] / 1000:.4f}")
    print(f"violations = {violations}")
    print(f"drc_violations = {figures['drc']}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"unrouted_nets = {figures['unrouted_nets']}")
    print(f"untimed = {figures['untimed']}")
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    print(f"utilisation_pct = {100 * figures['cell_area_um2'] / figures['core_area_um2']:.1f}")
    for clock in CLOCKS:
        print(f"skew_{clock}_ps = {max(abs(figures['skew'][(clock, check)]) for check in ('setup', 'hold')):.2f}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
