import json
import math
import sys

import numpy as np

from . import loop, phase_model, spice

RATE = 1
F_REF = loop.REFERENCE[RATE]
T_REF = 1 / F_REF
CLK_HZ = 120e6
WINDOW_CYCLES = 64
FIRST_BAND = 4

# RELOCK LENGTH
# The hold-clear write loads the stored codes and clamps for 40 clk cycles, which the run starts
# after: vctrl and vz sit at the clamp's mid-rail when hold is released. Lock wait and detection
# follow, then the window.
LOCK_WAIT_CYCLES = 120
DETECTION_CYCLES = 35

# START PHASE
# The PFD is held in reset under hold while fb runs at the clamp's frequency, so the phase at release
# is that of the write. The run takes fb 0.4 of a reference period off the reference, on the side to
# which the clamp's frequency error drives it, which is near the worst that a tri-state PFD can start
# from and still reads one nearest fb edge for the model's start.
START_FRACTION = 0.4

# MODEL CURVE
# The relock's first pulses swing vctrl far from lock, where the phase model keeps its parabola. The
# model has no pump compliance and stops vctrl at its curve's ends, so the curve ends where the pump's
# current falls away, about 0.2 V from either rail (0.21 to 0.92 V at ss and -40 C).
RAIL_MARGIN = 0.2


class RelockError(RuntimeError):
    pass


def relock_cycles(clk_cycles=LOCK_WAIT_CYCLES + DETECTION_CYCLES, window=WINDOW_CYCLES, clk_hz=CLK_HZ,
                  reference_hz=F_REF):
    """Reference cycles from hold release to the lock flag, rounded up, and the window after them."""
    if clk_cycles < 1 or window < 1 or not clk_hz > 0 or not reference_hz > 0:
        raise ValueError(f"needs positive cycles and clocks, got {clk_cycles!r}, {window!r}, {clk_hz!r}, "
                         f"{reference_hz!r}")
    return math.ceil(clk_cycles / clk_hz * reference_hz - 1e-9) + window


def start_lead(f_clamp, target, period=T_REF, fraction=START_FRACTION):
    """How far the first reference edge leads fb's first edge (s) at release.

    A VCO slow at the clamp makes fb later every cycle, so fb starts late (a positive lead), and a
    fast one starts it early.
    """
    if not f_clamp > 0 or not target > 0 or not period > 0:
        raise ValueError(f"needs positive frequencies and period, got {f_clamp!r}, {target!r}, {period!r}")
    if not 0 < fraction < 0.5:
        raise ValueError(f"start fraction {fraction!r} must lie between 0 and one half")
    return math.copysign(fraction * period, target - f_clamp)


def model_span(centre, vdd, margin=RAIL_MARGIN):
    """Half-width of the model's curve about centre that keeps it margin inside both rails."""
    span = min(centre - margin, vdd - margin - centre)
    if not span > 0:
        raise ValueError(f"centre {centre!r} V leaves no curve {margin} V inside a {vdd!r} V supply")
    return span


def drift_ppm(errors, period=T_REF, window=WINDOW_CYCLES):
    """Frequency error over the last window cycles of a phase error record, signed (ppm, positive when fb
    falls behind, so the VCO runs slow)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window + 1:
        raise ValueError(f"{errors.size} cycles where at least {window + 1} are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the phase error record is not finite")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    return float(errors[-1] - errors[-window - 1]) / (window * period) * 1e6


def main():
    try:
        corner = loop.environment()
        osdi = [phase_model.compile_model()]
    except (loop.LoopError, RuntimeError) as error:
        print(error, file=sys.stderr)
        return 2

    figures = {}
    try:
        # CLAMP
        clamp = loop.parts(corner, FIRST_BAND, corner.vdd / 2, RATE, name="parts_clamp")
        hold = clamp["hold_vctrl_v"]

        # PHASE MODEL OF THE BAND THAT THE SEARCH KEEPS
        fitter = loop.Fit(corner, RATE)
        fit = fitter.run(centre=hold, search=True)
        pump = loop.parts(corner, fit["band"], fit["vlock"], RATE)
        f_clamp = float(loop.tuning(fit, hold))
        figures.update({
            "band": fit["band"],
            "hold_vctrl_v": hold,
            "clamp_frequency_error_ppm": (f_clamp / fitter.target - 1) * 1e6,
            "fit_f0_ghz": fit["f0"] / 1e9,
            "fit_kvco_mhz_per_v": fit["kvco_lock"] / 1e6,
            "fit_vlock_v": fit["vlock"],
            "fit_runs": fit["runs"],
            "icp_ua": (pump[f"iup_code{loop.PUMP_CODE}"] + pump[f"idn_code{loop.PUMP_CODE}"]) / 2 * 1e6,
            "cpu_fit_s": fitter.cpu + clamp["cpu"] + pump["cpu"],
        })

        # RELOCK FROM THE CLAMP
        cycles = relock_cycles()
        lead = start_lead(f_clamp, fitter.target)
        run = loop.behavioural_run(corner, "relock", fit, pump["c_vco_f"], osdi, cycles, lead, hold, hold, rate=RATE)
        transistor = drift_ppm(run["errors"])
        figures.update({
            "relock_cycles": cycles,
            "start_phase_error_ps": run["start"] * 1e12,
            "start_vctrl_v": run["vctrl_start"],
            "final_vctrl_v": run["vctrl_final"],
            "static_phase_error_ps": run["final"] * 1e12,
            "settle_cycles": run["settle_cycles"],
            "frequency_error_ppm": abs(transistor),
            "time_points": run["points"],
            "cpu_relock_s": run["cpu"],
        })

        # MODEL FROM THE SAME STATE
        parameters = loop.model_parameters(corner, fit, pump, run, None, generated_by="sorqclk.relock",
                                           span=model_span(fit["vctrl0"], corner.vdd))
        (corner.workdir / "relock_parameters.json").write_text(json.dumps(parameters, indent=1))
        model = loop.model_response(parameters, fit["band"], run["errors"], run["vctrl_start"], run["vz_start"])
        predicted = drift_ppm(model)
        figures.update({
            "model_frequency_error_ppm": abs(predicted),
            "model_difference_ppm": abs(predicted - transistor),
            "model_error_pct": loop.model_error(model, run["errors"]),
            "model_static_phase_error_ps": float(np.mean(model[-loop.FINAL_CYCLES:])) * 1e12,
        })
        summary = dict(corner=corner.name, band=fit["band"], reference_hz=F_REF, relock_ps=(run["errors"] * 1e12).tolist(),
                       model_ps=(np.asarray(model) * 1e12).tolist())
        (corner.workdir / "relock_summary.json").write_text(json.dumps(summary, indent=1))
    except (spice.SimulationError, loop.LoopError, ValueError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(error, file=sys.stderr)
        return 1

    figures["cpu_s"] = figures["cpu_fit_s"] + figures["cpu_relock_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
