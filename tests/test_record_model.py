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
