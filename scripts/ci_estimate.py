"""CI's wall time on fewer cores, estimated from the runs of one `signoff run`.

Each run is one bench at one corner (or one mismatch sample) in its own folder under spec/, and each fault's
runs are under faults/NAME/run/spec/. A run's cost is the CPU seconds that its bench prints (cpu_s); a run
that prints none is costed at its wall time, from its command file (written as it starts) to its log (last
written as it ends), and is listed. The runs are placed, in the order in which signoff started them, each on
the first core that falls free; the faults start once every row's run has ended, as signoff starts them.
This is list scheduling on the measured costs: it leaves out contention between runs, which on the 8-core
machine made each run slower than it would be alone.
"""
import argparse
import heapq
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


class EstimateError(RuntimeError):
    pass


def runs(spec):
    """(start, cost, name, costed_by_wall) of every run under a spec/ folder, in start order."""
    found = []
    for log in sorted(spec.glob("*/*/command.log")):
        command = log.with_name("command.log.cmd")
        if not command.is_file():
            raise EstimateError(f"{command} is missing, so the run's start is unknown")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        values = CPU.findall(log.read_text(errors="replace"))
        name = f"{log.parent.parent.name} {log.parent.name}"
        if len(values) > 1:
            raise EstimateError(f"{log} prints cpu_s {len(values)} times, so the run's cost is unclear")
        if values:
            found.append((start, float(values[0]), name, False))
        else:
            found.append((start, end - start, name, True))
    return sorted(found)


def schedule(costs, cores, free=None):
    """Times at which each of cores falls free once costs, in order, are placed on the first free one."""
    heap = list(free) if free else [0.0] * cores
    heapq.heapify(heap)
    for cost in costs:
        heapq.heappush(heap, heapq.heappop(heap) + cost)
    return sorted(heap)


def read(folder):
    """The rows' runs and the faults' runs of one configuration's build folder, each in start order."""
    rows = runs(folder / "spec")
    if not rows:
        raise EstimateError(f"no run under {folder / 'spec'}")
    faults = []
    for spec in sorted(folder.glob("faults/*/run/spec")):
        faults += runs(spec)
    return rows, sorted(faults)


def plan(rows, faults, cores):
    """When the rows end and when the faults end on cores, the faults starting after every row."""
    rows_end = max(schedule([cost for _, cost, _, _ in rows], cores))
    fault_free = schedule([cost for _, cost, _, _ in faults], cores, [rows_end] * cores)
    return rows_end, max(fault_free)


def estimate(folder, cores):
    rows, faults = read(folder)
    return (rows, faults, *plan(rows, faults, cores))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="signoff's build folder of one configuration")
    parser.add_argument("--cores", type=int, action="append", help="cores to estimate for (repeatable)")
    args = parser.parse_args(argv)
    try:
        rows, faults = read(args.folder)
    except EstimateError as error:
        print(error, file=sys.stderr)
        return 1
    for cores in args.cores or [8, 4, 2]:
        rows_end, end = plan(rows, faults, cores)
        print(f"{cores} cores: rows {rows_end / 60:.1f} min, then faults to {end / 60:.1f} min")
    total = sum(cost for _, cost, _, _ in rows) / 60
    fault_total = sum(cost for _, cost, _, _ in faults) / 60
    print(f"{len(rows)} row runs, {total:.1f} CPU min; {len(faults)} fault runs, {fault_total:.1f} CPU min")
    benches = {}
    for _, cost, name, _ in rows:
        benches.setdefault(name.split()[0], []).append(cost)
    for bench, costs in benches.items():
        print(f"  {bench}: {len(costs)} runs, {sum(costs):.0f} CPU s (largest {max(costs):.0f} s)")
    for _, cost, name, by_wall in rows + faults:
        if by_wall:
            print(f"  costed at its wall time, no cpu_s printed: {name} {cost:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
