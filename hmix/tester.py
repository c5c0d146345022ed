"""IM2 trim through ATEST, as the production tester runs it."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time
from typing import NamedTuple

import numpy as np

from hmix import atest, deck, iip2, measure, spice

CORNER = "tt"
SEED = 1
LEVEL = iip2.LEVEL
TONE_HZ = iip2.TONE_HZ
BEAT = iip2.BEAT
# The largest step sits just under the iip2 bench's 10 ps, inside its halving record (10 against 5 ps). On 10 ps the
# sequencer's bridge delays (50, 100 and 10 ps) put an event within rounding of a grid point, and the step
# that ngspice then took to reach it stopped both runs of a pair.
GRID = 9.7e-12
LOGIC_STEP = atest.STEP
CODES = range(8)
CHANNELS = ("i", "q")
SIDES = ("low", "high")
PINS = (0, 0)
WORKERS = 2

# Pin timing, as the atest bench drives it, with smooth edges of about 0.4 ns (10 to 90%)
TEST_RISE = atest.TEST_RISE
EDGE = 1e-9
EDGE_WIDTH = 0.18e-9
STROBE_GAP = 5e-9
STROBE_WIDTH = 10e-9
STROBE_PERIOD = atest.STROBE_PERIOD
TESTER_PINS = ("test", "strobe", "latch", "side")

# Waits before a reading window, from the settling trial of the note "Tester IM2 trim procedure through ATEST".
# A SIDE edge leaves a transient of tens of microvolts in the toned minus untoned ATEST level, which decays with
# the low-pass, so each sweep changes SIDE once. 80 ns after a strobe that clears the lowest bit the readings are
# still 4 to 13 uV off (section "Cause" of that note), so this wait is too short.
ENTRY_SETTLE = 400e-9
CODE_SETTLE = 80e-9
SIDE_SETTLE = 350e-9
CHECK_SETTLE = 5e-9
CHECK_LENGTH = 5e-9

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "tester"
IIP2_FOLDER = ROOT / "build" / "typ" / "iip2" / "spec" / "iip2" / f"{CORNER}_sample_{SEED}"
NETLIST_BENCH = "startup"

LOGIC = ["v(tc2)", "v(tc1)", "v(tc0)", "v(xdut.di2)", "v(xdut.di1)", "v(xdut.di0)",
         "v(xdut.dq2)", "v(xdut.dq1)", "v(xdut.dq0)"]
ANALOG = ["v(atest)", "out_i", "out_q"]
DATA = "tester.dat"


class Window(NamedTuple):
    channel: str
    code: int
    side: str
    start: float
    stop: float
    expect: tuple


class Plan(NamedTuple):
    test: list
    strobe: list
    latch: list
    side: list
    windows: list
    stop: float


class Sequencer:
    """The sequencer's state table, for the codes that every window must show."""

    def __init__(self, pins=PINS):
        self.pins = tuple(pins)
        self.state = "STEP_I"
        self.counter = 0
        self.held = [0, 0]

    def strobe(self, latch=False):
        if self.state == "STEP_I" and latch:
            self.held[0], self.counter, self.state = self.counter, 0, "STEP_Q"
        elif self.state == "STEP_Q" and latch:
            self.held[1], self.state = self.counter, "DONE"
        elif self.state != "DONE":
            self.counter = (self.counter + 1) % 8

    def codes(self):
        """(TCODE, code I, code Q) in test mode."""
        if self.state == "STEP_I":
            return self.counter, self.counter, self.pins[1]
        if self.state == "STEP_Q":
            return self.counter, self.held[0], self.counter
        return self.held[1], self.held[0], self.held[1]


