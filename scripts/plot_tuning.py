import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "runs" / "vco_tuning" / "tt" / "tuning.txt"
OUT = ROOT / "doc" / "img" / "tuning_tt.png"
COMPLIANCE = (0.35, 0.80)
TARGET_GHZ = 7.68


def read_tuning(path):
    """Rows of band, vctrl (V), frequency (GHz) and swing (V), one list per band."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 4 or len(table) == 0:
        raise ValueError(f"{path}: expected four columns of tuning data")
    bands = {}
    for band, vctrl, frequency, swing in table:
        bands.setdefault(int(band), []).append((vctrl, frequency, swing))
    return {band: np.array(sorted(set(rows))) for band, rows in sorted(bands.items())}


def main(argv):
    path = Path(argv[0]) if argv else DATA
    if not path.exists():
        print(f"no tuning data at {path}; run benches/vco_tuning.sp at tt first", file=sys.stderr)
        return 1
    bands = read_tuning(path)

    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    axis.axvspan(*COMPLIANCE, color="tab:grey", alpha=0.15, label="pump compliance")
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))
    for colour, (band, rows) in zip(colours, bands.items()):
        axis.plot(rows[:, 0], rows[:, 1], "o-", ms=3, lw=1, color=colour, label=f"band {band}")
    axis.axhline(TARGET_GHZ, color="tab:red", lw=0.8, ls="--", label="7.68 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("VCO tuning at tt, loaded by div_iq (schematic, bench vco_tuning)", fontsize=10)
    axis.set_xlim(0.3, 0.85)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
