# Long records on the model

The records that are too long for sign-off run on the behavioural model (`doc/notes/model.md`), with one
two-tone record on the transistors as their check. `make records` runs the model records from the parameters
that `make model` fitted (`hmix/records.py`), and `make twotone TWOTONE_CODES=I,Q` runs the transistor record
on mismatch sample 1 of `make typ`'s `iip2` run.

The model figures below come from `python3 -m hmix.records model` with the parameters that the `model` bench
fitted at tt by `make model` on the circuit of commit 3c13f80 and the defaults of
`make records` (records in a folder outside the repository, 200 CPU-seconds on a shared machine). The transistor two-tone records come from `python3 -m hmix.records transistor`
with the header and extracted netlist of the `iip2` bench's tt sample 1 from `make typ` on commit 977284c,
before the Q core's switching offset was reversed (note "I/Q phase error on fast dies at 2.7 V and -40 C"),
and were not run again. Every model run uses the model's 5 ps fixed step.

## Gain and IIP3 against level

Two tones at 2.441 and 2.442 GHz, as in the `top` bench, codes 4 and 4, I channel. The transistors give 8.65
dB of gain at -30 dBm with one tone (the `model` bench), and -3.63 and -3.71 dBm of IIP3 on I and Q (`top` at tt
in the same CI run).

| Each tone (dBm) | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -12 | -10 | -8 | -6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain (dB) | 8.69 | 8.69 | 8.68 | 8.63 | 8.49 | 8.08 | 7.01 | 5.83 | 4.79 | 3.56 | 2.17 |
| IIP3 (dBm) | -4.70 | -4.39 | -4.22 | -4.10 | -3.96 | -3.68 | -2.97 | -2.14 | -1.35 | -0.36 | 0.84 |

The model's IIP3 at -30 dBm is 0.4 to 0.5 dB under the transistors'. It comes from the cubic term of one
slice's Gm with static quartets, so it leaves out what the quartets and the loads add.

## Trim search

Without mismatch the model moves the shift by +7.97 uV a code on I and +7.20 uV on Q at -30 dBm, where the
`iip2` bench measured +6.65 and +7.41 uV on sample 1 (from code 4 to its far end) and the bench places codes
with 6.9. Both channels step the same way, because both raised limiters drive their slice's L0/L180 lines and
both cores' outputs go straight to their pins. The shift from the model's own equation agrees with its
simulation within 0.03 uV at code 4.

For sample 1 the model's quartet terms are set so that its code-4 shift equals the `iip2` bench's (+6.682 uV
on I, -0.268 uV on Q, from `make nulls` on commit 3c13f80, whose sample 1 at tt is that of sign-off). The model then reads all eight codes of both channels:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| I shift, model (uV) | -25.22 | -17.25 | -9.29 | -1.32 | +6.65 | +14.62 | +22.58 | +30.55 |
| I shift, transistors (uV) | | | | +0.00 | +6.68 | | | |
| Q shift, model (uV) | -29.06 | -21.86 | -14.66 | -7.47 | -0.27 | +6.93 | +14.13 | +21.33 |
| Q shift, transistors (uV) | | | | | -0.27 | | | |

The model chooses codes 3 and 4, the codes that the `iip2` bench chose for the same sample.

## Two-tone IIP2

Two tones of -30 dBm each at 2LO + 5 MHz and 2LO + 6 MHz (2.445 and 2.446 GHz), the product at 1 MHz against
the mean of the tones at 5 and 6 MHz, read over 0.05 to 1.05 us. The transistor runs take a fixed 10 ps grid.

| Record | Codes | I (dBm) | Q (dBm) |
|---|---|---|---|
| Model of sample 1, before trim | 4, 4 | 45.05 | 65.19 |
| Model of sample 1, after trim | 3, 4 | 58.72 | 65.19 |
| Transistors, sample 1, two tones, before the offset was reversed | 4, 4 | 46.32 | 65.80 |
| Transistors, sample 1, two tones, before the offset was reversed | 3, 4 | 62.49 | 65.65 |
| Transistors, sample 1, one tone (`iip2` bench, `make nulls` on 3c13f80) | 4, 4 | 44.97 | 72.72 |
| Transistors, sample 1, one tone (`iip2` bench, `make nulls` on 3c13f80) | 3, 4 | 124.58 | 72.42 |

On commit 977284c the transistors' two-tone and single-tone figures agreed within 0.6 dB on I before trim
(46.32 against 45.72 dBm, a product of 11.8 uV) and differed by 4 dB after trim, where the product was 1.8 uV.
The I core kept its offset, and the model's I figure before trim (45.05 dBm) lies within 0.1 dB of the single
tone's 44.97 dBm now. The Q figures of the transistor two-tone rows were made on a Q core that has since been
rewired twice, and are not comparable. The model's step is 1.3 uV a code larger than the transistors' on I, so its residual at
code 3 is larger and its IIP2 lower.
The transistor records took 1,347 and 1,260 CPU-seconds.

## Trim yield

Each of 1,000 dies (seed 7) draws the I core's step from the model's with a spread of 17%, a tail and Gm
imbalance of 1.72% rms on the DAC's scale, and a quartet term of 22 uV rms at -30 dBm, the spreads of the
30-seed core record and the 100-seed Gm null (`doc/notes/trim-lever.md`, `doc/notes/gm-offset.md`). The code is
chosen from all eight codes at tt, and the IIP2 is read on the model's 73.8 mV beat. The shifts come from the
model's DC equation; three of the dies were also simulated on the model, and the equation agreed within
0.23 uV at every code and chose the same code.

| Figure | Value |
|---|---|
| Dies trimmed to +35 dBm | 96.0% |
| Dies trimmed to +45 dBm | 86.1% |
| Worst die | 26.6 dBm |

The 4% that miss +35 dBm are dies whose untrimmed shift lies beyond the code's reach, the trim budget that
stays open in `signoff/pending`. The step spread was measured at the 70 mV offset and is assumed to hold at
40 mV. The yield is read at tt with the code chosen there, and not at the other corners.

## Speed

On the gain record of the `model` bench (1.05 us, one tone) in the CI run of commit bdd13d4 the model took 3.1
CPU-seconds and the transistors 626, a ratio of 203, with the transistors on the top bench's 20 ps step and the model on 5 ps.
