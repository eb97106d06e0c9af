#!/usr/bin/env python3
"""FAGUS datasheet generator: the generated blocks of doc/datasheet.md and the README's results
table, both from one sign-off run, so that the two cannot disagree.

  collect RUN_CLONE  reads the run in a clone of the project in which `.ci/run` ran (its commit,
                     build/signoff/fagus, its limits, pending list and RTL) and writes
                     doc/datasheet_figures.json with only the figures the tables use
  render             rewrites every generated block from doc/datasheet_figures.json alone
  check              renders in memory and fails where a committed block differs

Anything missing, unread or not finite is an error, never a blank."""

import argparse
import datetime
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES_JSON = pathlib.Path("doc/datasheet_figures.json")
DATASHEET = pathlib.Path("doc/datasheet.md")
README = pathlib.Path("README.md")
GENERATOR = "bench/datasheet.py"
SIGNOFF = pathlib.Path("build/signoff/fagus")
FLOW_REPORTS = pathlib.Path("reports/asap7/fagus_ctrl/base")
LOGIC_SCENES = ("slow", "fast")


class DatasheetError(Exception):
    pass


# ---- what the tables read, by bench: each name must be printed at every corner of its bench
LOOP_POWER = (
    ("power_ring_mw", "ring oscillator (fagus_ring)"),
    ("power_buffer_mw", "output buffer into its 20 fF (fagus_buf)"),
    ("power_cml_mw", "CML 2/3 cell (fagus_div_cml23)"),
    ("power_divider_rest_mw", "rest of the divider (converter, CMOS 2/3 cells, reset retiming, fb buffer)"),
    ("power_cp_p_mw", "proportional pump (fagus_cp_p)"),
    ("power_cp_i_mw", "integral pump (fagus_cp_i)"),
    ("power_pfd_mw", "phase-frequency detector (fagus_pfd)"),
    ("power_sampler_mw", "phase sampler (fagus_sampler)"),
    ("power_bias_mw", "bias (fagus_bias)"),
    ("power_vref_mw", "common-mode reference (fagus_vref)"),
    ("power_filter_mw", "loop filter and its hold switch (fagus_lf)"),
    ("power_viwin_mw", "vi window comparators (fagus_viwin)"),
)
FIGURES = {
    "vco": ("fmin_ghz fmax_ghz overlap_pct hold_low_ghz hold_high_ghz span_below_pct_min "
            "span_above_pct_min start_ns band_settle_ns ring_spread_pct ring_seed_worst_pct "
            "worst_seed_margin_low_pct worst_seed_margin_high_pct"),
    "pump": "static_phase_ps spur_dbc vcm_shift_mv reset_width_ps",
    "buffer": "duty_pct duty_min_pct duty_max_pct",
    "divider": "fmax_ghz fmin_ghz power_mw",
    "divider_wire2": "fmax_ghz fmin_ghz",
    "model": ("bw_low_mhz bw_high_mhz peaking_db trim_n16 trim_n20 jitter_ps detect_cycles false_flags "
              "vcm_v vwlo_v vwhi_v cp_dn_ratio cp_i_dn_ratio sampler_offset_ps band_n16 "
              "kvi_n16_ghz_per_v kvp_n16_ghz_per_v drift_ppm_per_c div_low_ghz div_low_ndiv "
              "div_high_ghz div_high_ndiv div_low_right div_high_right div_delay_ps model_violations"),
    "loop": ("residual_ps settled_offset_ps settle_cycles count_errors cycles_counted sign_ok "
             "vp_move_ratio vi_move_ratio power_mw step_error_pct settle_step_error_pct preset_band "
             "kvi_ghz_per_v kvp_ghz_per_v check_start_offset_pct step_error_offset_pct "
             + " ".join(name for name, _ in LOOP_POWER) + " power_blocks_mw power_unassigned_mw"),
    "flow": ("setup_slack_ns hold_slack_ns setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns "
             "hold_slack_fast_ns violations drc_violations antenna_nets unrouted_nets untimed cells "
             "cell_area_um2 core_area_um2 utilisation_pct skew_ref_clk_ps skew_fb_ps"),
}
# a bench's run folder at a corner; the flow bench has one run, in the tt folder
FOLDER = {"divider_wire2": ("divider", "{corner}_cmlwire_2"), "flow": ("flow", "tt")}
ONE_RUN = {"flow"}
# fagus_ctrl's timing parameters, which the start-up table is computed from
RTL_PARAMETERS = ("BIAS_WAIT LOCK_TIMEOUT VI_HOLD SEARCH_SETTLE SEARCH_COUNT CAL_SETTLE CAL_WIN "
                  "CAL_WIN_FINAL LOCK_CYCLES RELOCKS CLEAR_CYCLES").split()


# ---- collection

def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


NAME = r"[A-Za-z_][A-Za-z0-9_]*"


