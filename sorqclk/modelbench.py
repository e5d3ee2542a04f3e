import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure, spice
from .model import Loop

F_REF = 240e6
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
BENCHES = spice.ROOT / "benches"

# COMPLIANCE POINTS
# The pump's mismatch is judged at the ends and the middle.
COMPLIANCE = (0.35, 0.575, 0.80)
MIDDLE = 0.575

# DESIGN VALUES, START OF THE FILTER FIT
FILTER_GUESS = dict(r=8.8e3, cz=19e-12, cp=0.95e-12)
FIT_BAND = (1e5, 3e8)

VALID_PERIOD = 0.01
CLAMP_FRACTION = 0.01
START_FRACTION = 0.9
SPUR_HARMONICS = 32

# SPUR BENCH
# Every run counts the pump's charge over whole periods from 0.2 ns ahead of a reference edge, where
# the PFD and the pump are at rest. The short runs leave out the periods in which the pump's dummy
# node settles, and the long run may differ from them by what is left of that settling. Two periods
# of settling moved the balanced offset by 0.11 ps, twice the tolerance, at tt, 1.14 V and -40 C.
FIRST_EDGE = 1e-9
QUIET = 0.2e-9
BALANCE_BRACKET = (-100e-12, 200e-12)
BALANCE_GUESS = 5e-12       # fb from the TSPC stage balances near +4 ps at tt (loop bench)
BALANCE_OVERSHOOT = 0.25    # of the predicted step, plus 1 ps, to land past the root
BALANCE_LONG_WITHIN = 2.5e-12  # a step this close to an earlier run is run as the long spur run
BALANCE_SETTLE = 4
BALANCE_PERIODS = 2
BALANCE_STEPS = 6
BALANCE_TOLERANCE = 0.5e-6  # V a period, about 12 aF or 0.06 ps of fb offset at tt
RESIDUAL_LIMIT = 1e-6       # V a period, in the long run's read window
SPUR_PERIODS = 19


class BenchError(RuntimeError):
    pass


# WAVEFORM MEASUREMENTS

def stage_delay(input_edges, output_edges):
    """Median delay from the latest input edge (either polarity) to each output edge.

    The stage's own delay must be shorter than half its input period for the
    latest edge to be the one that fired it.
    """
    inputs = np.sort(measure._array("input edges", input_edges, minimum=1))
    outputs = measure._array("output edges", output_edges, minimum=1)
    index = np.searchsorted(inputs, outputs, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise ValueError("no output edge follows an input edge")
    return float(np.median(outputs[keep] - inputs[index[keep]]))


def edge_delay(input_edges, rising, falling):
    """Mean of a stage's delays to its rising and to its falling output edges, each a median.

    The two differ by 60 to 75 ps in the TSPC stages, so a median over both edges together
    follows whichever edge the run happens to end on.
    """
    return 0.5 * (stage_delay(input_edges, rising) + stage_delay(input_edges, falling))


def first_valid_edge(edges, period, tolerance=VALID_PERIOD, following=2):
    """First edge after which every period is within tolerance of period."""
    edges = measure._increasing("edges", measure._array("edges", edges, minimum=following + 1))
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    good = np.abs(np.diff(edges) / period - 1) <= tolerance
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if good.size - first < following:
        raise ValueError(f"only {good.size - first} good periods at the end of the run, needs {following}")
    return float(edges[first])


def growth_time(t, v, fraction=START_FRACTION, final_window=2e-9):
    """First time |v| reaches fraction of its peak over the last final_window."""
    t, v = measure._signal(t, v)
    final = np.max(np.abs(v[t >= t[-1] - final_window]))
    before = np.max(np.abs(v[(t >= t[-1] - 2 * final_window) & (t < t[-1] - final_window)]))
    if not final > 0:
        raise ValueError("the signal has no amplitude at the end of the run")
    if abs(before / final - 1) > 0.02:
        raise ValueError(f"the amplitude still moves from {before:.3g} to {final:.3g} at the end of the run")
    above = np.nonzero(np.abs(v) >= fraction * final)[0]
    return float(t[above[0]]), float(final)


def settle_time(t, v, target, fraction=CLAMP_FRACTION):
    """Time after which v stays within fraction of its first distance from target."""
    t, v = measure._signal(t, v)
    error = np.abs(v - target)
    limit = fraction * error[0]
    if not limit > 0:
        raise ValueError("the signal starts on its target")
    outside = np.nonzero(error > limit)[0]
    last = int(outside[-1])
    if last >= t.size - 2:
        raise ValueError(f"not settled within {fraction:.0%} by the end of the run")
    share = (error[last] - limit) / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))


