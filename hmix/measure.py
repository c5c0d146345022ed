"""Waveform measurements for the benches."""

import math
import pathlib
from typing import NamedTuple

import numpy as np


class ToneFit(NamedTuple):
    offset: float
    amplitudes: np.ndarray
    phases: np.ndarray


def read_wrdata(path):
    """Scale and named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the wrdata file ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the wrdata file is empty")

    # Check the header
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}; write the file with 'set wr_singlescale'")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: the first line holds numbers, not names; write the file with 'set wr_vecnames'")
    if len(lines) < 2:
        raise ValueError(f"{path}: the wrdata file has a header but no data")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values where the header names {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a value is not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the file holds NaN or infinite values")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index > 0}


def resample(t, y, step, start, stop):
    """Linear interpolation of y(t) onto start, start + step, ... up to stop."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("resample needs two arrays of equal length, at least two points each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("resample: the waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("resample: the time points are not in order")
    if not step > 0 or not stop > start:
        raise ValueError(f"resample: bad grid, step {step}, start {start}, stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"resample: window {start:g} to {stop:g} outside the waveform's {t[0]:g} to {t[-1]:g}")

    # Allow for rounding so that stop itself is kept when it lies on the grid
    count = int(math.floor((stop - start) / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)
    grid[-1] = min(grid[-1], stop)
    return grid, np.interp(grid, t, y)


def tone_fit(t, y, freqs):
    """Least-squares offset, amplitudes and phases (A cos(2 pi f t + phi)) at known frequencies."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if t.shape != y.shape or t.ndim != 1:
        raise ValueError("tone_fit needs two arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y)) and np.all(np.isfinite(freqs))):
        raise ValueError("tone_fit: NaN or infinite value in the waveform or the frequencies")
    if freqs.size == 0 or np.any(freqs < 0):
        raise ValueError(f"tone_fit: frequencies must be given and not negative: {freqs}")
    tones = freqs[freqs > 0]
    if tones.size == 0:
        raise ValueError("tone_fit: no nonzero frequency to fit")
    if np.unique(tones).size != tones.size:
        raise ValueError(f"tone_fit: repeated frequency in {freqs}")
    if t.size < 2 * tones.size + 1:
        raise ValueError(f"tone_fit: {t.size} points cannot fit {tones.size} tones and an offset")
    span = t[-1] - t[0]
    if span * tones.min() < 1 - 1e-9:
        raise ValueError(f"tone_fit: the window of {span:g} s holds less than one period of {tones.min():g} Hz")

    # Solve for the offset and the cosine and sine terms
    angles = 2 * np.pi * np.outer(t, tones)
    matrix = np.hstack([np.ones((t.size, 1)), np.cos(angles), np.sin(angles)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("tone_fit: the tones cannot be told apart in this window")
    offset = float(solution[0])
    cosine = solution[1:1 + tones.size]
    sine = solution[1 + tones.size:]

    # Report every requested frequency, a zero one as the offset
    amplitudes = np.empty(freqs.size)
    phases = np.empty(freqs.size)
    positions = {frequency: index for index, frequency in enumerate(tones)}
    for index, frequency in enumerate(freqs):
        if frequency == 0:
            amplitudes[index] = abs(offset)
            phases[index] = 0.0 if offset >= 0 else np.pi
        else:
            k = positions[frequency]
            amplitudes[index] = math.hypot(cosine[k], sine[k])
            phases[index] = math.atan2(-sine[k], cosine[k])
    return ToneFit(offset, amplitudes, phases)


def window_fit(t, y, freqs, start, stop):
    """tone_fit on the waveform's own points from start to stop, for tones too fast to resample.

    Linear interpolation onto a finer grid takes 0.8% off a 2.44 GHz tone sampled every 20 ps.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise ValueError("window_fit needs two arrays of equal length")
    if not (t.size and start >= t[0] and stop <= t[-1] and stop > start):
        raise ValueError(f"window_fit: window {start:g} to {stop:g} outside the waveform")
    inside = (t >= start) & (t <= stop)
    return tone_fit(t[inside], y[inside], freqs)


def dbm_from_emf(v_emf_peak, r_source=100.0):
    """Available power in dBm of a source with peak emf v_emf_peak and total resistance r_source."""
    if not v_emf_peak > 0 or not r_source > 0:
        raise ValueError(f"dbm_from_emf: emf {v_emf_peak} and resistance {r_source} must be positive")
    return 10 * math.log10(v_emf_peak ** 2 / (8 * r_source) / 1e-3)


def emf_from_dbm(p_dbm, r_source=100.0):
    """Peak emf of a source of total resistance r_source that makes p_dbm available."""
    if not math.isfinite(p_dbm) or not r_source > 0:
        raise ValueError(f"emf_from_dbm: power {p_dbm} or resistance {r_source} is not usable")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def _positive(name, **values):
    for label, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: {label} must be positive and finite, got {value}")


def iip3_dbm(p_in_dbm, a_fund, a_im3):
    """Input IP3 from the fundamental and third-order amplitudes at input power p_in_dbm."""
    _positive("iip3_dbm", a_fund=a_fund, a_im3=a_im3)
    return p_in_dbm + 20 * math.log10(a_fund / a_im3) / 2


def iip2_dbm(p_in_dbm, a_fund, dv_dc):
    """Two-tone-equivalent IIP2 from the DC shift under one tone, which is half the two-tone product."""
    _positive("iip2_dbm", a_fund=a_fund)
    if not math.isfinite(dv_dc) or dv_dc == 0:
        raise ValueError(f"iip2_dbm: the DC shift must be nonzero and finite, got {dv_dc}")
    return p_in_dbm + 20 * math.log10(a_fund / (2 * abs(dv_dc)))


def phase_difference_deg(phase_a, phase_b):
    """phase_a - phase_b in degrees, wrapped into (-180, 180]."""
    if not (math.isfinite(phase_a) and math.isfinite(phase_b)):
        raise ValueError(f"phase_difference_deg: phases {phase_a} and {phase_b} must be finite")
    difference = math.degrees(phase_a - phase_b)
    return difference - 360.0 * math.ceil((difference - 180.0) / 360.0)


def gain_db(a_out, a_in):
    _positive("gain_db", a_out=a_out, a_in=a_in)
    return 20 * math.log10(a_out / a_in)


def null_code(code_a, shift_a, code_b, shift_b, low=0, high=7):
    """Code where the shift interpolates to zero, clamped to [low, high], and the nearest whole code."""
    for label, value in (("code_a", code_a), ("shift_a", shift_a), ("code_b", code_b), ("shift_b", shift_b)):
        if not math.isfinite(value):
            raise ValueError(f"null_code: {label} is {value}")
    if shift_a == shift_b:
        raise ValueError(f"null_code: equal shifts ({shift_a}) at codes {code_a} and {code_b} give no slope")
    if code_a == code_b:
        raise ValueError(f"null_code: both shifts were taken at code {code_a}")
    fraction = code_a - shift_a * (code_b - code_a) / (shift_b - shift_a)
    fraction = min(max(fraction, low), high)
    return fraction, int(math.floor(fraction + 0.5))


def worst(values, sense):
    """The smallest (sense "min") or largest (sense "max") of several figures."""
    if sense not in ("min", "max"):
        raise ValueError(f"worst: sense must be 'min' or 'max', got {sense!r}")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("worst: no figures given")
    if any(math.isnan(value) for value in values):
        raise ValueError(f"worst: NaN among the figures {values}")
    return min(values) if sense == "min" else max(values)


def mean_over_periods(t, y, period, start, stop):
    """Mean of y over the most whole periods that fit from start on, trapezoid on the given points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("mean_over_periods needs two arrays of equal length, at least two points each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("mean_over_periods: the waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("mean_over_periods: the time points are not in order")
    if not period > 0:
        raise ValueError(f"mean_over_periods: period must be positive, got {period}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"mean_over_periods: window {start:g} to {stop:g} outside the waveform's {t[0]:g} to {t[-1]:g}")
    count = int(math.floor((stop - start) / period * (1 + 1e-12)))
    if count < 1:
        raise ValueError(f"mean_over_periods: the window {start:g} to {stop:g} holds less than one period of {period:g} s")

    # Integrate over the whole periods with interpolated ends
    end = start + count * period
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    levels = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]])
    return float(np.trapezoid(levels, times) / (end - start))


def paired_shift(time_on, trace_on, time_off, trace_off, period, start, stop):
    """Mean of (toned - untoned) over whole periods, for two runs that must share one time grid.

    A toned and an untoned run cancel their integration error and their drift only point by point, so a pair
    whose grids differ is refused rather than interpolated.
    """
    time_on = np.asarray(time_on, dtype=float)
    time_off = np.asarray(time_off, dtype=float)
    if time_on.shape != time_off.shape:
        raise ValueError(f"paired_shift: the runs have {time_on.size} and {time_off.size} time points, not one grid")
    if time_on.size < 2:
        raise ValueError("paired_shift: a run holds fewer than two time points")
    if not np.all(np.diff(time_on) > 0):
        raise ValueError("paired_shift: the time points are not strictly in order")

    # Breakpoints may land a few femtoseconds apart in the two runs, so compare against the usual step
    if np.max(np.abs(time_on - time_off)) > 1e-3 * float(np.median(np.diff(time_on))):
        raise ValueError("paired_shift: the toned and untoned runs took different time points")
    difference = np.asarray(trace_on, dtype=float) - np.asarray(trace_off, dtype=float)
    return mean_over_periods(time_on, difference, period, start, stop)
