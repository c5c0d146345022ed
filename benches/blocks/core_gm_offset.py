"""Gm offset of one mixer core against the trim range."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hmix import spice  # noqa: E402

CODES = (0, 4, 7)
GM = [f"xqg{side}{index}" for side in "ab" for index in range(1, 9)]
SINKS = 12
TAILS = [f"xqt{side}{index}" for side in "ab" for index in range(1, SINKS + 1)]

LIMITER_DECK = """* Limiter output common mode, quiet LO
vvcc vcc 0 {vdd}
iib vcc ib 20u
vinp vcc inp 0.3
vinn vcc inn 0.3
xlim vcc 0 ib inp inn outp outn limiter
cloadp outp 0 100f
cloadn outn 0 100f
.control
op
let lo_cm = (v(outp) + v(outn))/2
print lo_cm
.endc
"""


def collector_sum(names):
    return " + ".join(f"@q.xcore.{name}.qnpn13g2[ic]" for name in names)


def sources(lo_cm):
    """Supplies, bias currents, the quiet LO at lo_cm, the RF terminations and the code pins of one slice."""
    return ["vvcc vcc 0 {vdd}", "vvddl vddl 0 {vddl}", "iibc vcc ibc 20u", "iibd vcc ibd 20u",
            f"vlo lo 0 {lo_cm:.6f}", "rrfp rfp 0 50", "rrfn rfn 0 50", "vd2 d2 0 0", "vd1 d1 0 0", "vd0 d0 0 0"]


def core_deck(lo_cm, vdd, vddl):
    """One core and its DAC at DC, every LO line at lo_cm, stepped through CODES."""
    lines = [
        "* Gm offset of one core",
        *sources(lo_cm),
        "xcore vcc 0 ibc rfp rfn lo lo lo lo ta tb outp outn mixcore",
        "xdac vcc 0 vddl ibd d2 d1 d0 ta tb trimdac",
        "rload outp outn 10k",
        ".option reltol=1e-4 abstol=1e-12",
        ".control",
        "save v(vcc) v(d2) v(d1) v(d0) " + " ".join(f"@q.xcore.{name}.qnpn13g2[ic]" for name in GM + TAILS),
    ]
    half = len(TAILS) // 2
    sums = {"gma": GM[:8], "gmb": GM[8:], "taila": TAILS[:half], "tailb": TAILS[half:]}
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
        lines += [f"alter vd{bit} dc = {value * vddl:g}" for bit, value in zip((2, 1, 0), bits)]

        # Ramp the supply from zero and keep the last point
        # A plain op fails to converge on some samples, and its transient fallback fails too.
        lines.append(f"dc vvcc 0 {vdd:g} {vdd / 100:g}")
        for name, devices in sums.items():
            lines.append(f"let {name} = {collector_sum(devices)}")
            lines.append(f"let {name}_c{code} = {name}[length({name}) - 1]")
        lines += [f"let vcc_c{code} = v(vcc)[length(v(vcc)) - 1]",
                  f"let code_c{code} = 4*v(d2)[length(v(d2)) - 1] + 2*v(d1)[length(v(d1)) - 1] + v(d0)[length(v(d0)) - 1]",
                  f"print gma_c{code} gmb_c{code} taila_c{code} tailb_c{code} vcc_c{code} code_c{code}"]
    lines += [".endc", ""]
    return "\n".join(lines)


def lo_common_mode(folder, corner):
    text = LIMITER_DECK.split("\n")
    deck = text[0] + "\n" + spice.cell_includes() + "\n".join(text[1:])
    log = spice.run(deck, folder / "lo_cm", corner, None, name="lo_cm")
    value = spice.values(log).get("lo_cm")
    if value is None or not 1.0 < value < 2.5:
        raise RuntimeError(f"no limiter output common mode in {folder / 'lo_cm'}")
    return value


def measure_seed(folder, corner, seed, lo_cm):
    """Gm and tail imbalance at each code, in % of the core's tail current, for one mismatch sample."""
    levels = spice.corners()[corner]
    text = core_deck(lo_cm, levels["vdd"], levels["params"]["vddl"]).split("\n")
    deck = text[0] + "\n" + spice.cell_includes() + "\n".join(text[1:])
    place = folder / f"seed{seed}"
    log = spice.run(deck, place, corner, seed, name="gm_offset")
    return imbalances(log, levels, place, seed)


