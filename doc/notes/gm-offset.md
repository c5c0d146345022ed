# Gm offset against the trim range

Each Gm device of `mixcore` is built from eight separate npn13G2 instances of Nx = 1, so that the kit's 10% area draw per instance averages down (the design review, R3). The trim DAC unbalances the two tail sinks from -7% to +7% of the core's tail current. This note shows, on 30 mismatch samples at tt, where the tail setting that balances the two Gm collector currents falls against that range.

## Bench

`benches/blocks/core_gm_offset.py` runs one `mixcore` with its own `trimdac` at DC:

| Item | Setting |
|---|---|
| Supplies | VCC {vdd}, VDDL {vddl} of the corner (2.5 V and 1.2 V at tt), 27 C |
| IB of the core and of the DAC | 20 uA each from VCC |
| LO lines | all four at 1.7908 V, the output common mode of a quiet `limiter` at tt (nominal models) |
| RF pins | 50 ohm to ground each |
| Outputs | 10 kohm differential |
| D2, D1, D0 | DC sources at 0 or VDDL, stepped to codes 0, 4 and 7 in one run |

Run it with

    python3 benches/blocks/core_gm_offset.py --seeds 30

It writes one folder per seed under `build/work/budget/gm_offset/`. Every seed is one ngspice run, so the mismatch sample is the same at all three codes. For each code the supply is ramped from 0 V with a DC sweep and the last point is kept, because a plain operating point fails to converge on seed 5 and its transient fallback fails too. The bench stops if the ramp does not end at vdd, if the code pins do not read back the code, if the tails do not sum to 2.6 to 3.4 mA, or if the tails move by less than 10% or more than 18% from code 0 to code 7.

## Definitions

The Gm imbalance is (I_CA - I_CB) / (I_TA + I_TB), with I_CA and I_CB the summed collector currents of the eight instances of each Gm device and I_TA and I_TB the summed collector currents of the five sinks of each tail. The tail imbalance is (I_TA - I_TB) / (I_TA + I_TB).

The null is the DAC setting, on the DAC's nominal scale where code n is (2n - 7)%, at which the Gm imbalance interpolates to zero between codes 0 and 7:

    null = -7% + 14% x g0 / (g0 - g7)

with g0 and g7 the Gm imbalance at codes 0 and 7. A null between -7% and +7% lies between code 0 and code 7, so some code is within one step of it. The null balances the Gm DC currents only. It is not the IM2 null, which is covered in `im2-budget.md`.

## Results

Without mismatch the tails sit at -7.08%, +1.01% and +7.08% at codes 0, 4 and 7, and the null is at 0.00%. Only 0.59 of the tail imbalance reaches the Gm collectors, because the 75 ohm degeneration between the emitters passes part of the difference to the other side. The Gm imbalance therefore moves by 8.24% (sigma 0.23%) from code 0 to code 7, or 1.18% per code.

| Quantity over 30 seeds | Mean | Sigma | Least | Largest |
|---|---|---|---|---|
| Gm imbalance at code 4 (%) | +0.31 | 1.49 | -2.97 | +3.17 |
| Tail imbalance at code 4 (%) | +0.86 | 1.88 | -2.17 | +5.54 |
| Null (%) | +0.47 | 2.54 | -4.38 | +5.92 |

All 30 nulls lie inside -7% to +7%, and 28 inside -5% to +5%. A normal fit to these 30 samples puts about 0.7% of cores outside the range.

| Seed | Gm, code 0 (%) | Gm, code 4 (%) | Gm, code 7 (%) | Tails, code 4 (%) | Null (%) |
|---|---|---|---|---|---|
| 1 | -5.03 | -0.41 | +3.05 | -0.03 | +1.71 |
| 2 | -4.78 | -0.28 | +3.10 | +0.88 | +1.49 |
| 3 | -4.43 | +0.38 | +3.98 | +0.31 | +0.37 |
| 4 | -3.98 | +0.63 | +4.09 | +0.75 | -0.09 |
| 5 | -5.91 | -1.03 | +2.63 | -0.42 | +2.68 |
| 6 | -7.83 | -2.97 | +0.65 | -2.14 | +5.92 |
| 7 | -2.02 | +2.54 | +5.97 | +1.31 | -3.46 |
| 8 | -2.46 | +2.28 | +5.81 | +4.69 | -2.83 |
| 9 | -5.29 | -0.49 | +3.09 | +0.45 | +1.84 |
| 10 | -4.35 | +0.34 | +3.85 | +0.83 | +0.42 |
| 11 | -4.41 | +0.56 | +4.29 | +1.39 | +0.10 |
| 12 | -6.81 | -1.94 | +1.71 | -1.42 | +4.19 |
| 13 | -2.28 | +2.37 | +5.84 | +2.26 | -3.07 |
| 14 | -5.05 | -0.23 | +3.37 | +0.38 | +1.40 |
| 15 | -5.20 | -0.60 | +2.85 | -1.18 | +2.04 |
| 16 | -4.59 | +0.19 | +3.76 | +1.38 | +0.70 |
| 17 | -2.22 | +2.49 | +6.01 | +3.01 | -3.22 |
| 18 | -3.57 | +0.99 | +4.42 | +1.24 | -0.74 |
| 19 | -3.59 | +0.99 | +4.42 | +1.75 | -0.73 |
| 20 | -3.37 | +1.43 | +5.04 | +2.30 | -1.39 |
| 21 | -4.05 | +0.57 | +4.05 | +1.41 | +0.00 |
| 22 | -5.72 | -0.90 | +2.72 | -0.44 | +2.49 |
| 23 | -7.01 | -2.50 | +0.87 | -1.28 | +5.45 |
| 24 | -3.83 | +0.72 | +4.12 | +2.93 | -0.25 |
| 25 | -1.54 | +3.17 | +6.68 | +5.54 | -4.38 |
| 26 | -6.49 | -1.81 | +1.69 | -1.98 | +4.11 |
| 27 | -4.37 | +0.18 | +3.60 | +1.71 | +0.68 |
| 28 | -4.52 | +0.24 | +3.82 | -2.17 | +0.59 |
| 29 | -4.10 | +0.83 | +4.54 | -0.34 | -0.35 |
| 30 | -3.21 | +1.62 | +5.22 | +2.69 | -1.67 |

## What this means for R3

The spread of the null is 2.5% at one sigma, against the 15% that the design review, R3, estimated for a pair of single instances. With eight instances per Gm device the DC balance is within the DAC's range on every sample, so R3's failing case does not occur at tt.

Most of the remaining spread comes from the tails rather than from the Gm pair. The measured tail imbalance at code 4 has a sigma of 1.9% around its nominal +1.01%, and the null follows it with a correlation of -0.84. Each tail is referenced by a single Nx = 1 npn13G2 with its own rppd and by its own sg13_hv_pmos side reference, so those devices set most of the offset. If the range must hold at other corners with more margin, those references are the place to add instances.

A balanced Gm DC current does not make the IM2 small. How far the code moves the baseband IM2, and how much of it comes from the Gm, is in `im2-budget.md`.
