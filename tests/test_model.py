import warnings

import control
import numpy as np
import pytest

from sorqclk import model
from sorqclk.model import Loop

F_REF = 240e6
PERIOD = 1 / F_REF


def linear_parameters(icp=200e-6, r=8.8e3, cz=19e-12, cp=1e-15, kvco=500e6, delay=0.0):
    # A straight tuning curve wide enough that no test leaves it
    return dict(f_ref_hz=F_REF, divide=32, r_ohm=r, cz_f=cz, cp_f=cp, loop_delay_s=delay,
                bands=[dict(code=band, vctrl_v=[-1.4, 0.6, 2.6],
                            f_hz=[7.68e9 - 2 * kvco, 7.68e9, 7.68e9 + 2 * kvco]) for band in range(2)],
                icp_a=[icp] * 4, hold_vctrl_v=0.6, clamp_settle_s=100e-9)


def second_order_error(t, step, icp, r, cz, kvco, divide=32):
    natural = np.sqrt(icp * kvco / (divide * cz))
    damping = r * cz * natural / 2
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = damping * natural
    return step * np.exp(-decay * t) * (np.cos(damped * t) - decay / damped * np.sin(damped * t))


# TIME DOMAIN

def test_phase_step_follows_the_second_order_loop():
    # Cp of 1 fF leaves the plain type-II loop: 2.04 MHz natural frequency, damping 0.37
    loop = Loop(linear_parameters(r=3e3), band=0, code=1)
    result = loop.transient(400, 20e-12, 0.6, 0.6)
    t = np.arange(400) * PERIOD
    expected = second_order_error(t, 20e-12, 200e-6, 3e3, 19e-12, 500e6)
    assert np.max(np.abs(result["phase_error_s"] - expected)) < 0.04 * 20e-12
    assert result["phase_error_s"][0] == 20e-12
    assert result["vctrl_v"].size == 400


def test_doubled_pump_current_is_caught():
    loop = Loop(linear_parameters(icp=400e-6, r=3e3), band=0, code=1)
    result = loop.transient(400, 20e-12, 0.6, 0.6)
    t = np.arange(400) * PERIOD
    expected = second_order_error(t, 20e-12, 200e-6, 3e3, 19e-12, 500e6)
    assert np.max(np.abs(result["phase_error_s"] - expected)) > 0.15 * 20e-12


def test_late_feedback_raises_vctrl_and_shortens_the_fb_period():
    loop = Loop(linear_parameters(), band=0, code=1)
    loop.phase_error, loop.vctrl, loop.vz = 30e-12, 0.6, 0.6
    late = loop.cycle()
    assert late["vctrl_v"] > 0.6
    assert late["fb_period_s"] < PERIOD
    assert late["up_s"] == pytest.approx(30e-12) and late["dn_s"] == 0
    assert 0 < late["phase_error_s"] < 30e-12

    loop.phase_error, loop.vctrl, loop.vz = -30e-12, 0.6, 0.6
    early = loop.cycle()
    assert early["vctrl_v"] < 0.6
    assert early["fb_period_s"] > PERIOD
    assert early["dn_s"] == pytest.approx(30e-12) and early["up_s"] == 0


def test_pump_charge_lands_on_the_filter():
    # 200 uA for 30 ps is 6 fC on 19 pF (plus 1 fF), 0.316 mV once R has settled
    loop = Loop(linear_parameters(), band=0, code=1)
    loop.phase_error, loop.vctrl, loop.vz = 30e-12, 0.6, 0.6
    loop.cycle()
    assert loop.vz - 0.6 == pytest.approx(6e-15 / 19.001e-12, rel=0.01)


@pytest.mark.parametrize("balance", [6e-12, -6e-12])
def test_loop_settles_at_the_pump_balance(balance):
    parameters = dict(linear_parameters(r=3e3), pfd_pulse_s=400e-12, pump_balance_s=balance)
    loop = Loop(parameters, band=0, code=1)
    up, down = loop.pump_currents(0.6)
    assert 0.5 * (up + down) == pytest.approx(200e-6)
    assert (down / up if balance > 0 else up / down) == pytest.approx(1 + abs(balance) / 400e-12)
    result = loop.transient(600, 20e-12, 0.6, 0.6)
    assert np.mean(result["phase_error_s"][-16:]) == pytest.approx(balance, abs=0.05e-12)


