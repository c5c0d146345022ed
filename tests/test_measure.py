"""Measurement library tests"""

import math
import pathlib

import numpy as np
import pytest

from hmix import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "measure"


# wrdata files

def test_read_wrdata_columns():
    time, columns = measure.read_wrdata(CASES / "two_channels.dat")
    assert list(columns) == ["out_i", "out_q", "v(rf_in)"]
    np.testing.assert_array_equal(time, [0.0, 1e-9, 2.5e-9])
    np.testing.assert_array_equal(columns["out_i"], [1.0, 1.5, 2.0])
    np.testing.assert_array_equal(columns["out_q"], [-0.25, -0.5, 0.75])
    np.testing.assert_array_equal(columns["v(rf_in)"], [0.0, 2e-3, -4e-3])


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "cannot read"),
    ("empty.dat", "empty"),
    ("header_only.dat", "no data"),
    ("short_row.dat", "short_row.dat:3: 2 values"),
    ("text_value.dat", "not a number"),
    ("nan_value.dat", "NaN"),
    ("two_scales.dat", "wr_singlescale"),
    ("no_names.dat", "wr_vecnames"),
])
def test_read_wrdata_rejects(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name)


# Resampling

def test_resample_linear_segments():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    level = np.array([0.0, 2.0, 1.0, 6.0])
    grid, values = measure.resample(time, level, 0.5, 0.5, 3.0)
    np.testing.assert_allclose(grid, [0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    np.testing.assert_allclose(values, [1.0, 2.0, 1.0, 2.0, 3.0, 4.0])


def test_resample_rejects_window_outside():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.resample(time, time, 0.1, 0.5, 1.5)
    with pytest.raises(ValueError, match="not in order"):
        measure.resample(time[::-1], time, 0.1, 0.0, 1.0)


# Tone fit

def test_tone_fit_two_tones():
    time = np.arange(0.0, 1.37e-6, 0.5e-9)
    signal = (1.25 + 0.3 * np.cos(2 * np.pi * 1e6 * time + 0.7)
              + 0.02 * np.cos(2 * np.pi * 3e6 * time - 2.1))
    offset, amplitudes, phases = measure.tone_fit(time, signal, [1e6, 3e6])
    assert offset == pytest.approx(1.25, abs=1e-6)
    np.testing.assert_allclose(amplitudes, [0.3, 0.02], atol=1e-6)
    np.testing.assert_allclose(phases, [0.7, -2.1], atol=1e-6)


def test_tone_fit_sine_phase_and_order():
    time = np.linspace(10e-9, 70e-9, 601)
    signal = 0.5 * np.sin(2 * np.pi * 50e6 * time) + 0.1 * np.cos(2 * np.pi * 20e6 * time)
    offset, amplitudes, phases = measure.tone_fit(time, signal, [50e6, 20e6])
    assert offset == pytest.approx(0.0, abs=1e-9)
    np.testing.assert_allclose(amplitudes, [0.5, 0.1], atol=1e-9)
    np.testing.assert_allclose(phases, [-np.pi / 2, 0.0], atol=1e-9)


def test_tone_fit_zero_frequency_is_the_offset():
    time = np.linspace(0.0, 2e-6, 2001)
    signal = -0.4 + 0.2 * np.cos(2 * np.pi * 1e6 * time)
    offset, amplitudes, phases = measure.tone_fit(time, signal, [0.0, 1e6])
    assert offset == pytest.approx(-0.4)
    np.testing.assert_allclose(amplitudes, [0.4, 0.2], atol=1e-9)
    assert phases[0] == pytest.approx(np.pi)


def test_tone_fit_rejects_short_window_and_nan():
    time = np.linspace(0.0, 0.9e-6, 901)
    signal = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError, match="less than one period"):
        measure.tone_fit(time, signal, [1e6, 3e6])
    time = np.linspace(0.0, 2e-6, 2001)
    signal = np.cos(2 * np.pi * 1e6 * time)
    signal[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.tone_fit(time, signal, [1e6])


# Power and intercepts

def test_available_power():
    assert measure.emf_from_dbm(-30.0) == pytest.approx(math.sqrt(8e-4), rel=1e-12)
    assert measure.emf_from_dbm(0.0, 50.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert measure.dbm_from_emf(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm_from_emf(measure.emf_from_dbm(-6.0)) == pytest.approx(-6.0, abs=1e-12)


def test_iip3_by_hand():
    # 0.5 V over 5 mV is 40 dB, half of it above -30 dBm
    assert measure.iip3_dbm(-30.0, 0.5, 0.005) == pytest.approx(-10.0, abs=1e-12)
    assert measure.iip3_dbm(-20.0, 0.1, 0.01) == pytest.approx(-10.0, abs=1e-12)
    with pytest.raises(ValueError):
        measure.iip3_dbm(-30.0, 0.5, 0.0)


def test_iip2_by_hand():
    # 0.2 V over twice 10 uV is 80 dB above -30 dBm, whatever the sign of the shift
    assert measure.iip2_dbm(-30.0, 0.2, 10e-6) == pytest.approx(50.0, abs=1e-12)
    assert measure.iip2_dbm(-30.0, 0.2, -10e-6) == pytest.approx(50.0, abs=1e-12)
    assert measure.iip2_dbm(-30.0, 0.1, 24e-6) == pytest.approx(-30.0 + 20 * math.log10(0.1 / 48e-6))
    with pytest.raises(ValueError, match="nonzero"):
        measure.iip2_dbm(-30.0, 0.2, 0.0)


def test_gain():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


# Phase

@pytest.mark.parametrize("a_deg, b_deg, expected", [
    (90.0, 0.0, 90.0),
    (0.0, 90.0, -90.0),
    (-170.0, 170.0, 20.0),
    (170.0, -170.0, -20.0),
    (190.0, 0.0, -170.0),
    (180.0, 0.0, 180.0),
    (0.0, 180.0, 180.0),
    (540.0, 0.0, 180.0),
    (-45.0, 315.0, 0.0),
])
def test_phase_difference(a_deg, b_deg, expected):
    result = measure.phase_difference_deg(math.radians(a_deg), math.radians(b_deg))
    assert result == pytest.approx(expected, abs=1e-9)
    assert -180.0 < result <= 180.0


# Trim code search

def test_null_code_both_orders():
    assert measure.null_code(2, 3e-6, 6, -1e-6) == pytest.approx((5.0, 5))
    assert measure.null_code(6, -1e-6, 2, 3e-6) == pytest.approx((5.0, 5))
    fraction, code = measure.null_code(0, -2.2e-6, 7, 1.3e-6)
    assert fraction == pytest.approx(4.4)
    assert code == 4


def test_null_code_clamps():
    assert measure.null_code(0, 1.0, 7, 2.0) == (0, 0)
    assert measure.null_code(0, -2.0, 7, -1.0) == (7, 7)
    assert measure.null_code(2, 2.0, 3, 3.0, low=1, high=6) == (1, 1)


def test_null_code_rejects_equal_shifts():
    with pytest.raises(ValueError, match="equal shifts"):
        measure.null_code(1, 5e-6, 6, 5e-6)


# Worst of several figures

def test_worst_both_orders():
    assert measure.worst([3.0, -1.0], "min") == -1.0
    assert measure.worst([-1.0, 3.0], "min") == -1.0
    assert measure.worst([3.0, -1.0], "max") == 3.0
    assert measure.worst([-1.0, 3.0], "max") == 3.0
    assert measure.worst([0.2, 0.7, 0.1], "max") == 0.7


def test_worst_rejects():
    with pytest.raises(ValueError, match="no figures"):
        measure.worst([], "max")
    with pytest.raises(ValueError, match="NaN"):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(ValueError, match="sense"):
        measure.worst([1.0], "largest")


# Mean over whole periods

def test_mean_over_periods_drops_the_partial_period():
    period = 50e-9
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 400e-9], rng.uniform(0.0, 400e-9, 40000)]))
    level = 0.5 + np.sin(2 * np.pi * time / period) + 0.3 * np.cos(4 * np.pi * time / period + 1.0)
    # 2.7 periods from 13 ns: the whole two average to 0.5, the full window would not
    mean = measure.mean_over_periods(time, level, period, 13e-9, 13e-9 + 2.7 * period)
    assert mean == pytest.approx(0.5, abs=1e-6)


