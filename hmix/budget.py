"""IM2 budget by mismatch group."""

import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import time

from hmix import deck, iip2, spice

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "work" / "budget"
LEVEL = -30.0
FLOOR_LEVELS = (-60.0, -30.0, -27.0)

# Gaussian draws that each kit device takes from the seed's stream, counted on ngspice 45 with the
# kit's mismatch sections. A device with mm_ok=0 takes none.
DRAWS = {"npn13g2": 1, "rppd": 3, "cap_cmim": 2, "sg13_hv_nmos": 24, "sg13_hv_pmos": 24,
         "sg13_lv_nmos": 24, "sg13_lv_pmos": 24}

GROUPS = ("all", "quartets", "gm", "lo", "loads", "tails", "rest")
TITLES = {"all": "all devices", "gm": "Gm pairs", "quartets": "quartets", "tails": "tail sinks and references",
          "loads": "core loads", "lo": "LO path", "rest": "bias, trim DAC, test buffer"}


def group_of(cell, instance):
    """The mismatch group of one kit device instance inside one of the project's cells."""
    cell, instance = cell.lower(), instance.lower()
    if cell in ("lophase", "limiter"):
        return "lo"
    if cell != "mixcore":
        return "rest"
    if re.fullmatch(r"xqg[ab]\d+|xre\d+|xrg[ab]|xcrf[pn]", instance):
        return "gm"
    if re.fullmatch(r"xq[ab]\d+_\d+", instance):
        return "quartets"
    if re.fullmatch(r"xpp[ab]\d*|xqr[ab]\d*|xrr[ab]\d*|xqt[ab]\d+|xrt[ab]\d+", instance):
        return "tails"
    if re.fullmatch(r"xrl[pn]\d+", instance):
        return "loads"
    return "rest"


def logical_lines(text):
    """Deck lines with every continuation joined to its line."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_of(line):
    """The kit device a subcircuit instance line calls, or None."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2 or not words[0].lower().startswith("x"):
        return None
    model = words[-1].lower()
    return model if model in DRAWS else None


def draw_cells():
    """Subcircuits that take a given number of draws and do nothing else."""
    text = ""
    for count in sorted(set(DRAWS.values())):
        names = [f"g{index}" for index in range(count)]
        text += f".subckt budget_draw{count}\n"
        text += "".join(f".param {name}='agauss(0, 1, 1)'\n" for name in names)
        text += f"rdraw 0 0 r='1 + 0*({' + '.join(names)})'\n.ends budget_draw{count}\n"
    return text


def restrict(text, group):
    """The netlist with mismatch left on only in one group.

    Each device outside the group gets mm_ok=0 and is followed by a subcircuit that takes its draws, so
    every device inside the group keeps the value it draws with all mismatch on.
    """
    if group not in GROUPS:
        raise ValueError(f"unknown group {group}")
    cell, lines, seen = None, [], {name: 0 for name in GROUPS}
    for line in logical_lines(text):
        lines.append(line)
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            cell = line.split()[1]
            continue
        if head == ".ends":
            cell = None
            continue
        device = device_of(line)
        if device is None:
            continue
        if cell is None:
            raise ValueError(f"kit device outside a cell: {line}")
        member = group_of(cell, line.split()[0])
        seen[member] += 1
        if group == "all" or member == group:
            continue
        if re.search(r"(?i)\bmm_ok\s*=", line):
            raise ValueError(f"mm_ok already set: {line}")
        lines[-1] = f"{line} mm_ok=0"
        lines.append(f"{line.split()[0]}_draw budget_draw{DRAWS[device]}")
    empty = [name for name in GROUPS[1:] if seen[name] == 0]
    if empty:
        raise ValueError(f"no kit device in group {', '.join(empty)}")
    return draw_cells() + "\n".join(lines)


PROJECT_NETLIST = deck.netlist


def whole_netlist():
    return spice.inline(PROJECT_NETLIST())


# Draw check