class Schedule:
    """Tester pin waveforms and reading windows, built step by step from the entry into test mode."""

    def __init__(self, pins=PINS, entry_settle=ENTRY_SETTLE, code_settle=CODE_SETTLE, side_settle=SIDE_SETTLE,
                 strobe_gap=STROBE_GAP):
        self.sequencer = Sequencer(pins)
        self.strobe_gap = strobe_gap
        self.settle = {"entry": entry_settle, "code": code_settle, "side": side_settle}
        self.changed = {"entry": TEST_RISE, "code": TEST_RISE, "side": 0.0}
        self.time = TEST_RISE + EDGE
        self.strobes, self.latch, self.sides, self.windows = [], [], [], []
        self.level = "low"

    def strobe(self, latch=False):
        earliest = self.strobes[-1] + STROBE_PERIOD if self.strobes else 0.0
        if latch:
            edge = max(self.time + 8e-9, earliest)
            self.latch += [(edge - 7e-9, 1), (edge + 7e-9, 0)]
        else:
            edge = max(self.time + self.strobe_gap, earliest)
        self.strobes.append(edge)
        self.sequencer.strobe(latch)
        self.changed["code"] = edge
        self.time = edge + STROBE_WIDTH

    def side(self, level):
        if level == self.level:
            return
        edge = self.time + 1e-9
        self.sides.append((edge, SIDES.index(level)))
        self.level = level
        self.changed["side"] = edge
        self.time = edge + EDGE

    def read(self, channel, length=BEAT):
        """A window of whole beat periods once every wait since entry, the last strobe and the last SIDE edge has passed."""
        start = max([self.time] + [self.changed[name] + self.settle[name] for name in self.settle])
        tcode, code_i, code_q = self.sequencer.codes()
        code = code_i if channel == "i" else code_q
        self.windows.append(Window(channel, code, self.level, start, start + length, (tcode, code_i, code_q)))
        self.time = start + length

    def check(self):
        """A short window after the last strobe that reads the code lines and TCODE alone."""
        start = max(self.time, self.changed["code"] + CHECK_SETTLE)
        self.windows.append(Window("", -1, self.level, start, start + CHECK_LENGTH, self.sequencer.codes()))
        self.time = start + CHECK_LENGTH

    def plan(self):
        stop = self.time + 1e-9
        strobes = [change for edge in self.strobes for change in ((edge, 1), (edge + STROBE_WIDTH, 0))]
        return Plan([(TEST_RISE, 1)], strobes, self.latch, self.sides, self.windows, stop)


def sweep(schedule, channel):
    """Every code of one channel from its counter's start with SIDE low, then again with SIDE high.

    The counter wraps from 7 to 0 between the two passes, so every code of both passes follows its strobe by the
    same time. A strobe that clears the lowest bit still leaves a transient at 80 ns that differs between the
    passes, so it does not cancel in P minus N.
    """
    for level in SIDES:
        if level == "high":
            schedule.strobe()
            schedule.side(level)
        for code in CODES:
            if code:
                schedule.strobe()
            schedule.read(channel)


def walk(schedule, code):
    """Strobe the counter from 0 to a code and check it there."""
    for _ in range(code):
        schedule.strobe()
    schedule.check()


def first_plan():
    schedule = Schedule()
    sweep(schedule, "i")
    return schedule.plan()


def second_plan(code_i):
    schedule = Schedule()
    walk(schedule, code_i)
    schedule.strobe(latch=True)
    schedule.check()
    sweep(schedule, "q")
    return schedule.plan()


def last_plan(code_i, code_q):
    schedule = Schedule()
    walk(schedule, code_i)
    schedule.strobe(latch=True)
    walk(schedule, code_q)
    schedule.strobe(latch=True)
    schedule.check()

    # Strobe once more in DONE, where both codes must stay held
    schedule.strobe()
    schedule.check()
    return schedule.plan()


def trial_plan():
    """Entry and two I codes with long waits, for the settling record."""
    schedule = Schedule(entry_settle=0.0, code_settle=0.0, side_settle=0.0, strobe_gap=10e-9)
    schedule.read("i", length=600e-9 - schedule.time)
    schedule.side("high")
    schedule.read("i", length=850e-9 - schedule.time)
    schedule.strobe()
    schedule.read("i", length=1100e-9 - schedule.time)
    schedule.side("low")
    schedule.read("i", length=1300e-9 - schedule.time)
    return schedule.plan()


