import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SKIP = {"loop_whole"}  # run by the loop bench, not alone


def run(deck, corner):
    result = subprocess.run([sys.executable, "-m", "sorqclk.bench", str(deck), "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    return deck.stem, result.returncode, figures, result.stderr.strip().splitlines()[-1:] or [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description='Run every block bench at one corner and write their figures and CPU times as a table.')
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    decks = sorted(deck for deck in (ROOT / "benches").glob("*.sp") if deck.stem not in SKIP)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda deck: run(deck, args.corner), decks))

    lines = [f"Block benches at {args.corner} (schematic), written by scripts/bench_table.py.", "",
             "| Bench | Result | CPU s | Figures |", "|---|---|---|---|"]
    failed = 0
    for name, code, figures, error in results:
        cpu = figures.pop("cpu_seconds", "")
        shown = ", ".join(f"{key} {value}" for key, value in figures.items())
        status = "ran" if code == 0 else f"failed: {error[0][:120]}"
        failed += code != 0
        lines.append(f"| {name} | {status} | {cpu} | {shown} |")
    text = "\n".join(lines) + "\n"
    out = Path(args.out) if args.out else ROOT / "doc" / f"benches_{args.corner}.md"
    out.write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
