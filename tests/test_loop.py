from pathlib import Path

import numpy as np
import pytest

from sorqclk import loop, loopgain, measure, spice, whole

CASES = Path(__file__).parent / "cases"
T_VCO = 1 / loop.F_TARGET


def vco_edges(count, start=0.0):
    return start + np.arange(count) * T_VCO


# VCO EDGES BETWEEN FB EDGES

def test_counts_thirty_two():
    tank = vco_edges(32 * 10 + 5)
    fb = tank[2] + 10e-12 + np.arange(11) * 32 * T_VCO
    counts = loop.vco_counts(tank, fb)
    assert counts.tolist() == [32] * 10
    assert loop.worst_count(counts) == 32


def test_counts_tell_31_and_33_apart():
    tank = vco_edges(200)
    fb = tank[3] + 10e-12 + np.array([0, 31, 31 + 32, 31 + 32 + 33]) * T_VCO
    assert loop.vco_counts(tank, fb).tolist() == [31, 32, 33]


def test_missing_fb_edge_doubles_the_count():
    tank = vco_edges(200)
    fb = tank[1] + 10e-12 + np.array([0, 32, 96]) * T_VCO
    counts = loop.vco_counts(tank, fb)
    assert counts.tolist() == [32, 64]
    assert loop.worst_count(counts) == 64


def test_missing_vco_edge_reads_31():
    tank = np.delete(vco_edges(120), 20)
    fb = tank[1] + 10e-12 + np.arange(3) * 32 * T_VCO
    assert loop.vco_counts(tank, fb).tolist() == [31, 32]


def test_swapped_fb_edges_fail():
    tank = vco_edges(200)
    fb = tank[1] + 10e-12 + np.arange(4) * 32 * T_VCO
    fb[[1, 2]] = fb[[2, 1]]
    with pytest.raises(ValueError):
        loop.vco_counts(tank, fb)


def test_fb_edges_outside_the_vco_record_fail():
    tank = vco_edges(40)
    with pytest.raises(ValueError):
        loop.vco_counts(tank, tank[1] + np.arange(3) * 32 * T_VCO)


def test_worst_count_in_both_orders():
    assert loop.worst_count([32, 30, 33]) == 30
    assert loop.worst_count([33, 32, 30]) == 30
    assert loop.worst_count([34, 31]) == 34
    assert loop.worst_count([31, 34]) == 34


def test_reference_offsets():
    tank = vco_edges(100)
    ref = tank[[10, 40]] + np.array([20e-12, 150e-12])
    assert loop.reference_offsets(tank, ref) == pytest.approx([20e-12, 150e-12 - T_VCO], abs=1e-15)


# FILTER CHARGE AND ITS SIGN

def test_filter_charge_known_answer():
    t = np.linspace(0, 50e-9, 5001)
    vz = np.where(t < 20e-9, 0.60, 0.601)
    vctrl = np.where(t < 20e-9, 0.60, 0.603)
    charge = loop.filter_charge(t, vctrl, vz, 19e-12, 1e-12, 10e-9, 40e-9, half=0.2e-9)
    assert charge == pytest.approx(19e-12 * 1e-3 + 1e-12 * 3e-3, rel=1e-6)


def test_correction_sign():
    assert loop.correction(30e-15, 50e-12) == pytest.approx(30e-15)
    assert loop.correction(-30e-15, -50e-12) == pytest.approx(30e-15)
    assert loop.correction(30e-15, -50e-12) == pytest.approx(-30e-15)
    assert loop.correction(-30e-15, 50e-12) == pytest.approx(-30e-15)
    with pytest.raises(ValueError):
        loop.correction(30e-15, 0.0)


# TEN-CYCLE FIGURES FROM A WAVEFORM FILE

