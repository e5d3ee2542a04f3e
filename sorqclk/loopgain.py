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
