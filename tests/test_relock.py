import numpy as np
import pytest

from sorqclk import loop, relock

T2 = 1 / 234.375e6


# LENGTH OF THE RELOCK

def test_relock_cycles_known_answer():
    # 155 clk cycles at 120 MHz are 302.7 cycles of 234.375 MHz, so 303 and the window
    assert relock.relock_cycles() == 303 + 64


def test_relock_cycles_at_the_first_rate():
    assert relock.relock_cycles(reference_hz=240e6) == 310 + 64


def test_relock_cycles_whole_number_not_rounded_up():
    assert relock.relock_cycles(clk_cycles=120, window=1, clk_hz=120e6, reference_hz=240e6) == 241


@pytest.mark.parametrize("arguments", [dict(clk_cycles=0), dict(window=0), dict(clk_hz=0.0),
                                       dict(reference_hz=-1.0)])
def test_relock_cycles_rejects_nonsense(arguments):
    with pytest.raises(ValueError):
        relock.relock_cycles(**arguments)


# START PHASE

def test_slow_vco_starts_fb_late():
    assert relock.start_lead(7.45e9, 7.50e9) == pytest.approx(0.4 * T2, rel=1e-12)


def test_fast_vco_starts_fb_early():
    assert relock.start_lead(7.55e9, 7.50e9) == pytest.approx(-0.4 * T2, rel=1e-12)


def test_start_lead_scales_with_fraction_and_period():
    assert relock.start_lead(7.4e9, 7.5e9, period=2e-9, fraction=0.25) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("arguments", [(0.0, 7.5e9), (7.5e9, -1.0), (7.4e9, 7.5e9, 0.0)])
def test_start_lead_rejects_nonsense(arguments):
    with pytest.raises(ValueError):
        relock.start_lead(*arguments)


@pytest.mark.parametrize("fraction", [0.0, 0.5, -0.1])
def test_start_lead_fraction_must_leave_one_nearest_edge(fraction):
    with pytest.raises(ValueError):
        relock.start_lead(7.4e9, 7.5e9, fraction=fraction)


# FREQUENCY ERROR OVER THE WINDOW

def test_drift_known_answer_and_sign():
    # fb 1 ps later every cycle is the VCO 1e-12 / T2 slow: 234.4 ppm
    errors = np.arange(100) * 1e-12
    assert relock.drift_ppm(errors) == pytest.approx(1e-12 / T2 * 1e6, rel=1e-9)
    assert relock.drift_ppm(-errors) == pytest.approx(-1e-12 / T2 * 1e6, rel=1e-9)


def test_drift_reads_the_last_window_alone():
    errors = np.concatenate([np.linspace(0, 2e-9, 300), np.full(65, 5e-12)])
    assert relock.drift_ppm(errors) == 0.0


def test_drift_takes_the_period():
    errors = np.arange(70) * 1e-12
    assert relock.drift_ppm(errors, period=1 / 240e6) == pytest.approx(1e-12 * 240e6 * 1e6, rel=1e-9)
    assert relock.drift_ppm(errors, period=1 / 240e6) < relock.drift_ppm(errors, period=1 / 480e6)


def test_drift_agrees_with_the_loop_bench_magnitude():
    errors = 3e-12 * np.exp(-np.arange(200) / 40.0) - 0.2e-12 * np.arange(200) / 200
    figures = loop.settling_figures(errors, period=T2)
    assert abs(relock.drift_ppm(errors)) == pytest.approx(figures["frequency_error_ppm"], rel=1e-12)


def test_drift_short_or_broken_record_fails():
    with pytest.raises(ValueError):
        relock.drift_ppm(np.zeros(64))
    broken = np.zeros(100)
    broken[-3] = np.nan
    with pytest.raises(ValueError):
        relock.drift_ppm(broken)
    with pytest.raises(ValueError):
        relock.drift_ppm(np.zeros(100), period=0.0)


# THE LOOP BENCH'S FUNCTIONS AT THE SECOND RATE

def test_settling_figures_take_the_period():
    errors = np.concatenate([np.full(10, 50e-12), np.arange(65) * 0.1e-12])
    at_240 = loop.settling_figures(errors)["frequency_error_ppm"]
    at_rate2 = loop.settling_figures(errors, period=T2)["frequency_error_ppm"]
    assert at_rate2 == pytest.approx(at_240 * 234.375 / 240, rel=1e-12)


def test_cycle_errors_at_the_second_rate():
    t = np.linspace(0, 30 * T2, 300001)
    ref_edges = 1e-9 + np.arange(25) * T2
    fb_edges = ref_edges + 20e-12
    level = 0.6

    def clock(edges):
        phase = np.zeros_like(t)
        for edge in edges:
            phase[(t >= edge) & (t < edge + T2 / 2)] = 1.2
        return phase

    data = dict(ref=clock(ref_edges), fb=clock(fb_edges))
    ref, errors = loop.cycle_errors(t, data, 2 * level, 0.9e-9, T2)
    assert ref.size == 25
    assert errors == pytest.approx(np.full(25, 20e-12), abs=0.2e-12)


