import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sorqclk import measure, spice

CASES = Path(__file__).resolve().parent / "cases"
F_VCO = 7.68e9
PERIOD = 1 / F_VCO


def uneven_time(stop, step, seed=7):
    """Time axis with steps spread over 0.5 .. 1.5 of a nominal step, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.2 * stop / step) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def sine(t, f, offset=0.6, amplitude=0.3, phase=0.0):
    return offset + amplitude * np.sin(2 * math.pi * f * t + phase)


def square(t, period, high_fraction, delay=0.0, edge=5e-12, vdd=1.2):
    """Trapezoid clock that rises through mid-rail at delay + k * period."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_fraction * period) / edge, 0, 1)
    return vdd * (rise - fall)


# READ_WRDATA

@pytest.mark.parametrize("name", ["paired.txt", "named.txt", "single.txt"])
def test_wrdata_layouts(name):
    time, signals = measure.read_wrdata(CASES / name, ["v(out)", "i(vsupply)"])
    assert list(signals) == ["v(out)", "i(vsupply)"]
    assert time[:3] == pytest.approx([0, 1e-12, 2e-12])
    assert signals["v(out)"][:3] == pytest.approx([0.6, 0.65, 0.7])
    assert signals["i(vsupply)"][:3] == pytest.approx([-1e-3, -1.1e-3, -1.2e-3])


@pytest.mark.parametrize("name", [
    "empty.txt", "short_row.txt", "text_line.txt", "backwards_time.txt", "repeated_time.txt",
    "nan_value.txt", "scale_mismatch.txt", "truncated.txt", "wrong_header.txt", "absent.txt",
])
def test_wrdata_garbled(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, ["v(out)", "i(vsupply)"])


def test_wrdata_wrong_vector_count():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "paired.txt", ["v(out)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "paired.txt", ["v(out)", "i(vsupply)", "v(extra)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "paired.txt", [])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "paired.txt", "v(out)")


def test_wrdata_from_ngspice(tmp_path):
    # A machine without ngspice fails here, because every bench needs it.
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = "\n".join([
        "wrdata format",
        "vclock a 0 sin(0.6 0.3 1g)",
        "rload a b 1k",
        "cload b 0 0.1p",
        ".tran 10p 3n",
        ".control",
        "run",
        "wrdata wave.txt v(a) i(vclock)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run_ngspice(deck, tmp_path, "wrdata")
    time, signals = measure.read_wrdata(tmp_path / "wave.txt", ["v(a)", "i(vclock)"])
    assert time[-1] == pytest.approx(3e-9)
    assert measure.frequency(time, signals["v(a)"], 0.6, 0.5e-9, 3e-9) == pytest.approx(1e9, rel=1e-3)

    # The source feeds the RC load, so it draws power from nowhere: a positive
    # mean of v * i into its terminal would be a sign error.
    power = np.trapezoid(signals["v(a)"] * signals["i(vclock)"], time) / time[-1]
    assert power < 0


# CROSSINGS AND FREQUENCY

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_sample_on_level_counted_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 1.0, 0.5])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0, 0.0], 0.5, "both")
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, math.nan, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0, 0.0], math.nan)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, None, 0.5)


def test_frequency_of_uneven_sine_within_1ppm():
    t = uneven_time(220 * PERIOD, PERIOD / 50)
    v = sine(t, F_VCO, phase=0.3)
    f = measure.frequency(t, v, 0.6, 10 * PERIOD, 215 * PERIOD)
    assert abs(f / F_VCO - 1) < 1e-6


def test_frequency_tells_the_divided_clock_apart():
    t = uneven_time(100 * PERIOD, PERIOD / 50)
    f = measure.frequency(t, sine(t, F_VCO / 2), 0.6, 0, t[-1])
    assert f == pytest.approx(F_VCO / 2, rel=1e-5)


def test_frequency_window_only():
    t = uneven_time(200 * PERIOD, PERIOD / 50)
    slow = t < 100 * PERIOD
    v = np.where(slow, sine(t, F_VCO), sine(t, 2 * F_VCO))
    assert measure.frequency(t, v, 0.6, 5 * PERIOD, 95 * PERIOD) == pytest.approx(F_VCO, rel=1e-5)
    assert measure.frequency(t, v, 0.6, 105 * PERIOD, 195 * PERIOD) == pytest.approx(2 * F_VCO, rel=1e-5)


