"""IIP2 bench on shared untoned runs"""

import math
import pathlib

import numpy as np
import pytest

from hmix import iip2

STEP = 0.05e-9
BEAT_VOLTS = 0.08


class Circuit:
    """A mixer whose shift is linear in the code and square-law in the tone, for fake runs."""

    def __init__(self, middle, step):
        self.middle, self.step = middle, step
        self.asked = []

    def shift(self, channel, code, level):
        return (self.middle[channel] + self.step[channel] * (code - 4)) * 10 ** ((level - iip2.LEVEL) / 10)

    def simulate(self, runs, codes, level, conditions):
        self.asked.append((tuple(codes), level, runs.key(codes, level, conditions)[2]))
        time = np.arange(0.0, iip2.window()[1] + 5 * STEP, STEP)
        drift = 3e-3 * np.exp(-time / 5e-9) + 50e-6 * np.exp(-time / 100e-9) + 1.9
        traces = {}
        for index, channel in enumerate(iip2.CHANNELS):
            trace = drift.copy()
            if level is not None:
                beat = BEAT_VOLTS * 10 ** ((level - iip2.LEVEL) / 20)
                trace += beat * np.cos(2 * math.pi * time / iip2.BEAT) + self.shift(channel, codes[index], level)
            traces[f"out_{channel}"] = trace
        return time, traces


