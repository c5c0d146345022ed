"""IIP2 after the IM2 trim, from toned and untoned runs paired on one fixed time grid."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from hmix import deck, measure, spice

TONE_HZ = 2.46e9
BEAT = 50e-9
# The code lines leave their undefined start at t = 0 and kick the core's bias, so the shift is still about
# 1 uV off at 50 ns at ss_cold and 2 uV off on the extracted slices (doc/notes/mixslice-startup-settle.md).
FIRST = 80e-9
TONE_SETTLE = 20e-9
CODE_SETTLE = 40e-9
LEVEL = -30.0
NOMINAL = {"temp": 27, "vdd": 2.5, "vddl": 1.2}

# Fixed time grid of each corner, from the halving record in doc/notes/iip2-paired-runs.md
GRIDS = {"tt": 10e-12, "ss_cold": 10e-12, "ff_hot": 10e-12}

# Designed shift per code step at 27 C and 2.5 V, from the whole-IP runs in doc/notes/trim-lever.md.
# The Q core's outputs are crossed, so its shift moves the other way.
STEP_UV = {"i": 6.9, "q": -6.9}

# A confirmation misses when the shift at the placed code exceeds this share of a step
MISS = 0.6

# trtol keeps truncation-error control from cutting the step, so both runs of a pair take the grid's points
OPTIONS = ".option method=trap reltol=1e-3 trtol=1e6"


def timeline(plan):
    """Code steps, tone schedule and averaging windows of a plan of (codes, dBm) segments.

    Each segment's codes and tone level start where the window before it ends; a code step settles longer
    than a tone step.
    """
    if not plan:
        raise ValueError("the plan holds no segment")
    steps, tone, windows, end, previous = [], [], [], 0.0, None
    for index, (codes, level) in enumerate(plan):
        codes = tuple(codes)
        if index == 0:
            start = FIRST
        else:
            start = end + (CODE_SETTLE if codes != previous else TONE_SETTLE)
        if codes != previous:
            steps.append((end, codes))
        tone.append((end, level))
        windows.append((start, start + BEAT))
        end, previous = start + BEAT, codes
    return steps, tone, windows, end


def deck_text(title, steps, tone, stop, conditions, corner, seed, grid):
    rf = deck.tone_source("rf", "rfp", "rfn", [(TONE_HZ, tone)])
    return (f"* {title}\n" + deck.header(conditions, corner, seed) + deck.netlist()
            + deck.pins(steps, rf_text=rf) + OPTIONS + "\n"
            + f".tran {grid:.6g} {stop:.6g} 0 {grid:.6g}\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata shift.dat out_i out_q\n.endc\n")


def run_pair(folder, name, plan, conditions, corner, seed, grid):
    """A toned and an untoned run of one plan; returns {channel: [(codes, dBm, shift, beat amplitude)]}."""
    steps, tone, windows, stop = timeline(plan)
    stop += 5 * grid
    quiet = [(start, None) for start, _ in tone]
    place = pathlib.Path(folder) / name
    described = ", ".join(f"{codes[0]}/{codes[1]} at {level:g} dBm" for codes, level in plan)
    print(f"iip2: {name}: {described}, {stop * 1e9:.0f} ns on a {grid * 1e12:.0f} ps grid", flush=True)
    texts = {"on": deck_text(f"IM2 shift, {name}, toned", steps, tone, stop, conditions, corner, seed, grid),
             "off": deck_text(f"IM2 shift, {name}, untoned", steps, quiet, stop, conditions, corner, seed, grid)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda key: spice.execute(texts[key], place / key), texts))
    time_on, on = measure.read_wrdata(place / "on" / "shift.dat")
    time_off, off = measure.read_wrdata(place / "off" / "shift.dat")
    found = {}
    for channel in ("i", "q"):
        rows = []
        for (codes, level), (start, stop_window) in zip(plan, windows):
            shift = measure.paired_shift(time_on, on[f"out_{channel}"], time_off, off[f"out_{channel}"],
                                         BEAT, start, stop_window)
            grid_points, samples = measure.resample(time_on, on[f"out_{channel}"], 0.1e-9, start, stop_window)
            _, amplitudes, _ = measure.tone_fit(grid_points, samples, [1 / BEAT, 2 / BEAT])
            rows.append((tuple(codes), level, shift, float(amplitudes[0])))
        found[channel] = rows
    print(f"iip2: {name}: {time_on.size} time points in each run", flush=True)
    return found


def run_pairs(folder, plans, conditions, corner, seed, grid):
    """Several pairs at once, each from t = 0; returns {name: found} as run_pair gives it."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = {name: pool.submit(run_pair, folder, name, plan, conditions, corner, seed, grid)
                   for name, plan in plans.items()}
        return {name: future.result() for name, future in futures.items()}


def iip2_of(shift, amplitude, level=LEVEL):
    return measure.iip2_dbm(level, amplitude, shift)


