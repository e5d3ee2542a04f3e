import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _array(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise ValueError(f"{name} is not strictly increasing at index {index + 1}")
    return array


def _signal(t, v):
    t = _increasing("time", _array("time", t, minimum=2))
    v = _array("signal", v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but the signal has {v.size}")
    return t, v


def _window(t, t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"empty window {t_start:g} .. {t_stop:g}")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:g} .. {t_stop:g} lies outside the data {t[0]:g} .. {t[-1]:g}")
    return t_start, t_stop


# WRDATA FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file into (scale, {name: values}).

    Both layouts are accepted: a scale column before every vector (the default) and
    a single scale column (wr_singlescale). A header line (wr_vecnames) must name
    the vectors in the order given.
    """
    if names is None or isinstance(names, str) or not list(names):
        raise ValueError(f"names must be a non-empty list of vector names, not {names!r}")
    names = list(names)
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or header is not None:
                raise ValueError(f"{path}:{number}: not a numeric line: {line.strip()[:60]!r}") from None
            header = fields
    if not rows:
        raise ValueError(f"{path}: no data")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, the first has {width}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")

    # A paired file of k vectors also has the width of 2k - 1 vectors on one scale;
    # the repeated scale columns tell them apart.
    looks_paired = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, column])
                                          for column in range(2, width, 2))
    if width == 2 * len(names):
        paired = True
    elif width == len(names) + 1 and not (looks_paired and width > 2):
        paired = False
    else:
        raise ValueError(f"{path}: {width} columns do not fit {len(names)} vectors")

    if paired:
        scale = data[:, 0]
        columns = data[:, 1::2]
        if not np.array_equal(data[:, 0::2], np.repeat(scale[:, None], len(names), axis=1)):
            raise ValueError(f"{path}: the scale columns disagree")
    else:
        scale = data[:, 0]
        columns = data[:, 1:]
    if header is not None:
        found = header[1::2] if paired else header[1:]
        if [name.lower() for name in found] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header names {found} where {names} were expected")
    _increasing(f"{path}: scale", scale)
    return scale, {name: columns[:, index] for index, name in enumerate(names)}


# EDGES AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _signal(t, v)
    level = _number("level", level)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency from the rising crossings inside the window."""
    t, v = _signal(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level:g} in the window, needs 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_error_ppm(t, v, level, f_target, t_start, t_stop):
    f_target = _number("f_target", f_target)
    if f_target <= 0:
        raise ValueError(f"f_target must be positive, not {f_target:g}")
    return (frequency(t, v, level, t_start, t_stop) - f_target) / f_target * 1e6


def phase_error(ref_edges, fb_edges):
    """For every reference edge, the nearest feedback edge minus it (positive = fb late).

    Window the edges first: a reference edge with no feedback edge near it gets a
    large error, which is what a missing feedback edge should give.
    """
    ref = _increasing("reference edges", _array("reference edges", ref_edges))
    fb = _increasing("feedback edges", _array("feedback edges", fb_edges))
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


# DUTY CYCLE AND I/Q

def duty(t, v, level, window):
    """High fraction over the whole periods between the first and last rising crossing."""
    t, v = _signal(t, v)
    if window is None or len(window) != 2:
        raise ValueError(f"window must be (t_start, t_stop), not {window!r}")
    t_start, t_stop = _window(t, *window)
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings of {level:g} in the window, needs 2")
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def iq_spacing_error(t_i, t_q, period):
    """Delay from every I rising edge to the next Q rising edge, minus a quarter period.

    Q lagging I by a quarter period gives 0; a swapped pair gives half a period.
    I edges with no Q edge after them are left out.
    """
    edges_i = _increasing("I edges", _array("I edges", t_i))
    edges_q = _increasing("Q edges", _array("Q edges", t_q))
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    following = np.searchsorted(edges_q, edges_i, side="right")
    keep = following < edges_q.size
    if not np.any(keep):
        raise ValueError("no Q edge follows any I edge")
    return edges_q[following[keep]] - edges_i[keep] - period / 4


# SUPPLY AND SUMMARY

def supply_power(t, i, vdd, t_start, t_stop):
    """Mean power drawn from a supply source over the window, in W.

    ngspice counts a source's current positive into its positive terminal, so a
    source feeding a load reads negative and the sign is flipped here.
    """
    t, i = _signal(t, i)
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd:g}")
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    current = np.concatenate([[np.interp(t_start, t, i)], i[inside], [np.interp(t_stop, t, i)]])
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))
    return float(-vdd * charge / (t_stop - t_start))


