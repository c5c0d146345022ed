# ATEST read-back bench

The `atest` bench (`hmix/atest.py`) checks the production trim path on the transistors of the whole IP at its pins, with the sequencer in Icarus through `d_cosim`. It enters test mode through the TEST pin, steps each channel's code with STROBE, reads ATEST with SIDE low and high, and compares the ATEST difference (SIDE low minus SIDE high) with the selected channel's baseband difference (BBIP - BBIN or BBQP - BBQN) at the same codes. No RF tone is applied. The code moves each channel's untoned differential DC output, because the designed switching offset carries the tail imbalance to the output (about 20 mV from code 0 to code 7 at tt on the extracted slices).

## Sequence

Every pin is driven through its 1 kohm resistor with 0.2 ns edges, and the LO runs at -6 dBm. Both code pins stay at code 0, which is also where each counter starts, so no code moves when test mode is entered or when the sequencer moves to Q. STROBE edges come at most every 20 ns (50 MHz). SIDE toggles every 30 ns from the start, so every reading sees the same switching history of the test buffer (see the note on the test buffer low-pass).

| Step | Pins | Codes after the step | Reading | Wait before the first half |
|---|---|---|---|---|
| 1 | TEST rises at 1 ns | STEP_I, I = 0 | I at code 0 | 149 ns after TEST |
| 2 | 7 strobes, 20 ns apart | I = 7 | I at code 7 | 110 ns after the last strobe |
| 3 | LATCH high around 1 strobe | STEP_Q, I held at 7, Q = 0 | Q at code 0 | 52 ns after the strobe |
| 4 | 7 strobes | Q = 7 | Q at code 7 | 110 ns after the last strobe |

A reading takes the last 12.3 ns (15 LO periods) of three successive SIDE halves, so that a linear drift cancels in the difference. The run lasts 1051 ns, with trapezoidal integration (the sign-off options) and a largest step of 40 ps.

Each wait was read from the waveform of a run with longer waits (150, 170, 150 and 170 ns), by moving one reading at a time earlier by whole SIDE periods and recomputing the gain. The table gives the ATEST difference of the moved reading (runs `/tmp/phatest/explore_atest_tt` and `/tmp/phatest/explore_atest_ss_cold`, outside the repository, commit a55f8fc with this schedule).

| Reading | Wait (ns) | tt (mV) | ss_cold (mV) |
|---|---|---|---|
| I at code 0, after TEST | 59 / 89 / 119 / 149 / 179 | 12.08 / 8.06 / 9.91 / 8.64 / 9.21 | 12.45 / 9.17 / 10.19 / 8.93 / 9.31 |
| I at code 7, after the ramp | 50 / 80 / 110 / 140 / 170 | -6.72 / -7.19 / -7.58 / -7.74 / -7.87 | -6.52 / -7.19 / -7.72 / -7.99 / -8.21 |
| Q at code 0, after LATCH | 22 / 52 / 82 / 112 / 142 | -8.43 / -7.62 / -7.79 / -7.54 / -7.59 | -8.89 / -8.27 / -8.42 / -8.18 / -8.24 |
| Q at code 7, after the ramp | 50 / 80 / 110 / 140 / 170 | 7.05 / 7.70 / 7.95 / 8.17 / 8.26 | 6.40 / 7.21 / 7.62 / 7.94 / 8.11 |

Entering test mode opens the low-pass bypass and turns the followers on, and both inject charge into the filters. The common-mode transient decays with the 50 ns time constant, and its curvature survives the three-half reading with a sign that alternates with the SIDE level of the first half. At 149 ns the I code-0 reading is within about 0.3 mV of its settled value. The channel change at LATCH injects far less, because only the drain switches move, and 52 ns is enough. After each ramp, 110 ns leaves 0.3 to 0.5 mV of the 8 mV single-sided step, which takes 2 to 4% off the gain.

## Checks

The bench prints `failures`, the count of failed checks, which the rows `atest_readback_tt` and `atest_readback` hold at 0. The checks are as follows:

- The channel's own pins must move by at least 0.5 mV between the two codes. If they do not, the code was not applied.
- The ATEST step over the pin step must lie between 0.70 and 0.95. The followers' gain is near 0.84, and the filter's residual settling takes a few percent off. An inverted channel or SIDE select, a stuck SIDE, or a follower that stops working gives a gain near 0 or of the wrong sign.
- TCODE must show the code under test in every window.