# Decks and runs

OPTIONS = iip2.OPTIONS

def smooth_wave(changes, width=EDGE_WIDTH):
    """A B-source expression that starts low and takes each (time, 0 or 1) with a tanh edge centred on that time."""
    terms, level = [], 0
    for moment, value in changes:
        if value != level:
            terms.append(f"{'+' if value > level else '-'}0.5*(1+tanh((time-{moment:.9g})/{width:.3g}))")
            level = value
    return "{vddl}*(0" + "".join(terms) + ")"


def tester_pins(plan, rf):
    """deck.pins with each tester pin driven by a B source.

    A pwl source sets a breakpoint at every corner, and runs on the fixed grid stopped with "Timestep too small"
    where one fell on a grid point. A B source sets none.
    """
    text = deck.pins(PINS, rf_text=rf)
    for pin in TESTER_PINS:
        line = f"v{pin} {pin}_s 0 0\n"
        if text.count(line) != 1:
            raise RuntimeError(f"deck.pins no longer writes the line {line.strip()!r} once")
        text = text.replace(line, f"b{pin} {pin}_s 0 v = {smooth_wave(getattr(plan, pin))}\n")
    return text


def deck_text(title, plan, level, paired):
    """The IP at its pins in test mode, toned at level dBm or untoned where level is None.

    A paired run takes the fixed grid. ngspice lowers trtol to 1 in a deck with XSPICE devices, and only the
    xtrtol variable overrides that, so the control block sets it before the run.
    """
    rf = deck.tone_source("rf", "rfp", "rfn", [(TONE_HZ, [(0.0, level)])])
    step = GRID if paired else LOGIC_STEP
    probes = " ".join(["v(atest)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"] + LOGIC)
    return (f"* {title}\n" + deck.header(None, CORNER, SEED) + deck.netlist()
            + tester_pins(plan, rf)
            + (OPTIONS if paired else OPTIONS.replace(" trtol=1e6", "")) + "\n"
            + f".tran {step:.6g} {plan.stop:.6g} 0 {step:.6g}\n.control\n"
            + ("set xtrtol=1000000\n" if paired else "")
            + f"save {probes}\nrun\nlet out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=15\n"
            + f"wrdata {DATA} {' '.join(ANALOG + LOGIC)}\n.endc\n")


class Run(NamedTuple):
    time: np.ndarray
    columns: dict
    points: int


def simulate(text, folder, paired, reuse):
    """One ngspice run, or the run already in folder when reuse is asked and it was made from the same deck."""
    folder = pathlib.Path(folder)
    source = folder / "source.txt"
    reused = reuse and source.exists() and source.read_text() == text and (folder / DATA).exists()
    if reused:
        log = (folder / "run.log").read_text()
    else:
        source.unlink(missing_ok=True)
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", text)[1])
        log = spice.execute(text, folder, timeout=max(3600, int(4 * stop * 1e9)))
        source.write_text(text)
    solver = iip2.solver_of(log)
    if solver is None or solver.upper() != "KLU":
        raise RuntimeError(f"run {folder} used {solver or 'a solver its log does not name'}, not KLU")
    if paired and "Override trtol to 1000000" not in log:
        raise RuntimeError(f"run {folder} does not confirm trtol 1e6 in its log, so its grid is not fixed")
    time_points, columns = measure.read_wrdata(folder / DATA)
    missing = [name for name in ANALOG + LOGIC if name not in columns]
    if missing:
        raise ValueError(f"{folder / DATA} lacks {', '.join(missing)}")
    if time_points[-1] < float(re.search(r"(?m)^\.tran \S+ (\S+)", text)[1]) * (1 - 1e-9):
        raise ValueError(f"{folder / DATA} ends at {time_points[-1] * 1e9:.1f} ns, before the stop time")
    print(f"tester: {folder.relative_to(ROOT) if ROOT in folder.parents else folder}: "
          f"{time_points.size} time points{' (reused)' if reused else ''}", flush=True)
    return Run(time_points, columns, time_points.size), reused


