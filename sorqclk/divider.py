import sys
from pathlib import Path

from sorqclk import measure, spice

DECK = spice.ROOT / "benches" / "divider.sp"
NEXT_STAGE = spice.ROOT / "spice" / "cml_div2.spice"
FREQUENCIES = (7.354e9, 7.53e9, 7.646e9, 7.83e9)   # ends of both rates' windows
CODE = 16
PERIODS = 4          # whole output periods measured at the end of each run
STOP = 9e-9


class DividerError(RuntimeError):
    pass


def environment():
    env = spice.signoff_inputs(["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"], DividerError)
    try:
        next_stage = NEXT_STAGE.read_text()
    except OSError as error:
        raise DividerError(f"bench input unreadable: {error}") from None
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"] + "\n" + next_stage, Path(env["SIGNOFF_DIR"])


def run(header, netlist, workdir, f_in):
    """Spacing errors (rise, fall) and duty of I and Q at one input frequency, with the run's CPU."""
    folder = workdir / f"f{f_in / 1e6:.0f}mhz"
    log, cpu = spice.run_deck(DECK, header, netlist, folder,
                              values=dict(f_in=f_in, tstop=STOP, code_i=CODE, code_q=CODE), timeout=1800)
    t, data = measure.read_wrdata(folder / "outputs.txt", ["v(clk_i_p)", "v(clk_i_n)", "v(clk_q_p)", "v(clk_q_n)"])
    v_i = data["v(clk_i_p)"] - data["v(clk_i_n)"]
    v_q = data["v(clk_q_p)"] - data["v(clk_q_n)"]
    period = 2 / f_in
    window = (STOP - (PERIODS + 0.125) * period, STOP)
    for name, values in (("I", v_i), ("Q", v_q)):
        measure.check_division(t, values, period, window, name)
    rise, fall = measure.iq_spacing(t, v_i, v_q, period, window)
    return dict(rise=rise, fall=fall, duty_i=measure.duty(t, v_i, 0.0, window),
                duty_q=measure.duty(t, v_q, 0.0, window), cpu=cpu)


def main():
    try:
        header, netlist, workdir = environment()
    except DividerError as error:
        print(error, file=sys.stderr)
        return 2
    figures = {}
    errors = []
    cpu = 0.0
    try:
        for f_in in FREQUENCIES:
            result = run(header, netlist, workdir, f_in)
            mhz = f"{f_in / 1e6:.0f}mhz"
            figures[f"spacing_rise_ps_{mhz}"] = result["rise"] * 1e12
            figures[f"spacing_fall_ps_{mhz}"] = result["fall"] * 1e12
            figures[f"duty_i_pct_{mhz}"] = 100 * result["duty_i"]
            figures[f"duty_q_pct_{mhz}"] = 100 * result["duty_q"]
            errors += [result["rise"], result["fall"]]
            cpu += result["cpu"]
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    figures["spacing_error_ps"] = abs(measure.worst(errors)) * 1e12
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
