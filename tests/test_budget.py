"""IM2 budget netlist rewriting and Gm offset arithmetic"""

import importlib.util
import pathlib
import re

import pytest

from hmix import budget

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = """.subckt mixcore VCC GND
xqga1 CA GA EA GND npn13G2 Nx=1
xre1 EA EB GND rppd w=2u l=2.18u b=0
xqa0_1 OUTP L0 CA GND npn13G2 Nx=2
xqta1 EA TA STA1 GND npn13G2 Nx=3
xrlp1 VCC OUTP GND rppd w=2u l=4.96u b=0
xcbias VBIAS GND cap_cmim w=25u l=25u
.ends mixcore
.subckt limiter VCC GND
xmtp EP IB GND GND sg13_hv_nmos w=150u l=1u ng=15
+ as=51p ad=51p
.ends limiter
.subckt hmix_top VCC GND
xppref pbias pbias VCC VCC sg13_hv_pmos w=8u l=2u ng=1
xcorei VCC GND mixcore
.ends hmix_top
"""


def load_bench():
    path = ROOT / "benches" / "blocks" / "core_gm_offset.py"
    spec = importlib.util.spec_from_file_location("core_gm_offset", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Groups

@pytest.mark.parametrize("cell, instance, group", [
    ("mixcore", "xqga1", "gm"), ("mixcore", "xqgb8", "gm"), ("mixcore", "xre4", "gm"), ("mixcore", "xrga", "gm"),
    ("mixcore", "xcrfn", "gm"), ("mixcore", "xqa0_1", "quartets"), ("mixcore", "xqb270_4", "quartets"),
    ("mixcore", "xqta5", "tails"), ("mixcore", "xrtb1", "tails"), ("mixcore", "xppa", "tails"),
    ("mixcore", "xqrb", "tails"), ("mixcore", "xrra", "tails"), ("mixcore", "xrln2", "loads"),
    ("mixcore", "xqrep", "rest"), ("mixcore", "xmib", "rest"), ("lophase", "xqbufp", "lo"),
    ("limiter", "xre1", "lo"), ("trimdac", "xpcell2", "rest"), ("testbuf", "xnsink", "rest"),
    ("hmix_top", "xpib5", "rest"),
])
def test_group_of(cell, instance, group):
    assert budget.group_of(cell, instance) == group


def test_logical_lines_join_continuations():
    lines = budget.logical_lines("xa 1 2 sg13_hv_nmos w=1u\n+ l=1u\nr1 1 0 1k")
    assert lines == ["xa 1 2 sg13_hv_nmos w=1u l=1u", "r1 1 0 1k"]


def test_device_of_reads_the_model_name():
    assert budget.device_of("xq1 c b e GND npn13G2 Nx=2") == "npn13g2"
    assert budget.device_of("xcorei VCC GND mixcore") is None
    assert budget.device_of("r1 a b 1k") is None


# Netlist rewriting

def test_restrict_all_changes_no_device():
    text = budget.restrict(CELLS, "all")
    assert "mm_ok" not in text.split(".ends budget_draw24")[-1]


def test_restrict_turns_off_every_device_outside_the_group():
    text = budget.restrict(CELLS, "quartets")
    body = text.split(".ends budget_draw24\n")[-1].split("\n")
    off = [line.split()[0] for line in body if line.endswith("mm_ok=0")]
    assert off == ["xqga1", "xre1", "xqta1", "xrlp1", "xcbias", "xmtp", "xppref"]
    assert "xqa0_1 OUTP L0 CA GND npn13G2 Nx=2" in body


def test_restrict_keeps_the_draw_count_in_place():
    body = budget.restrict(CELLS, "quartets").split(".ends budget_draw24\n")[-1].split("\n")
    for index, line in enumerate(body):
        if line.endswith("mm_ok=0"):
            device = budget.device_of(line)
            assert body[index + 1] == f"{line.split()[0]}_draw budget_draw{budget.DRAWS[device]}"


def test_draw_cells_take_the_listed_counts():
    text = budget.draw_cells()
    for count in set(budget.DRAWS.values()):
        cell = re.search(rf"\.subckt budget_draw{count}\n(.*?)\.ends", text, re.S)[1]
        assert cell.count("agauss(0, 1, 1)") == count
        assert cell.count("+ g") == count - 1


def test_restrict_refuses_a_set_mm_ok():
    with pytest.raises(ValueError, match="mm_ok already set"):
        budget.restrict(CELLS.replace("Nx=3", "Nx=3 mm_ok=1"), "gm")


def test_restrict_refuses_an_unknown_group():
    with pytest.raises(ValueError, match="unknown group"):
        budget.restrict(CELLS, "bridges")


# Budget arithmetic

def test_step_uses_the_outer_codes():
    results = {(1, "all", 0): {"i": [10e-6, 1e-2]}, (1, "all", 4): {"i": [3e-6, 1e-2]},
               (1, "all", 7): {"i": [-4e-6, 1e-2]}}
    assert budget.step(results, 1, "all", "i") == pytest.approx(-2e-6)
    assert budget.step(results, 1, "gm", "i") is None


def test_iip2_of_a_stored_result():
    # 24 uV of shift against 0.1 V of tone at -30 dBm, half the two-tone product
    assert budget.iip2_of([24e-6, 0.1]) == pytest.approx(36.375, abs=0.001)


# Gm offset arithmetic

def test_null_is_interpolated_on_the_nominal_scale():
    bench = load_bench()
    assert bench.null_percent(-4.0, 4.0) == pytest.approx(0.0)
    assert bench.null_percent(-2.0, 6.0) == pytest.approx(-3.5)
    assert bench.null_percent(2.0, 10.0) == pytest.approx(-10.5)
    with pytest.raises(ValueError):
        bench.null_percent(1.0, 1.0)


def test_summary_counts_the_nulls_in_range():
    bench = load_bench()
    inside, mean, sigma = bench.summary([-8.0, -7.0, 0.0, 7.0, 9.0])
    assert inside == 3
    assert mean == pytest.approx(0.2)
    assert sigma == pytest.approx(7.7910, abs=1e-4)


def test_core_deck_steps_the_codes():
    deck = load_bench().core_deck(1.79, 2.5, 1.2)
    assert deck.startswith("* ")
    assert deck.count("\ndc vvcc 0 2.5 0.025\n") == 3
    assert "alter vd2 dc = 1.2" in deck and "vlo lo 0 1.790000" in deck


def test_cells_digest_ignores_the_group():
    digests = {budget.cells_digest(budget.restrict(CELLS, group)) for group in budget.GROUPS}
    assert len(digests) == 1
    assert budget.cells_digest(CELLS.replace("Nx=3", "Nx=2")) not in digests


def test_whole_netlist_survives_a_run_patch(monkeypatch):
    before = budget.whole_netlist()
    monkeypatch.setattr(budget.deck, "netlist", lambda: "* patched\n")
    assert budget.whole_netlist() == before


def test_jobs_put_the_floor_run_and_the_reach_first():
    listed = budget.jobs([1, 2], ["all", "quartets", "gm"], ["gm"], [1])
    assert listed[0] == (1, "all", 4, True)
    assert listed[1:7] == [(seed, "all", code, False) for seed in (1, 2) for code in (4, 0, 7)]
    assert listed[7:] == [(1, "quartets", 4, False), (2, "quartets", 4, False), (1, "gm", 4, False),
                          (2, "gm", 4, False), (1, "gm", 0, False), (2, "gm", 0, False)]
    assert budget.run_name(1, "all", 4, True) == "s1_all_c4_floor"
