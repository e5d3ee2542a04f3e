import math

import numpy as np
import pytest

from sorqclk import divider, iqbench, measure, spice

CASES = spice.ROOT / "tests" / "cases"
STEP = 0.004      # V of detector input a code


def line(code_zero):
    """Detector input that falls by STEP a code and crosses 0 at code_zero."""
    return lambda code: STEP * (code_zero - code)


def codes(level, flip_straight, flip_swapped):
    return iqbench.sequencer_trim(iqbench.detector(level, flip_straight, flip_swapped))


# SEQUENCER SEARCH

def test_threshold_in_the_middle():
    assert codes(line(16), 0.0, 0.0) == (15, 16, 16, False)


def test_offset_cancels_between_straight_and_swapped():
    assert codes(line(16), 0.010, 0.010) == (13, 18, 16, False)
    assert codes(line(16), -0.010, -0.010) == (18, 13, 16, False)


def test_kept_code_is_the_mean_rounded_up():
    assert codes(line(16), 0.010, 0.002) == (13, 16, 15, False)
    assert codes(line(16), 0.002, 0.010) == (15, 18, 17, False)


def test_rails():
    assert codes(lambda code: 1.0, 0.0, 0.0) == (31, 31, 31, True)
    assert codes(lambda code: -1.0, 0.0, 0.0) == (0, 0, 0, True)
    assert codes(line(16), -1.0, -1.0) == (31, 0, 16, True)
    assert codes(line(16), 1.0, 1.0) == (0, 31, 16, True)


def test_search_order_and_swap_flip():
    trials = []

    def output(code, swapped):
        trials.append((code, swapped))
        return code < 21 if not swapped else code >= 11
    straight, swapped, kept, failed = iqbench.sequencer_trim(output)
    assert [code for code, mode in trials if not mode] == [16, 24, 20, 22, 21]
    assert [code for code, mode in trials if mode] == [16, 8, 12, 10, 11]
    assert (straight, swapped, kept, failed) == (20, 10, 15, False)


def test_search_finds_the_last_high_code_of_a_monotone_input():
    rng = np.random.default_rng(3)
    for _ in range(200):
        zero = rng.uniform(-5, 36)
        flip = rng.uniform(-0.03, 0.03)
        level = line(zero)
        high = [code for code in range(1, 32) if level(code) > flip]
        straight, _, _, _ = codes(level, flip, 0.0)
        assert straight == (max(high) if high else 0)


# DETECTOR AND FIT

def test_detector_sign_and_swap():
    output = iqbench.detector(lambda code: 0.005, 0.002, 0.002)
    assert output(16, False) is True
    assert output(16, True) is False
    output = iqbench.detector(lambda code: -0.005, 0.002, -0.008)
    assert output(16, False) is False
    assert output(16, True) is True


def test_fitted_line():
    slope, level = iqbench.fitted_line(0.032, -0.032)
    assert slope == pytest.approx(-0.004)
    assert level(16) == pytest.approx(0.0)
    assert level(8) == pytest.approx(0.032)


def result_for(level_i, level_q, middle_shift=0.0, flips=(0.01, 0.01)):
    figures = {}
    for code in (8, 16, 24):
        shift = middle_shift if code == 16 else 0.0
        figures[code] = dict(level_i=level_i(code) + shift, level_q=level_q(code),
                             duty_i=50 + 0.25 * (16 - code), duty_q=50 + 0.25 * (16 - code))
    flips = {(side, mode): flips[0] if mode == "straight" else flips[1]
             for side in ("i", "q") for mode in ("straight", "swapped")}
    return dict(codes=figures, flips=flips)


def test_computed_codes_from_the_fit():
    sides = iqbench.computed_codes(result_for(line(16), line(19)))
    assert (sides["i"]["straight"], sides["i"]["swapped"], sides["i"]["kept"]) == (13, 18, 16)
    assert (sides["q"]["straight"], sides["q"]["swapped"], sides["q"]["kept"]) == (16, 21, 19)
    assert sides["i"]["duty_step"] == pytest.approx(-0.25)
    assert sides["i"]["off_line"] == pytest.approx(0.0, abs=1e-9)


def test_computed_codes_refuse_a_bent_or_rising_line():
    with pytest.raises(iqbench.IqError):
        iqbench.computed_codes(result_for(line(16), line(16), middle_shift=2 * STEP))
    assert iqbench.computed_codes(result_for(line(16), line(16), middle_shift=1.2 * STEP))["i"]["kept"] == 16
    with pytest.raises(iqbench.IqError):
        iqbench.computed_codes(result_for(lambda code: STEP * (code - 16), line(16)))


