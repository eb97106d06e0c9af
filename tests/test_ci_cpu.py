"""The CI CPU table's reader: one cpu_s line a bench folder, every corner, faults summed"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import ci_cpu  # noqa: E402


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def tree(root):
    spec = root / ci_cpu.RUN / "spec"
    for corner in ci_cpu.CORNERS:
        write(spec / "vco" / corner, "fmin_ghz = 2.4\ncpu_s = 120\n")
        write(spec / "divider" / corner, "cpu_s = 60\n")
        write(spec / "divider" / f"{corner}_cmlwire_2", "cpu_s = 30\n")
    write(spec / "flow" / "tt", "cpu_s = 600.0\n")
    (spec / "bias" / "tt").mkdir(parents=True)
    write(root / ci_cpu.RUN / "faults" / "cml" / "spec" / "divider" / "tt", "cpu_s = 90\n")
    write(root / ci_cpu.RUN / "faults" / "cml" / "spec" / "divider" / "ss_hot", "cpu_s = 30\n")
    return root


def test_table_sums(tmp_path):
    root = tree(tmp_path)
    runs = ci_cpu.bench_runs(root / ci_cpu.RUN / "spec")
    faults = ci_cpu.fault_runs(root / ci_cpu.RUN / "faults")
    assert faults == {"cml": 120}
    text = ci_cpu.table(runs, faults, "a test")
    assert "| vco | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 | 10.0 |" in text
    assert "| divider (cmlwire 2) | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 2.5 |" in text
    assert "| flow | 10.0 |" in text
    assert "| cml | 2.0 |" in text
    assert "Benches 27.5, faults 2.0, in all 29.5 CPU minutes" in text


def test_missing_or_doubled_cpu_fails(tmp_path):
    write(tmp_path / "a", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.cpu_seconds(tmp_path / "a" / "command.log")
    write(tmp_path / "b", "no figure\n")
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.cpu_seconds(tmp_path / "b" / "command.log")


def test_missing_corner_fails(tmp_path):
    root = tree(tmp_path)
    log = root / ci_cpu.RUN / "spec" / "vco" / "ff_hot" / "command.log"
    log.unlink()
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.bench_runs(root / ci_cpu.RUN / "spec")
    log.parent.rmdir()
    runs = ci_cpu.bench_runs(root / ci_cpu.RUN / "spec")
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.table(runs, {}, "a test")
