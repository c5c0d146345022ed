"""IIP2 after the IM2 trim, from toned runs paired with shared untoned runs on one fixed time grid."""

import argparse
import concurrent.futures
import contextlib
import fcntl
import hashlib
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

from hmix import deck, measure, spice

TONE_HZ = 2.46e9
BEAT = 50e-9
# The code lines hold their code from the operating point on. From 40 ns both channels read within 0.3 uV of
# their settled shift on the extracted slices at tt and ss_cold (the note "The IM2 shift on the extracted slices
# had not settled", section "Code lines defined from the operating point").
FIRST = 40e-9
LEVEL = -30.0
FLOOR_LEVEL = -60.0
SLOPE_LEVEL = -27.0
HIGH_SLOPE_LEVEL = -24.0
NOMINAL = {"temp": 27, "vdd": 2.5, "vddl": 1.2}
MIDDLE = (4, 4)
# Runs at once in one bench point, where the machine has a core free for each (see parallel). Sign-off counts a
# command bench as one core and runs as many points at once as there are cores, so a point keeps to two runs,
# and to one while the machine is full: with two throughout, thirteen to sixteen ngspice runs shared eight cores
# and each took up to a fifth more CPU-seconds (doc/notes/bench-cpu-budget.md). make trim runs four.
WORKERS = 2
TRIM_WORKERS = 4

# Fixed time grid of each corner, from the halving record in doc/notes/iip2-paired-runs.md
GRIDS = {"tt": 10e-12, "ss_cold": 10e-12, "ff_hot": 10e-12}

# Designed shift per code step at 27 C and 2.5 V, from the whole-IP runs in doc/notes/trim-lever.md.
# Both cores take their switching offset on the slice's L0/L180 lines, so the Q shift moves the same way as I's.
STEP_UV = {"i": 6.9, "q": 6.9}

# A confirmation misses when the shift at the placed code exceeds this share of a step
MISS = 0.6

# A grid error of about 1 uV bends the slope of a smaller far-end shift by more than the check allows. Where the
# far end stays under it at -30 dBm (the short code range of slow dies at 85 C), the slope is read 3 dB higher.
LEAST_END_SHIFT = 20e-6

# trtol keeps truncation-error control from cutting the step, so every run of a pair takes the grid's points
OPTIONS = ".option method=trap reltol=1e-3 trtol=1e6 klu gminfactor=3"

CHANNELS = ("i", "q")


def window():
    """The averaging window and the stop time that every run shares."""
    return FIRST, FIRST + BEAT


def deck_text(title, codes, level, stop, conditions, corner, seed, grid):
    """One run from t = 0 at fixed codes, toned at level dBm, or untoned where level is None."""
    rf = deck.tone_source("rf", "rfp", "rfn", [(TONE_HZ, [(0.0, level)])])

    # Drop the bench's own parameters, which sign-off writes into the header, so that points of different rows
    # make the same deck
    header = re.sub(r"(?im)^\.param\s+(untrimmed|draw)\s*=.*\n", "", deck.header(conditions, corner, seed))
    return (f"* {title}\n" + header + deck.netlist()
            + deck.pins(tuple(codes), rf_text=rf) + OPTIONS + "\n"
            + f".tran {grid:.6g} {stop:.6g} 0 {grid:.6g}\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata shift.dat out_i out_q\n.endc\n")


def solver_of(log):
    """The linear solver that an ngspice log names, or None."""
    found = re.findall(r"(?i)Using (.+?) as Direct Linear Solver", log)
    return found[-1].strip() if found else None


def cpu_seconds():
    """CPU time of every finished child process of this one."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def parallel(wanted, load=None, cores=None):
    """How many of wanted runs to start at once: all where the last minute's load leaves a core for each, else one."""
    if wanted <= 1:
        return max(wanted, 0)
    try:
        load = os.getloadavg()[0] if load is None else load
    except OSError:
        return 1
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    return wanted if load + wanted <= cores else 1


