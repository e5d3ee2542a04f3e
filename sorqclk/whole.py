import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import loopgain, measure, spice

F_REF = 240e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
DECK = spice.ROOT / "benches" / "loop_whole.sp"
CORE = spice.ROOT / "spice" / "sorqclk_core.spice"
PRESET = spice.ROOT / "benches" / "whole_preset.json"

# RUN LENGTH
# The run starts START_ERROR from the locked phase. SETTLE_CYCLES is sized from the loop at the
# plan's constants, whose slowest closed-loop pole is near 1.0 MHz. The drift that the start error
# leaves across the window falls under DRIFT_SHARE of the limit after 15 cycles, but that pole sits
# close to the zero with a small residue, so the settle also spans two of its time constants.
START_ERROR = 11e-12
SETTLE_CYCLES = 75
WINDOW_CYCLES = 64
LIMIT_PPM = 10.0
DRIFT_SHARE = 0.5
LONG_SETTLE_CYCLES = 180
PLAN = dict(icp=230e-6, r=8.8e3, cz=22.8e-12, cp=0.71e-12, kvco_hz_per_v=450e6, divide=DIVIDE)

# TIMING
REF_PATH_DELAY = 82e-12  # reference source to PFD, through the bench's kit buffer
PRE_RUN = 6.5e-9
VCO_START = 0.5e-9
MAX_STEP = 1 / F_TARGET / 30
STEP_DAMPING = 0.49  # xmu; the tank keeps 98 % of the VCO bench's swing, where 0.3 kept 62 %
STEP_TOLERANCE = 100  # trtol; holds nearly every step at MAX_STEP, half the CPU of the default 7
COLUMNS = ["fb", "ref", "vctrl", "vz", "tank", "i_vco", "i_div", "i_ana", "i_dig"]
RAILS = tuple(column[2:] for column in COLUMNS if column.startswith("i_"))
PROGRESS_STEPS = 25  # a line each 4 % of the simulated time, about every 2.5 minutes of the main run


class WholeError(RuntimeError):
    pass


def step_drift_ppm(settle_cycles, start_error=START_ERROR, window_cycles=WINDOW_CYCLES, **constants):
    """Frequency error that a phase step leaves over the window, from the linear loop (ppm)."""
    constants = dict(PLAN, **constants)
    t = np.arange(settle_cycles + window_cycles + 1) * T_REF
    error = loopgain.phase_step_error(t, **constants)
    drift = start_error * (error[settle_cycles + window_cycles] - error[settle_cycles])
    return abs(drift) / (window_cycles * T_REF) * 1e6


def settle_needed(start_error=START_ERROR, horizon=400, share=DRIFT_SHARE, **constants):
    """Fewest settle cycles after which no longer settle leaves more than share of the limit."""
    allowed = share * LIMIT_PPM
    over = [n for n in range(horizon) if step_drift_ppm(n, start_error, **constants) > allowed]
    return over[-1] + 1 if over else 0


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise WholeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def load_preset(path=PRESET):
    preset = json.loads(Path(path).read_text())
    for key in ("band", "vctrl", "vz", "locked_phase_error"):
        if key not in preset:
            raise WholeError(f"{path}: no {key}")
    return preset


class Progress:
    """Prints the simulated time against the run's end at each of PROGRESS_STEPS equal steps."""

    def __init__(self, name, stop, steps=PROGRESS_STEPS, stream=sys.stderr):
        if not stop > 0 or steps < 1:
            raise ValueError(f"progress needs a positive end time and at least one step, got {stop!r}, {steps!r}")
        self.name, self.stop, self.steps, self.stream = name, stop, steps, stream
        self.reached = 0
        self.start = time.monotonic()

    def __call__(self, simulated):
        step = min(int(simulated / self.stop * self.steps), self.steps)
        if step <= self.reached:
            return
        self.reached = step
        minutes = (time.monotonic() - self.start) / 60
        print(f"progress {self.name}: {simulated * 1e9:.1f} of {self.stop * 1e9:.1f} ns simulated "
              f"({100 * step / self.steps:.0f} %), {minutes:.1f} min", file=self.stream, flush=True)


def run(header, netlist, workdir, name, timeout=5 * 3600, progress=None, **params):
    """One run of the whole-loop deck with the core; returns its columns and CPU time.

    progress, if given, is called with the simulated time as ngspice reports it.
    """
    folder = Path(workdir) / name
    params.setdefault("xmu", STEP_DAMPING)
    params.setdefault("trtol", 7)  # ngspice's own
    params.setdefault("refheld", 0)
    params.setdefault("refshift", 0)
    params.setdefault("release", 0)
    params.setdefault("rate", 0)
    _, cpu = spice.run_deck(DECK, header, netlist + f"\n.include {CORE}\n", folder, params=params, timeout=timeout,
                            progress=progress)
    t, columns = measure.read_wrdata(folder / "loop.txt", COLUMNS)
    return t, columns, cpu


