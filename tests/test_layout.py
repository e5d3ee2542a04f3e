import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import div_iq  # noqa: E402

METAL4 = (50, 0)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "div_iq.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "div_iq.py"), str(path)], check=True, cwd=ROOT)
    return path


def test_gds_has_one_flat_top_cell(gds):
    library = gdstk.read_gds(str(gds))
    assert [cell.name for cell in library.cells] == ["div_iq"]
    assert not library.cells[0].references


def test_every_port_is_labelled_on_metal(gds):
    top = gdstk.read_gds(str(gds)).cells[0]
    metal = [p for p in top.polygons if (p.layer, p.datatype) == METAL4]
    found = {}
    for label in top.labels:
        if (label.layer, label.texttype) == div_iq.METAL4_PIN:
            found[label.text] = any(gdstk.inside([label.origin], metal))
    assert sorted(found) == sorted(div_iq.PORTS)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]


def test_every_nplus_part_is_near_a_substrate_tie(gds):
    polygons = gdstk.read_gds(str(gds)).cells[0].polygons
    far = div_iq.far_from_ties(polygons)
    assert not far, [p.bounding_box() for p in far]
    assert div_iq.tie_reach(polygons) <= div_iq.TIE_REACH


def rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def test_far_part_of_a_long_device_is_found():
    # One active area runs from 5 to 30 um beside a 1 um tie, so only its far end breaks the reach.
    tie = [rectangle(div_iq.ACTIV, 0, 0, 1, 1), rectangle(div_iq.PSD, -0.1, -0.1, 1.1, 1.1)]
    device = [rectangle(div_iq.ACTIV, 5, 0, 30, 1)]
    far = div_iq.far_from_ties(tie + device)
    assert len(far) == 1
    (x0, _), (x1, _) = far[0].bounding_box()
    assert abs(x0 - 21) < 0.01 and abs(x1 - 30) < 1e-6
    assert abs(div_iq.tie_reach(tie + device) - 29) < 0.05


def test_pmos_in_nwell_and_missing_ties():
    pmos = [rectangle(div_iq.ACTIV, 40, 0, 42, 1), rectangle(div_iq.PSD, 39.9, -0.1, 42.1, 1.1),
            rectangle(div_iq.NWELL, 39, -1, 43, 2)]
    nmos = [rectangle(div_iq.ACTIV, 0, 0, 2, 1)]
    assert not div_iq.far_from_ties(pmos)
    assert len(div_iq.far_from_ties(pmos + nmos)) == 1
    assert div_iq.tie_reach(pmos + nmos) == float("inf")


def test_rows_are_mirrored_about_the_axis():
    rows = div_iq.schematic()
    for row in rows:
        row.place()
        for left, right in zip(row.left, row.right):
            assert left.width == right.width, (left.name, right.name)
            assert abs(left.x + left.width + right.x) < 1e-6, (left.name, right.name)
        centre = row.centre
        if centre:
            assert abs(centre[0].x + centre[-1].x + centre[-1].width) < 1e-6


def test_clock_tails_interleave_track_and_hold():
    latch = div_iq.schematic()[2]
    gates = [(d.name, d.nets["g"]) for d in latch.left if d.name.startswith(("xmct", "xmch"))]
    assert gates == [("xmct_a", "clk_p"), ("xmch_a", "clk_n"), ("xmch_b", "clk_n"), ("xmct_b", "clk_p")]
    mirrored = [d.nets["g"] for d in latch.right if d.name.startswith(("xsct", "xsch"))]
    assert mirrored == ["clk_n", "clk_p", "clk_p", "clk_n"]


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((FileNotFoundError, SystemExit)):
        div_iq.build(str(tmp_path / "div_iq.gds"))
    assert not (tmp_path / "div_iq.gds").exists()


def test_usage_without_output_fails():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "div_iq.py")], capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr
