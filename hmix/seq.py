"""Icarus testbench of the test sequencer."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

from hmix.spice import ROOT

TOP = "hmix_seq_tb"
SOURCES = [ROOT / "rtl" / "tb" / "hmix_seq_tb.sv", ROOT / "rtl" / "hmix_seq.sv"]
SUMMARY = ("failures", "unknown_outputs")
SUMMARY_LINE = re.compile(rf"\s*({'|'.join(SUMMARY)})\b(.*)")
FAIL_LINE = re.compile(r"seq: FAIL\b")
CHECKS_LINE = re.compile(r"seq: (\d+) checks\b")


def summary(text):
    """failures and unknown_outputs of a testbench log, which must agree with its FAIL lines."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SUMMARY_LINE.match(line)
        if not match:
            continue
        value = re.fullmatch(r"\s*=\s*(\d+)\s*", match[2])
        if not value:
            raise ValueError(f"line {number} is not '{match[1]} = N': {line.strip()!r}")
        if match[1] in figures:
            raise ValueError(f"line {number} gives {match[1]} a second time")
        figures[match[1]] = int(value[1])

    # Refuse a log that ended early or contradicts itself
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise ValueError(f"the log has no {' or '.join(missing)} line")
    failed = sum(1 for line in text.splitlines() if FAIL_LINE.match(line))
    counted = figures["failures"] + figures["unknown_outputs"]
    if failed != counted:
        raise ValueError(f"the log holds {failed} FAIL lines, but failures and unknown_outputs add up to {counted}")
    return figures


def checks(text):
    """The count of checks that the testbench reports at its end, or None after a time-out."""
    found = [int(match[1]) for match in map(CHECKS_LINE.match, text.splitlines()) if match]
    return found[-1] if found else None


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"{' and '.join(missing)} not found on PATH")
    environment = dict(os.environ)
    environment.setdefault("TMPDIR", "/tmp")

    # Compile the testbench and the sequencer
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, SOURCES)]
    print(f"seq: compiling {', '.join(path.relative_to(ROOT).as_posix() for path in SOURCES)} into {folder}",
          flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"seq: iverilog: {line}", flush=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed with exit code {result.returncode}, see {folder / 'iverilog.log'}")

    # Run it and echo every line but the summary, which is printed once parsed
    print("seq: running vvp", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            lines.append(line)
            if not SUMMARY_LINE.match(line):
                print(line.rstrip("\n") if line.startswith("seq:") else f"seq: vvp: {line.rstrip()}", flush=True)
    log = "".join(lines)
    (folder / "vvp.log").write_text(log)
    if process.returncode != 0:
        raise RuntimeError(f"vvp failed with exit code {process.returncode}, see {folder / 'vvp.log'}")

    # Report the two figures
    figures = summary(log)
    count = checks(log)
    print(f"seq: {count if count is not None else 'no count of'} checks, log in {folder / 'vvp.log'}", flush=True)
    for name in SUMMARY:
        print(f"{name} = {figures[name]}", flush=True)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    try:
        bench(folder)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"seq: {error}")


if __name__ == "__main__":
    main()