def square(t, period, delay, vdd, edge=30e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def ten_cycle_record(path, late, charge_sign):
    vdd = 1.2
    t = np.arange(0, 46e-9, 2e-12)
    tank = np.sin(2 * np.pi * loop.F_TARGET * (t - 1e-12))
    fb = square(t, loop.T_REF, 2.0e-9, vdd)
    ref = square(t, loop.T_REF, 2.0e-9 - late, vdd)
    vz = 0.6 + charge_sign * 1e-3 * np.clip((t - 2e-9) / 40e-9, 0, 1)
    rails = [column for rail in range(4) for column in (t, -1e-3 * (rail + 1) + 0 * t)]  # 1 to 4 mA
    columns = np.column_stack([t, fb, t, ref, t, vz, t, vz, t, tank] + rails)
    np.savetxt(path, columns)
    return vdd


def test_ten_cycle_figures_known_answer(tmp_path):
    path = tmp_path / "loop.txt"
    vdd = ten_cycle_record(path, 50e-12, +1)
    t, data = measure.read_wrdata(path, whole.COLUMNS)
    figures = loop.ten_cycle_figures(t, data, vdd, 2.0e-9, 1.5e-9, 19e-12, 1e-12)
    assert figures["counts"].tolist() == [32] * 10
    assert figures["errors"][0] == pytest.approx(50e-12, abs=0.5e-12)
    assert figures["correction"] > 15e-15
    power = figures["power"]
    assert [power[rail] for rail in ("vco", "div", "ana", "dig")] == pytest.approx([1.2e-3, 2.4e-3, 3.6e-3, 4.8e-3])
    assert power["total"] == pytest.approx(12e-3)


def test_ten_cycle_figures_count_from_the_step():
    vdd = 1.2
    t = np.arange(0, 70e-9, 2e-12)
    step_at = 2.0e-9 + 4.5 * loop.T_REF
    fb = square(t, loop.T_REF, 2.0e-9, vdd) * (t > 1.9e-9)
    ref = np.where(t < step_at, square(t, loop.T_REF, 2.0e-9, vdd), square(t, loop.T_REF, 2.0e-9 - 50e-12, vdd))
    ref *= t > 1.9e-9
    data = dict(tank=np.sin(2 * np.pi * loop.F_TARGET * (t - 1e-12)), fb=fb, ref=ref, vctrl=0.6 + 0 * t,
                vz=0.6 + 1e-3 * t / 70e-9, **{f"i_{rail}": -1e-3 + 0 * t for rail in loop.RAILS})
    figures = loop.ten_cycle_figures(t, data, vdd, 2.0e-9, 1.9e-9, 19e-12, 1e-12, lead=5)
    assert figures["counts"].tolist() == [32] * 10
    assert figures["errors"] == pytest.approx(np.full(10, 50e-12), abs=0.5e-12)
    assert figures["lags"].size >= 15 and figures["lag_settle"] == 0
    assert figures["correction"] > 0


def test_ten_cycle_figures_catch_a_wrong_sign(tmp_path):
    path = tmp_path / "loop.txt"
    vdd = ten_cycle_record(path, -50e-12, +1)
    t, data = measure.read_wrdata(path, whole.COLUMNS)
    figures = loop.ten_cycle_figures(t, data, vdd, 2.0e-9, 1.5e-9, 19e-12, 1e-12)
    assert figures["errors"][0] == pytest.approx(-50e-12, abs=0.5e-12)
    assert figures["correction"] < -15e-15


# PRE-RUNS

def linear_vco(lock, kvco=450e6, share=1.0, calls=None):
    """Pre-run stand-in: a straight tuning curve whose slope is share of kvco."""
    def run(vctrl, vz):
        if calls is not None:
            calls.append((vctrl, vz))
        return dict(frequency=loop.F_TARGET + share * kvco * (vctrl - lock), fb_first=2.3e-9)
    return run


def test_vctrl_step_known_answer():
    assert loop.vctrl_step(loop.F_TARGET * (1 + 1500e-6), 450e6) == pytest.approx(-0.0256, rel=1e-9)
    with pytest.raises(ValueError):
        loop.vctrl_step(loop.F_TARGET, 0.0)


def test_one_correction_on_a_straight_curve():
    calls = []
    preset, errors = loop.lock_preset(linear_vco(0.548, calls=calls), 0.522, 0.530, 450e6)
    assert errors[0] == pytest.approx(-450e6 * 0.026 / loop.F_TARGET * 1e6)
    assert len(errors) == 2 and abs(errors[1]) < 1e-6
    assert preset["vctrl"] == pytest.approx(0.548, abs=1e-9)
    assert preset["vz"] - preset["vctrl"] == pytest.approx(0.008, abs=1e-12)
    assert preset["fb_first"] == 2.3e-9
    assert len(calls) == 2


def test_third_correction_takes_the_slope_of_the_last_two_readings():
    # The curve's slope is 0.7 of the fitted Kvco, so each Kvco step leaves 30 %, and the slope
    # between the second and third readings then lands exactly.
    preset, errors = loop.lock_preset(linear_vco(0.548, share=0.7), 0.522, 0.522, 450e6)
    assert len(errors) == 4
    assert errors[1] == pytest.approx(0.3 * errors[0], rel=1e-9)
    assert errors[2] == pytest.approx(0.09 * errors[0], rel=1e-9)
    assert abs(errors[3]) < 1e-6
    assert preset["vctrl"] == pytest.approx(0.548, abs=1e-9)


def test_a_biased_first_reading_does_not_set_the_slope():
    # The first reading sits 115 ppm low, as a misplaced reference leaves it; the second
    # correction still takes Kvco, where the slope from the first reading would overshoot.
    kvco = 600e6
    calls = []

    def run(vctrl, vz):
        calls.append(vctrl)
        bias = -115e-6 * loop.F_TARGET if len(calls) == 1 else 0.0
        return dict(frequency=loop.F_TARGET + kvco * (vctrl - 0.541) + bias)

    preset, errors = loop.lock_preset(run, 0.5495, 0.5505, kvco)
    assert calls[2] - calls[1] == pytest.approx(-errors[1] * 1e-6 * loop.F_TARGET / kvco, rel=1e-9)
    assert len(errors) == 3 and abs(errors[2]) < 1e-6


def test_pre_runs_that_never_lock_fail():
    calls = []

    def stuck(vctrl, vz):
        calls.append(vctrl)
        return dict(frequency=loop.F_TARGET * (1 + 500e-6), fb_first=2.3e-9)

    with pytest.raises(loop.LoopError, match="not within 20 ppm after 3 corrections"):
        loop.lock_preset(stuck, 0.522, 0.522, 450e6)
    assert len(calls) == 4


def test_pre_runs_just_outside_the_tolerance_fail():
    errors = iter([1500e-6, 300e-6, 60e-6, 21e-6])
    with pytest.raises(loop.LoopError):
        loop.lock_preset(lambda vctrl, vz: dict(frequency=loop.F_TARGET * (1 + next(errors))), 0.5, 0.5, 450e6)


def test_gain_correction_known_answer():
    # Readings of 640 and 128 ppm 8.8 mV apart give 0.8 of a Kvco of 581 MHz/V, so 128 ppm
    # needs 2.11 mV more.
    kvco = 581e6
    f_first = loop.F_TARGET * (1 + 640e-6)
    f_second = loop.F_TARGET * (1 + 128e-6)
    gain = (f_second - f_first) / -0.0088
    assert loop.effective_gain((0.6563, f_first), (0.6475, f_second), kvco) == pytest.approx(gain, rel=1e-9)
    assert gain / kvco == pytest.approx(0.7688, abs=1e-3)
    assert loop.vctrl_step(f_second, gain) == pytest.approx(-0.0022, abs=1e-5)
    assert loop.effective_gain((0.6, f_first), (0.59, f_first), kvco) == pytest.approx(0.5 * kvco)
    assert loop.effective_gain((0.6, f_first), (0.61, f_first * 1.01), kvco) == pytest.approx(1.2 * kvco)


def test_pre_runs_that_stay_outside_the_tolerance_after_three_corrections_fail():
    errors = iter([1200e-6, 200e-6, 45e-6, -25e-6, 0.0])
    calls = []

    def run(vctrl, vz):
        calls.append(vctrl)
        return dict(frequency=loop.F_TARGET * (1 + next(errors)), fb_first=2.3e-9)

    with pytest.raises(loop.LoopError, match=r"\+1200.0, \+200.0, \+45.0, -25.0 ppm"):
        loop.lock_preset(run, 0.5, 0.5, 450e6)
    assert len(calls) == 4


def test_lag_settling_counts_to_the_step():
    lags = np.array([40.6, 30.8, 25.3, 23.0, 22.1, 21.7, 21.6]) * 1e-12
    assert loop.lag_settling(lags, 5) == 4
    assert loop.lag_settling(lags, 2) == 2
    assert loop.lag_settling(np.full(6, 20e-12), 5) == 0


def test_pre_run_frequency_before_the_release_edge():
    # The tank runs 15 ppm fast for the first 15 ns, then 40 ppm slow: the reading takes the
    # PRE_CYCLES before fb's edge HOLD_CYCLES, which lie in the slow part.
    vdd = 1.2
    t = np.arange(0, 2.3e-9 + (loop.HOLD_CYCLES + 0.5) * loop.T_REF, whole.MAX_STEP)
    f = np.where(t < 15e-9, loop.F_TARGET * (1 + 15e-6), loop.F_TARGET * (1 - 40e-6))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(f[:-1] * np.diff(t))])
    data = dict(tank=0.4 * np.sin(phase + 0.3), fb=square(t, loop.T_REF, 2.3e-9, vdd))
    figures = loop.pre_run_figures(t, data, vdd)
    assert figures["fb_first"] == pytest.approx(2.3e-9 + 15e-12, abs=1e-12)
    assert figures["fb_edges"].size == loop.HOLD_CYCLES + 1
    assert figures["fb_edges"][-1] - figures["fb_edges"][0] == pytest.approx(loop.HOLD_CYCLES * loop.T_REF, abs=1e-12)
    assert (figures["frequency"] / loop.F_TARGET - 1) * 1e6 == pytest.approx(-40.0, abs=1.0)


