import argparse
import subprocess
import sys
from pathlib import Path

from .spice import ROOT

SOURCE = ROOT / "va" / "vco_divider_phase.va"
OSDI = ROOT / "build" / "va" / "vco_divider_phase.osdi"


def compile_model(source=SOURCE, target=OSDI, force=False):
    """Compile with OpenVAF unless the target is newer than the source; returns the target."""
    source, target = Path(source), Path(target)
    if not force and target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description='Build of the Verilog-A phase model of the VCO and dividers.')
    parser.add_argument("--force", action="store_true", help="compile even when up to date")
    args = parser.parse_args(argv)
    try:
        print(compile_model(force=args.force))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
