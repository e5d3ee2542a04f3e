import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sorqclk import model  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "record"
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
# Both benches run the same pump deck at the same corner, so these must agree to the last digit.
SHARED = ("f_ref_hz", "divide", "pump", "r_ohm", "cz_f", "cp_f", "hold_vctrl_v")
# The second rate's reference, tuning and pump, which only the gain bench reads
RATE2 = ("f_ref_rate2_hz", "bands_rate2", "pump_rate2")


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


def run_folders(source, corner, crossing=None):
    """The gain and model benches' run folders of a corner or crossing under source, and the sim arguments.

    make model-record runs gain once over every row's corner and crossing, the model bench at the
    three corners, and the model bench again at each crossing in a folder of its own.
    """
    source = Path(source)
    gain = source / "gain" / "spec" / "gain"
    if crossing:
        corner, temp, vdd = CROSSINGS[crossing]
        arguments = f"--corner {corner} --at temp={temp:g} --at vdd={vdd:g}"
        return (crossing_folder(gain, corner, temp, vdd),
                crossing_folder(source / f"model_{crossing}" / "spec" / "model", corner, temp, vdd), arguments)
    return gain / corner, source / "model" / "spec" / "model" / corner, f"--corner {corner}"


def read_parameters(path, corner, bench, arguments):
    if not path.is_file():
        raise SystemExit(f"{path}: no parameter file; run the {bench} bench with {arguments} first")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict) or parameters.get("corner") != corner:
        raise SystemExit(f"{path}: not written at corner {corner}")
    return parameters


def whole_curves(bands, path, key="bands"):
    codes = sorted(int(entry["code"]) for entry in bands)
    if codes != list(range(8)):
        raise SystemExit(f"{path}: {key} {codes}, needs 0 to 7")
    for entry in bands:
        if len(entry.get("vctrl_v", [])) < 3:
            raise SystemExit(f"{path}: band {entry.get('code')} of {key} has no whole tuning curve")


def merge(gain, model_run, gain_path="gain", model_path="model"):
    """The model bench's parameters with every band's tuning curve and the second rate from the gain bench's."""
    for key in SHARED:
        if key not in gain or key not in model_run:
            raise SystemExit(f"{gain_path if key not in gain else model_path}: lacks {key}")
        if gain[key] != model_run[key]:
            raise SystemExit(f"{gain_path} and {model_path} disagree in {key}, so they come from different circuits")
    missing = [key for key in RATE2 if key not in gain]
    if missing:
        raise SystemExit(f"{gain_path}: lacks {', '.join(missing)}")
    merged = dict(model_run, bands=gain["bands"], **{key: gain[key] for key in RATE2})
    whole_curves(merged["bands"], gain_path)
    whole_curves(merged["bands_rate2"], gain_path, "bands_rate2")
    return merged


def record(source, corner, crossing=None):
    if crossing:
        corner = CROSSINGS[crossing][0]
    gain_folder, model_folder, arguments = run_folders(source, corner, crossing)
    gain_path = gain_folder / "gain_parameters.json"
    model_path = model_folder / "model_parameters.json"
    parameters = merge(read_parameters(gain_path, corner, "gain", arguments),
                       read_parameters(model_path, corner, "model", arguments), gain_path, model_path)
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise SystemExit(f"{model_path}: lacks {', '.join(missing)}")
    try:
        model.pump_table(parameters, [int(entry["code"]) for entry in parameters["bands"]])
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{model_path}: {error}") from None
    try:
        rate2 = dict(parameters, f_ref_hz=parameters["f_ref_rate2_hz"], pump=parameters["pump_rate2"])
        model.pump_table(rate2, [int(entry["code"]) for entry in parameters["bands_rate2"]])
        if not model.number(rate2, "f_ref_hz") > 0:
            raise ValueError("f_ref_rate2_hz is not positive")
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{gain_path}: second rate: {error}") from None
    parameters["generated_by"] = ("scripts/record_model.py from the model bench's parameter file, with the tuning "
                                  "curves and the second rate's reference, tuning and pump of the gain bench's")
    parameters["run"] = (f"benches model and gain at {corner}, div_iq from its extracted layout and the other blocks "
                         f"from their schematics (signoff sim signoff/sorqclk.toml model {arguments}, and gain)")
    target = CASES / f"model_{crossing or corner}.json"
    target.write_text(json.dumps(parameters, indent=1) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the model and gain benches' parameter files into tests/cases.")
    parser.add_argument("source", nargs="?", default=RUNS, help="folder of make model-record's runs")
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
