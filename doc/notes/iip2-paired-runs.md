# IIP2 bench on paired runs

The `iip2` bench reads the baseband DC shift under one -30 dBm tone at 2.46 GHz. At +35 dBm that shift is
about 23 uV on outputs that sit near 2 V, so the bench must resolve about 1 uV. The first cut took its
untoned reference from an earlier segment of the same run, at reltol 1e-5 with adaptive steps. Its slope
check failed in 8 of 9 points, because the IP still drifts after its operating point and because adaptive
steps differ between segments, so their integration errors do not cancel.

## How the bench measures now

Every figure comes from a toned run and an untoned run with identical decks except for the tone's amplitude,
on one fixed time grid. The grid is fixed by `.tran 10p STOP 0 10p` with `trtol=1e6`, which keeps
truncation-error control from cutting the step, at reltol 1e-3, where no step is cut for convergence, and
every run uses the KLU solver (the bench stops if a run's log names another). `measure.paired_shift` refuses
a pair whose runs took different time points, and takes the mean of the toned minus the untoned output over
one whole 50 ns beat period. The LO, the code pins and the tone start at t = 0, and no run steps its code or
its tone level, because at -40 C the shift takes well over 20 ns to follow either step (see the third attempt
below). Every run is 90 ns long and its window runs from 40 to 90 ns.

A reading pairs a toned run with the untoned run of the same code, conditions and grid, so readings at one
code share that untoned run. Each run's folder is named after its conditions (`nominal` for 27 C and 2.5 V,
`corner` for the corner's own), its codes I and Q and its tone, for example `nominal_44_off` and
`corner_70_m27dbm`. At each corner and sample the bench makes these runs:

| Runs | Conditions | Code | Tone (dBm) | Used for |
|---|---|---|---|---|
| `nominal_44_*` | 27 C, 2.5 V, the sample's process | 4 / 4 | -30, none | placing the code |
| `nominal_<placed>_*` | 27 C, 2.5 V | placed | -30, none | confirming the code |
| `nominal_<neighbour>_*` | 27 C, 2.5 V | neighbour | -30, none | only where the placed code misses |
| `corner_44_*` | the corner | 4 / 4 | -30, none | IIP2 before trim |
| `corner_<held>_*` | the corner | held | -30, -60 (first sample), none | IIP2 after trim, floor |
| `corner_<far end>_*` | the corner, first sample | far end | -30, -27, -24 (only where -30 dBm reads under 20 uV), none | slope |

At tt the corner is 27 C and 2.5 V, so the runs at the corner and at 27 C are the same runs and are named
`nominal`. The code is placed from the shift at code 4 and the designed step per code (`STEP_UV` in
`hmix/iip2.py`, from the one-core record of the note on the trim lever). Where the placed code's shift at
27 C exceeds 0.6 of a step, the neighbour toward which the shift points is run and the better code kept,
at every process. The far end is the end of the code range farther from the held code. The bench fails when
a -60 dBm tone shifts the output by 10% or more of the +35 dBm shift (the floor), when the shift at the far
end is under 20 uV, or when it grows by other than 6 +- 0.5 dB from -30 to -27 dBm (the slope). Where the far
end reads under 20 uV at -30 dBm, the slope is read from -27 to -24 dBm, and the bench fails when the far end
is under 20 uV at -27 dBm. Slow dies at 2.3 V and 85 C need this, because their step is about 4.3 uV a code, so
the far end of a die whose null lies near the middle stays near 16 uV at -30 dBm. The floor and
the slope depend on the grid and the corner, not on the mismatch draw, so they run on the first sample of
each corner (sample 1 under sign-off, or no sample outside it), and the other samples print that they skipped
them. The bench prints the CPU seconds of all its ngspice runs (`cpu_s`) and their number (`runs`).

A row that reads no figure before trim can set the bench parameter `untrimmed = 0` in its `at` table, as
`iip2_ss_hot` does. Its points then run no `corner_44` pair and print no `iip2_untrimmed` figures, and the
step on the first sample is read from the held code to the far end. Points of one sign-off run also share
runs: each run leaves its folder's path under a digest of its whole deck (the project's files read in,
comment lines left out, the sequencer's image included) in `shared` beside the points, and a point whose deck
has the same digest reads that run's output and prints that it did (`shared_runs`). Sign-off empties the
folder of points before each run. The `iip2_ss_hot` points of samples 1 to 3 read their 27 C runs from the
`iip2` row's ss_cold points this way. In the CI run of commit 310ba9d, before the sharing, the `nominal_44`
runs of those six points were equal byte for byte. Sign-off writes the row's parameter into the header
(`.param untrimmed=0`), and the bench drops that line from its decks, because it would give the two rows'
decks different digests (it did in the CI run of commit 1a7ddab, which shared no run). `signoff sim
signoff/hmix.toml iip2 --corner ss_cold --samples 2` on commit db900e3 then ran the ss_cold points of samples 1
and 2 in 8 and 4 runs and read 4 runs each from the row's points of the same samples, and all four points
printed the same figures as that CI run (after trim on I / Q, 84.656 / 56.340 and 49.583 / 51.336 dBm at
ss_cold, 56.969 / 48.524 and 47.380 / 50.466 dBm at 85 C).

A row can also name one mismatch sample with the bench parameter `draw = N`, as `iip2_ss_hot_draw12` does
with sample 12, which the Q channel once missed at 2.3 V and 85 C. Sign-off runs the samples of a row from 1
up, so a row of twelve samples costs twelve points, and samples 4 to 11 have no other row to share their
runs at 27 C with. The row's point has no mismatch of sign-off's own, and `deck.header` turns its header into
that of sign-off's sample N: the kit's MOS, resistor, capacitor and HBT sections take their `_mismatch`
suffix and `.option seed` becomes N, which is all that sign-off's header of sample 12 differs by
(`tests/cases/headers`). A header that already holds mismatch is refused, so a row with samples cannot name
a draw. The bench takes N as its sample, so it runs no floor or slope there, and drops `.param draw` from its
decks as it drops `.param untrimmed`.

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

## Shared runs

With the code lines defined from the operating point, the window opens at 40 ns and every run is 90 ns long
(see the note "The IM2 shift on the extracted slices had not settled"). Readings now share their untoned
runs, as the table under "How the bench measures now" lists. At tt on sample 1 the bench ran `nominal_44_off`
and `nominal_44_m30dbm` to place the codes, `nominal_34_off` and `nominal_34_m30dbm` to confirm them (the
held code's reading), then `nominal_34_m60dbm` for the floor and `nominal_70_off`, `nominal_70_m30dbm` and
`nominal_70_m27dbm` for the slope, 8 runs in all. On ff_hot sample 2 the placed code 5 on I missed, and its
neighbour was code 4, whose runs `nominal_44_*` had already placed the code, so no run was added.

The bench was run on the extracted slices with `signoff sim signoff/hmix.toml iip2 -j 1`, at tt and then at
ss_cold and ff_hot, on commit a55f8fc with the shared runs in the working tree (folders
`/tmp/iip2/bench_tt` and `/tmp/iip2/bench_ss_ff`, outside the repository). Every run took 9,016 time
points and its log named KLU.

| Point | Codes I / Q | IIP2 after trim, I / Q (dBm) | At code 4, I / Q (dBm) | Slope, I / Q (dB) | Floor, worse channel | Runs | CPU-s |
|---|---|---|---|---|---|---|---|
| tt, sample 1 | 3 / 4 | 66.5 / 65.3 | 45.7 / 65.4 | 6.10 / 6.03 | 0.0001 | 8 | 825 |
| tt, sample 2 | 5 / 5 | 52.9 / 50.4 | 47.5 / 47.8 | | | 4 | 340 |
| tt, sample 3 | 4 / 7 | 50.8 / 53.1 | 50.6 / 34.0 | | | 4 | 352 |
| ss_cold, sample 1 | 3 / 4 | 61.4 / 64.0 | 47.7 / 64.0 | 6.11 / 6.06 | 0.0016 | 12 | 1,135 |
| ss_cold, sample 2 | 5 / 5 | 49.9 / 49.8 | 54.3 / 52.2 | | | 8 | 713 |
| ss_cold, sample 3 | 4 / 7 | 50.1 / 45.6 | 49.8 / 37.8 | | | 8 | 709 |
| ff_hot, sample 1 | 3 / 4 | 90.2 / 53.8 | 43.4 / 53.9 | 6.07 / 6.03 | 0.0002 | 12 | 1,068 |
| ff_hot, sample 2 | 4 / 4 | 44.6 / 45.7 | 44.6 / 45.7 | | | 6 | 521 |
| ff_hot, sample 3 | 4 / 6 | 48.8 / 40.8 | 48.8 / 31.1 | | | 10 | 1,041 |

Each group of runs started together took 76 to 108 CPU-seconds a run on average, about 1 CPU-second a
simulated nanosecond, on a machine shared with other simulations. Runs at 27 C on the ss process were the
cheapest (76 to 81) and runs at -40 C cost 92 to 98. The eight points took 5,663 CPU-seconds (94
CPU-minutes). With ff_hot sample 3 at the cost of the other samples after the first (about 700
CPU-seconds), the nine points need about 106 CPU-minutes, and each neighbour pair that adds runs costs
about 3 more.

On ff_hot sample 3 both runs of `corner_44` stopped at the operating point (dynamic and true gmin stepping
and source stepping failed, then "Transient op failed, timestep too small"). The same deck with the
operating point alone (a 50 ps transient, folder `/tmp/iip2/opfail`) failed again with KLU and converged with
Sparse 1.3, with KLU at 27 C and 2.7 V, with KLU at 85 C and 2.5 V, with KLU on the schematic slices, and with
KLU at `gmin=1e-10`. `rshunt=1e12`, `itl1=1000 itl6=1000`, `pivrel=0.1`, `pivtol=1e-8` and looser
`vntol` and `abstol` did not help. The cause is therefore the KLU operating point on the extracted slices at
85 C and 2.7 V on this mismatch draw. A gmin stepping factor of 3 instead of ngspice's 10 (`gminfactor=3`)
let the same operating point converge without changing the circuit, so the sign-off options and the bench's
own options line now set it. The bench then ran ff_hot sample 3 on the same extracted netlist and header
(folder `/tmp/lead_ff3`): codes 3 / 7 were placed, both missed at 27 C (-7.1 and -8.2 uV), the neighbours
4 / 6 read +5.7 and +2.2 uV and were kept, and the point gave 48.8 / 40.8 dBm after trim and 48.8 / 31.1 dBm
at code 4, in 10 runs and 1,041 CPU-seconds.
