"""Tester procedure through ATEST"""

import math
import pathlib

import numpy as np
import pytest

from hmix import tester

CASES = pathlib.Path(__file__).parent / "cases" / "tester"
VDDL = 1.2
GAIN = 0.82
STEP = 0.1e-9


def pin_shifts(middle, step):
    return {code: middle + step * (code - 4) for code in tester.CODES}


def fake_runs(plan, shifts, common=20e-6, wrong_tcode=None):
    """Toned and untoned runs of a plan: ATEST follows the selected pin through its gain, with a beat on top.

    shifts maps each channel to {code: differential pin shift}. Each output also takes the common-mode shift,
    which P minus N must remove.
    """
    time = np.arange(0.0, plan.stop + STEP, STEP)
    base = 1.0 + 2e-3 * np.exp(-time / 200e-9) + 0.5e-3 * np.sin(2 * math.pi * time / 7e-9)
    beat = np.cos(2 * math.pi * time / tester.BEAT)
    off = {"v(atest)": base.copy(), "out_i": 1e-3 + 0 * time, "out_q": -2e-3 + 0 * time}
    on = {name: values.copy() for name, values in off.items()}
    logic = {name: np.zeros_like(time) for name in tester.LOGIC}
    for window in plan.windows:
        inside = (time >= window.start - 1e-9) & (time <= window.stop + 1e-9)
        tcode, code_i, code_q = window.expect
        if wrong_tcode is not None and window.channel:
            tcode = wrong_tcode
        for group, code in ((tester.LOGIC[0:3], tcode), (tester.LOGIC[3:6], code_i), (tester.LOGIC[6:9], code_q)):
            for bit, name in zip((4, 2, 1), group):
                logic[name][inside] = VDDL if code & bit else 0.0
        if window.channel:
            differential = shifts[window.channel][window.code]
            half = differential / 2 if window.side == "low" else -differential / 2
            on["v(atest)"][inside] += GAIN * (common + half) + 4e-3 * beat[inside]
            on[f"out_{window.channel}"][inside] += differential + 0.08 * beat[inside]
    runs = {}
    for label, columns in (("on", on), ("off", off)):
        runs[label] = tester.Run(time, {**columns, **logic}, time.size)
    return runs


# Sequencer and schedule

def test_sequencer_follows_the_state_table():
    sequencer = tester.Sequencer(pins=(5, 6))
    assert sequencer.codes() == (0, 0, 6)
    for _ in range(9):
        sequencer.strobe()
    assert sequencer.codes() == (1, 1, 6)
    sequencer.strobe(latch=True)
    assert sequencer.state == "STEP_Q"
    assert sequencer.codes() == (0, 1, 0)
    sequencer.strobe()
    sequencer.strobe()
    sequencer.strobe(latch=True)
    assert sequencer.codes() == (2, 1, 2)
    sequencer.strobe()
    sequencer.strobe(latch=True)
    assert sequencer.state == "DONE"
    assert sequencer.codes() == (2, 1, 2)


def test_every_window_waits_for_entry_strobe_and_side():
    schedule = tester.Schedule(entry_settle=300e-9, code_settle=100e-9, side_settle=20e-9)
    schedule.read("i")
    schedule.strobe()
    edge = schedule.strobes[-1]
    schedule.read("i")
    schedule.side("high")
    side_edge = schedule.sides[-1][0]
    schedule.read("i")
    first, second, third = schedule.windows
    assert first.start == pytest.approx(tester.TEST_RISE + 300e-9)
    assert second.start == pytest.approx(edge + 100e-9)
    assert third.start == pytest.approx(side_edge + 20e-9)
    assert all(window.stop - window.start == pytest.approx(tester.BEAT) for window in schedule.windows)
    assert [window.code for window in schedule.windows] == [0, 1, 1]
    assert third.side == "high"