def tone_amplitudes(t, v, base, harmonics, t_start, t_stop, points=8192):
    """Amplitudes of base and its harmonics over a window of whole periods.

    Every harmonic is fitted together with a linear drift, because a drift alone
    would leak into the sine terms.
    """
    t, v = measure._signal(t, v)
    t_start, t_stop = measure._window(t, t_start, t_stop)
    periods = (t_stop - t_start) * base
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"window holds {periods:.3f} periods of {base:g} Hz, needs a whole number")
    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    phase = 2 * np.pi * base * (grid - t_start)
    columns = [np.ones(points), (grid - t_start) / (t_stop - t_start)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), np.interp(grid, t, v), rcond=None)
    return np.hypot(weights[2::2], weights[3::2])


def spur_dbc(kvco, amplitude, frequency):
    """Narrow-band FM sideband of a vctrl tone, relative to the carrier."""
    beta = kvco * amplitude / frequency
    if not beta > 0:
        raise ValueError(f"no sideband from Kvco {kvco} and amplitude {amplitude}")
    return 20 * math.log10(beta / 2)


def fb_lag(t, ref, fb, level, t_start, t_stop):
    """Mean lag of fb's rising edges behind the reference's inside a window (positive = fb late)."""
    ref_edges = measure.crossings(t, ref, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    ref_edges = ref_edges[(ref_edges >= t_start) & (ref_edges <= t_stop)]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError(f"{ref_edges.size} reference and {fb_edges.size} fb edges in the read window")
    return float(np.mean(measure.phase_error(ref_edges, fb_edges)))


def charge_per_period(t, current, t_start, t_stop, period=1 / F_REF):
    """Net charge (C) that a current delivers in a period, over the whole periods from t_start to t_stop."""
    t, current = measure._signal(t, current)
    t_start, t_stop = measure._window(t, t_start, t_stop)
    periods = (t_stop - t_start) / period
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"{periods:.3f} periods from {t_start:g} to {t_stop:g} s, needs a whole number")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.interp(grid, t, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)) / round(periods)


def _checked(offset, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"ramp {value} at {offset * 1e12:.2f} ps")
    return value


def bracket(ramp, guess, slope, low, high, tolerance=BALANCE_TOLERANCE, overshoot=BALANCE_OVERSHOOT):
    """Two fb offsets inside low .. high whose ramps have opposite signs, with those ramps.

    The first run is at guess, the second past the root that slope (ramp per second of offset)
    predicts from it. When that one keeps the sign, the end of low .. high beyond it is run, and
    then the other end. Returns (a, ramp_a, b, ramp_b) with a < b, or (x, ramp_x, x, ramp_x) when
    the guess is already within tolerance, and the (offset, ramp) runs in order.
    """
    if not low <= guess <= high or not low < high:
        raise ValueError(f"guess {guess:g} s outside the bracket {low:g} .. {high:g} s")
    if not slope > 0:
        raise ValueError(f"needs a positive slope, got {slope!r}")
    runs = []

    def run(offset):
        value = _checked(offset, ramp(offset))
        runs.append((offset, value))
        return value

    value = run(guess)
    if abs(value) <= tolerance:
        return (guess, value, guess, value), runs
    step = -value / slope
    target = min(max(guess + (1 + overshoot) * step + math.copysign(1e-12, step), low), high)
    candidates = [target, low if value > 0 else high, high if value > 0 else low]
    for offset in candidates:
        if offset == guess or any(offset == point for point, _ in runs):
            continue
        other = run(offset)
        if (other > 0) != (value > 0):
            a, b = sorted((guess, offset))
            ramp_a, ramp_b = (value, other) if a == guess else (other, value)
            return (a, ramp_a, b, ramp_b), runs
    ramps = dict(runs)
    raise ValueError(f"the ramp keeps its sign from {low * 1e12:.1f} ps ({ramps.get(low, value):.3g} V) to "
                     f"{high * 1e12:.1f} ps ({ramps.get(high, value):.3g} V), so nothing balances inside "
                     "the bracket")