# FIGURES

@pytest.mark.parametrize("order", [(50.3, 49.6), (49.6, 50.3)])
def test_furthest_duty_in_both_orders(order):
    assert iqbench.furthest(*order) == 49.6


@pytest.mark.parametrize("order", [(1e-12, -2e-12), (-2e-12, 1e-12)])
def test_spacing_error_in_both_orders(order):
    assert iqbench.spacing_error(*order) == pytest.approx(2e-12)


def test_code_figures_of_a_known_pair():
    t = np.linspace(0, 3e-9, 30001)
    period = iqbench.PERIOD
    phase = np.mod(t / period, 1)
    v_i = np.where(phase < 0.6, 0.3, -0.3) + 0.01 * np.sin(2 * math.pi * t / period)
    v_q = np.where(np.mod(phase - 0.25, 1) < 0.5, 0.3, -0.3)
    figures = iqbench.code_figures(t, v_i, v_q, 2.9e-9, spacing=True)
    assert figures["duty_i"] == pytest.approx(60, abs=0.1)
    assert figures["duty_q"] == pytest.approx(50, abs=0.1)
    assert figures["level_i"] == pytest.approx(0.06, abs=1e-3)
    assert figures["level_q"] == pytest.approx(0.0, abs=1e-3)
    assert figures["spacing_rise"] == pytest.approx(0, abs=0.5e-12)
    assert figures["spacing_fall"] == pytest.approx(-0.1 * period, abs=0.5e-12)
    v_q[15000] = math.nan
    with pytest.raises(ValueError):
        iqbench.code_figures(t, v_i, v_q, 2.9e-9)


def distorted(t, delay=0.0, bend=0.3):
    """A second-harmonic sine whose rising and falling zero crossings lie exactly a half period apart."""
    x = 2 * math.pi * (np.asarray(t) - delay) / iqbench.PERIOD
    return np.sin(x) + bend * np.cos(2 * x) - bend


def test_code_figures_of_a_coarsely_sampled_known_pair():
    period = iqbench.PERIOD
    step = period / 70
    t = np.arange(0, 3e-9, step) + 0.37 * step
    v_i = distorted(t)
    v_q = distorted(t, period / 4)
    figures = iqbench.code_figures(t, v_i, v_q, 2.9e-9, spacing=True)
    assert figures["duty_i"] == pytest.approx(50, abs=0.002)
    assert figures["duty_q"] == pytest.approx(50, abs=0.002)
    assert figures["level_i"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["spacing_rise"] == pytest.approx(0, abs=0.002e-12)
    assert figures["spacing_fall"] == pytest.approx(0, abs=0.002e-12)
    window = (2.9e-9 - iqbench.WINDOW - period / 8, 2.9e-9)
    assert abs(100 * measure.duty(t, v_i, 0.0, window) - 50) > 0.02


def test_resampled_follows_the_data_and_refuses_garbled_input():
    t = np.linspace(0, 2e-9, 801)
    v = distorted(t)
    grid, (fine,) = iqbench.resampled(t, [v], (0.5e-9, 1.5e-9))
    assert grid[0] == pytest.approx(0.5e-9) and grid[-1] == pytest.approx(1.5e-9)
    assert np.max(np.abs(fine - distorted(grid))) < 1e-6
    with pytest.raises(ValueError):
        iqbench.resampled(t, [v], (1.5e-9, 2.5e-9))
    with pytest.raises(ValueError):
        iqbench.resampled(t[::-1], [v], (0.5e-9, 1.5e-9))
    with pytest.raises(ValueError):
        iqbench.resampled(t, [v[:-1]], (0.5e-9, 1.5e-9))
    broken = v.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError):
        iqbench.resampled(t, [broken], (0.5e-9, 1.5e-9))


def test_outputs_with_a_missing_column(tmp_path):
    (tmp_path / "outputs.txt").write_text((CASES / "iq_missing_column.txt").read_text())
    with pytest.raises(ValueError):
        iqbench.outputs(tmp_path)
    with pytest.raises(ValueError):
        iqbench.outputs(tmp_path / "absent")


# MISMATCH CHECK

CHECK_LOG = "\n".join(f"{name} = {0.5 + index / 10:.12e}" for index, name in enumerate(iqbench.CHECK_NODES))


