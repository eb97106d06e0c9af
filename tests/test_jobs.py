"""The count of ngspice runs a bench starts at once, from FAGUS_JOBS or the cores it may use"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import spice  # noqa: E402


def test_jobs_follow_the_cores(monkeypatch):
    monkeypatch.delenv("FAGUS_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.bench_jobs() == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.bench_jobs() == 4
    assert spice.bench_jobs(most=3) == 3


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("FAGUS_JOBS", "1")
    assert spice.bench_jobs() == 1
    monkeypatch.setenv("FAGUS_JOBS", "0")
    assert spice.bench_jobs() == 1
