import numpy as np
import pytest

from sorqclk import modelbench

PERIOD = 1 / 240e6


def pump_ramp(root, up=230e-6, down=225e-6, capacitance=23.9e-12):
    """vctrl ramp a period against fb's offset, as a pump whose up and down currents differ.

    fb late lengthens up's pulse and fb early lengthens dn's, so the slope changes at zero offset,
    and a small square term stands for the switching that moves with the offset.
    """
    def charge(offset):
        return up * max(offset, 0.0) + down * min(offset, 0.0) + 1e-3 * offset ** 2 / PERIOD

    return lambda offset: (charge(offset) - charge(root)) / capacitance


@pytest.mark.parametrize("root", [45e-12, -30e-12, 150e-12])
def test_balance_finds_the_known_offset(root):
    offset, residual, runs = modelbench.balance(pump_ramp(root), -100e-12, 200e-12)
    assert abs(residual) <= modelbench.BALANCE_TOLERANCE
    assert offset == pytest.approx(root, abs=0.25e-12)
    assert runs[-1] == (offset, residual)
    assert [point for point, _ in runs[:2]] == [-100e-12, 200e-12]
    assert len(runs) <= 2 + modelbench.BALANCE_STEPS


def test_balance_converges_from_a_one_sided_curve():
    # A strongly curved ramp keeps one end for several steps; the Illinois rule still closes in.
    def ramp(offset):
        return 1e-3 * (np.exp((offset - 60e-12) / 20e-12) - 1)
    offset, residual, runs = modelbench.balance(ramp, -100e-12, 200e-12, tolerance=1e-7, steps=20)
    assert abs(residual) <= 1e-7
    assert offset == pytest.approx(60e-12, abs=0.01e-12)
    assert len(runs) < 22


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_ramp_of_one_sign_over_the_bracket_fails(shift):
    calls = []

    def ramp(offset):
        calls.append(offset)
        return shift + 1e6 * abs(offset) * np.sign(shift)
    with pytest.raises(ValueError, match="keeps its sign"):
        modelbench.balance(ramp, -100e-12, 200e-12)
    assert calls == [-100e-12, 200e-12]


def test_balance_that_never_meets_the_tolerance_fails():
    # A ramp that jumps across zero has no balanced offset, so no guess is returned.
    def ramp(offset):
        return 1e-4 if offset > 45e-12 else -1e-4
    with pytest.raises(ValueError, match="after 6 steps"):
        modelbench.balance(ramp, -100e-12, 200e-12)


def test_balance_refuses_a_nan_ramp():
    with pytest.raises(ValueError):
        modelbench.balance(lambda offset: float("nan"), -100e-12, 200e-12)


def pump_current(charge, periods=6, points=4000, pulse=92e-15):
    """Pump output current: each period an up and a dn pulse of 92 fC, up's larger by charge.

    dn comes 15 ps ahead of up and is narrower, as the switching skews them.
    """
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    edges = 1e-9 + PERIOD * np.arange(periods)

    def shape(delay, width):
        since = t[:, None] - edges[None, :] - delay
        return (np.exp(-0.5 * (since / width) ** 2) / (width * np.sqrt(2 * np.pi))).sum(axis=1)

    return t, (pulse + charge) * shape(0.3e-9, 60e-12) - pulse * shape(0.285e-9, 50e-12)


@pytest.mark.parametrize("charge, periods", [(7e-15, 4), (-20e-18, 2), (0.0, 4)])
def test_charge_per_period_counts_whole_periods(charge, periods):
    t, current = pump_current(charge)
    start = 1e-9 - 0.2e-9 + PERIOD
    result = modelbench.charge_per_period(t, current, start, start + periods * PERIOD)
    assert result == pytest.approx(charge, rel=1e-6, abs=1e-21)


def test_charge_over_broken_periods_fails():
    t, current = pump_current(7e-15)
    with pytest.raises(ValueError, match="whole number"):
        modelbench.charge_per_period(t, current, 0.8e-9, 0.8e-9 + 1.5 * PERIOD)
