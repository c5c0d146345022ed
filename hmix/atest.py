"""ATEST read-back through the sequencer."""

import math
import os
import pathlib
import resource
from typing import NamedTuple

from hmix import deck, measure, spice

LO_HZ = 1.22e9
PERIOD = 1 / LO_HZ
CODES = (0, 7)
STROBE_PERIOD = 20e-9
EDGE = 0.2e-9
TEST_RISE = 1e-9
HALF = 30e-9
WINDOW = 15 * PERIOD
# Waits from the settling record in doc/notes/atest-bench.md. Entering test mode injects the largest
# common-mode transient into the filters, so the first reading waits longest.
ENTRY_SETTLE = 140e-9
CODE_SETTLE = 110e-9
CHANNEL_SETTLE = 50e-9
STEP = 40e-12
GAIN_WINDOW = (0.70, 0.95)
MIN_STEP = 0.5e-3
PROBES = ["v(atest)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)", "v(tc2)", "v(tc1)", "v(tc0)"]


class Reading(NamedTuple):
    channel: str
    code: int
    side: str
    start: float
    stop: float


class Plan(NamedTuple):
    test: str
    strobe: str
    latch: str
    side: str
    readings: list
    stop: float
    strobes: list


def level_wave(changes):
    """A pwl() of a VDDL pin that starts low and takes each (time, 0 or 1) with real edges."""
    points, level = ["0 0"], 0
    for time, value in changes:
        if value != level:
            points += [f"{time:.6g} {{{level}*vddl}}", f"{time + EDGE:.6g} {{{value}*vddl}}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def schedule(codes=CODES):
    """Pin waveforms and reading windows: the low and high I code, then the low and high Q code.

    SIDE toggles every HALF from the start, so every follower sees the same switching at every reading and
    its charge injection into the low-pass cancels in the code step. Each reading takes the ends of three
    half periods (SIDE low, high, low or high, low, high), so a linear drift cancels in low minus high.
    """
    low, high = codes
    if low != 0 or not 0 < high <= 7:
        raise ValueError(f"codes {codes} must be 0 and a higher code, because each counter starts at 0")
    strobes, latch, readings = [], [], []
    time = TEST_RISE

    def step(count):
        nonlocal time
        edges = [time + 10e-9 + index * STROBE_PERIOD for index in range(count)]
        strobes.extend(edges)
        time = edges[-1]

    def read(channel, code, settle):
        nonlocal time
        first = math.ceil((time + settle) / HALF - 1e-6)
        for index in range(first, first + 3):
            readings.append(Reading(channel, code, ("low", "high")[index % 2], (index + 1) * HALF - WINDOW,
                                    (index + 1) * HALF))
        time = (first + 3) * HALF

    # Read I at the counter's reset code, then step it up
    read("i", low, ENTRY_SETTLE)
    step(high)
    read("i", high, CODE_SETTLE)

    # Latch I and move to Q, whose counter starts at 0 where its pins already held it
    latch += [(time + 1e-9, 1), (time + 15e-9, 0)]
    strobes.append(time + 8e-9)
    time = strobes[-1]
    read("q", low, CHANNEL_SETTLE)
    step(high)
    read("q", high, CODE_SETTLE)

    stop = time + 1e-9
    count = int(stop / HALF) + 1
    side = [(index * HALF, index % 2) for index in range(1, count)]
    strobe_changes = [change for edge in strobes for change in ((edge, 1), (edge + STROBE_PERIOD / 2, 0))]
    return Plan(level_wave([(TEST_RISE, 1)]), level_wave(strobe_changes), level_wave(latch), level_wave(side),
                readings, stop, strobes)


def stimulus(plan):
    """The IP at its pins in test mode, with both code pins at 0 so that no code moves on entry."""
    return deck.pins((0, 0), test=plan.test, strobe=plan.strobe, latch=plan.latch, side=plan.side)


def tcode_value(levels, vddl):
    """The code that TCODE shows, from its three pin levels, highest bit first."""
    value = 0
    for level in levels:
        if not math.isfinite(level):
            raise ValueError(f"TCODE level {level} is not a number")
        value = 2 * value + (1 if level > vddl / 2 else 0)
    return value


def window_means(time, columns, readings, period=PERIOD):
    """Mean of every probe over whole LO periods of each reading window."""
    means = {}
    for reading in readings:
        means[reading] = {name: measure.mean_over_periods(time, values, period, reading.start, reading.stop)
                          for name, values in columns.items()}
    return means


def compare(levels, codes=CODES, gain_window=GAIN_WINDOW, min_step=MIN_STEP):
    """Figures and failures of the ATEST read-back.

    levels maps (channel, code, side) to a dict with atest, out_i, out_q (volts) and tcode (an integer).
    For each channel the ATEST difference (SIDE low minus high) must step between the two codes by the
    channel's own pin step times a gain inside gain_window, and the pin step must reach min_step.
    """
    figures, failures = {}, []
    low, high = codes
    for channel, other in (("i", "q"), ("q", "i")):
        atest, pins, others = {}, {}, {}
        for code in codes:
            for side in ("low", "high"):
                key = (channel, code, side)
                if key not in levels:
                    raise ValueError(f"no reading for channel {channel.upper()}, code {code}, SIDE {side}")
                for name in ("atest", "out_i", "out_q"):
                    if not math.isfinite(levels[key].get(name, math.nan)):
                        raise ValueError(f"reading {key} has no finite {name}")
                if levels[key].get("tcode") != code:
                    failures.append(f"TCODE shows {levels[key].get('tcode')} where {channel.upper()} code {code} "
                                    f"is read (SIDE {side})")
            atest[code] = levels[(channel, code, "low")]["atest"] - levels[(channel, code, "high")]["atest"]
            pins[code] = sum(levels[(channel, code, side)][f"out_{channel}"] for side in ("low", "high")) / 2
            others[code] = sum(levels[(channel, code, side)][f"out_{other}"] for side in ("low", "high")) / 2
            figures[f"atest_{channel}{code}_mv"] = atest[code] * 1e3
            figures[f"pins_{channel}{code}_mv"] = pins[code] * 1e3

        # Compare the code steps
        step_atest = atest[high] - atest[low]
        step_pins = pins[high] - pins[low]
        step_other = others[high] - others[low]
        figures[f"step_atest_{channel}_mv"] = step_atest * 1e3
        figures[f"step_pins_{channel}_mv"] = step_pins * 1e3
        figures[f"step_other_{channel}_mv"] = step_other * 1e3
        if abs(step_pins) < min_step:
            failures.append(f"{channel.upper()} pins step by {step_pins * 1e3:.3f} mV from code {low} to {high}, "
                            f"under {min_step * 1e3:g} mV, so the code is not applied")
            continue
        gain = step_atest / step_pins
        figures[f"gain_{channel}"] = gain
        if not gain_window[0] <= gain <= gain_window[1]:
            failures.append(f"{channel.upper()} ATEST steps by {step_atest * 1e3:.3f} mV against "
                            f"{step_pins * 1e3:.3f} mV at the pins, a gain of {gain:.3f} outside "
                            f"{gain_window[0]:g} to {gain_window[1]:g}")
    figures["failures"] = len(failures)
    return figures, failures


def bench(folder, corner="tt", seed=None):
    folder = pathlib.Path(folder)
    vddl = float(os.environ.get("SIGNOFF_VDDL") or spice.corners()[corner]["params"]["vddl"])
    plan = schedule()
    print(f"atest: {len(plan.readings)} readings over {plan.stop * 1e9:.0f} ns, codes {CODES[0]} and {CODES[1]}",
          flush=True)

    # Run the whole IP
    probes = " ".join(PROBES)
    text = ("* ATEST read-back through the sequencer\n" + deck.header(None, corner, seed) + deck.netlist()
            + stimulus(plan)
            + f".control\nsave {probes}\ntran {STEP:.3g} {plan.stop:.6g} 0 {STEP:.3g}\n"
            + f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata atest.dat {probes}\n.endc\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.execute(text, folder, name="atest")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"atest: transient done, {cpu:.1f} CPU-seconds", flush=True)

    # Read each window
    time, columns = measure.read_wrdata(folder / "atest.dat")
    missing = [name for name in PROBES if name not in columns]
    if missing:
        raise ValueError(f"atest.dat lacks {', '.join(missing)}")
    columns = dict(columns, out_i=columns["v(bbip)"] - columns["v(bbin)"],
                   out_q=columns["v(bbqp)"] - columns["v(bbqn)"])
    means = window_means(time, {name: columns[name] for name in
                                ("v(atest)", "out_i", "out_q", "v(tc2)", "v(tc1)", "v(tc0)")}, plan.readings)

    # Print each window
    groups = {}
    for reading, mean in means.items():
        tcode = tcode_value([mean["v(tc2)"], mean["v(tc1)"], mean["v(tc0)"]], vddl)
        print(f"atest: {reading.channel.upper()} code {reading.code} SIDE {reading.side:4s} "
              f"{reading.start * 1e9:7.1f} to {reading.stop * 1e9:7.1f} ns: ATEST {mean['v(atest)']:.5f} V, "
              f"I {mean['out_i'] * 1e3:+.3f} mV, Q {mean['out_q'] * 1e3:+.3f} mV, TCODE {tcode}", flush=True)
        groups.setdefault((reading.channel, reading.code, reading.side), []).append((mean, tcode))

    # Average the windows of each reading
    levels = {}
    for key, found in groups.items():
        tcodes = {tcode for _, tcode in found}
        levels[key] = {name: sum(mean[probe] for mean, _ in found) / len(found)
                       for name, probe in (("atest", "v(atest)"), ("out_i", "out_i"), ("out_q", "out_q"))}
        levels[key]["tcode"] = tcodes.pop() if len(tcodes) == 1 else None

    # Judge the read-back
    figures, failures = compare(levels)
    for message in failures:
        print(f"atest: FAIL {message}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    deck.run_command("atest", bench)


if __name__ == "__main__":
    main()
