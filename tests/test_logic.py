"""Logic bench and model run parsing tests."""

import importlib.util
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
from logic import LogicBenchError  # noqa: E402

# model/ stays off sys.path, where its modules could hide bench modules of the same name
spec = importlib.util.spec_from_file_location("run_logic", ROOT / "model" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)
ModelRunError = run_logic.ModelRunError


def results_xml(cases):
    """A cocotb results file: cases as (name, outcome), outcome pass, failure, error or skipped."""
    lines = ['<?xml version="1.0" encoding="UTF-8"?>',
             '<testsuites name="results">',
             '  <testsuite name="all" package="all">',
             '    <property name="random_seed" value="1" />']
    for name, outcome in cases:
        lines.append(f'    <testcase name="{name}" classname="test_fagus" file="test_fagus.py" '
                     f'lineno="1" time="0.5" sim_time_ns="100.0" ratio_time="200.0">')
        if outcome == "failure":
            lines.append('      <failure message="AssertionError: 3 != 4" />')
        elif outcome == "error":
            lines.append('      <error message="RuntimeError" />')
        elif outcome == "skipped":
            lines.append('      <skipped />')
        lines.append('    </testcase>')
    lines += ['  </testsuite>', '</testsuites>']
    return "\n".join(lines) + "\n"


def test_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([("test_a", "pass"), ("test_b", "failure"), ("test_c", "pass"),
                                 ("test_d", "error"), ("test_e", "pass")]))
    ran, failed = logic.parse_results(path)
    assert ran == ["test_a", "test_b", "test_c", "test_d", "test_e"]
    assert failed == ["test_b", "test_d"]


def test_skipped_case_is_not_run(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([("test_a", "skipped"), ("test_b", "pass"), ("test_c", "failure")]))
    assert logic.parse_results(path) == (["test_b", "test_c"], ["test_c"])


def test_all_passed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([(f"test_{k}", "pass") for k in range(17)]))
    assert logic.parse_results(path) == ([f"test_{k}" for k in range(17)], [])


def test_missing_results_fail(tmp_path):
    with pytest.raises(LogicBenchError):
        logic.parse_results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([("test_a", "pass"), ("test_b", "failure")])[:150])
    with pytest.raises(LogicBenchError):
        logic.parse_results(path)


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([]))
    with pytest.raises(LogicBenchError):
        logic.parse_results(path)


def test_unnamed_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(results_xml([("test_a", "pass")]).replace('name="test_a" ', ""))
    with pytest.raises(LogicBenchError):
        logic.parse_results(path)


def test_figure_read(tmp_path):
    path = tmp_path / "x_outputs.txt"
    path.write_text("x_outputs = 3\n")
    assert logic.parse_figure(path, "x_outputs") == 3
    path.write_text("detect_cycles = 345\n")
    assert logic.parse_figure(path, "detect_cycles") == 345


@pytest.mark.parametrize("text", ["x_outputs = three\n", "x_outputs = 1.5\n", "outputs = 0\n", ""])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "x_outputs.txt"
    path.write_text(text)
    with pytest.raises(LogicBenchError):
        logic.parse_figure(path, "x_outputs")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(LogicBenchError):
        logic.parse_figure(tmp_path / "x_outputs.txt", "x_outputs")


# listed misses

PENDING = """fagus:spec:slack_setup         the logic's OpenROAD flow script is not built yet
dr5_drift                      DR-5: each band should reach, either side of its hold level
datasheet                      the datasheet is not written
"""

MISSES = """# cases known to fail
test_temperature_drift_60c  dr5_drift  the bands that serve 4-5 GHz fall short of a 60 C drift

test_corners_locked_quiet\tfagus:spec:slack_setup\tan example reason, # with a hash
"""


def test_pending_rows_read():
    assert logic.pending_rows(PENDING) == {"fagus:spec:slack_setup", "dr5_drift", "datasheet"}


