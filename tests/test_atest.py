"""ATEST read-back and start-up bench tests"""

import numpy as np
import pytest

from hmix import atest, deck, startup


def levels(gain_i=0.83, gain_q=0.83, step_i=20e-3, step_q=-20e-3, swap=False, side_stuck=False, codes=(0, 7)):
    """Readings of an ideal read-back: ATEST follows the selected channel's pins with a gain."""
    low, high = codes
    pins = {("i", low): -10e-3, ("i", high): -10e-3 + step_i, ("q", low): 5e-3, ("q", high): 5e-3 + step_q}
    gains = {"i": gain_i, "q": gain_q}
    found = {}
    for channel in ("i", "q"):
        for code in codes:
            # Hold the other channel at the low code, as the sequencer does in the bench
            out = {name: pins[(name, code if name == channel else low)] for name in ("i", "q")}
            shown = ("q" if channel == "i" else "i") if swap else channel
            for side in ("low", "high"):
                half = out[shown] / 2 if side == "low" or side_stuck else -out[shown] / 2
                found[(channel, code, side)] = {"atest": 1.0 + gains[shown] * half, "out_i": out["i"],
                                                "out_q": out["q"], "tcode": code}
    return found


# Known answers

def test_matching_read_back_passes():
    figures, failures = atest.compare(levels())
    assert failures == []
    assert figures["failures"] == 0
    assert figures["gain_i"] == pytest.approx(0.83)
    assert figures["gain_q"] == pytest.approx(0.83)
    assert figures["step_pins_i_mv"] == pytest.approx(20.0)
    assert figures["step_atest_q_mv"] == pytest.approx(-0.83 * 20.0)


def test_inverted_channel_select_fails():
    figures, failures = atest.compare(levels(swap=True))
    assert figures["failures"] == 2
    assert all("gain" in message for message in failures)


def test_stuck_side_fails():
    figures, failures = atest.compare(levels(side_stuck=True))
    assert figures["failures"] == 2


def test_code_not_applied_fails():
    figures, failures = atest.compare(levels(step_i=0.1e-3))
    assert figures["failures"] == 1
    assert "not applied" in failures[0]


def test_weak_follower_fails():
    figures, _ = atest.compare(levels(gain_q=0.4))
    assert figures["failures"] == 1


def test_wrong_tcode_counts():
    found = levels()
    found[("q", 7, "high")]["tcode"] = 6
    figures, failures = atest.compare(found)
    assert figures["failures"] == 1
    assert "TCODE shows 6" in failures[0]


def test_tcode_is_msb_first():
    assert atest.tcode_value([1.2, 0.0, 0.0], 1.2) == 4
    assert atest.tcode_value([0.1, 1.1, 1.15], 1.2) == 3


def test_window_means_over_whole_periods():
    time = np.linspace(0, 100e-9, 10001)
    values = {"v(atest)": 1.0 + 0.1 * np.sin(2 * np.pi * atest.LO_HZ * time)}
    reading = atest.Reading("i", 0, "low", 10e-9, 10e-9 + atest.WINDOW)
    means = atest.window_means(time, values, [reading])
    assert means[reading]["v(atest)"] == pytest.approx(1.0, abs=1e-5)


def test_schedule_reads_each_channel_at_both_codes():
    plan = atest.schedule()
    keys = [(reading.channel, reading.code, reading.side) for reading in plan.readings]
    assert set(keys) == {(channel, code, side) for channel in "iq" for code in atest.CODES
                         for side in ("low", "high")}
    for channel in "iq":
        for code in atest.CODES:
            sides = sorted(side for key_channel, key_code, side in keys if (key_channel, key_code) == (channel, code))
            assert sides in (["high", "high", "low"], ["high", "low", "low"])
    assert all(later.start >= earlier.stop for earlier, later in zip(plan.readings, plan.readings[1:]))
    assert plan.stop > plan.readings[-1].stop


