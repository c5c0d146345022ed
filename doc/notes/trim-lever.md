# IM2 trim lever

Each core's trim DAC moves its two tail currents apart by 1% of their sum for each unit of code (code n gives side A n units and side B 7 - n). With split tails the Gm's second-order current is purely differential, and without a designed offset it reaches baseband only through the random DC part of the quartets' switching, so the code had no designed reach (the note "IM2 budget and the trim's reach"). The lever gives both quartets of every core a designed switching offset d0 of one sign. The Gm's second-order current, which the code sets, then reaches the output through 2 d0 and the load, and the code moves the shift by K uV for each 1% of tail imbalance on every core.

## Design

The offset is a common-mode step between the 0/180 and the 90/270 quartet bases, set by one parameter of the limiter. Limiters 1 and 3 drive the L0/L180 and L90/L270 lines of the I core, and limiters 4 and 2 those of the Q core. The offset is raised on limiter 1 (P1) in the I core and on limiter 4 (P4) in the Q core, because the bridges move each core's own 90 degrees in opposite senses and the offset turns that into phase (the note "I/Q phase error on fast dies at 2.7 V and -40 C"). Both raised limiters drive their slice's L0/L180 lines, the heavier pair of the drawn slice, which keeps the Q core's IM2 null at the middle of the code range as I's (the note "Q channel's IM2 null below the middle of the code range"):

| Instance | Lines | multiplier_length | LO_CM at 2.5 V, tt |
|---|---|---|---|
| xlim1 | L0 and L180 of the I core | 29.8u | about 1.81 V |
| xlim4 | L0 and L180 of the Q core | 30.4u | about 1.81 V |
| xlim2, xlim3 | L90 and L270 of the Q core and of the I core | 24.4u | about 1.77 V |

The raised lines sit about 40 mV above the other pair at tt, and 44 mV in the Q core, whose LO is the smaller. Until that note, both cores had their 0/180 lines raised, and the sections below were made so. The first sizing, 31.8u and 22.4u, gave 70 mV at tt, 70 to 77 mV at ss_cold and 63 to 68 mV at ff_hot, and the sections below that name 70 mV were made with it. The mean LO_CM is that of the default limiter, so the headroom of each half moves by half the offset. the note "LO limiter" has the common mode against supply and the note "Mixer core" the headroom at the corners.

The random tail imbalance is magnified by the offset exactly as the code is, so the tails were matched before the offset was sized. The references and sinks of both sides are now built from four and twelve separate npn13G2 instances, each on its own rppd, and the spread of the Gm-balance null on the DAC's scale fell from 2.54% to 1.72% (100 seeds at tt). The Gm pair alone gives 1.41% of that, so the 1.5% that the budget asks for is not reached (see the note "Gm offset against the trim range" and the failure note on the null).

## Bench

`benches/blocks/core_trim.py` runs one `mixcore` with its own `trimdac` at the code under test, driven by two `limiter` cells at the lengths that `cells/hmix_top.sp` gives xlim1 and xlim3. The settings follow `core_tt.sp`:

| Item | Setting |
|---|---|
| LO | 1.22 GHz, 0.1 V a side at VCC - 0.3 V through 1.5 kohm, the 90/270 limiter 90 degrees behind |
| LO wiring | 15 fF on each quartet base line |
| RF | one -30 dBm tone at 2.46 GHz from 100 ohm, on from t = 0, so the beat is at 20 MHz |
| Load | 10 kohm in parallel with 2 pF, differential |
| Code pins | DC at 0 or VDDL |
| Integration | trapezoidal, reltol 1e-3, trtol 1e6, fixed 10 ps step to 150 ns |

Each code is a pair of runs, one with the tone and one without, on the same fixed grid. The bench stops if the two runs of a pair do not take the same points (15,008 in every pair of the runs below). The shift is the mean of the toned minus the untoned differential output over the whole 50 ns beat period from 50 to 100 ns. The bench also takes the mean from 100 to 150 ns and reports every pair where the two differ by more than 1 uV. The beat amplitude is a least-squares fit at 20 and 40 MHz to the difference from 50 to 150 ns, and the DC output is the untoned mean from 50 to 100 ns. IIP2 is P_in + 20 log10(A_fund / (2 |shift|)) with P_in = -30 dBm.

