# One sign-off run costs too much CPU

The architecture allows 180 CPU-minutes for one `signoff run` of the models configuration with its planted
faults, and never more than 240. The CI run of commit e4c4873 took 471 CPU-minutes (user 28138 s, sys 107 s)
and 78.5 minutes on eight cores. On a machine with two cores the same run would take about four hours and
would not finish within CI's two hours.

Most of the time goes to the `iip2` bench. One whole-IP time point costs 6.7 ms at reltol 1e-3, and the
bench runs at reltol 1e-5, which costs about three times as much per nanosecond, over about 1.1 us of
segments for each of its nine corner and sample points (search, confirmation and corner runs). At reltol
1e-4 the bench's own floor and slope checks failed by far (a run of the bench at tt without mismatch), and at 1e-5 the
slope check still misses in 8 of 9 points, so a looser tolerance is no way out.

No corner or sample was dropped. The way forward is a cheaper IIP2 record: the behavioural model carries
the long records in the plan, and the transistor bench can be kept to the points that the model cannot
stand in for. This stays listed in `signoff/pending`.

## Second attempt

The IIP2 bench now pairs toned and untoned runs on a fixed 10 ps grid at reltol 1e-3 (about 0.6 CPU-seconds
a simulated nanosecond when the machine is free), with one pair to place the code at 27 C and 2.5 V and one
pair at the corner. The CI run of commit 4156f0a still took 473 CPU-minutes (user 28278 s, sys 117 s) and
78.5 minutes on eight cores, with the three planted faults. The benches print no CPU time of their own
except `atest` (801 to 954 CPU-seconds a run), and the ngspice processes seen while the run went on gave
9 to 16 CPU-minutes for each `top` run and 10 to 13 for each `iip2` point. Every process shared the eight
cores with 12 to 25 others during that run, which inflates CPU time against a free machine: a 100 ns pair
took 60 CPU-seconds a run at a load of about 8. The split by bench is therefore
an estimate, and the budget is not met. The bench time-outs were raised (90 minutes for `top` and `phase`,
150 for `iip2`), because at a load of 25 the `top` run at tt did not finish within the default 30 minutes.

## Third attempt

Each bench was run alone at tt with `signoff sim signoff/hmix.toml BENCH --corner tt --samples 0` on commit
2847a00 (runs in `/work/exp/cpu`, outside the repository, with up to nine ngspice processes on eight cores):

| Bench | CPU-seconds a run at tt | Runs in one `signoff run` | Time points a run |
|---|---|---|---|
| `iip2` | 1,538 | 9 | 106,000 (pairs) |
| `atest` | 1,035 | 4 | 45,800 |
| `top` | 892 | 5 | 55,700 |
| `stress` | 655 | 3 | 42,400 |
| `phase` | 393 | 12 | 24,300 (three frequencies) |
| `startup` | 303 | 3 | 21,300 |
| `noise` | 2 | 3 | |

These add up to about 500 CPU-minutes. A whole-IP time point costs 10 to 15 ms whatever the step, and a fixed
step with truncation control relaxed costs no less per point, so only fewer points help. The cuts taken, each
checked at tt and ss_cold against the figures of the CI run of 4156f0a (records in `/work/exp/benchcut` and
`/work/exp/atestcut`, outside the repository):

| Bench | Change | Points a run | Largest change of a judged figure |
|---|---|---|---|
| `stress` | 20 ps step instead of 10 ps | 42,363 to 23,177 | vce_max 0.1 mV |
| `phase` | 30 ns settling instead of 60 ns | 24,295 to 19,755 | 0.016 deg, 0.001 dB |
| `top` | window from 50 ns instead of 100 ns, still 1 us long | 55,743 to 53,243 | IIP3 0.04 dB, gain 0.0003 dB |
| `startup` | 50 ps largest step, reference read from 40 ns | 21,300 to about 9,000 | 0.001 mV |

The `stress` bench's printed ATEST current 55 ns after test mode moved from 0.487 to 0.502 uA at tt, a
difference of two currents near 1 uA, which no row judges. `atest` was not cut. Its steps are set by
truncation-error control, because ngspice holds trtol at 1 in decks with the sequencer's XSPICE devices, so
a coarser largest step saved under 10%, and reading its windows 30 ns earlier moved the ATEST gain by 0.021.
The `top` window cannot be shorter than one period of the 1 MHz tone: a least-squares fit over half of it is
ill-conditioned.

