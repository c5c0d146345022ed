# Tester IM2 trim procedure through ATEST

The production tester sets each core's IM2 trim code through the test sequencer and reads the result at ATEST alone. In test mode the sequencer steps the I code and then the Q code on each STROBE, the test buffer puts the selected channel's positive output (SIDE low) or negative output (SIDE high) on ATEST through its 50 ns low-pass and a source follower, and TCODE[2:0] shows the code under test. At each code you read ATEST with SIDE low and high, once with one -30 dBm tone at 2.46 GHz and once without it (LO at 1.22 GHz, -6 dBm). The reading of a code is the tone's shift of the difference P minus N. A single side cannot be used, because the tail sinks' output resistance moves the common mode of both outputs by about as much as the differential IM2 at +35 dBm. You then strobe on until TCODE shows the code of the smallest absolute shift and strobe once more with LATCH high, and do the same for Q.

`hmix/tester.py` runs this procedure on the whole IP at tt (27 C, 2.5 V) on mismatch sample 1, with both slices extracted and the sequencer in Icarus through `d_cosim`. Run it with `make tester` or `python3 -m hmix.tester`.

| Option | Effect |
|---|---|
| `--dir DIR` | run folders, `build/tester` by default |
| `--iip2 DIR` | the `iip2` bench's run folder of the same sample, `build/typ/iip2/spec/iip2/tt_sample_1` by default |
| `--reuse` | takes the netlist and every run already made in DIR from the same deck |
| `--trial` | the short settling trial described below, one pair |

## Header and netlist

The procedure runs outside sign-off, so it makes its own header and netlist. It runs `signoff sim signoff/hmix.toml startup --corner tt --samples 2 -j 2 --out build/tester/netlist`, the cheapest command bench that holds every cell of the IP, and sets `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` to the `header.spice` and `cells.spice` of its folder `spec/startup/tt_sample_1`. A deck bench such as `noise` writes neither file, and its `cells.spice` holds only the cells of its own deck. The procedure stops before any run when the header lacks the project's model sections, seed, temperature or supplies of tt sample 1, when the netlist holds no extracted `mixslice` or holds the schematic `mixcore`, or when either file differs from those of the `iip2` bench's run folder line by line (comment lines left out). Without a run folder of `make typ`, the procedure runs the `iip2` bench on sample 1 itself, on its own header and netlist, into `build/tester/iip2`.

## Runs

Every reading comes from a toned and an untoned run of the same schedule on one fixed grid, with the `iip2` bench's options: trapezoidal rule, reltol 1e-3 and KLU. ngspice lowers trtol to 1 in any deck with XSPICE devices, so the control block sets `xtrtol` to 1e6, and each run's log must confirm it. The largest step is 9.7 ps, inside the `iip2` bench's halving record (10 and 5 ps), and the tester pins are driven from B sources with tanh edges (about 0.4 ns from 10 to 90%). On 10 ps and with pwl pins the runs stopped where a breakpoint or a bridge event of the sequencer fell on a grid point (note "Breakpoints stopped the tester runs on the 10 ps grid"). Both code pins are held at 0, which is also where each counter starts, so entering test mode and moving to Q step no code. The last run checks the logic alone, untoned, on the `atest` bench's 40 ps largest step with truncation-error control.

| Run | Tone (dBm) | Schedule |
|---|---|---|
| `sweep_i/on`, `sweep_i/off` | -30, none | enter test mode, read I at codes 0 to 7 with SIDE low, strobe once (7 wraps to 0) and raise SIDE, read I at codes 0 to 7 with SIDE high |
| `sweep_q_iN/on`, `sweep_q_iN/off` | -30, none | enter, strobe to I code N and check it, latch, read Q at codes 0 to 7 with SIDE low, wrap and raise SIDE, read Q at codes 0 to 7 with SIDE high |
| `done_iN_qM/off` | none | enter, strobe to I code N, latch, strobe to Q code M, latch, check DONE, strobe once more and check again |

Each reading window is one 50 ns beat period, which holds 61 LO periods, so both the 20 MHz beat that survives the low-pass and the LO ripple average out. The windows open after the following waits:

| Wait | Time (ns) | Residual in the toned minus untoned ATEST level |
|---|---|---|
| after TEST rises, before the first reading | 400 | about 0.1 uV |
| after the SIDE edge, before the first reading of the second pass | 350 | about 0.1 uV, extrapolated |
| after each strobe | 80 | 13% of the code step after the trial's strobe, which set the lowest bit, and 4 to 13 uV after a strobe that clears it (see Cause) |

STROBE follows each window by 5 ns, is high for 10 ns and rises at most every 20 ns. Each run lasts 2,758 ns and holds 16 readings. In every window of every run, TCODE and the code lines at the slices (`v(xdut.di2)` to `v(xdut.dq0)`) must show the codes that the sequencer's state table gives, and every logic line must sit within 10% of VDDL of a rail.