Run the nominal set (codes 0, 4 and 7 without mismatch, and code 4 with both limiters at the default length for the gain cost) with

    python3 benches/blocks/core_trim.py --condition tt

and the seed record with

    python3 benches/blocks/core_trim.py --seeds 30 --step 12.04

The record runs codes 4, 0 and 7 at tt on every seed. The held code is the one nearest 4 - shift4 / step, with the designed step of 12.04 uV per code. It is run at tt when it is not 0, 4 or 7, and at ss_cold and ff_hot on every seed (or on the first `--corner-seeds`). `--jobs` sets how many ngspice processes run at once (at most 3). The bench exits non-zero when a run fails or a later window disagrees.

## Sizing

Without mismatch (runs `build/work/trim/trim_nominal`, `trim_nominal_70`, `trim_nominal_ss_cold`, `trim_nominal_ff_hot` and `trim_nominal_5ps`, the first with `--lengths 31.4u,22.8u`):

| Lengths, corner | Offset at the bases | K (uV per %) | Step (uV per code) | Bow (uV) | Beat with / without offset (mV) | Gain cost (dB) | DC output at codes 0, 4, 7 (mV) |
|---|---|---|---|---|---|---|---|
| 31.4u / 22.8u, tt | 64 mV | 5.52 | 11.03 | 0.01 | 78.71 / 89.75 | -1.14 | +11.9, -1.7, -11.9 |
| 31.8u / 22.4u, tt | 70 mV | 6.02 | 12.04 | 0.02 | 76.56 / 89.75 | -1.38 | +13.1, -1.9, -13.1 |
| 31.8u / 22.4u, ss_cold | 73 mV | 5.99 | 11.97 | -0.13 | 89.05 / 102.34 | -1.21 | +14.1, -2.0, -14.1 |
| 31.8u / 22.4u, ff_hot | 65 mV | 6.10 | 12.19 | 0.01 | 65.85 / 78.16 | -1.49 | +12.2, -1.7, -12.2 |
| 31.8u / 22.4u, tt, 5 ps grid | 70 mV | 6.05 | 12.11 | -0.03 | 76.60 / 89.75 | -1.38 | +13.1, -1.9, -13.1 |

The second row was the first design. It was later reduced to 40 mV (see below). The shift rises with the code on OUTP - OUTN of the core, so in the whole IP the I channel's step is about +12 uV per code on BBIP - BBIN and the Q channel's about -12 uV per code on BBQP - BBQN, whose core outputs are crossed. The shift is linear in the code to within 0.2 uV, and K changes by under 2% between the corners. Without the offset the nominal shift is under 0.1 uV at every corner. Halving the grid to 5 ps (run `build/work/trim/trim_nominal_5ps`, 30,008 points a run) moved each shift by 0.2 to 0.4 uV and K by 0.5%, so the 10 ps grid is kept.

The DC output moves by 26.1 mV from code 0 to code 7 at tt. With the Gm imbalance moving by 8.2% of the 2.90 mA tails over the code range and 310 ohm of differential load on each side, that span gives d0 = 0.35, and cos(pi d0 / 2) predicts a gain cost of 1.40 dB, against the 1.38 dB measured. The design review's trial (30 mV, about 0.1 dB) underestimated the cost: a K of 6 uV per % costs about 1.4 dB at tt in this bench.

## Whole IP

The `top` bench with the lever in place (runs `build/work/trim/top_check` at tt, `build/work/trim/top_ss` at ss_cold and `build/work/trim/top_ff` at ff_hot), and copies of the ss_cold and ff_hot decks with every limiter at the default length (`build/work/trim/top_nooff_ss_cold`, `build/work/trim/top_nooff_ff_hot`):

| Corner | Gain I / Q (dB) | IIP3 I / Q (dBm) | I minus Q phase (deg) | Supply current (mA) |
|---|---|---|---|---|
| tt, with the offset | 8.25 / 8.32 | -4.00 / -3.78 | 89.99 | 13.12 |
| ss_cold, with the offset | 9.71 / 9.85 | -3.76 / -3.12 | 86.58 | 11.93 |
| ss_cold, no offset | 11.30 / 11.29 | -3.30 / -3.49 | 89.93 | |
| ff_hot, with the offset | 6.70 / 6.65 | -4.19 / -4.20 | 93.33 | 14.41 |
| ff_hot, no offset | 8.79 / 8.75 | -3.70 / -4.36 | 90.87 | |

