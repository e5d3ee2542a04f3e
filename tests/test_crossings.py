import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

BAND = ("gain", "bw_min_mhz", 2.5, 7.5, "both ends")
FOLLOWS = ("div_iq_range", "fmin_ghz", None, crossings.Ref("vco_tuning", "range_low_ghz"), "span")


def write_log(folder, bench, text):
    run = folder / "spec" / bench / "ss_bcs"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


@pytest.mark.parametrize("value", [2.5, 4.0, 7.5])
def test_figure_inside_passes_at_both_ends(value):
    assert crossings.judge(BAND, {"gain": {"bw_min_mhz": value}}) == (value, "pass")


@pytest.mark.parametrize("value", [2.49, 7.51, -4.0])
def test_figure_outside_fails_at_either_end(value):
    assert crossings.judge(BAND, {"gain": {"bw_min_mhz": value}})[1] == "fail"


def test_limit_from_another_bench():
    figures = {"div_iq_range": {"fmin_ghz": 7.0}, "vco_tuning": {"range_low_ghz": 7.03}}
    assert crossings.judge(FOLLOWS, figures)[1] == "pass"
    figures["vco_tuning"]["range_low_ghz"] = 6.9
    assert crossings.judge(FOLLOWS, figures)[1] == "fail"


def test_missing_reference_fails():
    value, verdict = crossings.judge(FOLLOWS, {"div_iq_range": {"fmin_ghz": 7.0}})
    assert verdict != "pass"


def test_missing_figure_fails():
    assert crossings.judge(BAND, {"gain": {"bw_max_mhz": 5.0}}) == (None, "missing")
    assert crossings.judge(BAND, {"model": {"bw_min_mhz": 3.0}}) == (None, "missing")
    assert crossings.judge(BAND, {}) == (None, "missing")
    result, judged = crossings.verdicts("gain", {"exit": 0}, {"gain": {"bw_min_mhz": 3.0}})
    assert result.startswith("fail") and "range_low_ghz" in result
    assert ("bw_min_mhz", 3.0, ">= 2.5", "pass") in judged


def test_not_a_number_fails():
    assert crossings.judge(BAND, {"gain": {"bw_min_mhz": float("nan")}})[1] == "missing"


def test_failed_run_fails_with_passing_figures():
    figures = {"tspc_slow": dict(division=0.5, division_two_stages=0.25, held_high_fraction=1.0,
                                 held_low_fraction=0.0)}
    assert crossings.verdicts("tspc_slow", {"exit": 0}, figures)[0] == "pass"
    assert crossings.verdicts("tspc_slow", {"exit": 1}, figures)[0] == "fail: exit 1"
    assert crossings.verdicts("tspc_slow", {"exit": 0, "error": "no figures in the log"}, figures)[0] != "pass"


def test_log_is_read_and_derived(tmp_path):
    write_log(tmp_path, "tspc_slow", "ngspice\nheld_high_v = 1.14\nheld_low_v = 0.057\ndivision = 0.5\n")
    values = crossings.read_run(tmp_path, "tspc_slow", 1.14)
    assert values["held_high_fraction"] == pytest.approx(1.0)
    assert values["held_low_fraction"] == pytest.approx(0.05)


def test_garbled_log_fails(tmp_path):
    write_log(tmp_path, "coil_q", "coil_q = 11.0.1\ncoil_l_nh = 0.8\n")
    with pytest.raises(ValueError, match="garbled"):
        crossings.read_run(tmp_path, "coil_q", 1.2)


def test_log_without_figures_fails(tmp_path):
    write_log(tmp_path, "coil_q", "Error: no such vector coil_q\n")
    with pytest.raises(ValueError, match="no figures"):
        crossings.read_run(tmp_path, "coil_q", 1.2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="0 run logs"):
        crossings.read_run(tmp_path, "coil_q", 1.2)


def test_derived_figure_absent_when_its_input_is(tmp_path):
    write_log(tmp_path, "tspc_slow", "held_high_v = 1.14\ndivision = 0.5\n")
    values = crossings.read_run(tmp_path, "tspc_slow", 1.14)
    assert "held_low_fraction" not in values
    assert crossings.judge(("tspc_slow", "held_low_fraction", None, 0.1, ""), {"tspc_slow": values})[1] == "missing"


def test_command_bench_log_is_read(tmp_path):
    run = tmp_path / "spec" / "model" / "ss_bcs"
    run.mkdir(parents=True)
    (run / "command.log").write_text("range_low_ghz = 7.51661\nbw_min_mhz = 2.91621\n")
    values = crossings.read_run(tmp_path, "model", 1.14)
    assert values["range_low_ghz"] == pytest.approx(7.51661)


