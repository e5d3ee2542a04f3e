import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sorqclk import iqbench, spice  # noqa: E402

CONFIG = "signoff/crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
JOBS = 5
DRIVE_SHARE = 0.7                 # dividers must divide with 70 % of the VCO's least swing
FULL_DRIVE_MV = 360               # the divider benches' full drive, where their bisection starts

# CROSSINGS
# name: signoff sim arguments, supply, and the words for the table. Supply and temperature are set for
# every crossing, so rows that carry conditions of their own fold into the one run of each bench.
CROSSINGS = {
    "ss_cold": (["--corner", "slow", "--at", "temp=-40", "--at", "vdd=1.14"], 1.14, "ss, 1.14 V, -40 C, passives wcs"),
    "ff_hot_low": (["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.14"], 1.14,
                   "ff, 1.14 V, 125 C, passives bcs"),
    "ss_bcs": (["--corner", "ss_bcs", "--at", "temp=125", "--at", "vdd=1.14"], 1.14, "ss, 1.14 V, 125 C, passives bcs"),
    "ff_wcs": (["--corner", "ff_wcs", "--at", "temp=-40", "--at", "vdd=1.26"], 1.26, "ff, 1.26 V, -40 C, passives wcs"),
    "ff_hot_low_rsil_wcs": (["--corner", "ff_hot_low_rsil_wcs", "--at", "temp=125", "--at", "vdd=1.14"], 1.14,
                            "ff, 1.14 V, 125 C, passives bcs but rsil wcs"),
    "slow_rsil_bcs": (["--corner", "slow_rsil_bcs", "--at", "temp=125", "--at", "vdd=1.14"], 1.14,
                      "ss, 1.14 V, 125 C, passives wcs but rsil bcs"),
}

# The rsil splits move only rsil, which only the pump's reference in the bias block holds, so they run
# only the benches that hold that reference.
RSIL_BENCHES = ("gain", "model", "bias_start")
ONLY = {"ff_hot_low_rsil_wcs": RSIL_BENCHES, "slow_rsil_bcs": RSIL_BENCHES}


def benches_at(crossing):
    return [bench for bench in BENCHES if bench in ONLY.get(crossing, BENCHES)]

# BENCHES
# Longest first, so that the model and gain runs start together and the short benches fill in beside them.
BENCHES = ["model", "gain", "vco_tuning", "div_iq_range", "monitor_threshold", "lock_detector_pulse", "cml_div2_range",
           "duty_detector_settle", "fb_chain", "comparator_offset", "pfd_pulse", "pump_compliance", "bias_start",
           "tspc_slow", "varactor_cv", "coil_q"]


def sequencer_parameter(name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", iqbench.SEQUENCER.read_text())
    if not match:
        raise ValueError(f"the sequencer RTL declares no {name}")
    return int(match.group(1))


BIAS_WAIT_NS = sequencer_parameter("BIAS_CYCLES") / iqbench.SEQUENCER_CLOCK * 1e9
# The swap rises as a decision ends and the comparator is clocked TRIM_SETTLE_CYCLES + 1 cycles later.
SWAP_TO_DECISION_NS = (sequencer_parameter("TRIM_SETTLE_CYCLES") + 1) / iqbench.SEQUENCER_CLOCK * 1e9


@dataclass(frozen=True)
class Ref:
    """A limit taken from another bench's figure at the same crossing."""
    bench: str
    figure: str
    scale: float = 1.0

    def __str__(self):
        prefix = "" if self.scale == 1 else f"{self.scale:g} x "
        return f"{prefix}{self.bench}.{self.figure}"


# CRITERIA
# bench, figure, least, most, basis
CRITERIA = [
    ("gain", "range_low_ghz", None, 7.53, "specification, range_low"),
    ("gain", "range_high_ghz", 7.83, None, "specification, range_high"),
    ("gain", "band_overlap_pct", 20, None, "specification, band_overlap"),
    ("gain", "bw_min_mhz", 2.5, None, "specification, bandwidth_low"),
    ("gain", "bw_max_mhz", None, 7.5, "specification, bandwidth_high"),
    ("gain", "pm_min_deg", 55, None, "specification, phase_margin"),
    ("gain", "targets_met", 1, 1, "the loop's design targets, 2.75 to 6.75 MHz and at least 60 degrees"),
    ("gain", "pump_mismatch_pct", None, 5, "pump with its bias block, up/down mismatch under 5 % over 0.35 to 0.80 V"),
    ("gain", "range_low_rate2_ghz", None, 7.354, "specification, range_low_rate2"),
    ("gain", "range_high_rate2_ghz", 7.646, None, "specification, range_high_rate2"),
    ("gain", "band_overlap_rate2_pct", 20, None, "specification, band_overlap_rate2"),
    ("gain", "bw_min_rate2_mhz", 2.5, None, "specification, bandwidth_low_rate2"),
    ("gain", "bw_max_rate2_mhz", None, 7.5, "specification, bandwidth_high_rate2"),
    ("gain", "pm_min_rate2_deg", 55, None, "specification, phase_margin_rate2"),
    ("gain", "targets_rate2_met", 1, 1, "the loop's design targets at the second rate"),
    ("gain", "pump_mismatch_rate2_pct", None, 5, "pump with rate high, up/down mismatch under 5 % over 0.35 to 0.80 V"),

    ("model", "jitter_ps", None, 1.5, "specification, jitter"),
    ("model", "spur_dbc", None, -45, "specification, reference_spur"),
    ("model", "cold_start_us", None, 8, "specification, cold_start"),
    ("model", "enable_to_fb_ns", None, BIAS_WAIT_NS, "bias, tank and divider chain valid inside the bias wait"),

    ("vco_tuning", "range_low_ghz", None, 7.53, "specification, range_low"),
    ("vco_tuning", "range_high_ghz", 7.83, None, "specification, range_high"),
    ("vco_tuning", "band_overlap_pct", 20, None, "specification, band_overlap"),
    ("vco_tuning", "reach_pct", 75, None, "every band reaches 0.75 step up and down from mid-rail inside the window"),
    ("vco_tuning", "kvco_least", 0, None, "every band tunes upward at both ends of the compliance range"),
    ("vco_tuning", "least_swing_v", 0.1, None, "the tank oscillates in every band over 0.35 to 0.80 V"),

    ("div_iq_range", "divides_7680mhz", 1, 1, "divides at 7.68 GHz"),
    ("div_iq_range", "fmin_ghz", 1, Ref("vco_tuning", "range_low_ghz"), "divides over the VCO's span (0: no range)"),
    ("div_iq_range", "fmax_ghz", Ref("vco_tuning", "range_high_ghz"), None, "divides over the VCO's span"),
    ("div_iq_range", "least_amp_span_mv", None, Ref("vco_tuning", "least_swing_v", 1000 * DRIVE_SHARE),
     "divides at 7.24, 7.68 and 8.14 GHz with 70 % of the VCO's least swing"),

    ("cml_div2_range", "divides_3840mhz", 1, 1, "divides at 3.84 GHz"),
    ("cml_div2_range", "fmin_ghz", 1, Ref("vco_tuning", "range_low_ghz", 0.5),
     "divides over half the VCO's span (0: no range)"),
    ("cml_div2_range", "fmax_ghz", Ref("vco_tuning", "range_high_ghz", 0.5), None, "divides over half the VCO's span"),
    ("cml_div2_range", "next_divides_3500mhz", 1, 1, "the second stage divides at the low end"),
    ("cml_div2_range", "next_divides_4200mhz", 1, 1, "the second stage divides at the high end"),
    ("cml_div2_range", "least_amp_mv", None, Ref("div_iq_range", "least_div_swing_mv", DRIVE_SHARE),
     "divides at 3.84 and 4.2 GHz with 70 % of div_iq's least swing on div where div_iq divides"),

    ("fb_chain", "division_low", 0.2495, 0.2505, "divides by 4 at every input of the span"),
    ("fb_chain", "division_high", 0.2495, 0.2505, "divides by 4 at every input of the span"),
    ("fb_chain", "span_low_ghz", None, Ref("vco_tuning", "range_low_ghz"), "inputs cover the VCO's span over 8"),
    ("fb_chain", "span_high_ghz", Ref("vco_tuning", "range_high_ghz"), None, "inputs cover the VCO's span over 8"),
    ("fb_chain", "duty_low_pct", 48, 52, "50 % duty into the TSPC stage"),
    ("fb_chain", "duty_high_pct", 48, 52, "50 % duty into the TSPC stage"),

    ("tspc_slow", "division", 0.499, 0.501, "divides by 2 at a 1 MHz clock"),
    ("tspc_slow", "division_two_stages", 0.2495, 0.2505, "divides by 4 at a 1 MHz clock"),
    ("tspc_slow", "held_high_fraction", 0.9, None, "keeps a high state through a 500 ns clock-low phase"),
    ("tspc_slow", "held_low_fraction", None, 0.1, "keeps a low state through a 500 ns clock-low phase"),

    ("pfd_pulse", "skew_zero_ps", None, 10, "up and dn agree at zero phase error"),
    ("pfd_pulse", "lead50_ps", 40, 60, "linear through zero phase error, 50 ps lead within 20 %"),
    ("pfd_pulse", "lag50_ps", 40, 60, "linear through zero phase error, 50 ps lag within 20 %"),
    ("pfd_pulse", "lead200_ps", 160, 240, "200 ps lead within 20 %"),

    ("pump_compliance", "compliance_low_v", None, 0.35, "compliance covers 0.35 to 0.80 V"),
    ("pump_compliance", "compliance_high_v", 0.80, None, "compliance covers 0.35 to 0.80 V"),
    ("pump_compliance", "mismatch_pct_max", None, 5, "up/down mismatch under 5 % over 0.35 to 0.80 V"),
    ("pump_compliance", "code_step_least_ua", 0, None, "every icp code raises both currents"),
    ("pump_compliance", "hold_clamp_v", Ref("monitor_threshold", "threshold_low_v"),
     Ref("monitor_threshold", "threshold_high_v"), "hold clamps vctrl inside the monitor's window"),

    ("monitor_threshold", "threshold_low_fraction", 0.301, 0.369, "low flag falls inside its ramp, 0.30 to 0.37 vdd"),
    ("monitor_threshold", "threshold_high_fraction", 0.631, 0.699, "high flag rises inside its ramp, 0.63 to 0.70 vdd"),
    ("monitor_threshold", "threshold_low_v", Ref("pump_compliance", "compliance_low_v"), None,
     "thresholds inside the pump's compliance"),
    ("monitor_threshold", "threshold_high_v", None, Ref("pump_compliance", "compliance_high_v"),
     "thresholds inside the pump's compliance"),

    ("lock_detector_pulse", "wide_pfd_zero_error", 0, 0, "no flag from the PFD's own pulses in lock"),
    ("lock_detector_pulse", "wide_up_150ps", 0, 0, "no flag on a 150 ps lone up pulse"),
    ("lock_detector_pulse", "wide_dn_150ps", 0, 0, "no flag on a 150 ps lone dn pulse"),
    ("lock_detector_pulse", "wide_up_450ps", 1, 1, "flags a 450 ps lone up pulse"),
    ("lock_detector_pulse", "wide_dn_450ps", 1, 1, "flags a 450 ps lone dn pulse"),
    ("lock_detector_pulse", "phase_threshold_ps", 160, 540, "phase-error threshold found inside 150 to 550 ps"),
    ("lock_detector_pulse", "wide_before_clear", 1, 1, "holds the flag until clear"),
    ("lock_detector_pulse", "wide_after_clear", 0, 0, "clear resets the flag"),

    ("duty_detector_settle", "decision_straight", 0, 0, "decides 48 % duty low"),
    ("duty_detector_settle", "decision_swapped", 1, 1, "decides 48 % duty high once swapped"),
    ("duty_detector_settle", "settle_ns", None, SWAP_TO_DECISION_NS,
     "settles to 1 mV between the swap and the next decision"),
    ("duty_detector_settle", "ripple_mv", None, 1, "ripple under 1 mV"),

    ("comparator_offset", "found", 1, 1, "decides both ways inside +/-100 mV"),
    ("comparator_offset", "offset_magnitude_mv", None, Ref("duty_detector_settle", "decision_margin_mv"),
     "offset below the held difference of a 2 % duty error"),

    ("bias_start", "least_output_ua", 25, None, "started, every output at least half its 50 uA"),
    ("bias_start", "start_from_en_ns", None, BIAS_WAIT_NS, "starts inside the sequencer's bias wait"),
    ("bias_start", "start_from_ramp_ns", None, 1000 + BIAS_WAIT_NS,
     "starts within the bias wait after a 1 us supply ramp"),

    ("varactor_cv", "c_low_fall_ff", 0, None, "capacitance falls from 0.35 V through mid-rail to 0.80 V"),
    ("varactor_cv", "c_mid_fall_ff", 0, None, "capacitance falls from 0.35 V through mid-rail to 0.80 V"),
    ("varactor_cv", "c_high_fall_ff", 0, None, "capacitance falls from 0.35 V through mid-rail to 0.80 V"),

    ("coil_q", "coil_l_nh", 0, None, "inductive at 7.68 GHz"),
    ("coil_q", "coil_srf_hz", Ref("vco_tuning", "range_high_ghz", 1e9), None, "self-resonance above the VCO's span"),
]


# DERIVED FIGURES

def least_swing(folder):
    """Least differential peak swing of every band over 0.35 to 0.80 V, from vco_tuning's table."""
    swings = []
    for line in (folder / "tuning.txt").read_text().splitlines()[1:]:
        _, vctrl, _, swing = (float(field) for field in line.split())
        if 0.35 - 1e-6 <= vctrl <= 0.80 + 1e-6:
            swings.append(swing)
    if not swings:
        raise ValueError("no tuning points")
    return min(swings)


@dataclass
class Run:
    values: dict
    folder: Path
    vdd: float

    def __getitem__(self, name):
        return self.values[name]

    def spread(self, prefix, pick):
        return pick(value for name, value in self.values.items() if name.startswith(prefix))


def least_amplitude(run, *names):
    """Worst least dividing amplitude; a bisection that never divided ends at the full drive and gives none."""
    values = [run[name] for name in names]
    if max(values) >= FULL_DRIVE_MV - 1e-6:
        raise ValueError("no dividing amplitude below the full drive")
    return max(values)


def fall(run, section):
    high, middle, low = (run[f"c_{section}_{point}_ff"] for point in ("035", "mid", "080"))
    return min(high - middle, middle - low)


# bench: {figure: function of the run}
DERIVED = {
    "vco_tuning": {
        "kvco_least": lambda run: run.spread("kvco", min),
        "least_swing_v": lambda run: least_swing(run.folder),
    },
    "div_iq_range": {
        "least_amp_span_mv": lambda run: least_amplitude(run, "least_amp_mv_7240mhz", "least_amp_mv_7680mhz",
                                                         "least_amp_mv_8140mhz"),
        "least_div_swing_mv": lambda run: min(run[f"div_swing_mv_{mhz}mhz"]
                                              for mhz in (7000, 7240, 7680, 8140, 8400)
                                              if run[f"divides_{mhz}mhz"] == 1),
    },
    "cml_div2_range": {
        "least_amp_mv": lambda run: least_amplitude(run, "least_amp_mv_3840mhz", "least_amp_mv_4200mhz"),
    },
    "fb_chain": {
        "division_low": lambda run: run.spread("division_", min),
        "division_high": lambda run: run.spread("division_", max),
        "duty_low_pct": lambda run: run.spread("duty_pct_", min),
        "duty_high_pct": lambda run: run.spread("duty_pct_", max),
        "span_low_ghz": lambda run: 8 * run.spread("f_in_mhz_", min) / 1000,
        "span_high_ghz": lambda run: 8 * run.spread("f_in_mhz_", max) / 1000,
    },
    "tspc_slow": {
        "held_high_fraction": lambda run: run["held_high_v"] / run.vdd,
        "held_low_fraction": lambda run: run["held_low_v"] / run.vdd,
    },
    "pfd_pulse": {
        "skew_zero_ps": lambda run: abs(run["up_ps_zero"] - run["dn_ps_zero"]),
        "lead50_ps": lambda run: run["up_ps_lead50"] - run["dn_ps_lead50"],
        "lag50_ps": lambda run: run["dn_ps_lag50"] - run["up_ps_lag50"],
        "lead200_ps": lambda run: run["up_ps_lead200"] - run["dn_ps_lead200"],
    },
    "pump_compliance": {
        "code_step_least_ua": lambda run: min(run[f"{side}_code{code + 1}_ua"] - run[f"{side}_code{code}_ua"]
                                              for side in ("iup", "idn") for code in range(3)),
    },
    "duty_detector_settle": {
        "decision_margin_mv": lambda run: min(abs(run["average_straight_mv"]), abs(run["average_swapped_mv"])),
    },
    "comparator_offset": {
        "offset_magnitude_mv": lambda run: abs(run["offset_mv"]),
    },
    "bias_start": {
        "least_output_ua": lambda run: min(run[f"{name}_ua"] for name in ("ivco", "idiq", "idiv1", "idiv2", "ic2c",
                                                                           "ipump")),
    },
    "varactor_cv": {
        "c_low_fall_ff": lambda run: fall(run, "low"),
        "c_mid_fall_ff": lambda run: fall(run, "mid"),
        "c_high_fall_ff": lambda run: fall(run, "high"),
    },
}


def derive(bench, values, folder, vdd):
    """Figures that the criteria judge and the bench does not print itself; absent where an input is."""
    run = Run(values, folder, vdd)
    extra = {}
    for name, function in DERIVED.get(bench, {}).items():
        try:
            extra[name] = function(run)
        except (KeyError, ValueError, OSError, ZeroDivisionError):
            pass
    return extra


# READING A RUN

def read_run(folder, bench, vdd):
    """Every figure of one run's log, the derived ones added; raises ValueError for no log or a garbled one.

    A deck's figures are in run.log and a command bench's in command.log.
    """
    runs = folder / "spec" / bench
    logs = sorted(runs.glob("*/run.log")) + sorted(runs.glob("*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{len(logs)} run logs under {folder}")
    try:
        values = spice.figures(logs[0].read_text())
    except ValueError as error:
        raise ValueError(f"garbled log: {error}") from None
    if not values:
        raise ValueError("no figures in the log")
    values.update(derive(bench, values, logs[0].parent, vdd))
    return values


# JUDGING

def bound(limit, figures):
    if isinstance(limit, Ref):
        value = figures.get(limit.bench, {}).get(limit.figure)
        return None if value is None else value * limit.scale
    return limit


def judge(criterion, figures):
    """(value, verdict) of one criterion, with figures as {bench: {name: value}} at one crossing."""
    bench, name, least, most, _ = criterion
    value = figures.get(bench, {}).get(name)
    if value is None or not math.isfinite(value):
        return value, "missing"
    for limit, sign in ((least, 1), (most, -1)):
        if limit is None:
            continue
        edge = bound(limit, figures)
        if edge is None or not math.isfinite(edge):
            return value, f"no {limit}"
        if sign * (value - edge) < 0:
            return value, "fail"
    return value, "pass"


def criterion_text(criterion, figures):
    _, _, least, most, _ = criterion
    shown = {}
    for key, limit in (("least", least), ("most", most)):
        if limit is None:
            continue
        edge = bound(limit, figures)
        shown[key] = f"{edge:.4g}" if edge is not None else str(limit)
    if least is not None and least == most:
        return f"= {shown['least']}"
    if least is not None and most is not None:
        return f"{shown['least']} to {shown['most']}"
    return f">= {shown['least']}" if least is not None else f"<= {shown['most']}"


def verdicts(bench, status, figures):
    """The run's result and each of its criteria as (name, value, criterion, verdict)."""
    judged = []
    for criterion in CRITERIA:
        if criterion[0] == bench:
            value, verdict = judge(criterion, figures)
            judged.append((criterion[1], value, criterion_text(criterion, figures), verdict))
    if status.get("error"):
        return f"fail: {status['error']}", judged
    if status.get("void"):
        return f"fail: run void ({status['void']})", judged
    if not judged:
        return "fail: no criteria", judged
    missed = [name for name, _, _, verdict in judged if verdict != "pass"]
    if missed:
        return "fail: " + ", ".join(missed), judged
    if status.get("exit") != 0 and not status.get("finished"):
        return f"fail: exit {status.get('exit')}", judged
    return "pass", judged


def void_reason(console, bench, folder):
    """Why signoff voided a run, from its console output or a command bench's own message; empty where it finished."""
    for line in console.splitlines():
        if line.startswith(f"{bench} ") and (": ngspice:" in line or "exited with" in line):
            reason = line.split(": ", 1)[1]
            for log in (folder / "spec" / bench).glob("*/command.log"):
                own = [text for text in log.read_text().splitlines() if text and not spice.FIGURE.match(text)]
                reason = own[0] if own else reason
            reason = reason.split("; see ")[0]
            return reason if len(reason) <= 100 else reason[:97] + "..."
    return ""


def pending_rows(path=ROOT / "signoff" / "pending"):
    """Rows of the specification that the pending list holds, by name."""
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def only_pending_unmeasured(console, pending=None):
    """True where the console reports unmeasured rows and every one of them is pending."""
    unmeasured = re.findall(r"^row (\S+), not measured", console, re.M)
    if not unmeasured:
        return False
    pending = pending_rows() if pending is None else pending
    return all(row in pending for row in unmeasured)


# RUNNING

def run(bench, crossing):
    arguments, _, _ = CROSSINGS[crossing]
    folder = OUT / crossing / bench
    command = ["signoff", "sim", CONFIG, bench, *arguments, "--out", str(folder.relative_to(ROOT))]
    folder.parent.mkdir(parents=True, exist_ok=True)
    console = folder.parent / f"{bench}.txt"
    with console.open("w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, ngspice's included, so the runs side by side do not mix.
        _, code, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(code)
    status = dict(bench=bench, crossing=crossing, command=" ".join(command), exit=process.returncode,
                  cpu_s=usage.ru_utime + usage.ru_stime)
    (folder.parent / f"{bench}.json").write_text(json.dumps(status, indent=1))
    print(f"{bench} {crossing}: exit {status['exit']}, {status['cpu_s']:.0f} CPU s", flush=True)
    return status


def collect(crossing):
    """Status and figures of every bench at one crossing, as the runs left them."""
    _, vdd, _ = CROSSINGS[crossing]
    statuses = {}
    figures = {}
    for bench in benches_at(crossing):
        path = OUT / crossing / f"{bench}.json"
        if not path.is_file():
            statuses[bench] = dict(error="not run", cpu_s=None)
            continue
        status = json.loads(path.read_text())
        console = OUT / crossing / f"{bench}.txt"
        text = console.read_text() if console.is_file() else ""
        status["void"] = void_reason(text, bench, OUT / crossing / bench) if text else "no console output"
        # signoff sim also exits 1 when the model bench ran and missed a row of the specification, or
        # left a pending row unmeasured.
        finished = status.get("exit") == 0 or (not status["void"] and (" missed on " in text
                                                                        or only_pending_unmeasured(text)))
        status["finished"] = bool(finished)
        try:
            values = read_run(OUT / crossing / bench, bench, vdd)
            if finished:
                figures[bench] = values
            status["values"] = values
        except ValueError as error:
            status["error"] = str(error)
            status["values"] = {}
        statuses[bench] = status
    # A failed run's figures are shown, but no other bench takes a limit from them.
    for bench, status in statuses.items():
        if status.get("values") and bench not in figures:
            status["own"] = dict(figures, **{bench: status["values"]})
    return statuses, figures


# TABLE

def source_commit():
    """The commit that the table is written on, and whether the tree held changes beside it outside doc/."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        # The documents do not bear on the runs, and the table itself is one of them.
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"{commit} with uncommitted changes" if changed else commit


def document(benches=None, commit=None):
    """The table of every crossing's runs; benches limits it to those, as a run of some benches alone writes it."""
    benches = list(benches or BENCHES)
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise ValueError(f"unknown bench {', '.join(unknown)}")
    rows = []
    failures = []
    cpu_total = {}
    for crossing in CROSSINGS:
        statuses, figures = collect(crossing)
        for bench in benches_at(crossing):
            if bench not in benches:
                continue
            status = statuses[bench]
            result, judged = verdicts(bench, status, status.get("own", figures))
            cpu = "" if status.get("cpu_s") is None else f"{status['cpu_s']:.0f}"
            cpu_total[bench] = cpu_total.get(bench, 0) + (status.get("cpu_s") or 0)
            shown = ", ".join(f"{name} {'-' if value is None else f'{value:.4g}'} ({text}) {verdict}"
                              for name, value, text, verdict in judged)
            rows.append(f"| {bench} | {crossing} | {result} | {cpu} | {shown} |")
            if result != "pass":
                failures.append((bench, crossing, result))

    total = sum(cpu_total.values()) / 60
    if benches == BENCHES:
        origin = f"Generated by scripts/crossings.py with `make crossings` on {commit or source_commit()}."
    else:
        origin = (f"Generated by scripts/crossings.py with `{' '.join(f'--bench {bench}' for bench in benches)}` on "
                  f"{commit or source_commit()}. The other benches were not run for this table.")
    lines = [origin, "", "# Crossing corners", "",
             "Each block's shortest bench and the gain and model benches run at the crossings that the specification's supply "
             "and temperature ranges allow, through signoff sim with signoff/crossings/crossings.toml, on the "
             "schematics and the extracted div_iq. The rsil splits put rsil at the other process corner to "
             f"rppd and run only {', '.join(RSIL_BENCHES)}, the benches that hold the pump's reference. A run "
             "that fails, or lacks a figure that a criterion needs, fails.", "",
             "| Crossing | Process, supply, temperature, passives | signoff sim arguments |", "|---|---|---|"]
    lines += [f"| {name} | {words} | `{' '.join(arguments)}` |" for name, (arguments, _, words) in CROSSINGS.items()]
    lines += ["", "## Results", "",
              f"{len(rows) - len(failures)} of {len(rows)} runs pass every criterion. The runs took {total:.0f} CPU "
              f"minutes, {cpu_total.get('model', 0) / 60:.0f} of them in the model bench and "
              f"{cpu_total.get('gain', 0) / 60:.0f} in the gain bench.", "",
              "| Bench | Crossing | Result | CPU s | Judged figures (criterion) verdict |", "|---|---|---|---|---|"]
    lines += rows
    lines += ["", "## Criteria", "", "Limits named bench.figure come from that bench at the same crossing, and only "
              "from a run that finished.", "", "| Bench | Figure | Least | Most | Basis |", "|---|---|---|---|---|"]
    for bench, name, least, most, basis in CRITERIA:
        if bench not in benches:
            continue
        least_text = "" if least is None else (f"{least:g}" if not isinstance(least, Ref) else str(least))
        most_text = "" if most is None else (f"{most:g}" if not isinstance(most, Ref) else str(most))
        lines.append(f"| {bench} | {name} | {least_text} | {most_text} | {basis} |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches and the gain and model benches at the "
                                                 "crossings and judge them.")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches (repeatable)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these crossings")
    parser.add_argument("--judge-only", action="store_true", help="judge the runs already in build/crossings")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    if not args.judge_only:
        benches = args.bench or BENCHES
        crossings = args.crossing or list(CROSSINGS)
        runs = [(bench, crossing) for bench in BENCHES if bench in benches for crossing in crossings
                if bench in benches_at(crossing)]
        with ThreadPoolExecutor(min(args.jobs, JOBS)) as pool:
            list(pool.map(lambda pair: run(*pair), runs))

    text, failures = document(args.bench)
    DOC.write_text(text)
    for bench, crossing, result in failures:
        print(f"{bench} {crossing}: {result}")
    print(f"{len(failures)} runs failed; table in {DOC.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