def test_mean_over_periods_of_a_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert measure.mean_over_periods(time, 2.0 * time, 2.0, 1.0, 6.5) == pytest.approx(6.0)


def test_mean_over_periods_rejects_short_window():
    time = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(ValueError, match="less than one period"):
        measure.mean_over_periods(time, np.ones_like(time), 50e-9, 0.0, 40e-9)


# Paired shift

def test_paired_shift_recovers_a_shift_under_drift():
    time = np.arange(0.0, 200e-9 + 1e-15, 10e-12)
    drift = 1.9 + 2.4e-6 * time / 800e-9
    beat = 0.08 * np.cos(2 * np.pi * 20e6 * time + 0.3)
    shift = measure.paired_shift(time, drift + beat + 13.4e-6, time, drift, 50e-9, 50e-9, 100e-9)
    assert shift == pytest.approx(13.4e-6, abs=0.01e-6)
    shift = measure.paired_shift(time, drift + beat - 13.4e-6, time, drift, 50e-9, 50e-9, 100e-9)
    assert shift == pytest.approx(-13.4e-6, abs=0.01e-6)


def test_paired_shift_refuses_two_grids():
    time = np.arange(0.0, 200e-9 + 1e-15, 10e-12)
    other = time.copy()
    other[5000] += 3e-12
    with pytest.raises(ValueError, match="different time points"):
        measure.paired_shift(time, time * 0, other, time * 0, 50e-9, 50e-9, 100e-9)
    with pytest.raises(ValueError, match="not one grid"):
        measure.paired_shift(time, time * 0, time[:-1], time[:-1] * 0, 50e-9, 50e-9, 100e-9)


