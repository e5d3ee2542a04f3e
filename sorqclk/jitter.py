import json
import math
from pathlib import Path

import numpy as np

from . import measure, spice

BAND_HZ = (1e4, 1e8)
OFFSETS_PER_DECADE = 50

# KICKS
# Twenty kicks ten and a twentieth cycles apart step once round the cycle. The tank's
# amplitude relaxes with 2Q/w0, about 0.5 ns, so the phase is read from 0.55 ns after a kick.
KICK_COUNT = 20
KICK_CYCLES = 10
KICK_CHARGE = 8e-15
KICK_WIDTH = 3e-12
KICK_FIRST = 3e-9
KICK_RUNS = 3
KICK_PRE = 0.45e-9
KICK_GUARD = 0.01e-9
KICK_SETTLE = 0.55e-9
KICK_POST = 0.6e-9
STEPS_PER_CYCLE = 100  # 200 moved the ISF's mean square by 2 % at tt
ISF_HARMONICS = 3

# The pushed run adds 5 uA to the 50 uA tail reference, 10 % of the tail.
PUSH_CURRENT = 5e-6
PUSH_WINDOW = (2e-9, 3e-9)

BIAS_POINTS = 16
FIXTURE_VCO_OHM = 0.1
FIXTURE_PUMP_OHM = 10.0
FIXTURE_FILTER_OHM = 1.0
FIXTURE_TSPC_OHM = 1.0
WHITE_REFERENCE_HZ = 1e9
DIVIDER_NOISE_TOP_HZ = 1e11

# Chain nodes whose slews set the edge jitter; the differential ones cross zero, the others vdd/2.
CHAIN_SIGNALS = ("clk_i", "d1", "d2", "d3", "c960", "c480", "fb")
DIFFERENTIAL = ("clk_i", "d1", "d2", "d3")


# NOISE FILES

