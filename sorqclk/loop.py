import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, modelbench, phase_model, spice, whole

F_REF = 240e6
F_REF_RATE2 = 234.375e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
# Reference of each value of the rate input (1 switches the VCO's rate capacitor in)
REFERENCE = {0: F_REF, 1: F_REF_RATE2}
BENCHES = spice.ROOT / "benches"
PUMP_CODE = 1

# VCO FIT
# Every point is a run of VCO and divider chain at a fixed vctrl. The fit is a parabola through
# mid-rail and FIT_SPAN either side, in the band that reaches 7.68 GHz nearest mid-rail.
FIT_SPAN = 0.1
VCO_RUN = 3.5e-9
VCO_START = 1.0e-9
VCO_COLUMNS = ["tank", "d1", "d2", "d3", "c960", "c480", "fb"]

# PUMP, CLAMP AND FILTER
ADMITTANCE_HZ = {"ac_low_hz": 1e3, "ac_mid_hz": 1e7, "ac_high_hz": 1e9}

# SETTLING RUN
# vctrl and vz start at the phase model's own lock point, so the run is a phase step from lock.
# The model's 480 MHz output is held low until CLOCK_START and its first rising edge gives the
# first rising edge of fb, which the reference is placed START_STEP ahead of. The path delays are
# guesses near those of tt, so the step lands between about 70 and 125 ps over the corners. The
# run is sized for STEP_LIMIT, and a measured step outside STEP_FLOOR to STEP_LIMIT fails the bench.
CLOCK_START = 3e-9
START_STEP = 100e-12
STEP_FLOOR = 60e-12
STEP_LIMIT = 140e-12
# The linear tail may leave a quarter of lock_settling's limit as drift across the window, because the
# transistor pump and filter settled about 1 ppm further from lock than that tail at tt.
DRIFT_SHARE = 0.25
REF_PATH_GUESS = 85e-12
TSPC_DELAY_GUESS = 150e-12
WINDOW_CYCLES = 64
FINAL_CYCLES = 16
SETTLED_PS = 1.0
SETTLE_COLUMNS = ["ref", "fb", "refs", "vctrl", "vz", "up", "c480", "dummy"]

# PUMP BALANCE
# The model bench's spur search on short runs, at the settling run's vctrl. fb comes from the last
# TSPC stage, whose slow edge moves the balance by about 40 ps from that of a buffered fb.
BALANCE_COLUMNS = ["vctrl", "pump", "ref", "fb", "up", "dn"]

# TEN-CYCLE RUNS
# The pre-runs and both runs take the whole-loop run's step options, like the VCO fit. The tank's
# start pushes about 20 mV onto vctrl through the varactors, which drains into the zero's capacitor
# over about 8 ns, and at a fixed vctrl the VCO then slows by about 370 ppm more while its varactor
# bias taps settle, most of it within 20 ns (ff, 1.26 V; failure notes). A loop let go at the start
# carries both into the ten cycles. So every run holds vctrl at its preset through the bench's
# switch for HOLD_CYCLES reference cycles from fb's first edge, and lets go half a cycle before fb's
# edge HOLD_CYCLES. The reference runs at the static phase error against that edge for LEAD_CYCLES,
# then every later edge moves by TEN_STEP, and the ten cycles count from that step.
TEN_CYCLES = 10
TEN_STEP = 50e-12
HOLD_CYCLES = 6
LEAD_CYCLES = 1
LAG_SETTLED = 1e-12
# Latest first fb edge that the idle pre-run allows for (2.3 ns at tt to 4.6 ns at slow)
FIRST_FB_LIMIT = 7e-9
EDGE_MARGIN = 0.25e-9

# PRE-RUNS
# The phase model locks a few mV away from the transistor loop, which is hundreds of ppm of VCO
# and drifts both ten-cycle runs by tens of ps. Each pre-run holds vctrl at its preset for the
# whole run and reads the tank over the PRE_CYCLES reference cycles before fb's edge HOLD_CYCLES,
# where the ten-cycle runs let go; vctrl and vz move together until the VCO is within
# PRE_TOLERANCE_PPM. 100 ppm drifts about 4 ps in ten cycles.
PRE_CYCLES = 2
PRE_TOLERANCE_PPM = 20.0
PRE_CORRECTIONS = 3
# With vctrl held, the readings lie on the VCO's own curve. The first one's reference is placed
# about 20 ps off fb, which moves vctrl through the switch and the reading by about 100 ppm, so the
# first two corrections take the fit's Kvco and each later one the slope between the last two
# readings, held within GAIN_RANGE of Kvco as a check on two nearby points.
GAIN_RANGE = (0.5, 1.2)
# A ten-cycle run whose fb edge HOLD_CYCLES lies further than this from the final pre-run's has a
# divider that started differently, and fails the bench. A start one VCO cycle (130 ps) off would
# swamp the 50 ps step whose correction is judged, and the held starts match within 0.3 ps.
START_LIMIT = 40e-12

# SUPPLY POWER
# Each rail's mean power over the ten cycles, read by the whole run's own measurement.
RAILS = whole.RAILS


class LoopError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    workdir: Path
    header: str
    netlist: str


def environment():
    env = spice.signoff_inputs(["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"],
                               LoopError)
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError as error:
        raise LoopError(f"signoff environment unreadable: {error}") from None
    return Corner(env["SIGNOFF_CORNER"], vdd, Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])


# DECKS

def run_deck(corner, deck, name, values=None, data=None, columns=None, osdi=(), timeout=3600):
    """One ngspice run of a deck under benches/; returns (log, cpu, t, columns)."""
    folder = corner.workdir / name
    log, cpu = spice.run_deck(BENCHES / deck, corner.header, corner.netlist, folder, values=values,
                              timeout=timeout, osdi=osdi)
    if data is None:
        return log, cpu, None, None
    t, values = measure.read_wrdata(folder / data, columns)
    return log, cpu, t, values


