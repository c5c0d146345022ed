"""IIP2 after the IM2 trim: code search at 27 C and 2.5 V, then the chosen code and code 4 at the corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

from hmix import deck, measure, spice

TONE_HZ = 2.46e9
BEAT = 50e-9
FIRST_SETTLE = 60e-9
SETTLE = 30e-9
CODE_SETTLE = 120e-9
AVERAGE = BEAT
SEARCH_CODES = (1, 6)
NOMINAL = {"temp": 27, "vdd": 2.5, "vddl": 1.2}
OPTIONS = ".option reltol=1e-5 abstol=1e-12 vntol=1e-8"


def segments(plan):
    """Times of a plan of (codes, tone level or None) segments: tone steps, code steps and averaging windows.

    The first segment and each one that follows a code step get a longer settling time.
    """
    tone, codes, windows, stop, previous = [], [], [], 0.0, None
    for index, (pair, level) in enumerate(plan):
        start = stop
        settle = FIRST_SETTLE if index == 0 else CODE_SETTLE if pair != previous else SETTLE
        stop = start + settle + AVERAGE
        if pair != previous:
            codes.append((start, tuple(pair)))
        tone.append((start, level))
        windows.append((tuple(pair), level, stop - AVERAGE, stop))
        previous = pair
    return tone, codes, windows, stop


def simulate(folder, name, codes, levels, conditions=None, corner="tt", seed=None):
    """One run at one pair of codes with the tone stepped through levels; returns {channel: {level: (shift, amplitude)}}."""
    codes = tuple(codes)
    plan = [(codes, None)] + [(codes, level) for level in levels]
    found = run_plan(folder, name, plan, conditions, corner, seed)
    return {channel: {level: found[channel][(codes, level)] for level in levels} for channel in found}


def run_plan(folder, name, plan, conditions=None, corner="tt", seed=None):
    """One run through a plan of (codes, tone level) segments.

    Returns, per channel, {(codes, level): (DC shift against the last untoned segment at those codes,
    20 MHz output amplitude)} for every toned segment.
    """
    tone, codes, windows, stop = segments(plan)
    text = (f"* IM2 shift, {name}\n"
            + deck.header(conditions, corner, seed) + deck.netlist()
            + deck.pins(codes, rf_text=deck.tone_source("rf", "rfp", "rfn", [(TONE_HZ, tone)]))
            + OPTIONS + "\n"
            + f".tran 20p {stop:.6g} 0 20p\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata shift.dat out_i out_q\n.endc\n")
    place = pathlib.Path(folder) / name
    print(f"iip2: {name}: " + ", ".join(f"{pair[0]}/{pair[1]} {level if level is not None else 'off'}"
                                       for pair, level in plan), flush=True)
    spice.execute(text, place)
    time, columns = measure.read_wrdata(place / "shift.dat")
    found = {}
    for channel in ("i", "q"):
        trace = columns[f"out_{channel}"]
        base, per_segment = {}, {}
        for pair, level, start, stop_window in windows:
            mean = measure.mean_over_periods(time, trace, BEAT, start, stop_window)
            if level is None:
                base[pair] = mean
                continue
            if pair not in base:
                raise ValueError(f"{name}: the tone at codes {pair} has no untoned segment before it")
            grid, samples = measure.resample(time, trace, 0.1e-9, start, stop_window)
            _, amplitudes, _ = measure.tone_fit(grid, samples, [1 / BEAT, 2 / BEAT])
            per_segment[(pair, level)] = (mean - base[pair], amplitudes[0])
        found[channel] = per_segment
    return found


def iip2_of(shift, level=-30.0):
    """IIP2 from the (shift, amplitude) of one tone at level."""
    delta, amplitude = shift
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
    """Two codes in one run, interpolation to the null; returns the chosen codes."""
    low, high = SEARCH_CODES
    plan = [((low, low), None), ((low, low), -30.0), ((high, high), None), ((high, high), -30.0)]
    found = run_plan(folder, "search", plan, conditions, corner, seed)
    chosen = []
    for channel in ("i", "q"):
        first = found[channel][((low, low), -30.0)][0]
        second = found[channel][((high, high), -30.0)][0]
        fraction, code = measure.null_code(low, first, high, second)
        print(f"search_shift_{channel}_code{low}_uv = {first * 1e6:.3f}")
        print(f"search_shift_{channel}_code{high}_uv = {second * 1e6:.3f}")
        print(f"null_{channel} = {fraction:.3f}")
        chosen.append(code)
    return tuple(chosen)


def corner_plan(chosen):
    """Code 4 with the floor and slope levels, then the chosen codes with the tone off and on.

    Code 4 comes first, so that its floor and slope are not read while the trim DAC settles from a step.
    """
    plan = [((4, 4), None), ((4, 4), -60.0), ((4, 4), -30.0), ((4, 4), -27.0)]
    if tuple(chosen) == (4, 4):
        return plan
    return plan + [(tuple(chosen), None), (tuple(chosen), -30.0)]


def bench(folder, corner_name=None, seed=None):
    corner = os.environ.get("SIGNOFF_CORNER", corner_name or "tt")
    nominal = dict(NOMINAL)
    chosen = search(folder, nominal, corner, seed)
    at_corner = {"temp": float(os.environ.get("SIGNOFF_TEMP", nominal["temp"])),
                 "vdd": float(os.environ.get("SIGNOFF_VDD", nominal["vdd"])),
                 "vddl": float(os.environ.get("SIGNOFF_VDDL", nominal["vddl"]))}
    if at_corner != {key: float(value) for key, value in nominal.items()}:
        confirm = run_plan(folder, "confirm", [(chosen, None), (chosen, -30.0)], nominal, corner, seed)
        for channel in ("i", "q"):
            print(f"iip2_confirm_{channel}_dbm = {iip2_of(confirm[channel][(chosen, -30.0)]):.3f}")
    found = run_plan(folder, "corner", corner_plan(chosen), at_corner, corner, seed)
    problems = []
    for index, channel in enumerate(("i", "q")):
        shifts = {level: found[channel][((4, 4), level)] for level in (-60.0, -30.0, -27.0)}
        trimmed = found[channel][(chosen, -30.0)]
        print(f"code_{channel} = {chosen[index]}")
        print(f"shift_{channel}_uv = {trimmed[0] * 1e6:.3f}")
        print(f"shift_untrimmed_{channel}_uv = {shifts[-30.0][0] * 1e6:.3f}")
        print(f"iip2_dbm = {iip2_of(trimmed):.3f}")
        print(f"iip2_{channel}_dbm = {iip2_of(trimmed):.3f}")
        print(f"iip2_untrimmed_dbm = {iip2_of(shifts[-30.0]):.3f}")
        print(f"iip2_untrimmed_{channel}_dbm = {iip2_of(shifts[-30.0]):.3f}")
        problems += check_resolution(channel, shifts)
    if problems:
        sys.exit("iip2: the bench cannot resolve the shift it measures: " + "; ".join(problems))


def trim(folder, seed, corner="tt", workers=None):
    """Every code on one mismatch sample at 27 C and 2.5 V, both channels stepped together.

    Each code is a run of its own, in parallel; the same seed draws the same sample in every run.
    """
    workers = workers or min(8, os.cpu_count() or 1)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {code: pool.submit(simulate, folder, f"code_{code}", (code, code), [-30.0], NOMINAL, corner, seed)
                   for code in range(8)}
        found = {code: future.result() for code, future in futures.items()}
    print(f"{'code':>4} {'shift I (uV)':>13} {'IIP2 I (dBm)':>13} {'shift Q (uV)':>13} {'IIP2 Q (dBm)':>13}")
    for code in range(8):
        cells = []
        for channel in ("i", "q"):
            shift = found[code][channel][-30.0]
            cells += [f"{shift[0] * 1e6:13.2f}", f"{iip2_of(shift):13.2f}"]
        print(f"{code:>4} " + " ".join(cells))
    for channel in ("i", "q"):
        best = max(range(8), key=lambda code: iip2_of(found[code][channel][-30.0]))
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