def read_noise(path, names=("onoise_spectrum",)):
    """Read a wrdata file of a noise analysis: (frequency, {name: V/sqrt(Hz)}).

    The file must carry its header (wr_vecnames) with the frequency scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such noise file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header and at least two rows")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency":
        raise ValueError(f"{path}: the first column is {lines[0][0]!r}, not frequency")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a numeric row") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increasing")
    spectra = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise ValueError(f"{path}: no column {name}")
        column = data[:, 1 + header[1:].index(name.lower())]
        if np.any(column < 0):
            raise ValueError(f"{path}: negative noise density in {name}")
        spectra[name] = column
    return frequency, spectra


def read_spectrum(path):
    """Output noise of one noise file as a PSD in V^2/Hz."""
    frequency, spectra = read_noise(path)
    return frequency, spectra["onoise_spectrum"] ** 2


# SPECTRA

def interpolate(f_data, psd, f):
    """Power law between the points of a PSD; no extrapolation."""
    f_data = np.asarray(f_data, dtype=float)
    psd = np.asarray(psd, dtype=float)
    f = np.asarray(f, dtype=float)
    if np.any(f < f_data[0] * (1 - 1e-9)) or np.any(f > f_data[-1] * (1 + 1e-9)):
        raise ValueError(f"frequencies {f.min():g} .. {f.max():g} Hz lie outside the data "
                         f"{f_data[0]:g} .. {f_data[-1]:g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(f), np.log(f_data), np.log(np.maximum(psd, floor))))


def gated(f_data, psd, duty, f_ref, f, harmonics=4000):
    """One-sided PSD of a noise current that reaches the output only during a duty share of each period.

    A rectangular gate of duty d has Fourier coefficients d sinc(k d), so the gated PSD is the sum
    over k of d^2 sinc^2(k d) S(|f - k f_ref|). Noise slow against the reference is scaled by d^2
    and white noise by d. Above the data the PSD is taken as flat at its last value.
    """
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty!r} must lie between 0 and 1")
    f_data = np.asarray(f_data, dtype=float)
    psd = np.asarray(psd, dtype=float)
    f = np.asarray(f, dtype=float)
    k = np.arange(-harmonics, harmonics + 1)
    weights = duty ** 2 * np.sinc(k * duty) ** 2
    offset = np.abs(f[:, None] - k[None, :] * f_ref)
    inside = offset <= f_data[-1]
    values = np.full(offset.shape, psd[-1])
    values[inside] = interpolate(f_data, psd, np.maximum(offset[inside], f_data[0]))
    tail = max(duty - float(np.sum(weights)), 0.0) * psd[-1]
    return values @ weights + tail


def integrate(f, psd, f_low, f_high):
    """Integral of a one-sided PSD from f_low to f_high, exact on each power-law segment."""
    f = measure._increasing("frequency", measure._array("frequency", f, minimum=2))
    psd = measure._array("psd", psd, minimum=2)
    if psd.size != f.size:
        raise ValueError(f"{f.size} frequencies but {psd.size} PSD values")
    if np.any(psd < 0):
        raise ValueError("a PSD cannot be negative")
    f_low = measure._number("f_low", f_low)
    f_high = measure._number("f_high", f_high)
    if not 0 < f_low < f_high:
        raise ValueError(f"empty band {f_low:g} .. {f_high:g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[f_low], f[inside], [f_high]])
    values = interpolate(f, psd, grid)

    total = 0.0
    for f1, f2, y1, y2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if y1 <= 0 or y2 <= 0:
            total += 0.5 * (y1 + y2) * (f2 - f1)
            continue
        slope = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += y1 * f1 * math.log(f2 / f1)
        else:
            total += y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(f, timing_psd, band=BAND_HZ):
    """rms time jitter (s) of a one-sided timing PSD (s^2/Hz) over the band."""
    return math.sqrt(integrate(f, timing_psd, *band))


def phase_to_timing(phase_psd, f_carrier):
    return np.asarray(phase_psd, dtype=float) / (2 * math.pi * f_carrier) ** 2


def timing_to_dbc(timing_psd, f_carrier):
    """Single-sideband phase noise L(f) in dBc/Hz of a carrier with this timing PSD."""
    phase = np.asarray(timing_psd, dtype=float) * (2 * math.pi * f_carrier) ** 2
    return 10 * np.log10(np.maximum(phase, 1e-300) / 2)


def white_edges(sigma, edge_rate):
    """One-sided timing PSD of independent edge jitter sigma (s) at edge_rate (Hz), flat to edge_rate/2."""
    return 2 * sigma ** 2 / edge_rate


# EDGES

def crossing_slew(t, v, level, edge="rise"):
    """Mean |dv/dt| at the crossings of level, from the samples either side."""
    t, v = measure._signal(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "both":
        index = np.nonzero(((v[:-1] < level) & (v[1:] >= level)) | ((v[:-1] > level) & (v[1:] <= level)))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'both', not {edge!r}")
    if index.size < 2:
        raise ValueError(f"{index.size} crossings of {level:g}, needs 2")
    slopes = np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    return float(np.mean(slopes))


def edge_sigma(node_variance, slew):
    """Edge jitter (s) of a node with this noise variance (V^2) crossing at this slew (V/s)."""
    if not node_variance >= 0 or not slew > 0:
        raise ValueError(f"needs a variance >= 0 and a positive slew, got {node_variance!r}, {slew!r}")
    return math.sqrt(node_variance) / slew


def charging_sigma(current_psd, current, duration):
    """Edge jitter (s) of a node charged by current (A) for duration (s) with white noise current_psd (A^2/Hz)."""
    if not current_psd >= 0 or not abs(current) > 0 or not duration > 0:
        raise ValueError("needs a PSD >= 0, a non-zero current and a positive duration")
    return math.sqrt(current_psd * duration / 2) / abs(current)


# IMPULSE SENSITIVITY

def kick_response(t, differential, kick_times, pre=KICK_PRE, guard=KICK_GUARD, settle=KICK_SETTLE,
                  post=KICK_POST):
    """Phase at each kick (rad from the rising zero crossing) and the phase step it left (rad).

    The crossings before a kick fix the period and phase; the step is read from the
    crossings after the tank has settled, against that line. A later crossing is a
    negative step.
    """
    t, differential = measure._signal(t, differential)
    crossings = measure.crossings(t, differential, 0.0, "rise")
    theta, step = [], []
    for kick in measure._array("kick times", kick_times):
        before = crossings[(crossings > kick - pre) & (crossings < kick - guard)]
        after = crossings[(crossings > kick + settle) & (crossings < kick + settle + post)]
        if before.size < 3 or after.size < 3:
            raise ValueError(f"kick at {kick:g} s: {before.size} crossings before and {after.size} after, "
                             "needs 3 each")
        rough = float(np.median(np.diff(before)))
        count = np.round((before - before[0]) / rough)
        period, start = np.polyfit(count, before, 1)
        later = np.round((after - start) / period)
        shift = float(np.mean(after - (start + period * later)))
        theta.append(2 * math.pi * (((kick - start) / period) % 1.0))
        step.append(-2 * math.pi * shift / period)
    return np.array(theta), np.array(step)


def largest_gap(theta):
    """Widest stretch of the cycle (rad) between neighbouring kick phases."""
    ordered = np.sort(np.mod(measure._array("theta", theta), 2 * math.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))))


def cycle_covered(theta, harmonics=ISF_HARMONICS):
    """True when no gap between neighbouring kicks is wider than half a period of the fit's top harmonic."""
    return largest_gap(theta) <= math.pi / harmonics