def balance(ramp, low, high, tolerance=BALANCE_TOLERANCE, steps=BALANCE_STEPS, ends=None):
    """fb offset between low and high at which ramp(offset) lies within tolerance of zero.

    Both ends are run first, unless ends gives their ramps, and must give ramps of opposite sign.
    Then false position with the Illinois rule takes at most steps more runs. Returns the offset,
    its ramp and every (offset, ramp) run in order.
    """
    if not low < high:
        raise ValueError(f"empty bracket {low:g} .. {high:g} s")
    if not tolerance > 0 or steps < 1:
        raise ValueError(f"needs a positive tolerance and at least one step, got {tolerance!r}, {steps!r}")
    runs = []

    def run(offset):
        value = _checked(offset, ramp(offset))
        runs.append((offset, value))
        return value

    a, b = low, high
    if ends is None:
        ramp_a, ramp_b = run(a), run(b)
    else:
        ramp_a, ramp_b = _checked(a, ends[0]), _checked(b, ends[1])
        runs += [(a, ramp_a), (b, ramp_b)]
    for offset, value in runs:
        if abs(value) <= tolerance:
            return offset, value, runs
    if (ramp_a > 0) == (ramp_b > 0):
        raise ValueError(f"the ramp keeps its sign from {low * 1e12:.1f} ps ({ramp_a:.3g} V) to "
                         f"{high * 1e12:.1f} ps ({ramp_b:.3g} V), so nothing balances inside the bracket")

    side = 0
    for _ in range(steps):
        offset = b - ramp_b * (b - a) / (ramp_b - ramp_a)
        value = run(offset)
        if abs(value) <= tolerance:
            return offset, value, runs

        # Illinois: an end kept twice in a row has its ramp halved, so the next point moves past the root.
        if (value > 0) == (ramp_b > 0):
            b, ramp_b = offset, value
            if side == -1:
                ramp_a /= 2
            side = -1
        else:
            a, ramp_a = offset, value
            if side == 1:
                ramp_b /= 2
            side = 1
    raise ValueError(f"no offset within {tolerance:.3g} V a period after {steps} steps; the last, "
                     f"{runs[-1][0] * 1e12:.2f} ps, left {runs[-1][1]:.3g} V")


def fit_filter(f, impedance, guess=FILTER_GUESS):
    """R, Cz and Cp (every capacitance on vctrl) that match a measured impedance."""
    f = measure._array("frequency", f, minimum=4)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != f.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance must be finite and match the frequencies")
    omega = 2 * np.pi * f

    def model(values):
        r, cz, cp = np.exp(values)
        return 1 / (1j * omega * cp + 1j * omega * cz / (1 + 1j * omega * r * cz))

    def residual(values):
        error = np.log(model(values) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([guess["r"], guess["cz"], guess["cp"]])
    result = least_squares(residual, start)
    r, cz, cp = np.exp(result.x)
    worst_error = float(np.max(np.abs(model(result.x) / impedance - 1)))
    return dict(r_ohm=float(r), cz_f=float(cz), cp_f=float(cp), fit_error=worst_error)


# LOCK BAND

def search_band(bands, target=F_TARGET):
    """Band that the sequencer's search keeps: the one whose frequency at the clamp lies nearest target.

    bands holds (code, GHz at the clamp's mid-rail); a tie keeps the lower code, as the search's
    count keeps the first band it finds nearer.
    """
    bands = list(bands)
    if not bands:
        raise ValueError("no band read at the clamp")
    for code, frequency in bands:
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"band {code} reads {frequency!r} GHz at the clamp")
    return int(min(sorted(bands), key=lambda entry: abs(entry[1] * 1e9 - target))[0])


def lock_band(parameters, bands, middle=MIDDLE):
    """Of the given bands, the one whose lock point lies nearest the middle of compliance, and that point."""
    best = None
    for band in bands:
        try:
            vctrl = Loop(parameters, band=band, code=1).lock_point()
        except ValueError:
            continue
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (int(band), vctrl)
    if best is None:
        raise ValueError(f"no band of {list(bands)} reaches {F_TARGET / 1e9:.3f} GHz")
    return best


def bracketing_bands(bands, target=F_TARGET):
    """The two adjacent codes whose frequencies at the clamp lie either side of target.

    The search decides between these two by its count, and about 3.5 counts a band can read as a tie.
    """
    table = dict(bands)
    for code in sorted(table):
        if code + 1 in table and table[code] * 1e9 <= target <= table[code + 1] * 1e9:
            return code, code + 1
    raise ValueError(f"no two adjacent bands bracket {target / 1e9:.3f} GHz at the clamp: {table}")


