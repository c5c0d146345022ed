"""Stock OpenROAD flow on the test sequencer."""

import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
STAGE_PATH = pathlib.Path("ihp-sg13g2") / "hmix_seq" / "base"


class FlowError(Exception):
    pass


def single(pattern, text, what):
    """The one match of a line pattern, so that a missing or repeated line fails."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(value, what):
    try:
        result = float(value)
    except ValueError:
        raise FlowError(f"{what}: cannot read {value!r}") from None
    if not math.isfinite(result):
        raise FlowError(f"{what}: {value!r} is not a finite slack")
    return result


def parse_sta(text):
    """Corner, worst setup and hold slack in ns, and antenna violations from the log of flow/sta.tcl."""
    if not re.search(r"^sta: done$", text, re.MULTILINE):
        raise FlowError("timing log does not end with 'sta: done'")
    corner = single(r"^sta: corner (\S+)$", text, "corner")

    # Fail on check_setup findings, such as unconstrained endpoints
    findings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if findings:
        raise FlowError(f"{corner} corner, check_setup: {findings[0]}")

    setup = number(single(r"^worst slack max (\S+)$", text, f"{corner} setup slack"), f"{corner} setup slack")
    hold = number(single(r"^worst slack min (\S+)$", text, f"{corner} hold slack"), f"{corner} hold slack")
    antenna = single(r"^antenna violations (\S+)$", text, f"{corner} antenna violations")
    if not antenna.isdigit():
        raise FlowError(f"{corner} antenna violations: cannot read {antenna!r}")
    return {"corner": corner, "setup": setup, "hold": hold, "antenna": int(antenna)}


def worst(results):
    """Worst setup and hold slack over exactly the slow and fast corners, and the most antenna violations."""
    corners = sorted(result["corner"] for result in results)
    if corners != sorted(CORNERS):
        raise FlowError(f"timing covers corners {corners}, not {sorted(CORNERS)}")
    return (min(result["setup"] for result in results),
            min(result["hold"] for result in results),
            max(result["antenna"] for result in results))


def metric(text, key, what):
    """One number from an ORFS metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{what}: {key} is {value!r}")
    return value


def route_drc(text):
    """Violations left by the last detailed routing pass, from 5_2_route.json."""
    value = metric(text, "detailedroute__route__drc_errors", "detailed route metrics")
    if value != int(value) or value < 0:
        raise FlowError(f"detailed route metrics: drc errors {value!r}")
    return int(value)


def registers(netlist):
    """Flip-flop instances in a synthesised netlist."""
    return len(re.findall(r"^\s*sg13g2_\w*df\w*\s+\S+\s*\(", netlist, re.MULTILINE))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def orfs(work, *arguments):
    """A make command in the stock flow with the project's config and work folder."""
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1", *arguments]


def run_flow(work):
    process = subprocess.Popen([str(FLOW / "run.sh"), str(work)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print(line.rstrip(), flush=True)
    if process.wait() != 0:
        raise FlowError(f"flow/run.sh exited with {process.returncode}")


def run_sta(work, corner):
    """Time the final design at one corner in its own OpenROAD session."""
    print(f"flow: timing the routed design at the {corner} corner", flush=True)
    log = work / "logs" / STAGE_PATH / f"7_sta_{corner}.log"
    log.unlink(missing_ok=True)
    command = orfs(work, "run", f"RUN_SCRIPT={FLOW / 'sta.tcl'}", f"RUN_LOG_NAME_STEM=7_sta_{corner}")
    result = subprocess.run(command, env=dict(os.environ, HMIX_CORNER=corner, TMPDIR="/tmp"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        print(result.stdout[-3000:], file=sys.stderr)
        raise FlowError(f"timing at the {corner} corner exited with {result.returncode}")
    found = parse_sta(read(log))
    if found["corner"] != corner:
        raise FlowError(f"timing log {log} is for corner {found['corner']}")
    print(f"flow: {corner} corner, setup {found['setup']:.4f} ns, hold {found['hold']:.4f} ns, "
          f"{found['antenna']} antenna violations", flush=True)
    return found


def main():
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()
    print(f"flow: ORFS on rtl/hmix_seq.sv, slow and fast corners, in {work}", flush=True)

    try:
        run_flow(work)
        logs = work / "logs" / STAGE_PATH
        results = work / "results" / STAGE_PATH
        for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}")

        # Check that synthesis kept the sequencer's registers
        count = registers(read(results / "1_2_yosys.v"))
        if count == 0:
            raise FlowError("the synthesised netlist holds no flip-flop")
        print(f"flow: synthesis kept {count} flip-flops", flush=True)

        # Time each corner alone, as sign-off does
        setup, hold, antenna = worst([run_sta(work, corner) for corner in CORNERS])

        # Compare with the flow's own final report, which holds both corners in one session
        final = read(logs / "6_report.json")
        own_setup = metric(final, "finish__timing__setup__ws", "final report")
        own_hold = metric(final, "finish__timing__hold__ws", "final report")
        print(f"flow: the flow's final report gives setup {own_setup:.4f} ns, hold {own_hold:.4f} ns", flush=True)

        drc = route_drc(read(logs / "5_2_route.json"))
        print(f"flow: {drc} detailed route violations, {antenna} antenna violations", flush=True)
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: wall {time.time() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)

    # Slacks are the worst of both corners with the SDC's 5 percent derate. Routing violations are the
    # detailed router's remaining DRC violations plus the antenna violations of the final routed design.
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
