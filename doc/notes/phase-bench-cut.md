# Phase bench cut to its CPU share

The `phase` bench (`hmix/phase.py`) runs the whole IP once for each RF frequency (2.40, 2.44 and 2.48 GHz) with the LO 10 MHz below half the RF, and fits the IF, 2IF and 3IF to each channel's baseband difference by least squares. The fit needs one whole period of the IF. The sections below cut the settling ahead of the window and the largest time step at a 10 MHz IF with its 100 ns window; the last one moves the IF to 20 MHz and the window to 50 ns. One sign-off run pays for 14 runs of the bench (three corners, nominal and samples 1 to 3, and the two circuit faults at tt), and the architecture (section Verification) gives it 50 CPU-minutes, about 210 CPU-seconds a run.

## Settling

The settling was read from the waveforms of the runs with 30 ns of settling, by moving the 100 ns window earlier. The table gives the worst phase error and gain mismatch over the three frequencies, with a 20 ps largest step (runs `/tmp/phatest/before_phase_tt` and `/tmp/phatest/before_phase_ss_cold`, no mismatch).

| Window start (ns) | 10 | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|
| tt, phase error (deg) / gain mismatch (dB) | 0.448 / 0.0280 | 0.397 / 0.0287 | 0.387 / 0.0294 | 0.387 / 0.0300 | 0.388 / 0.0299 |
| ss_cold | 1.683 / 0.0419 | 1.738 / 0.0497 | 1.745 / 0.0528 | 1.749 / 0.0542 | 1.741 / 0.0540 |

At ss_cold the gain mismatch still moves by 0.003 dB between 15 and 20 ns, so the window now opens at 20 ns.

## Time step

The runs at 2.44 GHz and tt were repeated with a largest step of 20, 25 and 30 ps and counted with `rusage all` (`/tmp/phatest/px`).

| Largest step (ps) | Time points | Rejected | Iterations | CPU (s) | I minus Q phase (deg) | Balance (dB) |
|---|---|---|---|---|---|---|
| 20 | 6,557 | 135 | 26,390 | 63.5 | 90.219 | -0.0271 |
| 25 | 5,413 | 409 | 23,748 | 57.7 | 90.208 | -0.0285 |
| 30 | 4,756 | 716 | 23,286 | 61.3 | 90.182 | -0.0275 |

The cost follows the Newton iterations, not the time points. Above 25 ps the truncation error rejects more steps and the iterations stop falling, so the step is now 25 ps.

## Before and after

Each run used `signoff sim signoff/hmix.toml phase --corner CORNER --samples 2 -j 1 --out FOLDER` on the two extracted slices, on commit a55f8fc with this bench. The CPU time is that of the three ngspice runs (`cpu_s`), and the points are their sum (`points`). The folders are outside the repository.

| Corner, sample | Largest step, settle | Phase error (deg) | Gain mismatch (dB) | I minus Q at 2.44 GHz (deg) | CPU (s) | Time points | Run |
|---|---|---|---|---|---|---|---|
| tt | 20 ps, 30 ns | 0.388 | 0.0299 | 90.219 | 218.5 | 19,677 | `/tmp/phatest/before_phase_tt_s12` |
| tt | 25 ps, 20 ns | 0.376 | 0.0311 | 90.216 | 201.7 | 15,038 | `/tmp/phatest/after_phase_tt_s12` |
| tt, sample 1 | 20 ps, 30 ns | 1.059 | 0.1129 | 90.903 | 206.7 | 19,688 | `/tmp/phatest/before_phase_tt_s12` |
| tt, sample 1 | 25 ps, 20 ns | 1.037 | 0.1127 | 90.892 | 183.1 | 15,053 | `/tmp/phatest/after_phase_tt_s12` |
| ss_cold | 20 ps, 30 ns | 1.741 | 0.0540 | 88.392 | 253.5 | 19,784 | `/tmp/phatest/before_phase_ss_s12` |
| ss_cold | 25 ps, 20 ns | 1.754 | 0.0572 | 88.391 | 239.0 | 15,158 | `/tmp/phatest/after_phase_ss_s12` |
| ss_cold, sample 1 | 20 ps, 30 ns | 0.705 | 0.0068 | 89.419 | 270.4 | 19,800 | `/tmp/phatest/before_phase_ss_s12` |
| ss_cold, sample 1 | 25 ps, 20 ns | 0.717 | 0.0087 | 89.413 | 206.9 | 15,183 | `/tmp/phatest/after_phase_ss_s12` |

