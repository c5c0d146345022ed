"""Figures from the waveforms that a bench deck wrote into its run folder."""

import math
import os
import pathlib
import sys

from hmix import measure

WINDOW = (0.05e-6, 1.05e-6)
IF_TONES = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6]


def folder():
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[2] if len(sys.argv) > 2 else ".")
    return pathlib.Path(place)


def top(place, rf_dbm=-30.0, rf_tones=(2.441e9, 2.442e9)):
    """Gain at 1 MHz, IIP3 from the 3 MHz product, I/Q phase, for the two-tone run."""
    time, columns = measure.read_wrdata(place / "top.dat")
    start, stop = WINDOW

    # Fit the RF at the pins
    grid, rf = measure.resample(time, columns["rf_in"], 5e-12, start, stop)
    _, rf_amplitudes, _ = measure.tone_fit(grid, rf, list(rf_tones))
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
    benches[sys.argv[1]](folder())


if __name__ == "__main__":
    main()
