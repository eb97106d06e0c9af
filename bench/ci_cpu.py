#!/usr/bin/env python3
"""FAGUS CI's CPU by bench and fault, from a sign-off run's folders

Every bench of FAGUS prints cpu_s, its own CPU seconds with every ngspice, logic or flow run it
started (each is a reaped child by then). This reads those lines from the run folders that
`signoff run` leaves in a clone (build/signoff/fagus/spec/BENCH/CORNER/command.log, and the same
under faults/NAME/ for the planted faults) and prints the CPU minutes by bench and corner, by fault,
and their sums, as Markdown: `python3 bench/ci_cpu.py CLONE [--run "..."]`. A folder whose log has
no cpu_s line, or more than one, is an error. The bias bench is a plain deck that signoff runs by
itself and prints no CPU: it is listed as not counted.
"""

import argparse
import pathlib
import re
import sys

RUN = pathlib.Path("build") / "signoff" / "fagus"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CPU_LINE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# benches that are plain decks and print no CPU of their own
DECKS = ("bias",)


class CpuError(Exception):
    pass


def cpu_seconds(log):
    """The one cpu_s figure of a bench's command.log."""
    found = CPU_LINE.findall(pathlib.Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise CpuError(f"{log}: {len(found)} cpu_s lines, not one")
    value = float(found[0])
    if not value >= 0:
        raise CpuError(f"{log}: cpu_s = {found[0]}")
    return value


def bench_runs(spec):
    """{(bench, folder name): seconds} for every bench folder under spec/ but the decks'."""
    runs = {}
    for bench in sorted(p for p in pathlib.Path(spec).iterdir() if p.is_dir()):
        if bench.name in DECKS:
            continue
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            log = folder / "command.log"
            if not log.exists():
                raise CpuError(f"{folder}: no command.log")
            runs[bench.name, folder.name] = cpu_seconds(log)
    return runs


def fault_runs(faults):
    """{fault: seconds}, the sum over every bench folder the fault's run left."""
    totals = {}
    for fault in sorted(p for p in pathlib.Path(faults).iterdir() if p.is_dir()):
        logs = sorted(fault.rglob("command.log"))
        if not logs:
            raise CpuError(f"{fault}: no bench ran")
        totals[fault.name] = sum(cpu_seconds(log) for log in logs)
    return totals


def table(runs, faults, title):
    """The Markdown tables: CPU minutes by bench and corner (the divider's two wire loads apart),
    single-run benches, faults, and the sums."""
    minutes = {key: seconds / 60 for key, seconds in runs.items()}
    rows, single = {}, {}
    for (bench, folder), value in minutes.items():
        corner, _, at = folder.partition("_cmlwire_")
        name = bench if not at else f"{bench} (cmlwire {at})"
        if corner in CORNERS:
            rows.setdefault(name, {})[corner] = value
        else:
            raise CpuError(f"{bench}/{folder}: not a corner folder")
    for name, values in list(rows.items()):
        if set(values) == {"tt"}:
            single[name] = rows.pop(name)["tt"]
    lines = [f"CPU minutes, {title}", "", "| bench | " + " | ".join(CORNERS) + " | all |",
             "|---|" + "---|" * (len(CORNERS) + 1)]
    for name in sorted(rows):
        values = rows[name]
        missing = [c for c in CORNERS if c not in values]
        if missing:
            raise CpuError(f"{name}: no run at {', '.join(missing)}")
        lines.append(f"| {name} | " + " | ".join(f"{values[c]:.1f}" for c in CORNERS)
                     + f" | {sum(values.values()):.1f} |")
    lines += ["", "| single run | CPU minutes |", "|---|---|"]
    lines += [f"| {name} | {value:.1f} |" for name, value in sorted(single.items())]
    lines += [f"| {name} | not counted: a plain deck that prints no CPU |" for name in DECKS]
    lines += ["", "| fault | CPU minutes |", "|---|---|"]
    lines += [f"| {name} | {seconds / 60:.1f} |" for name, seconds in sorted(faults.items())]
    spec_total = sum(minutes.values())
    fault_total = sum(faults.values()) / 60
    lines += ["", f"Benches {spec_total:.1f}, faults {fault_total:.1f}, in all "
              f"{spec_total + fault_total:.1f} CPU minutes (the benches' own cpu_s figures)."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("clone", type=pathlib.Path, help="the clone that ran `make test`")
    parser.add_argument("--run", default="the clone's sign-off run",
                        help="the run's name: bench, commit and day")
    options = parser.parse_args()
    try:
        runs = bench_runs(options.clone / RUN / "spec")
        faults = fault_runs(options.clone / RUN / "faults")
        print(table(runs, faults, options.run))
    except (CpuError, OSError) as error:
        print(f"ci_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
