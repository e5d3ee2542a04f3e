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


# BRACKET FROM A FIRST GUESS

def linear_ramp(root, slope=8.8e6):
    """vctrl ramp a period of a pump whose charge grows with fb's offset at slope (V a period per s)."""
    calls = []

    def ramp(offset):
        calls.append(offset)
        return slope * (offset - root)
    return ramp, calls


@pytest.mark.parametrize("root", [43.3e-12, 66e-12, 34e-12])
def test_bracket_from_the_guess_balances_in_three_runs(root):
    # The slope handed over is 10 % high, as Icp/(Cz + Cp) is against the ramp that the spur deck gives.
    ramp, calls = linear_ramp(root)
    (low, ramp_low, high, ramp_high), first = modelbench.bracket(ramp, 50e-12, 9.7e6, -100e-12, 200e-12)
    assert low < root < high and ramp_low < 0 < ramp_high
    assert calls[0] == 50e-12 and len(calls) == 2
    assert [point for point, _ in first] == calls
    offset, residual, runs = modelbench.balance(ramp, low, high, ends=(ramp_low, ramp_high))
    assert offset == pytest.approx(root, abs=0.01e-12)
    assert abs(residual) <= modelbench.BALANCE_TOLERANCE
    assert len(calls) == 3
    assert runs[:2] == [(low, ramp_low), (high, ramp_high)]


def test_bracket_falls_back_to_the_far_end():
    # With the slope taken three times too steep the second run stops short of the root, so the end
    # of the bracket beyond it is run.
    ramp, calls = linear_ramp(120e-12)
    (low, _, high, _), _ = modelbench.bracket(ramp, 50e-12, 3 * 8.8e6, -100e-12, 200e-12)
    assert (low, high) == (50e-12, 200e-12)
    assert len(calls) == 3 and calls[-1] == 200e-12


def test_bracket_takes_the_guess_that_balances():
    ramp, calls = linear_ramp(50.01e-12)
    bounds, first = modelbench.bracket(ramp, 50e-12, 8.8e6, -100e-12, 200e-12)
    assert bounds[0] == bounds[2] == 50e-12
    assert calls == [50e-12]


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_bracket_over_a_ramp_of_one_sign_fails_after_both_ends(shift):
    calls = []

    def ramp(offset):
        calls.append(offset)
        return shift + 1e6 * abs(offset) * np.sign(shift)
    with pytest.raises(ValueError, match="keeps its sign"):
        modelbench.bracket(ramp, 50e-12, 8.8e6, -100e-12, 200e-12)
    assert set(calls[-2:]) == {-100e-12, 200e-12}


def test_bracket_refuses_nan_and_bad_inputs():
    with pytest.raises(ValueError):
        modelbench.bracket(lambda offset: float("nan"), 50e-12, 8.8e6, -100e-12, 200e-12)
    ramp, _ = linear_ramp(40e-12)
    with pytest.raises(ValueError, match="slope"):
        modelbench.bracket(ramp, 50e-12, 0.0, -100e-12, 200e-12)
    with pytest.raises(ValueError, match="outside"):
        modelbench.bracket(ramp, 300e-12, 8.8e6, -100e-12, 200e-12)


def test_balance_with_known_ends_runs_neither_end():
    ramp, calls = linear_ramp(10e-12)
    offset, _, runs = modelbench.balance(ramp, 0.0, 20e-12, ends=(ramp(0.0), ramp(20e-12)))
    assert calls[2:] == [point for point, _ in runs[2:]]
    assert offset == pytest.approx(10e-12, abs=0.01e-12)
    with pytest.raises(ValueError, match="keeps its sign"):
        modelbench.balance(ramp, 20e-12, 40e-12, ends=(ramp(20e-12), ramp(40e-12)))
