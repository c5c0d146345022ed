# Long records on the model

The records that are too long for sign-off run on the behavioural model (`doc/notes/model.md`), with one
two-tone record on the transistors as their check. `make records` runs the model records from the parameters
that `make model` fitted (`hmix/records.py`), and `make twotone TWOTONE_CODES=I,Q` runs the transistor record
on mismatch sample 1 of `make typ`'s `iip2` run.

The figures below come from `make model` and `make records` on the working tree of commit 55b780f (fit in
`build/model`, records in `build/records/records.json`), and from `python3 -m hmix.records transistor` with
the header and extracted netlist of the `iip2` bench's tt sample 1 from `make typ` on commit 977284c (runs in
`/tmp/records_ip`, outside the repository). Every model run uses the model's 5 ps fixed step.

## Gain and IIP3 against level

Two tones at 2.441 and 2.442 GHz, as in the `top` bench, codes 4 and 4, I channel. The transistors give 8.65
dB of gain at -30 dBm with one tone (the `model` bench), and -3.67 and -3.23 dBm of IIP3 on I and Q (`top` at tt
in `make typ`).

| Each tone (dBm) | -45 | -40 | -35 | -30 | -25 | -20 | -15 | -12 | -10 | -8 | -6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain (dB) | 8.69 | 8.68 | 8.67 | 8.62 | 8.49 | 8.08 | 7.01 | 5.83 | 4.80 | 3.57 | 2.18 |
| IIP3 (dBm) | -4.68 | -4.38 | -4.21 | -4.09 | -3.96 | -3.67 | -2.96 | -2.13 | -1.35 | -0.36 | 0.84 |

The model's IIP3 at -30 dBm is 0.4 to 0.9 dB under the transistors'. It comes from the cubic term of one
slice's Gm with static quartets, so it leaves out what the quartets and the loads add.

## Trim search

Without mismatch the model moves the shift by +7.99 uV a code on I and -7.49 uV on Q at -30 dBm, where the
`iip2` bench measured +6.57 and -7.12 uV on sample 1 (from code 4 to its far end) and the bench places codes
with 6.9. The shift from the model's own equation agrees with its simulation within 0.03 uV at code 4.

For sample 1 the model's quartet terms are set so that its code-4 shift equals the `iip2` bench's (+6.128 uV
on I, +0.626 uV on Q). The model then reads all eight codes of both channels:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| I shift, model (uV) | -25.85 | -17.86 | -9.87 | -1.89 | +6.10 | +14.09 | +22.08 | +30.06 |
| I shift, transistors (uV) | | | | -0.56 | +6.13 | | | +25.85 |
| Q shift, model (uV) | +30.58 | +23.09 | +15.60 | +8.11 | +0.62 | -6.87 | -14.36 | -21.85 |
| Q shift, transistors (uV) | +29.12 | | | | +0.63 | | | |

The model chooses codes 3 and 4, the codes that the `iip2` bench chose for the same sample.

## Two-tone IIP2

Two tones of -30 dBm each at 2LO + 5 MHz and 2LO + 6 MHz (2.445 and 2.446 GHz), the product at 1 MHz against
the mean of the tones at 5 and 6 MHz, read over 0.05 to 1.05 us. The transistor runs take a fixed 10 ps grid.

| Record | Codes | I (dBm) | Q (dBm) |
|---|---|---|---|
| Model of sample 1, before trim | 4, 4 | 45.82 | 64.40 |
| Model of sample 1, after trim | 3, 4 | 55.63 | 64.40 |
| Transistors, sample 1, two tones | 4, 4 | 46.32 | 65.80 |
| Transistors, sample 1, two tones | 3, 4 | 62.49 | 65.65 |
| Transistors, sample 1, one tone (`iip2` bench) | 4, 4 | 45.72 | 65.42 |
| Transistors, sample 1, one tone (`iip2` bench) | 3, 4 | 66.47 | 65.32 |

Before trim the two-tone and the single-tone figures of the transistors agree within 0.6 dB on I, where the
product is 11.8 uV. After trim the product is 1.8 uV, and the two records differ by 4 dB. The model's step is
1.4 uV a code larger than the transistors' on I, so its residual at code 3 is larger and its IIP2 lower.
The transistor records took 1,347 and 1,260 CPU-seconds.

## Trim yield

Each of 1,000 dies (seed 7) draws the I core's step from the model's with a spread of 17%, a tail and Gm
imbalance of 1.72% rms on the DAC's scale, and a quartet term of 22 uV rms at -30 dBm, the spreads of the
30-seed core record and the 100-seed Gm null (`doc/notes/trim-lever.md`, `doc/notes/gm-offset.md`). The code is
chosen from all eight codes at tt, and the IIP2 is read on the model's 73.7 mV beat. The shifts come from the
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

On the gain record of the `model` bench (1.05 us, one tone) the model took 3.2 CPU-seconds and the transistors
702, a ratio of 217, with the transistors on the top bench's 20 ps step and the model on 5 ps.
