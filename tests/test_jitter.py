import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sorqclk import jitter, spice

CASES = Path(__file__).resolve().parent / "cases"
F_IQ = 3.84e9
BAND = (1e4, 1e8)
BOLTZMANN = 1.380649e-23


def phase_psd_from_dbc(level_dbc):
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


# INTEGRATION

def test_white_phase_noise_known_answer():
    # -120 dBc/Hz flat over 10 kHz to 100 MHz at 3.84 GHz is 14.1 mrad, 0.586 ps.
    f = np.logspace(3, 9, 61)
    timing = jitter.phase_to_timing(phase_psd_from_dbc(np.full(f.size, -120.0)), F_IQ)
    expected = math.sqrt(2e-12 * (BAND[1] - BAND[0])) / (2 * math.pi * F_IQ)
    result = jitter.rms_jitter(f, timing, BAND)
    assert result == pytest.approx(expected, rel=1e-9)
    assert result == pytest.approx(0.586e-12, rel=2e-3)


def test_one_over_f_squared_closed_form():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade: integral 2 L0 f0^2 (1/f1 - 1/f2).
    f = np.logspace(3, 9, 13)
    phase = phase_psd_from_dbc(-100 - 20 * np.log10(f / 1e6))
    expected = 2e-10 * 1e12 * (1 / BAND[0] - 1 / BAND[1])
    assert jitter.integrate(f, phase, *BAND) == pytest.approx(expected, rel=1e-9)


def test_lorentzian_closed_form():
    s0, corner = 1e-30, 2e6
    f = np.logspace(3, 9, 121)
    psd = s0 / (1 + (f / corner) ** 2)
    expected = s0 * corner * (math.atan(BAND[1] / corner) - math.atan(BAND[0] / corner))
    assert jitter.integrate(f, psd, *BAND) == pytest.approx(expected, rel=5e-3)


def test_factor_of_two_in_the_spectrum_is_seen():
    f = np.logspace(3, 9, 61)
    psd = np.full(f.size, 1e-33)
    ratio = jitter.rms_jitter(f, 2 * psd) / jitter.rms_jitter(f, psd)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)
    assert abs(ratio - 1) > 0.1 and abs(ratio - 2) > 0.1