def place_code(shift, step):
    """The code that the designed step moves the shift at code 4 closest to zero."""
    if not (math.isfinite(shift) and math.isfinite(step) and step != 0):
        raise ValueError(f"cannot place a code from shift {shift} and step {step}")
    return min(7, max(0, int(math.floor(4 - shift / step + 0.5))))


def neighbour(code, shift, step):
    """The next code toward which the shift points, or None at the end of the range."""
    other = code - (1 if shift / step > 0 else -1)
    return other if 0 <= other <= 7 else None


def far_end(code):
    return 0 if code >= 4 else 7


def check_resolution(channel, floor_shift, low, high):
    """The bench's own floor and slope: a -60 dBm tone and the 3 dB step at the far end of the code range.

    low and high are the (shift, amplitude) at -30 and -27 dBm.
    """
    limit = low[1] / (2 * 10 ** ((35 - LEVEL) / 20))
    floor = abs(floor_shift) / limit
    slope = 20 * math.log10(abs(high[0]) / abs(low[0])) if low[0] and high[0] else float("nan")
    print(f"floor_ratio_{channel} = {floor:.4f}")
    print(f"slope_{channel}_db = {slope:.3f}")
    problems = []
    if not floor < 0.1:
        problems.append(f"{channel}: a -60 dBm tone shifts the output by {floor:.2f} of the +35 dBm shift (limit 0.1)")
    if not 5.5 <= slope <= 6.5:
        problems.append(f"{channel}: the shift grows by {slope:.2f} dB from -30 to -27 dBm (6 +- 0.5 dB expected)")
    return problems


def conditions_of_corner(corner):
    """Temperature and supplies that sign-off sets, or those of the corner outside sign-off."""
    entry = spice.corners()[corner]
    return {"temp": float(os.environ.get("SIGNOFF_TEMP", entry["temp"])),
            "vdd": float(os.environ.get("SIGNOFF_VDD", entry["vdd"])),
            "vddl": float(os.environ.get("SIGNOFF_VDDL", entry["params"]["vddl"]))}


def confirm(folder, chosen, shifts, conditions, corner, seed, grid):
    """Try the neighbour of each channel whose shift at the placed code misses; returns the better codes."""
    trial = dict(chosen)
    for channel in ("i", "q"):
        if abs(shifts[channel][0]) > MISS * abs(STEP_UV[channel]) * 1e-6:
            other = neighbour(chosen[channel], shifts[channel][0], STEP_UV[channel])
            if other is not None:
                trial[channel] = other
    if trial == chosen:
        return chosen, shifts
    print(f"iip2: the placed codes {chosen['i']}/{chosen['q']} miss, trying {trial['i']}/{trial['q']}", flush=True)
    found = run_pair(folder, "neighbour", [((trial["i"], trial["q"]), LEVEL)], conditions, corner, seed, grid)
    better, kept = dict(chosen), dict(shifts)
    for channel in ("i", "q"):
        _, _, shift, amplitude = found[channel][0]
        if trial[channel] != chosen[channel] and abs(shift) < abs(shifts[channel][0]):
            better[channel], kept[channel] = trial[channel], (shift, amplitude)
    return better, kept


def bench(folder, corner="tt", seed=None):
    grid = GRIDS.get(corner)
    if grid is None:
        raise ValueError(f"no time grid is recorded for corner {corner}")
    at_corner = conditions_of_corner(corner)
    same = at_corner == {key: float(value) for key, value in NOMINAL.items()}

    # Place the code from the untrimmed shift at 27 C and 2.5 V
    placed = run_pair(folder, "place", [((4, 4), LEVEL)], NOMINAL, corner, seed, grid)
    chosen = {}
    for channel in ("i", "q"):
        shift = placed[channel][0][2]
        chosen[channel] = place_code(shift * 1e6, STEP_UV[channel])
        print(f"shift_nominal_code4_{channel}_uv = {shift * 1e6:.3f}")
        print(f"placed_code_{channel} = {chosen[channel]}")

    # Run the floor, the held code, code 4 and the far end at the corner, every reading in a pair from t = 0
    # At -40 C the shift takes well over 20 ns to follow a step of the code or of the tone level, so no run
    # steps either. At 27 C and 2.5 V the placing run already holds code 4, and the held code's run is the
    # confirmation.
    held = (chosen["i"], chosen["q"])
    end = (far_end(chosen["i"]), far_end(chosen["q"]))
    plans = {"floor": [(held, -60.0)], "held": [(held, LEVEL)], "end": [(end, LEVEL)],
             "end_3db": [(end, LEVEL + 3)]}
    if not same:
        plans["mid"] = [((4, 4), LEVEL)]
    found = run_pairs(folder, plans, at_corner, corner, seed, grid)
    if same:
        found["mid"] = placed
    rows = {channel: [found[name][channel][0][2:] for name in ("floor", "held", "mid", "end", "end_3db")]
            for channel in ("i", "q")}
    trimmed = {channel: rows[channel][1] for channel in ("i", "q")}
    if same:
        chosen, trimmed = confirm(folder, chosen, trimmed, at_corner, corner, seed, grid)

    # Report each channel
    problems = []
    for channel in ("i", "q"):
        shift, amplitude = trimmed[channel]
        untrimmed = rows[channel][2]
        step = (rows[channel][3][0] - untrimmed[0]) / (end[("i", "q").index(channel)] - 4)
        print(f"code_{channel} = {chosen[channel]}")
        print(f"shift_{channel}_uv = {shift * 1e6:.3f}")
        print(f"shift_untrimmed_{channel}_uv = {untrimmed[0] * 1e6:.3f}")
        print(f"step_{channel}_uv = {step * 1e6:.3f}")
        print(f"beat_{channel}_mv = {amplitude * 1e3:.3f}")
        print(f"iip2_dbm = {iip2_of(shift, amplitude):.3f}")
        print(f"iip2_{channel}_dbm = {iip2_of(shift, amplitude):.3f}")
        print(f"iip2_untrimmed_dbm = {iip2_of(*untrimmed):.3f}")
        print(f"iip2_untrimmed_{channel}_dbm = {iip2_of(*untrimmed):.3f}")
        problems += check_resolution(channel, rows[channel][0][0], rows[channel][3], rows[channel][4])
    if problems:
        sys.exit("iip2: the bench cannot resolve the shift it measures: " + "; ".join(problems))