# VCO FIT

def parabola(points):
    """f0, slope and curvature of the parabola through three (v, f) points equally spaced about the middle."""
    (v_low, f_low), (v_mid, f_mid), (v_high, f_high) = sorted(points)
    span = v_mid - v_low
    if span <= 0 or not math.isclose(v_high - v_mid, span, rel_tol=1e-6):
        raise ValueError(f"fit points {v_low}, {v_mid}, {v_high} are not equally spaced")
    return f_mid, (f_high - f_low) / (2 * span), (f_high - 2 * f_mid + f_low) / (2 * span ** 2)


def parabola_root(f0, kvco, kvco2, target):
    """Offset from the parabola's centre at which it reaches target, on its rising branch."""
    if kvco <= 0:
        raise ValueError(f"Kvco {kvco:g} Hz/V is not positive")
    if abs(kvco2) < 1e-9 * kvco:
        return (target - f0) / kvco
    discriminant = kvco ** 2 + 4 * kvco2 * (target - f0)
    if discriminant < 0:
        raise ValueError(f"the fitted curve never reaches {target:g} Hz")
    return (-kvco + math.sqrt(discriminant)) / (2 * kvco2)


def bracket(frequency, target=F_TARGET, start=4, bands=8):
    """Band codes (low, high = low + 1) whose mid-rail frequencies bracket target.

    frequency(band) gives the mid-rail frequency; it is asked only for the bands the walk visits.
    """
    band = start
    if frequency(band) < target:
        while True:
            if band + 1 >= bands:
                raise LoopError(f"band {band} is the top band and runs below {target / 1e9:.4f} GHz at mid-rail")
            if frequency(band + 1) >= target:
                return band, band + 1
            band += 1
    while True:
        if band == 0:
            raise LoopError(f"band 0 runs above {target / 1e9:.4f} GHz at mid-rail")
        if frequency(band - 1) < target:
            return band - 1, band
        band -= 1


def latest_before(edges, times):
    """For each time, the latest edge before it."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an edge has no earlier edge of the stage before it")
    return edges[index]


def next_after(edges, times):
    """For each time, the first edge at or after it."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times, side="left")
    if np.any(index >= edges.size):
        raise ValueError("a time has no later edge")
    return edges[index]


class Fit:
    """VCO and divider chain runs at one corner, at either rate."""

    def __init__(self, corner, rate=0):
        if rate not in REFERENCE:
            raise LoopError(f"rate {rate!r} is neither 0 nor 1")
        self.corner = corner
        self.rate = rate
        self.target = DIVIDE * REFERENCE[rate]
        self.points = {}
        self.cpu = 0.0

    def vco_run(self, name, band, vtune, tstop):
        values = dict(band=band, vtune=vtune, tstop=tstop, rate=self.rate)
        _, cpu, t, data = run_deck(self.corner, "loop_vco.sp", name, values, data="vco.txt", columns=VCO_COLUMNS)
        self.cpu += cpu
        return t, data

    def frequency(self, band, vtune):
        key = (band, round(vtune, 6))
        if key not in self.points:
            t, data = self.vco_run(f"vco_b{band}_{round(vtune * 1000):d}mv", band, vtune, VCO_RUN)
            self.points[key] = measure.frequency(t, data["tank"], 0.0, VCO_START, VCO_RUN - 20e-12)
        return self.points[key]

    def run(self, centre=None, search=False):
        """Parabola through centre (mid-rail unless given) and FIT_SPAN either side.

        The band is, of the two that bracket the target at centre, the one that reaches it nearest
        centre, or with search the one whose frequency at centre lies nearer, as the sequencer's
        count keeps it from the clamp.
        """
        mid = self.corner.vdd / 2 if centre is None else centre
        target = self.target
        low, high = bracket(lambda band: self.frequency(band, mid), target)
        if search:
            band = modelbench.search_band([(code, self.frequency(code, mid) / 1e9) for code in (low, high)], target)
        else:
            reach_low = mid + FIT_SPAN * (target - self.frequency(low, mid)) / (
                self.frequency(low, mid + FIT_SPAN) - self.frequency(low, mid))
            reach_high = mid - FIT_SPAN * (self.frequency(high, mid) - target) / (
                self.frequency(high, mid) - self.frequency(high, mid - FIT_SPAN))
            band = low if abs(reach_low - mid) <= abs(reach_high - mid) else high
        points = [(v, self.frequency(band, v)) for v in (mid - FIT_SPAN, mid, mid + FIT_SPAN)]
        f0, kvco, kvco2 = parabola(points)
        vlock = mid + parabola_root(f0, kvco, kvco2, target)
        return dict(band=band, vctrl0=mid, f0=f0, kvco=kvco, kvco2=kvco2, vlock=vlock,
                    kvco_lock=kvco + 2 * kvco2 * (vlock - mid), runs=len(self.points))


def tuning(fit, v):
    dv = np.asarray(v, dtype=float) - fit["vctrl0"]
    return fit["f0"] + fit["kvco"] * dv + fit["kvco2"] * dv ** 2


# PUMP, CLAMP AND FILTER

def parts(corner, band, vtune, rate=0, name="parts"):
    log, cpu, _, _ = run_deck(corner, "loop_parts.sp", name, dict(band=band, vtune=vtune, rate=rate))
    return dict(parts_figures(spice.figures(log)), cpu=cpu)


