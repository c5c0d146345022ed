"""Whole mixer at typical: gain, IIP3, I/Q balance and IIP2, three benches at once."""

import pathlib
import re
import subprocess
import sys
import threading
import time

from hmix import spice

OUT = spice.ROOT / "build" / "typ"
SEED = 1

SUMMARY = [
    ("top", "gain_i_db", "conversion gain I (dB)"),
    ("top", "gain_q_db", "conversion gain Q (dB)"),
    ("top", "iip3_i_dbm", "IIP3 I (dBm)"),
    ("top", "iip3_q_dbm", "IIP3 Q (dBm)"),
    ("top", "iq_phase_deg", "I minus Q phase at 1 MHz (deg)"),
    ("top", "icc_ma", "supply current (mA)"),
    ("phase", "phase_error_deg", "I/Q phase error, 2.40 to 2.48 GHz (deg)"),
    ("phase", "gain_mismatch_db", "I/Q gain mismatch (dB)"),
    ("iip2", "code_i", f"trim code I, sample {SEED}"),
    ("iip2", "code_q", f"trim code Q, sample {SEED}"),
    ("iip2", "iip2_i_dbm", f"IIP2 I after trim, sample {SEED} (dBm)"),
    ("iip2", "iip2_q_dbm", f"IIP2 Q after trim, sample {SEED} (dBm)"),
    ("iip2", "iip2_untrimmed_i_dbm", f"IIP2 I at code 4, sample {SEED} (dBm)"),
    ("iip2", "iip2_untrimmed_q_dbm", f"IIP2 Q at code 4, sample {SEED} (dBm)"),
]


def commands():
    sim = ["signoff", "sim", "signoff/hmix.toml"]
    return {
        "top": sim + ["top", "--corner", "tt", "--samples", "0", "--out", str(OUT / "top")],
        "phase": sim + ["phase", "--corner", "tt", "--samples", "0", "--out", str(OUT / "phase")],
        # temp=27 holds the rows at 85 C at the typical point too, where their runs are the iip2 row's
        "iip2": sim + ["iip2", "--corner", "tt", "--samples", "2", "--at", "temp=27", "--out", str(OUT / "iip2")],
    }


def follow(name, process, lines, start):
    """Echo a bench's output with its name and the minutes since start, and keep it."""
    for line in process.stdout:
        lines.append(line.rstrip("\n"))
        print(f"[{(time.time() - start) / 60:4.1f} min] {name}: {line.rstrip()}", flush=True)


def figures_of(lines):
    """The last value of each name in a bench's output.

    signoff sim prints "bench corner: a=1, b=2", and the iip2 command prints "a = 1".
    """
    found = {}
    for line in lines:
        for key, value in re.findall(r"\b([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+0-9.eE]*)", line):
            found[key] = value
    return found


def iip2_log(seed, folder=None):
    """The command log of the iip2 row's point of one sample (the folder named by the corner, temp and sample
    alone, not one of a row with more parameters), or None."""
    folder = folder or OUT / "iip2" / "spec" / "iip2"
    found = [path for path in folder.glob(f"tt*_sample_{seed}/command.log")
             if re.fullmatch(rf"tt(_temp_[-0-9.]+)?_sample_{seed}", path.parent.name)]
    return found[0] if len(found) == 1 else None


def run_logs(name):
    """ngspice logs that a bench's runs have written so far."""
    return sum(1 for log in (OUT / name / "spec").rglob("*.log") if log.name not in ("command.log", "post.log"))


def report_progress(running, start, period=60.0):
    """Print every minute how many run logs each bench has written, because signoff sim is quiet until its
    bench ends."""
    while any(process.poll() is None for process in running.values()):
        time.sleep(period)
        states = [f"{name} {'done' if process.poll() is not None else 'running'}, {run_logs(name)} run logs"
                  for name, process in running.items()]
        print(f"[{(time.time() - start) / 60:4.1f} min] typ: " + "; ".join(states), flush=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.time()
    print(f"typ: top, phase and iip2 at tt, with IIP2 on mismatch samples 1 and 2 (sample {SEED} summarised); "
          f"runs in {OUT}", flush=True)
    print("typ: the three benches run at once on the extracted slices and took 22 minutes on eight free cores (README)", flush=True)
    running, outputs, readers = {}, {}, []
    for name, command in commands().items():
        outputs[name] = []
        running[name] = subprocess.Popen(command, cwd=spice.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                         text=True)
        reader = threading.Thread(target=follow, args=(name, running[name], outputs[name], start))
        reader.start()
        readers.append(reader)
    watcher = threading.Thread(target=report_progress, args=(running, start), daemon=True)
    watcher.start()
    for reader in readers:
        reader.join()
    failed = [name for name, process in running.items() if process.wait() != 0]

    figures = {name: figures_of(lines) for name, lines in outputs.items()}

    # Read IIP2 from the first sample's own log, because signoff sim takes at least two samples and prints
    # only their ranges
    first = iip2_log(SEED)
    figures["iip2"] = figures_of(first.read_text().split("\n")) if first else {}
    print(f"\ntyp: results at tt after {(time.time() - start) / 60:.1f} min (extracted slices, schematic LO path and test buffer)")
    for bench, key, label in SUMMARY:
        value = figures[bench].get(key)
        print(f"  {label:<45} {value if value is not None else 'not printed'}")
    missing = [key for bench, key, _ in SUMMARY if bench not in failed and key not in figures[bench]]
    if failed or missing:
        sys.exit(f"typ: failed benches {failed or 'none'}, figures not printed {missing or 'none'}; "
                 f"see the runs in {OUT}")


if __name__ == "__main__":
    main()