# PARAMETER READERS

def read_tuning(path, bands=range(8), least=3):
    """Bands from the tuning bench's table (band, vctrl, GHz, swing), each with at least `least` vctrl points."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no tuning table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{path}:{number}: expected 4 columns: {line!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows).reshape(-1, 4)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    extra = sorted(set(data[:, 0].astype(int).tolist()) - set(bands))
    if extra:
        raise BenchError(f"{path}: band {extra[0]} was not asked for")
    result = []
    for band in bands:
        chosen = data[data[:, 0] == band]
        vctrl, index = np.unique(np.round(chosen[:, 1], 6), return_index=True)
        if vctrl.size < least:
            raise BenchError(f"{path}: band {band} has {vctrl.size} points, needs {least}")
        if np.any(chosen[index, 2] <= 0):
            raise BenchError(f"{path}: band {band} does not oscillate at every point")
        result.append(dict(code=band, vctrl_v=[float(v) for v in vctrl],
                           f_hz=[float(f) * 1e9 for f in chosen[index, 2]],
                           swing_v=[float(s) for s in chosen[index, 3]]))
    return result


def read_pump(folder, bands=8, codes=4):
    """Pump table per band: up and down currents per code against vctrl, from the pump deck's sweeps.

    Each band's icp_a holds the mean of up and down at MIDDLE for every code.
    """
    table = []
    for band in range(bands):
        compliance, icp = [], []
        for code in range(codes):
            vctrl, up = measure.read_wrdata(Path(folder) / f"pump_up_{band}_{code}.txt", ["current"])
            points, down = measure.read_wrdata(Path(folder) / f"pump_dn_{band}_{code}.txt", ["current"])
            if not np.allclose(vctrl, points):
                raise BenchError(f"pump sweeps of band {band}, code {code} disagree in vctrl")
            compliance.append(dict(code=code, vctrl_v=[round(float(v), 6) for v in vctrl],
                                   up_a=up["current"].tolist(), dn_a=down["current"].tolist()))
            icp.append(float(0.5 * (np.interp(MIDDLE, vctrl, up["current"])
                                    + np.interp(MIDDLE, vctrl, down["current"]))))
        table.append(dict(band=band, icp_a=icp, compliance=compliance))
    return table


def pump_mismatch(table, points=COMPLIANCE):
    """Largest up/down mismatch (share of the mean) over every band, code and compliance point."""
    mismatch = 0.0
    for entry in table:
        for sweep in entry["compliance"]:
            up = np.interp(points, sweep["vctrl_v"], sweep["up_a"])
            down = np.interp(points, sweep["vctrl_v"], sweep["dn_a"])
            mismatch = max(mismatch, float(np.max(np.abs(2 * (up - down) / (up + down)))))
    return mismatch


# BENCH STAGES

class Bench:
    def __init__(self, env):
        self.corner = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.workdir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.cpu = {}
        self.figures = {}
        self.chain_run = None
        self.long_run = None
        self.tspc_delay = None
        self.read_bands = ()

    def deck(self, name, prefix="", folder=None, account=None, values=None):
        """Run one deck from benches/ in its own folder; returns (log, folder).

        values set the deck's own .param lines. The CPU goes to account (the deck's name unless given),
        summed over the runs that share it.
        """
        text = (BENCHES / f"{name}.sp").read_text()
        if values:
            text = spice.set_params(text, values)
        title, _, rest = text.partition("\n")
        body = f"{title}\n{prefix}{rest}"
        folder = self.workdir / (folder or name)
        log, cpu = spice.run_ngspice(spice.assemble(body, self.header, self.netlist), folder, name,
                                     timeout=1800)
        account = account or name
        self.cpu[account] = self.cpu.get(account, 0.0) + cpu
        failed = spice.failed_measures(log)
        if failed:
            raise BenchError(f"{name}: measures failed: {', '.join(failed)}")
        return log, folder

    def report(self, cpu=False):
        """Print every figure, with the CPU of each part and the total when cpu is set."""
        if cpu:
            own = os.times()
            self.cpu["python"] = own.user + own.system
            for name, seconds in self.cpu.items():
                self.figures[f"cpu_{name}_s"] = seconds
            self.figures["cpu_s"] = sum(self.cpu.values())
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}")

    def need(self, values, *names, deck=""):
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"{deck}: no {', '.join(missing)} in the log")
        return [values[name] for name in names]

    def tuning(self, folder="vco_tuning", bands=range(8), hold=0.0, least=3, rate=0):
        """Tuning curves of the given bands, or with hold each band at that vctrl alone; returns (log, bands).

        rate 1 reads them with the rate capacitor switched in, and its CPU is counted apart.
        """
        bands = list(bands)
        values = dict(first_band=bands[0], last_band=bands[-1], hold=hold, rate=rate)
        if bands != list(range(bands[0], bands[-1] + 1)):
            raise ValueError(f"bands {bands} are not a run of codes")
        account = "vco_tuning_rate2" if rate else "vco_tuning"
        log, path = self.deck("vco_tuning", folder=folder, account=account, values=values)
        return log, read_tuning(path / "tuning.txt", bands, least=1 if hold else least)

    def pump(self, rate=0):
        """Pump table, hold voltage and filter; rate 1 reads them with rate high, under figure names of its own."""
        suffix = "_rate2" if rate else ""
        _, folder = self.deck("model_pump", folder=f"model_pump{suffix}", account=f"model_pump{suffix}",
                              values=dict(part=0, rate=rate))
        log, node = self.deck("model_pump", folder=f"model_pump_node{suffix}", account=f"model_pump{suffix}",
                              values=dict(part=1, rate=rate))
        hold, = self.need(spice.figures(log), "hold_vctrl_v", deck="model_pump")
        table = read_pump(folder)
        mismatch = pump_mismatch(table)
        least = min(min(entry["icp_a"]) for entry in table)
        if least < 50e-6:
            raise BenchError(f"least pump current {least * 1e6:.1f} uA: the bias block did not start")
        f, data = measure.read_wrdata(node / "impedance.txt", ["re", "im"])
        inside = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
        fit = fit_filter(f[inside], data["re"][inside] + 1j * data["im"][inside])
        if fit["fit_error"] > 0.1:
            raise BenchError(f"vctrl impedance does not fit R, Cz and Cp: worst error {fit['fit_error']:.1%}")
        for entry in table:
            self.figures[f"icp_band{entry['band']}{suffix}_ua"] = entry["icp_a"][1] * 1e6
        for code, current in enumerate(table[0]["icp_a"]):
            self.figures[f"icp_band0_code{code}{suffix}_ua"] = current * 1e6
        self.figures.update({f"pump_mismatch{suffix}_pct": 100 * mismatch, f"hold_vctrl{suffix}_v": hold,
                             f"r{suffix}_kohm": fit["r_ohm"] / 1e3, f"cz{suffix}_pf": fit["cz_f"] * 1e12,
                             f"cp{suffix}_pf": fit["cp_f"] * 1e12,
                             f"filter_fit_error{suffix}_pct": 100 * fit["fit_error"]})
        return dict(pump=table, hold_vctrl_v=hold, r_ohm=fit["r_ohm"],
                    cz_f=fit["cz_f"], cp_f=fit["cp_f"], pump_mismatch=mismatch)

    def pfd(self):
        log, _ = self.deck("pfd_pulse")
        up, down, delay = self.need(spice.figures(log), "up_ps_zero", "dn_ps_zero", "up_delay_ps", deck="pfd_pulse")
        self.figures.update(pfd_pulse_ps=0.5 * (up + down), pfd_delay_ps=delay)
        return 0.5 * (up + down) * 1e-12, delay * 1e-12

    def clamp(self, hold):
        _, folder = self.deck("model_clamp")
        t, data = measure.read_wrdata(folder / "clamp.txt", ["low", "low_z", "high", "high_z"])
        settle = max(settle_time(t, data[name], hold) for name in data)
        self.figures["clamp_settle_ns"] = settle * 1e9
        return settle

    def bias_start(self):
        log, _ = self.deck("bias_start")
        start, = self.need(spice.figures(log), "start_from_en_ns", deck="bias_start")
        self.figures["bias_start_ns"] = start
        return start * 1e-9

    def vco_start(self):
        _, folder = self.deck("model_vco_start")
        t, data = measure.read_wrdata(folder / "vco_start.txt", ["vd"])
        start, swing = growth_time(t, data["vd"])
        self.figures.update(vco_start_ns=start * 1e9, vco_start_swing_v=swing)
        return start

    def chain(self, stop=None):
        values = None if stop is None else dict(tstop=stop)
        _, folder = self.deck("model_chain", values=values)
        names = ["tank", "d1", "d2", "d3", "c960", "c480", "fb"]
        t, data = measure.read_wrdata(folder / "chain.txt", names + ["clk_i"])
        self.chain_run = (t, data)
        half = self.vdd / 2
        rises, falls, edges = {}, {}, {}
        for name in names:
            level = half if name in ("c960", "c480", "fb") else 0.0
            rises[name] = measure.crossings(t, data[name], level, "rise")
            falls[name] = measure.crossings(t, data[name], level, "fall")
            edges[name] = np.sort(np.concatenate([rises[name], falls[name]]))
        tank_rises = rises["tank"]
        f_tank = (tank_rises.size - 1) / (tank_rises[-1] - tank_rises[0])
        first = first_valid_edge(rises["fb"], DIVIDE / f_tank)
        delay = 0.0
        for source, target in zip(names[:-1], names[1:]):
            delay += edge_delay(edges[source], rises[target][rises[target] > first - 4e-9],
                                falls[target][falls[target] > first - 4e-9])

        # fb's rising edge alone places the spur deck's clock
        self.tspc_delay = stage_delay(rises["c480"], rises["fb"][rises["fb"] > first - 4e-9])
        self.figures.update(first_valid_fb_ns=first * 1e9, divider_delay_ps=delay * 1e12,
                            chain_tank_ghz=f_tank / 1e9, tspc_rise_delay_ps=self.tspc_delay * 1e12)
        return first, delay

    def named(self, deck, *names, values=None):
        log, _ = self.deck(deck, values=values)
        return self.need(spice.figures(log), *names, deck=deck)

    def spur_run(self, band, vlock, offset, periods, folder, account):
        """The spur deck in band from the operating point to QUIET ahead of reference edge periods + 1."""
        if self.tspc_delay is None:
            raise BenchError("the spur deck needs the TSPC stage's delay from the chain run")
        stop = FIRST_EDGE + periods / F_REF - QUIET
        prefix = (f".param vlock={vlock:.6f} offset={offset:.6e} tfb={self.tspc_delay:.6e} "
                  f"tstop={stop:.9e}\n")
        _, path = self.deck("model_spur", prefix, folder, account, values=dict(band=band))
        return measure.read_wrdata(path / "spur.txt", ["vctrl", "pump", "ref", "fb"])

    def balance(self, parameters, band, vlock):
        """fb offset at which the pump's net charge over a period is zero, from short runs of the spur deck.

        The charge is given as the ramp that it makes on vctrl once R has shared it with Cz. The search
        is bracketed from a first run at BALANCE_GUESS and the ramp's slope against the offset, which
        is about Icp/(Cz + Cp) because the up current flows that much longer each period.
        """
        capacitance = parameters["cp_f"] + parameters["cz_f"]
        slope = Loop(parameters, band=band, code=1).icp(vlock) / capacitance
        window = (FIRST_EDGE + BALANCE_SETTLE / F_REF - QUIET,
                  FIRST_EDGE + (BALANCE_SETTLE + BALANCE_PERIODS) / F_REF - QUIET)
        count = 0
        searching = False
        offsets = []

        # A false-position step that lands close to an earlier run nearly always balances, so it is
        # run as the long spur run, whose first periods are those of a short run at the same offset.
        # The ramp bends enough that a step 3 to 4 ps from the bracket's end missed the tolerance.
        def ramp(offset):
            nonlocal count
            count += 1
            near = min((abs(offset - earlier) for earlier in offsets), default=math.inf)
            offsets.append(offset)
            if searching and near < BALANCE_LONG_WITHIN:
                t, data = self.spur_run(band, vlock, offset, SPUR_PERIODS, "model_spur", "model_spur")
                self.long_run = (offset, t, data)
            else:
                t, data = self.spur_run(band, vlock, offset, BALANCE_SETTLE + BALANCE_PERIODS,
                                        f"model_spur_balance_{count}", "spur_balance")
            return charge_per_period(t, data["pump"], *window) / capacitance

        (low, ramp_low, high, ramp_high), first = bracket(ramp, BALANCE_GUESS, slope, *BALANCE_BRACKET)
        if low == high:
            offset, runs = low, first
        else:
            searching = True
            offset, _, found = balance(ramp, low, high, ends=(ramp_low, ramp_high))
            runs = first + found[2:]
        (self.workdir / "spur_balance.json").write_text(json.dumps(dict(
            tolerance_v=BALANCE_TOLERANCE, settle_periods=BALANCE_SETTLE, periods=BALANCE_PERIODS,
            guess_s=BALANCE_GUESS, slope_v_per_s=slope, tfb_s=self.tspc_delay,
            runs=[dict(offset_s=point, ramp_v=value) for point, value in runs]), indent=1))
        self.figures.update(spur_fb_offset_ps=offset * 1e12, spur_balance_runs=len(runs))
        return offset

    def spur(self, parameters, band, vlock):
        """Reference spur from a run at the balancing offset; returns fb's lag behind ref at the PFD there."""
        offset = self.balance(parameters, band, vlock)
        if self.long_run is not None and self.long_run[0] == offset:
            _, t, data = self.long_run
        else:
            t, data = self.spur_run(band, vlock, offset, SPUR_PERIODS, "model_spur", "model_spur")
        window = (t[-1] - 4 / (F_REF / 2), t[-1])
        periods = (window[1] - window[0]) * F_REF
        ramp = charge_per_period(t, data["pump"], *window) / (parameters["cp_f"] + parameters["cz_f"])
        drift = np.interp(window[1], t, data["vctrl"]) - np.interp(window[0], t, data["vctrl"])
        self.figures.update(spur_residual_ramp_mv=ramp * periods * 1e3, spur_vctrl_drift_mv=drift * 1e3)
        if abs(ramp) > RESIDUAL_LIMIT:
            raise BenchError(f"the spur run at {offset * 1e12:.2f} ps ramps {ramp * 1e6:.2f} uV a period over "
                             f"its read window, past {RESIDUAL_LIMIT * 1e6:g} uV")
        lag = fb_lag(t, data["ref"], data["fb"], self.vdd / 2, *window)
        self.figures["static_phase_error_ps"] = lag * 1e12
        kvco = float(Loop(parameters, band=band, code=1).kvco(vlock))
        amplitudes = tone_amplitudes(t, data["vctrl"], F_REF / 2, SPUR_HARMONICS, *window)
        tones = {}
        for name, frequency, amplitude in (("240", F_REF, amplitudes[1]), ("120", F_REF / 2, amplitudes[0])):
            tones[name] = spur_dbc(kvco, amplitude, frequency)
            self.figures[f"ripple_{name}_uv"] = amplitude * 1e6
            self.figures[f"spur_{name}_dbc"] = tones[name]
        self.figures["spur_dbc"] = max(tones.values())
        self.figures["spur_kvco_mhz_per_v"] = kvco / 1e6
        return lag


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def search_tuning(bench, hold):
    """Every band at the clamp's mid-rail, as the search counts them, and the whole curves of the two
    bands that bracket the target, between which the search decides.

    Returns the bands for the model's table and the bracketing pair of codes.
    """
    _, at_clamp = bench.tuning("vco_tuning_clamp", hold=hold)
    readings = [(entry["code"], entry["f_hz"][0] / 1e9) for entry in at_clamp]
    band = search_band(readings)
    pair = bracketing_bands(readings)
    _, curves = bench.tuning("vco_tuning_lock", bands=pair)
    curves = {entry["code"]: entry for entry in curves}
    for code, frequency in readings:
        bench.figures[f"f{code}_clamp_ghz"] = frequency
    bench.figures["search_band"] = band
    return [curves.get(entry["code"], entry) for entry in at_clamp], pair


