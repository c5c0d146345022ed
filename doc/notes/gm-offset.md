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

It writes one folder per seed under `build/work/budget/gm_offset/` unless `--dir` names another. Every seed is one ngspice run, so the mismatch sample is the same at all three codes. For each code the supply is ramped from 0 V with a DC sweep and the last point is kept, because a plain operating point fails to converge on seed 5 and its transient fallback fails too. The bench stops if the ramp does not end at vdd, if the code pins do not read back the code, if the tails do not sum to 2.6 to 3.4 mA, or if the tails move by less than 10% or more than 18% from code 0 to code 7.

## Definitions

The Gm imbalance is (I_CA - I_CB) / (I_TA + I_TB), with I_CA and I_CB the summed collector currents of the eight instances of each Gm device and I_TA and I_TB the summed collector currents of the five sinks of each tail. The tail imbalance is (I_TA - I_TB) / (I_TA + I_TB).

The null is the DAC setting, on the DAC's nominal scale where code n is (2n - 7)%, at which the Gm imbalance interpolates to zero between codes 0 and 7:

    null = -7% + 14% x g0 / (g0 - g7)

with g0 and g7 the Gm imbalance at codes 0 and 7. A null between -7% and +7% lies between code 0 and code 7, so some code is within one step of it. The null balances the Gm DC currents only. It is not the IM2 null, which is covered in the note "IM2 budget and the trim's reach".

## Results

