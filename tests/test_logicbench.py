import json
import math
import sys
from pathlib import Path

import pytest

from sorqclk import logicbench, model, plant

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import harness  # noqa: E402
import reset_cases  # noqa: E402
import sequencer_cases  # noqa: E402

TARGET = 7.68e9


def parameters(**changes):
    """Eight linear bands 1.5 % apart, 4 %/V, crossing 7.68 GHz between codes 3 and 4 at 0.6 V."""
    bands = []
    for code in range(8):
        middle = TARGET * (1 + 0.015 * (code - 3.5))
        bands.append(dict(code=code, vctrl_v=[0.35, 0.6, 0.85],
                          f_hz=[middle * (1 + 0.04 * (v - 0.6)) for v in (0.35, 0.6, 0.85)]))
    table = dict(f_ref_hz=240e6, divide=32, bands=bands, icp_a=[175e-6, 200e-6, 225e-6, 250e-6],
                 r_ohm=8.8e3, cz_f=19e-12, cp_f=0.95e-12, loop_delay_s=1e-9, hold_vctrl_v=0.6,
                 window_v=[0.4, 0.8], wide_threshold_s=275e-12, enable_to_fb_s=300e-9,
                 clamp_settle_s=100e-9, pump_valid_s=400e-9, tail_valid_s=700e-9, duty_step_pct=-0.2,
                 duty_offset_pct=[51.0, 49.0])
    table.update(changes)
    return table


def test_count_at_the_hold_voltage():
    core = plant.Plant(parameters(), band=3)
    core.loop.vctrl = 0.6
    assert core.count() == pytest.approx(256 * (1 - 0.0075), rel=1e-9)
    core.loop.band = 4
    assert core.count() == pytest.approx(256 * (1 + 0.0075), rel=1e-9)


def test_nearest_band_is_picked_from_either_side():
    assert sequencer_cases.nearest_band(plant.Plant(parameters()))[0] in (3, 4)
    nearer_low = parameters()
    nearer_low["bands"][3]["f_hz"] = [f * 1.005 for f in nearer_low["bands"][3]["f_hz"]]
    assert sequencer_cases.nearest_band(plant.Plant(nearer_low))[0] == 3
    nearer_high = parameters()
    nearer_high["bands"][4]["f_hz"] = [f * 0.995 for f in nearer_high["bands"][4]["f_hz"]]
    assert sequencer_cases.nearest_band(plant.Plant(nearer_high))[0] == 4


def test_lockable_needs_a_band_inside_the_window():
    core = plant.Plant(parameters())
    assert sequencer_cases.lockable(core)
    core.loop.tank_offset = 0.10
    assert not sequencer_cases.lockable(core)
    core.loop.tank_offset = -0.10
    assert not sequencer_cases.lockable(core)
    core.loop.tank_offset = 0.06
    assert sequencer_cases.lockable(core)


def test_synthetic_band_counts():
    table = sequencer_cases.with_bands(parameters(), [250 + code for code in range(8)], [0.05] * 8)
    core = plant.Plant(table, band=5)
    core.loop.vctrl = 0.6
    assert core.count() == pytest.approx(255, rel=1e-9)
    core.loop.vctrl = 0.7
    assert core.count() == pytest.approx(255 * 1.005, rel=1e-9)


# SECOND RATE

def two_rates(**changes):
    table = parameters(**changes)
    table["f_ref_rate2_hz"] = 234375000.0
    table["bands_rate2"] = [dict(entry, f_hz=[f * 7.50 / 7.68 for f in entry["f_hz"]]) for entry in table["bands"]]
    table["icp_a_rate2"] = table["icp_a"]
    return table


