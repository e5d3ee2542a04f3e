import argparse
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description='Run one block bench at one corner outside signoff.')
    parser.add_argument("deck", help="bench deck under benches/")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", help="run folder (default build/runs/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, added as .param after the models")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    body = deck.read_text()
    header = spice.corner_header(args.corner)
    for item in args.param:
        name, _, value = item.partition("=")
        header += f".param {name}={value}\n"
    netlist = spice.cell_netlist(spice.deck_cells(body))
    out = Path(args.out) if args.out else spice.ROOT / "build" / "runs" / deck.stem / args.corner

    try:
        models = spice.model_paths(spice.deck_models(body))
        log, cpu = spice.run_ngspice(spice.assemble(body, header, netlist), out, deck.stem, osdi=models)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {cpu:.1f}")
    failed = spice.failed_measures(log)
    if failed:
        print("failed measures: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
