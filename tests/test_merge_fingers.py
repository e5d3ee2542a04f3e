import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_magic.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_flipped_fingers_merge_into_one_device():
    lines, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    found = devices(lines)
    assert count == 2
    first = dict(token.split("=") for token in found[0][6:])
    assert found[0][1:4] == ["a", "g", "mid"]
    assert first["ng"] == "2"
    assert float(first["w"].rstrip("u")) == pytest.approx(2.7)
    # The flipped finger's source side is the merged device's drain side.
    assert float(first["ad"].rstrip("p")) == pytest.approx(0.5)
    assert float(first["as"].rstrip("p")) == pytest.approx(0.5)
    assert float(first["pd"].rstrip("u")) == pytest.approx(3.9)


def test_other_lines_are_kept_in_place():
    lines, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(lines)
    assert "X3 vss a vss rppd l=3.5u w=2.2u" in text
    assert "C0 a vss 1.5e-15" in text
    assert text.index("XM") < text.index("X3 ")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s vss sg13_lv_nmos w=1u l=0.13u ad=junk\n"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g s vss sg13_lv_nmos w=1u\n"])


def test_command_line_writes_the_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASE), str(out)], check=True)
    assert out.read_text().count("sg13_lv_nmos") == 2
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 a g s vss sg13_lv_nmos w=1u l=0.13u\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(bad), str(out)])
    assert result.returncode != 0
