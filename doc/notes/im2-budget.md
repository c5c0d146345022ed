# IM2 budget and the trim's reach

Each core's 3-bit DAC unbalances its two tail currents to cancel the baseband IM2 (the architecture, section "IM2 trim"). The design review, R2 and R11, doubts that the tail code reaches the IM2 that the quartets make themselves. This note splits the untrimmed IM2 of the whole IP among groups of devices and measures how far codes 0 and 7 move it, on mismatch seeds 1, 2 and 3 at tt, 27 C and 2.5 V.

## Method

`hmix/budget.py` runs the whole IP through `hmix.iip2.simulate` with one -30 dBm tone at 2.46 GHz and both channels at the same code. The shift is the DC change of the differential output against the untoned segment of the same run, and the IIP2 follows from it as in the `iip2` bench. With the 20 MHz output amplitude of 81 to 83 mV seen here, +35 dBm corresponds to a shift of 23 uV.

    python3 -m hmix.budget --seeds 1 2 3 --floor 1    # runs, two at a time, skipping finished ones
    python3 -m hmix.budget --table                    # tables from the stored results
    python3 -m hmix.budget --check                    # draw check of every group at seed 1

Each run keeps its deck, log, waveform and `result.json` in `build/work/budget/runs/sSEED_GROUP_cCODE/`.

Mismatch is left on in one group at a time:

| Group | Devices with mismatch |
|---|---|
| all | every kit device |
| quartets | the 32 npn13G2 instances of each core's two quartets |
| Gm pairs | the 16 Gm instances, the four degeneration segments, both base feed resistors and both RF coupling capacitors of each core |
| LO path | every device of `lophase` and the four `limiter` cells |
| core loads | the four load segments of each core |
| tails | each core's tail sinks with their rppd, the two tail reference npn13G2 with their rppd, the two sg13_hv_pmos side references |
| rest | each core's IB mirror and Gm base bias replica, both trim DACs, the test buffer and the IREF mirrors of `hmix_top` |

The 48 sg13_lv MOS elements inside the kit's buffer cells of the sequencer keep their draw in every run, because they sit in the kit's standard-cell netlist. They switch rail to rail.

### Turning mismatch off without moving the other draws

`mm_ok=0` on one instance does move the draws of the others. A small deck at seed 5 with two npn13G2, two rppd, a cap_cmim and two sg13_hv MOS in each of two subcircuit instances showed that an instance with `mm_ok=0` takes no value from the seed's random stream, so every instance after it received a different value. The stream is consumed in netlist order, and each device takes a fixed number of values: 1 for npn13G2 (any Nx), 3 for rppd, 2 for cap_cmim, and 24 for sg13_hv_nmos, sg13_hv_pmos and sg13_lv_nmos, whose subcircuits evaluate the four draws of all six of their branches.

The budget therefore gives each device outside the group `mm_ok=0` and places right after it an instance of a small subcircuit (`budget_drawN`) that takes the same number of values and does nothing else. `--check` expands the whole IP at seed 1 for every group and compares every drawn parameter of all 545 kit device elements with the expansion that has all mismatch on. Inside the group every value was identical and outside it every value was nominal, for all six groups.

### Resolution of the runs

The runs used two versions of `hmix/iip2.py`, because the bench was being edited while they ran. Setting A is the committed bench (10 ps largest step, 80 ns first settling, gear with maxord 2). Setting B is the edited bench that was in the working tree for the later runs (20 ps largest step, 60 ns first settling). The run folder's `run.sp` shows which one was used.

`s1_all_c4_floor` ran the bench's own checks at code 4 on seed 1 in setting B:

| Channel | -60 dBm (uV) | -30 dBm (uV) | -27 dBm (uV) | Floor ratio | Slope -30 to -27 dBm | Same sample in `s1_all_c4` (A) |
|---|---|---|---|---|---|---|
| I | +0.23 | +9.60 | +22.00 | 0.010 | 7.20 dB | +11.10 uV |
| Q | +0.39 | +17.30 | +28.16 | 0.017 | 4.23 dB | +14.93 uV |

The floor passes, but the slope check fails in both channels (6 +- 0.5 dB is required), and the two settings disagree by 1.5 and 2.4 uV on the same sample. Differences of about 3 uV or less between two runs in this note are therefore not resolved.

