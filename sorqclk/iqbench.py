import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from sorqclk import measure, spice

BENCHES = spice.ROOT / "benches"
SEQUENCER = spice.ROOT / "rtl" / "sorqclk_sequencer.sv"

F_IN = 7.68e9
F_IN_RATE2 = 7.50e9               # second rate, 3.75 GHz I/Q
PERIOD = 2 / F_IN                 # output period
SEQUENCER_CLOCK = 120e6
CODE_RAILS = (0, 31)
CODE_MIDDLE = 16
CODE_LOW = 8
CODE_HIGH = 24
LINEARITY_LIMIT = 1.5             # codes, code 16 off the line through codes 8 and 24
MISMATCH_TOLERANCE = 1e-9         # V, operating-point nodes of two runs of one sample
WINDOW_PERIODS = 3                # measured at the end of each code's segment
WINDOW = WINDOW_PERIODS * PERIOD
STEPS_PER_PERIOD = 30             # time points a tank period at most
RESAMPLE = 2000                   # points an output period for the crossings
# Segment ends: code 16, 8 and 24 in the first run, the kept codes alone in the second
SEGMENTS = dict(t_first=8e-9, t_second=11e-9, tstop=14e-9, common_stop=8e-9, steps=STEPS_PER_PERIOD)
TRIMMED = dict(t_first=6e-9, t_second=6.1e-9, tstop=6e-9, common_stop=6e-9, steps=STEPS_PER_PERIOD)
COLUMNS = ["v(clk_i_p)", "v(clk_i_n)", "v(clk_q_p)", "v(clk_q_n)"]
CHECK_NODES = ["check_bias_core", "check_bias_gate", "check_bias_nbias", "check_idiq", "check_idiv1",
               "check_master_tail", "check_slave_tail"]


class IqError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    seed: int
    workdir: Path
    header: str
    netlist: str
    f_in: float = F_IN

    @property
    def period(self):
        return 2 / self.f_in


