"""Model fit and record readings against known answers."""

import math

import numpy as np
import pytest

from hmix import model, records

LO = model.LO_HZ


def lines(a1, a3, phase_deg, cm, lo_phase=0.3, start=40e-9, stop=75e-9, step=2e-12):
    time = np.arange(start, stop, step)
    angle = 2 * math.pi * LO * time + lo_phase + math.radians(phase_deg)
    side = a1 * np.cos(angle) + a3 * np.cos(3 * angle)
    return time, cm + side, cm - side, np.cos(2 * math.pi * LO * time + lo_phase)


@pytest.mark.parametrize("phase", [-61.4, 164.9, 20.0])
def test_limiter_fit_known_answer(phase):
    time, line_p, line_n, lo = lines(0.17, -0.003, phase, 1.81)
    found = model.limiter_fit(time, line_p, line_n, lo)
    assert found["a1"] == pytest.approx(0.17, rel=1e-3)
    assert found["a3"] == pytest.approx(-0.003, abs=2e-5)
    assert found["ph"] == pytest.approx(phase, abs=0.05)
    assert found["cm"] == pytest.approx(1.81, abs=1e-5)


def test_limiter_fit_swapped_lines_turn_the_phase():
    time, line_p, line_n, lo = lines(0.17, 0.0, 30.0, 1.8)
    found = model.limiter_fit(time, line_n, line_p, lo)
    assert math.remainder(found["ph"] - 30.0 - 180.0, 360.0) == pytest.approx(0.0, abs=0.05)


def test_limiter_fit_refuses_garbled_waveform():
    time, line_p, line_n, lo = lines(0.17, 0.0, 30.0, 1.8)
    line_p[100] = math.nan
    with pytest.raises(ValueError):
        model.limiter_fit(time, line_p, line_n, lo)


def params(cm_high=1.80, cm_low=1.80):
    values = {"vq": 0.0285}
    for k, phase in zip((1, 2, 3, 4), (-22.5, -67.5, -112.5, -157.5)):
        values.update({f"a1_{k}": 0.17, f"a3_{k}": 0.0, f"ph_{k}": phase,
                       f"cm_{k}": cm_high if k in (1, 4) else cm_low})
    return values


def test_switching_balanced_has_no_dc_part():
    dc, first = model.switching_terms(params(), "i")
    assert dc == pytest.approx(0.0, abs=1e-9)

    # Hard switching approaches the square wave's 4 / pi, soft switching stays below it
    assert 1.0 < first < 4 / math.pi


def test_switching_dc_part_follows_the_line_offset_in_both_orders():
    up, _ = model.switching_terms(params(1.82, 1.78), "i")
    down, _ = model.switching_terms(params(1.78, 1.82), "i")
    assert up > 0.1
    assert down == pytest.approx(-up, rel=1e-9)


def write_columns(path, names, time, traces):
    np.savetxt(path, np.column_stack([time, *traces]), header=" ".join(["time", *names]), comments="", fmt="%.15e")


def test_gain_of_known_answer(tmp_path):
    time = np.arange(0, 1.06e-6, 20e-12)
    rf = 0.02 * np.cos(2 * math.pi * model.GAIN_RF_HZ * time)
    out_i = 0.06 * np.cos(2 * math.pi * 1e6 * time) + 1e-3
    out_q = 0.03 * np.cos(2 * math.pi * 1e6 * time - math.pi / 2)
    path = tmp_path / "gain.dat"
    write_columns(path, ["out_i", "out_q", "rf_in"], time, [out_i, out_q, rf])
    gains, phase = model.gain_of(path)
    assert gains["i"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert gains["q"] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert abs(phase) == pytest.approx(90.0, abs=0.1)


def test_gain_of_refuses_missing_trace(tmp_path):
    time = np.arange(0, 1.06e-6, 0.1e-9)
    path = tmp_path / "gain.dat"
    wave = np.cos(2 * math.pi * 1e6 * time)
    write_columns(path, ["out_i", "rf_in"], time, [wave, np.cos(2 * math.pi * model.GAIN_RF_HZ * time)])
    with pytest.raises(KeyError):
        model.gain_of(path)


def test_two_tone_iip2_known_answer(tmp_path):
    time = np.arange(0, 1.06e-6, 0.1e-9)
    tones = 0.08 * (np.cos(2 * math.pi * 5e6 * time) + np.cos(2 * math.pi * 6e6 * time))
    out_i = tones + 8e-6 * np.cos(2 * math.pi * 1e6 * time)
    out_q = tones + 80e-6 * np.cos(2 * math.pi * 1e6 * time + 1.0)
    path = tmp_path / "twotone.dat"
    write_columns(path, ["out_i", "out_q"], time, [out_i, out_q])
    found = records.two_tone_iip2(path)
    assert found["i"]["iip2_dbm"] == pytest.approx(-30 + 80.0, abs=0.05)
    assert found["q"]["iip2_dbm"] == pytest.approx(-30 + 60.0, abs=0.05)


@pytest.mark.parametrize("shifts, code", [
    ([30, 21, 12, 3, -6, -15, -24, -33], 3),
    ([-33, -24, -15, -6, 3, 12, 21, 30], 4),
    ([5, 4, 3, 2, 1, 1, 2, 3], 4),
])
def test_best_code_picks_the_smallest_shift(shifts, code):
    assert records.best_code([value * 1e-6 for value in shifts]) == code


def test_best_code_refuses_short_or_garbled_search():
    with pytest.raises(ValueError):
        records.best_code([1e-6] * 7)
    with pytest.raises(ValueError):
        records.best_code([1e-6] * 7 + [math.nan])


def test_shift_equation_is_linear_in_the_code_with_one_sign_on_both_channels():
    values = {**params(1.82, 1.78), "ksw_i": 1.0, "ksw_q": 1.0, "g2_i": 0.0, "g2_q": 0.0,
              "g2_step": -2.7e-4, "q2_i": 0.0, "q2_q": 0.0, "rl": 338.0}
    shifts = [records.shift_equation(values, "i", code, 0.028) for code in range(8)]
    steps = np.diff(shifts)
    assert np.allclose(steps, steps[0], rtol=1e-9)
    assert steps[0] > 0
    assert records.shift_equation(values, "q", 7, 0.028) == pytest.approx(shifts[7], rel=0.05)
    assert records.shift_equation(values, "q", 0, 0.028) == pytest.approx(shifts[0], rel=0.05)


def test_sample_params_puts_each_channel_on_its_measured_shift():
    values = {**params(1.82, 1.78), "ksw_i": 1.0, "ksw_q": 1.0, "g2_i": -6e-5, "g2_q": -6e-5,
              "g2_step": -2.7e-4, "q2_i": 0.0, "q2_q": 0.0, "rl": 338.0}
    fitted = records.sample_params(values, {"i": 12e-6, "q": -7e-6}, 0.028)
    assert records.shift_equation(fitted, "i", 4, 0.028) == pytest.approx(12e-6, rel=1e-9)
    assert records.shift_equation(fitted, "q", 4, 0.028) == pytest.approx(-7e-6, rel=1e-9)
