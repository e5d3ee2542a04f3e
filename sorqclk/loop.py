import json
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

F_REF = 240e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
T_REF = 1 / F_REF
DECK = spice.ROOT / "benches" / "loop_whole.sp"
CORE = spice.ROOT / "spice" / "sorqclk_core.spice"

# PRESET
# A step costs about 20 ms here, so the run starts near lock: vctrl and vz at the lock voltage that
# an earlier run of this bench settled to (0.5766 V in band 4, from 0.5687 V and 50 ps), and fb
# a few ps late at the first PFD edge. In lock fb leads ref by about 5 ps.
PRESET_BAND = 4
PRESET_VCTRL = 0.5766
PHASE_ERROR = 2e-12  # fb late at the first PFD edge
REF_PATH_DELAY = 82e-12  # reference source to PFD, through the bench's kit buffer
SETTLE_CYCLES = 48
WINDOW_CYCLES = 64
PRE_RUN = 3.5e-9
VCO_START = 0.5e-9
MAX_STEP = 1 / F_TARGET / 30
COLUMNS = ["fb", "ref", "vctrl", "tank", "i_vco", "i_div", "i_ana", "i_dig"]


class LoopError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def run(header, netlist, workdir, name, **params):
    """One run of the loop deck with the given parameters; returns its columns and CPU time."""
    lines = [header] + [f".param {key}={float(value):.12g}" for key, value in params.items()]
    deck = spice.assemble(DECK.read_text(), "\n".join(lines) + "\n", netlist)
    folder = Path(workdir) / name
    log, cpu = spice.run_ngspice(deck, folder, name, timeout=3 * 3600)
    t, columns = measure.read_wrdata(folder / "loop.txt", COLUMNS)
    return t, columns, cpu


def pre_run(header, netlist, workdir, name, vpreset, vdd):
    """Ref idle: the VCO frequency before the first fb edge, and that edge's time."""
    t, data, cpu = run(header, netlist, workdir, name, band=PRESET_BAND, vpreset=vpreset,
                       tref0=1e-6, tstop=PRE_RUN, tmax=MAX_STEP, refon=0, holdon=0)
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    if len(fb_edges) == 0:
        raise LoopError(f"{name}: fb has no rising edge in {PRE_RUN * 1e9:.1f} ns")
    # The first fb edge starts the pump, so the tank is timed before it
    stop = fb_edges[0] - 20e-12
    if stop - VCO_START < 0.5e-9:
        raise LoopError(f"{name}: the first fb edge at {fb_edges[0] * 1e9:.2f} ns leaves no time to time the VCO")
    frequency = measure.frequency(t, data["tank"], 0.0, VCO_START, stop)
    return frequency, float(fb_edges[0]), cpu


def main():
    try:
        env = environment()
    except LoopError as error:
        print(error, file=sys.stderr)
        return 2
    corner = env["SIGNOFF_CORNER"]
    if corner != "tt":
        print(f"note: the whole loop on transistors runs at tt only; nothing is simulated at {corner}")
        return 0

    vdd = spice.CORNERS[corner]["vdd"]
    workdir = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text() + f"\n.include {CORE}\n"

    try:
        # PRE-RUN: the first fb edge with ref idle
        f_free, fb_first, cpu_pre = pre_run(header, netlist, workdir, "pre", PRESET_VCTRL, vdd)

        # MAIN RUN: ref reaches the PFD the phase error ahead of the first fb edge
        tref0 = fb_first - PHASE_ERROR - REF_PATH_DELAY
        tstop = tref0 + (SETTLE_CYCLES + WINDOW_CYCLES + 0.5) * T_REF
        t, data, cpu = run(header, netlist, workdir, "main", band=PRESET_BAND, vpreset=PRESET_VCTRL,
                           tref0=tref0, tstop=tstop, tmax=MAX_STEP, refon=1, holdon=0)
    except (spice.SimulationError, LoopError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    window = (tstop - WINDOW_CYCLES * T_REF, tstop)
    f_vco = measure.frequency(t, data["tank"], 0.0, *window)
    f_fb = measure.frequency(t, data["fb"], vdd / 2, *window)
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)
    powers = {name: measure.supply_power(t, data[f"i_{name}"], vdd, *window) * 1e3
              for name in ("vco", "div", "ana", "dig")}
    inside = t >= window[0]

    figures = {
        "whole_frequency_error_ppm": abs(f_vco / F_TARGET - 1) * 1e6,
        "fb_frequency_error_ppm": abs(f_fb / F_REF - 1) * 1e6,
        "power_mw": sum(powers.values()),
        **{f"power_{name}_mw": value for name, value in powers.items()},
        "initial_phase_error_ps": float(errors[0]) * 1e12,
        "final_phase_error_ps": float(np.mean(errors[-8:])) * 1e12,
        "vctrl_preset_v": PRESET_VCTRL,
        "vctrl_final_v": float(np.mean(data["vctrl"][inside])),
        "vco_free_ghz": f_free / 1e9,
        "loop_cpu_s": cpu_pre + cpu,
        "simulated_ns": tstop * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (workdir / "loop_summary.json").write_text(json.dumps(
        dict(figures, band=PRESET_BAND, window_ns=[w * 1e9 for w in window]), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