The bench exits non-zero when ngspice fails or a reading is missing. It also prints each channel's gain, the absolute differences at each code, the other channel's step, which stays under 0.02 mV, and its own CPU time (`cpu_s`).

## Results

The runs below used `signoff sim signoff/hmix.toml atest --corner CORNER --samples 0 --out FOLDER` on the two extracted slices, on commit a55f8fc with this schedule. The fault run applied `tests/faults/atest_channel_inverted.patch` to a worktree of the same files and ran the same command there. The folders are outside the repository.

| Run folder | Corner | Pin step I / Q (mV) | Gain I | Gain Q | Failures | CPU (s) | Time points |
|---|---|---|---|---|---|---|---|
| `/tmp/phatest/after_atest_tt` | tt | -19.90 / 18.70 | 0.813 | 0.824 | 0 | 309 | 26,927 |
| `/tmp/phatest/after_atest_ss_cold` | ss_cold | -20.36 / 19.50 | 0.816 | 0.803 | 0 | 395 | 27,009 |
| `/tmp/phatest/after_atest_ff_hot` | ff_hot | -19.31 / 18.44 | 0.814 | 0.835 | 0 | 310 | 27,017 |
| `/tmp/phatest/fault_atest_tt`, channel select inverted | tt | -19.90 / 18.70 | -0.036 | -0.005 | 2 | 311 | 26,938 |

With the planted fault, ATEST shows the channel whose code does not move, so both gain checks fail.

On the previous schedule (I stepped up to 7 and wrapped to 0, 150 ns after each code step, gear integration, 1291 ns) the run at tt took 726 CPU-seconds and 42,975 time points and gave gains of 0.821 and 0.848 (`/tmp/phatest/before_atest_tt`, same commit). Two trials in copies of the project on that schedule, with the schematic slices, also failed as they should: with the SIDE pull-downs of the test buffer on GND in place of SIDE, ATEST always showed the P output and both gains fell to 0.00, and with the I trim DAC held at code 0 the bench reported that the I code was not applied (`build/work/atest/copy_stuckside`, `build/work/atest/copy_nocode`). They have not been rerun on this schedule.

## Cost

Gear integration rejected about a third of its time points (4,682 of 14,716 in the first 300 ns at tt). On the present netlist trapezoidal integration ran the same 300 ns with 75 rejections, 7,773 points and 36,310 iterations against 10,034 points and 60,146 iterations, for 100 against 157 CPU-seconds, and its ATEST levels agreed with gear's to within 0.1 mV. A largest step of 50, 60 or 80 ps took more iterations than 40 ps, because truncation-error control then rejected 1,781 to 2,531 steps (`/tmp/phatest/ax`, outside the repository).

Reading I at code 0 straight after TEST and stepping each counter once saves the slowest settling of the old schedule, a whole-range step from 7 back to 0, and one strobe. One sign-off run pays for four runs of the bench (three corners and the fault at tt), about 1,325 CPU-seconds or 22 CPU-minutes on an otherwise shared machine, against 20 that the architecture (section Verification) gives the bench. A wait of 80 ns after each ramp would save about 6% more and take a further 2% off the gain.

## Problems met

- The first run, on the schematic slices with trapezoidal integration, Sparse and a 20 ps largest step, stopped with a timestep too small in a tail sink of the I core at a SIDE edge, 1446 ns into the run (`build/work/atest/explore1`). The bench then integrated with gear. On the extracted slices with KLU, with the code lines at the pin code from the operating point, trapezoidal integration ran at every corner.
- With a few SIDE changes and 100 ns of waiting after each, the readings did not cancel the followers' charge injection, and the gains came out at 0.86 and 0.81 (`build/work/atest/explore2`). With SIDE toggling every 25 ns and 0.5u/2u switch pull-ups, the gains fell to 0.65 and 0.67 (`build/work/atest/v3_tt_40ps`), because a switch did not open within a half period. The note on the test buffer low-pass gives the cell change that fixed it.
- ATEST settles slowly after every SIDE edge, so the half period cannot be shortened. On the old schedule at tt, windows that end 20 ns after the edge instead of 30 ns gave gains of 0.71 and 0.73 instead of 0.82 and 0.85 (`/tmp/phatest/before_atest_tt`).
