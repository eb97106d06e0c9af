"""The datasheet generator: the committed blocks against their figures, and the collection's readers
on small inputs (tests/cases/datasheet/)."""

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def test_committed_blocks_match_their_figures():
    """README.md's results table and doc/datasheet.md's blocks, rendered again from the committed
    doc/datasheet_figures.json; a missing figures file fails."""
    assert datasheet.main(["check"]) == 0


# ---- readers, known answers

def log(name):
    return (CASES / name).read_text()


def test_log_reads_its_figures_and_passes_progress_lines():
    figures = datasheet.parse_log(log("loop_tt.log"), "loop_tt.log")
    assert figures == {"residual_ps": 1.25, "count_errors": 0.0, "power_mw": 2.5, "step_error_pct": -12.0,
                       "power_ring_mw": 0.5}


def test_missing_figure_fails():
    figures = datasheet.parse_log(log("loop_tt.log"), "loop_tt.log")
    assert datasheet.pick(figures, ["power_mw"], "loop_tt.log") == {"power_mw": 2.5}
    with pytest.raises(datasheet.DatasheetError, match="lacks power_cml_mw"):
        datasheet.pick(figures, ["power_mw", "power_cml_mw"], "loop_tt.log")


@pytest.mark.parametrize("name, message", [
    ("garbled.log", "line 2 is not read"),
    ("nonfinite.log", "not a finite number"),
    ("unread.log", "line 2 is not read"),
    ("twice.log", "printed twice"),
])
def test_bad_log_lines_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.parse_log(log(name), name)


def test_values_csv():
    values = datasheet.parse_values(log("values.csv"), "values.csv")
    assert values == {"power": {"tt": 2.5}, "div_fmax_wire2": {"tt cmlwire=2": 7.0, "ss_cold cmlwire=2": 6.5}}
    with pytest.raises(datasheet.DatasheetError, match="not a finite number"):
        datasheet.parse_values(log("values_inf.csv"), "values_inf.csv")
    with pytest.raises(datasheet.DatasheetError, match="no header"):
        datasheet.parse_values("power,tt,2.5,mW,schematic\n", "headless")


def test_logic_power_report():
    assert datasheet.parse_power(log("power_slow.rpt"), "power_slow.rpt") == pytest.approx(0.302)
    with pytest.raises(datasheet.DatasheetError, match="no single `Total`"):
        datasheet.parse_power(log("power_slow.rpt").replace("Total", "Sum"), "cut")


def test_pending_needs_a_reason():
    assert datasheet.parse_pending("# open items\nci_time   CI took 40 minutes\n", "p") == [
        ["ci_time", "CI took 40 minutes"]]
    with pytest.raises(datasheet.DatasheetError, match="line 1 has no reason"):
        datasheet.parse_pending(log("pending_noreason"), "pending_noreason")


def test_rtl_parameters():
    params = datasheet.parse_rtl((ROOT / "rtl" / "fagus_ctrl.sv").read_text(), "fagus_ctrl.sv")
    assert params["BIAS_WAIT"] == 6250 and params["LOCK_CYCLES"] == 1024 and params["CAL_WIN_FINAL"] == 4096
    with pytest.raises(datasheet.DatasheetError, match="lacks the parameter BIAS_WAIT"):
        datasheet.parse_rtl("localparam int LOCK_CYCLES = 1024;", "cut")


@pytest.mark.parametrize("values, highest, lowest", [
    ({"tt": 2.2, "ss_cold": 1.7, "ff_hot": 3.3}, "ff_hot", "ss_cold"),
    ({"tt": 2.2, "ss_cold": 3.3, "ff_hot": 1.7}, "ss_cold", "ff_hot"),
    ({"tt": 2.2, "ss_cold": 2.2}, "tt", "tt"),
])
def test_extremes_in_both_orders(values, highest, lowest):
    assert datasheet.extreme(values) == highest
    assert datasheet.extreme(values, highest=False) == lowest


