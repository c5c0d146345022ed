"""Trim lever of one mixer core"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hmix import deck, measure, spice  # noqa: E402

LO_HZ = 1.22e9
TONE_HZ = 2.46e9
BEAT_HZ = TONE_HZ - 2 * LO_HZ
LEVEL = -30.0
GRID = 10e-12
STOP = 150e-9
WINDOW = (50e-9, 100e-9)
LATER = (100e-9, 150e-9)
AGREE_UV = 1.0
LO_AMPLITUDE = 0.1
CODES = (0, 4, 7)
CONDITIONS = ("tt", "ss_cold", "ff_hot")
STEP_PERCENT = 2.0

# trtol keeps truncation-error control from cutting the step, so both runs of a pair take the same points
OPTIONS = ".option trtol=1e6"

DECK = """* One core with its DAC and two limiters, {label}
vvcc vcc 0 {{vdd}}
vvddl vddl 0 {{vddl}}
iibh vcc ibh 20u
iibl vcc ibl 20u
iibc vcc ibc 20u
iibd vcc ibd 20u

* Code pins
vd2 d2 0 {d2}
vd1 d1 0 {d1}
vd0 d0 0 {d0}

* LO phases through the bridge source impedance
vlhp lhps 0 sin({{vdd-0.3}} {lo} {lo_hz:.9g} 0 0 0)
vlhn lhns 0 sin({{vdd-0.3}} {lo_neg} {lo_hz:.9g} 0 0 0)
rlhp lhps lhp 1.5k
rlhn lhns lhn 1.5k
vllp llps 0 sin({{vdd-0.3}} {lo} {lo_hz:.9g} 0 0 -90)
vlln llns 0 sin({{vdd-0.3}} {lo_neg} {lo_hz:.9g} 0 0 -90)
rllp llps llp 1.5k
rlln llns lln 1.5k

* The 0/180 limiter and the 90/270 limiter, as limiters 1 and 3 of the top level
xlimh vcc 0 ibh lhp lhn lo0 lo180 limiter multiplier_length={high}
xliml vcc 0 ibl llp lln lo90 lo270 limiter multiplier_length={low}
cwlo0 lo0 0 15f
cwlo90 lo90 0 15f
cwlo180 lo180 0 15f
cwlo270 lo270 0 15f

* Core and trim DAC
xcore vcc 0 ibc rfp rfn lo0 lo90 lo180 lo270 ta tb outp outn mixcore
xdac vcc 0 vddl ibd d2 d1 d0 ta tb trimdac

* RF from a 100 ohm differential source, on from t = 0
vrfp rfsp 0 sin(0 {rf} {tone_hz:.9g} 0 0 0)
vrfn rfsn 0 sin(0 {rf_neg} {tone_hz:.9g} 0 0 0)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* Baseband load
rload outp outn 10k
cload outp outn 2p

{options}

