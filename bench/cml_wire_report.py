#!/usr/bin/env python3
"""Writes doc/cml_wire.md from the runs of `make cml-wire`: the divider and cml_wire benches at
every corner with the CML cell's wire loads at 1 and 2 times."""

import argparse
import datetime
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cml_wire  # noqa: E402
import divider  # noqa: E402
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


class Search:
    """The rungs a margin's search reads, its bound and how the bound reads. A reading r is the
    last rung that passed, so the margin lies between r and the next rung toward the bound (the
    rung that failed): a move is read to that step. At the bound the search stopped while it still
    passed, so the bound reads 'or more' (upper) or 'or less' (lower). reach: the rungs the search
    itself tries, where the bench may print another rung of its ladder (the divider's fallback
    when its own search finds none)."""

    def __init__(self, rungs, bound, upper, unit, scale=1.0, reach=None):
        self.rungs = sorted(round(r * scale, 9) for r in rungs)
        self.reach = sorted(round(r * scale, 9) for r in (rungs if reach is None else reach))
        self.bound, self.upper, self.unit = round(bound * scale, 9), upper, unit
        if self.bound not in self.reach or not set(self.reach) <= set(self.rungs):
            raise ValueError(f"bound {bound} or reach {reach} off the rungs")
        if self.bound != (self.reach[-1] if upper else self.reach[0]):
            raise ValueError(f"bound {bound} is not the end of the reach")

    def text(self, value):
        """A rung as the notes write it: GHz to one decimal at least (7.0), mV as they are."""
        return f"{value:.1f}" if self.unit == "GHz" and value == round(value, 1) else f"{value:g}"

    def reads(self):
        bound = self.text(self.bound)
        return f"{bound} reads {bound} {self.unit} or {'more' if self.upper else 'less'}"

    def last_step(self):
        """The step into the bound from the rung before it in the reach."""
        inside = self.reach[-2] if self.upper else self.reach[1]
        return abs(self.bound - inside)

    @staticmethod
    def _on(value, rungs):
        return any(math.isclose(value, r, rel_tol=1e-9, abs_tol=1e-12) for r in rungs)

    def at_bound(self, value):
        return math.isclose(value, self.bound, rel_tol=1e-9, abs_tol=1e-12)

    def reading(self, value):
        """'bound', 'off' (a rung of the ladder the search itself does not try) or the step from
        the reading to the next rung toward the bound."""
        if not self._on(value, self.rungs):
            raise ReportError(f"{value:g} {self.unit} is not a rung of its search ("
                              + ", ".join(f"{r:g}" for r in self.rungs) + ")")
        if self.at_bound(value):
            return "bound"
        if not self._on(value, self.reach):
            return "off"
        beyond = [r for r in self.reach if (r > value if self.upper else r < value)]
        return min(beyond) - value if self.upper else value - max(beyond)


def divider_search(start, steps, upper):
    """The divider bench's search from start along its ladder, `steps` (outward, inward) rungs."""
    order = list(divider.LADDER) if upper else list(divider.LADDER[::-1])
    k = order.index(start)
    outward, inward = steps
    reach = order[max(0, k - outward):k + inward + 1]
    return Search(divider.LADDER, reach[0], upper, "GHz", reach=reach)


SEARCHES = {
    ("divider", "fmax_ghz"): divider_search(divider.FMAX_START, divider.UPPER_STEPS, True),
    ("divider", "fmin_ghz"): divider_search(divider.FMIN_START, divider.LOWER_STEPS, False),
    ("cml_wire", "cell_fmax_ghz"): Search(cml_wire.FMAX_LADDER, cml_wire.FMAX_LADDER[-1], True,
                                          "GHz"),
    ("cml_wire", "cell_fmin_ghz"): Search(cml_wire.FMIN_LADDER, cml_wire.FMIN_LADDER[-1], False,
                                          "GHz"),
    ("cml_wire", "min_swing_mv"): Search(cml_wire.SWING_LADDER, cml_wire.SWING_LADDER[-1], False,
                                         "mV", 1e3),
}
# figures measured from the waveforms, printed to four significant digits
DIGITS = 4
# the self-oscillation reads 0 where the window holds fewer than SELF_EDGES rising output edges
NO_SELF = "self_osc_ghz"


def ladder_text(search, rungs):
    return ", ".join(search.text(r) for r in rungs) + f" {search.unit}"


def notes():
    up, down = SEARCHES["divider", "fmax_ghz"], SEARCHES["divider", "fmin_ghz"]
    cell_up = SEARCHES["cml_wire", "cell_fmax_ghz"]
    cell_down = SEARCHES["cml_wire", "cell_fmin_ghz"]
    swing = SEARCHES["cml_wire", "min_swing_mv"]
    return "\n".join([
        f"(1) The divider bench's search: one trial at {up.text(up.bound)} GHz and one at "
        f"{down.text(down.bound)} GHz, then at most {divider.UPPER_STEPS[1]} steps down for fmax "
        f"and {divider.LOWER_STEPS[1]} up for fmin while they fail, in steps of "
        f"{plain(up.last_step())} GHz (fmax reads {ladder_text(up, up.reach[::-1])}, fmin "
        f"{ladder_text(down, down.reach)}), so {up.text(up.bound)} reads \"{up.text(up.bound)} GHz "
        f"or more\" and {down.text(down.bound)} reads \"{down.text(down.bound)} GHz or less\".",
        f"(2) A ladder walked from {cell_up.text(cell_up.rungs[0])} GHz up "
        f"({ladder_text(cell_up, cell_up.rungs[1:])}) and from "
        f"{cell_down.text(cell_down.rungs[-1])} GHz down "
        f"({ladder_text(cell_down, cell_down.rungs[-2::-1])}) while the cell divides right by 2 "
        "and by 3; the last rung reads \"at least\" (or \"at most\") that.",
        f"(3) Peak to peak on each input, about the ring's mid level, through the same "
        f"{divider.SOURCE_OHM} ohm; a ladder from {swing.text(swing.rungs[-1])} mV down "
        f"({ladder_text(swing, swing.rungs[-2::-1])}), both ratios; the last rung reads \"at "
        "most\" that.",
        "",
        "The move column is cmlwire = 2 minus cmlwire = 1 in the margin's own unit. A searched "
        "margin lies between its reading and the next rung toward its search's bound, so its move "
        "is read to the step beside it (a move of 0 there is a change of less than a step, either "
        "way); a reading at its search's bound is open beyond it, so a move there is no measured "
        "figure. The self-oscillation, the power and the delay are measured from the waveforms and "
        "printed to four significant digits, whose last place is the step given for them; the "
        f"self-oscillation reads 0 where fewer than {cml_wire.SELF_EDGES} rising output edges fall "
        f"in the last {cml_wire.SELF_WINDOW * 1e9:g} ns of its run (no self-oscillation).",
    ])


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


def digits_step(value, digits=DIGITS):
    """The last printed digit's place of a figure printed to `digits` significant digits."""
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)


def plain(number):
    """A move or step without float noise: at most 6 significant digits, and no '-0'."""
    text = f"{number:.6g}"
    return "0" if float(text) == 0 else text


def signed(number):
    text = plain(number)
    return text if text == "0" or text.startswith("-") else "+" + text


def move(bench, name, one, two, unit):
    """(move, step) text for a margin at cmlwire = 1 and 2: two - one in the margin's unit, and
    the step a move is read to."""
    for value in (one, two):
        if not math.isfinite(value):
            raise ReportError(f"{bench}.{name} = {value!r} is not a finite figure")
    delta = two - one
    search = SEARCHES.get((bench, name))
    if search is not None:
        readings = [search.reading(v) for v in (one, two)]
        steps = sorted({plain(search.last_step() if r == "bound" else r)
                        for r in readings if r != "off"}, key=float)
        step = " or ".join(f"{k} {unit}" for k in steps) or "none"
        if "bound" in readings:
            step += (f"; open {'above' if search.upper else 'below'} "
                     f"{search.text(search.bound)} {unit}")
        if "off" in readings:
            which = 1 if readings[0] == "off" else 2
            return (f"{signed(delta)} (cmlwire = {which} off its search's rungs, the bench's "
                    "fallback: see its log)"), step
        if readings == ["bound", "bound"]:
            return f"0 (both at the search's bound; {search.reads()})", step
        if "bound" in readings:
            which = 1 if readings[0] == "bound" else 2
            way = "fall" if delta < 0 else "rise"
            return (f"{signed(delta)} (cmlwire = {which} at the search's bound, {search.reads()}: "
                    f"the {way} may be larger)"), step
        return signed(delta), step
    if name == NO_SELF and (one == 0 or two == 0):
        if one == two:
            return "0 (no self-oscillation at either)", "none"
        which = 1 if one == 0 else 2
        return f"n/a (no self-oscillation at cmlwire = {which})", "none"
    step = plain(max(digits_step(one), digits_step(two)))
    return signed(round(delta, 12)), f"{step} {unit}"


def table(root):
    lines = []
    for corner in CORNERS:
        runs = {(bench, wire): figures(run_folder(root, bench, corner, wire) / "command.log")
                for bench in ("divider", "cml_wire") for wire in (1, 2)}
        lines += [f"### {corner}", "",
                  "| margin | cmlwire = 1 | cmlwire = 2 | change | move | step of a move |",
                  "|---|---|---|---|---|---|"]
        for bench, name, label, unit, _ in MARGINS:
            values = []
            for wire in (1, 2):
                if name not in runs[bench, wire]:
                    raise ReportError(f"{bench} at {corner}, cmlwire = {wire}: no {name}")
                values.append(runs[bench, wire][name])
            moved, step = move(bench, name, *values, unit)
            lines.append(f"| {label} ({unit}) | {values[0]:g} | {values[1]:g} | "
                         f"{change(*values)} | {moved} | {step} |")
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
            "wire load). The change column is cmlwire = 2 against 1, and the move column cmlwire "
            "= 2 minus 1 in the margin's unit, read to the step beside it (see the notes below the "
            "tables).", ""] + body + [notes(), ""]
    args.out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