def test_loop_without_a_balance_settles_at_zero():
    loop = Loop(dict(linear_parameters(r=3e3), pfd_pulse_s=400e-12), band=0, code=1)
    result = loop.transient(600, 20e-12, 0.6, 0.6)
    assert abs(np.mean(result["phase_error_s"][-16:])) < 0.05e-12


@pytest.mark.parametrize("pulse, balance", [(0.0, 5e-12), (400e-12, 500e-12), (400e-12, float("nan"))])
def test_pump_balance_needs_a_longer_pulse(pulse, balance):
    with pytest.raises(ValueError):
        Loop(dict(linear_parameters(), pfd_pulse_s=pulse, pump_balance_s=balance), band=0, code=1)


def test_tank_offset_moves_the_frequency():
    loop = Loop(linear_parameters(), band=0, code=1)
    loop.tank_offset = 0.01
    assert loop.frequency(0.6) == pytest.approx(7.68e9 * 1.01)
    assert loop.kvco(0.6) == pytest.approx(500e6 * 1.01)


def test_hold_relaxes_to_the_clamp_voltage():
    loop = Loop(linear_parameters(), band=0, code=1)
    loop.vctrl, loop.vz = 0.9, 0.3
    cycles = int(round(100e-9 / PERIOD))
    for _ in range(cycles):
        result = loop.cycle(hold=True)
    assert result["up_s"] == 0 and result["dn_s"] == 0
    assert abs(loop.vctrl - 0.6) == pytest.approx(0.003, rel=0.05)
    assert abs(loop.vz - 0.6) == pytest.approx(0.003, rel=0.05)


def test_free_running_fb_period_follows_the_band():
    loop = Loop(linear_parameters(), band=1, code=1)
    loop.vctrl = loop.vz = 0.8
    assert loop.cycle(hold=False)["fb_period_s"] == pytest.approx(32 / (7.68e9 + 0.2 * 500e6), rel=1e-4)


# FREQUENCY DOMAIN

def test_first_plan_constants_give_the_slow_loop():
    # The constants that were 2 pi short: 0.94 MHz and 41 degrees with half a period of delay
    loop = Loop(linear_parameters(icp=100e-6, r=2.8e3, cz=60e-12, cp=3e-12), band=0, code=1)
    bandwidth, margin = loop.crossover(0.6)
    assert bandwidth == pytest.approx(0.94e6, rel=0.01)
    assert margin == pytest.approx(41.4, abs=0.5)


def test_loop_delay_costs_its_phase_at_crossover():
    plain = Loop(linear_parameters(cp=0.95e-12), band=0, code=1)
    delayed = Loop(linear_parameters(cp=0.95e-12, delay=1e-9), band=0, code=1)
    bandwidth, margin = plain.crossover(0.6)
    _, margin_delayed = delayed.crossover(0.6)
    assert margin - margin_delayed == pytest.approx(360 * bandwidth * 1e-9, rel=0.05)


def test_closed_loop_and_error_transfer_add_to_one():
    loop = Loop(linear_parameters(cp=0.95e-12), band=0, code=1)
    f = np.logspace(4, 8, 9)
    total = loop.closed_loop(f, 0.6) + loop.error_transfer(f, 0.6)
    assert np.allclose(total, 1)
    assert abs(loop.closed_loop(1e4, 0.6)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.error_transfer(1e8, 0.6)) == pytest.approx(1, abs=0.05)


# PYTHON-CONTROL SYSTEMS

def margins(system):
    """Unity-gain frequency (Hz) and phase margin (degrees) from control.margin."""
    # python-control warns that it falls back to frequency data on the sampled loop, whose
    # numerator is small beside its denominator. Both of its methods agree on these loops.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "stability_margins: Falling back")
        _, margin, _, crossing = control.margin(system)
    return crossing / (2 * np.pi), margin


def test_first_plan_constants_give_the_slow_loop_in_python_control():
    loop = Loop(linear_parameters(icp=100e-6, r=2.8e3, cz=60e-12, cp=3e-12), band=0, code=1)
    bandwidth, margin = margins(loop.open_system(0.6))
    assert bandwidth == pytest.approx(0.94e6, rel=0.01)
    assert margin == pytest.approx(41.4, abs=0.5)
    exact_bandwidth, exact_margin = loop.crossover(0.6)
    assert bandwidth == pytest.approx(exact_bandwidth, rel=1e-4)
    assert margin == pytest.approx(exact_margin, abs=0.01)


