# Raising K from the Gm stage

At the 40 mV LO offset the trim code moves the shift by K = 3.4 uV per % of tail imbalance, and the reach 7K + S covers about 2 sigma of the untrimmed spread (the note "IM2 trim lever", section "Offset reduced to 40 mV"). The note "The LO offset costs more gain and phase than planned" names the other way to a larger K: a larger second-order Gm current for each % of tail imbalance, with the offset unchanged. This note records that attempt on the Gm stage of `mixcore`. It does not close the budget, and `mixcore` is unchanged.

## What sets K in the Gm stage

With split tails the Gm's second-order current is differential and proportional to the imbalance of the two Gm collector currents. Two factors of the Gm stage set how much of it each % of tail imbalance gives:

- the share of the tail imbalance that reaches the collectors, RE / (RE + 2 re + 2 RB / beta), with RE the degeneration, re = VT / IC and RB the 5 kohm base feed (0.59 at present),
- the second-order term of the degenerated pair for a given collector imbalance, which falls steeply with the loop resistance RE + 2 re.

A smaller RE therefore raises K and the gain together. A smaller RB raises the share and shortens the baseband loop of the second-order current, with little change of the gain at 2.4 GHz. Note that the Gm pair's own random offset falls on the DAC's scale in inverse proportion to RE, so a smaller RE also widens s_t, the random imbalance that the code range must cover.

## Variants and benches

Every variant keeps the tails, the trim DAC and its scale, and the limiters at 29.8u and 24.4u. The degeneration segment is rppd 2u x 2.18u, which the kit gives 318 ohm with its contact ends, so the nominal 75 ohm of four segments is 79 ohm in simulation.

| Variant | Change in `mixcore` | RE in simulation |
|---|---|---|
| present | four segments | 79 ohm |
| 100 ohm | three segments | 106 ohm |
| 60 ohm | five segments | 64 ohm |
| 50 ohm | six segments | 53 ohm |
| 50 ohm, short | four segments of 1.36u | 53 ohm |
| 37.5 ohm | eight segments | 40 ohm |
| base feed | RB of 1.25 kohm (rppd 1u x 4.57u) instead of 5 kohm, RE as present | 79 ohm |

The short form of the 50 ohm variant keeps the number and order of the core's devices, so the kit draws the same mismatch on every other device of a seed and its seed record pairs with that of the present core. The base feed variant pairs in the same way.

K, the step, the bow, the beat and the gain cost of the offset come from `benches/blocks/core_trim.py` without mismatch (codes 0, 4 and 7, and code 4 with both limiters at 27.1u). No block IIP3 bench exists, so a copy of `benches/blocks/core_headroom.sp` with a fold of the output at 3 MHz was run in its place. The two tones at 2.441 and 2.442 GHz put their third-order product at 3 MHz, and IIP3 is P_in + 20 log10(A_1MHz / A_3MHz) / 2 with P_in = -20 dBm a tone. At that level the core is near compression, so the figure is a proxy for comparing variants and not the IIP3 row. The runs are under `/work/exp/lever/runs`, outside the repository, each variant on its own copy of the cells.

## Results without mismatch