def test_integration_limits():
    f = np.logspace(3, 9, 61)
    psd = np.where(f < 1e4, 1.0, 0.0) + np.where(f > 1e8, 1.0, 0.0) + 1e-40
    assert jitter.integrate(f, psd, 2e4, 5e7) == pytest.approx(1e-40 * (5e7 - 2e4), rel=1e-6)
    white = np.full(f.size, 3.0)
    assert jitter.integrate(f, white, 1e5, 1e6) == pytest.approx(3.0 * 9e5, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.integrate(f, white, 1e2, 1e6)
    with pytest.raises(ValueError):
        jitter.integrate(f, white, 1e6, 1e5)
    with pytest.raises(ValueError):
        jitter.integrate(f, -white, 1e5, 1e6)


def test_dbc_round_trip():
    timing = jitter.phase_to_timing(phase_psd_from_dbc(-110.0), F_IQ)
    assert float(jitter.timing_to_dbc(timing, F_IQ)) == pytest.approx(-110.0, abs=1e-9)
    assert float(jitter.timing_to_dbc(timing, 2 * F_IQ)) == pytest.approx(-110.0 + 20 * math.log10(2), abs=1e-9)


def test_white_edges_hold_their_variance_to_nyquist():
    sigma, rate = 1e-12, 240e6
    psd = jitter.white_edges(sigma, rate)
    f = np.array([1e3, rate / 2])
    assert jitter.integrate(f, np.full(2, psd), 1e3, rate / 2) == pytest.approx(sigma ** 2, rel=1e-4)


# EDGES

def test_edge_sigma_and_charging_known_answers():
    assert jitter.edge_sigma(1e-6, 1e10) == pytest.approx(100e-15, rel=1e-12)
    assert jitter.charging_sigma(4e-22, 1e-4, 50e-12) == pytest.approx(1e-12, rel=1e-12)
    assert jitter.charging_sigma(4e-22, -1e-4, 50e-12) == pytest.approx(1e-12, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.edge_sigma(1e-6, 0.0)
    with pytest.raises(ValueError):
        jitter.charging_sigma(4e-22, 0.0, 50e-12)


def test_crossing_slew_of_a_sine():
    f, amplitude = 3.84e9, 0.4
    t = np.linspace(0, 5e-9, 200001)
    v = amplitude * np.sin(2 * math.pi * f * t)
    assert jitter.crossing_slew(t, v, 0.0, "both") == pytest.approx(2 * math.pi * f * amplitude, rel=1e-4)
    assert jitter.crossing_slew(t, 2 * v, 0.0, "rise") == pytest.approx(4 * math.pi * f * amplitude, rel=1e-4)


def chain_waves(t, vdd=1.2):
    """Chain nodes as sines of known slew: differential ones about zero, the rest about vdd/2.

    Each node has its own amplitude, and its first half has another one, which must be left out.
    """
    amplitudes = dict(clk_i=0.5, d1=0.3, d2=0.35, d3=0.4, c960=0.5, c480=0.45, fb=0.55)
    rates = dict(clk_i=3.84e9, d1=3.84e9, d2=1.92e9, d3=0.96e9, c960=0.96e9, c480=0.48e9, fb=0.24e9)
    waves = {}
    for name, amplitude in amplitudes.items():
        early = np.where(t < 0.5 * t[-1], 3.0, 1.0)
        level = 0.0 if name in jitter.DIFFERENTIAL else vdd / 2
        waves[name] = level + early * amplitude * np.sin(2 * math.pi * rates[name] * t)
    return waves, {name: 2 * math.pi * rates[name] * amplitudes[name] for name in amplitudes}


def test_chain_slews_known_answer():
    t = np.linspace(0, 22e-9, 440001)
    waves, expected = chain_waves(t)
    slews = jitter.chain_slews(t, waves, 1.2)
    for name, value in expected.items():
        assert slews[name] == pytest.approx(value, rel=1e-3), name


def test_chain_slews_keep_each_node_apart():
    # Swapping two nodes' waves swaps their slews, so no node is read for another.
    t = np.linspace(0, 22e-9, 440001)
    waves, expected = chain_waves(t)
    waves["d1"], waves["d3"] = waves["d3"], waves["d1"]
    slews = jitter.chain_slews(t, waves, 1.2)
    assert slews["d1"] == pytest.approx(expected["d3"], rel=1e-3)
    assert slews["d3"] == pytest.approx(expected["d1"], rel=1e-3)


def test_chain_slews_refuse_a_missing_or_short_node():
    t = np.linspace(0, 22e-9, 44001)
    waves, _ = chain_waves(t)
    del waves["clk_i"]
    with pytest.raises(ValueError, match="clk_i"):
        jitter.chain_slews(t, waves, 1.2)
    waves, _ = chain_waves(t)
    waves["fb"] = waves["fb"][:-10]
    with pytest.raises(ValueError, match="fb"):
        jitter.chain_slews(t, waves, 1.2)
    waves, _ = chain_waves(t)
    waves["fb"] = np.full(t.size, 1.2)
    with pytest.raises(ValueError, match="crossings"):
        jitter.chain_slews(t, waves, 1.2)


# IMPULSE SENSITIVITY

def stepped_sine(steps, kicks, f=7.68e9, stop=12e-9, dt=0.4e-12):
    t = np.arange(0, stop, dt)
    phase = 2 * math.pi * f * t
    for kick, step in zip(kicks, steps):
        phase = phase + np.where(t > kick, step, 0.0)
    return t, 0.9 * np.sin(phase)


def test_kick_response_sign_and_phase():
    f = 7.68e9
    kicks = np.array([3e-9, 5.1e-9, 7.23e-9])
    steps = np.array([0.01, -0.02, 0.004])
    t, v = stepped_sine(steps, kicks, f)
    theta, measured = jitter.kick_response(t, v, kicks)
    assert measured == pytest.approx(steps, abs=2e-5)
    expected_theta = np.mod(2 * math.pi * f * kicks + np.concatenate([[0], np.cumsum(steps)[:-1]]), 2 * math.pi)
    assert theta == pytest.approx(expected_theta, abs=2e-3)

    # A swapped tank (tank_n minus tank_p) gives the opposite phase, half a cycle away.
    theta_swapped, _ = jitter.kick_response(t, -v, kicks)
    assert np.abs(np.angle(np.exp(1j * (theta_swapped - theta)))) == pytest.approx(np.full(3, math.pi), abs=1e-2)


def test_kick_response_needs_crossings():
    t, v = stepped_sine([0.01], [3e-9], stop=3.3e-9)
    with pytest.raises(ValueError):
        jitter.kick_response(t, v, [3e-9])


def test_fourier_fit_recovers_a_known_function():
    theta = np.sort(np.random.default_rng(3).uniform(0, 2 * math.pi, 20))
    values = 0.2 + np.cos(theta) - 0.3 * np.sin(2 * theta)
    fit = jitter.fourier_fit(theta, values)
    grid = np.linspace(0, 2 * math.pi, 7)
    assert fit(grid) == pytest.approx(0.2 + np.cos(grid) - 0.3 * np.sin(2 * grid), abs=1e-9)
    with pytest.raises(ValueError):
        jitter.fourier_fit(theta[:5], values[:5])


def test_oscillator_phase_noise_of_an_ideal_tank():
    # Gamma = cos(theta) gives a mean square of 1/2, so S_phi = S_i / (2 q_max^2 w^2).
    q_max, s_i = 0.5e-12, 4e-23
    phases = 2 * math.pi * np.arange(16) / 16
    offsets = np.array([1e6, 1e7])
    result = jitter.oscillator_phase_noise(offsets, np.cos(phases) / q_max, np.full(16, s_i))
    assert result == pytest.approx(s_i / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2), rel=1e-12)

    # Noise only where the ISF is zero leaves the phase alone.
    peaks = np.where(np.abs(np.cos(phases)) < 1e-9, s_i, 0.0)
    assert jitter.oscillator_phase_noise(offsets, np.cos(phases) / q_max, peaks) == pytest.approx(
        np.zeros(2), abs=1e-30)


def test_pushing_known_answer():
    # 1 MHz/mA with 1e-20 A^2/Hz at 1 MHz offset: (1e9 / 1e6)^2 1e-20 = 1e-14 rad^2/Hz.
    offsets = np.array([1e6, 2e6])
    result = jitter.pushing_phase_noise(offsets, 1e9, np.full(2, 1e-20))
    assert result == pytest.approx([1e-14, 0.25e-14], rel=1e-12)
    with pytest.raises(ValueError):
        jitter.pushing_phase_noise(offsets, 1e9, np.full(3, 1e-20))


# NOISE FILES

def test_read_noise_white_case():
    f, psd = jitter.read_spectrum(CASES / "noise_white.txt")
    assert f[0] == 1e3 and f[-1] == 1e9
    assert psd == pytest.approx(np.full(f.size, 1e-20))


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt", "noise_no_header.txt",
                                  "noise_wrong_column.txt", "no_such_file.txt", "empty.txt"])
