import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, phase_model, spice, whole

F_REF = 240e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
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

# TEN-CYCLE RUNS
# The pre-run and both runs take the whole-loop run's step options, like the VCO fit.
TEN_CYCLES = 10
TEN_STEP = 50e-12
PRE_RUN = 9e-9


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
    """VCO and divider chain runs at one corner."""

    def __init__(self, corner):
        self.corner = corner
        self.points = {}
        self.cpu = 0.0

    def vco_run(self, name, band, vtune, tstop):
        _, cpu, t, data = run_deck(self.corner, "loop_vco.sp", name, dict(band=band, vtune=vtune, tstop=tstop),
                                   data="vco.txt", columns=VCO_COLUMNS)
        self.cpu += cpu
        return t, data

    def frequency(self, band, vtune):
        key = (band, round(vtune, 6))
        if key not in self.points:
            t, data = self.vco_run(f"vco_b{band}_{round(vtune * 1000):d}mv", band, vtune, VCO_RUN)
            self.points[key] = measure.frequency(t, data["tank"], 0.0, VCO_START, VCO_RUN - 20e-12)
        return self.points[key]

    def run(self):
        mid = self.corner.vdd / 2
        low, high = bracket(lambda band: self.frequency(band, mid))
        reach_low = mid + FIT_SPAN * (F_TARGET - self.frequency(low, mid)) / (
            self.frequency(low, mid + FIT_SPAN) - self.frequency(low, mid))
        reach_high = mid - FIT_SPAN * (self.frequency(high, mid) - F_TARGET) / (
            self.frequency(high, mid) - self.frequency(high, mid - FIT_SPAN))
        band = low if abs(reach_low - mid) <= abs(reach_high - mid) else high
        points = [(v, self.frequency(band, v)) for v in (mid - FIT_SPAN, mid, mid + FIT_SPAN)]
        f0, kvco, kvco2 = parabola(points)
        vlock = mid + parabola_root(f0, kvco, kvco2, F_TARGET)
        return dict(band=band, vctrl0=mid, f0=f0, kvco=kvco, kvco2=kvco2, vlock=vlock,
                    kvco_lock=kvco + 2 * kvco2 * (vlock - mid), runs=len(self.points))


def tuning(fit, v):
    dv = np.asarray(v, dtype=float) - fit["vctrl0"]
    return fit["f0"] + fit["kvco"] * dv + fit["kvco2"] * dv ** 2


# PUMP, CLAMP AND FILTER

def parts(corner, band, vtune):
    log, cpu, _, _ = run_deck(corner, "loop_parts.sp", "parts", dict(band=band, vtune=vtune))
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

def cycle_errors(t, data, vdd, start):
    """Phase error (fb minus ref) at every reference edge at the PFD from time start on."""
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref = ref[ref >= start]
    fb = fb[fb >= start - T_REF / 2]
    if ref.size < 2 or fb.size < 2:
        raise LoopError(f"{ref.size} reference and {fb.size} fb edges after {start * 1e9:.2f} ns")
    return ref, measure.phase_error(ref, fb)


