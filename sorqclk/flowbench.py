import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
VARIANT = Path("ihp-sg13g2") / "sorqclk_logic" / "base"
ROUTE_LOG = "logs" / VARIANT / "5_2_route.log"
ROUTE_REPORT = "reports" / VARIANT / "5_route_drc.rpt"
FINAL_NETLIST = "results" / VARIANT / "6_final.v"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# mon_clk is the gated clk that clocks the vctrl monitor: a clock output with no data timing.
CLOCK_OUTPUTS = ("mon_clk",)
CLOCK_GATE_CELL = "sg13g2_lgcp_1"
CLOCK_GATE_INSTANCE = "monitor_gate.integrated_gate"


class FlowError(RuntimeError):
    pass


def timing(text, corner):
    """Figures of one corner's timing log; any warning or error the flow can't explain fails."""
    figures, unconstrained, listing = {}, [], False
    for line in text.splitlines():
        stripped = line.strip()
        if listing and line.startswith("  ") and stripped:
            unconstrained.append(stripped)
            continue
        listing = False
        if re.match(r"Warning: There (?:is|are) \d+ unconstrained endpoints?\.", stripped):
            listing = True
        elif stripped.startswith(("Warning", "Error", "[ERROR", "[WARNING")):
            raise FlowError(f"{corner}: {stripped}")
        elif stripped.startswith(("max slew", "max capacitance", "max fanout")):
            raise FlowError(f"{corner}: electrical violation ({stripped})")
        match = FIGURE.match(stripped)
        if match:
            name = match[1]
            if name in figures:
                raise FlowError(f"{corner}: {name} printed twice")
            figures[name] = float(match[2])

    stray = [name for name in unconstrained if name not in CLOCK_OUTPUTS]
    if stray:
        raise FlowError(f"{corner}: unconstrained endpoints {', '.join(stray)}")
    wanted = [f"cells_{corner}", f"cell_area_{corner}_um2", f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns",
              f"gate_setup_slack_{corner}_ns", f"gate_hold_slack_{corner}_ns"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"{corner}: no {', '.join(missing)} in the timing log")
    return {name: figures[name] for name in wanted}


def route_violations(log_text, report_text):
    """Violations after the last detailed-routing iteration, which the DRC report must agree with."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    listed = len(re.findall(r"violation type", report_text))
    if listed != int(counts[-1]):
        raise FlowError(f"the router's last count is {counts[-1]}, its DRC report lists {listed}")
    return int(counts[-1])


def clock_gates(netlist_text):
    """The monitor's gate must reach the routed netlist as the kit's one cell, not rebuilt from gates."""
    names = re.findall(rf"^\s*{CLOCK_GATE_CELL}\s+\\?(\S+)\s*\(", netlist_text, flags=re.MULTILINE)
    if names != [CLOCK_GATE_INSTANCE]:
        raise FlowError(f"the final netlist holds {CLOCK_GATE_CELL} as {names or 'nothing'}, "
                        f"not as {CLOCK_GATE_INSTANCE} alone")
    return len(names)


def worst(figures):
    """The least setup and hold slack over both corners."""
    return {kind: min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS) for kind in ("setup", "hold")}


def run(work):
    environment = dict(os.environ, FLOW_WORK=str(work), NUM_CORES=os.environ.get("NUM_CORES", "1"))
    start = time.monotonic()
    process = subprocess.Popen(["bash", "flow/run.sh"], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    if os.waitstatus_to_exitcode(status) != 0:
        raise FlowError("flow/run.sh failed:\n" + "\n".join(output.splitlines()[-30:]))
    return usage.ru_utime + usage.ru_stime, wall


def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    try:
        cpu, wall = run(work)
        figures = {}
        for corner in CORNERS:
            figures.update(timing(read(work / f"timing_{corner}.log"), corner))
        violations = route_violations(read(work / ROUTE_LOG), read(work / ROUTE_REPORT))
        gates = clock_gates(read(work / FINAL_NETLIST))
    except FlowError as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    if figures["cells_slow"] != figures["cells_fast"]:
        print("flow bench: the two corners read different netlists", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for kind, slack in worst(figures).items():
        print(f"{kind}_slack_ns = {slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"clock_gate_cells = {gates}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
