"""Block benches at the crossings of the specification's ranges"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hmix import atest, spice  # noqa: E402

FOLDER = ROOT / "build" / "crossings"
WORKERS = 2

POINTS = {
    "tt": dict(process="tt", hbt="typ", res="typ", cap="typ", vdd=2.5, temp=27, params={"vddl": 1.2}),
    "v2p3_hot": dict(process="tt", hbt="typ", res="typ", cap="typ", vdd=2.3, temp=85, params={"vddl": 1.08}),
    "v2p7_cold": dict(process="tt", hbt="typ", res="typ", cap="typ", vdd=2.7, temp=-40, params={"vddl": 1.32}),
    "ss_rcfast": dict(process="ss", hbt="wcs", res="bcs", cap="bcs", vdd=2.5, temp=27, params={"vddl": 1.2}),
    "ff_rcslow": dict(process="ff", hbt="bcs", res="wcs", cap="wcs", vdd=2.5, temp=27, params={"vddl": 1.2}),
}
REFERENCES = ("ss_cold", "ff_hot")

BENCHES = {
    "lophase": "lophase_ac.sp",
    "limiter": "limiter_cm.sp",
    "mixcore": "core_tt.sp",
    "mixcore_op": "core_tt.sp",
    "trimdac": "trimdac_dc.sp",
    "testbuf": "testbuf_dc.sp",
    "seq": "seq_cosim.sp",
}

# The operating point replaces the transient control block of core_tt.sp
OPERATING_POINT = """.control
op
let replica_drop = v(xcore.rt)
let replica_vbe = v(xcore.vbias) - v(xcore.rt)
let feed_drop = v(xcore.vbias) - v(xcore.ga)
let gm_vbe = v(xcore.ga) - v(xcore.ea)
let gm_emitter = v(xcore.ea)
let sink_emitter = v(xcore.sta1)
let sink_vce = v(xcore.ea) - v(xcore.sta1)
print replica_drop replica_vbe feed_drop gm_vbe gm_emitter sink_emitter sink_vce
.endc
.end
"""

LOG_NOTES = {
    "temperature limiting function received NaN": "temperature limiting function received NaN",
    "Warning from checkvalid": "warning from checkvalid",
    "voltage is greater than specified by vmax": "greater than specified by vmax",
}


def corner(point):
    if point in POINTS:
        return {"name": point, **POINTS[point]}
    return spice.corners()[point]


def deck_text(block, point):
    """Title, corner header, kit and cell includes, then the deck body, as hmix/spice.py assembles them."""
    lines = (ROOT / "benches" / "blocks" / BENCHES[block]).read_text().split("\n")
    title, body = lines[0], "\n".join(lines[1:])

    # Swap the transient for an operating point
    if block == "mixcore_op":
        title = "* Mixer core with two limiters, operating point"
        body = body[:body.index("\n.control")] + "\n\n" + OPERATING_POINT
    return f"{title}\n{spice.header(corner(point))}{spice.cell_includes()}{body}\n"


def jobs():
    """Every run, the long mixcore transients first so that the pool ends together."""
    listed = [("mixcore", point) for point in POINTS]
    for block in BENCHES:
        if block != "mixcore":
            listed += [(block, point) for point in POINTS]
    listed += [("lophase", point) for point in REFERENCES]
    return listed


def report(line):
    """One whole line at a time, because two workers print at once."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def simulate(block, point, folder):
    place = folder / block / point
    place.mkdir(parents=True, exist_ok=True)
    (place / "failed.txt").unlink(missing_ok=True)
    report(f"start  {block:10s} {point:10s}")
    start = time.monotonic()
    try:
        log = spice.execute(deck_text(block, point), place, timeout=3600, name=block)
    except Exception as error:  # a time-out fails the run like an ngspice error
        seconds = time.monotonic() - start
        (place / "failed.txt").write_text(f"{type(error).__name__}: {error}\n")
        report(f"FAILED {block:10s} {point:10s} {seconds:6.0f} s  {type(error).__name__}: {error}")
        return False

    # Keep every printed figure and the time
    seconds = time.monotonic() - start
    (place / "values.json").write_text(json.dumps(spice.values(log), indent=1, sort_keys=True) + "\n")
    (place / "time.json").write_text(json.dumps({"wall_s": round(seconds, 1)}) + "\n")
    report(f"done   {block:10s} {point:10s} {seconds:6.0f} s")
    return True