@pytest.fixture
def circuit(monkeypatch):
    made = Circuit({"i": 20.5e-6, "q": 13e-6}, {"i": 10e-6, "q": 6.9e-6})
    monkeypatch.setattr(iip2.Runs, "simulate", lambda runs, *settings: made.simulate(runs, *settings))
    return made


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("iip2:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_bench_places_confirms_and_reads_at_tt(circuit, tmp_path, capsys):
    iip2.bench(tmp_path, "tt", None)
    found = printed(capsys)
    assert found["placed_code_i"] == 1 and found["placed_code_q"] == 2
    assert found["neighbour_code_i"] == 2 and "neighbour_code_q" not in found
    assert found["code_i"] == 2 and found["code_q"] == 2
    assert found["shift_27c_placed_i_uv"] == pytest.approx(-9.5, abs=1e-3)
    assert found["shift_27c_neighbour_i_uv"] == pytest.approx(0.5, abs=1e-3)
    assert found["iip2_i_dbm"] == pytest.approx(-30 + 20 * math.log10(BEAT_VOLTS / 1e-6), abs=0.01)
    assert found["iip2_q_dbm"] == pytest.approx(-30 + 20 * math.log10(BEAT_VOLTS / 1.6e-6), abs=0.01)
    assert found["iip2_untrimmed_i_dbm"] == pytest.approx(-30 + 20 * math.log10(BEAT_VOLTS / 41e-6), abs=0.01)
    assert found["iip2_untrimmed_q_dbm"] == pytest.approx(-30 + 20 * math.log10(BEAT_VOLTS / 26e-6), abs=0.01)
    assert found["end_code_i"] == 7 and found["end_code_q"] == 7
    assert found["step_i_uv"] == pytest.approx(10.0, abs=1e-3)
    assert found["step_q_uv"] == pytest.approx(6.9, abs=1e-3)
    assert found["slope_i_db"] == pytest.approx(6.0, abs=0.01)
    assert found["floor_ratio_q"] < 0.01
    assert found["null_27c_i"] == pytest.approx(1.95, abs=1e-3)
    assert found["null_27c_q"] == pytest.approx(4 - 13 / 6.9, abs=1e-3)

    # Check the sharing: code 4, placed, neighbour, floor and slope on 10 runs
    assert found["runs"] == 10 and len(circuit.asked) == 10
    assert len(set(circuit.asked)) == 10


def test_bench_runs_the_placing_and_confirming_pairs_at_27c_away_from_tt(circuit, tmp_path, capsys):
    iip2.bench(tmp_path, "ss_cold", 1)
    found = printed(capsys)
    assert found["code_i"] == 2 and found["code_q"] == 2
    assert found["runs"] == 14
    nominal = iip2.Runs(tmp_path, "tt", None, 1e-11).key((4, 4), None, iip2.NOMINAL)[2]
    assert sum(conditions == nominal for _, _, conditions in circuit.asked) == 6


def test_bench_skips_floor_and_slope_after_the_first_sample(circuit, tmp_path, capsys):
    iip2.bench(tmp_path, "tt", 2)
    output = capsys.readouterr().out
    assert "floor and slope skipped on sample 2" in output
    assert "floor_ratio" not in output and "slope_i_db" not in output
    assert "runs = 6" in output
    assert all(level in (None, iip2.LEVEL) for _, level, _ in circuit.asked)


def test_bench_refuses_a_small_shift_at_the_far_end(monkeypatch, tmp_path, capsys):
    made = Circuit({"i": 20.5e-6, "q": 3e-6}, {"i": 10e-6, "q": 1.5e-6})
    monkeypatch.setattr(iip2.Runs, "simulate", lambda runs, *settings: made.simulate(runs, *settings))
    with pytest.raises(SystemExit) as stopped:
        iip2.bench(tmp_path, "tt", None)
    assert "q: the shift at the far end is -5.99 uV at -27 dBm, under the 20 uV" in str(stopped.value)
    assert "i:" not in str(stopped.value)


def test_bench_reads_a_short_far_end_3_db_higher(monkeypatch, tmp_path, capsys):
    made = Circuit({"i": 20.5e-6, "q": 0.5e-6}, {"i": 10e-6, "q": 4.0e-6})
    monkeypatch.setattr(iip2.Runs, "simulate", lambda runs, *settings: made.simulate(runs, *settings))
    iip2.bench(tmp_path, "tt", None)
    found = printed(capsys)
    assert found["slope_from_i_dbm"] == -30 and found["slope_from_q_dbm"] == -27
    assert found["slope_q_db"] == pytest.approx(6.0, abs=0.01)
    assert sum(level == iip2.HIGH_SLOPE_LEVEL for _, level, _ in made.asked) == 1


@pytest.mark.parametrize("shifts, kept", [((-9.5e-6, 0.5e-6), 2), ((-4.5e-6, 12e-6), 1), ((9.5e-6, -0.5e-6), 0)])
def test_confirm_keeps_the_better_code(shifts, kept):
    class Fake:
        def reading(self, codes, level, conditions):
            code = codes[0]
            shift = {1: shifts[0], 2: shifts[1], 0: shifts[1]}[code]
            return {"i": (shift, 0.08), "q": (0.1e-6, 0.08)}

    assert iip2.confirm(Fake(), {"i": 1, "q": 5}) == {"i": kept, "q": 5}


def test_confirm_holds_a_code_that_is_inside_the_miss():
    class Fake:
        def reading(self, codes, level, conditions):
            assert codes == (3, 5)
            return {"i": (4.0e-6, 0.08), "q": (-4.0e-6, 0.08)}

    assert iip2.confirm(Fake(), {"i": 3, "q": 5}) == {"i": 3, "q": 5}


def test_far_end_shift_under_20_uv_fails_the_slope():
    low = (15e-6, 0.085)
    high = (15e-6 * 10 ** (6 / 20), 0.085 * 10 ** (3 / 20))
    problems = iip2.check_resolution("i", 1e-9, 0.085, low, high)
    assert len(problems) == 1 and "under the 20 uV" in problems[0]
    assert iip2.check_resolution("i", 1e-9, 0.085, (-21e-6, 0.085), (-21e-6 * 10 ** (6 / 20), 0.12)) == []
    assert iip2.check_resolution("i", 1e-9, 0.085, (-21e-6, 0.12), (-21e-6 * 10 ** (6 / 20), 0.17), -27) == []
    problems = iip2.check_resolution("i", 1e-9, 0.085, (-21e-6, 0.12), (-21e-6 * 10 ** (3 / 20), 0.17), -27)
    assert len(problems) == 1 and "from -27 to -24 dBm" in problems[0]


def test_reading_refuses_runs_on_different_grids(tmp_path):
    runs = iip2.Runs(tmp_path, "tt", None, 1e-11)
    time = np.arange(0.0, 140e-9, STEP)
    flat = {"out_i": np.ones_like(time), "out_q": np.ones_like(time)}
    runs.done[runs.key((4, 4), iip2.LEVEL, iip2.NOMINAL)] = (time, flat)
    runs.done[runs.key((4, 4), None, iip2.NOMINAL)] = (time[:-1], {name: trace[:-1] for name, trace in flat.items()})
    with pytest.raises(ValueError, match="not one grid"):
        runs.reading((4, 4), iip2.LEVEL, iip2.NOMINAL)


def test_reading_refuses_a_missing_output(tmp_path):
    runs = iip2.Runs(tmp_path, "tt", None, 1e-11)
    time = np.arange(0.0, 140e-9, STEP)
    runs.done[runs.key((4, 4), iip2.LEVEL, iip2.NOMINAL)] = (time, {"out_i": np.ones_like(time)})
    runs.done[runs.key((4, 4), None, iip2.NOMINAL)] = (time, {"out_i": np.ones_like(time)})
    with pytest.raises(ValueError, match="no out_q"):
        runs.reading((4, 4), iip2.LEVEL, iip2.NOMINAL)


def test_run_refuses_another_solver_and_a_garbled_file(monkeypatch, tmp_path):
    def execute(log, data):
        def run(text, folder, *rest, **options):
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "shift.dat").write_text(data)
            return log
        return run

    good = " time out_i out_q\n 0 1 2\n 1e-11 1 2\n"
    runs = iip2.Runs(tmp_path, "tt", None, 1e-11)
    monkeypatch.setattr(iip2.spice, "execute", execute("Using SPARSE 1.3 as Direct Linear Solver\n", good))
    with pytest.raises(RuntimeError, match="not KLU"):
        runs.simulate((4, 4), None, iip2.NOMINAL)
    monkeypatch.setattr(iip2.spice, "execute", execute("No. of Data Rows : 2\n", good))
    with pytest.raises(RuntimeError, match="does not name"):
        runs.simulate((4, 4), None, iip2.NOMINAL)
    monkeypatch.setattr(iip2.spice, "execute", execute("Using KLU as Direct Linear Solver\n", good))
    time, traces = runs.simulate((4, 4), None, iip2.NOMINAL)
    assert time.size == 2 and set(traces) == {"out_i", "out_q"}
    monkeypatch.setattr(iip2.spice, "execute", execute("Using KLU as Direct Linear Solver\n", " time out_i\n 0 x\n"))
    with pytest.raises(ValueError):
        runs.simulate((4, 4), None, iip2.NOMINAL)