def fourier_fit(theta, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at theta; returns a callable."""
    theta = measure._array("theta", theta)
    values = measure._array("values", values)
    if theta.size != values.size:
        raise ValueError(f"{theta.size} phases but {values.size} values")
    if theta.size < 2 * harmonics + 2:
        raise ValueError(f"{theta.size} samples cannot fit {harmonics} harmonics")

    def basis(x):
        x = np.asarray(x, dtype=float)
        columns = [np.ones_like(x)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(n * x), np.sin(n * x)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(theta), values, rcond=None)
    return lambda x: basis(x) @ coefficients


def oscillator_phase_noise(offsets, sensitivity, white):
    """One-sided phase PSD (rad^2/Hz) of a free-running oscillator from white noise.

    sensitivity: phase step per unit kick charge (rad/C) at each bias point, evenly spaced in phase.
    white: white noise current PSD (A^2/Hz) at each bias point, as a source in the kick's place.
    """
    offsets = measure._array("offsets", offsets)
    sensitivity = measure._array("sensitivity", sensitivity)
    white = measure._array("white", white)
    if white.size != sensitivity.size:
        raise ValueError("sensitivity and white must share the bias points")
    return np.mean(sensitivity ** 2 * white) / (2 * math.pi * offsets) ** 2


def pushing_phase_noise(offsets, pushing, current_psd):
    """One-sided phase PSD (rad^2/Hz) of a frequency pushed by a noise current.

    pushing: frequency change per unit current (Hz/A); current_psd in A^2/Hz at the offsets.
    """
    offsets = measure._array("offsets", offsets)
    current_psd = np.asarray(current_psd, dtype=float)
    if current_psd.shape != offsets.shape:
        raise ValueError("current_psd must have one value per offset")
    return (pushing / offsets) ** 2 * current_psd


# DECKS

def _run(deck, values, header, netlist, workdir, timeout):
    folder = Path(workdir) / deck
    log, cpu = spice.run_deck(spice.ROOT / "benches" / f"{deck}.sp", header, netlist, folder, values=values,
                              timeout=timeout)
    return folder, log, cpu


def _loop_figures(loop):
    vctrl = float(loop.vctrl)
    f_vco = float(loop.frequency(vctrl))
    f_ref = float(loop.parameters["f_ref_hz"])
    icp = float(loop.icp(vctrl))
    if not (f_vco > 0 and f_ref > 0 and icp > 0):
        raise ValueError(f"loop figures out of range: f_vco {f_vco}, f_ref {f_ref}, Icp {icp}")
    return vctrl, f_vco, f_ref, icp


# ESTIMATE

def chain_slews(t, chain, vdd):
    """Mean slew of each chain node over the second half of a run of the running chain."""
    t = measure._array("chain time", t, minimum=4)
    late = t > 0.5 * t[-1]
    slews = {}
    for name in CHAIN_SIGNALS:
        if name not in chain:
            raise ValueError(f"the chain run has no {name}")
        wave = np.asarray(chain[name], dtype=float)
        if wave.shape != t.shape:
            raise ValueError(f"{name} has {wave.size} samples for {t.size} times")
        differential = name in DIFFERENTIAL
        slews[name] = crossing_slew(t[late], wave[late], 0.0 if differential else vdd / 2,
                                    "both" if differential else "rise")
    return slews


def estimate(header, netlist, workdir, vdd, loop, chain, offset=0.0):
    """Integrated jitter at the I/Q outputs from device noise, the ISF and the loop's transfers.

    chain is (t, {node: wave}) of the running divider chain, whose slews time the edges.
    offset is the static phase error in lock (s, fb late), at which the PFD's on-time is measured.

    ngspice has no periodic noise analysis and its devices are silent in transient, so
    this is an estimate from .noise at bias points and from charge kicks; it is not a
    simulated random jitter.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    vctrl, f_vco, f_ref, icp = _loop_figures(loop)
    band = int(loop.band)
    code = int(loop.code)
    f_iq = f_vco / 2
    slews = chain_slews(*chain, vdd)
    cpu = {}

    # KICKS ON THE TANK
    # The kicks are spaced from the deck's own free-running period, which can sit a few tenths of a
    # percent off the lock frequency. Spaced from the lock frequency they then step only part of the
    # way round the cycle, and the ISF's fit is an extrapolation, so a later run takes the period
    # that the run before it measured over the kicks' own span, where the tank still drifts.
    tank_names = ["v(tank_p)", "v(tank_n)", "i(vvco)"]
    period = 1 / f_vco
    cpu["isf"] = 0.0
    for attempt in range(KICK_RUNS):
        gap = (KICK_CYCLES + 1 / KICK_COUNT) * period
        stop = KICK_FIRST + KICK_COUNT * gap
        folder, _, seconds = _run("isf_vco", dict(
            band=band, vtune=vctrl, kick_charge=KICK_CHARGE, kick_width=KICK_WIDTH, kick_first=KICK_FIRST,
            kick_gap=gap, tstop=stop, tmax=period / STEPS_PER_CYCLE, push=PUSH_CURRENT), header, netlist,
            workdir, 1800)
        cpu["isf"] += seconds
        t, tank = measure.read_wrdata(folder / "isf_tank.txt", tank_names)
        differential = tank["v(tank_p)"] - tank["v(tank_n)"]
        kicks = KICK_FIRST + gap * np.arange(KICK_COUNT)
        theta, step = kick_response(t, differential, kicks)
        if cycle_covered(theta):
            break
        period = 1 / measure.frequency(t, differential, 0.0, KICK_FIRST, stop)
    else:
        raise ValueError(f"the kicks cover the cycle with a gap of {largest_gap(theta):.2f} rad; "
                         "the ISF would be extrapolated")
    settled = (t > KICK_FIRST - KICK_PRE) & (t < KICK_FIRST)
    amplitude = 0.5 * (differential[settled].max() - differential[settled].min())
    isf = fourier_fit(theta, step / KICK_CHARGE)
    residual = step - isf(theta) * KICK_CHARGE
    if np.std(residual) > 0.1 * np.std(step):
        raise ValueError(f"the kicks' phase steps scatter by {np.std(residual):.3g} rad about their fit; "
                         "the tank had not settled")

    # Pushing gain: frequency against the VCO supply current, which is the tail's.
    def free_running(time, vectors):
        wave = vectors["v(tank_p)"] - vectors["v(tank_n)"]
        frequency = measure.frequency(time, wave, 0.0, *PUSH_WINDOW)
        current = measure.supply_power(time, vectors["i(vvco)"], 1.0, *PUSH_WINDOW)
        return frequency, current

    t_pushed, pushed = measure.read_wrdata(folder / "isf_pushed.txt", tank_names)
    f_free, i_free = free_running(t, tank)
    f_pushed, i_pushed = free_running(t_pushed, pushed)
    if not abs(i_pushed - i_free) > 1e-6:
        raise ValueError(f"the pushed run moved the VCO current by only {i_pushed - i_free:g} A")
    pushing = (f_pushed - f_free) / (i_pushed - i_free)

    # VCO AND COIL NOISE
    folder, _, cpu["vco"] = _run("noise_vco", dict(band=band, vtune=vctrl, amplitude=amplitude, fvco=f_free),
                                 header, netlist, workdir, 600)
    f_coil, coil = read_spectrum(folder / "noise_coil.txt")
    coil_current = coil / (4 * FIXTURE_VCO_OHM ** 2)
    offsets = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]),
                          OFFSETS_PER_DECADE * round(math.log10(BAND_HZ[1] / BAND_HZ[0])) + 1)
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    white = np.empty(BIAS_POINTS)
    switched = []
    for k in range(BIAS_POINTS):
        f_device, device = read_spectrum(folder / f"noise_vco_{k}.txt")
        device = device / (4 * FIXTURE_VCO_OHM ** 2)
        white[k] = interpolate(f_device, device, f_free) + interpolate(f_coil, coil_current, f_free)
        if k in (BIAS_POINTS // 4, 3 * BIAS_POINTS // 4):
            floor = interpolate(f_device, device, WHITE_REFERENCE_HZ)
            switched.append(np.maximum(interpolate(f_device, device, offsets) - floor, 0))

    # Where the pair is fully switched the whole tail current is differential, and the
    # equivalent source in the kick's place carries half of it.
    tail = 4 * np.mean(switched, axis=0)
    vco_phase = (oscillator_phase_noise(offsets, isf(phases), white)
                 + pushing_phase_noise(offsets, pushing, tail))

    # PUMP AND FILTER
    # The pump's noise reaches vctrl only while the PFD holds up and dn on, so its spectrum is
    # that of a gated noise: its slow part falls with the square of the on-time's share.
    _, pfd_log, cpu["pfd"] = _run("noise_pfd", dict(vtune=vctrl, band=band, code=code, offset=offset), header,
                                  netlist, workdir, 600)
    widths = spice.figures(pfd_log)
    if "up_width" not in widths or "dn_width" not in widths or spice.failed_measures(pfd_log):
        raise ValueError("the PFD deck measured no up and dn width")
    pulse = 0.5 * (widths["up_width"] + widths["dn_width"])
    if not 0 < pulse < 1 / f_ref:
        raise ValueError(f"PFD on-time {pulse:g} s lies outside one reference period")
    folder, _, cpu["pump"] = _run("noise_pump", dict(vtune=vctrl, band=band, code=code), header, netlist, workdir, 600)
    f_on, pump_on = read_spectrum(folder / "noise_pump_on.txt")
    f_off, pump_off = read_spectrum(folder / "noise_pump_off.txt")
    duty = pulse * f_ref
    pump_current = (gated(f_on, pump_on, duty, f_ref, offsets)
                    + gated(f_off, pump_off, 1 - duty, f_ref, offsets)) / FIXTURE_PUMP_OHM ** 2
    folder, _, cpu["filter"] = _run("noise_filter", dict(vtune=vctrl), header, netlist, workdir, 600)
    f_filter, filter_noise = read_spectrum(folder / "noise_filter.txt")
    filter_current = interpolate(f_filter, filter_noise, offsets) / FIXTURE_FILTER_OHM ** 2

    # DIVIDERS AND BUFFERS
    folder, divider_log, cpu["divider"] = _run("noise_divider", {}, header, netlist, workdir, 600)
    figures = spice.figures(divider_log)
    if "tspc_current" not in figures:
        raise ValueError("the divider noise deck printed no tspc_current")

    def white_sigma(name, slew, edge_rate):
        # Only noise at and above half the edge rate is taken for a CML stage. At its balanced
        # point the cross pair makes the low-frequency gain meaningless, and between edges
        # the outputs sit at the rails.
        frequency, psd = read_spectrum(folder / f"noise_{name}.txt")
        return edge_sigma(integrate(frequency, psd, edge_rate / 2, DIVIDER_NOISE_TOP_HZ), slew)

    f_tspc, tspc_psd = read_spectrum(folder / "noise_tspc.txt")
    tspc_white = float(interpolate(f_tspc, tspc_psd, WHITE_REFERENCE_HZ)) / FIXTURE_TSPC_OHM ** 2
    stages = {
        "div_iq": white_sigma("div_iq", slews["d1"], f_iq),
        "cml_div2_first": white_sigma("div1", slews["d2"], f_iq / 2),
        "cml_div2_second": white_sigma("div2", slews["d3"], f_iq / 4),
        "tspc_first": charging_sigma(tspc_white, figures["tspc_current"], vdd / 2 / slews["c480"]),
        "tspc_second": charging_sigma(tspc_white, figures["tspc_current"], vdd / 2 / slews["fb"]),
    }

    # The CML to CMOS stage is a comparator of high gain, so its noise is taken at its input
    # against the input's slew, up to the frequency where its gain falls to one. Its
    # low-frequency part is a slow drift of every edge and is kept as a spectrum.
    f_c2c, c2c = read_noise(folder / "noise_c2c.txt", ("onoise_spectrum", "inoise_spectrum"))
    gain = c2c["onoise_spectrum"] / np.maximum(c2c["inoise_spectrum"], np.finfo(float).tiny)
    if not np.any(gain < 1):
        raise ValueError("the CML to CMOS stage keeps a gain above one over the whole sweep")
    corner = float(f_c2c[np.argmax(gain < 1)])
    input_psd = c2c["inoise_spectrum"] ** 2
    c2c_rate = f_iq / 4
    c2c_slew = slews["d3"]
    stages["cml_to_cmos"] = edge_sigma(integrate(f_c2c, input_psd, c2c_rate / 2, corner), c2c_slew)
    c2c_drift = np.where(offsets < c2c_rate / 2, interpolate(f_c2c, input_psd, offsets), 0.0) / c2c_slew ** 2

    sigma_fb = math.sqrt(sum(value ** 2 for value in stages.values()))
    sigma_buffer = white_sigma("buffer", slews["clk_i"], f_iq)

    # SHAPING AT THE I/Q OUTPUTS
    closed = np.abs(loop.closed_loop(offsets, vctrl)) ** 2
    error = np.abs(loop.error_transfer(offsets, vctrl)) ** 2
    reference = closed / (icp * f_ref) ** 2
    timing = {
        "pump": pump_current * reference,
        "filter_r": filter_current * reference,
        "divider_chain": closed * (np.where(offsets < f_ref / 2, white_edges(sigma_fb, f_ref), 0.0) + c2c_drift),
        "vco": phase_to_timing(vco_phase, f_vco) * error,
        "buffers": np.full(offsets.size, white_edges(sigma_buffer, f_iq)),
    }
    by_source = {name: rms_jitter(offsets, psd) * 1e12 for name, psd in timing.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))

    result = dict(
        note="estimate from .noise at bias points and the ISF from charge kicks; not a simulated random jitter",
        band=band, code=code, vctrl_v=vctrl, f_vco_hz=f_vco, f_iq_hz=f_iq, f_free_hz=f_free,
        amplitude_v=amplitude, icp_a=icp, pfd_offset_s=float(offset), pfd_pulse_s=pulse, jitter_ps=total,
        by_source_ps=by_source, edge_sigma_s=dict(stages, buffer=sigma_buffer, fb=sigma_fb),
        c2c_corner_hz=float(corner), pushing_hz_per_a=pushing, chain_slew_v_per_s=slews,
        isf=dict(theta_rad=theta.tolist(), phase_step_rad=step.tolist(), kick_charge_c=KICK_CHARGE),
        offsets_hz=offsets.tolist(),
        phase_noise_dbc_hz={name: timing_to_dbc(psd, f_iq).tolist() for name, psd in timing.items()},
        cpu_s=cpu)
    (workdir / "phase_noise.json").write_text(json.dumps(result, indent=1))
    return dict(jitter_ps=total, by_source=by_source, cpu_s=sum(cpu.values()))