For each window the procedure prints the toned and untoned ATEST means, the paired ATEST shift (`hmix.measure.paired_shift`), and the paired shift of the channel's own differential output at its pins. The shift of a code at ATEST is the SIDE-low shift less the SIDE-high shift. At the pins it is the mean of the two windows' shifts, and the beat amplitude is the mean of the two windows' fits. The procedure also fits the ATEST shift against the pin shift over the eight codes, and fails when the slope lies outside 0.70 to 0.95 (the `atest` bench's window). It exits non-zero when a run fails, its log names another solver than KLU or no trtol override, the toned and untoned runs took different time points, a reading is missing, or a code line or TCODE is wrong.

## Settling trial

The waits were read from one pair of 1,301 ns (`python3 -m hmix.tester --trial`, runs in `build/tester/trial`), made on the 10 ps grid before the change to 9.7 ps. It entered test mode at 1 ns with SIDE low, read I at code 0 to 600 ns, raised SIDE at 601 ns, strobed to I code 1 at 860 ns and lowered SIDE at 1,101 ns. Both runs took 130,114 time points. The table gives the toned minus untoned mean over the 50 ns window that ends the given time after each event.

| After (ns) | 75 | 100 | 150 | 200 | 250 | 300 | 350 | 400 | 450 | 575 |
|---|---|---|---|---|---|---|---|---|---|---|
| entry, SIDE low, code 0: ATEST (uV) | 63.25 | 58.04 | 21.53 | 7.56 | 2.25 | 0.21 | -0.57 | -0.86 | -0.98 | -1.04 |
| entry: pins (uV) | -19.96 | -19.67 | -19.97 | -19.98 | -20.09 | -20.14 | -20.17 | -20.17 | -20.17 | -20.17 |
| SIDE raised, code 0: ATEST (uV) | 37.92 | 28.55 | 20.69 | 17.69 | | | | | | |
| strobe to code 1, SIDE high: ATEST (uV) | 11.60 | 12.21 | 12.76 | 12.97 | | | | | | |
| strobe to code 1: pins (uV) | -13.04 | -13.71 | -13.58 | -13.58 | | | | | | |
| SIDE lowered, code 1: ATEST (uV) | -19.13 | -10.02 | -2.73 | | | | | | | |

Each SIDE edge leaves a transient of tens of microvolts in the toned minus untoned ATEST level, which decays with about 50 ns, like the one after entering test mode. It decays with the low-pass, so it is most likely the filter's own response to the 20 MHz beat, restarted when a follower switches. It was not traced further. At 175 ns after an edge the transient was still 2 to 3 uV, so reading both sides at every code would have cost about 350 ns a code. Each pass therefore changes SIDE once, and every code of both passes follows its strobe by the same 80 ns, so that a transient of the strobe itself would cancel in P minus N. The full run showed that it does not (see Cause). The pin shift settles within about 75 ns of a strobe (0.1 uV). The ATEST level follows it through the low-pass, and a window from 80 to 130 ns after the strobe still holds about 13% of the last code step.

## Results