def test_every_run_shares_one_window():
    start, stop = iip2.window()
    assert start == iip2.FIRST and stop - start == pytest.approx(iip2.BEAT)
    text = iip2.deck_text("t", (2, 6), None, stop, iip2.NOMINAL, "tt", None, 1e-11)
    assert "klu" in text.lower().split(".option method=trap")[-1].split("\n")[0]
    assert f".tran 1e-11 {stop:.6g} 0 1e-11" in text


def test_trim_steps_every_code_and_picks_the_smallest_shift(circuit, tmp_path, capsys):
    iip2.trim(tmp_path, 7)
    output = capsys.readouterr().out
    assert "chosen code I = 2\n" in output and "chosen code Q = 2\n" in output
    assert len(circuit.asked) == 16
    assert all(conditions == circuit.asked[0][2] for _, _, conditions in circuit.asked)


def test_halving_reads_each_grid_from_runs_of_its_own(circuit, tmp_path, capsys):
    iip2.halving(tmp_path, "tt", None, 10e-12)
    lines = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("0/0    -27")]
    assert len(lines) == 2 and len(circuit.asked) == 12
    assert float(lines[0][4]) == pytest.approx((20.5 - 40) * 10 ** 0.3, abs=1e-3)
    assert float(lines[0][6]) == pytest.approx(0.0, abs=1e-6)