def test_pre_run_too_short_fails():
    vdd = 1.2
    t = np.arange(0, 2.3e-9 + (loop.HOLD_CYCLES - 0.5) * loop.T_REF, whole.MAX_STEP)
    data = dict(tank=np.sin(2 * np.pi * loop.F_TARGET * t), fb=square(t, loop.T_REF, 2.3e-9, vdd))
    with pytest.raises(loop.LoopError, match="fb edges by"):
        loop.pre_run_figures(t, data, vdd)


def test_first_edge_follows_the_vctrl_step():
    # 16.3 mV at 600 MHz/V is 1273 ppm, so an edge at 2.7 ns comes 3.44 ps earlier
    assert loop.shifted_edge(2.7e-9, 0.0163, 600e6) == pytest.approx(2.7e-9 - 3.438e-12, abs=1e-15)
    assert loop.shifted_edge(2.7e-9, 0.0, 600e6) == 2.7e-9


def test_start_match_known_answer():
    fb = np.array([2.3e-9, 2.3e-9 + loop.T_REF, 2.3e-9 + 2 * loop.T_REF]) + 0.4e-12
    assert loop.start_match(fb, 2.3e-9 + loop.T_REF) == pytest.approx(0.4e-12, abs=1e-18)


def test_start_a_480_mhz_period_late_fails():
    fb = 2.3e-9 + 16 / 7.68e9 + np.arange(3) * loop.T_REF
    with pytest.raises(loop.LoopError, match="started differently"):
        loop.start_match(fb, 2.3e-9 + loop.T_REF)
    with pytest.raises(loop.LoopError, match="no rising edge"):
        loop.start_match([], 2.3e-9)


