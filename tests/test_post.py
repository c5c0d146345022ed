"""Block supply currents of the top bench"""

import pathlib
import re

import numpy as np
import pytest

from hmix import netlist, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = [name for _, names, _ in post.SHARES for name in names]


def write_blocks(path, levels, rails=None, ripple=0.0, drop=()):
    """A blocks.dat over the top window with constant block currents in mA and a 2 MHz ripple on each."""
    time = np.linspace(0.0, 1.05e-6, 4201)
    columns = {}
    for name in BLOCKS:
        columns[name] = levels[name] * 1e-3 * (1 + ripple * np.sin(2 * np.pi * 2e6 * time))
    total = sum(levels.values()) * 1e-3 if rails is None else rails * 1e-3
    columns["vcc_total"] = total - 0.1e-3 + 0 * time
    columns["vddl_total"] = 0.1e-3 + 0 * time
    names = [name for name in columns if name not in drop]
    lines = ["time " + " ".join(names)]
    for index, moment in enumerate(time):
        lines.append(f"{moment:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


LEVELS = {"slice_i": 3.2, "slice_q": 2.9, "lophase": 1.5, "limiter1": 1.2, "limiter2": 1.2,
          "limiter3": 1.25, "limiter4": 1.25, "testbuf": 0.01, "bias": 0.24, "logic": 0.001}


def test_block_currents_and_shares(tmp_path, capsys):
    print("block currents: known levels with ripple over one whole period")
    write_blocks(tmp_path / "blocks.dat", LEVELS, ripple=0.3)
    post.block_currents(tmp_path)
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-0-9.e+]+)$", out)}
    assert figures["icc_slice_i_ma"] == pytest.approx(3.2, abs=1e-4)
    assert figures["icc_lo_path_ma"] == pytest.approx(6.4, abs=1e-4)
    assert figures["icc_support_ma"] == pytest.approx(0.251, abs=1e-4)
    assert figures["icc_blocks_ma"] == pytest.approx(sum(LEVELS.values()), abs=1e-4)
    assert "share core_i: 3.200 mA against 3.00 mA, 0.200 mA over" in out
    assert "share core_q: 2.900 mA against 3.00 mA, 0.100 mA under" in out
    assert "share lo_path: 6.400 mA against 2.40 mA, 4.000 mA over" in out


def test_shares_in_both_orders():
    print("shares: one core over and the other under, then swapped")
    means = {name: value * 1e-3 for name, value in LEVELS.items()}
    means["vcc_total"] = sum(LEVELS.values()) * 1e-3
    means["vddl_total"] = 0.0
    first = {group: excess for group, _, _, excess in post.shares(means)}
    means["slice_i"], means["slice_q"] = means["slice_q"], means["slice_i"]
    second = {group: excess for group, _, _, excess in post.shares(means)}
    assert first["core_i"] == pytest.approx(0.2) and first["core_q"] == pytest.approx(-0.1)
    assert second["core_i"] == pytest.approx(-0.1) and second["core_q"] == pytest.approx(0.2)


def test_blocks_that_miss_the_rails_fail(tmp_path):
    print("block currents: blocks 1 mA short of the rails")
    write_blocks(tmp_path / "blocks.dat", LEVELS, rails=sum(LEVELS.values()) + 1.0)
    with pytest.raises(ValueError, match="rails deliver"):
        post.block_currents(tmp_path)


def test_missing_block_fails(tmp_path):
    print("block currents: no column for limiter3")
    write_blocks(tmp_path / "blocks.dat", LEVELS, drop=("limiter3",))
    with pytest.raises(ValueError, match="limiter3"):
        post.block_currents(tmp_path)


def test_missing_or_garbled_blocks_file_fails(tmp_path):
    print("block currents: no file, then a garbled one")
    with pytest.raises(ValueError):
        post.block_currents(tmp_path)
    (tmp_path / "blocks.dat").write_text("time bias\n0 1e-3 7\n")
    with pytest.raises(ValueError):
        post.block_currents(tmp_path)


def test_analysis_seconds(tmp_path):
    print("cpu time: the last rusage line of a log, and a log without one")
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nicc_ma = 13\nTotal analysis time (seconds) = 612.25\n")
    assert post.analysis_seconds(log) == pytest.approx(612.25)
    log.write_text("icc_ma = 13\n")
    with pytest.raises(ValueError):
        post.analysis_seconds(log)
    with pytest.raises(ValueError):
        post.analysis_seconds(tmp_path / "none.log")


def body(text, name):
    """Instance lines of one subcircuit, with every split supply net named as in hmix_top."""
    lines, inside = [], False
    for line in netlist.logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = line.split()[1].lower() == name
        elif head == ".ends":
            inside = False
        elif inside:
            lines.append(re.sub(r"\b(VCC|VDDL)_\w+", r"\1", line))
    return lines


def test_top_bench_copy_matches_hmix_top():
    print("top bench: its copy of hmix_top differs only in the supply nets")
    top = body((ROOT / "cells" / "hmix_top.sp").read_text(), "hmix_top")
    copy = body((ROOT / "benches" / "top.sp").read_text(), "hmix_top_split")
    assert top and copy == top
