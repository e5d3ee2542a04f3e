import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import record_model  # noqa: E402


@pytest.mark.parametrize("name", ["slow_temp_-40_vdd_1.14", "slow_temp_-40.0_vdd_1.14"])
def test_crossing_folder_as_configured_or_as_typed(tmp_path, name):
    (tmp_path / name).mkdir()
    (tmp_path / "slow").mkdir()
    (tmp_path / "slow_temp_125_vdd_1.14").mkdir()
    assert record_model.crossing_folder(tmp_path, "slow", -40.0, 1.14) == tmp_path / name


def test_crossing_folder_missing_or_doubled_fails(tmp_path):
    with pytest.raises(SystemExit):
        record_model.crossing_folder(tmp_path, "fast", 125.0, 1.14)
    (tmp_path / "fast_temp_125_vdd_1.14").mkdir()
    (tmp_path / "fast_temp_125.0_vdd_1.14").mkdir()
    with pytest.raises(SystemExit):
        record_model.crossing_folder(tmp_path, "fast", 125.0, 1.14)


def recorded_run(folder, bands=8, pump_bands=8, folder_name="tt", model_name="model", gain_changes=None):
    parameters = dict(corner="tt", f_ref_hz=240e6, divide=32, r_ohm=8.5e3, cz_f=23e-12, cp_f=0.86e-12,
                      loop_delay_s=0.9e-9, hold_vctrl_v=0.6, window_v=[0.4, 0.8], wide_threshold_s=275e-12,
                      enable_to_fb_s=90e-9, clamp_settle_s=570e-9, pump_valid_s=480e-9, tail_valid_s=820e-9,
                      bands=[dict(code=band, vctrl_v=[0.6], f_hz=[7.2e9 + 0.1e9 * band]) for band in range(8)],
                      pump=[dict(band=band, icp_a=[230e-6] * 4) for band in range(pump_bands)])
    gain = {key: parameters[key] for key in record_model.SHARED}
    gain.update(corner="tt", loop_delay_s=0.91e-9,
                bands=[dict(code=band, vctrl_v=[0.35, 0.6, 0.8], f_hz=[7.1e9 + 0.1e9 * band, 7.2e9 + 0.1e9 * band,
                                                                     7.3e9 + 0.1e9 * band]) for band in range(bands)],
                f_ref_rate2_hz=234.375e6,
                bands_rate2=[dict(code=band, vctrl_v=[0.35, 0.6, 0.8],
                                  f_hz=[6.9e9 + 0.1e9 * band, 7.0e9 + 0.1e9 * band, 7.1e9 + 0.1e9 * band])
                             for band in range(8)],
                pump_rate2=[dict(band=band, icp_a=[247e-6] * 4) for band in range(8)])
    gain.update(gain_changes or {})
    model_folder = folder / model_name / "spec" / "model" / folder_name
    gain_folder = folder / "gain" / "spec" / "gain" / folder_name
    model_folder.mkdir(parents=True)
    gain_folder.mkdir(parents=True)
    (model_folder / "model_parameters.json").write_text(json.dumps(parameters))
    (gain_folder / "gain_parameters.json").write_text(json.dumps(gain))


def test_record_merges_the_gain_curves(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path)
    target = record_model.record(tmp_path, "tt")
    assert target == tmp_path / "model_tt.json"
    recorded = json.loads(target.read_text())
    assert len(recorded["pump"]) == 8
    assert recorded["bands"][4]["vctrl_v"] == [0.35, 0.6, 0.8]
    assert recorded["bands"][4]["f_hz"][1] == 7.6e9
    # the model bench's own loop delay, from its whole chain run
    assert recorded["loop_delay_s"] == 0.9e-9


def test_record_of_a_crossing_reads_its_own_model_run(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    parameters = dict(corner="slow")
    recorded_run(tmp_path, folder_name="slow_temp_-40_vdd_1.14", model_name="model_ss_cold")
    for path in tmp_path.rglob("*_parameters.json"):
        path.write_text(json.dumps(dict(json.loads(path.read_text()), **parameters)))
    target = record_model.record(tmp_path, None, "ss_cold")
    assert target == tmp_path / "model_ss_cold.json"
    with pytest.raises(SystemExit):
        record_model.record(tmp_path, None, "ff_hot_low")


def test_record_refuses_a_band_without_pump_entry(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path, pump_bands=7)
    with pytest.raises(SystemExit):
        record_model.record(tmp_path, "tt")
    assert not (tmp_path / "model_tt.json").exists()


@pytest.mark.parametrize("changes, message", [
    (dict(r_ohm=8.6e3), "disagree in r_ohm"),
    (dict(hold_vctrl_v=0.61), "disagree in hold_vctrl_v"),
    (dict(corner="slow"), "not written at corner tt"),
])
def test_record_refuses_runs_of_other_circuits(tmp_path, monkeypatch, changes, message):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path, gain_changes=changes)
    with pytest.raises(SystemExit, match=message):
        record_model.record(tmp_path, "tt")
    assert not (tmp_path / "model_tt.json").exists()


