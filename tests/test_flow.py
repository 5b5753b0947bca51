# Flow script parser tests

import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("run_flow", os.path.join(ROOT, "flow", "run_flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = os.path.join(ROOT, "tests", "cases")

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
DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item>
   <category>'M1.b'</category>
  </item>
  <item>
   <category>'V1.a'</category>
  </item>
 </items>
</report-database>
"""
DRC_LOG = "M1.b: 1\nV1.a: 1\nNumber of DRC errors: 2\n"

CLEAN_SETUP = """kt_section disabled
u_pa B Y constraint, loop
u_pa_delay1/X u_pa/A constraint
u_keep A X constant A=1
kt_section check_setup
kt_section end
"""

ELECTRICAL = """kt_section electrical
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_14_/A                                  2.51   20.00  -17.49 (VIOLATED)
_13_/B                                  2.51   20.00  -17.49 (VIOLATED)
_14_/Y                                  2.51    2.99   -0.49 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
output12/X                              0.30    1.00   -0.70 (VIOLATED)

kt_section end
kt_electrical slew 3 capacitance 1 fanout 0
kt_cmp_receiver _14_/A
kt_cmp_receiver _13_/B
"""

PULSE = """kt_registers 3
kt_section pulse
                                      Required    Actual
Pin                                      Width     Width     Slack
------------------------------------------------------------------
u_hold/RESET_B (low)                    2.2171 15249.4102 15247.1924 (MET)
u_ready/GATE_N (low)                    2.5840    1.2000   -1.3840 (VIOLATED)
g_count[0].u_count/CLK (high)           0.0593 15249.5586 15249.4990 (MET)

kt_section end
"""

# The two latches of the routed logic at the slow Liberty corner.
PULSE_LATCHES = """kt_registers 2
kt_section pulse
                                      Required    Actual
Pin                                      Width     Width     Slack
------------------------------------------------------------------
u_ready/GATE_N (low)                    3.8183 15249.8740 15246.0557 (MET)
u_hold/GATE (high)                      3.5419 15250.1143 15246.5732 (MET)
kt_section end
"""


# Routing and layout violations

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


def test_layout_drc_counts_markers():
    print("count two KLayout markers that the deck's total confirms")
    assert flow.layout_drc_count(DATABASE, DRC_LOG) == 2
    clean = "<report-database>\n <items>\n </items>\n</report-database>\n"
    assert flow.layout_drc_count(clean, "Number of DRC errors: 0\n") == 0


def test_layout_drc_disagreement_or_garble_fails():
    print("a total that disagrees, a missing total or a file that is no database fails")
    with pytest.raises(flow.FlowError):
        flow.layout_drc_count(DATABASE, "Number of DRC errors: 1\n")
    with pytest.raises(flow.FlowError):
        flow.layout_drc_count(DATABASE, "M1.b: 1\n")
    with pytest.raises(flow.FlowError):
        flow.layout_drc_count("", "Number of DRC errors: 0\n")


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
    swapped = "worst slack min 97.1504\nworst slack max -0.2386\n"
    assert flow.worst_slack(swapped, "max") == pytest.approx(-0.2386)
    assert flow.worst_slack(swapped, "min") == pytest.approx(97.1504)


@pytest.mark.parametrize("text, path_delay", [
    ("worst slack max INF\n", "max"),
    ("worst slack max 1e+30\n", "max"),
    ("worst slack max 1.0\n", "min"),
    ("worst slack max 1.0\nworst slack max 2.0\n", "max"),
    ("worst slack min -\n", "min"),
])
def test_worst_slack_unusable_fails(text, path_delay):
    print(f"an infinite, missing, repeated or garbled {path_delay} slack fails: {text.strip()!r}")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, path_delay)


# Constraints

def test_constraints_clean_pass():
    print("a loop cut by the SDC and an empty check_setup pass")
    flow.check_constraints(CLEAN_SETUP)


def test_constraints_warning_fails():
    print("a check_setup warning fails")
    text = CLEAN_SETUP.replace("kt_section end", "Warning: There is 1 unclocked register/latch pin.\n"
                               "  u_hold/GATE\nkt_section end")
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.check_constraints(text)


def test_constraints_loop_cut_by_timer_fails():
    print("a loop that the timer cut by itself fails")
    text = CLEAN_SETUP.replace("u_pa B Y constraint, loop", "u_pa B Y loop")
    with pytest.raises(flow.FlowError, match="loop"):
        flow.check_constraints(text)


def test_constraints_reset_arc_left_out_fails():
    print("a latch reset arc that the timer leaves out fails")
    text = CLEAN_SETUP.replace("kt_section check_setup",
                               "u_ready RESET_B Q timing_enable_preset_clear_arcs\nkt_section check_setup")
    with pytest.raises(flow.FlowError, match="reset arc"):
        flow.check_constraints(text)


def test_constraints_missing_section_fails():
    print("a log without the check_setup section fails")
    with pytest.raises(flow.FlowError):
        flow.check_constraints("kt_section disabled\nkt_section end\n")


# Electrical checks

def test_electrical_lists_each_limit():
    print("list slew and capacitance violators under their own limit")
    pins = flow.electrical_violators(ELECTRICAL)
    assert pins == {"slew": ["_14_/A", "_13_/B", "_14_/Y"], "capacitance": ["output12/X"], "fanout": []}


def test_electrical_leaves_out_only_cmp_slew():
    print("only the slew at the CMP receivers is left out of the count")
    pins = flow.electrical_violators(ELECTRICAL)
    assert flow.electrical_count(pins, flow.cmp_receivers(ELECTRICAL)) == (2, 2)
    assert flow.electrical_count(pins, []) == (4, 0)
    pins["capacitance"].append("_14_/A")
    assert flow.electrical_count(pins, ["_14_/A"]) == (4, 1)


def test_electrical_count_mismatch_fails():
    print("a list that disagrees with the timer's count fails")
    with pytest.raises(flow.FlowError, match="slew"):
        flow.electrical_violators(ELECTRICAL.replace("slew 3", "slew 4"))


def test_electrical_garbled_fails():
    print("a garbled violator line or count line fails")
    with pytest.raises(flow.FlowError):
        flow.electrical_violators(ELECTRICAL.replace("2.51    2.99", "2.51    n/a"))
    with pytest.raises(flow.FlowError):
        flow.electrical_violators(ELECTRICAL.replace("slew 3 capacitance", "slew three capacitance"))


def test_pulse_widths_count_and_worst():
    print("count one pulse width violator and pick the worst slack in either order")
    assert flow.pulse_widths(PULSE) == (1, pytest.approx(-1.384))
    lines = PULSE.splitlines(keepends=True)
    reordered = "".join(lines[:4] + [lines[6], lines[5], lines[4]] + lines[7:])
    assert flow.pulse_widths(reordered) == (1, pytest.approx(-1.384))
    clean = PULSE.replace("    1.2000   -1.3840 (VIOLATED)", "   99.2000   96.6160 (MET)")
    assert flow.pulse_widths(clean) == (0, pytest.approx(96.616))


def test_pulse_widths_of_the_latch_gates():
    print("read the gate pulse widths of both latches and pick the worst in either order")
    assert flow.pulse_widths(PULSE_LATCHES) == (0, pytest.approx(15246.0557))
    lines = PULSE_LATCHES.splitlines(keepends=True)
    swapped = "".join(lines[:5] + [lines[6], lines[5]] + lines[7:])
    assert flow.pulse_widths(swapped) == (0, pytest.approx(15246.0557))


def test_pulse_widths_fewer_than_registers_fails():
    print("fewer pulse width checks than registers fails")
    one = "".join(line for line in PULSE_LATCHES.splitlines(keepends=True) if "u_hold/GATE" not in line)
    with pytest.raises(flow.FlowError, match="only 1"):
        flow.pulse_widths(one)


def test_pulse_widths_empty_or_garbled_fails():
    print("a report of registers without checks or with a garbled line fails")
    with pytest.raises(flow.FlowError, match="no pulse"):
        flow.pulse_widths("kt_registers 2\nkt_section pulse\n\nkt_section end\n")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.pulse_widths(PULSE.replace("-1.3840", "-"))


# Clock tree step

CTS_LOG = """source /work/flow/skip_clock_trees.tcl
skip_clock_trees: 24 kept nets left out of CTS
clock_tree_synthesis -sink_clustering_enable -repair_clock_nets
[WARNING CTS-0042] Skipping root net CMP, specified by the user...
[WARNING CTS-0083] No clock nets have been found.
[INFO CTS-0008] TritonCTS found 0 clock nets.
[WARNING CTS-0082] No valid clock nets in the design.
"""


def test_cts_clock_nets_known_answer():
    print("a CTS log after the hook gives zero clock nets, one with a tree gives its count")
    assert flow.cts_clock_nets(CTS_LOG) == 0
    built = CTS_LOG.replace("found 0 clock nets", "found 3 clock nets")
    assert flow.cts_clock_nets(built) == 3


def test_cts_clock_nets_without_hook_or_count_fails():
    print("a CTS log without the hook, with an empty hook or without the count fails")
    with pytest.raises(flow.FlowError, match="hook"):
        flow.cts_clock_nets(CTS_LOG.replace("skip_clock_trees: 24 kept nets left out of CTS\n", ""))
    with pytest.raises(flow.FlowError, match="hook"):
        flow.cts_clock_nets(CTS_LOG.replace("24 kept nets", "0 kept nets"))
    with pytest.raises(flow.FlowError, match="clock net count"):
        flow.cts_clock_nets(CTS_LOG.replace("[INFO CTS-0008] TritonCTS found 0 clock nets.\n", ""))


def test_cmp_receivers_missing_fails():
    print("a log that names no CMP receiver fails")
    with pytest.raises(flow.FlowError):
        flow.cmp_receivers(ELECTRICAL.replace("kt_cmp_receiver", "receiver"))


def test_pulse_widths_without_registers():
    print("a design without registers has no pulse width to check, one with registers must have some")
    empty = "kt_registers 0\nkt_section pulse\n\nkt_section end\n"
    assert flow.pulse_widths(empty) == (0, None)
    with pytest.raises(flow.FlowError, match="no pulse"):
        flow.pulse_widths(empty.replace("kt_registers 0", "kt_registers 2"))
    with pytest.raises(flow.FlowError, match="register count"):
        flow.pulse_widths(empty.replace("kt_registers 0\n", ""))


# Routed cells against the synthesised netlist

ROUTED = """kt_inst u_nand sg13g2_nand2_1 CORE
kt_pin u_nand A A
kt_pin u_nand B B
kt_pin u_nand Y _abc_1_n5
kt_inst u_inv sg13g2_inv_1 CORE
kt_pin u_inv Y Y
kt_pin u_inv A _abc_1_n5
kt_inst FILLER_0_1 sg13g2_fill_2 CORE_SPACER
kt_inst ANTENNA_1 sg13g2_antennanp CORE_ANTENNACELL
kt_pin ANTENNA_1 A _abc_1_n5
"""


def small_netlist():
    with open(os.path.join(CASES, "netlist_small.json")) as handle:
        return flow.synthesised_cells(json.load(handle), top="kt_small")


def test_synthesised_cells_known_answer():
    print("read two synthesised cells with their masters and nets")
    assert small_netlist() == {
        "u_nand": ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "_abc_1_n5"}),
        "u_inv": ("sg13g2_inv_1", {"A": "_abc_1_n5", "Y": "Y"}),
    }


def test_routed_design_equal_to_synthesis_passes():
    print("the same cells with a filler and an antenna diode beside them pass")
    routed = flow.routed_cells(ROUTED)
    assert routed["u_inv"] == ("sg13g2_inv_1", {"A": "_abc_1_n5", "Y": "Y"})
    assert flow.compare_cells(small_netlist(), routed) == []
    flow.check_cells(small_netlist(), routed)


@pytest.mark.parametrize("change, words", [
    (ROUTED + "kt_inst output12 sg13g2_buf_1 CORE\nkt_pin output12 A Y\nkt_pin output12 X Y_out\n", "output12"),
    (ROUTED + "kt_inst hold3 sg13g2_dlygate4sd3_1 CORE\n", "hold3"),
    (ROUTED + "kt_inst DECAP_1 sg13g2_decap_4 CORE_SPACER\n", "DECAP_1"),
    (ROUTED + "kt_inst TIE_1 sg13g2_tiehi CORE\n", "TIE_1"),
    (ROUTED.replace("u_inv sg13g2_inv_1", "u_inv sg13g2_inv_2"), "u_inv is sg13g2_inv_2"),
    (ROUTED.replace("kt_pin u_inv A _abc_1_n5", "kt_pin u_inv A net7"), "u_inv connects"),
    (ROUTED.replace("kt_pin u_nand B B\n", ""), "u_nand connects"),
    ("".join(line + "\n" for line in ROUTED.splitlines() if "u_nand" not in line), "u_nand"),
])
def test_routed_design_that_differs_fails(change, words):
    print(f"an added buffer, hold cell, decap or tie, a resized cell, a moved or lost pin or a lost cell fails: {words}")
    routed = flow.routed_cells(change)
    faults = flow.compare_cells(small_netlist(), routed)
    assert len(faults) == 1 and words in faults[0]
    with pytest.raises(flow.FlowError, match=words):
        flow.check_cells(small_netlist(), routed)


def test_routed_listing_garbled_fails():
    print("an empty listing, a repeated cell or a pin of an unlisted cell fails")
    with pytest.raises(flow.FlowError):
        flow.routed_cells("kt_section end\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.routed_cells(ROUTED + "kt_inst u_inv sg13g2_inv_1 CORE\n")
    with pytest.raises(flow.FlowError, match="unlisted"):
        flow.routed_cells(ROUTED + "kt_pin u_buf A Y\n")


def test_synthesised_netlist_garbled_fails():
    print("a netlist without the top, with a constant pin or without cells fails")
    with open(os.path.join(CASES, "netlist_small.json")) as handle:
        netlist = json.load(handle)
    with pytest.raises(flow.FlowError):
        flow.synthesised_cells(netlist, top="kt_ctrl")
    constant = json.loads(json.dumps(netlist))
    constant["modules"]["kt_small"]["cells"]["u_inv"]["connections"]["A"] = ["0"]
    with pytest.raises(flow.FlowError, match="u_inv"):
        flow.synthesised_cells(constant, top="kt_small")
    empty = json.loads(json.dumps(netlist))
    empty["modules"]["kt_small"]["cells"] = {}
    with pytest.raises(flow.FlowError, match="no cell"):
        flow.synthesised_cells(empty, top="kt_small")


def test_synthesised_netlist_missing_or_stale_fails(tmp_path):
    print("a missing, stale or unreadable synthesised netlist fails")
    source = tmp_path / "kt_ctrl.sv"
    netlist = tmp_path / "kt_ctrl.json"
    placed = tmp_path / "kt_ctrl.v"
    source.write_text("module kt_ctrl; endmodule\n")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_synthesised(str(netlist), str(placed), str(source))
    with open(os.path.join(CASES, "netlist_small.json")) as handle:
        text = handle.read().replace("kt_small", "kt_ctrl")
    netlist.write_text(text)
    placed.write_text("module kt_ctrl; endmodule\n")
    os.utime(source, (1000, 1000))
    os.utime(netlist, (2000, 2000))
    os.utime(placed, (2000, 2000))
    assert set(flow.read_synthesised(str(netlist), str(placed), str(source))) == {"u_nand", "u_inv"}
    os.utime(placed, (500, 500))
    with pytest.raises(flow.FlowError, match="older"):
        flow.read_synthesised(str(netlist), str(placed), str(source))
    os.utime(placed, (2000, 2000))
    netlist.write_text("{ not json")
    os.utime(netlist, (2000, 2000))
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_synthesised(str(netlist), str(placed), str(source))
