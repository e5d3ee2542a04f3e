import pytest

from sorqclk import flowbench

TIMING = """OpenROAD 26Q2
Warning: There is 1 unconstrained endpoint.
  mon_clk
Startpoint: paddr[7] (input port clocked by clk)
   0.000    0.000   clock clk (rise edge)
            0.608   slack (MET)
cells_slow = 1448
cell_area_slow_um2 = 21138.0
setup_slack_slow_ns = 0.6077
hold_slack_slow_ns = -0.0250
gate_setup_slack_slow_ns = 7.3179
gate_hold_slack_slow_ns = 0.5701
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 493.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

ROUTE_REPORT = """violation type: Short
\tsrcs: net:a net:b
violation type: Metal Spacing
\tsrcs: net:c net:d
"""


# TIMING LOG

def test_timing_reads_known_figures():
    figures = flowbench.timing(TIMING, "slow")
    assert figures == {"cells_slow": 1448, "cell_area_slow_um2": 21138.0,
                       "setup_slack_slow_ns": 0.6077, "hold_slack_slow_ns": -0.025,
                       "gate_setup_slack_slow_ns": 7.3179, "gate_hold_slack_slow_ns": 0.5701}


def test_timing_figures_of_the_other_corner_are_missing():
    with pytest.raises(flowbench.FlowError, match="no cells_fast"):
        flowbench.timing(TIMING, "fast")


@pytest.mark.parametrize("old, new, name", [
    ("hold_slack_slow_ns = -0.0250\n", "", "hold_slack_slow_ns"),
    ("setup_slack_slow_ns = 0.6077", "setup_slack_slow_ns = INF", "setup_slack_slow_ns"),
    ("gate_hold_slack_slow_ns = 0.5701\n", "", "gate_hold_slack_slow_ns"),
])
def test_missing_or_garbled_slack_fails(old, new, name):
    with pytest.raises(flowbench.FlowError, match=name):
        flowbench.timing(TIMING.replace(old, new), "slow")


def test_unconstrained_data_endpoint_fails():
    text = TIMING.replace("  mon_clk\n", "  mon_clk\n  flags.meta[0]$_DFF_PN0_/D\n")
    with pytest.raises(flowbench.FlowError, match="flags.meta"):
        flowbench.timing(text, "slow")


@pytest.mark.parametrize("line", ["Warning: There are 2 combinational loops in the design.",
                                  "[ERROR STA-0562] unknown keyword", "max slew", "Error: timing.tcl, 12"])
def test_warning_error_or_violation_fails(line):
    with pytest.raises(flowbench.FlowError):
        flowbench.timing(TIMING + line + "\n", "slow")


def test_figure_printed_twice_fails():
    with pytest.raises(flowbench.FlowError, match="twice"):
        flowbench.timing(TIMING + "setup_slack_slow_ns = 1.0\n", "slow")


# WORST OF BOTH CORNERS

@pytest.mark.parametrize("slow, fast", [(0.6, 1.7), (1.7, 0.6)])
def test_worst_takes_the_lesser_slack_in_either_order(slow, fast):
    figures = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast,
               "hold_slack_slow_ns": -fast, "hold_slack_fast_ns": -slow}
    assert flowbench.worst(figures) == {"setup": 0.6, "hold": -1.7}


# ROUTING

def test_route_violations_take_the_last_iteration():
    assert flowbench.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_route_report_that_disagrees_fails():
    with pytest.raises(flowbench.FlowError, match="lists 1"):
        flowbench.route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Metal")[0])


def test_route_log_without_a_count_fails():
    with pytest.raises(flowbench.FlowError, match="no violation count"):
        flowbench.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flowbench.FlowError, match="missing"):
        flowbench.read(tmp_path / "5_route_drc.rpt")


# CLOCK GATE

NETLIST = """module sorqclk_logic (clk, mon_clk);
 sg13g2_buf_2 clkbuf_0_clk (.A(clk), .X(clknet_0_clk));
 sg13g2_lgcp_1 \\monitor_gate.integrated_gate  (.CLK(clknet_0_clk),
    .GATE(monitor_enable),
    .GCLK(mon_clk));
endmodule
"""


def test_clock_gate_is_the_kit_cell():
    assert flowbench.clock_gates(NETLIST) == 1


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("sg13g2_lgcp_1", "sg13g2_dlhq_1"),
    NETLIST.replace("monitor_gate.integrated_gate", "clock_gate_7"),
    NETLIST.replace(" sg13g2_lgcp_1", " sg13g2_lgcp_1 \\spare  (.CLK(clk));\n sg13g2_lgcp_1"),
    "",
])
def test_clock_gate_missing_renamed_or_doubled_fails(netlist):
    with pytest.raises(flowbench.FlowError, match="sg13g2_lgcp_1"):
        flowbench.clock_gates(netlist)
