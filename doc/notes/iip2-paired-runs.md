# IIP2 bench on paired runs

The `iip2` bench reads the baseband DC shift under one -30 dBm tone at 2.46 GHz. At +35 dBm that shift is
about 23 uV on outputs that sit near 2 V, so the bench must resolve about 1 uV. The first cut took its
untoned reference from an earlier segment of the same run, at reltol 1e-5 with adaptive steps. Its slope
check failed in 8 of 9 points, because the IP still drifts after its operating point and because adaptive
steps differ between segments, so their integration errors do not cancel.

## How the bench measures now

Every figure comes from a pair of runs: one with the tone and one without it, with identical decks except
for the tone's amplitude, on one fixed time grid. The grid is fixed by `.tran 10p STOP 0 10p` with
`trtol=1e6`, which keeps truncation-error control from cutting the step, at reltol 1e-3, where no step is cut
for convergence. `measure.paired_shift` refuses a pair whose runs took different time points, and takes the
mean of the toned minus the untoned output over one whole 50 ns beat period. The LO, the code pins and the
tone start at t = 0, and every reading has a pair of its own: the window runs from 80 to 130 ns, and no run
steps its code or its tone level. At -40 C the shift takes well over 20 ns to follow either step (see the
third attempt below).

At each corner and sample the bench runs these pairs, the corner's pairs all at once:

| Pair | Conditions | Code and tone |
|---|---|---|
| `place` | 27 C, 2.5 V, the sample's process | code 4 at -30 dBm |
| `floor` | the corner | held code at -60 dBm |
| `held` | the corner | held code at -30 dBm |
| `mid` | the corner, not at tt, where `place` serves | code 4 at -30 dBm |
| `end`, `end_3db` | the corner | far end of the code range at -30 and -27 dBm |

The code is placed from the shift at code 4 and the designed step per code (`STEP_UV` in `hmix/iip2.py`,
from the one-core record in `trim-lever.md`). At tt the held code's run is the confirmation, and where its
shift exceeds 0.6 of a step the neighbour toward which the shift points is run and the better code kept.
At ss_cold and ff_hot the placed code is held without a confirming run, to save its CPU time. The bench
fails when a -60 dBm tone shifts the output by 10% or more of the +35 dBm shift (the floor), or when the
shift at the far end of the code range grows by other than 6 +- 0.5 dB from -30 to -27 dBm (the slope).

## Records

All runs below are seed 1 at tt, code 4, pairs on a 10 ps grid unless said otherwise. They were made on
copies of the project's cells, named after what they held, in folders outside the repository.

Cost. A 100 ns pair on the 10 ps grid took 10,011 time points in each run and 60 CPU-seconds a run, about
0.6 CPU-seconds a simulated nanosecond. On a 20 ps grid the toned run took 5,068 points and the untoned run
5,013, because Newton iterations cut the toned run's steps, so 20 ps cannot serve as a paired grid.

Settling with the first-cut cells. Over a 600 ns pair the shift read 13.37 uV (I) and 14.19 uV (Q) in the
window from 50 to 100 ns and 13.44 and 14.24 uV from 500 to 550 ns.

Settling with the designed switching offset and the rematched tails. From t = 0 the window from 40 to 90 ns
read 13.16 and 14.45 uV against 13.47 and 14.36 uV settled. After a step from code 4 to code 0 the shift
read -35.20, -33.87 and -34.03 uV (I) 20, 30 and 60 ns after the step. After a tone step from -30 to -27 dBm
it read -70.73, -68.22, -67.89 and -67.75 uV 10, 20, 30 and 60 ns after the step. The 40 ns and 20 ns
settling times above follow from these, and leave under 0.2 uV after a code step and about 0.5 uV after a
tone step, which the floor and slope checks allow for.

Test buffer low-pass. With the test buffer's input low-pass cut from 1 us to 50 ns (50 kohm, 1 pF) and
nothing else changed, the shift settled with a time constant of about 56 ns and read 1.99 uV (I) from 50 to
100 ns against 13.1 uV at 250 ns. A tone that starts at once drives a transient into each low-pass, and its
decaying current flows through the 330 ohm loads. See `testbuf-lowpass-normal-mode.md` for the fix.

Grid halving, on the cells with the designed offset and the 50 ns low-pass: the plan code 4 at -30 and
-60 dBm, then code 0 at -30 and -27 dBm, on 10 ps and 5 ps grids (30,024 and 60,025 points a run). The two
grids agreed within 0.22 uV on every segment of both channels (largest: Q, code 0, -27 dBm, 133.98 against
133.77 uV). The 10 ps grid therefore serves at tt.