def test_start_one_vco_cycle_off_fails():
    fb_hold = 2.3e-9 + loop.HOLD_CYCLES * loop.T_REF
    for offset in (+130e-12, -130e-12, +41e-12):
        fb = fb_hold + offset + np.arange(-2, 3) * loop.T_REF
        with pytest.raises(loop.LoopError, match="started differently"):
            loop.start_match(fb, fb_hold)


def test_start_just_inside_the_limit_passes():
    fb_hold = 2.3e-9 + loop.HOLD_CYCLES * loop.T_REF
    assert loop.START_LIMIT == pytest.approx(40e-12)
    for offset in (+39e-12, -39e-12):
        fb = fb_hold + offset + np.arange(-2, 3) * loop.T_REF
        assert loop.start_match(fb, fb_hold) == pytest.approx(offset, abs=1e-18)


# SUPPLY POWER BY RAIL

def rail_currents(t, amps):
    return {f"i_{rail}": -current + 0 * t for rail, current in zip(loop.RAILS, amps)}


def test_rails_are_the_whole_runs():
    assert loop.RAILS == ("vco", "div", "ana", "dig")


def test_rail_power_known_answer():
    t = np.linspace(0, 4 * loop.T_REF, 4001)
    data = rail_currents(t, [8e-3, 6e-3, 2e-3, 1e-3])
    # vdd_dig rippling at the reference rate averages to its DC over whole cycles only
    data["i_dig"] = -1e-3 * (1 + 0.8 * np.sin(2 * np.pi * loop.F_REF * (t - 0.1e-9)))
    power = loop.rail_power(t, data, 1.2, 0.3e-9, 3)
    assert power["vco"] == pytest.approx(9.6e-3, rel=1e-6)
    assert power["div"] == pytest.approx(7.2e-3, rel=1e-6)
    assert power["ana"] == pytest.approx(2.4e-3, rel=1e-6)
    assert power["dig"] == pytest.approx(1.2e-3, rel=1e-4)
    assert power["total"] == pytest.approx(20.4e-3, rel=1e-5)