def cpu_seconds():
    return iip2.cpu_seconds()


def run_stage(folder, name, plan, paired, reuse):
    """A toned and an untoned run of one plan at once, or the untoned run alone; returns the runs and their CPU time."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    levels = {"on": LEVEL, "off": None} if paired else {"off": None}
    texts = {label: deck_text(f"Tester procedure, {name}, tone {label}", plan, level, paired)
             for label, level in levels.items()}
    print(f"tester: {name}: {len(texts)} run{'s' if len(texts) > 1 else ''} of {plan.stop * 1e9:.0f} ns "
          f"({', '.join(texts)}) in {folder.relative_to(ROOT) if ROOT in folder.parents else folder}", flush=True)
    before, started = cpu_seconds(), time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(WORKERS, len(texts))) as pool:
        futures = {label: pool.submit(simulate, text, folder / label, paired, reuse) for label, text in texts.items()}
        results = {label: future.result() for label, future in futures.items()}
    runs = {label: run for label, (run, _) in results.items()}
    record = folder / "cpu_s.txt"
    if all(reused for _, reused in results.values()) and record.exists():
        spent = float(record.read_text())
        print(f"tester: {name}: runs reused, {spent:.1f} CPU-s when they were made", flush=True)
    else:
        spent = cpu_seconds() - before
        record.write_text(f"{spent:.1f}\n")
        print(f"tester: {name}: {spent:.1f} CPU-s, {(time.time() - started) / 60:.1f} min", flush=True)
    return runs, spent


# Header and netlist

def make_netlist(folder, reuse):
    """header.spice and cells.spice of the sample, from a cheap command bench that sign-off runs on the extracted slices."""
    out = pathlib.Path(folder) / "netlist"
    run = out / "spec" / NETLIST_BENCH / f"{CORNER}_sample_{SEED}"
    files = (run / "header.spice", run / "cells.spice")
    if reuse and all(path.exists() for path in files):
        print(f"tester: netlist: reusing {run.relative_to(ROOT) if ROOT in run.parents else run}", flush=True)
        return files
    command = ["signoff", "sim", "signoff/hmix.toml", NETLIST_BENCH, "--corner", CORNER, "--samples", "2",
               "-j", str(WORKERS), "--out", str(out)]
    print(f"tester: netlist: {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RuntimeError(f"cannot start signoff ({error.strerror})") from None
    for line in process.stdout:
        print(f"tester: netlist: {line.rstrip()}", flush=True)
    if process.wait() != 0:
        raise RuntimeError(f"signoff sim of the {NETLIST_BENCH} bench exited with status {process.returncode}")
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise RuntimeError(f"signoff sim wrote no {', '.join(missing)}")
    return files


def statements(text):
    """The lines of a header or netlist that are not comments or blank."""
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def compare_lines(mine, reference, what):
    """Differences between two texts line by line, comments left out."""
    ours, theirs = statements(mine), statements(reference)
    problems = [f"{what} line {index + 1}: {a!r} against {b!r}"
                for index, (a, b) in enumerate(zip(ours, theirs)) if a != b]
    if len(ours) != len(theirs):
        problems.append(f"{what}: {len(ours)} lines against {len(theirs)}")
    return problems


def check_header(text, corner=CORNER, seed=SEED):
    """Problems of a header against the project's own models, seed, temperature and supplies of the sample."""
    wanted = statements(spice.header(spice.corners()[corner], seed))
    found = statements(text)
    problems = []
    position = 0
    for line in wanted:
        try:
            position = found.index(line, position) + 1
        except ValueError:
            problems.append(f"the header lacks {line!r}")
    return problems