def test_divider_that_never_divides_has_no_least_amplitude(tmp_path):
    write_log(tmp_path, "div_iq_range", "least_amp_mv_7240mhz = 360\nleast_amp_mv_7680mhz = 248\n"
                                        "least_amp_mv_8140mhz = 152\n")
    values = crossings.read_run(tmp_path, "div_iq_range", 1.14)
    assert "least_amp_span_mv" not in values
    criterion = ("div_iq_range", "least_amp_span_mv", None, 400, "")
    assert crossings.judge(criterion, {"div_iq_range": values})[1] == "missing"


def test_void_run_fails_and_names_its_reason(tmp_path):
    run = write_log(tmp_path, "monitor_threshold", "threshold_low_v = 0.42\nthreshold_high_v = 0.84\n")
    console = 'monitor_threshold ff_wcs: ngspice: doAnalyses: TRAN:  Timestep too small; trouble with node "clk"\n'
    reason = crossings.void_reason(console, "monitor_threshold", tmp_path)
    assert reason.startswith("ngspice: doAnalyses")
    assert run.is_dir()
    result, _ = crossings.verdicts("monitor_threshold", {"exit": 1, "void": reason},
                                   {"monitor_threshold": dict(threshold_low_v=0.42, threshold_high_v=0.84),
                                    "pump_compliance": dict(compliance_low_v=0.2, compliance_high_v=1.0)})
    assert result.startswith("fail: run void")
    assert crossings.void_reason("monitor_threshold ff_wcs: threshold_low_v=0.42\n", "monitor_threshold",
                                 tmp_path) == ""


def test_every_criterion_names_a_run_bench():
    for bench, _, least, most, basis in crossings.CRITERIA:
        assert bench in crossings.BENCHES and basis
        for limit in (least, most):
            assert not isinstance(limit, crossings.Ref) or limit.bench in crossings.BENCHES


def test_loop_rows_judged_on_gain_and_jitter_on_model():
    judged = {(bench, name) for bench, name, *_ in crossings.CRITERIA}
    for name in ("range_low_ghz", "range_high_ghz", "band_overlap_pct", "bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        assert ("gain", name) in judged and ("model", name) not in judged
    for name in ("jitter_ps", "spur_dbc", "cold_start_us"):
        assert ("model", name) in judged and ("gain", name) not in judged
    result, _ = crossings.verdicts("model", {"exit": 0}, {"model": dict(jitter_ps=0.3, spur_dbc=-60.0,
                                                                          cold_start_us=6.0, enable_to_fb_ns=90.0)})
    assert result == "pass"


# RSIL SPLITS

def kit_rsil_sheet(corner):
    import os
    import re
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    section = re.search(rf"\.LIB res_{corner}\n(.*?)\.ENDL", library.read_text(), re.S).group(1)
    return float(re.search(r"rsh_rsil\s*=\s*([0-9.]+)", section).group(1))


def test_rsil_splits_put_rsil_at_the_other_corner():
    import tomllib
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / crossings.CONFIG).read_text())["corner"]}
    other = {"bcs": "wcs", "wcs": "bcs"}
    for name in crossings.ONLY:
        corner = corners[name]
        assert corner["params"]["rsh_rsil"] == kit_rsil_sheet(other[corner["res"]])
        assert corner["params"]["rsh_rsil"] != kit_rsil_sheet(corner["res"])
    assert kit_rsil_sheet("bcs") < kit_rsil_sheet("wcs")


def test_rsil_splits_run_only_the_pump_reference_benches():
    assert crossings.benches_at("slow_rsil_bcs") == ["model", "gain", "bias_start"]
    assert crossings.benches_at("ff_hot_low_rsil_wcs") == ["model", "gain", "bias_start"]
    assert crossings.benches_at("ss_cold") == crossings.BENCHES


def test_split_collects_its_own_benches_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    crossing = tmp_path / "slow_rsil_bcs"
    run = crossing / "bias_start" / "spec" / "bias_start" / "slow_rsil_bcs"
    run.mkdir(parents=True)
    (run / "run.log").write_text("ipump_ua = 42.3\nstart_from_en_ns = 83\n")
    (crossing / "bias_start.json").write_text('{"exit": 0, "cpu_s": 3}')
    (crossing / "bias_start.txt").write_text("bias_start slow_rsil_bcs: ipump_ua=42.3\n")
    statuses, figures = crossings.collect("slow_rsil_bcs")
    assert sorted(statuses) == ["bias_start", "gain", "model"]
    assert statuses["model"]["error"] == "not run"
    assert figures["bias_start"]["ipump_ua"] == pytest.approx(42.3)


@pytest.mark.parametrize("met, verdict", [(1, "pass"), (0, "fail")])
def test_design_targets_are_judged(met, verdict):
    criterion = next(entry for entry in crossings.CRITERIA if entry[1] == "targets_met")
    assert crossings.judge(criterion, {"gain": {"targets_met": met}})[1] == verdict