def test_pade_delay_follows_the_exponential_to_half_the_reference_rate():
    f = np.logspace(4, np.log10(F_REF / 2), 200)
    for delay in (0.0, 0.94e-9, 0.99 * PERIOD):
        loop = Loop(linear_parameters(cp=0.95e-12, delay=delay), band=0, code=1)
        ratio = loop.open_system(0.6)(2j * np.pi * f) / loop.open_loop(f, 0.6)
        assert np.max(np.abs(np.angle(ratio, deg=True))) < 0.1
        assert np.allclose(np.abs(ratio), 1, rtol=1e-9)


def test_sampled_loop_steps_as_the_time_domain_model():
    loop = Loop(linear_parameters(cp=0.95e-12, delay=0.94e-9), band=0, code=1)
    result = loop.transient(300, 1e-12, 0.6, 0.6)
    step = control.step_response(loop.error_system(0.6, sampled=True), T=np.arange(300) * PERIOD)
    assert np.max(np.abs(result["phase_error_s"] - 1e-12 * step.outputs)) < 1e-3 * 1e-12


def test_sampled_loop_drops_the_half_period():
    # 4.18 MHz: half a period is 3.1 degrees of the continuous loop's margin
    loop = Loop(linear_parameters(cp=0.95e-12), band=0, code=1)
    bandwidth, margin = loop.crossover(0.6)
    sampled_bandwidth, sampled_margin = margins(loop.open_system(0.6, sampled=True))
    assert sampled_bandwidth == pytest.approx(bandwidth, rel=0.01)
    assert sampled_margin - margin == pytest.approx(3.1, abs=0.5)


def test_sampled_loop_keeps_the_half_period_without_cp():
    # Cp of 1 fF leaves the proportional path a step, which sampling delays by half a period
    loop = Loop(linear_parameters(), band=0, code=1)
    bandwidth, margin = loop.crossover(0.6)
    sampled_bandwidth, sampled_margin = margins(loop.open_system(0.6, sampled=True))
    assert sampled_bandwidth == pytest.approx(bandwidth, rel=0.02)
    assert sampled_margin == pytest.approx(margin, abs=0.5)


def test_closed_systems_settle_and_add_to_one():
    loop = Loop(linear_parameters(cp=0.95e-12), band=0, code=1)
    t = np.arange(2000) * PERIOD
    s = 2j * np.pi * np.logspace(4, 7.5, 8)
    for sampled, point in ((False, s), (True, np.exp(s * PERIOD))):
        closed = loop.closed_system(0.6, sampled)
        error = loop.error_system(0.6, sampled)
        assert control.step_response(closed, T=t).outputs[-1] == pytest.approx(1, abs=1e-3)
        assert control.step_response(error, T=t).outputs[-1] == pytest.approx(0, abs=1e-3)
        assert np.allclose(closed(point) + error(point), 1)


@pytest.mark.parametrize("sampled", [False, True])
@pytest.mark.parametrize("vctrl", [0.6, float("nan")])
def test_flat_tuning_curve_gives_no_system(sampled, vctrl):
    parameters = linear_parameters()
    parameters["bands"][0]["f_hz"] = [7.68e9] * 3
    loop = Loop(parameters, band=0, code=1)
    with pytest.raises(ValueError):
        loop.open_system(vctrl, sampled)
    with pytest.raises(ValueError):
        loop.closed_system(vctrl, sampled)


# PARAMETER FILES

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_delay.json"])
def test_garbled_parameter_file_fails(name):
    from pathlib import Path
    path = Path(__file__).parent / "cases" / name
    with pytest.raises(ValueError):
        Loop(model.load(path), band=0, code=1)


@pytest.mark.parametrize("key, value", [("r_ohm", 0), ("cz_f", -1e-12), ("loop_delay_s", 1e-8),
                                        ("icp_a", [200e-6] * 3), ("divide", "thirty-two")])
def test_bad_parameter_fails(key, value):
    parameters = linear_parameters()
    parameters[key] = value
    with pytest.raises(ValueError):
        Loop(parameters, band=0, code=1)


def test_descending_tuning_points_fail():
    parameters = linear_parameters()
    parameters["bands"][0]["vctrl_v"] = [2.6, 0.6, -1.4]
    with pytest.raises(ValueError):
        Loop(parameters, band=0, code=1)


