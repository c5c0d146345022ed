"""Gm null spread of one mixer slice, schematic or extracted."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from core_gm_offset import CODES, imbalances, lo_common_mode, print_nulls, sources  # noqa: E402
from hmix import netlist, spice  # noqa: E402

TOP_LINE = "xs vcc 0 vddl ibc ibd rfp rfn lo lo lo lo d2 d1 d0 outp outn mixslice"

# Device groups by the nets of their collector, base and emitter
# The extraction renames every device but keeps these nets, so both netlists are read the same way.
GROUPS = {
    "gma": ("xcore_ca", "xcore_ga", "xcore_ea"),
    "gmb": ("xcore_cb", "xcore_gb", "xcore_eb"),
    "taila": ("xcore_ea", "ta", None),
    "tailb": ("xcore_eb", "tb", None),
}
SIZES = {"gma": 8, "gmb": 8, "taila": 12, "tailb": 12}


def slice_text(extracted):
    if extracted:
        return pathlib.Path(extracted).read_text()
    path = (ROOT / "cells" / "mixslice.sp").resolve()
    return spice.inline(path.read_text(), (path,))


def local(net):
    """A net of the slice named as the extraction names it (xcore_ca for xs.xcore.ca)."""
    if net == "0":
        return "gnd"
    return net.removeprefix("xs.").replace(".", "_")


def inventory(text):
    """HBTs of the slice as (path, collector, base, emitter, Nx), nets named as the extraction names them."""
    devices = netlist.terminals(text, TOP_LINE)
    sizes = {}
    for line in netlist.logical_lines(text):
        match = re.match(r"(?i)^(x\S+)\s.*\bnpn13g2\b.*\bnx\s*=\s*(\d+)", line)
        if match:
            sizes.setdefault(match[1].lower(), []).append(int(match[2]))
    found = []
    for path, nodes in devices:
        name = path.split(".")[-1]
        if len(sizes.get(name, [])) != 1:
            raise ValueError(f"{path}: no single Nx for the instance name {name}")
        found.append((path, local(nodes[0]), local(nodes[1]), local(nodes[2]), sizes[name][0]))
    return found


def groups(found):
    """Instance paths of each device group, checked against the schematic's sizes."""
    chosen = {}
    for group, (collector, base, emitter) in GROUPS.items():
        chosen[group] = [path for path, c, b, e, _ in found
                         if c == collector and b == base and (emitter is None or e == emitter)]
        if len(chosen[group]) != SIZES[group]:
            raise ValueError(f"{len(chosen[group])} devices in group {group}, not {SIZES[group]}")
    return chosen


def deck(text, chosen, lo_cm, vdd, vddl, solver=""):
    """One slice at DC, every LO line at lo_cm, stepped through CODES."""
    lines = [
        "* Gm offset of one slice",
        text,
        *sources(lo_cm),
        TOP_LINE,
        "rload outp outn 10k",
        # Step gmin by ngspice's default factor, with which every seed from 1 to 98 converged on KLU
        f".option reltol=1e-4 abstol=1e-12 gminfactor=10 {solver}".rstrip(),
        ".control",
        "save v(vcc) v(d2) v(d1) v(d0) " + " ".join(f"@q.{path}.qnpn13g2[ic]" for paths in chosen.values()
                                                    for path in paths),
    ]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
        lines += [f"alter vd{bit} dc = {value * vddl:g}" for bit, value in zip((2, 1, 0), bits)]

        # Ramp the supply from zero and keep the last point, as the core bench does
        lines.append(f"dc vvcc 0 {vdd:g} {vdd / 100:g}")
        for group, paths in chosen.items():
            lines.append(f"let {group} = " + " + ".join(f"@q.{path}.qnpn13g2[ic]" for path in paths))
            lines.append(f"let {group}_c{code} = {group}[length({group}) - 1]")
        lines += [f"let vcc_c{code} = v(vcc)[length(v(vcc)) - 1]",
                  f"let code_c{code} = 4*v(d2)[length(v(d2)) - 1] + 2*v(d1)[length(v(d1)) - 1] + v(d0)[length(v(d0)) - 1]",
                  f"print gma_c{code} gmb_c{code} taila_c{code} tailb_c{code} vcc_c{code} code_c{code}"]
    lines += [".endc", ""]
    return "\n".join(lines)


def measure_seed(folder, corner, seed, text, chosen, lo_cm):
    """Gm and tail imbalance at each code, in % of the tail current, for one mismatch sample."""
    levels = spice.corners()[corner]
    place = folder / f"seed{seed}"

    # Retry on Sparse where KLU loses the operating point at VCC = 0 V
    # Each solver fails on a few other samples at tt (KLU on schematic seed 99, Sparse on 49), and both reach
    # the same DC point once converged, so the retry does not change the figure.
    try:
        body = deck(text, chosen, lo_cm, levels["vdd"], levels["params"]["vddl"])
        log = spice.run(body, place, corner, seed, name="gm_offset")
    except RuntimeError as error:
        print(f"seed {seed}: KLU failed ({error}), run again on Sparse", flush=True)
        body = deck(text, chosen, lo_cm, levels["vdd"], levels["params"]["vddl"], solver="sparse")
        log = spice.run(body, place, corner, seed, name="gm_offset")
    return imbalances(log, levels, place, seed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", help="the extracted mixslice netlist; the schematic without it")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "budget" / "slice_gm_offset"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)
    try:
        text = slice_text(arguments.extracted)
        found = inventory(text)
        counts = {}
        for *_, nx in found:
            counts[nx] = counts.get(nx, 0) + 1
        print("npn13G2 by Nx: " + ", ".join(f"Nx {nx}: {count}" for nx, count in sorted(counts.items())))
        idle = [path for path, c, b, e, _ in found if c == b == e == "gnd"]
        print(f"npn13G2 with every terminal on GND: {len(idle)}")
        chosen = groups(found)
        print("groups: " + ", ".join(f"{group} {len(paths)}" for group, paths in chosen.items()), flush=True)

        lo_cm = lo_common_mode(folder, arguments.corner)
        print(f"lo_cm = {lo_cm:.4f}", flush=True)
        seeds = range(arguments.first, arguments.first + arguments.seeds)
        print_nulls(seeds, lambda seed: measure_seed(folder, arguments.corner, seed, text, chosen, lo_cm))
    except (RuntimeError, ValueError) as error:
        sys.exit(f"slice_gm_offset: {error}")


if __name__ == "__main__":
    main()