def tone_label(level):
    return "off" if level is None else f"{'m' if level < 0 else 'p'}{abs(level):g}dbm"


class Shared:
    """Runs that the points of one sign-off run of this bench have in common, each kept where it first ran.

    Points of different rows at one process and sample place their code from the same decks at 27 C and 2.5 V
    (the iip2 row's ss_cold points and the iip2_ss_hot row's points at 85 C). Sign-off gives every point its own
    folder under one folder of the bench, which it empties before each run. A point that runs a deck leaves its
    folder's path under the deck's key there, and a later point with the same deck reads that run's output.
    A point that asks for a deck while another point runs it waits for it.
    """

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def of_signoff(cls):
        """The store beside this point's folder under sign-off, or None outside it."""
        point = os.environ.get("SIGNOFF_DIR")
        return cls(pathlib.Path(point).parent / "shared") if point else None

    @staticmethod
    def key(text):
        """A digest of the deck with its files read in, without its comment lines, and of its d_cosim images."""
        whole = spice.inline(text)
        kept = [line for line in whole.split("\n") if not line.lstrip().startswith("*")]
        digest = hashlib.sha256("\n".join(kept).encode())
        for image in sorted(set(re.findall(r'sim_args=\["([^"]+)"', whole))):
            path = pathlib.Path(image)
            digest.update(path.read_bytes() if path.exists() else image.encode())
        return digest.hexdigest()[:24]

    @contextlib.contextmanager
    def hold(self, key):
        """Yields the folder of an earlier run of the deck of this key, or None, holding its lock meanwhile."""
        with open(self.folder / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            origin = self.folder / f"{key}.origin"
            found = pathlib.Path(origin.read_text().strip()) if origin.exists() else None
            yield found if found is not None and (found / "shift.dat").exists() else None

    def record(self, key, folder):
        """Leave the folder of a finished run under its deck's key (called while its lock is held)."""
        origin = self.folder / f"{key}.origin"
        partial = origin.with_suffix(".partial")
        partial.write_text(f"{pathlib.Path(folder).resolve()}\n")
        partial.rename(origin)


class Runs:
    """Single toned and untoned runs of one corner, sample and grid, each run once and kept by its settings.

    A reading pairs a toned run with the untoned run of the same codes and conditions, so readings that share a
    code share that untoned run.
    """

    def __init__(self, folder, corner, seed, grid, workers=WORKERS, shared=None):
        self.folder = pathlib.Path(folder)
        self.corner, self.seed, self.grid, self.workers = corner, seed, grid, workers
        self.shared = shared
        self.done = {}
        self.count = 0
        self.borrowed = 0
        self.factors = {}
        self.settings = {}

    def key(self, codes, level, conditions):
        held = tuple(sorted((name, float(value)) for name, value in conditions.items()))
        return tuple(int(code) for code in codes), level, held

    def name(self, codes, level, conditions):
        where = "nominal" if self.key(codes, level, conditions)[2] == self.key(codes, level, NOMINAL)[2] else "corner"
        return f"{where}_{codes[0]}{codes[1]}_{tone_label(level)}"

    def group(self, key):
        """The runs that are read against each other: every level at one code pair and one set of conditions."""
        return key[0], key[2]

    def simulate(self, codes, level, conditions):
        """One ngspice run; returns its time points and the two differential outputs."""
        name = self.name(codes, level, conditions)
        stop = window()[1] + 5 * self.grid
        text = deck_text(f"IM2 shift, {name}", codes, level, stop, conditions, self.corner, self.seed, self.grid)
        factor = self.factors.get(self.group(self.key(codes, level, conditions)))
        if factor is not None:
            text = spice.with_gmin_factor(text, factor)
        if self.shared is None:
            return self.read_run(name, self.folder / name, spice.execute(text, self.folder / name, fallbacks=()))
        key = self.shared.key(text)
        with self.shared.hold(key) as origin:
            if origin is not None:
                found = self.read_run(name, origin, (origin / "run.log").read_text())
                self.borrowed += 1
                print(f"iip2: {name}: the same deck ran in point {origin.parent.name}; its output is read there",
                      flush=True)
                return found
            found = self.read_run(name, self.folder / name, spice.execute(text, self.folder / name, fallbacks=()))
            self.shared.record(key, self.folder / name)
            return found

    @staticmethod
    def read_run(name, folder, log):
        """The time points and outputs of a finished run, whose log must name KLU."""
        solver = solver_of(log)
        if solver is None or solver.upper() != "KLU":
            raise RuntimeError(f"run {name} used {solver or 'a solver its log does not name'}, not KLU")
        time, traces = measure.read_wrdata(folder / "shift.dat")
        print(f"iip2: {name}: {time.size} time points, {solver}", flush=True)
        return time, traces

    def need(self, wanted):
        """Run every (codes, level, conditions) not yet run, several at once."""
        fresh = {}
        for codes, level, conditions in wanted:
            key = self.key(codes, level, conditions)
            if key not in self.done and key not in fresh:
                fresh[key] = (codes, level, conditions)
        if not fresh:
            return
        print(f"iip2: starting {len(fresh)} runs: "
              + ", ".join(self.name(*settings) for settings in fresh.values()), flush=True)
        before = cpu_seconds()
        failed = set()
        at_once = parallel(min(self.workers, len(fresh)))
        if at_once < min(self.workers, len(fresh)):
            print("iip2: the machine has no free core for a second run, so these runs go one at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=at_once) as pool:
            futures = {key: pool.submit(self.simulate, *settings) for key, settings in fresh.items()}
            for key, future in futures.items():
                try:
                    self.done[key] = future.result()
                except spice.OperatingPointError:
                    failed.add(self.group(key))
                self.count += 1
        spent = cpu_seconds() - before
        print(f"iip2: {len(fresh)} runs took {spent:.1f} CPU-s, {spent / len(fresh):.1f} a run", flush=True)

        # Repeat every run of a pair whose operating point failed with the next gmin factor, because runs of
        # one pair must take the same operating point path for their difference to hold
        if failed:
            again = [settings for key, settings in {**fresh, **self.settings}.items() if self.group(key) in failed]
            for group in failed:
                tried = self.factors.get(group)
                left = spice.GMIN_FALLBACKS[spice.GMIN_FALLBACKS.index(tried) + 1:] if tried else spice.GMIN_FALLBACKS
                if not left:
                    raise spice.OperatingPointError(f"iip2: no operating point for codes {group[0]} with any gmin factor")
                self.factors[group] = left[0]
                print(f"iip2: no operating point for codes {group[0][0]}/{group[0][1]}; every run of that pair is "
                      f"repeated with gmin factor {left[0]}", flush=True)
            for key in [key for key in self.done if self.group(key) in failed]:
                del self.done[key]
            self.need(again)
        self.settings.update(fresh)

    def reading(self, codes, level, conditions):
        """{channel: (shift, beat amplitude)} from the toned run at level and the untoned run of its codes."""
        self.need([(codes, level, conditions), (codes, None, conditions)])
        time_on, on = self.done[self.key(codes, level, conditions)]
        time_off, off = self.done[self.key(codes, None, conditions)]
        start, stop = window()
        found = {}
        for channel in CHANNELS:
            trace = f"out_{channel}"
            if trace not in on or trace not in off:
                raise ValueError(f"run {self.name(codes, level, conditions)} holds no {trace}")
            shift = measure.paired_shift(time_on, on[trace], time_off, off[trace], BEAT, start, stop)
            points, samples = measure.resample(time_on, on[trace], 0.1e-9, start, stop)
            _, amplitudes, _ = measure.tone_fit(points, samples, [1 / BEAT, 2 / BEAT])
            found[channel] = (shift, float(amplitudes[0]))
        return found


def run_pair(folder, name, plan, conditions, corner, seed, grid):
    """Readings of a plan of (codes, dBm), each toned run from t = 0 paired with the untoned run of its codes.

    Returns {channel: [(codes, dBm, shift, beat amplitude)]} in the order of the plan.
    """
    runs = Runs(pathlib.Path(folder) / name, corner, seed, grid)
    runs.need([(codes, tone, conditions) for codes, level in plan for tone in (level, None)])
    readings = [runs.reading(codes, level, conditions) for codes, level in plan]
    return {channel: [(tuple(codes), level, *found[channel]) for (codes, level), found in zip(plan, readings)]
            for channel in CHANNELS}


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


def null_code(shifts, step):
    """The code at which the shift would cross zero, from {code: shift} read under one set of conditions.

    Two codes give the line through the pair that brackets zero, or else through the pair of smallest shifts;
    a single code takes the designed step.
    """
    if not shifts:
        raise ValueError("no reading to place a null from")
    if not all(math.isfinite(value) for value in shifts.values()) or not (math.isfinite(step) and step != 0):
        raise ValueError(f"cannot place a null from shifts {shifts} and step {step}")
    if len(shifts) == 1:
        (code, shift), = shifts.items()
        return code - shift / step
    ordered = sorted(shifts.items())
    pairs = list(zip(ordered, ordered[1:]))
    bracketing = [pair for pair in pairs if pair[0][1] * pair[1][1] <= 0]
    (low, low_shift), (high, high_shift) = (bracketing[0] if bracketing
                                            else min(pairs, key=lambda pair: abs(pair[0][1]) + abs(pair[1][1])))
    if low_shift == high_shift:
        raise ValueError(f"codes {low} and {high} read the same shift, so they place no null")
    return low - low_shift * (high - low) / (high_shift - low_shift)


def nulls_at_27c(runs):
    """Each channel's null from every code pair that the bench read at 27 C and 2.5 V."""
    read = [key[0] for key in runs.done if key[1] == LEVEL and key[2] == runs.key(MIDDLE, LEVEL, NOMINAL)[2]]
    found = {}
    for index, channel in enumerate(CHANNELS):
        shifts = {}
        for codes in read:
            shifts.setdefault(codes[index], runs.reading(codes, LEVEL, NOMINAL)[channel][0])
        found[channel] = null_code(shifts, STEP_UV[channel] * 1e-6)
    return found


def far_end(code):
    return 0 if code >= 4 else 7


def check_resolution(channel, floor_shift, beat, low, high, low_level=LEVEL):
    """The bench's own floor and slope: a -60 dBm tone and a 3 dB step at the far end of the code range.

    beat is the beat amplitude at -30 dBm, and low and high are the (shift, amplitude) at low_level and 3 dB above.
    """
    limit = beat / (2 * 10 ** ((35 - LEVEL) / 20))
    floor = abs(floor_shift) / limit
    slope = 20 * math.log10(abs(high[0]) / abs(low[0])) if low[0] and high[0] else float("nan")
    print(f"floor_ratio_{channel} = {floor:.4f}")
    print(f"slope_{channel}_db = {slope:.3f}")
    print(f"slope_from_{channel}_dbm = {low_level:g}")
    problems = []
    if not floor < 0.1:
        problems.append(f"{channel}: a -60 dBm tone shifts the output by {floor:.2f} of the +35 dBm shift (limit 0.1)")
    if not abs(low[0]) >= LEAST_END_SHIFT:
        problems.append(f"{channel}: the shift at the far end is {low[0] * 1e6:.2f} uV at {low_level:g} dBm, under the "
                        f"{LEAST_END_SHIFT * 1e6:g} uV that a slope reading needs")
    if not 5.5 <= slope <= 6.5:
        problems.append(f"{channel}: the shift grows by {slope:.2f} dB from {low_level:g} to {low_level + 3:g} dBm "
                        f"(6 +- 0.5 dB expected)")
    return problems


def conditions_of_corner(corner):
    """Temperature and supplies that sign-off sets, or those of the corner outside sign-off."""
    entry = spice.corners()[corner]
    return {"temp": float(os.environ.get("SIGNOFF_TEMP", entry["temp"])),
            "vdd": float(os.environ.get("SIGNOFF_VDD", entry["vdd"])),
            "vddl": float(os.environ.get("SIGNOFF_VDDL", entry["params"]["vddl"]))}


def pair_of(chosen):
    return chosen["i"], chosen["q"]


def confirm(runs, chosen):
    """Read the placed codes at 27 C and 2.5 V, try the neighbour of each channel that misses, keep the better."""
    placed = runs.reading(pair_of(chosen), LEVEL, NOMINAL)
    trial = dict(chosen)
    for channel in CHANNELS:
        shift = placed[channel][0]
        print(f"shift_27c_placed_{channel}_uv = {shift * 1e6:.3f}")
        if abs(shift) > MISS * abs(STEP_UV[channel]) * 1e-6:
            other = neighbour(chosen[channel], shift, STEP_UV[channel])
            if other is not None:
                trial[channel] = other
    if trial == chosen:
        return chosen
    print(f"iip2: the placed codes {chosen['i']}/{chosen['q']} miss by more than {MISS:g} of a step, "
          f"trying {trial['i']}/{trial['q']}", flush=True)
    other = runs.reading(pair_of(trial), LEVEL, NOMINAL)
    better = dict(chosen)
    for channel in CHANNELS:
        if trial[channel] == chosen[channel]:
            continue
        print(f"neighbour_code_{channel} = {trial[channel]}")
        print(f"shift_27c_neighbour_{channel}_uv = {other[channel][0] * 1e6:.3f}")
        if abs(other[channel][0]) < abs(placed[channel][0]):
            better[channel] = trial[channel]
    return better


def before_trim_read():
    """Whether the point reads code 4 at its corner: not where its row sets the bench parameter untrimmed to 0,
    because that row reads no figure before trim."""
    value = os.environ.get("SIGNOFF_UNTRIMMED")
    return value is None or float(value) != 0


def bench(folder, corner="tt", seed=None, shared=None):
    grid = GRIDS.get(corner)
    if grid is None:
        raise ValueError(f"no time grid is recorded for corner {corner}")
    at_corner = conditions_of_corner(corner)
    first_sample = seed in (None, 1)
    untrimmed_read = before_trim_read()
    runs = Runs(folder, corner, seed, grid, shared=shared)
    before = cpu_seconds()

    # Place the code from the code-4 pair at 27 C and 2.5 V, beside the corner's code-4 pair
    places = (NOMINAL, at_corner) if untrimmed_read else (NOMINAL,)
    if not untrimmed_read:
        print("iip2: code 4 is not read at the corner, because this point's row reads no figure before trim "
              "(untrimmed = 0)", flush=True)
    runs.need([(MIDDLE, level, conditions) for conditions in places for level in (LEVEL, None)])
    nominal = runs.reading(MIDDLE, LEVEL, NOMINAL)
    chosen = {}
    for channel in CHANNELS:
        shift = nominal[channel][0]
        chosen[channel] = place_code(shift * 1e6, STEP_UV[channel])
        print(f"shift_nominal_code4_{channel}_uv = {shift * 1e6:.3f}")
        print(f"placed_code_{channel} = {chosen[channel]}")

    # Confirm the placed codes at 27 C and 2.5 V
    chosen = confirm(runs, chosen)
    held = pair_of(chosen)
    for channel, null in nulls_at_27c(runs).items():
        print(f"null_27c_{channel} = {null:.3f}")
    end = (far_end(chosen["i"]), far_end(chosen["q"]))

    # Read the held code and code 4 at the corner, with the floor and the slope on the first sample
    wanted = [(held, LEVEL, at_corner), (held, None, at_corner)]
    if untrimmed_read:
        wanted += [(MIDDLE, LEVEL, at_corner), (MIDDLE, None, at_corner)]
    if first_sample:
        wanted += [(held, FLOOR_LEVEL, at_corner), (end, None, at_corner), (end, LEVEL, at_corner),
                   (end, SLOPE_LEVEL, at_corner)]
    runs.need(wanted)
    trimmed = runs.reading(held, LEVEL, at_corner)
    untrimmed = runs.reading(MIDDLE, LEVEL, at_corner) if untrimmed_read else None

    # Report each channel
    problems = []
    for channel in CHANNELS:
        shift, amplitude = trimmed[channel]
        print(f"code_{channel} = {chosen[channel]}")
        print(f"shift_{channel}_uv = {shift * 1e6:.3f}")
        if untrimmed:
            print(f"shift_untrimmed_{channel}_uv = {untrimmed[channel][0] * 1e6:.3f}")
        print(f"beat_{channel}_mv = {amplitude * 1e3:.3f}")
        print(f"iip2_dbm = {iip2_of(shift, amplitude):.3f}")
        print(f"iip2_{channel}_dbm = {iip2_of(shift, amplitude):.3f}")
        if untrimmed:
            print(f"iip2_untrimmed_dbm = {iip2_of(*untrimmed[channel]):.3f}")
            print(f"iip2_untrimmed_{channel}_dbm = {iip2_of(*untrimmed[channel]):.3f}")
    if first_sample:
        floor = runs.reading(held, FLOOR_LEVEL, at_corner)
        low = runs.reading(end, LEVEL, at_corner)
        high = runs.reading(end, SLOPE_LEVEL, at_corner)
        short = [channel for channel in CHANNELS if not abs(low[channel][0]) >= LEAST_END_SHIFT]
        if short:
            print(f"iip2: the far-end shift of {', '.join(short)} at {LEVEL:g} dBm is under "
                  f"{LEAST_END_SHIFT * 1e6:g} uV, so its slope is read from {SLOPE_LEVEL:g} to {HIGH_SLOPE_LEVEL:g} dBm",
                  flush=True)
            higher = runs.reading(end, HIGH_SLOPE_LEVEL, at_corner)
        for index, channel in enumerate(CHANNELS):
            # The step from code 4 at the corner, or from the held code where code 4 is not read there
            reference, code = (untrimmed, 4) if untrimmed else (trimmed, chosen[channel])
            step = (low[channel][0] - reference[channel][0]) / (end[index] - code)
            print(f"end_code_{channel} = {end[index]}")
            print(f"step_{channel}_uv = {step * 1e6:.3f}")
            pair = ((high[channel], higher[channel], SLOPE_LEVEL) if channel in short
                    else (low[channel], high[channel], LEVEL))
            problems += check_resolution(channel, floor[channel][0], low[channel][1], *pair)
    else:
        print(f"iip2: floor and slope skipped on sample {seed}, because they depend on the grid and the corner and "
              f"not on the mismatch draw, so they run on sample 1 of each corner", flush=True)

    # Report the cost
    print(f"cpu_s = {cpu_seconds() - before:.1f}")
    print(f"runs = {runs.count - runs.borrowed}")
    print(f"shared_runs = {runs.borrowed}")
    if problems:
        sys.exit("iip2: the bench cannot resolve the shift it measures: " + "; ".join(problems))


def trim(folder, seed, corner="tt", workers=TRIM_WORKERS):
    """Every code on one mismatch sample at 27 C and 2.5 V, both channels stepped together."""
    runs = Runs(folder, corner, seed, GRIDS[corner], workers)
    runs.need([((code, code), level, NOMINAL) for code in range(8) for level in (LEVEL, None)])
    found = {code: runs.reading((code, code), LEVEL, NOMINAL) for code in range(8)}
    print(f"{'code':>4} {'shift I (uV)':>13} {'IIP2 I (dBm)':>13} {'shift Q (uV)':>13} {'IIP2 Q (dBm)':>13}")
    for code in range(8):
        cells = []
        for channel in CHANNELS:
            shift, amplitude = found[code][channel]
            cells += [f"{shift * 1e6:13.2f}", f"{iip2_of(shift, amplitude):13.2f}"]
        print(f"{code:>4} " + " ".join(cells))
    for channel in CHANNELS:
        shifts = np.array([found[code][channel][0] for code in range(8)])
        best = int(np.argmin(np.abs(shifts)))
        inside = bool(np.any(np.sign(shifts[:-1]) != np.sign(shifts[1:])))
        print(f"chosen code {channel.upper()} = {best}"
              + ("" if inside else " (the shift does not change sign inside the code range)"))


def halving(folder, corner, seed, grid):
    """The floor and code 4, and the slope at code 0, on a grid and on half of it."""
    readings = [(MIDDLE, FLOOR_LEVEL), (MIDDLE, LEVEL), ((0, 0), LEVEL), ((0, 0), SLOPE_LEVEL)]
    conditions = conditions_of_corner(corner)
    results = {}
    for step in (grid, grid / 2):
        runs = Runs(pathlib.Path(folder) / f"{step * 1e12:g}ps", corner, seed, step)
        runs.need([(codes, tone, conditions) for codes, level in readings for tone in (level, None)])
        results[step] = [runs.reading(codes, level, conditions) for codes, level in readings]
    print(f"{'reading':>16} {'channel':>7} {grid * 1e12:>8g} ps (uV) {grid * 0.5e12:>8g} ps (uV) {'difference':>10}")
    for channel in CHANNELS:
        for index, (codes, level) in enumerate(readings):
            coarse = results[grid][index][channel][0] * 1e6
            fine = results[grid / 2][index][channel][0] * 1e6
            print(f"{codes[0]}/{codes[1]} {level:>6g} dBm {channel:>7} {coarse:>14.3f} {fine:>14.3f} {coarse - fine:>10.3f}")


def null_record(folder):
    """Each sample's null at 27 C and 2.5 V from the logs of a sign-off run of this bench, and their mean."""
    logs = sorted(pathlib.Path(folder).glob("spec/iip2/*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder} holds no sample of the iip2 bench")
    table = {}
    for log in logs:
        text = log.read_text()
        found = {channel: re.findall(rf"(?m)^null_27c_{channel} = (\S+)$", text) for channel in CHANNELS}
        if not all(len(values) == 1 for values in found.values()):
            raise ValueError(f"{log} does not print one null for each channel")
        table[log.parent.name] = {channel: float(values[0]) for channel, values in found.items()}
    print(f"{'sample':>16} {'null I':>8} {'null Q':>8}")
    for name, nulls in table.items():
        print(f"{name:>16} {nulls['i']:8.2f} {nulls['q']:8.2f}")
    for channel in CHANNELS:
        values = np.array([nulls[channel] for nulls in table.values()])
        print(f"null {channel.upper()} over {values.size} samples: mean {values.mean():.2f}, "
              f"sigma {values.std(ddof=1) if values.size > 1 else float('nan'):.2f}, "
              f"least {values.min():.2f}, largest {values.max():.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", action="store_true", help="step all eight codes on one sample")
    parser.add_argument("--halving", type=float, metavar="PS", help="compare a grid of PS ps with its half")
    parser.add_argument("--nulls", metavar="FOLDER", help="table of the nulls in a sign-off run of this bench")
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
        # A row that names one mismatch draw reads that sample, whose header deck.header writes (and refuses
        # on a point that sign-off already gives mismatch)
        draw = deck.draw_of_row()
        if draw is not None:
            seed = draw
            print(f"iip2: mismatch draw {draw}, the draw of sign-off's sample {draw}, set by the row's parameter draw",
                  flush=True)
        if arguments.nulls:
            null_record(arguments.nulls)
        elif arguments.trim:
            trim(folder, seed, corner)
        elif arguments.halving:
            halving(folder, corner, seed, arguments.halving * 1e-12)
        else:
            bench(folder, corner, seed, Shared.of_signoff())
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"iip2: {error}")


if __name__ == "__main__":
    main()
