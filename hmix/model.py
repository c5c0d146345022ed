"""Behavioural model: block runs, fit, and the model against the transistors."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from hmix import deck, measure, spice

ROOT = spice.ROOT
SOURCE = ROOT / "model" / "hmix_model.va"
LO_HZ = 1.22e9
LO_PERIOD = 1 / LO_HZ
GAIN_RF_HZ = 2.441e9
IM2_RF_HZ = 2.46e9
RF_DBM = -30.0
CODES = (4, 4)

# LO block run: the whole IP without RF, read where the LO path and the baseband DC have settled
LO_STOP = 70e-9
LO_WINDOW = (45e-9, 70e-9)
LO_STEP = 10e-12

# Slice block runs: static quartets, the 0/180 lines this far above the 90/270 lines
STATIC_SPLIT = 0.3
SWEEP = 0.2
SLICE_STOP = 40e-9
SLICE_WINDOW = (25e-9, 40e-9)
SLICE_GRID = 5e-12
G2_DBM = -20.0
G3_DBM = -10.0
G2_CODES = (0, 7)
OUTPUT_HZ = 200e6

# Switching block run: the slice's quartet bases driven with the fitted waveforms, an RF tone 10 MHz above 2LO
SWITCH_RF_HZ = 2.45e9
SWITCH_IF_HZ = SWITCH_RF_HZ - 2 * LO_HZ
SWITCH_STOP = 150e-9
SWITCH_WINDOW = (50e-9, 150e-9)
SWITCH_GRID = 10e-12

# Gain record, model and transistors alike: one tone, 1 MHz IF, the top bench's window and step
GAIN_STOP = 1.05e-6
GAIN_WINDOW = (0.05e-6, 1.05e-6)
GAIN_STEP = 20e-12
# The model's switching is an algebraic function of time, whose sharp edges need a finer fixed step than the
# transistors: at 20 ps the model's gain read 0.33 dB low against 5 ps
MODEL_STEP = 5e-12

# Limiters on the L0/L180 and the L90/L270 lines of each channel
LIMITERS = (1, 2, 3, 4)
CHANNEL_LIMITERS = {"i": (1, 3), "q": (4, 2)}
OPTIONS = ".option method=trap reltol=1e-3 trtol=1e6 klu gminfactor=3"

# Bias fixture of one slice: the top level's IREF mirror and two of its pmos copies
SLICE_BIAS = """iref vcc iref 20u
xnref iref iref 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnpref pbias iref 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppref pbias pbias vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpibc ibcore pbias vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpibd ibdac pbias vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
"""


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def compile_model(folder):
    """The model compiled by OpenVAF into the run folder."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder.resolve() / "hmix_model.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {SOURCE.name}: {(done.stdout + done.stderr)[-400:]}")
    return target


def limiter_fit(time, line_p, line_n, lo_pins, window=LO_WINDOW):
    """Per-side fundamental and in-phase third harmonic, phase against the LO pins, and common mode of one limiter."""
    start, stop = window
    grid, side = measure.resample(time, (np.asarray(line_p) - np.asarray(line_n)) / 2, 2e-12, start, stop)
    _, mean = measure.resample(time, (np.asarray(line_p) + np.asarray(line_n)) / 2, 2e-12, start, stop)
    _, lo = measure.resample(time, lo_pins, 2e-12, start, stop)
    lo_fit = measure.tone_fit(grid, lo, [LO_HZ])
    side_fit = measure.tone_fit(grid, side, [LO_HZ, 3 * LO_HZ])
    reference = lo_fit.phases[0]
    phase = side_fit.phases[0] - reference
    third = side_fit.amplitudes[1] * math.cos(side_fit.phases[1] - 3 * side_fit.phases[0])
    common = measure.mean_over_periods(grid, mean, LO_PERIOD, grid[0], grid[-1])
    return {"a1": float(side_fit.amplitudes[0]), "a3": float(third),
            "ph": math.degrees(math.remainder(phase, 2 * math.pi)), "cm": common}