def parts_figures(values):
    """Checked figures of the parts run: every code in the sweep's order, each read at its frequency."""
    names = [f"iup_code{code}" for code in range(4)] + [f"idn_code{code}" for code in range(4)] + [
        "hold_vctrl_v", "r_ohm", "cz_f", "cp_drawn_f", "c_vco_f", "c_rest_f"]
    codes = [f"sweep_code{code}" for code in range(4)]
    missing = [name for name in names + codes + list(ADMITTANCE_HZ) if name not in values]
    if missing:
        raise LoopError("parts: no " + ", ".join(missing))
    for name in names:
        if not values[name] > 0:
            raise LoopError(f"parts: {name} = {values[name]:g} is not positive")
    for code, name in enumerate(codes):
        if abs(values[name] - code) > 1e-6:
            raise LoopError(f"parts: point {code} of the code sweep is code {values[name]:g}")
    for name, frequency in ADMITTANCE_HZ.items():
        if not math.isclose(values[name], frequency, rel_tol=1e-6):
            raise LoopError(f"parts: {name} = {values[name]:g} where {frequency:g} Hz was expected")
    return {name: values[name] for name in names}


# SETTLING RUN

def cycle_errors(t, data, vdd, start, period=T_REF):
    """Phase error (fb minus ref) at every reference edge at the PFD from time start on."""
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref = ref[ref >= start]
    fb = fb[fb >= start - period / 2]
    if ref.size < 2 or fb.size < 2:
        raise LoopError(f"{ref.size} reference and {fb.size} fb edges after {start * 1e9:.2f} ns")
    return ref, measure.phase_error(ref, fb)