def run(folder):
    if not (ROOT / "build" / "rtl" / "hmix_seq.vvp").exists():
        sys.exit("build/rtl/hmix_seq.vvp is missing; run make rtl first")
    # Run every deck, two at a time
    start = time.monotonic()
    before = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, block, point, folder) for block, point in jobs()]
        passed = [future.result() for future in futures]

    # Report the total
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"{sum(passed)} of {len(passed)} runs completed, wall {time.monotonic() - start:.0f} s, "
          f"ngspice CPU {cpu:.0f} s", flush=True)
    return all(passed)


# Figures read from the values of one run
def worst_phase(values):
    return max((values[f"iq_{frequency}"] for frequency in (1200, 1220, 1240)), key=lambda phase: abs(phase - 90))


def at_vcc(values, low, high, point, scale=1.0):
    """Linear between the sweep's ends at 2.3 and 2.7 V, read at the point's VCC."""
    fraction = (corner(point)["vdd"] - 2.3) / 0.4
    return scale * (values[low] + fraction * (values[high] - values[low]))


def row(label, read, digits, limit=None, limit_text="recorded"):
    return dict(label=label, read=read, digits=digits, limit=limit, limit_text=limit_text)


VCE_ROW = (None, 1.5)
UNIT = (2.0 * 0.98, 2.0 * 1.02)
STEP = (0.98, 1.02)
CODE = (4 * 0.98, 4 * 1.02)