def test_paired_shift_refuses_a_short_record():
    time = np.arange(0.0, 80e-9, 10e-12)
    with pytest.raises(ValueError, match="outside"):
        measure.paired_shift(time, time * 0, time, time * 0, 50e-9, 50e-9, 100e-9)


def test_paired_shift_refuses_a_garbled_trace():
    time = np.arange(0.0, 200e-9, 10e-12)
    trace = np.zeros_like(time)
    trace[6000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.paired_shift(time, trace, time, time * 0, 50e-9, 50e-9, 100e-9)


def test_paired_shift_takes_breakpoints_a_few_femtoseconds_apart():
    time = np.arange(0.0, 200e-9 + 1e-15, 10e-12)
    other = time.copy()
    other[16037] += 2e-15
    shift = measure.paired_shift(time, time * 0 + 5e-6, other, time * 0, 50e-9, 50e-9, 100e-9)
    assert shift == pytest.approx(5e-6)


def test_window_fit_keeps_the_amplitude_of_a_fast_tone():
    time = np.arange(0, 20e-9, 20e-12)
    wave = 0.02 * np.cos(2 * np.pi * 2.441e9 * time + 0.4)
    found = measure.window_fit(time, wave, [2.441e9], 2e-9, 18e-9)
    assert found.amplitudes[0] == pytest.approx(0.02, rel=1e-6)
    grid, resampled = measure.resample(time, wave, 5e-12, 2e-9, 18e-9)
    assert measure.tone_fit(grid, resampled, [2.441e9]).amplitudes[0] < 0.0199


def test_window_fit_refuses_window_outside_the_waveform():
    time = np.arange(0, 20e-9, 20e-12)
    with pytest.raises(ValueError):
        measure.window_fit(time, np.zeros_like(time), [2.441e9], 2e-9, 30e-9)