def test_model_parameters_without_balance_leave_the_pulse_out():
    corner = loop.Corner("tt", 1.2, None, "", "")
    fit = dict(band=3, vctrl0=0.6, f0=7.48e9, kvco=450e6, kvco2=0.0)
    pump = {f"iup_code{code}": 230e-6 for code in range(4)}
    pump.update({f"idn_code{code}": 230e-6 for code in range(4)})
    pump.update(r_ohm=8.36e3, cz_f=22.8e-12, cp_drawn_f=0.2e-12, c_vco_f=0.35e-12, c_rest_f=0.05e-12,
                hold_vctrl_v=0.6)
    settle = dict(reference=234.375e6, pfd_delay=0.2e-9, tspc_delay=0.15e-9)
    parameters = loop.model_parameters(corner, fit, pump, settle, None, generated_by="sorqclk.relock")
    assert parameters["f_ref_hz"] == 234.375e6
    assert "pfd_pulse_s" not in parameters and "pump_balance_s" not in parameters
    assert parameters["cp_f"] == pytest.approx(0.6e-12)
    assert parameters["loop_delay_s"] == pytest.approx(0.35e-9)
    balanced = loop.model_parameters(corner, fit, pump, settle, dict(pulse=300e-12, lag=5e-12))
    assert balanced["pfd_pulse_s"] == 300e-12 and balanced["pump_balance_s"] == 5e-12


def test_fit_rate_sets_its_target():
    assert loop.Fit(None, 1).target == pytest.approx(7.50e9)
    assert loop.Fit(None).target == pytest.approx(7.68e9)
    with pytest.raises(loop.LoopError):
        loop.Fit(None, 2)


class FakeFit(loop.Fit):
    """Fit whose VCO runs come from a table of straight lines, one per band."""

    def __init__(self, rate, lines):
        super().__init__(None, rate)
        self.lines = lines

    def frequency(self, band, vtune):
        f0, slope = self.lines[band]
        return f0 + slope * (vtune - 0.6)


def test_search_keeps_the_band_nearer_the_target_at_the_clamp():
    # Band 3 reads 7.47 GHz at 0.6 V and band 4 7.56 GHz: the count keeps band 3, though band 4
    # reaches 7.50 GHz nearer mid-rail with its steeper slope.
    lines = {code: (7.11e9 + 0.09e9 * code, 400e6) for code in range(8)}
    lines[3] = (7.47e9, 400e6)
    lines[4] = (7.56e9, 2000e6)
    fit = FakeFit(1, lines)
    assert fit.run(centre=0.6, search=True)["band"] == 3
    assert fit.run(centre=0.6)["band"] == 4


def test_search_in_the_other_order():
    lines = {code: (7.11e9 + 0.09e9 * code, 400e6) for code in range(8)}
    lines[3] = (7.48e9, 2000e6)
    lines[4] = (7.53e9, 400e6)
    fit = FakeFit(1, lines)
    result = fit.run(centre=0.6, search=True)
    assert result["band"] == 3
    assert result["vlock"] == pytest.approx(0.61, abs=1e-9)


def test_fit_lock_point_at_the_second_rate():
    lines = {code: (7.11e9 + 0.09e9 * code, 400e6) for code in range(8)}
    result = FakeFit(1, lines).run(centre=0.6)
    # band 4 reads 7.47 GHz at 0.6 V and reaches 7.50 GHz 75 mV up
    assert result["band"] == 4
    assert result["vlock"] == pytest.approx(0.675, abs=1e-9)


# START STATE

def test_pulse_start_at_the_reference_edge_when_fb_is_late():
    assert loop.pulse_start(10e-9, 100e-12) == 10e-9


def test_pulse_start_at_fb_when_fb_leads():
    assert loop.pulse_start(10e-9, -1.7e-9) == pytest.approx(8.3e-9, abs=1e-18)


def test_pulse_start_refuses_nan():
    with pytest.raises(ValueError):
        loop.pulse_start(10e-9, float("nan"))


# MODEL CURVE

def test_model_span_from_the_nearer_rail():
    assert relock.model_span(0.6, 1.2) == pytest.approx(0.4)
    assert relock.model_span(0.55, 1.2) == pytest.approx(0.35)
    assert relock.model_span(0.65, 1.2) == pytest.approx(0.35)
    assert relock.model_span(0.57, 1.14, margin=0.1) == pytest.approx(0.47)


def test_model_span_outside_the_rails_fails():
    with pytest.raises(ValueError):
        relock.model_span(0.15, 1.2)
    with pytest.raises(ValueError):
        relock.model_span(1.1, 1.2)


def test_model_parameters_span_the_curve():
    corner = loop.Corner("tt", 1.2, None, "", "")
    fit = dict(band=4, vctrl0=0.6, f0=7.53e9, kvco=617e6, kvco2=141e6)
    pump = {f"{side}_code{code}": 222e-6 for code in range(4) for side in ("iup", "idn")}
    pump.update(r_ohm=8.35e3, cz_f=22.8e-12, cp_drawn_f=0.2e-12, c_vco_f=0.52e-12, c_rest_f=0.15e-12,
                hold_vctrl_v=0.6)
    settle = dict(reference=234.375e6, pfd_delay=0.25e-9, tspc_delay=0.17e-9)
    wide = loop.model_parameters(corner, fit, pump, settle, None, span=0.4)["bands"][0]
    narrow = loop.model_parameters(corner, fit, pump, settle, None)["bands"][0]
    assert (wide["vctrl_v"][0], wide["vctrl_v"][-1]) == pytest.approx((0.2, 1.0))
    assert (narrow["vctrl_v"][0], narrow["vctrl_v"][-1]) == pytest.approx((0.45, 0.75))
    # the parabola at 0.2 V: 7.53 GHz - 0.4 * 617 MHz + 0.16 * 141 MHz
    assert wide["f_hz"][0] == pytest.approx(7.53e9 - 246.8e6 + 22.56e6)
    with pytest.raises(ValueError):
        loop.model_parameters(corner, fit, pump, settle, None, span=0.0)
