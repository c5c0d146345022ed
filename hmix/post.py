"""Figures from the waveforms that a bench deck wrote into its run folder."""

import math
import os
import pathlib
import re
import sys

from hmix import measure

WINDOW = (0.05e-6, 1.05e-6)
IF_TONES = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6]

# Supply allotment of the specification, in mA, and the blocks that draw each share
# Each slice holds its core and trim DAC, which the extracted netlist does not separate.
SHARES = [
    ("core_i", ["slice_i"], 3.0),
    ("core_q", ["slice_q"], 3.0),
    ("lo_path", ["lophase", "limiter1", "limiter2", "limiter3", "limiter4"], 2.4),
    ("support", ["testbuf", "bias", "logic"], 1.5),
]
RAILS = ["vcc_total", "vddl_total"]


def folder():
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[2] if len(sys.argv) > 2 else ".")
    return pathlib.Path(place)


def top(place, rf_dbm=-30.0, rf_tones=(2.441e9, 2.442e9)):
    """Gain at 1 MHz, IIP3 from the 3 MHz product, I/Q phase, for the two-tone run."""
    time, columns = measure.read_wrdata(place / "top.dat")
    start, stop = WINDOW

    # Fit the RF at the pins
    _, rf_amplitudes, _ = measure.window_fit(time, columns["rf_in"], list(rf_tones), start, stop)
    rf_pins = rf_amplitudes[0]
    print(f"rf_pins_mv = {rf_pins * 1e3:.6g}")

    # Fit both channels at the known baseband tones
    phases = {}
    for channel in ("i", "q"):
        grid, out = measure.resample(time, columns[f"out_{channel}"], 0.2e-9, start, stop)
        _, amplitudes, angles = measure.tone_fit(grid, out, IF_TONES)
        gain = measure.gain_db(amplitudes[0], rf_pins)
        iip3 = measure.iip3_dbm(rf_dbm, amplitudes[1], amplitudes[2])
        phases[channel] = angles[0]
        print(f"gain_{channel}_db = {gain:.4f}")
        print(f"iip3_{channel}_dbm = {iip3:.3f}")
        print(f"gain_db = {gain:.4f}")
        print(f"iip3_dbm = {iip3:.3f}")
    print(f"iq_phase_deg = {measure.phase_difference_deg(phases['i'], phases['q']):.3f}")

    block_currents(place)
    print(f"analysis_s = {analysis_seconds(place / 'run.log'):.1f}")


def block_means(time, columns, start, stop):
    """Mean supply current of every block and rail over the window, in A."""
    names = [name for _, blocks, _ in SHARES for name in blocks] + RAILS
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"no supply current for {', '.join(missing)}")
    return {name: measure.mean_over_periods(time, columns[name], stop - start, start, stop) for name in names}


def shares(means, tolerance=1e-4):
    """(group, current, share, excess) in mA for each share, after checking the blocks add up to the rails."""
    total = sum(means[name] for name in RAILS)
    blocks = sum(means[name] for _, names, _ in SHARES for name in names)
    if not total > 0 or abs(blocks - total) > tolerance * total:
        raise ValueError(f"the blocks draw {blocks * 1e3:.4f} mA but the rails deliver {total * 1e3:.4f} mA")
    found = []
    for group, names, share in SHARES:
        current = sum(means[name] for name in names) * 1e3
        found.append((group, current, share, current - share))
    return found


def block_currents(place):
    """Print each block's supply current and each share against the allotment."""
    time, columns = measure.read_wrdata(place / "blocks.dat")
    means = block_means(time, columns, *WINDOW)
    for name in [name for _, blocks, _ in SHARES for name in blocks]:
        print(f"icc_{name}_ma = {means[name] * 1e3:.4f}")
    for group, current, share, excess in shares(means):
        print(f"icc_{group}_ma = {current:.4f}")
        side = "over" if excess > 0 else "under"
        print(f"share {group}: {current:.3f} mA against {share:.2f} mA, {abs(excess):.3f} mA {side}")
    print(f"icc_blocks_ma = {sum(means[name] for name in RAILS) * 1e3:.4f}")


def analysis_seconds(log):
    """Seconds of the analysis, from the line that rusage prints into the ngspice log.

    Alone on the machine this equals the run's CPU time, but in a whole sign-off it read twice the CPU time
    that the run's share of the total implies, so it follows the wall clock on a loaded machine.
    """
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise ValueError(f"{log}: cannot read the ngspice log ({error.strerror})") from None
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{log}: no analysis time; the deck must run 'rusage time'")
    return float(found[-1])


def noise(place):
    """DSB noise figure from the frozen-LO input noise at 2.44 GHz, as an estimate.

    Ideal switching converts each RF sideband of the source with a power factor of 4 / pi^2 and folds
    white noise ahead of the switches with a factor of 1, so F_dsb = F_frozen * pi^2 / 8.
    """
    frequency, columns = measure.read_wrdata(place / "noise.dat")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    source = 4 * 1.380649e-23 * kelvin * 100.0
    frozen = float(columns["inoise_spectrum"][0]) ** 2 / source
    if not math.isfinite(frozen) or frozen < 1:
        raise SystemExit(f"noise: the frozen noise factor {frozen} is not a noise factor")
    print(f"nf_frozen_db = {10 * math.log10(frozen):.3f}")
    print(f"nf_dsb_db = {10 * math.log10(frozen * math.pi ** 2 / 8):.3f}")
    print("nf_dsb_db is an estimate from .noise with the LO frozen, not a periodic noise analysis")


def main():
    benches = {"top": top, "noise": noise}
    if len(sys.argv) < 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m hmix.post {{{'|'.join(benches)}}} [FOLDER]")
    try:
        benches[sys.argv[1]](folder())
    except ValueError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