## Results

Seed 1 has every group at code 4, in setting B. The share is taken against the all-devices shift of the same sample in setting B (`s1_all_c4_floor`).

| Mechanism | Shift I (uV) | Shift Q (uV) | IIP2 I alone (dBm) | IIP2 Q alone (dBm) | Share I | Share Q | Code step | Run |
|---|---|---|---|---|---|---|---|---|
| all devices | +9.60 | +17.30 | 42.7 | 37.5 | 100% | 100% | -0.36 / +0.65 uV | `s1_all_c4_floor` |
| quartets | +15.70 | +13.46 | 38.3 | 39.6 | 164% | 78% | not run | `s1_quartets_c4` |
| Gm pairs | +0.28 | -2.46 | 73.4 | 54.3 | 3% | -14% | not run | `s1_gm_c4` |
| LO path | +0.38 | -1.61 | 70.6 | 58.1 | 4% | -9% | not run | `s1_lo_c4` |
| core loads | -0.79 | -0.04 | 64.2 | 90.3 | -8% | 0% | not run | `s1_loads_c4` |
| tails | +0.88 | -0.14 | 63.4 | 79.1 | 9% | -1% | not run | `s1_tails_c4` |
| rest | -0.20 | -1.13 | 76.1 | 61.1 | -2% | -7% | not run | `s1_rest_c4` |

The code step of all devices is (shift at code 7 - shift at code 0) / 7 from `s1_all_c0` and `s1_all_c7` (setting A). A step for each group alone needs a second code for every group, which did not fit in the time of this study. `--steps GROUP ...` adds those runs at code 0.

On all three seeds the quartets alone come close to the all-devices shift at code 4:

| Sample | All devices, code 4 (uV) | Quartets alone (uV) | Gm pairs alone (uV) | LO path alone (uV) |
|---|---|---|---|---|
| seed 1, I | +11.10 (A), +9.60 (B) | +15.70 | +0.28 | +0.38 |
| seed 1, Q | +14.93 (A), +17.30 (B) | +13.46 | -2.46 | -1.61 |
| seed 2, I | -19.55 (A) | -19.36 | +0.12 | -0.68 |
| seed 2, Q | -27.62 (A) | -21.80 | -2.68 | +0.45 |
| seed 3, I | -8.76 (A) | -8.88 | +1.22 | +0.81 |
| seed 3, Q | +11.91 (A) | +5.90 | -1.73 | -0.89 |

The runs are `sN_all_c4` and `s1_all_c4_floor`, then `sN_quartets_c4`, `sN_gm_c4` and `sN_lo_c4` (setting B). The loads, tails and rest were run on seed 1 only. The 22 runs in this note all simulated the same cells.

The quartets make the untrimmed IM2. Alone they give 5.9 to 21.8 uV (15 uV rms over the six cores), somewhat under the 26 uV at one sigma that the design review, R11, estimated. On seed 1 every other group alone stays under 2.5 uV, which is near the resolution of the runs. Without quartet mismatch the Q channel reads -2.7 to +0.5 uV and is negative in eight of the nine runs, so a systematic part of about -1 uV on Q is likely. A run without any mismatch would show it and was not made. The groups do not add up: on seed 1 their sum is +16.3 uV on I and +8.1 uV on Q against +9.6 and +17.3 uV with all devices on. The difference of 7 to 9 uV is more than the resolution, so it comes from cross terms between groups. The tail code is expected to act through such a cross term, since the Gm's asymmetry reaches the output only through the duty error of the quartets (the design review, R2).

## Reach against the spread

With all devices on, the shift at codes 0, 4 and 7 is:

| Sample | Code 0 (uV) | Code 4 (uV) | Code 7 (uV) | Reach, code 0 - code 7 (uV) | Mean step (uV per code) | Runs (setting) |
|---|---|---|---|---|---|---|
| seed 1, I | +7.94 | +11.10 | +5.45 | +2.49 | -0.36 | `s1_all_c0`, `s1_all_c4`, `s1_all_c7` (A) |
| seed 1, Q | +0.03 | +14.93 | +4.61 | -4.58 | +0.65 | same runs |
| seed 2, I | -12.92 | -19.55 | +0.72 | -13.64 | +1.95 | `s2_all_c0`, `s2_all_c4`, `s2_all_c7` (A) |
| seed 2, Q | -18.48 | -27.62 | -16.26 | -2.21 | +0.32 | same runs |
| seed 3, I | -17.56 | -8.76 | +4.76 | -22.32 | +3.19 | `s3_all_c0` (B), `s3_all_c4` (A), `s3_all_c7` (B) |
| seed 3, Q | +3.45 | +11.91 | -6.22 | +9.67 | -1.38 | same runs |

