"""Worst collector-emitter voltage of every HBT over a supply ramp and a transient of every mode change."""

import os
import pathlib
import resource

import numpy as np

from hmix import deck, measure, netlist, spice

TOP_LINE = "xdut vcc vddl 0 iref lop lon rfp rfn bbip bbin bbqp bbqn ci2 ci1 ci0 cq2 cq1 cq0 test strobe latch side tc2 tc1 tc0 atest hmix_top"
STOP = 420e-9
STEP = 20e-12


def circuit_text():
    """The cells and the levels above, each subcircuit once, as the deck reads them."""
    parts = []
    if os.environ.get("SIGNOFF_NETLIST"):
        path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        parts.append(spice.inline(path.read_text(), (path.resolve(),)))
    else:
        for name in spice.CELLS:
            path = (spice.ROOT / "cells" / f"{name}.sp").resolve()
            parts.append(spice.inline(path.read_text(), (path,)))

    # Follow the top level's own includes, the wire loads and the sequencer
    top = deck.TOP.resolve()
    parts.append(spice.inline(top.read_text(), (top,)))
    return "\n".join(parts)


def peak_vce(columns, hbts, label):
    """(peak, device) of the highest collector-emitter voltage in one waveform file."""
    worst = (-1.0, "")
    length = len(next(iter(columns.values())))
    for path, collector, emitter in hbts:
        probes = []
        for node in (collector, emitter):
            if node == "0":
                probes.append(np.zeros(length))
            elif f"v({node})" in columns:
                probes.append(columns[f"v({node})"])
            else:
                raise ValueError(f"{label}: no probe v({node}) for {path}")
        vce = probes[0] - probes[1]
        if not np.all(np.isfinite(vce)):
            raise ValueError(f"{label}: {path} has a collector-emitter voltage that is not a number")
        peak = float(vce.max())
        if peak > worst[0]:
            worst = (peak, path)
    return worst


def stimulus():
    """Code steps, TEST toggling with strobes, and VDDL at 0 V, on top of a -3 dBm LO and two -20 dBm tones."""
    tones = deck.tone_source("rf", "rfp", "rfn", [(2.441e9, [(0.0, -20.0)]), (2.442e9, [(0.0, -20.0)])])
    text = deck.pins((4, 4), lo_dbm=-3.0, rf_text=tones)

    # Step the codes, toggle TEST with strobes, then drop VDDL
    steps = {
        "vci2": "pwl(0 {vddl} 100n {vddl} 101n 0 150n 0 151n {vddl})",
        "vci1": "pwl(0 0 100n 0 101n 0 150n 0 151n {vddl})",
        "vci0": "pwl(0 0 100n 0 101n 0 150n 0 151n {vddl})",
        "vcq2": "pwl(0 {vddl} 100n {vddl} 101n 0 150n 0 151n {vddl})",
        "vtest": "pwl(0 0 200n 0 201n {vddl} 280n {vddl} 281n 0)",
        "vstrobe": "pulse(0 {vddl} 215n 200p 200p 4.8n 20n 3)",
        "vlatch": "pwl(0 0 250n 0 251n {vddl} 270n {vddl} 271n 0)",
        "vddl": "pwl(0 {vddl} 320n {vddl} 325n 0 380n 0 385n {vddl})",
    }
    lines = []
    for line in text.split("\n"):
        name = line.split(" ")[0]
        if name in steps:
            words = line.split()
            line = f"{words[0]} {words[1]} {words[2]} {steps[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench(folder, corner="tt", seed=None):
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[corner]["vdd"])
    text = circuit_text()
    hbts = netlist.devices(text, TOP_LINE)
    if not hbts:
        raise ValueError("no npn13G2 was found below hmix_top")
    nodes = sorted({node for _, collector, emitter in hbts for node in (collector, emitter) if node != "0"})
    print(f"stress: {len(hbts)} HBTs on {len(nodes)} nodes", flush=True)
    saves = " ".join(f"v({node})" for node in nodes)
    names = " ".join(f"v({node})" for node in nodes)
    # Run the ramp and the transient as two processes, because the sequencer's co-simulation does not
    # start again after a first analysis in the same ngspice session.
    # Integrate with gear across the supply ramp and VDDL steps, where the kit MOS models tend to stop on tiny steps
    common = deck.header(None, corner, seed) + deck.netlist() + stimulus() + ".option method=gear\n"
    writing = "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    place = pathlib.Path(folder)

    # Ramp on Sparse, because KLU lost the operating point at VCC = 0 V on the extracted slices
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.execute("* Collector-emitter stress, supply ramp\n" + common + ".option sparse\n"
                  + f".control\nsave {saves}\ndc vcc 0 {vdd:g} 0.02\n{writing}wrdata ramp.dat {names}\n.endc\n",
                  place, name="ramp")
    spice.execute("* Collector-emitter stress, mode changes\n" + common
                  + f".control\nsave {saves} i(vcc) i(vddl) v(atest)\n"
                  + f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}\n{writing}"
                  + f"wrdata transient.dat {names} i(vcc) i(vddl) v(atest)\n.endc\n", place, name="transient")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Check both sweeps ran to their ends
    worst = (-1.0, "", "")
    for label, end in (("ramp", vdd), ("transient", STOP)):
        axis, columns = measure.read_wrdata(place / f"{label}.dat")
        if abs(axis[-1] - end) > 1e-3 * end:
            raise ValueError(f"{label}: the run ends at {axis[-1]:.6g}, not at {end:.6g}")
        peak, path = peak_vce(columns, hbts, label)
        if peak > worst[0]:
            worst = (peak, path, label)
    print(f"worst_vce_device: {worst[1]} in the {worst[2]}")
    print(f"hbt_count = {len(hbts)}")
    print(f"vce_max_v = {worst[0]:.4f}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_s = {cpu:.1f}")

    # Read ATEST leakage and supply current with VDDL at 0 V against normal mode
    axis, columns = measure.read_wrdata(place / "transient.dat")
    normal = measure.mean_over_periods(axis, -columns["i(vcc)"], 1 / 1.22e9, 160e-9, 195e-9)
    absent = measure.mean_over_periods(axis, -columns["i(vcc)"], 1 / 1.22e9, 335e-9, 375e-9)

    # The tester load (1 Mohm, 10 pF) still discharges from test mode, so take the IP's own current
    # into ATEST as V/R + C dV/dt over the window. The window starts 55 ns after TEST falls, so it shows
    # how far the test buffer has turned off by then, not its steady leakage.
    start, stop = np.interp([335e-9, 375e-9], axis, columns["v(atest)"])
    mean = measure.mean_over_periods(axis, columns["v(atest)"], 40e-9, 335e-9, 375e-9)
    leakage = abs(mean / 1e6 + 10e-12 * (stop - start) / 40e-9)
    print(f"icc_normal_ma = {normal * 1e3:.4f}")
    print(f"icc_vddl_absent_ma = {absent * 1e3:.4f}")
    print(f"atest_current_after_test_ua = {leakage * 1e6:.4f}")


def main():
    deck.run_command("stress", bench)


if __name__ == "__main__":
    main()
