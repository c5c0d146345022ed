"""I/Q balance bench tests"""

import math
import sys

import numpy as np
import pytest

from hmix import atest, phase

TIME = np.arange(0, 140e-9, 20e-12)


def channels(lag_deg=90.0, ratio=1.0, amplitude=2e-3):
    """I and Q at the IF, Q lagging I by lag_deg and scaled by ratio, with harmonics and an offset."""
    omega = 2 * math.pi * phase.IF_HZ
    start = math.radians(30.0)
    out_i = amplitude * np.cos(omega * TIME + start) + 1e-4 * np.cos(2 * omega * TIME) + 5e-4
    out_q = (ratio * amplitude * np.cos(omega * TIME + start - math.radians(lag_deg))
             + 2e-4 * np.cos(3 * omega * TIME + 1.0) - 3e-4)
    return {"out_i": out_i, "out_q": out_q}


def balance_of(**options):
    return phase.balance(phase.channel_fits(TIME, channels(**options)))


# Known answers

def test_q_lagging_reads_plus_90():
    difference, gain = balance_of()
    assert difference == pytest.approx(90.0, abs=1e-3)
    assert gain == pytest.approx(0.0, abs=1e-4)


def test_q_leading_reads_minus_90():
    difference, _ = balance_of(lag_deg=-90.0)
    assert difference == pytest.approx(-90.0, abs=1e-3)
    error, _ = phase.summary([(difference, 0.0)])
    assert error == pytest.approx(180.0, abs=1e-3)


def test_half_the_lag_reads_half():
    difference, _ = balance_of(lag_deg=45.0)
    assert difference == pytest.approx(45.0, abs=1e-3)


def test_gain_is_i_over_q():
    _, gain = balance_of(ratio=0.5)
    assert gain == pytest.approx(20 * math.log10(2.0), abs=1e-4)
    _, gain = balance_of(ratio=2.0)
    assert gain == pytest.approx(-20 * math.log10(2.0), abs=1e-4)


def test_summary_takes_the_worst_band_in_either_order():
    bands = [(91.5, -0.02), (89.2, 0.05), (90.1, -0.20)]
    assert phase.summary(bands) == pytest.approx((1.5, 0.20))
    assert phase.summary(bands[::-1]) == pytest.approx((1.5, 0.20))
    assert phase.summary([(88.0, 0.1), (91.0, -0.3)]) == pytest.approx((2.0, 0.3))
    assert phase.summary([(91.0, -0.3), (88.0, 0.1)]) == pytest.approx((2.0, 0.3))


def test_window_holds_one_if_period():
    assert phase.WINDOW * phase.IF_HZ == pytest.approx(1.0)


# Garbled or missing input

def test_missing_channel_is_refused():
    columns = channels()
    del columns["out_q"]
    with pytest.raises(ValueError, match="out_q"):
        phase.channel_fits(TIME, columns)


def test_nan_in_waveform_is_refused():
    columns = channels()
    columns["out_i"][100] = float("nan")
    with pytest.raises(ValueError, match="NaN"):
        phase.channel_fits(TIME, columns)


def test_short_waveform_is_refused():
    short = TIME < phase.SETTLE + 0.8 * phase.WINDOW
    columns = {name: values[short] for name, values in channels().items()}
    with pytest.raises(ValueError, match="outside"):
        phase.channel_fits(TIME[short], columns)


def test_dead_channel_is_refused():
    columns = channels()
    columns["out_q"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        phase.balance(phase.channel_fits(TIME, columns))


def test_no_band_is_refused():
    with pytest.raises(ValueError, match="no band"):
        phase.summary([])


# Unknown corner

@pytest.mark.parametrize("bench", [phase, atest])
def test_unknown_corner_names_the_known_ones(monkeypatch, tmp_path, bench):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", [bench.__name__, "nokit"])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    message = str(stop.value.code)
    assert "unknown corner 'nokit'" in message
    assert "tt, ss_cold, ff_hot" in message