def test_frequency_needs_two_edges_and_a_window_in_the_data():
    t = uneven_time(20 * PERIOD, PERIOD / 50)
    v = sine(t, F_VCO)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 2.1 * PERIOD, 2.9 * PERIOD)
    with pytest.raises(ValueError):
        measure.frequency(t, np.full_like(t, 0.6), 0.6, 0, t[-1])
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 0, 40 * PERIOD)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, 10 * PERIOD, 5 * PERIOD)


def test_frequency_error_ppm_sign_and_size():
    t = uneven_time(220 * PERIOD, PERIOD / 50)
    fast = measure.frequency_error_ppm(t, sine(t, F_VCO * (1 + 50e-6)), 0.6, F_VCO, 0, t[-1])
    slow = measure.frequency_error_ppm(t, sine(t, F_VCO * (1 - 50e-6)), 0.6, F_VCO, 0, t[-1])
    assert fast == pytest.approx(50, abs=1)
    assert slow == pytest.approx(-50, abs=1)
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(t, sine(t, F_VCO), 0.6, 0, 0, t[-1])
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(t, sine(t, F_VCO), 0.6, math.nan, 0, t[-1])


# PHASE ERROR

REF_PERIOD = 1 / 240e6


def test_phase_error_sign():
    ref = np.arange(10) * REF_PERIOD + 1e-9
    assert measure.phase_error(ref, ref + 10e-12) == pytest.approx(np.full(10, 10e-12))
    assert measure.phase_error(ref, ref - 10e-12) == pytest.approx(np.full(10, -10e-12))


def test_phase_error_picks_the_nearest_edge():
    ref = np.arange(10) * REF_PERIOD + 1e-9
    fb = np.arange(-2, 14) * REF_PERIOD + 1e-9 + 25e-12
    assert measure.phase_error(ref, fb) == pytest.approx(np.full(10, 25e-12))
    early = measure.phase_error(ref, fb - 50e-12)
    assert early == pytest.approx(np.full(10, -25e-12))


def test_phase_error_shows_a_missing_feedback_edge():
    ref = np.arange(6) * REF_PERIOD
    fb = np.delete(ref + 5e-12, 3)
    error = measure.phase_error(ref, fb)
    assert error[[0, 1, 2, 4, 5]] == pytest.approx(np.full(5, 5e-12))
    assert abs(error[3]) > 0.9 * REF_PERIOD


def test_phase_error_bad_input():
    ref = np.arange(4) * REF_PERIOD
    with pytest.raises(ValueError):
        measure.phase_error([], ref)
    with pytest.raises(ValueError):
        measure.phase_error(ref, [])
    with pytest.raises(ValueError):
        measure.phase_error(ref, [0.0, math.nan])
    with pytest.raises(ValueError):
        measure.phase_error(ref[::-1], ref)


# DUTY AND I/Q

def test_duty_value_and_polarity():
    t = uneven_time(40 * PERIOD, PERIOD / 50)
    v = square(t, PERIOD, 0.45, delay=0.3 * PERIOD)
    high = measure.duty(t, v, 0.6, (0, t[-1]))
    low = measure.duty(t, 1.2 - v, 0.6, (0, t[-1]))
    assert high == pytest.approx(0.45, abs=2e-3)
    assert low == pytest.approx(0.55, abs=2e-3)


def test_duty_counts_a_glitch_and_rejects_bad_windows():
    t = np.linspace(0, 4, 401)
    v = square(t, 1.0, 0.5, delay=0.2, edge=0.02, vdd=1.0)
    assert measure.duty(t, v, 0.5, (0, 4)) == pytest.approx(0.5, abs=1e-3)

    # One sample pulled low inside the first high phase is low from 0.455 to 0.465.
    glitch = v.copy()
    glitch[(t > 0.455) & (t < 0.465)] = 0.0
    assert measure.duty(t, glitch, 0.5, (0, 4)) == pytest.approx((1.5 - 0.01) / 3, abs=1e-3)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.5, (0.5, 1.1))
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.5, None)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.5, (0, 9))


def test_iq_spacing_quarter_period_is_zero():
    divided = 2 * PERIOD
    edges_i = np.arange(20) * divided + 3e-12
    error = measure.iq_spacing_error(edges_i, edges_i + divided / 4, divided)
    assert error == pytest.approx(np.zeros(20), abs=1e-18)


def test_iq_spacing_signed_skew():
    divided = 2 * PERIOD
    edges_i = np.arange(20) * divided
    late = measure.iq_spacing_error(edges_i, edges_i + divided / 4 + 5e-12, divided)
    early = measure.iq_spacing_error(edges_i, edges_i + divided / 4 - 5e-12, divided)
    assert late == pytest.approx(np.full(20, 5e-12))
    assert early == pytest.approx(np.full(20, -5e-12))


