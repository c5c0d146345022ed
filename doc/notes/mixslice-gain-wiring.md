# The drawn slice lost 1.1 dB of gain to its wiring

With its first layout, the extracted slice gave 1.10 dB less conversion gain than the schematic at tt (8.68 against 9.77 dB). No device caused it. The extracted resistors, MIMs and HBTs have the schematic's sizes, and the pmos differ only in their split into single fingers (the replica's 85.95u against 86u). Without any extracted capacitance the slice gives 9.92 dB, and 9.88 dB with the 15 fF estimate back on each LO line. The loss is wiring capacitance, most of it on the tail bases, the Gm bases and the LO lines. The paired tracks of TA/TB, GA/GB and the LO lines ran side by side over whole rows and coupled by 51, 12 and 22 to 25 fF, which the antiphase swing doubles. The tracks of every pair also ran out to trunks at the slice's edge, up to 60 um past the rows they serve. The wiring on the Gm bases costs gain because it divides the RF against the 1 pF coupling capacitor.

The fix is in `layout/mixslice.py`. The members of a pair now have an empty track between them, which cuts their coupling to a third (TA/TB 19 fF, L0/L180 8.8 fF, GA/GB 4.6 fF). A pair whose channels lie between narrow rows (the LO lines, GA/GB, CA/CB and the outputs) takes its trunks 2 um outside those rows. The slice then gives 9.10 dB, 0.67 dB under the schematic. What remains is mostly the ground capacitance of GA/GB (22 fF), TA/TB (61 to 63 fF) and the LO lines (14 to 22 fF), which was not reduced further. `make core` still passes, with the slice 11 um taller.

The bench is `core_tt.sp` with one `mixslice` at code 4 in place of the core and fixed trim currents, a -30 dBm tone at 2.45 GHz, so the output is at 10 MHz, and 0.3 us of trapezoidal integration at 10 ps. Each figure below removes every extracted capacitance that touches the named nets from the first layout's netlist (runs under `/work/exp/slice/work/runs`, outside the repository).

| Nets stripped | Gain at tt (dB) | Recovered (dB) | Run |
|---|---|---|---|
| none (first layout) | 8.68 | | `ext` |
| TA, TB | 9.22 | 0.54 | `strip_tail` |
| RFP, RFN, GA, GB | 9.12 | 0.44 | `strip_rf` |
| L0, L90, L180, L270 | 9.00 | 0.32 | `strip_lo` |
| CA, CB | 8.74 | 0.06 | `strip_coll` |
| OUTP, OUTN | 8.68 | 0.00 | `strip_out` |
| EA, EB | 8.61 | -0.07 | `strip_emit` |
| all | 9.92 | 1.24 | `nocap` |

Within the groups, the TA to TB coupling alone is worth 0.23 dB (`drop_tatb`) and the TA and TB ground capacitance 0.12 dB (`drop_tagnd`). GA/GB to ground is worth 0.22 dB (`drop_gagnd`) and GA to GB 0.18 dB (`drop_gagb`). The couplings among the LO lines are worth 0.24 dB (`drop_lolo`) and their ground capacitance 0.12 dB (`drop_logndonly`). The TA and TB loss was not broken down further. The likely path is the sinks' collector-base capacitance, which puts the RF of EA and EB on the tail bases, so a load there changes the RF current that the sinks take from the Gm emitters.

The schematic slice at 9.77 dB and the extracted netlist without capacitance but with 15 fF on each LO line at 9.88 dB differ by 0.10 dB with the same devices and bias (5.728 mA in both). This was not traced.

In the whole IP, with `hmix_top` built from two extracted slices of the fixed layout and, in these runs, without any estimated load on the LO lines and trim nets (`signoff sim signoff/hmix.toml top`, and `phase` with `--samples 0`):

| Figure | Schematic, tt | Extracted, tt | Schematic, ff_hot | Extracted, ff_hot |
|---|---|---|---|---|
| Gain I / Q (dB) | 9.46 / 9.51 | 8.79 / 8.83 | 8.05 / 8.03 | 7.33 / 7.30 |
| IIP3 I / Q (dBm) | -3.94 / -4.02 | -3.61 / -3.46 | -4.09 / -4.36 | -3.63 / -3.94 |
| I minus Q phase (deg) | 90.12 | 90.19 | 92.36 | 92.12 |
| Supply current (mA) | 13.12 | 13.12 | 14.41 | 14.41 |
| Phase error, 2.40 to 2.48 GHz, nominal (deg) | 0.36 | 0.42 | 2.58 | 2.31 |
| Gain mismatch, 2.40 to 2.48 GHz, nominal (dB) | 0.053 | 0.043 | 0.026 | 0.016 |

The wiring costs 0.7 dB in the whole IP at both corners, and ff_hot keeps 1.3 dB over the 6 dB conversion gain row. The first layout gave 8.31 / 8.32 dB at tt in the same bench, so the fix recovers 0.5 dB of the 1.15 dB there. The mismatch samples of the phase bench were not run on the slices.

## IIP2 on the extracted slices

The whole sign-off was then started on two extracted slices, with 15 fF kept on each limiter output for the top-level route, which is not drawn yet (`.ci/run` on a clean clone of f12bbe7 with `hmix_top` built from the slices and the `mixslice` cell given its layout key, a change that was not kept; the run was stopped once the `iip2` bench had refused three points). The `top` runs above already hold the gain rows, but the IM2 did not hold. On the schematic the untrimmed shift at code 4 and tt spans +4.9 to +10.7 uV on I and -14.8 to +16.8 uV on Q over samples 1 to 3, and the far-end slope is 6.04 to 6.07 dB (`signoff sim signoff/hmix.toml iip2 --corner tt` on f12bbe7). On the extracted slices:

| Point | Untrimmed I at code 4 (uV) | Untrimmed Q at code 4 (uV) | Codes I / Q | Slope at the far end, I / Q (dB) |
|---|---|---|---|---|
| tt, sample 1 | +21.4 | -41.1 | 1 / 0 | 5.95 / 5.23 |
| tt, sample 2 | +10.5 | -18.4 | 2 / 1 | not reached |
| tt, sample 3 | -6.9 | -16.7 | 5 / 2 | 6.08 / 4.75 |
| ss_cold, sample 2 (held at the 27 C shifts +12.9 and -18.0) | +9.0 | -15.6 | 2 / 1 | 5.37 / 4.97 |

The Q shift sits 17 to 41 uV below zero on every sample, while the I shift stays within the schematic's spread. At the far end of the code range (code 7) the Q shift reached -46 to -67 uV, and it grew by only 4.8 to 5.4 dB from -30 to -27 dBm instead of 6 dB, so the bench refused the reading at the three points that had finished. Both slices are the same layout, and a fault inside the slice would move the I and Q shifts by opposite amounts, because the Q outputs are crossed at the top level. Only the Q shift moved, and the Q slice sees the LO phases P2 and P4, so the likely cause is the extracted coupling between the LO lines and the RF and Gm nets, which mixes differently at each channel's LO phase. L0 also carries 8 fF more to ground than L180. The cause was traced later, and it was neither coupling nor the circuit's IM2. On the extracted slices the shift had not settled in the bench's window, because the DAC's level shifters charged their drawn wiring slowly at the start of each run (see the note "The IM2 shift on the extracted slices had not settled"). That is fixed, but the whole sign-off on the extracted slices takes about four times the CPU time of the schematic, so the models configuration still simulates the schematic core.
