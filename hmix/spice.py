"""Run an ngspice deck at one corner of the kit, outside sign-off."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hmix.limits.toml"
CONFIG = ROOT / "signoff" / "hmix.toml"
CELLS = ["lophase", "limiter", "mixslice", "testbuf"]


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def models(corner, mismatch=False):
    """Model library lines for one corner, as the kit's corner files name them."""
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def options():
    """The simulator options that sign-off applies, from the project's configuration."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header(corner, seed=None, overrides=None):
    """Models, temperature, supplies and mismatch seed; overrides replaces vdd, vddl or temp."""
    values = {"vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {}), **(overrides or {})}
    lines = models(corner, seed is not None)
    lines.append(f".option seed={seed or 1} {options()}".rstrip())
    lines.append(f".temp {values.pop('temp')}")
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def cell_includes(extra=()):
    paths = [ROOT / "cells" / (name + ".sp") for name in [*CELLS, *extra]]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "".join(f'.include "{path}"\n' for path in [kit, *paths] if path.exists())


def spiceinit(folder):
    """The start-up file that loads the kit's compact models, with one thread."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(pdk.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, corner_name="tt", seed=None, overrides=None, timeout=3600, name="run"):
    """Write header plus deck into folder, run ngspice in batch and return the log text."""
    lines = deck_text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    text = f"{title}\n{header(corners()[corner_name], seed, overrides=overrides)}{body}\n"
    return execute(text, folder, timeout, name)


def inline(text, parents=()):
    """The deck with the project's own included files read in and $ROOT filled in, as sign-off does."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        path = pathlib.Path(match[1]) if match else None
        if path is not None and not path.is_absolute() and parents:
            path = parents[-1].parent / path
        if path is None or ROOT not in path.resolve().parents or path.resolve() in parents:
            lines.append(line)
            continue
        if not path.exists():
            raise RuntimeError(f"included file {path} is missing")
        lines.append(inline(path.read_text(), (*parents, path.resolve())))
    return "\n".join(lines)


def link_models(text, folder):
    """Link each d_cosim image into the run folder, because ngspice lowers the case of that path."""

    def link(match):
        place = folder / f"cosim{match.start()}.vvp"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\s*\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


# Gmin stepping factors tried in turn when a deck finds no operating point. The whole IP's operating point
# converges or not with the factor in a way that follows no pattern: one run at ff_hot failed at 3 and
# converged at 2, 4, 5 and 10, and another failed at 4 and converged at 2, 3, 5 and 10.
GMIN_FALLBACKS = (4, 2, 5)


class OperatingPointError(RuntimeError):
    """ngspice found no operating point for the deck."""


def with_gmin_factor(text, factor):
    """The deck with every gmin stepping factor set to factor, or with one added."""
    if re.search(r"(?i)\bgminfactor\s*=", text):
        return re.sub(r"(?i)\bgminfactor\s*=\s*[-+0-9.eE]+", f"gminfactor={factor:g}", text)
    return re.sub(r"(?im)^\.end[ \t]*$", f".option gminfactor={factor:g}\n.end", text)


def execute(text, folder, timeout=3600, name="run", fallbacks=GMIN_FALLBACKS):
    """Run a whole deck, models included, in folder; return the log text or raise on any error.

    A deck that finds no operating point runs again with each factor of fallbacks, and the bench says so.
    Paired runs whose difference is read pass no fallbacks and repeat the whole pair themselves."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = link_models(inline(text), folder)
    if not re.search(r"(?im)^\.end\s*$", text):
        text += ".end\n"
    try:
        return execute_once(text, folder, timeout, name)
    except OperatingPointError as failure:
        problem = failure
    for factor in fallbacks:
        (folder / f"{name}.log").rename(folder / f"{name}.no_op.log")
        print(f"spice: no operating point in {folder}; running it again with gmin factor {factor:g}", flush=True)
        try:
            return execute_once(with_gmin_factor(text, factor), folder, timeout, name)
        except OperatingPointError as failure:
            problem = failure
    raise problem


def execute_once(text, folder, timeout, name):
    """One ngspice run of a finished deck."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if not os.environ.get("SIGNOFF_DIR"):
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open|"
        r"mismatched XSPICE/co-simulator", line)]
    if done.returncode != 0 or errors:
        message = f"ngspice failed in {folder}: {(errors or [log[-400:]])[0]}"
        if re.search(r"operating point could not be simulated|Transient op failed", log):
            raise OperatingPointError(message)
        raise RuntimeError(message)
    return log


def values(log):
    """Every 'name = number' line of a log, the last one of each name."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE for vdd, vddl or temp")
    arguments = parser.parse_args()
    deck = pathlib.Path(arguments.deck)
    label = f"{deck.stem}_{arguments.corner}" + (f"_s{arguments.seed}" if arguments.seed else "")
    folder = arguments.dir or ROOT / "build" / "runs" / label
    overrides = dict(item.split("=", 1) for item in arguments.set)
    text = deck.read_text()
    lines = text.split("\n")
    text = lines[0] + "\n" + cell_includes() + "\n".join(lines[1:])
    print(f"running {deck} at {arguments.corner} in {folder}", flush=True)
    try:
        log = run(text, folder, arguments.corner, arguments.seed, overrides)
    except RuntimeError as error:
        sys.exit(str(error))
    for line in log.split("\n"):
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())


if __name__ == "__main__":
    main()