def trim(folder, seed, corner="tt", workers=None):
    """Every code on one mismatch sample at 27 C and 2.5 V, both channels stepped together, a pair a code."""
    grid = GRIDS[corner]
    workers = workers or max(1, min(4, (os.cpu_count() or 2) // 2))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {code: pool.submit(run_pair, folder, f"code_{code}", [((code, code), LEVEL)], NOMINAL, corner,
                                     seed, grid) for code in range(8)}
        found = {code: future.result() for code, future in futures.items()}
    print(f"{'code':>4} {'shift I (uV)':>13} {'IIP2 I (dBm)':>13} {'shift Q (uV)':>13} {'IIP2 Q (dBm)':>13}")
    for code in range(8):
        cells = []
        for channel in ("i", "q"):
            _, _, shift, amplitude = found[code][channel][0]
            cells += [f"{shift * 1e6:13.2f}", f"{iip2_of(shift, amplitude):13.2f}"]
        print(f"{code:>4} " + " ".join(cells))
    for channel in ("i", "q"):
        shifts = np.array([found[code][channel][0][2] for code in range(8)])
        best = int(np.argmin(np.abs(shifts)))
        inside = bool(np.any(np.sign(shifts[:-1]) != np.sign(shifts[1:])))
        print(f"chosen code {channel.upper()} = {best}"
              + ("" if inside else " (the shift does not change sign inside the code range)"))


def halving(folder, corner, seed, grid):
    """The floor and code 4, and the slope at code 0, a pair each, on a grid and on half of it."""
    plans = {"floor": [((4, 4), -60.0)], "mid": [((4, 4), LEVEL)], "end": [((0, 0), LEVEL)],
             "end_3db": [((0, 0), LEVEL + 3)]}
    conditions = conditions_of_corner(corner)
    results = {}
    for label, step in (("coarse", grid), ("fine", grid / 2)):
        named = {f"{name}_{step * 1e12:g}ps": plan for name, plan in plans.items()}
        found = run_pairs(folder, named, conditions, corner, seed, step)
        results[label] = {name: found[f"{name}_{step * 1e12:g}ps"] for name in plans}
    print(f"{'segment':>16} {'channel':>7} {grid * 1e12:>8g} ps (uV) {grid * 0.5e12:>8g} ps (uV) {'difference':>10}")
    for channel in ("i", "q"):
        for name, plan in plans.items():
            (codes, level), = plan
            coarse = results["coarse"][name][channel][0][2] * 1e6
            fine = results["fine"][name][channel][0][2] * 1e6
            print(f"{codes[0]}/{codes[1]} {level:>6g} dBm {channel:>7} {coarse:>14.3f} {fine:>14.3f} {coarse - fine:>10.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", action="store_true", help="step all eight codes on one sample")
    parser.add_argument("--halving", type=float, metavar="PS", help="compare a grid of PS ps with its half")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    seed = arguments.seed
    if os.environ.get("SIGNOFF_SEED"):
        seed = int(os.environ["SIGNOFF_SEED"])
    corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    folder = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "iip2")
    try:
        if arguments.trim:
            trim(folder, seed, corner)
        elif arguments.halving:
            halving(folder, corner, seed, arguments.halving * 1e-12)
        else:
            bench(folder, corner, seed)
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"iip2: {error}")


if __name__ == "__main__":
    main()