def test_rail_power_sign_follows_the_source_current():
    t = np.linspace(0, 2 * loop.T_REF, 2001)
    data = rail_currents(t, [-1e-3, 1e-3, 1e-3, 1e-3])
    power = loop.rail_power(t, data, 1.2, 0.0, 1)
    assert power["vco"] == pytest.approx(-1.2e-3)
    assert power["total"] == pytest.approx(2.4e-3)


def test_rail_power_missing_rail_fails():
    t = np.linspace(0, 2 * loop.T_REF, 201)
    data = rail_currents(t, [1e-3] * 4)
    del data["i_ana"]
    with pytest.raises(loop.LoopError, match="ana"):
        loop.rail_power(t, data, 1.2, 0.0, 1)


def test_rail_power_needs_whole_cycles_inside_the_data():
    t = np.linspace(0, 2 * loop.T_REF, 201)
    data = rail_currents(t, [1e-3] * 4)
    for cycles in (0, 1.5, -1, True):
        with pytest.raises(ValueError, match="whole number"):
            loop.rail_power(t, data, 1.2, 0.0, cycles)
    with pytest.raises(ValueError, match="outside the data"):
        loop.rail_power(t, data, 1.2, 0.5 * loop.T_REF, 2)


def test_rail_power_garbled_current_fails():
    t = np.linspace(0, 2 * loop.T_REF, 201)
    data = rail_currents(t, [1e-3] * 4)
    data["i_vco"][50] = np.nan
    with pytest.raises(ValueError):
        loop.rail_power(t, data, 1.2, 0.0, 1)
    data = rail_currents(t, [1e-3] * 4)
    data["i_div"] = data["i_div"][:100]
    with pytest.raises(ValueError):
        loop.rail_power(t, data, 1.2, 0.0, 1)