The cut moved the phase error by at most 0.022 degrees and the gain mismatch by at most 0.0032 dB (ss_cold without mismatch). It removed 23% of the time points, and the CPU time of the six runs fell from 234 to 206 CPU-seconds on average. The CPU time of one run varies by about 10% with the load of the shared machine. At these figures the 14 runs of one sign-off take about 45 CPU-minutes, if ff_hot costs no more than tt. The bench was not run at ff_hot. No frequency, corner or sample was dropped.

## A 20 MHz IF

At about 250 CPU-seconds a whole-IP run on the CI machine of commit 1a7ddab, the bench took 175 CPU-minutes
in that run. The IF went from 10 to 20 MHz, so the window of one whole IF period is 50 ns and a run 70 ns,
with the 20 ns settle and the 25 ps step kept and the LO still at (RF - IF) / 2. Each run below is
`signoff sim signoff/hmix.toml phase --corner CORNER --samples 0 -j 1`, without mismatch, on the tree of commit
5d40e59 with the simulator tolerances of `bench-cpu-budget.md` (1 nA, 10 uV); the first line of each corner is
the CI run of 1a7ddab, at the 10 MHz IF and the default tolerances. The folders are in `/work/exp/tol`, outside
the repository.

| Corner | IF, tolerances | Phase error (deg) | Gain mismatch (dB) | I minus Q at 2.44 GHz (deg) | CPU (s) | Time points |
|---|---|---|---|---|---|---|
| tt | 10 MHz, defaults (CI of 1a7ddab) | 0.422 | 0.0700 | 89.590 | 519.8 | 15,044 |
| tt | 20 MHz, 1 nA and 10 uV | 0.428 | 0.0703 | 89.572 | 263.3 | 8,749 |
| ss_cold | 10 MHz, defaults (CI of 1a7ddab) | 0.526 | 0.0385 | 89.529 | 638.9 | 15,163 |
| ss_cold | 10 MHz, 1 nA and 10 uV | 0.526 | 0.0385 | 89.529 | 516.2 | 15,159 |
| ss_cold | 20 MHz, 1 nA and 10 uV | 0.541 | 0.0392 | 89.484 | 329.9 | 8,899 |

The 20 MHz IF moved the phase error by at most 0.015 degrees and the gain mismatch by at most 0.0007 dB, and
the run's CPU time fell by about 36% at ss_cold against the same tolerances. The baseband poles of I and Q
are alike, so their phase and gain at 20 MHz differ from those at 10 MHz by their mismatch only. The bench was
not rerun this way at ff_hot or on a mismatch sample before the CI run that follows the change.

## Quadrature row and the circuit faults

The row quadrature_tt holds the I minus Q phase at 2.44 GHz within 86 to 94 degrees at tt. The phase is the I fit's phase minus the Q fit's, so Q lagging I reads about +90 degrees and Q leading I about -90. Both circuit faults rerun this row, which costs one run of the bench at tt each instead of the 1 us `top` bench. Each fault was applied to a worktree of the same files and the bench run there at tt (`--samples 0`).

| Run | I minus Q at 2.44 GHz (deg) | Phase error (deg) | CPU (s) | Run folder |
|---|---|---|---|---|
| no fault | 90.216 | 0.376 | 201.7 | `/tmp/phatest/after_phase_tt_s12` |
| 33.75 and 56.25 degree bridge resistors exchanged | 65.909 | 24.228 | 167.0 | `/tmp/phatest/fault_bridge_tt` |
| Q quartet inputs P2 and P4 exchanged | -89.241 | 179.42 | 173.8 | `/tmp/phatest/fault_quartet_tt` |