def parse_log(text, source):
    """A bench's command.log: figure lines `name = number`, progress lines `word: text` and blank
    lines. Any other line, a figure line whose value is not one finite number, or a name printed
    twice is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        if not line.strip() or re.match(r"[a-z][a-z0-9_]*: ", line):
            continue
        match = re.fullmatch(rf"({NAME}) = (\S+)", line.strip())
        if not match:
            raise DatasheetError(f"{where} is not read: {line!r}")
        name = match.group(1)
        if name in figures:
            raise DatasheetError(f"{where}: {name} is printed twice")
        figures[name] = finite(match.group(2), where)
    return figures


def pick(figures, names, source):
    """The named figures of a parsed log; a missing one is an error."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{source} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def parse_values(text, source):
    """signoff's spec/values.csv: {row: {where: value}}."""
    lines = text.splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise DatasheetError(f"{source} has no header `row,where,value,unit,netlist`")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{source} line {number} is not read: {line!r}")
        row, where, value = fields[:3]
        if where in values.setdefault(row, {}):
            raise DatasheetError(f"{source} line {number}: {row} at {where} twice")
        values[row][where] = finite(value, f"{source} line {number}")
    return values


def parse_pending(text, source):
    """signoff/pending: one row a line, `key  reason`; # starts a comment line."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise DatasheetError(f"{source} line {number} has no reason: {line!r}")
        rows.append([fields[0], fields[1].strip()])
    return rows


def parse_power(text, source):
    """OpenSTA's report_power: the Total line's total (W), in mW."""
    totals = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) != 6 or not totals[0][5].endswith("%"):
        raise DatasheetError(f"{source} has no single `Total` line of four powers and a share")
    return 1e3 * finite(totals[0][4], f"{source}, Total")


def parse_rtl(text, source):
    """fagus_ctrl's integer parameters and localparams by name."""
    found = dict(re.findall(r"(?:local)?param(?:eter)?\s+int\s+(\w+)\s*=\s*(\d+)\s*[,;]", text))
    missing = [name for name in RTL_PARAMETERS if name not in found]
    if missing:
        raise DatasheetError(f"{source} lacks the parameter {', '.join(missing)}")
    return {name: int(found[name]) for name in RTL_PARAMETERS}


def git(clone, *args):
    done = subprocess.run(["git", "-C", str(clone), "--no-optional-locks", *args],
                          capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)} in the run's clone: {done.stderr.strip()}")
    return done.stdout.strip()


def run_identity(clone, report_path):
    """The run's commit (the clone must hold no uncommitted change), its day (report.json's time:
    the report holds none of its own) and its verdict."""
    changes = git(clone, "status", "--porcelain")
    if changes:
        raise DatasheetError(f"the run's clone has uncommitted changes:\n{changes}")
    report = json.loads(read_text(report_path))
    if report.get("early") or report.get("not_run"):
        raise DatasheetError(f"{report_path} is of an early or partial run")
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report_path} has no verdict")
    day = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    try:
        status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"]["notes"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{report_path} has no items of the spec check") from None
    # a stretch row gates nothing: signoff notes it as `stretch row NAME, met ...` or `missed ...`
    for note in notes:
        stretch = re.match(r"stretch row (\w+), (met|missed|measured|not measured)\b", note)
        if stretch:
            status[stretch.group(1)] = "pass" if stretch.group(2) == "met" else "fail"
    return dict(commit=git(clone, "rev-parse", "--short=7", "HEAD"), day=day.date().isoformat(),
                verdict=report["verdict"]), status


def spec_rows(config, project):
    rows = []
    for row in config.get("spec", []):
        if not {"name", "figure", "about", "unit"} <= set(row) or row["figure"].count(".") != 1:
            raise DatasheetError(f"a [[spec]] row lacks its name, figure, about or unit: {row}")
        bench, figure = row["figure"].split(".")
        rows.append(dict(name=row["name"], about=row["about"], unit=row["unit"], min=row.get("min"),
                         max=row.get("max"), corners=row.get("corners"), reason=row.get("reason"),
                         stretch=bool(row.get("stretch")), at=row.get("at"), bench=bench,
                         figure=figure, project=project))
    return rows


