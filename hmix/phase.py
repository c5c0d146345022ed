"""I/Q phase error and gain mismatch across the band, one ngspice run a frequency."""

import math
import pathlib

from hmix import deck, measure, spice

IF_HZ = 10e6
BANDS = (2.40e9, 2.44e9, 2.48e9)
SETTLE = 30e-9
WINDOW = 100e-9


def run(folder, rf_hz, corner="tt", seed=None):
    """Channel amplitude and phase at the IF for one RF frequency, with the LO at (RF - IF) / 2."""
    lo_hz = (rf_hz - IF_HZ) / 2
    stop = SETTLE + WINDOW
    rf = deck.tone_source("rf", "rfp", "rfn", [(rf_hz, [(0.0, -30.0)])])
    text = (f"* I/Q balance at {rf_hz / 1e9:.2f} GHz\n" + deck.header(None, corner, seed) + deck.netlist()
            + deck.pins((4, 4), lo_hz=lo_hz, rf_text=rf)
            + f".tran 20p {stop:.6g} 0 20p\n.control\nsave v(bbip) v(bbin) v(bbqp) v(bbqn)\nrun\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata phase.dat out_i out_q\n.endc\n")
    place = pathlib.Path(folder) / f"rf_{rf_hz / 1e6:.0f}"
    print(f"phase: RF {rf_hz / 1e9:.2f} GHz, LO {lo_hz / 1e9:.4f} GHz", flush=True)
    spice.execute(text, place)
    time, columns = measure.read_wrdata(place / "phase.dat")
    fits = {}
    for channel in ("i", "q"):
        grid, out = measure.resample(time, columns[f"out_{channel}"], 0.1e-9, SETTLE, stop)
        _, amplitudes, angles = measure.tone_fit(grid, out, [IF_HZ, 2 * IF_HZ, 3 * IF_HZ])
        fits[channel] = (amplitudes[0], angles[0])
    return fits


def bench(folder, corner="tt", seed=None):
    errors, mismatches = [], []
    for rf_hz in BANDS:
        fits = run(folder, rf_hz, corner, seed)
        label = f"{rf_hz / 1e6:.0f}"
        difference = measure.phase_difference_deg(fits["i"][1], fits["q"][1])
        balance = 20 * math.log10(fits["i"][0] / fits["q"][0])
        print(f"iq_phase_{label}_deg = {difference:.3f}")
        print(f"iq_balance_{label}_db = {balance:.4f}")
        errors.append(abs(difference - 90.0))
        mismatches.append(abs(balance))
    print(f"phase_error_deg = {measure.worst(errors, 'max'):.3f}")
    print(f"gain_mismatch_db = {measure.worst(mismatches, 'max'):.4f}")


def main():
    deck.run_command("phase", bench)


if __name__ == "__main__":
    main()