def test_count_follows_the_vco_not_the_reference():
    core = plant.Plant(two_rates(), band=3)
    core.loop.vctrl = 0.6
    core.advance(3, 1, hold=True, clear=True, rate=1)
    core.loop.vctrl = 0.6
    assert core.count() == pytest.approx(256 * 7.50 / 7.68 * (1 - 0.0075), rel=1e-9)
    core.set_reference(234375000.0)
    assert core.count() == pytest.approx(250 * (1 - 0.0075), rel=1e-9)
    assert core.count_of(7.50e9) == pytest.approx(250)
    assert core.count_of(7.68e9) == pytest.approx(256)


def test_advance_switches_the_rate_both_ways():
    core = plant.Plant(two_rates(), band=3)
    core.advance(3, 1, hold=True, clear=True, rate=1)
    assert core.loop.rate == 1
    core.advance(3, 1, hold=True, clear=True)
    assert core.loop.rate == 0


def test_advance_at_rate_1_needs_the_second_tuning():
    table = parameters()
    core = plant.Plant(table, band=3)
    with pytest.raises(ValueError, match="bands_rate2"):
        core.advance(3, 1, hold=True, clear=True, rate=1)


def test_nearest_band_follows_the_reference():
    core = plant.Plant(two_rates())
    core.loop.rate = 1
    core.set_reference(234375000.0)
    band, counts = sequencer_cases.nearest_band(core)
    assert band in (3, 4) and counts[3] < 250 < counts[4]
    core.loop.rate = 0
    assert sequencer_cases.nearest_band(core)[0] in (0, 1, 2)


def test_codes_layout():
    word = harness.codes_word(5, 3, 28)
    assert word == 0b11100_00011_101_1
    assert harness.codes_fields(word) == dict(valid=1, band=5, trim_i=3, trim_q=28)
    assert harness.codes_fields(harness.codes_word(2, 28, 3, valid=0)) == dict(valid=0, band=2, trim_i=28, trim_q=3)


def test_written_codes_centre_the_duty():
    band, trims = sequencer_cases.written_codes(plant.Plant(parameters()))
    assert band in (3, 4)
    assert trims == [21, 11]


@pytest.mark.parametrize("direction, band, window, expected", [(-1, 4, [0.4, 0.7], 0.8), (1, 3, [0.5, 0.8], 0.4)])
def test_miss_offset_puts_the_lock_point_past_the_window(direction, band, window, expected):
    # Bands 3 and 4 lock at 0.7875 and 0.4125 V
    table = parameters()
    offset = sequencer_cases.miss_offset(table, band, 0, window, direction)
    assert offset * direction > 0
    loop = model.Loop(table, band, 1)
    loop.tank_offset = offset
    assert loop.lock_point() == pytest.approx(expected, abs=0.01)


def test_summary_keeps_the_longest_relock():
    short = result("relock_tt", True, relock_us_tt=1.62)
    long = result("relock_slow", False, relock_us_slow=1.98)
    for order in ([short, long], [long, short]):
        lines = logicbench.summary(order, 1.0)
        assert "relock_us = 1.98" in lines
        assert "relock_us_tt = 1.62" in lines


def test_summary_prints_the_second_rate_cold_start():
    lines = logicbench.summary([result("cold_start_rate2_ff_hot_low", True, cold_start_rate2_us_ff_hot_low=6.004)], 1.0)
    assert "cold_start_rate2_us_ff_hot_low = 6.004" in lines


def test_relock_and_rate_2_cold_start_need_a_file(tmp_path):
    with pytest.raises(logicbench.BenchError):
        logicbench.relock(tmp_path / "missing.json", tmp_path)
    with pytest.raises(logicbench.BenchError):
        logicbench.cold_start(tmp_path / "missing.json", tmp_path, rate=1)
    with pytest.raises(logicbench.BenchError):
        logicbench.cold_start(tmp_path / "missing.json", tmp_path, rate=2)


# LOCK DETECTOR AND MONITOR

def test_monitor_follows_vctrl_with_its_lag():
    core = plant.Plant(parameters(), band=3)
    core.sense = 0.6
    core.loop.vctrl = 0.6
    assert core.monitor() == (False, False)
    core.sense = 0.85
    assert core.monitor() == (True, False)
    core.sense = 0.35
    assert core.monitor() == (False, True)


