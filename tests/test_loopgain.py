import itertools

import control
import numpy as np
import pytest

from sorqclk.loopgain import crossover, open_system

F_REF = 240e6


def test_first_plan_constants_give_the_slow_loop():
    # 100 uA, 2.8 kOhm, 60 pF, 3 pF: the constants before the 2 pi correction
    fc, margin = crossover(100e-6, 2.8e3, 60e-12, 3e-12, 500e6, 32, F_REF)
    assert fc == pytest.approx(0.94e6, rel=0.01)
    assert margin == pytest.approx(41.4, abs=0.5)


def test_corrected_constants_give_the_planned_loop():
    fc, margin = crossover(200e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32, F_REF)
    assert fc == pytest.approx(4.18e6, rel=0.01)
    assert margin == pytest.approx(62.2, abs=0.5)


def test_gain_scales_with_pump_current_not_by_two_pi():
    low, _ = crossover(100e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32)
    high, _ = crossover(200e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32)
    assert 1.7 < high / low < 2.1


def test_sampling_delay_lowers_the_margin():
    _, plain = crossover(200e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32)
    _, sampled = crossover(200e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32, F_REF)
    assert plain - sampled == pytest.approx(3.1, abs=0.3)


def test_every_pump_code_meets_the_loop_rows_over_the_spread():
    # codes 193.75..212.5 uA, Kvco 350..650 MHz/V, vdd +/-5 % on Icp*R, capacitors +/-20 %
    fcs, margins = [], []
    for icp, kvco, supply, cap in itertools.product(
            [193.75e-6, 200e-6, 206.25e-6, 212.5e-6], [350e6, 650e6], [0.95, 1.05], [0.8, 1.2]):
        fc, margin = crossover(icp * supply, 8.8e3, 19e-12 * cap, 0.95e-12 * cap, kvco, 32, F_REF)
        fcs.append(fc)
        margins.append(margin)
    assert min(fcs) >= 2.5e6
    assert max(fcs) <= 7.5e6
    assert min(margins) >= 55


def test_old_pump_codes_miss_the_bandwidth_rows():
    low, _ = crossover(100e-6 * 0.95, 8.8e3, 19e-12 * 1.2, 0.95e-12 * 1.2, 350e6, 32, F_REF)
    high, _ = crossover(400e-6 * 1.05, 8.8e3, 19e-12 * 0.8, 0.95e-12 * 0.8, 650e6, 32, F_REF)
    assert low < 2.5e6 and high > 7.5e6


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan")])
def test_unphysical_constants_fail(bad):
    with pytest.raises(ValueError):
        crossover(bad, 8.8e3, 19e-12, 0.95e-12, 500e6, 32)


# PYTHON-CONTROL SYSTEM

def test_open_system_is_the_pump_into_the_filter_over_s():
    f = np.logspace(4, 8, 9)
    s = 2j * np.pi * f
    tz, tp = 8.8e3 * 19e-12, 8.8e3 * 19e-12 * 0.95e-12 / 19.95e-12
    impedance = (1 + s * tz) / (s * 19.95e-12 * (1 + s * tp))
    expected = 200e-6 * 500e6 * impedance / (32 * s)
    system = open_system(200e-6, 8.8e3, 19e-12, 0.95e-12, 500e6, 32)
    assert np.allclose(system(s), expected, rtol=1e-9, atol=0)


def test_python_control_gives_the_same_slow_loop():
    sampling = control.tf(*control.pade(1 / (2 * F_REF), 5))
    system = open_system(100e-6, 2.8e3, 60e-12, 3e-12, 500e6, 32) * sampling
    _, margin, _, crossing = control.margin(system)
    assert crossing / (2 * np.pi) == pytest.approx(0.94e6, rel=0.01)
    assert margin == pytest.approx(41.4, abs=0.5)
    fc, exact = crossover(100e-6, 2.8e3, 60e-12, 3e-12, 500e6, 32, F_REF)
    assert crossing / (2 * np.pi) == pytest.approx(fc, rel=1e-4)
    assert margin == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("bad", [0, -1e-6, float("nan")])
def test_unphysical_constants_give_no_system(bad):
    with pytest.raises(ValueError):
        open_system(200e-6, 8.8e3, 19e-12, bad, 500e6, 32)