def test_misses_read():
    misses = logic.parse_misses(MISSES, logic.pending_rows(PENDING))
    assert misses == {
        "test_temperature_drift_60c": ("dr5_drift", "the bands that serve 4-5 GHz fall short of a "
                                                    "60 C drift"),
        "test_corners_locked_quiet": ("fagus:spec:slack_setup", "an example reason, # with a hash")}


def test_empty_list_read():
    assert logic.parse_misses("# none yet\n\n", logic.pending_rows(PENDING)) == {}


@pytest.mark.parametrize("line", ["test_a dr5_drift", "test_a", "dr5_drift test_a a reason",
                                  "test_a-b dr5_drift a reason", "test_a ci_time a reason",
                                  "test_a dr5 drift a reason"])
def test_garbled_miss_line_fails(line):
    with pytest.raises(LogicBenchError):
        logic.parse_misses(f"test_b datasheet a reason\n{line}\n", logic.pending_rows(PENDING))


def test_miss_listed_twice_fails():
    with pytest.raises(LogicBenchError):
        logic.parse_misses("test_a dr5_drift one\ntest_a datasheet two\n",
                           logic.pending_rows(PENDING))


def test_missing_list_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    with pytest.raises(LogicBenchError):
        logic.read_misses(tmp_path / "logic_misses.txt", pending)
    misses = tmp_path / "logic_misses.txt"
    misses.write_text(MISSES)
    with pytest.raises(LogicBenchError):
        logic.read_misses(misses, tmp_path / "none")
    assert len(logic.read_misses(misses, pending)) == 2


def test_committed_list_reads():
    logic.read_misses()


LISTED = {"test_b": ("dr5_drift", "a reason"), "test_d": ("datasheet", "another")}


def test_listed_failure_is_a_miss():
    ran = ["test_a", "test_b", "test_c", "test_d", "test_e"]
    assert logic.judge(ran, ["test_b", "test_c", "test_d"], LISTED) == \
        (["test_c"], ["test_b", "test_d"], [])


def test_listed_pass_is_a_failure():
    ran = ["test_a", "test_b", "test_c", "test_d"]
    assert logic.judge(ran, ["test_d"], LISTED) == (["test_b"], ["test_d"], ["test_b"])
    assert logic.judge(ran, ["test_a"], LISTED) == (["test_a", "test_b", "test_d"], [],
                                                    ["test_b", "test_d"])


def test_unlisted_failures_counted():
    ran = ["test_a", "test_b", "test_c", "test_d"]
    assert logic.judge(ran, ["test_a", "test_b", "test_c", "test_d"], {}) == \
        (["test_a", "test_b", "test_c", "test_d"], [], [])
    assert logic.judge(ran, [], {}) == ([], [], [])


def test_listed_case_not_run_fails():
    with pytest.raises(LogicBenchError):
        logic.judge(["test_a", "test_b", "test_c"], ["test_b"], LISTED)


def test_selected_cases_need_only_their_listed_ones():
    assert logic.judge(["test_b"], ["test_b"], LISTED, "test_b") == ([], ["test_b"], [])
    assert logic.judge(["test_a"], [], LISTED, "test_a") == ([], [], [])
    with pytest.raises(LogicBenchError):
        logic.judge(["test_a"], [], LISTED, "test_")


# the calibration case on a copy of the logic with a planted slip

def test_calibration_case_catches_last_code_kept(tmp_path):
    clone = tmp_path / "clone"
    for folder in ("bench", "model", "rtl", "tb", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / folder, clone / folder)
    (clone / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", clone / "signoff" / "pending")
    patch = ROOT / "tests" / "faults" / "logic_cal_last_code.patch"
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=clone,
                             capture_output=True, text=True, check=False)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    work = tmp_path / "run"
    print("running test_calibration_nearest_kept on the patched copy", flush=True)
    command = [sys.executable, str(clone / "bench" / "logic.py"), "--out", str(work),
               "--case", "test_calibration_nearest_kept$"]
    finished = subprocess.run(command, capture_output=True, text=True, check=False, timeout=600)
    assert finished.returncode == 0, finished.stderr
    assert "failures = 1" in finished.stdout.splitlines(), finished.stdout
    failure = ElementTree.parse(work / "results.xml").getroot().find(".//testcase/failure")
    assert failure is not None and "trim 31, the nearest code 16" in failure.get("message", "")