def test_common_drift_known_answer():
    late = np.array([50.0, 30.0, 18.0, 10.0]) * 1e-12
    early = np.array([-50.0, -31.0, -20.0, -9.0]) * 1e-12
    assert loop.common_drift(late, early) == pytest.approx(-1.0e-12)
    assert loop.common_drift(late + 2e-12, early + 2e-12) == pytest.approx(-1.0e-12)
    with pytest.raises(ValueError):
        loop.common_drift(late, early[:3])


# PUMP BALANCE

def test_balance_figures_known_answer():
    vdd = 1.2
    t = np.arange(0, 26e-9, 1e-12)
    ref = square(t, loop.T_REF, 1e-9, vdd)
    fb = square(t, loop.T_REF, 1e-9 + 4e-12, vdd)
    start = np.mod(t - 1.245e-9, loop.T_REF)
    up = vdd * ((start >= 0) & (start < 470e-12))
    dn = vdd * ((start >= 4e-12) & (start < 470e-12))
    pump = np.where(start < 470e-12, 2e-6, -2e-6 * 470 / (loop.T_REF * 1e12 - 470))
    window = (1e-9 + 4 * loop.T_REF - 0.2e-9, 1e-9 + 6 * loop.T_REF - 0.2e-9)
    figures = loop.balance_figures(t, dict(ref=ref, fb=fb, up=up, dn=dn, pump=pump), vdd, window)
    assert figures["lag"] == pytest.approx(4e-12, abs=0.1e-12)
    assert figures["up"] == pytest.approx(470e-12, abs=2e-12)
    assert figures["dn"] == pytest.approx(466e-12, abs=2e-12)
    assert abs(figures["charge"]) < 1e-17


def test_pulse_still_high_at_the_end_fails():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(ValueError):
        loop.pulse_widths(t, np.where(t > 8e-9, 1.2, 0.0), 0.6, 5e-9, 9e-9)


def test_garbled_waveform_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "loop_garbled.txt", whole.COLUMNS)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "loop.txt", whole.COLUMNS)


# SETTLING AND MODEL COMPARISON

def test_settling_figures_known_answer():
    cycles = np.arange(224)
    drift = 2e-15  # s per cycle, fb slower than the reference
    errors = 100e-12 * np.exp(-cycles / 10) - 5e-12 + drift * cycles
    figures = loop.settling_figures(errors)
    assert figures["start"] == pytest.approx(95e-12)
    assert figures["frequency_error_ppm"] == pytest.approx(drift / loop.T_REF * 1e6, rel=1e-3)
    assert 40 < figures["settle_cycles"] < 50
    clean = loop.settling_figures(100e-12 * np.exp(-cycles / 10))
    assert clean["settle_cycles"] == 47
    assert clean["frequency_error_ppm"] < 1e-3
    mirrored = loop.settling_figures(-errors)
    assert mirrored["frequency_error_ppm"] == pytest.approx(figures["frequency_error_ppm"])
    assert mirrored["final"] == pytest.approx(-figures["final"])


def test_settling_figures_need_a_window():
    with pytest.raises(loop.LoopError):
        loop.settling_figures(np.zeros(40))


# SETTLING RUN LENGTH AND ITS STEP

LOOP_TT = dict(icp=230.1e-6, r=8770.0, cz=22.82e-12, cp=0.970e-12, kvco_hz_per_v=606e6, divide=32)


def test_settle_length_known_answer_of_an_exponential_tail(monkeypatch):
    # A tail of 0.1 exp(-n / 40) leaves 14 ps x 0.798 exp(-n / 40) of drift across the window after
    # a 140 ps step, which falls to half of 10 ppm over 64 cycles (1.333 ps) from n = 86 on, and to a
    # quarter (0.667 ps) from n = 113 on; after a 14 ps step, from n = 0 and n = 21.
    def tail(t, **constants):
        return 0.1 * np.exp(-np.asarray(t) / (40 * loop.T_REF))

    monkeypatch.setattr(loopgain, "phase_step_error", tail)
    assert loop.settle_length(LOOP_TT, step=140e-12, share=0.5) == 86 + loop.WINDOW_CYCLES
    assert loop.settle_length(LOOP_TT, step=14e-12, share=0.5) == 0 + loop.WINDOW_CYCLES
    assert loop.settle_length(LOOP_TT, step=140e-12) == 113 + loop.WINDOW_CYCLES
    assert loop.settle_length(LOOP_TT, step=14e-12) == 21 + loop.WINDOW_CYCLES