def environment(f_in=F_IN):
    env = spice.signoff_inputs(["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"],
                               IqError)
    try:
        vdd = float(env["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError as error:
        raise IqError(f"signoff environment unreadable: {error}") from None
    return Corner(env["SIGNOFF_CORNER"], vdd, seed, Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"],
                  env["SIGNOFF_NETLIST"], f_in)


# SEQUENCER TRIM SEARCH

def settle_cycles(path=SEQUENCER):
    """TRIM_SETTLE_CYCLES as the sequencer RTL declares it."""
    match = re.search(r"parameter\s+int\s+TRIM_SETTLE_CYCLES\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise IqError(f"{path}: no TRIM_SETTLE_CYCLES parameter")
    return int(match.group(1))


def sequencer_trim(output):
    """Codes that the sequencer's duty trim reaches: (straight, swapped, kept, failed).

    output(code, swapped) is the detector's latched decision for a trial code. The search tries each
    bit from bit 4 down and keeps it when the decision, flipped back during the swapped run, is high,
    because a higher code lowers the duty. The kept code is the mean of both runs, rounded up.
    """
    results = []
    for swapped in (False, True):
        code = 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            if bool(output(trial, swapped)) != swapped:
                code = trial
        results.append(code)
    straight, swapped = results
    kept = (straight + swapped + 1) >> 1
    return straight, swapped, kept, any(code in CODE_RAILS for code in results)


def detector(level, flip_straight, flip_swapped):
    """Decision of a detector whose input difference (in_p - in_n) follows level(code).

    The comparator's output is high when its averaged input a - b is above its flip point, and the
    swap feeds it -level(code).
    """
    def output(code, swapped):
        difference = -level(code) if swapped else level(code)
        return difference > (flip_swapped if swapped else flip_straight)
    return output


def fitted_line(low, high, code_low=CODE_LOW, code_high=CODE_HIGH):
    slope = (high - low) / (code_high - code_low)
    return slope, lambda code: low + slope * (code - code_low)


# WAVEFORMS

def outputs(folder):
    t, data = measure.read_wrdata(folder / "outputs.txt", COLUMNS)
    return t, data["v(clk_i_p)"] - data["v(clk_i_n)"], data["v(clk_q_p)"] - data["v(clk_q_n)"]


def resampled(t, signals, window, points_per_period=RESAMPLE, period=PERIOD):
    """The signals through a cubic spline on a fine uniform grid over the window.

    At 30 points a tank period, linear interpolation between the simulator's time points put the
    spacing 0.016 ps off a run at 100 points (slow sample 17), and the spline 0.009 ps.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 4 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite, strictly increasing and at least 4 points long")
    start, stop = window
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError(f"window {start:g} .. {stop:g} lies outside the data {t[0]:g} .. {t[-1]:g}")
    start, stop = max(start, t[0]), min(stop, t[-1])
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    last = min(int(np.searchsorted(t, stop, side="right")) + 3, t.size)
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / period * points_per_period)) + 1)
    out = []
    for v in signals:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError("a signal does not match the time points or holds NaN or infinite values")
        out.append(CubicSpline(t[first:last], v[first:last])(grid))
    return grid, out


def code_figures(t, v_i, v_q, t_stop, spacing=False, period=PERIOD):
    """Duty and mean differential output of I and Q over the last whole periods before t_stop."""
    window = (t_stop - WINDOW_PERIODS * period - period / 8, t_stop)
    t, (v_i, v_q) = resampled(t, (v_i, v_q), window, period=period)
    measure.check_division(t, v_i, period, window, "I")
    measure.check_division(t, v_q, period, window, "Q")
    values = {
        "duty_i": 100 * measure.duty(t, v_i, 0.0, window),
        "duty_q": 100 * measure.duty(t, v_q, 0.0, window),
        "level_i": measure.period_mean(t, v_i, window),
        "level_q": measure.period_mean(t, v_q, window),
    }
    if spacing:
        values["spacing_rise"], values["spacing_fall"] = measure.iq_spacing(t, v_i, v_q, period, window)
    return values


def mismatch_check(log):
    values = spice.figures(log)
    missing = [name for name in CHECK_NODES if name not in values]
    if missing:
        raise IqError("the run printed no mismatch check for " + ", ".join(missing))
    return {name: values[name] for name in CHECK_NODES}


def same_mismatch(first, second):
    worst = max(abs(first[name] - second[name]) for name in CHECK_NODES)
    if worst > MISMATCH_TOLERANCE:
        raise IqError(f"the two runs of the sample differ by {worst:.3g} V at an operating-point node, "
                      "so their mismatch is not the same")
    return worst


# SHORT RUNS OF ONE SAMPLE

def thresholds(values):
    """Flip points of both detectors, straight and swapped, in V, from a log's figures."""
    undecided = values.get("comparator_undecided")
    if undecided is None:
        raise IqError("the threshold search printed no count of undecided comparators")
    if undecided != 0:
        raise IqError(f"{undecided:g} threshold decisions were at neither rail when read")
    flips = {}
    for side in ("i", "q"):
        for mode in ("straight", "swapped"):
            found = values.get(f"comparator_found_{side}_{mode}")
            flip = values.get(f"comparator_flip_{side}_{mode}_mv")
            if found is None or flip is None:
                raise IqError(f"no {mode} threshold of the {side.upper()} detector in the log")
            if found != 1:
                raise IqError(f"the {side.upper()} detector's {mode} threshold lies outside the bisected span")
            flips[side, mode] = flip / 1000
    return flips


def characterise(corner):
    folder = corner.workdir / "characterise"
    log, cpu = spice.run_deck(BENCHES / "iq_sample.sp", corner.header, corner.netlist, folder,
                              values=dict(SEGMENTS, f_in=corner.f_in), timeout=1200)
    values = spice.figures(log)
    t, v_i, v_q = outputs(folder)
    codes = {
        CODE_MIDDLE: code_figures(t, v_i, v_q, SEGMENTS["t_first"], spacing=True, period=corner.period),
        CODE_LOW: code_figures(t, v_i, v_q, SEGMENTS["t_second"], period=corner.period),
        CODE_HIGH: code_figures(t, v_i, v_q, SEGMENTS["tstop"], period=corner.period),
    }
    return dict(codes=codes, flips=thresholds(values), check=mismatch_check(log), cpu=cpu)


def computed_codes(result):
    """The search's codes on each side from the fitted lines, with the fit's figures."""
    codes = result["codes"]
    sides = {}
    for side in ("i", "q"):
        slope, level = fitted_line(codes[CODE_LOW][f"level_{side}"], codes[CODE_HIGH][f"level_{side}"])
        if slope >= 0:
            raise IqError(f"the {side.upper()} output does not fall with the code (slope {slope:.3g} V a code)")
        off_line = (codes[CODE_MIDDLE][f"level_{side}"] - level(CODE_MIDDLE)) / abs(slope)
        if abs(off_line) > LINEARITY_LIMIT:
            raise IqError(f"the {side.upper()} output at code 16 is {off_line:.2f} codes off the line through "
                          f"codes 8 and 24, beyond {LINEARITY_LIMIT}")
        duty_step = (codes[CODE_HIGH][f"duty_{side}"] - codes[CODE_LOW][f"duty_{side}"]) / (CODE_HIGH - CODE_LOW)
        output = detector(level, result["flips"][side, "straight"], result["flips"][side, "swapped"])
        straight, swapped, kept, failed = sequencer_trim(output)
        sides[side] = dict(straight=straight, swapped=swapped, kept=kept, failed=failed, slope=slope,
                           off_line=off_line, duty_step=duty_step)
    return sides


def trimmed(corner, name, code_i, code_q):
    """Duty of I and Q with both codes held from the start; returns (duty_i, duty_q, check, cpu)."""
    folder = corner.workdir / name
    values = dict(TRIMMED, bisections=0, f_in=corner.f_in)
    for segment in ("first", "second", "third"):
        values[f"code_{segment}_i"] = code_i
        values[f"code_{segment}_q"] = code_q
    log, cpu = spice.run_deck(BENCHES / "iq_sample.sp", corner.header, corner.netlist, folder,
                              values=values, timeout=1200)
    t, v_i, v_q = outputs(folder)
    figures = code_figures(t, v_i, v_q, TRIMMED["t_first"], period=corner.period)
    return figures["duty_i"], figures["duty_q"], mismatch_check(log), cpu


def furthest(duty_i, duty_q):
    """The duty, in %, that lies further from 50 %."""
    return measure.worst([duty_i, duty_q], key=lambda value: abs(value - 50))


def spacing_error(rise, fall):
    """Magnitude of the larger of the rising and falling spacing errors."""
    return abs(measure.worst([rise, fall]))


def sample(corner):
    figures = {}
    result = characterise(corner)
    middle = result["codes"][CODE_MIDDLE]
    figures["spacing_error_ps"] = spacing_error(middle["spacing_rise"], middle["spacing_fall"]) * 1e12
    figures["spacing_rise_ps"] = middle["spacing_rise"] * 1e12
    figures["spacing_fall_ps"] = middle["spacing_fall"] * 1e12
    for code in (CODE_MIDDLE, CODE_LOW, CODE_HIGH):
        for side in ("i", "q"):
            figures[f"duty_{side}_code{code}_pct"] = result["codes"][code][f"duty_{side}"]
            figures[f"level_{side}_code{code}_mv"] = result["codes"][code][f"level_{side}"] * 1e3
    for (side, mode), flip in result["flips"].items():
        figures[f"threshold_{side}_{mode}_mv"] = flip * 1e3

    sides = computed_codes(result)
    for side, values in sides.items():
        figures[f"code_{side}"] = values["kept"]
        figures[f"code_{side}_straight"] = values["straight"]
        figures[f"code_{side}_swapped"] = values["swapped"]
        figures[f"code_{side}_at_rail"] = int(values["failed"])
        figures[f"duty_step_{side}_pct"] = values["duty_step"]
        figures[f"level_step_{side}_mv"] = values["slope"] * 1e3
        figures[f"fit_error_{side}_codes"] = values["off_line"]

    duty_i, duty_q, check, cpu = trimmed(corner, "trimmed", sides["i"]["kept"], sides["q"]["kept"])
    figures["mismatch_check_v"] = same_mismatch(result["check"], check)
    figures["duty_i_pct"] = duty_i
    figures["duty_q_pct"] = duty_q
    figures["duty_pct"] = furthest(duty_i, duty_q)
    figures["cpu_characterise_s"] = result["cpu"]
    figures["cpu_trimmed_s"] = cpu
    figures["cpu_s"] = result["cpu"] + cpu
    return figures, result, sides


# CLOSED SEARCH

def closed_search(corner):
    """The sequencer's search on transistors in one run; returns the codes and decisions."""
    folder = corner.workdir / "search"
    cycle = 1 / SEQUENCER_CLOCK
    log, cpu = spice.run_deck(BENCHES / "iq_search.sp", corner.header, corner.netlist, folder,
                              values=dict(cycle=cycle, settle=settle_cycles(), f_in=corner.f_in), timeout=6 * 3600)
    values = spice.figures(log)
    names = ["search_code_i_straight", "search_code_q_straight", "search_code_i_swapped", "search_code_q_swapped",
             "search_code_i", "search_code_q"]
    missing = [name for name in names if name not in values]
    if missing:
        raise IqError("the closed search printed no " + ", ".join(missing))
    return {name: int(round(values[name])) for name in names}, mismatch_check(log), cpu


def search(corner):
    figures, result, sides = sample(corner)
    closed, check, cpu = closed_search(corner)
    figures["search_mismatch_check_v"] = same_mismatch(result["check"], check)
    figures.update({name: float(value) for name, value in closed.items()})
    figures["cpu_search_s"] = cpu
    if (closed["search_code_i"], closed["search_code_q"]) == (sides["i"]["kept"], sides["q"]["kept"]):
        figures["search_duty_i_pct"] = figures["duty_i_pct"]
        figures["search_duty_q_pct"] = figures["duty_q_pct"]
    else:
        duty_i, duty_q, check, cpu_duty = trimmed(corner, "search_trimmed", closed["search_code_i"],
                                                  closed["search_code_q"])
        same_mismatch(result["check"], check)
        figures["search_duty_i_pct"] = duty_i
        figures["search_duty_q_pct"] = duty_q
        figures["cpu_search_s"] += cpu_duty
    figures["search_duty_pct"] = furthest(figures["search_duty_i_pct"], figures["search_duty_q_pct"])
    record = dict(corner=corner.name, seed=corner.seed, figures=figures)
    (corner.workdir / "iq_search.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sorqclk.iqbench")
    parser.add_argument("--search", action="store_true", help="also run the closed trim search on transistors")
    parser.add_argument("--rate2", action="store_true",
                        help=f"drive div_iq at the second rate's {F_IN_RATE2 / 1e9:.2f} GHz instead of {F_IN / 1e9:.2f} GHz")
    arguments = parser.parse_args(argv)
    try:
        corner = environment(F_IN_RATE2 if arguments.rate2 else F_IN)
    except IqError as error:
        print(error, file=sys.stderr)
        return 2
    try:
        figures = search(corner) if arguments.search else sample(corner)[0]
    except (spice.SimulationError, IqError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    figures["f_in_ghz"] = corner.f_in / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
