import math

import numpy as np
import pytest

from sorqclk import gainbench, modelbench
from sorqclk.model import Loop, TuningCurve

ROWS = [dict(band=0, code=0, vctrl=0.35, bw_mhz=3.1, pm_deg=62.0),
        dict(band=7, code=3, vctrl=0.65, bw_mhz=6.2, pm_deg=61.5),
        dict(band=2, code=1, vctrl=0.8, bw_mhz=4.0, pm_deg=64.0)]


# WORST CASES AND TARGETS

@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_cases_name_band_code_and_vctrl(rows):
    figures = gainbench.loop_figures(rows)
    assert figures["bw_min_mhz"] == 3.1
    assert (figures["bw_min_band"], figures["bw_min_code"], figures["bw_min_vctrl_v"]) == (0, 0, 0.35)
    assert figures["bw_max_mhz"] == 6.2
    assert (figures["bw_max_band"], figures["bw_max_code"], figures["bw_max_vctrl_v"]) == (7, 3, 0.65)
    assert figures["pm_min_deg"] == 61.5
    assert figures["pm_min_band"] == 7


def test_second_read_keeps_its_own_names():
    figures = gainbench.loop_figures(ROWS, suffix="_rate2")
    assert figures["bw_min_rate2_mhz"] == 3.1
    assert figures["pm_min_rate2_deg"] == 61.5
    targets = gainbench.target_figures(figures, suffix="_rate2")
    assert targets["target_bw_min_rate2_mhz"] == 2.75
    assert targets["targets_rate2_met"] == 1
    assert "bw_min_mhz" not in figures


@pytest.mark.parametrize("low, high, margin, met", [
    (2.76, 6.74, 60.1, 1), (2.74, 6.74, 60.1, 0), (2.76, 6.76, 60.1, 0), (2.76, 6.74, 59.9, 0)])
def test_targets_on_each_side(low, high, margin, met):
    figures = dict(bw_min_mhz=low, bw_max_mhz=high, pm_min_deg=margin)
    assert gainbench.target_figures(figures)["targets_met"] == met


def test_target_of_a_missing_or_nan_figure_fails():
    with pytest.raises(KeyError):
        gainbench.target_figures(dict(bw_min_mhz=3.0, pm_min_deg=61.0))
    with pytest.raises(ValueError):
        gainbench.target_figures(dict(bw_min_mhz=float("nan"), bw_max_mhz=6.0, pm_min_deg=61.0))


def test_sweep_bandwidth_follows_the_loop_gain():
    # fc = Icp R Kvco / (2 pi N) well above the zero and under the pole: 200 uA, 8.8 kOhm, 500 MHz/V
    parameters = dict(f_ref_hz=240e6, divide=32, r_ohm=8.8e3, cz_f=19e-12, cp_f=1e-15, loop_delay_s=0.0,
                      bands=[dict(code=0, vctrl_v=[-1.4, 0.6, 2.6], f_hz=[6.68e9, 7.68e9, 8.68e9])],
                      icp_a=[100e-6, 200e-6, 300e-6, 400e-6])
    rows = gainbench.loop_sweep(parameters, points=(0.6,), codes=(1, 3))
    expected = 200e-6 * 8.8e3 * 500e6 / (2 * math.pi * 32) / 1e6
    assert rows[0]["bw_mhz"] == pytest.approx(expected, rel=0.05)
    assert rows[1]["bw_mhz"] == pytest.approx(2 * expected, rel=0.05)


# RANGE FIGURES

class Printed:
    def need(self, values, *names, deck=""):
        return modelbench.Bench.need(self, values, *names, deck=deck)


def test_range_figures_from_the_deck_log():
    log = "range_low_ghz = 7.217\nrange_high_ghz = 8.172\nband_overlap_pct = 108.6\nreach_pct = 88.0\n"
    figures = gainbench.range_figures(Printed(), log)
    assert figures == dict(range_low_ghz=7.217, range_high_ghz=8.172, band_overlap_pct=108.6, reach_pct=88.0)
    assert gainbench.range_figures(Printed(), log, "_rate2")["band_overlap_rate2_pct"] == 108.6


def test_range_figure_missing_fails():
    with pytest.raises(modelbench.BenchError, match="band_overlap_pct"):
        gainbench.range_figures(Printed(), "range_low_ghz = 7.2\nrange_high_ghz = 8.1\nreach_pct = 88\n")


# SECOND RATE

TABLE = dict(run="bench gain at tt, schematic", f_ref_hz=240e6, divide=32, r_ohm=8.8e3, cz_f=19e-12,
             cp_f=1e-15, loop_delay_s=0.0, hold_vctrl_v=0.6,
             bands=[dict(code=0, vctrl_v=[-1.4, 0.6, 2.6], f_hz=[6.68e9, 7.68e9, 8.68e9])],
             pump=[dict(band=0, icp_a=[100e-6, 200e-6, 300e-6, 400e-6])])