def test_settle_length_leaves_its_share_of_the_limit():
    cycles = loop.settle_length(LOOP_TT)
    settle = cycles - loop.WINDOW_CYCLES
    allowed = loop.DRIFT_SHARE * whole.LIMIT_PPM
    assert whole.step_drift_ppm(settle, loop.STEP_LIMIT, **LOOP_TT) <= allowed
    assert whole.step_drift_ppm(settle - 1, loop.STEP_LIMIT, **LOOP_TT) > allowed
    assert cycles == 211


def test_larger_step_needs_a_longer_settling_run():
    assert loop.settle_length(LOOP_TT, step=2 * loop.STEP_LIMIT) > loop.settle_length(LOOP_TT)
    assert loop.settle_length(LOOP_TT, step=loop.STEP_FLOOR) < loop.settle_length(LOOP_TT)


def test_settle_length_needs_every_constant():
    for name, value in (("kvco_hz_per_v", None), ("cz", float("nan")), ("icp", -230e-6), ("cp", 0.0)):
        constants = dict(LOOP_TT, **{name: value})
        with pytest.raises(loop.LoopError):
            loop.settle_length(constants)
    with pytest.raises(loop.LoopError):
        loop.settle_length({key: value for key, value in LOOP_TT.items() if key != "r"})


def test_loop_constants_from_the_fit_and_parts():
    pump = {"iup_code1": 231e-6, "idn_code1": 229e-6, "r_ohm": 8.8e3, "cz_f": 22.8e-12,
            "cp_drawn_f": 0.3e-12, "c_vco_f": 0.45e-12, "c_rest_f": 0.2e-12}
    constants = loop.loop_constants({"kvco_lock": 606e6}, pump)
    assert constants == pytest.approx(dict(icp=230e-6, r=8.8e3, cz=22.8e-12, cp=0.95e-12,
                                           kvco_hz_per_v=606e6, divide=32))


def test_step_is_measured_from_the_final_error():
    assert loop.check_step(108e-12, 8e-12) == pytest.approx(100e-12)
    assert loop.check_step(loop.STEP_LIMIT + 5e-12, 5e-12) == pytest.approx(loop.STEP_LIMIT)
    assert loop.check_step(loop.STEP_FLOOR - 2e-12, -2e-12) == pytest.approx(loop.STEP_FLOOR)


def test_step_outside_its_sizing_fails():
    for start, final in ((150e-12, 5e-12), (55e-12, 0.0), (-100e-12, 0.0), (8e-12, 8e-12)):
        with pytest.raises(loop.LoopError):
            loop.check_step(start, final)


def test_model_error_known_answer():
    transistor = np.array([100e-12, 40e-12, 25e-12, 0.0])
    model = np.array([100e-12, 50e-12, 20e-12, 1e-12])
    assert loop.model_error(model, transistor) == pytest.approx(10.0)
    assert loop.model_error(transistor, model) == pytest.approx(10.0)
    assert loop.model_error(model[[0, 2, 1, 3]], transistor[[0, 2, 1, 3]]) == pytest.approx(10.0)


def test_model_error_share_of_a_negative_step():
    transistor = np.array([-120e-12, -60e-12, -10e-12])
    model = np.array([-120e-12, -30e-12, -10e-12])
    assert loop.model_error(model, transistor) == pytest.approx(25.0)


def test_model_error_rejects_bad_input():
    with pytest.raises(ValueError):
        loop.model_error([1e-12, 2e-12], [1e-12])
    with pytest.raises(ValueError):
        loop.model_error([0.0, 1e-12], [0.0, 2e-12])
    with pytest.raises(ValueError):
        loop.model_error([1e-12, float("nan")], [1e-12, 2e-12])


