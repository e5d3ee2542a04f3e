import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r, cz, cp):
    """R in series with Cz, with Cp across both."""
    return (1 + s * r * cz) / (s * (cz + cp) * (1 + s * r * cz * cp / (cz + cp)))


def open_loop(f, icp, r, cz, cp, kvco_hz_per_v, divide, f_ref=None):
    """Open-loop gain at frequency f (Hz); Kvco in Hz/V, so the pump's 1/(2 pi) cancels the VCO's 2 pi.

    With f_ref given, the PFD's sampling adds a delay of half a reference period.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp * kvco_hz_per_v * filter_impedance(s, r, cz, cp) / (divide * s)
    if f_ref is not None:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def crossover(icp, r, cz, cp, kvco_hz_per_v, divide, f_ref=None):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    for value in (icp, r, cz, cp, kvco_hz_per_v, divide):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"loop constants must be positive and finite, got {value}")

    def excess(f):
        return abs(open_loop(f, icp, r, cz, cp, kvco_hz_per_v, divide, f_ref)) - 1

    fc = brentq(excess, 1e3, 1e10, xtol=1e-3)
    phase = np.angle(open_loop(fc, icp, r, cz, cp, kvco_hz_per_v, divide, f_ref), deg=True)
    return fc, 180 + phase


def closed_loop_error(icp, r, cz, cp, kvco_hz_per_v, divide):
    """Phase error over input phase, 1/(1 + G), as numerator and denominator in s (no sampling delay)."""
    k = icp * kvco_hz_per_v / divide
    tz = r * cz
    tp = r * cz * cp / (cz + cp)
    # G = k (1 + s tz) / (s^2 (cz + cp) (1 + s tp))
    plant_den = np.array([(cz + cp) * tp, cz + cp, 0.0, 0.0])
    plant_num = np.array([0.0, 0.0, k * tz, k])
    return plant_den, plant_den + plant_num


def slow_pole_hz(icp, r, cz, cp, kvco_hz_per_v, divide):
    """Magnitude of the slowest closed-loop pole's real part, in Hz."""
    _, den = closed_loop_error(icp, r, cz, cp, kvco_hz_per_v, divide)
    return float(np.min(np.abs(np.roots(den).real)) / (2 * np.pi))


def phase_step_error(t, icp, r, cz, cp, kvco_hz_per_v, divide):
    """Phase error after a unit phase step at t = 0, continuous-time loop, at the times t."""
    from scipy import signal
    num, den = closed_loop_error(icp, r, cz, cp, kvco_hz_per_v, divide)
    times, error = signal.step((num, den), T=np.linspace(0.0, float(np.max(t)), 4001))
    return np.interp(np.asarray(t, dtype=float), times, error)
