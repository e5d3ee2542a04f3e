import shutil

import pytest

from sorqclk import spice

DECKS = spice.ROOT / "benches"


# DIV_IQ RANGE SEARCH
# The deck's own control block runs with its simulation and checks replaced by a table of which grid
# frequencies divide, so the search and the report are tested without the circuit. The closing op
# is there because ngspice in batch mode wants one analysis.
GRID_GHZ = [4, 5, 6, 6.5, 7, 7.24, 7.68, 8.14, 8.4, 9, 9.5, 10, 11, 12]
LEAST_AMP = 0.1
STUB = """    let cases = cases + 1
    let ok = 1
    if stage < 3
      let ok = truth[index]
    end
    if stage = 3
      let ok = amp ge {least}
    end
    let duty = 50 - 0.2*code
    set ok_s = "$&ok"
    set mhz_s = "$&mhz"
    set swing_i_s = "0.4"
    set swing_div_s = "0.5"
    set spacing_s = "1e-13"
    set duty_i_s = "$&duty"
    set duty_q_s = "$&duty"
    set idd_s = "0.01"
    set free_s = "4.2"
"""


def run_range(tmp_path, divides, full=1):
    assert shutil.which("ngspice"), "ngspice is needed"
    text = (DECKS / "div_iq_range.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    start = control.index("    * SIMULATE\n")
    stop = control.index("    destroy all\n")
    control = control[:start] + STUB.format(least=LEAST_AMP) + control[stop:]
    sources = ["vtank_p src_p 0 sin(1.2 0.1 7.68e9 0 0 0)", "vtank_n src_n 0 sin(1.2 0.1 7.68e9 0 0 180)",
               "rp src_p 0 1k", "rn src_n 0 1k"]
    for name in ("vti0", "vti1", "vti2", "vti3", "vti4", "vtq0", "vtq1", "vtq2", "vtq3", "vtq4"):
        sources += [f"{name} {name}_n 0 0", f"r{name} {name}_n 0 1k"]
    truth = " ".join(str(value if isinstance(value, str) else int(value)) for value in divides)
    deck = "\n".join(["div_iq range search", ".csparam vsupply=1.2", f".csparam full_run={full}", *sources,
                      control.replace(".control\n", f".control\ncompose truth values {truth}\n", 1),
                      "op", ".endc", ".end", ""])
    log, _ = spice.run_ngspice(deck, tmp_path, "range")
    return spice.figures(log)


def band(low, high):
    return [low <= f <= high for f in GRID_GHZ]


@pytest.mark.parametrize("full", [1, 0])
@pytest.mark.parametrize("low, high", [(6, 11), (5, 8.4), (7.24, 12), (4, 12), (7.68, 7.68)])
def test_range_search_finds_both_ends(tmp_path, full, low, high):
    figures = run_range(tmp_path, band(low, high), full)
    assert (figures["fmin_ghz"], figures["fmax_ghz"]) == (low, high)
    assert figures["duty_i_pct"] == pytest.approx(50 - 0.2 * 16)
    assert figures["trim_step_i_pct"] == pytest.approx(-0.2)
    if full:
        assert figures["least_amp_mv_7680mhz"] == pytest.approx(101.25)
        assert "free_running_ghz" in figures
    else:
        assert "least_amp_mv_7680mhz" not in figures and "free_running_ghz" not in figures
        assert figures["cases"] <= 1 + 3 + 3 + 2


def test_range_is_the_run_that_holds_7_68_ghz(tmp_path):
    # 7.0 GHz, one of the printed frequencies, does not divide, so the range starts at 7.24 GHz
    # although 6.5 GHz divides, as the sweep had it.
    divides = band(6, 10)
    divides[GRID_GHZ.index(7)] = False
    figures = run_range(tmp_path, divides, 1)
    assert (figures["fmin_ghz"], figures["fmax_ghz"]) == (7.24, 10)
    assert figures["divides_7000mhz"] == 0


def test_bisection_takes_the_grid_between_dividing_points_to_divide(tmp_path):
    # A hole that the bisection never visits is not seen: 5 GHz divides and 6 GHz does not, and the
    # range is read down to 5 GHz. The deck states this as the search's premise.
    divides = band(6.5, 10)
    divides[GRID_GHZ.index(5)] = True
    figures = run_range(tmp_path, divides, 1)
    assert (figures["fmin_ghz"], figures["fmax_ghz"]) == (5, 10)


def test_no_range_when_7_68_ghz_does_not_divide(tmp_path):
    figures = run_range(tmp_path, band(8.14, 12), 0)
    assert (figures["fmin_ghz"], figures["fmax_ghz"]) == (0, 0)


def test_garbled_divide_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_range(tmp_path, ["x"] * len(GRID_GHZ), 0)