def settling_figures(errors, window=WINDOW_CYCLES, final_cycles=FINAL_CYCLES, settled=SETTLED_PS * 1e-12):
    """Start, final and settling figures of a per-cycle phase error record (seconds)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window + 1:
        raise LoopError(f"{errors.size} cycles where at least {window + 1} are needed")
    final = float(np.mean(errors[-final_cycles:]))
    drift = float(errors[-1] - errors[-window - 1])
    outside = np.nonzero(np.abs(errors - final) > settled)[0]
    return dict(start=float(errors[0]), final=final,
                frequency_error_ppm=abs(drift) / (window * T_REF) * 1e6,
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
    return whole.settle_needed(start_error=step, share=share, **constants) + window


def check_step(start, final, floor=STEP_FLOOR, limit=STEP_LIMIT):
    """Phase step of the settling run from its measured start and final errors; fails outside floor to limit."""
    step = start - final
    if not floor <= step <= limit:
        raise LoopError(f"settling run: the phase step is {step * 1e12:.1f} ps, outside the "
                        f"{floor * 1e12:.0f} to {limit * 1e12:.0f} ps it is sized for")
    return step


def settling_run(corner, fit, constants, cvar, osdi):
    vlock = fit["vlock"]
    f_lock = float(tuning(fit, vlock))
    # The clock starts a quarter cycle before its first rising edge, in the middle of a low half.
    cycles_480 = f_lock / (DIVIDE / 2) * CLOCK_START
    phase0 = -2 * math.pi * (cycles_480 - math.floor(cycles_480) + 0.25)
    first_fb = CLOCK_START + 0.25 * (DIVIDE / 2) / f_lock + TSPC_DELAY_GUESS
    tref0 = first_fb - START_STEP - REF_PATH_GUESS
    cycles = settle_length(constants)
    values = dict(band=fit["band"], f0=fit["f0"], vctrl0=fit["vctrl0"], kvco=fit["kvco"], kvco2=fit["kvco2"],
                  cvar=cvar, phase0=phase0, tstart=CLOCK_START, tref0=tref0, cycles=cycles, vstart=vlock, vzstart=vlock)
    _, cpu, t, data = run_deck(corner, "loop_behavioural.sp", "settle", values, data="settle.txt",
                               columns=SETTLE_COLUMNS, osdi=osdi, timeout=4 * 3600)
    vdd = corner.vdd
    ref, errors = cycle_errors(t, data, vdd, tref0)
    if errors.size != cycles + 1:
        raise LoopError(f"settling run: {errors.size} reference edges where {cycles + 1} were expected")
    figures = settling_figures(errors)
    step = check_step(figures["start"], figures["final"])

    # REFERENCE PATH, PFD AND TSPC DELAYS
    sources = tref0 + np.arange(ref.size) * T_REF
    up = measure.crossings(t, data["up"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")[-WINDOW_CYCLES:]
    c480 = measure.crossings(t, data["c480"], vdd / 2, "rise")
    locked = ref[-WINDOW_CYCLES - 1:-1]
    window = (ref[-WINDOW_CYCLES - 1], ref[-1])
    inside = (t >= window[0]) & (t <= window[1])
    start = np.searchsorted(t, ref[0])
    return dict(
        figures,
        errors=errors,
        step=step,
        cycles=cycles,
        ref_path=float(np.mean(ref - sources)),
        pfd_delay=float(np.mean(next_after(up, locked) - locked)),
        tspc_delay=float(np.mean(fb - latest_before(c480, fb))),
        vctrl_start=float(data["vctrl"][start]), vz_start=float(data["vz"][start]),
        vctrl_final=float(np.mean(data["vctrl"][inside])), vz_final=float(np.mean(data["vz"][inside])),
        cpu=cpu)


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


def ten_cycle_figures(t, data, vdd, fb_first, tref0, cz, cp):
    """Counts, phase errors and filter charge over TEN_CYCLES from the first fb edge."""
    tank = measure.crossings(t, data["tank"], 0.0, "rise")
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    fb = fb[fb >= fb_first - T_REF / 2][:TEN_CYCLES + 1]
    ref = ref[ref >= tref0][:TEN_CYCLES]
    if fb.size < TEN_CYCLES + 1 or ref.size < TEN_CYCLES:
        raise LoopError(f"{fb.size} fb and {ref.size} reference edges where {TEN_CYCLES} cycles were expected")
    counts = vco_counts(tank, fb)
    errors = measure.phase_error(ref, fb)

    # The window opens just before the first PFD edge, after the tank's start has kicked vctrl,
    # so it holds pump charge only.
    begin = min(ref[0], fb[0]) - 0.1e-9
    charge = filter_charge(t, data["vctrl"], data["vz"], cz, cp, begin, begin + TEN_CYCLES * T_REF,
                           half=2 / F_TARGET)
    return dict(counts=counts, errors=errors, charge=charge, correction=correction(charge, errors[0]),
                offsets=reference_offsets(tank, ref))


def ten_cycle_run(corner, name, band, vpreset, vzpreset, fb_first, ref_path, start_error, cz, cp):
    tref0 = fb_first - start_error - ref_path
    tstop = fb_first + TEN_CYCLES * T_REF + 0.25e-9
    t, data, cpu = whole.run(corner.header, corner.netlist, corner.workdir, name, timeout=4 * 3600,
                             band=band, vpreset=vpreset, vzpreset=vzpreset, tref0=tref0, tstop=tstop,
                             tmax=whole.MAX_STEP, refon=1, holdon=0, xmu=whole.STEP_DAMPING,
                             trtol=whole.STEP_TOLERANCE)
    return dict(ten_cycle_figures(t, data, corner.vdd, fb_first, tref0, cz, cp), cpu=cpu)


def first_fb_edge(corner, band, vpreset, vzpreset):
    t, data, cpu = whole.run(corner.header, corner.netlist, corner.workdir, "pre", timeout=3600,
                             band=band, vpreset=vpreset, vzpreset=vzpreset, tref0=1e-6, tstop=PRE_RUN,
                             tmax=whole.MAX_STEP, refon=0, holdon=0, xmu=whole.STEP_DAMPING,
                             trtol=whole.STEP_TOLERANCE)
    edges = measure.crossings(t, data["fb"], corner.vdd / 2, "rise")
    if edges.size == 0:
        raise LoopError(f"pre: fb has no rising edge in {PRE_RUN * 1e9:.1f} ns")
    return float(edges[0]), cpu


# MODEL

def model_parameters(corner, fit, pump, settle):
    grid = np.linspace(fit["vctrl0"] - 1.5 * FIT_SPAN, fit["vctrl0"] + 1.5 * FIT_SPAN, 31)
    return {
        "generated_by": "sorqclk.loop",
        "run": f"loop bench, {corner.name}: VCO fit, pump, filter and settling run, schematic",
        "corner": corner.name,
        "f_ref_hz": F_REF,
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

def main():
    try:
        corner = environment()
        osdi = [phase_model.compile_model()]
    except (LoopError, RuntimeError) as error:
        print(error, file=sys.stderr)
        return 2

    figures = {}
    try:
        # PHASE MODEL FIT
        fitter = Fit(corner)
        fit = fitter.run()
        pump = parts(corner, fit["band"], fit["vlock"])
        figures.update({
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
        settle = settling_run(corner, fit, loop_constants(fit, pump), pump["c_vco_f"], osdi)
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
            "cpu_settle_s": settle["cpu"],
        })

        # MODEL STEP RESPONSE
        parameters = model_parameters(corner, fit, pump, settle)
        (corner.workdir / "loop_parameters.json").write_text(json.dumps(parameters, indent=1))
        model = model_response(parameters, fit["band"], settle["errors"], settle["vctrl_start"], settle["vz_start"])
        figures["model_error_pct"] = model_error(model, settle["errors"])
        summary = dict(corner=corner.name, band=fit["band"], settle_ps=(settle["errors"] * 1e12).tolist(),
                       model_ps=(np.asarray(model) * 1e12).tolist(),
                       static_phase_error_ps=settle["final"] * 1e12)
        (corner.workdir / "loop_summary.json").write_text(json.dumps(summary, indent=1))

        # TEN CYCLES ON TRANSISTORS
        cp_total = parameters["cp_f"]
        fb_first, cpu_pre = first_fb_edge(corner, fit["band"], settle["vctrl_final"], settle["vz_final"])
        runs = {}
        for name, sign in (("late", 1), ("early", -1)):
            runs[name] = ten_cycle_run(corner, name, fit["band"], settle["vctrl_final"], settle["vz_final"],
                                       fb_first, settle["ref_path"], settle["final"] + sign * TEN_STEP,
                                       pump["cz_f"], cp_total)
        counts = np.concatenate([run["counts"] for run in runs.values()])
        figures.update({
            "vco_cycles_per_reference": worst_count(counts),
            "correction_fc": min(run["correction"] for run in runs.values()) * 1e15,
            **{f"correction_{name}_fc": run["correction"] * 1e15 for name, run in runs.items()},
            **{f"ten_start_error_{name}_ps": run["errors"][0] * 1e12 for name, run in runs.items()},
            **{f"ten_final_error_{name}_ps": run["errors"][-1] * 1e12 for name, run in runs.items()},
            **{f"vco_reference_offset_{name}_ps": run["offsets"][0] * 1e12 for name, run in runs.items()},
            "cpu_pre_s": cpu_pre,
            "cpu_ten_s": cpu_pre + sum(run["cpu"] for run in runs.values()),
        })
        summary["ten"] = {name: dict(counts=run["counts"].tolist(), errors_ps=(run["errors"] * 1e12).tolist(),
                                     charge_fc=run["charge"] * 1e15) for name, run in runs.items()}
        (corner.workdir / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    except (spice.SimulationError, LoopError, ValueError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(error, file=sys.stderr)
        return 1

    figures["cpu_s"] = figures["cpu_fit_s"] + figures["cpu_settle_s"] + figures["cpu_ten_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
