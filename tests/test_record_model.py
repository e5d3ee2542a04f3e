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


def recorded_run(folder, bands=2, pump_bands=2):
    parameters = dict(corner="tt", f_ref_hz=240e6, divide=32, r_ohm=8.5e3, cz_f=23e-12, cp_f=0.86e-12,
                      loop_delay_s=0.9e-9, hold_vctrl_v=0.6, window_v=[0.4, 0.8], wide_threshold_s=275e-12,
                      enable_to_fb_s=90e-9, clamp_settle_s=570e-9, pump_valid_s=480e-9, tail_valid_s=820e-9,
                      bands=[dict(code=band, vctrl_v=[0.35, 0.8], f_hz=[7.6e9, 7.8e9]) for band in range(bands)],
                      pump=[dict(band=band, icp_a=[230e-6] * 4) for band in range(pump_bands)])
    (folder / "tt").mkdir()
    (folder / "tt" / "model_parameters.json").write_text(json.dumps(parameters))


def test_record_copies_a_complete_run(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path)
    target = record_model.record(tmp_path, "tt")
    assert target == tmp_path / "model_tt.json"
    assert len(json.loads(target.read_text())["pump"]) == 2


def test_record_refuses_a_band_without_pump_entry(tmp_path, monkeypatch):
    monkeypatch.setattr(record_model, "CASES", tmp_path)
    recorded_run(tmp_path, pump_bands=1)
    with pytest.raises(SystemExit, match="band 1 has no pump entry"):
        record_model.record(tmp_path, "tt")
    assert not (tmp_path / "model_tt.json").exists()