| Variant, corner | K (uV per %) | Step (uV per code) | Bow (uV) | Beat with / without offset (mV) | Gain against present (dB) | Gain cost (dB) | DC output at codes 0, 7 (mV) |
|---|---|---|---|---|---|---|---|
| present, tt | 3.42 | 6.84 | +0.03 | 85.37 / 89.75 | 0 | -0.44 | +7.46, -7.46 |
| present, ff_hot | 3.53 | 7.06 | +0.04 | 74.01 / 78.16 | 0 | -0.47 | +6.97, -6.97 |
| 100 ohm, tt | 2.45 | 4.91 | +0.01 | 75.37 / 79.24 | -1.08 | -0.44 | +8.34, -8.34 |
| 100 ohm, ff_hot | 2.61 | 5.21 | +0.04 | 65.80 / 69.49 | -1.02 | -0.47 | +7.83, -7.83 |
| 60 ohm, tt | 4.28 | 8.57 | +0.03 | 93.78 / 98.60 | +0.82 | -0.44 | +6.76, -6.76 |
| 60 ohm, ff_hot | 4.31 | 8.62 | +0.04 | 80.78 / 85.31 | +0.76 | -0.47 | +6.28, -6.28 |
| 50 ohm, tt | 5.01 | 10.03 | +0.01 | 100.96 / 106.14 | +1.46 | -0.44 | +6.17, -6.17 |
| 50 ohm, ff_hot | 4.94 | 9.89 | +0.02 | 86.47 / 91.31 | +1.35 | -0.47 | +5.71, -5.71 |
| 50 ohm short, tt | 5.02 | 10.04 | +0.01 | 101.03 / 106.22 | +1.47 | -0.44 | +6.17, -6.17 |
| 37.5 ohm, tt | 6.11 | 12.21 | -0.01 | 112.51 / 118.29 | +2.40 | -0.44 | +5.26, -5.26 |
| 37.5 ohm, ff_hot | 5.83 | 11.65 | +0.02 | 95.45 / 100.80 | +2.21 | -0.47 | +4.84, -4.84 |
| base feed, tt | 3.79 | 7.57 | +0.03 | 83.02 / 87.29 | -0.24 | -0.44 | +8.04, -8.04 |
| base feed, ff_hot | 3.74 | 7.47 | +0.06 | 71.78 / 75.80 | -0.27 | -0.47 | +7.36, -7.36 |

Over the degeneration variants K grows about as the square of the gain (exponent 2.3 to 2.7), and the gain cost of the offset stays at 0.44 dB at tt and 0.47 dB at ff_hot, because it depends on the LO offset alone. The DC span between codes 0 and 7 shrinks as RE falls, since less of the tail imbalance reaches the collectors. The base feed raises K by 11% for 0.24 dB of gain.

| Variant, corner | Gain, two tones (dB) | IIP3 proxy (dBm) | Quartet CB forward (V) | Gm CB forward (V) | Least tail sink VCE (V) |
|---|---|---|---|---|---|
| present, tt | 9.09 | -5.05 | 0.31 | 0.08 | 0.20 |
| present, ff_hot | 7.81 | -5.07 | 0.13 | -0.17 | 0.19 |
| 100 ohm, tt | 8.25 | -3.39 | 0.29 | 0.08 | 0.20 |
| 100 ohm, ff_hot | 7.02 | -3.57 | 0.11 | -0.17 | 0.19 |
| 60 ohm, tt | 9.66 | -6.25 | 0.33 | 0.08 | 0.21 |
| 60 ohm, ff_hot | 8.35 | -6.14 | 0.15 | -0.17 | 0.19 |
| 50 ohm, tt | 10.08 | -7.12 | 0.34 | 0.09 | 0.21 |
| 50 ohm, ff_hot | 8.75 | -6.92 | 0.16 | -0.17 | 0.20 |
| 37.5 ohm, tt | 10.63 | -8.30 | 0.36 | 0.09 | 0.21 |
| 37.5 ohm, ff_hot | 9.27 | -7.96 | 0.18 | -0.17 | 0.20 |
| base feed, tt | 9.13 | -4.76 | 0.30 | 0.09 | 0.21 |
| base feed, ff_hot | 7.86 | -4.77 | 0.13 | -0.17 | 0.20 |

The proxy loses about 2 dB at 50 ohm and 3 dB at 37.5 ohm. The quartet forward bias grows with the baseband swing, and at 37.5 ohm it passes the 0.35 V row already at tt. The whole IP was not run with any variant.

## Seed record

The present core, the short 50 ohm variant and the base feed variant ran seeds 1 to 10 at tt with codes 0, 4 and 7 and the held code (`--seeds 10 --corner-seeds 0`, with `--step 6.84`, `--step 10.03` and `--step 7.57`). Every pair took 15,008 points and no later window differed by more than 1 uV.