def loop_parameters(bench_name, corner, bands, pump, pulse, delay):
    """The entries of a parameter table that the loop model needs, as the gain and model benches write them."""
    return dict(
        generated_by=f"sorqclk.{bench_name}bench",
        run=f"bench {bench_name} at {corner}, schematic",
        corner=corner,
        f_ref_hz=F_REF,
        divide=DIVIDE,
        bands=bands,
        pump=pump["pump"],
        r_ohm=pump["r_ohm"],
        cz_f=pump["cz_f"],
        cp_f=pump["cp_f"],
        loop_delay_s=delay,
        pfd_pulse_s=pulse,
        hold_vctrl_v=pump["hold_vctrl_v"],
    )


def measure_blocks(bench):
    """Block benches at the corner, into the model's parameter table."""
    pump = bench.pump()
    pulse, pfd_delay = bench.pfd()
    first_fb, divider_delay = bench.chain()
    clamp = bench.clamp(pump["hold_vctrl_v"])
    bias = bench.bias_start()
    vco_start = bench.vco_start()
    bands, pair = search_tuning(bench, pump["hold_vctrl_v"])
    bench.read_bands = pair
    low, high = bench.named("monitor_threshold", "threshold_low_v", "threshold_high_v")
    wide, = bench.named("lock_detector_pulse", "threshold_ps", values=dict(full=0))
    duty_i, duty_q, step_i, step_q = bench.named("div_iq_range", "duty_i_pct", "duty_q_pct",
                                                 "trim_step_i_pct", "trim_step_q_pct", values=dict(full=0))
    up_valid, down_valid, tail_valid, kick = bench.named("hold_release", "up_valid_ns", "dn_valid_ns",
                                                         "tail_valid_ns", "vctrl_kick_mv")
    bench.figures.update(pump_valid_ns=max(up_valid, down_valid), tail_valid_ns=tail_valid,
                         release_kick_mv=kick)
    enable_to_fb = bias + vco_start + first_fb
    bench.figures["enable_to_fb_ns"] = enable_to_fb * 1e9
    return dict(
        **loop_parameters("model", bench.corner, bands, pump, pulse, pfd_delay + divider_delay),
        window_v=[low, high],
        wide_threshold_s=wide * 1e-12,
        enable_to_fb_s=enable_to_fb,
        clamp_settle_s=clamp,
        pump_valid_s=max(up_valid, down_valid) * 1e-9,
        tail_valid_s=tail_valid * 1e-9,
        duty_step_pct=0.5 * (step_i + step_q),
        duty_offset_pct=[duty_i, duty_q],
    )


