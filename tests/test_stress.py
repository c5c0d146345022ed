"""Collector-emitter stress on the extracted slice"""

import pathlib

import numpy as np
import pytest

from hmix import netlist, spice, stress

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlist"
SLICE = CASES / "mixslice_extracted.sp"
SLICE_HBTS = 6


def signoff_cells(tmp_path, extra=""):
    """A cells file as sign-off writes it: the schematic blocks and the extracted slice."""
    parts = []
    for name in ("lophase", "limiter", "testbuf"):
        path = (spice.ROOT / "cells" / f"{name}.sp").resolve()
        parts.append(spice.inline(path.read_text(), (path,)))
    parts.append(SLICE.read_text())
    parts.append(extra)
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench stress\n" + "\n".join(parts))
    return path


def test_extracted_slice_names(tmp_path, monkeypatch):
    print("stress: HBTs of two extracted slices by their extracted names")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_cells(tmp_path)))
    hbts = netlist.devices(stress.circuit_text(), stress.TOP_LINE)
    other = netlist.model_lines((spice.ROOT / "cells" / "lophase.sp").read_text())["lophase"]
    other += 4 * netlist.model_lines((spice.ROOT / "cells" / "limiter.sp").read_text())["limiter"]
    assert len(hbts) == 2 * SLICE_HBTS + other
    found = {path: (collector, emitter) for path, collector, emitter in hbts}
    assert found["xdut.xslicei.x4"] == ("bbip", "xdut.xslicei.xcore_ca")
    assert found["xdut.xsliceq.x4"] == ("bbqp", "xdut.xsliceq.xcore_ca")
    assert found["xdut.xslicei.x5"] == ("bbin", "xdut.xslicei.xcore_ca")
    assert found["xdut.xslicei.x1"] == ("xdut.xslicei.xcore_ea", "xdut.xslicei.emitter_")
    assert found["xdut.xsliceq.x6"] == ("0", "0")


def test_cells_defined_twice_fail(tmp_path, monkeypatch):
    print("stress: a cells file that also defines the wire loads")
    extra = (spice.ROOT / "cells" / "wireloads.sp").read_text()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_cells(tmp_path, extra)))
    with pytest.raises(ValueError, match="defined twice"):
        netlist.devices(stress.circuit_text(), stress.TOP_LINE)


def test_missing_slice_fails(tmp_path, monkeypatch):
    print("stress: a cells file without mixslice")
    path = signoff_cells(tmp_path)
    path.write_text(path.read_text().replace(".subckt mixslice", ".subckt mixslice_old"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(ValueError, match="mixslice is not defined"):
        netlist.devices(stress.circuit_text(), stress.TOP_LINE)


def test_garbled_hbt_line_fails():
    print("stress: an HBT line with a stray word after the model")
    text = SLICE.read_text().replace("X4 OUTP L0 xcore_ca GND npn13g2 nx=2", "X4 OUTP L0 xcore_ca GND npn13g2 rppd")
    top = "xdut vcc 0 vddl ibc ibd rfp rfn l0 l90 l180 l270 d2 d1 d0 outp outn mixslice"
    assert len(netlist.devices(SLICE.read_text(), top)) == SLICE_HBTS
    with pytest.raises(ValueError, match="5 npn13g2 devices found"):
        netlist.devices(text, top)


HBTS = [("xdut.xa", "c1", "e1"), ("xdut.xb", "c2", "0"), ("xdut.xdummy", "0", "0")]


def columns(high_a, high_b):
    time = np.linspace(0, 1e-9, 11)
    bump = np.sin(np.pi * time / 1e-9)
    return {"v(c1)": 0.2 + high_a * bump, "v(e1)": 0.2 + 0 * time, "v(c2)": high_b * bump}


def test_peak_vce_in_both_orders():
    print("stress: the worst device, first one way round and then the other")
    assert stress.peak_vce(columns(1.4, 0.9), HBTS, "case") == (pytest.approx(1.4), "xdut.xa")
    assert stress.peak_vce(columns(0.9, 1.4), HBTS, "case") == (pytest.approx(1.4), "xdut.xb")


def test_peak_vce_missing_probe_fails():
    print("stress: a collector node that the waveform file lacks")
    waves = columns(1.4, 0.9)
    del waves["v(c2)"]
    with pytest.raises(ValueError, match=r"v\(c2\)"):
        stress.peak_vce(waves, HBTS, "case")


def test_peak_vce_not_a_number_fails():
    print("stress: a collector voltage that is not a number")
    waves = columns(1.4, 0.9)
    waves["v(c1)"][3] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        stress.peak_vce(waves, HBTS, "case")


def slice_script():
    import importlib
    import sys
    sys.path.insert(0, str(spice.ROOT / "benches" / "blocks"))
    return importlib.import_module("slice_gm_offset")


def test_slice_groups_by_nets():
    print("slice Gm offset: device groups of the schematic slice by their nets")
    script = slice_script()
    found = script.inventory(script.slice_text(None))
    chosen = script.groups(found)
    assert {group: len(paths) for group, paths in chosen.items()} == script.SIZES
    assert "xs.xcore.xqga1" in chosen["gma"] and "xs.xcore.xqtb12" in chosen["tailb"]
    assert sorted(nx for *_, nx in found).count(5) == 24


def test_slice_groups_short_of_devices_fail():
    print("slice Gm offset: an extracted slice with one Gm device a side")
    script = slice_script()
    found = script.inventory(SLICE.read_text())
    assert ("xs.x2", "xcore_ca", "xcore_ga", "xcore_ea", 1) in found
    with pytest.raises(ValueError, match="group gma"):
        script.groups(found)
