import json
import math

import pytest

from sorqclk import loopgain, whole


def test_slow_pole_of_the_plan():
    assert loopgain.slow_pole_hz(**whole.PLAN) == pytest.approx(1.52e6, rel=0.02)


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