def check_cells(text):
    """Problems of a cells file: it must hold the extracted mixslice and every schematic cell of the IP."""
    problems = []
    subcircuits = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    for name in ("mixslice", "lophase", "limiter", "testbuf", "sg13g2_buf_1"):
        if name.lower() not in [found.lower() for found in subcircuits]:
            problems.append(f"the netlist holds no {name}")
    if "mixcore" in [found.lower() for found in subcircuits]:
        problems.append("the netlist holds the schematic mixcore")
    body = re.search(r"(?ims)^\.subckt\s+mixslice\b(.*?)^\.ends", text)
    if body and re.search(r"(?im)^x\S*\s.*\bmixcore\s*$", body[1]):
        problems.append("the mixslice of the netlist instantiates the schematic mixcore")
    return problems


def reference_run(folder, given, reuse):
    """The iip2 bench's folder for the same sample: the one given, that of make typ, or a run of the bench here."""
    if given is not None:
        place = pathlib.Path(given)
        if not (place / "command.log").exists():
            raise RuntimeError(f"{place} holds no command.log of the iip2 bench")
        return place, False
    if (IIP2_FOLDER / "command.log").exists():
        return IIP2_FOLDER, False
    place = pathlib.Path(folder) / "iip2"
    if reuse and (place / "command.log").exists():
        return place, True
    print(f"tester: iip2: no run of make typ, running the iip2 bench on sample {SEED} in {place}", flush=True)
    place.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "hmix.iip2", "--seed", str(SEED), "--corner", CORNER, "--dir", str(place)]
    lines = []
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        lines.append(line)
        print(f"tester: iip2: {line.rstrip()}", flush=True)
    if process.wait() != 0:
        raise RuntimeError(f"the iip2 bench exited with status {process.returncode}")
    (place / "command.log").write_text("".join(lines))
    return place, True


def iip2_choice(log):
    """Codes and shifts that the iip2 bench printed for its sample."""
    found = spice.values(log)
    names = ("code_i", "code_q", "shift_i_uv", "shift_q_uv", "shift_untrimmed_i_uv", "shift_untrimmed_q_uv")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the iip2 log prints no {', '.join(missing)}")
    for channel in CHANNELS:
        code = found[f"code_{channel}"]
        if code != int(code) or not 0 <= code <= 7:
            raise ValueError(f"the iip2 log gives code_{channel} = {code}")
    return {channel: {"code": int(found[f"code_{channel}"]), "shift": found[f"shift_{channel}_uv"] * 1e-6,
                      "code4": found[f"shift_untrimmed_{channel}_uv"] * 1e-6} for channel in CHANNELS}


# Readings

def logic_codes(levels, vddl):
    """(TCODE, code I, code Q) from the window means of the logic lines, each of which must sit at a rail."""
    for name in LOGIC:
        level = levels[name]
        if not math.isfinite(level) or min(abs(level), abs(level - vddl)) > 0.1 * vddl:
            raise ValueError(f"{name} reads {level:.3f} V, between the rails")
    return tuple(atest.tcode_value([levels[name] for name in group], vddl)
                 for group in (LOGIC[0:3], LOGIC[3:6], LOGIC[6:9]))


def code_failures(window, shown):
    """Where the logic lines show other codes than the sequencer must."""
    failures = []
    for label, want, got in zip(("TCODE", "code I", "code Q"), window.expect, shown):
        if want != got:
            failures.append(f"{label} shows {got} where {want} is due, {window.start * 1e9:.1f} to "
                            f"{window.stop * 1e9:.1f} ns")
    return failures


def means(run, start, stop, period, names):
    return {name: measure.mean_over_periods(run.time, run.columns[name], period, start, stop) for name in names}