def test_read_noise_rejects_bad_files(name):
    with pytest.raises(ValueError):
        jitter.read_spectrum(CASES / name)


def test_filter_deck_gives_the_resistor_thermal_noise(tmp_path):
    # The R and Cz branch is a short at 100 MHz, so its current noise is 4kT/R of R's 8.36 kOhm.
    assert shutil.which("ngspice"), "ngspice is needed"
    models = spice.PDK / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), f"no kit models at {models}"
    header = "\n".join([f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
                        f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2", ""])
    netlist = f".include {spice.ROOT / 'spice' / 'loop_filter.spice'}\n"
    folder, _, _ = jitter._run("noise_filter", dict(vtune=0.6), header, netlist, tmp_path, 120)
    f, psd = jitter.read_spectrum(folder / "noise_filter.txt")
    current = float(jitter.interpolate(f, psd, 1e8)) / jitter.FIXTURE_FILTER_OHM ** 2
    expected = 4 * BOLTZMANN * 300.15 / 8.36e3
    assert current == pytest.approx(expected, rel=0.1)


# GATED PUMP NOISE

def test_gated_white_noise_scales_with_the_duty():
    f_data = np.logspace(3, 9, 61)
    psd = np.full(f_data.size, 4e-24)
    result = jitter.gated(f_data, psd, 0.09, 240e6, np.array([1e4, 1e6, 1e8]))
    assert result == pytest.approx(0.09 * 4e-24, rel=2e-3)


def test_gated_slow_noise_scales_with_the_square_of_the_duty():
    f_data = np.logspace(3, 9, 61)
    psd = 1e-20 * (1e3 / f_data) ** 2
    result = jitter.gated(f_data, psd, 0.09, 240e6, np.array([1e4, 1e5]))
    expected = 0.09 ** 2 * 1e-20 * (1e3 / np.array([1e4, 1e5])) ** 2
    assert result == pytest.approx(expected, rel=1e-3)


def test_gated_refuses_a_duty_outside_the_period():
    with pytest.raises(ValueError):
        jitter.gated([1e3, 1e9], [1.0, 1.0], 1.0, 240e6, [1e6])


# KICK COVERAGE

def test_kicks_round_the_cycle_are_covered():
    theta = 2 * math.pi * np.arange(20) / 20 + 0.1
    assert jitter.cycle_covered(theta)
    assert jitter.largest_gap(theta) == pytest.approx(2 * math.pi / 20)


def test_kicks_over_a_quarter_cycle_are_not_covered():
    theta = np.linspace(2.87, 4.41, 20)
    assert not jitter.cycle_covered(theta)
    assert jitter.largest_gap(theta) == pytest.approx(2 * math.pi - (4.41 - 2.87))


@pytest.mark.parametrize("gap, covered", [(1.0, True), (1.1, False)])
def test_kick_gap_against_the_top_harmonic(gap, covered):
    theta = np.linspace(0.0, 2 * math.pi - gap, 20)
    assert jitter.cycle_covered(theta) == covered
