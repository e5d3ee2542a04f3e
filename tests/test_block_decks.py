import shutil

import pytest

from sorqclk import spice

DECKS = spice.ROOT / "benches"
VDD = 1.2
LAG = 50e-9
SLOPE = 0.07 * VDD / 3e-6


def ideal_monitor(low, high):
    """Cells for monitor_threshold: an RC input of 50 ns and comparators with no clock or offset."""
    return "\n".join([
        ".subckt sg13g2_inv_1 y a vdd vss",
        "b1 y vss v = v(vdd,vss)*0.5*(1 - tanh(50*(v(a,vss) - v(vdd,vss)/2)))",
        "c1 a vss 1f",
        ".ends",
        ".subckt vctrl_monitor vctrl clk high low vdd vss",
        "rs vctrl sense 200k",
        "cs sense vss 0.25p",
        f"bh high vss v = v(vdd,vss)*0.5*(1 + tanh((v(sense,vss) - {high})/0.2m))",
        f"bl low vss v = v(vdd,vss)*0.5*(1 + tanh(({low} - v(sense,vss))/0.2m))",
        "ch high vss 1f",
        "cl low vss 1f",
        ".ends",
        "",
    ])


def run_monitor(tmp_path, low, high):
    assert shutil.which("ngspice"), "ngspice is needed"
    header = f".temp 27\n.param vdd={VDD}\n"
    log, _ = spice.run_deck(DECKS / "monitor_threshold.sp", header, ideal_monitor(low, high), tmp_path)
    return spice.figures(log)


def test_monitor_thresholds_read_on_the_slow_ramp(tmp_path):
    # An ideal comparator flags when its input, behind the RC, meets the threshold, so vctrl reads
    # one lag of the slow ramp above it. The two thresholds are unequal, and each must come out on
    # its own flag.
    figures = run_monitor(tmp_path, 0.395, 0.812)
    assert figures["threshold_low_v"] == pytest.approx(0.395 + SLOPE * LAG, abs=0.05e-3)
    assert figures["threshold_high_v"] == pytest.approx(0.812 + SLOPE * LAG, abs=0.05e-3)
    assert figures["threshold_low_fraction"] == pytest.approx(figures["threshold_low_v"] / VDD, rel=1e-5)


def test_monitor_threshold_below_the_window_fails(tmp_path):
    # 0.31 V lies under the coarse ramp's start (0.30 vdd less 40 mV), so the low flag never falls.
    with pytest.raises(spice.SimulationError, match="t_up"):
        run_monitor(tmp_path, 0.31, 0.812)