def settling_figures(errors, window=WINDOW_CYCLES, final_cycles=FINAL_CYCLES, settled=SETTLED_PS * 1e-12,
                     period=T_REF):
    """Start, final and settling figures of a per-cycle phase error record (seconds)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window + 1:
        raise LoopError(f"{errors.size} cycles where at least {window + 1} are needed")
    final = float(np.mean(errors[-final_cycles:]))
    drift = float(errors[-1] - errors[-window - 1])
    outside = np.nonzero(np.abs(errors - final) > settled)[0]
    return dict(start=float(errors[0]), final=final,
                frequency_error_ppm=abs(drift) / (window * period) * 1e6,
                settle_cycles=int(outside[-1] + 1) if outside.size else 0)


def loop_constants(fit, pump, code=PUMP_CODE):
    """Pump current, filter and Kvco at the lock point, in the terms of sorqclk.loopgain."""
    return dict(icp=(pump[f"iup_code{code}"] + pump[f"idn_code{code}"]) / 2, r=pump["r_ohm"], cz=pump["cz_f"],
                cp=pump["cp_drawn_f"] + pump["c_vco_f"] + pump["c_rest_f"], kvco_hz_per_v=fit["kvco_lock"],
                divide=DIVIDE)


def settle_length(constants, step=STEP_LIMIT, window=WINDOW_CYCLES, share=DRIFT_SHARE):
    """Reference cycles of the settling run: the settle after which a phase step of this size leaves
    at most share of the limit as drift across the window, then the window."""
    for name in ("icp", "r", "cz", "cp", "kvco_hz_per_v", "divide"):
        value = constants.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise LoopError(f"settling run: loop constant {name} = {value!r} is not a positive number")
    # The length is counted in 240 MHz cycles, which at the second rate are 2.3 % longer and leave the
    # loop a little more time to settle.
    return whole.settle_needed(start_error=step, share=share, **constants) + window


def check_step(start, final, floor=STEP_FLOOR, limit=STEP_LIMIT):
    """Phase step of the settling run from its measured start and final errors; fails outside floor to limit."""
    step = start - final
    if not floor <= step <= limit:
        raise LoopError(f"settling run: the phase step is {step * 1e12:.1f} ps, outside the "
                        f"{floor * 1e12:.0f} to {limit * 1e12:.0f} ps it is sized for")
    return step


def settling_run(corner, fit, constants, cvar, osdi, rate=0):
    vlock = fit["vlock"]
    result = behavioural_run(corner, "settle", fit, cvar, osdi, settle_length(constants), START_STEP, vlock, vlock,
                             rate=rate)
    result["step"] = check_step(result["start"], result["final"])
    return result


def pulse_start(reference_edge, error):
    """Time at which the pump's first pulse begins: the reference edge, or fb's edge where fb comes first.

    The model places the pulse of each cycle's error after that cycle's reference edge, so where fb
    leads, its start state must be read before the pulse rather than at the edge that ends it.
    """
    if not math.isfinite(reference_edge) or not math.isfinite(error):
        raise ValueError(f"reference edge {reference_edge!r} and error {error!r} must be finite")
    return reference_edge + min(error, 0.0)


def behavioural_run(corner, name, fit, cvar, osdi, cycles, lead, vstart, vzstart, rate=0):
    """Transistor bias, PFD, pump and filter around the phase model of the fitted band, from vctrl and vz
    at vstart and vzstart, for cycles reference cycles after the first, whose edge is placed about lead
    ahead of fb's first edge.
    """
    reference = REFERENCE[rate]
    period = 1 / reference
    f_start = float(tuning(fit, vstart))
    # The clock starts a quarter cycle before its first rising edge, in the middle of a low half.
    cycles_480 = f_start / (DIVIDE / 2) * CLOCK_START
    phase0 = -2 * math.pi * (cycles_480 - math.floor(cycles_480) + 0.25)
    first_fb = CLOCK_START + 0.25 * (DIVIDE / 2) / f_start + TSPC_DELAY_GUESS
    tref0 = first_fb - lead - REF_PATH_GUESS
    values = dict(band=fit["band"], rate=rate, fref=reference, f0=fit["f0"], vctrl0=fit["vctrl0"], kvco=fit["kvco"],
                  kvco2=fit["kvco2"], cvar=cvar, phase0=phase0, tstart=CLOCK_START, tref0=tref0, cycles=cycles,
                  vstart=vstart, vzstart=vzstart)
    _, cpu, t, data = run_deck(corner, "loop_behavioural.sp", name, values, data="settle.txt",
                               columns=SETTLE_COLUMNS, osdi=osdi, timeout=4 * 3600)
    vdd = corner.vdd
    ref, errors = cycle_errors(t, data, vdd, tref0, period)
    if errors.size != cycles + 1:
        raise LoopError(f"{name} run: {errors.size} reference edges where {cycles + 1} were expected")
    figures = settling_figures(errors, period=period)

    # REFERENCE PATH, PFD AND TSPC DELAYS
    sources = tref0 + np.arange(ref.size) * period
    up = measure.crossings(t, data["up"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")[-WINDOW_CYCLES:]
    c480 = measure.crossings(t, data["c480"], vdd / 2, "rise")
    locked = ref[-WINDOW_CYCLES - 1:-1]
    window = (ref[-WINDOW_CYCLES - 1], ref[-1])
    inside = (t >= window[0]) & (t <= window[1])
    start = np.searchsorted(t, pulse_start(ref[0], errors[0]))
    return dict(
        figures,
        errors=errors,
        cycles=cycles,
        reference=reference,
        points=int(t.size),
        ref_path=float(np.mean(ref - sources)),
        pfd_delay=float(np.mean(next_after(up, locked) - locked)),
        tspc_delay=float(np.mean(fb - latest_before(c480, fb))),
        vctrl_start=float(data["vctrl"][start]), vz_start=float(data["vz"][start]),
        vctrl_final=float(np.mean(data["vctrl"][inside])), vz_final=float(np.mean(data["vz"][inside])),
        cpu=cpu)


# PUMP BALANCE

def pulse_widths(t, v, level, start, stop):
    """Width of every pulse of v that rises inside the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise ValueError(f"no pulse rises from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    index = np.searchsorted(falls, rises)
    if np.any(index >= falls.size):
        raise ValueError("a pulse has not fallen by the end of the run")
    return falls[index] - rises


def balance_figures(t, data, vdd, window):
    """Charge per period, fb's lag behind ref at the PFD and the up and down pulse widths in the window."""
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref = ref[(ref >= window[0]) & (ref <= window[1])]
    if ref.size == 0 or fb.size == 0:
        raise LoopError(f"balance run: {ref.size} reference and {fb.size} fb edges in the read window")
    return dict(charge=modelbench.charge_per_period(t, data["pump"], *window),
                lag=float(np.mean(measure.phase_error(ref, fb))),
                up=float(np.mean(pulse_widths(t, data["up"], vdd / 2, *window))),
                dn=float(np.mean(pulse_widths(t, data["dn"], vdd / 2, *window))))


def pump_balance(corner, band, vlock, guess, tspc_delay, icp, capacitance):
    """fb lag at the PFD at which the pump's charge over a period is zero, and the PFD's reset pulse there.

    The search is the model bench's, bracketed from guess with the slope Icp/(Cz + Cp), on runs of
    benches/loop_balance.sp whose offset places fb's clock so that fb lags ref at the PFD by about
    that offset.
    """
    window = (modelbench.FIRST_EDGE + modelbench.BALANCE_SETTLE * T_REF - modelbench.QUIET,
              modelbench.FIRST_EDGE + (modelbench.BALANCE_SETTLE + modelbench.BALANCE_PERIODS) * T_REF
              - modelbench.QUIET)
    runs = {}
    cpu = []

    def ramp(offset):
        values = dict(vlock=vlock, band=band, offset=offset, tfb=tspc_delay, tstop=window[1])
        _, seconds, t, data = run_deck(corner, "loop_balance.sp", f"balance_{len(cpu) + 1}", values,
                                       data="balance.txt", columns=BALANCE_COLUMNS)
        cpu.append(seconds)
        runs[offset] = balance_figures(t, data, corner.vdd, window)
        return runs[offset]["charge"] / capacitance

    (low, ramp_low, high, ramp_high), _ = modelbench.bracket(ramp, guess, icp / capacitance,
                                                             *modelbench.BALANCE_BRACKET)
    offset = low if low == high else modelbench.balance(ramp, low, high, ends=(ramp_low, ramp_high))[0]
    found = runs[offset]
    return dict(lag=found["lag"], pulse=min(found["up"], found["dn"]), runs=len(cpu), cpu=sum(cpu))


# TEN-CYCLE RUNS

def vco_counts(tank_edges, fb_edges):
    """VCO rising edges from each fb rising edge up to the next."""
    tank = measure._increasing("VCO edges", measure._array("VCO edges", tank_edges, minimum=1))
    fb = measure._increasing("fb edges", measure._array("fb edges", fb_edges, minimum=2))
    if tank[0] > fb[0] or tank[-1] < fb[-1]:
        raise ValueError("the VCO edges do not span the fb edges")
    positions = np.searchsorted(tank, fb, side="left")
    return np.diff(positions).astype(int)


def worst_count(counts, expected=DIVIDE):
    """The count furthest from expected; the first one wins a tie."""
    counts = measure._array("counts", counts)
    return int(counts[int(np.argmax(np.abs(counts - expected)))])


def reference_offsets(tank_edges, ref_edges):
    """Time from the latest VCO rising edge to each reference edge."""
    tank = measure._increasing("VCO edges", measure._array("VCO edges", tank_edges))
    ref = measure._array("reference edges", ref_edges)
    return ref - latest_before(tank, ref)


def window_mean(t, v, centre, half):
    grid = np.linspace(centre - half, centre + half, 201)
    return float(np.mean(np.interp(grid, t, v)))


def filter_charge(t, vctrl, vz, cz, cp, start, stop, half):
    """Charge added to the filter between two times, vctrl and vz each averaged over +/- half."""
    before = cz * window_mean(t, vz, start, half) + cp * window_mean(t, vctrl, start, half)
    after = cz * window_mean(t, vz, stop, half) + cp * window_mean(t, vctrl, stop, half)
    return after - before


def correction(charge, start_error):
    """Filter charge, signed so that a positive value reduces the phase error.

    Charge raises vctrl and the VCO frequency, which brings a late fb earlier.
    """
    if start_error == 0:
        raise ValueError("a correction needs a nonzero start error")
    return charge if start_error > 0 else -charge


def ten_cycle_figures(t, data, vdd, fb_first, tref0, cz, cp, lead=0):
    """Counts, phase errors and filter charge over TEN_CYCLES from the step, lead cycles after the first fb edge."""
    tank = measure.crossings(t, data["tank"], 0.0, "rise")
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_all = measure.crossings(t, data["fb"], vdd / 2, "rise")
    fb = fb_all[fb_all >= fb_first + (lead - 0.5) * T_REF][:TEN_CYCLES + 1]
    ref = ref[ref >= tref0 + (lead - 0.25) * T_REF][:TEN_CYCLES]
    if fb.size < TEN_CYCLES + 1 or ref.size < TEN_CYCLES:
        raise LoopError(f"{fb.size} fb and {ref.size} reference edges where {TEN_CYCLES} cycles were expected")
    counts = vco_counts(tank, fb)
    errors = measure.phase_error(ref, fb)

    # The window opens just before the first PFD edge, after the tank's start has kicked vctrl,
    # so it holds pump charge only.
    begin = min(ref[0], fb[0]) - 0.1e-9
    charge = filter_charge(t, data["vctrl"], data["vz"], cz, cp, begin, begin + TEN_CYCLES * T_REF,
                           half=2 / F_TARGET)
    lags = fb_lags(t, data["tank"], fb_all[fb_all >= fb_first - T_REF / 2])
    return dict(counts=counts, errors=errors, charge=charge, correction=correction(charge, errors[0]),
                offsets=reference_offsets(tank, ref), lags=lags, lag_settle=lag_settling(lags, lead),
                power=rail_power(t, data, vdd, ref[0], TEN_CYCLES))


def rail_power(t, data, vdd, start, cycles):
    """Mean power of each supply rail and their sum (total) over whole reference cycles from start (W)."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"power needs a whole number of reference cycles, not {cycles!r}")
    missing = [rail for rail in RAILS if f"i_{rail}" not in data]
    if missing:
        raise LoopError("no supply current for " + ", ".join(missing))
    powers = whole.rail_powers(t, data, vdd, start, start + cycles * T_REF)
    return dict(powers, total=sum(powers.values()))


def held_run(corner, name, release, timeout=3600, **params):
    """One run of the whole-loop deck at the whole run's step options, vctrl held until release."""
    return whole.run(corner.header, corner.netlist, corner.workdir, name, timeout=timeout, tmax=whole.MAX_STEP,
                     holdon=0, xmu=whole.STEP_DAMPING, trtol=whole.STEP_TOLERANCE, release=release, **params)


def ten_cycle_run(corner, name, band, vpreset, vzpreset, fb_edges, ref_path, static_error, step, cz, cp):
    """vctrl held at its preset until half a cycle before fb's edge HOLD_CYCLES, the reference at the
    static phase error against that edge for LEAD_CYCLES, then every edge moved by step (positive
    makes fb later), and TEN_CYCLES from there.

    fb_edges are the final pre-run's first HOLD_CYCLES + 1 fb edges, which these runs repeat up to
    the release, as they hold the same preset in the same deck.
    """
    fb_first, fb_hold = fb_edges[0], fb_edges[HOLD_CYCLES]
    lead = HOLD_CYCLES + LEAD_CYCLES
    tref0 = fb_hold - HOLD_CYCLES * T_REF - static_error - ref_path
    tstop = fb_hold + (LEAD_CYCLES + TEN_CYCLES) * T_REF + EDGE_MARGIN
    t, data, cpu = held_run(corner, name, fb_hold - T_REF / 2, timeout=4 * 3600, band=band, vpreset=vpreset,
                            vzpreset=vzpreset, tref0=tref0, tstop=tstop, refon=1, refheld=lead, refshift=-step)
    fb = measure.crossings(t, data["fb"], corner.vdd / 2, "rise")
    match = start_match(fb, fb_hold)
    return dict(ten_cycle_figures(t, data, corner.vdd, fb_first, tref0, cz, cp, lead=lead), cpu=cpu,
                fb_match=match)


def start_match(fb, fb_hold, limit=START_LIMIT):
    """Time from the pre-run's fb edge HOLD_CYCLES to this run's nearest fb edge; fails beyond limit."""
    fb = np.asarray(fb, dtype=float)
    if fb.size == 0:
        raise LoopError("ten-cycle run: fb has no rising edge")
    nearest = float(fb[int(np.argmin(np.abs(fb - fb_hold)))])
    if abs(nearest - fb_hold) > limit:
        raise LoopError(f"ten-cycle run: fb's edge at the release lies {(nearest - fb_hold) * 1e12:+.1f} ps from "
                        f"the pre-run's, so the divider started differently")
    return nearest - fb_hold


def vctrl_step(frequency, kvco, target=F_TARGET):
    """Change of vctrl that takes the VCO from frequency to target at a slope of kvco (Hz/V)."""
    if not kvco > 0:
        raise ValueError(f"Kvco {kvco:g} Hz/V is not positive")
    return (target - frequency) / kvco


def effective_gain(first, second, kvco, limits=GAIN_RANGE):
    """Slope (Hz/V) between two (vctrl, frequency) readings, held within limits of kvco."""
    (v_first, f_first), (v_second, f_second) = first, second
    if v_second == v_first:
        return kvco
    gain = (f_second - f_first) / (v_second - v_first)
    return min(max(gain, limits[0] * kvco), limits[1] * kvco)


def lock_preset(pre_run, vctrl, vz, kvco, tolerance_ppm=PRE_TOLERANCE_PPM, corrections=PRE_CORRECTIONS):
    """Preset that puts the VCO within tolerance_ppm of F_TARGET, from at most corrections steps.

    pre_run(vctrl, vz) returns a dict with the measured frequency. The first two steps take kvco,
    each later one the slope between the last two readings (effective_gain), which leaves out the
    first reading, whose reference is placed before the divider's lag and the VCO's error are
    known. Returns the last pre-run's dict with its vctrl and vz, and the frequency error (ppm) of
    every pre-run in order.
    """
    runs = []
    slope = kvco
    while True:
        result = pre_run(vctrl, vz)
        error = (result["frequency"] / F_TARGET - 1) * 1e6
        runs.append((vctrl, result["frequency"], error))
        if abs(error) <= tolerance_ppm:
            return dict(result, vctrl=vctrl, vz=vz), [error for _, _, error in runs]
        if len(runs) > corrections:
            errors = ", ".join(f"{error:+.1f}" for _, _, error in runs)
            raise LoopError(f"pre-runs: the VCO is not within {tolerance_ppm:g} ppm after {corrections} "
                            f"corrections ({errors} ppm)")
        if len(runs) >= 3:
            slope = effective_gain(runs[-2][:2], runs[-1][:2], kvco)
        step = vctrl_step(result["frequency"], slope)
        vctrl += step
        vz += step


def pre_run(corner, name, band, vpreset, vzpreset, fb_hold, ref_path, static_error):
    """Whole loop with vctrl held at vpreset throughout; the VCO frequency over the PRE_CYCLES
    reference cycles before fb's edge HOLD_CYCLES.

    The reference runs at the static phase error against fb_hold, the expected time of that edge,
    as in the ten-cycle runs: the hold's switch lets a misplaced reference's pulses move vctrl by
    about 0.06 mV a ps.
    """
    tref0 = fb_hold - HOLD_CYCLES * T_REF - static_error - ref_path
    tstop = fb_hold + EDGE_MARGIN
    t, data, cpu = held_run(corner, name, 2 * tstop, band=band, vpreset=vpreset, vzpreset=vzpreset, tref0=tref0,
                            tstop=tstop, refon=1)
    return dict(pre_run_figures(t, data, corner.vdd), cpu=cpu)


def shifted_edge(edge, step, kvco):
    """An fb edge after a vctrl step, the VCO having run faster by kvco * step since the start."""
    return edge * (1 - kvco * step / F_TARGET)


def first_fb_edge(corner, band, vpreset, vzpreset):
    """fb's first edge with vctrl held and the reference idle."""
    t, data, cpu = held_run(corner, "pre", 2 * FIRST_FB_LIMIT, band=band, vpreset=vpreset, vzpreset=vzpreset,
                            tref0=1e-6, tstop=FIRST_FB_LIMIT, refon=0)
    edges = measure.crossings(t, data["fb"], corner.vdd / 2, "rise")
    if edges.size == 0:
        raise LoopError(f"pre: fb has no rising edge in {FIRST_FB_LIMIT * 1e9:.1f} ns")
    return float(edges[0]), cpu


def pre_run_figures(t, data, vdd, hold=HOLD_CYCLES, cycles=PRE_CYCLES):
    """First hold + 1 fb edges, fb's lag behind the tank at each, and the tank's frequency over the
    cycles before fb's edge hold."""
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    if fb.size < hold + 1:
        raise LoopError(f"pre-run: {fb.size} fb edges by {t[-1] * 1e9:.2f} ns where {hold + 1} are needed")
    fb = fb[:hold + 1]
    return dict(fb_first=float(fb[0]), fb_edges=fb,
                frequency=measure.frequency(t, data["tank"], 0.0, fb[hold - cycles], fb[hold]),
                lags=fb_lags(t, data["tank"], fb))


def fb_lags(t, tank, fb):
    """fb's lag behind the latest rising tank edge, at every fb edge after the tank's first."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    fb = np.asarray(fb, dtype=float)
    fb = fb[fb > edges[0]] if edges.size else fb[:0]
    return fb - latest_before(edges, fb)


def lag_settling(lags, step, tolerance=LAG_SETTLED):
    """Cycles from the first fb edge after which fb's lag stays within tolerance of its value at the step."""
    lags = np.asarray(lags, dtype=float)[:step + 1]
    outside = np.nonzero(np.abs(lags - lags[-1]) > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


def common_drift(late, early):
    """Largest change of the mean of two runs' phase errors from their first cycle (seconds, signed)."""
    late = measure._array("late errors", late)
    early = measure._array("early errors", early)
    if late.size != early.size:
        raise ValueError(f"{late.size} late cycles against {early.size} early cycles")
    drift = (late + early) / 2 - (late[0] + early[0]) / 2
    return float(drift[int(np.argmax(np.abs(drift)))])


# MODEL

def model_parameters(corner, fit, pump, settle, balance, generated_by="sorqclk.loop", span=1.5 * FIT_SPAN):
    """The model of the fitted band at the settling run's reference, its curve span either side of the
    fit's centre; without balance the pump's up and down currents are equal and the PFD's pulse is left out."""
    if not span > 0:
        raise ValueError(f"the model's curve needs a positive span, not {span!r}")
    grid = np.linspace(fit["vctrl0"] - span, fit["vctrl0"] + span, 31)
    parts_run = "settling run and pump balance" if balance is not None else "and settling run"
    parameters = {
        "generated_by": generated_by,
        "run": f"{generated_by}, {corner.name}: VCO fit, pump, filter, {parts_run}, schematic",
        "corner": corner.name,
        "f_ref_hz": settle["reference"],
        "divide": DIVIDE,
        "bands": [{"code": fit["band"], "vctrl_v": grid.tolist(), "f_hz": tuning(fit, grid).tolist()}],
        "pump": [{"band": fit["band"],
                  "icp_a": [(pump[f"iup_code{code}"] + pump[f"idn_code{code}"]) / 2 for code in range(4)]}],
        "r_ohm": pump["r_ohm"],
        "cz_f": pump["cz_f"],
        "cp_f": pump["cp_drawn_f"] + pump["c_vco_f"] + pump["c_rest_f"],
        "loop_delay_s": settle["pfd_delay"] + settle["tspc_delay"],
        "hold_vctrl_v": pump["hold_vctrl_v"],
    }
    if balance is not None:
        parameters.update(pfd_pulse_s=balance["pulse"], pump_balance_s=balance["lag"])
    return parameters


def model_error(model_errors, transistor_errors):
    """Largest per-cycle difference between the model and the transistors, as a share of the start error (%)."""
    model_errors = measure._array("model errors", model_errors)
    transistor_errors = measure._array("transistor errors", transistor_errors)
    if model_errors.size != transistor_errors.size:
        raise ValueError(f"{model_errors.size} model cycles against {transistor_errors.size} transistor cycles")
    step = abs(transistor_errors[0])
    if step == 0:
        raise ValueError("the transistor run starts with no phase error")
    return float(np.max(np.abs(model_errors - transistor_errors)) / step * 100)


def model_response(parameters, band, errors, vctrl_start, vz_start):
    from .model import Loop
    loop = Loop(parameters, band, PUMP_CODE)
    return loop.transient(len(errors), errors[0], vctrl_start, vz_start)["phase_error_s"]


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sorqclk.loop")
    parser.add_argument("--rate2", action="store_true",
                        help=f"fit with the rate capacitor in and run at {F_REF_RATE2 / 1e6:g} MHz (needs --settle-only)")
    parser.add_argument("--settle-only", action="store_true", help="stop after the settling run")
    arguments = parser.parse_args(argv)
    # The pre-runs and ten-cycle runs take the whole loop's deck, which runs at 240 MHz alone.
    if arguments.rate2 and not arguments.settle_only:
        parser.error("--rate2 runs the settling run alone, so it needs --settle-only")
    rate = 1 if arguments.rate2 else 0
    try:
        corner = environment()
        osdi = [phase_model.compile_model()]
    except (LoopError, RuntimeError) as error:
        print(error, file=sys.stderr)
        return 2

    figures = {}
    try:
        # PHASE MODEL FIT
        fitter = Fit(corner, rate)
        fit = fitter.run()
        pump = parts(corner, fit["band"], fit["vlock"], rate)
        figures.update({
            "rate": rate,
            "reference_mhz": REFERENCE[rate] / 1e6,
            "band": fit["band"],
            "fit_f0_ghz": fit["f0"] / 1e9,
            "fit_vctrl0_v": fit["vctrl0"],
            "fit_kvco_mhz_per_v": fit["kvco_lock"] / 1e6,
            "fit_vlock_v": fit["vlock"],
            "fit_runs": fit["runs"],
            "icp_ua": (pump[f"iup_code{PUMP_CODE}"] + pump[f"idn_code{PUMP_CODE}"]) / 2 * 1e6,
            "icp_mismatch_pct": abs(pump[f"iup_code{PUMP_CODE}"] / pump[f"idn_code{PUMP_CODE}"] - 1) * 100,
            "hold_vctrl_v": pump["hold_vctrl_v"],
            "r_kohm": pump["r_ohm"] / 1e3,
            "cz_pf": pump["cz_f"] * 1e12,
            "cp_pf": (pump["cp_drawn_f"] + pump["c_vco_f"] + pump["c_rest_f"]) * 1e12,
            "cvar_pf": pump["c_vco_f"] * 1e12,
            "cpu_vco_s": fitter.cpu,
            "cpu_parts_s": pump["cpu"],
            "cpu_fit_s": fitter.cpu + pump["cpu"],
        })

        # SETTLING RUN
        settle = settling_run(corner, fit, loop_constants(fit, pump), pump["c_vco_f"], osdi, rate)
        figures.update({
            "settle_frequency_error_ppm": settle["frequency_error_ppm"],
            "settle_run_cycles": settle["cycles"],
            "settle_start_vctrl_v": settle["vctrl_start"],
            "settle_start_phase_error_ps": settle["start"] * 1e12,
            "settle_step_ps": settle["step"] * 1e12,
            "static_phase_error_ps": settle["final"] * 1e12,
            "settle_cycles": settle["settle_cycles"],
            "settle_vctrl_v": settle["vctrl_final"],
            "ref_path_delay_ps": settle["ref_path"] * 1e12,
            "pfd_delay_ps": settle["pfd_delay"] * 1e12,
            "settle_time_points": settle["points"],
            "cpu_settle_s": settle["cpu"],
        })
        if arguments.settle_only:
            figures["cpu_s"] = figures["cpu_fit_s"] + figures["cpu_settle_s"]
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        # PUMP BALANCE
        constants = loop_constants(fit, pump)
        balance = pump_balance(corner, fit["band"], settle["vctrl_final"], settle["final"], settle["tspc_delay"],
                               constants["icp"], constants["cz"] + constants["cp"])
        figures.update({
            "pump_balance_ps": balance["lag"] * 1e12,
            "pfd_pulse_ps": balance["pulse"] * 1e12,
            "balance_runs": balance["runs"],
            "cpu_balance_s": balance["cpu"],
        })

        # MODEL STEP RESPONSE
        parameters = model_parameters(corner, fit, pump, settle, balance)
        (corner.workdir / "loop_parameters.json").write_text(json.dumps(parameters, indent=1))
        model = model_response(parameters, fit["band"], settle["errors"], settle["vctrl_start"], settle["vz_start"])
        figures["model_static_phase_error_ps"] = float(np.mean(model[-FINAL_CYCLES:])) * 1e12
        figures["model_error_pct"] = model_error(model, settle["errors"])
        summary = dict(corner=corner.name, band=fit["band"], settle_ps=(settle["errors"] * 1e12).tolist(),
                       model_ps=(np.asarray(model) * 1e12).tolist(),
                       static_phase_error_ps=settle["final"] * 1e12)
        (corner.workdir / "loop_summary.json").write_text(json.dumps(summary, indent=1))

        # PRE-RUNS
        # Every pre-run's error is printed as it comes, so a failed search still shows them. The
        # first places its reference against fb's first edge a whole number of cycles on, so it
        # reads the VCO about 20 ps of fb lag and the preset's frequency error off; each later one
        # against the previous run's edge, moved by the vctrl step.
        fb_first, cpu_first = first_fb_edge(corner, fit["band"], settle["vctrl_final"], settle["vz_final"])
        pre_cpu = []
        edge = [fb_first + HOLD_CYCLES * T_REF, settle["vctrl_final"]]

        def measured(vctrl, vz):
            result = pre_run(corner, f"pre_{len(pre_cpu) + 1}", fit["band"], vctrl, vz,
                             shifted_edge(edge[0], vctrl - edge[1], fit["kvco_lock"]),
                             settle["ref_path"], settle["final"])
            pre_cpu.append(result["cpu"])
            edge[:] = [result["fb_edges"][HOLD_CYCLES], vctrl]
            figures[f"pre_error_{len(pre_cpu) - 1}_ppm"] = (result["frequency"] / F_TARGET - 1) * 1e6
            return result

        preset, _ = lock_preset(measured, settle["vctrl_final"], settle["vz_final"], fit["kvco_lock"])
        figures.update({
            "pre_runs": len(pre_cpu),
            "pre_fb_lag_first_ps": preset["lags"][0] * 1e12,
            "pre_fb_lag_release_ps": preset["lags"][HOLD_CYCLES] * 1e12,
            "pre_vctrl_v": preset["vctrl"],
            "pre_vctrl_shift_mv": (preset["vctrl"] - settle["vctrl_final"]) * 1e3,
        })
        cpu_pre = cpu_first + sum(pre_cpu)

        # TEN CYCLES ON TRANSISTORS
        cp_total = parameters["cp_f"]
        runs = {}
        for name, sign in (("late", 1), ("early", -1)):
            runs[name] = ten_cycle_run(corner, name, fit["band"], preset["vctrl"], preset["vz"],
                                       preset["fb_edges"], settle["ref_path"], settle["final"], sign * TEN_STEP,
                                       pump["cz_f"], cp_total)
        counts = np.concatenate([run["counts"] for run in runs.values()])
        figures.update({
            "hold_cycles": HOLD_CYCLES,
            "lead_cycles": LEAD_CYCLES,
            "ten_fb_match_limit_ps": START_LIMIT * 1e12,
            **{f"ten_fb_match_{name}_ps": run["fb_match"] * 1e12 for name, run in runs.items()},
            **{f"fb_lag_settle_cycles_{name}": run["lag_settle"] for name, run in runs.items()},
            **{f"fb_lag_first_{name}_ps": run["lags"][0] * 1e12 for name, run in runs.items()},
            **{f"fb_lag_step_{name}_ps": run["lags"][HOLD_CYCLES + LEAD_CYCLES] * 1e12 for name, run in runs.items()},
            "ten_common_drift_ps": common_drift(runs["late"]["errors"], runs["early"]["errors"]) * 1e12,
            "vco_cycles_per_reference": worst_count(counts),
            "correction_fc": min(run["correction"] for run in runs.values()) * 1e15,
            **{f"correction_{name}_fc": run["correction"] * 1e15 for name, run in runs.items()},
            **{f"ten_start_error_{name}_ps": run["errors"][0] * 1e12 for name, run in runs.items()},
            **{f"ten_final_error_{name}_ps": run["errors"][-1] * 1e12 for name, run in runs.items()},
            **{f"vco_reference_offset_{name}_ps": run["offsets"][0] * 1e12 for name, run in runs.items()},
            **{f"ten_cycle_power_{rail}_mw": np.mean([run["power"][rail] for run in runs.values()]) * 1e3
               for rail in RAILS},
            "ten_cycle_power_mw": np.mean([run["power"]["total"] for run in runs.values()]) * 1e3,
            **{f"ten_cycle_power_{name}_mw": run["power"]["total"] * 1e3 for name, run in runs.items()},
            "cpu_pre_s": cpu_pre,
            "cpu_ten_s": cpu_pre + sum(run["cpu"] for run in runs.values()),
        })
        summary["ten"] = {name: dict(counts=run["counts"].tolist(), errors_ps=(run["errors"] * 1e12).tolist(),
                                     fb_lag_ps=(run["lags"] * 1e12).tolist(), hold_cycles=HOLD_CYCLES,
                                     lead_cycles=LEAD_CYCLES,
                                     charge_fc=run["charge"] * 1e15) for name, run in runs.items()}
        (corner.workdir / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    except (spice.SimulationError, LoopError, ValueError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(error, file=sys.stderr)
        return 1

    figures["cpu_s"] = figures["cpu_fit_s"] + figures["cpu_settle_s"] + figures["cpu_balance_s"] + figures["cpu_ten_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