def test_schedule_reads_each_side_where_the_pin_holds_it():
    plan = atest.schedule()
    for reading in plan.readings:
        index = int(reading.start // atest.HALF)
        assert reading.stop <= (index + 1) * atest.HALF + 1e-15
        assert reading.side == ("low", "high")[index % 2]


def test_schedule_steps_each_counter_from_its_reset_code():
    plan = atest.schedule()
    order = []
    for reading in plan.readings:
        if (reading.channel, reading.code) not in order:
            order.append((reading.channel, reading.code))
    assert order == [("i", 0), ("i", 7), ("q", 0), ("q", 7)]

    # Count the strobes before each reading
    firsts = [next(reading.start for reading in plan.readings if (reading.channel, reading.code) == key)
              for key in order]
    counts = [sum(1 for edge in plan.strobes if edge < first) for first in firsts]
    assert counts == [0, 7, 8, 15]
    assert len(plan.strobes) == 15
    assert all(later - earlier >= atest.STROBE_PERIOD - 1e-15
               for earlier, later in zip(plan.strobes, plan.strobes[1:]))


def test_schedule_waits_the_settling_of_each_reading():
    plan = atest.schedule()
    settles = {("i", 0): atest.ENTRY_SETTLE, ("i", 7): atest.CODE_SETTLE, ("q", 0): atest.CHANNEL_SETTLE,
               ("q", 7): atest.CODE_SETTLE}
    for key, settle in settles.items():
        first = next(reading for reading in plan.readings if (reading.channel, reading.code) == key)
        event = max([atest.TEST_RISE] + [edge for edge in plan.strobes if edge < first.start])
        assert first.stop - atest.HALF - event >= settle - 1e-12
        assert first.stop - atest.HALF - event < settle + atest.HALF


# Garbled or missing input

def test_missing_reading_is_refused():
    found = levels()
    del found[("i", 7, "high")]
    with pytest.raises(ValueError, match="no reading"):
        atest.compare(found)


def test_nan_reading_is_refused():
    found = levels()
    found[("q", 0, "low")]["atest"] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        atest.compare(found)


def test_nan_tcode_level_is_refused():
    with pytest.raises(ValueError, match="not a number"):
        atest.tcode_value([float("nan"), 0.0, 0.0], 1.2)


def test_falling_codes_are_refused():
    with pytest.raises(ValueError, match="codes"):
        atest.schedule((7, 0))


def test_window_outside_waveform_is_refused():
    time = np.linspace(0, 10e-9, 101)
    reading = atest.Reading("i", 0, "low", 5e-9, 25e-9)
    with pytest.raises(ValueError, match="outside"):
        atest.window_means(time, {"v(atest)": np.ones_like(time)}, [reading])


# Start-up bench

def test_startup_error_is_the_distance_in_mv():
    ramp = {"xlim1": 1.200, "xlim2": 1.190, "xlim3": 1.205, "xlim4": 1.2}
    reference = {name: 1.2 for name in startup.LIMITERS}
    errors = startup.cm_errors(ramp, reference)
    assert errors["xlim2"] == pytest.approx(10.0)
    assert max(errors.values()) == pytest.approx(10.0)


def test_startup_missing_limiter_is_refused():
    with pytest.raises(ValueError, match="xlim4"):
        startup.cm_errors({"xlim1": 1, "xlim2": 1, "xlim3": 1}, {name: 1 for name in startup.LIMITERS})


def test_startup_ramps_every_supply():
    text = startup.ramped(deck.pins((4, 4)))
    for name in ("vcc", "vddl", "iref", "vci2", "vcq2"):
        line = next(line for line in text.split("\n") if line.split()[:1] == [name])
        assert "pwl(0 0" in line


def test_startup_refuses_pins_without_supplies():
    with pytest.raises(ValueError, match="ramp"):
        startup.ramped("rloadi bbip bbin 10k\n")