The same halving at ss_cold and ff_hot, on the cells with the 70 mV offset and the low-pass bypass, with the
-60 dBm segment still after the -30 dBm one (33,024 and 66,025 points a run):

| Segment | ss_cold, 10 / 5 ps (uV) | ff_hot, 10 / 5 ps (uV) |
|---|---|---|
| code 4, -30 dBm, I / Q | 11.40 / 11.35, 10.62 / 11.44 | 15.07 / 15.23, 14.86 / 15.08 |
| code 4, -60 dBm, I / Q | 12.44 / 12.48, 4.63 / 4.67 | 1.70 / 1.69, -1.34 / -1.34 |
| code 0, -30 dBm, I / Q | -35.27 / -33.99, 53.77 / 53.77 | -33.57 / -33.63, 67.64 / 67.59 |
| code 0, -27 dBm, I / Q | -70.18 / -69.18, 103.26 / 102.43 | -67.89 / -67.86, 135.07 / 134.96 |

At ff_hot the grids agree within 0.23 uV. At ss_cold they differ by up to 1.3 uV, and the -60 dBm segment
reads 12.4 uV on I where the tone's own shift is about 0.01 uV, so at -40 C a reading 20 ns after the tone
steps down has not settled. A single segment from t = 0 settles at ss_cold as at tt (11.40 uV from 50 to
100 ns against 11.53 uV at 300 ns, a 600 ns pair). The bench therefore takes its floor first, from t = 0.

## Results in CI, second attempt

The CI run of commit 4156f0a gave at tt, on samples 1 to 3, 45.0 to 86.2 dBm after trim with floor ratios
of at most 0.001 and slopes of 5.90 to 6.21 dB. At ss_cold the slope check failed on I for samples 1 and 2
(5.27 and 5.16 dB), and the step between codes 2 and 4 read about twice the step between codes 4 and 7.
Both point at readings 40 ns after a code step that have not settled at -40 C. At ff_hot every sample
stopped on the pair check: the runs had the same number of points (42,034), but one breakpoint lay 2 fs
apart, and the check compared against the smallest interval of the grid. It now compares against the
median interval. The next attempt runs each code in a pair of its own from t = 0, which costs about as
much as the code steps do, and repeats the ss_cold halving with the floor first.

## Third attempt

The pair-per-code bench (code and tone steps still inside the held code's and the far end's runs) read the
same at ss_cold as the second attempt: on sample 1 the slope on I at code 7 was 5.27 dB against 5.27 dB
in CI, so the code steps were not the cause. Each tone level of the far end was then run in a pair of its
own from t = 0, on ss_cold sample 1 at codes 7/0 (runs in `/work/exp/slope/ss_cold_s1_70`, outside the
repository):

| Tone (dBm) | I on 10 ps (uV) | I on 5 ps (uV) | Q on 10 ps (uV) | Q on 5 ps (uV) |
|---|---|---|---|---|
| -36 | 7.087 | | 9.159 | |
| -33 | 14.364 | | 18.501 | |
| -30 | 28.827 | 28.722 | 36.865 | 36.880 |
| -27 | 58.369 | 58.066 | 74.074 | 74.098 |

The shift grows by 6.14, 6.05 and 6.13 dB over the three 3 dB steps on I, and the two grids agree within
0.3 uV, so the circuit's IM2 is square-law at -27 dBm and the 10 ps grid serves at ss_cold. The bench's
-27 dBm reading, taken 20 ns after the tone stepped up from -30 dBm, was 52.7 uV, about 10% short of
the settled 58.4 uV. A step of the tone level at -40 C therefore settles far slower than the 20 ns measured
at tt, and the held code's reading after the -60 dBm floor was short in the same way. Every reading now
has its own pair from t = 0, which costs one more 100 ns pair for each corner and sample than the runs
with tone steps did.

## Extracted slices

On the extracted slices the shift settles later, because the DAC's level shifters switch out of their undefined
start and their drawn wiring couples the swing into the core's bias (see the note "The IM2 shift on the
extracted slices had not settled"). With four-unit pull-ups in the level shifters, a 300 ns pair at tt, code 4,
no mismatch, read +4.6 / -5.5 uV (I / Q) from 50 ns, +3.6 / -3.3 uV from 80 ns and +3.9 / -3.5 uV from 150 ns
on. At ss_cold the schematic itself read +4.1 / -4.7 uV from 50 ns and +3.9 / -3.6 uV from 80 ns. The first
window therefore opens at 80 ns, and each pair takes 130 ns.