def test_band_without_curve_fails():
    loop = Loop(linear_parameters(), band=5, code=1)
    with pytest.raises(ValueError):
        loop.frequency(0.6)


# PUMP PER BAND

def per_band(parameters, currents):
    """The table with a pump entry per band: currents[band] times 1, 1.1, 1.2 and 1.3 for the codes."""
    table = dict(parameters)
    del table["icp_a"]
    table["pump"] = [dict(band=band, icp_a=[current * (1 + 0.1 * code) for code in range(4)])
                     for band, current in enumerate(currents)]
    return table


def test_pump_current_follows_the_band():
    loop = Loop(per_band(linear_parameters(), [250e-6, 200e-6]), band=0, code=2)
    assert loop.icp(0.6) == pytest.approx(300e-6)
    loop.band = 1
    assert loop.icp(0.6) == pytest.approx(240e-6)
    assert loop.pump_currents(0.6) == pytest.approx((240e-6, 240e-6))


def test_band_compliance_sweep_is_read_in_its_band():
    parameters = per_band(linear_parameters(), [250e-6, 200e-6])
    parameters["pump"][1]["compliance"] = [dict(code=1, vctrl_v=[0.3, 0.9], up_a=[210e-6, 190e-6],
                                                dn_a=[200e-6, 200e-6])]
    loop = Loop(parameters, band=1, code=1)
    assert loop.pump_currents(0.6) == pytest.approx((200e-6, 200e-6))
    assert loop.pump_currents(0.3) == pytest.approx((210e-6, 200e-6))
    loop.band = 0
    assert loop.pump_currents(0.3) == pytest.approx((275e-6, 275e-6))


def test_parameter_file_with_a_band_without_pump_entry_fails(tmp_path):
    import json
    parameters = per_band(linear_parameters(), [250e-6, 200e-6])
    del parameters["pump"][1]
    path = tmp_path / "model_one_pump.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ValueError, match="band 1 has no pump entry"):
        Loop(model.load(path), band=0, code=1)


@pytest.mark.parametrize("change", ["both", "neither", "doubled", "no band", "three codes"])
def test_bad_pump_table_fails(change):
    parameters = per_band(linear_parameters(), [250e-6, 200e-6])
    if change == "both":
        parameters["icp_a"] = [200e-6] * 4
    elif change == "neither":
        del parameters["pump"]
    elif change == "doubled":
        parameters["pump"][1]["band"] = 0
    elif change == "no band":
        del parameters["pump"][0]["band"]
    else:
        parameters["pump"][0]["icp_a"] = [200e-6] * 3
    with pytest.raises(ValueError):
        Loop(parameters, band=0, code=1)


# BENCH MEASUREMENTS

from sorqclk import gainbench, modelbench  # noqa: E402


def test_stage_delay_takes_the_latest_input_edge():
    inputs = np.arange(20) * 65e-12
    outputs = inputs[1::2] + 30e-12
    assert modelbench.stage_delay(inputs, outputs) == pytest.approx(30e-12)


def test_stage_delay_without_a_preceding_input_fails():
    with pytest.raises(ValueError):
        modelbench.stage_delay([5e-9, 6e-9], [1e-9])


def test_first_valid_edge_skips_the_start_up_periods():
    period = 32 / 7.68e9
    edges = np.concatenate([[0.0, 1.1e-9, 3.0e-9], 3.0e-9 + period * np.arange(1, 5)])
    assert modelbench.first_valid_edge(edges, period) == pytest.approx(3.0e-9)


def test_fb_at_half_the_rate_is_never_valid():
    period = 32 / 7.68e9
    with pytest.raises(ValueError):
        modelbench.first_valid_edge(2 * period * np.arange(6), period)


def test_growth_time_of_a_rising_envelope():
    t = np.linspace(0, 20e-9, 200001)
    envelope = 0.4 / (1 + np.exp(-(t - 8e-9) / 0.5e-9))
    start, swing = modelbench.growth_time(t, envelope * np.sin(2 * np.pi * 7.68e9 * t))
    assert swing == pytest.approx(0.4, rel=0.01)
    # 0.9 of the final envelope falls 0.5 ns * ln 9 after its middle
    assert start == pytest.approx(8e-9 + 0.5e-9 * np.log(9), abs=0.1e-9)


