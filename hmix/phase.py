"""I/Q phase error and gain mismatch across the band, one ngspice run a frequency."""

import pathlib
import resource

from hmix import deck, measure, spice

# A 20 MHz IF halves the window of one whole IF period against 10 MHz and moved the phase error by at most
# 0.015 degrees and the gain mismatch by 0.0007 dB at tt and ss_cold. A step coarser than 25 ps took as many
# iterations, and a settle under 20 ns moved the gain mismatch at ss_cold (doc/notes/phase-bench-cut.md).
IF_HZ = 20e6
BANDS = (2.40e9, 2.44e9, 2.48e9)
SETTLE = 20e-9
WINDOW = 50e-9
STEP = 25e-12


def channel_fits(time, columns, start=SETTLE, stop=SETTLE + WINDOW):
    """Amplitude and phase (A cos(2 pi f t + phi)) of each channel at the IF, fitted with its 2nd and 3rd harmonics."""
    fits = {}
    for channel in ("i", "q"):
        name = f"out_{channel}"
        if name not in columns:
            raise ValueError(f"the waveform has no column {name}")
        grid, out = measure.resample(time, columns[name], 0.1e-9, start, stop)
        _, amplitudes, angles = measure.tone_fit(grid, out, [IF_HZ, 2 * IF_HZ, 3 * IF_HZ])
        fits[channel] = (float(amplitudes[0]), float(angles[0]))
    return fits


def balance(fits):
    """I minus Q phase in degrees, about +90 when Q lags I, and I over Q gain in dB."""
    difference = measure.phase_difference_deg(fits["i"][1], fits["q"][1])
    return difference, measure.gain_db(fits["i"][0], fits["q"][0])


def summary(balances):
    """Largest distance from 90 degrees and largest gain mismatch over the bands."""
    if not balances:
        raise ValueError("no band was measured")
    errors = [abs(difference - 90.0) for difference, _ in balances]
    mismatches = [abs(gain) for _, gain in balances]
    return measure.worst(errors, "max"), measure.worst(mismatches, "max")


def run(folder, rf_hz, corner="tt", seed=None):
    """Waveform of both channels for one RF frequency, with the LO at (RF - IF) / 2."""
    lo_hz = (rf_hz - IF_HZ) / 2
    stop = SETTLE + WINDOW
    rf = deck.tone_source("rf", "rfp", "rfn", [(rf_hz, [(0.0, -30.0)])])
    text = (f"* I/Q balance at {rf_hz / 1e9:.2f} GHz\n" + deck.header(None, corner, seed) + deck.netlist()
            + deck.pins((4, 4), lo_hz=lo_hz, rf_text=rf)
            + f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata phase.dat out_i out_q\n.endc\n")
    place = pathlib.Path(folder) / f"rf_{rf_hz / 1e6:.0f}"
    print(f"phase: RF {rf_hz / 1e9:.2f} GHz, LO {lo_hz / 1e9:.4f} GHz", flush=True)
    spice.execute(text, place)
    return measure.read_wrdata(place / "phase.dat")


def bench(folder, corner="tt", seed=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    balances, points = [], 0
    for rf_hz in BANDS:
        time, columns = run(folder, rf_hz, corner, seed)
        points += len(time)
        difference, gain = balance(channel_fits(time, columns))
        balances.append((difference, gain))
        label = f"{rf_hz / 1e6:.0f}"
        print(f"iq_phase_{label}_deg = {difference:.3f}")
        print(f"iq_balance_{label}_db = {gain:.4f}")
    error, mismatch = summary(balances)
    print(f"phase_error_deg = {error:.3f}")
    print(f"gain_mismatch_db = {mismatch:.4f}")

    # Report the cost
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"points = {points}")


def main():
    deck.run_command("phase", bench)


if __name__ == "__main__":
    main()
