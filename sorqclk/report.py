import json
import sys
from pathlib import Path

ROWS = [
    ("frequency_error_ppm", "Frequency error, last 64 reference cycles", "ppm", "at most 10"),
    ("power_mw", "Supply power in lock, every analog block", "mW", "at most 50"),
    ("power_vco_mw", "  VCO supply", "mW", ""),
    ("power_div_mw", "  divider supply (div_iq, cml_div2, cml_to_cmos)", "mW", ""),
    ("power_ana_mw", "  analog supply (bias, pump, monitor, duty detectors)", "mW", ""),
    ("power_dig_mw", "  digital supply (PFD, TSPC, lock detector)", "mW", ""),
    ("start_error_ps", "Start error from the locked phase", "ps", "at least 10"),
    ("initial_phase_error_ps", "Phase error at the first PFD edge", "ps", ""),
    ("final_phase_error_ps", "Phase error, mean of the last 16 cycles", "ps", ""),
    ("vctrl_final_v", "vctrl in lock", "V", ""),
    ("cpu_s", "CPU time of the pre-run and the main run", "s", ""),
]


def table(summary):
    lines = ["| Figure | Value | Unit | Limit |", "|---|---|---|---|"]
    for key, label, unit, limit in ROWS:
        if key not in summary:
            raise KeyError(f"the loop summary has no {key}")
        lines.append(f"| {label} | {summary[key]:.4g} | {unit} | {limit} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m sorqclk.report RUN_FOLDER", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if path.is_file():
        path = path.parent
    summary = json.loads((path / "whole_summary.json").read_text())
    print(f"Whole loop on transistors, tt, band {summary['band']} (schematic, run {path})")
    print(table(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
