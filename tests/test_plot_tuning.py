"""Tuning curve plot tests: the vco bench log parser, the corners it picks, and bad input."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import plot_tuning  # noqa: E402
from plot_tuning import TuningError  # noqa: E402

# lines of the vco bench's log at tt (the band table, the window line, a seed line and the range
# figures), as the bench printed them in the clean-clone CI run on 603c7ea
CASE = pathlib.Path(__file__).resolve().parent / "cases" / "vco_tt.log"


def case_text():
    return CASE.read_text()


def run_folder(root, corner, text, header=None):
    folder = root / corner
    folder.mkdir()
    (folder / "command.log").write_text(text)
    (folder / "header.spice").write_text(header if header is not None else
                                         f"* {corner}\n.temp 25\n.param vdd=0.7\n")
    return folder


def scaled(text, factor):
    """The case's log with every band frequency times factor, and the range figures the table's"""
    lines, ends = [], {}
    for line in text.splitlines():
        found = plot_tuning.ROW.match(line)
        if found:
            band = int(found.group(1))
            low, hold, high = (float(found.group(n)) * factor for n in (2, 3, 4))
            rest = "  ".join(found.group(n) for n in (5, 6, 7))
            line = f"vco: {band:4d}  {low:7.4f}  {hold:8.4f}  {high:8.4f}  {rest}"
            ends.setdefault("fmin_ghz", f"{low:.4f}")
            ends["fmax_ghz"] = f"{high:.4f}"
        elif line.startswith(("fmin_ghz =", "fmax_ghz =")):
            name = line.split(" = ")[0]
            line = f"{name} = {ends[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- parser

def test_parser_reads_the_known_snippet():
    run = plot_tuning.parse_log(case_text())
    assert len(run["bands"]) == 16
    assert run["bands"][0] == (2.5488, 2.8424, 3.1509)
    assert run["bands"][10] == (4.7263, 4.9404, 5.1625)
    assert run["bands"][15] == (5.5975, 5.7875, 5.9803)
    assert (run["vwlo"], run["vcm"], run["vwhi"]) == (0.2450, 0.3517, 0.4550)


def test_run_folder_names_its_corner(tmp_path):
    corner, run = plot_tuning.read_run(run_folder(tmp_path, "tt", case_text()))
    assert corner == "tt"
    assert run["bands"][15][2] == 5.9803


# ---------------------------------------------------------------- worst corners

def bands(fmin, fmax):
    """16 bands from fmin (band 0 low) to fmax (band 15 high)"""
    step = (fmax - fmin) / 17
    return [(fmin + k * step, fmin + (k + 1) * step, fmin + (k + 2) * step) for k in range(16)]


def runs_of(order):
    table = dict(tt=(2.55, 5.98), hot_fast=(3.68, 6.42), cold_fast=(2.57, 6.83),
                 hot_slow=(2.72, 5.15), cold_slow=(1.72, 5.44))
    return {name: dict(bands=bands(*table[name])) for name in order}


@pytest.mark.parametrize("order", [("tt", "hot_fast", "cold_fast", "hot_slow", "cold_slow"),
                                   ("cold_slow", "hot_slow", "cold_fast", "hot_fast", "tt")])
def test_worst_corners_whatever_the_order(order):
    assert plot_tuning.bounding_corners(runs_of(order)) == ("hot_fast", "hot_slow")


@pytest.mark.parametrize("order", [("a", "z"), ("z", "a")])
def test_worst_corners_do_not_follow_the_names(order):
    # the worst fmin is the last name and the worst fmax the first, in either order given
    table = dict(a=(2.0, 5.1), z=(3.9, 6.5))
    runs = {name: dict(bands=bands(*table[name])) for name in order}
    assert plot_tuning.bounding_corners(runs) == ("z", "a")


@pytest.mark.parametrize("forward", [True, False])
def test_plot_from_folders_in_either_order(tmp_path, capsys, monkeypatch, forward):
    text = case_text()
    folders = [run_folder(tmp_path, "tt", text), run_folder(tmp_path, "ff_hot", scaled(text, 1.44)),
               run_folder(tmp_path, "ss_hot", scaled(text, 0.86))]
    if not forward:
        folders.reverse()
    out = tmp_path / "tuning.png"
    monkeypatch.setattr(sys, "argv", ["plot_tuning.py", *map(str, folders), "--out", str(out),
                                      "--run", "oscillator bench, test run"])
    assert plot_tuning.main() == 0
    assert "drew tt, ff_hot, ss_hot" in capsys.readouterr().out
    assert out.stat().st_size > 10000


# ---------------------------------------------------------------- bad input

def without_line(text, start):
    lines = text.splitlines()
    return "\n".join(line for line in lines if not line.startswith(start)) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda t: without_line(t, "vco:    7 "), "band 7 expected"),
    (lambda t: without_line(t, "vco:   15 "), "band 15 expected"),
    (lambda t: t.replace("vco:    4   3.5085", "vco:    4   3.50x5"), "not a number"),
    (lambda t: t.replace("vco:    4   3.5085    3.7626    4.0298",
                         "vco:    4   3.5085    3.7626"), "not a row"),
    (lambda t: t.replace("3.9736", "nan"), "not finite"),
    (lambda t: t.replace("4.3440    4.5697", "4.3440    inf"), "not finite"),
    (lambda t: t.replace("4.3440    4.5697    4.8056", "4.8056    4.5697    4.3440"),
     "does not rise"),
    (lambda t: without_line(t, "vco: band  low GHz"), "0 band table headers"),
    (lambda t: without_line(t, "vco: band 10: hold"), "0 lines giving vwlo"),
    (lambda t: t.replace("vwhi 0.4550 V", "vwhi 0.45.50 V"), "vwhi"),
    (lambda t: t.replace("vcm 0.3517 V", "vcm 0.5517 V"), "not in order"),
    (lambda t: without_line(t, "fmax_ghz ="), "no fmax_ghz"),
    (lambda t: t.replace("fmin_ghz = 2.54884", "fmin_ghz = 2.6"), "band table gives"),
    (lambda t: t.replace("vco:   15   5.5975    5.7875    5.9803     3.28     3.33        1.39",
                         "vco:   15   5.5975    5.7875    5.9803     3.28     3.33        1.39\n"
                         "vco:   16   5.7000    5.9000    6.1000     3.28     3.33        1.39"),
     "more than 16"),
], ids=["band 7 missing", "band 15 missing", "garbled number", "short row", "nan", "inf",
        "columns swapped", "no header", "no window line", "garbled window", "window out of order",
        "no fmax figure", "figure against table", "a seventeenth row"])
def test_garbled_log_fails(change, message):
    text = change(case_text())
    assert text != case_text()
    with pytest.raises(TuningError, match=message):
        plot_tuning.parse_log(text)


def test_missing_files_and_wrong_corner_fail(tmp_path):
    with pytest.raises(TuningError, match="command.log"):
        folder = tmp_path / "tt"
        folder.mkdir()
        (folder / "header.spice").write_text("* tt\n")
        plot_tuning.read_run(folder)
    with pytest.raises(TuningError, match="header.spice"):
        plot_tuning.read_run(tmp_path / "absent")
    with pytest.raises(TuningError, match="the header is corner ss_hot"):
        plot_tuning.read_run(run_folder(tmp_path, "ff_hot", case_text(), "* ss_hot\n"))
    with pytest.raises(TuningError, match="no corner name"):
        plot_tuning.read_run(run_folder(tmp_path, "ss_cold", case_text(), ".temp 25\n"))


def test_plot_needs_tt_and_a_run_without_a_path(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, "ss_hot", scaled(case_text(), 0.86))
    out = tmp_path / "tuning.png"
    monkeypatch.setattr(sys, "argv", ["plot_tuning.py", str(folder), "--out", str(out),
                                      "--run", "oscillator bench, test run"])
    assert plot_tuning.main() == 1
    monkeypatch.setattr(sys, "argv", ["plot_tuning.py", str(run_folder(tmp_path, "tt", case_text())),
                                      "--out", str(out), "--run", "oscillator bench, run in build/signoff"])
    assert plot_tuning.main() == 2
    assert not out.exists()
