import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sorqclk.toml"
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def block_benches(config=CONFIG):
    """Benches of the configuration that run a deck; the command benches have rows of their own."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return [bench["name"] for bench in benches if "deck" in bench]


def parse(name, corner, stdout):
    """Figures from the summary line that signoff sim prints for the bench."""
    for line in stdout.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) == name and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                key, equals, value = item.partition("=")
                if not equals:
                    raise ValueError(f"{name} {corner}: unparsed figure {item!r}")
                figures[key] = value
            return figures
    raise ValueError(f"{name} {corner}: no summary line in the output of signoff sim")


def run(name, corner):
    before = os.times()
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), name, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    try:
        if result.returncode != 0:
            raise ValueError((result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"])
        return name, "ran", cpu, parse(name, corner, result.stdout)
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
