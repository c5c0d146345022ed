# HMIX24: I/Q active balanced harmonic mixer, IHP SG13G2

HMIX24 is hard IP for the 2.4 GHz direct-conversion receiver of a radio microcontroller. It converts RF from
2.40 to 2.48 GHz to baseband I and Q with an LO at half the RF frequency. Each mixer core switches at twice the
LO, so LO leakage into the RF port mixes to the LO frequency and its odd harmonics and never to DC. Quadrature
comes from four 45 degree phases of the LO, taken from all-pass RC bridges whose I/Q difference is flat to
first order against RC spread and frequency. A 3-bit trim per core, set once in production through the test
pad, cancels the second-order distortion of the die, so the receiver needs no offset loop against LO
self-mixing. The circuit follows T. Yamaji, H. Tanimoto and H. Kokatsu, "An I/Q Active Balanced Harmonic
Mixer with IM2 Cancelers and a 45° Phase Shifter", paper SP 23.3.

## Block diagram

```
          LOP/LON (100 ohm on-chip termination, AC-coupled)
             |
        [lophase]  emitter-follower buffer, four all-pass bridges, wRC = tan 11.25, 33.75, 56.25, 78.75 deg
             |  P1 (-22.5)   P2 (-67.5)   P3 (-112.5)   P4 (-157.5), each differential
        [limiter] x4   input emitter followers, soft-limiting degenerated pair; 1 and 4 sit 40 mV above 3 and 2
             |  I: P1, P3 on L0/L180, L90/L270     Q: P4, P2 on L0/L180, L90/L270
  RFP/RFN ---+--------------+----------------------+
             |              |                      |
        [mixslice I]   [mixslice Q]   degenerated Gm, split tails, two cross-coupled quartets, rppd loads,
             |              |         3-bit offset-binary tail trim with level shifters from VDDL
   BBIP/BBIN |              |  BBQP/BBQN
             |   +--- CODEI[2:0], CODEQ[2:0] from [hmix_seq] (pins, or the sequencer in test mode)
        [testbuf]  50 ns RC low-pass and source follower on each output, 4:1 mux to ATEST (test mode only)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VCC | supply | analog supply, 2.5 V nominal |
| VDDL | supply | logic rail for the code pins, level shifters and sequencer, 1.2 V nominal |
| GND | ground | substrate and both rails' return |
| IREF | input | 20 uA reference current sunk into the IP |
| LOP, LON | input | LO, differential, 100 ohm source, terminated in 100 ohm on chip |
| RFP, RFN | input | RF, differential, 100 ohm source, AC-coupled on chip |
| BBIP, BBIN | output | I baseband |
| BBQP, BBQN | output | Q baseband, lagging I by 90 degrees for RF above twice the LO |
| CODEI[2:0], CODEQ[2:0] | input (VDDL) | IM2 trim codes outside test mode, offset binary |
| TEST | input (VDDL) | test mode, active high; low resets the sequencer |
| STROBE | input (VDDL) | tester strobe, rising edge, at most 50 MHz |
| LATCH | input (VDDL) | sampled at STROBE; high holds the present code and moves to the next channel |
| SIDE | input (VDDL) | in test mode, selects the positive (low) or negative (high) output of the channel on ATEST |
| TCODE[2:0] | output (VDDL) | the code under test |
| ATEST | analog output | test pad, high impedance outside test mode |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VCC | 2.3 | 2.5 | 2.7 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| LO frequency | 1.20 | 1.22 | 1.24 | GHz |
| LO level, available from 100 ohm (at -9 dBm the conversion gain at ff_hot falls below the 6 dB row) | -6 | -6 | -3 | dBm |
| RF frequency | 2.40 | | 2.48 | GHz |
| IREF (the results hold at 20 uA; a lower IREF lowers the conversion gain) | | 20 | | uA |
| Baseband load, each pair | | 10 kohm parallel 2 pF | | |

## Results

Every transistor figure below comes from the whole IP at its pins with both mixer slices (each core with its
trim DAC) drawn and extracted with their wiring capacitance. The LO phase network, the limiters, the test
buffer and the top-level wiring are schematics with estimated wire loads. The corners are tt (tt, 2.5 V, 27 C),
ss_cold (ss, 2.3 V, -40 C, passives and HBTs at their worst) and ff_hot (ff, 2.7 V, 85 C, at their best), and
the mismatch rows use the fixed samples 1 to 3 at each corner. The phase error is also held on samples 1 to 4
of fast dies at 2.7 V and -40 C (ff_hot's process, passives and supply), and IIP2 after trim on samples 1 to 3
and 12 of slow dies at 2.3 V and 85 C (ss_cold's process, passives and supply). Every simulation runs with
current and voltage tolerances of 1 nA and 10 uV. The figures were made by `signoff run signoff/hmix.toml` in
the CI script `.ci/run` on a clean clone of commit dcaefab (report `build/signoff/hmix/report.json`), whose
verdict was SIGNOFF PASS. Samples 1 to 12 of the slow dies at 85 C, read together in the CI run of commit
1a7ddab with the default tolerances, gave at least 38.2 dBm (sample 3).

| Figure | Specification | Worst | Where | Best | From |
|---|---|---|---|---|---|
| I minus Q phase at 1 MHz | 86 to 94 deg | 89.54 deg | ss_cold | 90.13 deg | extracted slices |
| Conversion gain, 2.441 GHz to 1 MHz, I and Q | at least 6 dB | 7.15 dB | ff_hot | 10.02 dB | extracted slices |
| IIP3, I and Q | at least -10 dBm | -3.89 dBm | ff_hot | -3.14 dBm | extracted slices |
| IIP2 after trim, every sample | at least +35 dBm | 39.3 dBm | ff_hot sample 3 | 86.6 dBm | extracted slices |
| IIP2 after trim, ss at 2.3 V and 85 C, samples 1 to 3 and 12 | at least +35 dBm | 38.2 dBm | sample 3 | 57.0 dBm | extracted slices |
| IIP2 at code 4, before trim | printed | 31.4 dBm | ff_hot sample 3 | 72.6 dBm | extracted slices |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch, tt, ss_cold and ff_hot | at most 4 deg | 0.94 deg | ss_cold sample 3 | 0.13 deg | extracted slices |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch, ff at 2.7 V and -40 C | at most 4 deg | 1.01 deg | sample 4 | 0.23 deg | extracted slices |
| I/Q gain mismatch, 2.40 to 2.48 GHz | at most 0.3 dB | 0.0805 dB | ff_hot | 0.039 dB | extracted slices |
| I/Q gain mismatch on each mismatch sample | printed (0.3 dB) | 0.59 dB | ff_hot sample 3 | 0.033 dB | extracted slices |
| Supply current, both rails | at most 20 mA | 13.1 mA | tt | | extracted slices |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.354 V | ss_cold | 1.162 V | extracted slices |
| Start-up of the limiters' common-mode references | at most 20 mV | 0.106 mV | ss_cold | 0.007 mV | extracted slices |
| Quartet collector-base forward bias under -3 dBm LO and two -20 dBm tones (read from the `stress` waveforms of the CI run of bdd13d4) | 0.35 V at 85 C, 0.49 V at 27 C, 0.65 V at -40 C | 0.45 V against 0.65 V | ss_cold | 0.11 V against 0.35 V | extracted slices |
| ATEST current 55 ns after test mode ends | at most 0.1 uA | 0.036 uA | ff_hot | 0.022 uA | extracted slices |
| ATEST read-back through the sequencer | no failed check | 0 failed, ATEST gain 0.81 to 0.83 | every corner | | extracted slices |
| DSB noise figure, estimate from .noise | at most 15 dB | 6.00 dB | ss_cold | 5.64 dB | extracted slices |
| Model against transistors, conversion gain | within 0.5 dB | 0.0164 dB | tt | | model and extracted slices |
| Sequencer testbench, failed checks and unknown outputs | none | 0 and 0 | | | Icarus |
| Sequencer, worst setup and hold slack, slow and fast | at least 0 ns | 10.29 and 0.097 ns | | | stock OpenROAD flow |
| Sequencer, routing violations | none | 0 | | | stock OpenROAD flow |

The phase error with mismatch covers tt, ss_cold and ff_hot on samples 1 to 3 and fast dies at 2.7 V and
-40 C on samples 1 to 4 in sign-off. On samples 5 to 20 of those fast dies the command of `make phasecold` gave
at most 2.59 degrees (sample 12, commit 3c13f80 at the 10 MHz IF that the bench then fitted, where its samples
1 to 4 ran out of time on a loaded machine). Without mismatch it is 0.43 degrees at tt, 0.54 at ss_cold and
0.19 at ff_hot (CI run of dcaefab, 20 MHz IF), and it was 0.18 on fast dies at 2.7 V and -40 C on commit
3c13f80. The other crossings of ss and ff, 2.3 and 2.7 V and -40 and 85 C were last run before the Q slice's
wiring changed, at most 0.59 degrees then (`doc/notes/iq-phase-fast-cold.md`).

The IIP2 figures come from the baseband DC shift under one -30 dBm tone at 2.46 GHz against a run without
it, IIP2 = P_in + 20 log10(A_fund / (2 |dV_dc|)), with the code chosen at 27 C and 2.5 V for each sample and
held at the corner. The noise figure is an estimate: ngspice has no periodic noise analysis, so `.noise` runs
with the LO frozen in one switching state, scaled by the switching factor.

![I/Q phase and gain balance across the band](img/iq_band.png)

The plots in this datasheet are made by `python3 -m hmix.plots` from the phase bench's logs of the CI run of
commit bdd13d4 (10 MHz IF, default tolerances) and from the `records.json` of the model records with that run's fitted parameters (`doc/notes/model-records.md`).
The transistor points of the IM2 plot are the `iip2` bench's readings of sample 1 at tt in that run; the plots were not made again from the CI run of dcaefab (codes
3, 4 and 7 on I, 2, 3, 4 and 7 on Q). The picture of the
drawn slice is made by `layout/mixslice_png.py`.

## Supply current

The specification allots about 10 mA. The IP draws 13.1 mA at tt, inside the 20 mA row. The LO path takes the
overrun: four soft limiters with input followers cannot run on 2.4 mA, and each limiter draws 1.18 to 1.24 mA
instead of the planned 0.7 mA, most of it in the VBE multiplier that sets its load common mode.

| Share | Current at tt | Allotment | Over or under |
|---|---|---|---|
| Core I, slice with its trim DAC | 3.24 mA | 3.0 mA | 0.24 mA over |
| Core Q, slice with its trim DAC | 3.24 mA | 3.0 mA | 0.24 mA over |
| LO path: buffer 1.52 mA, limiters 1.19, 1.24, 1.24 and 1.18 mA | 6.38 mA | 2.4 mA | 3.98 mA over |
| Test buffer (off outside test mode), bias mirrors and IREF | 0.24 mA | 1.5 mA | 1.26 mA under |
| Whole IP | 13.11 mA | about 10 mA | 3.1 mA over |

## IM2 trim

Each trim DAC steers three binary currents between the two tail references of its core, so code n gives one
tail n units of 1% of its current and the other 7 - n units. Code 0 to 7 gives -7% to +7% in 2% steps, and
IIP2 before trim is stated at code 4. Both quartets of a core carry a designed switching offset of about
40 mV between its two pairs of LO lines, raised on P1 in the I core and on P4 in the Q core, through
which the tail code moves the IM2 shift by a known step, about 6.5 to 8.1 uV a code at -30 dBm, positive on
both channels. The opposite offsets keep the I/Q phase flat over the passives' corners. Both raised limiters
drive their slice's heavier L0/L180 lines, which keeps each channel's IM2 null near the middle of the code
range: over mismatch samples 1 to 12 at tt the null lies at 2.74 codes on average on I and 3.91 on Q, where
the middle is 3.5 (`make nulls` on the circuit of commit 3c13f80).

![IM2 shift against the trim code](img/im2_code.png)

The same offset carries the tail imbalance to the untoned DC output. Without mismatch at tt the model gives the
offsets below (fit of the `model` bench in the CI run of commit bdd13d4, with the code-4 level from its LO
block run), and the `atest` bench of that run measured the step from code 0 to code 7 on the transistors:
-19.69 mV on I and -19.44 mV on Q at tt, -20.09 and -20.96 mV at ss_cold, -19.12 and -17.98 mV at ff_hot.
Mismatch adds a random part, about 7.6 mV rms at code 4 in a 30-seed record of one core.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| I offset, BBIP - BBIN (mV) | +9.5 | +6.8 | +4.0 | +1.3 | -1.5 | -4.2 | -6.9 | -9.7 |
| Q offset, BBQP - BBQN (mV) | +9.4 | +6.7 | +4.0 | +1.3 | -1.4 | -4.1 | -6.8 | -9.5 |

## Tester procedure

The trim is set once per die at 27 C and 2.5 V through ATEST, with the sequencer in test mode. Apply the LO at
-6 dBm and IREF, hold the code pins at 0, and load ATEST lightly (1 Mohm, 10 pF were simulated). Every reading
is the mean of ATEST over one 50 ns period of the 20 MHz beat, taken once with one tone of -30 dBm at 2.46 GHz
(20 MHz above twice the LO) and once without RF, and its value is the tone's shift, the toned mean less the
untoned one.

1. Raise TEST. The sequencer enters STEP_I at code 0, connects the I channel to ATEST and opens the test
   buffer. Wait 400 ns, because entering test mode injects a transient into the 50 ns low-pass.
2. With SIDE low, read code 0, then strobe (LATCH low) and read again 80 ns after the strobe, up to code 7.
3. Strobe once more (7 wraps to 0), raise SIDE, wait 350 ns, and read codes 0 to 7 again with SIDE high in
   the same way. A SIDE edge restarts a transient of tens of microvolts in the filter, so SIDE changes once a
   pass and not at every code.
4. The reading of a code is its SIDE-low shift less its SIDE-high shift (P minus N). Reading one side alone
   trims to the wrong code, because the tail sinks' output resistance moves the output common mode by about as
   much as the differential IM2 at +35 dBm.
5. Strobe on, with wrap, until TCODE shows the code with the smallest absolute reading, check TCODE, and strobe
   once more with LATCH high. The sequencer holds the I code and moves to STEP_Q at code 0 with Q on ATEST.
6. Repeat steps 2 to 5 for Q. After the second latch the sequencer stays in DONE with both codes held. Keep
   TEST high in the application, or drive the two codes on the code pins with TEST low.

At +35 dBm the shift is about 23 uV on an 80 mV beat at the pins, and ATEST passes it with a gain of about 0.8,
so each reading needs a resolution of about 1 uV, and the supply and temperature must hold still between the
toned and the untoned reading of a code. A window 80 ns after a strobe still holds about 13% of the last code
step, which the procedure does not correct. TCODE must be checked before every latch: a strobe lost at the
rising edge of TEST, or one extra edge, would otherwise hold a code 2% away from the intended one. The waits
come from a settling record on the transistors at tt (`doc/notes/tester-procedure.md`).

The procedure has run once on the transistors, at tt on mismatch sample 1 (`make tester` on commit 178e587,
before the Q core's offset was reversed and bridges 3 and 4 were retuned). Its I sweep read
the pins' shift in line with the `iip2` bench (-0.73 uV at code 3 against -0.56 uV there), but the ATEST
readings scattered by several microvolts about their line, as much as a code step, and the ATEST shift
followed the pin shift with a gain of 0.66 instead of about 0.8. The procedure therefore chose I code 4
(46.2 dBm at the pins) where the search at the pins chose code 3 (64.4 dBm). Until the cause is found, this
procedure reaches the +35 dBm row on that sample but not the +45 dBm stretch figure.

## Behavioural model

`model/hmix_model.va` describes the IP at its pins in continuous time for long records: the RF
transconductance with its cubic term, the 2LO switching of each channel at its fitted phase and gain, the IM2
term with its offset and step per code, the DC output offset per code, and the output resistance and
capacitance. Its parameters come from block runs on the extracted slices at the same corner (`make model`,
`doc/notes/model.md`). It covers normal operation; test mode is not modelled.

At tt it agrees with the transistors on the conversion gain within 0.0164 dB (8.668 and 8.728 dB against
8.652 and 8.720 dB on I and Q), and runs the 1.05 us gain record 201 times faster (the `model` bench of the
CI run of dcaefab). It places the trim codes of mismatch sample 1 where the `iip2` bench placed them (3 and 4,
records on commit 3c13f80). Its
two-tone IIP2 of sample 1 before trim is 45.1 dBm on I, against 45.0 dBm from the `iip2` bench's single tone
(the two-tone record on the transistors, 46.3 dBm, was made before the Q core's offset was reversed). Over
1,000 drawn dies, 96.0% trim to +35 dBm and 86.1% to +45 dBm, a figure that no row bounds
(`doc/notes/model-records.md`). Its IIP3 at -30 dBm is -4.1 dBm, 0.4 to 0.5 dB under the transistors'.

![IM2 against tone level on the model](img/im2_level.png)

![Gain and IIP3 against tone level on the model](img/linearity.png)

## Layout

![Drawn slice of one core and its trim DAC](img/mixslice.png)

The drawn slice (one core and its trim DAC) measures 267.8 by 292.2 um and passes DRC, LVS and its own trim
reach row in `signoff run signoff/core.toml`.

## Limits of this release

| Item | State |
|---|---|
| Trim budget | The code's reach covers about 2.1 sigma of the untrimmed spread where the architecture asks for 3 sigma, out of reach after three attempts. Every fixed sample meets +35 dBm after trim. |
| I/Q gain balance with mismatch | 0.54 dB against 0.3 dB is the worst of samples 1 to 3 at tt, ss_cold and ff_hot (sample 3 at ff_hot). Other samples and corners reach more: 1.07 dB on sample 20 of fast dies at 2.7 V and -40 C (`make phasecold` on commit 3c13f80). The nominal gain mismatch row is met. |
| Tester procedure through ATEST | ATEST readings scatter by about a code step on the transistors; one run at tt, before the Q core's offset was reversed, chose I code 4 where the search at the pins chose 3 (46.2 against 64.4 dBm). |
| Sub-GHz variant | not designed yet |