def test_run_pair_reads_each_level_of_a_plan_on_one_untoned_run(circuit, tmp_path):
    found = iip2.run_pair(tmp_path, "s1_code0", [((0, 0), -30.0), ((0, 0), -27.0), ((0, 0), -60.0)], iip2.NOMINAL,
                          "tt", 7, 10e-12)
    assert len(circuit.asked) == 4
    assert [row[1] for row in found["q"]] == [-30.0, -27.0, -60.0]
    assert found["i"][0][2] == pytest.approx(-19.5e-6, abs=1e-9)
    assert found["q"][1][2] == pytest.approx(-14.6e-6 * 10 ** 0.3, abs=1e-9)
    assert found["i"][0][3] == pytest.approx(BEAT_VOLTS, rel=1e-3)


def test_a_pair_whose_operating_point_fails_runs_again_whole(monkeypatch, tmp_path, capsys):
    made = Circuit({"i": 20.5e-6, "q": 13e-6}, {"i": 10e-6, "q": 6.9e-6})
    asked = []

    def simulate(runs, codes, level, conditions):
        factor = runs.factors.get(runs.group(runs.key(codes, level, conditions)))
        asked.append((tuple(codes), level, factor))
        if tuple(codes) == (7, 7) and level is not None and factor is None:
            raise iip2.spice.OperatingPointError("ngspice failed: Error: Transient op failed")
        return made.simulate(runs, codes, level, conditions)

    monkeypatch.setattr(iip2.Runs, "simulate", simulate)
    runs = iip2.Runs(tmp_path, "tt", None, 1e-11)
    runs.reading((4, 4), iip2.LEVEL, iip2.NOMINAL)
    found = runs.reading((7, 7), iip2.LEVEL, iip2.NOMINAL)
    assert found["i"][0] == pytest.approx(made.shift("i", 7, iip2.LEVEL), abs=1e-9)
    assert sorted(asked[2:], key=str) == sorted([((7, 7), iip2.LEVEL, None), ((7, 7), None, None),
                                                 ((7, 7), iip2.LEVEL, 4), ((7, 7), None, 4)], key=str)
    assert runs.factors == {runs.group(runs.key((7, 7), None, iip2.NOMINAL)): 4}
    assert "every run of that pair is repeated with gmin factor 4" in capsys.readouterr().out


def test_a_pair_that_fails_at_every_factor_stops_the_bench(monkeypatch, tmp_path):
    def simulate(runs, codes, level, conditions):
        raise iip2.spice.OperatingPointError("ngspice failed: Error: Transient op failed")

    monkeypatch.setattr(iip2.Runs, "simulate", simulate)
    with pytest.raises(iip2.spice.OperatingPointError, match="any gmin factor"):
        iip2.Runs(tmp_path, "tt", None, 1e-11).reading((4, 4), iip2.LEVEL, iip2.NOMINAL)


@pytest.mark.parametrize("shifts", [{3: -5e-6, 4: 3e-6, 7: 27e-6}, {7: 27e-6, 4: 3e-6, 3: -5e-6}])
def test_null_lies_between_the_codes_that_bracket_zero(shifts):
    assert iip2.null_code(shifts, 6.9e-6) == pytest.approx(3.625)


def test_null_from_one_code_takes_the_designed_step():
    assert iip2.null_code({4: 6.9e-6}, 6.9e-6) == pytest.approx(3.0)
    assert iip2.null_code({4: -13.8e-6}, 6.9e-6) == pytest.approx(6.0)


def test_null_outside_the_range_extends_the_nearest_pair():
    assert iip2.null_code({0: 10e-6, 4: 40e-6, 7: 62.5e-6}, 6.9e-6) == pytest.approx(-4 / 3)
    assert iip2.null_code({0: -70e-6, 4: -30e-6, 7: -9e-6}, 6.9e-6) == pytest.approx(4 + 90 / 21)