# PENDING ROWS

PENDING_CONSOLE = ("row jitter, met on the schematic: 0.297 ps (at most 1.5) at fast\n"
                   "row relock, not measured: 1 of 1 runs gave no value: at fast\n")


def test_unmeasured_pending_row_leaves_the_run_finished():
    assert crossings.only_pending_unmeasured(PENDING_CONSOLE, {"relock", "cold_start_rate2"})


def test_unmeasured_row_not_pending_fails_the_run():
    console = PENDING_CONSOLE + "row jitter_stretch, not measured: 1 of 1 runs gave no value\n"
    assert not crossings.only_pending_unmeasured(console, {"relock"})
    assert not crossings.only_pending_unmeasured(PENDING_CONSOLE, set())


def test_console_without_unmeasured_rows_is_not_taken_as_finished():
    assert not crossings.only_pending_unmeasured("row jitter, met on the schematic: 0.3 ps\n", {"relock"})
    assert not crossings.only_pending_unmeasured("", {"relock"})


def test_pending_rows_are_read_by_name(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nsorqclk:spec:relock  not built\nsorqclk:goals:area  other key\n\n"
                    "sorqclk:spec:cold_start_rate2  not built\n")
    assert crossings.pending_rows(path) == {"relock", "cold_start_rate2"}


def test_every_crossing_sets_supply_and_temperature():
    # Without both, signoff runs the rows' own conditions as runs of their own.
    for arguments, vdd, _ in crossings.CROSSINGS.values():
        assert arguments.count("--at") == 2 and f"vdd={vdd}" in arguments
        assert any(argument.startswith("temp=") for argument in arguments)


def test_finished_run_with_pending_rows_unmeasured_passes():
    figures = {"tspc_slow": dict(division=0.5, division_two_stages=0.25, held_high_fraction=1.0,
                                 held_low_fraction=0.0)}
    assert crossings.verdicts("tspc_slow", {"exit": 1, "finished": True}, figures)[0] == "pass"
    assert crossings.verdicts("tspc_slow", {"exit": 1, "finished": False}, figures)[0] == "fail: exit 1"


# SECOND RATE AND A RUN OF SOME BENCHES

@pytest.mark.parametrize("name, value, verdict", [
    ("range_low_rate2_ghz", 7.35, "pass"), ("range_low_rate2_ghz", 7.36, "fail"),
    ("range_high_rate2_ghz", 7.65, "pass"), ("range_high_rate2_ghz", 7.64, "fail"),
    ("bw_min_rate2_mhz", 2.4, "fail"), ("pm_min_rate2_deg", 56.0, "pass"), ("targets_rate2_met", 0, "fail")])
def test_second_rate_rows_are_judged_on_gain(name, value, verdict):
    criterion = next(entry for entry in crossings.CRITERIA if entry[:2] == ("gain", name))
    assert crossings.judge(criterion, {"gain": {name: value}})[1] == verdict


def test_second_rate_figure_missing_fails():
    criterion = next(entry for entry in crossings.CRITERIA if entry[:2] == ("gain", "band_overlap_rate2_pct"))
    assert crossings.judge(criterion, {"gain": {"band_overlap_pct": 120.0}})[1] != "pass"


def test_table_of_some_benches_holds_only_their_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    text, failures = crossings.document(["gain"], commit="abc1234")
    rows = [line for line in text.splitlines()
            if any(line.startswith(f"| {bench} | {crossing} |") for bench in crossings.BENCHES
                   for crossing in crossings.CROSSINGS)]
    assert text.startswith("Generated by scripts/crossings.py with `--bench gain` on abc1234.")
    assert "were not run" in text
    # every crossing and split runs gain, and none has run here, so all six rows fail as not run
    assert len(rows) == 6 and all(row.startswith("| gain |") and "fail: not run" in row for row in rows)
    assert [bench for bench, _, _ in failures] == ["gain"] * 6
    assert "| model | jitter_ps |" not in text and "| gain | range_low_rate2_ghz |" in text


def test_table_of_an_unknown_bench_fails():
    with pytest.raises(ValueError, match="nokit_bench"):
        crossings.document(["gain", "nokit_bench"])


def test_table_names_its_commit_and_changes_outside_doc(tmp_path, monkeypatch):
    import subprocess

    def git(*arguments):
        return subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *arguments],
                              cwd=tmp_path, check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "crossings.md").write_text("old\n")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    commit = git("rev-parse", "--short", "HEAD")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "doc" / "crossings.md").write_text("new\n")
    assert crossings.source_commit() == commit
    (tmp_path / "deck.sp").write_text("* changed deck\n")
    assert crossings.source_commit() == f"{commit} with uncommitted changes"
    monkeypatch.setattr(crossings, "ROOT", tmp_path / "nokit")
    assert crossings.source_commit() == "an unknown commit"