The `iip2` bench costs more than before, because at -40 C a reading must not follow a step of the code or
the tone level (see `iip2-paired-runs.md`), so each of its five or six readings takes a 100 ns pair of its
own. The 10 ps grid cannot be coarsened: on 20 ps the toned run takes 61 to 97 more points than the untoned
one, with the iteration limit at 10 or 100, so the pair no longer shares a grid. A bench point therefore
holds about 120,000 points at ss_cold and ff_hot and 100,000 at tt, about 25 CPU-minutes, and the nine
points take some 210 CPU-minutes on their own, more than the whole ceiling. The 180 CPU-minute ceiling is
out of reach while the `iip2` row is read from whole-IP pairs at every corner and sample on a 10 ps grid.
The behavioural model can carry the long records, but the row itself is a transistor figure.

The CI run of commit 61aa8d1, with these cuts and the paired `iip2` bench, took 427 CPU-minutes (user
25,492 s, sys 129 s) and 73.8 minutes on eight cores for `signoff run signoff/hmix.toml`, faults included,
against 473 CPU-minutes in the CI run of 4156f0a. The row stays out of reach.

## Fourth attempt: the extracted slices on KLU

The architecture now sets the ceiling at 360 CPU-minutes for one whole `signoff run` with its faults, aims
at 240 (30 minutes on CI's eight cores), and gives each bench a budget. The models configuration simulates
both slices extracted, on the KLU solver. The cuts were:

- `iip2`: readings share their untoned runs, the code lines hold their code from the operating point, and
  the window opens at 40 ns, so a run is 90 ns (see `iip2-paired-runs.md`).
- `phase`: 25 ps largest step and 20 ns of settling (`phase-bench-cut.md`). The two circuit faults rerun
  `phase` at tt (the row `quadrature_tt`) instead of the 1 us `top`.
- `atest`: each code is read once in a shorter schedule, on the trapezoidal rule (`atest-bench.md`).
- `top`, `stress`, `startup` and `noise` are unchanged; the `stress` bench's DC supply ramp runs on Sparse.

`.ci/run` on a clean clone of commit fc91600 (HOME empty, 2026-12-23) gave SIGNOFF OPEN with every planted
fault caught. `signoff run signoff/hmix.toml` took 40.0 minutes and 257 CPU-minutes (user 15,336 s, sys
73 s). Each command bench prints its CPU time (`cpu_s`, from the resource use of its ngspice children) and the
table below adds them up from `build/signoff/hmix`. The `top` deck's own figure is ngspice's analysis time,
which follows the wall clock on a loaded machine (1,061 to 1,275 s a run here), so its row is the run's total
less every other bench, and it includes the three `noise` runs and the sign-off's own work.

| Bench | Runs in the sign-off | ngspice runs | CPU-minutes, fc91600 | CPU-minutes, 177a639 | Budget |
|---|---|---|---|---|---|
| `iip2` | 9 points | 72 | 127.0 | 122.3 | 110 |
| `phase` | 12, and 2 fault reruns at tt | 42 | 46.3 | 44.9 | 50 |
| `top` (with `noise` and overhead, by difference) | 3 (and 3) | 6 | about 36.5 | about 34.6 | 35 |
| `atest` | 3, and 1 fault rerun | 4 | 24.6 | 23.3 | 20 |
| `stress` | 3 | 6 | 16.4 | 16.2 | |
| `startup` | 3 | 6 | 6.1 | 6.1 | |
| `stress`, `startup` and `noise` together | | | about 22.6 | about 22.4 | 25 |
| Whole run | | | 256.8 | 247.4 | 240 aim, 360 ceiling |

The `iip2` points took 402 to 1,370 CPU-seconds: 4 runs at tt and 8 at ss_cold and ff_hot on samples 2 and 3,
8 at tt and 12 at the other corners on sample 1 with the floor and slope, and 2 more on ff_hot sample 3,
whose placed codes missed at 27 C. The plan counted 6 runs at the other corners. The 27 C confirmation of the
placed code at every process (review R21) adds 2 a point there, about 19 CPU-minutes in all, and that is what
puts the bench over its 110. The `atest` bench is over because its readings end 30 ns after a SIDE edge, and
20 ns dropped the ATEST gain from about 0.82 to 0.71. The whole run is within the ceiling and 17 CPU-minutes
over the aim. A machine with two cores would need about two hours for it, which is CI's whole limit.

The second column is a later `.ci/run` on a clean clone of commit 177a639, whose changes touch no bench
figure. It gave the same table of figures and took 38.4 minutes and 247 CPU-minutes (user 14,777 s, sys
70 s), so the CPU time of one run varies by a few percent with the machine.

## The model, logic and flow benches

The step that built the model and the logic added four benches and two faults: `model` (block runs, fit and the
1.05 us gain record on the transistors and on the model, at tt), `modelphase` (the LO block run and a model run,
at tt, and once more for the bridge fault), `seq` (Icarus) and `flow` (the stock OpenROAD flow), with the
logic fault rerunning `seq`. `.ci/run` on a clean clone of commit 8d1b084 gave SIGNOFF PASS in 61.3 minutes
and 322 CPU-minutes (user 19,223 s, sys 108 s). Two ngspice runs of the tester procedure shared the eight cores
for the whole run, and the benches that did not change took 3 to 32% more CPU than in the CI run of 177a639,
so the figure is inflated by the sharing.

| Bench | CPU-minutes, 177a639 | CPU-minutes, 8d1b084 (shared machine) | Budget |
|---|---|---|---|
| `iip2` | 122.3 | 158.2 | 110 |
| `phase`, with 2 fault reruns | 44.9 | 52.2 | 50 |
| `top` (with `noise` and overhead, by difference) | about 34.6 | about 45.7 | 35 |
| `atest`, with 1 fault rerun | 23.3 | 24.5 | 20 |
| `stress` | 16.2 | 16.9 | |
| `startup` | 6.1 | 6.3 | |
| `model` | | 14.7 | |
| `modelphase`, with 1 fault rerun | | 2.5 | |
| `flow` | | 1.2 | |
| `seq`, with 1 fault rerun | | under 0.1 | |
| Whole run | 247.4 | 322.2 | 240 aim, 360 ceiling |

The new benches add about 19 CPU-minutes, so the same run alone would take about 266, within the ceiling and
26 over the aim. The `model` bench spends 702 of its 1,039 CPU-seconds (`make model` alone) on the transistor
half of the gain record, which must be 1 us long to hold a period of the 1 MHz tone.

## The phase row on fast dies at -40 C

The row `phase_error_ff_cold` runs the `phase` bench on four more samples. `.ci/run` on a clean clone of commit
bdd13d4 gave SIGNOFF PASS in 57.3 minutes and 342 CPU-minutes (user 20,410 s, sys 118 s), with a run of
`make trim SEED=7` (20 CPU-minutes) on the same eight cores for part of the time. The bench figures are the
sums of the `cpu_s` that each command bench prints, faults included, and `top` is the rest.

| Bench | CPU-minutes, 8d1b084 (shared machine) | CPU-minutes, bdd13d4 (shared machine) | Budget |
|---|---|---|---|
| `iip2` | 158.2 | 153.2 | 110 |
| `phase`, with 2 fault reruns | 52.2 | 73.0 | 50 |
| `top` (with `noise` and overhead, by difference) | about 45.7 | about 40.1 | 35 |
| `atest`, with 1 fault rerun | 24.5 | 28.0 | 20 |
| `stress` | 16.9 | 21.1 | |
| `startup` | 6.3 | 8.1 | |
| `model` | 14.7 | 15.7 | |
| `modelphase`, with 1 fault rerun | 2.5 | 2.9 | |
| `flow` | 1.2 | not printed | |
| `seq`, with 1 fault rerun | under 0.1 | not printed | |
| Whole run | 322.2 | 342.1 | 240 aim, 360 ceiling |

The four samples at -40 C cost about 18 CPU-minutes of the `phase` bench's rise, so the run is within the
ceiling by 18 CPU-minutes and 102 over the aim.

## The same run, three times

`.ci/run` on clean clones of commits 995f645 and a679b50, which change documents only, printed the same table
of figures as bdd13d4, each with nothing else on the eight cores. They took 59.9 minutes and 385 CPU-minutes
(user 22,997 s, sys 131 s) and 56.0 minutes and 350 CPU-minutes (user 20,886 s, sys 115 s). Every bench
varies: the `iip2` points at ff_hot on samples 2 and 3 took 1,370 and 1,368 CPU-seconds in the first and
1,059 and 1,089 in the second, and all three runs repeated the same pair of ff_hot sample 1 at gmin factor 4.

| Bench | bdd13d4 (shared machine) | 995f645 (alone) | a679b50 (alone) | Budget |
|---|---|---|---|---|
| `iip2` | 153.2 | 177.5 | 164.4 | 110 |
| `phase`, with 2 fault reruns | 73.0 | 82.2 | 69.4 | 50 |
| `top` (with `noise` and overhead, by difference) | about 40.1 | about 45.9 | about 43.7 | 35 |
| `atest`, with 1 fault rerun | 28.0 | 29.8 | 27.0 | 20 |
| `stress` | 21.1 | 21.7 | 19.2 | |
| `startup` | 8.1 | 8.6 | 7.7 | |
| `model` | 15.7 | 16.8 | 15.9 | |
| `modelphase`, with 1 fault rerun | 2.9 | 3.0 | 2.7 | |
| Whole run | 342.1 | 385.5 | 350.0 | 240 aim, 360 ceiling |

The figures are CPU-minutes. The same design and benches vary by about 13% from one run to the next on
this machine, and one of the three runs is 25 CPU-minutes over the ceiling.

## The row at 85 C on a slower machine

The row `iip2_ss_hot` runs the `iip2` bench on twelve samples of slow dies at 2.3 V and 85 C. With it, the
landing CI run of commit ef388f1 did not finish within its two hours: it was still in the `spec` check of
`signoff run signoff/hmix.toml` when it was stopped. A whole-IP run of the `iip2` bench (90 ns, 9,016 time
points) took 251 CPU-seconds alone on the machine of that day, where the CI run of a679b50 had spent 164 CPU-minutes
on about 70 such runs, some 140 CPU-seconds a run. ngspice's own count for one such run: 31,275 Newton iterations, of which the device
loads took 186 of the 244 seconds of transient analysis. A profile of a 20 ns run put 32% of the samples in
the PSP model and 16% in the maths library, and the rest in ngspice (HICUM and the solver). The same deck with
the Q slice on its wiring before commit 3c13f80 took the same time (252 against 255 CPU-seconds side by side),
so the change of wiring did not raise the cost.

Two cuts followed, both in the `iip2` bench (`iip2-paired-runs.md`):

- The row sets `untrimmed = 0`, so its points run no pair at code 4 at 85 C: six runs a point in place of
  eight, and eleven on sample 1 with the floor and the slope.
- Points of one sign-off run share runs with the same deck. Samples 1 to 3 of the row read their four runs at
  27 C from the `iip2` row's ss_cold points, twelve runs in all. In the CI run of 1a7ddab this did not
  happen, because sign-off writes the row's parameter into the header (`.param untrimmed=0`) and so the decks
  differed; commit 1fb9d42 leaves that line out of the bench's decks.

The row then stood last in `signoff/hmix.toml`, so that its points, two runs at once each, would fill the
machine after the single-run points of `atest` and `phase`.

`.ci/run` on a clean clone of commit 1a7ddab (2026-12-24) gave SIGNOFF FAIL after 169 minutes of
`signoff run signoff/hmix.toml` and 1,092 CPU-minutes (user 65,214 s, sys 276 s). The three `top` runs and
the `model` bench's gain record started beside the `iip2` points and ran past their time-outs of 45 and 60
minutes, so their rows have no value in it. Every other row was met and every planted fault caught. Runs
outside it (up to four ngspice processes) shared the eight cores for about an hour of that time, and the
`top` and `model` figures below are missing because their runs were stopped.

| Bench | CPU-minutes, 1a7ddab (partly shared machine) |
|---|---|
| `iip2`, row `iip2` (9 points, 74 runs) | 349.1 |
| `iip2`, row `iip2_ss_hot` (12 points, 81 runs) | 329.0 |
| `phase`, 16 points, with 2 fault reruns | 175.5 |
| `atest`, with 1 fault rerun | 68.5 |
| `stress` | 48.3 |
| `startup` | 18.8 |
| `modelphase`, with 1 fault rerun | 6.7 |
| `top`, `model` (stopped), `noise`, `seq`, `flow` and overhead, by difference | about 96 |
| Whole run | 1,092 |

At about 250 CPU-seconds a whole-IP run, the `iip2` bench alone holds some 680 CPU-minutes, more than 80
minutes of eight cores, so the whole run cannot finish within CI's two hours on such a machine, with or
without the sharing of commit 1fb9d42, which saves about 50. `patience = 2` in `signoff/hmix.toml` now
doubles every time-out, so that the long single runs are not stopped while the `iip2` points load the
machine. Alone on that machine, `signoff sim signoff/hmix.toml top --corner tt --samples 0` on commit db900e3
took 24.6 minutes and 1,402 CPU-seconds for the 1 us `top` run, against its 90 minutes now.


## Tolerances, a 20 MHz phase IF and one draw at 85 C

Three cuts followed, because at 250 CPU-seconds a whole-IP run even the run without the twelve points at
85 C holds more than eight cores can give within CI's two hours.

A 20 ps grid for the `iip2` bench was tried first and dropped. Its runs took 113 to 135 CPU-seconds, but the
toned runs left the grid where the untoned ones kept it (4,520 to 4,580 time points against 4,517 to 4,519,
from 0.2 ns at ss_cold and from 8 ns at tt), also with `trtol=1e14` and `itl4=40`, with a plain sine source and
with the tone's envelope removed, so their pairs could not be read point by point. Read after interpolating
the toned run onto the untoned grid, they differed from the 10 ps pairs of the CI run of 1a7ddab by 1.2 to
5.7 uV at the held code and the far end (runs in `/work/exp/halving`, outside the repository).

The current and voltage tolerances of every simulation (`[spice] options`) went from ngspice's defaults
(abstol 1 pA, vntol 1 uV) to 1 nA and 10 uV, with reltol 1e-3 kept. The same points as the CI run of 1a7ddab
were run again with its header and netlist files, on eight busy cores:

| Bench, point | Figure, defaults (CI of 1a7ddab) | Figure, 1 nA and 10 uV | CPU-seconds, defaults / new |
|---|---|---|---|
| `iip2`, tt sample 1, held code 3 / 4, I / Q (uV) | +0.001 / -0.277 | -0.056 / -0.270 | about 250 / 204.5 a run (6 runs) |
| `iip2`, tt sample 1, codes 7 / 0 at -27 dBm, I / Q (uV) | +53.463 / -60.202 | +53.987 / -60.391 | |
| `iip2`, ss_cold sample 1 at 85 C, codes 7 / 0 at -30 dBm, I / Q (uV) | +15.859 / -23.755 | +15.926 / -23.836 | about 250 / 193.9 a run |
| `iip2`, ff_hot sample 1, codes 7 / 0 at -27 dBm, I / Q (uV) | +55.238 / -64.429 | +55.008 / -64.502 | about 250 / 209.6 a run |
| `phase`, ss_cold, phase error (deg) / gain mismatch (dB) | 0.526 / 0.0385 | 0.526 / 0.0385 | 638.9 / 516.2 |
| `atest`, tt, code step at ATEST and pins, I (mV) | -16.0029 / -19.6915 | -16.0031 / -19.6922 | 990.7 / 731.6 |
| `stress`, ss_cold, highest VCE (V) | 1.3543 | 1.3544 | 1,169.9 / 841.5 |
| `startup`, ff_hot, common-mode error (mV) | 0.007 | 0.007 | 308.8 / 254.2 |

Every `iip2` pair of the 24 compared (held code at -30 and -60 dBm, far end at -30 and -27 dBm, four points)
moved by at most 0.52 uV, 1% of a far-end shift, and the floor readings by at most 0.02 uV. The CPU-seconds
of this table mix two causes: the CI run had thirteen to sixteen ngspice runs on the eight cores, these runs
eight to ten. On equally loaded machines the tolerances alone saved less: the `iip2` runs of the same decks
took about 245 CPU-seconds in the CI run of dcaefab against about 266 in that of 1a7ddab, 8% fewer. The `phase`, `atest`, `stress` and
`startup` runs were `signoff sim signoff/hmix.toml BENCH --corner CORNER --samples 0 -j 1` on commit 5d40e59
with the new options, in `/work/exp/tol` (outside the repository); the `iip2` pairs were run by a driver of
the bench's own `Runs` class with the CI run's files, in `/work/exp/halving`.

The `phase` bench now fits a 20 MHz IF over a 50 ns window (`phase-bench-cut.md`), half its time points, and
the row `iip2_ss_hot` reads samples 1 to 3, whose runs at 27 C are the `iip2` row's, while the new row
`iip2_ss_hot_draw12` reads sample 12 alone through the bench parameter `draw` (`iip2-paired-runs.md`). Samples
4 to 11 at 85 C are no longer read in sign-off; the CI run of 1a7ddab read them at 38.2 dBm or more (before
the new tolerances), and `signoff sim signoff/hmix.toml iip2 --corner ss_cold --at temp=85 --at untrimmed=0
--samples 12` reads all twelve. Counted from the table above, one whole run should take about 600
CPU-minutes on that machine.

`.ci/run` on a clean clone of commit dcaefab (2026-12-25), with these three cuts, exited 0 after 127.6
minutes: SIGNOFF PASS for `signoff/hmix.toml`, every row met and the five planted faults caught (bridge
68.83 degrees on `quadrature_tt` and 68.93 on `model_quadrature_tt`, quartet -90.01 degrees, ATEST 2 checks,
sequencer 105). Its `signoff run` took 127.0 minutes and 730 CPU-minutes (user 43,594 s, sys 196 s): the
`spec` check 103.5 minutes and the faults 23.5, while the next CI run (below) had started beside them. The
bench figures are the sums of `cpu_s`; `top` and the rest are by difference.

| Bench | CPU-minutes, dcaefab |
|---|---|
| `iip2`, row `iip2` (9 points, 74 runs) | 305.5 |
| `iip2`, rows at 85 C (4 points, 17 runs, 12 more read from the `iip2` row) | 62.8 |
| `phase`, 16 points | 93.7 |
| `atest` | 48.1 |
| `stress` | 43.8 |
| `startup` | 16.9 |
| `model` (its transistor gain record 24.5) | 36.9 |
| `modelphase` | 3.0 |
| faults: `atest` 16.1, two `phase` runs 9.7, `modelphase` 3.2 | 29.0 |
| `top`, `noise`, `seq`, `flow` and overhead, by difference | about 90 |
| Whole run | 730 |

The `iip2` runs took 233 to 291 CPU-seconds each while thirteen to sixteen ngspice runs shared the eight
cores, and 210 to 229 late in the run beside fewer; the 1 us `top` runs took 44 to 54 minutes. The `model`
point ended last: it started at 62 minutes, ran its block runs for 15 and then its gain record on the
transistors for more than 25, so the `spec` check waited for it. Commit 7def194 runs that gain record beside
the block runs, in a process of its own, and lets an `iip2` point start a second run only where the last
minute's load leaves a core for it.

`.ci/run` on a clean clone of commit 7def194 exited 0 after 102.4 minutes, with the same table of figures as
dcaefab and SIGNOFF PASS. Its `signoff run` took 101.6 minutes and 677 CPU-minutes (user 40,459 s, sys 176 s),
the `spec` check 88.0 minutes and the faults 13.6. The run of dcaefab shared the eight cores with its first 31
minutes. The `top` runs ended at 34 to 41 minutes, the `model` point's transistor gain record ran beside its
block runs (1,282 CPU-seconds), and 33 of the `iip2` points' batches went one run at a time.

| Bench | CPU-minutes, dcaefab | CPU-minutes, 7def194 |
|---|---|---|
| `iip2`, row `iip2` (9 points, 74 runs) | 305.5 | 298.2 |
| `iip2`, rows at 85 C (4 points, 17 runs, 12 more read from the `iip2` row) | 62.8 | 53.8 |
| `phase`, 16 points | 93.7 | 79.3 |
| `atest` | 48.1 | 39.2 |
| `stress` | 43.8 | 38.8 |
| `startup` | 16.9 | 14.5 |
| `model` | 36.9 | 32.2 |
| `modelphase` | 3.0 | 2.5 |
| faults: `atest`, two `phase` runs, `modelphase` | 29.0 | 25.3 |
| `top`, `noise`, `seq`, `flow` and overhead, by difference | about 90 | about 93 |
| Whole run | 730 | 677 |

The run stays nearly twice over the 360 ceiling and holds 22 minutes of CI's two hours on this machine.
