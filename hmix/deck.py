"""Decks that drive the whole IP at its pins, for the command benches."""

import math
import os
import pathlib
import re
import sys

from hmix import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hmix_top.sp"
SOURCE_OHMS = 100.0


def emf(dbm):
    """Peak emf of a 100 ohm differential source for an available power in dBm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def code_bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0 to 7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


# The kit's model sections that carry mismatch, as sign-off names them for a mismatch sample
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def draw_of_row():
    """The mismatch draw that the point's row names with the bench parameter draw, or None."""
    value = os.environ.get("SIGNOFF_DRAW")
    if value is None or value == "":
        return None
    draw = float(value)
    if draw != int(draw) or draw < 1:
        raise ValueError(f"the bench parameter draw must be a whole number from 1, not {value}")
    return int(draw)


def with_draw(text, draw):
    """A header of a point without mismatch turned into that of mismatch sample draw, as sign-off writes one.

    Sign-off's header of sample N takes each mismatch-bearing section of the kit with its _mismatch suffix and
    sets .option seed=N; nothing else differs. A header that already holds mismatch is refused.
    """
    if re.search(r"(?im)^\.lib\s+\S+\s+\S+_mismatch\s*$", text):
        raise ValueError("the header already holds mismatch sections, so a row with samples cannot also name a draw")
    lines, swapped, seeded = [], 0, 0
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith(MISMATCH_LIBRARIES):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            swapped += 1
        elif re.match(r"(?i)\s*\.option\b.*\bseed\s*=", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={draw}", line)
            seeded += 1
        lines.append(line)
    if swapped != len(MISMATCH_LIBRARIES) or seeded != 1:
        raise ValueError(f"the header holds {swapped} of the {len(MISMATCH_LIBRARIES)} mismatch-bearing model "
                         f"sections and {seeded} seed options, so draw {draw} cannot be set")
    return "\n".join(lines)


def header(conditions=None, corner="tt", seed=None):
    """The header of this corner and sample, with temperature and supplies replaced if asked.

    Under sign-off it is the header that sign-off wrote, turned into that of mismatch sample N where the point's
    row sets the bench parameter draw = N; outside it, the project's own for corner and seed.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        draw = draw_of_row()
        if draw is not None:
            text = with_draw(text, draw)
    else:
        text = spice.header(spice.corners()[corner], seed)
    if not conditions:
        return text
    kept = [line for line in text.split("\n")
            if not re.match(r"(?i)\s*\.temp\b", line) and not re.match(r"(?i)\s*\.param\s+(vdd|vddl)\s*=", line)]
    kept.append(f".temp {conditions['temp']}")
    kept.append(f".param vdd={conditions['vdd']} vddl={conditions['vddl']}")
    return "\n".join(kept) + "\n"


def netlist():
    """The cells as sign-off hands them over (or the project's own files), then the levels above."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    else:
        cells = spice.cell_includes()
    return cells + f'.include "{TOP}"\n'


def envelope(schedule, ramp=2e-9):
    """A pwl() of the emf amplitude per side that steps through (time, dBm or None) with short ramps."""
    points, level = ["0", "0"], 0.0
    for start, dbm in schedule:
        new = emf(dbm) / 2 if dbm is not None else 0.0
        if start > 0:
            points += [f"{start:.6g}", f"{level:.9g}"]
        points += [f"{start + ramp:.6g}", f"{new:.9g}"]
        level = new

    # Hold the last level, because pwl() in a B source extrapolates past its last point
    points += ["1", f"{level:.9g}"]
    return "pwl(time, " + ", ".join(points) + ")"


def tone_source(name, node_p, node_n, tones):
    """A differential 100 ohm source of one or more tones, each given as (frequency, schedule)."""
    terms = " + ".join(f"{envelope(schedule)} * sin(2*pi*{frequency:.9g}*time)" for frequency, schedule in tones)
    return (f"b{name}p {name}_sp 0 v = {terms}\n"
            f"b{name}n {name}_sn 0 v = -({terms})\n"
            f"r{name}p {name}_sp {node_p} {SOURCE_OHMS / 2:g}\n"
            f"r{name}n {name}_sn {node_n} {SOURCE_OHMS / 2:g}\n")


def code_level(steps, channel, bit, edge=0.2e-9):
    """A pin level that follows (time, (code I, code Q)) steps, as a constant or a pwl() with real edges."""
    values = [code_bits(codes[channel])[2 - bit] for _, codes in steps]
    if len(set(values)) == 1:
        return f"{{{values[0]}*vddl}}"
    points, level = [f"0 {{{values[0]}*vddl}}"], values[0]
    for (start, _), value in zip(steps[1:], values[1:]):
        if value != level:
            points += [f"{start:.6g} {{{level}*vddl}}", f"{start + edge:.6g} {{{value}*vddl}}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def pins(codes=(4, 4), lo_dbm=-6.0, lo_hz=1.22e9, rf_text=None, test="0", strobe="0", latch="0", side="0"):
    """Supplies, LO, RF, code and test pins, loads and the IP instance.

    codes is one pair (code I, code Q), or a list of (time, pair) steps that the code pins follow.
    """
    steps = codes if isinstance(codes, list) else [(0.0, tuple(codes))]
    lo = emf(lo_dbm) / 2
    lines = [
        "vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}", "iref vcc iref 20u",
        f"vlop lo_sp 0 dc 0 sin(0 {lo:.9g} {lo_hz:.9g})", f"vlon lo_sn 0 dc 0 sin(0 {-lo:.9g} {lo_hz:.9g})",
        "rlop lo_sp lop 50", "rlon lo_sn lon 50",
    ]
    for index, channel in enumerate(("ci", "cq")):
        for bit in (2, 1, 0):
            lines.append(f"v{channel}{bit} {channel}{bit}_s 0 {code_level(steps, index, bit)}")
            lines.append(f"r{channel}{bit} {channel}{bit}_s {channel}{bit} 1k")
    for pin, level in (("test", test), ("strobe", strobe), ("latch", latch), ("side", side)):
        lines.append(f"v{pin} {pin}_s 0 {level}")
        lines.append(f"r{pin} {pin}_s {pin} 1k")
    lines += [
        "xdut vcc vddl 0 iref lop lon rfp rfn bbip bbin bbqp bbqn ci2 ci1 ci0 cq2 cq1 cq0",
        "+ test strobe latch side tc2 tc1 tc0 atest hmix_top",
        "rloadi bbip bbin 10k", "cloadi bbip bbin 2p", "rloadq bbqp bbqn 10k", "cloadq bbqp bbqn 2p",
        "ctc2 tc2 0 200f", "ctc1 tc1 0 200f", "ctc0 tc0 0 200f", "ratest atest 0 1meg", "catest atest 0 10p",
    ]
    if rf_text is None:
        rf_text = "rrfp rfp 0 50\nrrfn rfn 0 50\n"
    return "\n".join(lines) + "\n" + rf_text


def run_command(name, bench):
    """Run a command bench at the corner and sample that sign-off sets, or at the corner given on the command line."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / name)
    corner = os.environ.get("SIGNOFF_CORNER", sys.argv[1] if len(sys.argv) > 1 else "tt")
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None

    # Refuse a corner that the limits do not define, unless sign-off hands over its own header
    known = spice.corners()
    if corner not in known and not os.environ.get("SIGNOFF_HEADER"):
        sys.exit(f"{name}: unknown corner {corner!r}, the known corners are {', '.join(known)}")
    try:
        bench(folder, corner, seed)
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"{name}: {error}")
