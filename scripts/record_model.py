import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "sorqclk.sim.model" / "spec" / "model"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")

# CROSSINGS kept as rows: name, corner, run folder, and the signoff sim arguments
CROSSINGS = {
    "ss_cold": ("slow", "slow_temp_-40.0_vdd_1.14", "--corner slow --at temp=-40 --at vdd=1.14"),
    "ff_hot_low": ("fast", "fast_temp_125.0_vdd_1.14", "--corner fast --at temp=125 --at vdd=1.14"),
}
NEEDED = ("f_ref_hz", "divide", "bands", "icp_a", "r_ohm", "cz_f", "cp_f", "loop_delay_s",
          "hold_vctrl_v", "window_v", "wide_threshold_s", "enable_to_fb_s", "clamp_settle_s")


def record(source, corner, crossing=None):
    if crossing:
        corner, folder, arguments = CROSSINGS[crossing]
    else:
        folder, arguments = corner, f"--corner {corner}"
    path = Path(source) / folder / "model_parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no parameter file; run the model bench with {arguments} first")
    parameters = json.loads(path.read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path}: written at corner {parameters.get('corner')!r}, not {corner}")
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise SystemExit(f"{path}: lacks {', '.join(missing)}")
    parameters["generated_by"] = "scripts/record_model.py from the model bench's parameter file"
    parameters["run"] = (f"bench model at {corner}, div_iq from its extracted layout and the other blocks from their "
                         f"schematics (signoff sim signoff/sorqclk.toml model {arguments})")
    target = CASES / f"model_{crossing or corner}.json"
    target.write_text(json.dumps(parameters, indent=1) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the model bench's parameter files into tests/cases.")
    parser.add_argument("source", nargs="?", default=RUNS, help="folder holding one folder a run")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these crossings")
    args = parser.parse_args(argv)
    if not args.corner and not args.crossing:
        args.corner, args.crossing = list(CORNERS), list(CROSSINGS)
    for corner in args.corner or []:
        print(record(args.source, corner))
    for crossing in args.crossing or []:
        print(record(args.source, None, crossing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