def test_iq_swap_is_caught():
    divided = 2 * PERIOD
    edges_i = np.arange(20) * divided + divided / 4
    error = measure.iq_spacing_error(edges_i, edges_i - divided / 4, divided)
    assert error.size == 19
    assert error == pytest.approx(np.full(19, divided / 2))
    assert abs(measure.worst(error)) > 0.4 * divided


def test_iq_spacing_bad_input():
    edges = np.arange(5) * 1e-10
    with pytest.raises(ValueError):
        measure.iq_spacing_error([], edges, 1e-10)
    with pytest.raises(ValueError):
        measure.iq_spacing_error(edges, edges - 1.0, 1e-10)
    with pytest.raises(ValueError):
        measure.iq_spacing_error(edges, edges, 0)
    with pytest.raises(ValueError):
        measure.iq_spacing_error(edges, [0.0, math.nan], 1e-10)


# SUPPLY POWER

def test_power_of_a_consuming_block_is_positive():
    t = uneven_time(10e-9, 10e-12)
    current = np.full_like(t, -4e-3)
    assert measure.supply_power(t, current, 1.2, 1e-9, 9e-9) == pytest.approx(4.8e-3, rel=1e-9)
    assert measure.supply_power(t, -current, 1.2, 1e-9, 9e-9) == pytest.approx(-4.8e-3, rel=1e-9)


def test_power_window_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = -np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-3
    # Mean of a ramp -1 mA/ns over 0.5 .. 2.5 ns is 1.5 mA.
    assert measure.supply_power(t, current, 1.0, 0.5e-9, 2.5e-9) == pytest.approx(1.5e-3, rel=1e-9)


def test_power_bad_input():
    t = np.linspace(0, 1e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 0, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 1.2, 0, 2e-9)
    with pytest.raises(ValueError):
        measure.supply_power(t, current[:-1], 1.2, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.where(t > 5e-10, math.nan, current), 1.2, 0, 1e-9)


# WORST

@pytest.mark.parametrize("values", [[0.1, -0.5, 0.3], [-0.5, 0.3, 0.1], [0.3, 0.1, -0.5]])
def test_worst_by_magnitude_keeps_sign(values):
    assert measure.worst(values) == -0.5


@pytest.mark.parametrize("values", [[2.0, 7.0], [7.0, 2.0]])
def test_worst_with_key(values):
    assert measure.worst(values, key=lambda value: value) == 7.0
    assert measure.worst(values, key=lambda value: -value) == 2.0


def test_worst_bad_input():
    for values in ([], None, [1.0, math.nan], {"a": 1.0}, "12", [[1.0], [2.0, 3.0]]):
        with pytest.raises(ValueError):
            measure.worst(values)
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], key=lambda value: math.nan)


# DECK PARAMETERS

def test_set_params_replaces_one_line():
    body = "title\n.param band=4\n.param vtune=0.6\nvtune vctrl 0 {vtune}\n"
    assert ".param vtune=0.55\n" in spice.set_params(body, {"vtune": 0.55})
    assert ".param band=4\n" in spice.set_params(body, {"vtune": 0.55})


def test_set_params_refuses_a_missing_or_repeated_name():
    body = "title\n.param band=4\n.param vtune=0.6\n"
    with pytest.raises(ValueError):
        spice.set_params(body, {"tstop": 1e-9})
    with pytest.raises(ValueError):
        spice.set_params(body + ".param band=3\n", {"band": 2})


# WHOLE PERIODS AND I/Q PAIRS

OUTPUT = 2 * PERIOD


def pair(t, delay_q, duty_i=0.5, duty_q=0.5):
    """Differential I and Q outputs around 0, I rising at 20 ps plus whole periods."""
    v_i = square(t, OUTPUT, duty_i, delay=20e-12) - 0.6
    v_q = square(t, OUTPUT, duty_q, delay=20e-12 + delay_q) - 0.6
    return v_i, v_q


def test_period_mean_of_a_quarter_duty_square():
    t = uneven_time(3e-9, 0.5e-12)
    v = square(t, OUTPUT, 0.25, delay=10e-12)
    assert measure.period_mean(t, v, (0.1e-9, 2.9e-9), level=0.6) == pytest.approx(0.3, abs=2e-3)
    assert measure.period_mean(t, v - 0.6, (0.1e-9, 2.9e-9)) == pytest.approx(-0.3, abs=2e-3)


