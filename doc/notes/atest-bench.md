# ATEST read-back bench

The `atest` bench (`hmix/atest.py`) checks the production trim path on the transistors of the whole IP at its pins, with the sequencer in Icarus through `d_cosim`. It enters test mode through the TEST pin, steps each channel's code with STROBE, reads ATEST with SIDE low and high, and compares the ATEST difference (SIDE low minus SIDE high) with the selected channel's baseband difference (BBIP - BBIN or BBQP - BBQN) at the same codes. No RF tone is applied. The code moves each channel's untoned differential DC output, because the designed switching offset carries the tail imbalance to the output (about 30 mV from code 0 to code 7 at tt).

## Sequence

Every pin is driven through its 1 kohm resistor with 0.2 ns edges, and the LO runs at -6 dBm. Both code pins stay at code 0. STROBE edges come at most every 20 ns (50 MHz). SIDE toggles every 30 ns from the start, so every reading sees the same switching history of the test buffer (see the note on the test buffer low-pass).

| Step | Pins | Codes after the step | Reading |
|---|---|---|---|
| 1 | TEST rises at 1 ns, 7 strobes from 11 ns | STEP_I, I = 7 | I at code 7, 150 ns after the last strobe |
| 2 | 1 strobe (the counter wraps) | I = 0 | I at code 0, 150 ns later |
| 3 | LATCH high around 1 strobe | STEP_Q, I held at 0, Q = 0 | Q at code 0, 130 ns later |
| 4 | 7 strobes | Q = 7 | Q at code 7, 150 ns later |

A reading takes the last 12.3 ns (15 LO periods) of three successive SIDE halves, so that a linear drift cancels in the difference. The run lasts 1291 ns, with gear integration and a largest step of 40 ps. On the earlier 25 ns schedule, 40 ps and 20 ps steps gave the same gains to within 0.0001 (`build/work/atest/v3_tt_40ps` and `v3_tt_20ps`).

## Checks

The bench prints `failures`, the count of failed checks, which the rows `atest_readback_tt` and `atest_readback` hold at 0. The checks are as follows:

- The channel's own pins must move by at least 0.5 mV between the two codes. If they do not, the code was not applied.
- The ATEST step over the pin step must lie between 0.70 and 0.95. The followers' gain is near 0.84, and the filter's residual settling takes a few percent off. An inverted channel or SIDE select, a stuck SIDE, or a follower that stops working gives a gain near 0 or of the wrong sign.
- TCODE must show the code under test in every window.

The bench exits non-zero when ngspice fails or a reading is missing. It also prints each channel's gain, the absolute differences at each code, and the other channel's step, which stays under 0.01 mV.

## Results

The runs below used `signoff sim signoff/hmix.toml atest --corner CORNER --out FOLDER`, with the designed switching offset present in the limiters. The fault run applied `tests/faults/atest_channel_inverted.patch` to a copy of the project (`build/work/atest/faultcopy`) and ran the same command there.

| Run folder | Corner | Pin step I / Q (mV) | Gain I | Gain Q | Failures | CPU (s) |
|---|---|---|---|---|---|---|
| `build/work/atest/sim_atest` | tt | -30.8 / 29.6 | 0.821 | 0.845 | 0 | 531 |
| `build/work/atest/sim_atest_ss` | ss_cold | -32.5 / 30.3 | 0.795 | 0.837 | 0 | 593 |
| `build/work/atest/sim_atest_ff` | ff_hot | -29.9 / 28.8 | 0.833 | 0.846 | 0 | 349 |
| `build/work/atest/sim_atest_fault`, channel select inverted | tt | -30.7 / 29.6 | 0.000 | 0.004 | 2 | 478 |
| `build/work/atest/sim_atest_stuckside`, SIDE decode tied low | tt | -30.8 / 29.6 | 0.000 | 0.002 | 2 | 530 |
| `build/work/atest/sim_atest_nocode`, I DAC inputs tied to 0 | tt | 0.000 / 29.6 | none | 0.845 | 1 | 528 |

The last two runs are trials in copies of the project (`build/work/atest/copy_stuckside`, `build/work/atest/copy_nocode`) and are not planted faults. In the first, the SIDE pull-downs of the test buffer take GND in place of SIDE, so ATEST always shows the P output. In the second, the I trim DAC takes code 0 whatever the sequencer drives, and the bench reports that the I code is not applied.

With the planted fault, ATEST shows the channel whose code does not move, so its step is 0.01 mV on I and 0.12 mV on Q and both gain checks fail. The I gain is lower than the Q gain because the I code-0 reading follows a single full step from code 7, whose residual settling is larger than after seven small steps, and more so at ss_cold, where the low-pass is slower.

## Cost

A run takes 6 to 10 CPU-minutes (0.27 to 0.46 CPU-seconds per simulated nanosecond, depending on the load of the shared machine). The schedule is bounded by the 50 ns low-pass, which needs about 150 ns after each code step, and by seven strobes per channel. The row stands twice, once at tt for the planted fault and once at every corner, so that the fault reruns one corner and not three. One sign-off run then pays for four runs of the bench, about 35 CPU-minutes, against the 10 minutes that the architecture (section Verification) gives the bench.

## Problems met

- The first run, with trapezoidal integration and a 20 ps largest step, stopped with a timestep too small in a tail sink of the I core at a SIDE edge, 1446 ns into the run (`build/work/atest/explore1`). The bench now integrates with gear, as the `stress` bench does.
- With a few SIDE changes and 100 ns of waiting after each, the readings did not cancel the followers' charge injection, and the gains came out at 0.86 and 0.81 (`build/work/atest/explore2`). With SIDE toggling every 25 ns and 0.5u/2u switch pull-ups, the gains fell to 0.65 and 0.67 (`build/work/atest/v3_tt_40ps`), because a switch did not open within a half period. The note on the test buffer low-pass gives the cell change that fixed it.

With the low-pass bypass outside test mode, `signoff sim signoff/hmix.toml atest --corner tt`
(run `build/me/sim_atest`, before the offset was reduced from 70 mV) gave no failure, pin steps of -30.76 and
29.62 mV and gains of 0.822 and 0.845, in 631 CPU-seconds.
