import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sorqclk import model  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "sorqclk.sim.model" / "spec" / "model"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")

# CROSSINGS kept as rows: name, corner, temperature and supply
CROSSINGS = {
    "ss_cold": ("slow", -40.0, 1.14),
    "ff_hot_low": ("fast", 125.0, 1.14),
}
NEEDED = ("f_ref_hz", "divide", "bands", "pump", "r_ohm", "cz_f", "cp_f", "loop_delay_s",
          "hold_vctrl_v", "window_v", "wide_threshold_s", "enable_to_fb_s", "clamp_settle_s",
          "pump_valid_s", "tail_valid_s")


def crossing_folder(source, corner, temp, vdd):
    """The run folder of a corner at a temperature and supply.

    signoff names it from the values as written, so -40 from the configuration and -40.0 from
    the command line both occur.
    """
    pattern = re.compile(rf"{re.escape(corner)}_temp_(-?[0-9.]+)_vdd_([0-9.]+)")
    found = [folder for folder in Path(source).glob(f"{corner}_temp_*_vdd_*")
             if (match := pattern.fullmatch(folder.name))
             and float(match[1]) == temp and float(match[2]) == vdd]
    if len(found) != 1:
        raise SystemExit(f"{source}: {len(found)} run folders of {corner} at {temp:g} C and {vdd:g} V, needs 1")
    return found[0]


def record(source, corner, crossing=None):
    if crossing:
        corner, temp, vdd = CROSSINGS[crossing]
        folder = crossing_folder(source, corner, temp, vdd)
        arguments = f"--corner {corner} --at temp={temp:g} --at vdd={vdd:g}"
    else:
        folder, arguments = Path(source) / corner, f"--corner {corner}"
    path = folder / "model_parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no parameter file; run the model bench with {arguments} first")
    parameters = json.loads(path.read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path}: written at corner {parameters.get('corner')!r}, not {corner}")
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise SystemExit(f"{path}: lacks {', '.join(missing)}")
    try:
        model.pump_table(parameters, [int(entry["code"]) for entry in parameters["bands"]])
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: {error}") from None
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
