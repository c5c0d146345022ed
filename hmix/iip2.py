"""IIP2 after the IM2 trim: code search at 27 C and 2.5 V, then the chosen code and code 4 at the corner."""

import argparse
import math
import os
import pathlib
import sys

from hmix import deck, measure, spice

TONE_HZ = 2.46e9
BEAT = 50e-9
FIRST_SETTLE = 80e-9
SETTLE = 30e-9
AVERAGE = BEAT
SEARCH_CODES = (1, 6)
NOMINAL = {"temp": 27, "vdd": 2.5, "vddl": 1.2}
OPTIONS = ".option reltol=1e-5 abstol=1e-12 vntol=1e-8 method=gear maxord=2"


def segments(levels):
    """Tone schedule and averaging windows: an untoned segment first, then one for each level."""
    schedule, windows, start = [], [], 0.0
    stop = FIRST_SETTLE + AVERAGE
    windows.append((None, stop - AVERAGE, stop))
    for level in levels:
        start = stop
        stop = start + SETTLE + AVERAGE
        schedule.append((start, level))
        windows.append((level, stop - AVERAGE, stop))
    return schedule, windows, stop


def simulate(folder, name, codes, levels, conditions=None, corner="tt", seed=None):
    """One run with the tone stepped through levels; returns per channel the shift and 20 MHz amplitude per level."""
    schedule, windows, stop = segments(levels)
    text = (f"* IM2 shift at codes {codes[0]} and {codes[1]}\n"
            + deck.header(conditions, corner, seed) + deck.netlist()
            + deck.pins(codes, rf_text=deck.tone_source("rf", "rfp", "rfn", [(TONE_HZ, schedule)]))
            + OPTIONS + "\n"
            + f".tran 20p {stop:.6g} 0 10p\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata shift.dat out_i out_q\n.endc\n")
    place = pathlib.Path(folder) / name
    print(f"iip2: {name}: codes {codes}, tone {levels} dBm", flush=True)
    spice.execute(text, place)
    time, columns = measure.read_wrdata(place / "shift.dat")
    found = {}
    for channel in ("i", "q"):
        trace = columns[f"out_{channel}"]
        base = measure.mean_over_periods(time, trace, BEAT, windows[0][1], windows[0][2])
        per_level = {}
        for level, start, stop_window in windows[1:]:
            mean = measure.mean_over_periods(time, trace, BEAT, start, stop_window)
            grid, samples = measure.resample(time, trace, 0.1e-9, start, stop_window)
            _, amplitudes, _ = measure.tone_fit(grid, samples, [1 / BEAT, 2 / BEAT])
            per_level[level] = (mean - base, amplitudes[0])
        found[channel] = per_level
    return found


def iip2_of(shift, level=-30.0):
    delta, amplitude = shift[level]
    return measure.iip2_dbm(level, amplitude, delta)


def check_resolution(channel, shifts):
    """The bench's own floor and slope, from the run at code 4."""
    delta_30, amplitude_30 = shifts[-30.0]
    limit = amplitude_30 / (2 * 10 ** ((35 - (-30)) / 20))
    floor = abs(shifts[-60.0][0]) / limit
    slope = 20 * math.log10(abs(shifts[-27.0][0]) / abs(delta_30))
    print(f"floor_ratio_{channel} = {floor:.4f}")
    print(f"slope_{channel}_db = {slope:.3f}")
    problems = []
    if floor >= 0.1:
        problems.append(f"{channel}: a -60 dBm tone shifts the output by {floor:.2f} of the +35 dBm shift (limit 0.1)")
    if not 5.5 <= slope <= 6.5:
        problems.append(f"{channel}: the shift grows by {slope:.2f} dB from -30 to -27 dBm (6 +- 0.5 dB expected)")
    return problems


def search(folder, conditions, corner, seed):
    """Two codes, interpolation to the null, then the chosen code confirmed."""
    low, high = SEARCH_CODES
    first = simulate(folder, f"search_{low}", (low, low), [-30.0], conditions, corner, seed)
    second = simulate(folder, f"search_{high}", (high, high), [-30.0], conditions, corner, seed)
    chosen = []
    for channel in ("i", "q"):
        fraction, code = measure.null_code(low, first[channel][-30.0][0], high, second[channel][-30.0][0])
        print(f"null_{channel} = {fraction:.3f}")
        chosen.append(code)
    confirm = simulate(folder, f"confirm_{chosen[0]}_{chosen[1]}", tuple(chosen), [-30.0], conditions, corner, seed)
    for channel, code in zip(("i", "q"), chosen):
        print(f"code_{channel} = {code}")
        print(f"iip2_search_{channel}_dbm = {iip2_of(confirm[channel]):.3f}")
    return tuple(chosen), confirm


def bench(folder, corner_name=None, seed=None):
    corner = os.environ.get("SIGNOFF_CORNER", corner_name or "tt")
    nominal = dict(NOMINAL)
    chosen, confirm = search(folder, nominal, corner, seed)
    at_corner = {"temp": float(os.environ.get("SIGNOFF_TEMP", nominal["temp"])),
                 "vdd": float(os.environ.get("SIGNOFF_VDD", nominal["vdd"])),
                 "vddl": float(os.environ.get("SIGNOFF_VDDL", nominal["vddl"]))}
    if at_corner == {key: float(value) for key, value in nominal.items()}:
        trimmed = confirm
    else:
        trimmed = simulate(folder, "corner_chosen", chosen, [-30.0], at_corner, corner, seed)
    untrimmed = simulate(folder, "corner_code4", (4, 4), [-60.0, -30.0, -27.0], at_corner, corner, seed)
    problems = []
    for channel in ("i", "q"):
        print(f"iip2_dbm = {iip2_of(trimmed[channel]):.3f}")
        print(f"iip2_{channel}_dbm = {iip2_of(trimmed[channel]):.3f}")
        print(f"iip2_untrimmed_dbm = {iip2_of(untrimmed[channel]):.3f}")
        print(f"iip2_untrimmed_{channel}_dbm = {iip2_of(untrimmed[channel]):.3f}")
        problems += check_resolution(channel, untrimmed[channel])
    if problems:
        sys.exit("iip2: the bench cannot resolve the shift it measures: " + "; ".join(problems))


def trim(folder, seed, corner="tt"):
    """Every code on one mismatch sample at 27 C and 2.5 V, both channels stepped together."""
    table = {}
    for code in range(8):
        table[code] = simulate(folder, f"code_{code}", (code, code), [-30.0], NOMINAL, corner, seed)
    print(f"{'code':>4} {'shift I (uV)':>13} {'IIP2 I (dBm)':>13} {'shift Q (uV)':>13} {'IIP2 Q (dBm)':>13}")
    for code, shifts in table.items():
        cells = []
        for channel in ("i", "q"):
            cells += [f"{shifts[channel][-30.0][0] * 1e6:13.2f}", f"{iip2_of(shifts[channel]):13.2f}"]
        print(f"{code:>4} " + " ".join(cells))
    for channel in ("i", "q"):
        best = max(range(8), key=lambda code: iip2_of(table[code][channel]))
        print(f"chosen code {channel.upper()} = {best}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", action="store_true", help="step all eight codes on one sample")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    seed = arguments.seed
    if os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    folder = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "iip2")
    try:
        if arguments.trim:
            trim(folder, seed, arguments.corner)
        else:
            bench(folder, arguments.corner, seed)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"iip2: {error}")


if __name__ == "__main__":
    main()