def test_record_refuses_a_gain_run_without_every_band(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path, bands=7)
    with pytest.raises(SystemExit, match="needs 0 to 7"):
        record_model.record(tmp_path, "tt")


def test_record_without_the_gain_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path)
    (tmp_path / "gain" / "spec" / "gain" / "tt" / "gain_parameters.json").unlink()
    with pytest.raises(SystemExit, match="run the gain bench"):
        record_model.record(tmp_path, "tt")


def test_garbled_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path)
    (tmp_path / "model" / "spec" / "model" / "tt" / "model_parameters.json").write_text('{"corner": "tt", ')
    with pytest.raises(SystemExit, match="not JSON"):
        record_model.record(tmp_path, "tt")


# SECOND RATE

def test_record_carries_the_second_rate_from_the_gain_run(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path)
    recorded = json.loads(record_model.record(tmp_path, "tt").read_text())
    assert recorded["f_ref_rate2_hz"] == 234.375e6
    assert recorded["f_ref_hz"] == 240e6
    assert recorded["bands_rate2"][4]["f_hz"][1] == 7.4e9
    assert recorded["bands"][4]["f_hz"][1] == 7.6e9
    assert recorded["pump_rate2"][7]["icp_a"][0] == 247e-6
    assert recorded["pump"][7]["icp_a"][0] == 230e-6


@pytest.mark.parametrize("key", ["f_ref_rate2_hz", "bands_rate2", "pump_rate2"])
def test_record_without_the_second_rate_fails(tmp_path, monkeypatch, key):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    path = tmp_path / "gain" / "spec" / "gain" / "tt" / "gain_parameters.json"
    recorded_run(tmp_path)
    gain = json.loads(path.read_text())
    del gain[key]
    path.write_text(json.dumps(gain))
    with pytest.raises(SystemExit, match=key):
        record_model.record(tmp_path, "tt")
    assert not (tmp_path / "model_tt.json").exists()


@pytest.mark.parametrize("changes, message", [
    (dict(bands_rate2=[dict(code=band, vctrl_v=[0.6], f_hz=[7.0e9]) for band in range(8)]), "whole tuning curve"),
    (dict(bands_rate2=[dict(code=band, vctrl_v=[0.35, 0.6, 0.8], f_hz=[6.9e9, 7.0e9, 7.1e9])
                       for band in range(7)]), "needs 0 to 7"),
    (dict(pump_rate2=[dict(band=band, icp_a=[247e-6] * 4) for band in range(7)]), "no pump entry"),
    (dict(f_ref_rate2_hz="fast"), "not a number"),
    (dict(f_ref_rate2_hz=-234.375e6), "not positive"),
])
def test_record_refuses_a_garbled_second_rate(tmp_path, monkeypatch, changes, message):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path, gain_changes=changes)
    with pytest.raises(SystemExit, match=message):
        record_model.record(tmp_path, "tt")


def test_record_of_the_gain_bench_own_output(tmp_path, monkeypatch):
    # tests/cases/gain_parameters_tt.json is the gain bench's file from its tt run on 11d8a1f, which
    # printed bw_min_rate2_mhz = 3.3347 and pm_min_rate2_deg = 63.1549
    from sorqclk import gainbench

    cases = Path(__file__).resolve().parent / "cases"
    gain = json.loads((cases / "gain_parameters_tt.json").read_text())
    model_run = json.loads((cases / "model_tt.json").read_text())
    model_run.update({key: gain[key] for key in record_model.SHARED}, corner="tt")
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    for bench, name, parameters in (("model", "model", model_run), ("gain", "gain", gain)):
        folder = tmp_path / bench / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / f"{name}_parameters.json").write_text(json.dumps(parameters))
    recorded = json.loads(record_model.record(tmp_path, "tt").read_text())
    assert recorded["f_ref_rate2_hz"] == 234375000.0
    assert recorded["bands_rate2"] == gain["bands_rate2"] and recorded["pump_rate2"] == gain["pump_rate2"]
    rate2 = dict(recorded, f_ref_hz=recorded["f_ref_rate2_hz"], bands=recorded["bands_rate2"],
                 pump=recorded["pump_rate2"], loop_delay_s=gain["loop_delay_s"])
    worst = gainbench.worst_rows(gainbench.loop_sweep(rate2))
    assert worst["bw_min"]["bw_mhz"] == pytest.approx(3.3347, abs=1e-3)
    assert worst["pm_min"]["pm_deg"] == pytest.approx(63.1549, abs=1e-3)