def test_same_mismatch():
    first = iqbench.mismatch_check(CHECK_LOG)
    assert iqbench.same_mismatch(first, dict(first)) == 0
    moved = dict(first, check_idiq=first["check_idiq"] + 2e-9)
    with pytest.raises(iqbench.IqError):
        iqbench.same_mismatch(first, moved)
    with pytest.raises(iqbench.IqError):
        iqbench.mismatch_check(CHECK_LOG.replace("check_idiq", "other"))


# THRESHOLD SEARCH

def threshold_log(undecided=0, found=1):
    lines = [f"comparator_undecided = {undecided}"]
    for side, straight, swapped in (("i", 1.2, 0.9), ("q", -2.5, -2.2)):
        lines += [f"comparator_flip_{side}_straight_mv = {straight}", f"comparator_flip_{side}_swapped_mv = {swapped}",
                  f"comparator_found_{side}_straight = 1", f"comparator_found_{side}_swapped = {found}"]
    return "\n".join(lines)


def test_thresholds_from_the_log():
    flips = iqbench.thresholds(spice.figures(threshold_log()))
    assert flips["i", "straight"] == pytest.approx(1.2e-3)
    assert flips["q", "swapped"] == pytest.approx(-2.2e-3)


def test_thresholds_refuse_an_undecided_comparator_or_a_missing_flip():
    with pytest.raises(iqbench.IqError):
        iqbench.thresholds(spice.figures(threshold_log(undecided=1)))
    with pytest.raises(iqbench.IqError):
        iqbench.thresholds(spice.figures(threshold_log().replace("comparator_undecided = 0", "")))
    with pytest.raises(iqbench.IqError):
        iqbench.thresholds(spice.figures(threshold_log(found=0)))
    with pytest.raises(iqbench.IqError):
        iqbench.thresholds(spice.figures(threshold_log().replace("comparator_flip_q_swapped_mv = -2.2", "")))


# SET-UP

def test_settle_cycles_from_the_rtl(tmp_path):
    assert iqbench.settle_cycles() == 6
    (tmp_path / "sequencer.sv").write_text("module sequencer; endmodule\n")
    with pytest.raises(iqbench.IqError):
        iqbench.settle_cycles(tmp_path / "sequencer.sv")


def test_decks_take_every_value_the_benches_set():
    sample = (spice.ROOT / "benches" / "iq_sample.sp").read_text()
    values = dict(iqbench.TRIMMED, bisections=0)
    values.update({f"code_{segment}_{side}": 16 for segment in ("first", "second", "third") for side in "iq"})
    spice.set_params(sample, values)
    spice.set_params(sample, iqbench.SEGMENTS)
    spice.set_params((spice.ROOT / "benches" / "iq_search.sp").read_text(), dict(cycle=8.333e-9, settle=6))
    spice.set_params((spice.ROOT / "benches" / "divider.sp").read_text(),
                     dict(f_in=7.53e9, tstop=9e-9, code_i=16, code_q=16))


def test_benches_refuse_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(iqbench.IqError):
        iqbench.environment()
    with pytest.raises(divider.DividerError):
        divider.environment()
    assert iqbench.main([]) == 2
    assert divider.main() == 2


# RECORD OF THE CLOSED SEARCH

def record_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("record_iq_search", spice.ROOT / "scripts" / "record_iq_search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def runs_with(tmp_path, case):
    runs = tmp_path / "runs"
    (runs / "tt_sample_1").mkdir(parents=True)
    (runs / "tt_sample_1" / "iq_search.json").write_text((CASES / case).read_text())
    return runs


def test_record_of_codes_one_apart(tmp_path):
    out = tmp_path / "iq_search.rst"
    assert record_script().main(["--corners", "tt", "--runs", str(runs_with(tmp_path, "iq_search_close.json")),
                                 "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by scripts/record_iq_search.py")
    assert "14 / 18 / 16" in text and "12 / 17 / 15" in text and "11 / 17 / 14" in text


def test_record_fails_on_codes_two_apart_or_a_missing_corner(tmp_path):
    script = record_script()
    runs = runs_with(tmp_path, "iq_search_apart.json")
    assert script.main(["--corners", "tt", "--runs", str(runs), "--out", str(tmp_path / "a.rst")]) == 1
    runs = runs_with(tmp_path / "second", "iq_search_close.json")
    assert script.main(["--corners", "tt,slow", "--runs", str(runs), "--out", str(tmp_path / "b.rst")]) == 1