def test_wide_latch_sets_on_a_large_error_and_clears():
    core = plant.Plant(parameters(), band=3)
    core.loop.vctrl = core.loop.vz = 0.6
    core.loop.phase_error = 1e-9
    core.advance(3, 1, hold=False, clear=False)
    assert core.wide
    core.advance(3, 1, hold=False, clear=True)
    assert not core.wide
    core.advance(3, 1, hold=False, clear=False, fb_running=False)
    assert core.wide


def test_lock_settles_inside_the_window():
    core = plant.Plant(parameters(), band=4)
    core.loop.vctrl = core.loop.vz = 0.6
    for _ in range(600):
        core.advance(4, 1, hold=False, clear=False)
    expected = 0.6 - 0.0075 / 0.04 / (1 + 0.0075)
    assert core.loop.vctrl == pytest.approx(expected, abs=2e-3)
    assert abs(core.loop.phase_error) < 5e-12


# DUTY DETECTORS

def test_duty_and_detector_decisions():
    core = plant.Plant(parameters())
    assert core.duty(0, 16) == pytest.approx(51.0)
    assert core.duty(1, 21) == pytest.approx(48.0)
    assert core.detector(0, 16, swap=False) is True
    assert core.detector(0, 16, swap=True) is False
    assert core.detector(1, 16, swap=False) is False
    core.detector_offset_pct = [-1.5, 1.5]
    assert core.detector(0, 16, swap=False) is False
    assert core.detector(1, 16, swap=False) is True
    assert core.detector(0, 16, swap=True) is False


@pytest.mark.parametrize("value", [[0.2, 0.1], [51.0], "50", [51.0, "x"], [51.0, math.nan]])
def test_duty_refuses_garbled_offsets(value):
    core = plant.Plant(parameters(duty_offset_pct=value))
    with pytest.raises(ValueError):
        core.duty(0, 16)


# PARAMETER FILES

@pytest.mark.parametrize("key", ["window_v", "wide_threshold_s", "enable_to_fb_s", "hold_vctrl_v", "clamp_settle_s",
                                 "pump_valid_s", "tail_valid_s"])
def test_plant_needs_its_keys(key):
    table = parameters()
    del table[key]
    with pytest.raises(ValueError):
        plant.Plant(table)


@pytest.mark.parametrize("key", ["pump_valid_s", "tail_valid_s", "clamp_settle_s"])
def test_plant_refuses_a_settling_time_of_zero(key):
    with pytest.raises(ValueError):
        plant.Plant(parameters(**{key: 0.0}))


def test_plant_keeps_the_settling_times():
    core = plant.Plant(parameters())
    assert core.settling == dict(pump_valid_s=400e-9, tail_valid_s=700e-9, clamp_settle_s=100e-9)


def test_plant_refuses_a_reversed_window():
    with pytest.raises(ValueError):
        plant.Plant(parameters(window_v=[0.8, 0.4]))


def test_recorded_parameters_need_every_corner(tmp_path):
    for corner in ("tt", "slow"):
        (tmp_path / f"model_{corner}.json").write_text(json.dumps(parameters()))
    with pytest.raises(logicbench.BenchError, match="fast"):
        logicbench.recorded_parameters(tmp_path)
    for corner in ("fast", "ss_cold"):
        (tmp_path / f"model_{corner}.json").write_text(json.dumps(parameters()))
    with pytest.raises(logicbench.BenchError, match="ff_hot_low"):
        logicbench.recorded_parameters(tmp_path)
    (tmp_path / "model_fast.json").write_text((CASES / "model_garbled.json").read_text())
    with pytest.raises(logicbench.BenchError, match="not JSON"):
        logicbench.recorded_parameters(tmp_path)


def result(name, passed, **figures):
    return dict(case=name, passed=passed, notes=[] if passed else ["missed"], figures=figures)