def imbalances(log, levels, place, seed):
    """Gm and tail imbalance at each code from the printed collector sums of one run, checked."""
    if re.search(r"(?i)transient op|optran", log):
        raise RuntimeError(f"seed {seed}: an operating point fell back to a transient in {place}")
    values = spice.values(log)
    found = {}
    for code in CODES:
        names = [f"{name}_c{code}" for name in ("gma", "gmb", "taila", "tailb")]
        missing = [name for name in names if name not in values]
        if missing:
            raise RuntimeError(f"seed {seed}: {', '.join(missing)} missing in {place}")
        gm_a, gm_b, tail_a, tail_b = (values[name] for name in names)
        if abs(values.get(f"vcc_c{code}", 0) - levels["vdd"]) > 1e-6:
            raise RuntimeError(f"seed {seed}, code {code}: the supply ramp did not end at vdd in {place}")
        if abs(values.get(f"code_c{code}", -1) - levels["params"]["vddl"] * code) > 1e-6:
            raise RuntimeError(f"seed {seed}, code {code}: the code pins do not show code {code} in {place}")
        tail = tail_a + tail_b
        if not 2.6e-3 < tail < 3.4e-3 or abs(gm_a + gm_b - tail) > 0.02 * tail:
            raise RuntimeError(f"seed {seed}, code {code}: tails {tail * 1e3:.3f} mA, Gm collectors "
                               f"{(gm_a + gm_b) * 1e3:.3f} mA in {place}")
        found[code] = (100 * (gm_a - gm_b) / tail, 100 * (tail_a - tail_b) / tail)
    moved = found[7][1] - found[0][1]
    if not 10 < moved < 18:
        raise RuntimeError(f"seed {seed}: the tails moved {moved:.2f}% from code 0 to code 7 in {place}")
    return found


def null_percent(gm_low, gm_high):
    """DAC setting on its nominal scale (code n is 2n - 7 %) where the Gm imbalance interpolates to zero."""
    if gm_low == gm_high:
        raise ValueError("codes 0 and 7 give the same Gm imbalance")
    return -7.0 + 14.0 * gm_low / (gm_low - gm_high)


def summary(nulls):
    inside = sum(1 for value in nulls if -7.0 <= value <= 7.0)
    mean = sum(nulls) / len(nulls)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in nulls) / (len(nulls) - 1)) if len(nulls) > 1 else 0.0
    return inside, mean, sigma


def print_nulls(seeds, measure):
    """Print the imbalances and the null of each seed, then the null's spread; measure(seed) runs one seed."""
    print(f"{'seed':>4} {'Gm code 0 (%)':>14} {'Gm code 4 (%)':>14} {'Gm code 7 (%)':>14} "
          f"{'tail code 4 (%)':>16} {'null (%)':>9}", flush=True)
    nulls = []
    for seed in seeds:
        found = measure(seed)
        null = null_percent(found[0][0], found[7][0])
        nulls.append(null)
        print(f"{seed:>4} {found[0][0]:14.3f} {found[4][0]:14.3f} {found[7][0]:14.3f} "
              f"{found[4][1]:16.3f} {null:9.2f}", flush=True)
    inside, mean, sigma = summary(nulls)
    print(f"null_inside = {inside}")
    print(f"null_count = {len(nulls)}")
    print(f"null_mean_percent = {mean:.3f}")
    print(f"null_sigma_percent = {sigma:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "budget" / "gm_offset"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)
    try:
        lo_cm = lo_common_mode(folder, arguments.corner)
        print(f"lo_cm = {lo_cm:.4f}", flush=True)
        seeds = range(arguments.first, arguments.first + arguments.seeds)
        print_nulls(seeds, lambda seed: measure_seed(folder, arguments.corner, seed, lo_cm))
    except (RuntimeError, ValueError) as error:
        sys.exit(f"core_gm_offset: {error}")


if __name__ == "__main__":
    main()