@pytest.mark.parametrize("shifts", [{}, {4: float("nan")}, {3: 5e-6, 4: 5e-6}])
def test_null_refuses_readings_that_place_none(shifts):
    with pytest.raises(ValueError):
        iip2.null_code(shifts, 6.9e-6)


def test_null_record_averages_the_samples_and_refuses_a_missing_null(tmp_path, capsys):
    for sample, (null_i, null_q) in {2: (3.0, 2.0), 1: (4.0, 5.0), 10: (2.0, 3.5)}.items():
        folder = tmp_path / "spec" / "iip2" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code_i = 3\nnull_27c_i = {null_i}\nnull_27c_q = {null_q}\n")
    iip2.null_record(tmp_path)
    output = capsys.readouterr().out
    assert output.index("tt_sample_2") < output.index("tt_sample_10")
    assert "null I over 3 samples: mean 3.00" in output
    assert "null Q over 3 samples: mean 3.50" in output
    (tmp_path / "spec" / "iip2" / "tt_sample_2" / "command.log").write_text("null_27c_i = 3.0\n")
    with pytest.raises(ValueError):
        iip2.null_record(tmp_path)
    with pytest.raises(ValueError):
        iip2.null_record(tmp_path / "nothing")


def test_a_row_without_figures_before_trim_skips_code_4_at_the_corner(circuit, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_UNTRIMMED", "0")
    iip2.bench(tmp_path, "ss_cold", 1)
    output = capsys.readouterr().out
    assert "code 4 is not read at the corner" in output
    assert "untrimmed" not in output.replace("(untrimmed = 0)", "")
    corner = iip2.Runs(tmp_path, "ss_cold", 1, 1e-11).key((4, 4), None, iip2.conditions_of_corner("ss_cold"))[2]
    assert not any(codes == (4, 4) and conditions == corner for codes, _, conditions in circuit.asked)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()
             if " = " in line and not line.startswith("iip2:")}
    assert found["runs"] == 12 and found["code_i"] == 2
    assert found["step_i_uv"] == pytest.approx(10.0, abs=1e-3)


def fake_execute(calls):
    def run(text, folder, *rest, **options):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "shift.dat").write_text(" time out_i out_q\n 0 1 2\n 1e-11 1 2\n")
        (folder / "run.log").write_text("Using KLU as Direct Linear Solver\n")
        return "Using KLU as Direct Linear Solver\n"
    return run


