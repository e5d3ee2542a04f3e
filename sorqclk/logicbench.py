import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "sorqclk_logic"
CASES = ROOT / "tests" / "logic"
RECORDED = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast", "ss_cold", "ff_hot_low")


class BenchError(RuntimeError):
    pass


KIT_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"


def kit_models(pdk_root=None):
    """The kit's Verilog models of its standard cells, which the RTL instantiates by name."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(root) / KIT_MODELS
    files = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path}: no cell model in the kit")
    return files


def sources(pdk_root=None):
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL in rtl/")
    # The models come last, because their timescale would otherwise carry into the RTL's files
    # and coarsen the simulator's precision to 10 ps.
    return files + kit_models(pdk_root)


def workdir_default(name):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / name


def recorded_parameters(folder=RECORDED):
    """The model runs recorded at each corner and crossing; every one must be there."""
    paths = {}
    for corner in CORNERS:
        path = Path(folder) / f"model_{corner}.json"
        if not path.is_file():
            raise BenchError(f"{path}: no recorded model parameters for {corner}")
        try:
            json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}: not JSON ({error})") from None
        paths[corner] = path.resolve()
    return paths


def simulate(parameters, workdir, cases="all", module="sequencer_cases", environment=None):
    """Build the RTL with Icarus and run one cocotb module; returns its case results and CPU seconds."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb runner not installed: {error}") from None

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / f"{module}.json"
    if results.exists():
        results.unlink()
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    before = os.times()
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     timescale=("1ps", "1fs"), always=True, log_file=workdir / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                    test_dir=workdir, log_file=workdir / f"{module}.log",
                    extra_env=dict(LOGIC_PARAMETERS=json.dumps({k: str(v) for k, v in parameters.items()}),
                                   LOGIC_CASES=cases, LOGIC_RESULTS=str(results), **(environment or {})))
    except (Exception, SystemExit) as error:
        raise BenchError(f"Icarus run failed: {error}; see {workdir}") from None
    after = os.times()
    cpu = (after.user - before.user) + (after.children_user - before.children_user) + \
          (after.system - before.system) + (after.children_system - before.children_system)

    if not results.is_file():
        raise BenchError(f"{module} wrote no results; see {workdir / (module + '.log')}")
    report = json.loads(results.read_text())
    if not report.get("complete") or not report.get("cases"):
        raise BenchError(f"{module} stopped before its last case; see {workdir / (module + '.log')}")
    return report["cases"], cpu


def _one_case(parameters_path, workdir, key):
    path = Path(parameters_path).resolve()
    if not path.is_file():
        raise BenchError(f"{path}: no parameter file")
    cases, _ = simulate({"model": path}, Path(workdir) / key, cases=key)
    if len(cases) != 1:
        raise BenchError(f"{key} ran {len(cases)} cases, not one")
    return cases[0]["figures"]


def cold_start(parameters_path, workdir, rate=0):
    """Reset release to locked, with the sequencer RTL around the model at one corner.

    At rate 1 the reference is 234.375 MHz from power-up and RATE is written in the bias wait.
    """
    if rate not in (0, 1):
        raise BenchError(f"rate {rate!r} is neither 0 nor 1")
    key = ("cold_start", "cold_start_rate2")[rate]
    figures = _one_case(parameters_path, workdir, key)
    return dict(cold_start_us=figures.get(f"{key}_us_model"), locked=bool(figures["locked"]),
                band=int(figures["band"]), search_failed=bool(figures["search_failed"]))


def relock(parameters_path, workdir):
    """Both rates' codes stored, then the change from rate 0's lock to rate 1, timed from the hold-clear write."""
    figures = _one_case(parameters_path, workdir, "relock")
    return dict(relock_us=figures.get("relock_us_model"), locked=bool(figures["locked"]),
                band=int(figures["band"]), searched=bool(figures["searched"]))


def summary(cases, cpu):
    """Report lines: one per case, the figures that name a corner, the worst bias margin and budget, failures."""
    lines = []
    failures = 0
    margins = []
    budgets = []
    retried = 0
    relocks = []
    shown = ("cold_start_us_", "bias_wait_ns_", "bias_margin_", "clamp_count_error_", "budget_us_",
             "soft_reset_relock_us_", "cold_start_rate2_us_", "relock_us_")
    for case in cases:
        if not isinstance(case.get("passed"), bool) or "case" not in case:
            raise BenchError(f"garbled case result {case!r}")
        failures += not case["passed"]
        notes = "; ".join(case.get("notes", []))
        lines.append(f"case {case['case']}: {'pass' if case['passed'] else 'FAIL'}{' (' + notes + ')' if notes else ''}")
    for case in cases:
        figures = case.get("figures", {})
        if case["case"].startswith(("cold_start_", "tank_")) and figures.get("failed_detections", 0):
            retried += 1
        for name, value in figures.items():
            if name.startswith(shown):
                lines.append(f"{name} = {value:.4g}")
            if name.startswith("bias_margin_"):
                margins.append(value)
            if name.startswith("budget_us_"):
                budgets.append(value)
            if name.startswith("relock_us_"):
                relocks.append(value)
    if margins:
        lines.append(f"bias_margin = {min(margins):.4g}")
    if budgets:
        lines.append(f"budget_us = {max(budgets):.4g}")
    if relocks:
        lines.append(f"relock_us = {max(relocks):.4g}")
    lines.append(f"cold_starts_retried = {retried}")
    lines.append(f"cases = {len(cases)}")
    lines.append(f"cpu_s = {cpu:.1f}")
    lines.append(f"failures = {failures}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb bench of the sequencer and registers around the model")
    parser.add_argument("--parameters", help="folder with the model_CORNER.json files of every corner and crossing")
    parser.add_argument("--cases", default="all", help="comma-separated case keys")
    arguments = parser.parse_args(argv)

    try:
        parameters = recorded_parameters(arguments.parameters or RECORDED)
        cases, cpu = simulate(parameters, workdir_default("logic"), arguments.cases)
        lines = summary(cases, cpu)
    except (BenchError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