def main():
    try:
        bench = Bench(environment())
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        return 2

    try:
        parameters = measure_blocks(bench)
        path = bench.workdir / "model_parameters.json"
        path.write_text(json.dumps(parameters, indent=1))
        bench.figures["loop_delay_ps"] = parameters["loop_delay_s"] * 1e12

        # SPUR AND JITTER AT THE LOCK POINT
        band, vlock = lock_band(parameters, bench.read_bands)
        bench.figures.update(lock_band=band, lock_vctrl_v=vlock)
        offset = bench.spur(parameters, band, vlock)
        loop = Loop(parameters, band=band, code=1)
        loop.vctrl = loop.vz = vlock
        from . import jitter
        before = os.times()
        noise = jitter.estimate(bench.header, bench.netlist, bench.workdir / "jitter", bench.vdd, loop,
                                bench.chain_run, offset=offset)
        after = os.times()
        bench.cpu["jitter"] = after.children_user - before.children_user + after.children_system - before.children_system
        bench.figures["jitter_ps"] = noise["jitter_ps"]
        for source, value in noise["by_source"].items():
            bench.figures[f"jitter_{source}_ps"] = value

        # COLD START WITH THE SEQUENCER
        from . import logicbench
        before = os.times()
        start = logicbench.cold_start(str(path), str(bench.workdir / "cold_start"))
        after = os.times()
        bench.cpu["cold_start"] = after.children_user - before.children_user + after.children_system - before.children_system
        locked = bool(start["locked"]) and not start["search_failed"]
        bench.figures.update(cold_start_locked=int(locked), cold_start_search_failed=int(bool(start["search_failed"])))
        # A sequencer that never locks has no start-up time, so the row is left without its figure.
        if locked:
            if start["cold_start_us"] is None:
                raise BenchError("the cold start locked but gave no time")
            bench.figures.update(cold_start_us=start["cold_start_us"], cold_start_band=start["band"])
            # Only the two bands either side of 7.68 GHz are read whole, so a start that kept another band
            # has no model behind it.
            if start["band"] not in bench.read_bands:
                raise BenchError(f"the cold start locked in band {start['band']}, outside the bands read whole, "
                                 f"{bench.read_bands}")
        else:
            print(f"model bench at {bench.corner}: cold start did not lock: {start}", file=sys.stderr)
    except (RuntimeError, ValueError, KeyError, OSError, ImportError) as error:
        print(f"model bench at {bench.corner}: {error}", file=sys.stderr)
        bench.report()
        return 1

    bench.report(cpu=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