def test_number_formats():
    assert datasheet.number(-0.001, ".2f") == "0.00"
    assert datasheet.number(136.784, "+.0f") == "+137"
    assert datasheet.number(1.0, "yes") == "yes"
    for bad in (float("nan"), None, True):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.number(bad, ".2f")
    with pytest.raises(datasheet.DatasheetError, match="neither 0 nor 1"):
        datasheet.number(0.5, "yes")


# ---- a whole run, made here: every figure the tables read, in a clone with its own commit

def fake_run(tmp_path, power):
    """A small run in a fresh git repository: the project's limits, pending list and RTL, and every
    figure at 1.0 but the loop's supply power (power by corner) and its blocks."""
    clone = tmp_path / "run"
    for path in ("signoff/fagus.limits.toml", "signoff/fagus.toml", "signoff/pending", "rtl/fagus_ctrl.sv"):
        (clone / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, clone / path)
    (clone / ".gitignore").write_text("build/\n")
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=ci", "-c", "user.email=ci@localhost",
                                                   "commit", "-q", "-m", "run"]):
        subprocess.run(["git", "-C", str(clone), *command], check=True)
    out = clone / datasheet.SIGNOFF
    limits = datasheet.spec_rows(datasheet.tomllib.loads((clone / "signoff/fagus.limits.toml").read_text()), False)
    own = datasheet.spec_rows(datasheet.tomllib.loads((clone / "signoff/fagus.toml").read_text()), True)
    rows = ["row,where,value,unit,netlist"]
    for row in limits + own:
        for corner in row["corners"] or CORNERS:
            where = corner + (" cmlwire=2" if row["at"] else "")
            value = power[corner] if row["name"] == "power" else 1.0
            rows.append(f"{row['name']},{where},{value},{row['unit']},schematic")
    (out / "spec").mkdir(parents=True)
    (out / "spec/values.csv").write_text("\n".join(rows) + "\n")
    items = [{"name": row["name"], "status": "pass", "text": ""} for row in limits + own if not row["stretch"]]
    notes = [f"stretch row {row['name']}, met on the schematic: 1" for row in limits if row["stretch"]]
    (out / "report.json").write_text(json.dumps({"verdict": "PASS", "not_run": [], "checks": {
        "spec": {"items": items, "notes": notes}}}))
    for bench, names in datasheet.FIGURES.items():
        folder, pattern = datasheet.FOLDER.get(bench, (bench, "{corner}"))
        for corner in (["tt"] if bench in datasheet.ONE_RUN else CORNERS):
            figures = dict.fromkeys(names.split(), 1.0)
            if bench == "loop":
                figures.update({name: 0.05 * power[corner] for name, _ in datasheet.LOOP_POWER},
                               power_mw=power[corner], power_blocks_mw=0.6 * power[corner],
                               power_unassigned_mw=0.4 * power[corner])
            path = out / "spec" / folder / pattern.format(corner=corner) / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"{folder}: a progress line\n"
                            + "".join(f"{name} = {value:g}\n" for name, value in figures.items()))
    reports = out / "spec/flow/tt" / datasheet.FLOW_REPORTS
    reports.mkdir(parents=True)
    for scene in datasheet.LOGIC_SCENES:
        shutil.copy(CASES / "power_slow.rpt", reports / f"fagus_power_{scene}.rpt")
    return clone


def project(tmp_path):
    """A copy of the two documents that carry generated blocks, and the pending list they quote."""
    root = tmp_path / "project"
    for path in (datasheet.README, datasheet.DATASHEET, pathlib.Path("signoff/pending")):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    return root