def test_iq_spacing_quarter_period_and_skew():
    t = uneven_time(3e-9, 0.5e-12)
    rise, fall = measure.iq_spacing(t, *pair(t, OUTPUT / 4), OUTPUT, (0.1e-9, 2.9e-9))
    assert rise == pytest.approx(0, abs=0.05e-12)
    assert fall == pytest.approx(0, abs=0.05e-12)
    rise, fall = measure.iq_spacing(t, *pair(t, OUTPUT / 4 + 3e-12), OUTPUT, (0.1e-9, 2.9e-9))
    assert rise == pytest.approx(3e-12, abs=0.05e-12)
    assert fall == pytest.approx(3e-12, abs=0.05e-12)
    rise, fall = measure.iq_spacing(t, *pair(t, OUTPUT / 4 - 2e-12), OUTPUT, (0.1e-9, 2.9e-9))
    assert rise == pytest.approx(-2e-12, abs=0.05e-12)


def test_iq_spacing_tells_rising_from_falling():
    t = uneven_time(3e-9, 0.5e-12)
    rise, fall = measure.iq_spacing(t, *pair(t, OUTPUT / 4, duty_q=0.52), OUTPUT, (0.1e-9, 2.9e-9))
    assert rise == pytest.approx(0, abs=0.05e-12)
    assert fall == pytest.approx(0.02 * OUTPUT, abs=0.05e-12)
    rise, fall = measure.iq_spacing(t, *pair(t, OUTPUT / 4, duty_i=0.52), OUTPUT, (0.1e-9, 2.9e-9))
    assert rise == pytest.approx(0, abs=0.05e-12)
    assert fall == pytest.approx(-0.02 * OUTPUT, abs=0.05e-12)


def test_iq_spacing_catches_a_swapped_pair():
    t = uneven_time(3e-9, 0.5e-12)
    v_i, v_q = pair(t, OUTPUT / 4)
    rise, fall = measure.iq_spacing(t, v_q, v_i, OUTPUT, (0.2e-9, 2.9e-9))
    assert rise == pytest.approx(OUTPUT / 2, abs=0.05e-12)
    assert fall == pytest.approx(OUTPUT / 2, abs=0.05e-12)
    inverted, _ = measure.iq_spacing(t, v_i, -v_q, OUTPUT, (0.2e-9, 2.9e-9))
    assert inverted == pytest.approx(OUTPUT / 2, abs=0.05e-12)


def test_iq_spacing_bad_input():
    t = uneven_time(3e-9, 0.5e-12)
    v_i, v_q = pair(t, OUTPUT / 4)
    window = (0.1e-9, 2.9e-9)
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, np.zeros_like(v_q) - 0.6, OUTPUT, window)
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, v_q, OUTPUT, (0.1e-9, 0.3e-9))
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, v_q, 0.0, window)
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, v_q, OUTPUT, None)
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, v_q, OUTPUT, (0.1e-9, 5e-9))
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, v_q[:-1], OUTPUT, window)
    broken = v_q.copy()
    broken[len(broken) // 2] = math.nan
    with pytest.raises(ValueError):
        measure.iq_spacing(t, v_i, broken, OUTPUT, window)
    with pytest.raises(ValueError):
        measure.period_mean(t, broken, window)
    with pytest.raises(ValueError):
        measure.period_mean(t, v_i, (0.1e-9, 0.3e-9))


def test_iq_outputs_with_a_missing_column():
    names = ["v(clk_i_p)", "v(clk_i_n)", "v(clk_q_p)", "v(clk_q_n)"]
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "iq_missing_column.txt", names)


def test_check_division_refuses_a_free_running_output():
    t = uneven_time(3e-9, 0.5e-12)
    divided = square(t, OUTPUT, 0.5, delay=10e-12) - 0.6
    assert measure.check_division(t, divided, OUTPUT, (0.1e-9, 2.9e-9)) == pytest.approx(1 / OUTPUT, rel=1e-4)
    free = square(t, 1 / 5.74e9, 0.5, delay=10e-12) - 0.6
    with pytest.raises(ValueError):
        measure.check_division(t, free, OUTPUT, (0.1e-9, 2.9e-9))
    slightly_off = square(t, OUTPUT * 1.01, 0.5, delay=10e-12) - 0.6
    with pytest.raises(ValueError):
        measure.check_division(t, slightly_off, OUTPUT, (0.1e-9, 2.9e-9))
    with pytest.raises(ValueError):
        measure.check_division(t, divided, 0.0, (0.1e-9, 2.9e-9))