def read_windows(runs, plan, vddl):
    """Every window of a plan in its runs: paired shifts where there is a toned run, and the codes shown.

    Returns ({(channel, code, side): reading}, failures).
    """
    found, failures = {}, []
    for window in plan.windows:
        for label, run in runs.items():
            shown = logic_codes(means(run, window.start, window.stop, window.stop - window.start, LOGIC), vddl)
            failures += [f"{label} run: {text}" for text in code_failures(window, shown)]
        if not window.channel or "on" not in runs:
            continue
        on, off = runs["on"], runs["off"]
        trace = f"out_{window.channel}"
        key = (window.channel, window.code, window.side)
        if key in found:
            raise ValueError(f"the plan reads channel {key[0].upper()} code {key[1]} SIDE {key[2]} twice")
        points, samples = measure.resample(on.time, on.columns[trace], 0.1e-9, window.start, window.stop)
        found[key] = {
            "start": window.start, "stop": window.stop, "tcode": window.expect[0],
            "atest_on": means(on, window.start, window.stop, BEAT, ["v(atest)"])["v(atest)"],
            "atest_off": means(off, window.start, window.stop, BEAT, ["v(atest)"])["v(atest)"],
            "atest_shift": measure.paired_shift(on.time, on.columns["v(atest)"], off.time, off.columns["v(atest)"],
                                                BEAT, window.start, window.stop),
            "pin_shift": measure.paired_shift(on.time, on.columns[trace], off.time, off.columns[trace],
                                              BEAT, window.start, window.stop),
            "beat": float(measure.tone_fit(points, samples, [1 / BEAT, 2 / BEAT]).amplitudes[0]),
        }
    return found, failures


def code_shifts(found, channel):
    """{code: (ATEST shift P minus N, pin shift, beat amplitude)} of one channel; every code needs both SIDE levels."""
    shifts = {}
    for code in CODES:
        sides = {}
        for side in SIDES:
            reading = found.get((channel, code, side))
            if reading is None:
                raise ValueError(f"no reading of channel {channel.upper()} code {code} with SIDE {side}")
            for name in ("atest_shift", "pin_shift", "beat"):
                value = reading.get(name)
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"channel {channel.upper()} code {code} SIDE {side}: {name} is {value!r}")
            sides[side] = reading
        shifts[code] = (sides["low"]["atest_shift"] - sides["high"]["atest_shift"],
                        (sides["low"]["pin_shift"] + sides["high"]["pin_shift"]) / 2,
                        (sides["low"]["beat"] + sides["high"]["beat"]) / 2)
    return shifts


def best_code(shifts):
    """The code of the smallest absolute shift, the lower code on a tie; shifts maps every code 0 to 7 to a number."""
    if sorted(shifts) != list(CODES):
        raise ValueError(f"shifts of codes {sorted(shifts)} where codes 0 to 7 are needed")
    for code, shift in shifts.items():
        if not isinstance(shift, (int, float)) or not math.isfinite(shift):
            raise ValueError(f"the shift at code {code} is {shift!r}")
    return min(CODES, key=lambda code: (abs(shifts[code]), code))


def atest_gain(shifts):
    """Least-squares slope and offset of the ATEST shift against the pin shift over the codes."""
    pins = np.array([shifts[code][1] for code in CODES])
    readings = np.array([shifts[code][0] for code in CODES])
    slope, offset = np.polyfit(pins, readings, 1)
    return float(slope), float(offset)


def print_windows(found, channel):
    print(f"{'code':>4} {'SIDE':>4} {'window (ns)':>17} {'ATEST on (V)':>14} {'ATEST off (V)':>14} "
          f"{'ATEST shift (uV)':>16} {'pin shift (uV)':>14} {'TCODE':>5}")
    for (name, code, side), reading in sorted(found.items(), key=lambda item: item[1]["start"]):
        if name != channel:
            continue
        print(f"{code:>4} {side:>4} {reading['start'] * 1e9:8.1f} {reading['stop'] * 1e9:8.1f} "
              f"{reading['atest_on']:14.8f} {reading['atest_off']:14.8f} {reading['atest_shift'] * 1e6:16.3f} "
              f"{reading['pin_shift'] * 1e6:14.3f} {reading['tcode']:>5}")