def test_summary_counts_failures_and_keeps_the_worst_margin():
    slow = result("bias_wait_slow", True, bias_margin_slow=1.8)
    fast = result("bias_wait_fast", False, bias_margin_fast=4.0)
    for order in ([slow, fast], [fast, slow]):
        lines = logicbench.summary(order + [result("registers", False)], 12.34)
        assert "bias_margin = 1.8" in lines
        assert lines[-1] == "failures = 2"
        assert "cpu_s = 12.3" in lines
        assert "case registers: FAIL (missed)" in lines


def test_summary_keeps_the_longest_budget():
    short = result("budget_tt_four_windows", True, budget_us_tt_four=7.13)
    long = result("budget_slow_four_windows_one_retry", False, budget_us_slow_retry=8.05)
    for order in ([short, long], [long, short]):
        lines = logicbench.summary(order, 1.0)
        assert "budget_us = 8.05" in lines
        assert "budget_us_tt_four = 7.13" in lines


def test_summary_counts_the_cold_starts_that_retried():
    cases = [result("cold_start_tt", True, failed_detections=0), result("tank_fast_+2.0pct", True, failed_detections=2),
             result("budget_tt_four_windows_one_retry", True, failed_detections=1)]
    assert "cold_starts_retried = 1" in logicbench.summary(cases, 1.0)


def test_four_window_offset_leaves_only_band_0_under_the_target():
    core = plant.Plant(parameters())
    core.loop.tank_offset = sequencer_cases.four_window_offset(core)
    _, counts = sequencer_cases.nearest_band(core)
    assert counts[0] < 256 < counts[1]
    assert (256 - counts[0]) / (counts[1] - counts[0]) == pytest.approx(0.4, abs=0.01)


def test_summary_refuses_a_garbled_result():
    with pytest.raises(logicbench.BenchError):
        logicbench.summary([dict(case="registers", passed="yes")], 1.0)
    with pytest.raises(logicbench.BenchError):
        logicbench.summary([dict(passed=True)], 1.0)


def test_cold_start_needs_a_file(tmp_path):
    with pytest.raises(logicbench.BenchError):
        logicbench.cold_start(tmp_path / "missing.json", tmp_path)


# KIT MODELS

def test_kit_models_follow_the_rtl():
    files = logicbench.sources()
    rtl = [path for path in files if path.suffix == ".sv"]
    assert rtl and files[:len(rtl)] == rtl
    assert [path.name for path in files[len(rtl):]] == ["sg13g2_udp.v", "sg13g2_stdcell.v"]
    assert "module sg13g2_lgcp_1 " in files[-1].read_text()


def test_kit_models_need_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logicbench.BenchError, match="PDK_ROOT"):
        logicbench.kit_models()
    with pytest.raises(logicbench.BenchError, match="no cell model"):
        logicbench.kit_models(tmp_path / "nokit")


# RESET TEST

def test_output_ports_of_the_top():
    ports = reset_cases.output_ports(ROOT / "rtl" / "sorqclk_logic.sv")
    assert ports[0] == "prdata" and ports[-1] == "locked"
    assert len(ports) == 15 and "mon_clk" in ports and "fb" not in ports
    assert ports[ports.index("band") + 1] == "rate"


def test_output_ports_refuse_a_file_without_outputs(tmp_path):
    empty = tmp_path / "top.sv"
    empty.write_text("module top (input logic clk);\nendmodule\n")
    with pytest.raises(ValueError):
        reset_cases.output_ports(empty)


def test_unknown_bits_are_counted():
    class Handle:
        def __init__(self, value):
            self.value = value
    assert reset_cases.unknown_bits(Handle("01xz10ZX")) == 4
    assert reset_cases.unknown_bits(Handle("0101")) == 0


def test_reset_bench_runs(capsys):
    assert __import__("sorqclk.resetbench", fromlist=["main"]).main() == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    from sorqclk import resetbench
    assert resetbench.main() != 0