| Seed | Present, codes 0 / 4 / 7 (uV) | Present, step (uV) | 50 ohm, codes 0 / 4 / 7 (uV) | 50 ohm, step (uV) |
|---|---|---|---|---|
| 1 | +1.1 / +24.5 / +42.8 | 5.96 | +5.1 / +39.0 / +65.2 | 8.59 |
| 2 | -63.4 / -34.9 / -15.3 | 6.87 | -87.2 / -46.6 / -17.9 | 9.90 |
| 3 | -27.8 / +1.3 / +23.7 | 7.36 | -42.8 / -0.8 / +31.3 | 10.58 |
| 4 | -23.4 / +0.6 / +18.2 | 5.94 | -32.7 / +2.9 / +29.2 | 8.84 |
| 5 | -8.9 / +25.8 / +52.5 | 8.76 | -13.2 / +36.4 / +74.3 | 12.50 |
| 6 | -24.9 / +6.8 / +31.2 | 8.02 | -41.3 / +4.9 / +40.1 | 11.63 |
| 7 | -18.6 / +8.3 / +28.0 | 6.65 | -21.8 / +17.1 / +45.8 | 9.67 |
| 8 | -19.4 / +1.6 / +17.2 | 5.24 | -21.7 / +9.1 / +31.9 | 7.65 |
| 9 | -26.7 / -5.1 / +10.6 | 5.33 | -39.7 / -8.8 / +13.9 | 7.66 |
| 10 | -34.0 / -13.1 / +1.9 | 5.13 | -51.1 / -20.0 / +2.7 | 7.69 |

| Figure over seeds 1 to 10 | Present | 50 ohm | Base feed |
|---|---|---|---|
| Step, mean and sigma (uV per code) | 6.53, 1.24 | 9.47, 1.71 | 7.19, 1.34 |
| Untrimmed shift at code 4, mean and sigma (uV) | +1.6, 17.6 | +3.3, 25.4 | +2.1, 16.9 |
| Trimmable to +35 dBm at tt, held code | 10 of 10 | 10 of 10 | 10 of 10 |
| Trimmable to +45 dBm at tt, held code | 8 of 10 | 8 of 10 | 9 of 10 |
| Worst IIP2 at the held code (dBm) | 38.9 | 39.0 | 42.0 |

On the five seeds with the largest untrimmed shift (1, 2, 5, 7 and 10) the 50 ohm core's shift is 1.3 to 2.1 times that of the present core, about as K grows (1.47). `benches/blocks/core_gm_offset.py` on the 50 ohm variant (seeds 1 to 30) gives a null sigma of 2.37%, against 1.67% for the present core on the same seeds (the note "Gm offset against the trim range"), so s_t grows from 1.72% to about 2.44% as predicted. With those figures the quartets' own IM2 grows from about 16.5 uV to 22.2 uV rms on these seeds, close to the square of the gain ratio (1.40). The base feed leaves the spread where it was (16.9 uV, s_q about 15.6 uV). The base feed variant's Gm null spread was not run, and it is taken as that of the present core.

## Coverage

S is the +35 dBm shift at each core's gain, 24.0 uV for the present core, 28.4 uV at 50 ohm and 23.3 uV with the base feed.

| Variant | K at tt (uV per %) | s_t (%) | Coverage, s_q = 22 uV | Coverage on seeds 1 to 10 | Ceiling 7 / s_t |
|---|---|---|---|---|---|
| present | 3.42 | 1.72 | 2.1 | 2.7 | 4.1 |
| 50 ohm | 5.02 | 2.44 | 2.5 | 2.5 | 2.9 |
| base feed | 3.79 | 1.72 | 2.2 | 2.9 | 4.1 |

On the same seeds the 50 ohm core covers less of its spread than the present one, because its spread grows with K. Even an unbounded K could not give it 3 sigma, since the fixed -7% to +7% range is only 2.9 of its s_t. A lower RE is therefore no route to the budget, and it costs IIP3. The base feed is the one change that raises K without widening s_t or raising the gain. Its 11% moves the budget's coverage from 2.1 to 2.2 sigma (2.7 to 2.9 on the ten seeds, whose spread is below the budget's), while 3 sigma at the present gain and s_t needs K of about 7.5 uV per %. The base feed's cost in noise figure was not run. The budget's 3 sigma stays open, and the choices are those of the note "The LO offset costs more gain and phase than planned".