TABLES = {
    "lophase": ("lophase", "`benches/blocks/lophase_ac.sp`", [
        row("I/Q phase, worst of 1.20/1.22/1.24 GHz (deg)", lambda v, p: worst_phase(v), 2, (86, 94),
            "86 to 94 deg, function row"),
        row("Amplitude spread, worst (dB)",
            lambda v, p: max(v[f"spread_db_{f}"] for f in (1200, 1220, 1240)), 2, (None, 1.0),
            "at most 1 dB, lophase-bridge-values.md"),
        row("Least buffer emitter current / bias", lambda v, p: v["emitter_least_ratio"], 2, (0, None),
            "above 0, buffer never cuts off (no row)"),
        row("Buffer VCE peak (V)", lambda v, p: max(v["vce_buffer_p"], v["vce_buffer_n"]), 3, VCE_ROW,
            "at most 1.5 V, vce_max row"),
        row("Limiter input follower VCE peak (V)", lambda v, p: v["vce_limiter_input"], 3, VCE_ROW,
            "at most 1.5 V, vce_max row"),
        row("Bridge step P1 to P2 at 1.22 GHz (deg)", lambda v, p: v["step12_1220"], 1, None,
            "recorded (45 designed)"),
        row("Bridge step P3 to P4 at 1.22 GHz (deg)", lambda v, p: v["step34_1220"], 1, None,
            "recorded (45 designed)"),
        row("Supply current, buffer and bridges (mA)", lambda v, p: v["supply_ma"], 3),
    ]),
    "limiter": ("limiter", "`benches/blocks/limiter_cm.sp`", [
        row("LO_CM at 2.3 V (V)", lambda v, p: v["lo_cm_2v3"], 3),
        row("LO_CM at 2.7 V (V)", lambda v, p: v["lo_cm_2v7"], 3),
        row("LO_CM at the corner's VCC (V)", lambda v, p: at_vcc(v, "lo_cm_2v3", "lo_cm_2v7", p), 3,
            (1.630, 1.952), "1.630 to 1.952 V, limiter-design.md envelope"),
        row("Slope (V/V)", lambda v, p: v["lo_cm_slope"], 3, None, "recorded (0.61 to 0.62)"),
        row("VR at 2.7 V (V)", lambda v, p: v["vr_2v7"], 3, None, "recorded (1.59 V highest noted)"),
        row("Current at the corner's VCC (mA)", lambda v, p: at_vcc(v, "limiter_ma_2v3", "limiter_ma_2v7", p),
            3, (1.0, 1.5), "1.0 to 1.5 mA, limiter-design.md"),
    ]),
    "mixcore": ("mixcore", "`benches/blocks/core_tt.sp`", [
        row("Gain (dB)", lambda v, p: v["gain_db"], 2, (6, None), "at least 6 dB, conv_gain row"),
        row("Worst VCE (V)", lambda v, p: v["vce_max"], 3, VCE_ROW, "at most 1.5 V, vce_max row"),
        row("Gm CB forward (V)", lambda v, p: v["fwd_gm_max"], 3, (None, 0.35),
            "at most 0.35 V, headroom table"),
        row("Quartet CB forward (V)", lambda v, p: v["fwd_quartet_max"], 3, (None, 0.35),
            "at most 0.35 V, headroom table"),
        row("Least tail sink VCE (V)", lambda v, p: v["vce_tail_min"], 3, None,
            "recorded (about 0.2 V designed, no row)"),
        row("Output CM (V)", lambda v, p: v["out_cm"], 3),
        row("LO_CM 0/180 / 90/270 (V)", lambda v, p: (v["lo_cm"], v["lo_cm90"]), 3),
        row("LO swing a side (V)", lambda v, p: v["lo_swing"], 3, None, "recorded (0.20 V)"),
        row("Bench current (mA)", lambda v, p: v["icc_ma"], 2),
    ]),
    "mixcore_op": ("mixcore operating point", "`benches/blocks/core_tt.sp` with `op`", [
        row("Replica drop, RT (V)", lambda v, p: v["replica_drop"], 3),
        row("Replica VBE (V)", lambda v, p: v["replica_vbe"], 3),
        row("Base feed drop, VBIAS to GA (V)", lambda v, p: v["feed_drop"], 4),
        row("Gm VBE (V)", lambda v, p: v["gm_vbe"], 3),
        row("Gm emitters, EA (V)", lambda v, p: v["gm_emitter"], 3),
        row("Sink emitter drop, STA1 (V)", lambda v, p: v["sink_emitter"], 3),
        row("Sink VCE, EA to STA1 (V)", lambda v, p: v["sink_vce"], 3),
    ]),
    "trimdac": ("trimdac", "`benches/blocks/trimdac_dc.sp`", [
        row("Unit current (uA)", lambda v, p: 1e6 * v["unit_measured"], 3, UNIT,
            "2 uA within 2%, trimdac-unit-current.md"),
        row("Smallest step (units)", lambda v, p: v["step_least_units"], 3, STEP, "1 unit within 2%, as the unit"),
        row("Largest step (units)", lambda v, p: v["step_most_units"], 3, STEP, "1 unit within 2%, as the unit"),
        row("Code without VDDL, started at 3", lambda v, p: v["code_vddl0_up"], 2, CODE,
            "code 4 within 2%, review R8"),
        row("Code without VDDL, started at 4", lambda v, p: v["code_vddl0_down"], 2, CODE,
            "code 4 within 2%, review R8"),
        row("IB pin (V)", lambda v, p: v["ib_pin"], 3),
        row("Start gates at 1 ns, code 3 / code 4 copy (V)",
            lambda v, p: (v["gatea1_up_start"], v["gatea1_down_start"]), 2, None, "recorded (bench start states)"),
    ]),
    "testbuf": ("testbuf", "`benches/blocks/testbuf_dc.sp`", [
        row("Gain, I P to I N", lambda v, p: v["gain_i"], 3, atest.GAIN_WINDOW, "0.70 to 0.95, hmix/atest.py"),
        row("Gain, Q P to Q N", lambda v, p: v["gain_q"], 3, atest.GAIN_WINDOW, "0.70 to 0.95, hmix/atest.py"),
        row("Gain, I N to Q P", lambda v, p: v["gain_iq"], 3, atest.GAIN_WINDOW, "0.70 to 0.95, hmix/atest.py"),
        row("Input to ATEST, I P (V)", lambda v, p: v["offset_ip"], 3, None, "recorded (about 1 V)"),
        row("Cell current, test mode (mA)", lambda v, p: v["current_test_ma"], 3),
        row("ATEST leakage, EN low (nA)", lambda v, p: 1e9 * abs(v["leakage_off"]), 3, (None, 1.0),
            "under 1 nA, review R8"),
        row("ATEST leakage, VDDL at 0 V, worse start (nA)",
            lambda v, p: 1e9 * max(abs(v["leakage_vddl0_up"]), abs(v["leakage_vddl0_down"])), 3, (None, 1.0),
            "under 1 nA, review R8"),
        row("Cell current, EN low (nA)", lambda v, p: 1e9 * v["current_off"], 3, None,
            "recorded (0.01 to 0.44 nA noted)"),
        row("Cell current, VDDL at 0 V, worse start (nA)",
            lambda v, p: 1e9 * max(v["current_vddl0_up"], v["current_vddl0_down"]), 3, None,
            "recorded (up to 0.66 nA noted)"),
        row("Start gates at 1 ns, closed / open copy (V)",
            lambda v, p: (v["gate_up_start"], v["gate_down_start"]), 2, None, "recorded (bench start states)"),
    ]),
    "seq": ("Sequencer", "`benches/blocks/seq_cosim.sp`", [
        row("Wrong bits at 28 check points", lambda v, p: v["seq_cosim_errors"], 0, (0, 0), "0, seq-cosim.md"),
        row("STROBE to TCODE (ps)", lambda v, p: v["strobe_to_tc0_ps"], 0, None, "recorded (290 ps noted)"),
    ]),
}


