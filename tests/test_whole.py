import io
import json
import math

import numpy as np
import pytest

from sorqclk import loopgain, whole


def test_slow_pole_of_the_plan():
    assert loopgain.slow_pole_hz(**whole.PLAN) == pytest.approx(1.02e6, rel=0.02)


def test_run_length_covers_the_slow_pole():
    # No settle at or beyond the run's may leave more drift across the window than its share of the
    # limit, and the settle must span at least two time constants of the slowest closed-loop pole.
    allowed = whole.DRIFT_SHARE * whole.LIMIT_PPM
    needed = whole.settle_needed()
    assert needed <= whole.SETTLE_CYCLES
    assert whole.step_drift_ppm(needed - 1) > allowed
    tau_cycles = whole.F_REF / (2 * math.pi * loopgain.slow_pole_hz(**whole.PLAN))
    assert whole.SETTLE_CYCLES >= 2 * tau_cycles


def test_larger_start_error_needs_a_longer_settle():
    assert whole.settle_needed(start_error=3 * whole.START_ERROR) > whole.settle_needed()


def test_drift_scales_with_start_error():
    single = whole.step_drift_ppm(whole.SETTLE_CYCLES, start_error=5e-12)
    double = whole.step_drift_ppm(whole.SETTLE_CYCLES, start_error=10e-12)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_start_error_at_least_10_ps():
    assert whole.START_ERROR >= 10e-12


def test_long_settle_is_longer_than_the_run():
    assert whole.LONG_SETTLE_CYCLES - whole.WINDOW_CYCLES > 1.5 * whole.SETTLE_CYCLES


def test_phase_step_error_starts_at_one_and_decays():
    t = [0.0, 1.5e-6, 3e-6]
    error = loopgain.phase_step_error(t, **whole.PLAN)
    assert error[0] == pytest.approx(1.0)
    assert abs(error[-1]) < 1e-3


def test_tank_swing_is_the_differential_peak():
    # 30 samples a cycle, as at MAX_STEP, read the peak within 0.6 %.
    period = 1 / whole.F_TARGET
    t = np.arange(0.0, 40 * period, period / 30)
    tank = 0.9 * np.sin(2 * np.pi * whole.F_TARGET * t + 0.3) + 0.01
    swing = whole.tank_swing(t, tank, 5 * period, 35 * period)
    assert swing == pytest.approx(0.9, rel=6e-3)
    assert swing <= 0.9


def test_tank_swing_follows_the_window():
    period = 1 / whole.F_TARGET
    t = np.arange(0.0, 40 * period, period / 30)
    tank = np.where(t < 20 * period, 0.6, 0.9) * np.sin(2 * np.pi * whole.F_TARGET * t)
    assert whole.tank_swing(t, tank, 2 * period, 18 * period) == pytest.approx(0.6, rel=6e-3)
    assert whole.tank_swing(t, tank, 22 * period, 38 * period) == pytest.approx(0.9, rel=6e-3)


def test_tank_swing_needs_whole_cycles():
    period = 1 / whole.F_TARGET
    t = np.arange(0.0, 10 * period, period / 30)
    tank = np.sin(2 * np.pi * whole.F_TARGET * t + 1.0)
    with pytest.raises(ValueError):
        whole.tank_swing(t, tank, 2.1 * period, 2.9 * period)


def test_other_benches_runs_keep_the_default_tolerance(monkeypatch, tmp_path):
    seen = {}

    def run_deck(deck, header, netlist, folder, params=None, timeout=None, progress=None):
        seen.update(params)
        return "", 0.0

    monkeypatch.setattr(whole.spice, "run_deck", run_deck)
    monkeypatch.setattr(whole.measure, "read_wrdata", lambda path, names: (None, {}))
    whole.run("", "", tmp_path, "main", xmu=0.45)
    assert seen["xmu"] == 0.45
    assert seen["trtol"] == 7


def test_preset_needs_every_key(tmp_path):
    path = tmp_path / "preset.json"
    path.write_text(json.dumps({"band": 4, "vctrl": 0.57, "vz": 0.57}))
    with pytest.raises(whole.WholeError):
        whole.load_preset(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        whole.load_preset(path)


def test_committed_preset_reads():
    preset = whole.load_preset()
    assert 0 <= preset["band"] <= 7
    assert 0.35 <= preset["vctrl"] <= 0.80


# PROGRESS

def test_progress_prints_each_step_once():
    lines = io.StringIO()
    report = whole.Progress("main", 100e-9, steps=4, stream=lines)
    for simulated in (1e-9, 24e-9, 25e-9, 26e-9, 74e-9, 100e-9, 100e-9):
        report(simulated)
    printed = lines.getvalue().splitlines()
    assert [line.split(":")[0] for line in printed] == ["progress main"] * 3
    assert [line.split("(")[1].split(")")[0] for line in printed] == ["25 %", "50 %", "100 %"]
    assert "25.0 of 100.0 ns" in printed[0] and "100.0 of 100.0 ns" in printed[2]


@pytest.mark.parametrize("stop, steps", [(0.0, 4), (float("nan"), 4), (100e-9, 0)])
def test_progress_needs_an_end_and_steps(stop, steps):
    with pytest.raises(ValueError):
        whole.Progress("main", stop, steps=steps)