BANDS_RATE2 = [dict(code=0, vctrl_v=[-1.4, 0.6, 2.6], f_hz=[6.5e9, 7.5e9, 8.5e9])]
PUMP_RATE2 = dict(pump=[dict(band=0, icp_a=[110e-6, 220e-6, 330e-6, 440e-6])], r_ohm=1.0)


def test_second_rate_table_replaces_bands_pump_and_reference():
    table = gainbench.rate2_parameters(TABLE, BANDS_RATE2, PUMP_RATE2)
    assert table["f_ref_hz"] == 234.375e6
    assert table["bands"] is BANDS_RATE2
    assert table["pump"][0]["icp_a"][1] == 220e-6
    # the filter stays the first rate's, since only the pump table is read again
    assert (table["r_ohm"], table["divide"]) == (8.8e3, 32)
    assert TABLE["f_ref_hz"] == 240e6 and TABLE["pump"][0]["icp_a"][1] == 200e-6


def test_second_rate_bandwidth_follows_its_pump():
    # 1.1 times the current at the same Kvco: 1.1 times the bandwidth well above the zero
    first = gainbench.loop_sweep(TABLE, points=(0.6,), codes=(1,))[0]["bw_mhz"]
    second = gainbench.loop_sweep(gainbench.rate2_parameters(TABLE, BANDS_RATE2, PUMP_RATE2),
                                  points=(0.6,), codes=(1,))[0]["bw_mhz"]
    assert second / first == pytest.approx(1.1, rel=0.02)


@pytest.mark.parametrize("bands, pump", [
    ([dict(code=1, vctrl_v=[0.35, 0.6, 0.8], f_hz=[7.4e9, 7.5e9, 7.6e9])], PUMP_RATE2),
    (BANDS_RATE2, dict(pump=[])),
])
def test_second_rate_of_other_bands_fails(bands, pump):
    with pytest.raises(ValueError):
        gainbench.rate2_parameters(TABLE, bands, pump)


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_over_compliance(order):
    points = [0.3, 0.35, 0.6, 0.8, 0.85]
    swings = [0.40, 0.61, 0.70, 0.66, 0.45]
    bands = [dict(code=0, vctrl_v=points[::order], swing_v=swings[::order]),
             dict(code=5, vctrl_v=points[::order], swing_v=[0.9, 0.95, 0.8, 1.0, 0.5][::order])]
    figures = gainbench.swing_figures(bands, "_rate2")
    assert figures == dict(swing0_least_rate2_v=0.61, swing5_least_rate2_v=0.8)
    assert gainbench.swing_figures(bands)["swing0_least_v"] == 0.61


def test_swing_without_a_compliance_point_fails():
    with pytest.raises(modelbench.BenchError):
        gainbench.swing_figures([dict(code=2, vctrl_v=[0.3, 0.85], swing_v=[0.5, 0.5])])


# TUNING TABLES

