"""Two runs' figures side by side: equal to the printed digits, differing, or not printed"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import ci_compare  # noqa: E402


def write(root, bench, corner, text, name="command.log"):
    folder = root / ci_compare.SPEC / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_equal_differing_and_unprinted(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    write(before, "vco", "tt", "vco: a note\nfmin_ghz = 2.4\nfmax_ghz = 6.1\ncpu_s = 100\n")
    write(after, "vco", "tt", "vco: a note\nfmin_ghz = 2.4\nfmax_ghz = 6.2\ncpu_s = 50\n")
    write(before, "bias", "tt", "noise\nstart_ns = 37.6679\n", "run.log")
    write(after, "bias", "tt", "start_ns = 37.6679\n", "run.log")
    write(before, "flow", "tt", "flow: running the flow\n")
    write(after, "flow", "tt", "setup_slack_ns = 1.02\n")
    summary, differing, unprinted = ci_compare.compare(
        ci_compare.run_figures(before / ci_compare.SPEC), ci_compare.run_figures(after / ci_compare.SPEC))
    assert (("vco", "tt"), 2, 1) in summary
    assert (("bias", "tt"), 1, 1) in summary
    assert differing == [(("vco", "tt"), "fmax_ghz", 6.1, 6.2)]
    assert unprinted == [(("flow", "tt"), "before", 1)]
    text = ci_compare.report(summary, differing, unprinted, "run a", "run b")
    assert "| vco | tt | fmax_ghz | 6.1 | 6.2 |" in text
    assert "| flow | tt | before | 1 |" in text


def test_folders_must_match_and_logs_parse(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    write(before, "vco", "tt", "fmin_ghz = 2.4\n")
    write(after, "vco", "ff_hot", "fmin_ghz = 2.4\n")
    with pytest.raises(ci_compare.CompareError):
        ci_compare.compare(ci_compare.run_figures(before / ci_compare.SPEC),
                           ci_compare.run_figures(after / ci_compare.SPEC))
    write(after, "vco", "tt", "a garbled line\n")
    with pytest.raises(ci_compare.CompareError):
        ci_compare.run_figures(after / ci_compare.SPEC)