def worst(values, key=abs):
    """The value with the largest key; the first one wins a tie."""
    if values is None or isinstance(values, (dict, str, bytes)):
        raise ValueError(f"values must be a sequence of numbers, not {values!r}")
    try:
        flat = np.ravel(values)
    except ValueError:
        raise ValueError("values are ragged") from None
    array = _array("values", flat)
    scores = [_number("key of a value", key(value)) for value in array]
    return float(array[int(np.argmax(scores))])


# WHOLE PERIODS

def _edges_in(t, v, level, edge, window):
    t_start, t_stop = _window(t, *window)
    edges = crossings(t, v, level, edge)
    return edges[(edges >= t_start) & (edges <= t_stop)]


def _check_window(window):
    if window is None or isinstance(window, str) or len(window) != 2:
        raise ValueError(f"window must be (t_start, t_stop), not {window!r}")
    return window


def period_mean(t, v, window, level=0.0):
    """Mean of v over the whole periods between its first and last rising crossing in the window."""
    t, v = _signal(t, v)
    level = _number("level", level)
    rises = _edges_in(t, v, level, "rise", _check_window(window))
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings of {level:g} in the window, needs 2")
    inside = (t > rises[0]) & (t < rises[-1])
    times = np.concatenate([[rises[0]], t[inside], [rises[-1]]])
    values = np.concatenate([[np.interp(rises[0], t, v)], v[inside], [np.interp(rises[-1], t, v)]])
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return float(area / (rises[-1] - rises[0]))


def iq_spacing(t, v_i, v_q, period, window, level=0.0):
    """Rising and falling I-to-Q spacing errors, (rise, fall), each a mean over the whole periods.

    For every I edge of a whole period in the window, the next Q edge of the same direction must
    come before the next I edge of that direction; its delay minus a quarter period is averaged.
    Q lagging I by a quarter period gives 0 and a swapped pair about half a period.
    """
    t, v_i = _signal(t, v_i)
    _, v_q = _signal(t, v_q)
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    window = _check_window(window)
    errors = []
    for edge in ("rise", "fall"):
        edges_i = _edges_in(t, v_i, level, edge, window)
        edges_q = crossings(t, v_q, level, edge)
        if edges_i.size < 2:
            raise ValueError(f"{edges_i.size} I {edge} crossings in the window, needs 2")
        starts = edges_i[:-1]
        following = np.searchsorted(edges_q, starts, side="right")
        if np.any(following >= edges_q.size):
            raise ValueError(f"an I {edge} edge has no Q {edge} edge after it")
        delays = edges_q[following] - starts
        if np.any(delays >= np.diff(edges_i)):
            raise ValueError(f"a whole period holds no Q {edge} edge")
        errors.append(float(np.mean(delays) - period / 4))
    return tuple(errors)


def check_division(t, v, period, window, name="output", tolerance=0.005, level=0.0):
    """Fail unless v runs at 1/period within the tolerance over the window.

    A divider that has fallen out of lock runs free at its own rate, and its spacing and duty
    would otherwise pass for figures.
    """
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period:g}")
    rate = frequency(t, v, level, *_check_window(window))
    if abs(rate * period - 1) > tolerance:
        raise ValueError(f"{name} runs at {rate / 1e9:.4g} GHz, not {1 / period / 1e9:.4g} GHz: "
                         "the divider does not divide")
    return rate
