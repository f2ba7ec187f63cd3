import pytest

from flow import bench
from flow.bench import FlowError

DRC_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.2, 4.41 ) - ( 10.4, 4.6 ) on Layer Metal2
violation type: Cut Spacing
	srcs: net7
	bbox = ( 3.1, 8 ) - ( 3.3, 8.2 ) on Layer Via1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 224.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""

LAYOUT_SESSION = """== antennas
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
== routing
unrouted 1
== power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.000000e-04 1.000000e-05 6.000000e-08 3.100600e-04  50.8%
Total                5.000000e-04 2.000000e-04 1.000000e-06 7.010000e-04 100.0%
                            80.5%        19.5%         0.0%
== area
Design area 15134 um^2 40% utilization.
== cells
cells 1018
== end
"""

TIMING_SESSION = """== check_setup
== worst_slack
worst slack max 2.5564
worst slack min -0.0187
== gray_arrival
fb_counter.gray_meta[0]$_DFF_NN0_/D 0.4595 0.5094
fb_counter.gray_meta[1]$_DFF_NN0_/D 0.4574 0.5067
fb_counter.gray_meta[3]$_DFF_NN0_/D 0.5094 0.5730
fb_counter.gray_meta[2]$_DFF_NN0_/D 0.4579 0.5072
== end
"""


# routing violations
def test_drc_violations_counts_each_entry():
    assert bench.drc_violations(DRC_REPORT) == 2
    assert bench.drc_violations("") == 0


@pytest.mark.parametrize("text", ["Short at Metal2\n", "\tsrcs: net12\n",
                                  "violation type: Short\nnot indented\n"])
def test_drc_violations_refuses_garbled_lines(text):
    with pytest.raises(FlowError):
        bench.drc_violations(text)


def test_route_log_gives_the_last_iteration():
    assert bench.route_log_violations(ROUTE_LOG) == 3
    with pytest.raises(FlowError):
        bench.route_log_violations("[INFO DRT-0195] Start 2nd optimization iteration.\n")


# report sessions
def test_layout_session_figures():
    found = bench.sections(LAYOUT_SESSION)
    assert bench.antenna_violations(found["antennas"]) == (2, 5)
    assert bench.counted(found["routing"], "unrouted") == 1
    assert bench.total_power_w(found["power"]) == pytest.approx(7.01e-4)
    assert bench.design_area(found["area"]) == (15134.0, 40.0)
    assert bench.counted(found["cells"], "cells") == 1018


def test_timing_session_figures_keep_their_signs():
    found = bench.sections(TIMING_SESSION)
    assert found["check_setup"] == []
    assert bench.worst_slack(found["worst_slack"]) == (2.5564, -0.0187)
    assert bench.worst_slack(list(reversed(found["worst_slack"]))) == (2.5564, -0.0187)
    assert bench.gray_skew(found["gray_arrival"]) == pytest.approx(0.5730 - 0.4574)


def test_a_session_that_stops_early_fails():
    with pytest.raises(FlowError):
        bench.sections(TIMING_SESSION.replace("== end\n", ""))
    with pytest.raises(FlowError):
        bench.section(bench.sections("== worst_slack\nworst slack max 1\n== end\n"), "gray_arrival")


@pytest.mark.parametrize("lines", [["worst slack max 2.5"], ["worst slack max 2.5", "worst slack max 1.0"],
                                   ["worst slack max 2.5", "worst slack min nan"],
                                   ["worst slack max 2.5", "worst slack min 0.1", "wns 0"]])
def test_worst_slack_refuses_missing_or_garbled_lines(lines):
    with pytest.raises(FlowError):
        bench.worst_slack(lines)


def test_gray_skew_needs_every_bit_once():
    lines = bench.sections(TIMING_SESSION)["gray_arrival"]
    with pytest.raises(FlowError):
        bench.gray_skew(lines[:3])
    with pytest.raises(FlowError):
        bench.gray_skew(lines + lines[:1])
    with pytest.raises(FlowError):
        bench.gray_skew(["fb_counter.gray_meta[0]$_DFF_NN0_/D 0.5 0.4"] + lines[1:])


@pytest.mark.parametrize("text", ["Total 5e-4 2e-4 1e-6 7.01e-4 100.0%\nTotal 5e-4 2e-4 1e-6 7.01e-4 100.0%",
                                  "Total 5e-4 2e-4 1e-6 9.0e-4 100.0%", "Total 5e-4 2e-4 1e-6 100.0%",
                                  "Sequential 3e-4 1e-5 6e-8 3.1e-4 50.8%"])
def test_total_power_refuses_missing_garbled_or_inconsistent_rows(text):
    with pytest.raises(FlowError):
        bench.total_power_w(text.splitlines())


@pytest.mark.parametrize("lines", [[], ["Design area 15134 um^2"], ["Design area 1 um^2 4% utilization.", "x"]])
def test_design_area_refuses_garbled_lines(lines):
    with pytest.raises(FlowError):
        bench.design_area(lines)


@pytest.mark.parametrize("lines", [["[INFO ANT-0002] Found 0 net violations."],
                                   ["[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0001] Found x pin violations."]])
def test_antenna_violations_refuses_missing_or_garbled_counts(lines):
    with pytest.raises(FlowError):
        bench.antenna_violations(lines)


def test_flow_home_must_hold_the_platform(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        bench.flow_home()
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(FlowError):
        bench.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(FlowError):
        bench.flow_home()


@pytest.mark.parametrize("recipe", ["\t@echo placed; exit 2", "\t@echo routed"])
def test_a_flow_that_stops_or_leaves_no_results_fails(tmp_path, monkeypatch, recipe):
    home = tmp_path / "home"
    (home / "platforms" / bench.PLATFORM).mkdir(parents=True)
    (home / "Makefile").write_text(f"finish:\n{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(FlowError, match="the flow stopped"):
        bench.run_flow(tmp_path / "work", 1)
