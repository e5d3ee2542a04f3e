import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "sorqclk.sim.loop" / "spec" / "loop"
OUT = ROOT / "doc" / "img" / "lock_corners.png"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def load(folder):
    path = Path(folder) / "loop_summary.json"
    summary = json.loads(path.read_text())
    for key in ("corner", "band", "settle_ps", "model_ps"):
        if key not in summary:
            raise ValueError(f"{path}: no {key}")
    if len(summary["settle_ps"]) != len(summary["model_ps"]):
        raise ValueError(f"{path}: settling run and model differ in length")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock transients of the loop bench at the three corners.")
    parser.add_argument("folders", nargs="*", help=f"run folders (default {RUNS}/CORNER)")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    folders = args.folders or [RUNS / corner for corner in CORNERS]
    try:
        summaries = [load(folder) for folder in folders]
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for summary in summaries:
        colour = COLOURS.get(summary["corner"], "black")
        axis.plot(summary["settle_ps"], color=colour, lw=1.0,
                  label=f"{summary['corner']}, band {summary['band']}")
        axis.plot(summary["model_ps"], color=colour, lw=1.0, ls="--")
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("fb - ref (ps)")
    axis.set_title("Settling run (solid, transistor pump with phase model) and model (dashed)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