The procedure ran on the extracted slices at tt, sample 1, on commit 6167194 with uncommitted changes (this procedure's own files). Every run of a pair took the same 284,436 time points, every log named KLU and confirmed trtol 1e6, and TCODE and the code lines at the slices showed the due codes in every window. The ATEST readings do not follow the pins, so the procedure fails its own gain check and its choice of the I code is wrong.

Channel I (runs `build/tester/sweep_i/on` and `off`). The common part is the mean of the SIDE-low and SIDE-high readings at codes 0 and 1, 7.32 uV, and each expected single-side reading is that common part plus or minus 0.82 times half the pin shift.

| Code | SIDE low (uV) | expected | SIDE high (uV) | expected | ATEST P-N (uV) | 0.82 x pins (uV) | Pins (uV) | IIP2 at the pins (dBm) |
|---|---|---|---|---|---|---|---|---|
| 0 | -0.98 | -0.99 | 15.90 | 15.62 | -16.88 | -16.62 | -20.26 | 35.4 |
| 1 | 1.94 | 1.75 | 12.41 | 12.88 | -10.47 | -11.13 | -13.57 | 38.9 |
| 2 | -4.07 | 4.34 | 5.82 | 10.29 | -9.89 | -5.95 | -7.25 | 44.4 |
| 3 | 6.07 | 7.02 | 9.18 | 7.61 | -3.10 | -0.60 | -0.73 | 64.4 |
| 4 | -3.13 | 9.74 | -3.16 | 4.89 | 0.03 | 4.84 | 5.91 | 46.2 |
| 5 | 11.05 | 12.51 | 1.10 | 2.12 | 9.95 | 10.39 | 12.67 | 39.5 |
| 6 | 5.64 | 15.09 | 6.89 | -0.45 | -1.25 | 15.54 | 18.95 | 36.0 |
| 7 | 17.88 | 17.83 | -1.74 | -3.20 | 19.62 | 21.02 | 25.64 | 33.4 |

The pins move by 6.3 to 6.9 uV a code and change sign between codes 3 and 4, and the beat is 75.8 mV at every code. At ATEST the codes that the strobe reaches by clearing the lowest bit (2, 4 and 6) read 4 to 13 uV away from their expected level on either side, and the error differs between the SIDE-low and the SIDE-high pass, so it does not cancel in P minus N. The fit of the ATEST shift against the pin shift gives a gain of 0.663 and an offset of -3.27 uV. The smallest absolute ATEST shift is at code 4 (0.03 uV), where the pins read 5.91 uV, and the procedure held I at 4. The pins in the same runs put the best code at 3 (-0.73 uV), which is the `iip2` bench's choice (-0.562 uV there, 6.128 uV at code 4).

| | Tester (ATEST) | `iip2` bench | Pins in the tester's runs |
|---|---|---|---|
| Code I | 4 | 3 | 3 |
| IIP2 I at that code, from the pins (dBm) | 46.2 | 64.4 | 64.4 |

The wrong code costs 18.2 dB of IIP2 on I, and the part still meets the +35 dBm row at code 4.

The Q sweep (`build/tester/sweep_q_i4`, with I latched at code 4) and the DONE check had not finished when
this note was written (commit after b396793, 2026-12-23), so the Q choice and the latched state are not recorded
here. The I sweep took 4,727 CPU-seconds and 40.1 minutes for its pair.

## Cause

Every strobe leaves a transient in the toned minus untoned ATEST level, and a strobe that clears the lowest bit leaves the largest, -10 to -30 uV 40 ns after it. The table gives the ATEST shift over a beat period that starts 40, 60 and 80 ns after each strobe in the runs of channel I, beside the level that the pins predict (the "expected" columns of the table above). A window that starts 100 ns after a strobe would run into the next one.

| Strobe | SIDE low, 40 / 60 / 80 ns (uV) | expected | SIDE high, 40 / 60 / 80 ns (uV) | expected |
|---|---|---|---|---|
| 0 to 1 | 2.24 / 2.16 / 1.94 | 1.75 | 11.51 / 12.13 / 12.41 | 12.88 |
| 1 to 2 | -14.27 / -8.33 / -4.07 | 4.34 | 0.49 / 3.57 / 5.82 | 10.29 |
| 2 to 3 | 4.91 / 5.47 / 6.07 | 7.02 | 10.95 / 9.83 / 9.18 | 7.61 |
| 3 to 4 | -19.05 / -9.42 / -3.13 | 9.74 | -11.56 / -7.25 / -3.16 | 4.89 |
| 4 to 5 | 8.92 / 10.27 / 11.05 | 12.51 | -0.16 / 0.65 / 1.10 | 2.12 |
| 5 to 6 | -5.75 / 0.76 / 5.64 | 15.09 | 15.72 / 10.51 / 6.89 | -0.45 |
| 6 to 7 | 17.69 / 17.78 / 17.88 | 17.83 | 0.08 / -1.00 / -1.74 | -3.20 |

Between 40 and 80 ns each transient falls to about half, a decay of about 55 ns, like the low-pass. It differs between the two passes at the same transition (5 to 6 reads -9.5 uV on SIDE low and +7.3 uV on SIDE high at 80 ns), so it depends on more than the code. The strobes of the two passes fall at other phases of the 20 MHz beat. The differential pin readings show no such pattern (steps of 6.3 to 6.9 uV a code), so the transient is either common to both outputs or inside the test buffer. It was not traced. The wait of 80 ns after each strobe was read from the trial, whose only strobe set the lowest bit.

At a decay of 55 ns, a wait of about 290 ns after each strobe would bring the worst transient (-13 uV at 80 ns) under 0.3 uV, and each run would take about 5.7 us instead of 2.76 us, about 9,800 CPU-seconds a pair. Striking every strobe of both passes at the same phase of the beat may let the transient cancel in P minus N at the present wait. Neither was tried.

## Cost

| Stage | Runs | Simulated time | CPU-s | Wall (min) |
|---|---|---|---|---|
| netlist (`signoff sim ... startup`), made once and reused | 6 | | 593 | 5.9 |
| first pair, `sweep_i` | 2 | 2 x 2,758 ns | 4,727 | 40.1 |
CPUROWS

A run on the fixed grid costs about 0.86 CPU-seconds a simulated nanosecond (8.3 ms a time point) with two runs at once on an otherwise idle machine. The settling trial took 3,330 CPU-seconds and the two stopped pairs (`trap_sweep_i`, `gear_sweep_i`) about 3,900 and 3,400 CPU-seconds from their wall time. None of these is part of the procedure.

## Not done

- On a tester the toned and untoned readings of a code are taken one after the other, and the supply and the temperature drift between them (for example VCC by 20 uV and the die by 0.2 K). Here both runs share the same conditions, so that drift is not simulated. Its effect on the ATEST level in the untoned run was not measured either.
- The procedure runs at tt on one mismatch sample. No other corner or sample was run.
- The choice is the code of the smallest absolute reading. The lag after each strobe is not corrected.
- The schedule with a longer wait after each strobe, or with strobes at one phase of the beat, was not run, so the procedure has no passing run yet.
- The gear and trapezoidal readings were compared only up to 1,952 ns of the first pair. No halving run was made on the 9.7 ps grid.