def test_growth_still_rising_at_the_end_fails():
    t = np.linspace(0, 20e-9, 200001)
    envelope = 0.4 / (1 + np.exp(-(t - 18e-9) / 0.5e-9))
    with pytest.raises(ValueError):
        modelbench.growth_time(t, envelope * np.sin(2 * np.pi * 7.68e9 * t))


def test_settle_time_of_an_exponential_from_both_sides():
    t = np.linspace(0, 3e-6, 3001)
    for start in (0.35, 0.80):
        v = 0.6 + (start - 0.6) * np.exp(-t / 250e-9)
        assert modelbench.settle_time(t, v, 0.6) == pytest.approx(250e-9 * np.log(100), rel=0.01)


def test_unsettled_clamp_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        modelbench.settle_time(t, 0.6 - 0.25 * np.exp(-t / 1e-6), 0.6)


def test_tone_amplitude_picks_each_tone():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.6 + 1e-3 * t / 40e-9 + 200e-6 * np.sin(2 * np.pi * 240e6 * t) + 50e-6 * np.cos(2 * np.pi * 120e6 * t)
    window = (40e-9 - 4 / 120e6, 40e-9)
    tones = modelbench.tone_amplitudes(t, v, 120e6, 8, *window)
    assert tones[1] == pytest.approx(200e-6, rel=0.01)
    assert tones[0] == pytest.approx(50e-6, rel=0.01)
    assert np.all(tones[2:] < 2e-6)


def test_tone_window_of_broken_periods_fails():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError):
        modelbench.tone_amplitudes(t, np.sin(2 * np.pi * 240e6 * t), 240e6, 4, 0, 10e-9)


def test_spur_from_narrow_band_fm():
    # 500 MHz/V and 100 uV at 240 MHz: beta 2.08e-4, sideband -79.6 dBc
    assert modelbench.spur_dbc(500e6, 100e-6, 240e6) == pytest.approx(-79.64, abs=0.02)
    assert modelbench.spur_dbc(500e6, 200e-6, 240e6) == pytest.approx(-73.62, abs=0.02)


def test_filter_fit_recovers_the_components():
    f = np.logspace(5, 8.5, 36)
    s = 2j * np.pi * f
    r, cz, cp = 8.5e3, 19.2e-12, 1.1e-12
    impedance = 1 / (s * cp + s * cz / (1 + s * r * cz))
    fit = modelbench.fit_filter(f, impedance)
    assert fit["r_ohm"] == pytest.approx(r, rel=1e-3)
    assert fit["cz_f"] == pytest.approx(cz, rel=1e-3)
    assert fit["cp_f"] == pytest.approx(cp, rel=1e-3)


