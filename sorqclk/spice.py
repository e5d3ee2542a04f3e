import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-unset")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# CORNERS
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ngbehavior=hsa",
    f"osdi '{OSDI}/psp103.osdi'",
    f"osdi '{OSDI}/psp103_nqs.osdi'",
    f"osdi '{OSDI}/r3_cmc.osdi'",
    f"osdi '{OSDI}/mosvar.osdi'",
    "",
])

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner_header(corner, seed=1):
    """Model section for one corner, in the same form that signoff writes."""
    if not MODELS.is_dir():
        raise SimulationError(f"no kit models at {MODELS}; set PDK_ROOT")
    c = CORNERS[corner]
    process = c["process"]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def deck_names(text, key):
    """Names on the deck's '* KEY:' line (cells, osdi)."""
    for line in text.splitlines():
        match = re.match(rf"^\*\s*{key}:\s*(.*)$", line)
        if match:
            return match.group(1).split()
    return []


def deck_cells(text):
    return deck_names(text, "cells")


def deck_models(text):
    return deck_names(text, "osdi")


def model_paths(names):
    paths = []
    for name in names:
        path = ROOT / "build" / "va" / f"{name}.osdi"
        if not path.exists():
            raise SimulationError(f"no compiled model {path}; run make build")
        paths.append(path)
    return paths


def cell_netlist(cells):
    """Own cells from spice/, kit cells from the kit's standard-cell netlist."""
    lines = []
    if any(cell.startswith("sg13g2_") for cell in cells):
        lines.append(f".include {STDCELLS}")
    for cell in cells:
        if not cell.startswith("sg13g2_"):
            path = ROOT / "spice" / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"no schematic for cell {cell}: {path}")
            lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def assemble(body, header, netlist):
    """Title line first, then models and cells, then the bench."""
    title, _, rest = body.partition("\n")
    return f"{title}\n{header}\n{netlist}\n{rest}"


def run_ngspice(deck, workdir, name="bench", timeout=3600, osdi=()):
    """Run one deck in batch mode; returns (log text, CPU seconds)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi '{path}'\n" for path in osdi))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    before = os.times()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\b(Error|error):|simulation\(s\) aborted|Timestep too small|singular matrix", line)]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(fatal[:5]) + f"; see {workdir / (name + '.log')}")
    return log, cpu


def figures(log):
    """Every 'name = number' line of a log, last value wins."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def failed_measures(log):
    return re.findall(r"meas\S*\s+(\w+)\s+failed", log, flags=re.IGNORECASE)
