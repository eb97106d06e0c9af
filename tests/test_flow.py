"""The flow bench's report readers."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import flow  # noqa: E402

FIGURES = """slack slow setup 812.40
slack slow hold 21.75
slack fast setup 1650.10
slack fast hold 12.30
cells 4212
cell_area_um2 612.44
core_area_um2 1225.00
antenna_nets 0
unrouted_nets 0
end
"""

SKEW = """Clock fb
  73.18 source latency fb_counter.binary[8]$_DFF_PN0_/CLK ^
 -84.94 target latency fb_counter.binary[14]$_DFF_PN0_/CLK ^
  20.00 clock uncertainty
 -11.45 CRPR
--------------
  -3.21 setup skew

Clock ref_clk
 201.06 source latency fb_counter.sample[10]$_DFF_NN0_/CLK ^
-151.26 target latency fb_counter.resolved[10]$_DFF_PN0_/CLK ^
  20.00 clock uncertainty
 -19.22 CRPR
--------------
  50.58 setup skew

Clock fb
  73.18 source latency fb_counter.binary[8]$_DFF_PN0_/CLK ^
 -84.94 target latency fb_counter.binary[14]$_DFF_PN0_/CLK ^
 -10.00 clock uncertainty
 -11.45 CRPR
--------------
 -33.21 hold skew

Clock ref_clk
 153.38 source latency fmon_win[8]$_DFFE_PN0P_/CLK ^
-183.54 target latency fmon.elapsed[4]$_DFF_PN0_/CLK ^
 -10.00 clock uncertainty
 -28.98 CRPR
--------------
 -69.14 hold skew
"""

DRC = """violation type: Short
\tsrcs: net:net12 net:net40
\tbbox = (10.1000, 2.2000) - (10.2000, 2.3000) on Layer M2
violation type: Metal Spacing
\tsrcs: net:net7 net:VSS
\tbbox = (3.0000, 4.0000) - (3.1000, 4.1000) on Layer M3
"""


def test_figures_read_every_line():
    figures = flow.parse_figures(FIGURES)
    assert figures["slack"][("slow", "setup")] == 812.40
    assert figures["slack"][("fast", "hold")] == 12.30
    assert figures["cells"] == 4212
    assert figures["core_area_um2"] == 1225.00
    assert figures["unrouted_nets"] == 0


def test_worst_slack_is_the_lower_corner_either_way():
    figures = flow.parse_figures(FIGURES)
    assert flow.worst(figures, "setup") == 812.40
    assert flow.worst(figures, "hold") == 12.30
    swapped = FIGURES.replace("slow setup 812.40", "slow setup 1700.00").replace(
        "slow hold 21.75", "slow hold -4.50")
    figures = flow.parse_figures(swapped)
    assert flow.worst(figures, "setup") == 1650.10
    assert flow.worst(figures, "hold") == -4.50


@pytest.mark.parametrize("broken", [
    FIGURES.replace("end\n", ""),                                # cut short
    FIGURES.replace("slack fast hold 12.30\n", ""),              # a corner missing
    FIGURES.replace("unrouted_nets 0\n", ""),                    # a count missing
    FIGURES.replace("cells 4212", "cells many"),                 # garbled count
    FIGURES.replace("slack slow setup 812.40", "slack slow setup n/a"),
    FIGURES.replace("slack fast hold 12.30", "slack fast hold inf"),
    FIGURES.replace("antenna_nets 0", "antenna nets 0"),         # an unknown line
    FIGURES + "cells 12\n",                                      # a line after the end
    "",
])
def test_figures_broken_report_fails(broken):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_figures(broken)


def test_skew_is_the_latency_difference_after_crpr():
    skews = flow.parse_skew(SKEW)
    assert skews[("fb", "setup")] == pytest.approx(-23.21)
    assert skews[("ref_clk", "setup")] == pytest.approx(30.58)
    assert skews[("fb", "hold")] == pytest.approx(-23.21)
    assert skews[("ref_clk", "hold")] == pytest.approx(-59.14)


@pytest.mark.parametrize("broken", [
    SKEW.split("Clock ref_clk\n 153.38")[0],                     # no hold skew of ref_clk
    SKEW.replace("  20.00 clock uncertainty\n", "", 1),          # no uncertainty to take off
    SKEW.replace("50.58 setup skew", "50.58 setup skew\n  12.00 setup skew"),
    SKEW.replace("-151.26 target latency", "-151,26 target latency"),
    "",
])
def test_skew_broken_report_fails(broken):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_skew(broken)


def test_drc_counts_each_violation():
    assert flow.parse_drc(DRC) == 2
    assert flow.parse_drc("") == 0


def test_drc_router_report_read():
    # The first nine lines of the router's report, as written by `detailed_route -output_drc ...
    # -droute_end_iter 1` on fagus_ctrl's 5_1_grt.odb (flow of 3e5c83b, 23 December): a route
    # stopped after its first pass, whose first three violations these are.
    text = (pathlib.Path(__file__).parent / "cases" / "flow_drc_iter1.rpt").read_text()
    assert flow.parse_drc(text) == 3


def test_drc_unread_line_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.parse_drc(DRC + "3 violations in all\n")


def test_check_setup_counts_its_lines():
    assert flow.parse_check_setup("") == 0
    assert flow.parse_check_setup("Warning: There are 2 unconstrained endpoints.\n  early\n  we\n") == 3


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowBenchError, match="no report"):
        flow.read_reports(tmp_path)
