import pytest

from sorqclk import report

SUMMARY = {key: float(index) for index, (key, *_rest) in enumerate(report.ROWS)}


def test_table_has_every_row_in_order():
    lines = report.table(SUMMARY).splitlines()
    assert len(lines) == len(report.ROWS) + 2
    assert lines[2].startswith("| Frequency error") and "| 0 |" in lines[2]
    assert "| 1 |" in lines[3]


def test_missing_figure_fails():
    summary = dict(SUMMARY)
    del summary["power_mw"]
    with pytest.raises(KeyError):
        report.table(summary)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.main([str(tmp_path)])