def collect(clone):
    clone = pathlib.Path(clone)
    out = clone / SIGNOFF
    run, status = run_identity(clone, out / "report.json")
    limits = tomllib.loads(read_text(clone / "signoff/fagus.limits.toml"))
    own = tomllib.loads(read_text(clone / "signoff/fagus.toml"))
    corners = [dict(name=c["name"], process=c["process"], vdd=c["vdd"], temp=c["temp"],
                    rscale=c["params"]["rscale"], cscale=c["params"]["cscale"]) for c in limits["corner"]]
    names = [c["name"] for c in corners]
    values = parse_values(read_text(out / "spec/values.csv"), "spec/values.csv")

    rows = spec_rows(limits, False) + spec_rows(own, True)
    for row in rows:
        if row["name"] not in values:
            raise DatasheetError(f"spec/values.csv has no row {row['name']}")
        if row["name"] not in status:
            raise DatasheetError(f"report.json judges no row {row['name']}")
        row["values"], row["status"] = values[row["name"]], status[row["name"]]
        expected = row["corners"] or names
        if not all(any(w.split()[0] == c for w in row["values"]) for c in expected):
            raise DatasheetError(f"spec/values.csv lacks {row['name']} at one of {', '.join(expected)}")

    figures = {}
    for bench, wanted in FIGURES.items():
        folder, pattern = FOLDER.get(bench, (bench, "{corner}"))
        figures[bench] = {}
        for corner in (["tt"] if bench in ONE_RUN else names):
            source = f"spec/{folder}/{pattern.format(corner=corner)}/command.log"
            figures[bench][corner] = pick(parse_log(read_text(out / source), source), wanted.split(), source)
    # every row whose bench prints its figure must read the printed figure
    for row in rows:
        for where, value in row["values"].items():
            corner = where.split()[0]
            bench = "divider_wire2" if row["at"] == {"cmlwire": 2} else row["bench"]
            printed = figures.get(bench, {}).get(corner, {}).get(row["figure"])
            if printed is not None and not math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-9):
                raise DatasheetError(f"{row['name']} at {where}: values.csv {value} against the "
                                     f"bench's {printed}")

    logic_power = {}
    for scene in LOGIC_SCENES:
        source = f"spec/flow/tt/{FLOW_REPORTS}/fagus_power_{scene}.rpt"
        logic_power[scene] = parse_power(read_text(out / source), source)

    return dict(
        note=f"Generated by {GENERATOR} collect from one sign-off run; edit the generator, not this file.",
        run=run, corners=corners, spec=rows, figures=figures, logic_power_mw=logic_power,
        rtl=parse_rtl(read_text(clone / "rtl/fagus_ctrl.sv"), "rtl/fagus_ctrl.sv"),
        pending=parse_pending(read_text(clone / "signoff/pending"), "signoff/pending"))


# ---- rendering helpers

def refuse_constant(text):
    raise DatasheetError(f"{FIGURES_JSON} holds {text}, not a finite number")