def write_table(path, rows):
    path.write_text("band vctrl_v freq_ghz swing_v\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_tuning_of_one_band(tmp_path):
    path = write_table(tmp_path / "tuning.txt", ["3 0.35 7.5 0.9", "3 0.6 7.68 0.92", "3 0.6 7.68 0.92",
                                                 "3 0.8 7.8 0.9"])
    (band,) = modelbench.read_tuning(path, [3])
    assert band["code"] == 3
    assert band["vctrl_v"] == [0.35, 0.6, 0.8]
    assert band["f_hz"] == pytest.approx([7.5e9, 7.68e9, 7.8e9])


def test_tuning_at_the_clamp_alone(tmp_path):
    path = write_table(tmp_path / "tuning.txt", [f"{band} 0.599808 {7.2 + 0.12 * band} 0.9" for band in range(8)
                                                 for _ in range(9)])
    bands = modelbench.read_tuning(path, least=1)
    assert [band["vctrl_v"] for band in bands] == [[0.599808]] * 8
    assert bands[4]["f_hz"] == pytest.approx([7.68e9])
    with pytest.raises(modelbench.BenchError, match="needs 3"):
        modelbench.read_tuning(path)


@pytest.mark.parametrize("rows, message", [
    (["3 0.35 7.5", "3 0.6 7.68 0.9", "3 0.8 7.8 0.9"], "4 columns"),
    (["3 0.35 7.5 0.9", "3 0.6 nan 0.9", "3 0.8 7.8 0.9"], "not finite"),
    (["3 0.35 7.5 0.9", "3 0.6 0 0.9", "3 0.8 7.8 0.9"], "oscillate"),
    (["4 0.35 7.5 0.9", "4 0.6 7.68 0.9", "4 0.8 7.8 0.9"], "not asked"),
    (["3 0.35 7.5 0.9", "3 0.6 7.6a 0.9", "3 0.8 7.8 0.9"], "convert"),
])
def test_garbled_tuning_fails(tmp_path, rows, message):
    path = write_table(tmp_path / "tuning.txt", rows)
    with pytest.raises((modelbench.BenchError, ValueError), match=message):
        modelbench.read_tuning(path, [3])


def test_missing_tuning_table_fails(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_tuning(tmp_path / "tuning.txt", [3])


# SEARCH BAND

@pytest.mark.parametrize("order", [1, -1])
def test_search_band_nearest_the_target(order):
    bands = [(code, 7.2 + 0.105 * code) for code in range(8)][::order]
    # band 4 reads 7.62 GHz and band 5 7.725 GHz, 60 against 45 MHz from 7.68 GHz
    assert modelbench.search_band(bands) == 5
    assert modelbench.search_band([(2, 7.70), (6, 7.64)][::order]) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_bracketing_bands_either_side_of_the_target(order):
    bands = [(code, 7.2 + 0.105 * code) for code in range(8)][::order]
    assert modelbench.bracketing_bands(bands) == (4, 5)
    with pytest.raises(ValueError):
        modelbench.bracketing_bands([(0, 7.3), (1, 7.4)][::order])
    with pytest.raises(ValueError):
        modelbench.bracketing_bands([(2, 7.6), (4, 7.8)][::order])


def test_search_band_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        modelbench.search_band([])
    with pytest.raises(ValueError):
        modelbench.search_band([(0, 7.6), (1, float("nan"))])


@pytest.mark.parametrize("bands", [(0, 1), (1, 0)])
def test_lock_band_nearest_the_middle_of_compliance(bands):
    # band 0 locks at 0.6 V and band 1 at 0.5 V, 25 and 75 mV from 0.575 V
    parameters = dict(f_ref_hz=240e6, divide=32, r_ohm=8.8e3, cz_f=19e-12, cp_f=1e-12, loop_delay_s=0.0,
                      bands=[dict(code=0, vctrl_v=[0.3, 0.9], f_hz=[7.38e9, 7.98e9]),
                             dict(code=1, vctrl_v=[0.3, 0.9], f_hz=[7.48e9, 8.08e9]),
                             dict(code=2, vctrl_v=[0.6], f_hz=[7.7e9])], icp_a=[200e-6] * 4)
    band, vlock = modelbench.lock_band(parameters, bands)
    assert band == 0 and vlock == pytest.approx(0.6)
    assert modelbench.lock_band(parameters, [1])[0] == 1
    with pytest.raises(ValueError):
        modelbench.lock_band(parameters, [2])


def test_band_read_at_one_point_holds_its_frequency():
    curve = TuningCurve([0.6], [7.7e9])
    assert curve.frequency(np.array([0.3, 0.6, 0.9])) == pytest.approx([7.7e9] * 3)
    assert curve.kvco(0.6) == 0
    parameters = dict(f_ref_hz=240e6, divide=32, r_ohm=8.8e3, cz_f=19e-12, cp_f=1e-12, loop_delay_s=0.0,
                      bands=[dict(code=0, vctrl_v=[0.6], f_hz=[7.7e9])], icp_a=[200e-6] * 4)
    loop = Loop(parameters, band=0, code=1)
    with pytest.raises(ValueError):
        loop.lock_point()
    with pytest.raises(ValueError, match="Kvco"):
        loop.crossover(0.6)


# FB LAG AT THE PFD

def square(t, period, delay, edge=50e-12):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, 1.2, 0.0) * 1.0


@pytest.mark.parametrize("lag", [4e-12, -12e-12])
def test_fb_lag_keeps_its_sign(lag):
    t = np.arange(0, 40e-9, 0.5e-12)
    period = 1 / 240e6
    ref = square(t, period, 1e-9)
    fb = square(t, period, 1e-9 + lag)
    assert modelbench.fb_lag(t, ref, fb, 0.6, 10e-9, 30e-9) == pytest.approx(lag, abs=1e-12)


def test_fb_lag_without_fb_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        modelbench.fb_lag(t, square(t, 1 / 240e6, 1e-9), np.zeros_like(t), 0.6, 5e-9, 15e-9)


# DIVIDER DELAY

@pytest.mark.parametrize("count", [7, 8])
def test_edge_delay_weighs_rise_and_fall_alike(count):
    clock = np.arange(2 * count) * 1e-9
    rising = clock[0::2] + 120e-12
    falling = clock[1::2] + 180e-12
    # an odd count of output edges would tip a median over both to one of them
    outputs = np.sort(np.concatenate([rising, falling]))[:count]
    assert modelbench.edge_delay(clock, outputs[outputs % 2e-9 < 1e-9], outputs[outputs % 2e-9 >= 1e-9]) == \
        pytest.approx(150e-12)
    assert modelbench.edge_delay(clock, rising, falling) == pytest.approx(150e-12)


def test_edge_delay_without_one_polarity_fails():
    with pytest.raises(ValueError):
        modelbench.edge_delay(np.arange(8) * 1e-9, np.arange(4) * 2e-9 + 0.1e-9, [])


# EXIT STATUS

def test_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert gainbench.main() != 0


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))

    def failed(self):
        raise modelbench.spice.SimulationError("model_pump: ngspice failed (exit 1)")

    monkeypatch.setattr(modelbench.Bench, "pump", failed)
    assert gainbench.main() == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "gain_parameters.json").exists()
