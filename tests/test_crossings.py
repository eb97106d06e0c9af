"""Known answers for the crossings report's kept exit codes (bench/crossings.py)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402


def test_kept_code_reads_code_commit_and_day(tmp_path):
    (tmp_path / "pump.slow_cold_high_supply.exit").write_text("1 a55eef9 2026-12-22\n")
    assert crossings.kept_code(tmp_path, "slow_cold_high_supply", "pump") == (1, "a55eef9",
                                                                               "2026-12-22")


def test_kept_code_none_where_missing_or_unparsed(tmp_path):
    assert crossings.kept_code(tmp_path, "slow_cold_high_supply", "vco") is None
    (tmp_path / "vco.slow_cold_high_supply.exit").write_text("crashed\n")
    assert crossings.kept_code(tmp_path, "slow_cold_high_supply", "vco") is None


def test_section_names_a_run_with_no_log_as_not_run(tmp_path):
    lines = crossings.section(tmp_path, "slow_cold_high_supply", "ring", "vco", None)
    assert "Not run." in lines
    assert "no exit code kept" in lines[0]


def test_run_folder_names_no_path_outside_the_clone(monkeypatch, tmp_path):
    clone = tmp_path / "clone"
    (clone / "build").mkdir(parents=True)
    monkeypatch.chdir(clone)
    assert crossings.run_folder(pathlib.Path("build/crossings")) == "build/crossings"
    assert crossings.run_folder(clone / "build" / "xr") == "build/xr"
    assert crossings.run_folder(tmp_path / "runs" / "xr") == "a run folder outside the clone"