ROWS = [dict(band=0, code=0, vctrl=0.35, bw_mhz=2.9, pm_deg=61.0),
        dict(band=7, code=3, vctrl=0.80, bw_mhz=6.8, pm_deg=56.5),
        dict(band=3, code=1, vctrl=0.575, bw_mhz=4.4, pm_deg=63.0)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_rows_in_both_orders(rows):
    worst = gainbench.worst_rows(rows)
    assert (worst["bw_min"]["band"], worst["bw_min"]["code"]) == (0, 0)
    assert (worst["bw_max"]["band"], worst["bw_max"]["code"]) == (7, 3)
    assert worst["pm_min"]["pm_deg"] == 56.5


def test_worst_rows_refuse_nan_and_empty():
    with pytest.raises(ValueError):
        gainbench.worst_rows([])
    with pytest.raises(ValueError):
        gainbench.worst_rows([dict(band=0, code=0, vctrl=0.35, bw_mhz=float("nan"), pm_deg=60.0)])


def test_sweep_covers_every_band_code_and_point():
    rows = gainbench.loop_sweep(linear_parameters(cp=0.95e-12))
    assert len(rows) == 2 * 4 * 11
    assert {row["vctrl"] for row in rows} == {0.35, 0.4, 0.45, 0.5, 0.55, 0.575, 0.6, 0.65, 0.7, 0.75, 0.8}


def test_sweep_takes_each_band_its_own_pump_current():
    rows = gainbench.loop_sweep(per_band(linear_parameters(cp=0.95e-12), [250e-6, 200e-6]))
    middle = {row["band"]: row["bw_mhz"] for row in rows if row["code"] == 1 and row["vctrl"] == 0.575}
    assert middle[0] > 1.1 * middle[1]


def write_pump_sweeps(folder, bands=2, up=lambda band, code, v: 200e-6, down=lambda band, code, v: 200e-6):
    vctrl = np.arange(0.3, 0.8751, 0.025)
    for band in range(bands):
        for code in range(4):
            for name, current in (("up", up), ("dn", down)):
                rows = [f"{v:.6e} {current(band, code, v):.9e}" for v in vctrl]
                (folder / f"pump_{name}_{band}_{code}.txt").write_text("\n".join(rows) + "\n")


def test_pump_table_per_band_and_code(tmp_path):
    write_pump_sweeps(tmp_path, up=lambda band, code, v: 250e-6 - 10e-6 * band + 7e-6 * code,
                      down=lambda band, code, v: 250e-6 - 10e-6 * band + 7e-6 * code - 20e-6 * (0.575 - v))
    table = modelbench.read_pump(tmp_path, bands=2)
    assert [entry["band"] for entry in table] == [0, 1]
    assert table[1]["icp_a"] == pytest.approx([240e-6, 247e-6, 254e-6, 261e-6])
    assert [sweep["code"] for sweep in table[0]["compliance"]] == [0, 1, 2, 3]
    # 4.5 uA short at 0.35 V in band 1, code 0
    assert modelbench.pump_mismatch(table) == pytest.approx(4.5 / 237.75, rel=1e-3)
    parameters = {key: value for key, value in linear_parameters().items() if key != "icp_a"}
    loop = Loop(dict(parameters, pump=table), band=1, code=3)
    assert loop.icp(0.575) == pytest.approx(261e-6)


def test_pump_table_missing_sweep_fails(tmp_path):
    write_pump_sweeps(tmp_path)
    (tmp_path / "pump_dn_1_2.txt").unlink()
    with pytest.raises(ValueError):
        modelbench.read_pump(tmp_path, bands=2)


@pytest.mark.parametrize("figures, met", [
    (dict(bw_min_mhz=2.8, bw_max_mhz=6.7, pm_min_deg=60.5), dict(bw_min_mhz=1, bw_max_mhz=1, pm_min_deg=1)),
    (dict(bw_min_mhz=2.7, bw_max_mhz=6.7, pm_min_deg=60.5), dict(bw_min_mhz=0, bw_max_mhz=1, pm_min_deg=1)),
    (dict(bw_min_mhz=2.8, bw_max_mhz=6.8, pm_min_deg=59.9), dict(bw_min_mhz=1, bw_max_mhz=0, pm_min_deg=0)),
])
def test_targets_judged_on_each_side(figures, met):
    result = gainbench.target_figures(figures)
    for name, value in met.items():
        assert result[f"target_{name}_met"] == value
    assert result["targets_met"] == int(all(met.values()))
    assert result["target_bw_min_mhz"] == 2.75


# RECORDED CORNERS

@pytest.mark.parametrize("case, corner", [("tt", "tt"), ("slow", "slow"), ("fast", "fast"),
                                          ("ss_cold", "slow"), ("ff_hot_low", "fast")])
def test_recorded_corner_locks_in_some_band(case, corner):
    from pathlib import Path
    parameters = model.load(Path(__file__).parent / "cases" / f"model_{case}.json")
    assert parameters["corner"] == corner
    assert len(parameters["bands"]) == 8
    at_clamp = [(entry["code"], float(Loop(parameters, band=entry["code"], code=1).frequency(parameters["hold_vctrl_v"]))
                 / 1e9) for entry in parameters["bands"]]
    band = modelbench.search_band(at_clamp)
    loop = Loop(parameters, band=band, code=1)
    vlock = loop.lock_point()
    assert loop.frequency(vlock) == pytest.approx(7.68e9, rel=1e-6)
    # The static error that balances the pump mismatch stays; the loop must have settled on it
    result = loop.transient(300, 10e-12, vlock, vlock)
    assert np.ptp(result["phase_error_s"][-20:]) < 0.1e-12


@pytest.mark.parametrize("case", ["tt", "slow", "fast", "ss_cold", "ff_hot_low"])
def test_recorded_loop_margins_in_python_control(case):
    from pathlib import Path
    parameters = model.load(Path(__file__).parent / "cases" / f"model_{case}.json")
    # Code 3 near 0.65 V gives the greatest bandwidth, where the delay weighs most
    loop = Loop(parameters, band=7, code=3)
    bandwidth, margin = loop.crossover(0.65)

    continuous_bandwidth, continuous_margin = margins(loop.open_system(0.65))
    assert continuous_bandwidth == pytest.approx(bandwidth, rel=0.01)
    assert continuous_margin == pytest.approx(margin, abs=0.5)

    sampled_bandwidth, sampled_margin = margins(loop.open_system(0.65, sampled=True))
    assert sampled_bandwidth == pytest.approx(bandwidth, rel=0.01)
    assert sampled_margin == pytest.approx(margin + 180 * bandwidth / loop.f_ref, abs=0.5)


# SECOND RATE

def two_rate_parameters():
    # Rate 1 tunes 2.34 % lower with the same gain, and its pump gives 150 uA
    parameters = linear_parameters()
    parameters["f_ref_rate2_hz"] = 234375000.0
    parameters["bands_rate2"] = [dict(entry, f_hz=[f * 7.50 / 7.68 for f in entry["f_hz"]])
                                 for entry in parameters["bands"]]
    parameters["icp_a_rate2"] = [150e-6] * 4
    return parameters


def test_rate_selects_the_tuning_and_pump():
    loop = Loop(two_rate_parameters(), band=0, code=1)
    assert loop.rate == 0
    assert float(loop.frequency(0.6)) == pytest.approx(7.68e9)
    assert loop.icp(0.6) == pytest.approx(200e-6)
    loop.rate = 1
    assert float(loop.frequency(0.6)) == pytest.approx(7.50e9)
    assert loop.icp(0.6) == pytest.approx(150e-6)
    assert Loop(two_rate_parameters(), band=0, code=1, rate=1).lock_point() == pytest.approx(
        0.6 + (7.68e9 - 7.50e9) / (500e6 * 7.50 / 7.68))
    loop.rate = 0
    assert float(loop.frequency(0.6)) == pytest.approx(7.68e9)


def test_reference_is_set_apart_from_the_rate():
    parameters = two_rate_parameters()
    loop = Loop(parameters, band=0, code=1, rate=1)
    assert loop.f_ref == 240e6
    loop.set_reference(model.reference_hz(parameters, 1))
    assert loop.period == pytest.approx(1 / 234.375e6)
    assert loop.lock_point() == pytest.approx(0.6)
    loop.rate = 0
    assert loop.lock_point() == pytest.approx(0.6 - 0.18e9 / 500e6)
    assert model.reference_hz(parameters, 0) == 240e6


def test_second_rate_settles_at_its_reference():
    loop = Loop(two_rate_parameters(), band=0, code=1, rate=1)
    loop.set_reference(234.375e6)
    result = loop.transient(600, 20e-12, 0.7, 0.7)
    assert result["vctrl_v"][-1] == pytest.approx(0.6, abs=2e-3)
    assert abs(result["phase_error_s"][-1]) < 1e-12


@pytest.mark.parametrize("key", ["bands_rate2", "icp_a_rate2"])
def test_second_rate_needs_its_keys(key):
    parameters = two_rate_parameters()
    del parameters[key]
    loop = Loop(parameters, band=0, code=1)
    with pytest.raises(ValueError, match="rate2"):
        loop.rate = 1
    assert loop.rate == 0
    with pytest.raises(ValueError):
        Loop(parameters, band=0, code=1, rate=1)


def test_second_rate_reference_must_be_there():
    parameters = two_rate_parameters()
    del parameters["f_ref_rate2_hz"]
    with pytest.raises(ValueError, match="f_ref_rate2_hz"):
        model.reference_hz(parameters, 1)


@pytest.mark.parametrize("rate", [2, -1, "1"])
def test_rate_must_be_0_or_1(rate):
    with pytest.raises(ValueError):
        Loop(two_rate_parameters(), band=0, code=1, rate=rate)


@pytest.mark.parametrize("f_hz", [0.0, -234e6, float("nan"), 2e9])
def test_reference_refuses_a_bad_frequency(f_hz):
    loop = Loop(linear_parameters(delay=1e-9), band=0, code=1)
    with pytest.raises(ValueError):
        loop.set_reference(f_hz)
    assert loop.f_ref == 240e6
