import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "sorqclk.sim.model" / "spec" / "model"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
NEEDED = ("f_ref_hz", "divide", "bands", "icp_a", "r_ohm", "cz_f", "cp_f", "loop_delay_s",
          "hold_vctrl_v", "window_v", "wide_threshold_s", "enable_to_fb_s", "clamp_settle_s")


def record(source, corner):
    path = Path(source) / corner / "model_parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no parameter file; run the model bench at {corner} first")
    parameters = json.loads(path.read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path}: written at corner {parameters.get('corner')!r}, not {corner}")
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise SystemExit(f"{path}: lacks {', '.join(missing)}")
    parameters["generated_by"] = "scripts/record_model.py from the model bench's parameter file"
    parameters["run"] = (f"bench model at {corner}, div_iq from its extracted layout and the other blocks from their "
                         f"schematics (signoff sim signoff/sorqclk.toml model --corner {corner})")
    target = CASES / f"model_{corner}.json"
    target.write_text(json.dumps(parameters, indent=1) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the model bench's parameter files into tests/cases.")
    parser.add_argument("source", nargs="?", default=RUNS, help="folder holding tt/, slow/ and fast/")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    args = parser.parse_args(argv)
    for corner in args.corner or CORNERS:
        print(record(args.source, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
