import control
import numpy as np
from scipy import signal
from scipy.optimize import brentq


def open_system(icp, r, cz, cp, kvco_hz_per_v, divide):
    """Open loop without delay, Icp Kvco Z(s)/(N s), with Z the filter (R and Cz, Cp across both).

    The states are vctrl, vz and the fb phase. Kvco is in Hz/V, so the pump's 1/(2 pi)
    cancels the VCO's 2 pi.
    """
    for value in (icp, r, cz, cp, kvco_hz_per_v, divide):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"loop constants must be positive and finite, got {value}")

    # Physical states rather than a transfer function, whose coefficients span some 60 decades
    # once a delay is added and upset the balancing that python-control's time responses do.
    a = [[-1 / (r * cp), 1 / (r * cp), 0.0],
         [1 / (r * cz), -1 / (r * cz), 0.0],
         [kvco_hz_per_v / divide, 0.0, 0.0]]
    return control.ss(a, [[icp / cp], [0.0], [0.0]], [[0.0, 0.0, 1.0]], 0.0)


def open_loop(f, icp, r, cz, cp, kvco_hz_per_v, divide, f_ref=None):
    """Open-loop gain at frequency f (Hz).

    With f_ref given, the PFD's sampling adds a delay of half a reference period.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = open_system(icp, r, cz, cp, kvco_hz_per_v, divide)(s)
    if f_ref is not None:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def crossover(icp, r, cz, cp, kvco_hz_per_v, divide, f_ref=None):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    system = open_system(icp, r, cz, cp, kvco_hz_per_v, divide)
    delay = 0.0 if f_ref is None else 1 / (2 * f_ref)

    def gain(f):
        s = 2j * np.pi * f
        return system(s) * np.exp(-s * delay)

    fc = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e10, xtol=1e-3)
    return fc, 180 + float(np.angle(gain(fc), deg=True))


def error_system(icp, r, cz, cp, kvco_hz_per_v, divide):
    """Phase error over input phase, 1/(1 + G), without the sampling delay."""
    # As a transfer function, because feedback() on a state space makes a static system of the
    # 1, which warns under NumPy 2.5.
    return control.feedback(1, control.tf(open_system(icp, r, cz, cp, kvco_hz_per_v, divide)))


def slow_pole_hz(icp, r, cz, cp, kvco_hz_per_v, divide):
    """Magnitude of the slowest closed-loop pole's real part, in Hz."""
    poles = control.poles(error_system(icp, r, cz, cp, kvco_hz_per_v, divide))
    return float(np.min(np.abs(poles.real)) / (2 * np.pi))


def phase_step_error(t, icp, r, cz, cp, kvco_hz_per_v, divide):
    """Phase error after a unit phase step at t = 0, continuous-time loop, at the times t."""
    # scipy's step takes half the CPU of control.step_response here, and the run-length search
    # calls this hundreds of times.
    numerator, denominator = control.tfdata(error_system(icp, r, cz, cp, kvco_hz_per_v, divide))
    times, error = signal.step((numerator[0][0], denominator[0][0]),
                               T=np.linspace(0.0, float(np.max(t)), 4001))
    return np.interp(np.asarray(t, dtype=float), times, error)