FIELDS = ("area", "scale", "nsmm_rsh", "nsmm_w", "nsmm_l", "w", "l", "delvto", "factuo")
NOMINAL = {"area": 1.0, "scale": 1.0, "nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0, "delvto": 0.0, "factuo": 1.0}


def drawn(log):
    """Drawn parameters of every kit device element in an expanded listing, by element name."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"\s*\d+ : ([qnc]\.\S+)\s(.*)", line)
        if not match:
            continue
        values = dict(re.findall(r"\b(" + "|".join(FIELDS) + r")=\s*(\S+)", match[2]))
        if match[1].startswith("c.") and "scale" not in values:
            continue
        if {"area", "scale", "nsmm_rsh", "delvto"} & set(values):
            found[match[1]] = values
    return found


def listing(text, folder, seed):
    """Expand the netlist at one seed and return the drawn parameters."""
    deck_text = (f"* Draw listing\n{deck.header(iip2.NOMINAL, 'tt', seed)}{text}\n"
                 + deck.pins((4, 4)) + ".control\nlisting e\nquit\n.endc\n")
    log = spice.execute(deck_text, folder, timeout=600, name="listing")
    values = drawn(log)
    if not values:
        raise RuntimeError(f"no drawn parameters in the listing of {folder}")
    return values


def cells_by_instance(text):
    """Cell name of each instance of the project's own cells, by instance name."""
    cells = {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt")}
    found = {}
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() in cells:
            found[words[0].lower()] = words[-1].lower()
    return found


def check(seed=1):
    """Every group's listing against the listing with all mismatch on: same draws inside, nominal outside."""
    text = whole_netlist()
    owners = cells_by_instance(text + "\n" + deck.pins((4, 4)))
    reference = listing(restrict(text, "all"), FOLDER / "check" / f"all_s{seed}", seed)
    print(f"check: {len(reference)} drawn elements with all mismatch on", flush=True)
    problems = []
    for group in GROUPS[1:]:
        values = listing(restrict(text, group), FOLDER / "check" / f"{group}_s{seed}", seed)
        kept = nominal = 0
        for element, fields in reference.items():
            path = element.split(".")[1:-1]
            cell = owners.get(path[-2]) if len(path) > 1 else None
            inside = cell is None or group_of(cell, path[-1]) == group
            got = values.get(element)
            if got is None:
                problems.append(f"{group}: {element} is missing")
            elif inside and got != fields:
                problems.append(f"{group}: {element} drew {got}, with all on {fields}")
            elif not inside and any(float(got[key]) != value for key, value in NOMINAL.items() if key in got):
                problems.append(f"{group}: {element} is not nominal: {got}")
            else:
                kept, nominal = kept + inside, nominal + (not inside)
        print(f"check: {group}: {kept} elements keep their draw, {nominal} nominal", flush=True)
    if problems:
        raise RuntimeError(f"{len(problems)} draw problems, first: {problems[0]}")
    print("check: every group keeps the draws of the full sample", flush=True)


# Runs

def run_name(seed, group, code, floor=False):
    return f"s{seed}_{group}_c{code}" + ("_floor" if floor else "")


def alive(pid):
    try:
        os.kill(int(pid), 0)
    except (ValueError, ProcessLookupError):
        return False
    except PermissionError:
        return True
    return True


def run_one(job):
    """One whole-IP run in its own process; the result is kept beside the waveforms."""
    seed, group, code, floor = job
    place = FOLDER / "runs" / run_name(seed, group, code, floor)
    result = place / "result.json"
    if result.exists():
        return job, json.loads(result.read_text())

    # Claim the run so that a second runner on the same list skips it
    place.mkdir(parents=True, exist_ok=True)
    claim = place / "claim"
    if claim.exists() and alive(claim.read_text().strip()):
        return job, None
    claim.write_text(f"{os.getpid()}\n")

    # Point the iip2 bench at the restricted netlist, inside this worker process only
    text = restrict(whole_netlist(), group)
    deck.netlist = lambda: text
    levels = list(FLOOR_LEVELS) if floor else [LEVEL]

    # Retry once a minute later, because the DAC and test buffer cells may be mid-edit
    for attempt in (1, 2):
        try:
            found = simulate(FOLDER / "runs", run_name(seed, group, code, floor), code, levels, seed)
            break
        except RuntimeError as error:
            print(f"budget: {run_name(seed, group, code, floor)} failed (attempt {attempt}): {error}", flush=True)
            if attempt == 2:
                claim.unlink(missing_ok=True)
                raise
            time.sleep(60)
            text = restrict(whole_netlist(), group)
    if floor:
        values = {channel: {str(level): list(found[channel][level]) for level in levels} for channel in ("i", "q")}
    else:
        values = {channel: list(found[channel][LEVEL]) for channel in ("i", "q")}
    result.write_text(json.dumps(values) + "\n")
    return job, values


def jobs(seeds, groups, step_groups, floor_seeds=()):
    """The bench's floor check, codes 4, 0 and 7 with all devices, then code 4 and code 0 group by group."""
    listed = [(seed, "all", 4, True) for seed in floor_seeds]
    listed += [(seed, "all", code, False) for seed in seeds for code in (4, 0, 7)]
    listed += [(seed, group, 4, False) for group in groups if group != "all" for seed in seeds]
    listed += [(seed, group, 0, False) for group in step_groups if group != "all" for seed in seeds]
    return listed


def run_all(listed, workers=2):
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, job) for job in listed]
        for number, future in enumerate(concurrent.futures.as_completed(futures), 1):
            (seed, group, code, floor), values = future.result()
            if values is None:
                print(f"budget: {number}/{len(listed)} seed {seed} {group} code {code} claimed by another runner",
                      flush=True)
                continue
            if floor:
                print(f"budget: {number}/{len(listed)} seed {seed} floor check at code {code}", flush=True)
                continue
            results[(seed, group, code)] = values
            shifts = "  ".join(f"{channel}: {values[channel][0] * 1e6:+9.2f} uV" for channel in ("i", "q"))
            print(f"budget: {number}/{len(listed)} seed {seed} {group} code {code}  {shifts}", flush=True)
    return results