@pytest.mark.parametrize("power, top", [
    ({"tt": 2.0, "ss_cold": 1.5, "ss_hot": 1.8, "ff_cold": 2.9, "ff_hot": 3.3}, "ff_hot"),
    ({"tt": 2.0, "ss_cold": 3.3, "ss_hot": 1.8, "ff_cold": 2.9, "ff_hot": 1.5}, "ss_cold"),
])
def test_collect_render_check(tmp_path, power, top):
    clone = fake_run(tmp_path, power)
    data = datasheet.collect(clone)
    assert data["run"]["verdict"] == "PASS" and len(data["run"]["commit"]) == 7
    assert data["figures"]["loop"]["ff_hot"]["power_mw"] == power["ff_hot"]
    assert data["logic_power_mw"]["slow"] == pytest.approx(0.302)
    assert not any("/" + part in json.dumps(data) for part in ("tmp", "work", "home", "root"))
    figures = tmp_path / "figures.json"
    figures.write_text(datasheet.dump(data) + "\n")
    assert json.loads(figures.read_text()) == data

    root = project(tmp_path)
    assert datasheet.main(["render", "--root", str(root), "--figures", str(figures)]) == 0
    assert datasheet.main(["check", "--root", str(root), "--figures", str(figures)]) == 0
    text = (root / datasheet.DATASHEET).read_text()
    assert f"| block | tt (mW) | tt (% of total) | {top} (mW) |" in text
    assert f"{top} draws the most of the five corners" in text

    readme = root / datasheet.README
    readme.write_text(readme.read_text().replace("| vco |", "| oscillator |", 1))
    assert datasheet.main(["check", "--root", str(root), "--figures", str(figures)]) == 1


def test_collect_fails_on_a_missing_figure_and_a_dirty_clone(tmp_path):
    power = dict.fromkeys(CORNERS, 2.0)
    clone = fake_run(tmp_path, power)
    path = clone / datasheet.SIGNOFF / "spec/loop/ss_hot/command.log"
    path.write_text(path.read_text().replace("power_viwin_mw", "power_vi_window_mw"))
    with pytest.raises(datasheet.DatasheetError, match="ss_hot/command.log lacks power_viwin_mw"):
        datasheet.collect(clone)
    (clone / "rtl/fagus_ctrl.sv").write_text("// changed after the run\n")
    with pytest.raises(datasheet.DatasheetError, match="uncommitted changes"):
        datasheet.collect(clone)


def test_power_that_does_not_add_up_fails(tmp_path):
    clone = fake_run(tmp_path, dict.fromkeys(CORNERS, 2.0))
    path = clone / datasheet.SIGNOFF / "spec/loop/tt/command.log"
    path.write_text(path.read_text().replace("power_unassigned_mw = 0.8", "power_unassigned_mw = 0.2"))
    figures = tmp_path / "figures.json"
    figures.write_text(datasheet.dump(datasheet.collect(clone)) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="does not add up at tt"):
        datasheet.render(project(tmp_path), figures)


def test_a_block_without_its_end_marker_fails(tmp_path):
    root = project(tmp_path)
    path = root / datasheet.DATASHEET
    path.write_text(path.read_text().replace("<!-- datasheet.py end power -->\n", ""))
    figures = tmp_path / "figures.json"
    figures.write_text(datasheet.dump(datasheet.collect(fake_run(tmp_path, dict.fromkeys(CORNERS, 2.0)))) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="block power has no end marker"):
        datasheet.render(root, figures)


def test_pending_blocks_follow_the_list_beside_them(tmp_path):
    clone = fake_run(tmp_path, {"tt": 2.0, "ss_cold": 1.5, "ss_hot": 1.8, "ff_cold": 2.9, "ff_hot": 3.3})
    figures = tmp_path / "figures.json"
    figures.write_text(datasheet.dump(datasheet.collect(clone)) + "\n")
    root = project(tmp_path)
    (root / "signoff/pending").write_text("only_row                       the one open item\n")
    datasheet.render(root, figures)
    for path in (datasheet.README, datasheet.DATASHEET):
        text = (root / path).read_text()
        assert "| `only_row` | the one open item |" in text
        assert "`ci_time`" not in text