The untrimmed shifts at code 4 spread from -27.6 to +14.9 uV, a range of 42.5 uV and a sigma of 18 uV over the six cores. The whole code range moves the shift by 2.2 to 22.3 uV (7 uV in the median), and by less than half the core's own untrimmed shift in three of the six. The reach is smaller than the spread of the untrimmed shifts.

The shift is also not linear in the code. In five of the six cores the shift at code 4 lies outside the interval spanned by codes 0 and 7, and in four of them by 6.6 to 10.3 uV, well beyond the resolution. The two-code interpolation of the trim search (the architecture, section "IM2 trim") assumes a near-linear dependence, so it cannot be relied on to find the best code.

At code 4 the six cores give IIP2 of 33.4 to 43.3 dBm, one of them (seed 2, Q) under +35 dBm. The better of codes 0 and 7 reaches at least 38.0 dBm on every core here. Six cores and a resolution of about 3 uV do not show whether that holds for the population, and the yield cannot be judged from them.

## What the design needs

The tail code moves the baseband IM2 only through the quartets' duty error, which here comes from random mismatch (the design review, R2 and R11). Both the size and the sign of the code's reach therefore change from core to core, while the quartets' own IM2 sets most of the untrimmed shift. The design needs a lever that gives the code a reach larger than the untrimmed spread on every core, for example the architecture's designed switching offset in both quartets. With a known offset the Gm's second-order current, which the tail code controls, reaches baseband with a known gain, so the code's reach no longer depends on the sample. This note does not build the lever. Its size should be set from the spread above, 42.5 uV of range or 18 uV at one sigma, with the resolution of the bench improved first, since its slope check fails on seed 1.

## What one code step moves in each group

A second set of runs on seed 1 repeated every group at code 4 and added code 0, all with the bench as it
stands now (trapezoidal integration, reltol 1e-5, 20 ps largest step), so that the two codes of a group
share one setting (`build/work/budget_steps/runs/s1_GROUP_cCODE`, made by `hmix.budget` with its folder
pointed there). The step is (shift at code 0 - shift at code 4) / 4. Differences under about 3 uV are not
resolved, so most single-group steps are at the edge of what these runs show.

| Group alone | Shift at code 4, I / Q (uV) | Shift at code 0, I / Q (uV) | Step per code, I / Q (uV) |
|---|---|---|---|
| all devices | +7.57 / +13.73 | +10.67 / +8.92 | +0.78 / -1.20 |
| quartets | +14.39 / +12.64 | +6.20 / +7.94 | -2.05 / -1.18 |
| Gm pairs | +0.64 / -1.48 | -3.18 / +3.19 | -0.96 / +1.17 |
| core loads | -0.79 / -0.04 | -7.80 / +2.31 | -1.75 / +0.59 |
| tails | +0.88 / -0.14 | -1.10 / +3.46 | -0.50 / +0.90 |
| LO path | -0.27 / -2.59 | -0.23 / +1.39 | +0.01 / +1.00 |
| rest | -0.20 / -1.13 | -4.90 / +2.57 | -1.18 / +0.93 |

The code moves the shift by about 1 to 2 uV per step whichever group carries the mismatch, and the sign of
the move changes from group to group and from I to Q. With all devices on, codes 0 and 4 differ by 3.1 uV on
I and 4.8 uV on Q on this seed, against untrimmed shifts of 7.6 and 13.7 uV. This agrees with the reach
above: the code has a reach of the same order as the spread only on some cores.

The `iip2` bench of the CI run (commit e4c4873) printed an IIP2 after trim of 37.0 to 84.4 dBm on all nine
corner and sample points, from an untrimmed 33.5 to 47.7 dBm, but it stopped on its own slope check in eight
of them, so those figures are not judged.