.control
save v(outp) v(outn)
tran {grid:g} {stop:g} 0 {grid:g}
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {data} vout
.endc
"""


def top_lengths():
    """Multiplier lengths of the 0/180 and the 90/270 limiters, as the top level sets them."""
    text = (ROOT / "cells" / "hmix_top.sp").read_text()
    found = {}
    for name in ("xlim1", "xlim3"):
        match = re.search(rf"(?im)^{name}\s.*\blimiter\s+multiplier_length=(\S+)", text)
        if not match:
            raise RuntimeError(f"no multiplier_length on {name} in cells/hmix_top.sp")
        found[name] = match[1]
    return found["xlim1"], found["xlim3"]


def deck_text(code, toned, lengths, vddl, data, grid=GRID):
    bits = deck.code_bits(code)
    amplitude = deck.emf(LEVEL) / 2 if toned else 0.0
    text = DECK.format(label=f"code {code}, {'toned' if toned else 'untoned'}", d2=f"{bits[0] * vddl:g}",
                       d1=f"{bits[1] * vddl:g}", d0=f"{bits[2] * vddl:g}", lo=LO_AMPLITUDE, lo_neg=-LO_AMPLITUDE,
                       lo_hz=LO_HZ, high=lengths[0], low=lengths[1], rf=f"{amplitude:.9g}",
                       rf_neg=f"{-amplitude:.9g}", tone_hz=TONE_HZ, options=OPTIONS, grid=grid, stop=STOP,
                       data=data)
    lines = text.split("\n")
    return lines[0] + "\n" + spice.cell_includes() + "\n".join(lines[1:])


def data_rows(log, place):
    match = re.search(r"No\. of Data Rows\s*:\s*(\d+)", log)
    if not match:
        raise RuntimeError(f"no data row count in the log of {place}")
    return int(match[1])


def run_pair(folder, condition, seed, code, lengths, grid=GRID):
    """Toned and untoned run of one code; the shift, the beat amplitude and the untoned DC output."""
    vddl = spice.corners()[condition]["params"]["vddl"]
    results = {}
    for toned in (False, True):
        name = "toned" if toned else "untoned"
        place = folder / f"{condition}_s{seed if seed is not None else 'nom'}_c{code}"
        log = spice.run(deck_text(code, toned, lengths, vddl, f"{name}.txt", grid), place, condition, seed, name=name)
        if re.search(r"(?i)transient op|optran", log):
            raise RuntimeError(f"the operating point fell back to a transient in {place} ({name})")
        time, columns = measure.read_wrdata(place / f"{name}.txt")
        results[name] = (data_rows(log, place), time, columns["vout"])

    # Check the grid of the pair
    rows_untoned, time_untoned, untoned = results["untoned"]
    rows_toned, time_toned, toned = results["toned"]
    if rows_untoned != rows_toned or time_untoned.shape != time_toned.shape \
            or np.max(np.abs(time_untoned - time_toned)) > 1e-15:
        raise RuntimeError(f"{condition} seed {seed} code {code}: the pair took {rows_untoned} and {rows_toned} points")
    if rows_toned < 0.99 * STOP / grid:
        raise RuntimeError(f"{condition} seed {seed} code {code}: {rows_toned} points, fewer than the grid gives")

    # Average the difference over whole beat periods in two windows
    difference = toned - untoned
    period = 1 / BEAT_HZ
    shift = measure.mean_over_periods(time_toned, difference, period, *WINDOW)
    later = measure.mean_over_periods(time_toned, difference, period, *LATER)
    inside = (time_toned >= WINDOW[0]) & (time_toned <= LATER[1])
    fit = measure.tone_fit(time_toned[inside], difference[inside], [BEAT_HZ, 2 * BEAT_HZ])
    return {"condition": condition, "seed": seed, "code": code, "rows": rows_toned,
            "shift_uv": shift * 1e6, "later_uv": later * 1e6, "beat_mv": float(fit.amplitudes[0]) * 1e3,
            "dc_mv": measure.mean_over_periods(time_untoned, untoned, period, *WINDOW) * 1e3}


def iip2(result):
    return measure.iip2_dbm(LEVEL, result["beat_mv"] * 1e-3, result["shift_uv"] * 1e-6)


def held_code(shift4, step_uv):
    """The code whose shift the code-4 shift and the designed step put nearest zero."""
    return min(max(int(math.floor(4 - shift4 / step_uv + 0.5)), 0), 7)


class Runner:
    def __init__(self, folder, lengths, jobs=3, grid=GRID):
        self.folder = folder
        self.grid = grid
        self.jobs = jobs
        self.lengths = lengths
        self.failures = []
        self.disagreements = []
        self.records = []

    def run(self, pairs):
        """Run (condition, seed, code) pairs, one ngspice process a job, and print each as it ends."""
        found = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(run_pair, self.folder, *job, self.lengths, self.grid): job for job in pairs}
            for future in concurrent.futures.as_completed(futures):
                job = futures[future]
                try:
                    result = future.result()
                except (RuntimeError, ValueError) as error:
                    self.failures.append(f"{job}: {error}")
                    print(f"FAILED {job}: {error}", flush=True)
                    continue
                found[job] = result
                self.records.append(result)
                flag = ""
                if abs(result["later_uv"] - result["shift_uv"]) > AGREE_UV:
                    self.disagreements.append(job)
                    flag = "  later window disagrees"
                print(f"{job[0]:>7} seed {str(job[1]):>3} code {job[2]}: shift {result['shift_uv']:+8.2f} uV "
                      f"(later {result['later_uv']:+8.2f}), beat {result['beat_mv']:7.3f} mV, "
                      f"DC {result['dc_mv']:+8.3f} mV, {result['rows']} points{flag}", flush=True)
        (self.folder / "results.json").write_text(json.dumps(self.records, indent=1))
        return found


def spread(values):
    values = [value for value in values if value is not None]
    if not values:
        return float("nan"), float("nan")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def nominal(runner, reference, condition="tt"):
    """Codes 0, 4 and 7 without mismatch, and code 4 without the offset for the gain cost."""
    found = runner.run([(condition, None, code) for code in CODES])
    plain = Runner(runner.folder / "no_offset", reference, runner.jobs, runner.grid)
    base = plain.run([(condition, None, 4)])
    runner.failures += plain.failures
    if len(found) < len(CODES) or not base:
        return
    print(f"beat_mv = {found[(condition, None, 4)]['beat_mv']:.3f}")
    print(f"beat_no_offset_mv = {base[(condition, None, 4)]['beat_mv']:.3f}")
    shifts = {code: found[(condition, None, code)]["shift_uv"] for code in CODES}
    step = (shifts[7] - shifts[0]) / 7
    bow = shifts[4] - (shifts[0] + 4 * step)
    dc = {code: found[(condition, None, code)]["dc_mv"] for code in CODES}
    cost = 20 * math.log10(found[(condition, None, 4)]["beat_mv"] / base[(condition, None, 4)]["beat_mv"])
    print(f"k_uv_per_percent = {step / STEP_PERCENT:.3f}")
    print(f"step_uv_per_code = {step:.3f}")
    print(f"bow_uv = {bow:.3f}")
    print(f"gain_cost_db = {cost:.3f}")
    print(f"shift_no_offset_uv = {base[(condition, None, 4)]['shift_uv']:.3f}")
    for code in CODES:
        print(f"dc_code{code}_mv = {dc[code]:.3f}")
    print(f"dc_span_mv = {dc[7] - dc[0]:.3f}")


def record(runner, seeds, corner_seeds, step_uv):
    """Codes 0, 4 and 7 at tt on every seed, then the held code at tt and at the corners."""
    found = runner.run([("tt", seed, code) for seed in seeds for code in (4, 0, 7)])
    held = {seed: held_code(found[("tt", seed, 4)]["shift_uv"], step_uv)
            for seed in seeds if ("tt", seed, 4) in found}
    extra = [("tt", seed, code) for seed, code in held.items() if code not in CODES]
    extra += [(condition, seed, held[seed]) for seed in corner_seeds if seed in held
              for condition in CONDITIONS[1:]]
    found.update(runner.run(extra))

    # Per-seed table at tt
    print()
    print(f"{'seed':>4} {'code 0':>8} {'code 4':>8} {'code 7':>8} {'step':>7} {'bow':>7} {'held':>4} "
          f"{'tt':>7} {'ss_cold':>8} {'ff_hot':>8}   (shifts and step in uV, IIP2 in dBm at the held code)")
    steps, bows = [], []
    iip2s = {condition: [] for condition in CONDITIONS}
    for seed in seeds:
        shifts = [found.get(("tt", seed, code), {}).get("shift_uv") for code in CODES]
        if None in shifts:
            print(f"{seed:>4} incomplete")
            continue
        step = (shifts[2] - shifts[0]) / 7
        bow = shifts[1] - (shifts[0] + 4 * step)
        steps.append(step)
        bows.append(bow)
        cells = []
        for condition in CONDITIONS:
            result = found.get((condition, seed, held[seed]))
            value = iip2(result) if result else None
            if value is not None:
                iip2s[condition].append(value)
            cells.append(f"{value:8.1f}" if value is not None else f"{'-':>8}")
        print(f"{seed:>4} {shifts[0]:+8.2f} {shifts[1]:+8.2f} {shifts[2]:+8.2f} {step:+7.2f} {bow:+7.2f} "
              f"{held[seed]:>4} {' '.join(cells)}", flush=True)

    # Summary
    print()
    mean, sigma = spread(steps)
    print(f"seeds_tt = {len(steps)}")
    print(f"step_mean_uv = {mean:.3f}")
    print(f"step_sigma_uv = {sigma:.3f}")
    print(f"k_mean_uv_per_percent = {mean / STEP_PERCENT:.3f}")
    print(f"k_sigma_uv_per_percent = {sigma / STEP_PERCENT:.3f}")
    mean, sigma = spread(bows)
    print(f"bow_mean_uv = {mean:.3f}")
    print(f"bow_sigma_uv = {sigma:.3f}")
    print(f"bow_worst_uv = {max((abs(value) for value in bows), default=float('nan')):.3f}")
    untrimmed = [found[("tt", seed, 4)]["shift_uv"] for seed in seeds if ("tt", seed, 4) in found]
    mean, sigma = spread(untrimmed)
    print(f"untrimmed_mean_uv = {mean:.3f}")
    print(f"untrimmed_sigma_uv = {sigma:.3f}")
    for condition in CONDITIONS:
        values = iip2s[condition]
        if not values:
            continue
        print(f"{condition}_seeds = {len(values)}")
        print(f"{condition}_worst_iip2_dbm = {min(values):.2f}")
        for limit in (35, 45):
            print(f"{condition}_trimmable_{limit} = {sum(value >= limit for value in values) / len(values):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds; 0 runs the nominal sizing set")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--corner-seeds", type=int, default=None, help="seeds that also run at the corners")
    parser.add_argument("--step", type=float, default=None, help="designed shift per code step in uV")
    parser.add_argument("--lengths", default=None, help="multiplier lengths of the 0/180 and 90/270 limiters")
    parser.add_argument("--condition", default="tt", choices=CONDITIONS, help="corner of the nominal set")
    parser.add_argument("--grid", type=float, default=GRID, help="fixed time step in s")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, at most 3")
    parser.add_argument("--dir", default=str(ROOT / "build" / "work" / "core_trim"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lengths = tuple(arguments.lengths.split(",")) if arguments.lengths else top_lengths()
        print(f"multiplier lengths {lengths[0]} (0/180) and {lengths[1]} (90/270), runs in {folder}", flush=True)
        if not 1 <= arguments.jobs <= 3:
            raise RuntimeError("--jobs must be 1 to 3")
        runner = Runner(folder, lengths, arguments.jobs, arguments.grid)
        if arguments.seeds == 0:
            nominal(runner, ("27.1u", "27.1u"), arguments.condition)
        else:
            if arguments.step is None:
                raise RuntimeError("a seed record needs the designed step (--step, uV per code)")
            seeds = list(range(arguments.first, arguments.first + arguments.seeds))
            count = arguments.seeds if arguments.corner_seeds is None else arguments.corner_seeds
            record(runner, seeds, seeds[:count], arguments.step)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"core_trim: {error}")
    if runner.failures or runner.disagreements:
        sys.exit(f"core_trim: {len(runner.failures)} runs failed, {len(runner.disagreements)} pairs whose "
                 f"later window disagrees by more than {AGREE_UV} uV")


if __name__ == "__main__":
    main()