At tt every row of `top` is met. The offset costs 1.4 to 1.6 dB of gain at ss_cold and 2.1 dB at ff_hot, which leaves 0.65 dB over the 6 dB row there. It also moves the I/Q phase by -3.4 degrees at ss_cold and +2.5 degrees at ff_hot, to 0.6 and 0.7 degree inside the 86 to 94 degree row. The phase error row with mismatch (at most 4 degrees, 1.84 degrees worst before) and the gain balance over the mismatch samples were not rerun, and they are likely to fail. See the failure note on the offset's cost.

## Offset reduced to 40 mV

At 70 mV the whole IP's I/Q phase error with mismatch reached 4.385 degrees at ff_hot (sample 3, against at most 4 degrees), and the I/Q gain balance over the mismatch samples reached 0.82 dB there (`signoff sim signoff/hmix.toml phase --corner ff_hot`, run `build/me/sim_phase_ff`). The offset puts the quartets on the slope of cos(pi d0 / 2), so the random common-mode differences between the four limiters (their VBE multipliers carry the kit's resistor and HBT draws) now move each core's gain and phase to first order. The limiters' multiplier lengths are therefore 29.8u (0/180) and 24.4u (90/270), about 40 mV between the line pairs, in `cells/hmix_top.sp`. The same benches on that change, in a copy of the project's cells (runs under `/work/snap7/build`, outside the repository):

| Figure | 70 mV | 40 mV | Run at 40 mV |
|---|---|---|---|
| Gain I / Q at ff_hot (dB) | 6.70 / 6.65 | 8.05 / 8.03 | `sim_top_ff` |
| I minus Q phase at ff_hot (deg) | 93.33 | 92.36 | `sim_top_ff` |
| Phase error at ff_hot, worst of samples 1 to 3 (deg) | 4.385 | 3.489 | `sim_phase_ff` |
| Gain balance at ff_hot, worst of samples 1 to 3 (dB) | 0.82 | 0.53 | `sim_phase_ff` |
| Step at tt, seed 1, I / Q (uV per code) | | +6.93 / -6.89 | `bench_tt` (the `iip2` bench) |