def first_fb_edge(header, netlist, workdir, preset, vdd):
    """Ref idle: the first fb edge, which the reference is then placed against."""
    t, data, cpu = run(header, netlist, workdir, "pre", band=preset["band"], vpreset=preset["vctrl"],
                       vzpreset=preset["vz"], tref0=1e-6, tstop=PRE_RUN, tmax=MAX_STEP, trtol=STEP_TOLERANCE,
                       refon=0, holdon=0)
    edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    if len(edges) == 0:
        raise WholeError(f"pre: fb has no rising edge in {PRE_RUN * 1e9:.1f} ns")
    if edges[0] - VCO_START < 0.5e-9:
        raise WholeError(f"pre: the first fb edge at {edges[0] * 1e9:.2f} ns leaves no time to time the VCO")
    free = measure.frequency(t, data["tank"], 0.0, VCO_START, edges[0] - 20e-12)
    return float(edges[0]), free, cpu


def tank_swing(t, tank, t_start, t_stop):
    """Differential peak swing: half the peak-to-peak of each whole tank cycle in the window, averaged."""
    rises = measure.crossings(t, tank, 0.0, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} tank cycles start in the window, needs 2")
    bounds = np.searchsorted(t, rises)
    return float(np.mean([np.ptp(tank[start:stop]) / 2 for start, stop in zip(bounds[:-1], bounds[1:])]))


def rail_powers(t, data, vdd, t_start, t_stop):
    """Mean power of each supply rail over a window (W), from the deck's supply-source currents."""
    return {rail: measure.supply_power(t, data[f"i_{rail}"], vdd, t_start, t_stop) for rail in RAILS}


def lock_figures(t, data, vdd, preset, cycles):
    """Figures over the last WINDOW_CYCLES of a run of the given length from the first reference edge."""
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    if len(ref_edges) < cycles:
        raise WholeError(f"{len(ref_edges)} reference edges where {cycles} were expected")
    errors = measure.phase_error(ref_edges, fb_edges)
    window = (ref_edges[cycles - WINDOW_CYCLES - 1], ref_edges[cycles - 1])
    inside = (t >= window[0]) & (t <= window[1])
    f_vco = measure.frequency(t, data["tank"], 0.0, *window)
    powers = {name: value * 1e3 for name, value in rail_powers(t, data, vdd, *window).items()}
    return {
        "frequency_error_ppm": abs(f_vco / F_TARGET - 1) * 1e6,
        "swing_v": tank_swing(t, data["tank"], *window),
        "power_mw": sum(powers.values()),
        **{f"power_{name}_mw": value for name, value in powers.items()},
        "start_error_ps": (float(errors[0]) - preset["locked_phase_error"]) * 1e12,
        "initial_phase_error_ps": float(errors[0]) * 1e12,
        "final_phase_error_ps": float(np.mean(errors[cycles - 16:cycles])) * 1e12,
        "vctrl_final_v": float(np.mean(data["vctrl"][inside])),
        "vz_final_v": float(np.mean(data["vz"][inside])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole loop on transistors at tt.")
    parser.add_argument("--settle", action="store_true",
                        help=f"long settle of {LONG_SETTLE_CYCLES} reference cycles that makes the preset")
    args = parser.parse_args(argv)
    try:
        env = environment()
        preset = load_preset()
    except (WholeError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 2
    corner = env["SIGNOFF_CORNER"]
    if corner != "tt":
        print(f"the whole loop on transistors runs at tt only, not at {corner}", file=sys.stderr)
        return 2

    vdd = float(env["SIGNOFF_VDD"])
    workdir = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    settle = LONG_SETTLE_CYCLES - WINDOW_CYCLES if args.settle else SETTLE_CYCLES
    cycles = settle + WINDOW_CYCLES + 1

    try:
        fb_first, f_free, cpu_pre = first_fb_edge(header, netlist, workdir, preset, vdd)

        # MAIN RUN
        # The reference reaches the PFD so that fb is START_ERROR later than in lock.
        offset = preset["locked_phase_error"] + START_ERROR
        tref0 = fb_first - offset - REF_PATH_DELAY
        tstop = tref0 + REF_PATH_DELAY + (cycles - 0.5) * T_REF
        t, data, cpu = run(header, netlist, workdir, "main", progress=Progress("main", tstop),
                           band=preset["band"], vpreset=preset["vctrl"], vzpreset=preset["vz"], tref0=tref0,
                           tstop=tstop, tmax=MAX_STEP, trtol=STEP_TOLERANCE, refon=1, holdon=0)
        figures = lock_figures(t, data, vdd, preset, cycles)
    except (spice.SimulationError, WholeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    figures.update({
        "settle_cycles": settle,
        "vctrl_preset_v": preset["vctrl"],
        "vco_free_ghz": f_free / 1e9,
        "cpu_s": cpu_pre + cpu,
        "simulated_ns": tstop * 1e9,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (workdir / "whole_summary.json").write_text(json.dumps(dict(figures, band=preset["band"]), indent=1))

    if args.settle:
        made = {
            "generated_by": "make whole-preset (sorqclk.whole --settle)",
            "run": f"{LONG_SETTLE_CYCLES} reference cycles of benches/loop_whole.sp at tt, "
                   f"from the preset before it and {START_ERROR * 1e12:.0f} ps",
            "band": preset["band"],
            "vctrl": round(figures["vctrl_final_v"], 6),
            "vz": round(figures["vz_final_v"], 6),
            "locked_phase_error": round(figures["final_phase_error_ps"] * 1e-12, 15),
            "frequency_error_ppm": round(figures["frequency_error_ppm"], 3),
        }
        (workdir / "whole_preset.json").write_text(json.dumps(made, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