def cells_digest(deck_text):
    """A digest of the project's cells in a run deck, the same for every group of one netlist."""
    kept, inside = [], False
    for line in logical_lines(deck_text):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = not words[1].startswith("budget_draw")
        if inside and not re.fullmatch(r"\S+_draw budget_draw\d+", line.strip()):
            kept.append(re.sub(r"cosim\d+\.vvp", "cosim.vvp", re.sub(r" mm_ok=0$", "", line)))
        if words[:1] == [".ends"]:
            inside = False
    return hashlib.sha1("\n".join(kept).encode()).hexdigest()[:10]


def stored(seeds):
    results = {}
    for seed in seeds:
        for path in sorted((FOLDER / "runs").glob(f"s{seed}_*_c?/result.json")):
            _, group, code = path.parent.name.split("_")
            results[(seed, group, int(code[1:]))] = json.loads(path.read_text())
    return results


# Tables

def simulate(folder, name, code, levels, seed):
    """Toned and untoned runs paired on the bench's grid at one code; {channel: {level: (shift, amplitude)}}."""
    plan = [((code, code), level) for level in levels]
    found = iip2.run_pair(folder, name, plan, iip2.NOMINAL, "tt", seed, iip2.GRIDS["tt"])
    return {channel: {level: (shift, amplitude) for _, level, shift, amplitude in rows}
            for channel, rows in found.items()}


def iip2_of(values):
    return iip2.iip2_of(values[0], values[1], LEVEL)


def step(results, seed, group, channel):
    """Shift moved by one code step, from the codes on hand for this group."""
    codes = sorted(code for (run_seed, run_group, code) in results if (run_seed, run_group) == (seed, group))
    if len(codes) < 2:
        return None
    low, high = codes[0], codes[-1]
    return (results[(seed, group, high)][channel][0] - results[(seed, group, low)][channel][0]) / (high - low)


