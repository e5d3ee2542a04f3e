import sys

from . import logicbench


def main():
    workdir = logicbench.workdir_default("reset")
    top = logicbench.ROOT / "rtl" / f"{logicbench.TOP}.sv"
    try:
        if not top.is_file():
            raise logicbench.BenchError(f"{top}: no top module")
        cases, cpu = [], 0.0
        for fb in ("static", "running"):
            ran, seconds = logicbench.simulate({}, workdir / f"fb_{fb}", module="reset_cases",
                                               environment=dict(RESET_TOP=str(top), RESET_FB=fb))
            cases += ran
            cpu += seconds
    except (logicbench.BenchError, ValueError) as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1

    unknown = 0
    for case in cases:
        unknown += case["figures"]["unknown_outputs"]
        notes = "; ".join(case["notes"])
        print(f"case {case['case']}: {'pass' if case['passed'] else 'FAIL'}"
              f" ({case['figures']['ports']} output ports{'; ' + notes if notes else ''})")
    print(f"cpu_s = {cpu:.1f}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
