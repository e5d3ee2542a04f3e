import codecs
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-unset")) / "ihp-sg13g2"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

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
# ngspice's batch mode writes the transient's time as it goes, each value ended by a carriage return.
REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)\s*\r")


class SimulationError(RuntimeError):
    pass


def signoff_inputs(names, error=SimulationError):
    """The SIGNOFF_* variables that a command bench needs, with HEADER and NETLIST read as text.

    Raises error when a variable is unset or a file can't be read.
    """
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error("not run by signoff: " + ", ".join(missing) + " unset")
    values = {name: os.environ[name] for name in names}
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name in values:
                values[name] = Path(values[name]).read_text()
    except OSError as reason:
        raise error(f"signoff environment unreadable: {reason}") from None
    return values


def model_paths(names):
    paths = []
    for name in names:
        path = ROOT / "build" / "va" / f"{name}.osdi"
        if not path.exists():
            raise SimulationError(f"no compiled model {path}; run make build")
        paths.append(path)
    return paths


def set_params(body, values):
    """The deck with each of its own '.param NAME=...' lines set to the given value."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(body)) != 1:
            raise ValueError(f"the deck has no single .param line for {name}")
        body = pattern.sub(f".param {name}={float(value):.12g}", body)
    return body


def run_deck(deck, header, netlist, folder, values=None, params=None, timeout=3600, osdi=(), progress=None):
    """One run of a deck file in its own folder, named after the folder; returns (log, CPU seconds).

    values set the deck's own .param lines; params are added as .param lines after the header.
    progress, if given, is called with each simulated time that ngspice reports.
    """
    body = Path(deck).read_text()
    if values:
        body = set_params(body, values)
    if params:
        header += "".join(f".param {key}={float(value):.12g}\n" for key, value in params.items())
    folder = Path(folder)
    return run_ngspice(assemble(body, header, netlist), folder, folder.name, timeout=timeout, osdi=osdi,
                       progress=progress)


def assemble(body, header, netlist):
    """Title line first, then models and cells, then the bench."""
    title, _, rest = body.partition("\n")
    return f"{title}\n{header}\n{netlist}\n{rest}"


def simulated_times(text):
    """The simulated times (s) that ngspice reported in a piece of its output, and the unfinished tail.

    A report is complete only once its carriage return has arrived, so the tail is kept for the next piece.
    """
    times = [float(match.group(1)) for match in REFERENCE.finditer(text)]
    end = text.rfind("\r") + 1
    return times, text[end:]


def _collect(stream, pieces, progress):
    decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
    tail = ""
    while True:
        piece = stream.read1(65536)
        text = decoder.decode(piece, final=not piece)
        pieces.append(text)
        if progress is not None:
            times, tail = simulated_times(tail + text)
            if times:
                progress(times[-1])
        if not piece:
            break


def run_ngspice(deck, workdir, name="bench", timeout=3600, osdi=(), progress=None):
    """Run one deck in batch mode; returns (log text, CPU seconds).

    progress, if given, is called with the latest simulated time each time ngspice reports one.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi '{path}'\n" for path in osdi))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    before = os.times()
    pieces = []
    with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT) as process:
        reader = threading.Thread(target=_collect, args=(process.stdout, pieces, progress), daemon=True)
        reader.start()
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            reader.join()
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
        reader.join()
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    # Line ends as text mode would give them, so every report stands on a line of its own.
    log = "".join(pieces).replace("\r\n", "\n").replace("\r", "\n")
    (workdir / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\b(Error|error):|simulation\(s\) aborted|Timestep too small|singular matrix", line)]
    if process.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {process.returncode}): "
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
