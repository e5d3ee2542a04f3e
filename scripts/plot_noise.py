import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "sorqclk.sim.model" / "spec" / "model" / "tt" / "jitter" / "phase_noise.json"

LABELS = {
    "pump": "charge pump (PFD on-time)",
    "filter_r": "filter resistor",
    "divider_chain": "divider chain at fb",
    "vco": "VCO (ISF)",
    "buffers": "div_iq outputs at I/Q",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source at the I/Q outputs.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="phase_noise.json written by the jitter estimate")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "phase_noise_tt.png"))
    args = parser.parse_args(argv)

    path = Path(args.run)
    if not path.is_file():
        print(f"{path}: no such file; run the model bench first", file=sys.stderr)
        return 1
    data = json.loads(path.read_text())
    offsets = data["offsets_hz"]
    curves = data["phase_noise_dbc_hz"]
    if not curves or any(len(values) != len(offsets) for values in curves.values()):
        print(f"{path}: curves and offsets differ in length", file=sys.stderr)
        return 1

    total = [0.0] * len(offsets)
    for values in curves.values():
        total = [sum_ + 10 ** (value / 10) for sum_, value in zip(total, values)]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in curves.items():
        label = f"{LABELS.get(name, name)}, {data['by_source_ps'][name] * 1e3:.0f} fs"
        axes.semilogx(offsets, values, label=label, linewidth=1.2)
    axes.semilogx(offsets, [10 * math.log10(value) for value in total], "k", linewidth=1.8,
                  label=f"sum, {data['jitter_ps'] * 1e3:.0f} fs rms")
    axes.set_xlim(offsets[0], offsets[-1])
    top = max(max(values) for values in curves.values())
    axes.set_ylim(top - 80, top + 10)
    axes.set_xlabel("offset from 3.84 GHz (Hz)")
    axes.set_ylabel("L(f) at I/Q (dBc/Hz)")
    axes.set_title(f"Estimated phase noise by source, band {data['band']}, code {data['code']}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
