# Flow script parser tests

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("run_flow", os.path.join(ROOT, "flow", "run_flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 9.
[INFO DRT-0199]   Number of violations = 2.
"""
DRC_REPORT = """violation type: Short
  srcs: net1 net2
  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: EOL
  srcs: net3
  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal3
"""


# Routing violations

def test_route_drc_counts_the_last_iteration():
    print("count two DRC entries against the last router iteration")
    assert flow.route_drc_count(DRC_REPORT, ROUTE_LOG) == 2


def test_route_drc_clean_report_is_empty():
    print("an empty report and a clean router log give zero")
    assert flow.route_drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_drc_disagreement_fails():
    print("a report that disagrees with the log fails")
    with pytest.raises(flow.FlowError):
        flow.route_drc_count("", ROUTE_LOG)


def test_route_drc_missing_log_line_fails():
    print("a router log without its count fails")
    with pytest.raises(flow.FlowError):
        flow.route_drc_count("", "detailed routing done\n")


def test_antenna_reads_nets_and_pins():
    print("read antenna nets and pins in the right order")
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_count(text) == (3, 5)


def test_antenna_missing_fails():
    print("a log without the antenna check fails")
    with pytest.raises(flow.FlowError):
        flow.antenna_count("[INFO ANT-0002] Found 3 net violations.\n")


# Slack

def test_worst_slack_picks_setup_and_hold():
    print("read setup and hold slack of opposite sign")
    text = "worst slack max 97.1504\nworst slack min -0.2386\n"
    assert flow.worst_slack(text, "max") == pytest.approx(97.1504)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.2386)


def test_worst_slack_infinite_fails():
    print("a slack of INF or 1e30 means no timed path and fails")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max 1e+30\n", "max")


def test_worst_slack_missing_or_repeated_fails():
    print("a missing or repeated slack line fails")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max 1.0\n", "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


# Electrical checks and kept cells

def test_electrical_sums_the_counts():
    print("sum slew, capacitance and fanout violators")
    assert flow.electrical_count("kt_electrical slew 1 capacitance 2 fanout 4\n") == 7


def test_electrical_garbled_fails():
    print("a garbled electrical line fails")
    with pytest.raises(flow.FlowError):
        flow.electrical_count("kt_electrical slew one capacitance 2 fanout 4\n")


def test_kept_cells_must_keep_their_master():
    print("the delay cells must be present on the delay master")
    good = "kt_cell u_pa_delay sg13g2_dlygate4sd3_1\nkt_cell u_pb_delay sg13g2_dlygate4sd3_1\n"
    flow.check_kept(flow.kept_masters(good))
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.kept_masters("kt_cell u_pa_delay sg13g2_dlygate4sd3_1\n"))
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.kept_masters(good.replace("dlygate4sd3_1\nkt_cell u_pb", "buf_1\nkt_cell u_pb")))