def print_codes(shifts, channel):
    print(f"{'code':>4} {'ATEST P-N (uV)':>15} {'pins P-N (uV)':>14} {'beat (mV)':>10} {'IIP2 pins (dBm)':>16}")
    for code in CODES:
        atest_shift, pin_shift, beat = shifts[code]
        print(f"{code:>4} {atest_shift * 1e6:15.3f} {pin_shift * 1e6:14.3f} {beat * 1e3:10.3f} "
              f"{iip2.iip2_of(pin_shift, beat):16.2f}")
    slope, offset = atest_gain(shifts)
    print(f"atest_gain_{channel} = {slope:.4f}")
    print(f"atest_offset_{channel}_uv = {offset * 1e6:.3f}")


def settling(runs, plan, step=25e-9):
    """Running one-period means through each long window of the trial, from its start on."""
    on, off = runs["on"], runs["off"]
    for window in plan.windows:
        trace = f"out_{window.channel}"
        print(f"tester: trial: channel {window.channel.upper()} code {window.code} SIDE {window.side} from "
              f"{window.start * 1e9:.1f} ns")
        print(f"{'end (ns)':>9} {'after (ns)':>10} {'ATEST shift (uV)':>16} {'pin shift (uV)':>14} {'ATEST off (mV)':>14}")
        end = window.start + BEAT
        while end <= window.stop + 1e-15:
            start = end - BEAT
            shift = measure.paired_shift(on.time, on.columns["v(atest)"], off.time, off.columns["v(atest)"], BEAT,
                                         start, end)
            pins = measure.paired_shift(on.time, on.columns[trace], off.time, off.columns[trace], BEAT, start, end)
            level = measure.mean_over_periods(off.time, off.columns["v(atest)"], BEAT, start, end)
            print(f"{end * 1e9:9.1f} {(end - window.start) * 1e9:10.1f} {shift * 1e6:16.3f} {pins * 1e6:14.3f} "
                  f"{level * 1e3:14.4f}", flush=True)
            end += step


def prepare(folder, given, reuse):
    """Header and netlist for the decks, checked against the project's and the iip2 bench's; the iip2 choice."""
    header, cells = make_netlist(folder, reuse)
    header_text, cells_text = header.read_text(), cells.read_text()
    problems = check_header(header_text) + check_cells(cells_text)
    place, own = reference_run(folder, given, reuse)
    if own:
        print("tester: the iip2 reference ran on this procedure's own header and netlist", flush=True)
    else:
        for name, text in (("header.spice", header_text), ("cells.spice", cells_text)):
            other = place / name
            if not other.exists():
                problems.append(f"{other} is missing, so the netlists cannot be compared")
                continue
            found = compare_lines(text, other.read_text(), name)
            problems += found
            if not found:
                print(f"tester: {name} matches {other} line by line, comments left out", flush=True)
    if problems:
        raise RuntimeError("the header or netlist is not that of the iip2 bench's sample: " + "; ".join(problems))
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    print(f"tester: header {header}", flush=True)
    print(f"tester: netlist {cells}", flush=True)
    return iip2_choice((place / "command.log").read_text()), place


def report_choice(channel, shifts, chosen, reference):
    """The tester's code against the iip2 bench's, and IIP2 at both from the pin readings."""
    other = reference[channel]["code"]
    print(f"code_{channel} = {chosen}")
    print(f"code_{channel}_pins = {best_code({code: shifts[code][1] for code in CODES})}")
    print(f"code_{channel}_iip2 = {other}")
    print(f"code_{channel}_difference = {chosen - other}")
    for label, code in (("tester", chosen), ("iip2", other)):
        _, pin_shift, beat = shifts[code]
        print(f"shift_{channel}_{label}_uv = {pin_shift * 1e6:.3f}")
        print(f"iip2_{channel}_{label}_dbm = {iip2.iip2_of(pin_shift, beat):.2f}")
    print(f"shift_{channel}_iip2_bench_uv = {reference[channel]['shift'] * 1e6:.3f}")