def test_points_of_one_run_share_a_deck_that_one_of_them_ran(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(iip2.spice, "execute", fake_execute(calls))
    shared = iip2.Shared(tmp_path / "shared")
    first = iip2.Runs(tmp_path / "ss_cold_sample_1", "ss_cold", 1, 1e-11, shared=shared)
    second = iip2.Runs(tmp_path / "ss_cold_temp_85_sample_1", "ss_cold", 1, 1e-11, shared=shared)
    first.need([((4, 4), None, iip2.NOMINAL)])
    second.need([((4, 4), None, iip2.NOMINAL), ((4, 4), iip2.LEVEL, iip2.NOMINAL)])
    assert calls == [tmp_path / "ss_cold_sample_1" / "nominal_44_off",
                     tmp_path / "ss_cold_temp_85_sample_1" / "nominal_44_m30dbm"]
    assert first.borrowed == 0 and second.borrowed == 1
    assert "its output is read there" in capsys.readouterr().out

    # Another sample's deck differs, so it runs
    third = iip2.Runs(tmp_path / "ss_cold_sample_2", "ss_cold", 2, 1e-11, shared=shared)
    third.need([((4, 4), None, iip2.NOMINAL)])
    assert len(calls) == 3 and third.borrowed == 0


def test_the_shared_key_ignores_comment_lines_only():
    deck = "* title\n.param a=1\n* note\nr1 a 0 1k\n"
    assert iip2.Shared.key(deck) == iip2.Shared.key(deck.replace("* note", "* other note"))
    assert iip2.Shared.key(deck) != iip2.Shared.key(deck.replace("1k", "2k"))


def test_a_run_that_failed_leaves_nothing_to_share(monkeypatch, tmp_path):
    def failing(text, folder, *rest, **options):
        raise iip2.spice.OperatingPointError("no operating point")
    monkeypatch.setattr(iip2.spice, "execute", failing)
    shared = iip2.Shared(tmp_path / "shared")
    runs = iip2.Runs(tmp_path / "a", "tt", None, 1e-11, shared=shared)
    with pytest.raises(iip2.spice.OperatingPointError):
        runs.simulate((4, 4), None, iip2.NOMINAL)
    assert not list((tmp_path / "shared").glob("*.origin"))


def test_the_bench_parameter_leaves_the_deck(monkeypatch, tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* ss_cold sample 2\n.option seed=2\n.temp -40\n.param vdd=2.3\n.param vddl=1.08\n")
    marked = tmp_path / "marked.spice"
    marked.write_text("* ss_cold temp=85 untrimmed=0 sample 2\n.option seed=2\n.temp 85\n.param vdd=2.3\n"
                      ".param vddl=1.08\n.param untrimmed=0\n")
    texts = []
    for header in (plain, marked):
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        texts.append(iip2.deck_text("t", (4, 4), None, 9e-8, iip2.NOMINAL, "ss_cold", 2, 1e-11))
    assert ".param untrimmed" not in texts[1]
    assert iip2.Shared.key(texts[0]) == iip2.Shared.key(texts[1])


CASES = pathlib.Path(__file__).parent / "cases" / "headers"


def test_a_row_that_names_a_draw_makes_the_decks_of_that_sample(monkeypatch):
    texts = []
    for name, draw in (("ss_cold_nominal.spice", "12"), ("ss_cold_sample_12.spice", None)):
        monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / name))
        if draw:
            monkeypatch.setenv("SIGNOFF_DRAW", draw)
        else:
            monkeypatch.delenv("SIGNOFF_DRAW", raising=False)
        texts.append(iip2.deck_text("t", (4, 4), None, 9e-8, iip2.NOMINAL, "ss_cold", 12, 1e-11))
    assert "mos_ss_mismatch" in texts[0] and "seed=12" in texts[0] and ".param draw" not in texts[0]
    assert iip2.Shared.key(texts[0]) == iip2.Shared.key(texts[1])


def test_a_draw_on_a_point_with_mismatch_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "ss_cold_sample_12.spice"))
    monkeypatch.setenv("SIGNOFF_DRAW", "12")
    with pytest.raises(ValueError, match="already holds mismatch"):
        iip2.deck_text("t", (4, 4), None, 9e-8, iip2.NOMINAL, "ss_cold", 12, 1e-11)


@pytest.mark.parametrize("value", ["0", "2.5", "-3"])
def test_a_draw_must_be_a_sample_number(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_DRAW", value)
    with pytest.raises(ValueError, match="whole number"):
        iip2.deck.draw_of_row()


def test_a_header_without_every_mismatch_section_takes_no_draw():
    text = (CASES / "ss_cold_nominal.spice").read_text().replace("cornerHBT.lib hbt_wcs\n", "")
    with pytest.raises(ValueError, match="4 of the 5"):
        iip2.deck.with_draw(text, 12)


@pytest.mark.parametrize("wanted, load, cores, expected", [
    (2, 3.0, 8, 2), (2, 6.0, 8, 2), (2, 6.5, 8, 1), (2, 12.0, 8, 1), (4, 1.0, 8, 4), (4, 5.0, 8, 1), (1, 20.0, 8, 1),
    (0, 0.0, 8, 0)])
def test_a_point_runs_a_second_run_only_on_a_free_core(wanted, load, cores, expected):
    assert iip2.parallel(wanted, load, cores) == expected