def load(path):
    try:
        return json.loads(read_text(path), parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not read: {error}") from None


def number(value, spec, where="a figure"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a finite number: {value!r}")
    if spec == "yes":
        if value not in (0, 1):
            raise DatasheetError(f"{where} is {value}, neither 0 nor 1")
        return "yes" if value else "no"
    text = format(value, spec)
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


class Figures:
    """Lookups into the collected figures, each an error where missing."""

    def __init__(self, data):
        self.data = data
        self.run = data["run"]
        self.corners = [c["name"] for c in data["corners"]]
        self.rows = {row["name"]: row for row in data["spec"]}

    def get(self, bench, name, corner):
        """One figure; NAME*NAME is the product of two (both 0/1 figures true)."""
        try:
            return math.prod(self.data["figures"][bench][corner][part] for part in name.split("*"))
        except KeyError:
            raise DatasheetError(f"{FIGURES_JSON} has no {bench}.{name} at {corner}") from None

    def value(self, row, corner):
        where = [v for w, v in self.spec(row)["values"].items() if w.split()[0] == corner]
        if len(where) != 1:
            raise DatasheetError(f"{FIGURES_JSON} has no single value of {row} at {corner}")
        return where[0]

    def spec(self, row):
        if row not in self.rows:
            raise DatasheetError(f"{FIGURES_JSON} has no specification row {row}")
        return self.rows[row]

    def bound(self, row, side):
        value = self.spec(row)[side]
        if value is None:
            raise DatasheetError(f"the row {row} has no {side}")
        return value

    def fill(self, template, corner=None):
        """{bench.name:spec} at corner, {spec.ROW:spec} (the row's value), {ROW.min:spec} and
        {ROW.max:spec} (its limits)."""
        def one(match):
            first, second, spec = match.groups()
            if second in ("min", "max"):
                return number(self.bound(first, second), spec, f"{first}.{second}")
            if first == "spec":
                return number(self.value(second, corner), spec, f"{second} at {corner}")
            return number(self.get(first, second, corner), spec, f"{first}.{second} at {corner}")
        return re.sub(r"\{(\w+)\.([\w*]+):([^}]*)\}", one, template)

    def named(self):
        day = datetime.date.fromisoformat(self.run["day"])
        return (f"the clean-clone CI run on {self.run['commit']}, {day.day} {day:%B %Y} "
                f"(SIGNOFF {self.run['verdict']})")


def extreme(values, highest=True):
    """The corner of the highest (or lowest) value of {corner: value}, the first in order on a tie."""
    best = None
    for corner, value in values.items():
        if best is None or (value > values[best] if highest else value < values[best]):
            best = corner
    if best is None:
        raise DatasheetError("no value to pick from")
    return best


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("|" + "|".join(" " if cell is None else f" {cell} " for cell in row) + "|")
    return lines


def escape(text):
    return text.replace("|", "\\|")


# ---- the README's results table: label, limit, cells at each corner, bench.
# A row with tt_only has figures at tt alone (the flow's one layout); its other cells are blank.
README_ROWS = (
    ("lowest frequency of the bank, vi window (GHz)", "<= {range_low.max:.1f}", "{vco.fmin_ghz:.2f}", "vco"),
    ("highest frequency of the bank, vi window (GHz)", ">= {range_high.min:.1f}", "{vco.fmax_ghz:.2f}", "vco"),
    ("least overlap of adjacent bands (%)", ">= {band_overlap.min:.1f}", "{vco.overlap_pct:.2f}", "vco"),
    ("hold-level range, band 0 to 15 (GHz)", "", "{vco.hold_low_ghz:.2f}-{vco.hold_high_ghz:.2f}", "vco"),
    ("least span below / above the hold level (%)", "",
     "{vco.span_below_pct_min:.2f} / {vco.span_above_pct_min:.2f}", "vco"),
    ("start from outp = outn (ns); band change settled (ns)", "",
     "{vco.start_ns:.2f}; {vco.band_settle_ns:.2f}", "vco"),
    ("ring's spread over ten mismatch seeds, 5.0 GHz band at the hold level (% sigma)", "",
     "{vco.ring_spread_pct:.2f}", "vco"),
    ("worst seed's ring against the nominal (%); its bank margin below 4.0 / above 5.0 GHz (%)", "",
     "{vco.ring_seed_worst_pct:.2f}; {vco.worst_seed_margin_low_pct:.1f} / {vco.worst_seed_margin_high_pct:.1f}",
     "vco"),
    ("static phase error, worst of nominal and 10 seeds (ps)", "<= {static_phase.max:.0f}",
     "{pump.static_phase_ps:.1f}", "pump"),
    ("reference spur (dBc)", "<= {ref_spur.max:.0f}", "{pump.spur_dbc:.1f}", "pump, with the ring's Kvp and Kvi"),
    ("vcm shift under the force at trim 31 (mV); PFD reset (ps)", "",
     "{pump.vcm_shift_mv:.2f}; {pump.reset_width_ps:.1f}", "pump"),
    ("duty cycle at 5.0 GHz, nominal and 10 seeds (%)", "{duty_low.min:.0f}-{duty_high.max:.0f}",
     "{buffer.duty_min_pct:.1f}-{buffer.duty_max_pct:.1f}", "buffer"),
    ("divider: highest / lowest input divided right, N = 16-20 (GHz)",
     ">= {div_fmax.min:.1f} / <= {div_fmin.max:.1f}", "{divider.fmax_ghz:.1f} / {divider.fmin_ghz:.1f}",
     "divider"),
    ("the same with the CML cell's wire loads doubled (GHz)",
     ">= {div_fmax_wire2.min:.1f} / <= {div_fmin_wire2.max:.1f}",
     "{divider_wire2.fmax_ghz:.1f} / {divider_wire2.fmin_ghz:.1f}", "divider"),
    ("CML cell power at 5.0 GHz (mW)", "", "{divider.power_mw:.2f}", "divider"),
    ("closed-loop bandwidth after trim, N = 16 and 20 (MHz)", "{loop_bw.min:.0f}-{loop_bw.max:.0f}",
     "{model.bw_low_mhz:.2f}-{model.bw_high_mhz:.2f}", "model"),
    ("peaking after trim, worse N (dB)", "<= {peaking.max:.1f}", "{model.peaking_db:.2f}", "model"),
    ("trim code chosen, N = 16 / 20", "", "{model.trim_n16:.0f} / {model.trim_n20:.0f}", "model"),
    ("random jitter 100 kHz-100 MHz (ps rms, estimate)", "<= {jitter.max:.0f}", "{model.jitter_ps:.2f}",
     "model and noise budget"),
    ("reference cycles to flag a 0.5 % error; flags on a locked loop",
     "<= {monitor_detect.max:.0f}; {monitor_quiet.max:.0f}",
     "{model.detect_cycles:.0f}; {model.false_flags:.0f}", "model (logic on the real-number models)"),
    ("vcm; window taps vwlo / vwhi (V)", "", "{model.vcm_v:.3f}; {model.vwlo_v:.3f} / {model.vwhi_v:.3f}",
     "model, fagus_vref's operating point"),
    ("pumps' down/up current ratio, proportional / integral", "",
     "{model.cp_dn_ratio:.4f} / {model.cp_i_dn_ratio:.4f}", "model, pump sweep at trim 16"),
    ("sampler offset (ps)", "", "{model.sampler_offset_ps:.1f}", "model, sampler run"),
    ("band for 4.0 GHz; Kvi, Kvp (GHz/V)", "",
     "{model.band_n16:.0f}; {model.kvi_n16_ghz_per_v:.2f}, {model.kvp_n16_ghz_per_v:.2f}", "model, ring trial"),
    ("ring drift in the 5.0 GHz band at its lock vi (ppm/C)", "", "{model.drift_ppm_per_c:+.0f}",
     "model, ring at two temperatures 30 C apart"),
    ("divider at the model's lowest / highest count frequency (GHz, N), divides right; delay (ps)", "",
     "{model.div_low_ghz:.1f} ({model.div_low_ndiv:.0f}) / {model.div_high_ghz:.1f} ({model.div_high_ndiv:.0f}), "
     "{model.div_low_right*div_high_right:yes}; {model.div_delay_ps:.0f}", "model, transistor divider"),
    ("model assertions fired, N = 16 and 20, and divider miscounts", "{model_assertions.max:.0f}",
     "{model.model_violations:.0f}", "model"),
    ("lock: largest phase error, last 25 reference cycles (ps)", "<= {lock_corners.max:.0f}",
     "{loop.residual_ps:.2f}", "loop, settling run"),
    ("settled phase offset, mean of the last 25 cycles (ps)", "", "{loop.settled_offset_ps:.2f}",
     "loop, settling run"),
    ("reference cycles run until settled", "", "{loop.settle_cycles:.0f}", "loop, settling run"),
    ("reference cycles whose ring-period count is not N (of {loop.cycles_counted:.0f})",
     "{lock_count.max:.0f}", "{loop.count_errors:.0f}", "loop, check run"),
    ("first correction shrinks the error", "{lock_sign.min:.0f}", "{loop.sign_ok:.0f}", "loop, check run"),
    # the loop bench's own bound: it fails where a move is more than 20 % off its pump's
    ("vp / vi moves against Ip/Cp / Ii/Ci", "0.8-1.2", "{loop.vp_move_ratio:.2f} / {loop.vi_move_ratio:.2f}",
     "loop, check run"),
    ("supply power in lock at 5.0 GHz (mW)", "<= {power.max:.0f} (tt)", "{loop.power_mw:.2f}", "loop, check run"),
    ("model against transistors, phase-step response (%)", "<= {model_agreement.max:.0f}",
     "{loop.step_error_pct:.1f}", "loop, check run against the model"),
    ("the same against the settling run (%)", "", "{loop.settle_step_error_pct:.1f}",
     "loop, settling run against the model"),
    ("band for 5.0 GHz; Kvi, Kvp (GHz/V)", "",
     "{loop.preset_band:.0f}; {loop.kvi_ghz_per_v:.2f}, {loop.kvp_ghz_per_v:.2f}", "loop, ring runs"),
    ("bias start from a dead supply, worst of three starts (ns)", "<= {bias_start.max:.0f}",
     "{spec.bias_start:.1f}", "bias"),
    ("routed logic: worst setup / hold slack over the slow and fast library corners (ns)",
     ">= {slack_setup.min:.0f} / >= {slack_hold.min:.0f}", "{flow.setup_slack_ns:.3f} / {flow.hold_slack_ns:.3f}",
     "flow, one layout"),
    ("routed logic: DRC violations, antenna and unrouted nets", "{route_clean.max:.0f}", "{flow.violations:.0f}",
     "flow, one layout"),
)


def readme_table(f):
    rows = []
    for label, limit, cells, bench in README_ROWS:
        tt_only = cells.startswith("{flow.")
        labels = {f.fill(label, corner) for corner in (["tt"] if tt_only else f.corners)}
        if len(labels) != 1:
            raise DatasheetError(f"the README row {label!r} reads differently at the corners: {labels}")
        figures = [f.fill(cells, corner) if corner == "tt" or not tt_only else None for corner in f.corners]
        rows.append([labels.pop(), f.fill(limit), *figures, bench])
    return table(["figure", "limit", *f.corners, "bench"], rows)


# ---- the datasheet's blocks

# where each specification row's figure comes from; a row missing here is an error
SOURCE = {
    "lock_tt": "schematic; ring and divider behavioural (settling run)",
    "lock_corners": "schematic; ring and divider behavioural (settling run)",
    "lock_count": "schematic (check run)",
    "lock_sign": "schematic (check run)",
    "power": "schematic (check run)",
    "model_agreement": "model against the schematic (check run)",
    "logic_bench": "RTL on the real-number models",
    "logic_cases": "RTL on the real-number models",
    "logic_reset": "RTL (Icarus)",
    "slack_setup": "layout: the flow's timing, slow and fast libraries",
    "slack_hold": "layout: the flow's timing, slow and fast libraries",
    "route_clean": "layout: the router's and the flow's checks",
    "timed_all": "layout: the flow's timing checks (check_setup)",
    "loop_bw": "model on the corner's measured blocks",
    "peaking": "model on the corner's measured blocks",
    "jitter": "estimate: model and noise budget",
    "jitter_stretch": "estimate: model and noise budget",
    "monitor_detect": "RTL on the real-number models",
    "monitor_quiet": "RTL on the real-number models",
    "ref_spur": "schematic, with the ring's Kvp and Kvi",
    "ref_spur_stretch": "schematic, with the ring's Kvp and Kvi",
    "static_phase": "schematic",
    "duty_low": "schematic",
    "duty_high": "schematic",
    "div_fmax": "schematic",
    "div_fmin": "schematic",
    "div_fmax_wire2": "schematic, CML wire loads doubled",
    "div_fmin_wire2": "schematic, CML wire loads doubled",
    "range_low": "schematic",
    "range_high": "schematic",
    "band_overlap": "schematic",
    "bias_start": "schematic",
    "model_assertions": "model, with the transistor divider",
}
# rows whose figure is the worst of the nominal die and the bench's ten mismatch seeds
MISMATCH = {"static_phase", "ref_spur", "ref_spur_stretch", "duty_low", "duty_high"}
# digits of each row's figures in the datasheet
DIGITS = {"lock_tt": 2, "lock_corners": 2, "lock_count": 0, "lock_sign": 0, "power": 2, "model_agreement": 1,
          "logic_bench": 0, "logic_cases": 0, "logic_reset": 0, "slack_setup": 3, "slack_hold": 3,
          "route_clean": 0, "timed_all": 0, "loop_bw": 2, "peaking": 2, "jitter": 2, "jitter_stretch": 2,
          "monitor_detect": 0, "monitor_quiet": 0, "ref_spur": 1, "ref_spur_stretch": 1, "static_phase": 1,
          "duty_low": 1, "duty_high": 1, "div_fmax": 1, "div_fmin": 1, "div_fmax_wire2": 1, "div_fmin_wire2": 1,
          "range_low": 2, "range_high": 2, "band_overlap": 2, "bias_start": 1, "model_assertions": 0}
STATUS = {"pass": "met", "fail": "not met", "open": "not met (pending)"}


def limit_text(row):
    low, high = row["min"], row["max"]
    show = lambda value: f"{value:g}"
    if low is not None and high is not None:
        return f"{show(low)}-{show(high)}"
    if low is None and high is None:
        raise DatasheetError(f"the row {row['name']} has no limit")
    return f">= {show(low)}" if high is None else f"<= {show(high)}"


def spec_table(f, project):
    rows = []
    for row in f.data["spec"]:
        if row["project"] != project:
            continue
        name = row["name"]
        if name not in SOURCE or name not in DIGITS:
            raise DatasheetError(f"the generator does not know the row {name}: give it a source and digits")
        values = {corner: f.value(name, corner) for corner in (row["corners"] or f.corners)}
        spec = f".{DIGITS[name]}f"
        low, high = extreme(values, highest=False), extreme(values)
        where = "tt only" if row["corners"] == ["tt"] else f"{len(values)} corners"
        if row["at"]:
            where += ", " + ", ".join(f"{k} = {v}" for k, v in row["at"].items())
        if name in MISMATCH:
            where += ", nominal and 10 mismatch seeds"
        if row["status"] not in STATUS:
            raise DatasheetError(f"the row {name} has the status {row['status']!r}")
        # the corner of the least and the greatest figure, where the corners differ
        at = lambda corner: ("" if len(values) == 1 else " (every corner)" if values[low] == values[high]
                             else f" ({corner})")
        rows.append([f"`{name}`: {escape(row['about'])}", limit_text(row),
                     number(values[low], spec) + at(low), number(values.get("tt"), spec, f"{name} at tt"),
                     number(values[high], spec) + at(high), escape(row["unit"]), where,
                     SOURCE[name], STATUS[row["status"]] + (" (stretch)" if row["stretch"] else "")])
    return table(["row", "limit", "min", "typ (tt)", "max", "unit", "where", "source", "status"], rows)


def conditions_block(f):
    rows = [[c["name"], c["process"], f"{c['vdd']:.3f}", f"{c['temp']:g}", f"{c['rscale']:g}", f"{c['cscale']:g}"]
            for c in f.data["corners"]]
    return ["The specification's corners, at which every row is judged:", "",
            *table(["corner", "devices", "vdd (V)", "temperature (C)", "resistors (x)", "capacitors (x)"], rows)]


def electrical_block(f):
    return [f"From {f.named()}: each row's least and greatest figure over the corners it is judged at "
            "(the corner in brackets) and its figure at tt.", "",
            *spec_table(f, False), "",
            "The project's own gate on its model (signoff/fagus.toml):", "", *spec_table(f, True)]


def power_block(f):
    total = {c: f.get("loop", "power_mw", c) for c in f.corners}
    top = extreme(total)
    shown = ["tt"] if top == "tt" else ["tt", top]
    for corner in f.corners:
        parts = sum(f.get("loop", name, corner) for name, _ in LOOP_POWER)
        blocks, unassigned = f.get("loop", "power_blocks_mw", corner), f.get("loop", "power_unassigned_mw", corner)
        slack = max(0.01, 0.005 * abs(total[corner]))
        if abs(parts - blocks) > slack or abs(total[corner] - blocks - unassigned) > slack:
            raise DatasheetError(f"the loop bench's power by block does not add up at {corner}: blocks "
                                 f"{parts:.4f} against power_blocks_mw {blocks:.4f}, total {total[corner]:.4f} "
                                 f"against {blocks:.4f} + {unassigned:.4f} unassigned")
    lines = [(name, label) for name, label in LOOP_POWER] + [
        ("power_blocks_mw", "sum of the blocks (the core's own supply source, within 0.5 %)"),
        ("power_unassigned_mw", "the bench's reference buffer (the total less the sum)"),
        ("power_mw", "total supply power (the row power)")]
    rows = [[label] + [cell for corner in shown for cell in (
        number(f.get("loop", name, corner), ".4f"),
        number(100 * f.get("loop", name, corner) / total[corner], ".1f"))] for name, label in lines]
    header = ["block"] + [h for corner in shown for h in (f"{corner} (mW)", f"{corner} (% of total)")]
    why = ("tt also draws the most of the five corners" if top == "tt"
           else f"{top} draws the most of the five corners")
    power = f.data["logic_power_mw"]
    return [f"From the loop bench's ten-cycle transistor check run at 5.0 GHz in lock (schematic), in "
            f"{f.named()}; {why}. Each block draws from a supply source of its own.", "",
            *table(header, rows), "",
            f"The logic, fagus_ctrl, draws about {number(power['slow'], '.2f')} mW at the slow library "
            f"corner and {number(power['fast'], '.2f')} mW at the fast one, an estimate from the flow's "
            "power report at OpenSTA's default activity with fb at its timed 500 MHz. It is not in the "
            "totals above."]


def agreement_block(f):
    lines = (("step_error_pct", "model against the check run's phase-step response (%)"),
             ("check_start_offset_pct", "the check run's ring over the 4 ns before the pumps turn on, against N x 250 MHz (%)"),
             ("step_error_offset_pct", "the model given that offset, against the check run (%)"),
             ("settle_step_error_pct", "the model against the settling run (%)"))
    rows = [[label] + [number(f.get("loop", name, c), "+.2f" if name == "check_start_offset_pct" else ".1f")
                       for c in f.corners] for name, label in lines]
    return [f"From the loop bench's check and settling runs at N = 20 (schematic against the model), in "
            f"{f.named()}; the row model_agreement reads the first line.", "",
            *table(["figure", *f.corners], rows)]


def flow_block(f):
    g = lambda name, spec: number(f.get("flow", name, "tt"), spec)
    power = f.data["logic_power_mw"]
    slack = [["worst setup slack (ns)", g("setup_slack_slow_ns", ".3f"), g("setup_slack_fast_ns", ".3f")],
             ["worst hold slack (ns)", g("hold_slack_slow_ns", ".3f"), g("hold_slack_fast_ns", ".3f")]]
    rows = [["detailed router's DRC violations; antenna nets; unrouted nets",
             f"{g('drc_violations', '.0f')}; {g('antenna_nets', '.0f')}; {g('unrouted_nets', '.0f')}"],
            ["lines of check_setup (unconstrained endpoints, unclocked registers, loops)", g("untimed", ".0f")],
            ["cells (without fill and tap cells)", g("cells", ".0f")],
            ["cell area; core area (um2); utilisation",
             f"{g('cell_area_um2', '.2f')}; {g('core_area_um2', '.2f')}; {g('utilisation_pct', '.1f')} %"],
            ["clock tree skew, ref_clk / fb, latency difference after CRPR (ps)",
             f"{g('skew_ref_clk_ps', '.2f')} / {g('skew_fb_ps', '.2f')}"],
            ["logic power at the slow / fast corner (mW, estimate: OpenSTA's default activity, fb at its "
             "timed 500 MHz)", " / ".join(number(power[s], ".2f", f"logic power {s}") for s in LOGIC_SCENES)]]
    return [f"From the flow bench (routed fagus_ctrl, the flow's own timing of its layout) in {f.named()}:", "",
            *table(["figure", "slow corner", "fast corner"], slack), "", *table(["figure", "value"], rows)]


def sequence_block(f):
    """The start-up times from fagus_ctrl's parameters. The fixed steps are the RTL's: two cycles of
    reset synchroniser, one in RESET; the search's 4 + 4 cycles before its first band; a code's
    1 cycle of force set-up; close's 4 + 1 + 3 cycles; the loss of lock's 4 cycles."""
    p = f.data["rtl"]
    band = p["SEARCH_SETTLE"] + p["SEARCH_COUNT"]
    code = 1 + 2 * p["CAL_SETTLE"] + 2 * p["CAL_WIN"]
    final = 1 + 2 * p["CAL_SETTLE"] + 2 * p["CAL_WIN_FINAL"]
    phases = (
        ("rst_n's release through the reset synchroniser (2 cycles), then RESET (1)", 3, 3),
        ("BIAS_WAIT: ring and divider in reset, the bank line's filter bypassed (bias_fast)",
         p["BIAS_WAIT"], p["BIAS_WAIT"]),
        (f"band search with the loop open: {p['SEARCH_SETTLE']} cycles to settle and a "
         f"{p['SEARCH_COUNT']}-cycle count each band, from band 0 (one band to all 16)", 8 + band, 8 + 16 * band),
        (f"gain calibration: each trim code forced up then down, {p['CAL_SETTLE']} + {p['CAL_WIN']} cycles "
         f"each way, then the chosen code measured at {p['CAL_WIN_FINAL']} (code 0 to all 32)",
         1 + code + final, 1 + 32 * code + final),
        ("close: divider released on a reference edge, then hold off and the pumps on", 8, 8),
        (f"lock declared: D unchanged and vi inside its window for {p['LOCK_CYCLES']} cycles (LOCK_TIMEOUT, "
         f"{p['LOCK_TIMEOUT']}, ends the wait in a loss of lock)",
         p["LOCK_CYCLES"], p["LOCK_TIMEOUT"]),
    )
    rows = [[what, f"{best}", f"{worst}", f"{best / 250:.2f}", f"{worst / 250:.2f}"] for what, best, worst in phases]
    best, worst = sum(b for _, b, _ in phases), sum(w for _, _, w in phases)
    rows.append(["from reset to locked", f"{best}", f"{worst}", f"{best / 250:.2f}", f"{worst / 250:.2f}"])
    settle = [f.get("loop", "settle_cycles", c) for c in f.corners]
    return [f"Computed from the parameters of rtl/fagus_ctrl.sv at {f.run['commit']} (reference cycles, and "
            "microseconds at 250 MHz):", "",
            *table(["phase", "cycles, best", "cycles, worst", "us, best", "us, worst"], rows), "",
            "A loss of lock costs 4 cycles and then the search, calibration, close and lock again, without "
            f"BIAS_WAIT. vi held at a window edge for {p['VI_HOLD']} cycles drops lock; after "
            f"{p['RELOCKS']} relocks the next loss ends in FAIL, and {p['CLEAR_CYCLES']} cycles of LOCKED "
            f"({p['CLEAR_CYCLES'] / 250:.0f} us) clear the count. In {f.named()} the loop bench's settling "
            f"run settled in {min(settle):.0f}-{max(settle):.0f} reference cycles from a first fb edge 200 ps "
            "late (schematic, with the ring and divider behavioural), inside the lock count."]


def pending_block(f):
    """signoff/pending as it stands beside this file, not as it stood at the run, so that the
    datasheet and the README say what the list says"""
    rows = [[f"`{key}`", escape(reason)]
            for key, reason in parse_pending(read_text(f.root / "signoff/pending"), "signoff/pending")]
    if not rows:
        return ["signoff/pending is empty: every row is met."]
    return ["signoff/pending, the project's open items, one row a line:", "",
            *table(["key", "reason"], rows)]


BLOCKS = {
    README: {"results": readme_table, "pending": pending_block},
    DATASHEET: {"conditions": conditions_block, "sequence": sequence_block, "electrical": electrical_block,
                "power": power_block, "agreement": agreement_block, "flow": flow_block,
                "pending": pending_block},
}
BEGIN = re.compile(r"<!-- datasheet\.py begin (\w+):.* -->")


def marker(f, name):
    source = "signoff/pending" if name == "pending" else f.named()
    return (f"<!-- datasheet.py begin {name}: generated by {GENERATOR} from {source}; "
            f"edit the generator, not this block -->")


def rewrite(text, blocks, f, source):
    """text with each generated block between its markers rendered again."""
    out, done, lines, index = [], set(), text.splitlines(), 0
    while index < len(lines):
        match = BEGIN.fullmatch(lines[index])
        if not match:
            out.append(lines[index])
            index += 1
            continue
        name = match.group(1)
        end = f"<!-- datasheet.py end {name} -->"
        if name not in blocks or name in done:
            raise DatasheetError(f"{source}: unknown or repeated block {name}")
        try:
            stop = lines.index(end, index)
        except ValueError:
            raise DatasheetError(f"{source}: block {name} has no end marker") from None
        out += [marker(f, name), *blocks[name](f), end]
        done.add(name)
        index = stop + 1
    missing = set(blocks) - done
    if missing:
        raise DatasheetError(f"{source} lacks the block {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def render(root, figures_path=None, write=True):
    """Renders every block; returns {path: (old text, new text)}."""
    f = Figures(load(figures_path or root / FIGURES_JSON))
    f.root = pathlib.Path(root)
    result = {}
    for path, blocks in BLOCKS.items():
        old = read_text(root / path)
        result[path] = (old, rewrite(old, blocks, f, path))
        if write and old != result[path][1]:
            (root / path).write_text(result[path][1])
    return result


def dump(data, depth=0):
    """JSON with a line for each corner, each row of the specification and each bench's figures at a
    corner."""
    nested = isinstance(data, dict) and data and all(isinstance(v, dict) for v in data.values())
    if not isinstance(data, (dict, list)) or (depth >= 2 and not nested):
        return json.dumps(data, allow_nan=False)
    pad = " " * (depth + 1)
    items = ([f"{pad}{json.dumps(k)}: {dump(v, depth + 1)}" for k, v in data.items()] if isinstance(data, dict)
             else [pad + dump(v, depth + 1) for v in data])
    brackets = "{}" if isinstance(data, dict) else "[]"
    return brackets[0] + "\n" + ",\n".join(items) + "\n" + " " * depth + brackets[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=("collect", "render", "check"))
    parser.add_argument("clone", nargs="?", help="collect: the run's clone")
    parser.add_argument("--figures", type=pathlib.Path, help=f"the figures file (default {FIGURES_JSON})")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="the project to render into")
    args = parser.parse_args(argv)
    figures = args.figures or args.root / FIGURES_JSON
    try:
        if args.mode == "collect":
            if not args.clone:
                raise DatasheetError("collect needs the run's clone")
            data = collect(args.clone)
            figures.write_text(dump(data) + "\n")
            print(f"datasheet: {figures.name} from the run on {data['run']['commit']} ({data['run']['day']})")
        elif args.mode == "render":
            for path, (old, new) in render(args.root, figures).items():
                print(f"datasheet: {path} {'rewritten' if old != new else 'unchanged'}")
        else:
            stale = [str(path) for path, (old, new) in render(args.root, figures, write=False).items() if old != new]
            if stale:
                raise DatasheetError(f"generated blocks differ from {figures.name}: {', '.join(stale)} "
                                     "(make datasheet RUN=...)")
            print("datasheet: every generated block matches its figures")
    except DatasheetError as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
