#!/usr/bin/env python3
"""FAGUS logic bench: the cocotb cases on Icarus around the real-number model."""

import argparse
import importlib.util
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOLS = ("iverilog", "vvp", "make")
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
PENDING = ROOT / "signoff" / "pending"
MODULE = "test_fagus"


class LogicBenchError(Exception):
    pass


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def parse_results(path):
    """Cases run and failed in a cocotb results file (JUnit XML): (names run, names failed)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"results file {path} is not readable XML: {error}") from error

    ran, failed = [], []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"a test case in {path} has no name")
        if case.find("skipped") is not None:
            continue
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not ran:
        raise LogicBenchError(f"results file {path} holds no test case that ran")
    return ran, failed


def pending_rows(text):
    """The keys of the pending rows: the first word of each line."""
    return {line.split()[0] for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def parse_misses(text, pending, source="the list"):
    """Listed misses, one a line: a case name, the pending row that keeps it open, and a reason.
    Returns {name: (row, reason)}."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 2)
        if len(fields) < 3 or not re.fullmatch(r"test_\w+", fields[0]):
            raise LogicBenchError(f"{source} line {number} is not `case row reason`: {line!r}")
        name, row, reason = fields
        if row not in pending:
            raise LogicBenchError(f"{source} line {number}: {row} is no row of the pending list")
        if name in misses:
            raise LogicBenchError(f"{source} line {number}: {name} is listed twice")
        misses[name] = (row, reason.strip())
    return misses


def read_misses(path=MISSES, pending_path=PENDING):
    for needed in (path, pending_path):
        if not pathlib.Path(needed).is_file():
            raise LogicBenchError(f"no file {needed}")
    pending = pending_rows(pathlib.Path(pending_path).read_text())
    return parse_misses(pathlib.Path(path).read_text(), pending, source=str(path))


def judge(ran, failed, misses, selected=None):
    """Split the outcome by the list: (failures, misses, listed cases that passed).

    Failures are the failed cases not on the list and the listed cases that passed; misses are the
    listed cases that failed. selected is the --case pattern: a listed case it selects, or every
    listed case without one, must have run. cocotb matches the pattern to module.case."""
    expected = [name for name in misses
                if selected is None or re.search(selected, f"{MODULE}.{name}")]
    absent = [name for name in expected if name not in ran]
    if absent:
        raise LogicBenchError(f"listed cases that did not run: {', '.join(absent)}")
    missed = [name for name in failed if name in misses]
    passed = [name for name in ran if name in misses and name not in failed]
    failures = [name for name in failed if name not in misses] + passed
    return failures, missed, passed


def parse_figure(path, name):
    """An integer figure `name = N` that a case left in a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no {name} file {path}: its case did not report")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return int(value.strip())
            except ValueError as error:
                raise LogicBenchError(f"{name} in {path} is not an integer: {value!r}") from error
    raise LogicBenchError(f"{path} holds no {name}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(work, case=None):
    """Build and run the cocotb cases in tb/ with make; their output goes to work."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if importlib.util.find_spec("cocotb") is None:
        missing.append("cocotb")
    if missing:
        raise LogicBenchError(f"not installed: {', '.join(missing)}")
    results = work / "results.xml"
    for stale in [results, *work.glob("*.txt")]:
        stale.unlink(missing_ok=True)
    command = ["make", "-C", str(ROOT / "tb"), f"SIM_BUILD={work / 'sim_build'}",
               f"COCOTB_RESULTS_FILE={results}", f"PYTHON={sys.executable}"]
    if case:
        command.append(f"COCOTB_TEST_FILTER={case}")
    environment = dict(os.environ, FAGUS_LOGIC_OUT=str(work))
    log(f"running the cocotb cases, output in {work / 'cocotb.log'}")
    with open(work / "cocotb.log", "w") as output:
        finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, check=False)
    # make fails when a case fails, so only a missing or unreadable results file stops here
    if not results.is_file():
        tail = (work / "cocotb.log").read_text().splitlines()[-20:]
        raise LogicBenchError("the cases did not run (make exit %d):\n%s"
                              % (finished.returncode, "\n".join(tail)))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder to work in (default: $SIGNOFF_DIR or a new one)")
    parser.add_argument("--case", help="run only the cases whose names contain this")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fagus_logic_")
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        misses = read_misses()
        log(f"{len(misses)} listed misses in {MISSES.relative_to(ROOT)}")
        results = run_cases(work, args.case)
        ran, failed = parse_results(results)
        failures, missed, passed = judge(ran, failed, misses, args.case)
        # a run of chosen cases may leave out the reset case; the whole bench may not
        x_file = work / "x_outputs.txt"
        x_outputs = parse_figure(x_file, "x_outputs") if x_file.is_file() or not args.case else None
        detect = work / "detect_cycles.txt"
        detect_cycles = parse_figure(detect, "detect_cycles") if detect.is_file() else None
    except LogicBenchError as error:
        log(f"FAILED: {error}")
        return 1

    for name in failed:
        if name not in misses:
            log(f"case failed: {name}")
    for name in passed:
        log(f"listed case passed, counted as a failure until taken off the list: {name}")
    for name in missed:
        row, reason = misses[name]
        log(f"listed miss: {name} ({row}: {reason})")
    print(f"failures = {len(failures)}")
    print(f"misses = {len(missed)}")
    print(f"cases = {len(ran)}")
    if x_outputs is not None:
        print(f"x_outputs = {x_outputs}")
    if detect_cycles is not None:
        print(f"detect_cycles = {detect_cycles}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