def load(folder, block, point):
    """Values and wall time of one run, or None when the run left no complete record."""
    place = folder / block / point
    if (place / "failed.txt").exists() or not (place / "values.json").exists():
        return None, None
    values = json.loads((place / "values.json").read_text())
    timing = json.loads((place / "time.json").read_text()) if (place / "time.json").exists() else {}
    return values, timing.get("wall_s")


def judge(value, limit):
    numbers = value if isinstance(value, tuple) else (value,)
    if any(not math.isfinite(number) for number in numbers):
        return False
    low, high = limit
    return all((low is None or number >= low) and (high is None or number <= high) for number in numbers)


def show(value, digits):
    numbers = value if isinstance(value, tuple) else (value,)
    return " / ".join(f"{number:.{digits}f}" for number in numbers)


def table(folder, block):
    """Print one block's table; return the number of figures that missed or could not be read."""
    title, deck, rows = TABLES[block]
    print(f"## {title} ({deck})\n")
    print("| Figure | " + " | ".join(POINTS) + " | Limit used | Status |")
    print("|---|" + "---|" * (len(POINTS) + 2))
    runs = {point: load(folder, block, point) for point in POINTS}
    problems = 0
    for entry in rows:
        cells, verdicts = [], []
        for point in POINTS:
            # Read the figure, never standing in a value for one that is missing
            values, _ = runs[point]
            try:
                value = entry["read"](values, point)
            except (KeyError, TypeError, ValueError):
                cells.append("not read")
                verdicts.append("not read")
                continue
            cells.append(show(value, entry["digits"]))

            # Judge it against its limit
            if entry["limit"] is not None:
                verdicts.append("pass" if judge(value, entry["limit"]) else f"FAIL at {point}")

        # Sum up the row
        if "not read" in verdicts:
            status = "not read"
        elif entry["limit"] is None:
            status = "recorded"
        else:
            status = "pass" if all(verdict == "pass" for verdict in verdicts) else ", ".join(
                verdict for verdict in verdicts if verdict != "pass")
        problems += status not in ("pass", "recorded")
        print(f"| {entry['label']} | " + " | ".join(cells) + f" | {entry['limit_text']} | {status} |")
    times = ", ".join(f"{point} " + (f"{runs[point][1]:.0f} s" if runs[point][1] is not None else "no record")
                      for point in POINTS)
    print(f"\nRun time (wall clock, shared machine): {times}.\n")
    return problems


def references(folder):
    """I/Q phase of the lophase reference runs at the sign-off corners."""
    problems = 0
    print("| Reference run | I/Q phase at 1.20/1.22/1.24 GHz (deg) |\n|---|---|")
    for point in REFERENCES:
        values, _ = load(folder, "lophase", point)
        try:
            phases = [values[f"iq_{frequency}"] for frequency in (1200, 1220, 1240)]
        except (KeyError, TypeError):
            print(f"| lophase at {point} | not read |")
            problems += 1
            continue
        print(f"| lophase at {point} | " + " / ".join(f"{phase:.2f}" for phase in phases) + " |")
    print()
    return problems


def log_notes(folder):
    """Points of each block whose log holds a known warning, with its count of lines."""
    print("## Log notes\n")
    print("| Warning | Block | Points | Lines a run |\n|---|---|---|---|")
    for label, text in LOG_NOTES.items():
        found = {}
        for block, point in jobs():
            log = folder / block / point / f"{block}.log"
            if log.exists():
                count = log.read_text(errors="replace").lower().count(text.lower())
                if count:
                    found.setdefault(block, []).append((point, count))
        for block, hits in found.items():
            counts = sorted({count for _, count in hits})
            lines = str(counts[0]) if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
            print(f"| {label} | {block} | {', '.join(point for point, _ in hits)} | {lines} |")
        if not found:
            print(f"| {label} | none | | |")
    print()


def tables(folder):
    problems = 0
    # Print every table, then the warnings and the runs without a record
    for block in TABLES:
        problems += table(folder, block)
        if block == "lophase":
            problems += references(folder)
    log_notes(folder)
    failed = [f"{block}/{point}" for block, point in jobs() if load(folder, block, point)[0] is None]
    if failed:
        print("Runs without a complete record: " + ", ".join(failed))
    if problems:
        print(f"{problems} rows missed a limit or could not be read")
    return not problems and not failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["run", "tables"])
    parser.add_argument("--dir", type=pathlib.Path, default=FOLDER)
    arguments = parser.parse_args()
    if arguments.command == "run":
        passed = run(arguments.dir)
    else:
        passed = tables(arguments.dir)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
