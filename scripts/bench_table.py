import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorqclk import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sorqclk.toml"


def block_benches(config=CONFIG):
    """Benches of the configuration that run a deck; the command benches have rows of their own."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return [bench["name"] for bench in benches if "deck" in bench]


def figures(name, corner):
    """Every 'name = value' line of the bench's run log, as signoff sim left it."""
    log = ROOT / "build" / "signoff" / f"sorqclk.sim.{name}" / "spec" / name / corner / "run.log"
    if not log.is_file():
        raise ValueError(f"{name} {corner}: no run log at {log.relative_to(ROOT)}")
    values = spice.figures(log.read_text())
    if not values:
        raise ValueError(f"{name} {corner}: no figures in {log.relative_to(ROOT)}")
    return {key: f"{value:.6g}" for key, value in values.items()}


def run(name, corner):
    # wait4 gives this child's own CPU, with ngspice's under it, so parallel jobs do not mix.
    process = subprocess.Popen(["signoff", "sim", str(CONFIG.relative_to(ROOT)), name, "--corner", corner],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        if process.returncode != 0:
            raise ValueError(output.strip().splitlines()[-1:] or ["no output"])
        return name, "ran", cpu, figures(name, corner)
    except ValueError as error:
        return name, f"failed: {str(error)[:120]}", cpu, {}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block bench at one corner through signoff sim "
                                                 "and write their figures and CPU times as a table.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    names = block_benches()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda name: run(name, args.corner), names))

    lines = [f"Block benches at {args.corner} (schematic), run through signoff sim and written by "
             "scripts/bench_table.py.", "", "| Bench | Result | CPU s | Figures |", "|---|---|---|---|"]
    for name, status, cpu, figures in results:
        shown = ", ".join(f"{key} {value}" for key, value in figures.items())
        lines.append(f"| {name} | {status} | {cpu:.1f} | {shown} |")
    text = "\n".join(lines) + "\n"
    out = Path(args.out) if args.out else ROOT / "doc" / f"benches_{args.corner}.md"
    out.write_text(text)
    print(text)
    return 1 if any(status != "ran" for _, status, _, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