def table(results, seeds):
    samples = [(seed, channel) for seed in seeds for channel in ("i", "q")]
    heads = "  ".join(f"s{seed}{channel.upper():>1}".rjust(9) for seed, channel in samples)
    print(f"\nshift at code 4 (uV), IIP2 (dBm) and code step (uV) per sample")
    print(f"{'group':<30}{heads}")
    for group in GROUPS:
        if not any((seed, group, 4) in results for seed in seeds):
            continue
        shifts, gains, steps = [], [], []
        for seed, channel in samples:
            values = results.get((seed, group, 4))
            shifts.append(f"{values[channel][0] * 1e6:9.2f}" if values else f"{'-':>9}")
            gains.append(f"{iip2_of(values[channel]):9.1f}" if values else f"{'-':>9}")
            moved = step(results, seed, group, channel)
            steps.append(f"{moved * 1e6:9.3f}" if moved is not None else f"{'-':>9}")
        print(f"{TITLES[group] + ' (uV)':<30}{'  '.join(shifts)}")
        print(f"{'  IIP2 (dBm)':<30}{'  '.join(gains)}")
        print(f"{'  step (uV)':<30}{'  '.join(steps)}")
    reach, untrimmed = [], []
    for seed, channel in samples:
        if all((seed, "all", code) in results for code in (0, 4, 7)):
            reach.append(results[(seed, "all", 0)][channel][0] - results[(seed, "all", 7)][channel][0])
            untrimmed.append(results[(seed, "all", 4)][channel][0])
    if untrimmed:
        mean = sum(untrimmed) / len(untrimmed)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / max(len(untrimmed) - 1, 1))
        print(f"\nreach, code 0 minus code 7 (uV): {'  '.join(f'{value * 1e6:+.2f}' for value in reach)}")
        print(f"untrimmed shifts at code 4 (uV): {'  '.join(f'{value * 1e6:+.2f}' for value in untrimmed)}")
        print(f"untrimmed spread: largest |shift| {max(abs(value) for value in untrimmed) * 1e6:.2f} uV, "
              f"sigma {sigma * 1e6:.2f} uV; largest |reach| {max(abs(value) for value in reach) * 1e6:.2f} uV")


def floors(seeds):
    """The bench's own floor and slope checks, for the seeds that have a floor run."""
    problems = []
    for seed in seeds:
        path = FOLDER / "runs" / run_name(seed, "all", 4, True) / "result.json"
        if not path.exists():
            continue
        values = json.loads(path.read_text())
        print(f"\nfloor run {path.parent.name}:")
        for channel in ("i", "q"):
            shifts = {float(level): tuple(pair) for level, pair in values[channel].items()}
            print("  " + "  ".join(f"{level:+.0f} dBm {pair[0] * 1e6:+.3f} uV" for level, pair in shifts.items()))
            problems += iip2.check_resolution(channel, shifts[-60.0][0], shifts[-30.0], shifts[-27.0])
    for problem in problems:
        print(f"budget: {problem}")
    return problems


def netlists(results):
    """Runs grouped by the digest of the cells they simulated."""
    found = {}
    for seed, group, code in sorted(results):
        deck_path = FOLDER / "runs" / run_name(seed, group, code) / "run.sp"
        found.setdefault(cells_digest(deck_path.read_text()), []).append(run_name(seed, group, code))
    print()
    for digest, names in found.items():
        print(f"cells {digest}: {' '.join(names)}")
    if len(found) > 1:
        print("budget: the runs did not all simulate the same cells, so their samples differ")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), choices=GROUPS)
    parser.add_argument("--steps", nargs="*", default=[], choices=GROUPS, help="groups also run at code 0")
    parser.add_argument("--floor", type=int, nargs="*", default=[], help="seeds that get the bench's floor run")
    parser.add_argument("--check", action="store_true", help="only compare the draws of every group")
    parser.add_argument("--table", action="store_true", help="only print the stored results")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    try:
        if arguments.check:
            check(arguments.seeds[0])
            return
        if not arguments.table:
            listed = jobs(arguments.seeds, arguments.groups, arguments.steps, arguments.floor)
            print(f"budget: {len(listed)} runs, {min(arguments.workers, 2)} at once", flush=True)
            run_all(listed, min(arguments.workers, 2))
        results = stored(arguments.seeds)
        table(results, arguments.seeds)
        floors(arguments.seeds)
        netlists(results)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"budget: {error}")


if __name__ == "__main__":
    main()
