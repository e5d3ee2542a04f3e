import json
import math
from pathlib import Path

import control
import numpy as np
from scipy.integrate import simpson
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import loopgain

REQUIRED = ("f_ref_hz", "divide", "bands", "r_ohm", "cz_f", "cp_f", "loop_delay_s")

# Keys of the second rate (15.0 Gb/s), read with the rate capacitor in
RATE_KEYS = {0: dict(bands="bands", pump="pump", icp_a="icp_a", icp_compliance="icp_compliance", f_ref="f_ref_hz"),
             1: dict(bands="bands_rate2", pump="pump_rate2", icp_a="icp_a_rate2",
                     icp_compliance="icp_compliance_rate2", f_ref="f_ref_rate2_hz")}

# Hold clamp settling is read as the time to come within 1 % of the clamp voltage.
SETTLE_FRACTION = 0.01

SIMPSON_INTERVALS = 64
SIMPSON_POINTS = np.linspace(0.0, 1.0, SIMPSON_INTERVALS + 1)

# Order 5 holds the approximant's phase within 0.1 degree of the exact delay up to half the
# reference rate for any loop delay under one period, so Bode plots and gain margins read as with
# the exponential. The crossover alone would need only order 2.
PADE_ORDER = 5


# PARAMETER FILE

def number(parameters, key):
    """A finite number from the parameter table."""
    if key not in parameters:
        raise ValueError(f"model parameters lack {key}")
    try:
        value = float(parameters[key])
    except (TypeError, ValueError):
        raise ValueError(f"model parameter {key} is not a number: {parameters[key]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"model parameter {key} is not finite")
    return value


def _positive(parameters, key):
    value = number(parameters, key)
    if value <= 0:
        raise ValueError(f"model parameter {key} must be positive, got {value!r}")
    return value


def _curve(name, values, length=None, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of at least {'two' if least == 2 else least} finite numbers")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values where {length} were expected")
    return array


def load(path):
    """Read a model parameter file and check the keys that every loop needs."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict):
        raise ValueError(f"{path}: not a parameter table")
    for key in REQUIRED:
        if key not in parameters:
            raise ValueError(f"{path}: lacks {key}")
    if ("pump" in parameters) == ("icp_a" in parameters):
        raise ValueError(f"{path}: needs either pump (per band) or icp_a (every band)")
    return parameters


def _codes(name, values):
    currents = _curve(name, values, 4)
    if np.any(currents <= 0):
        raise ValueError(f"{name} must be positive")
    return currents


def _compliance(entries, name):
    table = {}
    for entry in entries:
        try:
            vctrl = _curve(f"{name} vctrl_v", entry["vctrl_v"])
            table[int(entry["code"])] = (vctrl, _curve(f"{name} up_a", entry["up_a"], vctrl.size),
                                         _curve(f"{name} dn_a", entry["dn_a"], vctrl.size))
        except (KeyError, TypeError) as error:
            raise ValueError(f"{name} entry is incomplete: {error}") from None
    return table


def rate_keys(rate):
    if rate not in RATE_KEYS:
        raise ValueError(f"rate {rate!r} is neither 0 nor 1")
    return RATE_KEYS[rate]


def reference_hz(parameters, rate=0):
    """The reference frequency that the chip runs at the given rate."""
    return _positive(parameters, rate_keys(rate)["f_ref"])


def pump_table(parameters, bands, rate=0):
    """Mid-rail currents by code and compliance sweeps, for each of the given bands.

    A recorded file gives pump, one entry per band. A hand-made table may give icp_a alone,
    four currents by code that every band shares. The second rate reads pump_rate2 (or icp_a_rate2).
    """
    keys = rate_keys(rate)
    pump, icp_a = keys["pump"], keys["icp_a"]
    if (pump in parameters) == (icp_a in parameters):
        raise ValueError(f"model parameters need either {pump} (per band) or {icp_a} (every band)")
    if icp_a in parameters:
        shared = (_codes(icp_a, parameters[icp_a]),
                  _compliance(parameters.get(keys["icp_compliance"], []), keys["icp_compliance"]))
        return {band: shared for band in bands}
    entries = {}
    for entry in parameters[pump]:
        try:
            band = int(entry["band"])
            currents = entry["icp_a"]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"pump entry {entry!r} lacks band or icp_a") from None
        if band in entries:
            raise ValueError(f"band {band} has two pump entries")
        name = f"{pump} band {band}"
        entries[band] = (_codes(f"{name} icp_a", currents), _compliance(entry.get("compliance", []), name))
    missing = sorted(set(bands) - set(entries))
    if missing:
        raise ValueError(f"band {', '.join(map(str, missing))} has no pump entry")
    return entries


class TuningCurve:
    """VCO frequency of one band against vctrl, monotone cubic through the measured points.

    A band read at one vctrl alone, as the model bench reads every band but the lock band for the
    search, holds that frequency everywhere and has no Kvco, so no loop can lock in it.
    """

    def __init__(self, vctrl_v, f_hz):
        vctrl = _curve("vctrl_v", vctrl_v, least=1)
        frequency = _curve("f_hz", f_hz, vctrl.size, least=1)
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("vctrl_v must be strictly ascending")
        if np.any(frequency <= 0):
            raise ValueError("f_hz must be positive")
        self.low = float(vctrl[0])
        self.high = float(vctrl[-1])
        if vctrl.size == 1:
            self.curve = lambda v: np.full(np.shape(v), frequency[0])
            self.slope = lambda v: np.zeros(np.shape(v))
        else:
            self.curve = PchipInterpolator(vctrl, frequency, extrapolate=False)
            self.slope = self.curve.derivative()

    def clip(self, vctrl):
        return np.clip(vctrl, self.low, self.high)

    def frequency(self, vctrl):
        return self.curve(self.clip(vctrl))

    def kvco(self, vctrl):
        return self.slope(self.clip(vctrl))


class Loop:
    """Sampled charge-pump loop, one reference period a step.

    vctrl is the pump node (Cp), vz the voltage on Cz behind R. The phase error is
    the time of the fb edge minus that of the reference edge, positive when fb is late.
    rate selects the tuning curves and pump currents (0, or 1 with the rate capacitor in),
    and the reference is the chip's, set apart from the rate.
    """

    def __init__(self, parameters, band, code, rate=0):
        if not isinstance(parameters, dict):
            raise ValueError("model parameters must be a table")
        self.parameters = parameters
        self.f_ref = _positive(parameters, "f_ref_hz")
        self.period = 1 / self.f_ref
        self.divide = _positive(parameters, "divide")
        self.r = _positive(parameters, "r_ohm")
        self.cz = _positive(parameters, "cz_f")
        self.cp = _positive(parameters, "cp_f")
        self.delay = float(parameters["loop_delay_s"]) if "loop_delay_s" in parameters else None
        if self.delay is None or not math.isfinite(self.delay) or not 0 <= self.delay < self.period:
            raise ValueError(f"loop_delay_s must lie in 0 .. one reference period, got {parameters.get('loop_delay_s')!r}")
        self.pulse = float(parameters.get("pfd_pulse_s", 0.0))
        self.balance = parameters.get("pump_balance_s")
        if self.balance is not None:
            self.balance = float(self.balance)
            if not self.pulse > 0 or not math.isfinite(self.balance) or abs(self.balance) >= self.pulse:
                raise ValueError(f"pump_balance_s {self.balance!r} needs a pfd_pulse_s longer than itself")

        # Bands and pump currents of each rate, read when the rate is first used
        self._tables = {}
        self._rate = 0
        self.rate = rate

        self.band = int(band)
        self.code = int(code)
        self.tank_offset = 0.0
        self.hold_vctrl = parameters.get("hold_vctrl_v")
        self.clamp_settle = parameters.get("clamp_settle_s")
        self.vctrl = float(self.hold_vctrl) if self.hold_vctrl is not None else 0.5 * (
            self.curve.low + self.curve.high)
        self.vz = self.vctrl
        self.phase_error = 0.0

    # RATE AND REFERENCE

    @property
    def rate(self):
        return self._rate

    @rate.setter
    def rate(self, value):
        if value not in (0, 1):
            raise ValueError(f"rate {value!r} is neither 0 nor 1")
        value = int(value)
        if value not in self._tables:
            self._tables[value] = self._read_rate(value)
        self._rate = value

    def _read_rate(self, rate):
        key = rate_keys(rate)["bands"]
        if key not in self.parameters:
            raise ValueError(f"model parameters lack {key}")
        curves = {}
        for entry in self.parameters[key]:
            try:
                curves[int(entry["code"])] = TuningCurve(entry["vctrl_v"], entry["f_hz"])
            except (KeyError, TypeError) as error:
                raise ValueError(f"{key} entry {entry!r} is incomplete") from error
        if not curves:
            raise ValueError(f"model parameters hold no band in {key}")
        return curves, pump_table(self.parameters, curves, rate)

    @property
    def curves(self):
        return self._tables[self._rate][0]

    @property
    def pumps(self):
        return self._tables[self._rate][1]

    def set_reference(self, f_hz):
        """Run the loop at another reference frequency from the next cycle on."""
        f_hz = float(f_hz)
        if not math.isfinite(f_hz) or f_hz <= 0:
            raise ValueError(f"reference frequency must be positive, got {f_hz!r}")
        if not self.delay < 1 / f_hz:
            raise ValueError(f"loop_delay_s {self.delay} is not under the reference period at {f_hz} Hz")
        self.f_ref = f_hz
        self.period = 1 / f_hz

    # VCO

    @property
    def curve(self):
        if self.band not in self.curves:
            raise ValueError(f"band {self.band} has no tuning curve")
        return self.curves[self.band]

    def frequency(self, vctrl):
        return self.curve.frequency(vctrl) * (1 + self.tank_offset)

    def kvco(self, vctrl):
        return self.curve.kvco(vctrl) * (1 + self.tank_offset)

    # PUMP

    @property
    def icp_mid(self):
        if self.band not in self.pumps:
            raise ValueError(f"band {self.band} has no pump entry")
        return self.pumps[self.band][0]

    @property
    def compliance(self):
        if self.band not in self.pumps:
            raise ValueError(f"band {self.band} has no pump entry")
        return self.pumps[self.band][1]

    def pump_currents(self, vctrl):
        """Up and down currents of the present band and code at vctrl."""
        if not 0 <= self.code < 4:
            raise ValueError(f"pump code {self.code} outside 0..3")
        if self.code in self.compliance:
            points, up, down = self.compliance[self.code]
            up, down = float(np.interp(vctrl, points, up)), float(np.interp(vctrl, points, down))
        else:
            up = down = float(self.icp_mid[self.code])

        # Switching sets where the pump's charge over a period is zero, not the DC mismatch
        if self.balance is not None:
            up, down = self._balanced(up, down)
        return up, down

    def _balanced(self, up, down):
        """Up and down currents about the same mean whose charge over a period is zero at pump_balance_s."""
        if self.balance >= 0:
            ratio = 1 + self.balance / self.pulse
        else:
            ratio = self.pulse / (self.pulse - self.balance)
        mean = 0.5 * (up + down)
        return 2 * mean / (1 + ratio), 2 * mean * ratio / (1 + ratio)

    def icp(self, vctrl):
        up, down = self.pump_currents(vctrl)
        return 0.5 * (up + down)

    # TIME DOMAIN

    def _segment(self, q, u, current, duration):
        """Filter state after a constant pump current for duration, and vctrl over the segment.

        q is the total filter charge and u = vctrl - vz, which relaxes with the
        filter's pole R Cz Cp / (Cz + Cp). vctrl comes as rows on the grid of a Simpson
        rule, each with the time it spans.
        """
        if duration <= 0:
            return q, u, np.empty((0, SIMPSON_POINTS.size)), np.empty(0)
        c_total = self.cz + self.cp
        tau = self.r * self.cz * self.cp / c_total
        u_final = current * tau / self.cp

        # The relaxation can be far shorter than the segment, so its first ten time
        # constants get a Simpson rule of their own.
        edges = np.array(sorted({0.0, min(duration, 10 * tau), duration}))
        spans = np.diff(edges)
        t = edges[:-1, np.newaxis] + spans[:, np.newaxis] * SIMPSON_POINTS
        vctrl = (q + current * t + self.cz * (u_final + (u - u_final) * np.exp(-t / tau))) / c_total

        u_end = u_final + (u - u_final) * math.exp(-duration / tau)
        return q + current * duration, u_end, vctrl, spans

    def _wrap(self, error):
        # A tri-state PFD slips a cycle once the error passes a reference period.
        while error > self.period:
            error -= self.period
        while error < -self.period:
            error += self.period
        return error

    def cycle(self, hold=False):
        """Advance one reference period from the present edge; returns the next edge's state."""
        error = self.phase_error
        c_total = self.cz + self.cp
        q = self.cp * self.vctrl + self.cz * self.vz
        u = self.vctrl - self.vz

        if hold:
            if self.hold_vctrl is None or self.clamp_settle is None:
                raise ValueError("hold needs hold_vctrl_v and clamp_settle_s in the model parameters")
            up_s = down_s = 0.0
            decay = math.exp(-self.period * math.log(1 / SETTLE_FRACTION) / float(self.clamp_settle))
            target = float(self.hold_vctrl)
            start_v, start_z = self.vctrl, self.vz
            self.vctrl = target + (start_v - target) * decay
            self.vz = target + (start_z - target) * decay
            middle = target + (start_v - target) * math.sqrt(decay)
            samples = self.frequency(np.array([start_v, middle, self.vctrl]))
            cycles = float(simpson(samples, dx=self.period / 2))
        else:
            up_current, down_current = self.pump_currents(self.vctrl)

            # The pump loses its current past the tuning span, so vctrl stops there.
            if self.vctrl >= self.curve.high:
                up_current = 0.0
            if self.vctrl <= self.curve.low:
                down_current = 0.0
            room = self.period - self.delay
            lead = min(abs(error), room)
            overlap = min(self.pulse, room - lead)
            net = up_current if error > 0 else -down_current
            up_s = self.pulse + (lead if error > 0 else 0.0)
            down_s = self.pulse + (lead if error < 0 else 0.0)

            rows, spans = [], []
            for current, duration in ((0.0, self.delay), (net, lead),
                                      (up_current - down_current, overlap),
                                      (0.0, room - lead - overlap)):
                q, u, vctrl, span = self._segment(q, u, current, duration)
                rows.append(vctrl)
                spans.append(span)
            self.vctrl = (q + self.cz * u) / c_total
            self.vz = (q - self.cp * u) / c_total

            # VCO cycles over the period, every rule at once
            rules = simpson(self.frequency(np.concatenate(rows)), dx=1 / SIMPSON_INTERVALS, axis=-1)
            cycles = float(np.dot(rules, np.concatenate(spans)))

        fb_period = self.divide * self.period / cycles
        self.phase_error = self._wrap(error + fb_period - self.period)
        return dict(phase_error_s=self.phase_error, vctrl_v=self.vctrl, fb_period_s=fb_period,
                    up_s=up_s, dn_s=down_s)

    def transient(self, cycles, phase_error_s, vctrl_v, vz_v):
        """Phase error and vctrl at each of `cycles` reference edges, the first being the start."""
        cycles = int(cycles)
        if cycles < 1:
            raise ValueError("a transient needs at least one cycle")
        self.phase_error = float(phase_error_s)
        self.vctrl = float(vctrl_v)
        self.vz = float(vz_v)
        errors = np.empty(cycles)
        vctrl = np.empty(cycles)
        for index in range(cycles):
            errors[index] = self.phase_error
            vctrl[index] = self.vctrl
            if index < cycles - 1:
                self.cycle()
        return dict(phase_error_s=errors, vctrl_v=vctrl)

    def lock_point(self):
        """vctrl at which the present band gives divide times the reference."""
        target = self.divide * self.f_ref
        curve = self.curve

        def excess(v):
            return float(self.frequency(v)) - target

        if excess(curve.low) > 0 or excess(curve.high) < 0:
            raise ValueError(f"band {self.band} does not reach {target / 1e9:.4f} GHz")
        return brentq(excess, curve.low, curve.high, xtol=1e-7)

    # FREQUENCY DOMAIN

    def _gains(self, vctrl):
        icp = self.icp(vctrl)
        kvco = float(self.kvco(vctrl))
        if not kvco > 0:
            raise ValueError(f"Kvco is not positive at {vctrl} V in band {self.band}")
        if not icp > 0:
            raise ValueError(f"pump current is not positive at {vctrl} V with code {self.code}")
        return icp, kvco

    def _plant(self, vctrl):
        icp, kvco = self._gains(vctrl)
        return loopgain.open_system(icp, self.r, self.cz, self.cp, kvco, self.divide)

    def _sampled(self, vctrl):
        # The pump's charge lands as a short pulse d after each reference edge, and the next edge
        # sees the phase that the VCO has made since. The open loop is therefore the plant's
        # impulse response sampled at k T - d, times T, which is what cycle() does for a small
        # error. The half period of the continuous loop stands for this sampling and is not added.
        icp, kvco = self._gains(vctrl)

        # g(t) = K (t + (tz - tp) (1 - exp(-t / tp))) per unit charge
        gain = icp * kvco / (self.divide * (self.cz + self.cp))
        tz = self.r * self.cz
        tp = tz * self.cp / (self.cz + self.cp)
        period, delay = self.period, self.delay
        pole = math.exp(-period / tp)
        landed = math.exp(-(period - delay) / tp)

        # Sums over k >= 1 on the common denominator (z - 1)^2 (z - pole)
        ramp = np.polymul([period - delay, delay], [1, -pole])
        relaxation = (tz - tp) * np.polymul([1 - landed, landed - pole], [1, -1])
        numerator = period * gain * np.polyadd(ramp, relaxation)
        denominator = np.polymul(np.polymul([1, -1], [1, -1]), [1, -pole])

        # With tp far under a period the pole sits at zero beside a zero of the numerator, and
        # python-control's polynomial margins fail on the pair, so minreal removes it.
        return control.minreal(control.tf(numerator, denominator, period), verbose=False)

    def open_system(self, vctrl, sampled=False):
        """fb over ref phase with the loop open, as a python-control system.

        Continuous, the delay of half a reference period and the loop delay is a Pade approximant.
        Sampled, the system steps once a reference period (dt = 1/f_ref).
        """
        if sampled:
            return self._sampled(vctrl)

        # A unit delay's approximant, stretched, keeps every matrix entry within a few decades
        unit = control.ss(control.tf(*control.pade(1.0, PADE_ORDER)))
        delay = self.period / 2 + self.delay
        approximant = control.ss(unit.A / delay, unit.B / delay, unit.C, unit.D)
        return control.series(self._plant(vctrl), approximant)

    def closed_system(self, vctrl, sampled=False):
        """fb over ref phase with the loop closed, G/(1 + G)."""
        return control.feedback(self.open_system(vctrl, sampled), 1)

    def error_system(self, vctrl, sampled=False):
        """Phase error over ref phase, 1/(1 + G)."""
        return control.feedback(1, self.open_system(vctrl, sampled))

    def open_loop(self, f, vctrl):
        """fb over ref phase, loop open; the sampling delay is half a reference period."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self._plant(vctrl)(s) * np.exp(-s * (self.period / 2 + self.delay))

    def crossover(self, vctrl):
        """Open-loop unity-gain frequency (Hz) and phase margin (degrees), with the exact delay."""
        plant = self._plant(vctrl)
        delay = self.period / 2 + self.delay

        def gain(f):
            s = 2j * np.pi * f
            return plant(s) * np.exp(-s * delay)

        bandwidth = brentq(lambda f: abs(gain(f)) - 1, 1e3, self.f_ref / 2, xtol=1e-3)
        margin = 180 + float(np.angle(gain(bandwidth), deg=True))
        if margin > 180:
            margin -= 360
        return bandwidth, margin

    def closed_loop(self, f, vctrl):
        gain = self.open_loop(f, vctrl)
        return gain / (1 + gain)

    def error_transfer(self, f, vctrl):
        return 1 / (1 + self.open_loop(f, vctrl))
