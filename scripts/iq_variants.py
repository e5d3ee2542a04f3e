"""Spacing before trim of chosen iq samples with div_iq's device sizes edited in the extracted netlist.

Each sample's code-16 run (the iq bench's characterise deck, without its threshold search) is run again
with the sizes of one variant. The netlist keeps its device order, so every variant sees the same
mismatch draws, device for device; the wiring stays that of the drawn layout, so a variant here is a
sizing study, not a drawn block. Writes doc/iq_variants.rst.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sorqclk import iqbench, spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "sorqclk.sim.iq" / "spec" / "iq"
WORK = ROOT / "build" / "iq_variants"
TABLE = ROOT / "doc" / "iq_variants.rst"
T_STOP = iqbench.SEGMENTS["t_first"] + 50e-12   # just past the end of the code-16 segment

TRACK = r" (q_[pn] div_[pn] strack|div_[pn] q_[pn] mtrack) "
HOLD = r" (q_[pn] q_[pn] shold|div_[pn] div_[pn] mhold) "
BUFFER = r" buf_[iq]_[pn] tail_[iq] "
BUFFER_LOAD = r" vdd clk_[iq]_[pn] vss rppd "
LATCH_LOAD = r" vdd (div|q)_[pn] vss rppd "
MOS_SIZE = re.compile(r"w=\S+ l=\S+ ng=\d+")
RPPD_SIZE = re.compile(r"l=\S+ w=\S+")


def sizing(track, hold, buffer, buffer_load, latch_load):
    """Edits that set every latch and buffer size, whatever the drawing: widths in um, loads as (w, l)."""
    def mos(width, length=0.13):
        return f"w={width:g}u l={length:g}u ng={round(width / 2)}"
    return [(TRACK, mos(track)), (HOLD, mos(hold)), (BUFFER, mos(buffer)),
            (BUFFER_LOAD, f"l={buffer_load[1]:g}u w={buffer_load[0]:g}u"),
            (LATCH_LOAD, f"l={latch_load[1]:g}u w={latch_load[0]:g}u")]


SMALL_LOADS = (4.6, 3.3)    # 200 Ohm
LARGE_LOADS = (9.2, 6.6)    # 194 Ohm, four times the area
LATCH_370 = (2.2, 2.9)
LATCH_400 = (2.2, 3.15)

# name: (label, edits); every row but the first sets the whole sizing
VARIANTS = {
    "drawn": ("as drawn", []),
    "first": ("track 20, hold 12, buffer 12 um, buffer loads 4.6/3.3 um",
              sizing(20, 12, 12, SMALL_LOADS, LATCH_370)),
    "buffer_24": ("track 20, hold 12, buffer 24 um, buffer loads 4.6/3.3 um",
                  sizing(20, 12, 24, SMALL_LOADS, LATCH_370)),
    "buffer_loads": ("track 20, hold 12, buffer 12 um, buffer loads 9.2/6.6 um",
                     sizing(20, 12, 12, LARGE_LOADS, LATCH_370)),
    "buffer_both": ("track 20, hold 12, buffer 24 um, buffer loads 9.2/6.6 um",
                    sizing(20, 12, 24, LARGE_LOADS, LATCH_370)),
    "buffer_32": ("track 20, hold 12, buffer 32 um, buffer loads 9.2/6.6 um",
                  sizing(20, 12, 32, LARGE_LOADS, LATCH_370)),
    "track_24": ("track 24, hold 12, buffer 24 um, buffer loads 9.2/6.6 um, latch loads 400 Ohm",
                 sizing(24, 12, 24, LARGE_LOADS, LATCH_400)),
    "track_30_hold_14": ("track 30, hold 14, buffer 24 um, buffer loads 9.2/6.6 um",
                         sizing(30, 14, 24, LARGE_LOADS, LATCH_370)),
    "track_30_hold_12": ("track 30, hold 12, buffer 24 um, buffer loads 9.2/6.6 um",
                         sizing(30, 12, 24, LARGE_LOADS, LATCH_370)),
    "track_30_hold_16": ("track 30, hold 16, buffer 24 um, buffer loads 9.2/6.6 um",
                         sizing(30, 16, 24, LARGE_LOADS, LATCH_370)),
    "track_30_hold_16_400": ("track 30, hold 16, buffer 24 um, buffer loads 9.2/6.6 um, latch loads 400 Ohm",
                             sizing(30, 16, 24, LARGE_LOADS, LATCH_400)),
    "track_34_hold_18": ("track 34, hold 18, buffer 24 um, buffer loads 9.2/6.6 um, latch loads 400 Ohm",
                         sizing(34, 18, 24, LARGE_LOADS, LATCH_400)),
}


def edited(deck, edits):
    """The deck with the bench's threshold search off, a shorter run, and the variant's sizes."""
    deck = spice.set_params(deck, dict(bisections=0, t_first=iqbench.SEGMENTS["t_first"], tstop=T_STOP))
    lines = deck.splitlines()
    for pattern, size in edits:
        old = MOS_SIZE if size.startswith("w=") else RPPD_SIZE
        hits = 0
        for k, line in enumerate(lines):
            if re.search(pattern, line) and old.search(line):
                lines[k] = old.sub(size, line, count=1)
                hits += 1
        if hits == 0:
            raise SystemExit(f"no device line matches {pattern!r}")
    return "\n".join(lines) + "\n"


def run(runs, corner, sample, name):
    source = Path(runs) / f"{corner}_sample_{sample}" / "characterise" / "characterise.sp"
    if not source.is_file():
        raise SystemExit(f"{source}: no iq run of that sample; run the iq bench at {corner} first")
    folder = WORK / f"{corner}_sample_{sample}" / name
    spice.run_ngspice(edited(source.read_text(), VARIANTS[name][1]), folder, "variant", timeout=1200)
    t, v_i, v_q = iqbench.outputs(folder)
    try:
        figures = iqbench.code_figures(t, v_i, v_q, iqbench.SEGMENTS["t_first"], spacing=True)
    except ValueError as error:
        if "does not divide" not in str(error) and "crossings" not in str(error):
            raise
        return None
    spacing = iqbench.spacing_error(figures["spacing_rise"], figures["spacing_fall"]) * 1e12
    return spacing, figures["duty_i"], figures["duty_q"]


def table(corner, samples, names, results):
    listed = samples if len(samples) <= 4 else []
    header = (["Variant"] + [f"Sample {s}: spacing (ps), duty I / Q (%)" for s in listed]
              + ["Worst spacing (ps, sample)", "RMS spacing (ps)"])
    rows = []
    for name in names:
        cells = [VARIANTS[name][0]]
        for sample in listed:
            value = results[sample, name]
            cells.append("does not divide" if value is None else f"{value[0]:.2f}, {value[1]:.2f} / {value[2]:.2f}")
        spacings = [(results[s, name][0], s) for s in samples if results[s, name] is not None]
        if len(spacings) < len(samples):
            cells += ["does not divide", ""]
        else:
            worst, sample = max(spacings)
            rms = math.sqrt(sum(value ** 2 for value, _ in spacings) / len(spacings))
            cells += [f"{worst:.2f} ({sample})", f"{rms:.2f}"]
        rows.append(cells)
    widths = [max(len(r[k]) for r in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    chosen = ", ".join(map(str, samples)) if listed else f"{samples[0]} to {samples[-1]}"
    out = [f".. Generated by scripts/iq_variants.py from the iq bench's runs at {corner} "
           "(signoff sim signoff/sorqclk.toml iq); do not edit.", "",
           f"Spacing before trim and duty at code 16 of {corner} samples {chosen}, with div_iq's "
           "sizes edited in its extracted netlist. Every variant sees the same mismatch draws. Track, hold and "
           "buffer give the widths of the latch track pairs, latch hold pairs and buffer pairs in um, all at "
           "0.13 um, and the latch loads are 370 Ohm unless stated.", "",
           rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=RUNS, help="folder of the iq bench's sample runs")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--samples", type=int, nargs="+", default=[17, 6, 18])
    parser.add_argument("--variants", nargs="+", choices=list(VARIANTS), default=list(VARIANTS))
    parser.add_argument("--table", default=TABLE, help="file to write the table to")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    jobs = [(s, name) for s in args.samples for name in args.variants]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = pool.map(lambda job: run(args.runs, args.corner, *job), jobs)
        results = dict(zip(jobs, done))
    Path(args.table).write_text(table(args.corner, args.samples, args.variants, results))
    print(args.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
