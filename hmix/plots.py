"""Datasheet plots from the model records and a sign-off run's phase bench."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BAND = (2400, 2440, 2480)
SIZE = (5.0, 3.4)


def finish(figure, axes, path):
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def phase_figures(folder):
    """{corner: {frequency: (phase, balance)}} from each nominal phase run's log."""
    found = {}
    for corner in CORNERS:
        log = pathlib.Path(folder) / "spec" / "phase" / corner / "command.log"
        if not log.exists():
            raise FileNotFoundError(f"{log} is missing")
        text = log.read_text()
        values = {}
        for frequency in BAND:
            phase = re.search(rf"(?m)^iq_phase_{frequency}_deg = ([-+0-9.eE]+)", text)
            balance = re.search(rf"(?m)^iq_balance_{frequency}_db = ([-+0-9.eE]+)", text)
            if not (phase and balance):
                raise ValueError(f"{log} lacks the phase or balance at {frequency} MHz")
            values[frequency] = (float(phase[1]), float(balance[1]))
        found[corner] = values
    return found


def plot_band(values, path, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner, points in values.items():
        top.plot(BAND, [points[f][0] for f in BAND], marker="o", label=corner)
        bottom.plot(BAND, [points[f][1] for f in BAND], marker="o", label=corner)
    top.set_ylabel("I minus Q phase (deg)")
    bottom.set_ylabel("I/Q gain balance (dB)")
    bottom.set_xlabel("RF (MHz)")
    top.legend(fontsize=8)
    top.set_title(label, fontsize=9)
    finish(figure, (top, bottom), path)


def plot_codes(records, path, transistor_points):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = list(range(8))
    for channel, style in (("i", "-"), ("q", "--")):
        axis.plot(codes, records["nominal"]["shift_uv"][channel], style, marker="o", color="C0",
                  label=f"model, no mismatch, {channel.upper()}")
        axis.plot(codes, records["sample1"]["shift_uv"][channel], style, marker="s", color="C1",
                  label=f"model of sample 1, {channel.upper()}")
    for channel, points in transistor_points.items():
        axis.plot([code for code, _ in points], [shift for _, shift in points], "k^", linestyle="none",
                  label="transistors, sample 1, iip2 bench" if channel == "i" else None)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("DC shift under -30 dBm at 2.46 GHz (uV)")
    axis.legend(fontsize=7)
    finish(figure, (axis,), path)


def plot_levels(records, path):
    figure, axis = plt.subplots(figsize=SIZE)
    levels = [row["dbm"] for row in records["levels"]]
    for channel, color in (("i", "C0"), ("q", "C1")):
        beat = [row[f"beat_{channel}_mv"] * 1e-3 for row in records["levels"]]
        shift = [abs(row[f"shift_{channel}_uv"]) * 2e-6 for row in records["levels"]]
        axis.semilogy(levels, beat, marker="o", color=color, label=f"{channel.upper()} beat at 20 MHz")
        axis.semilogy(levels, shift, marker="s", linestyle="--", color=color,
                      label=f"{channel.upper()} two times the DC shift")
    axis.set_xlabel("tone at 2.46 GHz (dBm available)")
    axis.set_ylabel("output amplitude (V)")
    axis.legend(fontsize=7)
    finish(figure, (axis,), path)


def plot_linearity(records, path):
    figure, axis = plt.subplots(figsize=SIZE)
    levels = [row[0] for row in records["linearity"]]
    axis.plot(levels, [row[1] for row in records["linearity"]], marker="o", label="gain (dB)")
    axis.plot(levels, [row[2] for row in records["linearity"]], marker="s", label="IIP3 (dBm)")
    axis.set_xlabel("each of two tones at 2.441 and 2.442 GHz (dBm available)")
    axis.legend(fontsize=8)
    finish(figure, (axis,), path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", required=True, help="records.json of hmix.records")
    parser.add_argument("--signoff", required=True, help="a sign-off output folder holding spec/phase/CORNER")
    parser.add_argument("--label", required=True, help="the run that made the phase figures")
    parser.add_argument("--transistor", default="", help="I and Q shifts of sample 1 as code:uV lists, "
                                                         "for example i=3:-0.562,4:6.128 q=4:0.626")
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        records = json.loads(pathlib.Path(arguments.records).read_text())
        points = {}
        for part in arguments.transistor.split():
            channel, pairs = part.split("=")
            points[channel] = [(int(code), float(shift)) for code, shift in
                               (pair.split(":") for pair in pairs.split(","))]
        plot_band(phase_figures(arguments.signoff), out / "iq_band.png", arguments.label)
        plot_codes(records, out / "im2_code.png", points)
        plot_levels(records, out / "im2_level.png")
        plot_linearity(records, out / "linearity.png")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")
    for name in ("iq_band", "im2_code", "im2_level", "linearity"):
        print(f"plots: wrote {out / name}.png")


if __name__ == "__main__":
    main()