def test_first_plan_reads_every_i_code_on_both_sides():
    plan = tester.first_plan()
    keys = {(window.channel, window.code, window.side) for window in plan.windows}
    assert keys == {("i", code, side) for code in tester.CODES for side in tester.SIDES}
    assert all(window.expect == (window.code, window.code, 0) for window in plan.windows)
    starts = [window.start for window in plan.windows]
    assert starts == sorted(starts)


def test_second_plan_holds_the_i_code_through_the_q_sweep():
    plan = tester.second_plan(3)
    reads = [window for window in plan.windows if window.channel]
    assert {(window.code, window.side) for window in reads} == {(code, side) for code in tester.CODES
                                                                for side in tester.SIDES}
    assert all(window.channel == "q" and window.expect == (window.code, 3, window.code) for window in reads)
    assert plan.windows[0].expect == (3, 3, 0)


def test_last_plan_ends_in_done_with_both_codes():
    plan = tester.last_plan(3, 4)
    assert plan.windows[-1].expect == (4, 3, 4)
    assert plan.windows[-2].expect == (4, 3, 4)
    assert not any(window.channel for window in plan.windows)


def test_toned_and_untoned_decks_differ_in_the_tone_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_tt_sample_1.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells_extracted.spice"))
    plan = tester.first_plan()
    on = tester.deck_text("on", plan, tester.LEVEL, True).split("\n")
    off = tester.deck_text("on", plan, None, True).split("\n")
    assert len(on) == len(off)
    differing = [line for line, other in zip(on, off) if line != other]
    assert len(differing) == 2 and all(line.startswith("brf") for line in differing)
    text = "\n".join(on)
    assert f".tran 9.7e-12 {plan.stop:.6g} 0 9.7e-12" in text
    assert "set xtrtol=1000000" in text
    assert "seed=1 " in text
    assert str(CASES / "cells_extracted.spice") in text


# Readings and choice

def test_readings_give_the_shifts_at_atest_and_at_the_pins():
    plan = tester.first_plan()
    shifts = pin_shifts(6.0e-6, 6.9e-6)
    found, failures = tester.read_windows(fake_runs(plan, {"i": shifts}), plan, VDDL)
    assert failures == []
    result = tester.code_shifts(found, "i")
    for code in tester.CODES:
        atest_shift, pin_shift, beat = result[code]
        assert atest_shift == pytest.approx(GAIN * shifts[code], abs=0.05e-6)
        assert pin_shift == pytest.approx(shifts[code], abs=0.05e-6)
        assert beat == pytest.approx(0.08, rel=1e-3)
    assert tester.best_code({code: value[0] for code, value in result.items()}) == 3
    slope, offset = tester.atest_gain(result)
    assert slope == pytest.approx(GAIN, rel=1e-3)
    assert offset == pytest.approx(0.0, abs=0.05e-6)


def test_wrong_tcode_is_reported():
    plan = tester.first_plan()
    _, failures = tester.read_windows(fake_runs(plan, {"i": pin_shifts(0.0, 6.9e-6)}, wrong_tcode=7), plan, VDDL)
    assert len(failures) == 2 * 2 * 7
    assert all("TCODE shows 7" in message for message in failures)


def test_logic_level_between_the_rails_raises():
    levels = {name: 0.0 for name in tester.LOGIC}
    assert tester.logic_codes(levels, VDDL) == (0, 0, 0)
    levels["v(xdut.di1)"] = 0.6
    with pytest.raises(ValueError, match="between the rails"):
        tester.logic_codes(levels, VDDL)


