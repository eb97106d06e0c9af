#!/usr/bin/env python3
"""Writes doc/cml_wire.md from the runs of `make cml-wire`: the divider and cml_wire benches at
every corner with the CML cell's wire loads at 1 and 2 times."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# (bench, figure, label, unit, better): better is +1 where a larger figure is a wider margin
MARGINS = (
    ("divider", "fmax_ghz", "whole chain, highest input divided right, N = 16-20 (1)", "GHz", 1),
    ("divider", "fmin_ghz", "whole chain, lowest input divided right, N = 16-20 (1)", "GHz", -1),
    ("cml_wire", "cell_fmax_ghz", "CML cell into the converter, highest input, by 2 and 3 (2)", "GHz", 1),
    ("cml_wire", "cell_fmin_ghz", "CML cell into the converter, lowest input, by 2 and 3 (2)", "GHz", -1),
    ("cml_wire", "self_osc_ghz", "self-oscillation, inputs held at the ring's mid level", "GHz", 0),
    ("cml_wire", "min_swing_mv", "smallest input swing divided right at 6.5 GHz (3)", "mV", -1),
    ("cml_wire", "power_mw", "CML cell power at 5.0 GHz, dividing by 2", "mW", -1),
    ("cml_wire", "delay_ps", "clock-to-output delay at 5.0 GHz", "ps", -1),
)
NOTES = """(1) The divider bench's search: one trial at 7.0 GHz and one at 2.0 GHz, then at most two steps
down for fmax and one up for fmin while they fail, so 7 reads "7.0 GHz or more" and 2 reads
"2.0 GHz or less".
(2) A ladder walked from 6.5 GHz up (8 to 20 GHz in steps of 2) and from 2.0 GHz down (1.5, 1.0, 0.5 GHz) while the
cell divides right by 2 and by 3; the last rung reads "at least" (or "at most") that.
(3) Peak to peak on each input, about the ring's mid level, through the same 300 ohm; a ladder from
400 mV down (300, 200, 150, 100, 70, 50, 35 mV), both ratios; the last rung reads "at most" that."""


class ReportError(Exception):
    pass


def figures(log):
    """The 'name = number' lines of a bench's command.log (its diagnostics are the other lines)."""
    if not log.exists():
        raise ReportError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = measure.FIGURE_LINE.match(line)
        if match:
            if match.group(1) in found:
                raise ReportError(f"{log}: {match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ReportError(f"{log}: no figure printed (the bench failed)")
    return found


def run_folder(root, bench, corner, cmlwire):
    """signoff sim's folder for a bench at a corner: CORNER for the corner's own cmlwire = 1,
    CORNER_cmlwire_2 for the doubled loads of a row's `at`, CORNER_cmlwire_1.0 and _2.0 for
    `--at cmlwire=1,2`."""
    base = root / bench / "spec" / bench
    names = [f"{corner}_cmlwire_{cmlwire}", f"{corner}_cmlwire_{cmlwire}.0"] + \
        ([corner] if cmlwire == 1 else [])
    for name in names:
        if (base / name / "command.log").exists():
            return base / name
    raise ReportError(f"no run of {bench} at {corner} with cmlwire = {cmlwire} under {base}")


def change(one, two):
    if one == 0:
        return "" if two == 0 else "n/a"
    return f"{100 * (two / one - 1):+.1f} %"


def table(root):
    lines = []
    for corner in CORNERS:
        runs = {(bench, wire): figures(run_folder(root, bench, corner, wire) / "command.log")
                for bench in ("divider", "cml_wire") for wire in (1, 2)}
        lines += [f"### {corner}", "",
                  "| margin | cmlwire = 1 | cmlwire = 2 | change |",
                  "|---|---|---|---|"]
        for bench, name, label, unit, _ in MARGINS:
            values = []
            for wire in (1, 2):
                if name not in runs[bench, wire]:
                    raise ReportError(f"{bench} at {corner}, cmlwire = {wire}: no {name}")
                values.append(runs[bench, wire][name])
            lines.append(f"| {label} ({unit}) | {values[0]:g} | {values[1]:g} | "
                         f"{change(*values)} |")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=pathlib.Path, help="folder that make cml-wire ran into")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--divider-run", default=None,
                        help="where the divider bench's runs under ROOT/divider came from, where "
                             "not from make cml-wire (they are named in the report)")
    args = parser.parse_args()
    try:
        body = table(args.root)
    except ReportError as error:
        print(f"cml_wire_report: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    day = datetime.date.today().isoformat()
    text = ["# The CML 2/3 cell with its wire loads doubled", "",
            "Generated by bench/cml_wire_report.py from runs of the divider and cml_wire benches at",
            "every corner, each with cmlwire = 1 and 2, from the schematic (`make cml-wire` runs both)",
            "on",
            f"{day}, commit {commit}{' with uncommitted changes' if dirty else ''}; edit the generator, "
            "not this file.", "",
            *([f"The divider bench's figures (the whole chain) are from {args.divider_run}.", ""]
              if args.divider_run else []),
            "Nothing analog is drawn on ASAP7, so the CML cell's layout is stood in for by its wire "
            "loads doubled (cmlwire = 2: every internal net of the cell carries twice the estimated "
            "wire load). The change column is cmlwire = 2 against 1.", ""] + body + [NOTES, ""]
    args.out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