def procedure(folder, given, reuse):
    started, before = time.time(), cpu_seconds()
    vddl = float(spice.corners()[CORNER]["params"]["vddl"])
    reference, place = prepare(folder, given, reuse)
    print(f"tester: iip2 bench's choice in {place}: I {reference['i']['code']}, Q {reference['q']['code']}",
          flush=True)
    spent, failures, chosen, tables = {}, [], {}, {}

    # Read every I code
    plan = first_plan()
    runs, spent["sweep_i"] = run_stage(folder, "sweep_i", plan, True, reuse)
    found, problems = read_windows(runs, plan, vddl)
    failures += problems
    tables["i"] = (found, code_shifts(found, "i"))
    chosen["i"] = best_code({code: value[0] for code, value in tables["i"][1].items()})
    print(f"tester: I code {chosen['i']} has the smallest ATEST shift", flush=True)

    # Hold the I code and read every Q code
    plan = second_plan(chosen["i"])
    runs, spent["sweep_q"] = run_stage(folder, f"sweep_q_i{chosen['i']}", plan, True, reuse)
    found, problems = read_windows(runs, plan, vddl)
    failures += problems
    tables["q"] = (found, code_shifts(found, "q"))
    chosen["q"] = best_code({code: value[0] for code, value in tables["q"][1].items()})
    print(f"tester: Q code {chosen['q']} has the smallest ATEST shift", flush=True)

    # Latch both codes and check them in DONE
    plan = last_plan(chosen["i"], chosen["q"])
    runs, spent["done"] = run_stage(folder, f"done_i{chosen['i']}_q{chosen['q']}", plan, False, reuse)
    _, problems = read_windows(runs, plan, vddl)
    failures += problems
    print(f"tester: DONE holds I {chosen['i']} and Q {chosen['q']} on the code lines and shows Q on TCODE"
          if not problems else "tester: the codes in DONE are wrong", flush=True)

    # Report
    for channel in CHANNELS:
        found, shifts = tables[channel]
        print(f"\ntester: channel {channel.upper()}, every window (shifts are toned minus untoned)")
        print_windows(found, channel)
        print(f"\ntester: channel {channel.upper()}, every code")
        print_codes(shifts, channel)
        slope = atest_gain(shifts)[0]
        if not atest.GAIN_WINDOW[0] <= slope <= atest.GAIN_WINDOW[1]:
            failures.append(f"{channel.upper()}: the ATEST shift follows the pin shift with a gain of {slope:.3f}, "
                            f"outside {atest.GAIN_WINDOW[0]:g} to {atest.GAIN_WINDOW[1]:g}")
        report_choice(channel, shifts, chosen[channel], reference)
    for stage, value in spent.items():
        print(f"cpu_{stage}_s = {value:.1f}")
    print(f"cpu_s = {cpu_seconds() - before:.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.1f}")
    print(f"failures = {len(failures)}")
    for message in failures:
        print(f"tester: FAIL {message}")
    if failures:
        sys.exit(f"tester: {len(failures)} failed checks")


def trial(folder, given, reuse):
    before = cpu_seconds()
    prepare(folder, given, reuse)
    plan = trial_plan()
    runs, _ = run_stage(folder, "trial", plan, True, reuse)
    settling(runs, plan)
    print(f"cpu_s = {cpu_seconds() - before:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trial", action="store_true", help="entry and two I codes with long waits, one pair")
    parser.add_argument("--iip2", default=None, help="run folder of the iip2 bench for the same sample")
    parser.add_argument("--dir", default=str(FOLDER))
    parser.add_argument("--reuse", action="store_true", help="take the netlist and every run made from the same deck")
    arguments = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        sys.exit("tester: SIGNOFF_DIR is set, but the procedure runs outside sign-off")
    os.environ.setdefault("TMPDIR", "/tmp")
    folder = pathlib.Path(arguments.dir).resolve()
    try:
        (trial if arguments.trial else procedure)(folder, arguments.iip2, arguments.reuse)
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"tester: {error}")


if __name__ == "__main__":
    main()
