"""Long records on the behavioural model, and the one two-tone record on the transistors."""

import argparse
import json
import math
import os
import pathlib
import sys

import numpy as np

from hmix import deck, iip2, measure, model, spice

ROOT = spice.ROOT
LO_HZ = model.LO_HZ
TWO_LO = 2 * LO_HZ
TWO_TONES = (TWO_LO + 5e6, TWO_LO + 6e6)
TWO_TONE_DBM = -30.0
TWO_TONE_STOP = 1.05e-6
TWO_TONE_WINDOW = (0.05e-6, 1.05e-6)
TWO_TONE_FITS = [1e6, 4e6, 5e6, 6e6, 7e6, 10e6, 11e6, 12e6]
TRANSISTOR_GRID = 10e-12

# Single-tone IM2 reading on the model, as the iip2 bench reads the transistors
SHIFT_STOP = iip2.FIRST + iip2.BEAT + 1e-9

# Linearity sweep: the top bench's two tones at each level
LINEARITY_TONES = (2.441e9, 2.442e9)
LINEARITY_LEVELS = (-45.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -12.0, -10.0, -8.0, -6.0)

# IM2 against the tone level on the model of sample 1, at code 4
SHIFT_LEVELS = (-45.0, -40.0, -35.0, -30.0, -27.0, -25.0, -20.0, -15.0)

# Yield draws: spreads of the slice record at the 40 mV offset, on the DAC's scale and at -30 dBm
DRAWS = 1000
DRAW_SEED = 7
IMBALANCE_SIGMA_PCT = 1.72
STEP_SPREAD = 0.17
QUARTET_SIGMA_UV = 22.0
CHECK_DRAWS = 3


def parameters(path):
    data = json.loads(pathlib.Path(path).read_text())
    return data["params"], data["sources"]


def two_tone_text(title, head, body, codes, osdi=None, step=TRANSISTOR_GRID):
    tones = [(frequency, [(0.0, TWO_TONE_DBM)]) for frequency in TWO_TONES]
    rf = deck.tone_source("rf", "rfp", "rfn", tones)
    load = f"pre_osdi {osdi}\n" if osdi else ""
    return (f"* {title}\n" + head + body.replace("rrfp rfp 0 50\nrrfn rfn 0 50\n", rf) + iip2.OPTIONS + "\n"
            + f".control\n{load}save v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn)\n"
            + f"tran {step:.3g} {TWO_TONE_STOP:.6g} 0 {step:.3g}\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata twotone.dat out_i out_q\n.endc\n")


def two_tone_iip2(path, level=TWO_TONE_DBM):
    """IIP2 of each channel from the product at 1 MHz against the mean of the two tones at 5 and 6 MHz."""
    time, columns = measure.read_wrdata(path)
    start, stop = TWO_TONE_WINDOW
    found = {}
    for channel in ("i", "q"):
        grid, out = measure.resample(time, columns[f"out_{channel}"], 0.1e-9, start, stop)
        fit = measure.tone_fit(grid, out, TWO_TONE_FITS)
        product = float(fit.amplitudes[0])
        fundamental = float((fit.amplitudes[2] + fit.amplitudes[3]) / 2)
        if not product > 0:
            raise ValueError(f"{path}: no IM2 product in {channel}")
        found[channel] = {"fundamental_mv": fundamental * 1e3, "product_uv": product * 1e6,
                          "iip2_dbm": level + 20 * math.log10(fundamental / product)}
    return found


