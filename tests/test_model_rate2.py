from pathlib import Path

import pytest

from sorqclk import modelbench

CASES = Path(__file__).parent / "cases"


# RATE INPUT OF THE PUMP'S NETLIST

def test_rate_as_a_port_alone_is_unused():
    netlist = (CASES / "pump_rate_unused.spice").read_text()
    assert modelbench.subcircuit_uses(netlist, "charge_pump", "rate") is False
    assert modelbench.subcircuit_uses(netlist, "charge_pump", "vz") is True
    assert modelbench.subcircuit_uses(netlist, "other", "rate") is True


def test_rate_on_a_continuation_line_is_used():
    netlist = (CASES / "pump_rate_step.spice").read_text()
    assert modelbench.subcircuit_uses(netlist, "charge_pump", "rate") is True
    assert modelbench.subcircuit_uses(netlist, "charge_pump", "hold") is False


def test_parameter_value_is_not_a_net():
    netlist = ".subckt cell a rate vss\nr1 a vss r=rate\n.ends cell\n"
    assert modelbench.subcircuit_uses(netlist, "cell", "rate") is False


def test_missing_subcircuit_fails():
    netlist = (CASES / "pump_rate_unused.spice").read_text()
    with pytest.raises(ValueError):
        modelbench.subcircuit_uses(netlist, "vco", "rate")
    with pytest.raises(ValueError):
        modelbench.subcircuit_uses("", "charge_pump", "rate")


# FAKE BENCH

class Bench:
    """Stands for modelbench.Bench: tuning and pump reads from tables, counting each read."""

    def __init__(self, netlist, clamp):
        self.netlist = netlist
        self.clamp = clamp
        self.figures = {}
        self.reads = []
        self.read_bands = (3, 4)
        self.read_bands_rate2 = (2, 3)

    def tuning(self, folder, bands=range(8), hold=0.0, least=3, rate=0):
        self.reads.append((folder, tuple(bands), hold, rate))
        table = self.clamp[rate]
        if hold:
            return "", [dict(code=code, vctrl_v=[hold], f_hz=[table[code]], swing_v=[0.8]) for code in bands]
        return "", [dict(code=code, vctrl_v=[0.35, 0.6, 0.8], f_hz=[table[code] - 1e8, table[code],
                                                                  table[code] + 8e7], swing_v=[0.8] * 3)
                    for code in bands]

    def pump(self, rate=0):
        self.reads.append(("pump", rate))
        return dict(pump=[dict(band=0, icp_a=[rate])], hold_vctrl_v=0.6)


FIRST = {code: 7.23e9 + 0.105e9 * code for code in range(8)}
SECOND = {code: frequency * 0.9766 for code, frequency in FIRST.items()}


def test_search_tuning_at_the_second_rate():
    bench = Bench("", {0: FIRST, 1: SECOND})
    bands, pair = modelbench.search_tuning(bench, 0.6, rate=1)
    # Bands 4 and 5 read 7.471 and 7.574 GHz with the rate capacitor in, so 4 is kept
    assert pair == (4, 5)
    nearest = 4
    assert bench.figures["search_band_rate2"] == nearest
    assert bench.reads == [("vco_tuning_clamp_rate2", tuple(range(8)), 0.6, 1),
                           ("vco_tuning_lock_rate2", pair, 0.0, 1)]
    assert [len(entry["vctrl_v"]) for entry in bands] == [3 if code in pair else 1 for code in range(8)]
    assert bench.figures["f4_clamp_rate2_ghz"] == pytest.approx(7.4710, abs=1e-4)
    assert "search_band" not in bench.figures


def test_search_tuning_targets_differ_by_rate():
    # A table that brackets 7.68 GHz between bands 4 and 5 and 7.50 GHz between bands 2 and 3
    table = {code: 7.25e9 + 0.1e9 * code for code in range(8)}
    first, second = Bench("", {0: table, 1: table}), Bench("", {0: table, 1: table})
    assert modelbench.search_tuning(first, 0.6)[1] == (4, 5)
    assert modelbench.search_tuning(second, 0.6, rate=1)[1] == (2, 3)
    assert first.figures["search_band"] == 4
    assert second.figures["search_band_rate2"] == 2


def test_pump_without_a_rate_input_is_read_once():
    netlist = (CASES / "pump_rate_unused.spice").read_text()
    bench = Bench(netlist, {})
    first = bench.pump()
    assert modelbench.pump_rate2(bench, first) is first
    assert bench.reads == [("pump", 0)]
    assert bench.figures["pump_rate2_read"] == 0


def test_pump_with_a_rate_step_is_read_with_rate_high():
    netlist = (CASES / "pump_rate_step.spice").read_text()
    bench = Bench(netlist, {})
    first = bench.pump()
    second = modelbench.pump_rate2(bench, first)
    assert second["pump"][0]["icp_a"] == [1]
    assert bench.reads == [("pump", 0), ("pump", 1)]
    assert bench.figures["pump_rate2_read"] == 1


# SEQUENCER RESULTS

def test_timed_prints_time_and_band():
    bench = Bench("", {})
    modelbench.timed(bench, "relock", dict(relock_us=1.625, band=3, locked=True), "relock_us", 1)
    assert bench.figures["relock_us"] == 1.625 and bench.figures["relock_band"] == 3


def test_timed_band_outside_the_rate_pair_fails():
    bench = Bench("", {})
    # band 4 is read whole at the first rate but not at the second
    with pytest.raises(modelbench.BenchError):
        modelbench.timed(bench, "cold_start_rate2", dict(cold_start_us=6.0, band=4), "cold_start_us", 1)
    modelbench.timed(bench, "cold_start", dict(cold_start_us=6.0, band=4), "cold_start_us", 0)
    assert bench.figures["cold_start_us"] == 6.0


def test_timed_missing_time_fails():
    bench = Bench("", {})
    with pytest.raises(modelbench.BenchError):
        modelbench.timed(bench, "relock", dict(relock_us=None, band=3), "relock_us", 1)
    with pytest.raises(modelbench.BenchError):
        modelbench.timed(bench, "relock", dict(band=3), "relock_us", 1)
    assert "relock_us" not in bench.figures


def test_sequencer_run_passes_options_and_books_cpu():
    bench = Bench("", {})
    bench.cpu = {}
    result = modelbench.sequencer_run(bench, "cold_start_rate2", lambda path, folder, rate=0: (path, folder, rate),
                                      "p.json", "work", rate=1)
    assert result == ("p.json", "work", 1)
    assert bench.cpu["cold_start_rate2"] >= 0.0