def switching(params, channel, points=4096):
    """The 2LO switching waveform of a channel over one LO period, from the model's own equation."""
    theta = 2 * math.pi * np.arange(points) / points
    first, second = CHANNEL_LIMITERS[channel]
    vq = params["vq"]

    def side(k):
        c = np.cos(theta + math.radians(params[f"ph_{k}"]))
        return params[f"a1_{k}"] * c + params[f"a3_{k}"] * (4 * c ** 3 - 3 * c)

    def lncosh(z):
        return np.abs(z) + np.log1p(np.exp(-2 * np.abs(z))) - math.log(2)

    return np.tanh((params[f"cm_{first}"] - params[f"cm_{second}"]) / (2 * vq)
                   + 0.5 * (lncosh(side(first) / vq) - lncosh(side(second) / vq)))


def switching_terms(params, channel):
    """DC part and 2LO fundamental amplitude of a channel's switching waveform."""
    wave = switching(params, channel)
    spectrum = np.fft.rfft(wave) / wave.size
    return float(spectrum[0].real), float(2 * abs(spectrum[2]))


class Fit:
    """Block runs of one corner and sample, and the model parameters taken from them."""

    def __init__(self, folder, corner, seed):
        self.folder = pathlib.Path(folder)
        self.corner, self.seed = corner, seed
        self.params = {}
        self.sources = {}
        self.cpu = {}

    def keep(self, run, **values):
        for name, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"{run}: fitted {name} is {value}")
            self.params[name] = float(value)
            self.sources[name] = run

    def execute(self, text, name, fallbacks=spice.GMIN_FALLBACKS):
        before = cpu_seconds()
        log = spice.execute(text, self.folder / name, name=name, fallbacks=fallbacks)
        self.cpu[name] = cpu_seconds() - before
        print(f"model: {name}: done, {self.cpu[name]:.1f} CPU-s", flush=True)
        return log

    def head(self, title):
        return f"* {title}\n" + deck.header(None, self.corner, self.seed)

    # LO path: the whole IP without RF
    def lo_run(self):
        probes = ["v(lop)", "v(lon)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)", "i(vcc)", "i(vddl)"]
        probes += [f"v(xdut.l{k}{end})" for k in LIMITERS for end in "pn"]
        text = (self.head("LO block run, whole IP without RF") + deck.netlist() + deck.pins(CODES) + OPTIONS + "\n"
                + f".control\nsave {' '.join(probes)}\ntran {LO_STEP:.3g} {LO_STOP:.6g} 0 {LO_STEP:.3g}\n"
                + "let lo_pins = v(lop) - v(lon)\n"
                + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                + f"wrdata lo.dat lo_pins {' '.join(probes[2:])}\n.endc\n")
        self.execute(text, "lo")
        time, columns = measure.read_wrdata(self.folder / "lo" / "lo.dat")
        for k in LIMITERS:
            names = (f"v(xdut.l{k}p)", f"v(xdut.l{k}n)")
            if any(name not in columns for name in names):
                raise ValueError(f"lo.dat lacks the lines of limiter {k}")
            found = limiter_fit(time, columns[names[0]], columns[names[1]], columns["lo_pins"])
            self.keep("lo", **{f"{name}_{k}": value for name, value in found.items()})
        start, stop = LO_WINDOW
        count = int((stop - start) / LO_PERIOD)
        begin = stop - count * LO_PERIOD
        mean = {name: measure.mean_over_periods(time, columns[name], LO_PERIOD, begin, stop)
                for name in ("v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)", "i(vcc)", "i(vddl)")}
        self.output_level = (mean["v(bbip)"] + mean["v(bbin)"] + mean["v(bbqp)"] + mean["v(bbqn)"]) / 4
        self.dc_pins = {"i": mean["v(bbip)"] - mean["v(bbin)"], "q": mean["v(bbqp)"] - mean["v(bbqn)"]}
        self.supply = -mean["i(vcc)"]
        print(f"model: lo: output level {self.output_level:.4f} V, DC I {self.dc_pins['i'] * 1e3:+.3f} mV, "
              f"Q {self.dc_pins['q'] * 1e3:+.3f} mV, VCC current {self.supply * 1e3:.3f} mA", flush=True)

    # RF input: the whole IP at its operating point
    def input_run(self):
        text = (self.head("RF input admittance, whole IP") + deck.netlist()
                + deck.pins(CODES, rf_text="vrfp rf_sp 0 dc 0 ac 0.5\nvrfn rf_sn 0 dc 0 ac 0.5 180\n"
                            "rrfp rf_sp rfp 50\nrrfn rf_sn rfn 50\n")
                + ".option klu gminfactor=3\n"
                + f".control\nac lin 1 {GAIN_RF_HZ:.6g} {GAIN_RF_HZ:.6g}\n"
                + "let vin = v(rfp) - v(rfn)\nlet iin = -i(vrfp)\n"
                + "let yre = real(iin / vin)\nlet yim = imag(iin / vin)\n"
                + "echo \"yin_re = $&yre\"\necho \"yin_im = $&yim\"\n.endc\n")
        found = spice.values(self.execute(text, "input"))
        if "yin_re" not in found or "yin_im" not in found:
            raise ValueError("input: the admittance was not printed")
        self.keep("input", rin=1 / found["yin_re"], cin=found["yin_im"] / (2 * math.pi * GAIN_RF_HZ))

    def slice_text(self, title, code, split, held=True, rf_text="", analysis="", channel=None):
        """One slice with its bias fixture and outputs held at the IP's level.

        The quartet bases come from DC sources split by split, or, for a channel, from the fitted waveforms of
        its two limiters with the LO taken as cos(2 pi flo t).
        """
        middle = (self.params["cm_1"] + self.params["cm_3"]) / 2
        bits = deck.code_bits(code)
        lines = ["vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}", SLICE_BIAS.rstrip()]
        if channel is None:
            lines += [f"vmid mid 0 {middle:.6f}", f"vdelta delta 0 {split:.6f}",
                      "bhigh lhigh 0 v = v(mid) + v(delta) / 2", "blow llow 0 v = v(mid) - v(delta) / 2",
                      "rl0 lhigh l0 200", "rl180 lhigh l180 200", "rl90 llow l90 200", "rl270 llow l270 200"]
        else:
            for k, (line_p, line_n) in zip(CHANNEL_LIMITERS[channel], (("l0", "l180"), ("l90", "l270"))):
                angle = f"(2*pi*{LO_HZ:.9g}*time + {math.radians(self.params[f'ph_{k}']):.9f})"
                side = (f"({self.params[f'a1_{k}']:.9g}*cos({angle}) + "
                        f"{self.params[f'a3_{k}']:.9g}*cos(3*{angle}))")
                lines += [f"b{line_p} s{line_p} 0 v = {self.params[f'cm_{k}']:.9g} + {side}",
                          f"b{line_n} s{line_n} 0 v = {self.params[f'cm_{k}']:.9g} - {side}",
                          f"r{line_p} s{line_p} {line_p} 200", f"r{line_n} s{line_n} {line_n} 200"]
        lines += [f"vd{2 - index} d{2 - index} 0 {{{bit}*vddl}}" for index, bit in enumerate(bits)]
        lines.append(rf_text.rstrip() if rf_text else "rrfp rfp 0 50\nrrfn rfn 0 50")
        lines.append("xslice vcc 0 vddl ibcore ibdac rfp rfn l0 l90 l180 l270 d2 d1 d0 outp outn mixslice")
        if held:
            lines += [f"voutp outp 0 {self.output_level:.6f}", f"voutn outn 0 {self.output_level:.6f}"]
        cells = (f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n' if os.environ.get("SIGNOFF_NETLIST")
                 else spice.cell_includes())
        return self.head(title) + cells + "\n".join(lines) + "\n" + OPTIONS + "\n" + analysis

    def code_alters(self, code):
        return [f"alter vd{2 - index} = {bit * self.vddl:g}" for index, bit in enumerate(deck.code_bits(code))]

    # Quartet steering and the Gm's DC imbalance per code
    def slice_dc(self):
        control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        for code in G2_CODES:
            control += self.code_alters(code)
            control += [f"dc vdelta {-SWEEP} {SWEEP} 0.005", "let outc = i(voutn) - i(voutp)",
                        f"wrdata steer{code}.dat outc"]
        for code in range(8):
            control += self.code_alters(code)
            control += ["op", "let outc = i(voutn) - i(voutp)", f'echo "idc_code{code} = $&outc"']
        control.append(".endc")
        text = self.slice_text("Slice steering and DC imbalance", 4, STATIC_SPLIT, analysis="\n".join(control) + "\n")
        found = spice.values(self.execute(text, "slice_dc"))

        # Fit the steering voltage to the code difference, normalised at the sweep's end
        curves = {}
        for code in G2_CODES:
            columns = np.loadtxt(self.folder / "slice_dc" / f"steer{code}.dat", skiprows=1)
            curves[code] = columns
        delta = curves[G2_CODES[1]][:, 0]
        difference = curves[G2_CODES[1]][:, 1] - curves[G2_CODES[0]][:, 1]
        shape = difference / difference[-1]
        best, error = None, math.inf
        for vq in np.linspace(0.010, 0.080, 701):
            residual = float(np.sum((np.tanh(delta / (2 * vq)) - shape) ** 2))
            if residual < error:
                best, error = vq, residual
        if best in (0.010, 0.080):
            raise ValueError(f"slice_dc: the steering voltage fit ran to the end of its range ({best:.3f} V)")
        self.keep("slice_dc", vq=best)

        # Fit the DC imbalance against the code
        missing = [code for code in range(8) if f"idc_code{code}" not in found]
        if missing:
            raise ValueError(f"slice_dc: no DC imbalance printed at codes {missing}")
        codes = np.arange(8)
        currents = np.array([found[f"idc_code{code}"] for code in codes])
        slope, intercept = np.polyfit(codes - 3.5, currents, 1)
        self.idc_codes = currents
        self.keep("slice_dc", idc_step=slope, idc_i=intercept, idc_q=intercept)

    # Transconductance at the RF and the output impedance
    def slice_ac(self):
        source = "vrfp rf_sp 0 dc 0 ac 0.5\nvrfn rf_sn 0 dc 0 ac 0.5 180\nrrfp rf_sp rfp 50\nrrfn rf_sn rfn 50\n"
        control = (f".control\nac lin 1 {GAIN_RF_HZ:.6g} {GAIN_RF_HZ:.6g}\n"
                   "let gmc = (i(voutn) - i(voutp)) / (v(rfp) - v(rfn))\nlet gmm = mag(gmc)\n"
                   'echo "gm_ac = $&gmm"\n.endc\n')
        text = self.slice_text("Slice transconductance", 4, STATIC_SPLIT, rf_text=source, analysis=control)
        found = spice.values(self.execute(text, "slice_ac"))
        if "gm_ac" not in found:
            raise ValueError("slice_ac: the transconductance was not printed")
        self.gm_ac = found["gm_ac"]

        control = (".control\nac lin 1 1e6 1e6\nlet zlow = real(v(outp) - v(outn))\necho \"z_low = $&zlow\"\n"
                   f"ac lin 1 {OUTPUT_HZ:g} {OUTPUT_HZ:g}\nlet yhigh = imag(1 / (v(outp) - v(outn)))\n"
                   'echo "y_high = $&yhigh"\n.endc\n')
        text = self.slice_text("Slice output impedance", 4, STATIC_SPLIT, held=False,
                               analysis="iout outn outp dc 0 ac 1\n" + control)
        found = spice.values(self.execute(text, "slice_out"))
        if "z_low" not in found or "y_high" not in found:
            raise ValueError("slice_out: the output impedance was not printed")
        self.keep("slice_out", rl=found["z_low"] / 2, co=2 * found["y_high"] / (2 * math.pi * OUTPUT_HZ))

    # Cubic and second-order terms from tones with static quartets
    def slice_tran(self):
        level_emf = {level: deck.emf(level) for level in (G2_DBM, G3_DBM, RF_DBM)}
        runs = [(code, None, IM2_RF_HZ) for code in G2_CODES] + [(code, G2_DBM, IM2_RF_HZ) for code in G2_CODES]
        runs += [(4, RF_DBM, GAIN_RF_HZ), (4, G3_DBM, GAIN_RF_HZ)]
        results = {}
        for code, level, frequency in runs:
            name = f"slice_tone_{code}_{'off' if level is None else f'm{abs(level):g}dbm'}"
            rf = (deck.tone_source("rf", "rfp", "rfn", [(frequency, [(0.0, level)])]) if level is not None
                  else deck.tone_source("rf", "rfp", "rfn", [(frequency, [(0.0, None)])]))
            control = (f".tran {SLICE_GRID:.3g} {SLICE_STOP:.6g} 0 {SLICE_GRID:.3g}\n.control\n"
                       "save i(voutp) i(voutn) v(rfp) v(rfn)\nrun\nlet outc = i(voutn) - i(voutp)\n"
                       "let rf_in = v(rfp) - v(rfn)\nset wr_singlescale\nset wr_vecnames\noption numdgt=15\n"
                       "wrdata tone.dat outc rf_in\n.endc\n")
            text = self.slice_text(f"Slice tone {name}", code, STATIC_SPLIT, rf_text=rf, analysis=control)

            # Keep the paired runs on one operating point path, so a missing one fails the fit
            self.execute(text, name, fallbacks=())
            results[(code, level)] = measure.read_wrdata(self.folder / name / "tone.dat")
        start, stop = SLICE_WINDOW

        # Second-order current per code from the paired DC shift
        period = 1 / IM2_RF_HZ
        shifts = {}
        for code in G2_CODES:
            time_on, on = results[(code, G2_DBM)]
            time_off, off = results[(code, None)]
            shifts[code] = measure.paired_shift(time_on, on["outc"], time_off, off["outc"], period, start, stop)
            grid, rf = measure.resample(time_on, on["rf_in"], 1e-12, start, stop)
            pins = measure.tone_fit(grid, rf, [IM2_RF_HZ]).amplitudes[0]
            mean_square = pins ** 2 / 2
            print(f"model: slice code {code}: DC shift {shifts[code] * 1e9:+.2f} nA at {pins * 1e3:.3f} mV "
                  f"at the pins", flush=True)
        low, high = G2_CODES
        step = (shifts[high] - shifts[low]) / (high - low) / mean_square
        middle = (shifts[high] + shifts[low]) / 2 / mean_square - step * ((high + low) / 2 - 3.5)
        self.keep("slice_tone", g2_step=step, g2_i=middle, g2_q=middle)

        # Transconductance and cubic term from the fundamental at two levels
        amplitudes = {}
        for level in (RF_DBM, G3_DBM):
            time, columns = results[(4, level)]
            grid, out = measure.resample(time, columns["outc"], 1e-12, start, stop)
            _, rf = measure.resample(time, columns["rf_in"], 1e-12, start, stop)
            amplitudes[level] = (measure.tone_fit(grid, rf, [GAIN_RF_HZ]).amplitudes[0],
                                 measure.tone_fit(grid, out, [GAIN_RF_HZ]).amplitudes[0])
        small_in, small_out = amplitudes[RF_DBM]
        large_in, large_out = amplitudes[G3_DBM]
        gm = small_out / small_in
        g3 = 4 / 3 * (gm * large_in - large_out) / large_in ** 3
        self.keep("slice_tone", gm=gm, g3=g3)
        print(f"model: slice gm {gm * 1e3:.3f} mA/V from the -30 dBm tone, {self.gm_ac * 1e3:.3f} mA/V from .ac",
              flush=True)

    # Switching gain: the slice converting with the fitted LO waveforms, against the model's own equation
    def slice_switch(self):
        for channel in ("i", "q"):
            name = f"slice_switch_{channel}"
            rf = deck.tone_source("rf", "rfp", "rfn", [(SWITCH_RF_HZ, [(0.0, RF_DBM)])])
            control = (f".tran {SWITCH_GRID:.3g} {SWITCH_STOP:.6g} 0 {SWITCH_GRID:.3g}\n.control\n"
                       "save i(voutp) i(voutn) v(rfp) v(rfn)\nrun\nlet outc = i(voutn) - i(voutp)\n"
                       "let rf_in = v(rfp) - v(rfn)\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                       "wrdata switch.dat outc rf_in\n.endc\n")
            text = self.slice_text(f"Slice switching, {channel.upper()} waveforms", 4, 0.0, rf_text=rf,
                                   analysis=control, channel=channel)
            self.execute(text, name)
            time, columns = measure.read_wrdata(self.folder / name / "switch.dat")
            start, stop = SWITCH_WINDOW
            grid, rf_in = measure.resample(time, columns["rf_in"], 2e-12, start, stop)
            pins = measure.tone_fit(grid, rf_in, [SWITCH_RF_HZ]).amplitudes[0]
            grid, out = measure.resample(time, columns["outc"], 0.1e-9, start, stop)
            converted = measure.tone_fit(grid, out, [SWITCH_IF_HZ, 2 * SWITCH_IF_HZ]).amplitudes[0]
            _, first = switching_terms(self.params, channel)
            expected = self.params["gm"] * pins * first / 2
            print(f"model: {name}: {converted * 1e6:.3f} uA at {SWITCH_IF_HZ / 1e6:g} MHz against "
                  f"{expected * 1e6:.3f} uA from the switching equation", flush=True)
            self.keep(name, **{f"ksw_{channel}": converted / expected})

    def fit(self):
        self.vddl = float(os.environ.get("SIGNOFF_VDDL") or spice.corners()[self.corner]["params"]["vddl"])
        self.lo_run()
        self.slice_dc()
        self.slice_ac()
        self.slice_tran()
        self.slice_switch()
        self.input_run()

        # Quiescent terms of the outputs and the supply
        self.keep("slice_out", iside=(spice.corners()[self.corner]["vdd"] - self.output_level) / self.params["rl"])
        self.keep("lo", irest=self.supply - 4 * self.params["iside"], flo=LO_HZ)
        self.params.setdefault("q2_i", 0.0)
        self.params.setdefault("q2_q", 0.0)
        self.sources.setdefault("q2_i", "none (no mismatch)")
        self.sources.setdefault("q2_q", "none (no mismatch)")
        return self.params


def card(params):
    """The model card line for the fitted parameters."""
    body = " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))
    return f".model hmixm hmix_model {body}\n"


def model_pins(codes):
    """The bench around the model: the same sources and loads as the transistor decks, the model in the IP's place."""
    text = deck.pins(codes)

    # Drop the TCODE loads, which the model leaves without a DC path, as it has no test mode
    text = re.sub(r"(?m)^ctc[0-2] .*\n", "", text)
    return text.replace("xdut vcc vddl 0 iref lop lon rfp rfn bbip bbin bbqp bbqn ci2 ci1 ci0 cq2 cq1 cq0\n"
                        "+ test strobe latch side tc2 tc1 tc0 atest hmix_top",
                        "ndut vcc vddl 0 iref lop lon rfp rfn bbip bbin bbqp bbqn ci2 ci1 ci0 cq2 cq1 cq0 hmixm")


def gain_text(title, head, body, osdi=None):
    rf = deck.tone_source("rf", "rfp", "rfn", [(GAIN_RF_HZ, [(0.0, RF_DBM)])])
    load = f"pre_osdi {osdi}\n" if osdi else ""
    step = MODEL_STEP if osdi else GAIN_STEP
    return (f"* {title}\n" + head + body.replace("rrfp rfp 0 50\nrrfn rfn 0 50\n", rf) + OPTIONS + "\n"
            + f".control\n{load}save v(bbip) v(bbin) v(bbqp) v(bbqn) v(rfp) v(rfn)\n"
            + f"tran {step:.3g} {GAIN_STOP:.6g} 0 {step:.3g}\n"
            + "let out_i = v(bbip) - v(bbin)\nlet out_q = v(bbqp) - v(bbqn)\nlet rf_in = v(rfp) - v(rfn)\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata gain.dat out_i out_q rf_in\n.endc\n")


def gain_of(path):
    """Gain of I and Q at 1 MHz over the RF at the pins, and the I minus Q phase."""
    time, columns = measure.read_wrdata(path)
    start, stop = GAIN_WINDOW
    rf_pins = measure.window_fit(time, columns["rf_in"], [GAIN_RF_HZ], start, stop).amplitudes[0]
    gains, phases = {}, {}
    for channel in ("i", "q"):
        grid, out = measure.resample(time, columns[f"out_{channel}"], 0.2e-9, start, stop)
        found = measure.tone_fit(grid, out, [1e6, 2e6])
        gains[channel] = measure.gain_db(found.amplitudes[0], rf_pins)
        phases[channel] = found.phases[0]
    return gains, measure.phase_difference_deg(phases["i"], phases["q"])


def model_run(folder, name, params, osdi, body, head, make_text=gain_text):
    """One run of the model in the bench's sources and loads; returns the log and its CPU time."""
    before = cpu_seconds()
    text = make_text(f"Model run {name}", head, card(params) + body, osdi)
    log = spice.execute(text, folder / name, name=name)
    return log, cpu_seconds() - before


def timed_execute(text, folder, name):
    """One ngspice run and its CPU seconds, for a process of its own, whose children are that run alone."""
    before = cpu_seconds()
    spice.execute(text, folder, name=name)
    return cpu_seconds() - before


def print_parameters(fit):
    print("model: fitted parameters (run each came from)")
    for name in sorted(fit.params):
        print(f"model:   {name:9s} = {fit.params[name]:.6g}  ({fit.sources[name]})")


def bench(folder, corner="tt", seed=None):
    folder = pathlib.Path(folder)
    osdi = compile_model(folder)
    print(f"model: compiled {SOURCE.name}", flush=True)

    # The transistors' gain record needs no fitted parameter, so it runs beside the block runs, in a process of
    # its own, which is reaped only after the fit so that each block run's CPU time stays its own
    head = deck.header(None, corner, seed)
    with concurrent.futures.ProcessPoolExecutor(max_workers=1) as pool:
        record = pool.submit(timed_execute, gain_text("Gain record, transistors", head,
                                                      deck.netlist() + deck.pins(CODES)), folder / "gain_ip", "gain_ip")
        print("model: gain_ip: started beside the block runs", flush=True)
        fit = Fit(folder, corner, seed)
        params = fit.fit()
        print_parameters(fit)
        (folder / "parameters.json").write_text(json.dumps({"params": params, "sources": fit.sources}, indent=1)
                                                + "\n")
        (folder / "hmix_model.card").write_text(card(params))

        # Switching terms of the fitted waveforms
        for channel in ("i", "q"):
            dc, first = switching_terms(params, channel)
            print(f"model: {channel.upper()} switching: DC part {dc:+.4f}, 2LO fundamental {first:.4f}")
        transistor_cpu = record.result()
    print(f"model: gain_ip: done, {transistor_cpu:.1f} CPU-s", flush=True)

    # Gain record on the model
    _, model_cpu = model_run(folder, "gain_model", params, osdi, model_pins(CODES), head)
    print(f"model: gain_model: done, {model_cpu:.1f} CPU-s", flush=True)
    transistor_gain, transistor_phase = gain_of(folder / "gain_ip" / "gain.dat")
    model_gain, model_phase = gain_of(folder / "gain_model" / "gain.dat")
    for channel in ("i", "q"):
        print(f"model: {channel.upper()} gain {model_gain[channel]:.4f} dB on the model, "
              f"{transistor_gain[channel]:.4f} dB on the transistors")
    print(f"model: I minus Q phase {model_phase:.3f} deg on the model, {transistor_phase:.3f} deg on the transistors")

    # Figures
    error = max(abs(model_gain[channel] - transistor_gain[channel]) for channel in ("i", "q"))
    for channel in ("i", "q"):
        print(f"gain_{channel}_db = {model_gain[channel]:.4f}")
        print(f"transistor_gain_{channel}_db = {transistor_gain[channel]:.4f}")
    print(f"gain_error_db = {error:.4f}")
    print(f"iq_phase_deg = {model_phase:.3f}")
    print(f"speed_ratio = {transistor_cpu / max(model_cpu, 1e-3):.1f}")
    print(f"cpu_s = {sum(fit.cpu.values()) + transistor_cpu + model_cpu:.1f}")


def phase_bench(folder, corner="tt", seed=None):
    """The model's I/Q phase from the LO block run alone, with the other parameters at their designed values."""
    folder = pathlib.Path(folder)
    osdi = compile_model(folder)
    fit = Fit(folder, corner, seed)
    fit.vddl = float(os.environ.get("SIGNOFF_VDDL") or spice.corners()[corner]["params"]["vddl"])
    fit.lo_run()
    params = dict(fit.params)
    for channel in ("i", "q"):
        dc, first = switching_terms({**params, "vq": 0.03}, channel)
        print(f"model: {channel.upper()} switching: DC part {dc:+.4f}, 2LO fundamental {first:.4f}")
    for name in sorted(params):
        print(f"model:   {name:9s} = {params[name]:.6g}  (lo)")
    _, model_cpu = model_run(folder, "phase_model", params, osdi, model_pins(CODES), deck.header(None, corner, seed))
    _, phase = gain_of(folder / "phase_model" / "gain.dat")
    print(f"iq_phase_deg = {phase:.3f}")
    print(f"cpu_s = {sum(fit.cpu.values()) + model_cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="?", default="fit", choices=["fit", "phase"])
    parser.add_argument("corner", nargs="?", default="tt")
    arguments = parser.parse_args()
    sys.argv = [sys.argv[0], arguments.corner]
    deck.run_command("model", bench if arguments.part == "fit" else phase_bench)


if __name__ == "__main__":
    main()