# PARTS RUN

PARTS_LOG = """iup_code0 = 0.000221711
idn_code0 = 0.0002224
sweep_code0 = 0
iup_code1 = 0.000229521
idn_code1 = 0.000231009
sweep_code1 = 1
iup_code2 = 0.000236135
idn_code2 = 0.000234051
sweep_code2 = 2
iup_code3 = 0.000243885
idn_code3 = 0.000242589
sweep_code3 = 3
hold_vctrl_v = 0.599807
ac_low_hz = 1000
ac_mid_hz = 1e+07
ac_high_hz = 1e+09
r_ohm = 8770.25
cz_f = 2.28219E-11
cp_drawn_f = 3.77969E-13
c_vco_f = 4.4789E-13
c_rest_f = 1.22599E-13
"""


def test_parts_figures_known_answer():
    figures = loop.parts_figures(spice.figures(PARTS_LOG))
    assert figures["iup_code1"] == pytest.approx(229.521e-6)
    assert figures["idn_code3"] == pytest.approx(242.589e-6)
    assert figures["cz_f"] == pytest.approx(22.8219e-12)
    assert "sweep_code1" not in figures


def test_parts_figures_catch_a_sweep_out_of_order():
    swapped = PARTS_LOG.replace("sweep_code1 = 1", "sweep_code1 = 2").replace("sweep_code2 = 2", "sweep_code2 = 1")
    with pytest.raises(loop.LoopError):
        loop.parts_figures(spice.figures(swapped))


def test_parts_figures_catch_a_wrong_frequency():
    with pytest.raises(loop.LoopError):
        loop.parts_figures(spice.figures(PARTS_LOG.replace("ac_mid_hz = 1e+07", "ac_mid_hz = 1e+06")))


def test_parts_figures_need_every_line():
    for line in ("iup_code2 = 0.000236135\n", "sweep_code3 = 3\n", "ac_high_hz = 1e+09\n", "c_rest_f = 1.22599E-13\n"):
        with pytest.raises(loop.LoopError):
            loop.parts_figures(spice.figures(PARTS_LOG.replace(line, "")))
    with pytest.raises(loop.LoopError):
        loop.parts_figures(spice.figures(PARTS_LOG.replace("r_ohm = 8770.25", "r_ohm = -8770.25")))


# VCO FIT

def test_parabola_known_answer():
    def curve(v):
        return 7.7e9 + 450e6 * (v - 0.6) + 200e6 * (v - 0.6) ** 2

    points = [(v, curve(v)) for v in (0.7, 0.5, 0.6)]
    f0, kvco, kvco2 = loop.parabola(points)
    assert (f0, kvco, kvco2) == pytest.approx((7.7e9, 450e6, 200e6), rel=1e-9)
    offset = loop.parabola_root(f0, kvco, kvco2, loop.F_TARGET)
    assert curve(0.6 + offset) == pytest.approx(loop.F_TARGET, rel=1e-12)
    assert -0.05 < offset < -0.04


def test_parabola_rejects_uneven_points():
    with pytest.raises(ValueError):
        loop.parabola([(0.5, 7.6e9), (0.6, 7.7e9), (0.75, 7.8e9)])


def test_bracket_walks_both_ways():
    def mid_rail(band):
        return 7.45e9 + 0.1e9 * band

    assert loop.bracket(mid_rail, start=4) == (2, 3)
    assert loop.bracket(mid_rail, start=0) == (2, 3)
    assert loop.bracket(lambda band: 7.3e9 + 0.1e9 * band, start=4) == (3, 4)
    assert loop.bracket(lambda band: 7.0e9 + 0.1e9 * band, start=4) == (6, 7)


def test_bracket_fails_outside_the_bands():
    with pytest.raises(loop.LoopError):
        loop.bracket(lambda band: 6.0e9 + 0.1e9 * band)
    with pytest.raises(loop.LoopError):
        loop.bracket(lambda band: 8.0e9 + 0.1e9 * band)
