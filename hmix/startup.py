"""Start-up of the limiters' common-mode references from every node at 0 V."""

import pathlib
import resource

from hmix import deck, measure, spice

LO_HZ = 1.22e9
PERIOD = 1 / LO_HZ
RAMP = 100e-9
SETTLE = 150e-9
REFERENCE_SETTLE = 40e-9
STEP = 50e-12
WINDOW = 60 * PERIOD
LIMITERS = ("xlim1", "xlim2", "xlim3", "xlim4")
PROBES = [f"v(xdut.{name}.vr)" for name in LIMITERS]


def ramped(text):
    """The pins of deck.pins with VCC, VDDL, IREF and every high code pin ramped from 0 over RAMP."""
    ramp = f"{RAMP:.6g}"
    lines, found = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and (words[0] in ("vcc", "vddl", "iref") or (words[0][:3] in ("vci", "vcq")
                                                             and words[3] == "{1*vddl}")):
            line = f"{words[0]} {words[1]} {words[2]} pwl(0 0 {ramp} {words[3]})"
            found.add(words[0])
        lines.append(line)
    missing = {"vcc", "vddl", "iref"} - found
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} source was found to ramp")
    return "\n".join(lines)


def cm_errors(ramp_levels, op_levels):
    """Distance in mV of each reference after the ramp from its level in the run from the operating point."""
    errors = {}
    for name in LIMITERS:
        if name not in ramp_levels or name not in op_levels:
            raise ValueError(f"no level of {name}.vr in both runs")
        errors[name] = abs(ramp_levels[name] - op_levels[name]) * 1e3
    return errors


def run(folder, name, title, pins, analysis, start, corner, seed):
    """Run one transient and return the mean of each VR over whole LO periods from start, and the CPU time."""
    text = (f"* {title}\n" + deck.header(None, corner, seed) + deck.netlist() + pins
            + ".option method=gear\n"
            + f".control\nsave {' '.join(PROBES)}\n{analysis}\n"
            + f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata {name}.dat {' '.join(PROBES)}\n.endc\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.execute(text, folder, name=name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    time, columns = measure.read_wrdata(pathlib.Path(folder) / f"{name}.dat")
    levels = {}
    for limiter, probe in zip(LIMITERS, PROBES):
        if probe not in columns:
            raise ValueError(f"{name}.dat lacks {probe}")
        levels[limiter] = measure.mean_over_periods(time, columns[probe], PERIOD, start, start + WINDOW)
    return levels, cpu


def bench(folder, corner="tt", seed=None):
    folder = pathlib.Path(folder)
    stop = RAMP + SETTLE + WINDOW + 1e-9
    reference_stop = REFERENCE_SETTLE + WINDOW + 1e-9
    pins = deck.pins((4, 4))

    # Ramp every supply with every node at 0 V
    # Each analysis runs in its own process, because the sequencer's co-simulation does not start again.
    # A largest step of 20 ps bound every step, while at STEP the truncation error sets most of them, because
    # ngspice holds trtol at 1 with the sequencer's XSPICE devices in the deck.
    print(f"startup: supplies ramped over {RAMP * 1e9:.0f} ns from 0 V, read {SETTLE * 1e9:.0f} ns later", flush=True)
    ramp_levels, ramp_cpu = run(folder, "ramp", "Limiter references from 0 V", ramped(pins),
                                f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic", RAMP + SETTLE, corner, seed)
    print(f"startup: ramp run done, {ramp_cpu:.1f} CPU-seconds", flush=True)

    # Run from the operating point
    op_levels, op_cpu = run(folder, "reference", "Limiter references from the operating point", pins,
                            f"tran {STEP:.3g} {reference_stop:.6g} 0 {STEP:.3g}",
                            REFERENCE_SETTLE, corner, seed)
    print(f"startup: reference run done, {op_cpu:.1f} CPU-seconds", flush=True)

    # Compare the references
    errors = cm_errors(ramp_levels, op_levels)
    for index, name in enumerate(LIMITERS, 1):
        print(f"vr_lim{index}_ramp_v = {ramp_levels[name]:.5f}")
        print(f"vr_lim{index}_op_v = {op_levels[name]:.5f}")
        print(f"error_lim{index}_mv = {errors[name]:.3f}")
    print(f"cm_error_mv = {measure.worst(errors.values(), 'max'):.3f}")
    print(f"cpu_s = {ramp_cpu + op_cpu:.1f}")


def main():
    deck.run_command("startup", bench)


if __name__ == "__main__":
    main()
