import pytest

from sorqclk import spice


def test_simulated_times_keep_an_unfinished_report():
    times, tail = spice.simulated_times(" Reference value :  1.00000e-09\r Reference value :  2.5")
    assert times == [1e-9]
    times, tail = spice.simulated_times(tail + "0000e-09\r Reference value :  3.0e-09\r\nDone\n")
    assert times == [2.5e-9, 3e-9]
    assert tail == "\nDone\n"


def test_simulated_times_ignore_other_text():
    times, tail = spice.simulated_times("Reference value : garbled\rtime_points = 12\n")
    assert times == []


def test_run_reports_progress_and_keeps_the_log(tmp_path):
    deck = "\n".join([
        "progress report",
        "vclock a 0 sin(0.6 0.3 1g)",
        "rload a b 1k",
        "cload b 0 0.1p",
        ".tran 1p 200n",
        ".control",
        "run",
        "let points = length(time)",
        "echo \"points = $&points\"",
        ".endc",
        ".end",
    ]) + "\n"
    seen = []
    log, cpu = spice.run_ngspice(deck, tmp_path, "progress", progress=seen.append)
    assert seen and seen == sorted(seen)
    assert 0 < seen[-1] <= 200e-9
    assert "\r" not in log
    assert spice.figures(log)["points"] > 1000
    assert cpu > 0


def test_run_fails_on_a_deck_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_ngspice("broken\nrload a 0\n.tran 1p 1n\n.end\n", tmp_path, "broken")
