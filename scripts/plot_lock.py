import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sorqclk import loop, measure  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "img" / "lock_tt.png"
VDD = 1.2


def main(argv):
    if len(argv) != 1:
        print("usage: plot_lock.py LOOP_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    summary = json.loads((folder / "loop_summary.json").read_text())
    t, data = measure.read_wrdata(folder / "main" / "loop.txt", loop.COLUMNS)
    ref_edges = measure.crossings(t, data["ref"], VDD / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], VDD / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    step = max(1, len(t) // 4000)
    top.plot(t[::step] * 1e9, data["vctrl"][::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref_edges[:len(errors)] * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    start, stop = summary["window_ns"]
    for axis in (top, bottom):
        axis.axvspan(start, stop, color="tab:green", alpha=0.1)
        axis.grid(alpha=0.3)
    top.set_title(f"Loop bench, whole loop on transistors, tt, band {summary['band']}: "
                  f"{summary['whole_frequency_error_ppm']:.2g} ppm over the shaded window (schematic)",
                  fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