def transistor_two_tone(folder, codes):
    """The two-tone record on the whole IP at its pins, with the header and netlist that sign-off wrote."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set: the transistor record needs a sign-off run folder's files")
    head = deck.header(None, "tt", None)
    name = f"twotone_ip_{codes[0]}{codes[1]}"
    before = model.cpu_seconds()
    text = two_tone_text(f"Two-tone IM2, transistors, codes {codes}", head, deck.netlist() + deck.pins(codes), codes)
    spice.execute(text, folder / name, name=name)
    found = two_tone_iip2(folder / name / "twotone.dat")
    print(f"records: {name}: {model.cpu_seconds() - before:.1f} CPU-s", flush=True)
    return found


def model_body(params, codes):
    return model.card(params) + model.model_pins(codes)


def model_two_tone(folder, params, osdi, codes, label):
    name = f"twotone_model_{label}_{codes[0]}{codes[1]}"
    text = two_tone_text(f"Two-tone IM2, model, codes {codes}", deck.header(None, "tt", None),
                         model_body(params, codes), codes, osdi, step=model.MODEL_STEP)
    spice.execute(text, folder / name, name=name)
    return two_tone_iip2(folder / name / "twotone.dat")


def model_shift_runs(folder, params, osdi, codes, label, toned=iip2.LEVEL):
    """Single-tone shift and beat of both channels on the model, toned and untoned on one grid."""
    traces = {}
    for level in (toned, None):
        name = f"shift_{label}_{codes[0]}{codes[1]}_{iip2.tone_label(level)}"
        rf = deck.tone_source("rf", "rfp", "rfn", [(iip2.TONE_HZ, [(0.0, level)])])
        text = (f"* Model IM2 shift {name}\n" + deck.header(None, "tt", None) + model.card(params)
                + model.model_pins(codes).replace("rrfp rfp 0 50\nrrfn rfn 0 50\n", rf) + iip2.OPTIONS + "\n"
                + f".control\npre_osdi {osdi}\nsave v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn)\n"
                + f"tran {model.MODEL_STEP:.3g} {SHIFT_STOP:.6g} 0 {model.MODEL_STEP:.3g}\n"
                + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\nlet rf_in = v(rfp) - v(rfn)\n"
                + "set wr_singlescale\nset wr_vecnames\noption numdgt=15\nwrdata shift.dat out_i out_q rf_in\n"
                + ".endc\n")
        spice.execute(text, folder / name, name=name)
        traces[level] = measure.read_wrdata(folder / name / "shift.dat")
    start, stop = iip2.window()
    found = {}
    for channel in ("i", "q"):
        (time_on, on), (time_off, off) = traces[toned], traces[None]
        shift = measure.paired_shift(time_on, on[f"out_{channel}"], time_off, off[f"out_{channel}"], iip2.BEAT,
                                     start, stop)
        grid, samples = measure.resample(time_on, on[f"out_{channel}"], 0.1e-9, start, stop)
        beat = measure.tone_fit(grid, samples, [1 / iip2.BEAT, 2 / iip2.BEAT]).amplitudes[0]
        found[channel] = (shift, float(beat))
    grid, rf = measure.resample(time_on, on["rf_in"], 2e-12, start, stop)
    found["pins"] = float(measure.tone_fit(grid, rf, [iip2.TONE_HZ]).amplitudes[0])
    return found


def shift_equation(params, channel, code, pins):
    """The model's single-tone DC shift from its own equation: the switched second-order current and the
    quartets' own, both at <v^2> = pins^2 / 2, into the load at DC."""
    dc, _ = model.switching_terms(params, channel)
    load = 1 / (1 / params["rl"] + 1 / 5e3)
    current = (params[f"ksw_{channel}"] * dc * (params[f"g2_{channel}"] + params["g2_step"] * (code - 3.5))
               + params[f"q2_{channel}"]) * pins ** 2 / 2
    return -load * current


def best_code(shifts):
    """The code of the smallest absolute shift, the lower code on a tie."""
    if len(shifts) != 8:
        raise ValueError(f"a trim search needs the shift at all eight codes, got {len(shifts)}")
    values = [abs(value) for value in shifts]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a shift of the trim search is not a number")
    return min(range(8), key=lambda code: (values[code], code))


def trim_search(folder, params, osdi, label):
    """The shift at all eight codes of both channels on the model, and the chosen codes."""
    table = {"i": [], "q": []}
    beats = {"i": [], "q": []}
    for code in range(8):
        found = model_shift_runs(folder, params, osdi, (code, code), label)
        for channel in ("i", "q"):
            table[channel].append(found[channel][0])
            beats[channel].append(found[channel][1])
        print(f"records: trim {label} code {code}: I {found['i'][0] * 1e6:+8.3f} uV, "
              f"Q {found['q'][0] * 1e6:+8.3f} uV", flush=True)
    chosen = {channel: best_code(table[channel]) for channel in ("i", "q")}
    return table, beats, chosen


def sample_params(params, shifts, pins):
    """The model of one die: its quartet term set so that the shift at code 4 is the measured one."""
    fitted = dict(params)
    load = 1 / (1 / params["rl"] + 1 / 5e3)
    for channel, measured in shifts.items():
        fitted[f"q2_{channel}"] = 0.0
        nominal = shift_equation(fitted, channel, 4, pins)
        fitted[f"q2_{channel}"] = (measured - nominal) / (-load * pins ** 2 / 2)
    return fitted