@pytest.mark.parametrize("shifts, best", [
    ({0: 20.0, 1: 13.0, 2: 6.0, 3: -0.5, 4: -7.0, 5: -14.0, 6: -21.0, 7: -28.0}, 3),
    ({0: 20.0, 1: 13.0, 2: 6.0, 3: 0.9, 4: -0.4, 5: -7.0, 6: -14.0, 7: -21.0}, 4),
    ({0: -21.0, 1: -14.0, 2: -7.0, 3: -0.4, 4: 0.9, 5: 6.0, 6: 13.0, 7: 20.0}, 3),
    ({code: 30.0 - code for code in range(8)}, 7),
    ({0: 2.0, 1: -2.0, 2: 5.0, 3: 6.0, 4: 7.0, 5: 8.0, 6: 9.0, 7: 10.0}, 0),
])
def test_smallest_absolute_shift_is_chosen(shifts, best):
    assert tester.best_code(shifts) == best


@pytest.mark.parametrize("shifts", [
    {code: 1.0 for code in range(7)},
    {**{code: 1.0 for code in range(7)}, 7: math.nan},
    {**{code: 1.0 for code in range(7)}, 7: "1.0"},
    {**{code: 1.0 for code in range(8)}, 8: 0.0},
])
def test_missing_or_garbled_shift_raises(shifts):
    with pytest.raises(ValueError):
        tester.best_code(shifts)


def test_missing_side_raises():
    plan = tester.first_plan()
    found, _ = tester.read_windows(fake_runs(plan, {"i": pin_shifts(0.0, 6.9e-6)}), plan, VDDL)
    del found[("i", 5, "high")]
    with pytest.raises(ValueError, match="code 5 with SIDE high"):
        tester.code_shifts(found, "i")


def test_garbled_reading_raises():
    plan = tester.first_plan()
    found, _ = tester.read_windows(fake_runs(plan, {"i": pin_shifts(0.0, 6.9e-6)}), plan, VDDL)
    found[("i", 2, "low")]["atest_shift"] = math.inf
    with pytest.raises(ValueError, match="atest_shift"):
        tester.code_shifts(found, "i")


def test_runs_on_different_grids_are_refused():
    plan = tester.first_plan()
    runs = fake_runs(plan, {"i": pin_shifts(0.0, 6.9e-6)})
    off = runs["off"]
    runs["off"] = tester.Run(off.time[:-1], {name: values[:-1] for name, values in off.columns.items()},
                             off.points - 1)
    with pytest.raises(ValueError, match="time points"):
        tester.read_windows(runs, plan, VDDL)


# Header, netlist and the iip2 bench's choice

def test_header_of_sample_1_passes(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert tester.check_header((CASES / "header_tt_sample_1.spice").read_text()) == []


@pytest.mark.parametrize("name", ["header_seed_2.spice", "header_tt_nominal.spice"])
def test_header_of_another_draw_fails(monkeypatch, name):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert tester.check_header((CASES / name).read_text()) != []


def test_headers_compare_line_by_line():
    mine = (CASES / "header_tt_sample_1.spice").read_text()
    assert tester.compare_lines(mine.replace("* tt sample 1", "* another title"), mine, "header") == []
    problems = tester.compare_lines((CASES / "header_seed_2.spice").read_text(), mine, "header")
    assert len(problems) == 1 and "seed=2" in problems[0]


def test_extracted_cells_pass_and_schematic_slices_fail():
    assert tester.check_cells((CASES / "cells_extracted.spice").read_text()) == []
    problems = tester.check_cells((CASES / "cells_schematic.spice").read_text())
    assert any("mixcore" in problem for problem in problems)


def test_iip2_choice_is_read_from_its_log():
    choice = tester.iip2_choice((CASES / "iip2_tt_sample_1.log").read_text())
    assert choice["i"]["code"] == 3 and choice["q"]["code"] == 4
    assert choice["i"]["shift"] == pytest.approx(-0.562e-6)
    assert choice["q"]["code4"] == pytest.approx(0.626e-6)


@pytest.mark.parametrize("name, message", [("iip2_no_code_q.log", "code_q"), ("iip2_garbled.log", "code_i")])
def test_iip2_log_without_a_code_raises(name, message):
    with pytest.raises(ValueError, match=message):
        tester.iip2_choice((CASES / name).read_text())
