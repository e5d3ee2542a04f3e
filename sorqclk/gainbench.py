import json
import math
import sys

from . import spice
from .model import Loop
from .modelbench import MIDDLE, Bench, BenchError, environment, loop_parameters

# LOOP POINTS
# Every band and pump code on a 50 mV grid over the compliance range and at its middle, because
# Kvco can peak between the ends and the middle.
LOOP_POINTS = tuple(sorted({round(0.35 + 0.05 * step, 3) for step in range(10)} | {MIDDLE}))
CODES = range(4)

# DESIGN TARGETS OF THE LOOP, printed beside the rows and never gating
TARGETS = dict(bw_min_mhz=("min", 2.75), bw_max_mhz=("max", 6.75), pm_min_deg=("min", 60.0))

# DIVIDER CHAIN
# A 16 ns run of the chain deck holds the first valid fb edge and two good periods after it at every
# corner, and with each stage's rising and falling delays weighed alike it gives the 22 ns run's delay.
CHAIN_STOP = 16e-9

RANGE_FIGURES = ("range_low_ghz", "range_high_ghz", "band_overlap_pct", "reach_pct")

# SECOND RATE
# 15.0 Gb/s: the reference at 234.375 MHz and the same N, with the rate capacitor in.
F_REF_RATE2 = 234.375e6
RATE2 = "_rate2"


# LOOP SWEEP AND WORST CASES

def loop_sweep(parameters, points=LOOP_POINTS, codes=CODES):
    """Bandwidth and phase margin for every band, pump code and compliance point."""
    rows = []
    for entry in parameters["bands"]:
        for code in codes:
            loop = Loop(parameters, band=entry["code"], code=code)
            for vctrl in points:
                bandwidth, margin = loop.crossover(vctrl)
                rows.append(dict(band=int(entry["code"]), code=code, vctrl=vctrl,
                                 bw_mhz=bandwidth / 1e6, pm_deg=margin))
    return rows


def worst_rows(rows):
    """The rows with the least and greatest bandwidth and the least phase margin."""
    rows = list(rows)
    if not rows:
        raise ValueError("no loop rows")
    for row in rows:
        for key in ("bw_mhz", "pm_deg"):
            if not math.isfinite(row[key]):
                raise ValueError(f"row {row} has no finite {key}")
    return dict(bw_min=min(rows, key=lambda row: row["bw_mhz"]),
                bw_max=max(rows, key=lambda row: row["bw_mhz"]),
                pm_min=min(rows, key=lambda row: row["pm_deg"]))


def loop_figures(rows, suffix=""):
    """The worst cases as figures, each with its band, code and vctrl; suffix names a second read."""
    figures = {}
    for name, row in worst_rows(rows).items():
        value, unit = (row["pm_deg"], "deg") if name == "pm_min" else (row["bw_mhz"], "mhz")
        figures[f"{name}{suffix}_{unit}"] = value
        figures[f"{name}{suffix}_band"] = row["band"]
        figures[f"{name}{suffix}_code"] = row["code"]
        figures[f"{name}{suffix}_vctrl_v"] = row["vctrl"]
    return figures


def target_figures(figures, suffix=""):
    """Each design target, and whether the loop's worst case meets it (1 or 0)."""
    result = {}
    met = []
    for name, (sense, bound) in TARGETS.items():
        stem, unit = name.rsplit("_", 1)
        value = figures[f"{stem}{suffix}_{unit}"]
        if not math.isfinite(value):
            raise ValueError(f"{stem}{suffix}_{unit} is not finite")
        met.append(value >= bound if sense == "min" else value <= bound)
        result[f"target_{stem}{suffix}_{unit}"] = bound
        result[f"target_{stem}{suffix}_{unit}_met"] = int(met[-1])
    result[f"targets{suffix}_met"] = int(all(met))
    return result


# TUNING READ

def range_figures(bench, log, suffix=""):
    """Range, overlap and reach as the tuning deck prints them."""
    values = bench.need(spice.figures(log), *RANGE_FIGURES, deck="vco_tuning")
    figures = {}
    for name, value in zip(RANGE_FIGURES, values):
        if not math.isfinite(value):
            raise BenchError(f"vco_tuning: {name} is not finite")
        stem, unit = name.rsplit("_", 1)
        figures[f"{stem}{suffix}_{unit}"] = value
    return figures


def swing_figures(bands, suffix=""):
    """Each band's least swing over the compliance range."""
    figures = {}
    for entry in bands:
        inside = [swing for vctrl, swing in zip(entry["vctrl_v"], entry["swing_v"])
                  if 0.35 - 1e-6 <= vctrl <= 0.80 + 1e-6]
        if not inside:
            raise BenchError(f"band {entry['code']} has no point in the compliance range")
        figures[f"swing{entry['code']}_least{suffix}_v"] = min(inside)
    return figures


def rate2_parameters(parameters, bands, pump):
    """The second rate's table: the first rate's with its bands, pump and reference replaced."""
    codes = sorted(int(entry["code"]) for entry in bands)
    if codes != sorted(int(entry["code"]) for entry in parameters["bands"]):
        raise ValueError(f"second rate's bands {codes} differ from the first rate's")
    if len(pump["pump"]) != len(parameters["pump"]):
        raise ValueError("second rate's pump table has another number of bands")
    return dict(parameters, bands=bands, pump=pump["pump"], f_ref_hz=F_REF_RATE2,
                run=f"{parameters['run']}, second rate")


def measure_loop(bench):
    """Pump, filter, PFD, divider delay and the tuning of every band at both rates, into two parameter tables."""
    pump = bench.pump()
    pump_rate2 = bench.pump(rate=1)
    pulse, pfd_delay = bench.pfd()
    _, divider_delay = bench.chain(stop=CHAIN_STOP)
    log, bands = bench.tuning()
    bench.figures.update(range_figures(bench, log))
    bench.figures.update(swing_figures(bands))
    log, bands_rate2 = bench.tuning(folder="vco_tuning_rate2", rate=1)
    bench.figures.update(range_figures(bench, log, RATE2))
    bench.figures.update(swing_figures(bands_rate2, RATE2))
    parameters = loop_parameters("gain", bench.corner, bands, pump, pulse, pfd_delay + divider_delay)
    return parameters, rate2_parameters(parameters, bands_rate2, pump_rate2)


def main():
    try:
        bench = Bench(environment())
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        return 2

    try:
        parameters, parameters_rate2 = measure_loop(bench)
        recorded = dict(parameters, f_ref_rate2_hz=parameters_rate2["f_ref_hz"],
                        bands_rate2=parameters_rate2["bands"], pump_rate2=parameters_rate2["pump"])
        (bench.workdir / "gain_parameters.json").write_text(json.dumps(recorded, indent=1))
        bench.figures["loop_delay_ps"] = parameters["loop_delay_s"] * 1e12
        bench.figures.update(loop_figures(loop_sweep(parameters)))
        bench.figures.update(target_figures(bench.figures))
        bench.figures.update(loop_figures(loop_sweep(parameters_rate2), RATE2))
        bench.figures.update(target_figures(bench.figures, RATE2))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"gain bench at {bench.corner}: {error}", file=sys.stderr)
        bench.report()
        return 1

    bench.report(cpu=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