def draw_yield(params, pins, beat, draws=DRAWS, seed=DRAW_SEED):
    """Fractions trimmed to +35 and +45 dBm over drawn dies, each from the model's shift equation."""
    generator = np.random.default_rng(seed)
    load = 1 / (1 / params["rl"] + 1 / 5e3)
    figures = []
    dies = []
    for _ in range(draws):
        die = dict(params)
        die["g2_step"] = params["g2_step"] * (1 + STEP_SPREAD * generator.standard_normal())

        # Offset on the DAC's scale: one code step is 2% of imbalance
        imbalance = IMBALANCE_SIGMA_PCT * generator.standard_normal()
        quartets = QUARTET_SIGMA_UV * 1e-6 * generator.standard_normal()
        die["g2_i"] = params["g2_i"] + die["g2_step"] * imbalance / 2
        die["q2_i"] = quartets / (-load * pins ** 2 / 2)
        shifts = [shift_equation(die, "i", code, pins) for code in range(8)]
        code = best_code(shifts)
        figures.append(measure.iip2_dbm(iip2.LEVEL, beat, abs(shifts[code])) if shifts[code] != 0 else math.inf)
        dies.append(die)
    figures = np.array(figures)
    return figures, dies


def linearity(folder, params, osdi):
    """Gain and IIP3 of the model against the level of the top bench's two tones."""
    rows = []
    for level in LINEARITY_LEVELS:
        name = f"linearity_m{abs(level):g}dbm"
        tones = [(frequency, [(0.0, level)]) for frequency in LINEARITY_TONES]
        rf = deck.tone_source("rf", "rfp", "rfn", tones)
        text = (f"* Model linearity at {level:g} dBm\n" + deck.header(None, "tt", None) + model.card(params)
                + model.model_pins(model.CODES).replace("rrfp rfp 0 50\nrrfn rfn 0 50\n", rf) + iip2.OPTIONS + "\n"
                + f".control\npre_osdi {osdi}\nsave v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn)\n"
                + f"tran {model.MODEL_STEP:.3g} {model.GAIN_STOP:.6g} 0 {model.MODEL_STEP:.3g}\n"
                + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\nlet rf_in = v(rfp) - v(rfn)\n"
                + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata lin.dat out_i out_q rf_in\n.endc\n")
        spice.execute(text, folder / name, name=name)
        time, columns = measure.read_wrdata(folder / name / "lin.dat")
        start, stop = model.GAIN_WINDOW
        grid, rf = measure.resample(time, columns["rf_in"], 5e-12, start, stop)
        pins = measure.tone_fit(grid, rf, list(LINEARITY_TONES)).amplitudes[0]
        grid, out = measure.resample(time, columns["out_i"], 0.2e-9, start, stop)
        fit = measure.tone_fit(grid, out, [1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
        gain = measure.gain_db(fit.amplitudes[0], pins)
        iip3 = measure.iip3_dbm(level, fit.amplitudes[1], fit.amplitudes[2])
        rows.append((level, gain, iip3))
        print(f"records: linearity {level:6.1f} dBm: gain {gain:.3f} dB, IIP3 {iip3:.2f} dBm", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["transistor", "model"])
    parser.add_argument("--params", default=str(ROOT / "build/model/spec/model/tt/parameters.json"))
    parser.add_argument("--dir", default=str(ROOT / "build/records"))
    parser.add_argument("--codes", default="4,4")

    # Sample 1 at tt, from the iip2 bench's own run on the extracted slices (its code-4 pair and its choice)
    parser.add_argument("--shift-i", type=float, default=6.682, help="I shift at code 4, uV")
    parser.add_argument("--shift-q", type=float, default=-0.268, help="Q shift at code 4, uV")
    parser.add_argument("--bench-codes", type=int, nargs=2, default=(3, 4))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)
    codes = tuple(int(part) for part in arguments.codes.split(","))
    try:
        if arguments.record == "transistor":
            found = transistor_two_tone(folder, codes)
            for channel, values in found.items():
                print(f"records: transistors codes {codes} {channel.upper()}: fundamental "
                      f"{values['fundamental_mv']:.3f} mV, product {values['product_uv']:.3f} uV, "
                      f"IIP2 {values['iip2_dbm']:.2f} dBm")
            (folder / f"twotone_ip_{codes[0]}{codes[1]}.json").write_text(json.dumps(found, indent=1) + "\n")
            return
        shifts = {"i": arguments.shift_i * 1e-6, "q": arguments.shift_q * 1e-6}
        bench_codes = {"i": arguments.bench_codes[0], "q": arguments.bench_codes[1]}
        run_model_records(folder, arguments.params, shifts, bench_codes)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"records: {error}")


def run_model_records(folder, params_path, sample_shifts, sample_codes, plots=None):
    params, _ = parameters(params_path)
    osdi = model.compile_model(folder)
    print(f"records: model parameters from {params_path}", flush=True)
    summary = {"parameters": str(params_path)}

    # Linearity against the tone level
    before = model.cpu_seconds()
    summary["linearity"] = linearity(folder, params, osdi)

    # Designed step on the nominal model, simulated and from the equation
    table, beats, chosen = trim_search(folder, params, osdi, "nominal")
    pins = model_shift_runs(folder, params, osdi, (4, 4), "nominal")["pins"]
    summary["nominal"] = {"shift_uv": {channel: [value * 1e6 for value in table[channel]] for channel in table},
                          "equation_uv": {channel: [shift_equation(params, channel, code, pins) * 1e6
                                                    for code in range(8)] for channel in table},
                          "pins_mv": pins * 1e3, "chosen": chosen}
    for channel in ("i", "q"):
        step = (table[channel][7] - table[channel][0]) / 7
        print(f"records: nominal model {channel.upper()}: step {step * 1e6:+.3f} uV per code, shift at code 4 "
              f"{table[channel][4] * 1e6:+.3f} uV (equation {summary['nominal']['equation_uv'][channel][4]:+.3f})")

    # Sample 1: the model's quartet terms from the iip2 bench's untrimmed shifts, then the search
    die = sample_params(params, sample_shifts, pins)
    table, beats, chosen = trim_search(folder, die, osdi, "sample1")
    summary["sample1"] = {"shift_uv": {channel: [value * 1e6 for value in table[channel]] for channel in table},
                          "beat_mv": {channel: beats[channel][4] * 1e3 for channel in beats},
                          "chosen": chosen, "iip2_bench_codes": sample_codes,
                          "q2": {channel: die[f"q2_{channel}"] for channel in ("i", "q")}}
    for channel in ("i", "q"):
        at_bench = table[channel][sample_codes[channel]]
        print(f"records: sample 1 {channel.upper()}: model chooses code {chosen[channel]} "
              f"({table[channel][chosen[channel]] * 1e6:+.3f} uV), the iip2 bench chose {sample_codes[channel]} "
              f"({at_bench * 1e6:+.3f} uV on the model)")

    # IM2 shift and beat against the tone level, sample 1 at code 4
    summary["levels"] = []
    for level in SHIFT_LEVELS:
        found = model_shift_runs(folder, die, osdi, (4, 4), "level", toned=level)
        summary["levels"].append({"dbm": level, **{f"shift_{channel}_uv": found[channel][0] * 1e6
                                                   for channel in ("i", "q")},
                                  **{f"beat_{channel}_mv": found[channel][1] * 1e3 for channel in ("i", "q")}})
        print(f"records: level {level:6.1f} dBm, code 4: I {found['i'][0] * 1e6:+9.3f} uV on a "
              f"{found['i'][1] * 1e3:.3f} mV beat, Q {found['q'][0] * 1e6:+9.3f} uV", flush=True)

    # Two-tone IIP2 on the model before and after the trim
    summary["two_tone"] = {}
    plan = [("before", (4, 4)), ("after", (chosen["i"], chosen["q"]))]
    if plan[1][1] != (sample_codes["i"], sample_codes["q"]):
        plan.append(("bench_codes", (sample_codes["i"], sample_codes["q"])))
    for label, codes in plan:
        found = model_two_tone(folder, die, osdi, codes, label)
        summary["two_tone"][label] = {"codes": codes, **found}
        print(f"records: two-tone on the model, {label} trim, codes {codes}: "
              f"I {found['i']['iip2_dbm']:.2f} dBm, Q {found['q']['iip2_dbm']:.2f} dBm", flush=True)

    # Yield over drawn dies, three of them simulated as a check of the equation
    beat = beats["i"][4]
    figures, dies = draw_yield(params, pins, beat)
    checks = []
    for index in range(CHECK_DRAWS):
        simulated, _, picked = trim_search(folder, dies[index], osdi, f"draw{index}")
        equation = [shift_equation(dies[index], "i", code, pins) for code in range(8)]
        checks.append({"simulated_uv": [value * 1e6 for value in simulated["i"]],
                       "equation_uv": [value * 1e6 for value in equation],
                       "code_simulated": picked["i"], "code_equation": best_code(equation)})
        print(f"records: draw {index}: code {picked['i']} simulated, {best_code(equation)} from the equation, "
              f"largest difference {max(abs(a - b) for a, b in zip(simulated['i'], equation)) * 1e6:.3f} uV")
    summary["yield"] = {"draws": int(figures.size), "seed": DRAW_SEED,
                        "to_35": float(np.mean(figures >= 35)), "to_45": float(np.mean(figures >= 45)),
                        "worst_dbm": float(np.min(figures)), "median_dbm": float(np.median(figures)),
                        "checks": checks}
    print(f"records: yield over {figures.size} draws: {np.mean(figures >= 35) * 100:.1f}% to +35 dBm, "
          f"{np.mean(figures >= 45) * 100:.1f}% to +45 dBm, worst {np.min(figures):.1f} dBm")
    summary["cpu_s"] = model.cpu_seconds() - before
    (folder / "records.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"records: model records took {summary['cpu_s']:.1f} CPU-s, summary in {folder / 'records.json'}")


if __name__ == "__main__":
    main()
