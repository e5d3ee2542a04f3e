import re
import shutil
import subprocess

import pytest

from sorqclk.logicbench import CASES, sources

pytestmark = pytest.mark.rtl

# clk edges from reset release to each final status, as the datasheet's start-up section gives them
SCENARIOS = [
    ("three windows", ["+base_hz=7.30e9"], "locked", 719, 3),
    ("four windows", ["+base_hz=7.64e9"], "locked", 855, 4),
    ("four windows and a wide retry", ["+base_hz=7.64e9", "+wide_failures=1"], "locked", 949, 4),
    ("four windows and seven vctrl retries", ["+base_hz=7.64e9", "+high_failures=7"], "locked", 1933, 4),
    ("four windows and eight failed detections", ["+base_hz=7.64e9", "+high_failures=8"], "lock_failed", 1932, 4),
    ("no band reaches 7.68 GHz", ["+base_hz=7.90e9"], "search_failed", 700, 4),
    ("fb never starts", ["+no_fb=1"], "fb_lost", 156, 0),
    ("rate 1, three windows", ["+base_hz=7.12e9", "+rate=1"], "locked", 720, 3),
    ("rate 1, four windows", ["+base_hz=7.46e9", "+rate=1"], "locked", 856, 4),
    ("rate 1, four windows and a wide retry", ["+base_hz=7.46e9", "+rate=1", "+wide_failures=1"], "locked", 951, 4),
    ("no band reaches 7.50 GHz", ["+base_hz=7.72e9", "+rate=1"], "search_failed", 700, 4),
    # From the hold-clear write: clamp 40, lock wait 120, detection 35, and a cycle each for the
    # RATE write to reach the sequencer and for the locked flop
    ("relock from stored codes", ["+base_hz=7.30e9", "+relock=1"], "locked", 197, 0),
    # Reset release 3, bias wait 153, clamp 40, lock wait 120, detection 34 or 35, the locked flop 1
    ("codes restored at power-up", ["+base_hz=7.30e9", "+restore=1"], "locked", 351, 0),
    ("codes restored at power-up, rate 1", ["+base_hz=7.12e9", "+rate=1", "+restore=1"], "locked", 352, 0),
]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = tmp_path_factory.mktemp("status_times") / "status_times.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), *map(str, sources()), str(CASES / "status_times_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def status(binary, arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^status locked=(\d) search_failed=(\d) lock_failed=(\d) fb_lost=(\d) edges=(\d+) windows=(\d+)",
                      result.stdout, re.MULTILINE)
    assert match, f"no status line in {result.stdout!r}"
    names = ("locked", "search_failed", "lock_failed", "fb_lost")
    flags = [name for name, value in zip(names, match.groups()[:4]) if value == "1"]
    assert len(flags) == 1, flags
    return flags[0], int(match.group(5)), int(match.group(6))


@pytest.mark.parametrize("name, arguments, final, edges, windows", SCENARIOS, ids=[s[0] for s in SCENARIOS])
def test_time_to_final_status(testbench, name, arguments, final, edges, windows):
    assert status(testbench, arguments) == (final, edges, windows)
