import math
from pathlib import Path

import numpy as np


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has a non-finite value")
    return array


def _whole(value, name, least=0):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise ValueError(f"{name} must be an integer, got {value!r}") from None
    if whole != value or whole < least:
        raise ValueError(f"{name} must be an integer >= {least}, got {value!r}")
    return whole


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header without data")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(row)

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Return the interpolated times where v crosses level on the given edge."""
    t = _finite_array(t, "t")
    v = _finite_array(v, "v")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points, v has {len(v)}")
    if len(t) < 2:
        raise ValueError("need at least 2 points")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t is not strictly increasing")
    if not math.isfinite(level):
        raise ValueError(f"level is not finite: {level}")

    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, cycles, skip=0):
    """Return the mean frequency over whole periods between rising crossings."""
    cycles = _whole(cycles, "cycles", least=1)
    skip = _whole(skip, "skip")

    rises = crossings(t, v, level, "rise")
    if len(rises) < skip + cycles + 1:
        raise ValueError(f"{len(rises)} rising crossings, need {skip + cycles + 1}")
    return edge_frequency(rises[skip:skip + cycles + 1])


def edge_frequency(edges):
    """Return the mean frequency over the whole periods between the first and the last edge."""
    edges = _finite_array(edges, "edges")
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} edges, need 2 or more")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_edges(t, v, level, start, stop):
    """Return the number of rising crossings with start <= time < stop."""
    if not stop > start:
        raise ValueError(f"stop {stop} is not after start {start}")
    rises = crossings(t, v, level, "rise")
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


# SENSITIVITY

def count_slope_pct_per_mv(count0, count1, shift_mv):
    """Return the count change in %/mV between zero shift and shift_mv."""
    count0 = _positive(count0, "count0")
    count1 = _positive(count1, "count1")
    shift_mv = _positive(shift_mv, "shift_mv")
    return 100 * math.log(count0 / count1) / shift_mv


def local_slopes(shifts_mv, freqs):
    """Return the frequency slope in %/mV of every adjacent pair of points."""
    shifts = _finite_array(shifts_mv, "shifts_mv")
    freqs = _finite_array(freqs, "freqs")
    if len(shifts) != len(freqs):
        raise ValueError(f"{len(shifts)} shifts, {len(freqs)} frequencies")
    if len(shifts) < 2:
        raise ValueError("need at least 2 points")
    if not np.all(np.diff(shifts) > 0):
        raise ValueError("shifts are not strictly increasing")
    if not np.all(freqs > 0):
        raise ValueError("frequencies must be positive")
    return -100 * np.diff(np.log(freqs)) / np.diff(shifts)


def equivalent_shift_mv(f_ref, f, slope_pct_per_mv):
    """Return the threshold shift in mV that explains f against f_ref."""
    f_ref = _positive(f_ref, "f_ref")
    f = _positive(f, "f")
    slope = _positive(slope_pct_per_mv, "slope_pct_per_mv")
    return 100 * abs(math.log(f / f_ref)) / slope


# TRIM CODE

def code_at_target(codes, freqs, target):
    """Return the real code where the log-log interpolated frequency meets target."""
    codes = _finite_array(codes, "codes")
    freqs = _finite_array(freqs, "freqs")
    target = _positive(target, "target")
    if len(codes) != len(freqs):
        raise ValueError(f"{len(codes)} codes, {len(freqs)} frequencies")
    if len(codes) < 2:
        raise ValueError("need at least 2 points")
    if not np.all((codes > 0) & (codes == np.round(codes))):
        raise ValueError("codes must be positive integers")
    if not np.all(np.diff(codes) > 0):
        raise ValueError("codes are not strictly increasing")
    if not np.all(freqs > 0):
        raise ValueError("frequencies must be positive")
    if not np.all(np.diff(freqs) > 0):
        raise ValueError("frequencies do not increase strictly with code")

    log_codes = np.log(codes)
    log_freqs = np.log(freqs)
    x = math.log(target)

    # Targets off either end use the end segment
    segment = int(np.clip(np.searchsorted(log_freqs, x) - 1, 0, len(codes) - 2))
    slope = (log_codes[segment + 1] - log_codes[segment]) / (log_freqs[segment + 1] - log_freqs[segment])
    return float(np.exp(log_codes[segment] + (x - log_freqs[segment]) * slope))


def current_at_target(currents, freqs, target, reach=0.5):
    """Return the ring current where the log-log line through two runs meets the target frequency.

    A target outside the two runs is extrapolated by at most reach times their span in ln f.
    """
    currents = _finite_array(currents, "currents")
    freqs = _finite_array(freqs, "freqs")
    target = _positive(target, "target")
    reach = float(reach)
    if not (math.isfinite(reach) and reach >= 0):
        raise ValueError(f"reach must be finite and not negative, got {reach}")
    if len(currents) != 2 or len(freqs) != 2:
        raise ValueError(f"need 2 runs, got {len(currents)} currents and {len(freqs)} frequencies")
    if not (np.all(currents > 0) and np.all(freqs > 0)):
        raise ValueError("currents and frequencies must be positive")
    order = np.argsort(currents)
    log_i, log_f = np.log(currents[order]), np.log(freqs[order])
    if not (log_i[1] > log_i[0] and log_f[1] > log_f[0]):
        raise ValueError("the frequency must rise with a distinct, higher current")

    x = math.log(target)
    span = log_f[1] - log_f[0]
    beyond = max(log_f[0] - x, x - log_f[1], 0.0)
    if beyond > reach * span:
        raise ValueError(f"target {target:.4g} Hz lies {beyond / span:.2f} spans outside the runs "
                         f"({freqs.min():.4g} to {freqs.max():.4g} Hz)")
    return float(np.exp(log_i[0] + (x - log_f[0]) * (log_i[1] - log_i[0]) / span))


def code_at_current(codes, currents, current):
    """Return the real code where the current, linear between the given codes, meets current."""
    codes = _finite_array(codes, "codes")
    currents = _finite_array(currents, "currents")
    current = float(current)
    if len(codes) != len(currents):
        raise ValueError(f"{len(codes)} codes, {len(currents)} currents")
    if len(codes) < 2:
        raise ValueError("need at least 2 points")
    if not np.all((codes >= 0) & (codes == np.round(codes))):
        raise ValueError("codes must be integers from 0")
    if not np.all(np.diff(codes) > 0):
        raise ValueError("codes are not strictly increasing")
    if not np.all(np.diff(currents) > 0):
        raise ValueError("currents do not increase strictly with code")
    if not currents[0] <= current <= currents[-1]:
        raise ValueError(f"current {current:.4g} A is outside {currents[0]:.4g} to {currents[-1]:.4g} A "
                         f"of codes {int(codes[0])} to {int(codes[-1])}")
    return float(np.interp(current, currents, codes))


def spare_codes(code, top=63):
    """Return the codes left between code and the nearer end of 0..top."""
    code = float(code)
    if not math.isfinite(code):
        raise ValueError(f"code is not finite: {code}")
    return min(code, top - code)


# OPERATING POINT

def gm_over_id_ut(gms, drains, temp_c):
    """Return the summed gm over the summed |id| of parallel devices, times kT/q at temp_c."""
    gms = _finite_array(gms, "gms")
    drains = _finite_array(drains, "drains")
    if len(gms) != len(drains) or len(gms) == 0:
        raise ValueError(f"{len(gms)} gm values, {len(drains)} drain currents")
    if not np.all(gms > 0):
        raise ValueError("gm must be positive")
    current = float(np.sum(np.abs(drains)))
    if not current > 0:
        raise ValueError("the devices carry no current")
    kelvin = float(temp_c) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c} C is not physical")
    return float(np.sum(gms)) / current * 8.617333e-5 * kelvin


# DAC STEPS

def _lsb(currents):
    currents = _finite_array(currents, "currents")
    if len(currents) != 64:
        raise ValueError(f"need 64 currents for codes 0..63, got {len(currents)}")
    if not currents[63] > currents[0]:
        raise ValueError("current at code 63 is not above code 0")
    return currents, (currents[63] - currents[0]) / 63


def least_step_lsb(currents):
    """Return the smallest code-to-code current step in LSB."""
    currents, lsb = _lsb(currents)
    return float(np.min(np.diff(currents)) / lsb)


def step_lsb(currents, code):
    """Return the current step from code to code + 1 in LSB."""
    currents, lsb = _lsb(currents)
    code = _whole(code, "code")
    if code > 62:
        raise ValueError(f"code must be in 0..62, got {code}")
    return float((currents[code + 1] - currents[code]) / lsb)


# COUNTER CHECK

def count_error(count, edges):
    """Return the absolute difference between a counter value and the edges counted."""
    return abs(_whole(count, "count") - _whole(edges, "edges"))