# model/run_logic.py: the model run's printed figures

RUN_OUTPUT = """lock_cycles = 52809
band = 11
search_fmax_ghz = 5.1622
search_fmin_ghz = 2.8400
locked = 1
false_flags = 0
detect_cycles_up = 320
detect_cycles_down = 352
detect_cycles = 352
model/fagus_model_tb.sv:142: $finish called at 250942000000 (1fs)
"""


def test_run_figures_read():
    values = run_logic.parse_output(RUN_OUTPUT)
    assert values["detect_cycles"] == 352
    assert values["false_flags"] == 0
    assert values["search_fmax_ghz"] == pytest.approx(5.1622)
    assert values["search_fmin_ghz"] == pytest.approx(2.84)
    assert values["band"] == 11


def test_run_without_lock_fails():
    text = RUN_OUTPUT.replace("locked = 1", "locked = 0")
    with pytest.raises(ModelRunError):
        run_logic.parse_output(text)
    with pytest.raises(ModelRunError):
        run_logic.parse_output(text.replace("locked = 0\n", ""))


@pytest.mark.parametrize("name", ["false_flags", "detect_cycles", "search_fmax_ghz",
                                  "search_fmin_ghz"])
def test_run_missing_figure_fails(name):
    text = "\n".join(line for line in RUN_OUTPUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ModelRunError):
        run_logic.parse_output(text)


def test_run_garbled_figure_fails():
    with pytest.raises(ModelRunError):
        run_logic.parse_output(RUN_OUTPUT.replace("false_flags = 0", "false_flags = x0"))


def test_run_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelRunError):
        run_logic.run(tmp_path / "none.txt", work=tmp_path)


def test_parameters_converted_from_si_names():
    text = ("# corner ss_hot\n"
            "kvp_hz_per_v = 4.94e9\nkvi_hz_per_v = 1.41e+09\niu_a = 9.107e-07\n"
            "rp_ohm = 4800\ncp_f = 6.6e-13\nci_f = 5.5e-12\npfd_reset_s = 3.3e-11\n"
            "force_share = 0.26\nfref_hz = 2.5e8\nband3_hz = 4.5e9\nband15_hz = 5.13e9\n"
            "trim = 16\nndiv = 18\nvcm_v = 0.36  # follower output\nii_ratio = 2.45\n")
    values, ndiv = run_logic.model_parameters(text)
    assert ndiv == 18
    assert "trim" not in values
    expected = {"kvp_ghz_per_v": 4.94, "kvi_ghz_per_v": 1.41, "iu_ua": 0.9107, "rp_kohm": 4.8,
                "cp_pf": 0.66, "ci_pf": 5.5, "pfd_reset_ps": 33.0, "force_fraction": 0.26,
                "fref_mhz": 250.0, "band3_ghz": 4.5, "band15_ghz": 5.13, "vcm_v": 0.36,
                "ii_ratio": 2.45}
    assert values == pytest.approx(expected)


def test_model_names_pass_unchanged():
    values, ndiv = run_logic.model_parameters("rp_kohm = 3.2\nband0_ghz=3.91\n")
    assert values == pytest.approx({"rp_kohm": 3.2, "band0_ghz": 3.91})
    assert ndiv is None


@pytest.mark.parametrize("line", ["rp_kohm 4.0", "rp_kohm = four", "rp kohm = 4", "= 4.0",
                                  "rp_kohm = nan", "rp_kohm = inf"])
def test_garbled_parameter_line_fails(line):
    with pytest.raises(ModelRunError):
        run_logic.model_parameters(f"cp_pf = 0.6\n{line}\n")
