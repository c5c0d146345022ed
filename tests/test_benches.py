"""Known answers for the bench helpers: source levels, codes, flattening and the IIP2 checks."""

import math
import pathlib

import pytest

from hmix import deck, iip2, netlist, typ

CASES = pathlib.Path(__file__).parent / "cases"


def test_emf_of_minus_30_dbm_in_100_ohm():
    # P = V^2 / (8 R): 1 uW into 100 ohm needs 28.28 mV of emf amplitude
    assert deck.emf(-30) == pytest.approx(math.sqrt(8e-4), rel=1e-12)
    assert deck.emf(-24) / deck.emf(-30) == pytest.approx(10 ** (6 / 20), rel=1e-12)


def test_code_bits_are_msb_first():
    assert deck.code_bits(4) == [1, 0, 0]
    assert deck.code_bits(3) == [0, 1, 1]
    with pytest.raises(ValueError):
        deck.code_bits(8)


def test_envelope_steps_at_the_given_times():
    text = deck.envelope([(100e-9, -30.0), (200e-9, None)])
    numbers = [float(word) for word in text[len("pwl(time, "):-1].split(",")]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times)
    assert levels[-1] == 0.0 and levels[-2] == 0.0
    assert times[-1] >= 1.0
    assert max(levels) == pytest.approx(deck.emf(-30) / 2)


def test_envelope_holds_its_last_level():
    text = deck.envelope([(0.0, -20.0)])
    numbers = [float(word) for word in text[len("pwl(time, "):-1].split(",")]
    assert numbers[-2] >= 1.0 and numbers[-1] == pytest.approx(deck.emf(-20) / 2)


def test_flattening_names_every_hbt_node():
    text = (CASES / "netlist" / "two_level.sp").read_text()
    found = netlist.devices(text, "xdut vcc 0 a b y z top")
    assert sorted(found) == sorted([
        ("xdut.xa.xq1", "xdut.mid1", "xdut.xa.tail"),
        ("xdut.xa.xq2", "xdut.mid2", "xdut.xa.tail"),
        ("xdut.xb.xq1", "y", "xdut.xb.tail"),
        ("xdut.xb.xq2", "z", "xdut.xb.tail"),
        ("xdut.xf", "vcc", "z"),
    ])


def test_flattening_refuses_a_wrong_port_count():
    text = (CASES / "netlist" / "two_level.sp").read_text()
    with pytest.raises(ValueError):
        netlist.devices(text, "xdut vcc 0 a b y top")


@pytest.mark.parametrize("shift, step, code", [
    (0.0, -12.0, 4), (-30.0, -12.0, 2), (28.0, -12.0, 6), (28.0, 12.0, 2), (-5.9, 12.0, 4), (-6.1, 12.0, 5),
    (200.0, -12.0, 7), (-200.0, -12.0, 0),
])
def test_code_placed_from_the_designed_step(shift, step, code):
    assert iip2.place_code(shift, step) == code


def test_neighbour_follows_the_shift():
    assert iip2.neighbour(3, 8e-6, -12.0) == 4
    assert iip2.neighbour(3, -8e-6, -12.0) == 2
    assert iip2.neighbour(0, -8e-6, -12.0) is None
    assert iip2.neighbour(7, 8e-6, 12.0) == 6
    assert iip2.far_end(4) == 0 and iip2.far_end(3) == 7


def test_code_pins_step_with_real_edges():
    steps = [(0.0, (4, 6)), (200e-9, (5, 2))]
    assert deck.code_level(steps, 0, 0) == "pwl(0 {0*vddl} 2e-07 {0*vddl} 2.002e-07 {1*vddl})"
    assert deck.code_level(steps, 1, 2) == "pwl(0 {1*vddl} 2e-07 {1*vddl} 2.002e-07 {0*vddl})"
    assert deck.code_level(steps, 0, 2) == "{1*vddl}"
    assert deck.code_level(steps, 1, 1) == "{1*vddl}"


def test_iip2_of_one_tone():
    assert iip2.iip2_of(24e-6, 0.085) == pytest.approx(-30 + 20 * math.log10(0.085 / 48e-6))
    assert iip2.iip2_of(-24e-6, 0.085, -27.0) == pytest.approx(-27 + 20 * math.log10(0.085 / 48e-6))


def test_resolution_checks_pass_a_clean_square_law():
    low = (48e-6, 0.085)
    high = (48e-6 * 10 ** (6 / 20), 0.085 * 10 ** (3 / 20))
    assert iip2.check_resolution("i", 24e-9, 0.085, low, high) == []


@pytest.mark.parametrize("floor, high, words", [
    (5e-6, (48e-6 * 10 ** (6 / 20), 0.12), "-60 dBm"),
    (1e-9, (48e-6 * 10 ** (3 / 20), 0.12), "grows by"),
    (1e-9, (0.0, 0.12), "grows by"),
])
def test_resolution_checks_fail_on_a_floor_or_a_wrong_slope(floor, high, words):
    problems = iip2.check_resolution("q", floor, 0.085, (48e-6, 0.085), high)
    assert len(problems) == 1 and words in problems[0]


def test_typ_reads_both_kinds_of_output():
    lines = ["[ 5.9 min] phase: phase tt: iq_phase_2400_deg=90.368, phase_error_deg=0.368, gain_mismatch_db=0.0529",
             "iip2_i_dbm = 50.381", "iip2_i_dbm = 51.5", "row gain_mismatch, met on the schematic: 0.0529 dB"]
    found = typ.figures_of(lines)
    assert found == {"iq_phase_2400_deg": "90.368", "phase_error_deg": "0.368", "gain_mismatch_db": "0.0529",
                     "iip2_i_dbm": "51.5"}


def test_typ_reads_the_iip2_row_of_sample_1_and_no_other(tmp_path):
    for name in ("tt_temp_27.0_sample_1", "tt_temp_27.0_untrimmed_0_sample_1", "tt_draw_12_temp_27.0_untrimmed_0",
                 "tt_temp_27.0_sample_2"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"{name}\n")
    assert typ.iip2_log(1, tmp_path).parent.name == "tt_temp_27.0_sample_1"
    (tmp_path / "tt_temp_27.0_sample_1" / "command.log").unlink()
    assert typ.iip2_log(1, tmp_path) is None