The figures below are for the tails as they are now: four Nx = 1 references and twelve Nx = 5 sinks a side, each instance on its own rppd (see the core's design note). Run `build/work/trim/gm_offset_tt` holds seeds 1 to 30 and `build/work/trim/gm_offset_tt100` seeds 1 to 100, both at tt.

Without mismatch the tails sit at -7.2% and +7.2% at codes 0 and 7, and the null is at 0.00%. Only 0.59 of the tail imbalance reaches the Gm collectors, because the 75 ohm degeneration between the emitters passes part of the difference to the other side. The Gm imbalance therefore moves by about 8.2% from code 0 to code 7, or 1.18% per code.

| Quantity | Seeds | Mean | Sigma | Least | Largest |
|---|---|---|---|---|---|
| Gm imbalance at code 4 (%) | 1 to 30 | +0.44 | 0.98 | -2.25 | +2.58 |
| Tail imbalance at code 4 (%) | 1 to 30 | +1.02 | 0.89 | -1.21 | +2.40 |
| Null (%) | 1 to 30 | +0.24 | 1.67 | -3.44 | +4.76 |
| Null (%) | 1 to 100 | -0.09 | 1.72 | -4.87 | +4.76 |

Every null of the 100 seeds lies inside -5% to +5%. The first cut, with one Nx = 1 reference, one pmos side reference and five Nx = 3 sinks a side, gave a null sigma of 2.54% and a tail imbalance sigma of 1.88% on seeds 1 to 30.

| Seed | Gm, code 0 (%) | Gm, code 4 (%) | Gm, code 7 (%) | Tails, code 4 (%) | Null (%) |
|---|---|---|---|---|---|
| 1 | -3.33 | +1.15 | +4.50 | +2.40 | -1.05 |
| 2 | -5.45 | -0.81 | +2.67 | -1.21 | +2.40 |
| 3 | -3.33 | +1.45 | +5.06 | +2.40 | -1.44 |
| 4 | -2.07 | +2.58 | +6.06 | +1.87 | -3.44 |
| 5 | -3.84 | +1.10 | +4.79 | +1.26 | -0.78 |
| 6 | -3.40 | +1.41 | +5.04 | -0.17 | -1.36 |
| 7 | -3.47 | +1.18 | +4.70 | +1.76 | -1.05 |
| 8 | -4.17 | +0.65 | +4.26 | +1.88 | -0.08 |
| 9 | -5.28 | -0.51 | +3.08 | -0.14 | +1.84 |
| 10 | -6.97 | -2.25 | +1.32 | +0.17 | +4.76 |
| 11 | -5.12 | -0.28 | +3.36 | +1.55 | +1.46 |
| 12 | -4.69 | +0.17 | +3.83 | +0.61 | +0.71 |
| 13 | -3.50 | +1.05 | +4.46 | +1.11 | -0.84 |
| 14 | -3.68 | +1.05 | +4.60 | +0.11 | -0.78 |
| 15 | -4.30 | +0.34 | +3.83 | +0.07 | +0.41 |
| 16 | -3.51 | +1.06 | +4.50 | +1.89 | -0.86 |
| 17 | -4.08 | +0.89 | +4.62 | +0.14 | -0.44 |
| 18 | -4.44 | +0.12 | +3.53 | +1.04 | +0.80 |
| 19 | -4.43 | +0.13 | +3.57 | +1.16 | +0.75 |
| 20 | -4.37 | +0.54 | +4.21 | +1.82 | +0.13 |
| 21 | -4.03 | +0.59 | +4.07 | +0.83 | -0.04 |
| 22 | -4.63 | +0.18 | +3.79 | +0.06 | +0.70 |
| 23 | -2.63 | +1.74 | +5.04 | +2.10 | -2.19 |
| 24 | -3.77 | +0.71 | +4.08 | +0.75 | -0.27 |
| 25 | -4.49 | +0.35 | +3.95 | +0.31 | +0.45 |
| 26 | -5.44 | -0.50 | +3.21 | +1.39 | +1.81 |
| 27 | -4.91 | -0.18 | +3.36 | +2.02 | +1.31 |
| 28 | -6.52 | -1.76 | +1.84 | +1.42 | +3.92 |
| 29 | -4.41 | +0.34 | +3.88 | +0.70 | +0.44 |
| 30 | -4.41 | +0.66 | +4.45 | +1.18 | -0.03 |

## Where the spread comes from

The spread was split by keeping the kit's mismatch in one group of `mixcore` devices at a time (`mm_ok=0` on every other device of the core, the trim DAC left drawn), over the same seeds at tt. With `mm_ok=0` the other devices take different values from the seed's stream, so each line is an independent sample of its group and the lines add only in the mean. The runs are in `build/work/trim/exp`.

| Group with mismatch | First cut, seeds 1 to 30 | Now | Seeds now |
|---|---|---|---|
| Gm pair (16 instances of Nx = 1) | 1.71% | 1.41% | 1 to 100 |
| tail reference npn13G2 | 1.17% | 0.70% | 1 to 100 |
| pmos side references, reference rppd, sinks with their rppd | 0.77% (sinks), 0.31% (pmos) | 0.51% | 1 to 100 |
| Gm degeneration, loads, base feed, quartets, replica | under 0.05% | | 1 to 30 |
| trim DAC alone | 0.00% | | 1 to 30 |

The Gm pair did not change, and its two figures differ by sampling alone (a sigma from 30 seeds is uncertain by about 13%). The Gm pair now sets most of the null's spread. Its eight Nx = 1 instances a side leave about 1.3 mV of offset, which the 0.59 transfer of the degeneration turns into about 1.4% on the DAC's scale. A null sigma of 1.5% or less therefore needs more than the tails: even ideal tails would leave 1.41%. Doubling the Gm instances to 16 a side would bring the Gm's share to about 1.0% and the null to about 1.3%, at twice the Gm's collector and substrate capacitance.

The pmos side references draw their threshold from the kit with a sigma that scales with the inverse square root of the total gate area, so splitting each into four devices does not reduce their share. Only a longer or larger device does, which would need the shared PREF diode and the Gm base replica changed with it.

## What this means for R3

All 100 nulls lie well inside the DAC's -7% to +7%, so the design review's R3 failing case does not occur at tt.

A balanced Gm DC current does not make the IM2 small. How far the code moves the baseband IM2, and how much of it comes from the Gm, is in the note "IM2 budget and the trim's reach" and the note "IM2 trim lever".
