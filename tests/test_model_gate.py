"""The model run's gate: a fired model assertion fails model/run_logic.py (planted fault on a copy)."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "rnm_pfd_reset_long.patch"
CASE = "tests/cases/rnm_tt.txt"


def copy_project(folder):
    """The logic, the models and the committed parameter files, copied"""
    for part in ("rtl", "model", "tests/cases"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_model(folder):
    """run_logic.py of the copy on the committed tt parameter file: exit code and figures"""
    done = subprocess.run([sys.executable, str(folder / "model" / "run_logic.py"), CASE,
                           "--quiet", "256", "--work", str(folder / "work")],
                          cwd=folder, capture_output=True, text=True, check=False, timeout=300)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_unpatched_copy_passes(tmp_path):
    code, figures, errors = run_model(copy_project(tmp_path))
    assert code == 0, errors[-2000:]
    assert figures["model_violations"] == 0


def test_planted_overlap_fails_the_run(tmp_path):
    folder = copy_project(tmp_path)
    text = PATCH.read_text()
    assert text.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=folder, check=True)
    code, figures, errors = run_model(folder)
    assert code == 1, errors[-2000:]
    assert figures["model_violations"] > 0
    assert "up/dn overlap" in (folder / "work" / "run_logic.log").read_text()