The step is the `iip2` bench's `STEP_UV` (6.9 uV per code, K of about 3.45 uV per %). The code's reach, 7K + S, falls to about 46 uV, which covers about 2 sigma of the untrimmed spread that the record below implies at this offset (the random imbalance of 1.72% then adds about 6 uV rms to the quartets' 22 uV). The 30-seed record below was made at 70 mV and has not been repeated at 40 mV. The gain balance over the mismatch samples (0.53 dB) is still over the 0.3 dB of the gain mismatch row, which it does not gate, and R13's 3-sigma budget is not closed. Both are listed in `signoff/pending`.

## Record on 30 seeds at 70 mV

`python3 benches/blocks/core_trim.py --seeds 30 --step 12.04 --jobs 2` ran seeds 1 to 30 of the I core's arrangement (run `build/work/trim/core_trim_30`, log `build/work/trim/core_trim_30.txt`). Every seed has codes 0, 4 and 7 at tt and the held code at tt, ss_cold (ss, 2.3 V, -40 C, passives and HBTs at their worst, VDDL 1.08 V) and ff_hot (ff, 2.7 V, 85 C, at their best, VDDL 1.32 V). All 167 pairs ran and took 15,008 points each. In one pair (ss_cold, seed 7, code 2) the later window differs by 1.03 uV, just over the bench's 1 uV, so the bench exited non-zero. The held code is placed from the code-4 shift with the designed step alone, and no neighbour was tried.

| Figure over 30 seeds | Mean | Sigma | Least | Largest |
|---|---|---|---|---|
| Step (uV per code) | 12.12 | 2.04 | 9.45 | 16.82 |
| K (uV per %) | 6.06 | 1.02 | 4.73 | 8.41 |
| Bow of code 4 from the 0 to 7 line (uV) | +0.07 | 0.54 | -0.80 | +1.50 |
| Untrimmed shift at code 4 (uV) | +4.8 | 24.3 | -64.7 | +46.3 |
| Beat at code 4, tt (mV) | 76.4 | 4.0 | | |
| Untoned DC output at code 0, tt (mV) | +13.2 | 8.2 | -2.3 | +35.4 |
| Untoned DC output at code 4, tt (mV) | -1.6 | 7.6 | -15.5 | +18.5 |
| Untoned DC output at code 7, tt (mV) | -12.8 | 7.6 | -26.2 | +5.8 |

| Condition, held code | Trimmable to +35 dBm | Trimmable to +45 dBm | Worst IIP2 (dBm) | Shift rms (uV) |
|---|---|---|---|---|
| tt | 29 of 30 | 23 of 30 | 33.4 | 7.1 |
| ss_cold | 30 of 30 | 25 of 30 | 37.5 | 7.2 |
| ff_hot | 29 of 30 | 15 of 30 | 32.2 | 7.9 |

| Seed | Code 0 (uV) | Code 4 (uV) | Code 7 (uV) | Step (uV) | Bow (uV) | Held code | Shift tt / ss_cold / ff_hot (uV) | IIP2 tt / ss_cold / ff_hot (dBm) |
|---|---|---|---|---|---|---|---|---|
| 1 | -10.2 | +32.9 | +65.7 | +10.84 | -0.29 | 1 | +0.7 / -4.2 / +3.5 | 65.5 / 50.8 / 49.7 |
| 2 | -82.1 | -32.7 | +2.8 | +12.12 | +0.85 | 7 | +2.8 / +3.7 / +8.4 | 52.8 / 51.6 / 41.9 |
| 3 | -53.0 | -2.4 | +36.2 | +12.74 | -0.35 | 4 | -2.4 / -0.0 / -6.4 | 54.2 / 97.1 / 44.2 |
| 4 | -40.2 | +5.1 | +38.5 | +11.25 | +0.27 | 4 | +5.1 / +3.9 / +7.4 | 47.7 / 51.3 / 43.1 |
| 5 | -28.3 | +28.7 | +72.2 | +14.35 | -0.46 | 2 | +0.4 / -3.2 / +0.2 | 68.4 / 52.4 / 73.2 |
| 6 | -50.0 | +3.4 | +43.7 | +13.38 | -0.17 | 4 | +3.4 / +5.1 / -1.1 | 50.8 / 48.5 / 58.9 |
| 7 | -27.8 | +19.9 | +55.3 | +11.87 | +0.18 | 2 | -4.0 / -7.8 / +1.5 | 49.9 / 45.3 / 57.0 |
| 8 | -30.9 | +9.5 | +39.8 | +10.10 | -0.01 | 3 | -0.6 / -4.8 / +5.1 | 66.7 / 49.6 / 46.6 |
| 9 | -45.0 | -4.1 | +26.4 | +10.19 | +0.15 | 4 | -4.1 / -1.6 / -5.8 | 49.9 / 59.6 / 45.6 |
| 10 | -51.2 | -11.3 | +18.1 | +9.91 | +0.29 | 5 | -1.7 / +0.1 / -1.4 | 57.6 / 87.8 / 58.2 |
| 11 | -46.3 | +10.5 | +53.0 | +14.18 | +0.03 | 3 | -3.6 / -6.9 / +1.2 | 50.0 / 45.8 / 58.1 |
| 12 | -23.3 | +17.5 | +48.4 | +10.25 | -0.21 | 3 | +7.6 / +7.9 / +5.8 | 44.4 / 45.5 / 45.4 |
| 13 | -44.0 | +5.8 | +42.5 | +12.36 | +0.40 | 4 | +5.8 / +6.7 / +7.0 | 46.2 / 46.3 / 43.3 |
| 14 | -40.4 | +8.4 | +45.0 | +12.20 | +0.00 | 3 | -3.8 / -1.5 / -6.7 | 50.2 / 59.3 / 43.8 |
| 15 | -21.1 | +31.1 | +70.7 | +13.11 | -0.26 | 1 | -8.0 / -12.3 / -4.6 | 43.2 / 40.9 / 46.8 |
| 16 | +5.3 | +46.3 | +78.0 | +10.38 | -0.57 | 0 | +5.3 / -0.2 / +6.2 | 47.4 / 79.0 / 44.8 |
| 17 | -106.0 | -37.6 | +11.8 | +16.82 | +1.06 | 7 | +11.8 / +16.9 / +12.2 | 39.1 / 37.4 / 37.4 |
| 18 | -34.8 | +8.8 | +40.7 | +10.78 | +0.46 | 3 | -2.5 / -3.4 / +0.2 | 53.7 / 52.5 / 74.2 |
| 19 | -65.3 | -0.8 | +46.4 | +15.95 | +0.68 | 4 | -0.8 / -4.4 / +6.5 | 62.9 / 49.3 / 43.2 |
| 20 | -30.4 | +18.7 | +55.7 | +12.29 | -0.09 | 2 | -5.7 / -8.6 / -3.6 | 46.3 / 44.0 / 49.0 |
| 21 | -58.5 | -17.9 | +12.9 | +10.20 | -0.22 | 5 | -7.4 / -2.2 / -12.7 | 44.8 / 56.8 / 38.8 |
| 22 | -58.8 | -14.9 | +16.9 | +10.82 | +0.61 | 5 | -4.5 / -1.9 / -3.7 | 48.9 / 57.8 / 49.3 |
| 23 | -32.5 | +8.7 | +40.0 | +10.36 | -0.23 | 3 | -1.3 / -1.2 / -1.7 | 59.6 / 61.6 / 56.1 |
| 24 | -51.4 | -13.5 | +14.7 | +9.45 | +0.15 | 5 | -4.1 / -0.4 / -6.8 | 49.9 / 70.7 / 44.3 |
| 25 | -46.5 | -3.1 | +29.7 | +10.88 | -0.12 | 4 | -3.1 / -0.0 / -7.3 | 52.2 / 97.2 / 43.3 |
| 26 | -54.0 | -3.7 | +33.1 | +12.46 | +0.54 | 4 | -3.7 / -3.9 / -1.0 | 50.2 / 51.0 / 60.4 |
| 27 | +0.9 | +38.8 | +68.6 | +9.66 | -0.80 | 1 | +10.5 / +6.5 / +10.2 | 41.7 / 47.0 / 40.6 |
| 28 | -14.2 | +45.2 | +91.1 | +15.04 | -0.71 | 0 | -14.2 / -18.0 / -14.4 | 38.2 / 37.6 / 36.7 |
| 29 | -121.5 | -64.7 | -24.7 | +13.83 | +1.50 | 7 | -24.7 / -16.8 / -24.1 | 33.4 / 38.1 / 32.2 |
| 30 | -50.9 | +11.7 | +59.9 | +15.82 | -0.69 | 3 | -3.3 / -1.9 / -8.0 | 50.1 / 56.2 / 41.1 |

The shift is linear in the code on every seed (bow at most 1.5 uV), so the three codes at tt describe a core. The step, though, spreads by 17% around its design value (1.0 uV per % in K). On seeds 12, 15, 17, 21, 27 and 28 the designed step put the held code one step from the best one. Each seed's own line through its three codes puts the neighbour toward which the shift points at 47 dBm or more on all six, and 29 of the 30 cores at +45 dBm or better at tt, so a confirmation with one neighbour, as the architecture asks, is worth its pair of runs. These are interpolated figures, not runs.

Seed 29 cannot be trimmed. Its untrimmed shift of -64.7 uV lies beyond the 3.5 steps of reach that code 7 gives, and even code 7 leaves -24.7 uV (33.4 dBm). The untrimmed spread of 24.3 uV is larger than the 17 to 18 uV the budget assumed, because the offset turns the random imbalance (1.7% on the DAC's scale) into about 10 uV of shift as well, and at 6 uV per % the code's reach of 7K + S (about 64 uV) covers 2.6 sigma of it.

The held code drifts little to the corners. The shift rms at the held code grows from 7.1 uV at tt to 7.2 uV at ss_cold and 7.9 uV at ff_hot, and the core that falls under +35 dBm at ff_hot is seed 29 again. At ff_hot half of the cores stay at +45 dBm or better, at ss_cold 25 of 30.
